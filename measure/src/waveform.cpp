// ==============================================================================
// waveform.cpp - sampled signal with linear interpolation
// ==============================================================================
#include "measure/waveform.hpp"

#include <algorithm>
#include <iomanip>
#include <sstream>
#include <stdexcept>
#include <utility>

namespace measure {

double Waveform::start() const
{
    return time.front();
}

double Waveform::end() const
{
    return time.back();
}

double Waveform::at(double t) const
{
    if (time.empty() || t < time.front() || t > time.back()) {
        std::ostringstream message;
        message << std::setprecision(12) << "sampling time " << t << " s is outside the waveform";
        if (!time.empty())
            message << " (" << time.front() << " s to " << time.back() << " s)";
        throw std::runtime_error(message.str());
    }

    const auto upper = std::upper_bound(time.begin(), time.end(), t);
    if (upper == time.end())
        return value.back();
    const std::size_t i = static_cast<std::size_t>(upper - time.begin());
    const double t0 = time[i - 1];
    const double t1 = time[i];
    if (t1 == t0)
        return value[i];
    return value[i - 1] + (value[i] - value[i - 1]) * (t - t0) / (t1 - t0);
}

void checkWaveform(const Waveform& wave)
{
    if (wave.time.size() < 2 || wave.time.size() != wave.value.size())
        throw std::runtime_error("waveform needs at least two points of time and value");
    if (!std::is_sorted(wave.time.begin(), wave.time.end()))
        throw std::runtime_error("waveform time is not in ascending order");
}

Waveform loadWaveform(const RawFile& raw, const std::string& pos, const std::string& neg)
{
    Waveform wave;
    wave.time = raw.real("time");
    wave.value = raw.real(pos);
    if (!neg.empty()) {
        const auto& other = raw.real(neg);
        for (std::size_t i = 0; i < wave.value.size(); ++i)
            wave.value[i] -= other[i];
    }
    try {
        checkWaveform(wave);
    } catch (const std::exception& error) {
        throw RawError(raw.path() + ": " + error.what());
    }
    return wave;
}

WindowStats windowStats(const Waveform& wave, double from, double to)
{
    checkWaveform(wave);
    if (!(from < to))
        throw std::runtime_error("window start must lie before its end");

    // Window ends are interpolated, interior points taken as they are
    std::vector<std::pair<double, double>> points{{from, wave.at(from)}};
    for (std::size_t i = 0; i < wave.time.size(); ++i)
        if (wave.time[i] > from && wave.time[i] < to)
            points.emplace_back(wave.time[i], wave.value[i]);
    points.emplace_back(to, wave.at(to));

    WindowStats stats{points.front().second, points.front().second, 0.0};
    double area = 0.0;
    for (std::size_t i = 1; i < points.size(); ++i) {
        stats.min = std::min(stats.min, points[i].second);
        stats.max = std::max(stats.max, points[i].second);
        area += 0.5 * (points[i].second + points[i - 1].second) *
                (points[i].first - points[i - 1].first);
    }
    stats.mean = area / (to - from);
    return stats;
}

}  // namespace measure
