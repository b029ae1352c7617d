// ==============================================================================
// return_loss_test.cpp - differential return loss tests
// ==============================================================================
#include <complex>
#include <cstdlib>
#include <filesystem>
#include <utility>

#include "check.hpp"
#include "measure/return_loss.hpp"
#include "raw_writer.hpp"
#include "signals.hpp"
#include "tool_run.hpp"

namespace {

const std::string folder = "return_loss_test_files";
std::string tool;

constexpr double pi = 3.14159265358979323846;
constexpr double top = 5e9;
constexpr int steps = 54;

// ------------------------------------------------------------------------------
// Known load
// ------------------------------------------------------------------------------
// 100 ohm across the pads in parallel with 350 fF from each pad to ground,
// which is 175 fF across the pads. With R equal to the 100 ohm reference,
//   Zd = R / (1 + jx),  x = w R Cd
//   G  = (Zd - R) / (Zd + R) = -jx / (2 + jx),  |G| = x / sqrt(4 + x^2)
// At 5 GHz x = 2 pi 5e9 x 100 x 175e-15 = 0.549779, so
//   |G| = 0.549779 / 2.074188 = 0.265057
//   RL  = -20 log10(0.265057) = 11.5332 dB
// |G| rises with x, so the minimum is at 5 GHz.

constexpr double loadResistance = 100.0;
constexpr double padCap = 350e-15;
constexpr double knownDb = 11.5332;

std::vector<double> grid(int first = 0, int last = steps)
{
    std::vector<double> frequency;
    for (int k = first; k <= last; ++k)
        frequency.push_back(top / std::pow(10.0, (steps - k) / 20.0));
    return frequency;
}

std::complex<double> rcLoad(double frequency)
{
    const std::complex<double> x(0.0, 2 * pi * frequency * loadResistance * padCap / 2);
    return loadResistance / (1.0 + x);
}

measure::PortSweep sweepOf(const std::vector<double>& frequency,
                           std::complex<double> (*load)(double))
{
    measure::PortSweep sweep;
    for (const double f : frequency) {
        sweep.frequency.push_back(f);
        sweep.impedance.push_back(load(f));
    }
    return sweep;
}

// Pad voltages and port currents for a load, with a common-mode part on
// both that the differential figures must ignore. ngspice writes a current
// vector made by let as i(NAME).
void writePort(const std::string& path, const std::vector<double>& frequency,
               std::complex<double> (*load)(double))
{
    const std::complex<double> current(4e-3, -1e-3);
    const std::complex<double> commonVoltage(0.05, 0.02);
    const std::complex<double> commonCurrent(1e-3, 0.0);
    std::vector<std::complex<double>> f, vp, vn, ip, in;
    for (const double value : frequency) {
        const auto vd = load(value) * current;
        f.emplace_back(value, 0.0);
        vp.push_back(commonVoltage + vd / 2.0);
        vn.push_back(commonVoltage - vd / 2.0);
        ip.push_back(commonCurrent + current);
        in.push_back(commonCurrent - current);
    }
    rawfile::write(path, "AC Analysis",
                   {{"frequency", "frequency", f}, {"v(padp)", "voltage", vp},
                    {"v(padn)", "voltage", vn}, {"i(ipadp)", "current", ip},
                    {"i(ipadn)", "current", in}},
                   true, true);
}

measure::ReturnLossResult measureFile(const std::string& path, bool swapped = false)
{
    const measure::RawFile raw(path);
    const auto sweep = swapped ? measure::loadPort(raw, "v(padn)", "v(padp)", "i(ipadn)", "i(ipadp)")
                               : measure::loadPort(raw, "v(padp)", "v(padn)", "i(ipadp)", "i(ipadn)");
    return measure::measureReturnLoss(sweep, measure::ReturnLossSettings{});
}

// ------------------------------------------------------------------------------
// Loads with a known reflection at each point
// ------------------------------------------------------------------------------

std::complex<double> fromReflection(double reflection)
{
    return loadResistance * (1.0 + reflection) / (1.0 - reflection);
}

measure::PortSweep flatSweep(double reflection)
{
    measure::PortSweep sweep;
    sweep.frequency = grid();
    sweep.impedance.assign(sweep.frequency.size(), fromReflection(reflection));
    return sweep;
}

double decibels(double reflection)
{
    return -20.0 * std::log10(reflection);
}

// ------------------------------------------------------------------------------
// Tool runs
// ------------------------------------------------------------------------------

using toolrun::Run;
using toolrun::figure;

Run runTool(const std::string& arguments)
{
    return toolrun::run(folder, tool + " " + arguments);
}

std::string portOptions(const std::string& raw)
{
    return "--raw " + raw + " --pos 'v(padp)' --neg 'v(padn)' --ipos 'i(ipadp)' --ineg 'i(ipadn)'" +
           " --from 1e7 --to 5e9 --per-decade 20";
}

}  // namespace

// ------------------------------------------------------------------------------
// Known load and swapped port
// ------------------------------------------------------------------------------

TEST(known_rc_load)
{
    const auto result = measure::measureReturnLoss(sweepOf(grid(), rcLoad), {});
    CHECK_NEAR(result.minimumDb, knownDb, 0.01);
    CHECK_NEAR(result.frequency, top, 1.0);
    CHECK_NEAR(result.padCapacitanceAtTop, padCap, 1e-20);
    CHECK_NEAR(result.impedanceAtTop.real(), 100.0 / (1 + 0.549779 * 0.549779), 1e-3);
    CHECK(result.points == steps);
}

TEST(known_rc_load_from_raw_file)
{
    writePort(folder + "/rc.raw", grid(), rcLoad);
    const auto result = measureFile(folder + "/rc.raw");
    CHECK_NEAR(result.minimumDb, knownDb, 0.01);
    CHECK_NEAR(result.padCapacitanceAtTop, padCap, 1e-20);
}

// Exchanging the pads exchanges voltages and currents together, so Zd and
// every figure stay the same.
TEST(swapped_pads_give_the_same_figure)
{
    writePort(folder + "/rc.raw", grid(), rcLoad);
    const auto straight = measureFile(folder + "/rc.raw");
    const auto swapped = measureFile(folder + "/rc.raw", true);
    CHECK_NEAR(swapped.minimumDb, straight.minimumDb, 1e-12);
    CHECK_NEAR(swapped.frequency, straight.frequency, 1e-6);
    CHECK_NEAR(swapped.padCapacitanceAtTop, straight.padCapacitanceAtTop, 1e-27);
}

// Voltages exchanged without the currents turn the load into a source.
TEST(swapped_voltages_alone_fail)
{
    writePort(folder + "/rc.raw", grid(), rcLoad);
    const measure::RawFile raw(folder + "/rc.raw");
    const auto sweep = measure::loadPort(raw, "v(padn)", "v(padp)", "i(ipadp)", "i(ipadn)");
    CHECK_THROWS(measure::measureReturnLoss(sweep, {}), "delivers power");
}

// ------------------------------------------------------------------------------
// Unequal points in each order
// ------------------------------------------------------------------------------
// Index 0 lies at 9.98 MHz, under the band, so the first judged point is
// index 1.

TEST(smallest_at_the_bottom)
{
    auto sweep = flatSweep(0.1);
    sweep.impedance[1] = fromReflection(0.3);
    const auto result = measure::measureReturnLoss(sweep, {});
    CHECK_NEAR(result.minimumDb, decibels(0.3), 1e-9);
    CHECK_NEAR(result.frequency, sweep.frequency[1], 1e-6);
}

TEST(smallest_at_the_top)
{
    auto sweep = flatSweep(0.1);
    sweep.impedance[1] = fromReflection(0.2);
    sweep.impedance.back() = fromReflection(0.3);
    const auto result = measure::measureReturnLoss(sweep, {});
    CHECK_NEAR(result.minimumDb, decibels(0.3), 1e-9);
    CHECK_NEAR(result.frequency, top, 1.0);
}

TEST(smallest_in_the_middle_below_the_reference)
{
    auto sweep = flatSweep(-0.1);
    sweep.impedance[20] = fromReflection(-0.25);
    sweep.impedance[21] = fromReflection(0.2);
    const auto result = measure::measureReturnLoss(sweep, {});
    CHECK_NEAR(result.minimumDb, decibels(0.25), 1e-9);
    CHECK_NEAR(result.frequency, sweep.frequency[20], 1e-6);
}

TEST(points_outside_the_band_are_not_judged)
{
    auto sweep = flatSweep(0.1);
    sweep.impedance[0] = fromReflection(0.9);
    sweep.frequency.push_back(6e9);
    sweep.impedance.push_back(fromReflection(0.9));
    const auto result = measure::measureReturnLoss(sweep, {});
    CHECK_NEAR(result.minimumDb, 20.0, 1e-9);
    CHECK(result.points == steps);
}

// ------------------------------------------------------------------------------
// Band faults
// ------------------------------------------------------------------------------

TEST(no_point_at_the_top_fails)
{
    CHECK_THROWS(measure::measureReturnLoss(sweepOf(grid(0, steps - 1), rcLoad), {}),
                 "no point at the band's top");
    auto beyond = grid();
    beyond.back() = 5.3e9;
    CHECK_THROWS(measure::measureReturnLoss(sweepOf(beyond, rcLoad), {}),
                 "no point at the band's top");
}

TEST(gap_in_the_band_fails)
{
    auto frequency = grid();
    frequency.erase(frequency.begin() + 30);
    CHECK_THROWS(measure::measureReturnLoss(sweepOf(frequency, rcLoad), {}), "gap in the band");
}

TEST(start_above_the_band_fails)
{
    CHECK_THROWS(measure::measureReturnLoss(sweepOf(grid(2), rcLoad), {}), "starts above the band");
}

TEST(coarse_sweep_fails)
{
    measure::ReturnLossSettings settings;
    settings.perDecade = 40;
    CHECK_THROWS(measure::measureReturnLoss(sweepOf(grid(), rcLoad), settings), "gap in the band");
}

TEST(falling_frequency_fails)
{
    auto sweep = sweepOf(grid(), rcLoad);
    std::swap(sweep.frequency[10], sweep.frequency[11]);
    CHECK_THROWS(measure::measureReturnLoss(sweep, {}), "does not rise");
}

// ------------------------------------------------------------------------------
// Empty and garbled input
// ------------------------------------------------------------------------------

TEST(empty_sweep_fails)
{
    CHECK_THROWS(measure::measureReturnLoss(measure::PortSweep{}, {}), "holds 0 points");
    rawfile::write(folder + "/empty.raw", "AC Analysis",
                   {{"frequency", "frequency", {}}, {"v(padp)", "voltage", {}},
                    {"v(padn)", "voltage", {}}, {"i(ipadp)", "current", {}},
                    {"i(ipadn)", "current", {}}},
                   true, true);
    const measure::RawFile raw(folder + "/empty.raw");
    CHECK_THROWS(measure::loadPort(raw, "v(padp)", "v(padn)", "i(ipadp)", "i(ipadn)"), "no points");
}

TEST(garbled_file_fails)
{
    signals::writeText(folder + "/garbled.raw", "Title: x\nNo. Variables: two\n");
    CHECK_THROWS(measure::RawFile(folder + "/garbled.raw"), "garbled header");
    CHECK_THROWS(measure::RawFile(folder + "/missing.raw"), "cannot open");
}

TEST(transient_file_fails)
{
    rawfile::write(folder + "/tran.raw", "Transient Analysis",
                   {rawfile::real("time", "time", {0.0, 1e-9}),
                    rawfile::real("v(padp)", "voltage", {1.0, 1.1})},
                   true, false);
    const measure::RawFile raw(folder + "/tran.raw");
    CHECK_THROWS(measure::loadPort(raw, "v(padp)", "v(padn)", "i(ipadp)", "i(ipadn)"), "not an AC sweep");
}

TEST(not_a_number_fails)
{
    auto sweep = sweepOf(grid(), rcLoad);
    sweep.impedance[5] = {std::nan(""), 0.0};
    CHECK_THROWS(measure::measureReturnLoss(sweep, {}), "not a number");
}

TEST(no_differential_current_fails)
{
    rawfile::write(folder + "/open.raw", "AC Analysis",
                   {{"frequency", "frequency", {{1e7, 0.0}, {5e9, 0.0}}},
                    {"v(padp)", "voltage", {{0.5, 0.0}, {0.5, 0.0}}},
                    {"v(padn)", "voltage", {{-0.5, 0.0}, {-0.5, 0.0}}},
                    {"i(ipadp)", "current", {{1e-3, 0.0}, {1e-3, 0.0}}},
                    {"i(ipadn)", "current", {{1e-3, 0.0}, {1e-3, 0.0}}}},
                   true, true);
    const measure::RawFile raw(folder + "/open.raw");
    CHECK_THROWS(measure::loadPort(raw, "v(padp)", "v(padn)", "i(ipadp)", "i(ipadn)"),
                 "no differential current");
}

// ------------------------------------------------------------------------------
// Program
// ------------------------------------------------------------------------------

TEST(tool_on_known_load)
{
    writePort(folder + "/rc.raw", grid(), rcLoad);
    const auto run = runTool(portOptions(folder + "/rc.raw"));
    CHECK(run.status == 0);
    CHECK_NEAR(figure(run, "rl_min_db"), knownDb, 0.01);
    CHECK_NEAR(figure(run, "rl_min_freq_hz"), top, 1e4);
    CHECK_NEAR(figure(run, "pad_capacitance_ff"), 350.0, 0.01);
}

TEST(tool_faults)
{
    signals::writeText(folder + "/garbled.raw", "Title: x\nNo. Variables: two\n");
    const auto garbled = runTool(portOptions(folder + "/garbled.raw"));
    CHECK(garbled.status != 0 && garbled.values.empty());
    CHECK(garbled.errors.find("garbled") != std::string::npos);

    writePort(folder + "/short.raw", grid(0, steps - 1), rcLoad);
    const auto missing = runTool(portOptions(folder + "/short.raw"));
    CHECK(missing.status != 0 && missing.values.empty());

    const auto bare = runTool("");
    CHECK(bare.status != 0 && bare.values.empty());

    const auto unknown = runTool(portOptions(folder + "/rc.raw") + " --window 3");
    CHECK(unknown.status != 0 && unknown.values.empty());
}

// ------------------------------------------------------------------------------
// ngspice port
// ------------------------------------------------------------------------------
// The known load behind the bench's own port and bias tee: 50 ohm and
// 350 fF from each pad, a 2.5 V rail through the tee's chokes.

const std::string deck = R"(* return loss port check
vrail rail 0 2.5
rlp padp mid 50
rln padn mid 50
vmid mid 0 2.5
clp padp 0 350f
cln padn 0 350f
ltp padp rail 10m
ltn padn rail 10m
vportp portp_src 0 dc 0 ac 0.5 0
vportn portn_src 0 dc 0 ac 0.5 180
rportp portp_src portp 50
rportn portn_src portn 50
ctp portp padp 10u
ctn portn padn 10u
.control
set num_threads=1
set filetype=binary
ac dec 20 9.976311574844e6 5e9
let ipadp = -i(vportp)
let ipadn = -i(vportn)
write port.raw v(padp) v(padn) ipadp ipadn
.endc
.end
)";

TEST(ngspice_port)
{
    signals::writeText(folder + "/port.cir", deck);
    const int status =
        std::system(("cd " + folder + " && ngspice -b port.cir > port.log 2>&1").c_str());
    CHECK(status == 0);
    const auto run = runTool(portOptions(folder + "/port.raw"));
    CHECK(run.status == 0);
    CHECK_NEAR(figure(run, "rl_min_db"), knownDb, 0.01);
    CHECK_NEAR(figure(run, "pad_capacitance_ff"), 350.0, 0.01);
}

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::cerr << "usage: return_loss_test RETURN_LOSS_TOOL\n";
        return 1;
    }
    tool = argv[1];
    std::filesystem::create_directories(folder);
    return check::runAll();
}
