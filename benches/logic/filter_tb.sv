`timescale 1ns/1ps

module filter_tb;

  localparam real PERIOD = 1000.0 / 120.0;

  logic        clk_ref = 1'b1;
  logic        rst_n = 1'b1;
  logic [37:0] tdc_q = 38'd0;
  logic [11:0] count = 12'd0;
  logic [3:0]  addr = 4'd0;
  logic [7:0]  wdata = 8'd0;
  logic        we = 1'b0;
  logic [7:0]  rdata;
  logic [8:0]  coarse;
  logic [7:0]  fine;
  logic [18:0] fine_groups;
  logic [5:0]  i1;
  logic [4:0]  p;
  logic [3:0]  ext;
  logic        div_rst, cnt_en, cnt_clr, lock, lol, calfail;
  logic [2:0]  dither;

  int failures = 0;

  // error applied to the tdc in each period, and whether it carries a bubble
  int  plan [$];
  int  marks [$];
  int  mark_now = 0;
  int  marked [3] = '{-1, -1, -1};
  int  lock_rise = -1, lol_rise = -1;
  int  error_now = 0;
  bit  bubble_now = 0;

  // reference model of the filter
  longint integ, fine_model, schedule;
  int     curvature = 25;
  int     updates = 0, period_index = -1;
  int     captured = 0, first_decision = -1;
  int     dither_at_rise = 0, captured_dither = 0;
  int     slip_wait = 0;
  bit     slip_expected = 0, started = 0, slipping = 0;
  int     slips_in_row = 0;
  int     top_clamps = 0, bottom_clamps = 0;

  adpll_ctrl #(.PRESET_CTRL(8'h04)) dut (
    .clk_ref, .rst_n, .tdc_q, .fb(1'b0), .count, .addr, .wdata, .we, .rdata,
    .coarse, .fine, .fine_groups, .i1, .p, .ext, .div_rst, .cnt_en, .cnt_clr, .lock, .lol, .calfail, .dither
  );

  always #(PERIOD / 2.0) clk_ref = ~clk_ref;

  function automatic logic [37:0] thermometer(int error, bit bubble);
    int ones = error + 16;
    logic [37:0] q = (ones >= 38) ? {38{1'b1}} : (38'd1 << ones) - 38'd1;
    if (bubble && ones > 4 && ones < 30) q = q ^ (38'd5 << (ones - 2));
    return q;
  endfunction

  // tdc valid 3 ns after the rising edge, reset 0.5 ns after the falling edge
  always @(posedge clk_ref) begin
    dither_at_rise = dither;
    #3.0 tdc_q = thermometer(error_now, bubble_now);
  end

  always @(negedge clk_ref) begin
    #0.5 tdc_q = 38'd0;
  end

  task automatic expect_equal(string what, longint got, longint want);
    if (got != want) begin
      failures++;
      if (failures < 20) $display("FAIL %s at %0t: got %0d, want %0d", what, $time, got, want);
    end
  endtask

  function automatic longint clamp(longint value, longint low, longint high);
    return value < low ? low : (value > high ? high : value);
  endfunction

  // gain factor (1 - kappa u)^2 in 2^-16 from the code less 128, kappa in 2^-14 a code
  function automatic longint schedule_of(longint distance);
    longint base = 65536 - 4 * curvature * distance;
    if (base < 0) base = 0;
    return ((base * base + 32768) >>> 16) & 'h3ffff;
  endfunction

  // groups of 1, 2, 4 and 8 cells, then one group of 16 for each step of the upper nibble
  function automatic logic [18:0] groups_of(int code);
    logic [18:0] g;
    g[3:0] = 4'(code);
    for (int t = 1; t <= 15; t++) g[3 + t] = (code / 16) >= t;
    return g;
  endfunction

  // the gains and their factor move every fourth period, one register a refresh
  longint distance = 0, gain_integral = 138 * 65536, gain_proportional = 54 * 65536;
  longint kp_held = 54, ki_held = 138, curvature_held = 25;
  longint step_integral = 0, step_proportional = 0;
  bit     take = 0;
  // model step at each falling edge: the products of the reading captured at the previous edge
  // are formed, and the products of the reading before it are added
  always @(negedge clk_ref) begin
    int shift, previous, eighths;
    bit saturated, refresh;
    longint integ_before;
    refresh = dut.loop_filter.refresh;
    if (started) begin
      period_index++;
      previous = captured;
      eighths = 8 * previous + captured_dither;
      captured = error_now;
      captured_dither = dither_at_rise;
      saturated = previous >= 22 || previous == -16;
      slip_expected = 0;
      if (mark_now != 0) marked[mark_now] = period_index;
      if (take) begin
        integ_before = integ;
        integ = clamp(integ + step_integral, 0, (1 << 23) - 1);
        fine_model = clamp((integ_before + step_integral + step_proportional + 16384) >>> 15, 0, 255);
      end
      if (period_index >= first_decision) begin
        if (saturated && slip_wait == 0 && !lock) slip_expected = 1;
        // while slipping the fine code is the integrator's plus 37 codes of creep, or minus 37
        // from the 32nd slip in a row on
        if (lock || (!saturated && slip_wait == 0)) begin
          shift = updates < 96 ? 2 : (updates < 192 ? 1 : 0);
          step_integral = ((gain_integral * eighths + 32768) >>> 16) << (2 * shift);
          step_proportional = ((gain_proportional * eighths + 64) >>> 7) << shift;
          if (!take) slipping = 0;
          take = 1;
        end else begin
          if (slipping && !take) fine_model = clamp(((integ + 16384) >>> 15) + (slips_in_row[5] ? -37 : 37), 0, 255);
          take = 0;
        end
        if (!saturated) slips_in_row = 0;
        else if (slip_expected) slips_in_row++;
        if (slip_expected) slipping = 1;
        slip_wait = slip_expected ? 2 : (slip_wait > 0 ? slip_wait - 1 : 0);
        if (updates > 0 || !saturated) updates++;
      end
    end
    if (refresh) begin
      gain_integral = ki_held * schedule;
      gain_proportional = kp_held * schedule;
      curvature = curvature_held;
      schedule = schedule_of(distance);
      distance = int'(dut.loop_filter.integral_code) - 128;
      kp_held = dut.kp;
      ki_held = dut.ki;
      curvature_held = dut.curvature;
    end
    if (started) begin
      #1.0;
      if (lock && lock_rise < 0) lock_rise = period_index;
      if (lol && lol_rise < 0) begin
        lol_rise = period_index;
        updates = 0;
      end
      if (fine == 8'd255) top_clamps++;
      if (fine == 8'd0) bottom_clamps++;
      expect_equal("fine", fine, fine_model);
      expect_equal("fine groups", fine_groups, groups_of(int'(fine_model)));
      expect_equal("p", p, slip_expected ? 5'b00001 : 5'b00000);
    end
  end

  `include "register_port.svh"

  task automatic push(int error, int mark);
    plan.push_back(error);
    marks.push_back(mark);
  endtask

  task automatic run_plan();
    while (plan.size() > 0) begin
      @(posedge clk_ref);
      error_now = plan.pop_front();
      mark_now = (marks.size() > 0) ? marks.pop_front() : 0;
      bubble_now = (error_now % 3) == 1;
    end
  endtask

  initial begin
    logic [7:0] value;
    integ = 64'd128 << 15;
    fine_model = 128;
    schedule = 65536;

    #1 rst_n = 1'b0;
    #20 rst_n = 1'b1;
    repeat (3) @(posedge clk_ref);

    // registers read back their reset values
    read_register(4'd10, value);  expect_equal("kp reset", value, 54);
    read_register(4'd11, value);  expect_equal("ki reset", value, 138);
    read_register(4'd12, value);  expect_equal("bias wait reset", value, 4);
    read_register(4'd7, value);   expect_equal("window reset", value, 8);
    read_register(4'd6, value);   expect_equal("i1 reset", value, 28);
    read_register(4'd2, value);   expect_equal("coarse low reset", value, 0);
    read_register(4'd3, value);   expect_equal("coarse high reset", value, 1);
    read_register(4'd0, value);   expect_equal("control reset", value, 8'h06);

    // the manual bit keeps the start-up of release, align and acquire without calibration
    expect_equal("ext for n = 32", ext, 4'b1000);

    // hold the loop while the start code is written, then let it run
    write_register(4'd0, 8'h07);
    write_register(4'd4, 8'h7d);
    write_register(4'd5, 8'h01);
    write_register(4'd7, 8'd3);
    read_register(4'd7, value);   expect_equal("window floor", value, 8);
    read_register(4'd4, value);   expect_equal("fine start", value, 8'h7d);
    read_register(4'd5, value);   expect_equal("free address 5", value, 0);
    integ = 64'h7d << 15;
    fine_model = 'h7d;

    repeat (8) @(posedge clk_ref);
    expect_equal("div_rst held while hold is set", div_rst, 1);
    error_now = 3;
    write_register(4'd0, 8'h06);

    // release, then two readings are passed over
    @(negedge div_rst);
    started = 1;
    first_decision = 2;

    // step, sign change, saturation before lock, clamps and a gain change
    repeat (40) push(3, 0);
    repeat (30) push(-5, 0);
    repeat (5) push(22, 0);
    repeat (3) push(-16, 0);
    repeat (30) push(7, 0);
    repeat (15) push(0, 0);
    push(9, 0);
    repeat (3) push(21, 0);
    repeat (10) push(15, 0);
    repeat (100) push(-15, 0);
    repeat (40) push(-1, 0);
    run_plan();

    write_register(4'd10, 8'd37);
    write_register(4'd11, 8'd81);
    write_register(4'd0, 8'h86);
    write_register(4'd12, 8'd40);
    write_register(4'd0, 8'h06);
    repeat (10) push(-15, 0);
    repeat (12) push(2, 0);
    push(-9, 0);
    repeat (10) push(4, 0);
    repeat (12) push(-2, 0);
    push(6, 0);
    run_plan();
    #(4 * PERIOD);

    expect_equal("reached 1x gear", updates > 192, 1);
    expect_equal("no lock yet", lock, 0);
    $display("periods from the first update = %0d, clamped periods = %0d high, %0d low", updates, top_clamps, bottom_clamps);

    // lock after 64 quiet readings in a row, the locked state being entered first
    repeat (20) push(0, 0);
    push(5, 0);
    push(1, 1);
    repeat (69) push(1, 0);

    // in lock the filter takes saturated readings, and eight in a row raise lol
    repeat (7) push(22, 0);
    push(0, 0);
    push(-16, 2);
    repeat (7) push(-16, 0);
    repeat (6) push(-2, 0);
    run_plan();
    #(4 * PERIOD);
    $display("lock after %0d quiet readings, lol after %0d saturated readings",
             lock_rise - marked[1], lol_rise - marked[2]);
    expect_equal("lock after 64 quiet readings", lock_rise - marked[1], 64);
    expect_equal("lol after 8 saturated readings", lol_rise - marked[2], 8);
    expect_equal("lock cleared by the loss", lock, 0);
    expect_equal("lol set", lol, 1);
    expect_equal("upper clamp reached", top_clamps > 0, 1);
    expect_equal("lower clamp reached", bottom_clamps > 0, 1);
    expect_equal("no calfail", calfail, 0);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #1ms;
    $display("FAIL timeout");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
