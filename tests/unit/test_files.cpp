#include "check.hpp"
#include "link.hpp"
#include "tables.hpp"
#include "waveform.hpp"

#include <cstdlib>
#include <fstream>
#include <string>
#include <sys/wait.h>

using namespace jabrio;

namespace {

const std::string cases = "tests/cases/";
const std::string scratch = "build/tests/scratch-";

std::string write(const std::string& name, const std::string& text) {
    const std::string path = scratch + name;
    std::ofstream(path) << text;
    return path;
}

int status_of(const std::string& command) {
    const int status = std::system((command + " > /dev/null 2>&1").c_str());
    return WIFEXITED(status) ? WEXITSTATUS(status) : 128;
}

}  // namespace

// PRBS AND BIT ORDER

TEST_CASE(prbs7_recurrence_and_period) {
    const auto bits = prbs7(400);
    for (std::size_t index = 7; index < bits.size(); ++index)
        check::expect(bits[index] == (bits[index - 6] ^ bits[index - 7]), "x^7 + x^6 + 1 broken at " + std::to_string(index));
    int ones = 0;
    for (std::size_t index = 0; index < 127; ++index) ones += bits[index];
    check::expect(ones == 64, "ones in a period " + std::to_string(ones));
    check::expect(repeat_period(bits) == 127, "period " + std::to_string(repeat_period(bits)));
}

TEST_CASE(project_bit_order_reads) {
    const BitOrder order = read_bit_order("lane/bit_order.tsv");
    std::vector<int> seen(64, 0);
    for (int serial : order.serial) ++seen.at(static_cast<std::size_t>(serial));
    for (int count : seen) check::expect(count == 1, "serial positions are not a permutation");
}

TEST_CASE(frame_word_follows_the_table) {
    BitOrder order = read_bit_order("lane/bit_order.tsv");
    std::swap(order.serial[3], order.serial[40]);
    const auto serial_bits = prbs7(3 * 64);
    const auto word = frame_word(serial_bits, order, 2);
    for (int word_bit = 0; word_bit < 64; ++word_bit)
        check::expect(word[static_cast<std::size_t>(word_bit)] ==
                          serial_bits[static_cast<std::size_t>(128 + order.serial[static_cast<std::size_t>(word_bit)])],
                      "word bit " + std::to_string(word_bit));
    check::throws([&] { frame_word(serial_bits, order, 3); }, "a frame beyond the stream");
}

TEST_CASE(bad_bit_orders_fail) {
    check::throws([] { read_bit_order(cases + "bench-order-duplicate.tsv"); }, "a serial position listed twice");
    check::throws([] { read_bit_order(cases + "bench-order-short.tsv"); }, "a table of 63 rows");
    check::throws([] { read_bit_order(cases + "bench-absent.tsv"); }, "a missing table");
}

TEST_CASE(clock_table_reads) {
    const auto clocks = read_clocks("benches/lane_clocks.tsv");
    for (const char* name : {"clkh", "data", "ck2c", "load", "ck2", "ck4", "ck8"}) find_clock(clocks, name);
    check::near(find_clock(clocks, "clkh").period_ps, 4000, 0, "clkh period");
    check::near(find_clock(clocks, "ck8").period_ps, 125, 0, "ck8 period");
    check::throws([] { read_clocks(cases + "bench-clocks-garbled.tsv"); }, "a garbled clock table");
}

// WAVEFORM FILES

TEST_CASE(waveform_reads_and_interpolates) {
    const std::string path = write("wave.txt", " time vfar\n 0 0\n 1e-12 0.5\n 2e-12 -0.5\n");
    const Trace wave = trace(read_columns(path, {"vfar"}), "vfar");
    check::near(wave.at(0.5e-12), 0.25, 1e-12, "value at 0.5 ps");
    check::near(wave.at(1.75e-12), -0.25, 1e-12, "value at 1.75 ps");
    check::throws([&] { wave.at(3e-12); }, "a sample after the record");
}

TEST_CASE(missing_or_garbled_waveforms_fail) {
    check::throws([] { read_columns(cases + "bench-absent.txt", {"vfar"}); }, "a missing file");
    check::throws([] { read_columns(cases + "bench-wave-garbled.txt", {"vfar"}); }, "a garbled number");
    check::throws([] { read_columns(cases + "bench-wave-ragged.txt", {"vfar"}); }, "a short row");
    check::throws([] { read_columns(cases + "bench-wave-backwards.txt", {"vfar"}); }, "time running back");
    check::throws([] { read_columns(cases + "bench-wave-ragged.txt", {"vnear"}); }, "a missing column");
    check::throws([] { read_columns(write("empty.txt", ""), {"vfar"}); }, "an empty file");
}

TEST_CASE(bits_files) {
    check::expect(read_bits(write("bits.txt", "# sent\n0110\n10\n")) == std::vector<int>({0, 1, 1, 0, 1, 0}), "bits read back");
    check::throws([] { read_bits(write("bits-garbled.txt", "0120\n")); }, "a garbled bit");
}

TEST_CASE(cpu_times) {
    check::near(cpu_seconds(write("times.txt", "0m0.001s 0m0.002s\n2m3.500s 0m1.250s\n")), 124.75, 1e-9, "CPU seconds");
    check::throws([] { cpu_seconds(write("times-garbled.txt", "0m0.001s 0m0.002s\nlots\n")); }, "a garbled times file");
    check::throws([] { cpu_seconds(write("times-short.txt", "0m0.001s 0m0.002s\n")); }, "a times file of one line");
}

// TOOL EXIT STATUS

TEST_CASE(measure_fails_on_bad_input) {
    const std::string bits = write("tool-bits.txt", std::string(512, '1'));
    check::expect(status_of("build/bin/measure eye --wave " + cases + "bench-absent.txt --bits " + bits) != 0, "missing wave");
    check::expect(status_of("build/bin/measure eye --wave " + cases + "bench-wave-garbled.txt --bits " + bits) != 0, "garbled wave");
    check::expect(status_of("build/bin/measure energy --wave " + cases + "bench-wave-garbled.txt") != 0, "garbled supply");
    check::expect(status_of("build/bin/measure report --long " + cases + "bench-absent.txt") != 0, "missing report inputs");
    check::expect(status_of("build/bin/measure eye --wave") != 0, "an option without its value");
}

TEST_CASE(measure_fails_on_a_short_record) {
    const std::string path = write("short-wave.txt", " time vfar\n 0 0.1\n 10e-9 0.1\n");
    const std::string bits = write("short-bits.txt", "0101\n");
    check::expect(status_of("build/bin/measure eye --wave " + path + " --bits " + bits + " --stop 28e-9") != 0,
                  "a record that ends before the stop time");
}

int main() { return check::run("files"); }

// EXTRACTED CELL

TEST_CASE(extracted_wiring_counts_only_the_cell) {
    const Wiring amux = extracted_wiring(cases + "netlist-amux-extracted.sp", "amux");
    check::expect(amux.capacitors == 3, "amux wiring capacitors " + std::to_string(amux.capacitors));
    check::near(amux.farads, 21e-15, 1e-20, "amux wiring");
    check::near(extracted_wiring(cases + "netlist-amux-extracted.sp", "AMUX").farads, 21e-15, 1e-20, "amux named in capitals");
}

TEST_CASE(extracted_wiring_refuses_the_schematic) {
    check::throws([] { extracted_wiring(cases + "netlist-amux-schematic.sp", "amux"); }, "a schematic with wire estimates");
    check::throws([] { extracted_wiring(cases + "netlist-amux-bare.sp", "amux"); }, "a schematic without wire estimates");
    check::throws([] { extracted_wiring(cases + "netlist-amux-extracted.sp", "latch"); }, "a cell with an estimate beside its wiring");
    check::throws([] { extracted_wiring(cases + "netlist-amux-extracted.sp", "ckbuf"); }, "a cell that is not there");
    check::throws([] { extracted_wiring(cases + "netlist-amux-garbled.sp", "amux"); }, "a capacitor with no value");
    check::throws([] { extracted_wiring(cases + "netlist-no-such-file.sp", "amux"); }, "a missing netlist");
    const std::string twice = write("amux-twice.sp", ".subckt amux a b\nCw0 a b 1e-15\n.ends\n.subckt amux a b\nCw0 a b 1e-15\n.ends\n");
    check::throws([&] { extracted_wiring(twice, "amux"); }, "a cell defined twice");
    const std::string open = write("amux-open.sp", ".subckt amux a b\nCw0 a b 1e-15\n");
    check::throws([&] { extracted_wiring(open, "amux"); }, "a cell with no .ends");
}
