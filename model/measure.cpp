#include "measure.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace fantail {

namespace {

std::vector<std::string> split(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> tokens;
    std::string token;
    while (stream >> token) tokens.push_back(token);
    return tokens;
}

bool is_number(const std::string& text) {
    if (text.empty()) return false;
    char* end = nullptr;
    errno = 0;
    std::strtod(text.c_str(), &end);
    return end == text.c_str() + text.size() && errno != ERANGE;
}

std::string where(const std::string& path, std::size_t line) {
    return path + ":" + std::to_string(line) + ": ";
}

bool blank(const std::string& line) {
    return line.find_first_not_of(" \t\r") == std::string::npos;
}

double interpolate(const Waveform& wave, double t) {
    auto upper = std::upper_bound(wave.time.begin(), wave.time.end(), t);
    if (upper == wave.time.begin()) return wave.value.front();
    if (upper == wave.time.end()) return wave.value.back();
    std::size_t i = static_cast<std::size_t>(upper - wave.time.begin());
    double t0 = wave.time[i - 1], t1 = wave.time[i];
    if (t1 == t0) return wave.value[i];
    return wave.value[i - 1] + (wave.value[i] - wave.value[i - 1]) * (t - t0) / (t1 - t0);
}

}  // namespace

double parse_number(const std::string& text) {
    if (!is_number(text)) throw MeasureError("not a number: '" + text + "'");
    double value = std::strtod(text.c_str(), nullptr);
    if (!std::isfinite(value)) throw MeasureError("not a finite number: '" + text + "'");
    return value;
}

std::vector<Waveform> read_wrdata(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw MeasureError("cannot open " + path);

    std::vector<std::string> lines;
    std::string line;
    while (std::getline(file, line)) lines.push_back(line);
    while (!lines.empty() && blank(lines.back())) lines.pop_back();
    if (lines.empty()) throw MeasureError(path + ": no data");

    std::vector<Waveform> vectors;
    std::size_t first = 0;
    std::vector<std::string> header = split(lines[0]);
    bool named = !header.empty() &&
                 std::none_of(header.begin(), header.end(), is_number);
    if (named) {
        if (header.size() % 2 != 0)
            throw MeasureError(where(path, 1) + "header has an odd number of columns");
        first = 1;
    }

    std::size_t columns = 0;
    for (std::size_t row = first; row < lines.size(); ++row) {
        std::vector<std::string> tokens = split(lines[row]);
        if (tokens.empty()) throw MeasureError(where(path, row + 1) + "blank line inside the data");
        if (columns == 0) {
            columns = tokens.size();
            if (columns % 2 != 0)
                throw MeasureError(where(path, row + 1) + "expected time and value pairs");
            if (named && header.size() != columns)
                throw MeasureError(where(path, row + 1) + "column count differs from the header");
            vectors.resize(columns / 2);
            for (std::size_t v = 0; v < vectors.size(); ++v)
                vectors[v].name = named ? header[2 * v + 1] : std::to_string(v);
        }
        if (tokens.size() != columns)
            throw MeasureError(where(path, row + 1) + "expected " + std::to_string(columns) +
                               " columns, found " + std::to_string(tokens.size()));

        std::vector<double> numbers;
        for (const std::string& token : tokens) {
            try {
                numbers.push_back(parse_number(token));
            } catch (const MeasureError& error) {
                throw MeasureError(where(path, row + 1) + error.what());
            }
        }

        double t = numbers[0];
        for (std::size_t v = 0; v < vectors.size(); ++v) {
            double tv = numbers[2 * v];
            if (std::fabs(tv - t) > 1e-9 * std::max(std::fabs(t), 1e-15))
                throw MeasureError(where(path, row + 1) + "time columns disagree");
            if (!vectors[v].time.empty() && tv < vectors[v].time.back())
                throw MeasureError(where(path, row + 1) + "time goes backwards");
            vectors[v].time.push_back(tv);
            vectors[v].value.push_back(numbers[2 * v + 1]);
        }
    }

    if (vectors.empty() || vectors[0].time.size() < 2)
        throw MeasureError(path + ": fewer than two points");
    return vectors;
}

const Waveform& pick_vector(const std::vector<Waveform>& vectors, const std::string& key) {
    bool digits = !key.empty() && std::all_of(key.begin(), key.end(), ::isdigit);
    if (digits) {
        std::size_t index = std::stoul(key);
        if (index >= vectors.size())
            throw MeasureError("vector " + key + " is past the last of " +
                               std::to_string(vectors.size()));
        return vectors[index];
    }
    for (const Waveform& wave : vectors)
        if (wave.name == key) return wave;
    throw MeasureError("no vector named '" + key + "'");
}

Edge parse_edge(const std::string& text) {
    if (text == "rising") return Edge::rising;
    if (text == "falling") return Edge::falling;
    throw MeasureError("edge must be rising or falling, not '" + text + "'");
}

std::vector<double> crossings(const Waveform& wave, const CrossingOptions& options) {
    if (options.hysteresis < 0) throw MeasureError("negative hysteresis");
    double sign = options.edge == Edge::rising ? 1.0 : -1.0;
    double level = sign * options.level;

    std::vector<double> edges;
    bool armed = false;
    for (std::size_t i = 0; i + 1 < wave.time.size(); ++i) {
        double v0 = sign * wave.value[i], v1 = sign * wave.value[i + 1];
        if (v0 < level - options.hysteresis) armed = true;
        if (!(armed && v0 < level && v1 >= level)) continue;

        double t0 = wave.time[i], t1 = wave.time[i + 1];
        double t = t1 == t0 ? t1 : t0 + (level - v0) / (v1 - v0) * (t1 - t0);
        armed = false;
        if (t >= options.from && t <= options.to) edges.push_back(t);
    }
    return edges;
}

PeriodEstimate period_from_crossings(const std::vector<double>& edges) {
    if (edges.size() < 2) throw MeasureError("fewer than two crossings");
    std::size_t cycles = edges.size() - 1;
    double period = (edges.back() - edges.front()) / static_cast<double>(cycles);
    if (!(period > 0)) throw MeasureError("crossings do not advance");
    return {cycles, period, 1.0 / period};
}

std::vector<PhaseSample> phase_errors(const std::vector<double>& reference,
                                      const std::vector<double>& feedback) {
    if (reference.size() < 2) throw MeasureError("fewer than two reference edges");
    if (feedback.empty()) throw MeasureError("no feedback edge");

    std::vector<PhaseSample> samples;
    for (std::size_t k = 0; k < reference.size(); ++k) {
        double r = reference[k];
        double half = 0.5 * (k + 1 < reference.size() ? reference[k + 1] - r
                                                      : r - reference[k - 1]);
        auto next = std::lower_bound(feedback.begin(), feedback.end(), r);
        double best = std::numeric_limits<double>::infinity();
        if (next != feedback.end()) best = *next - r;
        if (next != feedback.begin() && std::fabs(*(next - 1) - r) < std::fabs(best))
            best = *(next - 1) - r;

        // a reference edge with no feedback edge within half a period is skipped, as
        // happens while the divider is held in reset
        if (std::fabs(best) < half) samples.push_back({r, best});
    }
    if (samples.empty()) throw MeasureError("no feedback edge near any reference edge");
    return samples;
}

std::vector<PeriodRecord> read_period_trace(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw MeasureError("cannot open " + path);

    std::vector<PeriodRecord> records;
    std::string line;
    std::size_t row = 0;
    while (std::getline(file, line)) {
        ++row;
        if (!line.empty() && line[0] == '#') continue;
        std::vector<std::string> tokens = split(line);
        if (tokens.size() != 5)
            throw MeasureError(where(path, row) + "expected 5 columns");

        PeriodRecord record{};
        try {
            record.time = parse_number(tokens[0]);
            double error = parse_number(tokens[1]);
            double fine = parse_number(tokens[2]);
            double lock = parse_number(tokens[3]);
            if (error != std::floor(error) || fine != std::floor(fine) ||
                (lock != 0 && lock != 1))
                throw MeasureError("e, fine and lock must be integers, lock 0 or 1");
            record.error = static_cast<int>(error);
            record.fine = static_cast<int>(fine);
            record.lock = lock == 1;
        } catch (const MeasureError& error) {
            throw MeasureError(where(path, row) + error.what());
        }

        // nan marks a period without a feedback edge and is kept
        if (tokens[4] == "nan") {
            record.feedback_minus_reference = std::numeric_limits<double>::quiet_NaN();
        } else {
            try {
                record.feedback_minus_reference = parse_number(tokens[4]) * 1e-12;
            } catch (const MeasureError& error) {
                throw MeasureError(where(path, row) + error.what());
            }
        }
        records.push_back(record);
    }
    if (records.empty()) throw MeasureError(path + ": no data");
    return records;
}

bool lock_decision(const std::vector<PeriodRecord>& records, const LockCriteria& criteria) {
    if (criteria.periods < 2) throw MeasureError("lock decision needs at least two periods");
    if (criteria.error_bound < 0) throw MeasureError("negative error bound");
    if (!(criteria.dco_period > 0)) throw MeasureError("DCO period must be positive");
    if (records.size() < criteria.periods) return false;

    std::size_t begin = records.size() - criteria.periods;
    for (std::size_t k = begin; k < records.size(); ++k) {
        const PeriodRecord& record = records[k];
        if (!record.lock || std::abs(record.error) > criteria.error_bound) return false;
        if (std::isnan(record.feedback_minus_reference)) return false;
        if (k > begin) {
            double jump = record.feedback_minus_reference - records[k - 1].feedback_minus_reference;
            if (std::fabs(jump) >= 0.5 * criteria.dco_period) return false;
        }
    }
    return true;
}

long count_error(long count, long window, long ndiv) {
    if (count < 0) throw MeasureError("negative count");
    if (window <= 0) throw MeasureError("window must be positive");
    if (ndiv < 2) throw MeasureError("division ratio must be at least 2");
    return std::labs(count - window * (ndiv / 2));
}

double mean_power(const Waveform& voltage, const Waveform& current, const PowerWindow& window) {
    if (!(window.to > window.from)) throw MeasureError("empty power window");
    for (const Waveform* wave : {&voltage, &current})
        if (window.from < wave->time.front() || window.to > wave->time.back())
            throw MeasureError("power window is outside vector " + wave->name);

    std::vector<double> times{window.from, window.to};
    for (const Waveform* wave : {&voltage, &current})
        for (double t : wave->time)
            if (t > window.from && t < window.to) times.push_back(t);
    std::sort(times.begin(), times.end());
    times.erase(std::unique(times.begin(), times.end()), times.end());

    // both traces are piecewise linear, so their product is quadratic between knots and
    // Simpson's rule is exact
    double energy = 0.0;
    for (std::size_t i = 0; i + 1 < times.size(); ++i) {
        double t0 = times[i], t1 = times[i + 1], tm = 0.5 * (t0 + t1);
        double p0 = interpolate(voltage, t0) * interpolate(current, t0);
        double pm = interpolate(voltage, tm) * interpolate(current, tm);
        double p1 = interpolate(voltage, t1) * interpolate(current, t1);
        energy += (t1 - t0) / 6.0 * (p0 + 4.0 * pm + p1);
    }
    double power = energy / (window.to - window.from);
    return window.load_current ? power : -power;
}

WorstPick worst_of(const std::vector<double>& values, Worst direction) {
    if (values.empty()) throw MeasureError("no values to pick from");
    WorstPick pick{values[0], 0};
    for (std::size_t i = 0; i < values.size(); ++i) {
        if (!std::isfinite(values[i]))
            throw MeasureError("value " + std::to_string(i) + " is not finite");
        bool worse = direction == Worst::largest ? values[i] > pick.value : values[i] < pick.value;
        if (worse) pick = {values[i], i};
    }
    return pick;
}

double value_at(const Waveform& wave, double time) {
    if (wave.time.size() < 2) throw MeasureError("vector " + wave.name + " has too few points");
    if (!(time >= wave.time.front() && time <= wave.time.back()))
        throw MeasureError("time outside vector " + wave.name);
    auto upper = std::lower_bound(wave.time.begin(), wave.time.end(), time);
    std::size_t k = static_cast<std::size_t>(upper - wave.time.begin());
    if (k == 0) return wave.value.front();
    double t0 = wave.time[k - 1], t1 = wave.time[k];
    if (t1 == t0) return wave.value[k];
    return wave.value[k - 1] + (wave.value[k] - wave.value[k - 1]) * (time - t0) / (t1 - t0);
}

long word_at(const std::vector<const Waveform*>& bits, double time, const Levels& levels) {
    if (bits.empty()) throw MeasureError("no bit vector");
    if (bits.size() > 30) throw MeasureError("more than 30 bits");
    if (!(levels.low < levels.high)) throw MeasureError("low level must lie below high level");
    long word = 0;
    for (std::size_t k = 0; k < bits.size(); ++k) {
        double value = value_at(*bits[k], time);
        if (value >= levels.high)
            word |= 1L << k;
        else if (value > levels.low)
            throw MeasureError("bit " + std::to_string(k) + " (" + bits[k]->name + ") is undecided");
    }
    return word;
}

StepResponse step_response(const std::vector<PhaseSample>& samples, double step_time, double step,
                           std::size_t before, std::size_t after) {
    if (before < 2 || after < 4) throw MeasureError("need two samples before the step and four after");
    if (!(step > 0)) throw MeasureError("step must be positive");
    auto first = std::find_if(samples.begin(), samples.end(),
                              [&](const PhaseSample& sample) { return sample.reference >= step_time; });
    std::size_t index = static_cast<std::size_t>(first - samples.begin());
    if (index < before) throw MeasureError("too few samples before the step");
    if (samples.size() - index < after) throw MeasureError("too few samples after the step");

    // every sample used must be one reference period from the last, so a lost edge fails
    std::size_t begin = index - before, end = index + after;
    double period = samples[begin + 1].reference - samples[begin].reference;
    for (std::size_t k = begin + 1; k < end; ++k) {
        double spacing = samples[k].reference - samples[k - 1].reference;
        if (!(std::fabs(spacing - period) <= 0.1 * period))
            throw MeasureError("phase samples are not one period apart near the step");
    }

    // least-squares line through the samples before the step
    double mean_k = 0.0, mean_e = 0.0;
    for (std::size_t k = begin; k < index; ++k) {
        mean_k += static_cast<double>(k);
        mean_e += samples[k].error;
    }
    mean_k /= static_cast<double>(before);
    mean_e /= static_cast<double>(before);
    double sxy = 0.0, sxx = 0.0;
    for (std::size_t k = begin; k < index; ++k) {
        double dk = static_cast<double>(k) - mean_k;
        sxy += dk * (samples[k].error - mean_e);
        sxx += dk * dk;
    }

    StepResponse result;
    result.step_index = index;
    result.drift = sxy / sxx;
    for (std::size_t k = index; k < end; ++k)
        result.response.push_back(samples[k].error -
                                  (mean_e + result.drift * (static_cast<double>(k) - mean_k)));

    // the largest change from one period to the next, less the drift, the step's own excepted
    result.largest_jump = 0.0;
    for (std::size_t k = begin + 1; k < end; ++k) {
        double change = samples[k].error - samples[k - 1].error - result.drift + (k == index ? step : 0.0);
        result.largest_jump = std::max(result.largest_jump, std::fabs(change));
    }

    // a reference step of +S moves the feedback phase by -S until the loop acts
    if (std::fabs(result.response[0] + step) > 0.5 * step)
        throw MeasureError("the first sample after the step is not a step of the given size");

    double sum_cr = 0.0, sum_rr = 0.0;
    for (std::size_t j = 2; j < after; ++j) {
        double correction = result.response[j] - result.response[j - 1];
        sum_cr += correction * result.response[j - 2];
        sum_rr += result.response[j - 2] * result.response[j - 2];
    }
    result.gain = -sum_cr / sum_rr;
    return result;
}

Agreement compare_responses(const std::vector<PhaseSample>& model, double model_step_time,
                            const std::vector<PhaseSample>& circuit, double circuit_step_time,
                            double step, std::size_t before, std::size_t after) {
    Agreement result;
    result.model = step_response(model, model_step_time, step, before, after);
    result.circuit = step_response(circuit, circuit_step_time, step, before, after);
    if (!(result.model.gain > 0)) throw MeasureError("the model does not correct the step");

    result.gap = 0.0;
    for (std::size_t j = 0; j < after; ++j)
        result.gap = std::max(result.gap,
                              std::fabs(result.model.response[j] - result.circuit.response[j]) / step);
    result.gain_error = result.circuit.gain / result.model.gain - 1.0;
    result.error = std::max(result.gap, std::fabs(result.gain_error));

    // the circuit must move back against the step by a tenth of it at least
    double first = result.circuit.response.front(), last = result.circuit.response.back();
    result.right_sign = (last - first) * first < 0.0 && std::fabs(last - first) >= 0.1 * std::fabs(first);
    return result;
}

std::vector<PhaseSample> read_phase_trace(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw MeasureError("cannot open " + path);
    std::vector<PhaseSample> samples;
    std::string line;
    std::size_t row = 0;
    while (std::getline(file, line)) {
        ++row;
        std::istringstream fields(line);
        std::string time, error, extra;
        if (!(fields >> time >> error) || (fields >> extra))
            throw MeasureError(path + ":" + std::to_string(row) + ": expected time and error");
        double t = parse_number(time), e = parse_number(error) * 1e-12;
        if (!samples.empty() && t <= samples.back().reference)
            throw MeasureError(path + ":" + std::to_string(row) + ": time does not increase");
        samples.push_back({t, e});
    }
    if (samples.empty()) throw MeasureError(path + " holds no sample");
    return samples;
}

PhaseDeviation phase_deviation(const std::vector<double>& edges) {
    const std::size_t count = edges.size();
    if (count < 3) throw MeasureError("phase deviation needs at least three edges");
    for (std::size_t k = 0; k < count; ++k) {
        if (!std::isfinite(edges[k])) throw MeasureError("edge time is not finite");
        if (k > 0 && edges[k] <= edges[k - 1]) throw MeasureError("edge times do not rise");
    }

    double index_mean = 0.5 * static_cast<double>(count - 1);
    double time_mean = 0.0;
    for (double t : edges) time_mean += t;
    time_mean /= static_cast<double>(count);
    double covariance = 0.0;
    double spread = 0.0;
    for (std::size_t k = 0; k < count; ++k) {
        double index = static_cast<double>(k) - index_mean;
        covariance += index * (edges[k] - time_mean);
        spread += index * index;
    }

    PhaseDeviation deviation;
    deviation.period = covariance / spread;
    for (std::size_t k = 0; k < count; ++k) {
        double line = time_mean + (static_cast<double>(k) - index_mean) * deviation.period;
        deviation.time.push_back(edges[k]);
        deviation.phase.push_back(-2.0 * M_PI * (edges[k] - line) / deviation.period);
    }
    return deviation;
}

std::vector<Tone> fit_tones(const std::vector<double>& time, const std::vector<double>& value,
                            const std::vector<double>& frequencies) {
    if (time.size() != value.size()) throw MeasureError("tone fit needs one value a time");
    if (frequencies.empty()) throw MeasureError("tone fit needs a frequency");
    const std::size_t terms = 3 + 2 * frequencies.size();
    if (time.size() < 2 * terms) throw MeasureError("too few samples for the tone fit");
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (!std::isfinite(time[i]) || !std::isfinite(value[i])) throw MeasureError("sample is not finite");
        if (i > 0 && time[i] <= time[i - 1]) throw MeasureError("sample times do not rise");
    }
    double span = time.back() - time.front();
    double middle = 0.5 * (time.back() + time.front());
    for (double f : frequencies)
        if (!(f > 0.0) || f * span < 1.0)
            throw MeasureError("record shorter than one cycle of a fitted tone");

    // normal equations, solved by elimination with partial pivoting
    std::vector<std::vector<double>> matrix(terms, std::vector<double>(terms + 1, 0.0));
    std::vector<double> basis(terms);
    for (std::size_t i = 0; i < time.size(); ++i) {
        double x = 2.0 * (time[i] - middle) / span;
        basis[0] = 1.0;
        basis[1] = x;
        basis[2] = x * x;
        for (std::size_t j = 0; j < frequencies.size(); ++j) {
            double angle = 2.0 * M_PI * frequencies[j] * time[i];
            basis[3 + 2 * j] = std::cos(angle);
            basis[4 + 2 * j] = std::sin(angle);
        }
        for (std::size_t r = 0; r < terms; ++r) {
            for (std::size_t c = 0; c < terms; ++c) matrix[r][c] += basis[r] * basis[c];
            matrix[r][terms] += basis[r] * value[i];
        }
    }
    for (std::size_t column = 0; column < terms; ++column) {
        std::size_t pivot = column;
        for (std::size_t r = column + 1; r < terms; ++r)
            if (std::fabs(matrix[r][column]) > std::fabs(matrix[pivot][column])) pivot = r;
        if (std::fabs(matrix[pivot][column]) < 1e-9 * static_cast<double>(time.size()))
            throw MeasureError("tone fit is singular (tones too close for the record)");
        std::swap(matrix[pivot], matrix[column]);
        for (std::size_t r = 0; r < terms; ++r) {
            if (r == column) continue;
            double factor = matrix[r][column] / matrix[column][column];
            for (std::size_t c = column; c <= terms; ++c) matrix[r][c] -= factor * matrix[column][c];
        }
    }

    std::vector<Tone> tones;
    for (std::size_t j = 0; j < frequencies.size(); ++j) {
        Tone tone;
        tone.frequency = frequencies[j];
        tone.cosine = matrix[3 + 2 * j][terms] / matrix[3 + 2 * j][3 + 2 * j];
        tone.sine = matrix[4 + 2 * j][terms] / matrix[4 + 2 * j][4 + 2 * j];
        tone.amplitude = std::hypot(tone.cosine, tone.sine);
        tones.push_back(tone);
    }
    return tones;
}

double spur_dbc(double phase_amplitude) {
    if (!(phase_amplitude > 0.0) || !std::isfinite(phase_amplitude))
        throw MeasureError("spur needs a positive phase amplitude");
    return 20.0 * std::log10(phase_amplitude / 2.0);
}

namespace {

void transform(std::vector<double>& real, std::vector<double>& imaginary) {
    std::size_t size = real.size();
    for (std::size_t i = 1, j = 0; i < size; ++i) {
        std::size_t bit = size >> 1;
        for (; j & bit; bit >>= 1) j ^= bit;
        j ^= bit;
        if (i < j) {
            std::swap(real[i], real[j]);
            std::swap(imaginary[i], imaginary[j]);
        }
    }
    for (std::size_t length = 2; length <= size; length <<= 1) {
        double angle = -2.0 * M_PI / static_cast<double>(length);
        for (std::size_t start = 0; start < size; start += length) {
            for (std::size_t k = 0; k < length / 2; ++k) {
                double c = std::cos(angle * k), s = std::sin(angle * k);
                std::size_t a = start + k, b = a + length / 2;
                double re = real[b] * c - imaginary[b] * s;
                double im = real[b] * s + imaginary[b] * c;
                real[b] = real[a] - re;
                imaginary[b] = imaginary[a] - im;
                real[a] += re;
                imaginary[a] += im;
            }
        }
    }
}

}  // namespace

double integrated_jitter(const std::vector<double>& phase, double sample_rate, const JitterBand& band) {
    std::size_t size = band.segment;
    if (size < 16 || (size & (size - 1)) != 0) throw MeasureError("jitter segment must be a power of two");
    if (!(sample_rate > 0) || !(band.low >= 0) || !(band.high > band.low) || band.high > 0.5 * sample_rate)
        throw MeasureError("jitter band must lie between 0 and half the sample rate");
    if (phase.size() < 2 * size)
        throw MeasureError("phase record of " + std::to_string(phase.size()) + " samples holds fewer than three segments of " +
                           std::to_string(size));
    for (double value : phase)
        if (!std::isfinite(value)) throw MeasureError("phase record holds a value that is not finite");

    std::vector<double> window(size);
    double window_power = 0.0;
    for (std::size_t n = 0; n < size; ++n) {
        window[n] = 0.5 - 0.5 * std::cos(2.0 * M_PI * n / size);
        window_power += window[n] * window[n];
    }

    std::size_t half = size / 2;
    std::vector<double> spectrum(half + 1, 0.0);
    std::size_t segments = 0;
    for (std::size_t start = 0; start + size <= phase.size(); start += half, ++segments) {
        // line fit
        double mean_n = 0.5 * (size - 1), mean_x = 0.0, slope = 0.0, spread = 0.0;
        for (std::size_t n = 0; n < size; ++n) mean_x += phase[start + n] / size;
        for (std::size_t n = 0; n < size; ++n) {
            slope += (n - mean_n) * (phase[start + n] - mean_x);
            spread += (n - mean_n) * (n - mean_n);
        }
        slope /= spread;

        std::vector<double> real(size), imaginary(size, 0.0);
        for (std::size_t n = 0; n < size; ++n)
            real[n] = window[n] * (phase[start + n] - mean_x - slope * (n - mean_n));
        transform(real, imaginary);
        for (std::size_t k = 0; k <= half; ++k) spectrum[k] += real[k] * real[k] + imaginary[k] * imaginary[k];
    }

    // one-sided density, each bin taken over the share of its width inside the band
    double width = sample_rate / size, total = 0.0;
    for (std::size_t k = 1; k <= half; ++k) {
        double density = (k == half ? 1.0 : 2.0) * spectrum[k] / (segments * sample_rate * window_power);
        double from = (k - 0.5) * width, to = std::min((k + 0.5) * width, 0.5 * sample_rate);
        double inside = std::min(to, band.high) - std::max(from, band.low);
        if (inside > 0) total += density * inside;
    }
    return std::sqrt(total);
}

}  // namespace fantail
