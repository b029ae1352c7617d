// ==============================================================================
// biotex_trim.cpp - trim run of the Verilated logic on the model's plant
// ==============================================================================
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <exception>
#include <stdexcept>
#include <string>

#include "logic/params.hpp"
#include "logic/plant.hpp"
#include "logic/runner.hpp"

namespace {

int usage()
{
    std::fprintf(stderr, "usage: biotex_trim --params DIR [--tap N] [--trace FILE]\n");
    return 1;
}

}  // namespace

int main(int argc, char** argv)
{
    std::string directory;
    std::string tracePath;
    int tap = 0;
    for (int i = 1; i < argc; ++i) {
        if (!std::strcmp(argv[i], "--params") && i + 1 < argc) {
            directory = argv[++i];
        } else if (!std::strcmp(argv[i], "--trace") && i + 1 < argc) {
            tracePath = argv[++i];
        } else if (!std::strcmp(argv[i], "--tap") && i + 1 < argc) {
            tap = std::atoi(argv[++i]);
            if (tap < 0 || tap > 7) return usage();
        } else {
            return usage();
        }
    }
    if (directory.empty()) return usage();

    try {
        const logic::HeldLevel plant(logic::readPlantParams(directory));
        logic::LogicHarness harness(plant);

        // code trace, one line whenever a code or the comparison changes
        std::FILE* trace = nullptr;
        if (!tracePath.empty()) {
            trace = std::fopen(tracePath.c_str(), "w");
            if (!trace) throw std::runtime_error("cannot write " + tracePath);
            std::fprintf(trace, "# time_us trim1 trim2 trim3 scale ref_sel chop\n");
            harness.onWordEdge = [&harness, trace, last = std::string()](const logic::LogicOutputs& out) mutable {
                char line[96];
                std::snprintf(line, sizeof line, "%d %d %d %d %d %d", out.trim1, out.trim2, out.trim3,
                              out.scale, out.refSel, out.chop ? 1 : 0);
                if (line == last) return;
                last = line;
                std::fprintf(trace, "%.4f %s\n", harness.wclkCount() * logic::kWclkPeriodS * 1e6, line);
            };
        }

        logic::TrimOptions options;
        options.tap = tap;
        const logic::TrimResult result = logic::runTrim(harness, options);
        if (trace && std::fclose(trace) != 0) throw std::runtime_error("cannot write " + tracePath);
        if (!result.finished) {
            std::fprintf(stderr, "biotex_trim: neither CAL_DONE nor CAL_FAIL after %llu word clock cycles\n",
                         static_cast<unsigned long long>(options.maxWclkCycles));
            return 1;
        }

        std::printf("trim1 = %d\n", result.codes.trim1);
        std::printf("trim2 = %d\n", result.codes.trim2);
        std::printf("trim3 = %d\n", result.codes.trim3);
        std::printf("scale = %d\n", result.codes.scale);
        std::printf("cal_done = %d\n", result.calDone ? 1 : 0);
        std::printf("cal_fail = %d\n", result.calFail ? 1 : 0);
        std::printf("trim_settle_us = %.3f\n", result.settleUs);
        std::printf("level_ratio_model = %.5f\n", plant.levelRatio(result.codes));
    } catch (const std::exception& error) {
        std::fprintf(stderr, "biotex_trim: %s\n", error.what());
        return 1;
    }
    return 0;
}
