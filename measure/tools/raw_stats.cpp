// ==============================================================================
// raw_stats.cpp - minimum, maximum and mean of a vector
// ==============================================================================
#include <cstdio>
#include <iostream>

#include "measure/options.hpp"
#include "measure/raw.hpp"
#include "measure/waveform.hpp"

int main(int argc, char** argv)
{
    try {
        const measure::Options options(argc, argv, {"raw", "vec", "from", "to"});
        const double from = options.number("from");
        const double to = options.number("to");
        const auto [pos, neg] = measure::vectorPair(options.text("vec"));

        const measure::RawFile raw(options.text("raw"));
        const auto stats = measure::windowStats(measure::loadWaveform(raw, pos, neg), from, to);

        std::printf("min  = %.9g\n", stats.min);
        std::printf("max  = %.9g\n", stats.max);
        std::printf("mean = %.9g\n", stats.mean);
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "raw_stats: " << error.what() << '\n';
        return 1;
    }
}
