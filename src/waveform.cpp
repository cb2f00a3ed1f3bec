#include "waveform.hpp"

#include "tables.hpp"

#include <algorithm>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace jabrio {

std::size_t Columns::column(const std::string& name) const {
    const auto found = std::find(names.begin(), names.end(), name);
    if (found == names.end()) throw std::runtime_error("waveform has no column " + name);
    return static_cast<std::size_t>(found - names.begin());
}

double Trace::at(double when) const {
    if (time.size() < 2 || when < time.front() || when > time.back())
        throw std::runtime_error("sample time " + std::to_string(when) + " s lies outside the record");
    auto upper = std::upper_bound(time.begin(), time.end(), when);
    if (upper == time.end()) return value.back();
    const auto index = static_cast<std::size_t>(upper - time.begin());
    const double t0 = time[index - 1];
    const double t1 = time[index];
    const double weight = (when - t0) / (t1 - t0);
    return value[index - 1] + weight * (value[index] - value[index - 1]);
}

Columns read_columns(const std::string& path, const std::vector<std::string>& wanted) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open " + path);
    Columns columns;
    std::string line;
    int number = 0;

    while (std::getline(in, line)) {
        ++number;
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;) fields.push_back(word);
        if (fields.empty()) continue;
        const std::string where = path + ":" + std::to_string(number);

        if (columns.names.empty()) {
            columns.names = fields;
            if (columns.names[0] != "time") throw std::runtime_error(where + ": first column must be time");
            for (const auto& name : wanted) columns.column(name);
            columns.values.assign(columns.names.size(), {});
            continue;
        }
        if (fields.size() != columns.names.size())
            throw std::runtime_error(where + ": expected " + std::to_string(columns.names.size()) + " columns");
        for (std::size_t index = 0; index < fields.size(); ++index)
            columns.values[index].push_back(parse_number(fields[index], where));
        const auto& time = columns.values[0];
        if (time.size() > 1 && !(time.back() > time[time.size() - 2]))
            throw std::runtime_error(where + ": time does not increase");
    }
    if (columns.names.empty()) throw std::runtime_error(path + ": empty waveform file");
    if (columns.values[0].size() < 2) throw std::runtime_error(path + ": fewer than two samples");
    return columns;
}

Trace trace(const Columns& columns, const std::string& name) {
    return Trace{columns.time(), columns.values.at(columns.column(name))};
}

}  // namespace jabrio
