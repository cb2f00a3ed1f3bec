#pragma once

#include "char_file.hpp"

#include <complex>
#include <string>
#include <vector>

namespace jabrio {

using Complex = std::complex<double>;

struct ChannelResponse {
    double step_hz = 0;
    std::vector<Complex> input_impedance;  // per side, odd mode, far end attached
    std::vector<Complex> gain;             // far-end over near-end differential voltage
};

ChannelResponse read_channel_response(const std::string& path);

// Output impedance per side at any frequency, extended beyond the table by a fit
class DriverImpedance {
public:
    explicit DriverImpedance(const OutputImpedance& table);
    Complex at(double frequency) const;
    double fit_conductance() const { return conductance_; }
    double fit_capacitance() const { return capacitance_; }

private:
    std::vector<double> frequency_;
    std::vector<Complex> admittance_;
    double conductance_ = 0;
    double capacitance_ = 0;
};

constexpr int fft_points = 16384;  // 1 ps steps

void fft(std::vector<Complex>& data, bool inverse);

// Far-end pulses in mV per mA on the CHAR file's 1 ps grid, fft_points long from first_ps
PulseSet far_end_pulses(const PulseSet& near, const DriverImpedance& driver, const ChannelResponse& channel);

}  // namespace jabrio
