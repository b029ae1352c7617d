// ==============================================================================
// ngspice_test.cpp - reader against raw files written by ngspice
// ==============================================================================
#include <complex>
#include <cstdlib>
#include <filesystem>

#include "check.hpp"
#include "measure/raw.hpp"
#include "signals.hpp"

namespace {

const std::string folder = "ngspice_test_files";

// A 0.5 V + 0.2 V sine at 1 GHz on padp, and an RC low pass of 1 kohm and
// 1 pF to padn for the AC sweep.
const std::string deck = R"(* measure raw file check
v1 padp 0 sin(0.5 0.2 1g) ac 1
r1 padp padn 1k
c1 padn 0 1p
.control
set num_threads=1
tran 10p 2n
set filetype=binary
write tran_binary.raw v(padp) v(padn)
set filetype=ascii
write tran_ascii.raw v(padp) v(padn)
ac dec 5 1meg 10g
set filetype=binary
write ac_binary.raw v(padn)
set filetype=ascii
write ac_ascii.raw v(padn)
.endc
.end
)";

constexpr double pi = 3.14159265358979323846;

bool simulated = false;

void simulate()
{
    if (simulated)
        return;
    std::filesystem::create_directories(folder);
    signals::writeText(folder + "/deck.cir", deck);
    const int status =
        std::system(("cd " + folder + " && ngspice -b deck.cir > deck.log 2>&1").c_str());
    if (status != 0)
        throw std::runtime_error("ngspice failed, see " + folder + "/deck.log");
    simulated = true;
}

}  // namespace

TEST(transient_binary_and_ascii)
{
    simulate();
    const measure::RawFile binary(folder + "/tran_binary.raw");
    const measure::RawFile ascii(folder + "/tran_ascii.raw");
    CHECK(binary.plotname() == "Transient Analysis");
    CHECK(binary.points() == ascii.points());
    CHECK(binary.points() > 200);

    const auto& time = binary.real("time");
    const auto& padp = binary.real("V(PADP)");
    for (std::size_t i = 0; i < binary.points(); ++i) {
        CHECK_NEAR(padp[i], 0.5 + 0.2 * std::sin(2 * pi * 1e9 * time[i]), 1e-6);
        CHECK_NEAR(ascii.real("v(padn)")[i], binary.real("v(padn)")[i], 1e-12);
    }
    CHECK_NEAR(time.back(), 2e-9, 1e-15);
}

TEST(ac_binary_and_ascii)
{
    simulate();
    const measure::RawFile binary(folder + "/ac_binary.raw");
    const measure::RawFile ascii(folder + "/ac_ascii.raw");
    CHECK(binary.isComplex() && ascii.isComplex());
    CHECK(binary.points() == 21);

    for (const auto* raw : {&binary, &ascii}) {
        const auto& frequency = raw->complex("frequency");
        const auto& padn = raw->complex("v(padn)");
        for (std::size_t i = 0; i < raw->points(); ++i) {
            const std::complex<double> expected =
                1.0 / std::complex<double>(1.0, 2 * pi * frequency[i].real() * 1e3 * 1e-12);
            CHECK_NEAR(padn[i].real(), expected.real(), 1e-9);
            CHECK_NEAR(padn[i].imag(), expected.imag(), 1e-9);
        }
    }
}

int main()
{
    return check::runAll();
}
