// ==============================================================================
// clock_check.cpp - clock duty cycle and period
// ==============================================================================
#include <cstdio>
#include <iostream>

#include "measure/options.hpp"
#include "measure/raw.hpp"
#include "measure/timing.hpp"

int main(int argc, char** argv)
{
    try {
        const measure::Options options(argc, argv, {"raw", "pos", "neg", "from", "to"});
        const double from = options.number("from");
        const double to = options.number("to");
        const std::string pos = options.text("pos");
        const std::string neg = options.has("neg") ? options.text("neg") : "";

        const measure::RawFile raw(options.text("raw"));
        const auto clock = measure::loadWaveform(raw, pos, neg);
        const auto result = measure::measureClock(clock, from, to);

        std::printf("duty_pct  = %.3f\n", result.duty * 100.0);
        std::printf("period_ps = %.3f\n", result.period * 1e12);
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "clock_check: " << error.what() << '\n';
        return 1;
    }
}
