#pragma once

#include "loop_parts.hpp"

#include <functional>
#include <string>
#include <utility>
#include <vector>

namespace fantail {

struct RegisterWrite {
    unsigned address;
    unsigned data;
};

// Register port, reset and DCO offset at one reference rising edge, for benches that act on
// the logic while it runs. Outputs are those present before the edge.
struct BenchPort {
    long period;
    double time;

    unsigned rdata, coarse, fine, i1, dither;
    bool div_rst, lock, lol, calfail;

    bool rst_n;
    bool we;
    unsigned addr, wdata;
    double dco_offset;
};

// sources of random noise, every one off at zero; densities are two-sided
struct NoiseSettings {
    unsigned long seed = 1;
    long start_period = 0;
    double dco_white = 0.0;      // frequency, Hz^2/Hz
    double dco_flicker = 0.0;    // frequency, Hz^2 (density over f)
    double ref_floor = 0.0;      // reference phase, rad^2/Hz
    double ref_flicker = 0.0;    // reference phase, rad^2 (density over f)
    double tdc_rms = 0.0;        // tdc start, s a edge
    double divider_rms = 0.0;    // feedback edge, s a edge
};

struct LoopSettings {
    double ref_frequency;
    double step;
    long step_period;
    long reset_periods;
    long run_periods;

    DcoSettings dco;
    double code_delay;
    bool dco_dead;

    int sample_cycle;
    int release_cycles;
    double divider_delay;
    int initial_cycle;

    TdcSettings tdc;
    double tdc_rearm;
    double dither_step;

    std::vector<RegisterWrite> writes_at_start;
    std::vector<RegisterWrite> writes_after_lock;
    long write_delay_periods;

    // reference edges left out (none when gap_periods is 0)
    long gap_start = -1;
    long gap_periods = 0;

    NoiseSettings noise;

    std::function<void(BenchPort&)> on_rise;
};

struct PeriodLog {
    double time;
    int error;
    int dither;
    int coarse;
    int fine;
    int i1;
    bool lock;
    double feedback_minus_reference;
};

struct CountWindow {
    double end;
    long periods;
    unsigned count;
    int modulus;
    bool lock;
};

struct CodeChange {
    double time;
    int coarse;
    int fine;
    int i1;
};

struct LoopRun {
    std::vector<PeriodLog> periods;
    std::vector<CountWindow> windows;
    std::vector<CodeChange> codes;
    std::vector<double> lock_rises;
    std::vector<double> lol_rises;
    // dco cycles run at each ideal reference rise
    std::vector<double> dco_cycles;
    double release_time = 0.0;
    double final_frequency = 0.0;
    int final_modulus = 0;
    bool lol = false;
    bool calfail = false;
};

LoopRun simulate(const LoopSettings& settings);

std::vector<RegisterWrite> parse_writes(const std::string& text);

}  // namespace fantail
