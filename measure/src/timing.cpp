// ==============================================================================
// timing.cpp - threshold crossings, clock duty and margin
// ==============================================================================
#include "measure/timing.hpp"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <limits>
#include <sstream>
#include <stdexcept>

namespace measure {

namespace {

void checkWindow(const Waveform& wave, double from, double to)
{
    checkWaveform(wave);
    if (!(from < to))
        throw std::runtime_error("window start must lie before its end");
    if (from < wave.start() || to > wave.end()) {
        std::ostringstream message;
        message << std::setprecision(12) << "window " << from << " s to " << to << " s is outside the waveform ("
                << wave.start() << " s to " << wave.end() << " s)";
        throw std::runtime_error(message.str());
    }
}

std::string seconds(double t)
{
    std::ostringstream text;
    text << std::setprecision(12) << t << " s";
    return text.str();
}

std::vector<Crossing> dataTransitions(const Waveform& data, double from, double to)
{
    auto transitions = findCrossings(data, midThreshold(data, from, to), from, to);
    if (transitions.empty())
        throw std::runtime_error("data signal has no crossing between " + seconds(from) +
                                 " and " + seconds(to));
    return transitions;
}

// Clock edges are taken from the whole record so that a data crossing near
// the window ends still meets its nearest edge.
std::vector<Crossing> clockEdges(const Waveform& clock, double from, double to)
{
    return findCrossings(clock, midThreshold(clock, from, to), clock.start(), clock.end());
}

}  // namespace

// ------------------------------------------------------------------------------
// Crossings
// ------------------------------------------------------------------------------

double midThreshold(const Waveform& wave, double from, double to)
{
    checkWindow(wave, from, to);
    double low = std::min(wave.at(from), wave.at(to));
    double high = std::max(wave.at(from), wave.at(to));
    for (std::size_t i = 0; i < wave.time.size(); ++i) {
        if (wave.time[i] < from || wave.time[i] > to)
            continue;
        low = std::min(low, wave.value[i]);
        high = std::max(high, wave.value[i]);
    }
    if (!(high > low))
        throw std::runtime_error("signal is flat between " + seconds(from) + " and " +
                                 seconds(to));
    return 0.5 * (low + high);
}

std::vector<Crossing> findCrossings(const Waveform& wave, double threshold, double from,
                                    double to)
{
    checkWindow(wave, from, to);
    std::vector<Crossing> crossings;
    for (std::size_t i = 1; i < wave.time.size(); ++i) {
        const double v0 = wave.value[i - 1];
        const double v1 = wave.value[i];
        const bool above0 = v0 >= threshold;
        const bool above1 = v1 >= threshold;
        if (above0 == above1)
            continue;
        const double t0 = wave.time[i - 1];
        const double t1 = wave.time[i];
        const double t = t0 + (threshold - v0) / (v1 - v0) * (t1 - t0);
        if (t >= from && t <= to)
            crossings.push_back({t, above1});
    }
    return crossings;
}

Edge parseEdge(const std::string& text)
{
    if (text == "rise")
        return Edge::rise;
    if (text == "fall")
        return Edge::fall;
    if (text == "both")
        return Edge::both;
    throw std::runtime_error("edge must be rise, fall or both, not '" + text + "'");
}

Level parseLevel(const std::string& text)
{
    if (text == "high")
        return Level::high;
    if (text == "low")
        return Level::low;
    throw std::runtime_error("level must be high or low, not '" + text + "'");
}

// ------------------------------------------------------------------------------
// Clock duty and period
// ------------------------------------------------------------------------------

ClockResult measureClock(const Waveform& clock, double from, double to,
                         std::optional<double> threshold)
{
    const double level = threshold ? *threshold : midThreshold(clock, from, to);
    const auto crossings = findCrossings(clock, level, from, to);

    std::vector<std::size_t> rises;
    for (std::size_t i = 0; i < crossings.size(); ++i)
        if (crossings[i].rising)
            rises.push_back(i);
    if (rises.size() < 2)
        throw std::runtime_error("fewer than two rising clock edges between " +
                                 seconds(from) + " and " + seconds(to));

    // Whole periods only. Crossings alternate, so a falling edge follows
    // every rising edge but the last.
    double high = 0.0;
    for (std::size_t n = 0; n + 1 < rises.size(); ++n)
        high += crossings[rises[n] + 1].time - crossings[rises[n]].time;

    const double span = crossings[rises.back()].time - crossings[rises.front()].time;
    ClockResult result;
    result.periods = static_cast<int>(rises.size() - 1);
    result.period = span / result.periods;
    result.duty = high / span;
    return result;
}

// ------------------------------------------------------------------------------
// Retiming margin
// ------------------------------------------------------------------------------

MarginResult timingMargin(const Waveform& data, const Waveform& clock, Edge edge,
                          double from, double to)
{
    const auto transitions = dataTransitions(data, from, to);
    std::vector<double> edges;
    for (const auto& crossing : clockEdges(clock, from, to))
        if (edge == Edge::both || crossing.rising == (edge == Edge::rise))
            edges.push_back(crossing.time);
    if (edges.empty())
        throw std::runtime_error("clock has no edge of the chosen kind");

    MarginResult result;
    result.margin = std::numeric_limits<double>::infinity();
    for (const auto& transition : transitions) {
        const auto next = std::lower_bound(edges.begin(), edges.end(), transition.time);
        if (next != edges.end())
            result.margin = std::min(result.margin, *next - transition.time);
        if (next != edges.begin())
            result.margin = std::min(result.margin, transition.time - *std::prev(next));
    }
    result.crossings = static_cast<int>(transitions.size());
    return result;
}

// ------------------------------------------------------------------------------
// Margin inside a clock level
// ------------------------------------------------------------------------------

MarginResult windowMargin(const Waveform& data, const Waveform& clock, Level level,
                          double from, double to)
{
    const auto transitions = dataTransitions(data, from, to);
    const auto edges = clockEdges(clock, from, to);
    if (edges.empty())
        throw std::runtime_error("clock has no edge");

    MarginResult result;
    result.margin = std::numeric_limits<double>::infinity();
    for (const auto& transition : transitions) {
        const auto next = std::lower_bound(
            edges.begin(), edges.end(), transition.time,
            [](const Crossing& edge, double t) { return edge.time < t; });
        if (next == edges.begin() || next == edges.end())
            throw std::runtime_error("data crossing at " + seconds(transition.time) +
                                     " has no clock edge on one side");
        const auto& before = *std::prev(next);
        const double distance = std::min(transition.time - before.time, next->time - transition.time);
        const bool inside = before.rising == (level == Level::high);
        result.margin = std::min(result.margin, inside ? distance : -distance);
    }
    result.crossings = static_cast<int>(transitions.size());
    return result;
}

}  // namespace measure
