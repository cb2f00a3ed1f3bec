#include "options.hpp"
#include "tables.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <exception>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

using namespace jabrio;

namespace {

constexpr double cmos_edge_ps = 30;
constexpr double cml_edge_ps = 15;

// A CMOS pin is driven by a ramp behind a resistor, as its kit cell drives it at the bench's corner.
// The drive table holds, for each pin, the ramp's 50% time after its table edge and its 0 to 100%
// width for each edge, and the resistance, all fitted so that the ramp behind the resistor puts
// the kit cell's measured delay and 20-80% edge on the pin's own load.
struct Drive {
    double rise_delay_ps;
    double fall_delay_ps;
    double rise_edge_ps;  // 0 to 100%
    double fall_edge_ps;
    double ohms;
};

using Drives = std::map<std::string, Drive>;

// register_a follows the rising clkh edge and register_b the falling one.
const std::vector<std::string> driven_pins = {"register_a", "register_b", "ck2c", "load"};

Drives read_drives(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open " + path);
    const std::vector<std::string> wanted = {"pin", "rise_delay_ps", "fall_delay_ps", "rise_edge_ps", "fall_edge_ps", "ohms"};
    Drives drives;
    bool header_seen = false;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        const std::string where = path + ":" + std::to_string(number);
        if (line.empty() || line[0] == '#') continue;
        const auto fields = split_fields(line, '\t');
        if (!header_seen) {
            if (fields != wanted) throw std::runtime_error(where + ": header must be " + "pin rise_delay_ps fall_delay_ps rise_edge_ps fall_edge_ps ohms");
            header_seen = true;
            continue;
        }
        if (fields.size() != wanted.size()) throw std::runtime_error(where + ": expected " + std::to_string(wanted.size()) + " fields");
        if (std::find(driven_pins.begin(), driven_pins.end(), fields[0]) == driven_pins.end())
            throw std::runtime_error(where + ": no pin " + fields[0]);
        if (drives.count(fields[0])) throw std::runtime_error(where + ": pin " + fields[0] + " given twice");
        const Drive drive{parse_number(fields[1], where), parse_number(fields[2], where), parse_number(fields[3], where),
                          parse_number(fields[4], where), parse_number(fields[5], where)};
        if (drive.rise_edge_ps <= 0 || drive.fall_edge_ps <= 0 || drive.ohms <= 0)
            throw std::runtime_error(where + ": edges and resistance must be positive");
        drives[fields[0]] = drive;
    }
    for (const auto& pin : driven_pins)
        if (!drives.count(pin)) throw std::runtime_error(path + ": no drive for " + pin);
    return drives;
}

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

// Each selector input follows its register bank's clkh edge: R takes word f on the rising edge of
// frame f and bank B copies R's high half on the falling edge after it. Both hold word 0 at time zero.
void write_register(std::ostream& out, const std::vector<int>& serial_bits, const BitOrder& order, const Clock& clkh, int frames,
                    bool still, const Drives& drives) {
    out << "* REGISTER OUTPUTS, AS FROM SG13G2_DFRBPQ_1 BEHIND ITS CLKH BUFFER\n";
    std::vector<std::vector<int>> words;
    for (int frame = 0; frame < frames; ++frame) words.push_back(frame_word(serial_bits, order, frame));
    for (int word_bit = 0; word_bit < frame_bits; ++word_bit) {
        const bool bank_a = order.bank[static_cast<std::size_t>(word_bit)] == 'A';
        const Drive& drive = drives.at(bank_a ? "register_a" : "register_b");
        const double edge_ps = clkh.delay_ps + (bank_a ? 0 : clkh.period_ps / 2);
        const auto level = [](int bit) { return bit ? std::string("{vdd}") : std::string("0"); };
        const auto bit_of = [&](int frame) { return words[static_cast<std::size_t>(frame)][static_cast<std::size_t>(word_bit)]; };
        const std::string pin = (bank_a ? "r" : "b") + std::to_string(word_bit);
        if (still) {
            out << "v" << pin << " " << pin << "_src " << (bit_of(0) ? "vddb" : "0") << " 0\n";
            drive_resistor(out, pin, drive);
            continue;
        }
        std::ostringstream points;
        points << "0 " << level(bit_of(0));
        for (int frame = 1; frame < frames; ++frame) {
            if (bit_of(frame) == bit_of(frame - 1)) continue;
            points << " " << buffered_edge(edge_ps + frame * clkh.period_ps, bit_of(frame) != 0, drive);
        }
        out << "v" << pin << " " << pin << "_src 0 PWL(" << points.str() << ")\n";
        drive_resistor(out, pin, drive);
    }
}

// Inputs of the kit cells that the drive bench measures: each data pin of the register, clkh, ck2c
// and load as ideal 30 ps ramps at their table times, for the kit buffers in the bench deck.
void write_kit_inputs(std::ostream& out, const std::vector<int>& serial_bits, const BitOrder& order, const std::vector<Clock>& clocks,
                      int frames) {
    out << "* REGISTER DATA, CLKH, CK2C AND LOAD AT THE KIT BUFFERS' INPUTS\n";
    const Clock& data = find_clock(clocks, "data");
    std::vector<std::vector<int>> words;
    for (int frame = 0; frame < frames; ++frame) words.push_back(frame_word(serial_bits, order, frame));
    const auto level = [](int bit) { return bit ? std::string("{vdd}") : std::string("0"); };
    for (int word_bit = 0; word_bit < frame_bits; ++word_bit) {
        std::ostringstream points;
        points << "0 " << level(words[0][static_cast<std::size_t>(word_bit)]);
        for (int frame = 1; frame < frames; ++frame) {
            const int bit = words[static_cast<std::size_t>(frame)][static_cast<std::size_t>(word_bit)];
            if (bit == words[static_cast<std::size_t>(frame - 1)][static_cast<std::size_t>(word_bit)]) continue;
            const double middle = data.delay_ps + (frame - 1) * data.period_ps;
            points << " " << spice_time(middle - cmos_edge_ps / 2) << " " << level(!bit) << " " << spice_time(middle + cmos_edge_ps / 2)
                   << " " << level(bit);
        }
        out << "vd" << word_bit << " d" << word_bit << "_in 0 PWL(" << points.str() << ")\n";
    }
    for (const char* name : {"clkh", "ck2c"})
        out << "v" << name << " " << name << "_in 0 " << pulse(find_clock(clocks, name), "0", "{vdd}", cmos_edge_ps) << "\n";
    const Clock& load = find_clock(clocks, "load");
    out << "vload load_in 0 PWL(0 {vdd} " << spice_time(load.delay_ps - cmos_edge_ps / 2) << " {vdd} "
        << spice_time(load.delay_ps + cmos_edge_ps / 2) << " 0)\n";
}

// A held CML clock pin sits at its level on the host's clock supply, which is the lane's vcc, so
// it follows vcc up at power-up.
void cml_source(std::ostream& out, const std::string& name, const Clock& clock, bool high_first, bool still) {
    const std::string low = "{vcc-0.6}", high = "{vcc}";
    if (!still)
        out << "v" << name << " " << name << "_src 0 " << pulse(clock, high_first ? high : low, high_first ? low : high, cml_edge_ps) << "\n";
    else if (high_first)
        out << "v" << name << " " << name << "_src vcc_lane 0\n";
    else
        out << "b" << name << " " << name << "_src 0 V = max(v(vcc_lane) - 0.6, 0)\n";
}

void write_clocks(std::ostream& out, const std::vector<Clock>& clocks, bool still, const Drives& drives) {
    // ck2c keeps its kit buffer at the corner: at ss its edges fill most of the 500 ps period and
    // the ring's and flip-flops' input current sets its crossings, which a ramp behind a resistor
    // does not follow. The buffer sits on the bench's vddb with the tie cells.
    out << "\n* CK2C FROM ITS SG13G2_BUF_4 AND LOAD AS FROM SG13G2_BUF_2\n";
    const Clock& ck2c = find_clock(clocks, "ck2c");
    out << "vck2c ck2c_in 0 " << (still ? std::string("0") : pulse(ck2c, "0", "{vdd}", cmos_edge_ps)) << "\n";
    out << "xbck2c ck2c ck2c_in vddb 0 sg13g2_buf_4\n";

    const Clock& load = find_clock(clocks, "load");
    if (load.period_ps != 0 || load.delay_ps < cmos_edge_ps) throw std::runtime_error("load must be a single falling edge");
    if (still)
        out << "vload load_src vddb 0\n";
    else
        out << "vload load_src 0 PWL(0 {vdd} " << buffered_edge(load.delay_ps, false, drives.at("load")) << ")\n";
    drive_resistor(out, "load", drives.at("load"));

    // Each pair swings 0.6 V differential around vcc - 0.3 V, the centre tap of the pin termination,
    // so no DC current flows between the source and the lane.
    out << "\n* CML CLOCKS, DIFFERENTIAL BEHIND 50 OHM A SIDE\n";
    for (const char* name : {"ck2", "ck4", "ck8"}) {
        const Clock& clock = find_clock(clocks, name);
        cml_source(out, std::string(name) + "p", clock, false, still);
        cml_source(out, std::string(name) + "n", clock, true, still);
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

    // The replica is off through the data run, as in mission mode. Its output sees the input of the
    // logic's synchroniser, a kit cell's input here, and the reference resistor goes to the host's vcc.
    out << "\n* CALIBRATION REPLICA OFF, REFERENCE RESISTOR TO VCC\n";
    tie("rcal_enable", false);
    out << "xrcal_high rcal_sync rcal_high vddb 0 sg13g2_buf_1\n";
    out << "rref host rref 1k\n";

    // The deck sets the host's supply node. The host's source gives 100 uA down to 0.2 V of
    // headroom (99.5 %) and nothing at none, so iref cannot rise above the host's supply at power-up.
    out << "\n* HOST CURRENT, 0.2 V COMPLIANCE BELOW THE HOST SUPPLY\n";
    out << "biref host iref I = 100u * tanh(max(v(host, iref), 0) / 0.067)\n";
}

}  // namespace

int main(int argc, char** argv) {
    try {
        const Options options(argc, argv, 1);
        options.check_known({"order", "clocks", "drives", "frames", "pre", "main", "post", "trim", "pd", "spice", "bits", "still", "kit"});
        const bool still = options.number("still", 0) != 0;
        const BitOrder order = read_bit_order(options.text("order"));
        const std::vector<Clock> clocks = read_clocks(options.text("clocks"));
        const int frames = static_cast<int>(options.number("frames"));
        if (frames < 2 || frames > 1000) throw std::runtime_error("--frames must lie between 2 and 1000");
        const std::vector<int> serial_bits = prbs7(static_cast<std::size_t>(frames) * frame_bits);

        if (options.number("kit", 0) != 0) {
            const std::string spice_path = options.text("spice");
            std::ofstream out(spice_path);
            out << "* Generated by build/bin/stimulus from " << options.text("order") << " and " << options.text("clocks") << "; PRBS-7 in serial order, "
                << frames << " frames, ideal inputs of the kit cells.\n\n";
            write_kit_inputs(out, serial_bits, order, clocks, frames);
            out.close();
            if (!out) throw std::runtime_error("cannot write " + spice_path);
            return 0;
        }
        const Drives drives = read_drives(options.text("drives"));

        const std::string spice_path = options.text("spice");
        std::ofstream out(spice_path);
        if (!out) throw std::runtime_error("cannot write " + spice_path);
        out << "* Generated by build/bin/stimulus from " << options.text("order") << ", " << options.text("clocks") << " and "
            << options.text("drives")
            << "; PRBS-7 in serial order, " << frames << " frames" << (still ? ", every source held at its level at time zero" : "")
            << ".\n\n";
        write_register(out, serial_bits, order, find_clock(clocks, "clkh"), frames, still, drives);
        write_clocks(out, clocks, still, drives);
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
