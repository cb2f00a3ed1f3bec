#include "check.hpp"
#include "link.hpp"
#include "synthetic.hpp"
#include "tables.hpp"

#include <algorithm>
#include <cmath>

using namespace jabrio;

namespace {

const double unit = 62.5e-12;
const std::vector<int> sent = prbs7(8 * frame_bits);

EyeResult measure(const std::vector<double>& levels, const Synthetic& synthetic = Synthetic()) {
    return analyse_eye(synthetic.trace(levels), sent, EyeSettings());
}

// Bits compared at the reported delay, counted the way the bench defines the window
long expected_bits(const EyeResult& result, const EyeSettings& settings = EyeSettings(), double stop = 28e-9) {
    const double last = (stop - settings.tail - settings.first_bit - result.delay) / settings.unit_interval;
    return static_cast<long>(std::floor(last + 1e-9)) - settings.skip_bits + 1;
}

long count_errors(const std::vector<int>& received, long first, long count) {
    long errors = 0;
    for (long index = first; index < first + count; ++index)
        if (received[static_cast<std::size_t>(index)] != sent[static_cast<std::size_t>(index)]) ++errors;
    return errors;
}

}  // namespace

// EYE OF A KNOWN SIGNAL

TEST_CASE(known_height_width_latency) {
    const EyeResult result = measure(Synthetic().levels(sent));
    check::expect(result.errors == 0, "errors " + std::to_string(result.errors));
    check::near(result.height, 0.300, 0.001, "eye height");
    check::near(result.width_ui, (unit - 2 * 10e-12) / unit, 0.005, "eye width");
    check::expect(result.latency_ui == 37, "latency " + std::to_string(result.latency_ui));
    check::expect(result.delay / unit > 37.1 + 0.3 && result.delay / unit < 37.1 + 0.7, "delay off the plateau");
    check::expect(result.bits == expected_bits(result), "bits " + std::to_string(result.bits));
    check::expect(result.bits > 300 && result.bits < 320, "bits " + std::to_string(result.bits));
}

TEST_CASE(other_latency_and_jitter) {
    Synthetic synthetic;
    synthetic.delay = 100.6 * unit;
    synthetic.jitter = 5e-12;
    const EyeResult result = measure(synthetic.levels(sent), synthetic);
    check::expect(result.errors == 0, "errors " + std::to_string(result.errors));
    check::expect(result.latency_ui == 100 || result.latency_ui == 101, "latency " + std::to_string(result.latency_ui));
    check::near(result.width_ui, (unit - 2 * 5e-12) / unit, 0.005, "eye width");
    check::expect(result.bits == expected_bits(result), "bits " + std::to_string(result.bits));
}

TEST_CASE(known_error_positions) {
    Synthetic synthetic;
    auto levels = synthetic.levels(sent);
    const auto flip = [&](std::size_t index) { levels[index] = sent[index] ? synthetic.zero : synthetic.one; };
    flip(100);
    flip(251);
    flip(20);  // first frame, never compared
    for (std::size_t index = 380; index < levels.size(); ++index) flip(index);  // beyond the record's tail
    const EyeResult result = measure(levels);
    check::expect(result.errors == 2, "errors " + std::to_string(result.errors));
    check::near(result.height, -0.300, 0.001, "eye height");
    check::expect(result.latency_ui == 37, "latency " + std::to_string(result.latency_ui));
}

// ORDER AND POLARITY

TEST_CASE(swapped_pair_counts_errors) {
    std::vector<int> received = sent;
    for (std::size_t frame = 0; frame < 8; ++frame) std::swap(received[frame * 64 + 5], received[frame * 64 + 6]);
    const EyeResult result = measure(Synthetic().levels(received));
    const long wanted = count_errors(received, 64, result.bits);
    check::expect(wanted >= 4, "the PRBS gives too few differing pairs for this case");
    check::expect(result.errors == wanted, "errors " + std::to_string(result.errors) + ", wanted " + std::to_string(wanted));
}

TEST_CASE(reversed_frame_counts_errors) {
    std::vector<int> received = sent;
    std::reverse(received.begin() + 128, received.begin() + 192);
    const EyeResult result = measure(Synthetic().levels(received));
    const long wanted = count_errors(received, 64, result.bits);
    check::expect(wanted >= 10, "the reversed frame differs too little for this case");
    check::expect(result.errors == wanted, "errors " + std::to_string(result.errors) + ", wanted " + std::to_string(wanted));
}

TEST_CASE(inverted_polarity_is_not_accepted) {
    Synthetic synthetic;
    synthetic.one = -0.2;
    synthetic.zero = 0.1;
    const EyeResult result = measure(synthetic.levels(sent), synthetic);
    check::expect(result.errors * 5 > result.bits, "errors " + std::to_string(result.errors));
    check::expect(result.height < 0, "eye height should be negative");
}

// WORST LEVELS, EARLY AND LATE

TEST_CASE(lowest_one_early) {
    Synthetic synthetic;
    auto levels = synthetic.levels(sent);
    const auto index = static_cast<std::size_t>(std::find(sent.begin() + 70, sent.end(), 1) - sent.begin());
    levels[index] = 0.15;
    check::near(measure(levels).height, 0.250, 0.001, "eye height");
}

TEST_CASE(lowest_one_late) {
    Synthetic synthetic;
    auto levels = synthetic.levels(sent);
    const auto index = static_cast<std::size_t>(std::find(sent.begin() + 340, sent.end(), 1) - sent.begin());
    levels[index] = 0.15;
    check::near(measure(levels).height, 0.250, 0.001, "eye height");
}

TEST_CASE(highest_zero_early_and_late) {
    Synthetic synthetic;
    for (std::size_t start : {70u, 340u}) {
        auto levels = synthetic.levels(sent);
        const auto index = static_cast<std::size_t>(std::find(sent.begin() + start, sent.end(), 0) - sent.begin());
        levels[index] = -0.02;
        check::near(measure(levels).height, 0.220, 0.001, "eye height with a high zero near bit " + std::to_string(start));
    }
}

// SELECTION RULES

TEST_CASE(best_phase_in_both_orders) {
    EyeScan scan;
    scan.bits.assign(8, 100);
    scan.errors.assign(8, 0);
    scan.height = {0.05, 0.10, 0.30, 0.20, 0.15, 0.10, 0.05, 0.01};
    check::expect(best_delay(scan, 8) == 2, "rising order");
    std::reverse(scan.height.begin(), scan.height.end());
    check::expect(best_delay(scan, 8) == 5, "falling order");
}

TEST_CASE(best_phase_prefers_fewer_errors) {
    EyeScan scan;
    scan.bits.assign(4, 100);
    scan.height = {-0.2, -0.3, -0.3, -0.2};
    scan.errors = {9, 2, 3, 9};
    check::expect(best_delay(scan, 4) == 1, "errors 9 2 3 9");
    scan.errors = {9, 3, 2, 9};
    check::expect(best_delay(scan, 4) == 2, "errors 9 3 2 9");
}

TEST_CASE(latency_search_stays_below_the_repeat) {
    check::expect(repeat_period(sent) == 127, "PRBS-7 period " + std::to_string(repeat_period(sent)));
    EyeSettings settings;
    settings.max_latency = 127;
    const Synthetic synthetic;
    check::throws([&] { analyse_eye(synthetic.trace(synthetic.levels(sent)), sent, settings); }, "a search over 127 UI");
}

TEST_CASE(latency_takes_lowest_rate_first) {
    const int phases = 4;
    EyeScan scan;
    scan.bits.assign(100 * phases, 300);
    scan.errors.assign(100 * phases, 150);
    scan.height.assign(100 * phases, -0.5);
    for (int offset = 0; offset < phases; ++offset) {
        scan.errors[10 * phases + offset] = 30;
        scan.height[10 * phases + offset] = -0.3;
        scan.errors[60 * phases + offset] = offset == 2 ? 1 : 3;
        scan.height[60 * phases + offset] = -0.3;
    }
    check::expect(best_delay(scan, phases) == 60 * phases + 2, "picked " + std::to_string(best_delay(scan, phases)));
}

TEST_CASE(open_width_interpolates_both_sides) {
    const std::vector<double> rising = {-1, 1, 3, 1, -3};
    check::near(open_width(rising, 2, 10), (3.25 - 0.5) / 10, 1e-12, "width, steep right side");
    const std::vector<double> falling = {-3, 1, 3, 1, -1};
    check::near(open_width(falling, 2, 10), (3.5 - 0.75) / 10, 1e-12, "width, steep left side");
    check::near(open_width(rising, 0, 10), 0, 1e-12, "width at a closed phase");
}

TEST_CASE(smaller_count_in_both_orders) {
    check::expect(smaller_count(300, 310) == 300, "300 then 310");
    check::expect(smaller_count(310, 300) == 300, "310 then 300");
}

int main() { return check::run("eye"); }
