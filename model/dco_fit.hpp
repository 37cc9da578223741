#pragma once

#include "loop_parts.hpp"

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace fantail {

struct FitError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct DcoPoint {
    int coarse;
    int fine;
    int i1;
    double frequency;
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
    double kdco_exponent;
    double curvature;
    double residual;
};

// lines of "coarse fine i1 frequency_hz", # starts a comment
std::vector<DcoPoint> read_points(const std::string& path);

DcoFit fit_dco(const std::vector<DcoPoint>& points, const FitReference& reference);

}  // namespace fantail
