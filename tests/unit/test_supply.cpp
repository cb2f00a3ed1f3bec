#include "check.hpp"
#include "link.hpp"
#include "tables.hpp"

#include <cmath>
#include <cstdlib>
#include <string>
#include <sys/wait.h>

using namespace jabrio;

namespace {

const std::vector<Supply> supplies = {{"vcc", "ivcc"}, {"vdd", "ivdd"}};
const std::string cases = "tests/cases/";

struct Group {
    std::string column;
    double amps;
    double ripple;  // amplitude at the frame rate
};

// Bench sources deliver the sum of the groups, so their branch currents are its negative
Columns split_record(const std::vector<Group>& groups, double stop = 14e-9) {
    Columns columns;
    columns.names = {"time", "vcc", "ivcc", "vdd", "ivdd"};
    for (const auto& group : groups) columns.names.push_back(group.column);
    columns.values.assign(columns.names.size(), {});
    const double pi = std::acos(-1.0);
    for (long sample = 0; sample <= std::lround(stop / 1e-12); ++sample) {
        const double when = static_cast<double>(sample) * 1e-12;
        double vcc_amps = 0;
        double vdd_amps = 0;
        for (std::size_t index = 0; index < groups.size(); ++index) {
            const double amps = groups[index].amps + groups[index].ripple * std::sin(2 * pi * when / 4e-9);
            columns.values[5 + index].push_back(amps);
            (groups[index].column.rfind("ivcc_", 0) == 0 ? vcc_amps : vdd_amps) += amps;
        }
        columns.values[0].push_back(when);
        columns.values[1].push_back(2.5);
        columns.values[2].push_back(-vcc_amps);
        columns.values[3].push_back(1.2);
        columns.values[4].push_back(-vdd_amps);
    }
    return columns;
}

const std::vector<Group> lane_like = {
    {"ivcc_streams", 12e-3, 3e-3}, {"ivdd_streams", 0.5e-3, 0}, {"ivcc_driver", 30e-3, 0}, {"ivdd_dacs", 1e-3, 0.2e-3}};

const GroupDraw& draw_of(const SupplySplit& split, const std::string& group, const std::string& supply) {
    for (const auto& draw : split.draws)
        if (draw.group == group && draw.supply == supply) return draw;
    throw check::Failure("no draw of " + group + " on " + supply);
}

int status_of(const std::string& command, const std::string& out = "/dev/null") {
    const int status = std::system((command + " > " + out + " 2> /dev/null").c_str());
    return WIFEXITED(status) ? WEXITSTATUS(status) : 128;
}

}  // namespace

// KNOWN ANSWERS

TEST_CASE(known_group_currents_and_energy) {
    // ripple at the frame rate averages out over the two whole frames from 6 to 14 ns
    const SupplySplit split = split_supply(split_record(lane_like), supplies, 6e-9, 4e-9, 16e9);
    check::near(split.window.to, 14e-9, 1e-15, "window end");
    check::near(draw_of(split, "streams", "vcc").amps * 1e3, 12, 1e-6, "streams vcc mA");
    check::near(draw_of(split, "streams", "vdd").amps * 1e3, 0.5, 1e-6, "streams vdd mA");
    check::near(draw_of(split, "driver", "vcc").amps * 1e3, 30, 1e-6, "driver vcc mA");
    check::near(draw_of(split, "dacs", "vdd").amps * 1e3, 1, 1e-6, "dacs vdd mA");
    check::near(group_joules(split, "streams") * 1e12, (2.5 * 12e-3 + 1.2 * 0.5e-3) / 16e9 * 1e12, 1e-6, "streams pJ");
    check::near(group_joules(split, "driver") * 1e12, 4.6875, 1e-6, "driver pJ");
    check::near(group_joules(split, "dacs") * 1e12, 0.075, 1e-6, "dacs pJ");
    check::near(split.total_amps.at("vcc") * 1e3, 42, 1e-6, "vcc total mA");
    check::near(split.total_amps.at("vdd") * 1e3, 1.5, 1e-6, "vdd total mA");
    check::near(split.total_joules * 1e12, (2.5 * 42e-3 + 1.2 * 1.5e-3) / 16e9 * 1e12, 1e-6, "total pJ");
    check::expect(group_names(split) == std::vector<std::string>({"streams", "driver", "dacs"}), "groups in column order");
}

TEST_CASE(total_matches_energy_figure) {
    const Columns columns = split_record(lane_like);
    const SupplySplit split = split_supply(columns, supplies, 6e-9, 4e-9, 16e9);
    check::near(split.total_joules, energy_per_bit(columns, supplies, 6e-9, 4e-9, 16e9), 1e-20, "total against energy_per_bit");
    double groups = 0;
    for (const auto& group : group_names(split)) groups += group_joules(split, group);
    check::near(groups * 1e12, split.total_joules * 1e12, 1e-9, "groups against the total");
}

TEST_CASE(unequal_groups_in_either_order) {
    const std::vector<Group> forward = {{"ivcc_streams", 12e-3, 0}, {"ivcc_driver", 30e-3, 0}, {"ivdd_dacs", 1e-3, 0}};
    const std::vector<Group> backward = {{"ivdd_dacs", 1e-3, 0}, {"ivcc_driver", 30e-3, 0}, {"ivcc_streams", 12e-3, 0}};
    for (const auto& groups : {forward, backward}) {
        const SupplySplit split = split_supply(split_record(groups), supplies, 6e-9, 4e-9, 16e9);
        check::near(draw_of(split, "streams", "vcc").amps * 1e3, 12, 1e-6, "streams mA");
        check::near(draw_of(split, "driver", "vcc").amps * 1e3, 30, 1e-6, "driver mA");
        check::near(group_joules(split, "driver") * 1e12, 4.6875, 1e-6, "driver pJ");
        check::near(group_joules(split, "streams") * 1e12, 1.875, 1e-6, "streams pJ");
    }
}

// SUM CHECK

TEST_CASE(groups_must_add_up) {
    // a group 1% low or high of the vcc total fails, 0.05% passes
    for (double error : {-0.42e-3, 0.42e-3}) {
        Columns columns = split_record(lane_like);
        for (auto& amps : columns.values[columns.column("ivcc_driver")]) amps += error;
        check::throws([&] { split_supply(columns, supplies, 6e-9, 4e-9, 16e9); }, "groups off by " + std::to_string(error) + " A");
    }
    Columns reversed = split_record(lane_like);
    for (const char* name : {"ivcc_streams", "ivdd_streams", "ivcc_driver", "ivdd_dacs"})
        for (auto& amps : reversed.values[reversed.column(name)]) amps = -amps;
    check::throws([&] { split_supply(reversed, supplies, 6e-9, 4e-9, 16e9); }, "ammeters read with the wrong sign");

    Columns columns = split_record(lane_like);
    for (auto& amps : columns.values[columns.column("ivcc_driver")]) amps += 0.021e-3;
    const SupplySplit split = split_supply(columns, supplies, 6e-9, 4e-9, 16e9);
    check::near(split.residual_amps.at("vcc") * 1e6, -21, 1e-6, "vcc residual uA");
}

TEST_CASE(missing_group_fails_the_sum) {
    Columns columns = split_record(lane_like);
    const std::size_t driver = columns.column("ivcc_driver");
    columns.names.erase(columns.names.begin() + static_cast<long>(driver));
    columns.values.erase(columns.values.begin() + static_cast<long>(driver));
    check::throws([&] { split_supply(columns, supplies, 6e-9, 4e-9, 16e9); }, "a record without the driver group");
}

TEST_CASE(supply_without_groups_fails) {
    const std::vector<Group> vcc_only = {{"ivcc_streams", 12e-3, 0}, {"ivcc_driver", 30e-3, 0}};
    Columns columns = split_record(vcc_only);
    for (auto& amps : columns.values[columns.column("ivdd")]) amps = -1e-3;
    check::throws([&] { split_supply(columns, supplies, 6e-9, 4e-9, 16e9); }, "vdd drawn with no vdd group");
}

TEST_CASE(short_record_fails) {
    check::throws([] { split_supply(split_record(lane_like, 9e-9), supplies, 6e-9, 4e-9, 16e9); }, "less than a frame");
}

// FILES AND THE TOOL

TEST_CASE(tool_prints_known_split) {
    const std::string out = "build/tests/scratch-supply-split.txt";
    check::expect(status_of("build/bin/measure supply --wave " + cases + "supply-groups-constant.txt --register " + cases +
                                "lane-register.txt --stop 10e-9",
                            out) == 0,
                  "measure supply on the constant record");
    const auto figures = read_figures(out);
    check::near(figure(figures, "supply_vcc_total_ma", out), 80, 1e-9, "vcc total");
    check::near(figure(figures, "supply_vdd_total_ma", out), 6, 1e-9, "vdd total");
    check::near(figure(figures, "supply_vcc_serialiser_ma", out), 30, 1e-9, "serialiser vcc");
    check::near(figure(figures, "supply_vdd_serialiser_ma", out), 5, 1e-9, "serialiser vdd");
    check::near(figure(figures, "supply_vcc_driver_ma", out), 50, 1e-9, "driver vcc");
    check::near(figure(figures, "supply_vdd_dacs_ma", out), 1, 1e-9, "dacs vdd");
    check::near(figure(figures, "energy_serialiser_pj", out), 5.0625, 0.001, "serialiser pJ");
    check::near(figure(figures, "energy_driver_pj", out), 7.8125, 0.001, "driver pJ");
    check::near(figure(figures, "energy_dacs_pj", out), 0.075, 1e-9, "dacs pJ");
    // The register file adds 3.2 pC a 4 ns frame at 1.2 V: 0.8 mA and 0.06 pJ a bit.
    check::near(figure(figures, "supply_vdd_register_ma", out), 0.8, 1e-9, "register vdd");
    check::near(figure(figures, "energy_register_pj", out), 0.06, 1e-9, "register pJ");
    check::near(figure(figures, "energy_total_pj", out), 13.01, 1e-9, "total pJ");
}

TEST_CASE(tool_fails_without_register) {
    const std::string out = "build/tests/scratch-supply-no-register.txt";
    check::expect(status_of("build/bin/measure supply --wave " + cases + "supply-groups-constant.txt --stop 10e-9", out) != 0,
                  "no register file");
    check::expect(status_of("build/bin/measure supply --wave " + cases + "supply-groups-constant.txt --register " + cases +
                                "lane-drives-garbled.tsv --stop 10e-9",
                            out) != 0,
                  "a garbled register file");
}

TEST_CASE(tool_fails_on_bad_records) {
    const std::string tool = "build/bin/measure supply --wave " + cases;
    check::expect(status_of(tool + "supply-groups-absent.txt") != 0, "a missing record");
    check::expect(status_of(tool + "supply-groups-garbled.txt") != 0, "a garbled number");
    check::expect(status_of(tool + "supply-groups-no-total.txt") != 0, "a record without ivdd");
    check::expect(status_of(tool + "supply-groups-unbalanced.txt") != 0, "groups 1 mA short of vcc");
    check::expect(status_of(tool + "supply-groups-constant.txt --stop 12e-9") != 0, "a record that ends before the stop");
}

int main() { return check::run("supply"); }
