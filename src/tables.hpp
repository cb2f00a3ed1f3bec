#pragma once

#include <map>
#include <string>
#include <vector>

namespace jabrio {

constexpr int frame_bits = 64;

struct BitOrder {
    std::vector<int> serial;  // serial position of each word bit
    std::vector<char> bank;   // 'A' or 'B' for each word bit
};

struct Clock {
    std::string name;
    double period_ps = 0;  // 0 for a single edge
    double delay_ps = 0;
};

BitOrder read_bit_order(const std::string& path);
std::vector<Clock> read_clocks(const std::string& path);
const Clock& find_clock(const std::vector<Clock>& clocks, const std::string& name);

std::vector<int> prbs7(std::size_t count, unsigned state = 0x7f);
std::vector<int> frame_word(const std::vector<int>& serial_bits, const BitOrder& order, int frame);

std::vector<int> read_bits(const std::string& path);
void write_bits(const std::string& path, const std::vector<int>& bits, const std::string& comment);

std::map<std::string, double> read_figures(const std::string& path);
double figure(const std::map<std::string, double>& figures, const std::string& name, const std::string& path);

double parse_number(const std::string& text, const std::string& where);
std::vector<std::string> split_fields(const std::string& line, char separator);

}  // namespace jabrio
