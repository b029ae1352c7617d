// ==============================================================================
// eye.hpp - PAM4 eye search and slicer
// ==============================================================================
#pragma once

#include <array>
#include <string>
#include <utility>
#include <vector>

#include "measure/waveform.hpp"

namespace measure {

struct EyeSettings {
    double ui = 100e-12;
    double start = 0.0;
    int window = 1;
    double phaseStep = 1e-12;
};

struct EyeResult {
    int symbolErrors = 0;
    int symbolsChecked = 0;
    std::array<double, 3> eyes{};
    double worstEye = 0.0;
    double phase = 0.0;
    int latency = 0;
    std::array<double, 4> means{};
};

EyeResult measurePam4(const Waveform& wave, const std::vector<int>& levels,
                      const EyeSettings& settings);

// Waveform points of the checked symbols folded into two unit intervals,
// with the chosen sampling instant at UI/2 and 3 UI/2.
std::vector<std::pair<double, double>> foldEye(const Waveform& wave, std::size_t symbols,
                                               const EyeSettings& settings,
                                               const EyeResult& result);

std::vector<int> readSymbols(const std::string& path);

}  // namespace measure
