// ==============================================================================
// tools_test.cpp - command line tests of the three tools
// ==============================================================================
#include <cstdlib>
#include <filesystem>
#include <sstream>

#include "check.hpp"
#include "raw_writer.hpp"
#include "signals.hpp"
#include "tool_run.hpp"

namespace {

const std::string folder = "tools_test_files";
std::string eyeTool;
std::string clockTool;
std::string marginTool;
std::string statsTool;

using toolrun::Run;

Run run(const std::string& command)
{
    return toolrun::run(folder, command);
}

double value(const Run& result, const std::string& name)
{
    return toolrun::figure(result, name);
}

// ------------------------------------------------------------------------------
// Input files
// ------------------------------------------------------------------------------
// Pads at 1.0 V common mode with the eye of the eye tests, and a 5 GHz
// clock of 40% duty with data crossing 30 ps after its rising edge. Both
// are resampled on a 1 ps grid.

void writeEyeFiles()
{
    const auto levels = signals::prbsLevels(128);
    const auto diff = signals::resample(
        signals::pam4Wave(levels, {-0.3, -0.1, 0.1, 0.3}, 1e-9 + 300e-12, 100e-12, 20.5e-12, 8),
        1e-12);
    const auto padp = signals::scaled(diff, 0.5, 1.0);
    const auto padn = signals::scaled(diff, -0.5, 1.0);
    rawfile::write(folder + "/eye.raw", "Transient Analysis",
                   {rawfile::real("time", "time", diff.time),
                    rawfile::real("v(padp)", "voltage", padp.value),
                    rawfile::real("v(padn)", "voltage", padn.value)},
                   true, false);

    std::string symbols = "# PRBS7, Gray mapped\n";
    for (const int level : levels)
        symbols += std::to_string(level) + "\n";
    signals::writeText(folder + "/symbols.txt", symbols);
}

void writeClockFile()
{
    const auto clock = signals::resample(
        signals::clockWave(100e-12, 200e-12, 80e-12, 10e-12, 20, 0.0, 1.0), 1e-12);
    const auto data = signals::resample(
        signals::clockWave(130e-12, 400e-12, 200e-12, 10e-12, 10, 0.0, 1.0), 1e-12);
    rawfile::write(folder + "/clock.raw", "Transient Analysis",
                   {rawfile::real("time", "time", clock.time),
                    rawfile::real("v(ck_p)", "voltage", signals::scaled(clock, 0.3, 2.2).value),
                    rawfile::real("v(ck_n)", "voltage", signals::scaled(clock, -0.3, 2.5).value),
                    rawfile::real("v(d_p)", "voltage", signals::scaled(data, 0.3, 2.2).value),
                    rawfile::real("v(d_n)", "voltage", signals::scaled(data, -0.3, 2.5).value)},
                   true, false);
}

std::string eyeCommand()
{
    return eyeTool + " --raw " + folder + "/eye.raw --symbols " + folder +
           "/symbols.txt --ui 100e-12 --start 1e-9 --window 8";
}

}  // namespace

// ------------------------------------------------------------------------------
// pam4_eye
// ------------------------------------------------------------------------------

TEST(pam4_eye_differential)
{
    const auto result = run(eyeCommand() + " --pos 'v(padp)' --neg 'V(PADN)' --dump " +
                            folder + "/eye.txt");
    CHECK(result.status == 0);
    CHECK(value(result, "symbol_errors") == 0);
    CHECK(value(result, "symbols_checked") == 128);
    CHECK_NEAR(value(result, "eye_lower_mv"), 200.0, 0.01);
    CHECK_NEAR(value(result, "eye_middle_mv"), 200.0, 0.01);
    CHECK_NEAR(value(result, "eye_upper_mv"), 200.0, 0.01);
    CHECK_NEAR(value(result, "eye_worst_mv"), 200.0, 0.01);
    CHECK_NEAR(value(result, "eye_phase_ps"), 60.0, 1.0);
    CHECK(value(result, "latency_ui") == 3);
    CHECK_NEAR(value(result, "level0_mv"), -300.0, 0.01);
    CHECK_NEAR(value(result, "level3_mv"), 300.0, 0.01);
    CHECK(result.values.size() == 12);

    // The eye dump is in seconds and volts, two UI wide
    std::istringstream dump(signals::readText(folder + "/eye.txt"));
    std::string line;
    int points = 0;
    while (std::getline(dump, line)) {
        double time = -1.0;
        double volts = 10.0;
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream(line) >> time >> volts;
        CHECK(time >= 0.0 && time <= 200e-12 && std::fabs(volts) <= 0.3 + 1e-9);
        ++points;
    }
    CHECK(points > 10000);
}

TEST(pam4_eye_swapped_pads)
{
    const auto result = run(eyeCommand() + " --pos 'v(padn)' --neg 'v(padp)'");
    CHECK(result.status == 0);
    CHECK(value(result, "symbol_errors") == 128);
    CHECK_NEAR(value(result, "eye_worst_mv"), -200.0, 0.01);
}

TEST(pam4_eye_single_pad)
{
    const auto result = run(eyeCommand() + " --pos 'v(padp)'");
    CHECK(result.status == 0);
    CHECK_NEAR(value(result, "eye_worst_mv"), 100.0, 0.01);
    CHECK_NEAR(value(result, "level0_mv"), 850.0, 0.01);
}

TEST(pam4_eye_bad_command_lines)
{
    auto result = run(eyeCommand() + " --pos 'v(padp)' --colour red");
    CHECK(result.status != 0 && result.errors.find("unknown option '--colour'") != std::string::npos);
    result = run(eyeCommand() + " --pos");
    CHECK(result.status != 0 && result.errors.find("missing value for --pos") != std::string::npos);
    result = run(eyeTool + " --raw " + folder + "/eye.raw --pos 'v(padp)' --symbols " + folder +
                 "/symbols.txt --ui 100e-12 --start 1e-9");
    CHECK(result.status != 0 && result.errors.find("--window") != std::string::npos);
    result = run(eyeCommand() + " --pos 'v(padq)'");
    CHECK(result.status != 0 && result.errors.find("v(padq)") != std::string::npos);
    CHECK(result.values.empty());
}

// ------------------------------------------------------------------------------
// clock_check and timing_margin
// ------------------------------------------------------------------------------

TEST(clock_check_duty)
{
    const std::string raw = " --raw " + folder + "/clock.raw";
    auto result = run(clockTool + raw + " --pos 'v(ck_p)' --neg 'v(ck_n)' --from 1e-9 --to 3e-9");
    CHECK(result.status == 0);
    CHECK_NEAR(value(result, "duty_pct"), 40.0, 0.001);
    CHECK_NEAR(value(result, "period_ps"), 200.0, 0.001);

    result = run(clockTool + raw + " --pos 'v(ck_n)' --from 1e-9 --to 3e-9");
    CHECK_NEAR(value(result, "duty_pct"), 60.0, 0.001);

    result = run(clockTool + raw + " --pos 'v(ck_p)' --from 1e-9 --to");
    CHECK(result.status != 0 && result.errors.find("missing value for --to") != std::string::npos);
    result = run(clockTool + " --raw " + folder + "/absent.raw --pos 'v(ck_p)' --from 1e-9 --to 3e-9");
    CHECK(result.status != 0 && result.errors.find("absent.raw") != std::string::npos);
}

TEST(timing_margin_edges)
{
    const std::string common = marginTool + " --raw " + folder +
                               "/clock.raw --data 'v(d_p),v(d_n)' --clock 'v(ck_p),v(ck_n)'"
                               " --from 1e-9 --to 3e-9 --edge ";
    auto result = run(common + "rise");
    CHECK(result.status == 0);
    CHECK_NEAR(value(result, "margin_ps"), 30.0, 0.001);
    CHECK(value(result, "crossings") == 10);

    result = run(common + "fall");
    CHECK_NEAR(value(result, "margin_ps"), 50.0, 0.001);
    result = run(common + "both");
    CHECK_NEAR(value(result, "margin_ps"), 30.0, 0.001);

    result = run(common + "sideways");
    CHECK(result.status != 0 && result.errors.find("sideways") != std::string::npos);
    result = run(common + "rise --strobe 1");
    CHECK(result.status != 0 && result.errors.find("unknown option") != std::string::npos);
}

TEST(timing_margin_within)
{
    const std::string common = marginTool + " --raw " + folder +
                               "/clock.raw --data 'v(d_p),v(d_n)' --clock 'v(ck_p),v(ck_n)'"
                               " --from 1e-9 --to 3e-9";
    auto result = run(common + " --within high");
    CHECK(result.status == 0);
    CHECK_NEAR(value(result, "margin_ps"), 30.0, 0.001);
    result = run(common + " --within low");
    CHECK_NEAR(value(result, "margin_ps"), -30.0, 0.001);

    result = run(common + " --within high --edge rise");
    CHECK(result.status != 0 && result.errors.find("exactly one") != std::string::npos);
    result = run(common);
    CHECK(result.status != 0 && result.errors.find("exactly one") != std::string::npos);
    result = run(common + " --within sideways");
    CHECK(result.status != 0 && result.errors.find("sideways") != std::string::npos);
}

// ------------------------------------------------------------------------------
// raw_stats
// ------------------------------------------------------------------------------

TEST(raw_stats_window)
{
    const std::string common = statsTool + " --raw " + folder + "/clock.raw --from 1e-9 --to 3e-9";
    auto result = run(common + " --vec 'v(ck_p)'");
    CHECK(result.status == 0);
    CHECK_NEAR(value(result, "min"), 2.2, 1e-9);
    CHECK_NEAR(value(result, "max"), 2.5, 1e-9);
    CHECK_NEAR(value(result, "mean"), 2.32, 1e-8);

    result = run(common + " --vec 'v(ck_p),v(ck_n)'");
    CHECK_NEAR(value(result, "mean"), -0.06, 1e-8);
    result = run(common + " --vec 'v(ck_q)'");
    CHECK(result.status != 0 && result.errors.find("v(ck_q)") != std::string::npos);
}

int main(int argc, char** argv)
{
    if (argc != 5) {
        std::cerr << "usage: tools_test PAM4_EYE CLOCK_CHECK TIMING_MARGIN RAW_STATS\n";
        return 2;
    }
    eyeTool = argv[1];
    clockTool = argv[2];
    marginTool = argv[3];
    statsTool = argv[4];
    std::filesystem::create_directories(folder);
    writeEyeFiles();
    writeClockFile();
    return check::runAll();
}
