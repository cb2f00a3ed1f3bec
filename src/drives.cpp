#include "options.hpp"
#include "pin_drive.hpp"
#include "tables.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <exception>
#include <fstream>
#include <iostream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

using namespace jabrio;

namespace {

void usage() {
    std::cerr << "usage: drives --wave FILE --clocks FILE --periods N --flop-probes F,F --buf4-probes F,F --buf2-probes F,F\n"
                 "              --drives FILE --register FILE\n";
}

// A measured pin, the clock edge that its transitions follow, and its cell's two probes
struct PinKind {
    std::string name;
    std::string clock;
    std::string probes;  // option naming the probe loads
    bool follows_fall;   // register_b follows the falling clkh edge with both of its own edges
    bool falls_only;     // load falls once
};

const std::vector<PinKind> pin_kinds = {
    {"register_a", "clkh", "flop-probes", false, false},
    {"register_b", "clkh", "flop-probes", true, false},
    {"ck2c", "ck2c", "buf4-probes", false, false},
    {"load", "load", "buf2-probes", false, true},
};

struct EdgeMeans {
    double delay[2] = {0, 0};  // falling, rising
    double edge[2] = {0, 0};
    double charge[2] = {0, 0};
};

// Reference time of the clock edge that a transition follows. ck2c follows its own clock's edge of
// the same direction, a register output its bank's clkh edge.
double reference(const PinKind& kind, const Clock& clock, const PinEdge& edge) {
    if (clock.period_ps == 0) return clock.delay_ps * 1e-12;
    const bool after_fall = kind.name == "ck2c" ? !edge.rising : kind.follows_fall;
    const double offset = clock.delay_ps + (after_fall ? clock.period_ps / 2 : 0);
    const double cycles = std::floor((edge.time * 1e12 - offset) / clock.period_ps);
    return (offset + cycles * clock.period_ps) * 1e-12;
}

EdgeMeans measure(const Columns& columns, const std::string& column, const PinKind& kind, const Clock& clock, double vdd) {
    const double period = clock.period_ps > 0 ? clock.period_ps * 1e-12 : 4e-9;
    const std::string current_column = "i_" + column;
    const bool has_current = std::find(columns.names.begin(), columns.names.end(), current_column) != columns.names.end();
    const Trace voltage = trace(columns, column);
    const Trace current = has_current ? trace(columns, current_column) : Trace{voltage.time, std::vector<double>(voltage.time.size(), 0)};
    int count[2] = {0, 0};
    EdgeMeans means;
    for (const auto& edge : pin_edges(voltage, current, vdd, 0.2 * period, 0.2 * period)) {
        const double delay = edge.time - reference(kind, clock, edge);
        if (!(delay > 0 && delay < period / 2))
            throw std::runtime_error(column + ": a transition at " + std::to_string(edge.time * 1e9) + " ns follows no " + clock.name +
                                     " edge within half a period");
        const int side = edge.rising ? 1 : 0;
        means.delay[side] += delay;
        means.edge[side] += edge.edge;
        means.charge[side] += std::fabs(edge.charge);
        count[side] += 1;
    }
    if (kind.falls_only && count[1] > 0) throw std::runtime_error(column + " rises in the record, where it only falls");
    for (int side = kind.falls_only ? 0 : 1; side >= 0; --side) {
        if (count[side] == 0) throw std::runtime_error(column + ": no " + (side ? "rising" : "falling") + " transition in the record");
        means.delay[side] /= count[side];
        means.edge[side] /= count[side];
        means.charge[side] /= count[side];
    }
    return means;
}

double mean_of(const Columns& columns, const std::string& name) {
    const auto& values = columns.values.at(columns.column(name));
    double sum = 0;
    for (double value : values) sum += value;
    return sum / static_cast<double>(values.size());
}

// Charge drawn per clkh period over whole periods from 500 ps ahead of the first rising edge
double charge_per_period(const Columns& columns, const std::string& name, const Clock& clkh, int periods) {
    const Trace current = trace(columns, name);
    const double from = (clkh.delay_ps - 500) * 1e-12;
    const double to = from + periods * clkh.period_ps * 1e-12;
    if (from < current.start() || to > current.end())
        throw std::runtime_error("the record does not hold " + std::to_string(periods) + " whole clkh periods");
    double sum = 0;
    for (std::size_t index = 1; index < current.time.size(); ++index) {
        const double t0 = std::max(from, current.time[index - 1]);
        const double t1 = std::min(to, current.time[index]);
        if (t1 <= t0) continue;
        sum += 0.5 * (current.at(t0) + current.at(t1)) * (t1 - t0);
    }
    return sum / periods;
}

std::pair<double, double> probe_loads(const Options& options, const std::string& name) {
    const auto words = split_fields(options.text(name), ',');
    if (words.size() != 2) throw std::runtime_error("--" + name + " takes two loads, as 10e-15,20e-15");
    const double first = parse_number(words[0], "--" + name);
    const double second = parse_number(words[1], "--" + name);
    if (!(first > 0 && second > first && second < 1e-12)) throw std::runtime_error("--" + name + " needs two rising loads under 1 pF");
    return {first, second};
}

void print(const std::string& name, double value, int digits) {
    std::printf("%s = %.*f\n", name.c_str(), digits, value);
}

}  // namespace

int main(int argc, char** argv) {
    try {
        const Options options(argc, argv, 1);
        options.check_known({"wave", "clocks", "periods", "flop-probes", "buf4-probes", "buf2-probes", "drives", "register"});
        const std::vector<Clock> clocks = read_clocks(options.text("clocks"));
        const int periods = static_cast<int>(options.number("periods"));
        if (periods < 1) throw std::runtime_error("--periods must be at least 1");

        std::vector<std::string> wanted = {"vdd", "iclock", "itoggle_a", "ihold_a", "itoggle_b", "ihold_b"};
        for (const auto& kind : pin_kinds)
            for (const auto& column : {kind.name, "i_" + kind.name, kind.name + "_1", kind.name + "_2"}) wanted.push_back(column);
        const Columns columns = read_columns(options.text("wave"), wanted);
        const double vdd = mean_of(columns, "vdd");

        std::ofstream table(options.text("drives"));
        if (!table) throw std::runtime_error("cannot write " + options.text("drives"));
        table << "# Written by build/bin/drives from the kit cells' run at the corner. Each pin is a ramp behind\n"
                 "# a resistor; delays are from the table edge of its clock to the ramp's 50% point.\n"
                 "# load falls once in the lane, so its rising edge repeats the falling one.\n"
                 "pin\trise_delay_ps\tfall_delay_ps\trise_edge_ps\tfall_edge_ps\tohms\n";

        for (const auto& kind : pin_kinds) {
            const Clock& clock = find_clock(clocks, kind.clock);
            const auto [light, heavy] = probe_loads(options, kind.probes);
            const EdgeMeans pin = measure(columns, kind.name, kind, clock, vdd);
            const EdgeMeans first = measure(columns, kind.name + "_1", kind, clock, vdd);
            const EdgeMeans second = measure(columns, kind.name + "_2", kind, clock, vdd);
            const int falling = 0;
            const int rising = kind.falls_only ? 0 : 1;

            // The cell's resistance comes from its probes, the pin's load from the charge it takes.
            // Where that resistance on that load is slower than the pin's own edge, the charge has
            // counted more than the linear load (a clock pin's kickback), and the source steps.
            // A saturated output slows by more over load than a ramp behind a resistor with the
            // same edge, so the ramp carries the delay slope and gives up a little of the edge's
            // growth with load.
            double load = 0;
            double ohms = 0;
            for (int side : {falling, rising}) {
                load += pin.charge[side] / vdd / 2;
                ohms += drive_resistance(first.delay[side], second.delay[side], light, heavy) / 2;
            }
            const RampFit rise_ramp = fit_ramp(pin.delay[rising], pin.edge[rising], load, ohms);
            const RampFit fall_ramp = fit_ramp(pin.delay[falling], pin.edge[falling], load, ohms);
            const DriveFit& rise = rise_ramp.fit;
            const DriveFit& fall = fall_ramp.fit;

            table << kind.name << "\t" << rise.delay * 1e12 << "\t" << fall.delay * 1e12 << "\t" << rise.width * 1e12 << "\t"
                  << fall.width * 1e12 << "\t" << ohms << "\n";
            if (!kind.falls_only) {
                print(kind.name + "_rise_delay_ps", pin.delay[rising] * 1e12, 2);
                print(kind.name + "_rise_edge_ps", pin.edge[rising] * 1e12, 2);
            }
            print(kind.name + "_fall_delay_ps", pin.delay[falling] * 1e12, 2);
            print(kind.name + "_fall_edge_ps", pin.edge[falling] * 1e12, 2);
            print(kind.name + "_load_ff", load * 1e15, 2);
            print(kind.name + "_ohms", ohms, 0);
            print(kind.name + "_edge_from_resistance", rise_ramp.edge_from_resistance || fall_ramp.edge_from_resistance ? 1 : 0, 0);
        }

        // Each flip-flop at the PRBS activity: half its clocks bring a new output.
        const Clock& clkh = find_clock(clocks, "clkh");
        const auto per_period = [&](const std::string& name) {
            const double charge = charge_per_period(columns, name, clkh, periods);
            if (!(charge > 0)) throw std::runtime_error(name + " draws no charge");
            return charge;
        };
        const double flop_a = 0.5 * (per_period("itoggle_a") + per_period("ihold_a"));
        const double flop_b = 0.5 * (per_period("itoggle_b") + per_period("ihold_b"));
        const double buffers = per_period("iclock");
        const double charge = buffers + frame_bits * flop_a + frame_bits / 2 * flop_b;

        std::ofstream register_file(options.text("register"));
        if (!register_file) throw std::runtime_error("cannot write " + options.text("register"));
        register_file << "register_charge_pc = " << charge * 1e12 << "\nregister_vdd = " << vdd << "\n";
        print("register_flop_a_fc", flop_a * 1e15, 2);
        print("register_flop_b_fc", flop_b * 1e15, 2);
        print("register_clock_buffers_fc", buffers * 1e15, 2);
        print("register_charge_pc", charge * 1e12, 4);
        print("register_pj_per_bit", charge * vdd / frame_bits * 1e12, 4);
        if (!table || !register_file) throw std::runtime_error("cannot finish the drive files");
        return 0;
    } catch (const std::exception& failure) {
        usage();
        std::cerr << "drives failed: " << failure.what() << "\n";
        return 1;
    }
}
