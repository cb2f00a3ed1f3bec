#include "driver_figures.hpp"
#include "options.hpp"
#include "tables.hpp"

#include <cstdio>
#include <exception>
#include <iostream>
#include <string>
#include <vector>

using namespace jabrio;

namespace {

void usage() {
    std::cerr << "usage: driver impedance --states FILE,FILE [--mode long|short] [--reference OHM] [--highest HZ]\n"
                 "       driver ffe --levels FILE --name NAME [--limit DB]\n"
                 "       driver lv-stress --pairs FILE --waves FILE[,FILE...] --name NAME\n"
                 "       driver lv-nodes --pairs FILE\n"
                 "       driver lv-pairs --deck FILE [--netlists FILE[,FILE...]] [--leaves NAME[,NAME...]]\n";
}

void print(const std::string& name, double value, int digits) {
    std::printf("%s = %.*f\n", name.c_str(), digits, value);
}

int impedance(const Options& options) {
    options.check_known({"states", "mode", "reference", "highest"});
    const double reference = options.number("reference", 50);
    const double highest = options.number("highest", 8e9);
    std::vector<std::vector<ImpedancePoint>> states;
    for (const auto& path : split_fields(options.text("states"), ',')) states.push_back(read_impedance(path));
    for (const auto& figure : impedance_figures(states, options.text("mode", "long"), reference, highest))
        print(figure.name, figure.value, 3);
    return 0;
}

int ffe(const Options& options) {
    options.check_known({"levels", "name", "limit"});
    const std::string name = options.text("name");
    const ScanResult result =
        scan_range(ffe_figures(read_numeric_table(options.text("levels"), 3)), options.number("limit", 1.0));
    print(name + "_range_db", result.range_db, 3);
    print(name + "_step_db", result.step_db, 3);
    return 0;
}

int pairs(const Options& options) {
    options.check_known({"deck", "netlists", "leaves"});
    std::set<std::string> leaves = {"rppd", "rsil", "rhigh", "npn13g2", "cap_cmim", "diodevdd_4kv", "diodevss_4kv",
                                    "diodevdd_2kv", "diodevss_2kv"};
    if (options.has("leaves"))
        for (const auto& name : split_fields(options.text("leaves"), ',')) leaves.insert(lower(name));
    Netlist netlist;
    if (options.has("netlists"))
        for (const auto& path : split_fields(options.text("netlists"), ',')) read_netlist(path, netlist);
    read_netlist(options.text("deck"), netlist, true);
    for (const auto& pair : lv_pairs(netlist, leaves)) std::printf("%s %s\n", pair.first.c_str(), pair.second.c_str());
    return 0;
}

// The worst pair goes to stderr, for the log
int stress(const Options& options) {
    options.check_known({"pairs", "waves", "name"});
    const auto pairs = read_pairs(options.text("pairs"));
    LvStress worst;
    std::string where;
    for (const auto& path : split_fields(options.text("waves"), ',')) {
        const LvStress found = lv_stress(pairs, path);
        if (found.volts >= worst.volts) {
            worst = found;
            where = path;
        }
    }
    std::fprintf(stderr, "%s: %.4f V across %s in %s\n", options.text("name").c_str(), worst.volts, worst.pair.c_str(),
                 where.c_str());
    print(options.text("name"), worst.volts, 4);
    return 0;
}

int nodes(const Options& options) {
    options.check_known({"pairs"});
    for (const auto& node : pair_nodes(read_pairs(options.text("pairs")))) std::printf("v(%s)\n", node.c_str());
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
        if (command == "impedance") return impedance(options);
        if (command == "ffe") return ffe(options);
        if (command == "lv-pairs") return pairs(options);
        if (command == "lv-stress") return stress(options);
        if (command == "lv-nodes") return nodes(options);
        usage();
        return 2;
    } catch (const std::exception& failure) {
        std::cerr << "driver " << command << " failed: " << failure.what() << "\n";
        return 1;
    }
}
