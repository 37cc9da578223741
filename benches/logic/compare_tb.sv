`timescale 1ns/1ps

module compare_tb;

  localparam real PERIOD = 1000.0 / 120.0;
  localparam int  SEED = 20261224;

  logic              clk = 1'b1;
  logic              rst_n = 1'b0;
  logic [37:0]       tdc_q = 38'h00_0000_ffff;
  logic [2:0]        dither, applied;
  logic signed [8:0] error;
  logic [4:0]        count_high;
  logic [7:0]        count_low;
  logic              saturated, quiet;
  logic              load = 1'b1, run = 1'b0;
  logic [1:0]        shift = 2'd2;
  logic [2:0]        shift_integral = 3'd4;
  logic [7:0]        single_fine, staged_fine;
  logic [18:0]       single_groups, staged_groups;
  logic [7:0]        single_code, staged_code;

  int seed = SEED;
  int compared = 0, differing = 0, clamped = 0, clamped_differing = 0, largest = 0;
  int failures = 0;
  int steps;
  bit clamp_now = 0, clamp_before = 0;
  logic [7:0] single_before = 8'd128, single_code_before = 8'd128;

  always #(PERIOD / 2.0) clk = ~clk;

  adpll_dither dither_source (.clk, .rst_n, .dither, .applied);

  adpll_tdc_decode decode (
    .clk, .rst_n, .tdc_q, .dither(applied), .error, .count_high, .count_low, .saturated, .quiet
  );

  filter_single single (
    .clk, .rst_n, .load, .run, .start_code(8'd128), .error, .shift, .shift_integral,
    .excite(1'b0), .offset(9'sd0), .correct(1'b0), .correction(9'sd0), .hold_code(1'b0),
    .creep(9'sd0), .adjust(1'b0), .adjust_codes(9'sd0), .kp(8'd54), .ki(8'd138),
    .curvature(8'd0), .reset_code(8'd128), .fine(single_fine), .fine_groups(single_groups),
    .integral_code(single_code)
  );

  adpll_loop_filter staged (
    .clk, .rst_n, .load, .run, .start_code(8'd128), .count_high, .count_low, .dither,
    .shift, .shift_integral, .excite(1'b0), .offset(9'sd0), .correct(1'b0), .correction(9'sd0),
    .hold_code(1'b0), .creep(9'sd0), .adjust(1'b0), .adjust_codes(9'sd0), .kp(8'd54),
    .ki(8'd138), .curvature(8'd0), .reset_code(8'd128), .fine(staged_fine),
    .fine_groups(staged_groups), .integral_code(staged_code)
  );

  function automatic logic [37:0] thermometer(int ones);
    return (ones >= 38) ? {38{1'b1}} : (38'd1 << ones) - 38'd1;
  endfunction

  // the one-stage filter's integrator sum left its range at this edge
  always @(negedge clk) begin
    clamp_before = clamp_now;
    clamp_now = run && (single.integ_sum < 0 || single.integ_sum > single.INTEG_MAX);
  end

  // the two-stage code at each edge against the one-stage code one edge earlier
  always @(negedge clk) begin
    #1.0;
    if (run && compared >= 0) begin
      if (compared > 2) begin
        int difference;
        difference = int'(staged_fine) - int'(single_before);
        if (clamp_before) clamped++;
        if (difference != 0) begin
          if (difference < 0) difference = -difference;
          if (clamp_before) begin
            clamped_differing++;
            if (difference > largest) largest = difference;
          end else begin
            differing++;
            if (differing < 10) $display("FAIL code at %0t: %0d against %0d", $time, staged_fine, single_before);
          end
        end
        if (staged_code != single_code_before) begin
          failures++;
          if (failures < 10) $display("FAIL integrator code at %0t", $time);
        end
      end
      compared++;
    end
    single_before = single_fine;
    single_code_before = single_code;
  end

  // errors in steps, the reading valid 3 ns after the rising edge and reset after the falling
  task automatic read(int error_steps);
    @(posedge clk);
    #3.0 tdc_q = thermometer(error_steps + 16);
    @(negedge clk);
    #0.5 tdc_q = 38'd0;
  endtask

  initial begin
    #20 rst_n = 1'b1;
    repeat (4) @(negedge clk);
    #1.0 load = 1'b0;
    run = 1'b1;

    // seeded errors at each gear
    for (int gear = 2; gear >= 0; gear--) begin
      shift = 2'(gear);
      shift_integral = 3'(2 * gear);
      repeat (4000) read($dist_uniform(seed, -6, 6));
    end

    // saturated errors at gear x4, late and then early, and the e = 0, +8, 0 sequence
    shift = 2'd2;
    shift_integral = 3'd4;
    repeat (40) read(22);
    repeat (10) read(0);
    repeat (80) read(-16);
    repeat (10) read(0);
    steps = 0;
    repeat (200) begin
      read(steps % 3 == 1 ? 8 : 0);
      steps++;
    end
    repeat (200) read($dist_uniform(seed, -16, 22));
    repeat (4) @(negedge clk);

    $display("compared periods = %0d", compared - 3);
    $display("differing away from a clamp = %0d", differing);
    $display("periods at a clamp = %0d, differing = %0d, by at most %0d codes", clamped, clamped_differing, largest);
    $display("compare_failures = %0d", failures + differing);
    $finish;
  end

endmodule
