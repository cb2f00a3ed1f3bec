#pragma once

#include <map>
#include <string>
#include <vector>

namespace jabrio {

// Named columns of one bracketed section
struct Section {
    std::vector<std::string> columns;
    std::vector<std::vector<double>> rows;
    std::vector<double> column(const std::string& name) const;
};

struct CharFile {
    std::string path;
    std::map<std::string, std::string> scalars;
    std::map<std::string, Section> sections;

    bool has_section(const std::string& name) const { return sections.count(name) > 0; }
    const Section& section(const std::string& name) const;
    double scalar(const std::string& name) const;
    std::string word(const std::string& name) const;
};

CharFile read_char_file(const std::string& path);

// Comparator output against trim code, 64 entries
std::vector<int> rcal_table(const CharFile& file);

struct DacTable {
    std::vector<double> pre_ma;
    std::vector<double> main_ma;
    std::vector<double> post_ma;
};

DacTable dac_table(const CharFile& file);

struct OutputImpedance {
    std::vector<double> frequency;
    std::vector<double> resistance;
    std::vector<double> reactance;
};

OutputImpedance output_impedance(const CharFile& file);

enum Tap { pre_tap = 0, main_tap = 1, post_tap = 2 };

// Pulse into 50 ohm per side, mV per mA, 1 ps steps from first_ps
struct PulseSet {
    int first_ps = 0;
    std::vector<double> wave[3][2];  // [tap][even, odd]
};

PulseSet pulse_set(const CharFile& file);

// Pulses of one run at a set of tap codes, per mA of each tap's DAC current at its code
struct CodedPulses {
    int codes[3] = {-1, -1, -1};  // pre, main, post; -1 when the file names no codes
    PulseSet pulses;
};

// [pulse] alone, or [pulse] and [pulse_N] at the codes of the [pulse_codes] rows, set 0 first
std::vector<CodedPulses> pulse_sets(const CharFile& file);

}  // namespace jabrio
