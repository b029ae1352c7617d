// ==============================================================================
// biotex_trim.cpp - trim run of the Verilated logic on the model's plant
// ==============================================================================
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <exception>
#include <string>

#include "logic/params.hpp"
#include "logic/plant.hpp"
#include "logic/runner.hpp"

namespace {

int usage()
{
    std::fprintf(stderr, "usage: biotex_trim --params DIR [--tap N]\n");
    return 1;
}

}  // namespace

int main(int argc, char** argv)
{
    std::string directory;
    int tap = 0;
    for (int i = 1; i < argc; ++i) {
        if (!std::strcmp(argv[i], "--params") && i + 1 < argc) {
            directory = argv[++i];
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
        logic::TrimOptions options;
        options.tap = tap;
        const logic::TrimResult result = logic::runTrim(harness, options);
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
