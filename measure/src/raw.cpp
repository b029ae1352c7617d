// ==============================================================================
// raw.cpp - ngspice raw file reader
// ==============================================================================
#include "measure/raw.hpp"

#include <algorithm>
#include <cctype>
#include <cstring>
#include <fstream>
#include <sstream>

namespace measure {

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

std::string trim(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

bool parseCount(const std::string& text, std::size_t& count)
{
    const std::string digits = trim(text);
    if (digits.empty() || !std::all_of(digits.begin(), digits.end(),
                                       [](unsigned char c) { return std::isdigit(c); }))
        return false;
    count = std::stoul(digits);
    return true;
}

bool parseDouble(const std::string& text, double& value)
{
    if (text.empty())
        return false;
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return end == text.c_str() + text.size();
}

}  // namespace

// ------------------------------------------------------------------------------
// Header
// ------------------------------------------------------------------------------

RawFile::RawFile(const std::string& path) : path_(path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        fail("cannot open file");
    std::ostringstream buffer;
    buffer << in.rdbuf();
    parse(buffer.str());
}

void RawFile::fail(const std::string& what) const
{
    throw RawError(path_ + ": " + what);
}

void RawFile::parse(const std::string& text)
{
    if (text.compare(0, 6, "Title:") != 0)
        fail("garbled header: no Title line at the start");

    std::size_t variables = 0;
    bool haveVariables = false;
    bool havePoints = false;
    std::size_t pos = 0;

    while (true) {
        const auto eol = text.find('\n', pos);
        if (eol == std::string::npos)
            fail("garbled header: no Binary or Values line");
        const std::string line = text.substr(pos, eol - pos);
        pos = eol + 1;

        const auto colon = line.find(':');
        if (colon == std::string::npos)
            fail("garbled header: unexpected line '" + trim(line) + "'");
        const std::string key = lower(trim(line.substr(0, colon)));
        const std::string value = trim(line.substr(colon + 1));

        if (key == "title") {
            title_ = value;
        } else if (key == "plotname") {
            plotname_ = value;
        } else if (key == "flags") {
            flags_ = value;
            complex_ = lower(value).find("complex") != std::string::npos;
        } else if (key == "no. variables") {
            if (!parseCount(value, variables) || variables == 0)
                fail("garbled header: bad variable count '" + value + "'");
            haveVariables = true;
        } else if (key == "no. points") {
            if (!parseCount(value, points_))
                fail("garbled header: bad point count '" + value + "'");
            havePoints = true;
        } else if (key == "variables") {
            if (!haveVariables)
                fail("garbled header: Variables listed before No. Variables");
            for (std::size_t i = 0; i < variables; ++i) {
                const auto end = text.find('\n', pos);
                if (end == std::string::npos)
                    fail("garbled header: variable list ends early");
                std::istringstream fields(text.substr(pos, end - pos));
                pos = end + 1;
                std::size_t number = 0;
                std::string name;
                std::string type;
                if (!(fields >> number >> name >> type) || number != i)
                    fail("garbled header: bad entry for variable " + std::to_string(i));
                names_.push_back(name);
                types_.push_back(type);
            }
        } else if (key == "binary" || key == "values") {
            if (!haveVariables || !havePoints || names_.size() != variables)
                fail("garbled header: variable or point count missing");
            if (key == "binary")
                readBinary(text, pos);
            else
                readAscii(text, pos);
            return;
        }
    }
}

// ------------------------------------------------------------------------------
// Data sections
// ------------------------------------------------------------------------------

void RawFile::readBinary(const std::string& text, std::size_t offset)
{
    const std::size_t columns = names_.size();
    const std::size_t width = complex_ ? 2 : 1;
    const std::size_t record = columns * width * sizeof(double);
    const std::size_t available = text.size() - offset;
    const std::size_t expected = points_ * record;

    if (available < expected)
        fail("truncated data section: header gives " + std::to_string(points_) +
             " points, file holds " + std::to_string(available / record));
    if (available > expected)
        fail("point count does not match: header gives " + std::to_string(points_) +
             " points, data holds " + std::to_string(available) + " bytes for " +
             std::to_string(expected));

    // ngspice writes host-order doubles, point by point.
    if (complex_)
        complex_data_.assign(columns, std::vector<std::complex<double>>(points_));
    else
        real_.assign(columns, std::vector<double>(points_));
    const char* data = text.data() + offset;
    for (std::size_t point = 0; point < points_; ++point) {
        for (std::size_t column = 0; column < columns; ++column) {
            double parts[2] = {0.0, 0.0};
            std::memcpy(parts, data, width * sizeof(double));
            data += width * sizeof(double);
            if (complex_)
                complex_data_[column][point] = {parts[0], parts[1]};
            else
                real_[column][point] = parts[0];
        }
    }
}

void RawFile::readAscii(const std::string& text, std::size_t offset)
{
    const std::size_t columns = names_.size();
    std::istringstream in(text.substr(offset));
    if (complex_)
        complex_data_.assign(columns, std::vector<std::complex<double>>(points_));
    else
        real_.assign(columns, std::vector<double>(points_));

    for (std::size_t point = 0; point < points_; ++point) {
        std::string token;
        if (!(in >> token))
            fail("truncated data section: header gives " + std::to_string(points_) +
                 " points, file holds " + std::to_string(point));
        std::size_t number = 0;
        if (!parseCount(token, number) || number != point)
            fail("garbled data: expected point " + std::to_string(point) + ", found '" +
                 token + "'");

        for (std::size_t column = 0; column < columns; ++column) {
            if (!(in >> token))
                fail("truncated data section in point " + std::to_string(point));
            const auto comma = token.find(',');
            double re = 0.0;
            double im = 0.0;
            const bool ok = complex_
                ? comma != std::string::npos && parseDouble(token.substr(0, comma), re) &&
                      parseDouble(token.substr(comma + 1), im)
                : parseDouble(token, re);
            if (!ok)
                fail("garbled data: bad value '" + token + "' in point " +
                     std::to_string(point));
            if (complex_)
                complex_data_[column][point] = {re, im};
            else
                real_[column][point] = re;
        }
    }

    std::string extra;
    if (in >> extra)
        fail("point count does not match: data continues after the header's " +
             std::to_string(points_) + " points");
}

// ------------------------------------------------------------------------------
// Lookup
// ------------------------------------------------------------------------------

std::size_t RawFile::index(const std::string& name) const
{
    const std::string wanted = lower(name);
    for (std::size_t i = 0; i < names_.size(); ++i)
        if (lower(names_[i]) == wanted)
            return i;
    fail("no vector named '" + name + "'");
}

bool RawFile::has(const std::string& name) const
{
    const std::string wanted = lower(name);
    return std::any_of(names_.begin(), names_.end(),
                       [&](const std::string& n) { return lower(n) == wanted; });
}

const std::vector<double>& RawFile::real(const std::string& name) const
{
    const std::size_t i = index(name);
    if (complex_)
        fail("vector '" + name + "' is complex");
    return real_[i];
}

const std::vector<std::complex<double>>& RawFile::complex(const std::string& name) const
{
    const std::size_t i = index(name);
    if (!complex_)
        fail("vector '" + name + "' is real");
    return complex_data_[i];
}

}  // namespace measure
