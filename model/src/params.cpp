// ==============================================================================
// params.cpp - parameter file readers
// ==============================================================================
#include "model/params.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

namespace model {

namespace {

constexpr double stepSpanMin = 3e-9;

struct Line {
    int number;
    std::string text;
    std::vector<std::string> tokens;
};

std::vector<std::string> split(const std::string& text)
{
    std::istringstream stream(text);
    std::vector<std::string> tokens;
    for (std::string token; stream >> token;)
        tokens.push_back(token);
    return tokens;
}

std::string trimmed(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    return text.substr(first, text.find_last_not_of(" \t\r") - first + 1);
}

class Reader {
public:
    explicit Reader(const std::string& path) : path_(path)
    {
        std::ifstream in(path);
        if (!in)
            throw ParamError(path + ": cannot open file");
        std::string text;
        for (int number = 1; std::getline(in, text); ++number) {
            const auto hash = text.find('#');
            if (hash != std::string::npos)
                comments_.push_back({number, trimmed(text), split(text.substr(hash + 1))});
            auto tokens = split(text.substr(0, hash));
            if (!tokens.empty())
                lines_.push_back({number, trimmed(text), tokens});
        }
    }

    const std::vector<Line>& lines() const { return lines_; }
    const std::vector<Line>& comments() const { return comments_; }

    [[noreturn]] void fail(const Line& line, const std::string& what) const
    {
        throw ParamError(path_ + ":" + std::to_string(line.number) + ": " + what + " in '" +
                         line.text + "'");
    }

    [[noreturn]] void fail(const std::string& what) const { throw ParamError(path_ + ": " + what); }

    double number(const Line& line, std::size_t index) const
    {
        const std::string& token = line.tokens.at(index);
        char* end = nullptr;
        const double value = std::strtod(token.c_str(), &end);
        if (end != token.c_str() + token.size() || !std::isfinite(value))
            fail(line, "cannot read number '" + token + "'");
        return value;
    }

    int integer(const Line& line, std::size_t index, int low, int high) const
    {
        const std::string& token = line.tokens.at(index);
        char* end = nullptr;
        const long value = std::strtol(token.c_str(), &end, 10);
        if (end != token.c_str() + token.size() || value < low || value > high)
            fail(line, "expected an integer from " + std::to_string(low) + " to " +
                           std::to_string(high) + ", not '" + token + "'");
        return static_cast<int>(value);
    }

    void expectTokens(const Line& line, std::size_t count) const
    {
        if (line.tokens.size() != count)
            fail(line, "expected " + std::to_string(count) + " fields, found " +
                           std::to_string(line.tokens.size()));
    }

private:
    std::string path_;
    std::vector<Line> lines_;
    std::vector<Line> comments_;
};

// Each named item once, so that a repeated line cannot override an earlier one
class Items {
public:
    explicit Items(const Reader& reader) : reader_(reader) {}

    void put(const Line& line, const std::string& key, double value)
    {
        if (!values_.emplace(key, value).second)
            reader_.fail(line, "item '" + key + "' given twice");
    }

    double get(const std::string& key) const
    {
        const auto found = values_.find(key);
        if (found == values_.end())
            reader_.fail("missing item '" + key + "'");
        return found->second;
    }

private:
    const Reader& reader_;
    std::map<std::string, double> values_;
};

}  // namespace

// ------------------------------------------------------------------------------
// Step response
// ------------------------------------------------------------------------------

double StepResponse::at(double sinceEdge) const
{
    const double t = edge + sinceEdge;
    if (t < time.front())
        return 0.0;
    if (t >= time.back())
        return volts.back();
    const auto upper = std::upper_bound(time.begin(), time.end(), t);
    const std::size_t i = static_cast<std::size_t>(upper - time.begin());
    return volts[i - 1] + (volts[i] - volts[i - 1]) * (t - time[i - 1]) / (time[i] - time[i - 1]);
}

StepResponse readStep(const std::string& path)
{
    const Reader reader(path);
    Items items(reader);
    for (const auto& line : reader.comments()) {
        if (line.tokens.empty() || (line.tokens[0] != "current_a" && line.tokens[0] != "edge_s"))
            continue;
        reader.expectTokens(line, 2);
        items.put(line, line.tokens[0], reader.number(line, 1));
    }

    StepResponse step;
    step.current = items.get("current_a");
    step.edge = items.get("edge_s");
    if (!(step.current > 0.0))
        reader.fail("current_a must be positive");

    for (const auto& line : reader.lines()) {
        reader.expectTokens(line, 2);
        const double t = reader.number(line, 0);
        if (!step.time.empty() && !(t > step.time.back()))
            reader.fail(line, "time does not increase");
        step.time.push_back(t);
        step.volts.push_back(reader.number(line, 1));
    }
    if (step.time.size() < 2)
        reader.fail("needs at least two rows of time and volts");

    // Shorter records would cut the channel's tail off every symbol
    if (step.time.back() < step.edge + stepSpanMin * (1.0 - 1e-9))
        reader.fail("rows end before 3 ns after the edge");
    return step;
}

// ------------------------------------------------------------------------------
// Cell currents and load
// ------------------------------------------------------------------------------

CellTable readCells(const std::string& path)
{
    const Reader reader(path);
    Items items(reader);
    for (const auto& line : reader.lines()) {
        const std::string& kind = line.tokens[0];
        if (kind == "main") {
            reader.expectTokens(line, 4);
            const int cell = reader.integer(line, 1, 1, cells);
            const int code = reader.integer(line, 2, 0, trimCodes - 1);
            items.put(line, "main " + std::to_string(cell) + " " + std::to_string(code),
                      reader.number(line, 3));
        } else if (kind == "tap") {
            reader.expectTokens(line, 3);
            const int code = reader.integer(line, 1, 0, tapCodes - 1);
            items.put(line, "tap " + std::to_string(code), reader.number(line, 2));
        } else if (kind == "load_ohm" || kind == "rail_offset_v") {
            reader.expectTokens(line, 2);
            items.put(line, kind, reader.number(line, 1));
        } else {
            reader.fail(line, "unknown item '" + kind + "'");
        }
    }

    CellTable table;
    for (int cell = 1; cell <= cells; ++cell)
        for (int code = 0; code < trimCodes; ++code)
            table.main[cell - 1][code] =
                items.get("main " + std::to_string(cell) + " " + std::to_string(code));
    for (int code = 0; code < tapCodes; ++code)
        table.tap[code] = items.get("tap " + std::to_string(code));
    table.loadOhm = items.get("load_ohm");
    table.railOffset = items.get("rail_offset_v");
    if (!(table.loadOhm > 0.0))
        reader.fail("load_ohm must be positive");
    return table;
}

// ------------------------------------------------------------------------------
// Held levels
// ------------------------------------------------------------------------------

std::array<HeldLevel, levels> readHeld(const std::string& path)
{
    const Reader reader(path);
    Items items(reader);
    for (const auto& line : reader.lines()) {
        if (line.tokens[0] != "level")
            reader.fail(line, "unknown item '" + line.tokens[0] + "'");
        reader.expectTokens(line, 5);
        const std::string key = "level " + std::to_string(reader.integer(line, 1, 0, levels - 1));
        items.put(line, key + " near", reader.number(line, 2));
        items.put(line, key + " far", reader.number(line, 3));
        items.put(line, key + " vcc", reader.number(line, 4));
    }

    std::array<HeldLevel, levels> held{};
    for (int level = 0; level < levels; ++level) {
        const std::string key = "level " + std::to_string(level);
        held[level] = {items.get(key + " near"), items.get(key + " far"), items.get(key + " vcc")};
    }
    return held;
}

// ------------------------------------------------------------------------------
// Supply
// ------------------------------------------------------------------------------

Supply readSupply(const std::string& path)
{
    const Reader reader(path);
    Items items(reader);
    for (const auto& line : reader.lines()) {
        const std::string& kind = line.tokens[0];
        if (kind != "delay_s_per_mv" && kind != "vcc_v")
            reader.fail(line, "unknown item '" + kind + "'");
        reader.expectTokens(line, 2);
        items.put(line, kind, reader.number(line, 1));
    }
    Supply supply{items.get("delay_s_per_mv"), items.get("vcc_v")};
    if (!(supply.vcc > 0.0))
        reader.fail("vcc_v must be positive");
    return supply;
}

// ------------------------------------------------------------------------------
// Parameter set
// ------------------------------------------------------------------------------

ModelParams readParams(const std::string& directory)
{
    const std::string base = directory.empty() || directory.back() == '/' ? directory : directory + "/";

    ModelParams params;
    params.stepMain = readStep(base + "step_main.txt");
    params.stepTap = readStep(base + "step_tap.txt");
    params.cellTable = readCells(base + "cells.txt");
    params.held = readHeld(base + "held.txt");
    params.supply = readSupply(base + "supply.txt");

    // A main step must raise PADP - PADN and a tap step lower it
    if (!(params.stepMain.settled() > 0.0))
        throw ParamError(base + "step_main.txt: settled value is not positive, so a set bit "
                                "would lower PADP - PADN");
    if (!(params.stepTap.settled() < 0.0))
        throw ParamError(base + "step_tap.txt: settled value is not negative, so a set tap bit "
                                "would raise PADP - PADN");
    return params;
}

}  // namespace model
