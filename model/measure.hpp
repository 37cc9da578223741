#pragma once

#include <cstddef>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

namespace fantail {

struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Waveform {
    std::string name;
    std::vector<double> time;
    std::vector<double> value;
};

// every vector of an ngspice wrdata file, in file order
std::vector<Waveform> read_wrdata(const std::string& path);

// a vector picked by index ("0", "1", ...) or by its header name
const Waveform& pick_vector(const std::vector<Waveform>& vectors, const std::string& key);

enum class Edge { rising, falling };

Edge parse_edge(const std::string& text);

constexpr double no_limit = std::numeric_limits<double>::infinity();

struct CrossingOptions {
    double level = 0.0;
    Edge edge = Edge::rising;
    double hysteresis = 0.0;
    double from = -no_limit;
    double to = no_limit;
};

std::vector<double> crossings(const Waveform& wave, const CrossingOptions& options);

struct PeriodEstimate {
    std::size_t cycles;
    double period;
    double frequency;
};

PeriodEstimate period_from_crossings(const std::vector<double>& edges);

struct PhaseSample {
    double reference;
    double error;
};

// feedback edge minus the nearest reference edge, one sample a reference period
std::vector<PhaseSample> phase_errors(const std::vector<double>& reference,
                                      const std::vector<double>& feedback);

struct PeriodRecord {
    double time;
    int error;
    int fine;
    bool lock;
    double feedback_minus_reference;
};

std::vector<PeriodRecord> read_period_trace(const std::string& path);

struct LockCriteria {
    std::size_t periods;
    int error_bound;
    double dco_period;
};

bool lock_decision(const std::vector<PeriodRecord>& records, const LockCriteria& criteria);

long count_error(long count, long window, long ndiv);

struct PowerWindow {
    double from;
    double to;
    bool load_current = false;
};

// mean of -v*i (ngspice source convention) or of v*i with load_current
double mean_power(const Waveform& voltage, const Waveform& current, const PowerWindow& window);

// value of a waveform at one instant, linearly interpolated
double value_at(const Waveform& wave, double time);

struct Levels {
    double low;
    double high;
};

// word from bit waveforms, lsb first, read at one instant; a bit between the levels is an error
long word_at(const std::vector<const Waveform*>& bits, double time, const Levels& levels);

struct StepResponse {
    std::size_t step_index;
    double drift;
    std::vector<double> response;
    double gain;
    double largest_jump;
};

// one phase trace around a reference step: the drift of the samples before it, the response from
// the step on less that line, and the loop gain fitted from each period's correction against the
// reading two periods earlier
StepResponse step_response(const std::vector<PhaseSample>& samples, double step_time, double step,
                           std::size_t before, std::size_t after);

struct Agreement {
    StepResponse model;
    StepResponse circuit;
    double gap;
    double gain_error;
    double error;
    bool right_sign;
};

Agreement compare_responses(const std::vector<PhaseSample>& model, double model_step_time,
                            const std::vector<PhaseSample>& circuit, double circuit_step_time,
                            double step, std::size_t before, std::size_t after);

std::vector<PhaseSample> read_phase_trace(const std::string& path);

struct PhaseDeviation {
    std::vector<double> time;
    std::vector<double> phase;
    double period;
};

// phase of each edge against the straight line fitted through all of them, in radians; a late
// edge reads negative
PhaseDeviation phase_deviation(const std::vector<double>& edges);

struct Tone {
    double frequency;
    double cosine;
    double sine;
    double amplitude;
};

// least-squares fit of the tones together with a constant, a slope and a curvature
std::vector<Tone> fit_tones(const std::vector<double>& time, const std::vector<double>& value,
                            const std::vector<double>& frequencies);

// sideband of a phase modulation of this amplitude, relative to the carrier
double spur_dbc(double phase_amplitude);

enum class Worst { largest, smallest };

struct WorstPick {
    double value;
    std::size_t index;
};

WorstPick worst_of(const std::vector<double>& values, Worst direction);

double parse_number(const std::string& text);

struct JitterBand {
    double low;
    double high;
    std::size_t segment;
};

// rms of a phase record (seconds, one sample a reference period) over a band, from a Welch
// spectrum of Hann-windowed segments that overlap by half, each with its line removed
double integrated_jitter(const std::vector<double>& phase, double sample_rate, const JitterBand& band);

}  // namespace fantail
