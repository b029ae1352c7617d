// ==============================================================================
// signals.hpp - synthetic test signals with known answers
// ==============================================================================
#pragma once

#include <array>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iterator>
#include <string>
#include <vector>

#include "measure/waveform.hpp"

namespace signals {

// PRBS7 (x^7 + x^6 + 1) bit pairs, Gray mapped as 00 01 11 10 -> 0 1 2 3
inline std::vector<int> prbsLevels(std::size_t count)
{
    unsigned state = 0x7f;
    auto bit = [&state]() {
        const unsigned next = ((state >> 6) ^ (state >> 5)) & 1u;
        state = ((state << 1) | next) & 0x7fu;
        return static_cast<int>(next);
    };
    std::vector<int> levels;
    for (std::size_t k = 0; k < count; ++k) {
        const int msb = bit();
        const int lsb = bit();
        levels.push_back(msb ? (lsb ? 2 : 3) : (lsb ? 1 : 0));
    }
    return levels;
}

inline void add(measure::Waveform& wave, double t, double v)
{
    wave.time.push_back(t);
    wave.value.push_back(v);
}

// Symbol j ramps linearly over `ramp` from first + j UI, then holds.
inline measure::Waveform pam4Wave(const std::vector<int>& levels,
                                  const std::array<double, 4>& volts, double first,
                                  double ui, double ramp, int tail)
{
    measure::Waveform wave;
    double previous = volts[levels.front()];
    add(wave, 0.0, previous);
    for (std::size_t j = 0; j < levels.size(); ++j) {
        const double t = first + static_cast<double>(j) * ui;
        add(wave, t, previous);
        previous = volts[levels[j]];
        add(wave, t + ramp, previous);
    }
    add(wave, first + static_cast<double>(levels.size() + tail) * ui, previous);
    return wave;
}

// Clock with linear edges. Crossings of the middle level fall at
// first + n period + ramp/2 (rising) and that plus `high` (falling).
inline measure::Waveform clockWave(double first, double period, double high, double ramp,
                                   int periods, double low, double top)
{
    measure::Waveform wave;
    add(wave, 0.0, low);
    for (int n = 0; n < periods; ++n) {
        const double rise = first + n * period;
        add(wave, rise, low);
        add(wave, rise + ramp, top);
        add(wave, rise + high, top);
        add(wave, rise + high + ramp, low);
    }
    add(wave, first + (periods + 1) * period, low);
    return wave;
}

// Values of wave on a uniform grid, as a simulator would write them
inline measure::Waveform resample(const measure::Waveform& wave, double step)
{
    measure::Waveform grid;
    const auto count = static_cast<std::size_t>(std::floor(wave.end() / step));
    for (std::size_t i = 0; i <= count; ++i)
        add(grid, static_cast<double>(i) * step, wave.at(static_cast<double>(i) * step));
    return grid;
}

inline measure::Waveform scaled(const measure::Waveform& wave, double gain, double offset)
{
    measure::Waveform result = wave;
    for (auto& v : result.value)
        v = offset + gain * v;
    return result;
}

inline void writeText(const std::string& path, const std::string& text)
{
    std::ofstream out(path, std::ios::binary);
    out << text;
}

inline std::string readText(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    return std::string(std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>());
}

}  // namespace signals
