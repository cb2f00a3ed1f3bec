#pragma once

#include "tables.hpp"

#include <algorithm>
#include <cctype>
#include <map>
#include <set>
#include <cmath>
#include <complex>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace jabrio {

// Header only, because the tool and its unit test share it without a library object.

// NUMERIC TABLES
// Rows of whitespace-separated numbers, as ngspice's wrdata writes them. A row that is not
// all numbers, or of another width, is an error.
inline std::vector<std::vector<double>> read_numeric_table(const std::string& path, std::size_t columns) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("cannot open " + path);
    std::vector<std::vector<double>> rows;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        std::istringstream fields(line);
        std::vector<double> row;
        std::string field;
        while (fields >> field) row.push_back(parse_number(field, path + " line " + std::to_string(number)));
        if (row.empty()) continue;
        if (row.size() != columns)
            throw std::runtime_error(path + " line " + std::to_string(number) + " has " + std::to_string(row.size()) +
                                     " columns, " + std::to_string(columns) + " expected");
        rows.push_back(row);
    }
    if (rows.empty()) throw std::runtime_error(path + " holds no rows");
    return rows;
}

// OUTPUT IMPEDANCE
struct ImpedancePoint {
    double frequency = 0;
    std::complex<double> z;  // odd mode, one side
};

inline std::vector<ImpedancePoint> read_impedance(const std::string& path) {
    std::vector<ImpedancePoint> points;
    for (const auto& row : read_numeric_table(path, 3)) points.push_back({row[0], {row[1], row[2]}});
    for (std::size_t i = 1; i < points.size(); ++i)
        if (!(points[i].frequency > points[i - 1].frequency))
            throw std::runtime_error(path + ": frequencies must rise");
    return points;
}

inline double return_loss_db(std::complex<double> z, double reference) {
    const double reflection = std::abs((z - reference) / (z + reference));
    if (reflection <= 0) return 100.0;
    return -20.0 * std::log10(reflection);
}

// Worst return loss of every state from the first point up to the highest frequency
inline double worst_return_loss_db(const std::vector<std::vector<ImpedancePoint>>& states, double reference,
                                   double highest) {
    if (states.empty()) throw std::runtime_error("no impedance state");
    double worst = INFINITY;
    for (const auto& state : states) {
        if (state.empty() || state.back().frequency < highest * (1 - 1e-9))
            throw std::runtime_error("an impedance state ends below " + std::to_string(highest / 1e9) + " GHz");
        for (const auto& point : state)
            if (point.frequency <= highest * (1 + 1e-9)) worst = std::min(worst, return_loss_db(point.z, reference));
    }
    return worst;
}

// The resistance at the lowest frequency of each state, and of those the one farthest from the reference
inline double worst_resistance(const std::vector<std::vector<ImpedancePoint>>& states, double reference) {
    if (states.empty()) throw std::runtime_error("no impedance state");
    double worst = NAN;
    for (const auto& state : states) {
        if (state.empty()) throw std::runtime_error("an impedance state is empty");
        const double resistance = state.front().z.real();
        if (std::isnan(worst) || std::fabs(resistance - reference) > std::fabs(worst - reference)) worst = resistance;
    }
    return worst;
}

struct NamedFigure {
    std::string name;
    double value = 0;
};

// Resistance and return loss of one mode from both of its data states. Long mode keeps the plain
// names, and short mode puts short_ in front of them.
inline std::vector<NamedFigure> impedance_figures(const std::vector<std::vector<ImpedancePoint>>& states,
                                                  const std::string& mode, double reference, double highest) {
    if (mode != "long" && mode != "short") throw std::runtime_error("mode " + mode + " is neither long nor short");
    if (states.size() != 2)
        throw std::runtime_error(mode + " mode needs two data states, not " + std::to_string(states.size()));
    const std::string prefix = mode == "long" ? "" : mode + "_";
    return {{prefix + "rout_ohm", worst_resistance(states, reference)},
            {prefix + "return_loss_db", worst_return_loss_db(states, reference, highest)}};
}

// FFE SCAN
struct ScanResult {
    double range_db = 0;  // highest figure reached from 0 dB in steps of at most the limit
    double step_db = 0;   // largest step from 0 dB up to the highest figure of the scan
};

// Figure of each scan point from its two levels, 20 log10(boosted / steady)
inline std::vector<double> ffe_figures(const std::vector<std::vector<double>>& levels) {
    std::vector<double> figures;
    for (const auto& row : levels) {
        if (row.size() != 3) throw std::runtime_error("a level row needs code, steady and boosted levels");
        const double steady = row[1], boosted = row[2];
        if (!(steady != 0 && boosted / steady > 0))
            throw std::runtime_error("levels of opposite sign or zero at code " + std::to_string(row[0]));
        figures.push_back(20.0 * std::log10(boosted / steady));
    }
    for (std::size_t i = 1; i < levels.size(); ++i)
        if (!(levels[i][0] > levels[i - 1][0])) throw std::runtime_error("scan codes must rise");
    return figures;
}

inline ScanResult scan_range(const std::vector<double>& figures, double limit) {
    if (figures.empty()) throw std::runtime_error("empty FFE scan");
    ScanResult result;
    double previous = 0;
    for (double figure : figures) {
        if (std::fabs(figure - previous) > limit) break;
        result.range_db = std::max(result.range_db, figure);
        previous = figure;
    }
    const std::size_t top = std::max_element(figures.begin(), figures.end()) - figures.begin();
    previous = 0;
    for (std::size_t i = 0; i <= top; ++i) {
        result.step_db = std::max(result.step_db, std::fabs(figures[i] - previous));
        previous = figures[i];
    }
    return result;
}

// LV DEVICE TERMINALS
// Every sg13_lv_nmos and sg13_lv_pmos under the top-level instances, expanded through the
// subcircuits, as the node names ngspice gives them. Kit primitives and the names in `leaves`
// carry no lv device of the design. Any other unknown subcircuit is an error.
struct Netlist {
    struct Subcircuit {
        std::vector<std::string> ports;
        std::vector<std::vector<std::string>> instances;  // name, nodes..., model
    };
    std::map<std::string, Subcircuit> subcircuits;
    std::vector<std::vector<std::string>> top;
};

inline std::string lower(std::string text) {
    for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

// Words of a SPICE line, with {expressions} kept whole and comments removed
inline std::vector<std::string> spice_words(const std::string& line) {
    std::vector<std::string> words;
    std::string word;
    int depth = 0;
    for (char c : line) {
        if (depth == 0 && (c == '$' || c == ';')) break;
        if (c == '{') ++depth;
        if (c == '}') --depth;
        if (depth == 0 && std::isspace(static_cast<unsigned char>(c))) {
            if (!word.empty()) words.push_back(lower(word));
            word.clear();
        } else {
            word += c;
        }
    }
    if (!word.empty()) words.push_back(lower(word));
    return words;
}

// A deck's first line is its title and is skipped.
inline void read_netlist(const std::string& path, Netlist& netlist, bool deck = false) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("cannot open " + path);
    std::vector<std::string> lines;
    std::string line;
    bool first = true;
    while (std::getline(file, line)) {
        if (!line.empty() && line[0] == '+' && !lines.empty()) {
            lines.back() += " " + line.substr(1);
        } else {
            lines.push_back(first && deck ? "*" : line);
        }
        first = false;
    }
    Netlist::Subcircuit* inside = nullptr;
    for (const auto& text : lines) {
        const auto words = spice_words(text);
        if (words.empty() || words[0][0] == '*') continue;
        if (words[0] == ".subckt") {
            if (words.size() < 2) throw std::runtime_error(path + ": .subckt without a name");
            inside = &netlist.subcircuits[words[1]];
            inside->ports.clear();
            inside->instances.clear();
            for (std::size_t i = 2; i < words.size() && words[i].find('=') == std::string::npos; ++i)
                inside->ports.push_back(words[i]);
            continue;
        }
        if (words[0] == ".ends") {
            inside = nullptr;
            continue;
        }
        if (words[0][0] != 'x') continue;
        std::vector<std::string> instance;
        for (const auto& word : words)
            if (word.find('=') == std::string::npos) instance.push_back(word);
        if (instance.size() < 3) throw std::runtime_error(path + ": instance " + words[0] + " has no nodes");
        (inside ? inside->instances : netlist.top).push_back(instance);
    }
    if (inside) throw std::runtime_error(path + ": .subckt without .ends");
}

using Terminals = std::vector<std::string>;  // d g s b

inline void expand(const Netlist& netlist, const std::vector<std::string>& instance, const std::string& prefix,
                   const std::map<std::string, std::string>& outer, const std::set<std::string>& leaves,
                   std::vector<Terminals>& devices, int depth) {
    if (depth > 20) throw std::runtime_error("subcircuits nest more than 20 deep at " + instance[0]);
    const std::string& model = instance.back();
    const std::vector<std::string> nodes(instance.begin() + 1, instance.end() - 1);
    auto map_node = [&](const std::string& node) {
        if (node == "0" || node == "gnd") return std::string("0");
        const auto found = outer.find(node);
        return found != outer.end() ? found->second : prefix + node;
    };
    if (model == "sg13_lv_nmos" || model == "sg13_lv_pmos") {
        if (nodes.size() != 4) throw std::runtime_error(prefix + instance[0] + " is an lv device without 4 nodes");
        Terminals terminals;
        for (const auto& node : nodes) terminals.push_back(map_node(node));
        devices.push_back(terminals);
        return;
    }
    if (leaves.count(model)) return;
    const auto found = netlist.subcircuits.find(model);
    if (found == netlist.subcircuits.end())
        throw std::runtime_error("subcircuit " + model + " of " + prefix + instance[0] + " is not in the netlist");
    const auto& inner = found->second;
    if (inner.ports.size() != nodes.size())
        throw std::runtime_error(prefix + instance[0] + " has " + std::to_string(nodes.size()) + " nodes, " + model +
                                 " has " + std::to_string(inner.ports.size()) + " ports");
    std::map<std::string, std::string> mapping;
    for (std::size_t i = 0; i < nodes.size(); ++i) mapping[inner.ports[i]] = map_node(nodes[i]);
    for (const auto& child : inner.instances)
        expand(netlist, child, prefix + instance[0] + ".", mapping, leaves, devices, depth + 1);
}

// Distinct node pairs across the terminals of every lv device, each pair sorted
inline std::set<std::pair<std::string, std::string>> lv_pairs(const Netlist& netlist,
                                                              const std::set<std::string>& leaves) {
    std::vector<Terminals> devices;
    for (const auto& instance : netlist.top) expand(netlist, instance, "", {}, leaves, devices, 0);
    if (devices.empty()) throw std::runtime_error("no lv device under the top level");
    std::set<std::pair<std::string, std::string>> pairs;
    for (const auto& terminals : devices)
        for (std::size_t i = 0; i < 4; ++i)
            for (std::size_t j = i + 1; j < 4; ++j)
                if (terminals[i] != terminals[j])
                    pairs.insert(std::minmax(terminals[i], terminals[j]));
    return pairs;
}

inline std::vector<std::vector<std::string>> read_word_rows(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("cannot open " + path);
    std::vector<std::vector<std::string>> rows;
    std::string line;
    while (std::getline(file, line)) {
        std::istringstream fields(line);
        std::vector<std::string> row;
        for (std::string word; fields >> word;) row.push_back(word);
        if (!row.empty()) rows.push_back(row);
    }
    return rows;
}

// LV STRESS
// Highest voltage across any pair, over every row of a wrdata file written with wr_vecnames.
// Columns are named v(node); node 0 is ground. A pair whose node has no column is an error.
struct LvStress {
    double volts = 0;
    std::string pair;
};

inline LvStress lv_stress(const std::set<std::pair<std::string, std::string>>& pairs, const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("cannot open " + path);
    std::map<std::string, std::size_t> index;
    std::vector<std::vector<double>> rows;
    std::string line;
    int number = 0;
    std::size_t width = 0;
    while (std::getline(file, line)) {
        ++number;
        std::istringstream fields(line);
        std::vector<std::string> words;
        for (std::string word; fields >> word;) words.push_back(word);
        if (words.empty()) continue;
        if (!width) {
            width = words.size();
            for (std::size_t i = 0; i < words.size(); ++i) {
                std::string name = lower(words[i]);
                if (name.size() > 3 && name.compare(0, 2, "v(") == 0 && name.back() == ')')
                    name = name.substr(2, name.size() - 3);
                index[name] = i;
            }
            continue;
        }
        if (words.size() != width)
            throw std::runtime_error(path + " line " + std::to_string(number) + " has " + std::to_string(words.size()) +
                                     " columns, " + std::to_string(width) + " expected");
        std::vector<double> row;
        for (const auto& word : words) row.push_back(parse_number(word, path + " line " + std::to_string(number)));
        rows.push_back(row);
    }
    if (rows.empty()) throw std::runtime_error(path + " holds no rows");
    if (pairs.empty()) throw std::runtime_error("no lv pairs");
    auto column = [&](const std::string& node) -> long {
        if (node == "0") return -1;
        const auto found = index.find(node);
        if (found == index.end()) throw std::runtime_error(path + " has no column for node " + node);
        return static_cast<long>(found->second);
    };
    LvStress worst;
    for (const auto& pair : pairs) {
        const long a = column(pair.first), b = column(pair.second);
        for (const auto& row : rows) {
            const double volts = std::fabs((a < 0 ? 0 : row[a]) - (b < 0 ? 0 : row[b]));
            if (volts > worst.volts) worst = {volts, pair.first + " " + pair.second};
        }
    }
    return worst;
}

// Nodes of the pairs other than ground, for the wrdata line
inline std::set<std::string> pair_nodes(const std::set<std::pair<std::string, std::string>>& pairs) {
    std::set<std::string> nodes;
    for (const auto& pair : pairs)
        for (const auto& node : {pair.first, pair.second})
            if (node != "0") nodes.insert(node);
    return nodes;
}

inline std::set<std::pair<std::string, std::string>> read_pairs(const std::string& path) {
    std::set<std::pair<std::string, std::string>> pairs;
    for (const auto& row : read_word_rows(path)) {
        if (row.size() != 2) throw std::runtime_error(path + ": a pair line needs two nodes");
        pairs.insert(std::minmax(row[0], row[1]));
    }
    if (pairs.empty()) throw std::runtime_error(path + " holds no pairs");
    return pairs;
}

}  // namespace jabrio
