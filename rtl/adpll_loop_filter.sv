module adpll_loop_filter (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              load,
  input  logic              run,
  input  logic [9:0]        start_code,
  input  logic signed [8:0] error,
  input  logic [1:0]        shift,
  input  logic [2:0]        shift_integral,
  input  logic              excite,
  input  logic signed [9:0] offset,
  input  logic              correct,
  input  logic signed [9:0] correction,
  input  logic              hold_code,
  input  logic signed [9:0] creep,
  input  logic              adjust,
  input  logic signed [9:0] adjust_codes,
  input  logic [7:0]        kp,
  input  logic [7:0]        ki,
  input  logic [9:0]        reset_code,
  output logic [9:0]        fine,
  output logic [9:0]        integral_code
);

  localparam int FRACTION = 13;
  localparam logic signed [31:0] INTEG_MAX = (32'sd1 <<< 23) - 32'sd1;
  localparam logic signed [31:0] HALF      = 32'sd1 <<< (FRACTION - 1);

  logic [22:0]        integ;
  logic signed [31:0] integ_step, integ_sum, integ_next;
  logic signed [31:0] prop_step, fine_sum;
  logic [9:0]         fine_next, fine_excited, fine_adjusted, fine_crept;
  logic signed [31:0] held_sum, adjusted, fine_shifted, held_code, crept_sum;
  logic signed [31:0] corrected, corrected_code;

  // the error is in eighths of a step, so ki (2^-10 code a step) is 2^-13 code an eighth and
  // kp (a code a step) is 2^10 units of 2^-13 code an eighth
  // the integrator's own code, without the proportional part, for band decisions
  assign held_code     = ($signed({9'd0, integ}) + HALF) >>> FRACTION;
  assign integral_code = (held_code > 32'sd1023) ? 10'd1023 : held_code[9:0];

  always_comb begin
    integ_step = (32'(error) * $signed({1'b0, ki})) <<< shift_integral;
    prop_step  = ((32'(error) * $signed({1'b0, kp})) <<< shift) <<< (FRACTION - 3);

    integ_sum  = $signed({9'd0, integ}) + integ_step;
    if (integ_sum < 0)              integ_next = '0;
    else if (integ_sum > INTEG_MAX) integ_next = INTEG_MAX;
    else                            integ_next = integ_sum;

    fine_sum = (integ_next + prop_step + HALF) >>> FRACTION;
    if (fine_sum < 0)              fine_next = 10'd0;
    else if (fine_sum > 32'sd1023) fine_next = 10'd1023;
    else                           fine_next = fine_sum[9:0];

    // code held by the integrator, moved against the drift once a cycle, plus the measurement offset
    corrected = $signed({9'd0, integ}) + (correct ? (32'(correction) <<< FRACTION) : 32'sd0);
    if (corrected < 0)              corrected = '0;
    else if (corrected > INTEG_MAX) corrected = INTEG_MAX;
    corrected_code = (corrected + HALF) >>> FRACTION;
    held_sum = corrected_code + 32'(offset);
    if (held_sum < 0)              fine_excited = 10'd0;
    else if (held_sum > 32'sd1023) fine_excited = 10'd1023;
    else                           fine_excited = held_sum[9:0];

    crept_sum = held_code + 32'(creep);
    if (crept_sum < 0)              fine_crept = 10'd0;
    else if (crept_sum > 32'sd1023) fine_crept = 10'd1023;
    else                            fine_crept = crept_sum[9:0];

    // band move: the integrator takes the code that the coarse step removed or added
    adjusted = $signed({9'd0, integ}) + (32'(adjust_codes) <<< FRACTION);
    if (adjusted < 0)              adjusted = '0;
    else if (adjusted > INTEG_MAX) adjusted = INTEG_MAX;
    fine_shifted = $signed({22'd0, fine}) + 32'(adjust_codes);
    if (fine_shifted < 0)              fine_adjusted = 10'd0;
    else if (fine_shifted > 32'sd1023) fine_adjusted = 10'd1023;
    else                               fine_adjusted = fine_shifted[9:0];
  end

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      integ <= {reset_code, 13'd0};
      fine  <= reset_code;
    end else if (load) begin
      integ <= {start_code, 13'd0};
      fine  <= start_code;
    end else if (adjust) begin
      integ <= adjusted[22:0];
      fine  <= fine_adjusted;
    end else if (excite) begin
      integ <= corrected[22:0];
      fine  <= fine_excited;
    end else if (run) begin
      integ <= integ_next[22:0];
      fine  <= fine_next;
    end else if (hold_code) begin
      fine  <= fine_crept;
    end

endmodule
