// ==============================================================================
// lines.hpp - PRBS7 line values recorded from the Verilated logic
// ==============================================================================
#pragma once

#include <cstdint>
#include <vector>

#include "logic/runner.hpp"

namespace logic {

constexpr int kPrbs7Start = 0x7F;                     // the lane bench's first state
constexpr std::uint64_t kBringUpWclkCycles = 20000;   // 128 us, past every default time-out

struct LineCycle {
    std::uint32_t msb = 0;   // bit k is line k
    std::uint32_t lsb = 0;
};

struct LineRecord {
    bool finished = false;      // CAL_DONE or CAL_FAIL within kBringUpWclkCycles
    bool calDone = false;
    int status = 0;
    bool prbsFound = false;     // the first word after run is a PRBS7 word
    int startState = 0;         // generator state behind that word's first symbol
    int skippedCycles = 0;      // CK312M cycles from that word to the record
    int mismatchCycle = -1;     // first recorded cycle unlike the lane bench's stream
    std::vector<LineCycle> cycles;
};

// Bench PRBS7 from state 0x7F: symbol n is bits 2n (MSB) and 2n+1 (LSB).
std::vector<int> lanePrbs7Bits(std::size_t count, int state = kPrbs7Start);

// Brings the logic up to run with PRBS7 selected and records the lines on
// each CK312M rising edge, from the cycle that carries symbol 0 of the lane
// bench's stream on line 0.
LineRecord recordPrbsLines(LogicHarness& harness, int cycles);

}  // namespace logic
