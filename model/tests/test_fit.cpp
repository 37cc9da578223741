#include "check.hpp"
#include "dco_fit.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <string>

using namespace fantail;
using check::expect;
using check::near;
using check::throws;

namespace {

DcoSettings known_law(double exponent) {
    return {3.84e9, 305, 128, 28, 34, 1.7e6, 27e3, 7.2e6, exponent, 6e6, -2e6, -1.2e-3};
}

const FitReference reference{305, 128, 28, 34.0};

std::vector<DcoPoint> runs_of(const DcoSettings& settings) {
    DcoLaw law(settings);
    std::vector<DcoPoint> points;
    for (int i1 : {4, 28, 52})
        for (int fine : {128, 64, 192, 0, 255}) points.push_back({305, fine, i1, law.frequency(305, fine, i1)});
    for (int fine : {0, 128, 255}) points.push_back({235, fine, 28, law.frequency(235, fine, 28)});
    return points;
}

std::vector<DcoPoint> without(std::vector<DcoPoint> points, int coarse, int fine, int i1) {
    points.erase(std::remove_if(points.begin(), points.end(),
                                [&](const DcoPoint& p) { return p.coarse == coarse && p.fine == fine && p.i1 == i1; }),
                 points.end());
    return points;
}

void test_known_law() {
    DcoSettings truth = known_law(0.8);
    DcoFit fit = fit_dco(runs_of(truth), reference);
    expect(near(fit.settings.i1_exponent, 0.8, 1e-6), "exponent 0.8 is recovered");
    expect(near(fit.settings.kdco, 27e3, 1.0), "Kdco at the reference code is recovered");
    expect(near(fit.settings.fine_range, 7.2e6, 1.0), "fine range is recovered");
    expect(near(fit.settings.coarse_step, 1.7e6, 1.0), "coarse step is recovered");
    expect(near(fit.settings.i1_shift, 6e6, 10.0) && near(fit.settings.i1_shift_curve, -2e6, 100.0),
           "shift with I1 at a fixed code is recovered");
    expect(near(fit.settings.range_coarse_slope, -1.2e-3, 1e-9), "range slope over coarse codes is recovered");
    expect(fit.residual < 1.0, "fitted law meets every run within 1 Hz");
    expect(fit.currents.size() == 3 && near(fit.currents[0].fine_range / fit.currents[1].fine_range,
                                             std::pow(38.0 / 62.0, 0.8), 1e-9),
           "fine range at I1 code 4 against code 28 is (38/62)^0.8");
    expect(near(fit.kdco_exponent, 0.8, 0.01), "Kdco follows the same exponent");

    DcoFit square = fit_dco(runs_of(known_law(2.0)), reference);
    expect(near(square.settings.i1_exponent, 2.0, 1e-6), "a square law is fitted as 2, not assumed");
    DcoFit weak = fit_dco(runs_of(known_law(0.4)), reference);
    expect(near(weak.settings.i1_exponent, 0.4, 1e-6), "half the exponent is fitted as 0.4");
}

void test_order() {
    DcoSettings truth = known_law(0.8);
    DcoLaw law(truth);
    auto points = runs_of(truth);
    std::vector<DcoPoint> near_code;
    for (int fine : {0, 128, 255}) near_code.push_back({300, fine, 28, law.frequency(300, fine, 28) + 3e5});

    auto after = points;
    after.insert(after.end(), near_code.begin(), near_code.end());
    auto before = near_code;
    before.insert(before.end(), points.begin(), points.end());
    std::reverse(before.begin(), before.end());
    DcoFit first = fit_dco(after, reference), second = fit_dco(before, reference);
    expect(near(first.settings.coarse_step, 1.7e6, 1.0) && near(second.settings.coarse_step, 1.7e6, 1.0),
           "the farthest coarse code sets the step in either order");
}

// runs as the bench takes them: one transient an I1 code, 5 ns a state, drifting at a rate
std::vector<DcoPoint> timed_runs(const DcoSettings& settings, double rate) {
    DcoLaw law(settings);
    std::vector<DcoPoint> points;
    for (int i1 : {4, 28, 52}) {
        double time = 10e-9;
        auto add = [&](int coarse, int fine) {
            points.push_back({coarse, fine, i1, law.frequency(coarse, fine, i1) + rate * time, time});
            time += 5e-9;
        };
        for (int fine : {128, 0, 64, 192, 255, 128}) add(305, fine);
        if (i1 == 28)
            for (int fine : {0, 128, 255}) add(235, fine);
    }
    return points;
}

void test_drift() {
    DcoSettings truth = known_law(0.8);
    double rate = -40e3 / 1e-9;
    DcoFit fit = fit_dco(timed_runs(truth, rate), reference);
    expect(fit.drift.size() == 3 && near(fit.drift.at(28), rate, 1e3), "a drift of -40 kHz/ns is found at each I1 code");
    expect(near(fit.settings.i1_exponent, 0.8, 1e-6) && near(fit.settings.fine_range, 7.2e6, 10.0),
           "drift is removed before the law is fitted");
    expect(near(fit.settings.coarse_step, 1.7e6, 10.0), "drift is removed from the second coarse code");
    expect(fit.residual < 1e4, "corrected runs meet the law");

    auto untimed = timed_runs(truth, rate);
    for (DcoPoint& point : untimed) point.time = NAN;
    expect(throws([&] { fit_dco(untimed, reference); }), "a repeated point without times fails");
    auto same_time = timed_runs(truth, rate);
    same_time[5].time = same_time[0].time;
    expect(throws([&] { fit_dco(same_time, reference); }), "a repeat at the same time fails");
    auto third = timed_runs(truth, rate);
    third.push_back(third[0]);
    third.back().time = 90e-9;
    expect(throws([&] { fit_dco(third, reference); }), "a point taken three times fails");
}

void test_bad_runs() {
    auto points = runs_of(known_law(0.8));
    expect(throws([&] { fit_dco(without(points, 305, 255, 52), reference); }),
           "an I1 code without fine 255 leaves two codes and fails");
    expect(throws([&] { fit_dco(without(points, 305, 0, 28), reference); }), "missing reference point fails");
    expect(throws([&] {
               auto second = without(without(without(points, 235, 0, 28), 235, 128, 28), 235, 255, 28);
               fit_dco(second, reference);
           }),
           "no second coarse code fails");
    auto twice = points;
    twice.push_back(points.front());
    expect(throws([&] { fit_dco(twice, reference); }), "a point given twice without times fails");
    auto inverted = points;
    for (DcoPoint& point : inverted)
        if (point.i1 == 52 && point.fine == 255) point.frequency -= 30e6;
    expect(throws([&] { fit_dco(inverted, reference); }), "a fine range that changes sign fails");
}

void test_overlap() {
    DcoSettings truth = known_law(0.8);
    DcoLaw law(truth);
    auto runs = [&](double low_shift, double high_shift) {
        std::vector<DcoPoint> points;
        double time = 10e-9;
        auto add = [&](int coarse, int fine, double shift) {
            points.push_back({coarse, fine, 28, law.frequency(coarse, fine, 28) + shift - 30e12 * time, time});
            time += 5e-9;
        };
        add(305, 0, 0.0);
        add(306, 0, high_shift);
        add(305, 255, 0.0);
        add(304, 255, low_shift);
        add(305, 0, 0.0);
        return points;
    };

    double range = law.frequency(305, 255, 28) - law.frequency(305, 0, 28);
    double upper = law.frequency(305, 255, 28) - law.frequency(306, 0, 28);
    double lower = law.frequency(304, 255, 28) - law.frequency(305, 0, 28);
    BandOverlap even = band_overlap(runs(0.0, 0.0), 305, 3.84e9);
    expect(near(even.share, std::min(upper, lower) / range, 1e-6), "overlap of a drifting run matches the law");
    expect(near(even.share, 1.0 - 1.7e6 / 7.2e6, 0.02), "overlap is about one less the step over the range");
    expect(near(even.coarse_step, 1.7e6, 2e4) && near(even.drift, -30e12, 1e9), "coarse step and drift of the run");
    expect(even.holds, "3.84 GHz lies within the reference band");

    BandOverlap high = band_overlap(runs(0.0, 2e6), 305, 3.84e9);
    BandOverlap low = band_overlap(runs(-2e6, 0.0), 305, 3.84e9);
    expect(near(high.share, (upper - 2e6) / range, 1e-6), "a higher neighbour above sets the overlap");
    expect(near(low.share, (lower - 2e6) / range, 1e-6), "a lower neighbour below sets the overlap");
    expect(!band_overlap(runs(0.0, 0.0), 305, 3.9e9).holds, "3.9 GHz lies outside the band");

    auto missing = runs(0.0, 0.0);
    missing.erase(missing.begin() + 1);
    expect(throws([&] { band_overlap(missing, 305, 3.84e9); }), "a missing neighbour fails");
    auto mixed = runs(0.0, 0.0);
    mixed[1].i1 = 30;
    expect(throws([&] { band_overlap(mixed, 305, 3.84e9); }), "runs at two I1 codes fail");
    expect(throws([&] { band_overlap(runs(0.0, 0.0), 511, 3.84e9); }), "the top band has no upper neighbour");
}

void test_reader() {
    std::string path = "test_fit_points.txt";
    std::ofstream(path) << "# coarse fine i1 frequency_hz\n305 128 28 3.84e9\n\n235 0 28 3.71e9 2e-8 # low band\n";
    auto points = read_points(path);
    expect(points.size() == 2 && points[1].coarse == 235 && points[1].frequency == 3.71e9, "point file reads");
    expect(std::isnan(points[0].time) && points[1].time == 2e-8, "time column is optional");

    for (const char* text : {"305 128 28 3.84e9x\n", "305 128 28\n", "305 128 28 3.84e9 1 2\n", "305 128 28 3.84e9 -1e-9\n", "305 256 28 3.84e9\n",
                             "305 128.5 28 3.84e9\n", "305 128 64 3.84e9\n", "305 128 28 -3.84e9\n",
                             "305 128 28 nan\n", "# nothing\n"}) {
        std::ofstream(path) << text;
        std::string line(text);
        expect(throws([&] { read_points(path); }), "garbled point file fails: " + line.substr(0, line.size() - 1));
    }
    std::remove(path.c_str());
    expect(throws([&] { read_points(path); }), "missing point file fails");
}

}  // namespace

int main() {
    test_known_law();
    test_order();
    test_drift();
    test_bad_runs();
    test_overlap();
    test_reader();
    return check::failures == 0 ? 0 : 1;
}
