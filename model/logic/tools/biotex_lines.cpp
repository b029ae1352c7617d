// ==============================================================================
// biotex_lines.cpp - PRBS7 line values of the Verilated logic
// ==============================================================================
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <exception>

#include "logic/lines.hpp"
#include "logic/plant.hpp"
#include "logic/runner.hpp"

namespace {

constexpr int kMaxCycles = 100000;

int usage()
{
    std::fprintf(stderr, "usage: biotex_lines [--cycles N]\n");
    return 1;
}

}  // namespace

int main(int argc, char** argv)
{
    int cycles = 6;
    for (int i = 1; i < argc; ++i) {
        if (!std::strcmp(argv[i], "--cycles") && i + 1 < argc) {
            char* end = nullptr;
            const long value = std::strtol(argv[++i], &end, 10);
            if (*end != '\0' || value < 1 || value > kMaxCycles) return usage();
            cycles = static_cast<int>(value);
        } else {
            return usage();
        }
    }

    try {
        // The plant is the matched part of the logic bench (5 mA cells, no
        // offsets), which trims in under 9 us and needs no overrides.
        const logic::HeldLevel plant(logic::makeLinearPlant({}));
        logic::LogicHarness harness(plant);
        const logic::LineRecord record = logic::recordPrbsLines(harness, cycles);

        if (!record.finished) {
            std::fprintf(stderr, "biotex_lines: neither CAL_DONE nor CAL_FAIL after %llu word clock cycles\n",
                         static_cast<unsigned long long>(logic::kBringUpWclkCycles));
            return 1;
        }
        if (!record.calDone) {
            std::fprintf(stderr, "biotex_lines: CAL_FAIL instead of run, STATUS 0x%04x\n", record.status);
            return 1;
        }
        if (!record.prbsFound) {
            std::fprintf(stderr, "biotex_lines: the first word after run is not a PRBS7 word of the "
                                 "lane bench's generator\n");
            return 1;
        }

        if (record.startState != logic::kPrbs7Start) {
            std::printf("prbs_start_state = 0x%02X\n", record.startState);
            std::printf("skipped_cycles = %d\n", record.skippedCycles);
        }
        for (std::size_t c = 0; c < record.cycles.size(); ++c)
            std::printf("cycle %zu 0x%08X 0x%08X\n", c, record.cycles[c].msb, record.cycles[c].lsb);

        if (record.cycles.size() != static_cast<std::size_t>(cycles)) {
            std::fprintf(stderr, "biotex_lines: %zu of %d cycles recorded\n", record.cycles.size(), cycles);
            return 1;
        }
        if (record.mismatchCycle >= 0) {
            std::fprintf(stderr, "biotex_lines: cycle %d differs from the lane bench's PRBS7\n",
                         record.mismatchCycle);
            return 1;
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "biotex_lines: %s\n", error.what());
        return 1;
    }
    return 0;
}
