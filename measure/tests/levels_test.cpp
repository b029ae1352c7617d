// ==============================================================================
// levels_test.cpp - held levels and level-mismatch ratio
// ==============================================================================
#include <cstdio>
#include <fstream>
#include <string>

#include "check.hpp"
#include "measure/levels.hpp"

namespace {

std::string cases;

std::string casePath(const std::string& name)
{
    return cases + "/" + name;
}

// ------------------------------------------------------------------------------
// Ratio
// ------------------------------------------------------------------------------

TEST(equal_steps)
{
    CHECK_NEAR(measure::levelRatio({-0.3, -0.1, 0.1, 0.3}), 1.0, 1e-12);
    CHECK_NEAR(measure::levelRatio({2.0, 2.5, 3.0, 3.5}), 1.0, 1e-12);
}

TEST(steps_100_90_110)
{
    CHECK_NEAR(measure::levelRatio({-0.150, -0.050, 0.040, 0.150}), 0.9, 1e-9);
}

// Half and double the smallest step must both show.
TEST(factor_of_two)
{
    CHECK_NEAR(measure::levelRatio({0.0, 0.1, 0.15, 0.25}), 0.6, 1e-9);
    CHECK_NEAR(measure::levelRatio({0.0, 0.1, 0.3, 0.4}), 0.75, 1e-9);
}

TEST(smallest_step_first_or_last)
{
    CHECK_NEAR(measure::levelRatio({0.0, 0.08, 0.18, 0.30}), 0.8, 1e-9);
    CHECK_NEAR(measure::levelRatio({0.0, 0.12, 0.22, 0.30}), 0.8, 1e-9);
    CHECK_NEAR(measure::levelRatio({0.0, 0.10, 0.17, 0.30}), 0.7, 1e-9);
}

TEST(levels_out_of_order)
{
    CHECK_THROWS(measure::levelRatio({-0.2, 0.05, -0.05, 0.2}), "out of order", "level 2");
    CHECK_THROWS(measure::levelRatio({-0.2, -0.1, -0.1, 0.2}), "out of order", "level 2");
    CHECK_THROWS(measure::levelRatio({0.3, 0.1, -0.1, -0.3}), "out of order", "level 1");
}

// ------------------------------------------------------------------------------
// Level files
// ------------------------------------------------------------------------------

TEST(file_known_answers)
{
    CHECK_NEAR(measure::levelRatio(measure::readLevels(casePath("equal.txt"))), 1.0, 1e-9);
    CHECK_NEAR(measure::levelRatio(measure::readLevels(casePath("steps_100_90_110.txt"))), 0.9, 1e-9);
}

TEST(file_lines_in_any_order)
{
    const auto levels = measure::readLevels(casePath("shuffled.txt"));
    CHECK_NEAR(levels[0], -0.30, 1e-15);
    CHECK_NEAR(levels[1], -0.05, 1e-15);
    CHECK_NEAR(levels[2], 0.10, 1e-15);
    CHECK_NEAR(levels[3], 0.30, 1e-15);
    CHECK_NEAR(measure::levelRatio(levels), 0.75, 1e-9);
}

TEST(file_out_of_order)
{
    const auto levels = measure::readLevels(casePath("out_of_order.txt"));
    CHECK_THROWS(measure::levelRatio(levels), "out of order");
}

TEST(file_missing_level)
{
    CHECK_THROWS(measure::readLevels(casePath("missing_level.txt")), "level 2 is missing");
}

TEST(file_garbled_line)
{
    CHECK_THROWS(measure::readLevels(casePath("garbled.txt")), "garbled", ":3:");
}

TEST(file_missing)
{
    CHECK_THROWS(measure::readLevels(casePath("no_such_file.txt")), "cannot open");
}

TEST(file_level_twice_or_unknown)
{
    const std::string path = "levels_test_twice.txt";
    std::ofstream(path) << "level 0 -0.3\nlevel 1 -0.1\nlevel 1 0.1\nlevel 3 0.3\n";
    CHECK_THROWS(measure::readLevels(path), "given twice");
    std::ofstream(path) << "level 0 -0.3\nlevel 1 -0.1\nlevel 4 0.1\nlevel 3 0.3\n";
    CHECK_THROWS(measure::readLevels(path), "no level 4");
    std::ofstream(path) << "level 0 -0.3\nlevel 1 -0.1 0.2\nlevel 2 0.1\nlevel 3 0.3\n";
    CHECK_THROWS(measure::readLevels(path), "garbled");
    std::remove(path.c_str());
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::fprintf(stderr, "usage: levels_test CASES_FOLDER\n");
        return 1;
    }
    cases = argv[1];
    return check::runAll();
}
