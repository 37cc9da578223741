#pragma once

#include <cstdint>
#include <string>
#include <vector>

namespace fantail {

// the bank's tank capacitance change from the first listed code, as a share of the listed span
struct FineTablePoint {
    int code;
    double share;
};

struct DcoSettings {
    double frequency;
    double coarse_ref;
    double fine_ref;
    double i1_ref;
    double i1_offset;
    double coarse_step;
    double kdco;
    double fine_range;
    double i1_exponent;
    double i1_shift;
    double i1_shift_curve;
    double range_coarse_slope;
    std::vector<FineTablePoint> fine_table = {};
};

constexpr int coarse_top = 511;
constexpr int fine_top = 255;
constexpr int fine_middle = 128;

// cells switched in by the logic's fine group outputs: binary groups of 1, 2, 4 and 8 cells
// on bits 0 to 3 and fifteen groups of 16 on bits 4 to 18
int fine_cells(std::uint32_t groups);

// "code:share code:share ..." with codes ascending, or "none" for no table
std::vector<FineTablePoint> parse_fine_table(const std::string& text);

// The fine term follows kdco*u/(1 - curvature*u), a capacitance reflected as 1/Cs. It scales
// as the fitted power of I1 and linearly with the coarse code; the frequency at the reference
// fine code moves with I1 by a fitted quadratic. Between the first and last codes of a measured
// table the fine term takes the table's shape, piecewise linear, over the law's own change
// across the same codes.
class DcoLaw {
public:
    explicit DcoLaw(const DcoSettings& settings);

    double frequency(int coarse, int fine, int i1) const;
    double fine_gain(int coarse, double fine, int i1) const;
    double fine_shift(double fine) const;
    double curvature() const { return curvature_; }
    bool has_table() const { return !settings_.fine_table.empty(); }

private:
    double span(double curvature) const;
    double smooth_shift(double fine) const;
    double root(double from, double limit) const;
    double coarse_frequency(double coarse) const;
    double current_ratio(double i1) const;
    double fine_scale(double coarse, double i1) const;

    DcoSettings settings_;
    double curvature_ = 0.0;
};

class Oscillator {
public:
    Oscillator(double frequency, double start_time, double start_phase);

    double next_edge() const;
    void advance(double time);
    void retune(double time, double frequency);
    void take_edge();
    double frequency() const { return frequency_; }
    double phase() const { return phase_; }

private:
    double frequency_;
    double time_;
    double phase_;
};

int divider_modulus(unsigned p, unsigned ext);

struct TdcSettings {
    double step;
    double offset;
};

constexpr int tdc_stages = 38;
constexpr std::uint64_t tdc_full = (std::uint64_t{1} << tdc_stages) - 1;

// thermometer word for a stop edge delay after the start edge; an absent stop edge
// (infinite delay) reads all ones
std::uint64_t tdc_word(const TdcSettings& settings, double delay);
int ones(std::uint64_t word);

class RippleCounter {
public:
    void clock(bool enable);
    void clear() { value_ = 0; }
    unsigned value() const { return value_; }

private:
    bool enable_sync_ = false;
    unsigned value_ = 0;
};

struct LoopResponse {
    double bandwidth;
    double peaking_db;
};

// reference-to-feedback impulse response of the sampled loop with a PI filter whose code
// acts latency periods after the edge that it was computed from
std::vector<double> linear_impulse(double alpha, double rho, double latency, std::size_t length);

LoopResponse response_from_impulse(const std::vector<double>& impulse, double sample_rate);

}  // namespace fantail
