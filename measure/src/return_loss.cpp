// ==============================================================================
// return_loss.cpp - differential return loss from an AC port sweep
// ==============================================================================
#include "measure/return_loss.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace measure {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double tolerance = 1e-6;     // relative, on frequencies

// A reflection below this is taken as this, so a matched point gives a
// finite 300 dB rather than infinity.
constexpr double smallestReflection = 1e-15;

std::string at(std::size_t index, double frequency)
{
    char text[64];
    std::snprintf(text, sizeof text, "point %zu (%.6g Hz)", index, frequency);
    return text;
}

bool finite(std::complex<double> value)
{
    return std::isfinite(value.real()) && std::isfinite(value.imag());
}

}  // namespace

// ------------------------------------------------------------------------------
// Port data
// ------------------------------------------------------------------------------

PortSweep loadPort(const RawFile& raw, const std::string& pos, const std::string& neg,
                   const std::string& currentPos, const std::string& currentNeg)
{
    if (!raw.isComplex())
        throw std::runtime_error(raw.path() + ": not an AC sweep (real data)");
    if (raw.points() == 0)
        throw std::runtime_error(raw.path() + ": the sweep holds no points");

    const auto& frequency = raw.complex("frequency");
    const auto& vp = raw.complex(pos);
    const auto& vn = raw.complex(neg);
    const auto& ip = raw.complex(currentPos);
    const auto& in = raw.complex(currentNeg);

    PortSweep sweep;
    for (std::size_t i = 0; i < raw.points(); ++i) {
        const std::complex<double> current = (ip[i] - in[i]) / 2.0;
        if (!finite(vp[i]) || !finite(vn[i]) || !finite(current))
            throw std::runtime_error(raw.path() + ": a value that is not a number at " +
                                     at(i, frequency[i].real()));
        if (std::abs(current) == 0.0)
            throw std::runtime_error(raw.path() + ": no differential current at " +
                                     at(i, frequency[i].real()));
        sweep.frequency.push_back(frequency[i].real());
        sweep.impedance.push_back((vp[i] - vn[i]) / current);
    }
    return sweep;
}

// ------------------------------------------------------------------------------
// Figures
// ------------------------------------------------------------------------------

double returnLossDb(std::complex<double> impedance, double reference)
{
    const double reflection = std::abs((impedance - reference) / (impedance + reference));
    return -20.0 * std::log10(std::max(reflection, smallestReflection));
}

double padCapacitance(std::complex<double> impedance, double frequency)
{
    return 2.0 * (1.0 / impedance).imag() / (2.0 * pi * frequency);
}

ReturnLossResult measureReturnLoss(const PortSweep& sweep, const ReturnLossSettings& settings)
{
    if (!(settings.from > 0.0) || !(settings.to > settings.from) || settings.perDecade < 1 ||
        !(settings.reference > 0.0))
        throw std::runtime_error("bad band or reference");
    const auto& frequency = sweep.frequency;
    const std::size_t count = frequency.size();
    if (count != sweep.impedance.size())
        throw std::runtime_error("frequency and impedance counts differ");
    if (count < 2)
        throw std::runtime_error("the sweep holds " + std::to_string(count) + " points");

    for (std::size_t i = 0; i < count; ++i) {
        if (!std::isfinite(frequency[i]) || frequency[i] <= 0.0)
            throw std::runtime_error("bad frequency at " + at(i, frequency[i]));
        if (i > 0 && frequency[i] <= frequency[i - 1])
            throw std::runtime_error("frequency does not rise at " + at(i, frequency[i]));
        if (!finite(sweep.impedance[i]))
            throw std::runtime_error("impedance is not a number at " + at(i, frequency[i]));
    }

    // band coverage
    const double low = settings.from * (1.0 + tolerance);
    if (frequency.front() > low)
        throw std::runtime_error("the sweep starts above the band, at " + at(0, frequency.front()));
    std::size_t top = count;
    for (std::size_t i = 0; i < count; ++i)
        if (std::fabs(frequency[i] / settings.to - 1.0) <= tolerance)
            top = i;
    if (top == count)
        throw std::runtime_error("the sweep has no point at the band's top frequency");

    const double step = std::pow(10.0, 1.0 / settings.perDecade) * (1.0 + tolerance);
    for (std::size_t i = 1; i <= top; ++i)
        if (frequency[i] > low && frequency[i] / frequency[i - 1] > step)
            throw std::runtime_error("gap in the band before " + at(i, frequency[i]) +
                                     ", wider than 1/" + std::to_string(settings.perDecade) +
                                     " decade");

    // minimum over the band
    ReturnLossResult result;
    bool found = false;
    for (std::size_t i = 0; i <= top; ++i) {
        if (frequency[i] < settings.from * (1.0 - tolerance))
            continue;
        const auto z = sweep.impedance[i];
        if (z.real() < 0.0)
            throw std::runtime_error("the load delivers power at " + at(i, frequency[i]) +
                                     ": pad voltages and port currents disagree in sign");
        const double loss = returnLossDb(z, settings.reference);
        if (!found || loss < result.minimumDb) {
            result.minimumDb = loss;
            result.frequency = frequency[i];
            found = true;
        }
        ++result.points;
    }
    result.impedanceAtTop = sweep.impedance[top];
    result.padCapacitanceAtTop = padCapacitance(sweep.impedance[top], frequency[top]);
    return result;
}

}  // namespace measure
