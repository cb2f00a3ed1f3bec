#include "link.hpp"

#include "tables.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <functional>
#include <limits>
#include <regex>
#include <stdexcept>

namespace jabrio {

EyeScan scan_eye(const Trace& wave, const std::vector<int>& sent, const EyeSettings& settings) {
    if (settings.phases < 2 || settings.max_latency < 0 || settings.unit_interval <= 0)
        throw std::runtime_error("bad eye settings");
    const std::size_t delays = static_cast<std::size_t>(settings.max_latency + 1) * settings.phases;
    const double last_sample = wave.end() - settings.tail;
    EyeScan scan;
    scan.errors.assign(delays, 0);
    scan.bits.assign(delays, 0);
    scan.height.assign(delays, -std::numeric_limits<double>::infinity());

    for (std::size_t index = 0; index < delays; ++index) {
        const double delay = static_cast<double>(index) * settings.unit_interval / settings.phases;
        double lowest_one = std::numeric_limits<double>::infinity();
        double highest_zero = -std::numeric_limits<double>::infinity();
        for (std::size_t bit = static_cast<std::size_t>(settings.skip_bits); bit < sent.size(); ++bit) {
            const double when = settings.first_bit + static_cast<double>(bit) * settings.unit_interval + delay;
            if (when < wave.start()) continue;
            if (when > last_sample) break;
            const double volts = wave.at(when);
            const int received = volts > 0 ? 1 : 0;
            if (received != sent[bit]) ++scan.errors[index];
            ++scan.bits[index];
            if (sent[bit]) lowest_one = std::min(lowest_one, volts);
            else highest_zero = std::max(highest_zero, volts);
        }
        if (std::isfinite(lowest_one) && std::isfinite(highest_zero)) scan.height[index] = lowest_one - highest_zero;
    }
    return scan;
}

// The latency is the earliest delay with the lowest error rate. The best phase is the one with the fewest
// errors within half a UI before it and a UI after it, and the highest eye among those.
std::size_t best_delay(const EyeScan& scan, int phases) {
    std::size_t first = scan.bits.size();
    double lowest_rate = std::numeric_limits<double>::infinity();
    for (std::size_t index = 0; index < scan.bits.size(); ++index) {
        if (scan.bits[index] == 0 || !std::isfinite(scan.height[index])) continue;
        const double rate = static_cast<double>(scan.errors[index]) / scan.bits[index];
        if (rate < lowest_rate) {
            lowest_rate = rate;
            first = index;
        }
    }
    if (first == scan.bits.size()) throw std::runtime_error("no delay compared any bits of both values");

    const std::size_t half = static_cast<std::size_t>(phases / 2);
    const std::size_t start = first > half ? first - half : 0;
    const std::size_t stop = std::min(scan.height.size(), first + static_cast<std::size_t>(phases));
    std::size_t best = first;
    for (std::size_t index = start; index < stop; ++index) {
        if (scan.bits[index] == 0) continue;
        const bool cleaner = scan.errors[index] < scan.errors[best];
        const bool higher = scan.errors[index] == scan.errors[best] && scan.height[index] > scan.height[best];
        if (cleaner || higher) best = index;
    }
    return best;
}

// A repeating sequence matches itself one period later, so the latency search must stay below the period
std::size_t repeat_period(const std::vector<int>& bits) {
    for (std::size_t period = 1; period <= bits.size() / 2; ++period) {
        bool repeats = true;
        for (std::size_t index = 0; index + period < bits.size() && repeats; ++index)
            repeats = bits[index] == bits[index + period];
        if (repeats) return period;
    }
    return bits.size();
}

// Width of the open region around the centre, with the zero crossings interpolated between phases
double open_width(const std::vector<double>& height, std::size_t centre, int phases) {
    if (centre >= height.size() || !(height[centre] > 0)) return 0;
    const auto crossing = [&](std::size_t closed, std::size_t open) {
        const double low = height[closed];
        const double high = height[open];
        if (!std::isfinite(low)) return static_cast<double>(closed);
        return static_cast<double>(closed) + (static_cast<double>(open) - static_cast<double>(closed)) * (-low) / (high - low);
    };
    const std::size_t reach = static_cast<std::size_t>(phases);

    double left = static_cast<double>(centre);
    std::size_t index = centre;
    while (true) {
        if (index == 0 || centre - index >= reach) { left = static_cast<double>(index); break; }
        if (!(height[index - 1] > 0)) { left = crossing(index - 1, index); break; }
        --index;
    }
    double right = static_cast<double>(centre);
    index = centre;
    while (true) {
        if (index + 1 >= height.size() || index - centre >= reach) { right = static_cast<double>(index); break; }
        if (!(height[index + 1] > 0)) { right = crossing(index + 1, index); break; }
        ++index;
    }
    return std::min(1.0, (right - left) / phases);
}

EyeResult analyse_eye(const Trace& wave, const std::vector<int>& sent, const EyeSettings& settings) {
    if (static_cast<std::size_t>(settings.max_latency) >= repeat_period(sent))
        throw std::runtime_error("the latency search reaches " + std::to_string(settings.max_latency) +
                                 " UI, where the sent sequence repeats itself");
    const EyeScan scan = scan_eye(wave, sent, settings);
    const std::size_t best = best_delay(scan, settings.phases);
    EyeResult result;
    result.errors = scan.errors[best];
    result.bits = scan.bits[best];
    result.height = scan.height[best];
    result.width_ui = open_width(scan.height, best, settings.phases);
    result.delay = static_cast<double>(best) * settings.unit_interval / settings.phases;
    result.latency_ui = static_cast<int>(best / static_cast<std::size_t>(settings.phases));
    result.phase_ui = static_cast<double>(best % static_cast<std::size_t>(settings.phases)) / settings.phases;
    return result;
}

namespace {

// Trapezoids on the record's own points, with the window ends interpolated
double mean_over(const std::vector<double>& time, const Window& window, const std::function<double(double)>& value) {
    if (!(window.to > window.from) || window.from < time.front() || window.to > time.back())
        throw std::runtime_error("energy window lies outside the record");
    std::vector<double> points{window.from};
    for (double when : time)
        if (when > window.from && when < window.to) points.push_back(when);
    points.push_back(window.to);
    double area = 0;
    double previous = value(points[0]);
    for (std::size_t index = 1; index < points.size(); ++index) {
        const double present = value(points[index]);
        area += 0.5 * (previous + present) * (points[index] - points[index - 1]);
        previous = present;
    }
    return area / (window.to - window.from);
}

}  // namespace

Window whole_frames(const Columns& columns, double from, double frame) {
    const double span = columns.time().back() - from;
    const long frames = static_cast<long>(std::floor(span / frame + 1e-9));
    if (frames < 1) throw std::runtime_error("the record holds no whole frame after the energy start");
    return {from, from + static_cast<double>(frames) * frame};
}

double time_average(const Trace& wave, const Window& window) {
    return mean_over(wave.time, window, [&](double when) { return wave.at(when); });
}

double average_power(const Columns& columns, const std::vector<Supply>& supplies, double from, double to) {
    std::vector<Trace> volts;
    std::vector<Trace> amps;
    for (const auto& supply : supplies) {
        volts.push_back(trace(columns, supply.voltage));
        amps.push_back(trace(columns, supply.current));
    }
    return mean_over(columns.time(), {from, to}, [&](double when) {
        double total = 0;
        for (std::size_t index = 0; index < supplies.size(); ++index) total -= volts[index].at(when) * amps[index].at(when);
        return total;
    });
}

double energy_per_bit(const Columns& columns, const std::vector<Supply>& supplies, double from, double frame,
                      double bit_rate) {
    const Window window = whole_frames(columns, from, frame);
    // A supply that draws nothing means a lane left unconnected, and one that delivers power a sign error
    double watts = 0;
    for (const auto& supply : supplies) {
        const double share = average_power(columns, {supply}, window.from, window.to);
        if (!(share > 0)) throw std::runtime_error("supply " + supply.voltage + " draws no power from the bench");
        watts += share;
    }
    return watts / bit_rate;
}

// I_s = sum over g of I_g,s for every supply s, and E_g = sum over s of mean(V_s I_g,s) / bit rate
SupplySplit split_supply(const Columns& columns, const std::vector<Supply>& supplies, double from, double frame,
                         double bit_rate) {
    SupplySplit split;
    split.window = whole_frames(columns, from, frame);
    split.total_joules = energy_per_bit(columns, supplies, from, frame, bit_rate);

    // group columns
    for (const auto& name : columns.names) {
        for (const auto& supply : supplies) {
            const std::string prefix = supply.current + "_";
            if (name.size() <= prefix.size() || name.compare(0, prefix.size(), prefix) != 0) continue;
            GroupDraw draw{name.substr(prefix.size()), supply.voltage};
            if (draw.group == "total" || draw.group == "residual")
                throw std::runtime_error("column " + name + " names a group like a figure of the split");
            const Trace volts = trace(columns, supply.voltage);
            const Trace amps = trace(columns, name);
            draw.amps = time_average(amps, split.window);
            draw.joules = mean_over(columns.time(), split.window, [&](double when) { return volts.at(when) * amps.at(when); }) /
                          bit_rate;
            split.draws.push_back(draw);
        }
    }

    // groups against the bench source
    for (const auto& supply : supplies) {
        const double total = -time_average(trace(columns, supply.current), split.window);
        double groups = 0;
        int count = 0;
        for (const auto& draw : split.draws) {
            if (draw.supply != supply.voltage) continue;
            groups += draw.amps;
            ++count;
        }
        if (count == 0) throw std::runtime_error("no group columns " + supply.current + "_* for supply " + supply.voltage);
        const double residual = total - groups;
        if (!(std::fabs(residual) <= split_tolerance * total))
            throw std::runtime_error("the groups on " + supply.voltage + " draw " + std::to_string(groups * 1e3) +
                                     " mA, the bench source " + std::to_string(total * 1e3) + " mA");
        split.total_amps[supply.voltage] = total;
        split.residual_amps[supply.voltage] = residual;
    }
    return split;
}

std::vector<std::string> group_names(const SupplySplit& split) {
    std::vector<std::string> names;
    for (const auto& draw : split.draws)
        if (std::find(names.begin(), names.end(), draw.group) == names.end()) names.push_back(draw.group);
    return names;
}

double group_joules(const SupplySplit& split, const std::string& group) {
    double joules = 0;
    bool found = false;
    for (const auto& draw : split.draws) {
        if (draw.group != group) continue;
        joules += draw.joules;
        found = true;
    }
    if (!found) throw std::runtime_error("no group " + group + " in the supply split");
    return joules;
}

// The second line of bash's times builtin holds the children's user and system time
double cpu_seconds(const std::string& times_path) {
    std::ifstream in(times_path);
    if (!in) throw std::runtime_error("cannot open " + times_path);
    std::string shell_line;
    std::string child_line;
    if (!std::getline(in, shell_line) || !std::getline(in, child_line))
        throw std::runtime_error(times_path + ": expected the two lines of the times builtin");
    static const std::regex form(R"(\s*(\d+)m([0-9.]+)s\s+(\d+)m([0-9.]+)s\s*)");
    std::smatch match;
    if (!std::regex_match(child_line, match, form)) throw std::runtime_error(times_path + ": garbled times line");
    const double user = std::stod(match[1]) * 60 + std::stod(match[2]);
    const double system = std::stod(match[3]) * 60 + std::stod(match[4]);
    return user + system;
}

Wiring extracted_wiring(const std::string& netlist_path, const std::string& cell) {
    std::ifstream in(netlist_path);
    if (!in) throw std::runtime_error("cannot open " + netlist_path);
    const auto lower = [](std::string text) {
        std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
        return text;
    };
    static const std::regex subckt(R"(\s*\.subckt\s+(\S+).*)", std::regex::icase);
    static const std::regex ends(R"(\s*\.ends\b.*)", std::regex::icase);
    static const std::regex wire(R"(\s*cw[0-9]+\s+\S+\s+\S+\s+(\S+)\s*)", std::regex::icase);
    static const std::regex capacitor(R"(\s*c\S*\s.*)", std::regex::icase);
    Wiring wiring;
    int found = 0;
    bool inside = false;
    std::string line;
    std::smatch match;
    while (std::getline(in, line)) {
        if (!inside) {
            if (std::regex_match(line, match, subckt) && lower(match[1]) == lower(cell)) {
                inside = true;
                ++found;
            }
            continue;
        }
        if (std::regex_match(line, ends)) {
            inside = false;
        } else if (std::regex_match(line, match, wire)) {
            const double farads = parse_number(match[1], netlist_path + ": " + cell + " wiring capacitor");
            if (!(farads > 0) || farads > 1e-12)
                throw std::runtime_error(netlist_path + ": " + cell + " wiring capacitor of " + match[1].str() + " F");
            wiring.farads += farads;
            ++wiring.capacitors;
        } else if (std::regex_match(line, capacitor)) {
            throw std::runtime_error(netlist_path + ": " + cell + " holds a capacitor that is no extracted wire: " + line);
        }
    }
    if (found == 0) throw std::runtime_error(netlist_path + ": no subcircuit " + cell);
    if (found > 1) throw std::runtime_error(netlist_path + ": subcircuit " + cell + " defined " + std::to_string(found) + " times");
    if (inside) throw std::runtime_error(netlist_path + ": subcircuit " + cell + " has no .ends");
    if (wiring.capacitors == 0) throw std::runtime_error(netlist_path + ": " + cell + " has no extracted wiring, so it is the schematic");
    return wiring;
}

long smaller_count(long first, long second) { return first < second ? first : second; }

TrainedCodes trained_codes(const std::map<std::string, double>& figures, const std::string& path) {
    const auto code = [&](const std::string& name) {
        const double value = figure(figures, name, path);
        if (value < 0 || value > 63 || value != std::floor(value)) throw std::runtime_error(path + ": " + name + " is no 6-bit code");
        return static_cast<int>(value);
    };
    const auto flag = [&](const std::string& name) {
        const double value = figure(figures, name, path);
        if (value != 0 && value != 1) throw std::runtime_error(path + ": " + name + " is neither 0 nor 1");
        return value == 1;
    };
    TrainedCodes codes;
    codes.trim = code("trim");
    codes.pre = code("pre_code");
    codes.main = code("main_code");
    codes.post = code("post_code");
    codes.taps_down = flag("taps_pd");
    codes.short_mode = flag("short_mode");
    return codes;
}

// Short mode is the main DAC at 10 mA (code 32) with both taps at zero and powered down.
bool is_short_mode_run(const TrainedCodes& codes) {
    return codes.short_mode && codes.taps_down && codes.pre == 0 && codes.post == 0 && codes.main == 32;
}

double eye_error_percent(double model_volts, double lane_volts) {
    if (!(lane_volts > 0)) throw std::runtime_error("the transistor eye is closed, so the model has nothing to agree with");
    return 100 * std::fabs(model_volts - lane_volts) / lane_volts;
}

double sequence_eye_mv(const std::map<std::string, double>& figures, long lane_bits, const std::string& path) {
    const double bits = figure(figures, "sequence_bits", path);
    if (bits != static_cast<double>(lane_bits))
        throw std::runtime_error(path + ": the model's eye covers " + std::to_string(std::lround(bits)) + " bits, the lane's " +
                                 std::to_string(lane_bits));
    return figure(figures, "sequence_eye_mv", path);
}

}  // namespace jabrio
