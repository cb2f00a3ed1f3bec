#include "Vfarend.h"
#include "Vjabrio_logic.h"
#include "verilated.h"

#include "channel.hpp"
#include "char_file.hpp"
#include "options.hpp"
#include "receiver.hpp"
#include "tables.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <deque>
#include <fstream>
#include <iostream>
#include <limits>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

using namespace jabrio;

namespace {

constexpr int reset_clocks = 4;
constexpr int calibration_limit = 2048;    // word clocks, four times the nominal calibration
constexpr int training_limit = 30000;      // word clocks, above the worst case of 21,201
constexpr int settle_clocks = 4;           // after training_done, before the registers are read
constexpr double thresholds_mv[5] = {32, 40, 48, 56, 75};
constexpr double side_phase_ui = 0.225;
constexpr double noise_mv = 1.0;
constexpr double jitter_ui = 0.01;

// REGISTERS
constexpr int status_address = 0x01;
constexpr int timeouts_address = 0x02;
constexpr int codes_address = 0x03;
constexpr int choice_address = 0x04;
constexpr int word_clocks_address = 0x05;
constexpr int score_address = 0x08;

void usage() {
    std::cerr << "usage: model calibrate --rcal FILE [--comparator MODE] [--trace FILE]\n"
                 "       model train --char FILE --channel long|short [--bits N] [--seed N] [--rcal FILE]\n"
                 "                   [--comparator normal|stuck-high|stuck-low|inverted]\n"
                 "                   [--far-end normal|silent|late:N] [--gain X] [--report FILE]\n"
                 "                   [--trace FILE] [--bathtub FILE] [--responses DIR]\n"
                 "       model eye --char FILE --channel long|short --pre N --main N --post N [--taps-pd 0|1]\n"
                 "                 [--responses DIR] [--sequence FILE --count N]\n";
}

void print(const std::string& name, double value, int digits) {
    std::printf("%s = %.*f\n", name.c_str(), digits, value);
}

// CASE OPTIONS
enum class Comparator { normal, stuck_high, stuck_low, inverted };

Comparator parse_comparator(const std::string& text) {
    if (text == "normal") return Comparator::normal;
    if (text == "stuck-high") return Comparator::stuck_high;
    if (text == "stuck-low") return Comparator::stuck_low;
    if (text == "inverted") return Comparator::inverted;
    throw std::runtime_error("--comparator must be normal, stuck-high, stuck-low or inverted, not " + text);
}

struct FarEndCase {
    bool silent = false;
    int late_clocks = 0;
};

FarEndCase parse_far_end(const std::string& text) {
    FarEndCase result;
    if (text == "normal") return result;
    if (text == "silent") {
        result.silent = true;
        return result;
    }
    if (text.rfind("late:", 0) == 0) {
        const double clocks = parse_number(text.substr(5), "--far-end late");
        if (clocks != std::floor(clocks) || clocks < 1 || clocks > 100000)
            throw std::runtime_error("--far-end late:N needs a whole number of word clocks from 1 to 100000");
        result.late_clocks = static_cast<int>(clocks);
        return result;
    }
    throw std::runtime_error("--far-end must be normal, silent or late:N, not " + text);
}

std::vector<int> read_rcal(const std::string& path) { return rcal_table(read_char_file(path)); }

// Far-end pulses of every pulse set in the file, with the DAC currents of its codes
PulseBank pulse_bank(const CharFile& file, const DacTable& dac, const DriverImpedance& driver,
                     const ChannelResponse& response) {
    std::vector<PulseSet> far;
    std::vector<Currents> measured;
    for (const auto& set : pulse_sets(file)) {
        far.push_back(far_end_pulses(set.pulses, driver, response));
        if (set.codes[0] >= 0)
            measured.push_back(Currents{dac.pre_ma[static_cast<std::size_t>(set.codes[0])],
                                        dac.main_ma[static_cast<std::size_t>(set.codes[1])],
                                        dac.post_ma[static_cast<std::size_t>(set.codes[2])]});
    }
    return PulseBank(std::move(far), measured);
}

// LOGIC AND FAR END
struct Report {
    bool valid = false;
    std::uint8_t trial = 0;
    VlWide<9> counts{};
};

struct TrialRecord {
    int trial_number = 0;
    int pre = 0, main = 0, post = 0, taps_pd = 0;
    double eye_mv = 0;
    double margin_mv = 0;          // smallest eye of the three samplers, 127-bit PRBS-7
    double pattern_margin_mv = 0;  // the same over one period of the pattern sent
    double width_ui = 0;
    double delay_ps = 0;
    std::array<long, 15> counts{};
    bool reported = false;
};

class Bench {
public:
    Bench(std::vector<int> rcal, Comparator comparator) : rcal_(std::move(rcal)), comparator_(comparator) {
        context_.debug(0);
        context_.randReset(0);
        logic_ = std::make_unique<Vjabrio_logic>(&context_, "logic");
        farend_ = std::make_unique<Vfarend>(&context_, "farend");
        if (rcal_.size() != 64) throw std::runtime_error("the comparator table needs 64 codes");
    }

    ~Bench() {
        logic_->final();
        farend_->final();
    }

    Vjabrio_logic& logic() { return *logic_; }
    long clocks_since_release() const { return clocks_; }
    std::vector<int>& trim_steps() { return trim_steps_; }

    void reset() {
        logic_->rst_n = 0;
        farend_->rst_n = 0;
        logic_->clk_word = logic_->clk_half = 0;
        farend_->clk = 0;
        logic_->reg_write = 0;
        logic_->reg_address = 0;
        logic_->reg_write_data = 0;
        logic_->report_valid = 0;
        logic_->eval();
        farend_->eval();
        for (int clock = 0; clock < reset_clocks; ++clock) word_clock();
        logic_->rst_n = 1;
        farend_->rst_n = 1;
        logic_->eval();
        farend_->eval();
        clocks_ = 0;
    }

    int comparator_output() const {
        const int high = rcal_[logic_->trim & 63];
        switch (comparator_) {
            case Comparator::stuck_high: return 1;
            case Comparator::stuck_low: return 0;
            case Comparator::inverted: return 1 - high;
            default: return high;
        }
    }

    std::uint32_t read_register(int address) {
        logic_->reg_address = static_cast<std::uint8_t>(address);
        logic_->eval();
        return logic_->reg_read_data;
    }

    // One word clock: both clocks rise together, clk_half falls, rises and falls again. The frame
    // is read after each fall of clk_half, when bank B holds its copy.
    template <typename Frame>
    void word_clock(FarEndCase far_case, const VlWide<120>& sliced, Frame&& frame) {
        logic_->rcal_high = static_cast<std::uint8_t>(comparator_output());
        if (logic_->rcal_enable) trim_steps_.push_back(logic_->trim);

        Report present;
        present.valid = farend_->report_valid;
        present.trial = farend_->report_trial;
        present.counts = farend_->report_counts;
        if (far_case.silent) present.valid = false;
        delayed_.push_back(present);
        Report applied;
        if (static_cast<int>(delayed_.size()) > far_case.late_clocks) {
            applied = delayed_.front();
            delayed_.pop_front();
        }
        logic_->report_valid = applied.valid;
        logic_->report_trial = applied.trial;
        logic_->report_counts = applied.counts;

        farend_->count_start = logic_->count_start;
        farend_->trial_number = logic_->trial_number;
        farend_->pattern = logic_->pattern;
        farend_->sliced = sliced;

        logic_->clk_word = 1;
        logic_->clk_half = 1;
        farend_->clk = 1;
        logic_->eval();
        farend_->eval();
        logic_->clk_half = 0;
        logic_->eval();
        frame(logic_->lane_data);
        logic_->clk_word = 0;
        logic_->clk_half = 1;
        farend_->clk = 0;
        logic_->eval();
        farend_->eval();
        logic_->clk_half = 0;
        logic_->eval();
        frame(logic_->lane_data);
        ++clocks_;
    }

    void word_clock() {
        word_clock(FarEndCase{}, VlWide<120>{}, [](std::uint64_t) {});
    }

private:
    VerilatedContext context_;
    std::unique_ptr<Vjabrio_logic> logic_;
    std::unique_ptr<Vfarend> farend_;
    std::vector<int> rcal_;
    Comparator comparator_;
    std::deque<Report> delayed_;
    std::vector<int> trim_steps_;
    long clocks_ = 0;
};

// CALIBRATE
int calibrate(const Options& options) {
    options.check_known({"rcal", "comparator", "trace"});
    Bench bench(read_rcal(options.text("rcal")), parse_comparator(options.text("comparator", "normal")));
    bench.reset();
    bool started = false;
    long clocks = -1;
    for (int clock = 0; clock < calibration_limit; ++clock) {
        bench.word_clock();
        if (bench.logic().rcal_enable) started = true;
        else if (started) {
            clocks = bench.clocks_since_release();
            break;
        }
    }
    if (clocks < 0) throw std::runtime_error("calibration did not end within " + std::to_string(calibration_limit) + " word clocks");
    if (options.has("trace")) {
        std::ofstream out(options.text("trace"));
        out << "clock\ttrim\n";
        for (std::size_t clock = 0; clock < bench.trim_steps().size(); ++clock)
            out << clock << "\t" << bench.trim_steps()[clock] << "\n";
        if (!out) throw std::runtime_error("cannot write " + options.text("trace"));
    }
    print("trim", bench.logic().trim, 0);
    print("calibration_fault", bench.logic().calibration_fault, 0);
    print("calibration_clocks", static_cast<double>(clocks), 0);
    return 0;
}

// RECEIVER
// The far end samples every bit at its centre sampler and 0.225 UI either side, adds noise, and
// slices each sample at plus and minus every threshold into 30 streams of 128-bit words.
class Receiver {
public:
    Receiver(const PulseBank& bank, double unit_interval, double gain, std::uint64_t seed)
        : bank_(bank), unit_interval_(unit_interval), gain_(gain), noise_(seed) {}

    Currents currents_for(const DacTable& dac, int pre, int main, int post, bool taps_pd) const {
        Currents currents;
        currents.main = dac.main_ma[static_cast<std::size_t>(main)];
        if (!taps_pd) {
            currents.pre = dac.pre_ma[static_cast<std::size_t>(pre)];
            currents.post = dac.post_ma[static_cast<std::size_t>(post)];
        }
        return currents;
    }

    // The pulses are taken at the present codes, and the samplers are placed on the eye of the
    // 127-bit PRBS-7 sequence.
    void adapt(const Currents& currents) {
        table_ = std::make_unique<PulseTable>(bank_.at(currents), unit_interval_, currents);
        scan_ = scan_phases(*table_, currents, prbs7(127), side_phase_ui);
        best_delay_ = scan_.centre_delay;
        const double side = side_phase_ui * unit_interval_;
        const std::vector<double> delays = {best_delay_ - side, best_delay_, best_delay_ + side};
        if (!sampler_) sampler_ = std::make_unique<Sampler>(*table_, delays, sampler_reach());
        else sampler_->set_delays(*table_, delays);
    }

    const PulseTable& table() const {
        if (!table_) throw std::runtime_error("the receiver has no codes yet");
        return *table_;
    }

    double eye_mv() const { return gain_ * scan_.height[scan_.best]; }
    double margin_mv() const { return gain_ * scan_.centre_margin; }

    // Smallest eye of the three samplers over one period of the pattern being sent
    double pattern_margin_mv(const Currents& currents, bool long_pattern) const {
        const std::vector<int> sequence = long_pattern ? prbs13(8191) : prbs7(127);
        const double side = side_phase_ui * unit_interval_;
        double margin = std::numeric_limits<double>::infinity();
        for (double delay : {best_delay_ - side, best_delay_, best_delay_ + side})
            margin = std::min(margin, eye_height(periodic_samples(table(), currents, delay, sequence), sequence));
        return gain_ * margin;
    }
    double width_ui() const { return scan_.width_ui; }
    double best_delay() const { return best_delay_; }
    const PhaseScan& scan() const { return scan_; }

    void send_frame(std::uint64_t frame, const Currents& currents) {
        for (int position = 0; position < 64; ++position) sampler_->send(static_cast<int>((frame >> position) & 1), currents);
        std::vector<double> volts;
        while (sampler_->ready()) {
            const long long bit_index = sampler_->taken();
            sampler_->take(volts);
            const int sent = sampler_->bit(bit_index);
            for (int phase = 0; phase < 3; ++phase) {
                const double sample = gain_ * volts[static_cast<std::size_t>(phase)] + noise_mv * noise_.next();
                if (phase == 1 && checking_ && bit_index >= check_from_) {
                    ++checked_;
                    if ((sample > 0 ? 1 : 0) != sent) ++errors_;
                }
                for (int threshold = 0; threshold < 5; ++threshold) {
                    const int stream = 2 * (5 * phase + threshold);
                    put(stream, sample > thresholds_mv[threshold]);
                    put(stream + 1, sample > -thresholds_mv[threshold]);
                }
            }
            if (++filled_ == 128) {
                words_.push_back(pending_);
                pending_ = VlWide<120>{};
                filled_ = 0;
            }
        }
    }

    VlWide<120> next_word() {
        if (words_.empty()) return VlWide<120>{};
        VlWide<120> word = words_.front();
        words_.pop_front();
        return word;
    }

    void start_check(long long from_bit) {
        checking_ = true;
        check_from_ = from_bit;
    }
    long long next_bit_sent() const { return sampler_->sent(); }
    long long checked() const { return checked_; }
    long long errors() const { return errors_; }

private:
    std::pair<double, double> sampler_reach() const {
        const double reach = 2 * unit_interval_;
        return {table().peak_delay() - reach, table().peak_delay() + reach};
    }

    void put(int stream, bool one) {
        if (!one) return;
        const int bit = stream * 128 + filled_;
        pending_[static_cast<std::size_t>(bit / 32)] |= 1u << (bit % 32);
    }

    const PulseBank& bank_;
    double unit_interval_;
    std::unique_ptr<PulseTable> table_;
    double gain_;
    Gaussian noise_;
    PhaseScan scan_;
    double best_delay_ = 0;
    std::unique_ptr<Sampler> sampler_;
    VlWide<120> pending_{};
    int filled_ = 0;
    std::deque<VlWide<120>> words_;
    bool checking_ = false;
    long long check_from_ = 0;
    long long checked_ = 0;
    long long errors_ = 0;
};

// TRAIN
int train(const Options& options) {
    options.check_known({"char", "channel", "bits", "seed", "rcal", "comparator", "far-end", "gain", "report", "trace",
                         "bathtub", "responses"});
    const std::clock_t cpu_start = std::clock();
    const std::string char_path = options.text("char");
    const std::string channel = options.text("channel");
    if (channel != "long" && channel != "short") throw std::runtime_error("--channel must be long or short");
    const double bits_wanted = options.number("bits", 1048576);
    if (bits_wanted < 0 || bits_wanted != std::floor(bits_wanted)) throw std::runtime_error("--bits must be a whole number");
    const double seed = options.number("seed", 1);
    if (seed < 0 || seed != std::floor(seed)) throw std::runtime_error("--seed must be a whole number");
    const double gain = options.number("gain", 1.0);
    if (!(gain > 0 && gain <= 10)) throw std::runtime_error("--gain must lie above 0 and at most 10");
    const Comparator comparator = parse_comparator(options.text("comparator", "normal"));
    const FarEndCase far_case = parse_far_end(options.text("far-end", "normal"));

    // CHARACTERISATION AND CHANNEL
    const CharFile char_file = read_char_file(char_path);
    const double unit_interval = char_file.scalar("unit_interval_ps");
    const int char_trim = static_cast<int>(char_file.scalar("trim"));
    const DacTable dac = dac_table(char_file);
    const DriverImpedance driver(output_impedance(char_file));
    const std::string responses = options.text("responses", "channels");
    const ChannelResponse response = read_channel_response(responses + "/" + channel + "_response.tsv");
    const PulseBank bank = pulse_bank(char_file, dac, driver, response);
    const bool rcal_override = options.has("rcal");
    std::vector<int> rcal = rcal_override ? read_rcal(options.text("rcal")) : rcal_table(char_file);

    Bench bench(rcal, comparator);
    Receiver receiver(bank, unit_interval, gain, static_cast<std::uint64_t>(seed));
    Vjabrio_logic& logic = bench.logic();
    bench.reset();

    int codes_seen = -1;
    Currents currents;
    const auto follow_codes = [&]() {
        const int codes = logic.pre_code | logic.main_code << 6 | logic.post_code << 12 | logic.taps_pd << 18;
        if (codes == codes_seen) return;
        codes_seen = codes;
        currents = receiver.currents_for(dac, logic.pre_code, logic.main_code, logic.post_code, logic.taps_pd);
        receiver.adapt(currents);
    };
    const auto send = [&](std::uint64_t frame) {
        follow_codes();
        receiver.send_frame(frame, currents);
    };

    // TRAINING
    // The far end's report is read at the edge where the logic takes it, and a trial's codes at
    // the edge that raises count_start.
    std::vector<TrialRecord> trials;
    long training_clocks = -1;
    for (int clock = 0; clock < training_limit; ++clock) {
        bench.word_clock(far_case, receiver.next_word(), send);
        if (logic.count_start) {
            follow_codes();
            TrialRecord record;
            record.trial_number = logic.trial_number;
            record.pre = logic.pre_code;
            record.main = logic.main_code;
            record.post = logic.post_code;
            record.taps_pd = logic.taps_pd;
            record.eye_mv = receiver.eye_mv();
            record.margin_mv = receiver.margin_mv();
            record.pattern_margin_mv = receiver.pattern_margin_mv(currents, logic.pattern);
            record.width_ui = receiver.width_ui();
            record.delay_ps = receiver.best_delay();
            trials.push_back(record);
        }
        if (logic.report_valid) {
            for (auto& record : trials)
                if (record.trial_number == logic.report_trial && !record.reported) {
                    record.reported = true;
                    for (int count = 0; count < 15; ++count) {
                        long value = 0;
                        for (int bit = 0; bit < 18; ++bit) {
                            const int index = 18 * count + bit;
                            value |= static_cast<long>((logic.report_counts[static_cast<std::size_t>(index / 32)] >> (index % 32)) & 1)
                                     << bit;
                        }
                        record.counts[static_cast<std::size_t>(count)] = value;
                    }
                }
        }
        if (logic.training_done) {
            training_clocks = bench.clocks_since_release();
            break;
        }
    }
    if (training_clocks < 0)
        throw std::runtime_error("training did not end within " + std::to_string(training_limit) + " word clocks");

    // TRAINED STATE
    // The mission codes reach the outputs a clock after training_done, so the state is read a few
    // clocks later.
    for (int clock = 0; clock < settle_clocks; ++clock) bench.word_clock(far_case, receiver.next_word(), send);
    follow_codes();
    const std::uint32_t status = bench.read_register(status_address);
    const std::uint32_t codes = bench.read_register(codes_address);
    const std::uint32_t choice = bench.read_register(choice_address);
    const std::uint32_t timeouts = bench.read_register(timeouts_address) & 0x1ffff;
    const std::uint32_t logic_clocks = bench.read_register(word_clocks_address) & 0xffff;
    std::vector<int> scores;
    for (int trial = 0; trial < 17; ++trial) scores.push_back(static_cast<int>(bench.read_register(score_address + trial) & 7));
    const int trim = static_cast<int>(codes & 63);
    if (!rcal_override && comparator == Comparator::normal && trim != char_trim)
        throw std::runtime_error("the logic calibrated to trim " + std::to_string(trim) + " but " + char_path +
                                 " was measured at trim " + std::to_string(char_trim));
    const bool short_mode = status >> 1 & 1;
    const double eye_mv = receiver.eye_mv();
    const double eye_ui = receiver.width_ui();
    const double delay = receiver.best_delay();

    // CHECK RUN
    long check_clocks = 0;
    if (bits_wanted > 0) {
        receiver.start_check(receiver.next_bit_sent());
        const long limit = static_cast<long>(bits_wanted / 128) + 64;
        while (receiver.checked() < static_cast<long long>(bits_wanted)) {
            if (++check_clocks > limit) throw std::runtime_error("the check run stalled");
            bench.word_clock(far_case, receiver.next_word(), send);
        }
    }
    const PulseTable& table = receiver.table();
    const double ber = ber_log10(table, currents, delay, prbs7(127), noise_mv / gain, jitter_ui * unit_interval);

    // FIGURES
    print("train_word_clocks", static_cast<double>(training_clocks), 0);
    print("logic_word_clocks", logic_clocks, 0);
    print("trim", trim, 0);
    print("char_trim", char_trim, 0);
    print("calibration_fault", status >> 2 & 1, 0);
    print("training_fault", status >> 3 & 1, 0);
    print("short_mode", short_mode, 0);
    print("preset", short_mode ? -1 : static_cast<double>(choice & 15), 0);
    print("pre_code", codes >> 8 & 63, 0);
    print("main_code", codes >> 16 & 63, 0);
    print("post_code", codes >> 24 & 63, 0);
    print("taps_pd", codes >> 31 & 1, 0);
    print("eye_mv", eye_mv, 2);
    print("eye_ui", eye_ui, 4);
    print("delay_ps", delay, 2);
    print("eye_delay_ps", receiver.scan().delay[receiver.scan().best], 2);
    print("errors", static_cast<double>(receiver.errors()), 0);
    print("bits", static_cast<double>(receiver.checked()), 0);
    print("check_word_clocks", static_cast<double>(check_clocks), 0);
    print("ber_log10", ber, 2);
    print("noise_mv", noise_mv, 2);
    print("jitter_ui", jitter_ui, 3);
    print("trials", static_cast<double>(trials.size()), 0);

    // REPORT FOR THE LOGIC BENCH
    if (options.has("report")) {
        std::ofstream out(options.text("report"));
        out << "training_done = " << (status & 1) << "\n"
            << "short_mode = " << short_mode << "\n"
            << "preset = " << (choice & 15) << "\n"
            << "trim = " << trim << "\n"
            << "pre_code = " << (codes >> 8 & 63) << "\n"
            << "main_code = " << (codes >> 16 & 63) << "\n"
            << "post_code = " << (codes >> 24 & 63) << "\n"
            << "taps_pd = " << (codes >> 31 & 1) << "\n"
            << "calibration_fault = " << (status >> 2 & 1) << "\n"
            << "training_fault = " << (status >> 3 & 1) << "\n"
            << "timeouts = " << timeouts << "\n"
            << "train_word_clocks = " << training_clocks << "\n"
            << "trials = " << trials.size() << "\n";
        for (int trial = 0; trial < 17; ++trial) out << "score_" << trial << " = " << scores[static_cast<std::size_t>(trial)] << "\n";
        for (std::size_t trial = 0; trial < trials.size() && trial < 17; ++trial)
            out << "eye_mv_" << trial << " = " << trials[trial].eye_mv << "\n"
                << "margin_mv_" << trial << " = " << trials[trial].margin_mv << "\n"
                << "pattern_margin_mv_" << trial << " = " << trials[trial].pattern_margin_mv << "\n";
        if (!out) throw std::runtime_error("cannot write " + options.text("report"));
    }

    // TRACES FOR THE PLOTS
    if (options.has("trace")) {
        std::ofstream out(options.text("trace"));
        out << "# calibration\nclock\ttrim\n";
        for (std::size_t clock = 0; clock < bench.trim_steps().size(); ++clock)
            out << clock << "\t" << bench.trim_steps()[clock] << "\n";
        out << "# trials\ntrial\tnumber\tpre\tmain\tpost\ttaps_pd\teye_mv\teye_ui\tmargin_mv\tpattern_margin_mv\tdelay_ps\tscore";
        for (int count = 0; count < 15; ++count) out << "\tcount" << count;
        out << "\n";
        for (std::size_t trial = 0; trial < trials.size(); ++trial) {
            const auto& record = trials[trial];
            out << trial << "\t" << record.trial_number << "\t" << record.pre << "\t" << record.main << "\t" << record.post
                << "\t" << record.taps_pd << "\t" << record.eye_mv << "\t" << record.width_ui << "\t" << record.margin_mv
                << "\t" << record.pattern_margin_mv << "\t" << record.delay_ps << "\t"
                << (trial < 17 ? scores[trial] : -1);
            for (long count : record.counts) out << "\t" << (record.reported ? count : -1);
            out << "\n";
        }
        if (!out) throw std::runtime_error("cannot write " + options.text("trace"));
    }
    if (options.has("bathtub")) {
        std::ofstream out(options.text("bathtub"));
        out << "phase_ui\tber_log10\teye_mv\n";
        const auto& scan = receiver.scan();
        for (std::size_t index = 0; index < scan.delay.size(); ++index) {
            const double phase = (scan.delay[index] - delay) / unit_interval;
            out << phase << "\t"
                << ber_log10(table, currents, scan.delay[index], prbs7(127), noise_mv / gain, jitter_ui * unit_interval)
                << "\t" << gain * scan.height[index] << "\n";
        }
        if (!out) throw std::runtime_error("cannot write " + options.text("bathtub"));
    }
    print("cpu_s", static_cast<double>(std::clock() - cpu_start) / CLOCKS_PER_SEC, 2);
    return 0;
}

// EYE AT FIXED CODES
int eye(const Options& options) {
    options.check_known({"char", "channel", "pre", "main", "post", "taps-pd", "responses", "sequence", "count"});
    if (options.has("sequence") != options.has("count")) throw std::runtime_error("--sequence and --count go together");
    const std::string channel = options.text("channel");
    if (channel != "long" && channel != "short") throw std::runtime_error("--channel must be long or short");
    const CharFile char_file = read_char_file(options.text("char"));
    const DacTable dac = dac_table(char_file);
    const ChannelResponse response =
        read_channel_response(options.text("responses", "channels") + "/" + channel + "_response.tsv");
    const PulseBank bank = pulse_bank(char_file, dac, DriverImpedance(output_impedance(char_file)), response);
    const auto code = [&](const char* name) {
        const double value = options.number(name);
        if (value != std::floor(value) || value < 0 || value > 63) throw std::runtime_error(std::string("--") + name + " must be a code from 0 to 63");
        return static_cast<std::size_t>(value);
    };
    const double taps_pd = options.number("taps-pd", 0);
    if (taps_pd != 0 && taps_pd != 1) throw std::runtime_error("--taps-pd must be 0 or 1");
    Currents currents{taps_pd ? 0 : dac.pre_ma[code("pre")], dac.main_ma[code("main")], taps_pd ? 0 : dac.post_ma[code("post")]};
    const PulseTable table(bank.at(currents), char_file.scalar("unit_interval_ps"), currents);
    const PhaseScan scan = scan_phases(table, currents, prbs7(127), side_phase_ui);
    print("eye_mv", scan.height[scan.best], 2);
    print("eye_ui", scan.width_ui, 4);
    print("eye_delay_ps", scan.delay[scan.best], 2);
    print("margin_mv", scan.centre_margin, 2);
    print("ber_log10", ber_log10(table, currents, scan.centre_delay, prbs7(127), noise_mv,
                                 jitter_ui * char_file.scalar("unit_interval_ps")), 2);

    // SEQUENCE SENT ONCE
    // The lane's data run, zeros and then its bits, so that the model's eye covers the bits the
    // lane's eye covers.
    if (options.has("sequence")) {
        const std::vector<int> bits = read_bits(options.text("sequence"));
        const double count = options.number("count");
        if (count < 1 || count != std::floor(count)) throw std::runtime_error("--count must be a whole number of bits");
        const PhaseScan sequence = scan_sequence(table, currents, bits, static_cast<std::size_t>(count));
        print("sequence_eye_mv", sequence.height[sequence.best], 2);
        print("sequence_eye_ui", sequence.width_ui, 4);
        print("sequence_eye_delay_ps", sequence.delay[sequence.best], 2);
        print("sequence_bits", count, 0);
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) {
        usage();
        return 2;
    }
    const std::string command = argv[1];
    try {
        const Options options(argc, argv, 2);
        if (command == "calibrate") return calibrate(options);
        if (command == "train") return train(options);
        if (command == "eye") return eye(options);
        usage();
        return 2;
    } catch (const std::exception& failure) {
        std::cerr << "model " << command << " failed: " << failure.what() << "\n";
        return 1;
    }
}
