#include "receiver.hpp"

#include "link.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace jabrio {

namespace {

constexpr double tail_fraction = 2e-4;  // of the main peak, summed over UI samples, left out at each end

double symbol(int bit) { return bit ? 0.5 : -0.5; }

}  // namespace

double tap_current(const Currents& currents, Tap tap) {
    return tap == pre_tap ? currents.pre : tap == main_tap ? currents.main : currents.post;
}

// PULSE BANK
PulseBank::PulseBank(std::vector<PulseSet> far, const std::vector<Currents>& measured) : far_(std::move(far)) {
    if (far_.empty()) throw std::runtime_error("a pulse bank needs a pulse set");
    if (far_.size() > 1 && measured.size() != far_.size())
        throw std::runtime_error("every pulse set needs the currents it was measured at");
    for (const auto& set : far_)
        for (int tap = 0; tap < 3; ++tap)
            for (int slot = 0; slot < 2; ++slot)
                if (set.first_ps != far_[0].first_ps || set.wave[tap][slot].size() != far_[0].wave[0][0].size())
                    throw std::runtime_error("pulse sets differ in their time grid");
    if (far_.size() == 1) return;
    for (int tap = 0; tap < 3; ++tap) {
        auto& points = points_[tap];
        for (std::size_t set = 0; set < far_.size(); ++set) {
            const double current = tap_current(measured[set], static_cast<Tap>(tap));
            if (!(current > 0)) throw std::runtime_error("a pulse set was measured at no current");
            points.emplace_back(current, set);
        }
        std::stable_sort(points.begin(), points.end(),
                         [](const auto& a, const auto& b) { return a.first < b.first; });
        // A tap measured twice at one current keeps the first set
        points.erase(std::unique(points.begin(), points.end(),
                                 [](const auto& a, const auto& b) { return a.first == b.first; }),
                     points.end());
    }
}

PulseSet PulseBank::at(const Currents& currents) const {
    if (far_.size() == 1) return far_[0];
    PulseSet result;
    result.first_ps = far_[0].first_ps;
    for (int tap = 0; tap < 3; ++tap) {
        const auto& points = points_[tap];
        const double current = tap_current(currents, static_cast<Tap>(tap));
        if (points.size() == 1 || !(current > 0)) {
            for (int slot = 0; slot < 2; ++slot) result.wave[tap][slot] = far_[points.front().second].wave[tap][slot];
            continue;
        }
        std::size_t lower = 0;
        while (lower + 2 < points.size() && points[lower + 1].first <= current) ++lower;
        const auto [low_current, low_set] = points[lower];
        const auto [high_current, high_set] = points[lower + 1];
        const double share = (current - low_current) / (high_current - low_current);
        for (int slot = 0; slot < 2; ++slot) {
            const auto& low = far_[low_set].wave[tap][slot];
            const auto& high = far_[high_set].wave[tap][slot];
            auto& wave = result.wave[tap][slot];
            wave.resize(low.size());
            for (std::size_t index = 0; index < low.size(); ++index)
                wave[index] = (low_current * low[index] * (1 - share) + high_current * high[index] * share) / current;
        }
    }
    return result;
}

// PULSE TABLE
PulseTable::PulseTable(const PulseSet& far, double unit_interval_ps, const Currents& currents)
    : first_ps_(far.first_ps), unit_interval_(unit_interval_ps) {
    if (!(unit_interval_ps > 10 && unit_interval_ps < 1000)) throw std::runtime_error("unit interval out of range");
    std::size_t length = far.wave[0][0].size();
    for (int tap = 0; tap < 3; ++tap)
        for (int slot = 0; slot < 2; ++slot) {
            wave_[tap][slot] = far.wave[tap][slot];
            if (wave_[tap][slot].size() != length) throw std::runtime_error("pulse columns differ in length");
        }

    // SIGNIFICANT SPAN
    const auto& main = wave_[main_tap][0];
    std::size_t peak = 0;
    for (std::size_t index = 0; index < length; ++index)
        if (std::fabs(main[index]) > std::fabs(main[peak])) peak = index;
    const double height = std::fabs(main[peak]) * std::fabs(currents.main);
    if (!(height > 0)) throw std::runtime_error("the main pulse is zero");
    peak_delay_ = first_ps_ + static_cast<double>(peak);

    std::vector<double> envelope(length, 0);
    for (std::size_t index = 0; index < length; ++index)
        for (int tap = 0; tap < 3; ++tap)
            for (int slot = 0; slot < 2; ++slot)
                envelope[index] = std::max(envelope[index], std::fabs(wave_[tap][slot][index] *
                                                                      tap_current(currents, static_cast<Tap>(tap))));
    const double limit = tail_fraction * height * unit_interval_;
    double sum = 0;
    std::size_t start = 0;
    while (start < peak && sum + envelope[start] < limit) sum += envelope[start++];
    sum = 0;
    std::size_t stop = length - 1;
    while (stop > peak && sum + envelope[stop] < limit) sum += envelope[stop--];
    first_ = first_ps_ + static_cast<double>(start);
    last_ = first_ps_ + static_cast<double>(stop);
}

double PulseTable::at(Tap tap, int parity, double time) const {
    if (time < first_ || time > last_) return 0;
    const double position = time - first_ps_;
    const std::size_t lower = static_cast<std::size_t>(position);
    const auto& wave = wave_[tap][parity];
    if (lower + 1 >= wave.size()) return wave.back();
    const double share = position - static_cast<double>(lower);
    return wave[lower] * (1 - share) + wave[lower + 1] * share;
}

double PulseTable::slot(Tap tap, int parity, int k, double delay) const {
    return at(tap, parity, (k + parity) * unit_interval_ + delay);
}

int PulseTable::earliest_slot(double delay) const {
    return static_cast<int>(std::floor((first_ - delay) / unit_interval_)) - 1;
}

int PulseTable::latest_slot(double delay) const {
    return static_cast<int>(std::floor((last_ - delay) / unit_interval_)) + 1;
}

// CURSORS
Cursors combine(const PulseTable& table, const Currents& currents, double delay) {
    Cursors cursors;
    cursors.first_k = table.earliest_slot(delay) - 1;
    const int last_k = table.latest_slot(delay) + 1;
    for (int parity = 0; parity < 2; ++parity)
        for (int k = cursors.first_k; k <= last_k; ++k) {
            const int bit_parity = (parity - k) & 1;
            cursors.weight[parity].push_back(currents.main * table.slot(main_tap, bit_parity, k, delay) +
                                             currents.pre * table.slot(pre_tap, 1 - bit_parity, k + 1, delay) +
                                             currents.post * table.slot(post_tap, 1 - bit_parity, k - 1, delay));
        }
    return cursors;
}

// PERIODIC EYE
// An odd sequence is sent twice so that every bit goes through both slots.
std::vector<double> periodic_samples(const PulseTable& table, const Currents& currents, double delay,
                                     const std::vector<int>& sequence) {
    if (sequence.empty()) throw std::runtime_error("empty sequence");
    const long length = static_cast<long>(sequence.size());
    const long period = length % 2 ? 2 * length : length;
    const Cursors cursors = combine(table, currents, delay);
    std::vector<double> samples(static_cast<std::size_t>(period), 0);
    for (long n = 0; n < period; ++n) {
        const auto& weight = cursors.weight[n & 1];
        double volts = 0;
        for (std::size_t m = 0; m < weight.size(); ++m) {
            long bit = n - (cursors.first_k + static_cast<long>(m));
            bit = ((bit % period) + period) % period;
            volts += weight[m] * symbol(sequence[static_cast<std::size_t>(bit % length)]);
        }
        samples[static_cast<std::size_t>(n)] = volts;
    }
    return samples;
}

double eye_height(const std::vector<double>& samples, const std::vector<int>& sequence) {
    double lowest_one = std::numeric_limits<double>::infinity();
    double highest_zero = -std::numeric_limits<double>::infinity();
    for (std::size_t n = 0; n < samples.size(); ++n) {
        if (sequence[n % sequence.size()]) lowest_one = std::min(lowest_one, samples[n]);
        else highest_zero = std::max(highest_zero, samples[n]);
    }
    if (!std::isfinite(lowest_one) || !std::isfinite(highest_zero))
        throw std::runtime_error("the sequence needs both ones and zeros");
    return lowest_one - highest_zero;
}

// The scan runs 1.5 UI either side of the even main pulse's peak, and the highest eye is taken
// within 1 UI of it so that the width search has room on both sides. The receiver's three
// samplers sit side_ui apart, and the centre one goes where the smallest of their three eyes is
// largest, because the highest eye of an asymmetric pulse can lie close to one edge.
PhaseScan scan_phases(const PulseTable& table, const Currents& currents, const std::vector<int>& sequence,
                      double side_ui, int phases_per_ui) {
    PhaseScan scan;
    const double step = table.unit_interval() / phases_per_ui;
    const double side = side_ui * table.unit_interval();
    const int reach = phases_per_ui * 3 / 2;
    const auto height_at = [&](double delay) {
        return eye_height(periodic_samples(table, currents, delay, sequence), sequence);
    };
    for (int index = -reach; index <= reach; ++index) {
        const double delay = table.peak_delay() + index * step;
        scan.delay.push_back(delay);
        scan.height.push_back(height_at(delay));
    }
    const std::size_t from = static_cast<std::size_t>(reach - phases_per_ui);
    const std::size_t to = static_cast<std::size_t>(reach + phases_per_ui);
    scan.best = from;
    scan.centre_margin = -std::numeric_limits<double>::infinity();
    for (std::size_t index = from; index <= to; ++index) {
        if (scan.height[index] > scan.height[scan.best]) scan.best = index;
        const double margin = std::min({scan.height[index], height_at(scan.delay[index] - side),
                                        height_at(scan.delay[index] + side)});
        if (margin > scan.centre_margin) {
            scan.centre_margin = margin;
            scan.centre_delay = scan.delay[index];
        }
    }
    scan.width_ui = open_width(scan.height, scan.best, phases_per_ui);
    return scan;
}

// SEQUENCE SENT ONCE
// Slots before the first bit carry zeros. A sample that still needs a bit past the end of the
// sequence fails, so the caller must leave enough bits after the compared ones.
std::vector<double> sequence_samples(const PulseTable& table, const Currents& currents, double delay,
                                     const std::vector<int>& bits, std::size_t count) {
    if (count == 0 || count > bits.size()) throw std::runtime_error("compared bits must lie within the sequence");
    const Cursors cursors = combine(table, currents, delay);
    const auto bit_at = [&](long index) -> int {
        if (index < 0) return 0;
        if (index >= static_cast<long>(bits.size()))
            throw std::runtime_error("the sequence ends before the last compared bit's later neighbours");
        return bits[static_cast<std::size_t>(index)];
    };
    std::vector<double> samples(count, 0);
    for (std::size_t n = 0; n < count; ++n) {
        const auto& weight = cursors.weight[n & 1];
        double volts = 0;
        for (std::size_t m = 0; m < weight.size(); ++m)
            volts += weight[m] * symbol(bit_at(static_cast<long>(n) - (cursors.first_k + static_cast<long>(m))));
        samples[n] = volts;
    }
    return samples;
}

PhaseScan scan_sequence(const PulseTable& table, const Currents& currents, const std::vector<int>& bits,
                        std::size_t count, int phases_per_ui) {
    const std::vector<int> compared(bits.begin(), bits.begin() + static_cast<long>(std::min(count, bits.size())));
    PhaseScan scan;
    const double step = table.unit_interval() / phases_per_ui;
    const int reach = phases_per_ui * 3 / 2;
    for (int index = -reach; index <= reach; ++index) {
        const double delay = table.peak_delay() + index * step;
        scan.delay.push_back(delay);
        scan.height.push_back(eye_height(sequence_samples(table, currents, delay, bits, count), compared));
    }
    const std::size_t from = static_cast<std::size_t>(reach - phases_per_ui);
    const std::size_t to = static_cast<std::size_t>(reach + phases_per_ui);
    scan.best = from;
    for (std::size_t index = from; index <= to; ++index)
        if (scan.height[index] > scan.height[scan.best]) scan.best = index;
    scan.width_ui = open_width(scan.height, scan.best, phases_per_ui);
    scan.centre_delay = scan.delay[scan.best];
    scan.centre_margin = scan.height[scan.best];
    return scan;
}

std::vector<int> prbs13(std::size_t count) {
    std::vector<int> bits(13, 1);
    while (bits.size() < count + 13) {
        const std::size_t n = bits.size();
        bits.push_back(bits[n - 13] ^ bits[n - 12] ^ bits[n - 2] ^ bits[n - 1]);
    }
    return std::vector<int>(bits.begin() + 13, bits.end());
}

// STATISTICAL ERROR RATE
double log10_q(double x) {
    if (x < 20) return std::log10(0.5 * std::erfc(x / std::sqrt(2.0)));
    const double series = 1 - 1 / (x * x) + 3 / (x * x * x * x);
    return (-x * x / 2 - std::log(x * std::sqrt(2 * M_PI)) + std::log(series)) / std::log(10.0);
}

// Each bit's sample sees Gaussian noise and a Gaussian sampling-time error, which the slope of
// its own waveform at the sample turns into volts.
double ber_log10(const PulseTable& table, const Currents& currents, double delay, const std::vector<int>& sequence,
                 double noise_mv, double jitter_ps) {
    const double half_step = 0.5;
    const auto centre = periodic_samples(table, currents, delay, sequence);
    const auto early = periodic_samples(table, currents, delay - half_step, sequence);
    const auto late = periodic_samples(table, currents, delay + half_step, sequence);
    std::vector<double> terms;
    for (std::size_t n = 0; n < centre.size(); ++n) {
        const double slope = (late[n] - early[n]) / (2 * half_step);
        const double sigma = std::sqrt(noise_mv * noise_mv + slope * slope * jitter_ps * jitter_ps);
        const double margin = sequence[n % sequence.size()] ? centre[n] : -centre[n];
        terms.push_back(log10_q(margin / sigma));
    }
    const double top = *std::max_element(terms.begin(), terms.end());
    double sum = 0;
    for (double term : terms) sum += std::pow(10.0, term - top);
    return top + std::log10(sum / static_cast<double>(terms.size()));
}

// STREAMING SAMPLER
Sampler::Sampler(const PulseTable& table, const std::vector<double>& delays, std::pair<double, double> reach) {
    first_k_ = table.earliest_slot(reach.second);
    last_k_ = table.latest_slot(reach.first);
    set_delays(table, delays);
}

void Sampler::set_delays(const PulseTable& table, const std::vector<double>& delays) {
    if (delays.empty()) throw std::runtime_error("a sampler needs a delay");
    // A wider reach only delays the next sample, and slots older than the history kept count as
    // absent, which touches only the samples just after a code change.
    for (double delay : delays) {
        first_k_ = std::min(first_k_, table.earliest_slot(delay));
        last_k_ = std::max(last_k_, table.latest_slot(delay));
    }
    sets_.clear();
    for (double delay : delays) {
        Set set;
        set.first_k = first_k_;
        for (int parity = 0; parity < 2; ++parity)
            for (int tap = 0; tap < 3; ++tap)
                for (int k = first_k_; k <= last_k_; ++k)
                    set.weight[parity][tap].push_back(
                        static_cast<float>(table.slot(static_cast<Tap>(tap), (parity - k) & 1, k, delay)));
        sets_.push_back(std::move(set));
    }
}

int Sampler::bit(long long index) const {
    if (index < base_ || index >= sent_) throw std::runtime_error("sampler no longer holds that bit");
    return bits_[static_cast<std::size_t>(index - base_)];
}

// Slot j carries bit j on main, bit j + 1 on pre and bit j - 1 on post, so it is complete once
// bit j + 1 has been sent.
void Sampler::send(int bit, const Currents& currents) {
    bits_.push_back(bit);
    currents_.push_back(currents);
    ++sent_;
    const long long slot = sent_ - 2;
    if (slot < 0) return;
    const std::size_t index = static_cast<std::size_t>(slot - base_);
    const int previous = index > 0 ? bits_[index - 1] : 0;
    const Currents& now = currents_[index];
    for (int tap = 0; tap < 3; ++tap) symbol_[tap].resize(index + 1);
    symbol_[pre_tap][index] = static_cast<float>(now.pre * symbol(bits_[index + 1]));
    symbol_[main_tap][index] = static_cast<float>(now.main * symbol(bits_[index]));
    symbol_[post_tap][index] = static_cast<float>(now.post * symbol(previous));
}

std::size_t Sampler::ready() const {
    const long long complete = sent_ - 2;  // last complete slot
    const long long last = complete + first_k_;
    return last >= next_ ? static_cast<std::size_t>(last - next_ + 1) : 0;
}

void Sampler::take(std::vector<double>& volts) {
    if (ready() == 0) throw std::runtime_error("sampler asked for a sample it cannot make yet");
    const long long n = next_;
    const int parity = static_cast<int>(n & 1);
    volts.assign(sets_.size(), 0);
    const long long newest = n - first_k_;
    const long long oldest = std::max<long long>(n - last_k_, base_);
    const std::size_t count = static_cast<std::size_t>(newest - oldest + 1);
    const std::size_t top = static_cast<std::size_t>(newest - base_);
    for (std::size_t set = 0; set < sets_.size(); ++set) {
        float total = 0;
        for (int tap = 0; tap < 3; ++tap) {
            const float* weight = sets_[set].weight[parity][tap].data();
            const float* symbols = symbol_[tap].data() + top;
            for (std::size_t m = 0; m < count; ++m) total += weight[m] * symbols[-static_cast<long>(m)];
        }
        volts[set] = total;
    }
    ++next_;

    // Drop slots that no later sample reaches
    const long long keep_from = next_ - last_k_ - 2;
    if (keep_from - base_ > (1 << 16)) {
        const std::size_t drop = static_cast<std::size_t>(keep_from - base_);
        for (int tap = 0; tap < 3; ++tap) symbol_[tap].erase(symbol_[tap].begin(), symbol_[tap].begin() + drop);
        bits_.erase(bits_.begin(), bits_.begin() + drop);
        currents_.erase(currents_.begin(), currents_.begin() + drop);
        base_ = keep_from;
    }
}

// GAUSSIAN
double Gaussian::uniform() {
    state_ ^= state_ >> 12;
    state_ ^= state_ << 25;
    state_ ^= state_ >> 27;
    return (static_cast<double>((state_ * 0x2545F4914F6CDD1DULL) >> 11) + 0.5) / 9007199254740992.0;
}

double Gaussian::next() {
    if (spare_ready_) {
        spare_ready_ = false;
        return spare_;
    }
    const double radius = std::sqrt(-2 * std::log(uniform()));
    const double angle = 2 * M_PI * uniform();
    spare_ = radius * std::sin(angle);
    spare_ready_ = true;
    return radius * std::cos(angle);
}

}  // namespace jabrio
