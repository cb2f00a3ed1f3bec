#include "check.hpp"
#include "pin_drive.hpp"

#include <cmath>

using namespace jabrio;

namespace {

// A pin that a ramp of the given width drives behind tau, one rising edge with its 50% input point
// at rise_at and one falling edge at fall_at, vdd 1.2 V. The current is C dv/dt of a 10 fF load.
Trace pin_voltage(double width, double tau, double rise_at, double fall_at, double stop, std::vector<double>* current = nullptr) {
    Trace trace;
    const double vdd = 1.2;
    const double load = 10e-15;
    const auto response = [&](double when) {
        const auto step = [&](double start) {
            const double t = when - start;
            if (t <= 0) return 0.0;
            if (tau == 0) return std::min(1.0, t / width);
            if (t <= width) return (t - tau * (1 - std::exp(-t / tau))) / width;
            return 1 - tau / width * std::expm1(width / tau) * std::exp(-t / tau);
        };
        return vdd * (step(rise_at - width / 2) - step(fall_at - width / 2));
    };
    for (double when = 0; when <= stop + 1e-18; when += 0.1e-12) {
        trace.time.push_back(when);
        trace.value.push_back(response(when));
        if (current) current->push_back(load * (response(when + 0.05e-12) - response(when - 0.05e-12)) / 0.1e-12);
    }
    return trace;
}

Trace current_trace(const Trace& voltage, const std::vector<double>& current) { return Trace{voltage.time, current}; }

}  // namespace

TEST_CASE(pure_ramp_times) {
    const RampTimes times = ramp_rc_times(50e-12, 0);
    check::near(times.t20 * 1e12, 10, 0.01, "20% of a bare ramp");
    check::near(times.t50 * 1e12, 25, 0.01, "50% of a bare ramp");
    check::near(times.t80 * 1e12, 40, 0.01, "80% of a bare ramp");
}

TEST_CASE(step_behind_rc) {
    const RampTimes times = ramp_rc_times(0, 10e-12);
    check::near(times.t50 * 1e12, 10 * std::log(2.0), 0.01, "50% of a step behind 10 ps");
    check::near((times.t80 - times.t20) * 1e12, 10 * std::log(4.0), 0.01, "20-80% of a step behind 10 ps");
    check::throws([] { ramp_rc_times(0, 0); }, "neither width nor time constant");
}

TEST_CASE(edges_of_a_known_pin) {
    std::vector<double> current;
    const Trace voltage = pin_voltage(40e-12, 20e-12, 200e-12, 700e-12, 1000e-12, &current);
    const auto edges = pin_edges(voltage, current_trace(voltage, current), 1.2, 200e-12, 200e-12);
    check::expect(edges.size() == 2, "two transitions");
    check::expect(edges[0].rising && !edges[1].rising, "rising first, then falling");
    const RampTimes times = ramp_rc_times(40e-12, 20e-12);
    check::near(edges[0].time * 1e12, 200 - 20 + times.t50 * 1e12, 0.2, "rising 50% time");
    check::near(edges[1].time * 1e12, 700 - 20 + times.t50 * 1e12, 0.2, "falling 50% time");
    check::near(edges[0].edge * 1e12, (times.t80 - times.t20) * 1e12, 0.2, "rising 20-80%");
    check::near(edges[0].charge * 1e15, 12, 0.1, "charge of 10 fF to 1.2 V, in fC");
    check::near(edges[1].charge * 1e15, -12, 0.1, "falling charge, in fC");
}

TEST_CASE(resistance_is_the_delay_slope) {
    check::near(drive_resistance(100e-12, 120e-12, 10e-15, 20e-15), 2000, 1e-6, "20 ps over 10 fF");
    check::near(drive_resistance(100e-12, 105e-12, 10e-15, 20e-15), 500, 1e-6, "5 ps over 10 fF");
    check::throws([] { drive_resistance(100e-12, 100e-12, 10e-15, 20e-15); }, "no slowing");
    check::throws([] { drive_resistance(120e-12, 100e-12, 10e-15, 20e-15); }, "faster on the heavier probe");
    check::throws([] { drive_resistance(100e-12, 120e-12, 20e-15, 10e-15); }, "probes in the wrong order");
}

TEST_CASE(width_fit_recovers_a_known_ramp) {
    // 2 kohm on 10 fF behind a 40 ps ramp whose middle is 150 ps after the edge
    const RampTimes times = ramp_rc_times(40e-12, 20e-12);
    const DriveFit fit = fit_width(150e-12 - 20e-12 + times.t50, times.t80 - times.t20, 10e-15, 2000);
    check::near(fit.width * 1e12, 40, 0.05, "ramp width");
    check::near(fit.delay * 1e12, 150, 0.05, "ramp middle after the edge");
    check::near(fit.ohms, 2000, 1e-9, "resistance kept");
}

TEST_CASE(width_fit_tells_a_slow_edge_from_a_fast_one) {
    const auto width_of = [](double width) {
        const RampTimes times = ramp_rc_times(width, 10e-12);
        return fit_width(200e-12, times.t80 - times.t20, 10e-15, 1000).width;
    };
    check::near(width_of(20e-12) * 1e12, 20, 0.05, "fast ramp");
    check::near(width_of(80e-12) * 1e12, 80, 0.05, "slow ramp");
}

TEST_CASE(impossible_drives_fail) {
    // 5 kohm on 10 fF gives a 69 ps edge even from a step.
    check::throws([] { fit_width(100e-12, 10e-12, 10e-15, 5000); }, "edge faster than a step");
    check::throws([] { fit_width(100e-12, 30e-12, 0, 1000); }, "no load");
}

TEST_CASE(ramp_fit_falls_back_to_a_step) {
    // 1 kohm on 10 fF gives a 13.9 ps edge from a step, so a 40 ps edge takes a ramp and a 10 ps
    // edge a step whose 50% point keeps the pin's delay.
    const RampFit ramp = fit_ramp(200e-12, 40e-12, 10e-15, 1000);
    check::expect(!ramp.edge_from_resistance && ramp.fit.width > 30e-12, "a ramp where one fits");
    const RampFit step = fit_ramp(200e-12, 10e-12, 10e-15, 1000);
    check::expect(step.edge_from_resistance, "a step where no ramp fits");
    check::near(step.fit.width * 1e12, 1, 1e-9, "step width");
    const RampTimes times = ramp_rc_times(1e-12, 10e-12);
    check::near((step.fit.delay - 0.5e-12 + times.t50) * 1e12, 200, 0.01, "pin delay kept");
    check::throws([] { fit_ramp(200e-12, 10e-12, 0, 1000); }, "no load");
}

int main() { return check::run("pin_drive"); }
