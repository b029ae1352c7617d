// ==============================================================================
// params.hpp - model parameter files for the plant
// ==============================================================================
#pragma once

#include <stdexcept>
#include <string>

#include "logic/plant.hpp"

namespace logic {

class ParamsError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Reads cells.txt and comparator.txt from one directory. A missing file, a
// missing or repeated item, or a line that does not parse throws ParamsError
// naming the file and line.
PlantParams readPlantParams(const std::string& directory);

}  // namespace logic
