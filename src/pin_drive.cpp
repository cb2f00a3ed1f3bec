#include "pin_drive.hpp"

#include <cmath>
#include <stdexcept>
#include <string>

namespace jabrio {

namespace {

// Charge that the current trace carries between two times, trapezoidal
double charge_between(const Trace& current, double from, double to) {
    double sum = 0;
    double previous_time = from;
    double previous_value = current.at(from);
    for (std::size_t index = 0; index < current.time.size(); ++index) {
        const double when = current.time[index];
        if (when <= from) continue;
        if (when >= to) break;
        sum += 0.5 * (previous_value + current.value[index]) * (when - previous_time);
        previous_time = when;
        previous_value = current.value[index];
    }
    sum += 0.5 * (previous_value + current.at(to)) * (to - previous_time);
    return sum;
}

// Time at which a rising or falling trace crosses a level, between two samples that bracket it
double crossing(const Trace& trace, std::size_t after, double level) {
    const double t0 = trace.time[after - 1];
    const double t1 = trace.time[after];
    const double v0 = trace.value[after - 1];
    const double v1 = trace.value[after];
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0);
}

// Normalised response of a 0 to 1 ramp of width w behind time constant tau
double ramp_rc(double when, double width, double tau) {
    if (when <= 0) return 0;
    if (tau <= 0) return std::min(1.0, when / width);
    if (width <= 0) return 1 - std::exp(-when / tau);
    if (when <= width) return (when - tau * (1 - std::exp(-when / tau))) / width;
    return 1 - tau / width * std::expm1(width / tau) * std::exp(-when / tau);
}

double ramp_crossing(double level, double width, double tau) {
    double low = 0;
    double high = width + 40 * tau;
    for (int step = 0; step < 200; ++step) {
        const double middle = 0.5 * (low + high);
        (ramp_rc(middle, width, tau) < level ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

// Ramp width that gives the wanted 20-80% edge behind tau, or -1 where even a step is slower
double width_for_edge(double edge, double tau) {
    const auto edge_of = [&](double width) {
        const RampTimes times = ramp_rc_times(width, tau);
        return times.t80 - times.t20;
    };
    if (edge_of(0) > edge) return -1;
    double low = 0;
    double high = edge / 0.6 + 1e-15;
    while (edge_of(high) < edge) high *= 2;
    for (int step = 0; step < 200; ++step) {
        const double middle = 0.5 * (low + high);
        (edge_of(middle) < edge ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

}  // namespace

std::vector<PinEdge> pin_edges(const Trace& voltage, const Trace& current, double vdd, double window_before, double window_after) {
    if (!(vdd > 0)) throw std::runtime_error("pin edges need a positive vdd");
    std::vector<PinEdge> edges;
    const auto& time = voltage.time;
    const auto& value = voltage.value;
    // A transition starts at the last sample on one side of 20% or 80% before it reaches the other.
    // A record that starts mid-swing waits for a rail first.
    std::size_t from = 0;
    int state = value[0] <= 0.2 * vdd ? 0 : value[0] >= 0.8 * vdd ? 1 : -1;
    for (std::size_t index = 1; index < value.size(); ++index) {
        const double level = value[index];
        if (state < 0) {
            if (level <= 0.2 * vdd) state = 0;
            if (level >= 0.8 * vdd) state = 1;
            from = index;
            continue;
        }
        if (state == 0 && level <= 0.2 * vdd) from = index;
        if (state == 1 && level >= 0.8 * vdd) from = index;
        const bool finished = state == 0 ? level >= 0.8 * vdd : level <= 0.2 * vdd;
        if (!finished) continue;

        const bool rising = state == 0;
        double t20 = 0, t50 = 0, t80 = 0;
        for (std::size_t scan = from + 1; scan <= index; ++scan) {
            const double v0 = value[scan - 1];
            const double v1 = value[scan];
            const auto passes = [&](double fraction) {
                const double threshold = fraction * vdd;
                return rising ? v0 < threshold && v1 >= threshold : v0 > threshold && v1 <= threshold;
            };
            if (passes(0.2)) t20 = crossing(voltage, scan, 0.2 * vdd);
            if (passes(0.5)) t50 = crossing(voltage, scan, 0.5 * vdd);
            if (passes(0.8)) t80 = crossing(voltage, scan, 0.8 * vdd);
        }
        PinEdge edge;
        edge.time = t50;
        edge.rising = rising;
        edge.edge = std::fabs(t80 - t20);
        const double start = std::max(time.front(), t50 - window_before);
        const double stop = std::min(time.back(), t50 + window_after);
        edge.charge = charge_between(current, start, stop);
        edges.push_back(edge);
        state = rising ? 1 : 0;
        from = index;
    }
    return edges;
}

RampTimes ramp_rc_times(double width, double tau) {
    if (width < 0 || tau < 0 || (width == 0 && tau == 0)) throw std::runtime_error("a ramp needs a width or a time constant");
    return {ramp_crossing(0.2, width, tau), ramp_crossing(0.5, width, tau), ramp_crossing(0.8, width, tau)};
}

DriveFit fit_width(double pin_delay, double pin_edge, double load, double ohms) {
    if (!(pin_edge > 0 && load > 0 && ohms > 0)) throw std::runtime_error("a drive fit needs a positive edge, load and resistance");
    DriveFit fit;
    fit.ohms = ohms;
    fit.width = width_for_edge(pin_edge, ohms * load);
    if (fit.width < 0) throw std::runtime_error("the pin's edge is faster than a step behind this resistance on its load");
    fit.delay = pin_delay - (ramp_rc_times(fit.width, ohms * load).t50 - fit.width / 2);
    return fit;
}

double drive_resistance(double light_delay, double heavy_delay, double light, double heavy) {
    if (!(light > 0 && heavy > light)) throw std::runtime_error("drive probes need a light and a heavier load");
    const double ohms = (heavy_delay - light_delay) / (heavy - light);
    if (!(ohms > 0)) throw std::runtime_error("the heavier probe is no slower, so the cell has no drive resistance");
    return ohms;
}

RampFit fit_ramp(double pin_delay, double pin_edge, double load, double ohms) {
    if (!(pin_edge > 0 && load > 0 && ohms > 0)) throw std::runtime_error("a drive fit needs a positive edge, load and resistance");
    RampFit result;
    if (width_for_edge(pin_edge, ohms * load) >= 0) {
        result.fit = fit_width(pin_delay, pin_edge, load, ohms);
        return result;
    }
    const double step = 1e-12;
    result.fit.ohms = ohms;
    result.fit.width = step;
    result.fit.delay = pin_delay - (ramp_rc_times(step, ohms * load).t50 - step / 2);
    result.edge_from_resistance = true;
    return result;
}

}  // namespace jabrio
