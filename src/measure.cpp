#include "link.hpp"
#include "options.hpp"
#include "tables.hpp"
#include "waveform.hpp"

#include <cmath>
#include <cstdio>
#include <exception>
#include <iostream>
#include <stdexcept>
#include <string>

using namespace jabrio;

namespace {

void usage() {
    std::cerr << "usage: measure eye --wave FILE --bits FILE [--column vfar] [--ui S] [--first S] [--skip N]\n"
                 "                   [--max-latency UI] [--phases N] [--tail S] [--stop S]\n"
                 "       measure energy --wave FILE --register FILE [--from S] [--frame S] [--rate BPS] [--stop S]\n"
                 "       measure supply --wave FILE --register FILE [--from S] [--frame S] [--rate BPS] [--stop S]\n"
                 "       measure report --long FILE --short FILE --energy FILE --long-cpu FILE --short-cpu FILE\n"
                 "       measure trained --long FILE --short FILE --long-model FILE --short-model FILE --long-energy FILE\n"
                 "                       [--short-energy FILE] --long-cpu FILE --short-cpu FILE [--long-model-sequence FILE]\n"
                 "       measure cpu --times FILE --name NAME\n"
                 "       measure extracted --netlist FILE --cell NAME\n";
}

// A run that stopped early leaves a short record, which must fail rather than give fewer bits
void check_stop(const Columns& columns, const Options& options) {
    if (!options.has("stop")) return;
    const double stop = options.number("stop");
    if (columns.time().back() < stop - 1e-12)
        throw std::runtime_error("the record ends at " + std::to_string(columns.time().back() * 1e9) + " ns, before " +
                                 std::to_string(stop * 1e9) + " ns");
}

void print(const std::string& name, double value, int digits) {
    std::printf("%s = %.*f\n", name.c_str(), digits, value);
}

int eye(const Options& options) {
    options.check_known({"wave", "bits", "column", "ui", "first", "skip", "max-latency", "phases", "tail", "stop"});
    EyeSettings settings;
    settings.unit_interval = options.number("ui", settings.unit_interval);
    settings.first_bit = options.number("first", settings.first_bit);
    settings.skip_bits = static_cast<int>(options.number("skip", settings.skip_bits));
    settings.max_latency = static_cast<int>(options.number("max-latency", settings.max_latency));
    settings.phases = static_cast<int>(options.number("phases", settings.phases));
    settings.tail = options.number("tail", settings.tail);

    const std::string column = options.text("column", "vfar");
    const Columns columns = read_columns(options.text("wave"), {column});
    check_stop(columns, options);
    const std::vector<int> sent = read_bits(options.text("bits"));
    const EyeResult result = analyse_eye(trace(columns, column), sent, settings);

    print("errors", static_cast<double>(result.errors), 0);
    print("bits", static_cast<double>(result.bits), 0);
    print("eye_mv", result.height * 1e3, 2);
    print("eye_ui", result.width_ui, 4);
    print("latency_ui", result.latency_ui, 0);
    print("phase_ui", result.phase_ui, 4);
    print("delay_ps", result.delay * 1e12, 2);
    return 0;
}

// The register is not in the lane deck. Its charge per frame, measured on the kit cells at the
// corner, is drawn once a frame from vdd.
struct RegisterDraw {
    double joules_per_frame;
    double amps;
};

RegisterDraw register_draw(const std::string& path, double frame) {
    const auto figures = read_figures(path);
    const double charge = figure(figures, "register_charge_pc", path) * 1e-12;
    const double vdd = figure(figures, "register_vdd", path);
    if (!(charge > 0 && vdd > 0)) throw std::runtime_error(path + ": the register's charge and vdd must be positive");
    return {charge * vdd, charge / frame};
}

int energy(const Options& options) {
    options.check_known({"wave", "register", "from", "frame", "rate", "stop"});
    const std::vector<Supply> supplies = {{"vcc", "ivcc"}, {"vdd", "ivdd"}};
    const Columns columns = read_columns(options.text("wave"), {"vcc", "ivcc", "vdd", "ivdd"});
    check_stop(columns, options);
    const double frame = options.number("frame", 4e-9);
    const double rate = options.number("rate", 16e9);
    const double joules = energy_per_bit(columns, supplies, options.number("from", 6e-9), frame, rate);
    const RegisterDraw reg = register_draw(options.text("register"), frame);
    print("energy_pj", (joules + reg.joules_per_frame / (frame * rate)) * 1e12, 3);
    return 0;
}

// Mean current of each block group and its energy per bit, over the window of the energy figure
int supply(const Options& options) {
    options.check_known({"wave", "register", "from", "frame", "rate", "stop"});
    const std::vector<Supply> supplies = {{"vcc", "ivcc"}, {"vdd", "ivdd"}};
    const Columns columns = read_columns(options.text("wave"), {"vcc", "ivcc", "vdd", "ivdd"});
    check_stop(columns, options);
    const double frame = options.number("frame", 4e-9);
    const double rate = options.number("rate", 16e9);
    const SupplySplit split = split_supply(columns, supplies, options.number("from", 6e-9), frame, rate);
    const RegisterDraw reg = register_draw(options.text("register"), frame);
    const double register_joules = reg.joules_per_frame / (frame * rate);

    for (const auto& supply : supplies) print("supply_" + supply.voltage + "_total_ma", split.total_amps.at(supply.voltage) * 1e3, 3);
    for (const auto& draw : split.draws) print("supply_" + draw.supply + "_" + draw.group + "_ma", draw.amps * 1e3, 3);
    print("supply_vdd_register_ma", reg.amps * 1e3, 3);
    for (const auto& supply : supplies)
        print("supply_" + supply.voltage + "_residual_ua", split.residual_amps.at(supply.voltage) * 1e6, 3);
    for (const auto& group : group_names(split)) print("energy_" + group + "_pj", group_joules(split, group) * 1e12, 3);
    print("energy_register_pj", register_joules * 1e12, 3);
    print("energy_total_pj", (split.total_joules + register_joules) * 1e12, 3);
    return 0;
}

int report(const Options& options) {
    options.check_known({"long", "short", "energy", "long-cpu", "short-cpu"});
    const std::string long_path = options.text("long");
    const std::string short_path = options.text("short");
    const std::string energy_path = options.text("energy");
    const auto long_eye = read_figures(long_path);
    const auto short_eye = read_figures(short_path);
    const auto energy_figures = read_figures(energy_path);

    const long long_bits = std::lround(figure(long_eye, "bits", long_path));
    const long short_bits = std::lround(figure(short_eye, "bits", short_path));
    print("long_errors", figure(long_eye, "errors", long_path), 0);
    print("short_errors", figure(short_eye, "errors", short_path), 0);
    print("bits", static_cast<double>(smaller_count(long_bits, short_bits)), 0);
    print("long_eye_mv", figure(long_eye, "eye_mv", long_path), 2);
    print("long_eye_ui", figure(long_eye, "eye_ui", long_path), 4);
    print("short_eye_mv", figure(short_eye, "eye_mv", short_path), 2);
    print("short_eye_ui", figure(short_eye, "eye_ui", short_path), 4);
    print("energy_pj", figure(energy_figures, "energy_pj", energy_path), 3);
    print("long_cpu_s", cpu_seconds(options.text("long-cpu")), 2);
    print("short_cpu_s", cpu_seconds(options.text("short-cpu")), 2);
    return 0;
}

// The lane with the codes and mode that training found on the model. Long-mode energy and the
// model's agreement come from the long channel; the short-mode figures only from a short channel
// that trained into short mode, so a long-mode run never stands in for them.
int trained(const Options& options) {
    options.check_known({"long", "short", "long-model", "short-model", "long-energy", "short-energy", "long-cpu", "short-cpu",
                         "long-model-sequence"});
    const std::string long_path = options.text("long");
    const std::string short_path = options.text("short");
    const std::string long_model_path = options.text("long-model");
    const std::string short_model_path = options.text("short-model");
    const std::string long_energy_path = options.text("long-energy");
    const auto long_eye = read_figures(long_path);
    const auto short_eye = read_figures(short_path);
    const auto long_model = read_figures(long_model_path);
    const auto short_model = read_figures(short_model_path);
    const auto long_energy = read_figures(long_energy_path);
    const TrainedCodes long_codes = trained_codes(long_model, long_model_path);
    const TrainedCodes short_codes = trained_codes(short_model, short_model_path);
    if (long_codes.short_mode) throw std::runtime_error("the long channel trained into short mode, so no long-mode figure exists");

    const long long_bits = std::lround(figure(long_eye, "bits", long_path));
    const long short_bits = std::lround(figure(short_eye, "bits", short_path));
    const double lane_eye = figure(long_eye, "eye_mv", long_path);
    // The agreement compares the model over the lane's own data run where that figure is given
    const double periodic_eye = figure(long_model, "eye_mv", long_model_path);
    double model_eye = periodic_eye;
    if (options.has("long-model-sequence")) {
        const std::string sequence_path = options.text("long-model-sequence");
        model_eye = sequence_eye_mv(read_figures(sequence_path), long_bits, sequence_path);
    }
    print("long_errors", figure(long_eye, "errors", long_path), 0);
    print("short_errors", figure(short_eye, "errors", short_path), 0);
    print("bits", static_cast<double>(smaller_count(long_bits, short_bits)), 0);
    print("long_eye_mv", lane_eye, 2);
    print("long_eye_ui", figure(long_eye, "eye_ui", long_path), 4);
    print("long_model_eye_mv", model_eye, 2);
    print("long_model_periodic_eye_mv", periodic_eye, 2);
    print("model_eye_error_pct", eye_error_percent(model_eye * 1e-3, lane_eye * 1e-3), 2);
    print("energy_long_pj", figure(long_energy, "energy_pj", long_energy_path), 3);
    print("short_channel_eye_mv", figure(short_eye, "eye_mv", short_path), 2);
    print("short_channel_eye_ui", figure(short_eye, "eye_ui", short_path), 4);
    print("short_channel_short_mode", is_short_mode_run(short_codes) ? 1 : 0, 0);
    if (is_short_mode_run(short_codes)) {
        const std::string short_energy_path = options.text("short-energy");
        print("short_eye_mv", figure(short_eye, "eye_mv", short_path), 2);
        print("energy_short_pj", figure(read_figures(short_energy_path), "energy_pj", short_energy_path), 3);
    }
    print("long_cpu_s", cpu_seconds(options.text("long-cpu")), 2);
    print("short_cpu_s", cpu_seconds(options.text("short-cpu")), 2);
    return 0;
}

}  // namespace

// CPU seconds of the child processes in a file written by the times builtin
int cpu(const Options& options) {
    options.check_known({"times", "name"});
    print(options.text("name"), cpu_seconds(options.text("times")), 2);
    return 0;
}

// The bench's proof that a drawn cell is simulated from its extraction
int extracted(const Options& options) {
    options.check_known({"netlist", "cell"});
    const std::string cell = options.text("cell");
    const Wiring wiring = extracted_wiring(options.text("netlist"), cell);
    print(cell + "_extracted", 1, 0);
    print(cell + "_wiring_capacitors", wiring.capacitors, 0);
    print(cell + "_wiring_ff", wiring.farads * 1e15, 2);
    return 0;
}

int main(int argc, char** argv) {
    if (argc < 2) {
        usage();
        return 2;
    }
    const std::string command = argv[1];
    try {
        const Options options(argc, argv, 2);
        if (command == "eye") return eye(options);
        if (command == "energy") return energy(options);
        if (command == "supply") return supply(options);
        if (command == "report") return report(options);
        if (command == "trained") return trained(options);
        if (command == "cpu") return cpu(options);
        if (command == "extracted") return extracted(options);
        usage();
        return 2;
    } catch (const std::exception& failure) {
        std::cerr << "measure " << command << " failed: " << failure.what() << "\n";
        return 1;
    }
}
