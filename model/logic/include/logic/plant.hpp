// ==============================================================================
// plant.hpp - held pad levels and level comparator
// ==============================================================================
#pragma once

#include <array>
#include <string>

namespace logic {

constexpr int kTrimCodes = 17;
constexpr int kTrimReset = 8;
constexpr int kScaleCodes = 32;
constexpr int kScaleNominal = 18;    // as SCALE_NOMINAL in biotex_logic
constexpr int kTapCodes = 8;
constexpr int kCells = 3;
constexpr std::array<int, 4> kLadderUnits = {-3, -1, 1, 3};   // by ref_sel

struct PlantParams {
    std::array<std::array<double, kTrimCodes>, kCells> mainCurrent{};   // A, by cell and code
    std::array<double, kTapCodes> tapCurrent{};                         // A, one tap cell
    double loadOhm = 0.0;
    double railOffsetV = 0.0;
    std::array<std::array<double, 4>, kScaleCodes> ladderV{};           // by scale and ref_sel
    double offsetNormalV = 0.0;
    double offsetChoppedV = 0.0;
    double decisionTimeS = 0.0;
    double padLoadF = 0.0;
    bool comparatorDead = false;   // decision held low, for the bias time-out
};

struct Codes {
    int trim1 = kTrimReset;
    int trim2 = kTrimReset;
    int trim3 = kTrimReset;
    int scale = kScaleNominal;
    int tap = 0;
};

// Linear parameter set for bench cases. Each cell's current scales with its
// code-8 current, so a mismatch applies to the base current and the steps.
// The ladder meets 5 mA cells on the nominal load at the nominal scale code.
struct LinearPlant {
    std::array<double, kCells> cellAtCode8A{5e-3, 5e-3, 5e-3};
    double codeStepA = 50e-6;
    double tapStepA = 0.25e-3;
    double loadOhm = 51.4;
    double railOffsetV = 0.0;
    double commonError = 0.0;      // ladder unit against the load, fraction
    double scaleStep = 0.01;       // of the unit per scale code
    double offsetNormalV = 0.0;
    double offsetChoppedV = 0.0;
    double decisionTimeS = 1e-9;
    bool comparatorDead = false;
};

PlantParams makeLinearPlant(const LinearPlant& linear);

class HeldLevel {
public:
    explicit HeldLevel(PlantParams params);

    const PlantParams& params() const { return params_; }

    double padp(int level, const Codes& codes) const;
    double padn(int level, const Codes& codes) const;
    double differential(int level, const Codes& codes) const;

    bool decision(int level, int refSel, bool chop, int scale, const Codes& codes) const;

    // 3 times the smallest level step over V3 - V0, tap off
    double levelRatio(const Codes& codes) const;

private:
    double cellCurrent(int cell, const Codes& codes) const;

    PlantParams params_;
};

}  // namespace logic
