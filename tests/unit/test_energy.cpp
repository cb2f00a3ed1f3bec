#include "check.hpp"
#include "link.hpp"

#include <cmath>

using namespace jabrio;

namespace {

const std::vector<Supply> supplies = {{"vcc", "ivcc"}, {"vdd", "ivdd"}};

// vcc draws 20 mA with a 5 mA ripple at the frame rate, vdd a steady 1 mA
Columns supply_record(double vcc_amps, double vdd_amps, double stop = 20e-9) {
    Columns columns;
    columns.names = {"time", "vcc", "ivcc", "vdd", "ivdd"};
    columns.values.assign(5, {});
    const double pi = std::acos(-1.0);
    for (long sample = 0; sample <= std::lround(stop / 1e-12); ++sample) {
        const double when = static_cast<double>(sample) * 1e-12;
        columns.values[0].push_back(when);
        columns.values[1].push_back(2.5);
        columns.values[2].push_back(-(vcc_amps + 5e-3 * std::sin(2 * pi * when / 4e-9)));
        columns.values[3].push_back(1.2);
        columns.values[4].push_back(-vdd_amps);
    }
    return columns;
}

}  // namespace

TEST_CASE(known_energy_per_bit) {
    const double joules = energy_per_bit(supply_record(20e-3, 1e-3), supplies, 6e-9, 4e-9, 16e9);
    check::near(joules * 1e12, (2.5 * 20e-3 + 1.2 * 1e-3) / 16e9 * 1e12, 0.002, "energy in pJ");
}

TEST_CASE(whole_frames_only) {
    // 14 ns after the start holds three whole frames, and half a frame of ripple would move the figure by 2%
    const double joules = energy_per_bit(supply_record(20e-3, 1e-3, 20e-9), supplies, 6e-9, 4e-9, 16e9);
    check::near(joules * 1e12, 3.2, 0.002, "energy in pJ");
    check::throws([] { energy_per_bit(supply_record(20e-3, 1e-3, 9e-9), supplies, 6e-9, 4e-9, 16e9); }, "less than a frame");
}

TEST_CASE(sign_and_missing_supply_fail) {
    check::throws([] { energy_per_bit(supply_record(-20e-3, 1e-3), supplies, 6e-9, 4e-9, 16e9); }, "vcc delivering power");
    check::throws([] { energy_per_bit(supply_record(20e-3, 0), supplies, 6e-9, 4e-9, 16e9); }, "vdd drawing nothing");
}

TEST_CASE(larger_supply_in_either_column) {
    const double first = energy_per_bit(supply_record(20e-3, 1e-3), supplies, 6e-9, 4e-9, 16e9);
    const std::vector<Supply> swapped = {{"vdd", "ivdd"}, {"vcc", "ivcc"}};
    const double second = energy_per_bit(supply_record(20e-3, 1e-3), swapped, 6e-9, 4e-9, 16e9);
    check::near(second, first, 1e-18, "energy with the supplies listed the other way");
}

int main() { return check::run("energy"); }
