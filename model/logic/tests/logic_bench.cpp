// ==============================================================================
// logic_bench.cpp - self-checking bench of biotex_logic around the plant
// ==============================================================================
#include <algorithm>
#include <cstdlib>
#include <array>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <exception>
#include <filesystem>
#include <fstream>
#include <random>
#include <sstream>
#include <string>
#include <vector>

#include "logic/lines.hpp"
#include "logic/plant.hpp"
#include "logic/runner.hpp"

namespace fs = std::filesystem;
using logic::LogicHarness;
using logic::LogicOutputs;

namespace {

// ------------------------------------------------------------------------------
// Tally
// ------------------------------------------------------------------------------

struct Tally {
    int checks = 0;
    int failures = 0;
    int calFailFlagged = 0;

    bool check(bool ok, const std::string& caseName, const std::string& what)
    {
        ++checks;
        if (!ok) {
            ++failures;
            std::printf("miss: %s: %s\n", caseName.c_str(), what.c_str());
        }
        return ok;
    }
};

// ------------------------------------------------------------------------------
// Case files
// ------------------------------------------------------------------------------

struct Case {
    std::string name;
    logic::LinearPlant plant;
    std::array<std::vector<double>, logic::kCells> cellTable;   // A by code, from a measured plant
    std::array<std::vector<double>, 4> ladderTable;             // V by scale, by ref_sel
    int tap = 0;
    bool expectDone = true;
    std::string cause;
    double minRatio = 0.95;
    int scaleLow = 0;    // final scale code expected, both ends inclusive
    int scaleHigh = logic::kScaleCodes - 1;
    std::vector<std::pair<int, int>> writes;
};

const std::vector<std::string> kCauses = {"reset_timeout", "bias_timeout", "trim_timeout", "range",
                                          "unsettled"};

Case readCase(const fs::path& path)
{
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path.string() + ": cannot be read");
    Case result;
    result.name = path.stem().string();
    std::string text;
    int number = 0;
    while (std::getline(in, text)) {
        ++number;
        if (const auto hash = text.find('#'); hash != std::string::npos) text.erase(hash);
        std::istringstream line(text);
        std::string key;
        if (!(line >> key)) continue;
        auto bad = [&]() {
            return std::runtime_error(path.string() + ":" + std::to_string(number) +
                                      ": cannot read '" + key + "'");
        };
        auto value = [&]() {
            double v;
            if (!(line >> v)) throw bad();
            return v;
        };
        if (key == "cells_ma") {
            for (double& current : result.plant.cellAtCode8A) current = value() * 1e-3;
        } else if (key == "load_ohm") {
            result.plant.loadOhm = value();
        } else if (key == "rail_offset_mv") {
            result.plant.railOffsetV = value() * 1e-3;
        } else if (key == "common_error") {
            result.plant.commonError = value();
        } else if (key == "code_step_ua") {
            result.plant.codeStepA = value() * 1e-6;
        } else if (key == "scale_step") {
            result.plant.scaleStep = value();
        } else if (key == "cell_ma") {
            const int cell = static_cast<int>(value());
            if (cell < 1 || cell > logic::kCells || !result.cellTable[cell - 1].empty()) throw bad();
            for (int code = 0; code < logic::kTrimCodes; ++code)
                result.cellTable[cell - 1].push_back(value() * 1e-3);
        } else if (key == "ladder_mv") {
            const int units = static_cast<int>(value());
            const auto ref = std::find(logic::kLadderUnits.begin(), logic::kLadderUnits.end(), units);
            if (ref == logic::kLadderUnits.end()) throw bad();
            auto& row = result.ladderTable[ref - logic::kLadderUnits.begin()];
            if (!row.empty()) throw bad();
            for (int scale = 0; scale < logic::kScaleCodes; ++scale) row.push_back(value() * 1e-3);
        } else if (key == "offset_normal_mv") {
            result.plant.offsetNormalV = value() * 1e-3;
        } else if (key == "offset_chopped_mv") {
            result.plant.offsetChoppedV = value() * 1e-3;
        } else if (key == "decision_time_ns") {
            result.plant.decisionTimeS = value() * 1e-9;
        } else if (key == "comparator") {
            std::string state;
            if (!(line >> state) || (state != "working" && state != "dead")) throw bad();
            result.plant.comparatorDead = state == "dead";
        } else if (key == "tap") {
            result.tap = static_cast<int>(value());
        } else if (key == "expect") {
            std::string outcome;
            if (!(line >> outcome) || (outcome != "done" && outcome != "fail")) throw bad();
            result.expectDone = outcome == "done";
        } else if (key == "cause") {
            if (!(line >> result.cause) ||
                std::find(kCauses.begin(), kCauses.end(), result.cause) == kCauses.end())
                throw bad();
        } else if (key == "min_ratio") {
            result.minRatio = value();
        } else if (key == "scale") {
            result.scaleLow = static_cast<int>(value());
            result.scaleHigh = static_cast<int>(value());
            if (result.scaleLow > result.scaleHigh) throw bad();
        } else if (key == "write") {
            std::string address, data;
            if (!(line >> address >> data)) throw bad();
            result.writes.emplace_back(std::stoi(address, nullptr, 0), std::stoi(data, nullptr, 0));
        } else {
            throw bad();
        }
        std::string extra;
        if (line >> extra) throw bad();
    }
    if (!result.expectDone && result.cause.empty())
        throw std::runtime_error(path.string() + ": a failing case names its cause");
    const auto given = [](const auto& rows) {
        return std::count_if(rows.begin(), rows.end(), [](const auto& row) { return !row.empty(); });
    };
    const auto cells = given(result.cellTable);
    const auto ladders = given(result.ladderTable);
    if ((cells || ladders) && (cells != logic::kCells || ladders != 4))
        throw std::runtime_error(path.string() + ": a measured plant gives cell_ma for every cell "
                                 "and ladder_mv for every reference");
    return result;
}

// A measured plant takes its cells and ladder from the case, and its taps,
// offsets and decision time from the linear set.
logic::PlantParams plantOf(const Case& c)
{
    logic::PlantParams params = logic::makeLinearPlant(c.plant);
    if (c.cellTable[0].empty()) return params;
    for (int cell = 0; cell < logic::kCells; ++cell)
        for (int code = 0; code < logic::kTrimCodes; ++code)
            params.mainCurrent[cell][code] = c.cellTable[cell][code];
    for (int ref = 0; ref < 4; ++ref)
        for (int scale = 0; scale < logic::kScaleCodes; ++scale)
            params.ladderV[scale][ref] = c.ladderTable[ref][scale];
    return params;
}

// ------------------------------------------------------------------------------
// Trim cases
// ------------------------------------------------------------------------------

bool uniform(std::uint32_t lines) { return lines == 0u || lines == 0xFFFFFFFFu; }

void runCase(const Case& c, Tally& tally)
{
    const logic::HeldLevel plant(plantOf(c));
    LogicHarness harness(plant);

    bool tapLeak = false;
    bool linesMixed = false;
    bool doneEver = false;
    harness.onWordEdge = [&](const LogicOutputs& out) {
        if (out.calDone) doneEver = true;
        if (!out.calDone && out.tapCode != 0) tapLeak = true;
        if (out.cmpEnable && (!uniform(out.lineMsb) || !uniform(out.lineLsb))) linesMixed = true;
    };

    logic::TrimOptions options;
    options.tap = c.tap;
    options.writes = c.writes;
    const logic::TrimResult result = logic::runTrim(harness, options);
    const int status = result.status;
    const int state = status & 7;
    const double ratio = plant.levelRatio(result.codes);
    const auto& codes = result.codes;

    tally.check(result.finished, c.name, "CAL_DONE or CAL_FAIL raised");
    tally.check(!result.doneAndFailSeen, c.name, "CAL_DONE and CAL_FAIL never high together");
    tally.check(!tapLeak, c.name, "tap code held at 0 until trim ends");
    tally.check(!linesMixed, c.name, "lines hold one level while the comparator is on");

    if (c.expectDone) {
        tally.check(result.calDone, c.name, "CAL_DONE");
        tally.check(!result.calFail, c.name, "no CAL_FAIL");
        tally.check(state == logic::kStateRun, c.name, "state run");
        tally.check(((status >> 5) & 0x1F) == 0, c.name, "no failure cause");
        const bool inRange = std::min({codes.trim1, codes.trim2, codes.trim3}) >= 0 &&
                             std::max({codes.trim1, codes.trim2, codes.trim3}) < logic::kTrimCodes;
        tally.check(inRange, c.name, "cell codes within 0 to 16");
        tally.check(codes.scale >= 0 && codes.scale < logic::kScaleCodes, c.name,
                    "scale within 0 to 31");
        tally.check(ratio >= c.minRatio, c.name, "level ratio at least " + std::to_string(c.minRatio));
        tally.check(codes.tap == c.tap, c.name, "tap code follows TAP after trim");

        // A reversal keeps the lower code, which leaves I1 up to one code
        // under (I2 + I3) / 2 and I3 up to one under (I1 + I2) / 2, and a
        // scale code is three cell codes on the level 3 sum. Together they
        // put a cell up to 2.5 codes from cell 2 with the offset cancelled.
        const auto& currents = plant.params().mainCurrent;
        const double step1 = currents[0][9] - currents[0][8];
        const double step3 = currents[2][9] - currents[2][8];
        const double i1 = currents[0][codes.trim1];
        const double i2 = currents[1][codes.trim2];
        const double i3 = currents[2][codes.trim3];
        tally.check(std::abs(i1 - i2) <= 2.5 * step1 && std::abs(i3 - i2) <= 2.5 * step3, c.name,
                    "cells 1 and 3 within 2.5 codes of cell 2");
    } else {
        const int causeBit = static_cast<int>(
            std::find(kCauses.begin(), kCauses.end(), c.cause) - kCauses.begin());
        tally.check(result.calFail, c.name, "CAL_FAIL");
        tally.check(!result.calDone && !doneEver, c.name, "CAL_DONE never raised");
        tally.check(state == logic::kStateFail, c.name, "state fail");
        tally.check(((status >> (5 + causeBit)) & 1) == 1, c.name, "failure cause " + c.cause);
        tally.check(codes.tap == 0, c.name, "tap code stays 0 after a failure");
        if (result.calFail && !result.calDone && !doneEver) ++tally.calFailFlagged;
    }
    tally.check(codes.scale >= c.scaleLow && codes.scale <= c.scaleHigh, c.name,
                "scale ends within " + std::to_string(c.scaleLow) + " to " + std::to_string(c.scaleHigh));

    std::printf("case %s: %s, trim %d %d %d, scale %d, tap %d, status 0x%04x, ratio %.4f, %.2f us\n",
                c.name.c_str(), result.calDone ? "done" : result.calFail ? "fail" : "open",
                codes.trim1, codes.trim2, codes.trim3, codes.scale, codes.tap, status, ratio,
                result.settleUs);
}

// ------------------------------------------------------------------------------
// Lines as symbols
// ------------------------------------------------------------------------------

struct LineCycle {
    std::uint32_t msb;
    std::uint32_t lsb;
    bool firstHalf;   // launched by the edge that raised WCLK
};

using Symbol = std::pair<int, int>;   // MSB, LSB

std::vector<Symbol> symbolsOf(const LineCycle& cycle)
{
    std::vector<Symbol> symbols(32);
    for (int k = 0; k < 32; ++k)
        symbols[k] = {static_cast<int>(cycle.msb >> k & 1u), static_cast<int>(cycle.lsb >> k & 1u)};
    return symbols;
}

// C++ copy of the lane bench's PRBS7 generator
std::vector<Symbol> lanePrbs7(std::size_t count)
{
    unsigned state = 0x7F;
    std::vector<int> bits;
    for (std::size_t i = 0; i < 2 * count; ++i) {
        const int bit = ((state >> 6) ^ (state >> 5)) & 1;
        state = ((state << 1) | static_cast<unsigned>(bit)) & 0x7F;
        bits.push_back(bit);
    }
    std::vector<Symbol> symbols(count);
    for (std::size_t n = 0; n < count; ++n) symbols[n] = {bits[2 * n], bits[2 * n + 1]};
    return symbols;
}

std::vector<Symbol> wordSymbols(const std::array<std::uint32_t, 4>& word)
{
    std::vector<Symbol> symbols(64);
    for (int n = 0; n < 64; ++n) {
        const int bit = 2 * n;
        const int lsb = word[bit / 32] >> (bit % 32) & 1u;
        const int msb = word[(bit + 1) / 32] >> ((bit + 1) % 32) & 1u;
        symbols[n] = {msb, lsb};
    }
    return symbols;
}

// first cycle at which 64 expected symbols start on a first-half cycle
int align(const std::vector<LineCycle>& cycles, const std::vector<Symbol>& expected)
{
    for (std::size_t c = 0; c + 1 < cycles.size(); ++c) {
        if (!cycles[c].firstHalf) continue;
        const auto first = symbolsOf(cycles[c]);
        const auto second = symbolsOf(cycles[c + 1]);
        if (std::equal(first.begin(), first.end(), expected.begin()) &&
            std::equal(second.begin(), second.end(), expected.begin() + 32))
            return static_cast<int>(c);
    }
    return -1;
}

logic::HeldLevel matchedPlant() { return logic::HeldLevel(logic::makeLinearPlant({})); }

// ------------------------------------------------------------------------------
// PRBS7 against the lane bench's generator
// ------------------------------------------------------------------------------

void runPrbs(Tally& tally)
{
    const std::string name = "prbs7";
    const logic::HeldLevel plant = matchedPlant();
    LogicHarness harness(plant);
    const logic::TrimResult trim = logic::runTrim(harness, {});
    tally.check(trim.calDone, name, "CAL_DONE before data");

    // Gray 11 on every symbol ahead of the sequence, which starts with 00
    harness.setWord({0xFFFFFFFFu, 0xFFFFFFFFu, 0xFFFFFFFFu, 0xFFFFFFFFu});
    harness.wclkCycles(4);
    std::vector<LineCycle> cycles;
    harness.onFastEdge = [&](const LogicOutputs& out) {
        cycles.push_back({out.lineMsb, out.lineLsb, out.wclk});
    };
    harness.writeRegister(logic::kControl, 0x7);
    const int words = 16;
    harness.wclkCycles(words + 8);

    const auto expected = lanePrbs7(64 * words);
    const int start = align(cycles, expected);
    tally.check(start >= 0, name, "sequence starts on a word boundary");
    for (int w = 0; w < words; ++w) {
        bool ok = start >= 0 && static_cast<std::size_t>(start + 2 * w + 1) < cycles.size();
        if (ok) {
            const auto first = symbolsOf(cycles[start + 2 * w]);
            const auto second = symbolsOf(cycles[start + 2 * w + 1]);
            ok = cycles[start + 2 * w].firstHalf &&
                 std::equal(first.begin(), first.end(), expected.begin() + 64 * w) &&
                 std::equal(second.begin(), second.end(), expected.begin() + 64 * w + 32);
        }
        tally.check(ok, name, "word " + std::to_string(w));
    }
}

// ------------------------------------------------------------------------------
// Recorded lines against the lane bench's PRBS7
// ------------------------------------------------------------------------------

void runRecordedLines(Tally& tally)
{
    const std::string name = "prbs7_lines";
    const logic::HeldLevel plant = matchedPlant();
    LogicHarness harness(plant);
    const int cycles = 4;
    const logic::LineRecord record = logic::recordPrbsLines(harness, cycles);
    tally.check(record.calDone, name, "CAL_DONE with PRBS7 selected from reset");
    tally.check(record.prbsFound && record.startState == logic::kPrbs7Start, name,
                "first word after run from state 0x7F");

    // line k of cycle c carries symbol 32 c + k
    const auto expected = lanePrbs7(32 * cycles);
    for (int c = 0; c < cycles; ++c) {
        bool ok = static_cast<std::size_t>(c) < record.cycles.size();
        if (ok) {
            const auto symbols = symbolsOf({record.cycles[c].msb, record.cycles[c].lsb, c % 2 == 0});
            ok = std::equal(symbols.begin(), symbols.end(), expected.begin() + 32 * c);
        }
        tally.check(ok, name, "cycle " + std::to_string(c));
    }
}

// ------------------------------------------------------------------------------
// Line order against WORD
// ------------------------------------------------------------------------------

void runLineOrder(Tally& tally)
{
    const std::string name = "line_order";
    const logic::HeldLevel plant = matchedPlant();
    LogicHarness harness(plant);
    const logic::TrimResult trim = logic::runTrim(harness, {});
    tally.check(trim.calDone, name, "CAL_DONE before data");

    std::mt19937 random(20260);
    const int words = 20;
    std::vector<std::array<std::uint32_t, 4>> sent(words);
    for (auto& word : sent)
        for (auto& part : word) part = static_cast<std::uint32_t>(random());

    std::vector<LineCycle> cycles;
    harness.onFastEdge = [&](const LogicOutputs& out) {
        cycles.push_back({out.lineMsb, out.lineLsb, out.wclk});
    };
    for (const auto& word : sent) {
        harness.setWord(word);
        harness.wclkCycle();
    }
    harness.setWord({0, 0, 0, 0});
    harness.wclkCycles(6);

    const int start = align(cycles, wordSymbols(sent[0]));
    tally.check(start >= 0, name, "first word found on a first-half cycle");
    for (int w = 0; w < words; ++w) {
        bool ok = start >= 0 && static_cast<std::size_t>(start + 2 * w + 1) < cycles.size();
        if (ok) {
            const auto expected = wordSymbols(sent[w]);
            const auto first = symbolsOf(cycles[start + 2 * w]);
            const auto second = symbolsOf(cycles[start + 2 * w + 1]);
            ok = cycles[start + 2 * w].firstHalf &&
                 std::equal(first.begin(), first.end(), expected.begin()) &&
                 std::equal(second.begin(), second.end(), expected.begin() + 32);
        }
        tally.check(ok, name, "word " + std::to_string(w));
    }
}

// ------------------------------------------------------------------------------
// Register writes and reads
// ------------------------------------------------------------------------------

struct RegisterSpec {
    const char* name;
    int address;
    int mask;
    int resetValue;
};

constexpr int kTrimTop = logic::kTrimCodes - 1;
constexpr int kScaleTop = logic::kScaleCodes - 1;

const std::vector<RegisterSpec> kRegisters = {
    {"CONTROL", logic::kControl, 0x0007, 0x0003},
    {"OVERRIDE", logic::kOverride, 0x000F, 0x0000},
    {"OVERRIDE_TRIM1", logic::kOverrideTrim1, 0x001F, logic::kTrimReset},
    {"OVERRIDE_TRIM2", logic::kOverrideTrim2, 0x001F, logic::kTrimReset},
    {"OVERRIDE_TRIM3", logic::kOverrideTrim3, 0x001F, logic::kTrimReset},
    {"OVERRIDE_SCALE", logic::kOverrideScale, 0x001F, logic::kScaleNominal},
    {"TIMEOUT_RESET", logic::kTimeoutReset, 0xFFFF, 0x0010},
    {"TIMEOUT_BIAS", logic::kTimeoutBias, 0xFFFF, 0x0080},
    {"TIMEOUT_TRIM", logic::kTimeoutTrim, 0xFFFF, 0x0400},
    {"BIAS_WAIT", logic::kBiasWait, 0xFFFF, 0x0020},
    {"SETTLE", logic::kSettle, 0x00FF, 0x0008},
};

void runRegisters(Tally& tally)
{
    const std::string name = "registers";
    const logic::HeldLevel plant = matchedPlant();
    LogicHarness harness(plant);
    harness.reset();

    for (const auto& reg : kRegisters)
        tally.check(harness.readRegister(reg.address) == reg.resetValue, name,
                    std::string(reg.name) + " reset value");
    const int resetTrims = logic::kTrimReset * (1 | 1 << 5 | 1 << 10);
    tally.check(harness.readRegister(logic::kCodesTrim) == resetTrims, name, "CODES_TRIM reset value");
    tally.check(harness.readRegister(logic::kCodesOther) == logic::kScaleNominal, name,
                "CODES_OTHER reset value");

    const logic::TrimResult trim = logic::runTrim(harness, {});
    tally.check(trim.calDone, name, "CAL_DONE before the writes");

    // Code registers clamp, so their patterns stay in range.
    for (const auto& reg : kRegisters) {
        const bool code = reg.mask == 0x001F;
        const bool scale = reg.address == logic::kOverrideScale;
        const bool control = reg.address == logic::kControl;
        for (int pattern : {0x5A5A, 0xA5A5}) {
            int value = pattern & reg.mask;
            if (code) value = pattern == 0x5A5A ? 5 : kTrimTop;
            if (scale) value = pattern == 0x5A5A ? 21 : kScaleTop;
            if (control) value = pattern == 0x5A5A ? 0x5 : 0x3;
            harness.writeRegister(reg.address, value);
            tally.check(harness.readRegister(reg.address) == value, name,
                        std::string(reg.name) + " reads back 0x" + std::to_string(value));
        }
    }

    harness.writeRegister(logic::kOverrideTrim1, 31);
    tally.check(harness.readRegister(logic::kOverrideTrim1) == 16, name, "code written above 16 reads 16");
    harness.writeRegister(logic::kOverrideTrim1, 40);
    tally.check(harness.readRegister(logic::kOverrideTrim1) == 16, name, "trim code written as 40 reads 16");
    harness.writeRegister(logic::kOverrideScale, 40);
    tally.check(harness.readRegister(logic::kOverrideScale) == 31, name, "scale written as 40 reads 31");
    tally.check(harness.readRegister(0xE) == 0 && harness.readRegister(0xF) == 0, name,
                "unmapped addresses read 0");

    // overrides reach the DACs
    harness.writeRegister(logic::kOverrideTrim1, 3);
    harness.writeRegister(logic::kOverrideTrim2, 12);
    harness.writeRegister(logic::kOverrideTrim3, 0);
    harness.writeRegister(logic::kOverrideScale, 14);
    harness.writeRegister(logic::kOverride, 0xF);
    harness.wclkCycles(2);
    const LogicOutputs out = harness.outputs();
    tally.check(out.trim1 == 3, name, "trim1 override at the DAC");
    tally.check(out.trim2 == 12, name, "trim2 override at the DAC");
    tally.check(out.trim3 == 0, name, "trim3 override at the DAC");
    tally.check(out.scale == 14, name, "scale override at the DAC");
    tally.check(harness.readRegister(logic::kCodesTrim) == (3 | 12 << 5 | 0 << 10), name,
                "overridden codes read back");

    // restart with every item overridden: no trim step moves a code
    for (const auto& reg : kRegisters)
        if (reg.mask == 0xFFFF || reg.address == logic::kSettle)
            harness.writeRegister(reg.address, reg.resetValue);
    harness.writeRegister(logic::kControl, 0xB);
    harness.wclkCycle();
    tally.check((harness.readRegister(logic::kControl) & 0x8) == 0, name, "restart reads 0");
    tally.check((harness.readRegister(logic::kStatus) & 7) != logic::kStateRun, name,
                "restart leaves run");
    for (int i = 0; i < 20000 && !harness.outputs().calDone && !harness.outputs().calFail; ++i)
        harness.wclkCycle();
    const LogicOutputs after = harness.outputs();
    tally.check(after.calDone && !after.calFail, name, "CAL_DONE after a restart");
    tally.check(after.trim1 == 3 && after.trim2 == 12 && after.trim3 == 0 && after.scale == 14,
                name, "overridden codes kept through trim");
}

// ------------------------------------------------------------------------------
// Scale override above 16, clamp at 31 and restart to the nominal code
// ------------------------------------------------------------------------------
// With the scale frozen, cells 1 and 3 settle only where the ladder unit
// equals cell 2, so the part is one whose own trim ends at scale 21 and the
// override freezes that code.

void runScaleOverride(Tally& tally)
{
    const std::string name = "scale_override";
    logic::LinearPlant linear;
    linear.cellAtCode8A = {5.03e-3, 4.97e-3, 5.02e-3};
    linear.commonError = -0.042;
    const logic::HeldLevel plant(logic::makeLinearPlant(linear));
    LogicHarness harness(plant);
    const logic::TrimResult trim = logic::runTrim(harness, {});
    tally.check(trim.calDone, name, "CAL_DONE before the writes");
    tally.check(trim.codes.scale == 21, name, "part trims its scale to 21");

    auto scaleRead = [&]() { return harness.readRegister(logic::kCodesOther) & 0x1F; };
    auto restartAndTrim = [&]() {
        harness.writeRegister(logic::kControl, 0xB);
        harness.wclkCycles(4);
        const LogicOutputs early = harness.outputs();
        for (int i = 0; i < 20000 && !harness.outputs().calDone && !harness.outputs().calFail; ++i)
            harness.wclkCycle();
        return early;
    };

    // 21 held through a restart and a whole trim
    harness.writeRegister(logic::kOverrideScale, 21);
    tally.check(harness.readRegister(logic::kOverrideScale) == 21, name, "OVERRIDE_SCALE reads back 21");
    harness.writeRegister(logic::kOverride, 0x8);
    harness.wclkCycles(2);
    tally.check(harness.outputs().scale == 21, name, "scale 21 at the DAC");
    tally.check(scaleRead() == 21, name, "CODES_OTHER reads scale 21");

    const LogicOutputs early = restartAndTrim();
    tally.check(early.scale == 21, name, "scale 21 kept by a restart");
    const LogicOutputs held = harness.outputs();
    tally.check(held.calDone && !held.calFail, name, "CAL_DONE with the scale overridden at 21");
    tally.check(held.scale == 21 && scaleRead() == 21, name, "scale 21 held through trim");

    // a write above 31 reaches the DAC as 31
    harness.writeRegister(logic::kOverrideScale, 0x3F5);
    harness.wclkCycles(2);
    tally.check(harness.readRegister(logic::kOverrideScale) == kScaleTop, name,
                "scale written as 0x3F5 reads 31");
    tally.check(harness.outputs().scale == kScaleTop, name, "scale 31 at the DAC");

    // released, a restart puts the scale at its nominal code before trim
    harness.writeRegister(logic::kOverride, 0x0);
    const LogicOutputs released = restartAndTrim();
    tally.check(released.scale == logic::kScaleNominal, name, "restart puts the scale at 18");
    const LogicOutputs retrimmed = harness.outputs();
    tally.check(retrimmed.calDone && !retrimmed.calFail, name, "CAL_DONE after the release");
    tally.check(retrimmed.scale == trim.codes.scale && retrimmed.trim1 == trim.codes.trim1 &&
                    retrimmed.trim3 == trim.codes.trim3,
                name, "trim after the release repeats the first codes");
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::fprintf(stderr, "usage: biotex_logic_bench CASE_DIR\n");
        return 1;
    }
    Tally tally;
    try {
        std::vector<fs::path> files;
        for (const auto& entry : fs::directory_iterator(argv[1]))
            if (entry.path().extension() == ".txt") files.push_back(entry.path());
        std::sort(files.begin(), files.end());
        if (files.empty()) throw std::runtime_error(std::string(argv[1]) + ": no cases");

        for (const auto& file : files) runCase(readCase(file), tally);
        runPrbs(tally);
        runRecordedLines(tally);
        runLineOrder(tally);
        runRegisters(tally);
        runScaleOverride(tally);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "biotex_logic_bench: %s\n", error.what());
        return 1;
    }

    std::printf("failures = %d\n", tally.failures);
    std::printf("checks = %d\n", tally.checks);
    std::printf("cal_fail_flagged = %d\n", tally.calFailFlagged);
    return 0;
}
