// ==============================================================================
// lines.cpp - PRBS7 line values recorded from the Verilated logic
// ==============================================================================
#include "logic/lines.hpp"

#include <algorithm>

namespace logic {

namespace {

constexpr int kPrbs7Period = 127;
constexpr int kBitsPerCycle = 64;
constexpr int kControlRunPrbs = 0x7;   // start, trim_enable, prbs_select

struct Sample {
    LineCycle lines;
    bool firstHalf;   // launched by the edge that raised WCLK
    bool calDone;
};

int prbs7Step(int state, int& bit)
{
    bit = ((state >> 6) ^ (state >> 5)) & 1;
    return ((state << 1) | bit) & 0x7F;
}

void appendBits(const LineCycle& cycle, std::vector<int>& bits)
{
    for (int k = 0; k < 32; ++k) {
        bits.push_back(static_cast<int>(cycle.msb >> k & 1u));
        bits.push_back(static_cast<int>(cycle.lsb >> k & 1u));
    }
}

}  // namespace

std::vector<int> lanePrbs7Bits(std::size_t count, int state)
{
    std::vector<int> bits(count);
    for (auto& bit : bits) state = prbs7Step(state, bit);
    return bits;
}

LineRecord recordPrbsLines(LogicHarness& harness, int cycles)
{
    LineRecord record;
    std::vector<Sample> samples;
    harness.onFastEdge = [&samples](const LogicOutputs& out) {
        samples.push_back({{out.lineMsb, out.lineLsb}, out.wclk, out.calDone});
    };

    // bring-up and run
    TrimOptions options;
    options.writes = {{kControl, kControlRunPrbs}};
    options.maxWclkCycles = kBringUpWclkCycles;
    const TrimResult trim = runTrim(harness, options);
    record.finished = trim.finished;
    record.calDone = trim.calDone;
    record.status = trim.status;
    if (trim.calDone) harness.wclkCycles((kPrbs7Period + cycles) / 2 + 4);
    harness.onFastEdge = nullptr;
    if (!trim.calDone) return record;

    // Run and CAL_DONE rise on the same WCLK edge. The generator leaves its
    // first state on the next edge, when the frame takes its first word, and
    // the lines launch that word on the edge after. Samples from before the
    // reset are skipped by searching back from the end.
    std::size_t runEdge = samples.size();
    while (runEdge > 0 && samples[runEdge - 1].calDone) --runEdge;
    std::size_t first = runEdge;
    for (int edges = 0; first < samples.size(); ++first)
        if (samples[first].firstHalf && ++edges == 3) break;
    if (first + 1 >= samples.size()) return record;

    // generator state behind the first word
    std::vector<int> firstWord;
    appendBits(samples[first].lines, firstWord);
    appendBits(samples[first + 1].lines, firstWord);
    for (int state = 1; state <= 0x7F && !record.prbsFound; ++state) {
        if (lanePrbs7Bits(firstWord.size(), state) == firstWord) {
            record.prbsFound = true;
            record.startState = state;
        }
    }
    if (!record.prbsFound) return record;

    // Every CK312M cycle advances the generator by 64 steps, and 64 is prime
    // to the period of 127, so 0x7F lines up with line 0 within 127 cycles.
    int state = record.startState;
    while (state != kPrbs7Start) {
        int bit;
        for (int i = 0; i < kBitsPerCycle; ++i) state = prbs7Step(state, bit);
        ++record.skippedCycles;
    }

    // record and compare
    const std::size_t start = first + static_cast<std::size_t>(record.skippedCycles);
    const std::size_t end = std::min(samples.size(), start + static_cast<std::size_t>(cycles));
    for (std::size_t c = start; c < end; ++c) record.cycles.push_back(samples[c].lines);

    const auto expected = lanePrbs7Bits(kBitsPerCycle * record.cycles.size());
    for (std::size_t c = 0; c < record.cycles.size() && record.mismatchCycle < 0; ++c) {
        std::vector<int> bits;
        appendBits(record.cycles[c], bits);
        if (!std::equal(bits.begin(), bits.end(), expected.begin() + kBitsPerCycle * c))
            record.mismatchCycle = static_cast<int>(c);
    }
    return record;
}

}  // namespace logic
