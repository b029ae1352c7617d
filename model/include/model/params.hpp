// ==============================================================================
// params.hpp - model parameters from the block runs
// ==============================================================================
#pragma once

#include <array>
#include <stdexcept>
#include <string>
#include <vector>

namespace model {

class ParamError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

constexpr int cells = 3;
constexpr int trimCodes = 17;
constexpr int tapCodes = 8;
constexpr int levels = 4;

// Far-end differential change for one cell switching its data from 0 to 1
// at the clock edge, baseline subtracted. Zero before the first row and the
// last value after the last row.
struct StepResponse {
    double current = 0.0;
    double edge = 0.0;
    std::vector<double> time;
    std::vector<double> volts;

    double at(double sinceEdge) const;
    double settled() const { return volts.back(); }
};

struct CellTable {
    std::array<std::array<double, trimCodes>, cells> main{};
    std::array<double, tapCodes> tap{};
    double loadOhm = 0.0;
    double railOffset = 0.0;
};

struct HeldLevel {
    double nearVolts = 0.0;
    double farVolts = 0.0;
    double vccCurrent = 0.0;
};

struct Supply {
    double delayPerMillivolt = 0.0;
    double vcc = 0.0;
};

struct ModelParams {
    StepResponse stepMain;
    StepResponse stepTap;
    CellTable cellTable;
    std::array<HeldLevel, levels> held{};
    Supply supply;
};

StepResponse readStep(const std::string& path);
CellTable readCells(const std::string& path);
std::array<HeldLevel, levels> readHeld(const std::string& path);
Supply readSupply(const std::string& path);

// Reads step_main.txt, step_tap.txt, cells.txt, held.txt and supply.txt.
ModelParams readParams(const std::string& directory);

}  // namespace model
