#include "loop.hpp"

#include "Vadpll_ctrl.h"
#include "verilated.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <deque>
#include <memory>
#include <queue>
#include <random>
#include <sstream>
#include <stdexcept>

namespace fantail {

namespace {

enum class Kind { reference_rise, reference_fall, feedback_rise, feedback_fall, codes };

struct Event {
    double time;
    long sequence;
    Kind kind;
    int coarse = 0;
    int fine = 0;
    int i1 = 0;
    long period = 0;
};

struct Later {
    bool operator()(const Event& a, const Event& b) const {
        return a.time != b.time ? a.time > b.time : a.sequence > b.sequence;
    }
};

// one sample a period of a process with density k/f (two-sided) from 1 kHz up to a quarter of
// the rate, as a sum of first-order processes with two poles a decade
std::vector<double> flicker(double k, double rate, long count, std::mt19937_64& engine) {
    std::vector<double> out(static_cast<std::size_t>(count), 0.0);
    if (k == 0.0) return out;
    std::normal_distribution<double> normal(0.0, 1.0);
    const double ratio = std::sqrt(10.0);
    const double variance = 2.0 * k * std::log(ratio);
    for (double pole = 1e3; pole <= 0.25 * rate; pole *= ratio) {
        double a = std::exp(-2.0 * M_PI * pole / rate);
        double x = std::sqrt(variance) * normal(engine);
        double drive = std::sqrt(variance * (1.0 - a * a));
        for (double& value : out) {
            value += x;
            x = a * x + drive * normal(engine);
        }
    }
    return out;
}

std::vector<double> white(double rms, long count, std::mt19937_64& engine) {
    std::vector<double> out(static_cast<std::size_t>(count), 0.0);
    if (rms == 0.0) return out;
    std::normal_distribution<double> normal(0.0, rms);
    for (double& value : out) value = normal(engine);
    return out;
}

class Simulation {
public:
    explicit Simulation(const LoopSettings& settings);
    LoopRun run();

private:
    double rise_time(long period) const;
    void schedule(Event event);
    void evaluate(double time);
    void on_dco_edge(double time);
    void output_edge(double time);
    void first_cell_edge();
    void capture(long period, double time);
    void bench_edge(long period, double time);

    const LoopSettings& settings_;
    DcoLaw law_;
    double ref_period_;
    long last_period_;

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vadpll_ctrl> logic_;
    std::priority_queue<Event, std::vector<Event>, Later> queue_;
    long sequence_ = 0;

    Oscillator dco_;
    int requested_coarse_ = -1, requested_fine_ = -1, requested_i1_ = -1;
    int applied_fine_ = 0, applied_coarse_ = 0, applied_i1_ = 0;

    int dither_ = 0;
    bool held_ = false;
    int countdown_ = 0;
    int cycle_ = 0;
    int modulus_ = 32;
    bool feedback_ = false;
    std::deque<double> feedback_edges_;
    RippleCounter counter_;

    bool last_div_rst_ = false;
    bool last_lock_ = false;
    bool last_lol_ = false;
    bool bench_rst_n_ = true;
    double dco_offset_ = 0.0;
    bool last_cnt_en_ = false;
    double window_start_ = 0.0;
    bool window_pending_ = false;
    CountWindow pending_{};

    std::size_t next_start_write_ = 0;
    std::size_t next_lock_write_ = 0;
    long write_period_ = -1;

    // noise a reference period, drawn before the run
    bool dco_noisy_ = false;
    std::vector<double> dco_noise_, ref_noise_, tdc_noise_, divider_noise_;
    double dco_drift_ = 0.0;
    long dco_edges_ = 0;

    LoopRun result_;
};

Simulation::Simulation(const LoopSettings& settings)
    : settings_(settings),
      law_(settings.dco),
      ref_period_(1.0 / settings.ref_frequency),
      last_period_(settings.run_periods - 1),
      context_(std::make_unique<VerilatedContext>()),
      logic_(std::make_unique<Vadpll_ctrl>(context_.get())),
      dco_(settings.dco.frequency, 0.0, 0.0) {
    // each source from its own seed, so that one source alone draws the same numbers as in a
    // run with all of them
    const NoiseSettings& noise = settings.noise;
    long count = settings.run_periods + 1;
    double rate = settings.ref_frequency;
    std::mt19937_64 dco_engine(noise.seed), ref_engine(noise.seed + 1), tdc_engine(noise.seed + 2),
        divider_engine(noise.seed + 3);
    dco_noise_ = flicker(noise.dco_flicker, rate, count, dco_engine);
    std::vector<double> dco_white = white(std::sqrt(noise.dco_white * rate), count, dco_engine);
    ref_noise_ = flicker(noise.ref_flicker, rate, count, ref_engine);
    std::vector<double> ref_white = white(std::sqrt(noise.ref_floor * rate), count, ref_engine);
    for (long k = 0; k < count; ++k) {
        dco_noise_[k] += dco_white[k];
        ref_noise_[k] = (ref_noise_[k] + ref_white[k]) / (2.0 * M_PI * rate);
    }
    tdc_noise_ = white(noise.tdc_rms, count, tdc_engine);
    divider_noise_ = white(noise.divider_rms, count, divider_engine);
    for (long k = 0; k < std::min(noise.start_period, count); ++k)
        dco_noise_[k] = ref_noise_[k] = tdc_noise_[k] = divider_noise_[k] = 0.0;
    dco_noisy_ = noise.dco_white != 0.0 || noise.dco_flicker != 0.0;
}

double Simulation::rise_time(long period) const {
    double time = static_cast<double>(period) * ref_period_ + ref_noise_[period];
    if (settings_.step_period >= 0 && period >= settings_.step_period) time += settings_.step;
    return time;
}

void Simulation::schedule(Event event) {
    event.sequence = sequence_++;
    queue_.push(event);
}

void Simulation::evaluate(double time) {
    logic_->count = counter_.value();
    logic_->fb = feedback_;
    logic_->eval();

    // code changes, the fine code as the cells that the group outputs switch in
    int fine = fine_cells(logic_->fine_groups);
    if (logic_->coarse != requested_coarse_ || fine != requested_fine_ ||
        logic_->i1 != requested_i1_) {
        requested_coarse_ = logic_->coarse;
        requested_fine_ = fine;
        requested_i1_ = logic_->i1;
        Event event{time + settings_.code_delay, 0, Kind::codes};
        event.coarse = requested_coarse_;
        event.fine = requested_fine_;
        event.i1 = requested_i1_;
        schedule(event);
    }

    // divider reset
    bool div_rst = logic_->div_rst;
    if (div_rst && !last_div_rst_) {
        held_ = true;
        countdown_ = 0;
        cycle_ = 0;
    } else if (!div_rst && last_div_rst_) {
        held_ = false;
        countdown_ = settings_.release_cycles;
    }
    last_div_rst_ = div_rst;

    // self-test window
    if (logic_->cnt_clr) counter_.clear();
    bool cnt_en = logic_->cnt_en;
    if (cnt_en && !last_cnt_en_) window_start_ = time;
    if (!cnt_en && last_cnt_en_) {
        pending_.end = time;
        pending_.periods = std::lround((time - window_start_) / ref_period_);
        window_pending_ = true;
    }
    last_cnt_en_ = cnt_en;

    // lock and the writes that follow it
    bool lock = logic_->lock;
    if (lock && !last_lock_) {
        result_.lock_rises.push_back(time);
        if (write_period_ < 0)
            write_period_ = std::lround(time / ref_period_) + settings_.write_delay_periods;
    }
    last_lock_ = lock;

    bool lol = logic_->lol;
    if (lol && !last_lol_) result_.lol_rises.push_back(time);
    last_lol_ = lol;
}

void Simulation::first_cell_edge() {
    counter_.clock(logic_->cnt_en);
    if (logic_->cnt_clr) counter_.clear();
}

void Simulation::output_edge(double time) {
    cycle_ = 0;
    if (settings_.sample_cycle == 0) modulus_ = divider_modulus(logic_->p, logic_->ext);
    long period = std::lround(time / ref_period_);
    double noise = period >= 0 && period < static_cast<long>(divider_noise_.size()) ? divider_noise_[period] : 0.0;
    schedule({time + settings_.divider_delay + noise, 0, Kind::feedback_rise});
    first_cell_edge();
}

void Simulation::on_dco_edge(double time) {
    if (held_) return;
    if (countdown_ > 0) {
        if (--countdown_ == 0) output_edge(time);
        return;
    }

    ++cycle_;
    if (cycle_ == settings_.sample_cycle) modulus_ = divider_modulus(logic_->p, logic_->ext);
    if (cycle_ >= modulus_) {
        output_edge(time);
        return;
    }
    if (cycle_ % 2 == 0 && cycle_ <= modulus_ - 2) first_cell_edge();
    if (cycle_ == modulus_ / 2) schedule({time + settings_.divider_delay, 0, Kind::feedback_fall});
}

void Simulation::capture(long period, double time) {
    double reference = rise_time(period);
    double start = reference + dither_ * settings_.dither_step + tdc_noise_[period];
    double armed = reference - settings_.tdc_rearm;
    while (!feedback_edges_.empty() && feedback_edges_.front() < reference - ref_period_)
        feedback_edges_.pop_front();

    // an edge inside the reset window is lost, so the next capture sees either the
    // following edge or none at all, and none reads as full-scale late
    double delay = INFINITY;
    double nearest = NAN;
    for (double edge : feedback_edges_) {
        if (edge >= armed && edge <= time && std::isinf(delay)) delay = edge - start;
        if (std::fabs(edge - reference) < 0.5 * ref_period_ &&
            (std::isnan(nearest) || std::fabs(edge - reference) < std::fabs(nearest)))
            nearest = edge - reference;
    }
    std::uint64_t word = tdc_word(settings_.tdc, delay);

    logic_->tdc_q = word;
    logic_->clk_ref = 0;
    evaluate(time);

    result_.periods.push_back({reference, ones(word) - 16, dither_, applied_coarse_, applied_fine_,
                               applied_i1_, static_cast<bool>(logic_->lock), nearest});
}

void Simulation::bench_edge(long period, double time) {
    BenchPort port{};
    port.period = period;
    port.time = time;
    port.rdata = logic_->rdata;
    port.coarse = logic_->coarse;
    port.fine = static_cast<unsigned>(fine_cells(logic_->fine_groups));
    port.i1 = logic_->i1;
    port.dither = logic_->dither;
    port.div_rst = logic_->div_rst;
    port.lock = logic_->lock;
    port.lol = logic_->lol;
    port.calfail = logic_->calfail;
    port.rst_n = period >= settings_.reset_periods && bench_rst_n_;
    port.we = logic_->we;
    port.addr = logic_->addr;
    port.wdata = logic_->wdata;
    port.dco_offset = dco_offset_;

    settings_.on_rise(port);

    if (period >= settings_.reset_periods) {
        bench_rst_n_ = port.rst_n;
        logic_->rst_n = port.rst_n;
    }
    logic_->we = port.we;
    logic_->addr = port.addr & 15u;
    logic_->wdata = port.wdata & 255u;
    if (port.dco_offset != dco_offset_) {
        dco_offset_ = port.dco_offset;
        dco_.retune(time, law_.frequency(applied_coarse_, applied_fine_, applied_i1_) + dco_offset_ + dco_drift_);
    }
}

LoopRun Simulation::run() {
    logic_->clk_ref = 0;
    logic_->we = 0;
    logic_->addr = 0;
    logic_->wdata = 0;
    logic_->tdc_q = 0;

    // drive a falling edge on rst_n so that an asynchronous reset acts before the first clock
    logic_->rst_n = 1;
    logic_->eval();
    logic_->rst_n = 0;
    evaluate(0.0);

    applied_coarse_ = requested_coarse_;
    applied_fine_ = requested_fine_;
    applied_i1_ = requested_i1_;
    dco_ = Oscillator(law_.frequency(applied_coarse_, applied_fine_, applied_i1_), 0.0, 0.0);
    queue_ = {};
    result_.codes.push_back({0.0, applied_coarse_, applied_fine_, applied_i1_});
    if (!held_) {
        cycle_ = settings_.initial_cycle;
        modulus_ = divider_modulus(logic_->p, logic_->ext);
    }

    // reference edges
    for (long period = 0; period <= last_period_; ++period) {
        if (period >= settings_.gap_start && period < settings_.gap_start + settings_.gap_periods)
            continue;
        Event rise{rise_time(period), 0, Kind::reference_rise};
        Event fall{rise_time(period) + 0.5 * ref_period_, 0, Kind::reference_fall};
        rise.period = fall.period = period;
        schedule(rise);
        schedule(fall);
    }

    // event loop, DCO edges first on a tie
    while (!queue_.empty()) {
        double edge = settings_.dco_dead ? INFINITY : dco_.next_edge();
        if (edge <= queue_.top().time) {
            dco_.take_edge();
            ++dco_edges_;
            on_dco_edge(edge);
            continue;
        }

        Event event = queue_.top();
        queue_.pop();
        dco_.advance(event.time);

        switch (event.kind) {
        case Kind::reference_rise: {
            long period = event.period;
            double ideal = static_cast<double>(period) * ref_period_;
            result_.dco_cycles.push_back(dco_edges_ + dco_.phase() - (event.time - ideal) * dco_.frequency());
            if (dco_noisy_) {
                dco_drift_ = dco_noise_[period];
                dco_.retune(event.time, law_.frequency(applied_coarse_, applied_fine_, applied_i1_) + dco_offset_ + dco_drift_);
            }
            if (period == settings_.reset_periods) {
                logic_->rst_n = bench_rst_n_;
                result_.release_time = event.time;
            }
            if (window_pending_) {
                pending_.count = counter_.value();
                pending_.modulus = modulus_;
                pending_.lock = logic_->lock;
                result_.windows.push_back(pending_);
                window_pending_ = false;
            }

            // one register write a period, sampled on the next falling edge
            logic_->we = 0;
            const RegisterWrite* write = nullptr;
            if (period >= settings_.reset_periods + settings_.write_delay_periods &&
                next_start_write_ < settings_.writes_at_start.size())
                write = &settings_.writes_at_start[next_start_write_++];
            else if (write_period_ >= 0 && period >= write_period_ &&
                     next_lock_write_ < settings_.writes_after_lock.size())
                write = &settings_.writes_after_lock[next_lock_write_++];
            if (write) {
                logic_->addr = write->address;
                logic_->wdata = write->data;
                logic_->we = 1;
            }
            if (settings_.on_rise) bench_edge(period, event.time);
            logic_->clk_ref = 1;
            evaluate(event.time);

            // the dither code set at the last falling edge delays this tdc start
            dither_ = logic_->dither;
            break;
        }
        case Kind::reference_fall:
            capture(event.period, event.time);
            break;
        case Kind::feedback_rise:
            feedback_ = true;
            feedback_edges_.push_back(event.time);
            evaluate(event.time);
            break;
        case Kind::feedback_fall:
            feedback_ = false;
            evaluate(event.time);
            break;
        case Kind::codes:
            applied_coarse_ = event.coarse;
            applied_fine_ = event.fine;
            applied_i1_ = event.i1;
            dco_.retune(event.time, law_.frequency(event.coarse, event.fine, event.i1) + dco_offset_ + dco_drift_);
            result_.codes.push_back({event.time, event.coarse, event.fine, event.i1});
            break;
        }
        if (event.period == last_period_ && event.kind == Kind::reference_fall) break;
    }

    result_.final_frequency = dco_.frequency();
    result_.final_modulus = modulus_;
    result_.lol = logic_->lol;
    result_.calfail = logic_->calfail;
    logic_->final();
    return result_;
}

}  // namespace

LoopRun simulate(const LoopSettings& settings) {
    if (!(settings.ref_frequency > 0)) throw std::invalid_argument("reference frequency must be positive");
    if (settings.run_periods <= settings.reset_periods)
        throw std::invalid_argument("run_periods must exceed reset_periods");
    if (settings.reset_periods < 1) throw std::invalid_argument("reset_periods must be at least 1");
    if (settings.sample_cycle < 0 || settings.sample_cycle > 7)
        throw std::invalid_argument("div_sample_cycle must be 0 to 7");
    if (settings.release_cycles < 1) throw std::invalid_argument("div_release_cycles must be at least 1");
    if (settings.initial_cycle < 0 || settings.initial_cycle > 15)
        throw std::invalid_argument("div_initial_cycle must be 0 to 15");
    if (!(settings.tdc.step > 0)) throw std::invalid_argument("tdc_step_ps must be positive");
    if (settings.code_delay < 0 || settings.divider_delay < 0 || settings.tdc_rearm < 0)
        throw std::invalid_argument("delays must not be negative");
    if (settings.tdc_rearm >= 0.5 / settings.ref_frequency - 0.5e-9)
        throw std::invalid_argument("tdc_rearm_ps leaves no reset window");

    Simulation simulation(settings);
    return simulation.run();
}

std::vector<RegisterWrite> parse_writes(const std::string& text) {
    std::vector<RegisterWrite> writes;
    if (text == "none") return writes;
    std::istringstream stream(text);
    std::string item;
    while (stream >> item) {
        auto colon = item.find(':');
        if (colon == std::string::npos) throw std::invalid_argument("write '" + item + "' is not ADDR:DATA");
        std::string address = item.substr(0, colon), data = item.substr(colon + 1);
        char* end = nullptr;
        unsigned long a = std::strtoul(address.c_str(), &end, 0);
        bool bad = address.empty() || *end != '\0';
        unsigned long d = std::strtoul(data.c_str(), &end, 0);
        bad = bad || data.empty() || *end != '\0' || a > 15 || d > 255;
        if (bad) throw std::invalid_argument("write '" + item + "' needs ADDR 0-15 and DATA 0-255");
        writes.push_back({static_cast<unsigned>(a), static_cast<unsigned>(d)});
    }
    if (writes.empty()) throw std::invalid_argument("no register write in '" + text + "' (use none)");
    return writes;
}

}  // namespace fantail
