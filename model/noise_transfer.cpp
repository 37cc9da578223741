#include "noise_transfer.hpp"

#include "loop_parts.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace fantail {

namespace {

void require(bool ok, const std::string& what) {
    if (!ok) throw std::invalid_argument(what);
}

bool finite_and_not_negative(double value) { return std::isfinite(value) && value >= 0.0; }

}  // namespace

const std::vector<NoiseSource>& noise_sources() {
    static const std::vector<NoiseSource> all{NoiseSource::dco_white, NoiseSource::dco_flicker,
                                              NoiseSource::reference, NoiseSource::tdc,
                                              NoiseSource::divider,   NoiseSource::tdc_quantization,
                                              NoiseSource::fine_quantization};
    return all;
}

std::string source_name(NoiseSource source) {
    switch (source) {
    case NoiseSource::dco_white: return "dco_white";
    case NoiseSource::dco_flicker: return "dco_flicker";
    case NoiseSource::reference: return "reference";
    case NoiseSource::tdc: return "tdc";
    case NoiseSource::divider: return "divider";
    case NoiseSource::tdc_quantization: return "tdc_quantization";
    case NoiseSource::fine_quantization: return "fine_quantization";
    }
    throw std::invalid_argument("unknown noise source");
}

// the poles are stepped exactly as the generator steps them, so the same ones are summed
double flicker_density(double k, double rate, double frequency) {
    if (k == 0.0) return 0.0;
    const double ratio = std::sqrt(10.0);
    const double variance = 2.0 * k * std::log(ratio);
    double w = 2.0 * M_PI * frequency / rate, sum = 0.0;
    for (double pole = 1e3; pole <= 0.25 * rate; pole *= ratio) {
        double a = std::exp(-2.0 * M_PI * pole / rate);
        sum += variance * (1.0 - a * a) / (1.0 - 2.0 * a * std::cos(w) + a * a);
    }
    return sum / rate;
}

double root_sum_square(const std::vector<double>& parts) {
    double sum = 0.0;
    for (double part : parts) {
        require(std::isfinite(part), "a part that is not finite");
        sum += part * part;
    }
    return std::sqrt(sum);
}

NoiseTransfer::NoiseTransfer(const SampledLoop& loop, const NoiseDensities& noise)
    : loop_(loop), noise_(noise), carrier_(loop.ndiv * loop.ref_frequency) {
    require(std::isfinite(loop.alpha) && std::isfinite(loop.rho), "alpha and rho must be finite");
    require(finite_and_not_negative(loop.latency), "latency must be finite and not negative");
    require(std::isfinite(loop.ref_frequency) && loop.ref_frequency > 0, "reference frequency must be positive");
    require(loop.ndiv >= 1, "the divider ratio must be at least 1");
    for (double value : {noise.dco_white, noise.dco_flicker, noise.ref_floor, noise.ref_flicker, noise.tdc_rms,
                         noise.divider_rms, noise.tdc_step, noise.fine_step})
        require(finite_and_not_negative(value), "noise densities must be finite and not negative");

    // A loop whose impulse response has not died away in 2^17 periods is refused, so an unstable
    // loop never passes for one with finite noise.
    std::vector<double> impulse = linear_impulse(loop.alpha, loop.rho, loop.latency, std::size_t{1} << 17);
    double peak = 0.0, tail = 0.0;
    for (std::size_t n = 0; n < impulse.size(); ++n) {
        require(std::isfinite(impulse[n]), "the loop is unstable");
        peak = std::max(peak, std::fabs(impulse[n]));
        if (n >= 3 * impulse.size() / 4) tail = std::max(tail, std::fabs(impulse[n]));
    }
    require(tail <= 1e-9 * peak, "the loop is unstable or too slow to settle");
}

LoopTransfers NoiseTransfer::transfers(double frequency) const {
    using complex = std::complex<double>;
    double w = 2.0 * M_PI * frequency / loop_.ref_frequency;
    double whole = std::floor(loop_.latency), part = loop_.latency - whole;
    complex z = std::polar(1.0, w), back = std::polar(1.0, -w);

    // the code from edge k holds (1 - part) of period k + whole and part of the next
    complex delay = std::polar(1.0, -w * whole) * ((1.0 - part) + part * back);
    complex filter = loop_.alpha + loop_.rho / (1.0 - back);
    complex denominator = z - 1.0 + delay * filter;
    return {delay * filter / denominator, 1.0 / denominator, delay / denominator};
}

double NoiseTransfer::dco_frequency_density(double frequency) const {
    return noise_.dco_white + flicker_density(noise_.dco_flicker, loop_.ref_frequency, frequency);
}

double NoiseTransfer::density(NoiseSource source, double frequency) const {
    double rate = loop_.ref_frequency, period = 1.0 / rate;
    LoopTransfers transfer = transfers(frequency);
    double edge = std::norm(transfer.edge), dco = std::norm(transfer.dco), code = std::norm(transfer.code);

    // the dco's frequency offset, new each period, gains offset T / f0 seconds a period
    double dco_scale = period * period / (carrier_ * carrier_);
    switch (source) {
    case NoiseSource::dco_white:
        return noise_.dco_white * dco_scale * dco;
    case NoiseSource::dco_flicker:
        return flicker_density(noise_.dco_flicker, rate, frequency) * dco_scale * dco;
    case NoiseSource::reference:
        return (noise_.ref_floor + flicker_density(noise_.ref_flicker, rate, frequency)) /
               std::pow(2.0 * M_PI * rate, 2) * edge;
    case NoiseSource::tdc:
        return noise_.tdc_rms * noise_.tdc_rms / rate * edge;
    case NoiseSource::divider:
        return noise_.divider_rms * noise_.divider_rms / rate * edge;
    case NoiseSource::tdc_quantization:
        return noise_.tdc_step * noise_.tdc_step / (12.0 * rate) * edge;
    case NoiseSource::fine_quantization:
        return noise_.fine_step * noise_.fine_step / (12.0 * rate) * dco_scale * code;
    }
    throw std::invalid_argument("unknown noise source");
}

double NoiseTransfer::total_density(double frequency) const {
    double sum = 0.0;
    for (NoiseSource source : noise_sources()) sum += density(source, frequency);
    return sum;
}

double NoiseTransfer::free_running_density(double frequency) const {
    double period = 1.0 / loop_.ref_frequency;
    double gained = std::norm(std::polar(1.0, 2.0 * M_PI * frequency * period) - 1.0);
    return dco_frequency_density(frequency) * period * period / (carrier_ * carrier_) / gained;
}

// Simpson's rule on the log of the offset, a thousand intervals a decade
template <class Density>
double NoiseTransfer::integrate(Density density, double low, double high) const {
    require(std::isfinite(low) && std::isfinite(high) && low > 0 && high > low, "the band must run upwards from above 0");
    require(high <= 0.5 * loop_.ref_frequency, "the band must end at or below half the reference rate");
    double from = std::log(low), to = std::log(high);
    int intervals = 2 * std::max(8, static_cast<int>(std::ceil(500.0 * (to - from) / std::log(10.0))));
    double step = (to - from) / intervals, sum = 0.0;
    for (int i = 0; i <= intervals; ++i) {
        double frequency = std::exp(from + i * step);
        double weight = i == 0 || i == intervals ? 1.0 : (i % 2 ? 4.0 : 2.0);
        sum += weight * density(frequency) * frequency;
    }
    return 2.0 * sum * step / 3.0;
}

double NoiseTransfer::jitter(NoiseSource source, double low, double high) const {
    return std::sqrt(integrate([&](double frequency) { return density(source, frequency); }, low, high));
}

double NoiseTransfer::total_jitter(double low, double high) const {
    return std::sqrt(integrate([&](double frequency) { return total_density(frequency); }, low, high));
}

double NoiseTransfer::phase_noise_dbc(double density) const {
    return 10.0 * std::log10(density * std::pow(2.0 * M_PI * carrier_, 2));
}

}  // namespace fantail
