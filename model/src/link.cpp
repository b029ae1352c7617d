// ==============================================================================
// link.cpp - step superposition, eyes, tap sweep, error rate
// ==============================================================================
#include "model/link.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <limits>
#include <numeric>
#include <stdexcept>
#include <string>

namespace model {

namespace {

constexpr double pi = 3.14159265358979323846;

// Step response resampled on the model's grid, indexed in grid points from
// the edge. Positions between points are interpolated linearly.
class GridStep {
public:
    explicit GridStep(const StepResponse& step)
    {
        first_ = static_cast<int>(std::floor((step.time.front() - step.edge) / timeStep)) - 1;
        last_ = static_cast<int>(std::ceil((step.time.back() - step.edge) / timeStep)) + 1;

        // End one point before a whole UI, so that the settled tails enter the
        // sum on the edges and not at one phase inside every UI
        last_ += (2 * pointsPerUi - 1 - last_ % pointsPerUi) % pointsPerUi;
        for (int j = first_; j <= last_; ++j)
            values_.push_back(step.at(j * timeStep));
        settled_ = step.settled();
    }

    int first() const { return first_; }
    int last() const { return last_; }
    double settled() const { return settled_; }

    double at(double position) const
    {
        const double index = std::floor(position);
        if (index < first_)
            return 0.0;
        if (index >= last_)
            return settled_;
        const std::size_t i = static_cast<std::size_t>(index - first_);
        const double fraction = position - index;
        return values_[i] + (values_[i + 1] - values_[i]) * fraction;
    }

private:
    int first_ = 0;
    int last_ = 0;
    double settled_ = 0.0;
    std::vector<double> values_;
};

double mainScale(const ModelParams& params, const Codes& codes, int cell)
{
    return params.cellTable.main[cell][codes.trim[cell]] / params.stepMain.current;
}

double tapScale(const ModelParams& params, const Codes& codes)
{
    return params.cellTable.tap[codes.tap] / params.stepTap.current;
}

void checkCodes(const Codes& codes)
{
    for (int cell = 0; cell < cells; ++cell)
        if (codes.trim[cell] < 0 || codes.trim[cell] >= trimCodes)
            throw std::runtime_error("trim code " + std::to_string(codes.trim[cell]) +
                                     " of cell " + std::to_string(cell + 1) +
                                     " is outside 0 to 16");
    if (codes.tap < 0 || codes.tap >= tapCodes)
        throw std::runtime_error("tap code " + std::to_string(codes.tap) + " is outside 0 to 7");
}

// log Q(x) of the unit normal tail, asymptotic where erfc underflows
double logTail(double x)
{
    if (x < 30.0)
        return std::log(0.5 * std::erfc(x / std::sqrt(2.0)));
    const double inverse = 1.0 / (x * x);
    return -0.5 * x * x - std::log(x) - 0.5 * std::log(2.0 * pi) +
           std::log1p(-inverse + 3.0 * inverse * inverse - 15.0 * inverse * inverse * inverse);
}

double logSum(double a, double b)
{
    if (a == -std::numeric_limits<double>::infinity())
        return b;
    if (b == -std::numeric_limits<double>::infinity())
        return a;
    const double high = std::max(a, b);
    return high + std::log1p(std::exp(std::min(a, b) - high));
}

}  // namespace

// ------------------------------------------------------------------------------
// Symbols
// ------------------------------------------------------------------------------

int grayToLevel(const GraySymbol& symbol)
{
    if (symbol.msb == 0)
        return symbol.lsb == 0 ? 0 : 1;
    return symbol.lsb == 1 ? 2 : 3;
}

std::array<int, cells> thermometer(const GraySymbol& symbol)
{
    return {symbol.msb | symbol.lsb, symbol.msb, symbol.msb & (1 - symbol.lsb)};
}

std::array<int, cells> thermometer(int level)
{
    if (level < 0 || level >= levels)
        throw std::runtime_error("level " + std::to_string(level) + " is outside 0 to 3");
    return {level >= 1 ? 1 : 0, level >= 2 ? 1 : 0, level >= 3 ? 1 : 0};
}

std::vector<GraySymbol> prbs7Symbols(std::size_t count)
{
    unsigned state = 0x7F;
    auto next = [&state]() {
        const unsigned bit = ((state >> 6) ^ (state >> 5)) & 1u;
        state = ((state << 1) | bit) & 0x7Fu;
        return static_cast<int>(bit);
    };

    std::vector<GraySymbol> symbols(count);
    for (auto& symbol : symbols) {
        symbol.msb = next();
        symbol.lsb = next();
    }
    return symbols;
}

std::vector<int> prbs7Levels(std::size_t count)
{
    std::vector<int> result;
    for (const auto& symbol : prbs7Symbols(count))
        result.push_back(grayToLevel(symbol));
    return result;
}

// ------------------------------------------------------------------------------
// Supply
// ------------------------------------------------------------------------------

std::array<double, levels> railDeviation(const ModelParams& params)
{
    double mean = 0.0;
    for (const auto& held : params.held)
        mean += held.vccCurrent / levels;

    std::array<double, levels> deviation{};
    for (int level = 0; level < levels; ++level)
        deviation[level] = -feedOhm * (params.held[level].vccCurrent - mean);
    return deviation;
}

std::vector<double> supplyDelay(const ModelParams& params, const std::vector<int>& symbolLevels)
{
    const auto deviation = railDeviation(params);
    std::vector<double> delay(symbolLevels.size());
    for (std::size_t n = 0; n < symbolLevels.size(); ++n) {
        const int before = n == 0 ? 0 : symbolLevels[n - 1];
        delay[n] = params.supply.delayPerMillivolt * deviation[before] * 1e3;
    }
    return delay;
}

// ------------------------------------------------------------------------------
// Levels
// ------------------------------------------------------------------------------

double zeroLevel(const ModelParams& params, const Codes& codes)
{
    checkCodes(codes);

    // The pads' shared zero-current level mostly cancels, and what is left
    // reaches the far end through the same divider as the cell currents
    const double farPerNear =
        params.stepMain.settled() / params.stepMain.current / params.cellTable.loadOhm;
    double level = params.cellTable.railOffset * farPerNear;

    for (int cell = 0; cell < cells; ++cell) {
        level -= 0.5 * mainScale(params, codes, cell) * params.stepMain.settled();
        level -= 0.5 * tapScale(params, codes) * params.stepTap.settled();
    }
    return level;
}

double heldLevel(const ModelParams& params, const Codes& codes, int level)
{
    return splitLevel(params, codes, level, level);
}

// A start with static clocks can hold one symbol in the main cells' latches
// and another in the post-cursor latches.
double splitLevel(const ModelParams& params, const Codes& codes, int mainLevel, int tapLevel)
{
    const auto mainBits = thermometer(mainLevel);
    const auto tapBits = thermometer(tapLevel);
    double volts = zeroLevel(params, codes);
    for (int cell = 0; cell < cells; ++cell)
        volts += mainBits[cell] * mainScale(params, codes, cell) * params.stepMain.settled() +
                 tapBits[cell] * tapScale(params, codes) * params.stepTap.settled();
    return volts;
}

// ------------------------------------------------------------------------------
// Superposition
// ------------------------------------------------------------------------------

measure::Waveform superpose(const ModelParams& params, const std::vector<int>& symbolLevels,
                            const Codes& codes, bool withSupplyDelay)
{
    checkCodes(codes);
    const GridStep mainStep(params.stepMain);
    const GridStep tapStep(params.stepTap);
    const auto delay = supplyDelay(params, symbolLevels);

    const std::size_t points = (symbolLevels.size() + 1) * pointsPerUi + 1;
    measure::Waveform wave;
    wave.time.resize(points);
    for (std::size_t k = 0; k < points; ++k)
        wave.time[k] = static_cast<double>(k) * timeStep;
    wave.value.assign(points, zeroLevel(params, codes));
    std::vector<double> settledFrom(points + 1, 0.0);

    auto add = [&](const GridStep& step, double amplitude, double shift) {
        const double lowest = std::max(0.0, std::ceil(shift + step.first()));
        const double highest = std::min(static_cast<double>(points - 1), std::floor(shift + step.last()));
        if (lowest > static_cast<double>(points - 1))
            return;
        const std::size_t begin = static_cast<std::size_t>(lowest);
        const std::size_t end = static_cast<std::size_t>(std::max(highest + 1.0, lowest));
        for (std::size_t k = begin; k < end; ++k)
            wave.value[k] += amplitude * step.at(static_cast<double>(k) - shift);
        settledFrom[end] += amplitude * step.settled();
    };

    std::array<int, cells> previous{};
    std::array<int, cells> earlier{};
    for (std::size_t n = 0; n < symbolLevels.size(); ++n) {
        const auto bits = thermometer(symbolLevels[n]);

        // Main cells take this symbol, tap cells the one before it
        double mainAmplitude = 0.0;
        double tapAmplitude = 0.0;
        for (int cell = 0; cell < cells; ++cell) {
            mainAmplitude += (bits[cell] - previous[cell]) * mainScale(params, codes, cell);
            tapAmplitude += (previous[cell] - earlier[cell]) * tapScale(params, codes);
        }

        const double shift = static_cast<double>(n * pointsPerUi) +
                             (withSupplyDelay ? delay[n] / timeStep : 0.0);
        if (mainAmplitude != 0.0)
            add(mainStep, mainAmplitude, shift);
        if (tapAmplitude != 0.0)
            add(tapStep, tapAmplitude, shift);

        earlier = previous;
        previous = bits;
    }

    double settled = 0.0;
    for (std::size_t k = 0; k < points; ++k) {
        settled += settledFrom[k];
        wave.value[k] += settled;
    }
    return wave;
}

// ------------------------------------------------------------------------------
// Eyes
// ------------------------------------------------------------------------------

measure::EyeSettings eyeSettings(int firstSymbol)
{
    measure::EyeSettings settings;
    settings.ui = ui;
    settings.start = firstSymbol * ui;
    settings.window = latencyWindow;
    settings.phaseStep = timeStep;
    return settings;
}

measure::EyeResult measureEyes(const measure::Waveform& wave, const std::vector<int>& symbolLevels,
                               int first, int count)
{
    if (first < 0 || count < 1 || static_cast<std::size_t>(first + count) > symbolLevels.size())
        throw std::runtime_error("eye window lies outside the symbol sequence");
    const std::vector<int> checked(symbolLevels.begin() + first, symbolLevels.begin() + first + count);
    return measure::measurePam4(wave, checked, eyeSettings(first));
}

TapSweep sweepTap(const ModelParams& params, const std::array<int, cells>& trim,
                  const std::vector<int>& symbolLevels)
{
    TapSweep sweep;
    for (int code = 0; code < tapCodes; ++code) {
        const Codes codes{trim, code};
        const auto wave = superpose(params, symbolLevels, codes);
        sweep.worstEye[code] =
            measureEyes(wave, symbolLevels, preambleSymbols, checkedSymbols).worstEye;
        if (sweep.worstEye[code] > sweep.worstEye[sweep.best])
            sweep.best = code;
    }
    return sweep;
}

// ------------------------------------------------------------------------------
// Error rate
// ------------------------------------------------------------------------------

ErrorRate estimateErrorRate(const measure::Waveform& wave, const std::vector<int>& symbolLevels,
                            int first, int count, const measure::EyeResult& eye,
                            double noiseRms, double jitterRms)
{
    if (!(noiseRms > 0.0) || !(jitterRms >= 0.0))
        throw std::runtime_error("noise must be positive and jitter not negative");
    if (first < 0 || count < 1 || static_cast<std::size_t>(first + count) > symbolLevels.size())
        throw std::runtime_error("error-rate window lies outside the symbol sequence");

    std::array<double, 3> threshold{};
    for (int i = 0; i < 3; ++i)
        threshold[i] = 0.5 * (eye.means[i] + eye.means[i + 1]);

    // Jitter by quadrature over +/- 6 sigma in quarter-sigma steps
    std::vector<double> offsets{0.0};
    std::vector<double> logWeights{0.0};
    if (jitterRms > 0.0) {
        offsets.clear();
        logWeights.clear();
        double total = 0.0;
        for (int j = -24; j <= 24; ++j) {
            const double z = j / 4.0;
            offsets.push_back(z * jitterRms);
            logWeights.push_back(-0.5 * z * z);
            total += std::exp(-0.5 * z * z);
        }
        for (auto& weight : logWeights)
            weight -= std::log(total);
    }

    const auto settings = eyeSettings(first);
    const double none = -std::numeric_limits<double>::infinity();
    double logTotal = none;
    for (int k = 0; k < count; ++k) {
        const int level = symbolLevels[first + k];
        const double instant = settings.start + (k + eye.latency) * ui + eye.phase;
        double logSymbol = none;
        for (std::size_t j = 0; j < offsets.size(); ++j) {
            const double volts = wave.at(instant + offsets[j]);
            double logError = none;
            if (level > 0)
                logError = logSum(logError, logTail((volts - threshold[level - 1]) / noiseRms));
            if (level < 3)
                logError = logSum(logError, logTail((threshold[level] - volts) / noiseRms));
            logSymbol = logSum(logSymbol, logWeights[j] + logError);
        }
        logTotal = logSum(logTotal, logSymbol);
    }

    ErrorRate rate;
    rate.symbols = count;
    rate.log10Rate = (logTotal - std::log(static_cast<double>(count))) / std::log(10.0);
    return rate;
}

// ------------------------------------------------------------------------------
// Zero-order hold
// ------------------------------------------------------------------------------

ModelParams idealParams()
{
    ModelParams params;
    params.stepMain = {5e-3, 0.0, {-timeStep, 0.0, 3e-9}, {0.0, 1.0, 1.0}};
    params.stepTap = {1.75e-3, 0.0, {-timeStep, 0.0, 3e-9}, {0.0, -1.0, -1.0}};
    for (auto& cell : params.cellTable.main)
        for (int code = 0; code < trimCodes; ++code)
            cell[code] = 4.6e-3 + 50e-6 * code;
    for (int code = 0; code < tapCodes; ++code)
        params.cellTable.tap[code] = 0.25e-3 * code;
    params.cellTable.loadOhm = 25.0;
    for (int level = 0; level < levels; ++level)
        params.held[level] = {0.0, 0.0, 0.12};
    params.supply = {0.0, 2.5};
    return params;
}

double spectrumRatio(const measure::Waveform& wave, double baseline, double frequency)
{
    measure::checkWaveform(wave);
    std::complex<double> atFrequency = 0.0;
    double atZero = 0.0;
    for (std::size_t k = 0; k < wave.time.size(); ++k) {
        const double value = wave.value[k] - baseline;
        atFrequency += value * std::polar(1.0, -2.0 * pi * frequency * wave.time[k]);
        atZero += value;
    }
    if (atZero == 0.0)
        throw std::runtime_error("waveform has no DC content to refer the spectrum to");
    return std::abs(atFrequency) / std::abs(atZero);
}

double zohRolloff()
{
    // One level-1 symbol between long runs of level 0
    std::vector<int> symbolLevels(40, 0);
    symbolLevels[8] = 1;
    const auto wave = superpose(idealParams(), symbolLevels, Codes{}, false);
    return -20.0 * std::log10(spectrumRatio(wave, wave.value.front(), 0.5 / ui));
}

}  // namespace model
