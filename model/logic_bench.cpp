#define ADPLL_MODEL_NO_MAIN
#include "adpll_model.cpp"

#include <deque>
#include <functional>
#include <sstream>

namespace {

// register map
constexpr unsigned control_register = 0, status_register = 1;
constexpr unsigned hold_bit = 0x01, n32_bit = 0x02, lol_clear_bit = 0x10, page_bit = 0x80;
constexpr unsigned locked_state = 7;

// page 1
constexpr unsigned exponent_register = 2, target_low = 3, target_high = 4, measured_low = 5,
                   measured_high = 6, band_step_register = 7, refine_gain_register = 8,
                   result_register = 9, band_live_register = 11, curvature_register = 12;

// reset values of the logic
constexpr unsigned preset_coarse = 256, preset_fine = 128, preset_i1 = 28;
constexpr unsigned target_reset = 5829, band_step_reset = 64, refine_gain_reset = 105;
constexpr unsigned exponent_reset = 51, curvature_reset = 25;
constexpr unsigned kp_reset = 54, ki_reset = 138;

// gains in codes a tdc step, and the bank curvature register's unit
constexpr double kp_codes = kp_reset / 8.0, ki_codes = ki_reset / 4096.0;
constexpr double curvature_unit = 1.0 / 16384.0;

// sum of the measurement weights times the triangle of the steps, in codes (1344 times the step of 91)
constexpr double measure_scale = 122304.0;
constexpr int measure_step = 91;

// band-tracking window
constexpr int track_low = 51, track_high = 204;

struct Observation {
    long period;
    double time;
    unsigned coarse, fine, i1;
    bool div_rst, lock, lol, calfail;
    int state;  // -1 when the status was not on the port
};

// register operations, one a period, in the order given
class Port {
public:
    void write(unsigned address, unsigned data) { operations_.push_back({address, data, nullptr, 0}); }
    void read(unsigned address, unsigned* into) { operations_.push_back({address, 0, into, 0}); }
    void reset(int periods) { operations_.push_back({0, 0, nullptr, periods}); }
    bool idle() const { return operations_.empty() && !reading_ && low_ == 0; }

    void step(BenchPort& port) {
        port.we = false;
        if (reading_) {
            *reading_ = port.rdata;
            reading_ = nullptr;
        }
        if (low_ > 0) {
            port.rst_n = --low_ == 0;
            return;
        }
        port.addr = status_register;
        if (operations_.empty()) return;

        Operation next = operations_.front();
        operations_.pop_front();
        if (next.reset_periods > 0) {
            port.rst_n = false;
            low_ = next.reset_periods;
        } else if (next.into) {
            port.addr = next.address;
            reading_ = next.into;
        } else {
            port.addr = next.address;
            port.wdata = next.data;
            port.we = true;
        }
    }

    // status is on rdata when the last period presented its address
    int status(const BenchPort& port) const { return last_status_ ? static_cast<int>(port.rdata) : -1; }
    void note_address(const BenchPort& port) { last_status_ = port.addr == status_register && !port.we; }

private:
    struct Operation {
        unsigned address, data;
        unsigned* into;
        int reset_periods;
    };
    std::deque<Operation> operations_;
    unsigned* reading_ = nullptr;
    int low_ = 0;
    bool last_status_ = false;
};

struct Case {
    explicit Case(const LoopSettings& base) : settings(base) {}

    LoopSettings settings;
    Port port;
    std::vector<Observation> seen;
    std::function<void(Case&, BenchPort&)> action;
    LoopRun run;
    long start = 0;

    const Observation* at(long period) const {
        for (const Observation& o : seen)
            if (o.period == period) return &o;
        return nullptr;
    }
};

class Bench {
public:
    explicit Bench(const Params& params) : params_(params), base_(settings_from(params)) {
        base_.writes_at_start.clear();
        base_.writes_after_lock.clear();
        exponent_code_ = fitted_exponent();
        curvature_code_ = fitted_curvature();
        alpha_per_code_ = target_kdco(32) / (base_.tdc.step * 32 * base_.ref_frequency * base_.ref_frequency);
    }

    void run_all();
    void sweep(long stride);
    void print_codes() const {
        std::printf("trim_exponent_64 = %u\ncurvature_16384 = %u\n", exponent_code_, curvature_code_);
    }

private:
    unsigned fitted_exponent() const;
    unsigned fitted_curvature() const;
    double middle_gain(const DcoSettings& dco, int coarse, int i1) const;
    void setup(Case& c, unsigned control, long coarse) const;
    void execute(Case& c) const;
    void report(const std::string& name, bool pass, const std::string& detail);
    double target_kdco(int modulus) const;
    double fine_gain(const DcoSettings& dco, int coarse, int fine, int i1) const;

    void cold_start(int modulus, long coarse);
    void trim(double ratio);
    void band_step();
    void dead_oscillator();
    void reference_stop();
    void drift();
    void hold_in_sequence();
    void reset_in_sequence();
    void read_back();

    struct Start {
        int modulus;
        long coarse;
        int release_cycles;
        double target_shift;
    };
    struct Outcome {
        bool pass;
        double lock_us, gain_ratio, bandwidth, peaking, window_bandwidth_low, window_bandwidth_high,
            window_peaking;
        double reading, local_ratio;
        unsigned coarse, fine, i1, retrims, narrow;
    };
    Outcome sweep_start(const Start& start) const;
    LoopResponse response_at(double gain_ratio) const;
    double schedule(int code) const;

    const Params& params_;
    LoopSettings base_;
    unsigned exponent_code_ = exponent_reset;
    unsigned curvature_code_ = curvature_reset;
    double alpha_per_code_ = 0.0;  // alpha for one code a step at the target gain
    int failures_ = 0;

public:
    double lol_periods = NAN;
    int failures() const { return failures_; }
};

// k of the model's own law, R proportional to I1^k, from the fine gain at two I1 codes
unsigned Bench::fitted_exponent() const {
    double offset = base_.dco.i1_offset;
    int low = 20, high = 40;
    double gain_low = fine_gain(base_.dco, static_cast<int>(base_.dco.coarse_ref), fine_middle, low);
    double gain_high = fine_gain(base_.dco, static_cast<int>(base_.dco.coarse_ref), fine_middle, high);
    double k = std::log(gain_high / gain_low) / std::log((high + offset) / (low + offset));
    return static_cast<unsigned>(std::lround(std::clamp(k, 0.25, 3.9) * 64.0));
}

// kappa of the model's own law in 2^-14 a code, as the register takes it
unsigned Bench::fitted_curvature() const {
    DcoLaw law(base_.dco);
    return static_cast<unsigned>(std::lround(std::clamp(law.curvature() / curvature_unit, 0.0, 63.0)));
}

// the trim sets the local gain at mid-code, whatever code the loop locks at
double Bench::middle_gain(const DcoSettings& dco, int coarse, int i1) const {
    DcoLaw law(dco);
    return law.fine_gain(coarse, fine_middle, i1);
}

double Bench::fine_gain(const DcoSettings& dco, int coarse, int fine, int i1) const {
    DcoLaw law(dco);
    int low = std::max(0, fine - measure_step), high = std::min(fine_top, fine + measure_step);
    return (law.frequency(coarse, high, i1) - law.frequency(coarse, low, i1)) / (high - low);
}

// Kdco that the trim aims at: the gain target in eighths of a step a period for each code
double Bench::target_kdco(int modulus) const {
    double eighths = target_reset / measure_scale;
    double ref = base_.ref_frequency;
    return eighths / 8.0 * base_.tdc.step * modulus * ref * ref;
}

void Bench::setup(Case& c, unsigned control, long coarse) const {
    c.port.write(control_register, control | hold_bit);
    if (coarse >= 0) {
        c.port.write(2, static_cast<unsigned>(coarse) & 0xff);
        c.port.write(3, static_cast<unsigned>(coarse) >> 8);
    }
    c.port.write(control_register, control | hold_bit | page_bit);
    c.port.write(exponent_register, exponent_code_);
    c.port.write(curvature_register, curvature_code_);
    c.port.write(control_register, control);
}

void Bench::execute(Case& c) const {
    c.settings.on_rise = [&c](BenchPort& port) {
        if (port.period >= c.settings.reset_periods + c.start) {
            if (c.action) c.action(c, port);
            c.port.step(port);
        }
        c.seen.push_back({port.period, port.time, port.coarse, port.fine, port.i1, port.div_rst,
                          port.lock, port.lol, port.calfail, c.port.status(port) >= 0 ? static_cast<int>(port.rdata & 7u) : -1});
        c.port.note_address(port);
    };
    c.run = simulate(c.settings);
}

void Bench::report(const std::string& name, bool pass, const std::string& detail) {
    if (!pass) ++failures_;
    std::printf("case %s: %s, %s\n", name.c_str(), pass ? "pass" : "FAIL", detail.c_str());
}

std::string format(const char* pattern, double a, double b = 0, double c = 0, double d = 0) {
    char text[256];
    std::snprintf(text, sizeof text, pattern, a, b, c, d);
    return text;
}

bool held_lock(const LoopRun& run, std::size_t periods, double dco_period) {
    std::vector<PeriodRecord> records;
    for (const PeriodLog& period : run.periods)
        records.push_back({period.time, period.error, period.fine, period.lock, period.feedback_minus_reference});
    return lock_decision(records, {periods, 2, dco_period});
}

// mean feedback-minus-reference time over the last periods, against 16 tdc steps and the offset
double lock_point_error(const LoopRun& run, std::size_t periods, const TdcSettings& tdc) {
    double sum = 0.0;
    std::size_t count = 0;
    for (std::size_t k = run.periods.size() - std::min(periods, run.periods.size()); k < run.periods.size(); ++k) {
        sum += run.periods[k].feedback_minus_reference;
        ++count;
    }
    return count == 0 ? NAN : (sum / count - tdc.offset - 16.0 * tdc.step) / tdc.step;
}

// gain readings with the narrow steps, from the drop of 128 codes in the middle of each of a
// reading's 8 cycles (182 codes for the wide steps)
int narrow_readings(const LoopRun& run) {
    int drops = 0;
    for (std::size_t i = 1; i < run.codes.size(); ++i)
        if (run.codes[i].fine - run.codes[i - 1].fine == -128 && run.codes[i].coarse == run.codes[i - 1].coarse) ++drops;
    return drops / 8;
}

double first_lock_us(const LoopRun& run) {
    return run.lock_rises.empty() ? NAN : (run.lock_rises.front() - run.release_time) * 1e6;
}

void Bench::cold_start(int modulus, long coarse) {
    Case c(base_);
    c.settings.run_periods = 3000;
    c.settings.step_period = -1;
    c.start = 4;
    unsigned control = modulus == 32 ? n32_bit : 0;
    setup(c, control, coarse);
    unsigned result = 0;
    bool asked = false;
    c.action = [&](Case& self, BenchPort& port) {
        if (!asked && port.period > 2900 && self.port.idle()) {
            asked = true;
            self.port.write(control_register, control | page_bit);
            self.port.read(result_register, &result);
            self.port.write(control_register, control);
        }
    };
    execute(c);

    double lock_us = first_lock_us(c.run);
    double target = modulus * base_.ref_frequency;
    bool locked = held_lock(c.run, 64, 1.0 / target);
    double offset = lock_point_error(c.run, 256, base_.tdc);
    bool pass = locked && !c.run.calfail && !c.run.lol && lock_us <= 20.0 && std::fabs(offset) <= 0.25;
    report("cold_start_n" + std::to_string(modulus) + "_coarse" + std::to_string(coarse), pass,
           format("lock %.2f us, coarse %.0f, fine %.0f, i1 %.0f", lock_us, c.run.periods.back().coarse,
                  c.run.periods.back().fine, c.run.periods.back().i1) +
               format(", lock point %+.2f steps from 16, retrims %.0f", offset, result & 3u) +
               (c.run.calfail ? format(", calfail cause %.0f", result >> 4) : "") + (locked ? "" : ", not locked at the end"));
}

void Bench::trim(double ratio) {
    Case c(base_);
    c.settings.dco.kdco *= ratio;
    c.settings.dco.fine_range *= ratio;
    c.settings.run_periods = 3000;
    c.settings.step_period = -1;
    c.start = 4;
    setup(c, n32_bit, -1);
    unsigned measured_low_byte = 0, measured_high_byte = 0, result = 0;
    bool asked = false;
    c.action = [&](Case& self, BenchPort& port) {
        if (!asked && port.period > 2900 && self.port.idle()) {
            asked = true;
            self.port.write(control_register, n32_bit | page_bit);
            self.port.read(measured_low, &measured_low_byte);
            self.port.read(measured_high, &measured_high_byte);
            self.port.read(result_register, &result);
            self.port.write(control_register, n32_bit);
        }
    };
    execute(c);

    const PeriodLog& last = c.run.periods.back();
    double gain = middle_gain(c.settings.dco, last.coarse, last.i1);
    double error = gain / target_kdco(32) - 1.0;
    double measured = (measured_high_byte << 8 | measured_low_byte) / static_cast<double>(target_reset);
    bool locked = held_lock(c.run, 64, 1.0 / (32 * base_.ref_frequency));
    bool pass = locked && !c.run.calfail && std::fabs(error) <= 0.08 && first_lock_us(c.run) <= 20.0;
    report("trim_" + format("%.1f", ratio) + "_gstar", pass,
           format("lock %.2f us, i1 %.0f, gain after trim %+.1f%% of target, last reading %.3f of target",
                  first_lock_us(c.run), last.i1, error * 100.0, measured) +
               format(", passes %.0f, narrow readings %.0f", result & 3u, narrow_readings(c.run)) +
               (c.run.calfail ? ", calfail" : ""));
}

void Bench::band_step() {
    Case c(base_);
    c.settings.run_periods = 3000;
    c.settings.step_period = -1;
    c.start = 4;
    setup(c, n32_bit, -1);
    unsigned measured = 0;
    bool asked = false;
    c.action = [&](Case& self, BenchPort& port) {
        if (!asked && port.period > 2900 && self.port.idle()) {
            asked = true;
            self.port.write(control_register, n32_bit | page_bit);
            self.port.read(band_live_register, &measured);
            self.port.write(control_register, n32_bit);
        }
    };
    execute(c);

    const PeriodLog& last = c.run.periods.back();
    DcoLaw law(c.settings.dco);
    double band = law.frequency(last.coarse + 1, last.fine, last.i1) - law.frequency(last.coarse, last.fine, last.i1);
    double expected = band / fine_gain(c.settings.dco, last.coarse, last.fine, last.i1);
    bool pass = asked && measured > 0 && std::fabs(measured / expected - 1.0) <= 0.1 && !c.run.calfail;
    report("band_step", pass, format("measured %.0f fine codes a coarse code, %.1f from the model law", measured, expected) +
                                  format(" at coarse %.0f, fine %.0f, i1 %.0f", last.coarse, last.fine, last.i1));
}

void Bench::dead_oscillator() {
    Case c(base_);
    c.settings.dco_dead = true;
    c.settings.run_periods = 1500;
    c.settings.step_period = -1;
    execute(c);

    long calfail_period = -1;
    bool lock_seen = false, status_calfail = false;
    for (const Observation& o : c.seen) {
        if (o.calfail && calfail_period < 0) calfail_period = o.period - c.settings.reset_periods;
        lock_seen = lock_seen || o.lock;
    }
    const Observation& last = c.seen.back();
    status_calfail = last.state >= 0 && last.calfail;
    bool pass = calfail_period > 0 && !lock_seen && status_calfail;
    report("dead_oscillator", pass, format("calfail %.0f periods after reset", calfail_period));
}

void Bench::reference_stop() {
    Case c(base_);
    const long gap = 2400, length = 200;
    c.settings.run_periods = gap + length + 1400;
    c.settings.step_period = -1;
    c.settings.gap_start = gap;
    c.settings.gap_periods = length;
    c.start = 4;
    setup(c, n32_bit, -1);
    bool cleared = false;
    c.action = [&](Case& self, BenchPort& port) {
        if (!cleared && port.period >= gap + length + 150) {
            cleared = true;
            self.port.write(control_register, n32_bit | lol_clear_bit);
        }
    };
    execute(c);

    double last_edge = gap - 1;
    double ref_period = 1.0 / base_.ref_frequency;
    double lol_time = NAN;
    for (double t : c.run.lol_rises)
        if (t > last_edge * ref_period) {
            lol_time = t;
            break;
        }
    const Observation* before = c.at(gap - 1);
    const Observation* back = c.at(gap + length);
    const Observation* later = c.at(gap + length + 100);
    const Observation* end = &c.seen.back();
    lol_periods = (lol_time - last_edge * ref_period) / ref_period;
    bool pass = before && before->lock && !std::isnan(lol_time) && lol_periods <= 64.0 && back && back->lol &&
                !back->lock && later && later->lol && !later->lock && !end->lol && end->lock;
    report("reference_stop", pass,
           format("lol %.1f periods after the last reference edge", lol_periods) +
               (before && before->lock ? "" : ", no lock before the stop") +
               (later && later->lol ? ", lol sticky" : ", lol not sticky") +
               (end->lock && !end->lol ? ", relocked after clear" : ", no lock after clear"));
}

void Bench::drift() {
    Case c(base_);
    const long from = 2400, length = 1800;
    const double slope = -0.6e12;  // hertz a second, 9 MHz over the ramp
    c.settings.run_periods = from + length + 400;
    c.settings.step_period = -1;
    c.start = 4;
    setup(c, n32_bit, -1);
    c.action = [&](Case&, BenchPort& port) {
        if (port.period >= from && port.period <= from + length)
            port.dco_offset = slope * (port.time - from / base_.ref_frequency);
    };
    execute(c);

    int moves = 0;
    bool lock_kept = true, rail = false, saturated = false;
    for (std::size_t k = 1; k < c.seen.size(); ++k) {
        const Observation& o = c.seen[k];
        if (o.period < from) continue;
        if (o.coarse != c.seen[k - 1].coarse) ++moves;
        lock_kept = lock_kept && o.lock && !o.lol;
        rail = rail || o.fine == 0 || o.fine == fine_top;
    }
    for (const PeriodLog& p : c.run.periods)
        if (p.time >= from / base_.ref_frequency && std::abs(p.error) >= 16) saturated = true;
    bool pass = lock_kept && moves >= 2 && !rail && !saturated;
    report("temperature_drift", pass,
           format("%.0f band moves over a 9 MHz drift", moves) + (lock_kept ? ", lock held" : ", lock lost") +
               (rail ? ", fine code at a rail" : "") + (saturated ? ", tdc saturated" : ""));
}

void Bench::hold_in_sequence() {
    Case c(base_);
    const long hold_at = 60, hold_periods = 30;
    c.settings.run_periods = 3200;
    c.settings.step_period = -1;
    c.start = 4;
    setup(c, n32_bit, -1);
    bool held = false, released = false;
    c.action = [&](Case& self, BenchPort& port) {
        if (!held && port.period >= hold_at) {
            held = true;
            self.port.write(control_register, n32_bit | hold_bit);
        }
        if (!released && port.period >= hold_at + hold_periods) {
            released = true;
            self.port.write(control_register, n32_bit);
        }
    };
    execute(c);

    bool quiet = true;
    for (long p = hold_at + 3; p < hold_at + hold_periods; ++p) {
        const Observation* o = c.at(p);
        if (!o || !o->div_rst || o->lock || o->calfail || (o->state >= 0 && o->state != 0)) quiet = false;
    }
    bool locked = held_lock(c.run, 64, 1.0 / (32 * base_.ref_frequency));
    bool pass = quiet && locked && !c.run.calfail;
    report("hold_in_sequence", pass,
           std::string(quiet ? "bias held" : "not held in bias") + (locked ? ", lock after release" : ", no lock after release"));
}

void Bench::reset_in_sequence() {
    Case c(base_);
    const long reset_at = 400;
    c.settings.run_periods = 3400;
    c.settings.step_period = -1;
    c.start = 4;
    setup(c, n32_bit, 100);
    bool done = false;
    c.action = [&](Case& self, BenchPort& port) {
        if (!done && port.period >= reset_at) {
            done = true;
            self.port.reset(3);
        }
    };
    execute(c);

    const Observation* o = nullptr;
    for (long p = reset_at; p < reset_at + 4 && !o; ++p) {
        const Observation* candidate = c.at(p + 1);
        if (candidate && candidate->div_rst) o = candidate;
    }
    bool cleared = o && o->coarse == preset_coarse && o->fine == preset_fine && o->i1 == preset_i1 && !o->lock &&
                   !o->lol && !o->calfail;
    bool locked = held_lock(c.run, 64, 1.0 / (32 * base_.ref_frequency));
    bool pass = cleared && locked && !c.run.calfail;
    report("reset_in_sequence", pass,
           std::string(cleared ? "reset values" : "outputs not at reset values") + (locked ? ", lock after release" : ", no lock after release"));
}

void Bench::read_back() {
    Case c(base_);
    c.settings.run_periods = 120;
    c.settings.step_period = -1;
    c.start = 4;

    struct Check {
        const char* name;
        unsigned page, address, expected;
        unsigned value = 0;
    };
    std::vector<Check> checks{
        {"kp reset", 0, 10, kp_reset},     {"ki reset", 0, 11, ki_reset},
        {"fine start reset", 0, 4, preset_fine}, {"live fine reset", 0, 14, preset_fine},
        {"free address 5", 0, 5, 0},       {"free address 15", 0, 15, 0},
        {"window reset", 0, 7, 8},         {"i1 reset", 0, 6, preset_i1},
        {"exponent reset", 1, exponent_register, exponent_reset},
        {"curvature reset", 1, curvature_register, curvature_reset},
        {"target low reset", 1, target_low, target_reset & 0xff},
        {"target high reset", 1, target_high, target_reset >> 8},
        {"band step reset", 1, band_step_register, band_step_reset},
        {"refine gain reset", 1, refine_gain_register, refine_gain_reset},
    };
    std::vector<Check> written{
        {"kp", 0, 10, 0x5a},         {"ki", 0, 11, 0xa5},         {"window", 0, 7, 0x93},
        {"i1", 0, 6, 0x2d},          {"bias wait", 0, 12, 0x11},  {"align", 0, 13, 0x15},
        {"coarse low", 0, 2, 0xc3},  {"coarse high", 0, 3, 0x01}, {"fine start", 0, 4, 0xb7},
        {"exponent", 1, exponent_register, 0x66},
        {"curvature", 1, curvature_register, 0x2b},
        {"target low", 1, target_low, 0x34}, {"target high", 1, target_high, 0x12},
        {"band step", 1, band_step_register, 0x77}, {"refine gain", 1, refine_gain_register, 0x48},
    };
    checks.push_back({"band step measured before calibration", 1, band_live_register, 0});

    unsigned page = 0;
    auto select = [&](unsigned wanted) {
        if (wanted != page) c.port.write(control_register, n32_bit | hold_bit | (wanted ? page_bit : 0));
        page = wanted;
    };
    c.port.write(control_register, n32_bit | hold_bit);
    for (Check& check : checks) {
        select(check.page);
        c.port.read(check.address, &check.value);
    }
    for (Check& check : written) {
        select(check.page);
        c.port.write(check.address, check.expected);
    }
    for (Check& check : written) {
        select(check.page);
        c.port.read(check.address, &check.value);
    }
    unsigned control_value = 0;
    c.port.read(control_register, &control_value);
    execute(c);

    std::string misses;
    for (const std::vector<Check>* list : {&checks, &written})
        for (const Check& check : *list)
            if (check.value != check.expected)
                misses += std::string(" ") + check.name + format(" reads %.0f, not %.0f;", check.value, check.expected);
    unsigned wanted_control = n32_bit | hold_bit | (page ? page_bit : 0);
    if (control_value != wanted_control) misses += format(" control reads %.0f, not %.0f;", control_value, wanted_control);
    if (!c.port.idle()) misses += " port operations left over;";
    report("register_read_back", misses.empty(),
           misses.empty() ? format("%.0f registers", checks.size() + written.size() + 1) : misses.substr(1));
}

// the logic's gain factor (1 - kappa u)^2 at a code, with the curvature written before calibration
double Bench::schedule(int code) const {
    double factor = 1.0 - curvature_code_ * curvature_unit * (code - fine_middle);
    return factor * factor;
}

// closed loop at the logic's gains with the loop gain at gain_ratio of the trim target
LoopResponse Bench::response_at(double gain_ratio) const {
    double alpha = kp_codes * alpha_per_code_ * gain_ratio;
    double rho = ki_codes * alpha_per_code_ * gain_ratio;
    return response_from_impulse(linear_impulse(alpha, rho, params_.number("loop_latency_periods"), 4000),
                                 base_.ref_frequency);
}

Bench::Outcome Bench::sweep_start(const Start& start) const {
    Case c(base_);
    c.settings.run_periods = 3000;
    c.settings.step_period = -1;
    c.settings.release_cycles = start.release_cycles;
    c.settings.dco.frequency += start.target_shift * base_.dco.coarse_step;
    c.start = 4;
    unsigned control = start.modulus == 32 ? n32_bit : 0;
    setup(c, control, start.coarse);
    unsigned low_byte = 0, high_byte = 0, result = 0;
    bool asked = false;
    c.action = [&](Case& self, BenchPort& port) {
        if (!asked && port.period > 2900 && self.port.idle()) {
            asked = true;
            self.port.write(control_register, control | page_bit);
            self.port.read(measured_low, &low_byte);
            self.port.read(measured_high, &high_byte);
            self.port.read(result_register, &result);
            self.port.write(control_register, control);
        }
    };
    execute(c);

    const PeriodLog& last = c.run.periods.back();
    Outcome outcome{};
    outcome.reading = (high_byte << 8 | low_byte) / static_cast<double>(target_reset);
    outcome.retrims = result & 3u;
    outcome.narrow = static_cast<unsigned>(narrow_readings(c.run));
    outcome.coarse = last.coarse;
    outcome.fine = last.fine;
    outcome.i1 = last.i1;
    outcome.lock_us = first_lock_us(c.run);
    bool locked = held_lock(c.run, 64, 1.0 / (start.modulus * base_.ref_frequency));

    // gain at mid-code, which the trim sets, and the local gain over 16 codes at the lock code and
    // at the ends of the band-tracking window, where the logic scales Kp and Ki by its schedule
    outcome.gain_ratio = middle_gain(c.settings.dco, last.coarse, last.i1) / target_kdco(start.modulus);
    DcoLaw law(c.settings.dco);
    auto local_ratio = [&](int code) {
        return (law.frequency(last.coarse, code + 8, last.i1) - law.frequency(last.coarse, code - 8, last.i1)) / 16.0 /
               target_kdco(start.modulus);
    };
    outcome.local_ratio = local_ratio(static_cast<int>(last.fine));
    LoopResponse at_lock = response_at(outcome.local_ratio * schedule(static_cast<int>(last.fine)));
    outcome.bandwidth = at_lock.bandwidth;
    outcome.peaking = at_lock.peaking_db;
    double window_peaking = 0.0;
    for (int edge : {track_low, track_high}) {
        LoopResponse response = response_at(local_ratio(edge) * schedule(edge));
        (edge == track_low ? outcome.window_bandwidth_low : outcome.window_bandwidth_high) = response.bandwidth;
        window_peaking = std::max(window_peaking, response.peaking_db);
    }
    outcome.window_peaking = window_peaking;
    outcome.pass = locked && !c.run.calfail && !c.run.lol && outcome.lock_us <= 20.0 &&
                   std::fabs(outcome.gain_ratio - 1.0) <= 0.05;
    return outcome;
}

// cold starts from every stride-th coarse code at both N, four divider release counts and four target
// positions across a coarse step, one line a start and the worst figures last
void Bench::sweep(long stride) {
    int starts = 0, misses = 0, narrow_starts = 0;
    double worst_lock = 0.0, gain_low = INFINITY, gain_high = 0.0, low_bandwidth = INFINITY, high_bandwidth = 0.0, worst_peaking = 0.0;
    double window_low = INFINITY, window_high = 0.0, window_peaking = 0.0;
    for (int modulus : {31, 32})
        for (long coarse = 0; coarse < 512; coarse += stride)
            for (int release : {14, 19, 24, 30})
                for (double shift : {0.0, 0.25, 0.5, 0.75}) {
                    Outcome o = sweep_start({modulus, coarse, release, shift});
                    ++starts;
                    if (!o.pass) ++misses;
                    if (o.narrow > 0) ++narrow_starts;
                    std::printf("start n%d coarse %ld release %d shift %.2f: %s, lock %.2f us, codes %u %u %u, "
                                "gain %.3f, local %.3f, reading %.3f, retrims %u, narrow %u, bw %.3f MHz, peaking %.2f dB, window bw %.3f to %.3f MHz\n",
                                modulus, coarse, release, shift, o.pass ? "pass" : "FAIL", o.lock_us, o.coarse,
                                o.fine, o.i1, o.gain_ratio, o.local_ratio, o.reading, o.retrims, o.narrow, o.bandwidth * 1e-6, o.peaking,
                                o.window_bandwidth_low * 1e-6, o.window_bandwidth_high * 1e-6);
                    worst_lock = std::isnan(o.lock_us) ? INFINITY : std::max(worst_lock, o.lock_us);
                    gain_low = std::min(gain_low, o.gain_ratio);
                    gain_high = std::max(gain_high, o.gain_ratio);
                    low_bandwidth = std::min(low_bandwidth, o.bandwidth);
                    high_bandwidth = std::max(high_bandwidth, o.bandwidth);
                    worst_peaking = std::max(worst_peaking, o.peaking);
                    window_low = std::min({window_low, o.window_bandwidth_low, o.window_bandwidth_high});
                    window_high = std::max({window_high, o.window_bandwidth_low, o.window_bandwidth_high});
                    window_peaking = std::max(window_peaking, o.window_peaking);
                }
    std::printf("sweep_starts = %d\nsweep_misses = %d\nsweep_narrow_starts = %d\n", starts, misses, narrow_starts);
    std::printf("worst_lock_us = %.2f\ngain_ratio = %.3f to %.3f\n", worst_lock, gain_low, gain_high);
    std::printf("bw_lock_mhz = %.3f to %.3f\npeaking_lock_db = %.2f\n", low_bandwidth * 1e-6, high_bandwidth * 1e-6,
                worst_peaking);
    std::printf("bw_window_mhz = %.3f to %.3f\npeaking_window_db = %.2f\n", window_low * 1e-6, window_high * 1e-6,
                window_peaking);
    failures_ += misses;
}

void Bench::run_all() {
    for (long coarse : {0L, 256L, 511L}) cold_start(32, coarse);
    for (long coarse : {0L, 170L, 511L}) cold_start(31, coarse);
    trim(0.7);
    trim(1.4);
    band_step();
    dead_oscillator();
    reference_stop();
    drift();
    hold_in_sequence();
    reset_in_sequence();
    read_back();
}

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> words(argv + 1, argv + argc);
    std::string path;
    std::vector<std::string> sets;
    bool sweeping = false;
    long stride = 32;
    for (std::size_t i = 0; i < words.size(); ++i) {
        if (words[i] == "--sweep") {
            sweeping = true;
        } else if (words[i] == "--stride" && i + 1 < words.size()) {
            stride = std::atol(words[++i].c_str());
        } else if (words[i] == "--set" && i + 1 < words.size()) {
            sets.push_back(words[++i]);
        } else if (words[i].rfind("--", 0) != 0 && path.empty()) {
            path = words[i];
        } else {
            path.clear();
            break;
        }
    }
    if (path.empty() || stride < 1) {
        std::fprintf(stderr, "usage: logic_bench PARAMS [--sweep [--stride CODES]] [--set KEY=VALUE]...\n");
        return 2;
    }
    try {
        Params params(numeric_keys, text_keys, optional_keys);
        params.load(path);
        for (const std::string& assignment : sets) params.set(assignment, "--set");
        params.require_all();
        Bench bench(params);
        bench.print_codes();
        if (sweeping) {
            bench.sweep(stride);
        } else {
            bench.run_all();
            if (!std::isnan(bench.lol_periods)) std::printf("lol_periods = %.1f\n", bench.lol_periods);
        }
        std::printf("failures = %d\n", bench.failures());
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
        return 1;
    }
}
