// ==============================================================================
// timing_test.cpp - crossing, clock and margin tests
// ==============================================================================
#include "check.hpp"
#include "measure/timing.hpp"
#include "signals.hpp"

namespace {

// ------------------------------------------------------------------------------
// Reference clock
// ------------------------------------------------------------------------------
// 5 GHz, 40% duty, 10 ps edges. Rising crossings at 105 ps + n 200 ps,
// falling crossings 80 ps later.

constexpr double period = 200e-12;
constexpr double first = 100e-12;
constexpr double high = 80e-12;
constexpr double ramp = 10e-12;
constexpr int periods = 20;
constexpr double from = 1e-9;
constexpr double to = 3e-9;

measure::Waveform referenceClock()
{
    return signals::clockWave(first, period, high, ramp, periods, 0.0, 1.0);
}

// Data toggling once a clock period, crossing at `offset` after each rising edge
measure::Waveform data(double offset)
{
    measure::Waveform wave;
    double level = 0.0;
    signals::add(wave, 0.0, level);
    for (int n = 0; n < periods; ++n) {
        const double t = first + n * period + offset;
        signals::add(wave, t, level);
        level = 1.0 - level;
        signals::add(wave, t + ramp, level);
    }
    signals::add(wave, first + (periods + 1) * period, level);
    return wave;
}

measure::Waveform difference(const measure::Waveform& pos, const measure::Waveform& neg)
{
    measure::Waveform wave = pos;
    for (std::size_t i = 0; i < wave.value.size(); ++i)
        wave.value[i] -= neg.value[i];
    return wave;
}

}  // namespace

// ------------------------------------------------------------------------------
// Crossings
// ------------------------------------------------------------------------------

TEST(crossings_of_clock)
{
    const auto crossings = measure::findCrossings(referenceClock(), 0.5, from, to);
    CHECK(crossings.size() == 20);
    CHECK(crossings.front().rising);
    CHECK_NEAR(crossings.front().time, 1.105e-9, 1e-18);
    CHECK(!crossings[1].rising);
    CHECK_NEAR(crossings[1].time, 1.185e-9, 1e-18);
}

TEST(threshold_from_window)
{
    const auto offset = signals::scaled(referenceClock(), 0.3, 2.2);
    CHECK_NEAR(measure::midThreshold(offset, from, to), 2.35, 1e-12);
    CHECK_THROWS(measure::midThreshold(offset, 0.0, 50e-12), "flat");
    CHECK_THROWS(measure::midThreshold(offset, from, 1.0), "outside");
}

// ------------------------------------------------------------------------------
// Clock duty and period
// ------------------------------------------------------------------------------

TEST(clock_duty_single_ended)
{
    const auto result = measure::measureClock(signals::scaled(referenceClock(), 0.3, 2.2), from, to);
    CHECK_NEAR(result.duty, 0.40, 1e-9);
    CHECK_NEAR(result.period, 200e-12, 1e-18);
    CHECK(result.periods == 9);
}

TEST(clock_duty_differential)
{
    const auto pos = signals::scaled(referenceClock(), 0.3, 2.2);
    const auto neg = signals::scaled(referenceClock(), -0.3, 2.5);
    CHECK_NEAR(measure::measureClock(difference(pos, neg), from, to).duty, 0.40, 1e-9);
    CHECK_NEAR(measure::measureClock(difference(neg, pos), from, to).duty, 0.60, 1e-9);
}

TEST(clock_explicit_threshold)
{
    // A threshold at 25% of the swing moves both crossings by 2.5 ps outward
    const auto result = measure::measureClock(referenceClock(), from, to, 0.25);
    CHECK_NEAR(result.duty, 85e-12 / 200e-12, 1e-9);
}

TEST(clock_too_short)
{
    CHECK_THROWS(measure::measureClock(referenceClock(), from, from + 150e-12), "two rising");
}

// ------------------------------------------------------------------------------
// Retiming margin
// ------------------------------------------------------------------------------

TEST(margin_by_edge)
{
    // Data 30 ps after the rising crossing is 50 ps ahead of the falling one
    const auto early = data(30e-12);
    CHECK_NEAR(measure::timingMargin(early, referenceClock(), measure::Edge::rise, from, to).margin,
               30e-12, 1e-18);
    CHECK_NEAR(measure::timingMargin(early, referenceClock(), measure::Edge::fall, from, to).margin,
               50e-12, 1e-18);
    CHECK_NEAR(measure::timingMargin(early, referenceClock(), measure::Edge::both, from, to).margin,
               30e-12, 1e-18);

    // Data 70 ps after the rising crossing is 10 ps ahead of the falling one
    const auto late = data(70e-12);
    const auto result = measure::timingMargin(late, referenceClock(), measure::Edge::rise, from, to);
    CHECK_NEAR(result.margin, 70e-12, 1e-18);
    CHECK(result.crossings == 10);
    CHECK_NEAR(measure::timingMargin(late, referenceClock(), measure::Edge::fall, from, to).margin,
               10e-12, 1e-18);
}

TEST(margin_worst_crossing)
{
    // One crossing moved 12 ps closer to its rising edge sets the margin
    auto wave = data(30e-12);
    for (auto& t : wave.time)
        if (t > 1.9e-9 && t < 2.0e-9)
            t -= 12e-12;
    CHECK_NEAR(measure::timingMargin(wave, referenceClock(), measure::Edge::rise, from, to).margin,
               18e-12, 1e-18);
}

TEST(margin_without_data)
{
    measure::Waveform flat;
    signals::add(flat, 0.0, 1.0);
    signals::add(flat, 5e-9, 1.0);
    CHECK_THROWS(measure::timingMargin(flat, referenceClock(), measure::Edge::rise, from, to), "flat");
    CHECK_THROWS(measure::parseEdge("rising"), "rising");
}

TEST(margin_inside_level)
{
    // 30 ps after the rising crossing lies in the 80 ps high time, 30 ps from
    // its start and 50 ps from its end
    const auto early = data(30e-12);
    auto result = measure::windowMargin(early, referenceClock(), measure::Level::high, from, to);
    CHECK_NEAR(result.margin, 30e-12, 1e-18);
    CHECK(result.crossings == 10);
    CHECK_NEAR(measure::windowMargin(early, referenceClock(), measure::Level::low, from, to).margin,
               -30e-12, 1e-18);

    // 100 ps after the rising crossing lies in the low time, 20 ps past its start
    const auto low = data(100e-12);
    CHECK_NEAR(measure::windowMargin(low, referenceClock(), measure::Level::low, from, to).margin,
               20e-12, 1e-18);
    CHECK_NEAR(measure::windowMargin(low, referenceClock(), measure::Level::high, from, to).margin,
               -20e-12, 1e-18);
}

TEST(margin_inside_level_worst_crossing)
{
    // One crossing pushed 60 ps later leaves the high time by 10 ps
    auto wave = data(30e-12);
    for (auto& t : wave.time)
        if (t > 1.9e-9 && t < 2.0e-9)
            t += 60e-12;
    CHECK_NEAR(measure::windowMargin(wave, referenceClock(), measure::Level::high, from, to).margin,
               -10e-12, 1e-18);
    CHECK_THROWS(measure::parseLevel("middle"), "middle");
}

// ------------------------------------------------------------------------------
// Window statistics
// ------------------------------------------------------------------------------

TEST(window_statistics)
{
    // Uneven steps, so the time-weighted mean (7/12) differs from the sample mean
    measure::Waveform triangle;
    signals::add(triangle, 0.0, 0.0);
    signals::add(triangle, 1e-9, 1.0);
    signals::add(triangle, 2e-9, 0.0);
    const auto stats = measure::windowStats(triangle, 0.5e-9, 2e-9);
    CHECK_NEAR(stats.min, 0.0, 1e-12);
    CHECK_NEAR(stats.max, 1.0, 1e-12);
    CHECK_NEAR(stats.mean, 7.0 / 12.0, 1e-12);
    CHECK_THROWS(measure::windowStats(triangle, 1e-9, 3e-9), "outside");
}

int main()
{
    return check::runAll();
}
