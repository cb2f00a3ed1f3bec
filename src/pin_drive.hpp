#pragma once

#include "waveform.hpp"

#include <vector>

namespace jabrio {

// One full-swing transition of a CMOS pin
struct PinEdge {
    double time = 0;     // 50% crossing, s
    bool rising = false;
    double edge = 0;     // 20 to 80%, s
    double charge = 0;   // into the pin's load over the transition, C
};

// Full-swing transitions of a pin between 0 and vdd, each with the charge that the current trace
// carries into the load from window_before ahead of its crossing to window_after behind it.
std::vector<PinEdge> pin_edges(const Trace& voltage, const Trace& current, double vdd, double window_before, double window_after);

// 20, 50 and 80% crossing times of a 0 to 1 ramp of width w starting at time zero, seen behind a
// resistor on a capacitor with time constant tau
struct RampTimes {
    double t20;
    double t50;
    double t80;
};
RampTimes ramp_rc_times(double width, double tau);

// A cell's drive resistance, its 50% delay slope over load between a light and a heavy probe
double drive_resistance(double light_delay, double heavy_delay, double light, double heavy);

// A ramp behind the cell's resistance that puts the pin's 50% delay after its reference edge and
// its 20-80% edge on the pin's load
struct DriveFit {
    double delay = 0;  // ramp 50% point after the reference edge, s
    double width = 0;  // ramp 0 to 100%, s
    double ohms = 0;
};
DriveFit fit_width(double pin_delay, double pin_edge, double load, double ohms);

// As fit_width, but where the resistance on the load alone gives a slower edge than the pin's, the
// ramp becomes a 1 ps step with the pin's delay, and edge_from_resistance is set.
struct RampFit {
    DriveFit fit;
    bool edge_from_resistance = false;
};
RampFit fit_ramp(double pin_delay, double pin_edge, double load, double ohms);

}  // namespace jabrio
