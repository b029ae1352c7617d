// ==============================================================================
// level_ratio.cpp - level-mismatch ratio of four held levels
// ==============================================================================
#include <cstdio>
#include <iostream>

#include "measure/levels.hpp"
#include "measure/options.hpp"

int main(int argc, char** argv)
{
    try {
        const measure::Options options(argc, argv, {"levels"});
        const auto levels = measure::readLevels(options.text("levels"));
        std::printf("level_ratio = %.9g\n", measure::levelRatio(levels));
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "level_ratio: " << error.what() << '\n';
        return 1;
    }
}
