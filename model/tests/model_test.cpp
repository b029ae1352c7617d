// ==============================================================================
// model_test.cpp - link model tests on synthetic parameter sets
// ==============================================================================
#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "model/link.hpp"
#include "model/params.hpp"

namespace {

// ------------------------------------------------------------------------------
// Cases
// ------------------------------------------------------------------------------
// ideal:     0.1 V main and -0.035 V tap steps within 1 ps, 20 ohm far end
// staircase: 0.08 V in the first UI and 0.1 V after it, the tap step the
//            same times -0.35
// Both have 4.6 mA plus 50 uA per trim code and 0.25 mA per tap code.

const std::string cases = CASES_DIR;
const std::string work = WORK_DIR;
constexpr double tight = 1e-6;

model::ModelParams load(const std::string& name)
{
    return model::readParams(cases + "/" + name);
}

double middleOf(const measure::Waveform& wave, int symbol)
{
    return wave.at((symbol + 0.5) * model::ui);
}

std::vector<int> runs(std::initializer_list<std::pair<int, int>> pieces)
{
    std::vector<int> levels;
    for (const auto& [level, count] : pieces)
        levels.insert(levels.end(), count, level);
    return levels;
}

// Written into the build folder
std::string writeFile(const std::string& name, const std::string& text)
{
    const std::string path = work + "/" + name;
    std::filesystem::create_directories(std::filesystem::path(path).parent_path());
    std::ofstream out(path);
    out << text;
    return path;
}

}  // namespace

// ------------------------------------------------------------------------------
// Zero-order hold
// ------------------------------------------------------------------------------

// 20 log10(sinc(1/2)) = -3.9224 dB, and -0.9120 dB at a quarter of the rate
TEST(zoh_rolloff_at_nyquist)
{
    CHECK_NEAR(model::zohRolloff(), 3.9224, 0.002);

    std::vector<int> levels(40, 0);
    levels[8] = 1;
    const auto wave = model::superpose(model::idealParams(), levels, model::Codes{}, false);
    CHECK_NEAR(-20.0 * std::log10(model::spectrumRatio(wave, wave.value.front(), 0.25 / model::ui)),
               0.9120, 0.002);
}

// A pulse of two UI has its first null at half the symbol rate
TEST(spectrum_null_of_two_ui_pulse)
{
    std::vector<int> levels(40, 0);
    levels[8] = levels[9] = 1;
    const auto wave = model::superpose(model::idealParams(), levels, model::Codes{}, false);
    CHECK(model::spectrumRatio(wave, wave.value.front(), 0.5 / model::ui) < 1e-3);
}

// ------------------------------------------------------------------------------
// Level map and sign
// ------------------------------------------------------------------------------

TEST(gray_to_level_and_thermometer)
{
    CHECK(model::grayToLevel({0, 0}) == 0);
    CHECK(model::grayToLevel({0, 1}) == 1);
    CHECK(model::grayToLevel({1, 1}) == 2);
    CHECK(model::grayToLevel({1, 0}) == 3);

    using Bits = std::array<int, model::cells>;
    CHECK((model::thermometer(model::GraySymbol{0, 0}) == Bits{0, 0, 0}));
    CHECK((model::thermometer(model::GraySymbol{0, 1}) == Bits{1, 0, 0}));
    CHECK((model::thermometer(model::GraySymbol{1, 1}) == Bits{1, 1, 0}));
    CHECK((model::thermometer(model::GraySymbol{1, 0}) == Bits{1, 1, 1}));
    for (int msb = 0; msb < 2; ++msb)
        for (int lsb = 0; lsb < 2; ++lsb)
            CHECK(model::thermometer(model::GraySymbol{msb, lsb}) ==
                  model::thermometer(model::grayToLevel({msb, lsb})));
}

// A set bit raises PADP - PADN, so Gray 10 sits highest
TEST(set_bit_raises_padp_minus_padn)
{
    const auto params = load("ideal");
    const auto wave = model::superpose(params, runs({{0, 5}, {1, 5}, {2, 5}, {3, 5}}), model::Codes{});
    const double expected[] = {-0.15, -0.05, 0.05, 0.15};
    for (int level = 0; level < model::levels; ++level) {
        CHECK_NEAR(middleOf(wave, 5 * level + 4), expected[level], tight);
        CHECK_NEAR(model::heldLevel(params, model::Codes{}, level), params.held[level].farVolts, tight);
    }

    const auto symbols = model::prbs7Symbols(160);
    const auto levels = model::prbs7Levels(160);
    for (std::size_t n = 0; n < symbols.size(); ++n)
        if (symbols[n].msb == 1 && symbols[n].lsb == 0)
            CHECK(levels[n] == 3);
}

// ------------------------------------------------------------------------------
// Sequence
// ------------------------------------------------------------------------------

// Levels worked by hand from the generator, from the first symbol and from
// the first checked symbol
TEST(prbs7_sequence_and_window)
{
    const auto levels = model::prbs7Levels(200);
    const std::vector<int> head = {0, 0, 0, 3, 0, 0, 2, 0, 0, 3, 3, 0, 2, 2, 0, 3};
    const std::vector<int> checked = {0, 3, 1, 0, 2, 1, 3, 3, 2, 1, 2, 3, 2, 0, 1, 3};
    CHECK(std::equal(head.begin(), head.end(), levels.begin()));
    CHECK(std::equal(checked.begin(), checked.end(), levels.begin() + 32));
    CHECK(std::equal(levels.begin(), levels.begin() + 73, levels.begin() + 127));

    CHECK(model::preambleSymbols == 32);
    CHECK(model::checkedSymbols == 128);
    CHECK_NEAR(model::eyeSettings(model::preambleSymbols).start, 3.2e-9, 1e-18);

    // Ideal steps have no latency, so the window must start at symbol 32
    const auto params = load("ideal");
    const auto window = model::prbs7Levels(model::preambleSymbols + model::checkedSymbols +
                                           model::latencyWindow);
    const auto eye = model::measureEyes(model::superpose(params, window, model::Codes{}), window,
                                        model::preambleSymbols, model::checkedSymbols);
    CHECK(eye.latency == 0);
    CHECK(eye.symbolsChecked == 128);
    CHECK(eye.symbolErrors == 0);
}

// ------------------------------------------------------------------------------
// Superposition
// ------------------------------------------------------------------------------

// Trim 0, 8, 16 gives 4.6, 5.0 and 5.4 mA, so cell 1 steps 0.92 of the file
TEST(superposed_staircase_levels)
{
    const auto params = load("staircase");
    model::Codes codes;
    codes.trim = {0, 8, 16};
    const auto wave = model::superpose(params, runs({{0, 10}, {1, 1}, {0, 10}, {3, 10}, {0, 10}}), codes);

    const double zero = -0.15;
    CHECK_NEAR(model::zeroLevel(params, codes), zero, tight);
    CHECK_NEAR(middleOf(wave, 9), zero, tight);
    CHECK_NEAR(wave.at(10 * model::ui - 2e-12), zero, tight);
    CHECK_NEAR(wave.at(10 * model::ui + 2e-12), zero + 0.08 * 0.92, tight);
    CHECK_NEAR(middleOf(wave, 10), zero + 0.08 * 0.92, tight);
    CHECK_NEAR(middleOf(wave, 11), zero + 0.02 * 0.92, tight);
    CHECK_NEAR(middleOf(wave, 12), zero, tight);
    CHECK_NEAR(middleOf(wave, 21), zero + 0.08 * 3.0, tight);
    CHECK_NEAR(middleOf(wave, 25), zero + 0.1 * 3.0, tight);
    CHECK_NEAR(middleOf(wave, 31), zero + 0.1 * 3.0 - 0.08 * 3.0, tight);
    CHECK_NEAR(model::heldLevel(params, codes, 1), zero + 0.092, tight);
}

// ------------------------------------------------------------------------------
// Tap
// ------------------------------------------------------------------------------

// 15 mA of main and 5.25 mA of tap: 20 log10(20.25 / 9.75) = 6.35 dB
TEST(tap_code_7_deemphasis)
{
    const auto params = load("ideal");
    const auto levels = runs({{0, 10}, {3, 10}});
    const std::pair<int, double> expectations[] = {{7, 6.3484}, {4, 20 * std::log10(18.0 / 12.0)}, {0, 0.0}};
    for (const auto& [tap, expected] : expectations) {
        model::Codes codes;
        codes.tap = tap;
        const auto wave = model::superpose(params, levels, codes);
        const double middle = 0.5 * (middleOf(wave, 19) + middleOf(wave, 9));
        const double first = middleOf(wave, 10) - middle;
        const double settled = middleOf(wave, 19) - middle;
        CHECK_NEAR(20 * std::log10(first / settled), expected, 1e-3);
        CHECK_NEAR(middleOf(wave, 11), middleOf(wave, 19), tight);
    }
}

// Main cells at level 3 over post-cursor cells at level 0 give the first
// symbol of a 0 to 3 step, 20.25 against 9.75 held about the middle at tap
// code 7
TEST(split_start_levels)
{
    const auto params = load("ideal");
    model::Codes codes;
    codes.tap = 7;
    for (int level = 0; level < model::levels; ++level)
        CHECK_NEAR(model::splitLevel(params, codes, level, level), model::heldLevel(params, codes, level), tight);
    const double base = model::splitLevel(params, codes, 0, 0);
    const double middle = 0.5 * (base + model::splitLevel(params, codes, 3, 3));
    const double first = model::splitLevel(params, codes, 3, 0) - middle;
    const double held = model::splitLevel(params, codes, 3, 3) - middle;
    CHECK_NEAR(20 * std::log10(first / held), 6.3484, 1e-3);
    CHECK(model::splitLevel(params, codes, 0, 3) < base);
    CHECK(model::splitLevel(params, codes, 3, 0) > model::splitLevel(params, codes, 3, 3));
}

// Staircase per cell: cursor 80 mV, post-cursors 20 - 4c and -c mV at tap
// code c, so every eye is 80 - 3 (|20 - 4c| + c) mV
TEST(tap_sweep_worked_channel)
{
    const auto params = load("staircase");
    const auto window = model::prbs7Levels(model::preambleSymbols + model::checkedSymbols +
                                           model::latencyWindow);
    const auto sweep = model::sweepTap(params, {8, 8, 8}, window);
    const double expected[] = {20, 29, 38, 47, 56, 65, 50, 35};
    for (int code = 0; code < model::tapCodes; ++code)
        CHECK_NEAR(sweep.worstEye[code] * 1e3, expected[code], 1e-3);
    CHECK(sweep.best == 5);

    // The same channel 650 ps later gives the same eyes, sampled 650 to 749 ps
    // after the edge. Equal eyes there differ in rounding, so the phase is
    // not pinned.
    auto delayed = params;
    for (auto* step : {&delayed.stepMain, &delayed.stepTap})
        for (auto& time : step->time)
            time += 650e-12;
    const auto later = model::sweepTap(delayed, {8, 8, 8}, window);
    for (int code = 0; code < model::tapCodes; ++code)
        CHECK_NEAR(later.worstEye[code] * 1e3, expected[code], 1e-3);
    CHECK(later.best == 5);
    const auto eye = model::measureEyes(model::superpose(delayed, window, model::Codes{{8, 8, 8}, 5}),
                                        window, model::preambleSymbols, model::checkedSymbols);
    const double instant = eye.latency * model::ui + eye.phase;
    CHECK(instant >= 650e-12 && instant < 750e-12);
}

// Without post-cursor every tap code closes the eye by 15 mV per code
TEST(tap_sweep_ideal_channel)
{
    const auto params = load("ideal");
    const auto window = model::prbs7Levels(model::preambleSymbols + model::checkedSymbols +
                                           model::latencyWindow);
    const auto sweep = model::sweepTap(params, {8, 8, 8}, window);
    for (int code = 0; code < model::tapCodes; ++code)
        CHECK_NEAR(sweep.worstEye[code] * 1e3, 100.0 - 15.0 * code, 1e-3);
    CHECK(sweep.best == 0);
}

// ------------------------------------------------------------------------------
// Unequal eyes
// ------------------------------------------------------------------------------

TEST(unequal_eyes_both_orders)
{
    const auto params = load("ideal");
    const auto window = model::prbs7Levels(model::preambleSymbols + model::checkedSymbols +
                                           model::latencyWindow);
    model::Codes codes;

    codes.trim = {0, 8, 16};
    auto eye = model::measureEyes(model::superpose(params, window, codes), window,
                                  model::preambleSymbols, model::checkedSymbols);
    CHECK_NEAR(eye.eyes[0], 0.092, tight);
    CHECK_NEAR(eye.eyes[1], 0.100, tight);
    CHECK_NEAR(eye.eyes[2], 0.108, tight);
    CHECK_NEAR(eye.worstEye, 0.092, tight);
    CHECK_NEAR(model::sweepTap(params, codes.trim, window).worstEye[0], 0.092, tight);

    codes.trim = {16, 8, 0};
    eye = model::measureEyes(model::superpose(params, window, codes), window,
                             model::preambleSymbols, model::checkedSymbols);
    CHECK_NEAR(eye.eyes[0], 0.108, tight);
    CHECK_NEAR(eye.eyes[2], 0.092, tight);
    CHECK_NEAR(eye.worstEye, 0.092, tight);
    CHECK_NEAR(model::sweepTap(params, codes.trim, window).worstEye[0], 0.092, tight);
}

// ------------------------------------------------------------------------------
// Supply delay
// ------------------------------------------------------------------------------

// Level 3 draws 75 mA over the mean, so the die sits 15 mV low after it and
// 5 mV high after the other levels. At 0.1 ps/mV its edges move -1.5 and +0.5 ps.
TEST(supply_delay_from_held_current)
{
    auto params = load("ideal");
    params.held[0].vccCurrent = params.held[1].vccCurrent = params.held[2].vccCurrent = 0.100;
    params.held[3].vccCurrent = 0.200;
    params.supply.delayPerMillivolt = 0.1e-12;
    params.stepMain = {5e-3, 0.0, {0.0, 10e-12, 3e-9}, {0.0, 0.1, 0.1}};

    const auto deviation = model::railDeviation(params);
    CHECK_NEAR(deviation[0], 0.005, 1e-12);
    CHECK_NEAR(deviation[3], -0.015, 1e-12);

    const auto delay = model::supplyDelay(params, {1, 3, 2});
    CHECK_NEAR(delay[0], 0.5e-12, 1e-18);
    CHECK_NEAR(delay[1], 0.5e-12, 1e-18);
    CHECK_NEAR(delay[2], -1.5e-12, 1e-18);

    const auto levels = runs({{0, 10}, {1, 10}, {3, 10}, {2, 10}});
    const auto wave = model::superpose(params, levels, model::Codes{});
    CHECK_NEAR(wave.at(10 * model::ui + 5e-12), -0.15 + 0.045, tight);
    CHECK_NEAR(wave.at(30 * model::ui + 5e-12), 0.15 - 0.065, tight);

    const auto still = model::superpose(params, levels, model::Codes{}, false);
    CHECK_NEAR(still.at(10 * model::ui + 5e-12), -0.15 + 0.05, tight);
}

// ------------------------------------------------------------------------------
// Error rate
// ------------------------------------------------------------------------------

// Every sample lies 50 mV from its thresholds, with one neighbour for the
// outer levels and two for the inner ones: SER = 1.5 Q(0.05 / noise)
TEST(error_rate_known_margin)
{
    const auto params = load("ideal");
    const auto window = model::prbs7Levels(model::preambleSymbols + model::checkedSymbols +
                                           model::latencyWindow);
    const auto wave = model::superpose(params, window, model::Codes{});
    const auto eye = model::measureEyes(wave, window, model::preambleSymbols, model::checkedSymbols);

    auto rate = model::estimateErrorRate(wave, window, model::preambleSymbols, model::checkedSymbols,
                                         eye, 10e-3, 0.0);
    CHECK_NEAR(rate.log10Rate, std::log10(1.5 * 2.86651571879195e-7), 1e-6);
    CHECK(rate.symbols == 128);

    rate = model::estimateErrorRate(wave, window, model::preambleSymbols, model::checkedSymbols,
                                    eye, 10e-3, 1e-12);
    CHECK_NEAR(rate.log10Rate, std::log10(1.5 * 2.86651571879195e-7), 1e-6);

    rate = model::estimateErrorRate(wave, window, model::preambleSymbols, model::checkedSymbols,
                                    eye, 1e-3, 0.0);
    CHECK_NEAR(rate.log10Rate, -544.966335862 + std::log10(1.5), 1e-4);

    CHECK_THROWS(model::estimateErrorRate(wave, window, model::preambleSymbols,
                                          model::checkedSymbols, eye, 0.0, 0.0),
                 "noise");
}

// Every symbol sits at its level's mean at the sampling instant and ramps
// through it at 10 mV/ps. Gaussian jitter of 1 ps rms on that slope adds
// 10 mV rms, so with 10 mV of noise every threshold lies 0.05 / 0.01414
// sigma away: SER = 1.5 Q(3.5355) = 3.0521e-4.
TEST(error_rate_jitter_on_slope)
{
    const auto levels = model::prbs7Levels(model::preambleSymbols + model::checkedSymbols + 2);
    const double means[] = {-0.15, -0.05, 0.05, 0.15};
    const double slope = 10e-3 / 1e-12;
    measure::Waveform wave;
    for (std::size_t k = 0; k < levels.size(); ++k)
        for (const double offset : {-49.5e-12, 49.5e-12}) {
            wave.time.push_back((k + 0.5) * model::ui + offset);
            wave.value.push_back(means[levels[k]] + slope * offset);
        }

    measure::EyeResult eye;
    eye.phase = 50e-12;
    std::copy(std::begin(means), std::end(means), eye.means.begin());

    const auto jittered = model::estimateErrorRate(wave, levels, model::preambleSymbols,
                                                   model::checkedSymbols, eye, 10e-3, 1e-12);
    CHECK_NEAR(jittered.log10Rate, std::log10(1.5 * 2.03476e-4), 1e-3);

    const auto still = model::estimateErrorRate(wave, levels, model::preambleSymbols,
                                                model::checkedSymbols, eye, 10e-3, 0.0);
    CHECK_NEAR(still.log10Rate, std::log10(1.5 * 2.86651571879195e-7), 1e-6);
}

// ------------------------------------------------------------------------------
// Parameter files
// ------------------------------------------------------------------------------

TEST(missing_file_fails)
{
    CHECK_THROWS(load("missing_file"), "held.txt", "cannot open");
}

TEST(missing_item_fails)
{
    CHECK_THROWS(load("missing_item"), "cells.txt", "missing item 'tap 5'");
}

TEST(garbled_line_fails)
{
    CHECK_THROWS(load("garbled"), "held.txt:5", "0.05x");
}

TEST(bad_step_files_fail)
{
    auto path = writeFile("short_step.txt", "# current_a 5e-3\n# edge_s 1e-9\n1e-9 0\n2e-9 0.1\n");
    CHECK_THROWS(model::readStep(path), "short_step.txt", "3 ns");

    path = writeFile("no_edge.txt", "# current_a 5e-3\n0 0\n3e-9 0.1\n");
    CHECK_THROWS(model::readStep(path), "no_edge.txt", "missing item 'edge_s'");

    path = writeFile("backward.txt", "# current_a 5e-3\n# edge_s 0\n0 0\n2e-9 0.1\n1e-9 0.1\n4e-9 0.1\n");
    CHECK_THROWS(model::readStep(path), "backward.txt:5", "does not increase");

    path = writeFile("three_fields.txt", "# current_a 5e-3\n# edge_s 0\n0 0 1\n3e-9 0.1\n");
    CHECK_THROWS(model::readStep(path), "three_fields.txt:3", "expected 2 fields");

    const auto step = model::readStep(cases + "/ideal/step_main.txt");
    CHECK_NEAR(step.current, 5e-3, 1e-15);
    CHECK_NEAR(step.edge, 1e-9, 1e-21);
    CHECK_NEAR(step.at(-2e-12), 0.0, tight);
    CHECK_NEAR(step.at(1e-12), 0.1, tight);
    CHECK_NEAR(step.at(10e-9), 0.1, tight);
}

// A main step that falls, or a tap step that rises, would mirror the levels
TEST(step_sign_enforced)
{
    const std::string flipped = work + "/flipped";
    std::filesystem::create_directories(flipped);
    for (const char* name : {"cells.txt", "held.txt", "supply.txt", "step_tap.txt"})
        std::filesystem::copy_file(cases + "/ideal/" + name, flipped + "/" + name,
                                   std::filesystem::copy_options::overwrite_existing);
    writeFile("flipped/step_main.txt", "# current_a 5e-3\n# edge_s 0\n0 0\n1e-12 -0.1\n3e-9 -0.1\n");
    CHECK_THROWS(model::readParams(flipped), "step_main.txt", "not positive");

    writeFile("flipped/step_main.txt", "# current_a 5e-3\n# edge_s 0\n0 0\n1e-12 0.1\n3e-9 0.1\n");
    writeFile("flipped/step_tap.txt", "# current_a 1.75e-3\n# edge_s 0\n0 0\n1e-12 0.035\n3e-9 0.035\n");
    CHECK_THROWS(model::readParams(flipped), "step_tap.txt", "not negative");

    writeFile("flipped/step_tap.txt", "# current_a 1.75e-3\n# edge_s 0\n0 0\n1e-12 -0.035\n3e-9 -0.035\n");
    CHECK(model::readParams(flipped).stepTap.settled() < 0.0);
}

TEST(codes_and_levels_refused)
{
    const auto params = load("ideal");
    CHECK_THROWS(model::superpose(params, {0, 1}, model::Codes{{8, 8, 17}, 0}), "trim code 17");
    CHECK_THROWS(model::superpose(params, {0, 1}, model::Codes{{8, 8, 8}, 8}), "tap code 8");
    CHECK_THROWS(model::superpose(params, {0, 4}, model::Codes{}), "level 4");
}

int main()
{
    return check::runAll();
}
