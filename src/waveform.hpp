#pragma once

#include <string>
#include <vector>

namespace jabrio {

// Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames
struct Columns {
    std::vector<std::string> names;
    std::vector<std::vector<double>> values;  // values[column][row], column 0 is time

    std::size_t column(const std::string& name) const;
    const std::vector<double>& time() const { return values.at(0); }
};

struct Trace {
    std::vector<double> time;
    std::vector<double> value;

    double at(double when) const;  // linear interpolation, throws outside the record
    double start() const { return time.front(); }
    double end() const { return time.back(); }
};

Columns read_columns(const std::string& path, const std::vector<std::string>& wanted);
Trace trace(const Columns& columns, const std::string& name);

}  // namespace jabrio
