// ==============================================================================
// params.cpp - model parameter files for the plant
// ==============================================================================
#include "logic/params.hpp"

#include <cmath>
#include <fstream>
#include <set>
#include <sstream>
#include <vector>

namespace logic {

namespace {

struct Line {
    int number;
    std::vector<std::string> words;
};

std::vector<Line> readLines(const std::string& path)
{
    std::ifstream in(path);
    if (!in) throw ParamsError(path + ": cannot be read");
    std::vector<Line> lines;
    std::string text;
    int number = 0;
    while (std::getline(in, text)) {
        ++number;
        const auto hash = text.find('#');
        if (hash != std::string::npos) text.erase(hash);
        std::istringstream words(text);
        Line line{number, {}};
        for (std::string word; words >> word;) line.words.push_back(word);
        if (!line.words.empty()) lines.push_back(line);
    }
    return lines;
}

[[noreturn]] void fail(const std::string& path, const Line& line, const std::string& why)
{
    throw ParamsError(path + ":" + std::to_string(line.number) + ": " + why);
}

double number(const std::string& path, const Line& line, std::size_t index)
{
    const std::string& word = line.words[index];
    std::size_t used = 0;
    double value = 0.0;
    try {
        value = std::stod(word, &used);
    } catch (const std::exception&) {
        fail(path, line, "'" + word + "' is not a number");
    }
    if (used != word.size() || !std::isfinite(value))
        fail(path, line, "'" + word + "' is not a number");
    return value;
}

int integer(const std::string& path, const Line& line, std::size_t index, int low, int high)
{
    const double value = number(path, line, index);
    if (value != std::floor(value) || value < low || value > high)
        fail(path, line, "'" + line.words[index] + "' is not an integer from " +
                             std::to_string(low) + " to " + std::to_string(high));
    return static_cast<int>(value);
}

void expectWords(const std::string& path, const Line& line, std::size_t count)
{
    if (line.words.size() != count)
        fail(path, line, "expected " + std::to_string(count) + " fields");
}

void claim(std::set<std::string>& seen, const std::string& key, const std::string& path,
           const Line& line)
{
    if (!seen.insert(key).second) fail(path, line, "'" + key + "' given twice");
}

void require(const std::set<std::string>& seen, const std::string& key, const std::string& path)
{
    if (!seen.count(key)) throw ParamsError(path + ": missing '" + key + "'");
}

int refIndex(int units)
{
    for (std::size_t i = 0; i < kLadderUnits.size(); ++i)
        if (kLadderUnits[i] == units) return static_cast<int>(i);
    return -1;
}

// --------------------------------------------------------------------------
// cells.txt
// --------------------------------------------------------------------------

void readCells(const std::string& path, PlantParams& params)
{
    std::set<std::string> seen;
    for (const Line& line : readLines(path)) {
        const std::string& key = line.words[0];
        if (key == "main") {
            expectWords(path, line, 4);
            const int cell = integer(path, line, 1, 1, kCells);
            const int code = integer(path, line, 2, 0, kTrimCodes - 1);
            claim(seen, "main " + std::to_string(cell) + " " + std::to_string(code), path, line);
            params.mainCurrent[cell - 1][code] = number(path, line, 3);
        } else if (key == "tap") {
            expectWords(path, line, 3);
            const int code = integer(path, line, 1, 0, kTapCodes - 1);
            claim(seen, "tap " + std::to_string(code), path, line);
            params.tapCurrent[code] = number(path, line, 2);
        } else if (key == "load_ohm" || key == "rail_offset_v") {
            expectWords(path, line, 2);
            claim(seen, key, path, line);
            (key == "load_ohm" ? params.loadOhm : params.railOffsetV) = number(path, line, 1);
        } else {
            fail(path, line, "unknown item '" + key + "'");
        }
    }
    for (int cell = 1; cell <= kCells; ++cell)
        for (int code = 0; code < kTrimCodes; ++code)
            require(seen, "main " + std::to_string(cell) + " " + std::to_string(code), path);
    for (int code = 0; code < kTapCodes; ++code) require(seen, "tap " + std::to_string(code), path);
    require(seen, "load_ohm", path);
    require(seen, "rail_offset_v", path);
    if (params.loadOhm <= 0.0) throw ParamsError(path + ": load_ohm must be positive");
}

// --------------------------------------------------------------------------
// comparator.txt
// --------------------------------------------------------------------------

void readComparator(const std::string& path, PlantParams& params)
{
    std::set<std::string> seen;
    for (const Line& line : readLines(path)) {
        const std::string& key = line.words[0];
        if (key == "ladder") {
            expectWords(path, line, 4);
            const int scale = integer(path, line, 1, 0, kScaleCodes - 1);
            const int units = integer(path, line, 2, -3, 3);
            const int ref = refIndex(units);
            if (ref < 0) fail(path, line, "ladder J must be -3, -1, 1 or 3");
            claim(seen, "ladder " + std::to_string(scale) + " " + std::to_string(units), path, line);
            params.ladderV[scale][ref] = number(path, line, 3);
        } else if (key == "offset_normal_v" || key == "offset_chopped_v" ||
                   key == "decision_time_s" || key == "pad_load_f") {
            expectWords(path, line, 2);
            claim(seen, key, path, line);
            const double value = number(path, line, 1);
            if (key == "offset_normal_v") params.offsetNormalV = value;
            else if (key == "offset_chopped_v") params.offsetChoppedV = value;
            else if (key == "decision_time_s") params.decisionTimeS = value;
            else params.padLoadF = value;
        } else {
            fail(path, line, "unknown item '" + key + "'");
        }
    }
    for (int scale = 0; scale < kScaleCodes; ++scale)
        for (int units : kLadderUnits)
            require(seen, "ladder " + std::to_string(scale) + " " + std::to_string(units), path);
    for (const char* key : {"offset_normal_v", "offset_chopped_v", "decision_time_s", "pad_load_f"})
        require(seen, key, path);
}

}  // namespace

PlantParams readPlantParams(const std::string& directory)
{
    PlantParams params;
    readCells(directory + "/cells.txt", params);
    readComparator(directory + "/comparator.txt", params);
    return params;
}

}  // namespace logic
