#pragma once

#include "waveform.hpp"

#include <map>
#include <string>
#include <vector>

namespace jabrio {

struct EyeSettings {
    double unit_interval = 62.5e-12;
    double first_bit = 2.0e-9;  // launch of serial bit 0 of frame 0, start of its UI
    int skip_bits = 64;         // the first frame fills the pipeline
    int max_latency = 120;      // UI, below the 127-bit repeat of PRBS-7
    int phases = 64;            // per UI
    double tail = 125e-12;      // samples this close to the end of the record are left out
};

// Height and errors of every trial delay, delay = index * UI / phases
struct EyeScan {
    std::vector<long> errors;
    std::vector<long> bits;
    std::vector<double> height;  // smallest one less largest zero, volts
};

struct EyeResult {
    long errors = 0;
    long bits = 0;
    double height = 0;    // volts
    double width_ui = 0;
    double delay = 0;     // seconds from launch to the chosen sample
    int latency_ui = 0;
    double phase_ui = 0;
};

EyeScan scan_eye(const Trace& wave, const std::vector<int>& sent, const EyeSettings& settings);
std::size_t best_delay(const EyeScan& scan, int phases);
std::size_t repeat_period(const std::vector<int>& bits);
double open_width(const std::vector<double>& height, std::size_t centre, int phases);
EyeResult analyse_eye(const Trace& wave, const std::vector<int>& sent, const EyeSettings& settings);

struct Supply {
    std::string voltage;
    std::string current;  // ngspice branch current, negative while the source delivers power
};

struct Window {
    double from = 0;
    double to = 0;
};

Window whole_frames(const Columns& columns, double from, double frame);
double time_average(const Trace& wave, const Window& window);
double average_power(const Columns& columns, const std::vector<Supply>& supplies, double from, double to);
double energy_per_bit(const Columns& columns, const std::vector<Supply>& supplies, double from, double frame,
                      double bit_rate);

// One block group's draw from one supply, read by a 0 V source whose current is positive into the group.
// Its column is i<supply>_<group>, as ivcc_streams.
struct GroupDraw {
    std::string group;
    std::string supply;
    double amps = 0;     // mean over the window
    double joules = 0;   // per bit
};

struct SupplySplit {
    Window window;
    std::vector<GroupDraw> draws;                // in column order
    std::map<std::string, double> total_amps;    // drawn from each bench source
    std::map<std::string, double> residual_amps; // total less the sum of its groups
    double total_joules = 0;                     // per bit, from the bench sources
};

constexpr double split_tolerance = 1e-3;  // of each supply's total current

SupplySplit split_supply(const Columns& columns, const std::vector<Supply>& supplies, double from, double frame,
                         double bit_rate);
std::vector<std::string> group_names(const SupplySplit& split);
double group_joules(const SupplySplit& split, const std::string& group);

double cpu_seconds(const std::string& times_path);

// Wiring capacitors that the layout extraction put into one subcircuit of a netlist (Cw0, Cw1 ...).
// A schematic has none, so a subcircuit without them is not the extracted one.
struct Wiring {
    int capacitors = 0;
    double farads = 0;
};

Wiring extracted_wiring(const std::string& netlist_path, const std::string& cell);

long smaller_count(long first, long second);

// Codes and mode that training gave one channel, as the model prints them
struct TrainedCodes {
    int trim = 0;
    int pre = 0;
    int main = 0;
    int post = 0;
    bool taps_down = false;
    bool short_mode = false;
};

TrainedCodes trained_codes(const std::map<std::string, double>& figures, const std::string& path);
bool is_short_mode_run(const TrainedCodes& codes);
double eye_error_percent(double model_volts, double lane_volts);

// The model's eye over the lane's own data run, in mV, from the figures of `model eye --sequence`.
// It must cover exactly the bits that the lane's eye covers.
double sequence_eye_mv(const std::map<std::string, double>& figures, long lane_bits, const std::string& path);

}  // namespace jabrio
