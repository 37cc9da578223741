// the loop filter of commit 51a601d, in one stage, kept as the reference of compare_tb
module filter_single (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              load,
  input  logic              run,
  input  logic [7:0]        start_code,
  input  logic signed [8:0] error,
  input  logic [1:0]        shift,
  input  logic [2:0]        shift_integral,
  input  logic              excite,
  input  logic signed [8:0] offset,
  input  logic              correct,
  input  logic signed [8:0] correction,
  input  logic              hold_code,
  input  logic signed [8:0] creep,
  input  logic              adjust,
  input  logic signed [8:0] adjust_codes,
  input  logic [7:0]        kp,
  input  logic [7:0]        ki,
  input  logic [7:0]        curvature,
  input  logic [7:0]        reset_code,
  output logic [7:0]        fine,
  output logic [18:0]       fine_groups,
  output logic [7:0]        integral_code
);

  localparam int FRACTION = 15;
  localparam logic signed [31:0] INTEG_MAX = (32'sd1 <<< 23) - 32'sd1;
  localparam logic signed [31:0] HALF      = 32'sd1 <<< (FRACTION - 1);

  logic [22:0]        integ, integ_d;
  logic signed [31:0] integ_step, integ_sum, integ_next;
  logic signed [31:0] prop_step, fine_sum;
  logic [7:0]         fine_next, fine_excited, fine_adjusted, fine_crept, fine_d;
  logic signed [31:0] held_sum, adjusted, fine_shifted, held_code, crept_sum;
  logic signed [31:0] corrected, corrected_code;
  logic signed [9:0]  distance;
  logic signed [19:0] bend, base;
  logic [33:0]        base_square;
  logic [17:0]        schedule;
  logic signed [47:0] integ_product, prop_product;

  function automatic logic [7:0] clamp_code(input logic signed [31:0] value);
    if (value < 0)              return 8'd0;
    else if (value > 32'sd255)  return 8'd255;
    else                        return value[7:0];
  endfunction

  // binary groups of 1, 2, 4 and 8 cells below fifteen groups of 16, filled in order
  function automatic logic [18:0] groups(input logic [7:0] code);
    logic [18:0] g;
    g[3:0] = code[3:0];
    for (int t = 1; t <= 15; t++) g[3 + t] = code[7:4] >= 4'(t);
    return g;
  endfunction

  // the integrator's own code, without the proportional part, for band decisions
  assign held_code     = ($signed({9'd0, integ}) + HALF) >>> FRACTION;
  assign integral_code = clamp_code(held_code);

  // The bank's local gain goes as 1/(1 - kappa u)^2 with u the code less 128, so both gains are
  // scaled by (1 - kappa u)^2, in 2^-16, to hold the loop gain across the band-tracking window.
  // kappa is in 2^-14 a code. The factor follows the integrator's code one period late.
  assign distance    = $signed({2'b0, integral_code}) - 10'sd128;
  assign bend        = 20'($signed({1'b0, curvature})) * 20'(distance) * 20'sd4;
  assign base        = (bend >= 20'sd65536) ? 20'sd0 : 20'sd65536 - bend;
  assign base_square = 34'(base) * 34'(base);

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) schedule <= 18'd65536;
    else        schedule <= 18'((base_square + 34'd32768) >> 16);

  // the error is in eighths of a step, ki is in 2^-12 code a step (2^-15 code an eighth) and kp
  // in 2^-3 code a step (2^-6 code an eighth); with the factor in 2^-16, the products are in
  // 2^-31 and 2^-22 code and are rounded to the integrator's 2^-15
  always_comb begin
    integ_product = 48'(error) * $signed({40'd0, ki}) * $signed({30'd0, schedule});
    prop_product  = 48'(error) * $signed({40'd0, kp}) * $signed({30'd0, schedule});
    integ_step    = 32'((integ_product + 48'sd32768) >>> 16) <<< shift_integral;
    prop_step     = 32'((prop_product + 48'sd64) >>> 7) <<< shift;

    integ_sum  = $signed({9'd0, integ}) + integ_step;
    if (integ_sum < 0)              integ_next = '0;
    else if (integ_sum > INTEG_MAX) integ_next = INTEG_MAX;
    else                            integ_next = integ_sum;

    fine_sum  = (integ_next + prop_step + HALF) >>> FRACTION;
    fine_next = clamp_code(fine_sum);

    // code held by the integrator, moved against the drift once a cycle, plus the measurement offset
    corrected = $signed({9'd0, integ}) + (correct ? (32'(correction) <<< FRACTION) : 32'sd0);
    if (corrected < 0)              corrected = '0;
    else if (corrected > INTEG_MAX) corrected = INTEG_MAX;
    corrected_code = (corrected + HALF) >>> FRACTION;
    held_sum       = corrected_code + 32'(offset);
    fine_excited   = clamp_code(held_sum);

    crept_sum  = held_code + 32'(creep);
    fine_crept = clamp_code(crept_sum);

    // band move: the integrator takes the code that the coarse step removed or added
    adjusted = $signed({9'd0, integ}) + (32'(adjust_codes) <<< FRACTION);
    if (adjusted < 0)              adjusted = '0;
    else if (adjusted > INTEG_MAX) adjusted = INTEG_MAX;
    fine_shifted  = $signed({24'd0, fine}) + 32'(adjust_codes);
    fine_adjusted = clamp_code(fine_shifted);
  end

  // next state of the integrator and the code
  always_comb begin
    integ_d = integ;
    fine_d  = fine;
    if (load) begin
      integ_d = {start_code, 15'd0};
      fine_d  = start_code;
    end else if (adjust) begin
      integ_d = adjusted[22:0];
      fine_d  = fine_adjusted;
    end else if (excite) begin
      integ_d = corrected[22:0];
      fine_d  = fine_excited;
    end else if (run) begin
      integ_d = integ_next[22:0];
      fine_d  = fine_next;
    end else if (hold_code) begin
      fine_d  = fine_crept;
    end
  end

  // the groups are registered with the code, so both change on the same falling edge
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      integ       <= {reset_code, 15'd0};
      fine        <= reset_code;
      fine_groups <= groups(reset_code);
    end else begin
      integ       <= integ_d;
      fine        <= fine_d;
      fine_groups <= groups(fine_d);
    end

endmodule
