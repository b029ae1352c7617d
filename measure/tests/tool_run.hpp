// ==============================================================================
// tool_run.hpp - runs a command line tool and reads the figures it prints
// ==============================================================================
// A tool prints one "name = value" line per figure on standard output. The
// run keeps its exit status, its figures and its standard error; a line on
// standard output that is not a figure fails the case that ran it.
#pragma once

#include <cmath>
#include <cstdlib>
#include <map>
#include <sstream>
#include <string>

#include "check.hpp"
#include "signals.hpp"

namespace toolrun {

struct Run {
    int status = 0;
    std::map<std::string, double> values;
    std::string errors;
};

// Both streams go to files in folder, which must exist.
inline Run run(const std::string& folder, const std::string& command)
{
    Run result;
    const std::string out = folder + "/stdout.txt";
    const std::string err = folder + "/stderr.txt";
    result.status = std::system((command + " > " + out + " 2> " + err).c_str());
    result.errors = signals::readText(err);

    std::istringstream lines(signals::readText(out));
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream fields(line);
        std::string name;
        std::string equals;
        double value = 0.0;
        const bool parsed = static_cast<bool>(fields >> name >> equals >> value) && equals == "=";
        CHECK(parsed);
        if (parsed)
            result.values[name] = value;
    }
    return result;
}

// A figure the tool did not print fails the case and reads as NaN.
inline double figure(const Run& result, const std::string& name)
{
    const auto found = result.values.find(name);
    CHECK(found != result.values.end());
    return found == result.values.end() ? std::nan("") : found->second;
}

}  // namespace toolrun
