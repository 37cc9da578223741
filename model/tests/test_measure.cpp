#include "check.hpp"
#include "measure.hpp"

#include <cmath>
#include <fstream>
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

std::vector<PhaseSample> stepped(double jump, double decay) {
    std::vector<PhaseSample> samples;
    double error = 0.0;
    for (int k = 0; k < 20; ++k) {
        if (k == 8) error = jump;
        else if (k > 8) error *= decay;
        samples.push_back({k * 8.333e-9, 5e-12 + error});
    }
    return samples;
}

void test_correction() {
    double step_time = 8 * 8.333e-9 - 1e-12;
    StepCorrection early = step_correction(stepped(-100e-12, 0.8), step_time, 3, 6);
    expect(near(early.jump, -100e-12, 1e-15), "a late reference reads a jump of -100 ps");
    expect(early.recovery > 0.0 && early.right_sign, "recovery against a negative jump is right");
    StepCorrection late = step_correction(stepped(100e-12, 0.8), step_time, 3, 6);
    expect(late.jump > 0.0 && late.recovery < 0.0 && late.right_sign,
           "recovery against a positive jump is right");
    expect(!step_correction(stepped(-100e-12, 1.2), step_time, 3, 6).right_sign,
           "a growing error is the wrong sign");
    expect(!step_correction(stepped(-100e-12, 0.995), step_time, 3, 6).right_sign,
           "a recovery under a tenth of the jump is not a correction");
    expect(throws([&] { step_correction(stepped(-100e-12, 0.8), 1e-12, 3, 6); }),
           "a step with too few samples before fails");
    expect(throws([&] { step_correction(stepped(-100e-12, 0.8), 18 * 8.333e-9, 3, 6); }),
           "a step with too few samples after fails");
    expect(throws([&] { step_correction(stepped(0.0, 0.8), step_time, 3, 6); }),
           "no jump fails");
    expect(throws([&] { step_correction(stepped(-100e-12, 0.8), step_time, 1, 6); }),
           "a single sample before the step fails");

    // the loop still pulling the edge earlier by 10 ps a period when the step comes
    auto drifting = [](double after_slope) {
        std::vector<PhaseSample> samples;
        for (int k = 0; k < 16; ++k) {
            double error = 280e-12 - 10e-12 * k;
            if (k >= 8) error = 200e-12 - 100e-12 + after_slope * (k - 8);
            samples.push_back({k * 8.333e-9, error});
        }
        return samples;
    };
    StepCorrection turned = step_correction(drifting(8e-12), step_time, 2, 6);
    expect(near(turned.jump, -100e-12, 1e-15), "jump is taken from the trend before the step");
    expect(turned.right_sign && near(turned.recovery, 90e-12, 1e-15),
           "a trend that turns back after the step is a correction");
    expect(!step_correction(drifting(-10e-12), step_time, 2, 6).right_sign,
           "a trend carried on unchanged is no correction");
    expect(!step_correction(drifting(-14e-12), step_time, 2, 6).right_sign,
           "a trend that speeds away is the wrong sign");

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
    test_correction();
    return check::failures == 0 ? 0 : 1;
}
