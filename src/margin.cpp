#include "options.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <exception>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

using namespace jabrio;

namespace {

struct Point {
    double offset_ps;
    double eye_mv;
};

std::vector<Point> read_scan(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    std::vector<Point> points;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        const auto start = line.find_first_not_of(" \t\r");
        if (start == std::string::npos || line[start] == '#') continue;
        std::istringstream fields(line);
        Point point{};
        std::string extra;
        if (!(fields >> point.offset_ps >> point.eye_mv) || (fields >> extra) || !std::isfinite(point.offset_ps) ||
            !std::isfinite(point.eye_mv))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": expected 'offset_ps eye_mv'");
        points.push_back(point);
    }
    std::sort(points.begin(), points.end(), [](const Point& a, const Point& b) { return a.offset_ps < b.offset_ps; });
    for (std::size_t i = 1; i < points.size(); ++i)
        if (points[i].offset_ps == points[i - 1].offset_ps)
            throw std::runtime_error(path + ": offset " + std::to_string(points[i].offset_ps) + " ps appears twice");
    return points;
}

// Distance from the table phase to the criterion crossing, walking outward in one direction.
// The crossing is interpolated between the last passing and the first failing point. A scan that
// passes to its end gives its last offset, which is then a lower bound.
double margin(const std::vector<Point>& points, std::size_t centre, int direction, double criterion_mv, bool& bounded) {
    bounded = false;
    std::size_t last = centre;
    while (true) {
        if ((direction < 0 && last == 0) || (direction > 0 && last + 1 == points.size())) {
            bounded = true;
            return std::fabs(points[last].offset_ps - points[centre].offset_ps);
        }
        const std::size_t next = direction > 0 ? last + 1 : last - 1;
        if (points[next].eye_mv < criterion_mv) {
            const Point& pass = points[last];
            const Point& fail = points[next];
            const double share = (pass.eye_mv - criterion_mv) / (pass.eye_mv - fail.eye_mv);
            const double crossing = pass.offset_ps + share * (fail.offset_ps - pass.offset_ps);
            return std::fabs(crossing - points[centre].offset_ps);
        }
        last = next;
    }
}

}  // namespace

int main(int argc, char** argv) {
    try {
        const Options options(argc, argv, 1);
        options.check_known({"scan", "criterion"});
        const double criterion_mv = options.number("criterion");
        if (!(criterion_mv > 0)) throw std::runtime_error("--criterion must be a positive eye in mV");
        const std::vector<Point> points = read_scan(options.text("scan"));
        if (points.size() < 3) throw std::runtime_error("a scan needs the table phase and a point on each side");

        std::size_t centre = points.size();
        for (std::size_t i = 0; i < points.size(); ++i)
            if (points[i].offset_ps == 0) centre = i;
        if (centre == points.size()) throw std::runtime_error("the scan has no point at the table phase (offset 0)");
        if (centre == 0 || centre + 1 == points.size())
            throw std::runtime_error("the scan must reach both sides of the table phase");

        double early = 0, late = 0;
        bool early_bounded = false, late_bounded = false;
        if (points[centre].eye_mv >= criterion_mv) {
            early = margin(points, centre, -1, criterion_mv, early_bounded);
            late = margin(points, centre, +1, criterion_mv, late_bounded);
        } else {
            std::cerr << "margin: the table phase itself fails (" << points[centre].eye_mv << " mV)\n";
        }
        if (early_bounded) std::cerr << "margin: the early side passes to the end of the scan, the margin is a lower bound\n";
        if (late_bounded) std::cerr << "margin: the late side passes to the end of the scan, the margin is a lower bound\n";

        std::printf("table_eye_mv = %.1f\n", points[centre].eye_mv);
        std::printf("early_margin_ps = %.1f\n", early);
        std::printf("late_margin_ps = %.1f\n", late);
        return 0;
    } catch (const std::exception& failure) {
        std::cerr << "margin failed: " << failure.what() << "\n";
        return 1;
    }
}
