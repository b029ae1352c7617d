// ==============================================================================
// runner.hpp - Verilated biotex_logic around the held-level plant
// ==============================================================================
#pragma once

#include <array>
#include <cstdint>
#include <functional>
#include <memory>
#include <utility>
#include <vector>

#include "logic/plant.hpp"

namespace logic {

constexpr double kCk312mPeriodS = 3.2e-9;
constexpr double kWclkPeriodS = 2 * kCk312mPeriodS;

// register addresses
enum Register : int {
    kControl = 0x0,
    kOverride = 0x1,
    kOverrideTrim1 = 0x2,
    kOverrideTrim2 = 0x3,
    kOverrideTrim3 = 0x4,
    kOverrideScale = 0x5,
    kTimeoutReset = 0x6,
    kTimeoutBias = 0x7,
    kTimeoutTrim = 0x8,
    kBiasWait = 0x9,
    kSettle = 0xA,
    kStatus = 0xB,
    kCodesTrim = 0xC,
    kCodesOther = 0xD,
};

// sequencer states as read from STATUS
enum State : int { kStateReset = 0, kStateBias = 1, kStateTrim = 2, kStateRun = 3, kStateFail = 4 };

struct LogicOutputs {
    std::uint32_t lineMsb = 0;
    std::uint32_t lineLsb = 0;
    int tapCode = 0;
    int trim1 = 0;
    int trim2 = 0;
    int trim3 = 0;
    int scale = 0;
    int refSel = 0;
    bool chop = false;
    bool cmpEnable = false;
    bool biasEnable = false;
    bool calDone = false;
    bool calFail = false;
    bool wclk = false;
    int regRdata = 0;

    Codes codes() const { return Codes{trim1, trim2, trim3, scale, tapCode}; }
};

class LogicHarness {
public:
    explicit LogicHarness(const HeldLevel& plant);
    ~LogicHarness();
    LogicHarness(const LogicHarness&) = delete;
    LogicHarness& operator=(const LogicHarness&) = delete;

    void setTap(int tap);
    void setWord(const std::array<std::uint32_t, 4>& word);   // word[0] holds bits 31:0

    // RST_N low for four CK312M cycles with the clock running, then released
    void reset();
    void halfPeriod();
    void wclkCycle();   // up to and past the next WCLK rising edge
    void wclkCycles(int count);

    void writeRegister(int address, int value);
    int readRegister(int address);

    LogicOutputs outputs() const;
    std::uint64_t wclkCount() const;   // WCLK rising edges since reset release

    // Observers: after each CK312M rising edge, and after each WCLK rising edge.
    std::function<void(const LogicOutputs&)> onFastEdge;
    std::function<void(const LogicOutputs&)> onWordEdge;

private:
    struct Impl;
    std::unique_ptr<Impl> impl_;
};

struct TrimOptions {
    int tap = 0;
    std::vector<std::pair<int, int>> writes;   // address, value, in order after reset
    std::uint64_t maxWclkCycles = 200000;
};

struct TrimResult {
    Codes codes;
    bool calDone = false;
    bool calFail = false;
    bool doneAndFailSeen = false;   // both flags high together at some cycle
    std::uint64_t wclkCycles = 0;   // reset release to the first flag
    double settleUs = 0.0;
    int status = 0;
    bool finished = false;          // a flag rose inside maxWclkCycles
};

// Reset, bias start and trim with the plant, until CAL_DONE or CAL_FAIL.
TrimResult runTrim(LogicHarness& harness, const TrimOptions& options);

}  // namespace logic
