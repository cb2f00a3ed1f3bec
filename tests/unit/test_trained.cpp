#include "check.hpp"
#include "link.hpp"

#include <map>
#include <string>

using namespace jabrio;

namespace {

std::map<std::string, double> model_figures(double short_mode, double taps_pd, double pre, double main, double post) {
    return {{"trim", 30}, {"pre_code", pre}, {"main_code", main}, {"post_code", post}, {"taps_pd", taps_pd},
            {"short_mode", short_mode}, {"eye_mv", 184.7}};
}

}  // namespace

TEST_CASE(codes_read_back) {
    const TrainedCodes codes = trained_codes(model_figures(0, 0, 21, 46, 42), "long");
    check::expect(codes.trim == 30 && codes.pre == 21 && codes.main == 46 && codes.post == 42, "codes read back");
    check::expect(!codes.short_mode && !codes.taps_down, "long mode read back");
}

TEST_CASE(short_mode_needs_every_part) {
    check::expect(is_short_mode_run(trained_codes(model_figures(1, 1, 0, 32, 0), "short")), "short mode at 10 mA, taps off");
    check::expect(!is_short_mode_run(trained_codes(model_figures(1, 0, 0, 32, 0), "short")), "taps left powered");
    check::expect(!is_short_mode_run(trained_codes(model_figures(1, 1, 0, 44, 0), "short")), "main above 10 mA");
    check::expect(!is_short_mode_run(trained_codes(model_figures(1, 1, 1, 32, 0), "short")), "pre tap left on");
    check::expect(!is_short_mode_run(trained_codes(model_figures(1, 1, 0, 32, 1), "short")), "post tap left on");
    check::expect(!is_short_mode_run(trained_codes(model_figures(0, 1, 0, 32, 0), "short")), "mode flag clear");
}

TEST_CASE(garbled_codes_fail) {
    auto figures = model_figures(0, 0, 21, 46, 42);
    figures.erase("post_code");
    check::throws([&] { trained_codes(figures, "long"); }, "a missing code");
    check::throws([] { trained_codes(model_figures(0, 0, 64, 46, 42), "long"); }, "a code of 64");
    check::throws([] { trained_codes(model_figures(0, 0, 21.5, 46, 42), "long"); }, "a fractional code");
    check::throws([] { trained_codes(model_figures(2, 0, 21, 46, 42), "long"); }, "a mode flag of 2");
}

TEST_CASE(eye_error_known_answer) {
    // 100 mV on transistors and 120 mV or 80 mV in the model are both 20 % apart
    check::near(eye_error_percent(0.120, 0.100), 20, 1e-9, "model high");
    check::near(eye_error_percent(0.080, 0.100), 20, 1e-9, "model low");
    // the transistor eye is the reference, so swapping the two gives another figure
    check::near(eye_error_percent(0.100, 0.120), 16.6667, 1e-3, "model and lane swapped");
    check::near(eye_error_percent(0.200, 0.100), 100, 1e-9, "a factor of two");
}

TEST_CASE(closed_eye_fails) {
    check::throws([] { eye_error_percent(0.1, 0); }, "a closed transistor eye");
    check::throws([] { eye_error_percent(0.1, -0.02); }, "a negative transistor eye");
}

TEST_CASE(sequence_eye_read_back) {
    const std::map<std::string, double> figures = {{"sequence_eye_mv", 125.43}, {"sequence_bits", 132}, {"eye_mv", 143.12}};
    check::near(sequence_eye_mv(figures, 132, "model"), 125.43, 1e-9, "the sequence eye, not the periodic one");
}

TEST_CASE(sequence_eye_needs_the_lane_bits) {
    const std::map<std::string, double> figures = {{"sequence_eye_mv", 125.43}, {"sequence_bits", 132}};
    check::throws([&] { sequence_eye_mv(figures, 131, "model"); }, "one bit fewer on the lane");
    check::throws([&] { sequence_eye_mv(figures, 264, "model"); }, "twice the bits on the lane");
    check::throws([] { sequence_eye_mv({{"sequence_bits", 132}}, 132, "model"); }, "no sequence eye");
    check::throws([] { sequence_eye_mv({{"sequence_eye_mv", 125.43}}, 132, "model"); }, "no bit count");
}

int main() { return check::run("trained"); }
