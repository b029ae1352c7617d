// ==============================================================================
// plant.cpp - held pad levels and level comparator
// ==============================================================================
#include "logic/plant.hpp"

#include <algorithm>
#include <stdexcept>

namespace logic {

namespace {

// thermometer bit of a cell for a level: level 1 sets cell 1, level 3 all
bool cellSet(int cell, int level) { return level > cell; }

int clampCode(int code, int top) { return std::clamp(code, 0, top); }

}  // namespace

PlantParams makeLinearPlant(const LinearPlant& linear)
{
    PlantParams params;
    for (int cell = 0; cell < kCells; ++cell) {
        const double scale = linear.cellAtCode8A[cell] / 5e-3;
        for (int code = 0; code < kTrimCodes; ++code)
            params.mainCurrent[cell][code] = scale * (5e-3 + (code - kTrimReset) * linear.codeStepA);
    }
    for (int code = 0; code < kTapCodes; ++code)
        params.tapCurrent[code] = code * linear.tapStepA;

    params.loadOhm = linear.loadOhm;
    params.railOffsetV = linear.railOffsetV;

    // unit that matches 5 mA cells on the nominal load
    const double unit = linear.loadOhm / 2 * 5e-3 * (1.0 + linear.commonError);
    for (int scale = 0; scale < kScaleCodes; ++scale)
        for (int ref = 0; ref < 4; ++ref)
            params.ladderV[scale][ref] =
                kLadderUnits[ref] * unit * (1.0 + linear.scaleStep * (scale - kScaleNominal));

    params.offsetNormalV = linear.offsetNormalV;
    params.offsetChoppedV = linear.offsetChoppedV;
    params.decisionTimeS = linear.decisionTimeS;
    params.padLoadF = 20e-15;
    params.comparatorDead = linear.comparatorDead;
    return params;
}

HeldLevel::HeldLevel(PlantParams params) : params_(std::move(params))
{
    if (params_.loadOhm <= 0.0)
        throw std::invalid_argument("plant: load_ohm must be positive");
}

double HeldLevel::cellCurrent(int cell, const Codes& codes) const
{
    const int code = cell == 0 ? codes.trim1 : cell == 1 ? codes.trim2 : codes.trim3;
    return params_.mainCurrent[cell][clampCode(code, kTrimCodes - 1)];
}

// --------------------------------------------------------------------------
// Pads
// --------------------------------------------------------------------------
// Each pad sits at the shared zero-current level (the rail offset) less half
// the differential load times the current it carries. A set main bit steers
// into PADN, and a set tap bit into PADP, the tap cells seeing the same held
// level as their previous symbol.

double HeldLevel::padp(int level, const Codes& codes) const
{
    double current = 0.0;
    const double tap = params_.tapCurrent[clampCode(codes.tap, kTapCodes - 1)];
    for (int cell = 0; cell < kCells; ++cell) {
        if (!cellSet(cell, level)) current += cellCurrent(cell, codes);
        if (cellSet(cell, level)) current += tap;
    }
    return params_.railOffsetV - params_.loadOhm / 2 * current;
}

double HeldLevel::padn(int level, const Codes& codes) const
{
    double current = 0.0;
    const double tap = params_.tapCurrent[clampCode(codes.tap, kTapCodes - 1)];
    for (int cell = 0; cell < kCells; ++cell) {
        if (cellSet(cell, level)) current += cellCurrent(cell, codes);
        if (!cellSet(cell, level)) current += tap;
    }
    return params_.railOffsetV - params_.loadOhm / 2 * current;
}

double HeldLevel::differential(int level, const Codes& codes) const
{
    return padp(level, codes) - padn(level, codes);
}

// --------------------------------------------------------------------------
// Comparator
// --------------------------------------------------------------------------

bool HeldLevel::decision(int level, int refSel, bool chop, int scale, const Codes& codes) const
{
    if (params_.comparatorDead) return false;
    const double reference = params_.ladderV[clampCode(scale, kScaleCodes - 1)][refSel & 3];
    const double offset = chop ? params_.offsetChoppedV : params_.offsetNormalV;
    const bool above = differential(level, codes) - reference > offset;
    return above != chop;
}

double HeldLevel::levelRatio(const Codes& codes) const
{
    Codes tapOff = codes;
    tapOff.tap = 0;
    std::array<double, 4> v{};
    for (int level = 0; level < 4; ++level) v[level] = differential(level, tapOff);
    const double step = std::min({v[1] - v[0], v[2] - v[1], v[3] - v[2]});
    return 3.0 * step / (v[3] - v[0]);
}

}  // namespace logic
