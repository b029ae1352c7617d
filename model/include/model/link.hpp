// ==============================================================================
// link.hpp - bit-by-bit PAM4 link model
// ==============================================================================
#pragma once

#include <array>
#include <cstddef>
#include <vector>

#include "measure/eye.hpp"
#include "measure/waveform.hpp"
#include "model/params.hpp"

namespace model {

// ------------------------------------------------------------------------------
// Timing and sequence plan
// ------------------------------------------------------------------------------

constexpr double ui = 100e-12;
constexpr int pointsPerUi = 100;
constexpr double timeStep = ui / pointsPerUi;
constexpr double feedOhm = 0.2;

// The lane checks 128 PRBS7 symbols after one 32-symbol word of preamble
constexpr int preambleSymbols = 32;
constexpr int checkedSymbols = 128;
constexpr int latencyWindow = 30;
constexpr int errorRateSymbols = 1024;

// ------------------------------------------------------------------------------
// Symbols
// ------------------------------------------------------------------------------

struct GraySymbol {
    int msb = 0;
    int lsb = 0;
};

int grayToLevel(const GraySymbol& symbol);

// Thermometer bits t1, t2, t3 of a Gray symbol
std::array<int, cells> thermometer(const GraySymbol& symbol);
std::array<int, cells> thermometer(int level);

std::vector<GraySymbol> prbs7Symbols(std::size_t count);
std::vector<int> prbs7Levels(std::size_t count);

// ------------------------------------------------------------------------------
// Waveform
// ------------------------------------------------------------------------------

struct Codes {
    std::array<int, cells> trim{8, 8, 8};
    int tap = 0;
};

// Die VCC deviation from its mean over the four held levels, for the die
// sitting at each level. Static IR drop in the feed, no decap or bond wire.
std::array<double, levels> railDeviation(const ModelParams& params);

// Delay of the edge that launches each symbol. The path sees the rail of the
// level held before that edge.
std::vector<double> supplyDelay(const ModelParams& params, const std::vector<int>& levels);

// Far-end PADP - PADN with every main and tap bit at 0
double zeroLevel(const ModelParams& params, const Codes& codes);

// Settled far-end level of a held symbol level
double heldLevel(const ModelParams& params, const Codes& codes, int level);
double splitLevel(const ModelParams& params, const Codes& codes, int mainLevel, int tapLevel);

// Far-end waveform on a 1 ps grid from the first edge (t = 0) to one UI
// past the last symbol. Every bit is 0 before symbol 0.
measure::Waveform superpose(const ModelParams& params, const std::vector<int>& levels,
                            const Codes& codes, bool withSupplyDelay = true);

// ------------------------------------------------------------------------------
// Eyes, tap sweep and error rate
// ------------------------------------------------------------------------------

measure::EyeSettings eyeSettings(int firstSymbol);

// Eyes over levels[first, first + count), searched as the lane bench does
measure::EyeResult measureEyes(const measure::Waveform& wave, const std::vector<int>& levels,
                               int first, int count);

struct TapSweep {
    std::array<double, tapCodes> worstEye{};
    int best = 0;
};

// Of equal worst eyes the lower code is taken
TapSweep sweepTap(const ModelParams& params, const std::array<int, cells>& trim,
                  const std::vector<int>& levels);

struct ErrorRate {
    double log10Rate = 0.0;
    int symbols = 0;
};

// Gaussian noise at the receiver and Gaussian jitter of the sampling instant,
// at the eye search's latency, phase and slicer thresholds
ErrorRate estimateErrorRate(const measure::Waveform& wave, const std::vector<int>& levels,
                            int first, int count, const measure::EyeResult& eye,
                            double noiseRms, double jitterRms);

// ------------------------------------------------------------------------------
// Zero-order hold
// ------------------------------------------------------------------------------

ModelParams idealParams();

// |V(f)| of a waveform against its DC value, by a direct DFT over its points
double spectrumRatio(const measure::Waveform& wave, double baseline, double frequency);

// Roll-off at half the symbol rate of one isolated symbol on ideal steps, in dB
double zohRolloff();

}  // namespace model
