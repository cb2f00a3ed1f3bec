#include "check.hpp"
#include "driver_figures.hpp"

#include <cmath>
#include <complex>
#include <fstream>
#include <set>
#include <string>
#include <vector>

using namespace jabrio;

namespace {

const double pi = std::acos(-1.0);

// R in parallel with C, per side, 40 points a decade from 10 MHz to top, with a point at 8 GHz
std::vector<ImpedancePoint> parallel_rc(double resistance, double capacitance, double top = 40e9) {
    std::vector<ImpedancePoint> points;
    for (int k = -117; 8e9 * std::pow(10.0, k / 40.0) <= top * 1.0001; ++k) {
        const double frequency = 8e9 * std::pow(10.0, k / 40.0);
        const std::complex<double> admittance(1.0 / resistance, 2 * pi * frequency * capacitance);
        points.push_back({frequency, 1.0 / admittance});
    }
    return points;
}

double rc_return_loss(double resistance, double capacitance, double frequency) {
    const std::complex<double> z = 1.0 / std::complex<double>(1.0 / resistance, 2 * pi * frequency * capacitance);
    return -20 * std::log10(std::abs((z - 50.0) / (z + 50.0)));
}

// Ideal de-emphasis levels: steady 1 - b, boosted 1 + b, b from 0 to top in 64 codes
std::vector<std::vector<double>> ideal_levels(double top) {
    std::vector<std::vector<double>> rows;
    for (int code = 0; code < 64; ++code) {
        const double b = top * code / 63;
        rows.push_back({static_cast<double>(code), 1 - b, 1 + b});
    }
    return rows;
}

std::string write(const std::string& name, const std::string& text) {
    const std::string path = "build/tests/scratch-" + name;
    std::ofstream(path) << text;
    return path;
}

}  // namespace

// RETURN LOSS AND RESISTANCE

TEST_CASE(return_loss_of_a_mismatch) {
    // 100 ohm on a 50 ohm reference reflects a third, 9.54 dB, and 25 ohm the same
    check::near(return_loss_db({100, 0}, 50), 9.542, 0.001, "return loss of 100 ohm");
    check::near(return_loss_db({25, 0}, 50), 9.542, 0.001, "return loss of 25 ohm");
}

TEST_CASE(return_loss_worst_at_the_top_frequency) {
    // 50 ohm with 300 fF: the worst point is at 8 GHz, 9.05 dB, and points above 8 GHz do not count
    const auto state = parallel_rc(50, 300e-15);
    check::near(worst_return_loss_db({state}, 50, 8e9), rc_return_loss(50, 300e-15, 8e9), 0.01, "return loss");
    check::near(rc_return_loss(50, 300e-15, 8e9), 9.05, 0.01, "reference figure");
}

TEST_CASE(return_loss_worst_of_two_states_either_order) {
    const auto good = parallel_rc(50, 200e-15), bad = parallel_rc(55, 300e-15);
    const double wanted = rc_return_loss(55, 300e-15, 8e9);
    check::near(worst_return_loss_db({good, bad}, 50, 8e9), wanted, 0.01, "good then bad");
    check::near(worst_return_loss_db({bad, good}, 50, 8e9), wanted, 0.01, "bad then good");
}

TEST_CASE(return_loss_needs_the_whole_band) {
    check::throws([] { worst_return_loss_db({parallel_rc(50, 300e-15, 4e9)}, 50, 8e9); }, "a state ending at 4 GHz");
    check::throws([] { worst_return_loss_db({}, 50, 8e9); }, "no state");
}

TEST_CASE(resistance_farthest_from_reference_either_order) {
    const auto high = parallel_rc(52, 300e-15), low = parallel_rc(47, 300e-15);
    check::near(worst_resistance({high, low}, 50), 47, 0.01, "52 then 47");
    check::near(worst_resistance({low, high}, 50), 47, 0.01, "47 then 52");
    const auto far_high = parallel_rc(54, 300e-15);
    check::near(worst_resistance({low, far_high}, 50), 54, 0.01, "47 then 54");
}

TEST_CASE(impedance_file_read_and_refused) {
    const std::string good = write("driver-z.txt", " 1e7 50.5 -0.1\n 1e8 50.4 -1.0\n 1e9 50.0 -9.0\n");
    const auto points = read_impedance(good);
    check::expect(points.size() == 3, "three points");
    check::near(points[1].z.imag(), -1.0, 1e-12, "reactance of the second point");
    check::throws([] { read_impedance("tests/cases/driver-ragged-impedance.txt"); }, "a ragged row");
    check::throws([] { read_impedance("tests/cases/driver-no-such-file.txt"); }, "a missing file");
    const std::string backwards = write("driver-z-backwards.txt", " 1e8 50 0\n 1e7 50 0\n");
    check::throws([&] { read_impedance(backwards); }, "falling frequencies");
}

TEST_CASE(short_mode_figures_known_and_either_order) {
    // 47 ohm with 300 fF is worse than 52 ohm with 200 fF on both counts
    const auto worse = parallel_rc(47, 300e-15), better = parallel_rc(52, 200e-15);
    const double wanted_loss = rc_return_loss(47, 300e-15, 8e9);
    for (const auto& states : {std::vector<std::vector<ImpedancePoint>>{worse, better},
                               std::vector<std::vector<ImpedancePoint>>{better, worse}}) {
        const auto figures = impedance_figures(states, "short", 50, 8e9);
        check::expect(figures.size() == 2, "two short-mode figures");
        check::expect(figures[0].name == "short_rout_ohm", "short-mode resistance name");
        check::expect(figures[1].name == "short_return_loss_db", "short-mode return loss name");
        check::near(figures[0].value, 47, 0.01, "short-mode resistance");
        check::near(figures[1].value, wanted_loss, 0.01, "short-mode return loss");
    }
    const auto long_figures = impedance_figures({better, parallel_rc(54, 300e-15)}, "long", 50, 8e9);
    check::expect(long_figures[0].name == "rout_ohm" && long_figures[1].name == "return_loss_db", "long-mode names");
    check::near(long_figures[0].value, 54, 0.01, "long-mode resistance");
}

TEST_CASE(short_mode_figures_refused) {
    const auto state = parallel_rc(50, 300e-15);
    check::throws([&] { impedance_figures({state}, "short", 50, 8e9); }, "one data state");
    check::throws([&] { impedance_figures({state, state, state}, "short", 50, 8e9); }, "three data states");
    check::throws([&] { impedance_figures({state, state}, "Short", 50, 8e9); }, "an unknown mode");
    check::throws([&] { impedance_figures({state, parallel_rc(50, 300e-15, 4e9)}, "short", 50, 8e9); },
                  "a state ending at 4 GHz");
    check::throws([] { read_impedance("tests/cases/driver-garbled-impedance.txt"); }, "a garbled impedance file");
}

// FFE SCAN

TEST_CASE(ffe_ideal_scan) {
    // b up to 0.3 gives 20 log10(1.3 / 0.7) = 5.38 dB in steps of about 0.09 dB, the last the largest
    const ScanResult result = scan_range(ffe_figures(ideal_levels(0.3)), 1.0);
    const double below = 0.3 * 62 / 63;
    check::near(result.range_db, 5.377, 0.002, "range");
    check::near(result.step_db, 5.3766 - 20 * std::log10((1 + below) / (1 - below)), 0.001, "largest step");
    check::expect(result.step_db < 0.2, "the largest step is the last one, under 0.2 dB");
}

TEST_CASE(ffe_swapped_levels_reach_nothing) {
    auto rows = ideal_levels(0.3);
    for (auto& row : rows) std::swap(row[1], row[2]);
    const ScanResult result = scan_range(ffe_figures(rows), 1.0);
    check::near(result.range_db, 0, 1e-9, "range with steady and boosted swapped");
}

TEST_CASE(ffe_large_step_ends_the_range) {
    // 0, 0.5, 1.0, then a 2 dB jump to 3.0 and on to 3.5: the range stops at 1.0 and the step reads 2.0
    const std::vector<double> figures = {0, 0.5, 1.0, 3.0, 3.5};
    const ScanResult result = scan_range(figures, 1.0);
    check::near(result.range_db, 1.0, 1e-9, "range");
    check::near(result.step_db, 2.0, 1e-9, "step");
}

TEST_CASE(ffe_first_point_counts_from_zero) {
    // A scan that starts 1.5 dB up has no step from 0 dB within the limit
    const ScanResult result = scan_range({1.5, 2.0, 2.5}, 1.0);
    check::near(result.range_db, 0, 1e-9, "range");
    check::near(result.step_db, 1.5, 1e-9, "step");
}

TEST_CASE(ffe_step_up_to_the_top_only) {
    // A fall after the highest point is not a step up to the top of the range
    const ScanResult result = scan_range({0.4, 0.8, 1.2, 0.0}, 1.0);
    check::near(result.range_db, 1.2, 1e-9, "range");
    check::near(result.step_db, 0.4, 1e-9, "step");
}

TEST_CASE(ffe_bad_levels_refused) {
    check::throws([] { ffe_figures({{0, 1, 1}, {1, -0.2, 1.2}}); }, "levels of opposite sign");
    check::throws([] { ffe_figures({{1, 1, 1}, {0, 1, 1.1}}); }, "falling codes");
    check::throws([] { read_numeric_table("tests/cases/driver-garbled-levels.txt", 3); }, "a garbled level file");
    check::throws([] { scan_range({}, 1.0); }, "an empty scan");
}

// LV PAIRS

TEST_CASE(lv_pairs_through_two_levels) {
    // xtop.xp: out=pout, in=pin, vdd twice; xtop.xi1.xn: pout, xtop.mid, 0, 0; xtop.xi2.xn: xtop.mid, pin, 0, 0
    Netlist netlist;
    read_netlist("tests/cases/driver-lv-deck.sp", netlist, true);
    const auto pairs = lv_pairs(netlist, {"rppd", "sg13g2_buf_2"});
    const std::set<std::pair<std::string, std::string>> wanted = {
        {"pin", "pout"}, {"pout", "vdd"}, {"pin", "vdd"},
        {"pout", "xtop.mid"}, {"0", "pout"}, {"0", "xtop.mid"},
        {"pin", "xtop.mid"}, {"0", "pin"}};
    check::expect(pairs == wanted, "pairs differ: got " + std::to_string(pairs.size()) + " of 8");
}

TEST_CASE(lv_pairs_refuse_what_they_cannot_expand) {
    check::throws([] {
        Netlist netlist;
        read_netlist("tests/cases/driver-lv-unknown.sp", netlist, true);
        lv_pairs(netlist, {"rppd"});
    }, "an undefined subcircuit");
    check::throws([] {
        Netlist netlist;
        read_netlist("tests/cases/driver-lv-deck.sp", netlist, true);
        lv_pairs(netlist, {"rppd"});
    }, "a bench buffer not named as a leaf");
    check::throws([] {
        Netlist netlist;
        read_netlist("tests/cases/driver-no-such-deck.sp", netlist, true);
    }, "a missing deck");
    const std::string short_instance = write("driver-lv-ports.sp", "title\n.subckt two a b\n.ends two\nxone n1 two\n");
    check::throws([&] {
        Netlist netlist;
        read_netlist(short_instance, netlist, true);
        lv_pairs(netlist, {});
    }, "an instance with too few nodes");
}

// LV STRESS

TEST_CASE(lv_stress_known_row_and_pair) {
    // Row 2 holds a = 2.4 and b = 1.0, 1.4 V apart, and 1.2 V from c to ground in row 1
    const std::string wave = write("driver-lv.txt",
                                   "v-sweep v(a) v(b) v(c)\n0 1.0 1.0 0.5\n1 1.5 1.0 1.2\n2 2.4 1.0 0.3\n3 1.0 1.1 0.2\n");
    const std::set<std::pair<std::string, std::string>> ab = {std::minmax(std::string("b"), std::string("a"))};
    check::near(lv_stress(ab, wave).volts, 1.4, 1e-9, "a to b");
    const std::set<std::pair<std::string, std::string>> both = {{"0", "c"}, {"a", "b"}};
    check::near(lv_stress(both, wave).volts, 1.4, 1e-9, "worst of two pairs");
    check::expect(lv_stress(both, wave).pair == "a b", "worst pair named");
    const std::set<std::pair<std::string, std::string>> ground = {{"0", "c"}};
    check::near(lv_stress(ground, wave).volts, 1.2, 1e-9, "c to ground");
}

TEST_CASE(lv_stress_refuses_missing_nodes_and_garbled_rows) {
    const std::string wave = write("driver-lv2.txt", "v-sweep v(a) v(b)\n0 1.0 1.0\n");
    check::throws([&] { lv_stress({{"a", "d"}}, wave); }, "a node with no column");
    const std::string garbled = write("driver-lv3.txt", "v-sweep v(a) v(b)\n0 1.0 x\n");
    check::throws([&] { lv_stress({{"a", "b"}}, garbled); }, "a garbled row");
    const std::string empty = write("driver-lv4.txt", "v-sweep v(a) v(b)\n");
    check::throws([&] { lv_stress({{"a", "b"}}, empty); }, "a file with no rows");
    check::throws([&] { lv_stress({{"a", "b"}}, "build/tests/scratch-driver-none.txt"); }, "a missing file");
}

int main() { return check::run("driver"); }
