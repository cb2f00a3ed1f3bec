#include "channel.hpp"

#include "tables.hpp"

#include <cmath>
#include <fstream>
#include <stdexcept>

namespace jabrio {

ChannelResponse read_channel_response(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open " + path);
    ChannelResponse response;
    std::vector<double> frequency;
    std::string line;
    bool header_seen = false;
    int number = 0;

    while (std::getline(in, line)) {
        ++number;
        const std::string where = path + ":" + std::to_string(number);
        if (line.empty() || line[0] == '#') continue;
        const auto fields = split_fields(line, '\t');
        if (!header_seen) {
            if (fields != std::vector<std::string>{"frequency_hz", "zin_re", "zin_im", "h_re", "h_im"})
                throw std::runtime_error(where + ": header must be frequency_hz zin_re zin_im h_re h_im");
            header_seen = true;
            continue;
        }
        if (fields.size() != 5) throw std::runtime_error(where + ": expected 5 tab-separated fields");
        frequency.push_back(parse_number(fields[0], where));
        response.input_impedance.emplace_back(parse_number(fields[1], where), parse_number(fields[2], where));
        response.gain.emplace_back(parse_number(fields[3], where), parse_number(fields[4], where));
    }
    if (frequency.size() < 100) throw std::runtime_error(path + ": fewer than 100 rows");
    response.step_hz = frequency[1] - frequency[0];
    for (std::size_t row = 0; row < frequency.size(); ++row)
        if (std::fabs(frequency[row] - static_cast<double>(row) * response.step_hz) > 1e-6 * response.step_hz)
            throw std::runtime_error(path + ": the grid must start at 0 Hz with a uniform step (row " +
                                     std::to_string(row + 1) + ")");
    return response;
}

// OUTPUT IMPEDANCE
// Above the table the admittance is extended as G + j w C, fitted by least squares to the rows
// from half the top frequency upwards, where the pads dominate. Below the first row it runs
// linearly from the first row's conductance at 0 Hz.
DriverImpedance::DriverImpedance(const OutputImpedance& table) : frequency_(table.frequency) {
    for (std::size_t row = 0; row < frequency_.size(); ++row)
        admittance_.push_back(1.0 / Complex(table.resistance[row], table.reactance[row]));
    const double top = frequency_.back();
    double conductance = 0, weight = 0, susceptance = 0;
    int rows = 0;
    for (std::size_t row = 0; row < frequency_.size(); ++row) {
        if (frequency_[row] < top / 2) continue;
        const double omega = 2 * M_PI * frequency_[row];
        conductance += admittance_[row].real();
        susceptance += omega * admittance_[row].imag();
        weight += omega * omega;
        ++rows;
    }
    conductance_ = conductance / rows;
    capacitance_ = susceptance / weight;
}

Complex DriverImpedance::at(double frequency) const {
    if (frequency >= frequency_.back())
        return 1.0 / Complex(conductance_, 2 * M_PI * frequency * capacitance_);
    if (frequency <= frequency_.front()) {
        const double share = frequency / frequency_.front();
        return 1.0 / (Complex(admittance_.front().real(), 0) * (1 - share) + admittance_.front() * share);
    }
    std::size_t upper = 1;
    while (frequency_[upper] < frequency) ++upper;
    const double share = (frequency - frequency_[upper - 1]) / (frequency_[upper] - frequency_[upper - 1]);
    return 1.0 / (admittance_[upper - 1] * (1 - share) + admittance_[upper] * share);
}

// FFT
void fft(std::vector<Complex>& data, bool inverse) {
    const std::size_t count = data.size();
    if (count < 2 || (count & (count - 1))) throw std::runtime_error("fft length must be a power of two");
    for (std::size_t index = 1, reversed = 0; index < count; ++index) {
        std::size_t bit = count >> 1;
        for (; reversed & bit; bit >>= 1) reversed ^= bit;
        reversed ^= bit;
        if (index < reversed) std::swap(data[index], data[reversed]);
    }
    for (std::size_t length = 2; length <= count; length <<= 1) {
        const double angle = (inverse ? 2 : -2) * M_PI / static_cast<double>(length);
        for (std::size_t start = 0; start < count; start += length)
            for (std::size_t k = 0; k < length / 2; ++k) {
                const Complex twiddle = std::polar(1.0, angle * static_cast<double>(k));
                const Complex even = data[start + k];
                const Complex odd = data[start + k + length / 2] * twiddle;
                data[start + k] = even + odd;
                data[start + k + length / 2] = even - odd;
            }
    }
    if (inverse)
        for (auto& value : data) value /= static_cast<double>(count);
}

// FAR-END PULSES
// The driver is a Norton source behind its output impedance. Into 50 ohm per side it makes
// V50 = I (Zout || 50), into the channel Vnear = I (Zout || Zin), and H takes Vnear to the far end.
PulseSet far_end_pulses(const PulseSet& near, const DriverImpedance& driver, const ChannelResponse& channel) {
    const double step_s = 1e-12;
    const double bin_hz = 1.0 / (fft_points * step_s);
    const std::size_t rows = channel.gain.size();
    std::vector<Complex> transfer(fft_points / 2 + 1, Complex(0, 0));
    for (std::size_t bin = 0; bin < transfer.size(); ++bin) {
        const double frequency = static_cast<double>(bin) * bin_hz;
        const double position = frequency / channel.step_hz;
        const std::size_t lower = static_cast<std::size_t>(position);
        if (lower + 1 >= rows) break;
        const double share = position - static_cast<double>(lower);
        const Complex zin = channel.input_impedance[lower] * (1 - share) + channel.input_impedance[lower + 1] * share;
        const Complex gain = channel.gain[lower] * (1 - share) + channel.gain[lower + 1] * share;
        const Complex zout = driver.at(frequency);
        const Complex loaded = zout * zin / (zout + zin);
        const Complex matched = zout * 50.0 / (zout + 50.0);
        transfer[bin] = loaded / matched * gain;
    }

    PulseSet far;
    far.first_ps = near.first_ps;
    for (int tap = 0; tap < 3; ++tap)
        for (int slot = 0; slot < 2; ++slot) {
            const auto& wave = near.wave[tap][slot];
            if (wave.size() > fft_points / 2) throw std::runtime_error("pulse record longer than half the FFT window");
            std::vector<Complex> data(fft_points, Complex(0, 0));
            for (std::size_t index = 0; index < wave.size(); ++index) data[index] = wave[index];
            fft(data, false);
            for (std::size_t bin = 0; bin <= fft_points / 2; ++bin) {
                data[bin] *= transfer[bin];
                if (bin && bin < fft_points / 2) data[fft_points - bin] = std::conj(data[bin]);
            }
            data[fft_points / 2] = data[fft_points / 2].real();
            fft(data, true);
            auto& out = far.wave[tap][slot];
            out.resize(fft_points);
            for (std::size_t index = 0; index < out.size(); ++index) out[index] = data[index].real();
        }
    return far;
}

}  // namespace jabrio
