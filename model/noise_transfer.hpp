#pragma once

#include <complex>
#include <string>
#include <vector>

namespace fantail {

// the loop of linear_impulse: normalised gains, the code acting latency periods after its reading
struct SampledLoop {
    double alpha;
    double rho;
    double latency;
    double ref_frequency;
    int ndiv;
};

// sources as the time-domain model injects them; densities are two-sided
struct NoiseDensities {
    double dco_white = 0.0;    // frequency, Hz^2/Hz
    double dco_flicker = 0.0;  // frequency, Hz^2 (density over f)
    double ref_floor = 0.0;    // reference phase, rad^2/Hz
    double ref_flicker = 0.0;  // reference phase, rad^2 (density over f)
    double tdc_rms = 0.0;      // tdc start, s a edge
    double divider_rms = 0.0;  // feedback edge, s a edge
    double tdc_step = 0.0;     // s, each reading uniform over one step
    double fine_step = 0.0;    // Hz, one fine code held for a period
};

enum class NoiseSource { dco_white, dco_flicker, reference, tdc, divider, tdc_quantization, fine_quantization };

const std::vector<NoiseSource>& noise_sources();
std::string source_name(NoiseSource source);

// Closed-loop transfers at one offset, to the output's time error against an ideal clock:
// from an edge time at the phase detector (reference, tdc start, feedback edge, reading), from
// the DCO's time gained over one period, and from a code error where the code enters.
struct LoopTransfers {
    std::complex<double> edge;
    std::complex<double> dco;
    std::complex<double> code;
};

// two-sided density of the flicker generator of the loop model, a sum of first-order
// processes with poles from 1 kHz to a quarter of the rate, for a target of k/f
double flicker_density(double k, double rate, double frequency);

double root_sum_square(const std::vector<double>& parts);

class NoiseTransfer {
public:
    NoiseTransfer(const SampledLoop& loop, const NoiseDensities& noise);

    LoopTransfers transfers(double frequency) const;

    // two-sided densities of the output's time error in s^2/Hz, sampled at the reference rate
    double density(NoiseSource source, double frequency) const;
    double total_density(double frequency) const;
    double free_running_density(double frequency) const;

    // rms time error over a band, from the one-sided density
    double jitter(NoiseSource source, double low, double high) const;
    double total_jitter(double low, double high) const;

    // L(f) at the output carrier from a time-error density
    double phase_noise_dbc(double density) const;

private:
    template <class Density>
    double integrate(Density density, double low, double high) const;
    double dco_frequency_density(double frequency) const;

    SampledLoop loop_;
    NoiseDensities noise_;
    double carrier_;
};

}  // namespace fantail
