// ==============================================================================
// runner.cpp - Verilated biotex_logic around the held-level plant
// ==============================================================================
#include "logic/runner.hpp"

#include <algorithm>
#include <cmath>
#include <deque>

#include "Vbiotex_logic.h"
#include "verilated.h"

namespace logic {

namespace {

int grayToLevel(bool msb, bool lsb)
{
    if (!msb) return lsb ? 1 : 0;
    return lsb ? 2 : 3;
}

}  // namespace

struct LogicHarness::Impl {
    explicit Impl(const HeldLevel& heldLevel) : plant(heldLevel)
    {
        context.reset(new VerilatedContext);
        context->fatalOnError(true);
        top.reset(new Vbiotex_logic(context.get()));
        const double lagSteps = plant.params().decisionTimeS / (kCk312mPeriodS / 2);
        lag = std::max<std::size_t>(1, static_cast<std::size_t>(std::ceil(lagSteps)));
    }

    ~Impl() { top->final(); }

    // The comparator sees the lines' held level, the ladder and the codes
    // after each evaluation, and its answer reaches the logic after the
    // decision time, rounded up to whole CK312M half periods.
    void evaluate()
    {
        top->eval();
        const LogicOutputs out = read();
        const bool msb = out.lineMsb & 1u;
        const bool lsb = out.lineLsb & 1u;
        bool answer = false;
        if (out.cmpEnable && out.biasEnable)
            answer = plant.decision(grayToLevel(msb, lsb), out.refSel, out.chop, out.scale,
                                    out.codes());
        pending.push_back(answer);
        while (pending.size() > lag) pending.pop_front();
        top->decision = pending.front();
    }

    LogicOutputs read() const
    {
        LogicOutputs out;
        out.lineMsb = top->line_msb;
        out.lineLsb = top->line_lsb;
        out.tapCode = top->tap_code;
        out.trim1 = top->trim1;
        out.trim2 = top->trim2;
        out.trim3 = top->trim3;
        out.scale = top->scale;
        out.refSel = top->ref_sel;
        out.chop = top->chop;
        out.cmpEnable = top->cmp_enable;
        out.biasEnable = top->bias_enable;
        out.calDone = top->cal_done;
        out.calFail = top->cal_fail;
        out.wclk = top->wclk;
        out.regRdata = top->reg_rdata;
        return out;
    }

    const HeldLevel& plant;
    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vbiotex_logic> top;
    std::deque<bool> pending;
    std::size_t lag = 1;
    std::uint64_t wclkRises = 0;
};

LogicHarness::LogicHarness(const HeldLevel& plant) : impl_(new Impl(plant))
{
    auto& top = *impl_->top;
    top.ck312m = 0;
    top.rst_n = 0;
    top.tap = 0;
    top.reg_addr = 0;
    top.reg_wdata = 0;
    top.reg_write = 0;
    top.decision = 0;
    for (int i = 0; i < 4; ++i) top.word[i] = 0;
    impl_->evaluate();
}

LogicHarness::~LogicHarness() = default;

void LogicHarness::setTap(int tap) { impl_->top->tap = static_cast<std::uint8_t>(tap & 7); }

void LogicHarness::setWord(const std::array<std::uint32_t, 4>& word)
{
    for (int i = 0; i < 4; ++i) impl_->top->word[i] = word[i];
}

// Verilator runs an asynchronous reset only on its falling edge, so RST_N
// first stays high for a few clock cycles to give each synchroniser a
// falling edge to follow. After release the word clock domain leaves reset
// two WCLK cycles later, and nothing is written before then.
void LogicHarness::reset()
{
    auto& top = *impl_->top;
    top.rst_n = 1;
    for (int i = 0; i < 16; ++i) halfPeriod();
    top.rst_n = 0;
    for (int i = 0; i < 8; ++i) halfPeriod();
    top.rst_n = 1;
    impl_->evaluate();
    impl_->wclkRises = 0;
    wclkCycles(3);
}

void LogicHarness::halfPeriod()
{
    auto& top = *impl_->top;
    const bool wclkBefore = top.wclk;
    top.ck312m = !top.ck312m;
    impl_->evaluate();
    if (top.ck312m) {
        const LogicOutputs out = impl_->read();
        if (onFastEdge) onFastEdge(out);
        if (!wclkBefore && top.wclk) {
            ++impl_->wclkRises;
            if (onWordEdge) onWordEdge(out);
        }
    }
}

void LogicHarness::wclkCycle()
{
    const std::uint64_t target = impl_->wclkRises + 1;
    while (impl_->wclkRises < target) halfPeriod();
}

void LogicHarness::wclkCycles(int count)
{
    for (int i = 0; i < count; ++i) wclkCycle();
}

// Inputs change just after a WCLK rising edge and are taken at the next one.
void LogicHarness::writeRegister(int address, int value)
{
    auto& top = *impl_->top;
    top.reg_addr = static_cast<std::uint8_t>(address & 0xF);
    top.reg_wdata = static_cast<std::uint16_t>(value & 0xFFFF);
    top.reg_write = 1;
    wclkCycle();
    top.reg_write = 0;
    top.reg_wdata = 0;
    impl_->evaluate();
}

int LogicHarness::readRegister(int address)
{
    impl_->top->reg_addr = static_cast<std::uint8_t>(address & 0xF);
    impl_->evaluate();
    return impl_->top->reg_rdata;
}

LogicOutputs LogicHarness::outputs() const { return impl_->read(); }

std::uint64_t LogicHarness::wclkCount() const { return impl_->wclkRises; }

// --------------------------------------------------------------------------
// Trim run
// --------------------------------------------------------------------------

TrimResult runTrim(LogicHarness& harness, const TrimOptions& options)
{
    TrimResult result;
    harness.setTap(options.tap);
    harness.reset();
    for (const auto& [address, value] : options.writes) harness.writeRegister(address, value);

    while (harness.wclkCount() < options.maxWclkCycles) {
        const LogicOutputs out = harness.outputs();
        if (out.calDone && out.calFail) result.doneAndFailSeen = true;
        if (out.calDone || out.calFail) {
            result.finished = true;
            break;
        }
        harness.wclkCycle();
    }
    result.wclkCycles = harness.wclkCount();
    result.settleUs = result.wclkCycles * kWclkPeriodS * 1e6;

    // a few cycles more, so that the tap code follows the end of trim
    for (int i = 0; i < 4; ++i) {
        harness.wclkCycle();
        const LogicOutputs out = harness.outputs();
        if (out.calDone && out.calFail) result.doneAndFailSeen = true;
    }
    const LogicOutputs out = harness.outputs();
    result.codes = out.codes();
    result.calDone = out.calDone;
    result.calFail = out.calFail;
    result.status = harness.readRegister(kStatus);
    return result;
}

}  // namespace logic
