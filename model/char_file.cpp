#include "char_file.hpp"

#include "tables.hpp"

#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace jabrio {

namespace {

std::vector<std::string> words(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field) fields.push_back(field);
    return fields;
}

void check_codes(const Section& section, const std::string& where) {
    const auto codes = section.column("code");
    if (codes.size() != 64) throw std::runtime_error(where + " holds " + std::to_string(codes.size()) + " rows, expected 64");
    for (std::size_t code = 0; code < codes.size(); ++code)
        if (codes[code] != static_cast<double>(code))
            throw std::runtime_error(where + " row " + std::to_string(code) + " is code " + std::to_string(codes[code]) +
                                     ", expected codes 0 to 63 in order");
}

}  // namespace

std::vector<double> Section::column(const std::string& name) const {
    for (std::size_t index = 0; index < columns.size(); ++index) {
        if (columns[index] != name) continue;
        std::vector<double> values;
        for (const auto& row : rows) values.push_back(row[index]);
        return values;
    }
    throw std::runtime_error("no column " + name);
}

const Section& CharFile::section(const std::string& name) const {
    const auto found = sections.find(name);
    if (found == sections.end()) throw std::runtime_error(path + " has no [" + name + "] section");
    if (found->second.rows.empty()) throw std::runtime_error(path + " has an empty [" + name + "] section");
    return found->second;
}

double CharFile::scalar(const std::string& name) const {
    return parse_number(word(name), path + " " + name);
}

std::string CharFile::word(const std::string& name) const {
    const auto found = scalars.find(name);
    if (found == scalars.end()) throw std::runtime_error(path + " has no " + name + " line");
    return found->second;
}

CharFile read_char_file(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open " + path);
    CharFile file;
    file.path = path;
    Section* current = nullptr;
    std::string line;
    int number = 0;

    while (std::getline(in, line)) {
        ++number;
        const std::string where = path + ":" + std::to_string(number);
        const auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        auto fields = words(line);
        if (fields.empty()) continue;

        // SECTION LINE
        if (fields[0].front() == '[') {
            const auto close = fields[0].find(']');
            if (close == std::string::npos || close + 1 != fields[0].size() || close < 2)
                throw std::runtime_error(where + ": garbled section name " + fields[0]);
            const std::string name = fields[0].substr(1, close - 1);
            if (file.sections.count(name)) throw std::runtime_error(where + ": section [" + name + "] given twice");
            if (fields.size() < 2) throw std::runtime_error(where + ": section [" + name + "] names no columns");
            current = &file.sections[name];
            current->columns.assign(fields.begin() + 1, fields.end());
            continue;
        }

        // SCALAR OR ROW
        if (current == nullptr) {
            if (fields.size() != 2) throw std::runtime_error(where + ": expected a name and a value");
            if (!file.scalars.emplace(fields[0], fields[1]).second)
                throw std::runtime_error(where + ": " + fields[0] + " given twice");
            continue;
        }
        if (fields.size() != current->columns.size())
            throw std::runtime_error(where + ": " + std::to_string(fields.size()) + " fields, expected " +
                                     std::to_string(current->columns.size()));
        std::vector<double> row;
        for (const auto& field : fields) row.push_back(parse_number(field, where));
        current->rows.push_back(row);
    }
    return file;
}

std::vector<int> rcal_table(const CharFile& file) {
    const Section& section = file.section("rcal");
    check_codes(section, file.path + " [rcal]");
    std::vector<int> high;
    for (double value : section.column("high")) {
        if (value != 0 && value != 1) throw std::runtime_error(file.path + " [rcal] high must be 0 or 1");
        high.push_back(static_cast<int>(value));
    }
    return high;
}

DacTable dac_table(const CharFile& file) {
    const Section& section = file.section("dac");
    check_codes(section, file.path + " [dac]");
    DacTable table{section.column("pre_ma"), section.column("main_ma"), section.column("post_ma")};
    for (const auto* column : {&table.pre_ma, &table.main_ma, &table.post_ma})
        for (std::size_t code = 1; code < column->size(); ++code)
            if (!((*column)[code] > (*column)[code - 1]))
                throw std::runtime_error(file.path + " [dac] current does not rise at code " + std::to_string(code));
    return table;
}

OutputImpedance output_impedance(const CharFile& file) {
    const Section& section = file.section("zout");
    OutputImpedance table{section.column("frequency_hz"), section.column("resistance_ohm"), section.column("reactance_ohm")};
    if (table.frequency.size() < 4) throw std::runtime_error(file.path + " [zout] needs at least 4 rows");
    for (std::size_t row = 0; row < table.frequency.size(); ++row) {
        if (row && !(table.frequency[row] > table.frequency[row - 1]))
            throw std::runtime_error(file.path + " [zout] frequencies must rise");
        if (!(table.resistance[row] > 0)) throw std::runtime_error(file.path + " [zout] resistance must be positive");
    }
    if (table.frequency.front() <= 0) throw std::runtime_error(file.path + " [zout] starts at a frequency of 0 or less");
    return table;
}

namespace {

PulseSet pulse_section(const CharFile& file, const std::string& name) {
    const Section& section = file.section(name);
    const auto time = section.column("time_ps");
    PulseSet pulses;
    pulses.first_ps = static_cast<int>(std::lround(time.front()));
    for (std::size_t row = 0; row < time.size(); ++row)
        if (std::fabs(time[row] - pulses.first_ps - static_cast<double>(row)) > 1e-6)
            throw std::runtime_error(file.path + " [" + name + "] row " + std::to_string(row) + " breaks the 1 ps grid");
    if (time.front() > -100 || time.back() < 1500)
        throw std::runtime_error(file.path + " [" + name + "] must span -100 to 1500 ps");
    const char* names[3][2] = {{"pre_even", "pre_odd"}, {"main_even", "main_odd"}, {"post_even", "post_odd"}};
    for (int tap = 0; tap < 3; ++tap)
        for (int slot = 0; slot < 2; ++slot) pulses.wave[tap][slot] = section.column(names[tap][slot]);
    return pulses;
}

}  // namespace

PulseSet pulse_set(const CharFile& file) { return pulse_section(file, "pulse"); }

std::vector<CodedPulses> pulse_sets(const CharFile& file) {
    if (!file.has_section("pulse_codes")) {
        for (const auto& entry : file.sections)
            if (entry.first.rfind("pulse_", 0) == 0)
                throw std::runtime_error(file.path + " has [" + entry.first + "] but no [pulse_codes]");
        CodedPulses only;
        only.pulses = pulse_set(file);
        return {only};
    }

    // CODE SETS
    const Section& section = file.section("pulse_codes");
    const auto numbers = section.column("set");
    const std::vector<double> codes[3] = {section.column("pre"), section.column("main"), section.column("post")};
    std::vector<CodedPulses> sets;
    for (std::size_t row = 0; row < numbers.size(); ++row) {
        if (numbers[row] != static_cast<double>(row))
            throw std::runtime_error(file.path + " [pulse_codes] row " + std::to_string(row) + " must be set " +
                                     std::to_string(row));
        CodedPulses set;
        for (int tap = 0; tap < 3; ++tap) {
            const double code = codes[tap][row];
            if (code != std::floor(code) || code < 0 || code > 63)
                throw std::runtime_error(file.path + " [pulse_codes] set " + std::to_string(row) + " has no 6-bit code");
            set.codes[tap] = static_cast<int>(code);
        }
        set.pulses = pulse_section(file, row == 0 ? "pulse" : "pulse_" + std::to_string(row));
        if (!sets.empty() && (set.pulses.first_ps != sets.front().pulses.first_ps ||
                              set.pulses.wave[0][0].size() != sets.front().pulses.wave[0][0].size()))
            throw std::runtime_error(file.path + " pulse set " + std::to_string(row) + " is not on the grid of [pulse]");
        sets.push_back(set);
    }

    // Every [pulse_N] must have its row.
    for (const auto& entry : file.sections) {
        const std::string& name = entry.first;
        if (name.rfind("pulse_", 0) != 0 || name == "pulse_codes") continue;
        const std::string number = name.substr(6);
        if (number.empty() || number.find_first_not_of("0123456789") != std::string::npos ||
            std::stoul(number) == 0 || std::stoul(number) >= sets.size())
            throw std::runtime_error(file.path + " [" + name + "] has no row in [pulse_codes]");
    }
    return sets;
}

}  // namespace jabrio
