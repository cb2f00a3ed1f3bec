#pragma once

#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <vector>

// Piecewise-linear NRZ with known levels, edges and timing, sampled on a 1 ps grid
struct Synthetic {
    double unit_interval = 62.5e-12;
    double first_bit = 2e-9;
    double delay = 37.1 * 62.5e-12;  // launch to the start of each bit at the far end
    double edge = 20e-12;
    double jitter = 10e-12;          // edges into even bits late, into odd bits early
    double one = 0.2;
    double zero = -0.1;
    double step = 1e-12;
    double stop = 28e-9;

    std::vector<double> levels(const std::vector<int>& bits) const {
        std::vector<double> volts;
        for (int bit : bits) volts.push_back(bit ? one : zero);
        return volts;
    }

    jabrio::Trace trace(const std::vector<double>& levels) const {
        const long count = static_cast<long>(levels.size());
        const auto level = [&](long index) {
            if (index < 0) return zero;
            return levels[static_cast<std::size_t>(std::min(index, count - 1))];
        };
        const auto boundary = [&](long index) {
            const double shift = index % 2 == 0 ? jitter : -jitter;
            return first_bit + delay + static_cast<double>(index) * unit_interval + shift;
        };
        jabrio::Trace wave;
        const long samples = std::lround(stop / step);
        for (long sample = 0; sample <= samples; ++sample) {
            const double when = static_cast<double>(sample) * step;
            const long near = static_cast<long>(std::floor((when - first_bit - delay) / unit_interval));
            double volts = level(near - 2);
            for (long index = near - 1; index <= near + 2; ++index) {
                const double ramp = std::clamp((when - boundary(index)) / edge + 0.5, 0.0, 1.0);
                volts += (level(index) - level(index - 1)) * ramp;
            }
            wave.time.push_back(when);
            wave.value.push_back(volts);
        }
        return wave;
    }
};
