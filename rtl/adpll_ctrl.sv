module adpll_ctrl #(
  parameter logic [8:0] PRESET_COARSE = 9'd256,
  parameter logic [7:0] PRESET_FINE   = 8'd128,
  parameter logic [5:0] PRESET_I1     = 6'd28,
  parameter logic       PRESET_N32    = 1'b1,     // 1: N = 32, 0: N = 31
  parameter logic [7:0] PRESET_CTRL   = 8'h00,    // reset value of the control register
  parameter logic [4:0] PRESET_ALIGN  = 5'd0,     // extra DCO cycles in the first divider period after release
  parameter logic [7:0] PRESET_WAIT   = 8'd4,     // reference periods of bias wait
  parameter logic [7:0] PRESET_KP     = 8'd54,     // 2^-3 code a tdc step
  parameter logic [7:0] PRESET_KI     = 8'd138,    // 2^-12 code a tdc step
  parameter logic [15:0] PRESET_TARGET = 16'd5829, // gain reading that the trim aims at
  parameter logic       PRESET_LOCKED = 1'b0,     // 1: release straight into lock at gear x1, for transistor runs
  parameter logic [7:0] PRESET_K      = 8'd51,    // trim exponent k in 1/64, R proportional to I1^k
  parameter logic [7:0] PRESET_CURVATURE = 8'd25  // bank curvature kappa in 2^-14 a code, fit at tt, 6 bits
) (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic [37:0] tdc_q,
  input  logic        fb,
  input  logic [11:0] count,
  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        we,
  output logic [7:0]  rdata,
  output logic [8:0]  coarse,
  output logic [7:0]  fine,
  output logic [18:0] fine_groups,
  output logic [5:0]  i1,
  output logic [4:0]  p,
  output logic [3:0]  ext,
  output logic        div_rst,
  output logic        cnt_en,
  output logic        cnt_clr,
  output logic        lock,
  output logic        lol,
  output logic        calfail,
  output logic [2:0]  dither
);

  logic              reset_n;
  logic signed [8:0] error;
  logic [4:0]        count_high;
  logic [7:0]        count_low;
  logic [2:0]        dither_applied;
  logic              saturated, quiet;
  logic [2:0]        state;
  logic              release_now, slip, filter_load, filter_run;
  logic [1:0]        shift;
  logic [2:0]        shift_integral;
  logic              hold, n32_select, test_start, lol_clear, manual;
  logic [7:0]        start_fine, load_code, integral_code;
  logic [8:0]        coarse_set;
  logic [5:0]        i1_set, i1_next;
  logic              coarse_write, i1_write;
  logic [7:0]        exponent, curvature, band_step, refine_gain;
  logic [15:0]       target, measured, referred, gain_value;
  logic [7:0]        band_live;
  logic signed [1:0] coarse_offset;
  logic              measure_coarse;
  logic              adjust, count_start, count_done, hold_code;
  logic signed [8:0] creep;
  logic signed [8:0] adjust_codes, offset, correction;
  logic              correct, measure_narrow, narrow;
  logic [7:0]        measure_shift;
  logic              measure_start, measure_active, measure_done, measure_rejected;
  logic              trim_start, trim_busy, trim_done;
  logic [1:0]        passes;
  logic              converged;
  logic [3:0]        cause;
  logic [5:0]        band_code;
  logic [7:0]        window, kp, ki, bias_wait;
  logic [4:0]        align_offset;
  logic              test_done, test_pass;
  logic [11:0]       test_count;
  logic              locked, lol_loop, lost;

  adpll_reset_sync reset_sync (
    .clk(clk_ref), .rst_n, .rst_sync_n(reset_n)
  );

  adpll_dither dither_source (
    .clk(clk_ref), .rst_n(reset_n), .dither, .applied(dither_applied)
  );

  adpll_tdc_decode tdc_decode (
    .clk(clk_ref), .rst_n(reset_n), .tdc_q, .dither(dither_applied), .error, .count_high, .count_low,
    .saturated, .quiet
  );

  adpll_sequencer #(
    .START_LOCKED(PRESET_LOCKED), .RESET_COARSE(PRESET_COARSE), .RESET_I1(PRESET_I1)
  ) sequencer (
    .clk(clk_ref), .rst_n(reset_n), .hold, .manual, .bias_wait, .lol_clear, .saturated, .quiet,
    .error, .lost, .n32(ext[3]), .fine(integral_code), .coarse_set, .coarse_write, .i1_set, .i1_write,
    .band_step, .refine_gain, .curvature, .target, .count_done, .count(test_count), .measure_active,
    .measure_done, .measure_rejected, .measured, .referred, .coarse_offset, .trim_busy, .trim_done, .i1_next,
    .state, .div_rst, .release_now, .slip, .filter_load, .filter_run, .shift, .shift_integral,
    .hold_code, .creep, .adjust, .adjust_codes, .count_start, .measure_start, .measure_coarse,
    .measure_narrow, .measure_shift, .gain_value,
    .band_live, .trim_start, .coarse, .i1, .passes,
    .converged, .cause, .band_code, .lock(locked), .lol(lol_loop), .calfail
  );

  adpll_gain_measure gain_measure (
    .clk(clk_ref), .rst_n(reset_n), .start(measure_start), .coarse_mode(measure_coarse),
    .narrow_mode(measure_narrow), .shift(measure_shift), .error, .saturated, .active(measure_active), .offset, .coarse_offset,
    .correct, .correction, .narrow, .done(measure_done), .rejected(measure_rejected), .measured
  );

  adpll_gain_refer gain_refer (
    .clk(clk_ref), .rst_n(reset_n), .code(integral_code), .curvature, .narrow, .measured, .referred
  );

  adpll_trim trim (
    .clk(clk_ref), .rst_n(reset_n), .start(trim_start), .measured(gain_value), .target, .exponent, .i1,
    .busy(trim_busy), .done(trim_done), .i1_next
  );

  adpll_watchdog watchdog (
    .clk(clk_ref), .rst_n(reset_n), .fb, .clear(lol_clear), .lost
  );

  // the pin shows lock only while no loss is flagged, even if the reference has stopped
  assign lol  = lol_loop || lost;
  assign lock = locked && !lol;

  // calibration starts from mid-code, a manual or preset start from the register
  assign load_code = (manual || PRESET_LOCKED) ? start_fine : 8'd128;

  adpll_loop_filter #(
    .PRESET_KP(PRESET_KP), .PRESET_KI(PRESET_KI), .PRESET_CURVATURE(PRESET_CURVATURE)
  ) loop_filter (
    .clk(clk_ref), .rst_n(reset_n), .load(filter_load), .run(filter_run),
    .start_code(load_code), .count_high, .count_low, .dither, .shift, .shift_integral,
    .excite(measure_start || measure_active), .offset, .correct, .correction, .hold_code, .creep, .adjust, .adjust_codes,
    .kp, .ki, .curvature, .reset_code(PRESET_FINE), .fine, .fine_groups, .integral_code
  );

  adpll_divider_control divider_control (
    .clk(clk_ref), .rst_n(reset_n), .n32_select, .follow(div_rst), .release_now,
    .align_offset, .slip, .reset_n32(PRESET_N32), .p, .ext
  );

  adpll_self_test self_test (
    .clk(clk_ref), .rst_n(reset_n), .start(test_start), .search(count_start), .window,
    .n32(ext[3]), .count, .cnt_clr, .cnt_en, .done(test_done), .finished(count_done),
    .pass(test_pass), .result(test_count)
  );

  adpll_registers #(
    .PRESET_COARSE(PRESET_COARSE), .PRESET_FINE(PRESET_FINE), .PRESET_I1(PRESET_I1),
    .PRESET_N32(PRESET_N32), .PRESET_CTRL(PRESET_CTRL), .PRESET_ALIGN(PRESET_ALIGN),
    .PRESET_WAIT(PRESET_WAIT), .PRESET_KP(PRESET_KP), .PRESET_KI(PRESET_KI),
    .PRESET_TARGET(PRESET_TARGET), .PRESET_K(PRESET_K), .PRESET_CURVATURE(PRESET_CURVATURE)
  ) registers (
    .clk(clk_ref), .rst_n(reset_n), .addr, .wdata, .we, .rdata,
    .state, .lock, .lol, .calfail, .test_done, .test_pass, .test_count, .fine, .coarse, .i1,
    .measured(gain_value), .band_live, .passes, .converged, .cause, .band_code,
    .hold, .n32_select, .manual, .test_start, .lol_clear, .coarse_set, .coarse_write,
    .start_fine, .i1_set, .i1_write, .window, .kp, .ki, .bias_wait, .align_offset,
    .exponent, .curvature, .target, .band_step, .refine_gain
  );

endmodule
