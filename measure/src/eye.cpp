// ==============================================================================
// eye.cpp - PAM4 eye search and slicer
// ==============================================================================
#include "measure/eye.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <limits>
#include <numeric>
#include <stdexcept>

namespace measure {

namespace {

using Groups = std::array<std::vector<double>, 4>;

std::vector<double> sample(const Waveform& wave, std::size_t symbols,
                           const EyeSettings& settings, int latency, int phaseIndex)
{
    std::vector<double> samples(symbols);
    for (std::size_t k = 0; k < symbols; ++k) {
        const double t = settings.start + (static_cast<double>(k) + latency) * settings.ui +
                         phaseIndex * settings.phaseStep;
        samples[k] = wave.at(t);
    }
    return samples;
}

Groups group(const std::vector<double>& samples, const std::vector<int>& levels)
{
    Groups groups;
    for (std::size_t k = 0; k < samples.size(); ++k)
        groups[levels[k]].push_back(samples[k]);
    for (int level = 0; level < 4; ++level)
        if (groups[level].empty())
            throw std::runtime_error("no samples of level " + std::to_string(level));
    return groups;
}

std::array<double, 3> eyeHeights(const Groups& groups)
{
    std::array<double, 3> eyes{};
    for (int i = 0; i < 3; ++i)
        eyes[i] = *std::min_element(groups[i + 1].begin(), groups[i + 1].end()) -
                  *std::max_element(groups[i].begin(), groups[i].end());
    return eyes;
}

// Middle of the widest run of phases whose worst eye equals best. Of two
// middles the earlier phase is taken.
int centrePhase(const std::vector<double>& worst, double best)
{
    int bestStart = 0;
    int bestLength = 0;
    int runStart = -1;
    const int phases = static_cast<int>(worst.size());
    for (int p = 0; p <= phases; ++p) {
        if (p < phases && worst[p] == best) {
            if (runStart < 0)
                runStart = p;
            continue;
        }
        if (runStart >= 0 && p - runStart > bestLength) {
            bestStart = runStart;
            bestLength = p - runStart;
        }
        runStart = -1;
    }
    return bestStart + (bestLength - 1) / 2;
}

}  // namespace

// ------------------------------------------------------------------------------
// Eye search
// ------------------------------------------------------------------------------

EyeResult measurePam4(const Waveform& wave, const std::vector<int>& levels,
                      const EyeSettings& settings)
{
    if (!(settings.ui > 0.0) || !(settings.phaseStep > 0.0) || settings.window < 1)
        throw std::runtime_error("UI, phase step and window must be positive");
    if (levels.empty())
        throw std::runtime_error("no symbols to check");
    for (std::size_t k = 0; k < levels.size(); ++k)
        if (levels[k] < 0 || levels[k] > 3)
            throw std::runtime_error("unknown level " + std::to_string(levels[k]) +
                                     " at symbol " + std::to_string(k));
    checkWaveform(wave);

    const int phases = static_cast<int>(std::lround(settings.ui / settings.phaseStep));
    std::vector<std::vector<double>> worst(settings.window, std::vector<double>(phases));
    double best = -std::numeric_limits<double>::infinity();
    for (int latency = 0; latency < settings.window; ++latency) {
        for (int p = 0; p < phases; ++p) {
            const auto eyes =
                eyeHeights(group(sample(wave, levels.size(), settings, latency, p), levels));
            worst[latency][p] = *std::min_element(eyes.begin(), eyes.end());
            best = std::max(best, worst[latency][p]);
        }
    }

    if (!std::isfinite(best))
        throw std::runtime_error("eye search found no finite eye height");

    EyeResult result;
    while (std::find(worst[result.latency].begin(), worst[result.latency].end(), best) ==
           worst[result.latency].end())
        ++result.latency;
    const int phaseIndex = centrePhase(worst[result.latency], best);
    result.phase = phaseIndex * settings.phaseStep;

    // Slicer at the chosen point
    const auto samples = sample(wave, levels.size(), settings, result.latency, phaseIndex);
    const auto groups = group(samples, levels);
    result.eyes = eyeHeights(groups);
    result.worstEye = *std::min_element(result.eyes.begin(), result.eyes.end());
    for (int level = 0; level < 4; ++level)
        result.means[level] =
            std::accumulate(groups[level].begin(), groups[level].end(), 0.0) /
            static_cast<double>(groups[level].size());

    std::array<double, 3> thresholds{};
    for (int i = 0; i < 3; ++i)
        thresholds[i] = 0.5 * (result.means[i] + result.means[i + 1]);
    for (std::size_t k = 0; k < samples.size(); ++k) {
        const auto sliced = std::count_if(thresholds.begin(), thresholds.end(),
                                          [&](double threshold) { return samples[k] > threshold; });
        if (sliced != levels[k])
            ++result.symbolErrors;
    }
    result.symbolsChecked = static_cast<int>(samples.size());
    return result;
}

// ------------------------------------------------------------------------------
// Eye folding for plots
// ------------------------------------------------------------------------------

std::vector<std::pair<double, double>> foldEye(const Waveform& wave, std::size_t symbols,
                                               const EyeSettings& settings,
                                               const EyeResult& result)
{
    const double first = settings.start + result.latency * settings.ui;
    const double last = first + static_cast<double>(symbols) * settings.ui;
    const double instant = first + result.phase;
    const double span = 2.0 * settings.ui;

    std::vector<std::pair<double, double>> points;
    for (std::size_t i = 0; i < wave.time.size(); ++i) {
        if (wave.time[i] < first || wave.time[i] > last)
            continue;
        double folded = std::fmod(wave.time[i] - instant + 0.5 * settings.ui, span);
        if (folded < 0.0)
            folded += span;
        points.emplace_back(folded, wave.value[i]);
    }
    return points;
}

// ------------------------------------------------------------------------------
// Symbol file
// ------------------------------------------------------------------------------

std::vector<int> readSymbols(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error(path + ": cannot open file");

    std::vector<int> levels;
    std::string line;
    for (int number = 1; std::getline(in, line); ++number) {
        line = line.substr(0, line.find('#'));
        const auto first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos)
            continue;
        const auto last = line.find_last_not_of(" \t\r");
        const std::string token = line.substr(first, last - first + 1);
        if (token.size() != 1 || token[0] < '0' || token[0] > '3')
            throw std::runtime_error(path + ":" + std::to_string(number) +
                                     ": bad symbol '" + token + "', expected 0 to 3");
        levels.push_back(token[0] - '0');
    }
    if (levels.empty())
        throw std::runtime_error(path + ": no symbols");
    return levels;
}

}  // namespace measure
