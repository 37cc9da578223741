`timescale 1ps/1fs

module loop_tb;

  localparam real REF_HZ      = 120.0e6;
  localparam real HALF_REF_PS = 0.5e12 / REF_HZ;
  localparam real STEP_PS     = 10.0;
  localparam real KDCO_HZ     = 28.0e3;
  localparam int  BAND_CODES  = 64;
  localparam real OFFSET_HZ   = 2.5e6;
  localparam real RETIME_PS   = 150.0;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b1;
  logic [37:0] tdc_q = 38'd0;
  logic        fb = 1'b0;
  logic [11:0] count = 12'd0;
  logic [3:0]  addr = 4'd1;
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

  // The behavioural dco has no I1 code, so the logic runs in manual mode without calibration. Its
  // coarse step equals the band step register's reset value, so band tracking in lock is exact,
  // and its bank is straight, so the bank curvature register is written to 0 before release.
  // Its fine term counts the cells of the group outputs.
  adpll_ctrl #(.PRESET_CTRL(8'h04)) dut (
    .clk_ref, .rst_n, .tdc_q, .fb, .count, .addr, .wdata, .we, .rdata,
    .coarse, .fine, .fine_groups, .i1, .p, .ext, .div_rst, .cnt_en, .cnt_clr, .lock, .lol, .calfail, .dither
  );

  // reference with phase steps
  real reference_shift = 0.0;
  always begin
    real pending;
    clk_ref = 1'b1;
    #(HALF_REF_PS);
    clk_ref = 1'b0;
    pending = reference_shift;
    reference_shift = 0.0;
    #(HALF_REF_PS + pending);
  end

  // dco
  real free_hz = 3.84e9;
  bit  dead = 1'b0;
  logic dco = 1'b0;

  function automatic int cells(logic [18:0] g);
    int n = int'(g[0]) + 2 * int'(g[1]) + 4 * int'(g[2]) + 8 * int'(g[3]);
    for (int t = 4; t <= 18; t++) n += 16 * int'(g[t]);
    return n;
  endfunction

  always begin
    if (dead) begin
      dco = 1'b0;
      #1000.0;
    end else begin
      #(0.5e12 / (free_hz + KDCO_HZ * (real'(cells(fine_groups)) - 128.0 + BAND_CODES * (real'(coarse) - 256.0))));
      dco = ~dco;
    end
  end

  always @(negedge clk_ref) begin
    #1.0;
    if (cells(fine_groups) != int'(fine)) check("group outputs hold the fine code", 1'b0);
  end

  // divider, which loads p and ext a few dco cycles after each output edge
  localparam int RELEASE_CYCLES = 2;
  localparam int SAMPLE_CYCLE   = 2;

  int  elapsed = 0;
  int  length = RELEASE_CYCLES;
  bit  running = 1'b0;
  int  slips_seen = 0;
  real last_feedback = -1.0e9;

  function automatic int period_length(logic [4:0] setting, logic [3:0] extend);
    return extend[3] ? 32 + int'(setting) : 16 + int'(setting[3:0]);
  endfunction

  always @(posedge dco or posedge div_rst)
    if (div_rst) begin
      elapsed = 0;
      length = RELEASE_CYCLES;
      running = 1'b0;
    end else begin
      elapsed++;
      if (running && elapsed == SAMPLE_CYCLE) length = period_length(p, ext);
      if (running && elapsed % 2 == 0 && elapsed <= 2 * (length / 2)) count_pulse();
      if (elapsed >= length) begin
        elapsed = 0;
        length = 1 << 30;
        running = 1'b1;
        fork
          begin
            #(RETIME_PS);
            last_feedback = $realtime;
            fb = 1'b1;
            #(HALF_REF_PS);
            fb = 1'b0;
          end
        join_none
      end
    end

  // ripple counter on the first cell, its gate resynchronised on the counted clock
  logic gate = 1'b0;
  task automatic count_pulse();
    if (gate) count = count + 12'd1;
    gate = cnt_en;
  endtask

  always @(posedge cnt_clr) count = 12'd0;

  always @(negedge clk_ref) begin
    #1.0;
    if (!div_rst && p == (ext[3] ? 5'b00001 : 5'b01110)) slips_seen++;
  end

  // vernier tdc: valid 3 ns after the rising edge, reset 0.5 ns after the falling edge
  int reading = 0, reading8 = 0;
  always @(posedge clk_ref) begin
    real start;
    logic [2:0] dither_at_start;
    real delay;
    int  ones;
    dither_at_start = dither;
    start = $realtime + real'(dither) * STEP_PS / 8.0;
    #3000.0;
    delay = last_feedback - start;
    if (delay >= 0.0)
      ones = (delay >= 38.0 * STEP_PS) ? 38 : int'($floor(delay / STEP_PS));
    else if (delay > -300.0)
      ones = 0;
    else
      ones = 38;
    reading = ones - 16;
    reading8 = 8 * reading + int'(dither_at_start);
    tdc_q = (ones == 38) ? {38{1'b1}} : (38'd1 << ones) - 38'd1;
  end

  always @(negedge clk_ref) begin
    #500.0 tdc_q = 38'd0;
  end

  // lock must follow at least 64 consecutive readings within 2.5 steps, in eighths
  int  quiet_run = 0, quiet_before = 0;
  bit  lock_before = 1'b0;
  always @(negedge clk_ref) begin
    quiet_before = quiet_run;
    quiet_run = (reading8 >= -20 && reading8 <= 20) ? quiet_run + 1 : 0;
    #1.0;
    if (lock && !lock_before) check("64 quiet readings before lock", quiet_before >= 64);
    lock_before = lock;
  end

  task automatic check(string what, bit condition);
    if (!condition) begin
      failures++;
      $display("FAIL %s at %0.1f ns", what, $realtime / 1000.0);
    end
  endtask

  `include "register_port.svh"

  real lol_time = -1.0, stop_time = 0.0;
  always @(posedge lol) if (lol_time < 0.0) lol_time = $realtime;

  task automatic wait_relock(int limit, output int periods);
    periods = 0;
    while (!dut.locked && !calfail && periods < limit) begin
      @(negedge clk_ref);
      #1.0;
      periods++;
    end
  endtask

  task automatic wait_lock(int limit, output int periods);
    periods = 0;
    while (!lock && !calfail && periods < limit) begin
      @(negedge clk_ref);
      #1.0;
      periods++;
    end
  endtask

  // largest |e| over a number of periods, and the period after which it stayed within 2
  task automatic watch_error(int length, output int largest, output int settled);
    largest = 0;
    settled = 0;
    repeat (length) begin
      @(negedge clk_ref);
      if (reading > largest) largest = reading;
      if (-reading > largest) largest = -reading;
      settled++;
      if (reading > 2 || reading < -2) settled = 0;
    end
    settled = length - settled;
  endtask

  // fine code plus the band steps that tracking has taken
  task automatic average_fine(int length, output real mean);
    mean = 0.0;
    repeat (length) begin
      @(negedge clk_ref);
      #1.0 mean += (real'(fine) + BAND_CODES * (real'(coarse) - 256.0)) / real'(length);
    end
  endtask

  task automatic self_test(int window, int per_period);
    logic [7:0] low, high, status;
    write_register(4'd7, 8'(window));
    write_register(4'd0, 8'h0c | (per_period == 16 ? 8'h02 : 8'h00));
    repeat (window + 8) @(posedge clk_ref);
    read_register(4'd1, status);
    read_register(4'd8, low);
    read_register(4'd9, high);
    $display("self-test w = %0d: count = %0d, expected %0d, done %b pass %b",
             window, {high[3:0], low}, window * per_period, status[6], status[7]);
    check("self-test done", status[6]);
    check("self-test pass", status[7]);
    check("self-test count", {high[3:0], low} >= window * per_period - 1 && {high[3:0], low} <= window * per_period + 1);
  endtask

  task automatic restart(logic n32, logic [4:0] align, real offset_hz);
    write_register(4'd0, {5'd1, n32, 1'b1});
    write_register(4'd13, {3'd0, align});
    free_hz = (n32 ? 32.0 : 31.0) * REF_HZ + offset_hz;
    slips_seen = 0;
    write_register(4'd0, {5'd1, n32, 1'b0});
  endtask

  initial begin
    int periods, largest, settled, first_slips;
    real fine_mean;
    logic [7:0] status, low, high;
    real release_time;

    #1000.0 rst_n = 1'b0;
    #20000.0 rst_n = 1'b1;

    // n = 32 from release with no offset, so the phase is found by slips
    free_hz = 3.84e9 + OFFSET_HZ;
    repeat (3) @(posedge clk_ref);
    write_register(4'd0, 8'h87);
    write_register(4'd12, 8'd0);
    write_register(4'd0, 8'h06);
    @(negedge div_rst);
    release_time = $realtime;
    wait_lock(3000, periods);
    first_slips = slips_seen;
    $display("n = 32, align 0: %0d slips, lock after %0d periods from release, fine = %0d",
             first_slips, periods, fine);
    check("lock with n = 32", lock && !calfail);
    check("slips reach the window in about half a period", first_slips >= 14 && first_slips <= 18);
    watch_error(64, largest, settled);
    check("no saturation after lock", largest < 16);

    // the integrator settles on the code that cancels the offset, below the tracking window
    watch_error(600, largest, settled);
    average_fine(64, fine_mean);
    $display("n = 32: mean fine code %0.1f after 600 more periods, coarse %0d, want %0.1f with the band steps",
             fine_mean, coarse, 128.0 - OFFSET_HZ / KDCO_HZ);
    check("fine code pulls the frequency in", fine_mean >= 127.0 - OFFSET_HZ / KDCO_HZ && fine_mean <= 129.0 - OFFSET_HZ / KDCO_HZ);
    check("band moved in lock", coarse == 9'd255);
    watch_error(64, largest, settled);
    check("quiet in lock", largest <= 2);
    read_register(4'd1, status);
    check("status reads locked", status[2:0] == 3'd7 && status[3]);

    // phase step of ten tdc steps on the reference
    reference_shift = 10.0 * STEP_PS;
    watch_error(400, largest, settled);
    $display("phase step of 10 steps: peak |e| = %0d, within 2 after %0d periods", largest, settled);
    check("phase step peak", largest >= 8 && largest <= 12);
    check("phase step settles", settled < 300);
    check("lock held through the phase step", lock && !lol);

    // self-test in lock
    self_test(8, 16);
    self_test(200, 16);

    // a jump of half a reference period saturates the tdc
    reference_shift = HALF_REF_PS;
    periods = 0;
    while (!lol && periods < 40) begin
      @(negedge clk_ref);
      #1.0;
      periods++;
    end
    $display("half-period jump: lol after %0d periods", periods);
    check("lol after eight saturated periods", lol && !lock && periods >= 8 && periods <= 12);
    wait_relock(3000, periods);
    $display("relock after %0d periods", periods);
    check("relock after loss", dut.locked);
    check("lock pin low while lol is set", !lock);
    check("lol sticky", lol);
    write_register(4'd0, 8'h16);
    @(negedge clk_ref);
    #1.0 check("lol cleared", !lol);
    check("lock pin follows once lol is cleared", lock);

    // the reference stops for 240.5 periods and returns, and the watchdog flags it from the feedback
    wait_lock(3000, periods);
    @(posedge clk_ref);
    stop_time = $realtime + HALF_REF_PS;
    lol_time = -1.0;
    reference_shift = 240.5 * 2.0 * HALF_REF_PS;
    #(2.0 * HALF_REF_PS + 1.0e6);
    $display("reference stopped: lock = %b, lol = %b during the stop, lol %0.1f periods after the last edge",
             lock, lol, (lol_time - stop_time) / (2.0 * HALF_REF_PS));
    check("lock low during the stop", !lock);
    check("lol within 64 periods of the stop", lol_time > stop_time && lol_time - stop_time <= 64.0 * 2.0 * HALF_REF_PS);
    @(posedge clk_ref);
    repeat (20) @(negedge clk_ref);
    check("lol sticky after the reference returns", lol && !lock);
    wait_relock(3000, periods);
    check("relock after the reference returns", dut.locked);
    write_register(4'd0, 8'h16);
    @(negedge clk_ref);
    #1.0 check("lock pin after the stop and lol clear", lock && !lol);

    // n = 31, where the shortened first period is short enough that the next one also takes it
    restart(1'b0, 5'd23, -1.0e6);
    @(negedge div_rst);
    check("ext for n = 31", ext == 4'b0100);
    wait_lock(3000, periods);
    $display("n = 31, align 23: %0d slips, lock after %0d periods, fine = %0d", slips_seen, periods, fine);
    check("lock with n = 31", lock && !calfail);
    check("n = 31 release lands within two slips", slips_seen <= 2);
    self_test(8, 15);

    // n = 32 with the offset that places the first aligned edge on a rising edge
    restart(1'b1, 5'd14, 0.5e6);
    wait_lock(3000, periods);
    $display("n = 32, align 14: %0d slips, lock after %0d periods, fine = %0d", slips_seen, periods, fine);
    check("lock with n = 32 aligned", lock && !calfail);
    check("aligned release lands within one slip", slips_seen <= 1);

    // dead oscillator
    dead = 1'b1;
    restart(1'b1, 5'd0, 0.0);
    @(negedge div_rst);
    periods = 0;
    while (!calfail && periods < 400) begin
      @(negedge clk_ref);
      #1.0;
      periods++;
    end
    $display("dead oscillator: calfail %0d periods after release", periods);
    check("calfail with a dead oscillator", calfail && !lock);
    check("calfail after 64 slips", periods == 3 + 3 * 64);
    read_register(4'd1, status);
    check("status reads calfail", status[5]);

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #200us;
    $display("FAIL timeout");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
