#include "tables.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace jabrio {

namespace {

std::ifstream open_input(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open " + path);
    return in;
}

std::string trim(const std::string& text) {
    const auto first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos) return "";
    const auto last = text.find_last_not_of(" \t\r\n");
    return text.substr(first, last - first + 1);
}

bool is_blank_or_comment(const std::string& line) {
    const std::string text = trim(line);
    return text.empty() || text[0] == '#';
}

int parse_index(const std::string& text, const std::string& where) {
    const double value = parse_number(text, where);
    if (value != std::floor(value) || value < 0 || value > 1e6)
        throw std::runtime_error(where + ": '" + text + "' is not an index");
    return static_cast<int>(value);
}

}  // namespace

double parse_number(const std::string& text, const std::string& where) {
    const std::string word = trim(text);
    if (word.empty()) throw std::runtime_error(where + ": empty field where a number belongs");
    char* end = nullptr;
    errno = 0;
    const double value = std::strtod(word.c_str(), &end);
    if (errno != 0 || end != word.c_str() + word.size() || !std::isfinite(value))
        throw std::runtime_error(where + ": '" + word + "' is not a finite number");
    return value;
}

std::vector<std::string> split_fields(const std::string& line, char separator) {
    std::vector<std::string> fields;
    std::string field;
    std::istringstream stream(line);
    while (std::getline(stream, field, separator)) fields.push_back(trim(field));
    return fields;
}

BitOrder read_bit_order(const std::string& path) {
    auto in = open_input(path);
    std::string line;
    std::vector<std::string> header;
    BitOrder order;
    order.serial.assign(frame_bits, -1);
    order.bank.assign(frame_bits, '?');
    std::vector<bool> serial_used(frame_bits, false);
    int rows = 0;
    int number = 0;

    while (std::getline(in, line)) {
        ++number;
        if (is_blank_or_comment(line)) continue;
        const auto fields = split_fields(line, '\t');
        const std::string where = path + ":" + std::to_string(number);
        if (header.empty()) {
            header = fields;
            const std::vector<std::string> wanted = {"word_bit", "bank", "selector", "input", "serial"};
            if (header != wanted) throw std::runtime_error(where + ": header must be word_bit bank selector input serial");
            continue;
        }
        if (fields.size() != header.size()) throw std::runtime_error(where + ": expected 5 tab-separated fields");
        const int word_bit = parse_index(fields[0], where);
        const int serial = parse_index(fields[4], where);
        if (word_bit >= frame_bits || serial >= frame_bits) throw std::runtime_error(where + ": index beyond 63");
        if (order.serial[word_bit] >= 0) throw std::runtime_error(where + ": word bit listed twice");
        if (serial_used[serial]) throw std::runtime_error(where + ": serial position listed twice");
        if (fields[1] != "A" && fields[1] != "B") throw std::runtime_error(where + ": bank must be A or B");
        order.serial[word_bit] = serial;
        order.bank[word_bit] = fields[1][0];
        serial_used[serial] = true;
        ++rows;
    }
    if (rows != frame_bits) throw std::runtime_error(path + ": expected 64 rows, found " + std::to_string(rows));
    return order;
}

std::vector<Clock> read_clocks(const std::string& path) {
    auto in = open_input(path);
    std::string line;
    std::vector<Clock> clocks;
    bool header_seen = false;
    int number = 0;

    while (std::getline(in, line)) {
        ++number;
        if (is_blank_or_comment(line)) continue;
        const auto fields = split_fields(line, '\t');
        const std::string where = path + ":" + std::to_string(number);
        if (!header_seen) {
            if (fields.size() < 3 || fields[0] != "name" || fields[1] != "period_ps" || fields[2] != "delay_ps")
                throw std::runtime_error(where + ": header must be name period_ps delay_ps comment");
            header_seen = true;
            continue;
        }
        if (fields.size() < 3) throw std::runtime_error(where + ": expected name, period_ps, delay_ps");
        Clock clock{fields[0], parse_number(fields[1], where), parse_number(fields[2], where)};
        if (clock.period_ps < 0 || clock.delay_ps < 0) throw std::runtime_error(where + ": negative period or delay");
        for (const auto& other : clocks)
            if (other.name == clock.name) throw std::runtime_error(where + ": clock " + clock.name + " listed twice");
        clocks.push_back(clock);
    }
    if (!header_seen) throw std::runtime_error(path + ": no header");
    return clocks;
}

const Clock& find_clock(const std::vector<Clock>& clocks, const std::string& name) {
    for (const auto& clock : clocks)
        if (clock.name == name) return clock;
    throw std::runtime_error("clock table has no row " + name);
}

// x^7 + x^6 + 1, Fibonacci form, the new bit shifted in at the bottom
std::vector<int> prbs7(std::size_t count, unsigned state) {
    state &= 0x7f;
    if (state == 0) throw std::runtime_error("PRBS-7 state must not be zero");
    std::vector<int> bits(count);
    for (auto& bit : bits) {
        const unsigned next = ((state >> 6) ^ (state >> 5)) & 1u;
        state = ((state << 1) | next) & 0x7f;
        bit = static_cast<int>(next);
    }
    return bits;
}

std::vector<int> frame_word(const std::vector<int>& serial_bits, const BitOrder& order, int frame) {
    std::vector<int> word(frame_bits);
    for (int word_bit = 0; word_bit < frame_bits; ++word_bit) {
        const std::size_t index = static_cast<std::size_t>(frame) * frame_bits + static_cast<std::size_t>(order.serial[word_bit]);
        if (frame < 0 || index >= serial_bits.size()) throw std::runtime_error("frame beyond the stream");
        word[word_bit] = serial_bits[index];
    }
    return word;
}

std::vector<int> read_bits(const std::string& path) {
    auto in = open_input(path);
    std::vector<int> bits;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (is_blank_or_comment(line)) continue;
        for (char symbol : trim(line)) {
            if (symbol != '0' && symbol != '1')
                throw std::runtime_error(path + ":" + std::to_string(number) + ": bits must be 0 or 1");
            bits.push_back(symbol - '0');
        }
    }
    if (bits.empty()) throw std::runtime_error(path + ": no bits");
    return bits;
}

void write_bits(const std::string& path, const std::vector<int>& bits, const std::string& comment) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write " + path);
    out << "# " << comment << "\n";
    for (std::size_t index = 0; index < bits.size(); ++index) {
        out << (bits[index] ? '1' : '0');
        if ((index + 1) % frame_bits == 0) out << "\n";
    }
    if (bits.size() % frame_bits != 0) out << "\n";
    if (!out) throw std::runtime_error("cannot write " + path);
}

std::map<std::string, double> read_figures(const std::string& path) {
    auto in = open_input(path);
    std::map<std::string, double> figures;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (is_blank_or_comment(line)) continue;
        const auto equals = line.find('=');
        const std::string where = path + ":" + std::to_string(number);
        if (equals == std::string::npos) throw std::runtime_error(where + ": expected name = number");
        const std::string name = trim(line.substr(0, equals));
        if (name.empty()) throw std::runtime_error(where + ": expected name = number");
        figures[name] = parse_number(line.substr(equals + 1), where);
    }
    return figures;
}

double figure(const std::map<std::string, double>& figures, const std::string& name, const std::string& path) {
    const auto found = figures.find(name);
    if (found == figures.end()) throw std::runtime_error(path + ": no figure " + name);
    return found->second;
}

}  // namespace jabrio
