// ==============================================================================
// plant_test.cpp - held-level plant and its parameter files
// ==============================================================================
#include <string>

#include "check.hpp"
#include "logic/params.hpp"
#include "logic/plant.hpp"

namespace {

// plant: staircase cells, 62.5 mV per ladder unit at scale code 18 and 1 %
// of the unit per code, scale codes 0 to 31

const std::string cases = CASES_DIR;

logic::PlantParams load(const std::string& name)
{
    return logic::readPlantParams(cases + "/" + name);
}

}  // namespace

// ------------------------------------------------------------------------------
// Ladder file
// ------------------------------------------------------------------------------

TEST(ladder_holds_scale_codes_0_to_31)
{
    const auto params = load("plant");
    CHECK_NEAR(params.ladderV[0][3], 3 * 0.0625 * 0.82, 1e-9);
    CHECK_NEAR(params.ladderV[18][3], 0.1875, 1e-9);
    CHECK_NEAR(params.ladderV[31][0], -3 * 0.0625 * 1.13, 1e-9);
    CHECK_NEAR(params.ladderV[31][2], 0.0625 * 1.13, 1e-9);
}

TEST(missing_scale_code_31_fails)
{
    CHECK_THROWS(load("plant_missing_scale31"), "comparator.txt", "missing 'ladder 31 -3'");
}

TEST(extra_scale_code_32_fails)
{
    CHECK_THROWS(load("plant_extra_scale32"), "comparator.txt:132", "'32' is not an integer from 0 to 31");
}

// ------------------------------------------------------------------------------
// Comparator against the ladder
// ------------------------------------------------------------------------------

// Level 3 of the staircase cells at code 8 on 25 ohm is +187.5 mV, which the
// +3 unit tap meets at code 18. Codes above 16 must reach their own taps.
TEST(decision_against_high_scale_codes)
{
    const logic::HeldLevel plant(load("plant"));
    logic::Codes codes;
    CHECK(codes.scale == 18);
    CHECK_NEAR(plant.differential(3, codes), 0.1875, 1e-9);
    CHECK(plant.decision(3, 3, false, 17, codes));
    CHECK(!plant.decision(3, 3, false, 19, codes));
    CHECK(!plant.decision(3, 3, false, 31, codes));
    CHECK(plant.decision(3, 3, true, 31, codes));
}

TEST(linear_plant_centred_at_18)
{
    const auto params = logic::makeLinearPlant({});
    const double unit = 51.4 / 2 * 5e-3;
    CHECK_NEAR(params.ladderV[18][3], 3 * unit, 1e-12);
    CHECK_NEAR(params.ladderV[0][3], 3 * unit * 0.82, 1e-12);
    CHECK_NEAR(params.ladderV[31][3], 3 * unit * 1.13, 1e-12);
}

int main()
{
    return check::runAll();
}
