#include "loop_parts.hpp"

#include <cerrno>
#include <cmath>
#include <complex>
#include <cstdlib>
#include <sstream>
#include <stdexcept>
#include <string>

namespace fantail {

namespace {

double magnitude_db(const std::vector<double>& impulse, double normalised_frequency) {
    std::complex<double> sum = 0.0;
    double w = 2.0 * M_PI * normalised_frequency;
    for (std::size_t n = 0; n < impulse.size(); ++n)
        sum += impulse[n] * std::polar(1.0, -w * static_cast<double>(n));
    return 20.0 * std::log10(std::abs(sum));
}

}  // namespace

std::vector<FineTablePoint> parse_fine_table(const std::string& text) {
    std::vector<FineTablePoint> table;
    std::istringstream words(text);
    std::string word;
    if (words >> word && word == "none" && !(words >> word)) return table;
    words.clear();
    words.seekg(0);
    while (words >> word) {
        auto colon = word.find(':');
        if (colon == std::string::npos || colon == 0 || colon + 1 == word.size())
            throw std::invalid_argument("fine table entry '" + word + "' is not code:share");
        std::string code_text = word.substr(0, colon), share_text = word.substr(colon + 1);
        char* end = nullptr;
        errno = 0;
        long code = std::strtol(code_text.c_str(), &end, 10);
        if (*end != '\0' || errno != 0)
            throw std::invalid_argument("fine table code '" + code_text + "' is not an integer");
        double share = std::strtod(share_text.c_str(), &end);
        if (*end != '\0' || errno != 0 || !std::isfinite(share))
            throw std::invalid_argument("fine table share '" + share_text + "' is not a number");
        table.push_back({static_cast<int>(code), share});
    }
    if (table.empty()) throw std::invalid_argument("fine table is empty");
    return table;
}

DcoLaw::DcoLaw(const DcoSettings& settings) : settings_(settings) {
    if (!(settings.frequency > 0)) throw std::invalid_argument("DCO frequency must be positive");
    if (!(settings.kdco * settings.fine_range > 0))
        throw std::invalid_argument("Kdco and fine range must be nonzero and of one sign");
    if (settings.fine_ref < 0 || settings.fine_ref > fine_top)
        throw std::invalid_argument("fine reference code outside 0 to " + std::to_string(fine_top));
    if (!(settings.i1_ref + settings.i1_offset > 0))
        throw std::invalid_argument("I1 at the reference code must be positive");
    if (!(settings.i1_offset > 0)) throw std::invalid_argument("I1 at code 0 must be positive");
    if (!std::isfinite(settings.i1_exponent) || !std::isfinite(settings.i1_shift) ||
        !std::isfinite(settings.i1_shift_curve) || !std::isfinite(settings.range_coarse_slope) ||
        !std::isfinite(settings.coarse_step))
        throw std::invalid_argument("DCO law coefficients must be finite");
    for (int coarse : {0, coarse_top}) {
        if (!(1.0 - 2.0 * settings.coarse_step * (coarse - settings.coarse_ref) / settings.frequency > 0))
            throw std::invalid_argument("coarse step too large for the coarse range");
        if (!(1.0 + settings.range_coarse_slope * (coarse - settings.coarse_ref) > 0))
            throw std::invalid_argument("fine range would change sign over the coarse range");
    }

    // the curvature must keep 1 - c*u positive over the bank. A positive root is taken
    // where there is one, because a bank of removable units in Cs only steepens with code.
    double upper = 1.0 / (fine_top - settings.fine_ref + 1e-9);
    double lower = -1.0 / (settings.fine_ref + 1e-9);
    double best = NAN;
    for (double limit : {upper, lower}) {
        best = root(0.0, limit);
        if (!std::isnan(best)) break;
    }
    if (std::isnan(best))
        throw std::invalid_argument("no fine-bank curvature gives a range of " +
                                    std::to_string(settings.fine_range) + " Hz with this Kdco");
    curvature_ = best;

    // the table is normalised to its own span, so it must start at 0 and end at 1
    const auto& table = settings.fine_table;
    if (!table.empty()) {
        if (table.size() < 2) throw std::invalid_argument("fine table needs two codes or more");
        for (std::size_t i = 0; i < table.size(); ++i) {
            if (table[i].code < 0 || table[i].code > fine_top)
                throw std::invalid_argument("fine table code " + std::to_string(table[i].code) + " off the bank");
            if (i > 0 && table[i].code <= table[i - 1].code)
                throw std::invalid_argument("fine table codes must ascend");
            if (!std::isfinite(table[i].share)) throw std::invalid_argument("fine table share not finite");
        }
        if (std::fabs(table.front().share) > 1e-6 || std::fabs(table.back().share - 1.0) > 1e-6)
            throw std::invalid_argument("fine table shares must run from 0 at its first code to 1 at its last");
    }
}

double DcoLaw::root(double from, double limit) const {
    const int points = 4000;
    // a range of 255 Kdco, printed to six digits, misses zero by rounding, and the scan would
    // then run on to the far root of a strongly curved bank
    double a = from, fa = span(a) - settings_.fine_range;
    if (std::fabs(fa) <= 1e-6 * std::fabs(settings_.fine_range)) return a;
    for (int i = 1; i < points; ++i) {
        double b = from + (limit - from) * i / points;
        double fb = span(b) - settings_.fine_range;
        if (fa * fb <= 0.0) {
            for (int iteration = 0; iteration < 200; ++iteration) {
                double m = 0.5 * (a + b), fm = span(m) - settings_.fine_range;
                if (fa * fm <= 0.0) {
                    b = m;
                } else {
                    a = m;
                    fa = fm;
                }
            }
            return 0.5 * (a + b);
        }
        a = b;
        fa = fb;
    }
    return NAN;
}

double DcoLaw::span(double curvature) const {
    double high = fine_top - settings_.fine_ref, low = -settings_.fine_ref;
    return settings_.kdco * (high / (1.0 - curvature * high) - low / (1.0 - curvature * low));
}

double DcoLaw::smooth_shift(double fine) const {
    double u = fine - settings_.fine_ref;
    return settings_.kdco * u / (1.0 - curvature_ * u);
}

double DcoLaw::fine_shift(double fine) const {
    const auto& table = settings_.fine_table;
    if (table.empty() || fine < table.front().code || fine > table.back().code) return smooth_shift(fine);
    std::size_t i = 1;
    while (i + 1 < table.size() && table[i].code < fine) ++i;
    const FineTablePoint &low = table[i - 1], &high = table[i];
    double share = low.share + (high.share - low.share) * (fine - low.code) / (high.code - low.code);
    double first = smooth_shift(table.front().code);
    return first + share * (smooth_shift(table.back().code) - first);
}

// a bank of removable units gives f = f0 (1 - 2 step (c - cref) / f0)^-1/2, whose slope at
// the reference code is the coarse step
double DcoLaw::coarse_frequency(double coarse) const {
    double share = 2.0 * settings_.coarse_step * (coarse - settings_.coarse_ref) / settings_.frequency;
    return settings_.frequency / std::sqrt(1.0 - share);
}

double DcoLaw::current_ratio(double i1) const {
    return (i1 + settings_.i1_offset) / (settings_.i1_ref + settings_.i1_offset);
}

double DcoLaw::fine_scale(double coarse, double i1) const {
    return std::pow(current_ratio(i1), settings_.i1_exponent) *
           (1.0 + settings_.range_coarse_slope * (coarse - settings_.coarse_ref));
}

double DcoLaw::frequency(int coarse, int fine, int i1) const {
    double change = current_ratio(i1) - 1.0;
    double shift = settings_.i1_shift * change + settings_.i1_shift_curve * change * change;
    return coarse_frequency(coarse) + shift + fine_scale(coarse, i1) * fine_shift(fine);
}

double DcoLaw::fine_gain(int coarse, double fine, int i1) const {
    const auto& table = settings_.fine_table;
    if (!table.empty() && fine >= table.front().code && fine <= table.back().code) {
        std::size_t i = 1;
        while (i + 1 < table.size() && table[i].code <= fine) ++i;
        double low = table[i - 1].code, high = table[i].code;
        return fine_scale(coarse, i1) * (fine_shift(high) - fine_shift(low)) / (high - low);
    }
    double denominator = 1.0 - curvature_ * (fine - settings_.fine_ref);
    return fine_scale(coarse, i1) * settings_.kdco / (denominator * denominator);
}

Oscillator::Oscillator(double frequency, double start_time, double start_phase)
    : frequency_(frequency), time_(start_time), phase_(start_phase) {
    if (!(frequency > 0)) throw std::invalid_argument("oscillator frequency must be positive");
    if (start_phase < 0 || start_phase >= 1) throw std::invalid_argument("phase outside [0, 1)");
}

double Oscillator::next_edge() const { return time_ + (1.0 - phase_) / frequency_; }

void Oscillator::advance(double time) {
    phase_ += (time - time_) * frequency_;
    time_ = time;
    if (phase_ >= 1.0) phase_ = std::nextafter(1.0, 0.0);
}

void Oscillator::retune(double time, double frequency) {
    if (!(frequency > 0)) throw std::invalid_argument("oscillator frequency must be positive");
    advance(time);
    frequency_ = frequency;
}

void Oscillator::take_edge() {
    time_ = next_edge();
    phase_ = 0.0;
}

int fine_cells(std::uint32_t groups) {
    int cells = static_cast<int>(groups & 15u);
    for (int bit = 4; bit <= 18; ++bit)
        if (groups & (1u << bit)) cells += 16;
    return cells;
}

int divider_modulus(unsigned p, unsigned ext) {
    int cells = 1;
    for (int bit = 3; bit >= 0; --bit) {
        if (ext & (1u << bit)) {
            cells = bit + 2;
            break;
        }
    }
    int modulus = 1 << cells;
    for (int i = 0; i < cells; ++i)
        if (p & (1u << i)) modulus += 1 << i;
    return modulus;
}

std::uint64_t tdc_word(const TdcSettings& settings, double delay) {
    std::uint64_t word = 0;
    for (int i = 0; i < tdc_stages; ++i)
        if (delay - settings.offset > (i + 0.5) * settings.step) word |= std::uint64_t{1} << i;
    return word;
}

int ones(std::uint64_t word) {
    int count = 0;
    for (; word; word &= word - 1) ++count;
    return count;
}

void RippleCounter::clock(bool enable) {
    if (enable_sync_) value_ = (value_ + 1) & 0xfffu;
    enable_sync_ = enable;
}

std::vector<double> linear_impulse(double alpha, double rho, double latency, std::size_t length) {
    if (latency < 0) throw std::invalid_argument("negative latency");
    std::size_t whole = static_cast<std::size_t>(std::floor(latency));
    double part = latency - static_cast<double>(whole);

    std::vector<double> feedback(length + 1, 0.0), code(length, 0.0);
    double sum = 0.0;
    for (std::size_t k = 0; k < length; ++k) {
        double reference = k == 0 ? 1.0 : 0.0;
        double error = feedback[k] - reference;
        sum += error;
        code[k] = alpha * error + rho * sum;

        // the code from edge k acts from (k + latency) periods on, so period k holds the
        // codes from edges k - whole - 1 and k - whole for fractions part and 1 - part
        double applied = 0.0;
        if (k >= whole) applied += (1.0 - part) * code[k - whole];
        if (k >= whole + 1) applied += part * code[k - whole - 1];
        feedback[k + 1] = feedback[k] - applied;
    }
    feedback.pop_back();
    return feedback;
}

LoopResponse response_from_impulse(const std::vector<double>& impulse, double sample_rate) {
    if (impulse.size() < 16) throw std::invalid_argument("impulse response too short");

    const int points = 600;
    double low = 1e-5, high = 0.5;
    std::vector<double> grid(points), level(points);
    for (int i = 0; i < points; ++i) {
        grid[i] = low * std::pow(high / low, static_cast<double>(i) / (points - 1));
        level[i] = magnitude_db(impulse, grid[i]);
    }

    int peak = 0;
    for (int i = 1; i < points; ++i)
        if (level[i] > level[peak]) peak = i;
    double a = grid[peak > 0 ? peak - 1 : 0], b = grid[peak + 1 < points ? peak + 1 : peak];
    for (int iteration = 0; iteration < 60; ++iteration) {
        double m1 = a + (b - a) * 0.382, m2 = a + (b - a) * 0.618;
        if (magnitude_db(impulse, m1) > magnitude_db(impulse, m2)) b = m2; else a = m1;
    }
    double peaking = std::max(0.0, magnitude_db(impulse, 0.5 * (a + b)));

    int below = -1;
    for (int i = peak; i < points; ++i) {
        if (level[i] < -3.0) {
            below = i;
            break;
        }
    }
    if (below <= 0) return {NAN, peaking};
    a = grid[below - 1];
    b = grid[below];
    for (int iteration = 0; iteration < 60; ++iteration) {
        double m = 0.5 * (a + b);
        if (magnitude_db(impulse, m) < -3.0) b = m; else a = m;
    }
    return {0.5 * (a + b) * sample_rate, peaking};
}

}  // namespace fantail
