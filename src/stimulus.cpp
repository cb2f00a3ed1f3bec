#include "options.hpp"
#include "tables.hpp"

#include <cmath>
#include <cstdio>
#include <exception>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

using namespace jabrio;

namespace {

constexpr double cmos_edge_ps = 30;
constexpr double cml_edge_ps = 15;

// CMOS pins are driven as the kit buffer they replace would drive them. Edges and resistance come from
// the typical Liberty at 1.2 V (20-80% transition at 1 fF, delay slope over the first load step / ln 2).
// The Liberty delays came out about 10 ps late against the buffer at tt, so the delays are fitted to a
// tt run of the buffer and this model on the same gate loads.
struct Drive {
    double rise_delay_ps;
    double fall_delay_ps;
    double rise_edge_ps;  // 0 to 100%
    double fall_edge_ps;
    double ohms;
};

constexpr Drive buf_2{45.9, 51.7, 24.8, 26.3, 2070};  // data pins and load
constexpr Drive buf_4{61.8, 53.1, 31.9, 27.4, 1090};  // clkh and ck2c

std::string spice_time(double picoseconds) {
    char text[40];
    std::snprintf(text, sizeof text, "%.6gp", picoseconds);
    return text;
}

// time of the first edge at or after zero, with room for half an edge before it
double first_edge(const Clock& clock, double edge_ps) {
    double first = std::fmod(clock.delay_ps, clock.period_ps);
    if (first < edge_ps / 2) first += clock.period_ps;
    return first;
}

std::string pulse(const Clock& clock, const std::string& low, const std::string& high, double edge_ps) {
    if (clock.period_ps <= 2 * edge_ps) throw std::runtime_error("clock " + clock.name + " is too fast for its edges");
    const double start = first_edge(clock, edge_ps) - edge_ps / 2;
    std::ostringstream text;
    text << "PULSE(" << low << " " << high << " " << spice_time(start) << " " << spice_time(edge_ps) << " " << spice_time(edge_ps)
         << " " << spice_time(clock.period_ps / 2 - edge_ps) << " " << spice_time(clock.period_ps) << ")";
    return text.str();
}

// A CMOS clock as it leaves the buffer, rising first at its table time plus the rise delay.
std::string buffered_pulse(const Clock& clock, const Drive& drive) {
    const double width = clock.period_ps / 2 + drive.fall_delay_ps - drive.rise_delay_ps - (drive.rise_edge_ps + drive.fall_edge_ps) / 2;
    if (width <= 0) throw std::runtime_error("clock " + clock.name + " is too fast for its edges");
    const double start = first_edge(clock, cmos_edge_ps) + drive.rise_delay_ps - drive.rise_edge_ps / 2;
    std::ostringstream text;
    text << "PULSE(0 {vdd} " << spice_time(start) << " " << spice_time(drive.rise_edge_ps) << " " << spice_time(drive.fall_edge_ps)
         << " " << spice_time(width) << " " << spice_time(clock.period_ps) << ")";
    return text.str();
}

// PWL points of one buffered edge whose input crosses 50% at time_ps
std::string buffered_edge(double time_ps, bool rising, const Drive& drive) {
    const double middle = time_ps + (rising ? drive.rise_delay_ps : drive.fall_delay_ps);
    const double edge = rising ? drive.rise_edge_ps : drive.fall_edge_ps;
    const std::string from = rising ? "0" : "{vdd}";
    const std::string to = rising ? "{vdd}" : "0";
    return spice_time(middle - edge / 2) + " " + from + " " + spice_time(middle + edge / 2) + " " + to;
}

void drive_resistor(std::ostream& out, const std::string& pin, const Drive& drive) {
    out << "r" << pin << " " << pin << "_src " << pin << " " << drive.ohms << "\n";
}

void write_data(std::ostream& out, const std::vector<int>& serial_bits, const BitOrder& order, const Clock& data, int frames,
                bool still) {
    out << "* DATA, AS FROM SG13G2_BUF_2\n";
    std::vector<std::vector<int>> words;
    for (int frame = 0; frame < frames; ++frame) words.push_back(frame_word(serial_bits, order, frame));
    for (int word_bit = 0; word_bit < frame_bits; ++word_bit) {
        const auto level = [](int bit) { return bit ? std::string("{vdd}") : std::string("0"); };
        const auto bit_of = [&](int frame) { return words[static_cast<std::size_t>(frame)][static_cast<std::size_t>(word_bit)]; };
        std::ostringstream points;
        points << "0 " << level(bit_of(0));
        for (int frame = 1; frame < frames && !still; ++frame) {
            if (bit_of(frame) == bit_of(frame - 1)) continue;
            points << " " << buffered_edge(data.delay_ps + (frame - 1) * data.period_ps, bit_of(frame) != 0, buf_2);
        }
        const std::string pin = "d" + std::to_string(word_bit);
        out << "v" << pin << " " << pin << "_src 0 PWL(" << points.str() << ")\n";
        drive_resistor(out, pin, buf_2);
    }
}

// A still source holds the level that its clock has at time zero.
std::string clock_source(const Clock& clock, const std::string& low, const std::string& high, double edge_ps, bool still) {
    const std::string wave = pulse(clock, low, high, edge_ps);
    return still ? low : wave;
}

void write_clocks(std::ostream& out, const std::vector<Clock>& clocks, bool still) {
    out << "\n* CMOS CLOCKS, AS FROM SG13G2_BUF_4 AND LOAD FROM SG13G2_BUF_2\n";
    for (const char* name : {"clkh", "ck2c"}) {
        const Clock& clock = find_clock(clocks, name);
        out << "v" << name << " " << name << "_src 0 " << (still ? std::string("0") : buffered_pulse(clock, buf_4)) << "\n";
        drive_resistor(out, name, buf_4);
    }

    const Clock& load = find_clock(clocks, "load");
    if (load.period_ps != 0 || load.delay_ps < cmos_edge_ps) throw std::runtime_error("load must be a single falling edge");
    if (still)
        out << "vload load_src 0 {vdd}\n";
    else
        out << "vload load_src 0 PWL(0 {vdd} " << buffered_edge(load.delay_ps, false, buf_2) << ")\n";
    drive_resistor(out, "load", buf_2);

    // Each pair swings 0.6 V differential around vcc - 0.3 V, the centre tap of the pin termination,
    // so no DC current flows between the source and the lane.
    out << "\n* CML CLOCKS, DIFFERENTIAL BEHIND 50 OHM A SIDE\n";
    for (const char* name : {"ck2", "ck4", "ck8"}) {
        const Clock& clock = find_clock(clocks, name);
        const std::string low = "{vcc-0.6}";
        const std::string high = "{vcc}";
        out << "v" << name << "p " << name << "p_src 0 " << clock_source(clock, low, high, cml_edge_ps, still) << "\n";
        out << "v" << name << "n " << name << "n_src 0 " << clock_source(clock, high, low, cml_edge_ps, still) << "\n";
        out << "r" << name << "p " << name << "p_src " << name << "p 50\n";
        out << "r" << name << "n " << name << "n_src " << name << "n 50\n";
    }
}

void write_controls(std::ostream& out, const Options& options) {
    out << "\n* TAP CODES, MODE AND LOAD TRIM, ALL AT VDD LEVELS\n";
    out << "xtiehi code_high vddb 0 sg13g2_tiehi\n";
    out << "xtielo code_low vddb 0 sg13g2_tielo\n";
    const auto tie = [&](const std::string& pin, bool high) {
        out << "rtie_" << pin << " " << (high ? "code_high " : "code_low ") << pin << " 10\n";
    };
    for (const char* tap : {"pre", "main", "post"}) {
        const int code = static_cast<int>(options.number(tap));
        if (code < 0 || code > 63) throw std::runtime_error(std::string(tap) + " code outside 0 to 63");
        for (int bit = 0; bit < 6; ++bit) tie(tap + std::to_string(bit), (code >> bit) & 1);
    }
    tie("pd", options.number("pd", 0) != 0);
    const int trim = static_cast<int>(options.number("trim"));
    if (trim < 0 || trim > 63) throw std::runtime_error("trim code outside 0 to 63");
    for (int bit = 0; bit < 6; ++bit) tie("trim" + std::to_string(bit), (trim >> bit) & 1);

    out << "\n* HOST CURRENT\n";
    out << "vhost host 0 {vcc}\n";
    out << "iiref host iref 100u\n";
}

}  // namespace

int main(int argc, char** argv) {
    try {
        const Options options(argc, argv, 1);
        options.check_known({"order", "clocks", "frames", "pre", "main", "post", "trim", "pd", "spice", "bits", "still"});
        const bool still = options.number("still", 0) != 0;
        const BitOrder order = read_bit_order(options.text("order"));
        const std::vector<Clock> clocks = read_clocks(options.text("clocks"));
        const int frames = static_cast<int>(options.number("frames"));
        if (frames < 2 || frames > 1000) throw std::runtime_error("--frames must lie between 2 and 1000");
        const std::vector<int> serial_bits = prbs7(static_cast<std::size_t>(frames) * frame_bits);

        const std::string spice_path = options.text("spice");
        std::ofstream out(spice_path);
        if (!out) throw std::runtime_error("cannot write " + spice_path);
        out << "* Generated by build/bin/stimulus from " << options.text("order") << " and " << options.text("clocks")
            << "; PRBS-7 in serial order, " << frames << " frames" << (still ? ", every source held at its level at time zero" : "")
            << ".\n\n";
        write_data(out, serial_bits, order, find_clock(clocks, "data"), frames, still);
        write_clocks(out, clocks, still);
        write_controls(out, options);
        out.close();
        if (!out) throw std::runtime_error("cannot write " + spice_path);

        write_bits(options.text("bits"), serial_bits, "PRBS-7 (x^7 + x^6 + 1, state 0x7f) in serial order, 64 bits a frame");
        return 0;
    } catch (const std::exception& failure) {
        std::cerr << "stimulus failed: " << failure.what() << "\n";
        return 1;
    }
}
