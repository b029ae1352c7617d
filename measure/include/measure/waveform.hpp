// ==============================================================================
// waveform.hpp - sampled signal with linear interpolation
// ==============================================================================
#pragma once

#include <string>
#include <vector>

#include "measure/raw.hpp"

namespace measure {

struct Waveform {
    std::vector<double> time;
    std::vector<double> value;

    double start() const;
    double end() const;
    double at(double t) const;
};

// Builds pos - neg on the time vector of a transient raw file, or pos
// alone when neg is empty.
Waveform loadWaveform(const RawFile& raw, const std::string& pos,
                      const std::string& neg = "");

void checkWaveform(const Waveform& wave);

struct WindowStats {
    double min = 0.0;
    double max = 0.0;
    double mean = 0.0;
};

// The mean is time weighted, as ngspice steps are not uniform.
WindowStats windowStats(const Waveform& wave, double from, double to);

}  // namespace measure
