#include "check.hpp"
#include "loop_parts.hpp"
#include "noise_transfer.hpp"

#include <cmath>
#include <complex>
#include <limits>
#include <vector>

using namespace fantail;
using check::expect;
using check::near;
using check::throws;

namespace {

const double rate = 120e6;
const SampledLoop loop{0.044, 2.2e-4, 1.524, rate, 32};

std::complex<double> spectrum_at(const std::vector<double>& sequence, double frequency) {
    std::complex<double> sum = 0.0;
    double w = 2.0 * M_PI * frequency / rate;
    for (std::size_t n = 0; n < sequence.size(); ++n) sum += sequence[n] * std::polar(1.0, -w * static_cast<double>(n));
    return sum;
}

// The loop written out again with its own injection points, apart from linear_impulse: a DCO
// time gain in period 0, or a code error on the code read at edge 0.
std::vector<double> loop_response(const SampledLoop& settings, double dco_kick, double code_kick, std::size_t length) {
    std::size_t whole = static_cast<std::size_t>(settings.latency);
    double part = settings.latency - static_cast<double>(whole);
    std::vector<double> time(length + 1, 0.0), code(length, 0.0);
    double sum = 0.0;
    for (std::size_t k = 0; k < length; ++k) {
        sum += time[k];
        code[k] = settings.alpha * time[k] + settings.rho * sum + (k == 0 ? code_kick : 0.0);
        double applied = 0.0;
        if (k >= whole) applied += (1.0 - part) * code[k - whole];
        if (k >= whole + 1) applied += part * code[k - whole - 1];
        time[k + 1] = time[k] - applied + (k == 0 ? dco_kick : 0.0);
    }
    time.pop_back();
    return time;
}

void test_transfers() {
    NoiseTransfer transfer(loop, {});
    std::vector<double> impulse = linear_impulse(loop.alpha, loop.rho, loop.latency, 1 << 14);
    std::vector<double> dco = loop_response(loop, 1.0, 0.0, 1 << 14);
    std::vector<double> code = loop_response(loop, 0.0, 1.0, 1 << 14);
    bool edge_ok = true, dco_ok = true, code_ok = true;
    for (double frequency : {10e3, 300e3, 1e6, 3e6, 20e6, 59e6}) {
        LoopTransfers at = transfer.transfers(frequency);
        edge_ok = edge_ok && std::abs(at.edge - spectrum_at(impulse, frequency)) < 1e-6 * std::abs(at.edge);
        dco_ok = dco_ok && std::abs(at.dco - spectrum_at(dco, frequency)) < 1e-6 * std::abs(at.dco);
        code_ok = code_ok && std::abs(at.code + spectrum_at(code, frequency)) < 1e-6 * std::abs(at.code);
    }
    expect(edge_ok, "edge transfer is the spectrum of linear_impulse");
    expect(dco_ok, "dco transfer is the spectrum of a time gain in one period");
    expect(code_ok, "code transfer is the spectrum of a code error on one reading");

    // the edge is low-passed and the dco high-passed against its free run
    auto db = [](std::complex<double> value) { return 10.0 * std::log10(std::norm(value)); };
    auto free_run = [](double frequency) { return std::polar(1.0, 2.0 * M_PI * frequency / rate) - 1.0; };
    LoopTransfers low = transfer.transfers(10e3), high = transfer.transfers(50e6);
    expect(near(db(low.edge), 0.0, 0.1), "edge passes at 10 kHz");
    expect(db(high.edge) < -20.0, "edge is removed at 50 MHz");
    expect(db(low.dco * free_run(10e3)) < -40.0, "dco is removed at 10 kHz");
    expect(near(db(high.dco * free_run(50e6)), 0.0, 1.0), "dco runs free at 50 MHz");
}

void test_known_answers() {
    // white reference phase over the whole band is the input's variance times the sum of h^2
    NoiseDensities reference;
    reference.ref_floor = 1e-15;
    NoiseTransfer transfer(loop, reference);
    std::vector<double> impulse = linear_impulse(loop.alpha, loop.rho, loop.latency, 1 << 14);
    double squares = 0.0;
    for (double value : impulse) squares += value * value;
    double variance = reference.ref_floor * rate / std::pow(2.0 * M_PI * rate, 2);
    double direct = std::sqrt(variance * squares);
    expect(near(transfer.jitter(NoiseSource::reference, 1.0, 0.5 * rate), direct, 1e-3 * direct),
           "white reference through the loop is its variance times the impulse's energy");

    // dco white fm with no loop: 2 int h T^2 / (4 f0^2 sin^2(pi f T)) df in closed form
    NoiseDensities white;
    white.dco_white = 24.5;
    NoiseTransfer open({0.0, 0.0, loop.latency, rate, 32}, white);
    double period = 1.0 / rate, carrier = 32 * rate;
    auto cot = [](double x) { return std::cos(x) / std::sin(x); };
    double closed = std::sqrt(white.dco_white * period * (cot(M_PI * 10e3 * period) - cot(M_PI * 60e6 * period)) /
                              (2.0 * M_PI * carrier * carrier));
    expect(near(open.jitter(NoiseSource::dco_white, 10e3, 60e6), closed, 1e-4 * closed),
           "free-running white fm matches its closed form");
    expect(near(open.free_running_density(1e6), open.density(NoiseSource::dco_white, 1e6),
                1e-9 * open.free_running_density(1e6)),
           "free run is the dco part without a loop");
    expect(near(open.phase_noise_dbc(open.free_running_density(1e6)), 10.0 * std::log10(24.5 / 1e12), 0.01),
           "white fm of 24.5 Hz^2/Hz reads h/f^2 at 1 MHz");

    // quantizations against the sources that they equal
    NoiseDensities step, edge;
    step.tdc_step = 10e-12;
    edge.tdc_rms = 10e-12 / std::sqrt(12.0);
    expect(near(NoiseTransfer(loop, step).jitter(NoiseSource::tdc_quantization, 10e3, 60e6),
                NoiseTransfer(loop, edge).jitter(NoiseSource::tdc, 10e3, 60e6), 1e-18),
           "tdc quantization is a white start of a step over root 12");
    SampledLoop whole{0.044, 2.2e-4, 2.0, rate, 32};
    NoiseDensities fine, fm;
    fine.fine_step = 35e3;
    fm.dco_white = 35e3 * 35e3 / (12.0 * rate);
    double fine_part = NoiseTransfer(whole, fine).jitter(NoiseSource::fine_quantization, 10e3, 60e6);
    double fm_part = NoiseTransfer(whole, fm).jitter(NoiseSource::dco_white, 10e3, 60e6);
    expect(near(fine_part, fm_part, 1e-6 * fm_part), "fine quantization at a whole latency is white fm of step^2/12f");
    expect(NoiseTransfer(loop, fine).jitter(NoiseSource::fine_quantization, 10e3, 60e6) <
               NoiseTransfer({0.044, 2.2e-4, 1.524, rate, 32}, fm).jitter(NoiseSource::dco_white, 10e3, 60e6),
           "a split code period filters the fine quantization");
}

void test_flicker() {
    // the generator's nine processes each carry 2 k ln(root 10)
    const double k = 1e8;
    double from = std::log(1e-2), to = std::log(0.5 * rate), sum = 0.0;
    const int intervals = 20000;
    for (int i = 0; i <= intervals; ++i) {
        double frequency = std::exp(from + (to - from) * i / intervals);
        double weight = i == 0 || i == intervals ? 0.5 : 1.0;
        sum += weight * 2.0 * flicker_density(k, rate, frequency) * frequency * (to - from) / intervals;
    }
    expect(near(sum, 9.0 * k * std::log(10.0), 5e-3 * 9.0 * k * std::log(10.0)),
           "flicker density holds the generator's variance");

    bool inside = true;
    for (double frequency = 10e3; frequency <= 3e6; frequency *= 1.2)
        inside = inside && std::fabs(10.0 * std::log10(flicker_density(k, rate, frequency) * frequency / k)) < 0.5;
    expect(inside, "flicker density within 0.5 dB of k/f from 10 kHz to 3 MHz");
    expect(flicker_density(0.0, rate, 1e6) == 0.0, "no flicker at k = 0");
}

void test_sums() {
    NoiseDensities both, reference, tdc;
    reference.ref_flicker = both.ref_flicker = 3.06e-10;
    tdc.tdc_rms = both.tdc_rms = 2e-12;
    NoiseTransfer together(loop, both);
    double a = together.jitter(NoiseSource::reference, 10e3, 60e6), b = together.jitter(NoiseSource::tdc, 10e3, 60e6);
    double total = together.total_jitter(10e3, 60e6);
    expect(a > 0 && b > 3 * a, "the two parts are unequal");
    expect(root_sum_square({a, b}) == root_sum_square({b, a}), "parts added in either order give one total");
    expect(near(root_sum_square({a, b}), total, 1e-9 * total), "root sum of the parts is the total's integral");
    expect(near(NoiseTransfer(loop, reference).total_jitter(10e3, 60e6), a, 1e-9 * a) &&
               near(NoiseTransfer(loop, tdc).total_jitter(10e3, 60e6), b, 1e-9 * b),
           "each part alone is its part in the sum");
}

void test_refusals() {
    const double nan = std::numeric_limits<double>::quiet_NaN(), inf = std::numeric_limits<double>::infinity();
    NoiseDensities quiet;
    expect(throws([&] { NoiseTransfer({nan, 2.2e-4, 1.524, rate, 32}, quiet); }), "nan alpha fails");
    expect(throws([&] { NoiseTransfer({0.044, inf, 1.524, rate, 32}, quiet); }), "infinite rho fails");
    expect(throws([&] { NoiseTransfer({0.044, 2.2e-4, -1.0, rate, 32}, quiet); }), "negative latency fails");
    expect(throws([&] { NoiseTransfer({0.044, 2.2e-4, 1.524, 0.0, 32}, quiet); }), "zero reference fails");
    expect(throws([&] { NoiseTransfer({0.044, 2.2e-4, 1.524, rate, 0}, quiet); }), "zero divider ratio fails");
    expect(throws([&] { NoiseTransfer({1.5, 2.2e-4, 1.524, rate, 32}, quiet); }), "unstable loop fails");
    expect(throws([&] { NoiseTransfer({0.0, 2.2e-4, 1.524, rate, 32}, quiet); }), "integral path alone fails");

    NoiseDensities negative, garbled;
    negative.dco_white = -1.0;
    garbled.tdc_rms = nan;
    expect(throws([&] { NoiseTransfer(loop, negative); }), "negative density fails");
    expect(throws([&] { NoiseTransfer(loop, garbled); }), "nan edge noise fails");

    NoiseTransfer transfer(loop, quiet);
    expect(throws([&] { transfer.jitter(NoiseSource::tdc, 10e3, 70e6); }), "band above half the rate fails");
    expect(throws([&] { transfer.total_jitter(0.0, 60e6); }), "band from 0 fails");
    expect(throws([&] { transfer.total_jitter(60e6, 10e3); }), "band running down fails");
    expect(throws([&] { transfer.total_jitter(nan, 60e6); }), "nan band fails");
    expect(throws([&] { root_sum_square({1.0, nan}); }), "nan part fails");
}

}  // namespace

int main() {
    test_transfers();
    test_known_answers();
    test_flicker();
    test_sums();
    test_refusals();
    return check::failures == 0 ? 0 : 1;
}
