// ==============================================================================
// options.cpp - command line options of the tools
// ==============================================================================
#include "measure/options.hpp"

#include <cstdlib>
#include <stdexcept>

namespace measure {

Options::Options(int argc, const char* const* argv, const std::set<std::string>& known)
{
    for (int i = 1; i < argc; ++i) {
        const std::string arg = argv[i];
        if (arg.compare(0, 2, "--") != 0 || known.count(arg.substr(2)) == 0)
            throw std::runtime_error("unknown option '" + arg + "'");
        if (i + 1 >= argc || std::string(argv[i + 1]).compare(0, 2, "--") == 0)
            throw std::runtime_error("missing value for " + arg);
        if (!values_.emplace(arg.substr(2), argv[i + 1]).second)
            throw std::runtime_error("option " + arg + " given twice");
        ++i;
    }
}

bool Options::has(const std::string& name) const
{
    return values_.count(name) != 0;
}

std::string Options::text(const std::string& name) const
{
    const auto found = values_.find(name);
    if (found == values_.end())
        throw std::runtime_error("missing option --" + name);
    return found->second;
}

double Options::number(const std::string& name) const
{
    const std::string value = text(name);
    char* end = nullptr;
    const double number = std::strtod(value.c_str(), &end);
    if (value.empty() || end != value.c_str() + value.size())
        throw std::runtime_error("--" + name + " needs a number, not '" + value + "'");
    return number;
}

int Options::integer(const std::string& name) const
{
    const std::string value = text(name);
    char* end = nullptr;
    const long number = std::strtol(value.c_str(), &end, 10);
    if (value.empty() || end != value.c_str() + value.size())
        throw std::runtime_error("--" + name + " needs an integer, not '" + value + "'");
    return static_cast<int>(number);
}

std::vector<std::string> splitVectors(const std::string& text)
{
    std::vector<std::string> parts(1);
    int depth = 0;
    for (const char c : text) {
        if (c == '(')
            ++depth;
        else if (c == ')')
            --depth;
        if (c == ',' && depth == 0)
            parts.emplace_back();
        else
            parts.back() += c;
    }
    return parts;
}

std::pair<std::string, std::string> vectorPair(const std::string& text)
{
    const auto parts = splitVectors(text);
    if (parts.size() > 2 || parts.front().empty() || (parts.size() == 2 && parts[1].empty()))
        throw std::runtime_error("expected VEC or VEC,VEC, not '" + text + "'");
    return {parts[0], parts.size() == 2 ? parts[1] : ""};
}

}  // namespace measure
