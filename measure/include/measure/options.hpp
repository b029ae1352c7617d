// ==============================================================================
// options.hpp - command line options of the tools
// ==============================================================================
#pragma once

#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

namespace measure {

// Every option takes exactly one value (--name value).
class Options {
public:
    Options(int argc, const char* const* argv, const std::set<std::string>& known);

    bool has(const std::string& name) const;
    std::string text(const std::string& name) const;
    double number(const std::string& name) const;
    int integer(const std::string& name) const;

private:
    std::map<std::string, std::string> values_;
};

// Splits "v(a),v(b)" at commas outside parentheses.
std::vector<std::string> splitVectors(const std::string& text);

std::pair<std::string, std::string> vectorPair(const std::string& text);

}  // namespace measure
