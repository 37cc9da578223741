#pragma once

#include "loop_parts.hpp"

#include <cmath>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace fantail {

// Kdco of a law run is the slope between these two fine codes
constexpr int kdco_low_code = 64;
constexpr int kdco_high_code = 192;

struct FitError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct DcoPoint {
    int coarse;
    int fine;
    int i1;
    double frequency;
    double time = NAN;
};

struct FitReference {
    int coarse;
    int fine;
    int i1;
    double i1_offset;
};

// figures of the runs at one I1 code on the reference coarse code
struct CurrentFigures {
    int i1;
    double fine_range;
    double kdco;
    double frequency;
};

struct DcoFit {
    DcoSettings settings;
    std::vector<CurrentFigures> currents;
    std::map<int, double> drift;
    double kdco_exponent;
    double curvature;
    double residual;
};

// lines of "coarse fine i1 frequency_hz [time_s]", # starts a comment
std::vector<DcoPoint> read_points(const std::string& path);

// A point repeated at one I1 code at a later time gives a linear drift in Hz/s, and every
// timed point of that code is moved back to the time of the first of the pair.
std::vector<DcoPoint> remove_drift(const std::vector<DcoPoint>& points, std::map<int, double>& drift);

DcoFit fit_dco(const std::vector<DcoPoint>& points, const FitReference& reference);

struct BandOverlap {
    double fine_range;
    double coarse_step;
    double share;
    bool holds;
    double drift;
};

// Overlap of band c with its neighbours at one I1 code, from fine 0 and 255 of band c, fine
// 255 of band c - 1 and fine 0 of band c + 1: the smaller of the two overlaps as a share of
// the fine range of band c. holds is true when the target lies within band c.
BandOverlap band_overlap(const std::vector<DcoPoint>& points, int coarse, double target);

}  // namespace fantail
