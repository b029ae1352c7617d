// ==============================================================================
// levels.hpp - PAM4 held levels and level-mismatch ratio
// ==============================================================================
#pragma once

#include <array>
#include <string>

namespace measure {

// Levels 0 to 3 from lines "level K VALUE"; '#' starts a comment line.
std::array<double, 4> readLevels(const std::string& path);

// Three times the smallest of the three steps over level 3 minus level 0.
// Throws unless every step is positive.
double levelRatio(const std::array<double, 4>& levels);

}  // namespace measure
