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

Edge parseEdge(const std::string& text);

}  // namespace measure
