// ==============================================================================
// return_loss.cpp - differential return loss at the pads
// ==============================================================================
#include <cstdio>
#include <iostream>

#include "measure/options.hpp"
#include "measure/raw.hpp"
#include "measure/return_loss.hpp"

int main(int argc, char** argv)
{
    try {
        const measure::Options options(
            argc, argv,
            {"raw", "pos", "neg", "ipos", "ineg", "from", "to", "per-decade", "reference"});
        measure::ReturnLossSettings settings;
        settings.from = options.number("from");
        settings.to = options.number("to");
        settings.perDecade = options.integer("per-decade");
        if (options.has("reference"))
            settings.reference = options.number("reference");

        const measure::RawFile raw(options.text("raw"));
        const auto sweep = measure::loadPort(raw, options.text("pos"), options.text("neg"),
                                             options.text("ipos"), options.text("ineg"));
        const auto result = measure::measureReturnLoss(sweep, settings);

        std::printf("rl_min_db          = %.4f\n", result.minimumDb);
        std::printf("rl_min_freq_hz     = %.6g\n", result.frequency);
        std::printf("pad_capacitance_ff = %.3f\n", result.padCapacitanceAtTop * 1e15);
        std::printf("zd_real_ohm        = %.4f\n", result.impedanceAtTop.real());
        std::printf("zd_imag_ohm        = %.4f\n", result.impedanceAtTop.imag());
        std::printf("band_points        = %d\n", result.points);
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "return_loss: " << error.what() << '\n';
        return 1;
    }
}
