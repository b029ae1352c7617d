// ==============================================================================
// return_loss.hpp - differential return loss from an AC port sweep
// ==============================================================================
#pragma once

#include <complex>
#include <string>
#include <vector>

#include "measure/raw.hpp"

namespace measure {

// Differential impedance Zd = (Vp - Vn) / Id with Id = (Ip - In) / 2, the
// currents flowing from the port into the pads.
struct PortSweep {
    std::vector<double> frequency;
    std::vector<std::complex<double>> impedance;
};

struct ReturnLossSettings {
    double from = 10e6;
    double to = 5e9;
    int perDecade = 20;
    double reference = 100.0;
};

struct ReturnLossResult {
    double minimumDb = 0.0;
    double frequency = 0.0;
    std::complex<double> impedanceAtTop;
    double padCapacitanceAtTop = 0.0;
    int points = 0;
};

PortSweep loadPort(const RawFile& raw, const std::string& pos, const std::string& neg,
                   const std::string& currentPos, const std::string& currentNeg);

double returnLossDb(std::complex<double> impedance, double reference);

// Capacitance of each pad to ground that gives Im(1/Zd) at the frequency.
double padCapacitance(std::complex<double> impedance, double frequency);

ReturnLossResult measureReturnLoss(const PortSweep& sweep, const ReturnLossSettings& settings);

}  // namespace measure
