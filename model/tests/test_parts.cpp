#include "check.hpp"
#include "loop_parts.hpp"
#include "params.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <string>

using namespace fantail;
using check::expect;
using check::near;
using check::throws;

namespace {

DcoSettings typical() {
    return {3.84e9, 256, 128, 28, 34, 1.4e6, 27e3, 7.2e6, 0.8, 20e6, -4e6, -1e-3};
}

void test_dco_law() {
    DcoLaw law(typical());
    expect(near(law.frequency(256, 128, 28), 3.84e9, 1e-3), "reference code gives the reference frequency");
    expect(near(law.frequency(256, 129, 28) - law.frequency(256, 128, 28), 27e3, 300),
           "one fine code at the reference is Kdco");
    expect(near(law.fine_gain(256, 128, 28), 27e3, 1e-6), "local fine gain at the reference is Kdco");
    expect(near(law.frequency(256, 255, 28) - law.frequency(256, 0, 28), 7.2e6, 1.0),
           "fine codes 0 to 255 span the fine range");
    expect(law.frequency(256, 225, 28) - law.frequency(256, 224, 28) >
               law.frequency(256, 25, 28) - law.frequency(256, 24, 28),
           "fine gain grows with code");
    expect(near(law.fine_gain(256, 224.5, 28), law.frequency(256, 225, 28) - law.frequency(256, 224, 28), 2.0),
           "local fine gain matches the step at code 225");

    // coarse bank
    expect(near(0.5 * (law.frequency(257, 128, 28) - law.frequency(255, 128, 28)), 1.4e6, 1.0),
           "slope at the reference coarse code is one coarse step");
    double low = 3.84e9 / std::sqrt(1.0 + 2.0 * 1.4e6 * 256 / 3.84e9);
    expect(near(law.frequency(0, 128, 28), low, 1.0),
           "coarse code 0 follows the removable-unit law");
    double range_high = law.frequency(356, 255, 28) - law.frequency(356, 0, 28);
    expect(near(range_high, 7.2e6 * (1.0 - 0.1), 1.0), "fine range falls by 10% over 100 coarse codes");

    // I1
    double ratio = (40.0 + 34.0) / (28.0 + 34.0);
    double range40 = law.frequency(256, 255, 40) - law.frequency(256, 0, 40);
    expect(near(range40 / 7.2e6, std::pow(ratio, 0.8), 1e-9), "fine range scales as I1^0.8");
    expect(std::fabs(range40 / 7.2e6 - ratio * ratio) > 0.1, "fine range does not scale as I1 squared");
    expect(near(law.fine_gain(256, 128, 40) / 27e3, std::pow(ratio, 0.8), 1e-9), "Kdco scales as I1^0.8");
    double change = ratio - 1.0;
    expect(near(law.frequency(256, 128, 40) - 3.84e9, 20e6 * change - 4e6 * change * change, 1e-3),
           "frequency at a fixed code moves with I1 by the fitted shift");
    expect(law.frequency(256, 128, 40) > law.frequency(256, 128, 28), "more I1 raises the frequency at a fixed code");

    DcoSettings linear = typical();
    linear.fine_range = 255 * 27e3;
    expect(near(DcoLaw(linear).curvature(), 0.0, 1e-9), "range of 255 Kdco is a linear bank");
    for (double reference : {90.0, 166.0, 200.0}) {
        DcoSettings shifted = linear;
        shifted.fine_ref = reference;
        // the range as a bench prints it, to six digits
        shifted.fine_range = 9.3698e6;
        shifted.kdco = 36.7443e3;
        DcoLaw law(shifted);
        expect(near(law.curvature(), 0.0, 1e-9),
               "range of 255 Kdco to six digits is a linear bank with the reference at " + std::to_string(int(reference)));
        expect(near(law.frequency(256, 0, 28) - law.frequency(256, 255, 28), -255 * 36.7443e3, 10.0),
               "linear bank spans 255 Kdco with the reference at " + std::to_string(int(reference)));
    }
    DcoSettings impossible = typical();
    impossible.fine_range = 0.5 * 255 * 27e3;
    expect(throws([&] { DcoLaw law(impossible); }), "fine range below 255 Kdco at mid-code fails");
    DcoSettings outside = typical();
    outside.fine_ref = 256;
    expect(throws([&] { DcoLaw law(outside); }), "a reference code off the 8-bit bank fails");
    DcoSettings wide = typical();
    wide.coarse_step = 20e6;
    expect(throws([&] { DcoLaw law(wide); }), "coarse step beyond the bank's reach fails");
    DcoSettings unbounded = typical();
    unbounded.i1_exponent = NAN;
    expect(throws([&] { DcoLaw law(unbounded); }), "an exponent that is not a number fails");
    DcoSettings flipped = typical();
    flipped.range_coarse_slope = 0.01;
    expect(throws([&] { DcoLaw law(flipped); }), "a range that changes sign over the coarse codes fails");
}

void test_fine_table() {
    DcoLaw smooth(typical());
    DcoSettings settings = typical();
    settings.fine_table = parse_fine_table("100:0 120:0.25 150:1");
    DcoLaw law(settings);
    double change = smooth.frequency(256, 150, 40) - smooth.frequency(256, 100, 40);
    expect(near(law.frequency(256, 110, 40) - smooth.frequency(256, 100, 40), 0.125 * change, 1e-3),
           "code 110 lies an eighth of the table's change above code 100");
    expect(near(law.frequency(256, 130, 40) - smooth.frequency(256, 100, 40), 0.5 * change, 1e-3),
           "code 130 lies halfway");
    expect(near(law.fine_gain(256, 135, 40), 0.75 * change / 30, 1e-6), "local gain is the table segment's slope");
    for (int code : {0, 99, 100, 150, 151, 255})
        expect(near(law.frequency(256, code, 40), smooth.frequency(256, code, 40), 1e-3),
               "code " + std::to_string(code) + " keeps the smooth law");
    expect(parse_fine_table("none").empty(), "none is no table");

    DcoSettings reversed = typical();
    reversed.fine_table = parse_fine_table("120:0 100:0.25 150:1");
    expect(throws([&] { DcoLaw bad(reversed); }), "codes out of order fail");
    DcoSettings repeated = typical();
    repeated.fine_table = parse_fine_table("100:0 100:0.5 150:1");
    expect(throws([&] { DcoLaw bad(repeated); }), "a repeated code fails");
    DcoSettings unscaled = typical();
    unscaled.fine_table = parse_fine_table("100:0 120:0.25 150:0.9");
    expect(throws([&] { DcoLaw bad(unscaled); }), "a table that does not end at 1 fails");
    DcoSettings single = typical();
    single.fine_table = parse_fine_table("100:0");
    expect(throws([&] { DcoLaw bad(single); }), "a single code fails");
    DcoSettings off_bank = typical();
    off_bank.fine_table = parse_fine_table("100:0 256:1");
    expect(throws([&] { DcoLaw bad(off_bank); }), "a code off the bank fails");
    for (const char* garbled : {"100:0 120:x 150:1", "100:0 120 150:1", "100:0 12o:0.25 150:1", "100:0 :0.5 150:1",
                                "100:0 120:0.25: 150:1", "100:0 120:nan 150:1", "none 100:0 150:1", ""})
        expect(throws([&] { parse_fine_table(garbled); }), std::string("garbled table '") + garbled + "' fails");
}

void test_oscillator() {
    Oscillator dco(4e9, 0.0, 0.0);
    expect(near(dco.next_edge(), 0.25e-9, 1e-21), "first edge after one period");
    dco.take_edge();
    dco.retune(0.25e-9 + 0.125e-9, 2e9);
    expect(near(dco.next_edge(), 0.375e-9 + 0.25e-9, 1e-21), "retune mid-cycle keeps the phase");
    dco.take_edge();
    expect(near(dco.next_edge(), 0.625e-9 + 0.5e-9, 1e-21), "period follows the new frequency");
    expect(throws([] { Oscillator(0.0, 0.0, 0.0); }), "zero frequency fails");
}

void test_fine_cells() {
    expect(fine_cells(0) == 0, "no group is no cell");
    expect(fine_cells(0xfu) == 15, "the binary groups hold 15 cells");
    expect(fine_cells(0x7fff0u) == 240, "fifteen groups of 16 hold 240 cells");
    expect(fine_cells(0x7ffffu) == 255, "every group is the top code");
    expect(fine_cells(0x00ff5u) == 133, "code 133 is 5 cells and eight groups of 16");
}

void test_divider() {
    expect(divider_modulus(0b00000, 0b1000) == 32, "p 00000 ext 1000 is N = 32");
    expect(divider_modulus(0b01111, 0b0100) == 31, "p 01111 ext 0100 is N = 31");
    expect(divider_modulus(0b00000, 0b0100) == 16, "four cells with p 0 is 16");
    expect(divider_modulus(0b11111, 0b1000) == 63, "five cells with p 11111 is 63");
    expect(divider_modulus(0b10000, 0b0100) == 16, "p4 is ignored with four cells");
}

void test_tdc() {
    TdcSettings tdc{10e-12, 0.0};
    expect(ones(tdc_word(tdc, 160e-12)) == 16, "16 steps late reads 16 ones");
    expect(ones(tdc_word(tdc, 201e-12)) == 20, "20 steps reads 20 ones");
    expect(ones(tdc_word(tdc, 120e-12)) == 12, "12 steps reads 12 ones");
    expect(ones(tdc_word(tdc, 372e-12)) == 37, "37 steps late is inside the span");
    expect(tdc_word(tdc, -50e-12) == 0, "early stop reads no ones");
    expect(tdc_word(tdc, 1e-9) == tdc_full, "stop past the range saturates");
    expect(tdc_word(tdc, INFINITY) == tdc_full, "missing stop reads full-scale late");
    expect(tdc_word(tdc, 95e-12) == 0x1ffu, "word is a thermometer from stage 0");
    TdcSettings offset{10e-12, 20e-12};
    expect(ones(tdc_word(offset, 180e-12)) == 16, "offset shifts the code");
}

void test_counter() {
    RippleCounter counter;
    for (int i = 0; i < 5; ++i) counter.clock(false);
    for (int i = 0; i < 10; ++i) counter.clock(true);
    for (int i = 0; i < 5; ++i) counter.clock(false);
    expect(counter.value() == 10, "ten clocks with enable count ten");
    counter.clear();
    expect(counter.value() == 0, "clear empties the counter");
    for (int i = 0; i < 4096; ++i) counter.clock(true);
    expect(counter.value() == 4095, "counter wraps at 12 bits");
}

void test_small_signal() {
    LoopResponse nominal = response_from_impulse(linear_impulse(0.044, 2.2e-4, 1.0, 20000), 120e6);
    expect(near(nominal.bandwidth, 1.003e6, 0.01e6), "alpha 0.044 and rho 2.2e-4 give 1.00 MHz");
    expect(near(nominal.peaking_db, 0.684, 0.02), "peaking about 0.68 dB");
    LoopResponse later = response_from_impulse(linear_impulse(0.044, 2.2e-4, 2.0, 20000), 120e6);
    expect(near(later.bandwidth, 1.058e6, 0.01e6), "one more period of latency widens the loop");
    LoopResponse doubled = response_from_impulse(linear_impulse(0.088, 4.4e-4, 1.0, 20000), 120e6);
    expect(doubled.bandwidth > 1.8e6 && doubled.bandwidth < 2.6e6, "twice the gain roughly doubles the bandwidth");
    expect(throws([] { linear_impulse(0.044, 2.2e-4, -1.0, 100); }), "negative latency fails");
}

void test_params() {
    std::string path = "test_parts.params";
    Params params({"a", "b"}, {"c"});
    std::ofstream(path) << "a = 1.5\n# note\n\nb = 2 # trailing\nc = x y\n";
    params.load(path);
    params.require_all();
    expect(params.number("a") == 1.5 && params.integer("b") == 2 && params.text("c") == "x y",
           "parameter file reads");
    params.set("a=3", "--set");
    expect(params.number("a") == 3.0, "override replaces a key");
    expect(throws([&] { params.set("z=3", "--set"); }), "override of an unknown key fails");

    std::ofstream(path) << "a = 1\nb = 2\nc = x\nd = 4\n";
    expect(throws([&] { Params({"a", "b"}, {"c"}).load(path); }), "unknown key fails");
    std::ofstream(path) << "a = 1\nc = x\n";
    expect(throws([&] {
               Params partial({"a", "b"}, {"c"});
               partial.load(path);
               partial.require_all();
           }),
           "missing key fails");
    std::ofstream(path) << "a = 1\na = 2\n";
    expect(throws([&] { Params({"a", "b"}, {"c"}).load(path); }), "repeated key fails");
    std::ofstream(path) << "a = 1x\n";
    expect(throws([&] { Params({"a", "b"}, {"c"}).load(path); }), "garbled number fails");
    std::ofstream(path) << "a 1\n";
    expect(throws([&] { Params({"a", "b"}, {"c"}).load(path); }), "line without = fails");
    std::remove(path.c_str());
    expect(throws([&] { Params({"a"}, {}).load(path); }), "missing file fails");

    std::ofstream(path) << "a = 1\nb = 2\n";
    Params optional({"a", "b"}, {"c"}, {"c"});
    optional.load(path);
    optional.require_all();
    expect(!optional.has("c") && optional.has("a"), "an optional key may be left out");
    expect(throws([] { Params({"a"}, {}, {"z"}); }), "an optional key must be a key");
    std::remove(path.c_str());
}

}  // namespace

int main() {
    test_dco_law();
    test_fine_table();
    test_oscillator();
    test_fine_cells();
    test_divider();
    test_tdc();
    test_counter();
    test_small_signal();
    test_params();
    return check::failures == 0 ? 0 : 1;
}
