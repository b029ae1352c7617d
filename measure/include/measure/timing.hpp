// ==============================================================================
// timing.hpp - threshold crossings, clock duty and margin
// ==============================================================================
#pragma once

#include <optional>
#include <string>
#include <vector>

#include "measure/waveform.hpp"

namespace measure {

struct Crossing {
    double time;
    bool rising;
};

enum class Edge { rise, fall, both };

enum class Level { high, low };

struct ClockResult {
    double duty = 0.0;
    double period = 0.0;
    int periods = 0;
};

struct MarginResult {
    double margin = 0.0;
    int crossings = 0;
};

double midThreshold(const Waveform& wave, double from, double to);

std::vector<Crossing> findCrossings(const Waveform& wave, double threshold,
                                    double from, double to);

ClockResult measureClock(const Waveform& clock, double from, double to,
                         std::optional<double> threshold = std::nullopt);

MarginResult timingMargin(const Waveform& data, const Waveform& clock, Edge edge,
                          double from, double to);

// Signed distance of every data crossing to the edges that bound the chosen
// clock level: positive inside that level, negative outside it.
MarginResult windowMargin(const Waveform& data, const Waveform& clock, Level level,
                          double from, double to);

Edge parseEdge(const std::string& text);

Level parseLevel(const std::string& text);

}  // namespace measure
