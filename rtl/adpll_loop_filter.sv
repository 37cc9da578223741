module adpll_loop_filter #(
  parameter logic [7:0] PRESET_KP = 8'd54,
  parameter logic [7:0] PRESET_KI = 8'd138,
  parameter logic [7:0] PRESET_CURVATURE = 8'd25
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              load,
  input  logic              run,
  input  logic [7:0]        start_code,
  input  logic [4:0]        count_high,
  input  logic [7:0]        count_low,
  input  logic [2:0]        dither,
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
  localparam logic [25:0] PRESET_KI_GAIN = 26'(PRESET_KI) << 16;
  localparam logic [25:0] PRESET_KP_GAIN = 26'(PRESET_KP) << 16;
  localparam logic signed [31:0] INTEG_MAX = (32'sd1 <<< 23) - 32'sd1;
  localparam logic signed [31:0] HALF      = 32'sd1 <<< (FRACTION - 1);

  logic [22:0]        integ, integ_d;
  logic signed [31:0] integ_sum, fine_sum;
  logic [22:0]        integ_next;
  logic [7:0]         fine_next, fine_excited, fine_adjusted, fine_crept, fine_d;
  logic signed [31:0] held_sum, adjusted, fine_shifted, held_code, crept_sum;
  logic signed [31:0] corrected, corrected_code;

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

  // Gains, refreshed every fourth period. The bank's local gain goes as 1/(1 - kappa u)^2 with u
  // the code less 128, so both gains are scaled by (1 - kappa u)^2 in 2^-16, kappa in 2^-14 a
  // code. The registers' gains and the code are held at a refresh, and each register below takes
  // its input four periods after the one before it; the paths from the held values, the distance
  // and the schedule are multicycle paths of four periods in the flow's constraints.
  logic [1:0]         phase;
  logic               refresh;
  logic signed [9:0]  distance;
  logic signed [19:0] bend, base;
  logic [33:0]        base_square;
  logic [17:0]        schedule;
  logic [25:0]        integral_gain_next, proportional_gain_next;
  logic [28:0]        integral_table [8];
  logic [28:0]        proportional_table [8];
  logic [28:0]        integral_odd [3];
  logic [28:0]        proportional_odd [3];
  logic [28:0]        integral_odd_next [3];
  logic [28:0]        proportional_odd_next [3];
  logic [25:0]        integral_gain, proportional_gain;
  logic [7:0]         kp_held, ki_held, curvature_held;

  assign refresh     = phase == 2'd3;
  assign bend        = 20'($signed({1'b0, curvature_held})) * 20'(distance) * 20'sd4;
  assign base        = (bend >= 20'sd65536) ? 20'sd0 : 20'sd65536 - bend;
  assign base_square = 34'(base) * 34'(base);

  assign integral_gain_next     = 26'(ki_held) * 26'(schedule);
  assign proportional_gain_next = 26'(kp_held) * 26'(schedule);
  always_comb
    for (int n = 0; n < 3; n++) begin
      integral_odd_next[n]     = 29'(integral_gain_next) * 29'(2 * n + 3);
      proportional_odd_next[n] = 29'(proportional_gain_next) * 29'(2 * n + 3);
    end

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      phase             <= 2'd0;
      kp_held           <= PRESET_KP;
      ki_held           <= PRESET_KI;
      curvature_held    <= PRESET_CURVATURE;
      distance          <= 10'sd0;
      schedule          <= 18'd65536;
      integral_gain     <= 26'(PRESET_KI_GAIN);
      proportional_gain <= 26'(PRESET_KP_GAIN);
      for (int n = 0; n < 3; n++) begin
        integral_odd[n]     <= 29'(PRESET_KI_GAIN) * 29'(2 * n + 3);
        proportional_odd[n] <= 29'(PRESET_KP_GAIN) * 29'(2 * n + 3);
      end
    end else begin
      phase <= phase + 2'd1;
      if (refresh) begin
        kp_held           <= kp;
        ki_held           <= ki;
        curvature_held    <= curvature;
        distance          <= $signed({2'b0, integral_code}) - 10'sd128;
        schedule          <= 18'((base_square + 34'd32768) >> 16);
        integral_gain     <= integral_gain_next;
        proportional_gain <= proportional_gain_next;
        for (int n = 0; n < 3; n++) begin
          integral_odd[n]     <= integral_odd_next[n];
          proportional_odd[n] <= proportional_odd_next[n];
        end
      end
    end

  // gain times 0 to 7
  always_comb begin
    integral_table[0]     = '0;
    proportional_table[0] = '0;
    for (int x = 1; x < 8; x++) begin
      if (x % 2 == 0) begin
        integral_table[x]     = integral_table[x / 2] << 1;
        proportional_table[x] = proportional_table[x / 2] << 1;
      end else if (x == 1) begin
        integral_table[x]     = 29'(integral_gain);
        proportional_table[x] = 29'(proportional_gain);
      end else begin
        integral_table[x]     = integral_odd[(x - 3) / 2];
        proportional_table[x] = proportional_odd[(x - 3) / 2];
      end
    end
  end

  // First stage: the table entries that the error picks, and the dither's term. The error in
  // eighths is 64 high + 8 low + dither - 128, so each product is two entries picked by the
  // one-hot digits plus a term for the dither, formed a period ahead with the rounding. ki is in
  // 2^-12 code a step and kp in 2^-3, and with the factor in 2^-16 the products are in 2^-31 and
  // 2^-22 code, rounded to the integrator's 2^-15. The stage ends at the picked entries, so that
  // no add follows the decode in this period.
  logic signed [35:0] integral_dither, proportional_dither;
  logic [28:0]        integral_high, integral_low, proportional_high, proportional_low;
  logic [28:0]        integral_table_next [8];
  logic [28:0]        proportional_table_next [8];
  logic [28:0]        integral_high_q, integral_low_q, proportional_high_q, proportional_low_q;
  logic signed [31:0] integral_dither_q, proportional_dither_q;
  logic [15:0]        integral_dither_low;
  logic [6:0]         proportional_dither_low;
  logic [2:0]         shift_integral_q;
  logic [1:0]         shift_q;
  logic               take;

  always_comb begin
    integral_table_next[0]     = '0;
    proportional_table_next[0] = '0;
    for (int x = 1; x < 8; x++) begin
      if (x % 2 == 0) begin
        integral_table_next[x]     = integral_table_next[x / 2] << 1;
        proportional_table_next[x] = proportional_table_next[x / 2] << 1;
      end else if (x == 1) begin
        integral_table_next[x]     = 29'(integral_gain_next);
        proportional_table_next[x] = 29'(proportional_gain_next);
      end else begin
        integral_table_next[x]     = integral_odd_next[(x - 3) / 2];
        proportional_table_next[x] = proportional_odd_next[(x - 3) / 2];
      end
    end
  end

  // the dither's term, with the rounding and the error's offset of -128 eighths
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      integral_dither     <= 36'sd32768 - (36'sd128 * 36'(PRESET_KI_GAIN));
      proportional_dither <= 36'sd64 - (36'sd128 * 36'(PRESET_KP_GAIN));
    end else if (refresh) begin
      integral_dither     <= 36'sd32768 + 36'(integral_table_next[dither]) - (36'(integral_gain_next) <<< 7);
      proportional_dither <= 36'sd64 + 36'(proportional_table_next[dither]) - (36'(proportional_gain_next) <<< 7);
    end else begin
      integral_dither     <= 36'sd32768 + 36'(integral_table[dither]) - (36'(integral_gain) <<< 7);
      proportional_dither <= 36'sd64 + 36'(proportional_table[dither]) - (36'(proportional_gain) <<< 7);
    end

  always_comb begin
    integral_high = '0;
    proportional_high = '0;
    for (int k = 0; k <= 4; k++)
      if (count_high[k]) begin
        integral_high     = integral_high | integral_table[k];
        proportional_high = proportional_high | proportional_table[k];
      end
    integral_low = '0;
    proportional_low = '0;
    for (int j = 0; j <= 7; j++)
      if (count_low[j]) begin
        integral_low     = integral_low | integral_table[j];
        proportional_low = proportional_low | proportional_table[j];
      end
  end

  // The dither's term is split at the rounding point: its part above is shifted for the gear
  // here, from registers, and its part below joins the picked entries' low bits in the second
  // stage. The gears are held with the entries, so the second stage shifts by the gear of the
  // period in which the error was read.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      integral_high_q         <= '0;
      integral_low_q          <= '0;
      proportional_high_q     <= '0;
      proportional_low_q      <= '0;
      integral_dither_q       <= '0;
      proportional_dither_q   <= '0;
      integral_dither_low     <= '0;
      proportional_dither_low <= '0;
      shift_integral_q        <= '0;
      shift_q                 <= '0;
      take                    <= 1'b0;
    end else begin
      integral_high_q         <= integral_high;
      integral_low_q          <= integral_low;
      proportional_high_q     <= proportional_high;
      proportional_low_q      <= proportional_low;
      integral_dither_q       <= 32'(integral_dither >>> 16) <<< shift_integral;
      proportional_dither_q   <= 32'(proportional_dither >>> 7) <<< shift;
      integral_dither_low     <= integral_dither[15:0];
      proportional_dither_low <= proportional_dither[6:0];
      shift_integral_q        <= shift_integral;
      shift_q                 <= shift;
      take                    <= run;
    end

  // Second stage, one period later: the integrator and the code each one sum and one clamp from
  // registers. A product rounded down at 2^-16 (integral) or 2^-7 (proportional) is the sum of
  // the parts of its three terms above that point plus the carry out of their parts below it, so
  // the carries are found beside the sum and the rounding is exact. The code is the integrator
  // before this step plus both steps, so the proportional part survives a clamp of the
  // integrator.
  logic [1:0]         integral_carry, proportional_carry;
  logic signed [31:0] integral_step, proportional_step;

  always_comb begin
    integral_carry     = 2'((18'({integral_high_q[9:0], 6'd0}) + 18'({integral_low_q[12:0], 3'd0})
                            + 18'(integral_dither_low)) >> 16);
    proportional_carry = 2'((9'({proportional_high_q[0], 6'd0}) + 9'({proportional_low_q[3:0], 3'd0})
                            + 9'(proportional_dither_low)) >> 7);

    integral_step     = ((32'(integral_high_q[28:10]) + 32'(integral_low_q[28:13])
                        + 32'(integral_carry)) <<< shift_integral_q) + integral_dither_q;
    proportional_step = ((32'(proportional_high_q[28:1]) + 32'(proportional_low_q[28:4])
                        + 32'(proportional_carry)) <<< shift_q) + proportional_dither_q;
  end

  always_comb begin
    integ_sum = $signed({9'd0, integ}) + integral_step;
    if (integ_sum < 0)              integ_next = '0;
    else if (integ_sum > INTEG_MAX) integ_next = INTEG_MAX[22:0];
    else                            integ_next = integ_sum[22:0];

    fine_sum  = ($signed({9'd0, integ}) + integral_step + proportional_step + HALF) >>> FRACTION;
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

  // next state of the integrator and the code; the step, which comes last, passes one mux
  logic stepping;
  assign stepping = take && !load && !adjust && !excite;

  always_comb begin
    integ_d = integ;
    fine_d  = fine;
    if (stepping) begin
      integ_d = integ_next;
      fine_d  = fine_next;
    end else if (load) begin
      integ_d = {start_code, 15'd0};
      fine_d  = start_code;
    end else if (adjust) begin
      integ_d = adjusted[22:0];
      fine_d  = fine_adjusted;
    end else if (excite) begin
      integ_d = corrected[22:0];
      fine_d  = fine_excited;
    end else if (hold_code && !take) begin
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
