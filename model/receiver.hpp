#pragma once

#include "char_file.hpp"

#include <cstdint>
#include <utility>
#include <vector>

namespace jabrio {

struct Currents {
    double pre = 0;   // mA
    double main = 0;
    double post = 0;
};

double tap_current(const Currents& currents, Tap tap);

// Far-end pulses per mA from runs at several sets of tap codes. A tap's absolute pulse (per mA
// times current) is interpolated linearly in its own current between the two nearest measured
// currents, and extended from the end pair beyond them, so a tap that compresses or leaks at
// some codes is followed there. With a single set the pulses per mA hold at every current.
class PulseBank {
public:
    PulseBank(std::vector<PulseSet> far, const std::vector<Currents>& measured);
    PulseSet at(const Currents& currents) const;  // per mA at these currents
    std::size_t sets() const { return far_.size(); }

private:
    std::vector<PulseSet> far_;
    std::vector<std::pair<double, std::size_t>> points_[3];  // measured current and set, rising, per tap
};

// Far-end voltage of serial bit n sampled at n T + delay, where serial bits 2m and 2m + 1 share
// the ck8 cycle that starts at 2m T. Bit j reaches sample n through its main tap, through the
// pre tap of slot j - 1 and through the post tap of slot j + 1.
class PulseTable {
public:
    // The significant span is found on the pulses times the currents they will carry.
    PulseTable(const PulseSet& far, double unit_interval_ps, const Currents& currents = Currents{1, 1, 1});
    double unit_interval() const { return unit_interval_; }
    double first() const { return first_; }
    double last() const { return last_; }
    double peak_delay() const { return peak_delay_; }

    // Slot of parity p launched k slots before the sample, seen at the sample
    double slot(Tap tap, int parity, int k, double delay) const;
    int earliest_slot(double delay) const;  // smallest k that reaches the sample
    int latest_slot(double delay) const;

private:
    double at(Tap tap, int parity, double time) const;
    std::vector<double> wave_[3][2];
    int first_ps_ = 0;
    double unit_interval_ = 62.5;
    double first_ = 0;       // significant part of the record, ps
    double last_ = 0;
    double peak_delay_ = 0;  // peak of the even main pulse
};

// Weights of bit n - k on sample n, for each parity of n, k from first_k
struct Cursors {
    int first_k = 0;
    std::vector<double> weight[2];
};

Cursors combine(const PulseTable& table, const Currents& currents, double delay);

// Eye over a periodic sequence, sent in serial order through both slot parities
struct PhaseScan {
    std::vector<double> delay;   // ps
    std::vector<double> height;  // mV
    std::size_t best = 0;        // highest eye
    double width_ui = 0;         // open width around the highest eye
    double centre_delay = 0;     // the receiver's centre sampler, ps
    double centre_margin = 0;    // smallest eye of the three samplers there, mV
};

std::vector<double> periodic_samples(const PulseTable& table, const Currents& currents, double delay,
                                     const std::vector<int>& sequence);
double eye_height(const std::vector<double>& samples, const std::vector<int>& sequence);
PhaseScan scan_phases(const PulseTable& table, const Currents& currents, const std::vector<int>& sequence,
                      double side_ui, int phases_per_ui = 64);

// Samples of the first count bits of a sequence sent once, after zeros without end, as the lane's
// data run sends it. Bits past count only reach the samples as later neighbours.
std::vector<double> sequence_samples(const PulseTable& table, const Currents& currents, double delay,
                                     const std::vector<int>& bits, std::size_t count);

// Eye of those count bits, scanned as scan_phases does, without the side samplers
PhaseScan scan_sequence(const PulseTable& table, const Currents& currents, const std::vector<int>& bits,
                        std::size_t count, int phases_per_ui = 64);

// PRBS-13 in time order as the logic sends it, b(n) = b(n-13) ^ b(n-12) ^ b(n-2) ^ b(n-1), from all ones
std::vector<int> prbs13(std::size_t count);

// log10 of the bit error rate at one delay, over the sequence, with Gaussian noise and random jitter
double ber_log10(const PulseTable& table, const Currents& currents, double delay, const std::vector<int>& sequence,
                 double noise_mv, double jitter_ps);
double log10_q(double x);

// Streaming sampler at a few fixed delays
class Sampler {
public:
    // reach bounds the delays; set_delays widens the sampler where a later table needs more slots
    Sampler(const PulseTable& table, const std::vector<double>& delays, std::pair<double, double> reach);
    void set_delays(const PulseTable& table, const std::vector<double>& delays);
    void send(int bit, const Currents& currents);
    int bit(long long index) const;
    long long sent() const { return sent_; }
    std::size_t ready() const;                // samples that can be taken now
    void take(std::vector<double>& volts);    // next sample at every delay
    long long taken() const { return next_; }

private:
    struct Set {
        int first_k = 0;
        std::vector<float> weight[2][3];      // [parity of sample][tap][k - first_k]
    };
    std::vector<Set> sets_;
    int first_k_ = 0;
    int last_k_ = 0;
    std::vector<float> symbol_[3];            // current times symbol for each tap, indexed by slot - base_
    std::vector<int> bits_;
    long long base_ = 0;
    long long sent_ = 0;
    long long next_ = 0;
    std::vector<Currents> currents_;
};

// Seeded standard normal deviates, the same on every platform
class Gaussian {
public:
    explicit Gaussian(std::uint64_t seed) : state_(seed * 0x9E3779B97F4A7C15ULL + 1) {}
    double next();

private:
    double uniform();
    std::uint64_t state_;
    bool spare_ready_ = false;
    double spare_ = 0;
};

}  // namespace jabrio
