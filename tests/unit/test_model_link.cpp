#include "channel.hpp"
#include "char_file.hpp"
#include "check.hpp"
#include "receiver.hpp"
#include "tables.hpp"

#include <algorithm>
#include <cmath>
#include <string>

using namespace jabrio;

namespace {

const std::string cases = "tests/cases/";

// The cursor tests run at a 62 ps UI so that every peak and half-UI point falls on the 1 ps grid
constexpr double unit = 62;

// Triangle of the given peak (mV per mA) centred on peak_ps, zero one UI either side
std::vector<double> triangle(int first_ps, std::size_t length, double peak, double peak_ps) {
    std::vector<double> wave(length, 0);
    for (std::size_t index = 0; index < length; ++index) {
        const double time = first_ps + static_cast<double>(index);
        wave[index] = peak * std::max(0.0, 1 - std::fabs(time - peak_ps) / unit);
    }
    return wave;
}

// Main pulses of 10 mV/mA and pre and post pulses of -2 mV/mA, all peaking 200 ps after their slot
PulseSet triangles() {
    PulseSet pulses;
    pulses.first_ps = -100;
    const double heights[3] = {-2, 10, -2};
    for (int tap = 0; tap < 3; ++tap) {
        pulses.wave[tap][0] = triangle(-100, 2000, heights[tap], 200);
        pulses.wave[tap][1] = triangle(-100, 2000, heights[tap], 200 + unit);
    }
    return pulses;
}

ChannelResponse flat_channel(double zin, Complex gain, double delay_s = 0) {
    ChannelResponse channel;
    channel.step_hz = 1e12 / fft_points;
    for (int row = 0; row <= fft_points / 2; ++row) {
        const double frequency = row * channel.step_hz;
        channel.input_impedance.emplace_back(zin, 0);
        channel.gain.push_back(gain * std::polar(1.0, -2 * M_PI * frequency * delay_s));
    }
    return channel;
}

DriverImpedance resistive_driver(double ohm) {
    OutputImpedance table;
    for (double frequency = 1e7; frequency <= 4.1e10; frequency *= 2) {
        table.frequency.push_back(frequency);
        table.resistance.push_back(ohm);
        table.reactance.push_back(0);
    }
    return DriverImpedance(table);
}

std::size_t peak_index(const std::vector<double>& wave) {
    return static_cast<std::size_t>(std::max_element(wave.begin(), wave.end()) - wave.begin());
}

}  // namespace

// CHARACTERISATION FILE

TEST_CASE(char_reads_synthetic) {
    const CharFile file = read_char_file(cases + "model-synthetic.char");
    check::near(file.scalar("trim"), 33, 0, "trim");
    check::near(file.scalar("unit_interval_ps"), 62.5, 0, "unit interval");
    const auto rcal = rcal_table(file);
    check::expect(rcal[33] == 1 && rcal[34] == 0, "comparator flips between codes 33 and 34");
    const DacTable dac = dac_table(file);
    check::near(dac.main_ma[63], 20, 1e-5, "main current at code 63");
    check::near(dac.pre_ma[63], 4, 1e-5, "pre current at code 63");
    check::near(dac.post_ma[63], 6, 1e-5, "post current at code 63");
    const PulseSet pulses = pulse_set(file);
    check::expect(pulses.first_ps == -100, "pulse record starts at -100 ps");
    check::expect(pulses.wave[main_tap][0].size() == 1601, "1601 pulse rows");
    check::expect(peak_index(pulses.wave[main_tap][1]) > peak_index(pulses.wave[main_tap][0]) + 50,
                  "odd main pulse comes after the even one");
    check::expect(*std::min_element(pulses.wave[pre_tap][0].begin(), pulses.wave[pre_tap][0].end()) < -40,
                  "pre pulse is negative");
}

TEST_CASE(char_rcal_alone) {
    const auto rcal = rcal_table(read_char_file(cases + "model-rcal-only.txt"));
    check::expect(rcal.size() == 64 && rcal[40] == 1 && rcal[41] == 0, "threshold between codes 40 and 41");
}

TEST_CASE(char_rejects_garbled_number) {
    check::throws([] { read_char_file(cases + "model-garbled.char"); }, "garbled DAC current");
}

TEST_CASE(char_rejects_missing_pulse) {
    const CharFile file = read_char_file(cases + "model-missing-pulse.char");
    check::throws([&] { pulse_set(file); }, "missing [pulse]");
}

TEST_CASE(char_rejects_short_rcal) {
    const CharFile file = read_char_file(cases + "model-short-rcal.char");
    check::throws([&] { rcal_table(file); }, "63 rows of [rcal]");
}

TEST_CASE(char_rejects_pulse_gap) {
    const CharFile file = read_char_file(cases + "model-pulse-gap.char");
    check::throws([&] { pulse_set(file); }, "pulse grid with a missing row");
}

TEST_CASE(char_reads_pulse_sets) {
    const auto single = pulse_sets(read_char_file(cases + "model-synthetic.char"));
    check::expect(single.size() == 1 && single[0].codes[1] == -1, "a file without [pulse_codes] holds one set without codes");

    const auto sets = pulse_sets(read_char_file(cases + "model-pulse-sets.char"));
    check::expect(sets.size() == 2, "two pulse sets");
    check::expect(sets[0].codes[0] == 21 && sets[0].codes[1] == 46 && sets[0].codes[2] == 42, "codes of set 0");
    check::expect(sets[1].codes[0] == 63 && sets[1].codes[1] == 32 && sets[1].codes[2] == 63, "codes of set 1");
    const std::size_t peak = peak_index(sets[0].pulses.wave[main_tap][0]);
    check::near(sets[1].pulses.wave[main_tap][0][peak], sets[0].pulses.wave[main_tap][0][peak] / 2, 1e-5,
                "set 1 main peak is half of set 0");
    check::near(sets[1].pulses.wave[pre_tap][1][peak], sets[0].pulses.wave[pre_tap][1][peak], 1e-9, "pre as set 0");
}

TEST_CASE(char_rejects_pulse_set_without_codes) {
    const CharFile file = read_char_file(cases + "model-pulse-set-uncoded.char");
    check::throws([&] { pulse_sets(file); }, "[pulse_1] without [pulse_codes]");
}

TEST_CASE(char_rejects_pulse_code_range) {
    const CharFile file = read_char_file(cases + "model-pulse-codes-range.char");
    check::throws([&] { pulse_sets(file); }, "main code 64 in [pulse_codes]");
}

TEST_CASE(char_rejects_missing_file) {
    check::throws([] { read_char_file(cases + "model-absent.char"); }, "missing CHAR file");
}

// CHANNEL TABLES

TEST_CASE(response_reads_committed_tables) {
    for (const std::string name : {"short", "long"}) {
        const ChannelResponse response = read_channel_response("channels/" + name + "_response.tsv");
        check::near(response.step_hz, 1e12 / fft_points, 1e-3, name + " grid step");
        check::near(std::abs(response.input_impedance[0]), 50, 5, name + " input resistance at 0 Hz");
    }
}

TEST_CASE(response_rejects_gap) {
    check::throws([] { read_channel_response(cases + "model-response-gap.tsv"); }, "table with a missing row");
}

TEST_CASE(response_rejects_garbled) {
    check::throws([] { read_channel_response(cases + "model-response-garbled.tsv"); }, "garbled table");
}

// FAR-END PULSE

TEST_CASE(far_end_matched_is_identity) {
    const PulseSet near = triangles();
    const PulseSet far = far_end_pulses(near, resistive_driver(50), flat_channel(50, 1));
    double worst = 0;
    for (std::size_t index = 0; index < near.wave[main_tap][0].size(); ++index)
        worst = std::max(worst, std::fabs(far.wave[main_tap][0][index] - near.wave[main_tap][0][index]));
    check::near(worst, 0, 1e-9, "largest difference from the pulse into 50 ohm");
}

// Zout 50 ohm into 100 ohm gives 33.3 ohm against 25 ohm, so the near end rises by 4/3
TEST_CASE(far_end_mismatch_and_gain) {
    const PulseSet near = triangles();
    const PulseSet far = far_end_pulses(near, resistive_driver(50), flat_channel(100, 0.5));
    const std::size_t peak = peak_index(near.wave[main_tap][0]);
    check::near(far.wave[main_tap][0][peak] / near.wave[main_tap][0][peak], 0.5 * 4.0 / 3.0, 1e-6, "far over near");
    check::near(far.wave[pre_tap][1][peak + 50] / near.wave[pre_tap][1][peak + 50], 0.5 * 4.0 / 3.0, 1e-6,
                "pre odd far over near");
}

TEST_CASE(far_end_delay_sign) {
    const PulseSet near = triangles();
    const PulseSet far = far_end_pulses(near, resistive_driver(50), flat_channel(50, 1, 100e-12));
    const long shift = static_cast<long>(peak_index(far.wave[main_tap][0])) - static_cast<long>(peak_index(near.wave[main_tap][0]));
    check::expect(shift == 100, "a 100 ps channel moves the peak by " + std::to_string(shift) + " ps");
}

TEST_CASE(driver_fit_beyond_table) {
    OutputImpedance table;
    const double capacitance = 300e-15;
    for (double frequency = 1e7; frequency <= 4.01e10; frequency *= 1.5) {
        const Complex z = 1.0 / Complex(0.02, 2 * M_PI * frequency * capacitance);
        table.frequency.push_back(frequency);
        table.resistance.push_back(z.real());
        table.reactance.push_back(z.imag());
    }
    const DriverImpedance driver(table);
    check::near(driver.fit_capacitance() * 1e15, 300, 0.5, "fitted capacitance, fF");
    const Complex wanted = 1.0 / Complex(0.02, 2 * M_PI * 80e9 * capacitance);
    check::near(std::abs(driver.at(80e9) - wanted) / std::abs(wanted), 0, 0.005, "relative error at 80 GHz");
    check::near(driver.at(0).real(), 50, 1e-3, "resistance at 0 Hz");
}

// CURSORS AND EYE

// At the peak every slot is a single cursor: main 10 mA x 10 mV/mA, pre 1 mA and post 2 mA x -2 mV/mA,
// so the eye is 2 x 0.5 x (100 - 2 - 4) = 94 mV. Half a UI late a sample is
// 48 s(n) + 49 s(n+1) - s(n+2) - 2 s(n-1), whose eye is -4 mV.
TEST_CASE(eye_known_answer) {
    PulseTable table(triangles(), unit);
    const Currents currents{1, 10, 2};
    const auto sequence = prbs7(127);
    const auto samples = periodic_samples(table, currents, 200, sequence);
    check::near(eye_height(samples, sequence), 94, 1e-6, "eye height at the peak, mV");
    check::near(eye_height(periodic_samples(table, currents, 200 + unit / 2, sequence), sequence), -4, 1e-6,
                "eye height half a UI late, mV");
}

// PULSE BANK
// Set A at pre 1, main 10, post 2 mA with triangles of -2, 10 and -2 mV/mA, set B at 3, 20 and
// 4 mA with -1, 6 and -3 mV/mA. Between them each tap's absolute pulse runs linearly in its own
// current.
namespace {

PulseSet scaled(double pre, double main, double post) {
    PulseSet pulses = triangles();
    const double factor[3] = {pre / -2, main / 10, post / -2};
    for (int tap = 0; tap < 3; ++tap)
        for (int slot = 0; slot < 2; ++slot)
            for (double& value : pulses.wave[tap][slot]) value *= factor[tap];
    return pulses;
}

double peak(const PulseSet& pulses, Tap tap) {
    const auto& wave = pulses.wave[tap][0];
    return wave[300];  // 200 ps, the even peak
}

}  // namespace

TEST_CASE(bank_measured_points) {
    const Currents low{1, 10, 2}, high{3, 20, 4};
    for (bool swapped : {false, true}) {
        const PulseBank bank = swapped ? PulseBank({scaled(-1, 6, -3), scaled(-2, 10, -2)}, {high, low})
                                       : PulseBank({scaled(-2, 10, -2), scaled(-1, 6, -3)}, {low, high});
        const std::string order = swapped ? " (sets swapped)" : "";
        check::near(peak(bank.at(low), main_tap), 10, 1e-9, "main at set A's current" + order);
        check::near(peak(bank.at(high), main_tap), 6, 1e-9, "main at set B's current" + order);
        check::near(peak(bank.at(high), post_tap), -3, 1e-9, "post at set B's current" + order);
        check::near(peak(bank.at(low), pre_tap), -2, 1e-9, "pre at set A's current" + order);
    }
}

TEST_CASE(bank_interpolates_each_tap) {
    const PulseBank bank({scaled(-2, 10, -2), scaled(-1, 6, -3)}, {Currents{1, 10, 2}, Currents{3, 20, 4}});
    // main at 15 mA: (10 x 10 + 20 x 6) / 2 = 110 mV, 7.333 mV/mA; pre at 2 mA: (-2 - 3) / 2 / 2
    const PulseSet middle = bank.at(Currents{2, 15, 2});
    check::near(peak(middle, main_tap), 110.0 / 15, 1e-9, "main halfway, mV/mA");
    check::near(peak(middle, pre_tap), -1.25, 1e-9, "pre halfway, mV/mA");
    check::near(peak(middle, post_tap), -2, 1e-9, "post at set A's current, mV/mA");
    // main at 25 mA: beyond set B, 10 x 10 x -0.5 + 20 x 6 x 1.5 = 130 mV
    check::near(peak(bank.at(Currents{1, 25, 2}), main_tap), 130.0 / 25, 1e-9, "main beyond set B, mV/mA");
    check::near(peak(bank.at(Currents{3, 10, 2}), pre_tap), -1, 1e-9, "pre follows its own current");
}

TEST_CASE(bank_single_set) {
    const PulseBank bank({triangles()}, {});
    check::near(peak(bank.at(Currents{3, 17, 5}), main_tap), 10, 1e-9, "one set holds per mA at any current");
    check::throws([] { PulseBank({triangles(), triangles()}, {Currents{1, 10, 2}}); }, "two sets and one current");
    check::throws([] { PulseBank({triangles(), triangles()}, {Currents{1, 10, 2}, Currents{0, 10, 2}}); },
                  "a set measured at no current");
}

// Bit 1 is a zero after a one: main -50, pre carries bit 2 (a zero, -2 x -0.5 = +1), post carries
// bit 0 (a one, -4 x 0.5 = -2), so -51 mV. Pre and post swapped would give -49 mV.
TEST_CASE(eye_tap_direction) {
    PulseTable table(triangles(), unit);
    std::vector<int> sequence(16, 0);
    sequence[0] = 1;
    const auto samples = periodic_samples(table, Currents{1, 10, 2}, 200, sequence);
    check::near(samples[1], -51, 1e-6, "zero after a one, mV");
    check::near(samples[0], 50 + 1 + 2, 1e-6, "the lone one, mV");
    check::near(samples[15], -50 - 1 + 2, 1e-6, "zero before the one, mV");
}

// SEQUENCE SENT ONCE
// A lone one after zeros, at the peak: 50 + 1 (pre, next bit a zero) + 2 (post, last bit a zero) =
// 53 mV. The zero before it reads -50 - 1 + 2 = -49, the zero after it -50 + 1 - 2 = -51 and every
// other zero -47, so the eye is 100 mV.
TEST_CASE(sequence_lone_one) {
    PulseTable table(triangles(), unit);
    const Currents currents{1, 10, 2};
    std::vector<int> bits(16, 0);
    bits[4] = 1;
    const auto samples = sequence_samples(table, currents, 200, bits, 8);
    check::expect(samples.size() == 8, "one sample a compared bit");
    check::near(samples[4], 53, 1e-6, "the lone one, mV");
    check::near(samples[3], -49, 1e-6, "zero before the one, mV");
    check::near(samples[5], -51, 1e-6, "zero after the one, mV");
    check::near(samples[0], -47, 1e-6, "first bit, mV");
    const PhaseScan scan = scan_sequence(table, currents, bits, 8);
    check::near(scan.height[scan.best], 100, 1e-6, "eye, mV");
    check::near(scan.delay[scan.best], 200, 1e-9, "delay of the eye, ps");
}

// Zeros come before the first bit: a one first reads 50 + 1 + 2 = 53 mV, and 49 mV if the
// slot before it carried a one.
TEST_CASE(sequence_starts_after_zeros) {
    PulseTable table(triangles(), unit);
    std::vector<int> bits(16, 0);
    bits[0] = 1;
    check::near(sequence_samples(table, Currents{1, 10, 2}, 200, bits, 4)[0], 53, 1e-6, "first bit a one, mV");
}

// With zeros at the end of a periodic sequence, the two agree wherever the periodic sum does not
// wrap around onto ones.
TEST_CASE(sequence_matches_periodic_after_zeros) {
    PulseTable table(triangles(), unit);
    const Currents currents{1, 10, 2};
    std::vector<int> bits(64, 0);
    const auto prbs = prbs7(127);
    std::copy(prbs.begin(), prbs.begin() + 40, bits.begin() + 8);
    const auto once = sequence_samples(table, currents, 213, bits, 56);
    const auto periodic = periodic_samples(table, currents, 213, bits);
    double worst = 0;
    for (std::size_t n = 0; n < once.size(); ++n) worst = std::max(worst, std::fabs(once[n] - periodic[n]));
    check::near(worst, 0, 1e-6, "largest difference, mV");
}

TEST_CASE(sequence_needs_its_neighbours) {
    PulseTable table(triangles(), unit);
    const Currents currents{1, 10, 2};
    const std::vector<int> bits(16, 1);
    check::throws([&] { sequence_samples(table, currents, 200, bits, 16); }, "the last bit without the next one");
    check::throws([&] { sequence_samples(table, currents, 200, bits, 17); }, "more compared bits than sent");
    check::throws([&] { sequence_samples(table, currents, 200, bits, 0); }, "no compared bits");
    check::throws([&] { scan_sequence(table, currents, std::vector<int>(16, 1), 8); }, "no zeros among the compared bits");
}

TEST_CASE(sampler_matches_periodic) {
    PulseTable table(triangles(), unit);
    const Currents currents{1, 10, 2};
    const auto sequence = prbs7(127);
    const std::vector<double> delays = {190, 200, 213};
    Sampler sampler(table, delays, {100, 300});
    std::vector<std::vector<double>> expected;
    for (double delay : delays) expected.push_back(periodic_samples(table, currents, delay, sequence));
    std::vector<double> volts;
    double worst = 0;
    for (int n = 0; n < 254 * 4; ++n) {
        sampler.send(sequence[static_cast<std::size_t>(n % 127)], currents);
        while (sampler.ready()) {
            const long long index = sampler.taken();
            sampler.take(volts);
            check::expect(sampler.bit(index) == sequence[static_cast<std::size_t>(index % 127)], "sampler bit order");
            if (index < 254) continue;
            for (std::size_t set = 0; set < delays.size(); ++set)
                worst = std::max(worst, std::fabs(volts[set] - expected[set][static_cast<std::size_t>(index % 254)]));
        }
    }
    check::expect(sampler.taken() > 254 * 3, "sampler fell behind");
    check::near(worst, 0, 1e-4, "largest streaming error, mV");
}

// Delays set after the sampler was made may need more slots than its first reach, as a new table
// after a code change can. The sampler widens and still matches the periodic sum.
TEST_CASE(sampler_widens_reach) {
    PulseTable table(triangles(), unit);
    const Currents currents{1, 10, 2};
    const auto sequence = prbs7(127);
    Sampler sampler(table, {200}, {195, 205});
    const std::vector<double> delays = {150, 330};
    sampler.set_delays(table, delays);
    std::vector<std::vector<double>> expected;
    for (double delay : delays) expected.push_back(periodic_samples(table, currents, delay, sequence));
    std::vector<double> volts;
    double worst = 0;
    for (int n = 0; n < 254 * 4; ++n) {
        sampler.send(sequence[static_cast<std::size_t>(n % 127)], currents);
        while (sampler.ready()) {
            const long long index = sampler.taken();
            sampler.take(volts);
            if (index < 254) continue;
            for (std::size_t set = 0; set < delays.size(); ++set)
                worst = std::max(worst, std::fabs(volts[set] - expected[set][static_cast<std::size_t>(index % 254)]));
        }
    }
    check::expect(sampler.taken() > 254 * 3, "sampler fell behind");
    check::near(worst, 0, 1e-4, "largest streaming error after widening, mV");
}

// A pulse that rises slowly and falls fast leaves more room early, and its mirror image late. The
// three samplers must sit where their side eyes are equal, on the matching side of the peak.
TEST_CASE(phase_centre_both_orders) {
    for (int order = 0; order < 2; ++order) {
        PulseSet pulses;
        pulses.first_ps = -100;
        for (int slot = 0; slot < 2; ++slot) {
            std::vector<double> wave(2000, 0);
            for (std::size_t index = 0; index < wave.size(); ++index) {
                const double time = -100 + static_cast<double>(index) - 62.5 * slot - 200;
                const double rise = order == 0 ? 40 : 15;
                const double fall = order == 0 ? 15 : 40;
                if (time <= 0 && time > -rise) wave[index] = 10 * (1 + time / rise);
                if (time > 0 && time < fall) wave[index] = 10 * (1 - time / fall);
            }
            pulses.wave[main_tap][slot] = wave;
            pulses.wave[pre_tap][slot].assign(2000, 0);
            pulses.wave[post_tap][slot].assign(2000, 0);
        }
        PulseTable table(pulses, 62.5);
        const PhaseScan scan = scan_phases(table, Currents{0, 10, 0}, prbs7(127), 0.225);
        const double highest = scan.delay[scan.best];
        check::near(highest, 200, 1, "highest eye at the peak");
        // the side eyes are equal where the two slopes are crossed at the same height
        const double rise = order == 0 ? 40 : 15;
        const double fall = order == 0 ? 15 : 40;
        const double side = 0.225 * 62.5;
        const double centre = 200 + side * (fall - rise) / (rise + fall);
        check::near(scan.centre_delay, centre, 1.0, "centre sampler, order " + std::to_string(order));
    }
}

TEST_CASE(prbs13_period_and_runs) {
    const auto bits = prbs13(2 * 8191);
    int ones = 0, longest = 0, run = 0;
    for (std::size_t n = 0; n < 8191; ++n) {
        check::expect(bits[n] == bits[n + 8191], "period 8191");
        ones += bits[n];
        run = bits[n] ? run + 1 : 0;
        longest = std::max(longest, run);
    }
    check::expect(ones == 4096 && longest == 13, "4096 ones and a longest run of 13, found " + std::to_string(ones) +
                                                    " and " + std::to_string(longest));
    bool shorter = false;
    for (std::size_t n = 1; n < 8191 && !shorter; ++n) {
        bool same = true;
        for (std::size_t k = 0; k < 64 && same; ++k) same = bits[k] == bits[n + k];
        shorter = same;
    }
    check::expect(!shorter, "no shorter period");
}

// STATISTICAL ERROR RATE

TEST_CASE(q_function_values) {
    check::near(log10_q(7), std::log10(1.279813e-12), 2e-4, "log10 Q(7)");
    check::near(log10_q(0), std::log10(0.5), 1e-9, "log10 Q(0)");
    check::near(log10_q(20), -88.56010, 1e-4, "log10 Q(20)");
    check::near(log10_q(19.9999) - log10_q(20), 0, 0.002, "branches meet at 20");
    check::expect(log10_q(40) < -340 && std::isfinite(log10_q(40)), "deep tail stays finite");
}

// A flat-topped pulse has no slope at its centre, so the rate is Q(half eye / noise) whatever the jitter
TEST_CASE(ber_flat_top) {
    PulseSet pulses;
    pulses.first_ps = -100;
    for (int slot = 0; slot < 2; ++slot) {
        std::vector<double> wave(2000, 0);
        for (std::size_t index = 0; index < wave.size(); ++index) {
            const double time = -100 + static_cast<double>(index) - 62.5 * slot;
            if (time >= 180 && time <= 220) wave[index] = 1.4;
        }
        pulses.wave[main_tap][slot] = wave;
        pulses.wave[pre_tap][slot].assign(2000, 0);
        pulses.wave[post_tap][slot].assign(2000, 0);
    }
    PulseTable table(pulses, 62.5);
    const double rate = ber_log10(table, Currents{0, 10, 0}, 200, prbs7(127), 1.0, 0.625);
    check::near(rate, log10_q(7), 1e-6, "log10 rate at a 7 mV half eye and 1 mV noise");
    const double doubled = ber_log10(table, Currents{0, 10, 0}, 200, prbs7(127), 0.5, 0.625);
    check::near(doubled, log10_q(14), 1e-6, "log10 rate with half the noise");
}

TEST_CASE(ber_slope_adds_jitter) {
    PulseTable table(triangles(), unit);
    const auto sequence = prbs7(127);
    const double quiet = ber_log10(table, Currents{0, 10, 0}, 210, sequence, 1.0, 0);
    const double jittery = ber_log10(table, Currents{0, 10, 0}, 210, sequence, 1.0, 5);
    check::expect(jittery > quiet + 1, "5 ps of jitter on a slope raises the rate");
}

TEST_CASE(gaussian_moments) {
    Gaussian noise(7);
    double sum = 0, squares = 0;
    const int count = 200000;
    for (int index = 0; index < count; ++index) {
        const double value = noise.next();
        sum += value;
        squares += value * value;
    }
    check::near(sum / count, 0, 0.01, "mean");
    check::near(std::sqrt(squares / count), 1, 0.01, "rms");
    Gaussian again(7);
    Gaussian other(8);
    const double first = again.next();
    check::expect(first == Gaussian(7).next() && first != other.next(), "the seed fixes the sequence");
}

int main() { return check::run("model_link"); }
