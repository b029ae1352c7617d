// ==============================================================================
// pam4_eye.cpp - PAM4 eye heights and symbol errors
// ==============================================================================
#include <cstdio>
#include <fstream>
#include <iomanip>
#include <iostream>

#include "measure/eye.hpp"
#include "measure/options.hpp"
#include "measure/raw.hpp"

int main(int argc, char** argv)
{
    try {
        const measure::Options options(
            argc, argv, {"raw", "pos", "neg", "symbols", "ui", "start", "window", "dump"});
        measure::EyeSettings settings;
        settings.ui = options.number("ui");
        settings.start = options.number("start");
        settings.window = options.integer("window");
        const std::string pos = options.text("pos");
        const std::string neg = options.has("neg") ? options.text("neg") : "";

        const measure::RawFile raw(options.text("raw"));
        const auto wave = measure::loadWaveform(raw, pos, neg);
        const auto levels = measure::readSymbols(options.text("symbols"));
        const auto result = measure::measurePam4(wave, levels, settings);

        if (options.has("dump")) {
            std::ofstream dump(options.text("dump"));
            dump << "# time_s value_v\n" << std::setprecision(9);
            for (const auto& [time, value] : measure::foldEye(wave, levels.size(), settings, result))
                dump << time << ' ' << value << '\n';
            if (!dump)
                throw std::runtime_error(options.text("dump") + ": cannot write eye dump");
        }

        std::printf("symbol_errors   = %d\n", result.symbolErrors);
        std::printf("symbols_checked = %d\n", result.symbolsChecked);
        std::printf("eye_lower_mv    = %.3f\n", result.eyes[0] * 1e3);
        std::printf("eye_middle_mv   = %.3f\n", result.eyes[1] * 1e3);
        std::printf("eye_upper_mv    = %.3f\n", result.eyes[2] * 1e3);
        std::printf("eye_worst_mv    = %.3f\n", result.worstEye * 1e3);
        std::printf("eye_phase_ps    = %.1f\n", result.phase * 1e12);
        std::printf("latency_ui      = %d\n", result.latency);
        for (int level = 0; level < 4; ++level)
            std::printf("level%d_mv       = %.3f\n", level, result.means[level] * 1e3);
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "pam4_eye: " << error.what() << '\n';
        return 1;
    }
}
