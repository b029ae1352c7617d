// ==============================================================================
// eye_test.cpp - PAM4 eye search and slicer tests
// ==============================================================================
#include <algorithm>
#include <filesystem>

#include "check.hpp"
#include "measure/eye.hpp"
#include "signals.hpp"

namespace {

// ------------------------------------------------------------------------------
// Reference signal
// ------------------------------------------------------------------------------
// 128 PRBS7 symbols at 10 GBd, launched 3 UI after the start time. Every
// edge ramps over 20.5 ps, so the eye is flat from phase 21 ps to 99 ps at
// latency 3 and its centre is 60 ps.

constexpr double ui = 100e-12;
constexpr double start = 1e-9;
constexpr double ramp = 20.5e-12;
constexpr int window = 8;
constexpr double tight = 1e-9;

const std::array<double, 4> evenLevels = {-0.3, -0.1, 0.1, 0.3};

measure::EyeSettings settings()
{
    measure::EyeSettings eye;
    eye.ui = ui;
    eye.start = start;
    eye.window = window;
    return eye;
}

measure::Waveform wave(const std::vector<int>& levels, const std::array<double, 4>& volts)
{
    return signals::pam4Wave(levels, volts, start + 3 * ui, ui, ramp, window);
}

void checkEyes(const measure::EyeResult& result, const std::array<double, 3>& eyes)
{
    CHECK_NEAR(result.eyes[0], eyes[0], tight);
    CHECK_NEAR(result.eyes[1], eyes[1], tight);
    CHECK_NEAR(result.eyes[2], eyes[2], tight);
    CHECK_NEAR(result.worstEye, std::min({eyes[0], eyes[1], eyes[2]}), tight);
}

}  // namespace

// ------------------------------------------------------------------------------
// Clean and inverted eyes
// ------------------------------------------------------------------------------

TEST(clean_eye)
{
    const auto levels = signals::prbsLevels(128);
    const auto result = measure::measurePam4(wave(levels, evenLevels), levels, settings());
    CHECK(result.symbolErrors == 0);
    CHECK(result.symbolsChecked == 128);
    CHECK(result.latency == 3);
    CHECK_NEAR(result.phase, 60e-12, 1e-15);
    checkEyes(result, {0.2, 0.2, 0.2});
    for (int level = 0; level < 4; ++level)
        CHECK_NEAR(result.means[level], evenLevels[level], tight);
}

TEST(inverted_eye)
{
    const auto levels = signals::prbsLevels(128);
    const std::array<double, 4> inverted = {0.3, 0.1, -0.1, -0.3};
    const auto result = measure::measurePam4(wave(levels, inverted), levels, settings());
    CHECK(result.symbolErrors == 128);
    CHECK(result.latency == 3);
    checkEyes(result, {-0.2, -0.2, -0.2});
    CHECK_NEAR(result.means[0], 0.3, tight);
    CHECK_NEAR(result.means[3], -0.3, tight);
}

TEST(one_wrong_symbol)
{
    auto levels = signals::prbsLevels(128);
    const auto signal = wave(levels, evenLevels);
    const auto wrong = std::find(levels.begin() + 10, levels.end(), 0);
    *wrong = 1;
    const auto result = measure::measurePam4(signal, levels, settings());
    CHECK(result.symbolErrors == 1);
    CHECK(result.latency == 3);
    CHECK(result.eyes[0] <= 0.0);
    CHECK_NEAR(result.eyes[2], 0.2, tight);
}

// ------------------------------------------------------------------------------
// Unequal eyes
// ------------------------------------------------------------------------------

TEST(smallest_lower_eye)
{
    const auto levels = signals::prbsLevels(128);
    const auto result =
        measure::measurePam4(wave(levels, {-0.3, -0.2, 0.0, 0.3}), levels, settings());
    checkEyes(result, {0.1, 0.2, 0.3});
    CHECK(result.symbolErrors == 0);
}

TEST(smallest_upper_eye)
{
    const auto levels = signals::prbsLevels(128);
    const auto result =
        measure::measurePam4(wave(levels, {-0.3, 0.0, 0.2, 0.3}), levels, settings());
    checkEyes(result, {0.3, 0.2, 0.1});
    CHECK(result.symbolErrors == 0);
}

TEST(smallest_middle_eye)
{
    const auto levels = signals::prbsLevels(128);
    const auto result =
        measure::measurePam4(wave(levels, {-0.3, -0.05, 0.05, 0.3}), levels, settings());
    checkEyes(result, {0.25, 0.1, 0.25});
}

// ------------------------------------------------------------------------------
// Single best phase
// ------------------------------------------------------------------------------
// Points only at the symbol centres (latency 2, phase 37 ps) with straight
// lines between, so the eye is open at exactly one phase.

TEST(pointed_eye)
{
    const auto levels = signals::prbsLevels(128);
    const int latency = 2;
    const int phase = 37;
    measure::Waveform pointed;
    signals::add(pointed, 0.0, evenLevels[levels.front()]);
    for (std::size_t k = 0; k < levels.size(); ++k)
        signals::add(pointed, start + (static_cast<double>(k) + latency) * ui + phase * 1e-12,
                     evenLevels[levels[k]]);
    signals::add(pointed, start + (levels.size() + window + 1) * ui, evenLevels[levels.back()]);

    const auto result = measure::measurePam4(pointed, levels, settings());
    CHECK(result.latency == latency);
    CHECK_NEAR(result.phase, phase * 1e-12, 1e-15);
    checkEyes(result, {0.2, 0.2, 0.2});
    CHECK(result.symbolErrors == 0);
}

// ------------------------------------------------------------------------------
// Ties
// ------------------------------------------------------------------------------

TEST(periodic_pattern_takes_smaller_latency)
{
    // A repeating 0 1 2 3 pattern opens the eye at latency 0 and 4 alike
    std::vector<int> line;
    for (int k = 0; k < 96; ++k)
        line.push_back(k % 4);
    const std::vector<int> sent(line.begin(), line.begin() + 64);
    const auto signal = signals::pam4Wave(line, evenLevels, start - 8 * ui, ui, ramp, 0);

    const auto result = measure::measurePam4(signal, sent, settings());
    CHECK(result.latency == 0);
    CHECK_NEAR(result.phase, 60e-12, 1e-15);
    checkEyes(result, {0.2, 0.2, 0.2});
}

TEST(dented_eye_takes_wider_range)
{
    // Every symbol sags by 20% between 40.5 ps and 49.5 ps, which leaves
    // full eyes from 21 ps to 40 ps and, wider, from 50 ps to 99 ps.
    const auto levels = signals::prbsLevels(128);
    measure::Waveform dented;
    const double first = start + 3 * ui;
    double previous = evenLevels[levels.front()];
    signals::add(dented, 0.0, previous);
    for (std::size_t j = 0; j < levels.size(); ++j) {
        const double t = first + static_cast<double>(j) * ui;
        const double level = evenLevels[levels[j]];
        signals::add(dented, t, previous);
        signals::add(dented, t + ramp, level);
        signals::add(dented, t + 40.5e-12, level);
        signals::add(dented, t + 45e-12, 0.8 * level);
        signals::add(dented, t + 49.5e-12, level);
        previous = level;
    }
    signals::add(dented, first + (levels.size() + window) * ui, previous);

    const auto result = measure::measurePam4(dented, levels, settings());
    CHECK(result.latency == 3);
    CHECK_NEAR(result.phase, 74e-12, 1e-15);
    checkEyes(result, {0.2, 0.2, 0.2});
}

// ------------------------------------------------------------------------------
// Errors
// ------------------------------------------------------------------------------

TEST(sample_outside_waveform)
{
    const auto levels = signals::prbsLevels(128);
    auto eye = settings();
    eye.window = 2 * window;
    CHECK_THROWS(measure::measurePam4(wave(levels, evenLevels), levels, eye), "outside");
}

TEST(missing_level)
{
    auto levels = signals::prbsLevels(128);
    const auto signal = wave(levels, evenLevels);
    std::replace(levels.begin(), levels.end(), 3, 2);
    CHECK_THROWS(measure::measurePam4(signal, levels, settings()), "level 3");
}

TEST(unknown_level)
{
    auto levels = signals::prbsLevels(128);
    const auto signal = wave(levels, evenLevels);
    levels[5] = 4;
    CHECK_THROWS(measure::measurePam4(signal, levels, settings()), "unknown level 4",
                 "symbol 5");
}

// ------------------------------------------------------------------------------
// Eye dump and symbol file
// ------------------------------------------------------------------------------

TEST(folded_eye)
{
    const auto levels = signals::prbsLevels(128);
    const auto signal = wave(levels, evenLevels);
    const auto result = measure::measurePam4(signal, levels, settings());
    const auto points = measure::foldEye(signal, levels.size(), settings(), result);
    CHECK(points.size() == 2 * levels.size());
    for (const auto& [time, value] : points)
        CHECK(time >= 0.0 && time < 2 * ui && std::fabs(value) <= 0.3 + tight);

    // Ramps start 60 ps ahead of a sampling instant, so they fold to 90 and 190 ps
    const auto rampStarts = std::count_if(points.begin(), points.end(), [](const auto& point) {
        return std::fabs(point.first - 90e-12) < 1e-16 || std::fabs(point.first - 190e-12) < 1e-16;
    });
    CHECK(rampStarts >= 127);
}

TEST(symbol_file)
{
    std::filesystem::create_directories("eye_test_files");
    const std::string path = "eye_test_files/symbols.txt";
    signals::writeText(path, "# PRBS7 head\n0\n1 \n\n3  # top\n2\n");
    const auto levels = measure::readSymbols(path);
    CHECK((levels == std::vector<int>{0, 1, 3, 2}));

    signals::writeText(path, "0\n1\n12\n");
    CHECK_THROWS(measure::readSymbols(path), path + ":3", "12");
    signals::writeText(path, "# nothing\n");
    CHECK_THROWS(measure::readSymbols(path), "no symbols");
    CHECK_THROWS(measure::readSymbols("eye_test_files/absent.txt"), "absent.txt");
}

int main()
{
    return check::runAll();
}
