// ==============================================================================
// timing_margin.cpp - data crossing distance to clock edges
// ==============================================================================
#include <cstdio>
#include <iostream>
#include <stdexcept>

#include "measure/options.hpp"
#include "measure/raw.hpp"
#include "measure/timing.hpp"

int main(int argc, char** argv)
{
    try {
        const measure::Options options(argc, argv,
                                       {"raw", "data", "clock", "edge", "within", "from", "to"});
        const double from = options.number("from");
        const double to = options.number("to");
        if (options.has("edge") == options.has("within"))
            throw std::runtime_error("give exactly one of --edge and --within");
        const auto [dataPos, dataNeg] = measure::vectorPair(options.text("data"));
        const auto [clockPos, clockNeg] = measure::vectorPair(options.text("clock"));

        const measure::RawFile raw(options.text("raw"));
        const auto data = measure::loadWaveform(raw, dataPos, dataNeg);
        const auto clock = measure::loadWaveform(raw, clockPos, clockNeg);
        const auto result =
            options.has("edge")
                ? measure::timingMargin(data, clock, measure::parseEdge(options.text("edge")), from, to)
                : measure::windowMargin(data, clock, measure::parseLevel(options.text("within")), from, to);

        std::printf("margin_ps = %.3f\n", result.margin * 1e12);
        std::printf("crossings = %d\n", result.crossings);
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "timing_margin: " << error.what() << '\n';
        return 1;
    }
}
