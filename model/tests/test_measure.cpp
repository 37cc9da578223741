#include "check.hpp"
#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <random>
#include <string>
#include <vector>

using namespace fantail;
using check::expect;
using check::near;
using check::throws;

namespace {

std::string cases;

Waveform sampled(double stop, double step, double (*signal)(double)) {
    Waveform wave;
    for (double t = 0.0; t <= stop + 0.5 * step; t += step) {
        wave.time.push_back(t);
        wave.value.push_back(signal(t));
    }
    return wave;
}

double tone(double t) { return std::sin(2.0 * M_PI * 1e6 * t); }
double ramp(double t) { return 1e6 * t; }

PeriodRecord good(double time, double feedback) { return {time, 0, 512, true, feedback}; }

void test_reader() {
    auto vectors = read_wrdata(cases + "/tone.wrdata");
    expect(vectors.size() == 4, "wrdata reads four vectors");
    expect(vectors[1].name == "v(b)" && vectors[3].name == "i(vdd)", "wrdata keeps header names");
    expect(vectors[0].time.size() == vectors[3].time.size() && vectors[0].time.size() > 100,
           "wrdata reads every row");
    expect(&pick_vector(vectors, "v(s)") == &vectors[2] && &pick_vector(vectors, "1") == &vectors[1],
           "vector picked by name and by index");
    expect(throws([&] { pick_vector(vectors, "4"); }), "vector index past the end fails");
    expect(throws([&] { pick_vector(vectors, "v(x)"); }), "unknown vector name fails");

    for (const char* name : {"garbled", "short_line", "nan", "empty", "missing"})
        expect(throws([&] { read_wrdata(cases + "/" + name + ".wrdata"); }),
               std::string("wrdata rejects ") + name + " input");

    std::string path = "test_measure_mismatch.wrdata";
    std::ofstream(path) << " 0 1 0 2\n 1e-9 1 2e-9 2\n";
    expect(throws([&] { read_wrdata(path); }), "wrdata rejects disagreeing time columns");
    std::ofstream(path) << " 0 1\n 2e-9 1\n 1e-9 1\n";
    expect(throws([&] { read_wrdata(path); }), "wrdata rejects time going backwards");
    std::ofstream(path) << " 0 1 2\n 1e-9 1 2\n";
    expect(throws([&] { read_wrdata(path); }), "wrdata rejects an odd column count");
    std::ofstream(path) << " 0 1\n";
    expect(throws([&] { read_wrdata(path); }), "wrdata rejects a single point");
    std::ofstream(path) << " time v(a)\n";
    expect(throws([&] { read_wrdata(path); }), "wrdata rejects a header without data");
    std::ofstream(path) << " time v(a)\n 0 1\n 1e-9 2 3e-9 4\n";
    expect(throws([&] { read_wrdata(path); }), "wrdata rejects a long line");
    std::remove(path.c_str());
}

void test_crossings() {
    Waveform wave = sampled(3.2e-6, 2e-9, tone);
    auto rising = crossings(wave, {0.0, Edge::rising});
    expect(rising.size() == 3 && near(rising[0], 1e-6, 1e-12) && near(rising[2], 3e-6, 1e-12),
           "tone rises through zero at 1, 2 and 3 us");
    auto falling = crossings(wave, {0.0, Edge::falling});
    expect(falling.size() == 3 && near(falling[0], 0.5e-6, 1e-12), "tone falls through zero at 0.5 us");

    auto high = crossings(wave, {0.5, Edge::rising});
    expect(near(high[0], 1e-6 / 12.0, 1e-11), "tone rises through 0.5 at 1/12 us");

    Waveform line = sampled(1e-6, 1e-7, ramp);
    auto ramp_edges = crossings(line, {0.25, Edge::rising});
    expect(ramp_edges.size() == 1 && near(ramp_edges[0], 0.25e-6, 1e-15), "ramp interpolates exactly");
    expect(crossings(line, {0.25, Edge::falling}).empty(), "rising ramp has no falling crossing");

    CrossingOptions window{0.0, Edge::rising};
    window.from = 1.5e-6;
    window.to = 2.5e-6;
    auto inside = crossings(wave, window);
    expect(inside.size() == 1 && near(inside[0], 2e-6, 1e-12), "crossing window keeps one edge");

    Waveform chatter;
    chatter.time = {0, 1, 2, 3, 4, 5, 6};
    chatter.value = {-1, 0.1, -0.05, 0.2, 1, -1, 1};
    CrossingOptions plain{0.0, Edge::rising};
    expect(crossings(chatter, plain).size() == 3, "chatter counts every crossing without hysteresis");
    plain.hysteresis = 0.1;
    auto clean = crossings(chatter, plain);
    expect(clean.size() == 2 && near(clean[0], 1.0 / 1.1, 1e-12), "hysteresis drops the chatter");
    plain.hysteresis = -1;
    expect(throws([&] { crossings(chatter, plain); }), "negative hysteresis fails");
}

void test_period() {
    Waveform wave = sampled(5.1e-6, 2e-9, tone);
    PeriodEstimate estimate = period_from_crossings(crossings(wave, {0.0, Edge::rising}));
    expect(estimate.cycles == 4 && near(estimate.period, 1e-6, 1e-12) &&
               near(estimate.frequency, 1e6, 1e-3),
           "tone period is 1 us and frequency 1 MHz");
    expect(throws([] { period_from_crossings({1e-6}); }), "one crossing gives no period");
    expect(throws([] { period_from_crossings({1e-6, 1e-6}); }), "crossings that do not advance fail");
}

void test_phase() {
    std::vector<double> reference, late, early;
    const double period = 1.0 / 120e6;
    for (int k = 0; k < 10; ++k) {
        reference.push_back(k * period);
        late.push_back(k * period + 50e-12);
        early.push_back(k * period - 30e-12);
    }
    auto errors = phase_errors(reference, late);
    expect(errors.size() == 10 && near(errors[3].error, 50e-12, 1e-18), "late feedback is positive");
    errors = phase_errors(reference, early);
    expect(near(errors[0].error, -30e-12, 1e-18) && near(errors[9].error, -30e-12, 1e-18),
           "early feedback is negative");

    std::vector<double> gap = late;
    gap.erase(gap.begin() + 4);
    errors = phase_errors(reference, gap);
    expect(errors.size() == 9 && near(errors[4].reference, 5 * period, 1e-18),
           "reference edge without feedback is skipped");

    auto vectors = read_wrdata(cases + "/tone.wrdata");
    auto ref_edges = crossings(vectors[0], {0.0, Edge::rising});
    auto fb_edges = crossings(vectors[1], {0.0, Edge::rising});
    errors = phase_errors(ref_edges, fb_edges);
    expect(errors.size() == 2 && near(errors[0].error, 100e-9, 1e-10),
           "ngspice tone delayed by 100 ns reads +100 ns");

    expect(throws([&] { phase_errors(reference, {}); }), "no feedback edge fails");
    expect(throws([&] { phase_errors({0.0}, late); }), "one reference edge fails");
}

void test_lock() {
    const double dco = 1.0 / 3.84e9;
    LockCriteria criteria{8, 2, dco};
    std::vector<PeriodRecord> records;
    for (int k = 0; k < 12; ++k) records.push_back(good(k * 8.33e-9, 160e-12));
    expect(lock_decision(records, criteria), "steady trace is locked");

    auto bad = records;
    bad[10].lock = false;
    expect(!lock_decision(bad, criteria), "dropped lock flag fails");
    bad = records;
    bad[6].error = -3;
    expect(!lock_decision(bad, criteria), "|e| = 3 over a bound of 2 fails");
    bad[6].error = 2;
    expect(lock_decision(bad, criteria), "|e| = 2 at a bound of 2 passes");
    bad = records;
    bad[2].error = 16;
    bad[2].lock = false;
    expect(lock_decision(bad, criteria), "faults before the window are ignored");

    bad = records;
    for (std::size_t k = 9; k < bad.size(); ++k) bad[k].feedback_minus_reference += 0.6 * dco;
    expect(!lock_decision(bad, criteria), "jump of 0.6 DCO period is a cycle slip");
    bad = records;
    for (std::size_t k = 9; k < bad.size(); ++k) bad[k].feedback_minus_reference -= 0.4 * dco;
    expect(lock_decision(bad, criteria), "jump of 0.4 DCO period is not a slip");
    bad = records;
    bad[11].feedback_minus_reference = NAN;
    expect(!lock_decision(bad, criteria), "missing feedback edge fails");

    std::vector<PeriodRecord> few(records.begin(), records.begin() + 7);
    expect(!lock_decision(few, criteria), "fewer periods than the window fail");
    expect(throws([&] { lock_decision(records, {1, 2, dco}); }), "window of one period is refused");

    auto trace = read_period_trace(cases + "/model_trace.txt");
    expect(trace.size() == 3 && trace[2].error == -1 && trace[1].lock &&
               std::isnan(trace[0].feedback_minus_reference) &&
               near(trace[2].feedback_minus_reference, 150.5e-12, 1e-18),
           "period trace reads");
    expect(throws([] { read_period_trace(cases + "/garbled_trace.txt"); }), "garbled trace fails");
    expect(throws([] { read_period_trace(cases + "/missing_trace.txt"); }), "missing trace fails");
}

void test_count() {
    expect(count_error(512, 32, 32) == 0, "count of 512 over 32 periods at N = 32 is exact");
    expect(count_error(512, 32, 31) == 32, "N = 31 expects 15 counts a period");
    expect(count_error(479, 32, 31) == 1 && count_error(481, 32, 31) == 1, "one count either side");
    expect(count_error(256, 32, 32) == 256, "half the count is a large error");
    expect(throws([] { count_error(-1, 32, 32); }) && throws([] { count_error(10, 0, 32); }) &&
               throws([] { count_error(10, 8, 1); }),
           "invalid count inputs fail");
}

void test_power() {
    auto vectors = read_wrdata(cases + "/tone.wrdata");
    double power = mean_power(vectors[2], vectors[3], {0.5e-6, 2e-6});
    expect(near(power, 18e-3, 1e-9), "1.8 V into 180 ohm is 18 mW");
    expect(near(mean_power(vectors[2], vectors[3], {0.5e-6, 2e-6, true}), -18e-3, 1e-9),
           "load-current convention flips the sign");

    Waveform voltage, current;
    voltage.time = {0, 1, 2};
    voltage.value = {0, 1, 2};
    current.time = {0, 0.5, 2};
    current.value = {0, -0.5, -2};
    expect(near(mean_power(voltage, current, {0, 2}), 4.0 / 3.0, 1e-12),
           "ramp times ramp on different grids integrates exactly");
    expect(near(mean_power(voltage, current, {1, 2}), 7.0 / 3.0, 1e-12), "power over a part window");

    expect(throws([&] { mean_power(voltage, current, {0, 3}); }), "window past the data fails");
    expect(throws([&] { mean_power(voltage, current, {1, 1}); }), "empty window fails");
}

void test_worst() {
    WorstPick pick = worst_of({1.0, 3.0, 2.0}, Worst::largest);
    expect(pick.value == 3.0 && pick.index == 1, "largest of 1 3 2");
    pick = worst_of({3.0, 1.0, 2.0}, Worst::largest);
    expect(pick.value == 3.0 && pick.index == 0, "largest of 3 1 2");
    pick = worst_of({2.0, -1.0, 5.0}, Worst::smallest);
    expect(pick.value == -1.0 && pick.index == 1, "smallest of 2 -1 5");
    pick = worst_of({5.0, 2.0, -1.0}, Worst::smallest);
    expect(pick.value == -1.0 && pick.index == 2, "smallest of 5 2 -1");
    expect(throws([] { worst_of({}, Worst::largest); }), "no values fails");
    expect(throws([] { worst_of({1.0, NAN}, Worst::smallest); }), "nan value fails");
}

void test_word() {
    Waveform b0 = sampled(1e-6, 1e-8, [](double) { return 1.8; });
    Waveform b1 = sampled(1e-6, 1e-8, [](double) { return 0.0; });
    Waveform b2 = sampled(1e-6, 1e-8, [](double t) { return t < 5e-7 ? 0.0 : 1.8; });
    Waveform b3 = sampled(1e-6, 1e-8, [](double) { return 1.75; });
    Waveform middle = sampled(1e-6, 1e-8, [](double) { return 0.9; });
    Levels levels{0.3, 1.5};
    expect(word_at({&b0, &b1, &b2, &b3}, 8e-7, levels) == 13, "word reads 1101 lsb first as 13");
    expect(word_at({&b3, &b2, &b1, &b0}, 8e-7, levels) == 11, "word in the other order reads 11");
    expect(word_at({&b0, &b1, &b2, &b3}, 2e-7, levels) == 9, "word follows a bit that changes later");
    expect(throws([&] { word_at({&b0, &middle}, 5e-7, levels); }), "an undecided bit fails");
    expect(throws([&] { word_at({&b0}, 2e-6, levels); }), "a time past the data fails");
    expect(throws([&] { word_at({}, 5e-7, levels); }), "no bits fails");
    expect(throws([&] { word_at({&b0}, 5e-7, Levels{1.5, 0.3}); }), "swapped levels fail");
    expect(near(value_at(sampled(1e-6, 1e-7, ramp), 2.5e-7), 0.25, 1e-12),
           "value between points is interpolated");
}

// a sampled loop that corrects each period by gain times the reading two periods before,
// with a step of 100 ps at period 8 and a drift of 0.5 ps a period throughout
std::vector<PhaseSample> loop_trace(double gain, double offset = 0.0) {
    const double period = 8.333e-9, drift = 0.5e-12;
    std::vector<double> phase(24, 0.0);
    for (int k = 1; k < 24; ++k) {
        double reading = k >= 2 ? phase[k - 2] - drift * (k - 2) : 0.0;
        phase[k] = phase[k - 1] + drift - gain * reading;
        if (k == 8) phase[k] -= 100e-12;
    }
    std::vector<PhaseSample> samples;
    for (int k = 0; k < 24; ++k)
        samples.push_back({k * period + (k >= 8 ? 100e-12 : 0.0), 150e-12 + offset + phase[k]});
    return samples;
}

void test_agreement() {
    const double step_time = 7.5 * 8.333e-9, step = 100e-12;
    auto nominal = loop_trace(0.044);

    StepResponse alone = step_response(nominal, step_time, step, 6, 12);
    expect(alone.step_index == 8, "response starts at the step");
    expect(near(alone.drift, 0.5e-12, 1e-16), "drift before the step is 0.5 ps a period");
    expect(near(alone.response[0], -100e-12, 1e-15), "a later reference reads -100 ps");
    expect(near(alone.gain, 0.044, 1e-9), "gain fitted from the corrections");
    expect(near(alone.largest_jump, 0.044 * 100e-12, 1e-15), "largest jump leaves the step out");
    auto slipped = nominal;
    for (std::size_t k = 14; k < slipped.size(); ++k) slipped[k].error += 260e-12;
    expect(near(step_response(slipped, step_time, step, 6, 12).largest_jump, 260e-12, 10e-12),
           "a cycle slip is the largest jump");

    Agreement high = compare_responses(nominal, step_time, loop_trace(0.044 * 1.2), step_time, step, 6, 12);
    expect(near(high.gain_error, 0.2, 1e-6), "loop gain 1.2 times the model's reads +20%");
    expect(near(high.error, 0.2, 1e-6) && high.gap < 0.2, "gain error is the larger at 1.2");
    expect(high.right_sign, "a correcting circuit has the right sign");
    Agreement low = compare_responses(nominal, step_time, loop_trace(0.044 * 0.8), step_time, step, 6, 12);
    expect(near(low.gain_error, -0.2, 1e-6) && near(low.error, 0.2, 1e-6),
           "loop gain 0.8 times the model's reads -20%");

    Agreement swapped_high = compare_responses(loop_trace(0.044 * 1.2), step_time, nominal, step_time, step, 6, 12);
    expect(near(swapped_high.gain_error, 1.0 / 1.2 - 1.0, 1e-6), "inputs swapped at 1.2 read -16.7%");
    Agreement swapped_low = compare_responses(loop_trace(0.044 * 0.8), step_time, nominal, step_time, step, 6, 12);
    expect(near(swapped_low.gain_error, 0.25, 1e-6), "inputs swapped at 0.8 read +25%");
    expect(near(high.gap, swapped_high.gap, 1e-12), "gap is the same in both orders");

    // a constant offset cancels, a late bump after the step is a gap
    Agreement shifted = compare_responses(nominal, step_time, loop_trace(0.044, 30e-12), step_time, step, 6, 12);
    expect(near(shifted.error, 0.0, 1e-9), "a constant phase offset is no error");
    // a fast loop has settled by the last sample, so a bump there leaves the fitted gain alone
    auto fast = loop_trace(0.5);
    auto bumped = fast;
    bumped[19].error += 30e-12;
    Agreement bump = compare_responses(fast, step_time, bumped, step_time, step, 6, 12);
    expect(near(bump.gap, 0.3, 1e-6) && bump.gap > std::fabs(bump.gain_error) && near(bump.error, bump.gap, 1e-12),
           "a 30 ps gap is 30% and the larger");

    expect(!compare_responses(nominal, step_time, loop_trace(-0.01), step_time, step, 6, 12).right_sign,
           "a growing error is the wrong sign");
    expect(throws([&] { compare_responses(loop_trace(0.0), step_time, nominal, step_time, step, 6, 12); }),
           "a model that does not correct fails");
    expect(throws([&] { step_response(nominal, step_time, 50e-12, 6, 12); }), "a step of the wrong size fails");
    expect(throws([&] { step_response(nominal, step_time, step, 9, 12); }), "too few samples before fails");
    expect(throws([&] { step_response(nominal, step_time, step, 6, 17); }), "too few samples after fails");
    expect(throws([&] { step_response(nominal, 30 * 8.333e-9, step, 6, 12); }), "a step past the end fails");
    auto gapped = nominal;
    gapped.erase(gapped.begin() + 12);
    expect(throws([&] { step_response(gapped, step_time, step, 6, 12); }), "a lost edge fails");

    std::string path = "test_measure_phase.txt";
    std::ofstream(path) << "1e-9 5.0\n2e-9 6.0\n";
    auto samples = read_phase_trace(path);
    expect(samples.size() == 2 && near(samples[1].error, 6e-12, 1e-18), "phase trace reads ps");
    std::ofstream(path) << "1e-9 5.0\n1e-9 6.0\n";
    expect(throws([&] { read_phase_trace(path); }), "phase trace rejects a repeated time");
    std::ofstream(path) << "1e-9 5.0 7\n";
    expect(throws([&] { read_phase_trace(path); }), "phase trace rejects an extra column");
    std::ofstream(path) << "1e-9 x\n";
    expect(throws([&] { read_phase_trace(path); }), "phase trace rejects a garbled number");
    std::ofstream(path) << "";
    expect(throws([&] { read_phase_trace(path); }), "phase trace rejects an empty file");
    std::remove(path.c_str());
    expect(throws([&] { read_phase_trace("no_such_phase.txt"); }), "phase trace rejects a missing file");
}

// a 3.84 GHz carrier with phase tones at the 120 MHz reference rate, sampled every picosecond
const double carrier = 3.84e9;
const double reference = 120e6;

std::vector<double> modulated_edges(double first, double second, double stop, double offset = 0.3) {
    Waveform wave;
    for (double t = 0.0; t <= stop; t += 1e-12) {
        double phase = first * std::sin(2.0 * M_PI * reference * t + offset) +
                       second * std::cos(2.0 * M_PI * 2.0 * reference * t);
        wave.time.push_back(t);
        wave.value.push_back(std::sin(2.0 * M_PI * carrier * t + phase));
    }
    return crossings(wave, CrossingOptions{});
}

void test_phase_deviation() {
    std::vector<double> clean;
    for (int k = 0; k < 64; ++k) clean.push_back(1e-9 + k * 260e-12);
    PhaseDeviation flat = phase_deviation(clean);
    expect(near(flat.period, 260e-12, 1e-18), "straight edges give their period");
    double largest = 0.0;
    for (double p : flat.phase) largest = std::max(largest, std::fabs(p));
    expect(largest < 1e-9, "straight edges have no phase deviation");

    std::vector<double> late = clean;
    late[10] += 1e-12;
    PhaseDeviation kicked = phase_deviation(late);
    expect(kicked.phase[10] < -0.02 && kicked.phase[10] > -0.03, "a late edge reads as a phase lag");

    // a cosine over whole cycles has no part along the line, so the fit leaves all of it
    auto edges = modulated_edges(0.01, 0.0, 8.0 / reference, M_PI / 2.0);
    PhaseDeviation deviation = phase_deviation(edges);
    expect(near(deviation.period, 1.0 / carrier, 1e-16), "modulated carrier keeps its period");
    double peak = 0.0;
    for (double p : deviation.phase) peak = std::max(peak, std::fabs(p));
    expect(near(peak, 0.01, 5e-4), "phase deviation peaks at the modulation amplitude");

    expect(throws([] { phase_deviation({1e-9, 2e-9}); }), "two edges are too few");
    expect(throws([] { phase_deviation({1e-9, 3e-9, 2e-9, 4e-9}); }), "edges out of order fail");
    expect(throws([] { phase_deviation({1e-9, 2e-9, NAN, 4e-9}); }), "a garbled edge fails");
}

void test_tones() {
    // one tone of 0.01 rad at f_ref is -46.02 dBc
    auto edges = modulated_edges(0.01, 0.0, 8.0 / reference);
    PhaseDeviation deviation = phase_deviation(edges);
    auto single = fit_tones(deviation.time, deviation.phase, {0.5 * reference, reference, 2.0 * reference});
    expect(near(spur_dbc(single[1].amplitude), -46.02, 0.05), "0.01 rad at f_ref gives -46.02 dBc");
    expect(single[0].amplitude < 1e-4 && single[2].amplitude < 1e-4, "no tone where none was put");

    // two tones, asked for in both orders
    edges = modulated_edges(0.01, 0.003, 8.0 / reference);
    deviation = phase_deviation(edges);
    auto forward = fit_tones(deviation.time, deviation.phase, {reference, 2.0 * reference});
    auto backward = fit_tones(deviation.time, deviation.phase, {2.0 * reference, reference});
    expect(near(forward[0].amplitude, 0.01, 2e-4) && near(forward[1].amplitude, 0.003, 1e-4),
           "two tones read their amplitudes");
    expect(near(backward[1].amplitude, 0.01, 2e-4) && near(backward[0].amplitude, 0.003, 1e-4),
           "two tones read the same in the other order");
    expect(near(forward[1].cosine, 0.003, 1e-4) && near(forward[1].sine, 0.0, 1e-4),
           "second tone keeps its phase");

    // a ramp and a bend under the tone are taken out by the fit
    std::vector<double> bent = deviation.phase;
    for (std::size_t k = 0; k < bent.size(); ++k) bent[k] += 0.2 + 3e6 * deviation.time[k] + 1e14 * std::pow(deviation.time[k], 2);
    auto under = fit_tones(deviation.time, bent, {reference, 2.0 * reference});
    expect(near(under[0].amplitude, 0.01, 5e-4), "ramp and bend leave the tone");

    std::vector<double> time(deviation.time.begin(), deviation.time.begin() + 20);
    std::vector<double> value(deviation.phase.begin(), deviation.phase.begin() + 20);
    expect(throws([&] { fit_tones(time, value, {reference}); }), "a record shorter than a cycle fails");
    expect(throws([&] { fit_tones(deviation.time, value, {reference}); }), "unequal lengths fail");
    expect(throws([&] { fit_tones(deviation.time, deviation.phase, {}); }), "no frequency fails");
    std::vector<double> garbled = deviation.phase;
    garbled[5] = NAN;
    expect(throws([&] { fit_tones(deviation.time, garbled, {reference}); }), "a garbled sample fails");
    expect(throws([&] { fit_tones(deviation.time, deviation.phase, {reference, reference}); }),
           "the same tone twice fails");
    expect(throws([] { spur_dbc(0.0); }), "a zero amplitude has no spur figure");
}

void test_jitter() {
    const double rate = 120e6;
    const JitterBand band{10e3, 60e6, 16384};
    const std::size_t length = 4 * band.segment;

    // tone of 1 ps amplitude between two bins
    std::vector<double> tone_record(length), white(length);
    for (std::size_t n = 0; n < length; ++n) tone_record[n] = 1e-12 * std::sin(2.0 * M_PI * 1.0003e6 * n / rate + 0.3);
    double tone_rms = integrated_jitter(tone_record, rate, band);
    expect(near(tone_rms, 1e-12 / std::sqrt(2.0), 0.01e-12), "1 ps tone at 1 MHz reads 0.707 ps rms");

    // white phase of 0.5 ps rms, the band holding all of it but 10 kHz
    std::mt19937_64 engine(7);
    std::normal_distribution<double> normal(0.0, 0.5e-12);
    for (double& value : white) value = normal(engine);
    double white_rms = integrated_jitter(white, rate, band);
    expect(near(white_rms, 0.5e-12 * std::sqrt(1.0 - 10e3 / 60e6), 0.02e-12), "white phase of 0.5 ps reads within 4%");
    double narrow = integrated_jitter(white, rate, {15e6, 45e6, band.segment});
    expect(near(narrow, 0.5e-12 * std::sqrt(0.5), 0.02e-12), "half the band holds half the white power");

    // two sources add in power, in either order
    std::vector<double> sum(length), other(length);
    for (std::size_t n = 0; n < length; ++n) {
        sum[n] = tone_record[n] + white[n];
        other[n] = white[n] + tone_record[n];
    }
    double both = integrated_jitter(sum, rate, band), swapped = integrated_jitter(other, rate, band);
    double expected = std::sqrt(tone_rms * tone_rms + white_rms * white_rms);
    expect(near(both, expected, 0.02 * expected), "tone and white add in power");
    expect(both == swapped, "the order of two sources does not matter");

    // a drift and an offset are not jitter
    std::vector<double> drifted(white);
    for (std::size_t n = 0; n < length; ++n) drifted[n] += 3e-9 + 1e-15 * n;
    expect(near(integrated_jitter(drifted, rate, band), white_rms, 0.01 * white_rms), "offset and drift are removed");

    // garbled and short records
    std::vector<double> garbled(white);
    garbled[1000] = NAN;
    expect(throws([&] { integrated_jitter(garbled, rate, band); }), "jitter rejects a record with nan");
    garbled[1000] = INFINITY;
    expect(throws([&] { integrated_jitter(garbled, rate, band); }), "jitter rejects a record with inf");
    std::vector<double> short_record(white.begin(), white.begin() + 2 * band.segment - 1);
    expect(throws([&] { integrated_jitter(short_record, rate, band); }), "jitter rejects a record under three segments");
    expect(throws([&] { integrated_jitter(white, rate, {10e3, 60e6, 10000}); }), "jitter rejects a segment not a power of two");
    expect(throws([&] { integrated_jitter(white, rate, {10e3, 70e6, band.segment}); }), "jitter rejects a band above half the rate");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: test_measure CASES_DIR\n");
        return 2;
    }
    cases = argv[1];
    test_reader();
    test_crossings();
    test_period();
    test_phase();
    test_lock();
    test_count();
    test_power();
    test_worst();
    test_word();
    test_agreement();
    test_phase_deviation();
    test_tones();
    test_jitter();
    return check::failures == 0 ? 0 : 1;
}
