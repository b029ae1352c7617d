// ==============================================================================
// levels.cpp - PAM4 held levels and level-mismatch ratio
// ==============================================================================
#include "measure/levels.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace measure {

std::array<double, 4> readLevels(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot open " + path);

    std::array<double, 4> levels{};
    std::array<bool, 4> seen{};
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        const auto first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos || line[first] == '#')
            continue;

        std::istringstream fields(line);
        std::string word;
        int level = -1;
        double value = 0.0;
        std::string rest;
        if (!(fields >> word >> level >> value) || word != "level" || (fields >> rest))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": garbled line '" + line + "'");
        if (level < 0 || level > 3)
            throw std::runtime_error(path + ":" + std::to_string(number) + ": no level " + std::to_string(level));
        if (seen[level])
            throw std::runtime_error(path + ":" + std::to_string(number) + ": level " + std::to_string(level) +
                                     " given twice");
        if (!std::isfinite(value))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": level " + std::to_string(level) +
                                     " is not a number");
        levels[level] = value;
        seen[level] = true;
    }
    for (int level = 0; level < 4; ++level)
        if (!seen[level])
            throw std::runtime_error(path + ": level " + std::to_string(level) + " is missing");
    return levels;
}

double levelRatio(const std::array<double, 4>& levels)
{
    std::array<double, 3> steps{};
    for (int k = 0; k < 3; ++k) {
        steps[k] = levels[k + 1] - levels[k];
        if (!(steps[k] > 0.0))
            throw std::runtime_error("levels out of order: level " + std::to_string(k + 1) +
                                     " is not above level " + std::to_string(k));
    }
    return 3.0 * *std::min_element(steps.begin(), steps.end()) / (levels[3] - levels[0]);
}

}  // namespace measure
