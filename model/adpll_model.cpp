#include "loop.hpp"
#include "measure.hpp"
#include "noise_transfer.hpp"
#include "params.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <string>
#include <vector>

using namespace fantail;

namespace {

const char* usage =
    "usage: adpll_model PARAMS [--trace FILE] [--step-out FILE] [--no-small-signal] [--jitter] [--set KEY=VALUE]...\n"
    "       adpll_model --small-signal --alpha A --rho R --latency L [--ref-hz F]\n"
    "       adpll_model --noise-parts --alpha A --rho R --latency L --ref-hz F --ndiv N --tdc-step-ps D\n"
    "                   --fine-step-hz S [--set KEY=VALUE]... [--table FILE]\n";

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

const std::set<std::string> numeric_keys{
    "ref_freq_hz",       "ref_step_ps",       "ref_step_period",    "reset_periods",
    "run_periods",       "dco_freq_hz",       "dco_coarse_ref",     "dco_fine_ref",
    "dco_i1_ref",        "dco_i1_offset",     "dco_coarse_step_hz", "dco_kdco_hz",
    "dco_fine_range_hz", "dco_i1_exponent",   "dco_i1_shift_hz",    "dco_i1_shift_curve_hz",
    "dco_range_coarse_slope", "dco_code_delay_ps", "dco_dead",        "div_sample_cycle",
    "div_release_cycles", "div_delay_ps",     "div_initial_cycle",  "tdc_step_ps",
    "tdc_offset_ps",     "tdc_rearm_ps",      "tdc_dither_step_ps",      "lock_periods",       "lock_bound",
    "write_delay_periods", "loop_kp",         "loop_ki",            "loop_latency_periods",
    "noise_seed",        "noise_start_period", "dco_fm_white_hz2_per_hz", "dco_fm_flicker_hz2", "ref_pm_floor_rad2_per_hz",
    "ref_pm_flicker_rad2", "tdc_noise_ps",    "div_noise_ps"};

const std::set<std::string> text_keys{"writes_at_start", "writes_after_lock", "dco_fine_table"};
const std::set<std::string> optional_keys{"dco_fine_table", "noise_seed", "noise_start_period", "dco_fm_white_hz2_per_hz",
                                          "dco_fm_flicker_hz2", "ref_pm_floor_rad2_per_hz",
                                          "ref_pm_flicker_rad2", "tdc_noise_ps", "div_noise_ps"};

double optional_number(const Params& params, const std::string& key) {
    return params.has(key) ? params.number(key) : 0.0;
}

void print(const char* name, double value) {
    if (std::isnan(value))
        std::printf("%s = nan\n", name);
    else
        std::printf("%s = %.10g\n", name, value);
}

LoopSettings settings_from(const Params& params) {
    LoopSettings settings{};
    settings.ref_frequency = params.number("ref_freq_hz");
    settings.step = params.number("ref_step_ps") * 1e-12;
    settings.step_period = params.integer("ref_step_period");
    settings.reset_periods = params.integer("reset_periods");
    settings.run_periods = params.integer("run_periods");

    settings.dco = {params.number("dco_freq_hz"),       params.number("dco_coarse_ref"),
                    params.number("dco_fine_ref"),      params.number("dco_i1_ref"),
                    params.number("dco_i1_offset"),     params.number("dco_coarse_step_hz"),
                    params.number("dco_kdco_hz"),       params.number("dco_fine_range_hz"),
                    params.number("dco_i1_exponent"),   params.number("dco_i1_shift_hz"),
                    params.number("dco_i1_shift_curve_hz"), params.number("dco_range_coarse_slope")};
    if (params.has("dco_fine_table")) settings.dco.fine_table = parse_fine_table(params.text("dco_fine_table"));
    settings.code_delay = params.number("dco_code_delay_ps") * 1e-12;
    long dead = params.integer("dco_dead");
    if (dead != 0 && dead != 1) throw ParamError("dco_dead must be 0 or 1");
    settings.dco_dead = dead == 1;

    settings.sample_cycle = static_cast<int>(params.integer("div_sample_cycle"));
    settings.release_cycles = static_cast<int>(params.integer("div_release_cycles"));
    settings.divider_delay = params.number("div_delay_ps") * 1e-12;
    settings.initial_cycle = static_cast<int>(params.integer("div_initial_cycle"));

    settings.tdc = {params.number("tdc_step_ps") * 1e-12, params.number("tdc_offset_ps") * 1e-12};
    settings.tdc_rearm = params.number("tdc_rearm_ps") * 1e-12;
    settings.dither_step = params.number("tdc_dither_step_ps") * 1e-12;

    settings.writes_at_start = parse_writes(params.text("writes_at_start"));
    settings.writes_after_lock = parse_writes(params.text("writes_after_lock"));
    settings.write_delay_periods = params.integer("write_delay_periods");

    NoiseSettings& noise = settings.noise;
    if (params.has("noise_seed")) noise.seed = static_cast<unsigned long>(params.integer("noise_seed"));
    noise.start_period = static_cast<long>(optional_number(params, "noise_start_period"));
    noise.dco_white = optional_number(params, "dco_fm_white_hz2_per_hz");
    noise.dco_flicker = optional_number(params, "dco_fm_flicker_hz2");
    noise.ref_floor = optional_number(params, "ref_pm_floor_rad2_per_hz");
    noise.ref_flicker = optional_number(params, "ref_pm_flicker_rad2");
    noise.tdc_rms = optional_number(params, "tdc_noise_ps") * 1e-12;
    noise.divider_rms = optional_number(params, "div_noise_ps") * 1e-12;
    for (double value : {noise.dco_white, noise.dco_flicker, noise.ref_floor, noise.ref_flicker, noise.tdc_rms,
                         noise.divider_rms})
        if (!(value >= 0)) throw ParamError("noise parameters must not be negative");
    return settings;
}

// Reads the result register over a run's last periods: the control register first, then page 1
// and the result, and the control register back as it was, so the divider setting never moves.
// Only a run without writes after lock takes it, so no write of the run's own falls on page 1.
class ResultReader {
public:
    explicit ResultReader(long run_periods) : first_(run_periods - 6) {}

    void step(BenchPort& port) {
        switch (port.period - first_) {
        case 0:
            port.addr = control_register;
            port.we = false;
            break;
        case 1:
            control_ = port.rdata;
            port.addr = control_register;
            port.wdata = control_ | page_bit;
            port.we = true;
            break;
        case 2:
            port.addr = result_register;
            port.we = false;
            break;
        case 3:
            result_ = static_cast<int>(port.rdata);
            port.addr = control_register;
            port.wdata = control_;
            port.we = true;
            break;
        default:
            break;
        }
    }

    int result() const { return result_; }

private:
    static constexpr unsigned control_register = 0, result_register = 9, page_bit = 0x80;
    long first_;
    unsigned control_ = 0;
    int result_ = -1;
};

void write_trace(const std::string& path, const LoopRun& run) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write " + path);
    out << "# time_s e fine lock fb_minus_ref_ps\n";
    char line[128];
    for (const PeriodLog& period : run.periods) {
        if (std::isnan(period.feedback_minus_reference))
            std::snprintf(line, sizeof line, "%.12e %d %d %d nan\n", period.time, period.error,
                          period.fine, period.lock ? 1 : 0);
        else
            std::snprintf(line, sizeof line, "%.12e %d %d %d %.4f\n", period.time, period.error,
                          period.fine, period.lock ? 1 : 0, period.feedback_minus_reference * 1e12);
        out << line;
    }
}

// time from period from until |e| stays within the bound up to period to
double settle_time(const LoopRun& run, std::size_t from, std::size_t to, int bound) {
    std::size_t last_bad = from;
    bool any_bad = false;
    for (std::size_t k = from; k < to; ++k) {
        if (std::abs(run.periods[k].error) > bound) {
            last_bad = k;
            any_bad = true;
        }
    }
    if (!any_bad) return 0.0;
    if (last_bad + 1 >= to) return NAN;
    return run.periods[last_bad + 1].time - run.periods[from].time;
}

void report_step(const LoopRun& run, const LoopSettings& settings, const Params& params,
                 const std::string& step_out) {
    std::size_t step = static_cast<std::size_t>(settings.step_period);
    const std::size_t baseline_periods = 16;
    if (step < baseline_periods || step + 2 >= run.periods.size())
        throw std::runtime_error("ref_step_period leaves no room for the baseline or the response");

    double baseline = 0.0;
    for (std::size_t k = step - baseline_periods; k < step; ++k)
        baseline += run.periods[k].feedback_minus_reference / baseline_periods;
    if (std::isnan(baseline)) {
        for (const char* name : {"step_periods", "step_first_ps", "step_overshoot_pct", "step_settle_us",
                                 "step_latency_periods"})
            print(name, NAN);
        return;
    }

    std::vector<double> response;
    for (std::size_t k = step; k < run.periods.size(); ++k) {
        double value = run.periods[k].feedback_minus_reference;
        if (std::isnan(value)) break;
        response.push_back(value - baseline);
    }

    if (!step_out.empty()) {
        std::ofstream out(step_out);
        if (!out) throw std::runtime_error("cannot write " + step_out);
        out << "# period time_s phase_error_ps\n";
        char line[96];
        for (std::size_t k = 0; k < response.size(); ++k) {
            std::snprintf(line, sizeof line, "%zu %.12e %.4f\n", k, run.periods[step + k].time,
                          response[k] * 1e12);
            out << line;
        }
    }

    // the reference moves by +step, so the feedback phase relative to it starts at -step;
    // undershoot is the response crossing to the other side of zero
    double worst = 0.0;
    for (double value : response) worst = std::max(worst, value / settings.step);
    print("step_periods", static_cast<double>(response.size()));
    print("step_first_ps", response.empty() ? NAN : response.front() * 1e12);
    print("step_overshoot_pct", worst * 100.0);
    print("step_settle_us", settle_time(run, step, run.periods.size(),
                                            static_cast<int>(params.integer("lock_bound"))) * 1e6);

    double start = run.periods[step].time;
    double kick = 0.5 * params.number("loop_kp") * std::fabs(settings.step) / settings.tdc.step;
    double latency = NAN;
    for (std::size_t i = 1; i < run.codes.size(); ++i) {
        if (run.codes[i].time > start && std::abs(run.codes[i].fine - run.codes[i - 1].fine) >= kick) {
            latency = (run.codes[i].time - start) * settings.ref_frequency;
            break;
        }
    }
    print("step_latency_periods", latency);

    // closed loop from the step response
    std::vector<double> impulse;
    for (std::size_t k = 0; k < response.size(); ++k) {
        double previous = k == 0 ? -settings.step : response[k - 1];
        impulse.push_back((response[k] - previous) / settings.step);
    }
    if (impulse.size() >= 64) {
        LoopResponse measured = response_from_impulse(impulse, settings.ref_frequency);
        print("bw_step_mhz", measured.bandwidth * 1e-6);
        print("peaking_step_db", measured.peaking_db);
    }
}

// phase of the dco against an ideal clock at N times the reference, from the last lock rise
// plus a settling margin to the end of the run
void report_jitter(const LoopRun& run, const LoopSettings& settings) {
    const JitterBand band{10e3, 60e6, 16384};
    const long margin = 2000;
    if (run.lock_rises.empty()) throw std::runtime_error("no lock, so no jitter record");
    long first = std::max(std::lround(run.lock_rises.back() * settings.ref_frequency), settings.noise.start_period) + margin;
    if (first < 0 || first >= static_cast<long>(run.dco_cycles.size()))
        throw std::runtime_error("lock comes too late for a jitter record");
    double output = settings.ref_frequency * run.final_modulus;
    std::vector<double> phase;
    for (std::size_t k = static_cast<std::size_t>(first); k < run.dco_cycles.size(); ++k)
        phase.push_back(run.dco_cycles[k] / output - static_cast<double>(k) / settings.ref_frequency);
    print("jitter_record_us", phase.size() / settings.ref_frequency * 1e6);
    print("jitter_ps", integrated_jitter(phase, settings.ref_frequency, band) * 1e12);
}

int run_model(const std::string& path, const std::vector<std::string>& sets,
              const std::string& trace, const std::string& step_out, bool small_signal, bool jitter) {
    Params params(numeric_keys, text_keys, optional_keys);
    params.load(path);
    for (const std::string& assignment : sets) params.set(assignment, "--set");
    params.require_all();

    LoopSettings settings = settings_from(params);
    ResultReader reader(settings.run_periods);
    if (settings.writes_after_lock.empty())
        settings.on_rise = [&reader](BenchPort& port) { reader.step(port); };
    LoopRun run = simulate(settings);
    if (!trace.empty()) write_trace(trace, run);

    std::vector<PeriodRecord> records;
    for (const PeriodLog& period : run.periods)
        records.push_back({period.time, period.error, period.fine, period.lock,
                           period.feedback_minus_reference});
    LockCriteria criteria{static_cast<std::size_t>(params.integer("lock_periods")),
                          static_cast<int>(params.integer("lock_bound")),
                          1.0 / run.final_frequency};
    print("locked", lock_decision(records, criteria) ? 1 : 0);
    print("lock_us", run.lock_rises.empty() ? NAN : (run.lock_rises.back() - run.release_time) * 1e6);
    bool stepped = settings.step_period >= 0 && settings.step != 0.0;
    std::size_t settle_end = stepped ? static_cast<std::size_t>(settings.step_period) : run.periods.size();
    print("settle_us", settle_time(run, static_cast<std::size_t>(settings.reset_periods),
                                   std::min(settle_end, run.periods.size()), criteria.error_bound) * 1e6);
    double lock_point = 0.0;
    std::size_t tail = std::min(criteria.periods, run.periods.size());
    for (std::size_t k = run.periods.size() - tail; k < run.periods.size(); ++k)
        lock_point += run.periods[k].feedback_minus_reference / static_cast<double>(tail);
    print("fb_minus_ref_ps", lock_point * 1e12);
    print("lol", run.lol ? 1 : 0);
    print("calfail", run.calfail ? 1 : 0);
    print("final_coarse", run.periods.back().coarse);
    print("final_fine", run.periods.back().fine);
    print("final_i1", run.periods.back().i1);
    print("final_freq_mhz", run.final_frequency * 1e-6);
    print("retrims", reader.result() < 0 ? NAN : reader.result() & 3);
    print("calfail_cause", reader.result() < 0 ? NAN : reader.result() >> 4);

    // self-test
    const CountWindow* window = nullptr;
    for (const CountWindow& candidate : run.windows)
        if (candidate.lock) window = &candidate;
    print("count_windows", static_cast<double>(run.windows.size()));
    if (window) {
        print("count", window->count);
        print("count_window", static_cast<double>(window->periods));
        print("count_error", static_cast<double>(count_error(window->count, window->periods, window->modulus)));
    } else {
        print("count_error", NAN);
    }

    if (stepped) report_step(run, settings, params, step_out);
    if (jitter) report_jitter(run, settings);
    if (!small_signal) return 0;

    // small-signal check
    double gain = settings.dco.kdco / settings.tdc.step;
    double scale = settings.dco.frequency * settings.ref_frequency;
    double alpha = params.number("loop_kp") * gain / scale;
    double rho = params.number("loop_ki") * gain / scale;
    LoopResponse response = response_from_impulse(
        linear_impulse(alpha, rho, params.number("loop_latency_periods"), 20000), settings.ref_frequency);
    print("alpha", alpha);
    print("rho", rho);
    print("bw_mhz", response.bandwidth * 1e-6);
    print("peaking_db", response.peaking_db);
    return 0;
}

int run_small_signal(const std::vector<std::string>& words) {
    double alpha = NAN, rho = NAN, latency = NAN, ref = 120e6;
    for (std::size_t i = 0; i < words.size(); ++i) {
        if (i + 1 >= words.size()) throw UsageError("option " + words[i] + " needs a value");
        double value = parse_number(words[i + 1]);
        if (words[i] == "--alpha") alpha = value;
        else if (words[i] == "--rho") rho = value;
        else if (words[i] == "--latency") latency = value;
        else if (words[i] == "--ref-hz") ref = value;
        else throw UsageError("unknown option " + words[i]);
        ++i;
    }
    if (std::isnan(alpha) || std::isnan(rho) || std::isnan(latency))
        throw UsageError("--small-signal needs --alpha, --rho and --latency");
    LoopResponse response = response_from_impulse(linear_impulse(alpha, rho, latency, 20000), ref);
    print("bw_mhz", response.bandwidth * 1e-6);
    print("peaking_db", response.peaking_db);
    return 0;
}

const std::set<std::string> noise_keys{"dco_fm_white_hz2_per_hz", "dco_fm_flicker_hz2", "ref_pm_floor_rad2_per_hz",
                                       "ref_pm_flicker_rad2",     "tdc_noise_ps",       "div_noise_ps"};

void write_noise_table(const std::string& path, const NoiseTransfer& transfer, double low, double high) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write " + path);
    out << "offset_hz free_dco_dbc";
    for (NoiseSource source : noise_sources()) out << ' ' << source_name(source) << "_dbc";
    out << " total_dbc\n";

    // a source that is off has no level and reads nan
    auto level = [&](double density) {
        char text[32];
        if (density > 0) std::snprintf(text, sizeof text, " %.3f", transfer.phase_noise_dbc(density));
        else std::snprintf(text, sizeof text, " nan");
        return std::string(text);
    };
    const int per_decade = 20;
    int rows = static_cast<int>(std::ceil(per_decade * std::log10(high / low)));
    for (int i = 0; i <= rows; ++i) {
        double offset = i == rows ? high : low * std::pow(10.0, static_cast<double>(i) / per_decade);
        char text[32];
        std::snprintf(text, sizeof text, "%.6g", offset);
        out << text << level(transfer.free_running_density(offset));
        for (NoiseSource source : noise_sources()) out << level(transfer.density(source, offset));
        out << level(transfer.total_density(offset)) << '\n';
    }
    if (!out) throw std::runtime_error("cannot write " + path);
}

int run_noise_parts(const std::vector<std::string>& words) {
    double alpha = NAN, rho = NAN, latency = NAN, ref = NAN, ndiv = NAN, tdc_step = NAN, fine_step = NAN;
    std::string table;
    Params params(noise_keys, {}, noise_keys);
    for (std::size_t i = 0; i < words.size(); ++i) {
        if (i + 1 >= words.size()) throw UsageError("option " + words[i] + " needs a value");
        const std::string& word = words[i];
        const std::string& value = words[++i];
        if (word == "--set") params.set(value, "--set");
        else if (word == "--table") table = value;
        else if (word == "--alpha") alpha = parse_number(value);
        else if (word == "--rho") rho = parse_number(value);
        else if (word == "--latency") latency = parse_number(value);
        else if (word == "--ref-hz") ref = parse_number(value);
        else if (word == "--ndiv") ndiv = parse_number(value);
        else if (word == "--tdc-step-ps") tdc_step = parse_number(value);
        else if (word == "--fine-step-hz") fine_step = parse_number(value);
        else throw UsageError("unknown option " + word);
    }
    for (double value : {alpha, rho, latency, ref, ndiv, tdc_step, fine_step})
        if (std::isnan(value))
            throw UsageError("--noise-parts needs --alpha, --rho, --latency, --ref-hz, --ndiv, --tdc-step-ps and --fine-step-hz");
    if (ndiv != std::floor(ndiv) || ndiv < 1 || ndiv > 1e6) throw UsageError("--ndiv must be a whole number from 1");
    if (!(tdc_step > 0)) throw UsageError("--tdc-step-ps must be positive");

    NoiseDensities noise;
    noise.dco_white = optional_number(params, "dco_fm_white_hz2_per_hz");
    noise.dco_flicker = optional_number(params, "dco_fm_flicker_hz2");
    noise.ref_floor = optional_number(params, "ref_pm_floor_rad2_per_hz");
    noise.ref_flicker = optional_number(params, "ref_pm_flicker_rad2");
    noise.tdc_rms = optional_number(params, "tdc_noise_ps") * 1e-12;
    noise.divider_rms = optional_number(params, "div_noise_ps") * 1e-12;
    noise.tdc_step = tdc_step * 1e-12;
    noise.fine_step = fine_step;
    NoiseTransfer transfer({alpha, rho, latency, ref, static_cast<int>(ndiv)}, noise);

    // the band of the time-domain jitter figure
    const double low = 10e3, high = 60e6;
    for (NoiseSource source : noise_sources())
        print(("linear_" + source_name(source) + "_ps").c_str(), transfer.jitter(source, low, high) * 1e12);
    print("linear_total_ps", transfer.total_jitter(low, high) * 1e12);
    if (!table.empty()) write_noise_table(table, transfer, low, high);
    return 0;
}

}  // namespace

// the logic bench includes this file for its parameter handling and brings its own main
#ifndef ADPLL_MODEL_NO_MAIN
int main(int argc, char** argv) {
    try {
        std::vector<std::string> words(argv + 1, argv + argc);
        if (!words.empty() && words[0] == "--small-signal")
            return run_small_signal(std::vector<std::string>(words.begin() + 1, words.end()));
        if (!words.empty() && words[0] == "--noise-parts")
            return run_noise_parts(std::vector<std::string>(words.begin() + 1, words.end()));

        std::string path, trace, step_out;
        std::vector<std::string> sets;
        bool small_signal = true, jitter = false;
        for (std::size_t i = 0; i < words.size(); ++i) {
            const std::string& word = words[i];
            if (word == "--no-small-signal") {
                small_signal = false;
                continue;
            }
            if (word == "--jitter") {
                jitter = true;
                continue;
            }
            if (word.rfind("--", 0) != 0) {
                if (!path.empty()) throw UsageError("more than one parameter file");
                path = word;
                continue;
            }
            if (i + 1 >= words.size()) throw UsageError("option " + word + " needs a value");
            const std::string& value = words[++i];
            if (word == "--trace") trace = value;
            else if (word == "--step-out") step_out = value;
            else if (word == "--set") sets.push_back(value);
            else throw UsageError("unknown option " + word);
        }
        if (path.empty()) throw UsageError("no parameter file");
        return run_model(path, sets, trace, step_out, small_signal, jitter);
    } catch (const UsageError& error) {
        std::fprintf(stderr, "adpll_model: %s\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "adpll_model: %s\n", error.what());
        return 1;
    }
}
#endif
