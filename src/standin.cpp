#include "options.hpp"
#include "tables.hpp"

#include <cstdio>
#include <exception>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

using namespace jabrio;

namespace {

std::string ports() {
    std::ostringstream text;
    for (int bit = 0; bit < frame_bits; ++bit) text << (bit < frame_bits / 2 ? "r" : "b") << bit << " ";
    text << "ck2c load ck2p ck2n ck4p ck4n ck8p ck8n iref";
    for (const char* bus : {"pre", "main", "post", "trim"})
        for (int bit = 0; bit < 6; ++bit) text << " " << bus << bit;
    text << " rref rcal_enable rcal_high pd padp padn vcc vdd vss";
    return text.str();
}

std::string bus(const std::string& prefix, int count) {
    std::ostringstream text;
    for (int bit = 0; bit < count; ++bit) text << (bit ? " " : "") << prefix << bit;
    return text.str();
}

void write(std::ostream& out, const BitOrder& order, const Options& options) {
    const double unit_ps = 62.5;
    const double frame_ps = unit_ps * frame_bits;
    const double phase0_ps = options.number("phase0", 2000);
    const double latency_ps = options.number("latency", 250);
    const double edge_ps = 20;

    out << "\n.subckt lane " << ports() << "\n";

    // The lane's groups, so that the bench reads the same sources. The loads sit in the driver group
    // and the vdd draw in the serialiser, and the other groups draw nothing.
    out << "\n* SUPPLY GROUPS\n";
    for (const char* net : {"vdd_bias", "vcc_serialiser", "vdd_serialiser", "vcc_clock8", "vcc_streams", "vdd_streams",
                            "vcc_predrivers", "vdd_predrivers", "vdd_dacs", "vcc_trim", "vdd_trim", "vcc_driver"}) {
        const std::string name = net;
        out << "vm_" << name << " " << name.substr(0, 3) << " " << name << " 0\n";
    }

    out << "\n* REGISTER OUTPUTS, R FOR BANK A AND BANK B FOR THE REST\n";
    out << "ain [";
    for (int bit = 0; bit < frame_bits; ++bit) out << (bit ? " " : "") << (order.bank[bit] == 'B' ? "b" : "r") << bit;
    out << "] [" << bus("dd", frame_bits) << "] standin_adc\n";
    out << "aout [" << bus("dd", frame_bits) << "] [" << bus("q", frame_bits) << "] standin_dac\n";

    out << "\n* ONE WINDOW PER SERIAL POSITION\n";
    for (int position = 0; position < frame_bits; ++position) {
        const double start = phase0_ps + latency_ps + position * unit_ps - edge_ps / 2;
        out << "vw" << position << " w" << position << " vss PULSE(0 1 " << start << "p " << edge_ps << "p " << edge_ps << "p "
            << unit_ps - edge_ps << "p " << frame_ps << "p)\n";
    }

    // pre carries the next bit and post the previous one, so their windows sit one UI either side
    out << "\n* MAIN, PRE AND POST STREAMS\n";
    const std::vector<std::pair<std::string, int>> streams = {{"main", 0}, {"pre", -1}, {"post", 1}};
    // One small source a bit summed in a 1 ohm resistor, because a single 64-term expression is slow to load
    for (const auto& [name, shift] : streams) {
        for (int bit = 0; bit < frame_bits; ++bit) {
            const int window = (order.serial[bit] + shift + frame_bits) % frame_bits;
            out << "b" << name << bit << " vss " << name << " i=v(q" << bit << ")*v(w" << window << ")\n";
        }
        out << "r" << name << " " << name << " vss 1\n";
    }

    out << "\n* TAP CURRENTS FROM THE CODE PINS, ONE VOLT PER AMPERE\n";
    const std::vector<std::pair<std::string, double>> taps = {{"main", 20e-3 / 63}, {"pre", 4e-3 / 63}, {"post", 6e-3 / 63}};
    for (const auto& [name, lsb] : taps) {
        out << "bi" << name << " i" << name << " vss v=" << lsb << "*(";
        for (int bit = 0; bit < 6; ++bit)
            out << (bit ? " + " : "") << (1 << bit) << "*u(v(" << name << bit << ")-0.5*v(vdd))";
        out << ")\n";
    }

    // main steers its current to padn for a one, pre and post to padp, so the taps subtract
    out << "\n* OUTPUT PAIR\n";
    out << "bp padp vss i=v(imain)*(1-v(main)) + v(ipre)*v(pre) + v(ipost)*v(post)\n";
    out << "bn padn vss i=v(imain)*v(main) + v(ipre)*(1-v(pre)) + v(ipost)*(1-v(post))\n";
    out << "rloadp vcc_driver padp 50\n";
    out << "rloadn vcc_driver padn 50\n";
    out << "cpadp padp vss 300f\n";
    out << "cpadn padn vss 300f\n";

    out << "\n* PIN LOADS\n";
    out << "rck2 ck2p ck2n 100\n";
    out << "rck4 ck4p ck4n 100\n";
    out << "rck8 ck8p ck8n 100\n";
    out << "riref iref vss 5k\n";
    out << "rrref rref vss 2meg\n";
    out << "rrcal_high rcal_high vss 1meg\n";
    out << "rvdd vdd_serialiser vss 1.2k\n";

    // Its only lv device has vdd across gate and the rest, so the bench's lv stress reads exactly vdd
    out << "\n* LV DEVICE\n";
    out << "xmlv vss vdd_serialiser vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u\n";

    out << "\n.model standin_adc adc_bridge(in_low=0.55 in_high=0.65)\n";
    out << ".model standin_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)\n";
    out << ".ends lane\n";
}

}  // namespace

int main(int argc, char** argv) {
    try {
        const Options options(argc, argv, 1);
        options.check_known({"order", "phase0", "latency", "out"});
        const std::string order_path = options.text("order");
        const BitOrder order = read_bit_order(order_path);

        const std::string out_path = options.text("out");
        std::ofstream out(out_path);
        if (!out) throw std::runtime_error("cannot write " + out_path);
        out << "* Generated by build/bin/standin from " << order_path
            << "; behavioural stand-in for the lane, for bench development only.\n";
        write(out, order, options);
        out.close();
        if (!out) throw std::runtime_error("cannot write " + out_path);
        return 0;
    } catch (const std::exception& failure) {
        std::cerr << "standin failed: " << failure.what() << "\n";
        return 1;
    }
}
