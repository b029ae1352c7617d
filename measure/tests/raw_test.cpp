// ==============================================================================
// raw_test.cpp - raw file reader tests
// ==============================================================================
#include <filesystem>

#include "check.hpp"
#include "measure/raw.hpp"
#include "measure/waveform.hpp"
#include "raw_writer.hpp"
#include "signals.hpp"

namespace {

const std::string folder = "raw_test_files";

std::string prepare(const std::string& name)
{
    std::filesystem::create_directories(folder);
    return folder + "/" + name;
}

std::vector<rawfile::Column> transient()
{
    return {rawfile::real("time", "time", {0.0, 1e-12, 2e-12, 3e-12}),
            rawfile::real("v(padp)", "voltage", {1.0, 1.25, 1.5, 1.125}),
            rawfile::real("v(padn)", "voltage", {0.5, 0.25, 0.0, -0.375})};
}

std::vector<rawfile::Column> acSweep()
{
    return {{"frequency", "frequency", {{1e6, 0.0}, {1e9, 0.0}}},
            {"v(out)", "voltage", {{0.5, -0.25}, {-1.5, 2.0}}}};
}

void checkTransient(const measure::RawFile& raw)
{
    CHECK(raw.plotname() == "Transient Analysis");
    CHECK(!raw.isComplex());
    CHECK(raw.points() == 4);
    CHECK(raw.names().size() == 3);
    CHECK(raw.has("V(PADP)"));
    CHECK_NEAR(raw.real("TIME")[3], 3e-12, 1e-27);
    CHECK_NEAR(raw.real("v(padp)")[1], 1.25, 1e-15);
    CHECK_NEAR(raw.real("V(PadN)")[3], -0.375, 1e-15);
}

void checkAc(const measure::RawFile& raw)
{
    CHECK(raw.isComplex());
    CHECK(raw.points() == 2);
    CHECK_NEAR(raw.complex("frequency")[1].real(), 1e9, 1e-6);
    CHECK_NEAR(raw.complex("v(out)")[0].imag(), -0.25, 1e-15);
    CHECK_NEAR(raw.complex("v(out)")[1].real(), -1.5, 1e-15);
    CHECK_NEAR(raw.complex("v(out)")[1].imag(), 2.0, 1e-15);
}

void replace(const std::string& path, const std::string& from, const std::string& to)
{
    std::string text = signals::readText(path);
    text.replace(text.find(from), from.size(), to);
    signals::writeText(path, text);
}

}  // namespace

// ------------------------------------------------------------------------------
// Round trips
// ------------------------------------------------------------------------------

TEST(binary_real_round_trip)
{
    const auto path = prepare("real.raw");
    rawfile::write(path, "Transient Analysis", transient(), true, false);
    checkTransient(measure::RawFile(path));
}

TEST(ascii_real_round_trip)
{
    const auto path = prepare("real_ascii.raw");
    rawfile::write(path, "Transient Analysis", transient(), false, false);
    checkTransient(measure::RawFile(path));
}

TEST(binary_complex_round_trip)
{
    const auto path = prepare("ac.raw");
    rawfile::write(path, "AC Analysis", acSweep(), true, true);
    checkAc(measure::RawFile(path));
}

TEST(ascii_complex_round_trip)
{
    const auto path = prepare("ac_ascii.raw");
    rawfile::write(path, "AC Analysis", acSweep(), false, true);
    checkAc(measure::RawFile(path));
}

TEST(differential_waveform)
{
    const auto path = prepare("diff.raw");
    rawfile::write(path, "Transient Analysis", transient(), true, false);
    const measure::RawFile raw(path);
    const auto wave = measure::loadWaveform(raw, "v(padp)", "v(padn)");
    CHECK_NEAR(wave.value[2], 1.5, 1e-15);
    CHECK_NEAR(wave.at(2.5e-12), 1.5, 1e-12);
    CHECK_NEAR(measure::loadWaveform(raw, "v(padn)").value[1], 0.25, 1e-15);
}

// ------------------------------------------------------------------------------
// Bad files
// ------------------------------------------------------------------------------

TEST(missing_file)
{
    const auto path = prepare("absent.raw");
    std::filesystem::remove(path);
    CHECK_THROWS(measure::RawFile{path}, path, "cannot open");
}

TEST(truncated_binary)
{
    const auto path = prepare("short.raw");
    rawfile::write(path, "Transient Analysis", transient(), true, false);
    const auto text = signals::readText(path);
    signals::writeText(path, text.substr(0, text.size() - 5));
    CHECK_THROWS(measure::RawFile{path}, path, "truncated", "4 points");
}

TEST(truncated_ascii)
{
    const auto path = prepare("short_ascii.raw");
    rawfile::write(path, "Transient Analysis", transient(), false, false);
    const auto text = signals::readText(path);
    signals::writeText(path, text.substr(0, text.find(" 3\t")));
    CHECK_THROWS(measure::RawFile{path}, path, "truncated");
}

TEST(garbled_point_count)
{
    const auto path = prepare("garbled.raw");
    rawfile::write(path, "Transient Analysis", transient(), true, false);
    replace(path, "No. Points: 4", "No. Points: four");
    CHECK_THROWS(measure::RawFile{path}, path, "garbled header", "four");
}

TEST(garbled_variable_list)
{
    const auto path = prepare("garbled_list.raw");
    rawfile::write(path, "Transient Analysis", transient(), false, false);
    replace(path, "\t1\tv(padp)", "\t7\tv(padp)");
    CHECK_THROWS(measure::RawFile{path}, path, "garbled header", "variable 1");
}

TEST(not_a_raw_file)
{
    const auto path = prepare("noise.raw");
    signals::writeText(path, std::string("\x7f" "ELF\x02\x01\x01", 7) + std::string(64, '\0'));
    CHECK_THROWS(measure::RawFile{path}, path, "garbled header");
}

TEST(header_without_data_marker)
{
    const auto path = prepare("headless.raw");
    rawfile::write(path, "Transient Analysis", transient(), true, false);
    const auto text = signals::readText(path);
    signals::writeText(path, text.substr(0, text.find("Binary:")));
    CHECK_THROWS(measure::RawFile{path}, path, "garbled header");
}

TEST(garbled_ascii_value)
{
    const auto path = prepare("bad_value.raw");
    rawfile::write(path, "Transient Analysis", transient(), false, false);
    replace(path, "1.250000000000000e+00", "1.25volt");
    CHECK_THROWS(measure::RawFile{path}, path, "1.25volt");
}

TEST(point_count_too_small_binary)
{
    const auto path = prepare("extra.raw");
    rawfile::write(path, "Transient Analysis", transient(), true, false);
    replace(path, "No. Points: 4", "No. Points: 3");
    CHECK_THROWS(measure::RawFile{path}, path, "does not match");
}

TEST(point_count_too_small_ascii)
{
    const auto path = prepare("extra_ascii.raw");
    rawfile::write(path, "Transient Analysis", transient(), false, false);
    replace(path, "No. Points: 4", "No. Points: 3");
    CHECK_THROWS(measure::RawFile{path}, path, "does not match");
}

TEST(point_count_too_large_binary)
{
    const auto path = prepare("missing_points.raw");
    rawfile::write(path, "Transient Analysis", transient(), true, false);
    replace(path, "No. Points: 4", "No. Points: 5");
    CHECK_THROWS(measure::RawFile{path}, path, "truncated");
}

TEST(unknown_vector)
{
    const auto path = prepare("lookup.raw");
    rawfile::write(path, "Transient Analysis", transient(), true, false);
    const measure::RawFile raw(path);
    CHECK(!raw.has("v(padx)"));
    CHECK_THROWS(raw.real("v(padx)"), path, "v(padx)");
    CHECK_THROWS(raw.complex("v(padp)"), path, "real");
    CHECK_THROWS(measure::loadWaveform(raw, "v(padp)", "v(padx)"), "v(padx)");
}

TEST(time_out_of_order)
{
    const auto path = prepare("backwards.raw");
    auto columns = transient();
    std::swap(columns[0].data[1], columns[0].data[2]);
    rawfile::write(path, "Transient Analysis", columns, true, false);
    CHECK_THROWS(measure::loadWaveform(measure::RawFile(path), "v(padp)"), path, "ascending");
}

int main()
{
    return check::runAll();
}
