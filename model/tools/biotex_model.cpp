// ==============================================================================
// biotex_model.cpp - link model at one corner's parameters
// ==============================================================================
#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>

#include "measure/options.hpp"
#include "model/link.hpp"
#include "model/params.hpp"

namespace {

// ------------------------------------------------------------------------------
// Stated receiver noise and jitter
// ------------------------------------------------------------------------------

constexpr double noiseDefault = 3e-3;
constexpr double jitterDefault = 1e-12;

std::array<int, model::cells> parseTrim(const std::string& text)
{
    std::array<int, model::cells> trim{};
    std::istringstream stream(text);
    std::string field;
    int cell = 0;
    while (std::getline(stream, field, ',')) {
        char* end = nullptr;
        const long code = std::strtol(field.c_str(), &end, 10);
        if (cell >= model::cells || field.empty() || end != field.c_str() + field.size() ||
            code < 0 || code >= model::trimCodes)
            throw std::runtime_error("--trim needs three codes from 0 to 16, not '" + text + "'");
        trim[cell++] = static_cast<int>(code);
    }
    if (cell != model::cells)
        throw std::runtime_error("--trim needs three codes from 0 to 16, not '" + text + "'");
    return trim;
}

void print(const char* name, double value, int decimals)
{
    std::printf("%-22s = %.*f\n", name, decimals, value);
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        const measure::Options options(argc, argv,
                                       {"params", "trim", "tap", "noise-mv", "jitter-ps"});
        const auto params = model::readParams(options.text("params"));

        model::Codes codes;
        if (options.has("trim"))
            codes.trim = parseTrim(options.text("trim"));
        const bool tapGiven = options.has("tap");
        if (tapGiven) {
            codes.tap = options.integer("tap");
            if (codes.tap < 0 || codes.tap >= model::tapCodes)
                throw std::runtime_error("--tap needs a code from 0 to 7");
        }
        const double noise = options.has("noise-mv") ? options.number("noise-mv") * 1e-3 : noiseDefault;
        const double jitter = options.has("jitter-ps") ? options.number("jitter-ps") * 1e-12 : jitterDefault;

        const double rolloff = model::zohRolloff();

        // Tap sweep on the lane's sequence
        const auto window = model::prbs7Levels(model::preambleSymbols + model::checkedSymbols +
                                               model::latencyWindow);
        const auto sweep = model::sweepTap(params, codes.trim, window);
        if (!tapGiven)
            codes.tap = sweep.best;

        const auto wave = model::superpose(params, window, codes);
        const auto eye = model::measureEyes(wave, window, model::preambleSymbols, model::checkedSymbols);

        // Error rate over a longer run at the same codes
        const auto longRun = model::prbs7Levels(model::preambleSymbols + model::errorRateSymbols +
                                                model::latencyWindow);
        const auto longWave = model::superpose(params, longRun, codes);
        const auto longEye =
            model::measureEyes(longWave, longRun, model::preambleSymbols, model::errorRateSymbols);
        const auto rate = model::estimateErrorRate(longWave, longRun, model::preambleSymbols,
                                                   model::errorRateSymbols, longEye, noise, jitter);

        // Parameter set against its own held levels and rail
        double heldError = 0.0;
        for (int level = 0; level < model::levels; ++level)
            heldError = std::max(heldError, std::fabs(model::heldLevel(params, model::Codes{}, level) -
                                                      params.held[level].farVolts));
        const auto delay = model::supplyDelay(params, window);
        const auto [shortest, longest] = std::minmax_element(delay.begin(), delay.end());

        print("zoh_rolloff_db", rolloff, 4);
        std::printf("%-22s = %d\n", "tap_code", codes.tap);
        print("model_eye_lower_mv", eye.eyes[0] * 1e3, 3);
        print("model_eye_middle_mv", eye.eyes[1] * 1e3, 3);
        print("model_eye_upper_mv", eye.eyes[2] * 1e3, 3);
        print("model_eye_worst_mv", eye.worstEye * 1e3, 3);
        print("model_eye_phase_ps", eye.phase * 1e12, 1);
        std::printf("%-22s = %d\n", "model_latency_ui", eye.latency);
        std::printf("%-22s = %d\n", "model_symbol_errors", eye.symbolErrors);
        std::printf("%-22s = %d\n", "model_symbols_checked", eye.symbolsChecked);
        for (int level = 0; level < model::levels; ++level) {
            const std::string name = "model_level" + std::to_string(level) + "_mv";
            print(name.c_str(), eye.means[level] * 1e3, 3);
        }
        for (int code = 0; code < model::tapCodes; ++code) {
            const std::string name = "tap_" + std::to_string(code) + "_eye_worst_mv";
            print(name.c_str(), sweep.worstEye[code] * 1e3, 3);
        }
        print("log10_ser_estimate", rate.log10Rate, 2);
        print("noise_mv_rms", noise * 1e3, 3);
        print("jitter_ps_rms", jitter * 1e12, 3);
        std::printf("%-22s = %d\n", "symbols_simulated", rate.symbols);
        print("held_far_error_mv", heldError * 1e3, 3);

        // DC far-end levels at the chosen codes, main cells at one level and
        // post-cursor cells at another, for the lane's check of its start
        for (int mainLevel = 0; mainLevel < model::levels; ++mainLevel)
            for (int tapLevel = 0; tapLevel < model::levels; ++tapLevel) {
                const std::string name = "start_far_" + std::to_string(mainLevel) +
                                         std::to_string(tapLevel) + "_mv";
                print(name.c_str(), model::splitLevel(params, codes, mainLevel, tapLevel) * 1e3, 3);
            }
        print("supply_delay_pp_ps", (*longest - *shortest) * 1e12, 4);
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "biotex_model: " << error.what() << '\n';
        return 1;
    }
}
