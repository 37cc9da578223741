module adpll_trim (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] measured,
  input  logic [15:0] target,
  input  logic [7:0]  exponent,
  input  logic [5:0]  i1,
  output logic        busy,
  output logic        done,
  output logic [5:0]  i1_next
);

  // I1 is proportional to the code plus the dac's fixed units
  localparam int I1_OFFSET = 34;

  // round(4096 log2(1 + i/64)) for i = 0 to 64
  function automatic logic [12:0] log_table(input logic [6:0] index);
    case (index)
      7'd0: return 13'd0; 7'd1: return 13'd92; 7'd2: return 13'd182; 7'd3: return 13'd271;
      7'd4: return 13'd358; 7'd5: return 13'd445; 7'd6: return 13'd530; 7'd7: return 13'd613;
      7'd8: return 13'd696; 7'd9: return 13'd778; 7'd10: return 13'd858; 7'd11: return 13'd937;
      7'd12: return 13'd1016; 7'd13: return 13'd1093; 7'd14: return 13'd1169; 7'd15: return 13'd1244;
      7'd16: return 13'd1319; 7'd17: return 13'd1392; 7'd18: return 13'd1465; 7'd19: return 13'd1536;
      7'd20: return 13'd1607; 7'd21: return 13'd1677; 7'd22: return 13'd1746; 7'd23: return 13'd1814;
      7'd24: return 13'd1882; 7'd25: return 13'd1949; 7'd26: return 13'd2015; 7'd27: return 13'd2080;
      7'd28: return 13'd2145; 7'd29: return 13'd2208; 7'd30: return 13'd2272; 7'd31: return 13'd2334;
      7'd32: return 13'd2396; 7'd33: return 13'd2457; 7'd34: return 13'd2518; 7'd35: return 13'd2578;
      7'd36: return 13'd2637; 7'd37: return 13'd2696; 7'd38: return 13'd2754; 7'd39: return 13'd2812;
      7'd40: return 13'd2869; 7'd41: return 13'd2926; 7'd42: return 13'd2982; 7'd43: return 13'd3037;
      7'd44: return 13'd3092; 7'd45: return 13'd3146; 7'd46: return 13'd3200; 7'd47: return 13'd3254;
      7'd48: return 13'd3307; 7'd49: return 13'd3359; 7'd50: return 13'd3412; 7'd51: return 13'd3463;
      7'd52: return 13'd3514; 7'd53: return 13'd3565; 7'd54: return 13'd3615; 7'd55: return 13'd3665;
      7'd56: return 13'd3715; 7'd57: return 13'd3764; 7'd58: return 13'd3812; 7'd59: return 13'd3861;
      7'd60: return 13'd3908; 7'd61: return 13'd3956; 7'd62: return 13'd4003; 7'd63: return 13'd4050;
      7'd64: return 13'd4096;
      default: return 13'd0;
    endcase
  endfunction

  localparam logic [2:0] IDLE     = 3'd0;
  localparam logic [2:0] TARGET   = 3'd1;
  localparam logic [2:0] MEASURED = 3'd2;
  localparam logic [2:0] PRESENT  = 3'd3;
  localparam logic [2:0] TRIAL    = 3'd4;
  localparam logic [2:0] COMPARE  = 3'd5;

  logic [2:0]          step;
  logic                looked_up;
  logic [16:0]         operand;
  logic [11:0]         mantissa, mantissa_found;
  logic [4:0]          lead, lead_found;
  logic [12:0]         low, high;
  logic signed [20:0]  log_value, target_log, ratio_log, present_log, trial_log;
  logic [5:0]          trial, candidate;
  logic [2:0]          bit_index;
  logic signed [31:0]  scaled, wanted;

  // one logarithm at a time, in two periods to keep each path short
  assign candidate = trial | (6'd1 << bit_index);
  always_comb
    case (step)
      TARGET:   operand = {1'b0, target};
      MEASURED: operand = {1'b0, measured};
      PRESENT:  operand = 17'(2 * (int'(i1) + I1_OFFSET));
      default:  operand = 17'(2 * (int'(candidate) + I1_OFFSET) - 1);
    endcase

  // leading one, then log2 in units of 1/4096 from a table of 64 and linear interpolation
  always_comb begin
    lead_found = 5'd0;
    for (int b = 0; b < 17; b++)
      if (operand[b]) lead_found = 5'(b);
    mantissa_found = 12'((operand << (5'd16 - lead_found)) >> 4);
    low       = log_table({1'b0, mantissa[11:6]});
    high      = log_table({1'b0, mantissa[11:6]} + 7'd1);
    log_value = 21'(signed'({1'b0, lead, 12'd0})) + 21'(signed'({1'b0, low}))
              + 21'(signed'({1'b0, ((13'(high - low) * 13'(mantissa[5:0])) >> 6)}));
  end

  // a code is kept when the I1 halfway below it still gives no more gain than the target asks,
  // so the search ends on the nearest code to I1 (target/measured)^(1/k)
  assign scaled = 32'(trial_log - present_log) * $signed({24'd0, exponent});
  assign wanted = 32'(ratio_log) <<< 6;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      busy        <= 1'b0;
      done        <= 1'b0;
      step        <= IDLE;
      looked_up   <= 1'b0;
      lead        <= 5'd0;
      mantissa    <= 12'd0;
      target_log  <= 21'sd0;
      ratio_log   <= 21'sd0;
      present_log <= 21'sd0;
      trial_log   <= 21'sd0;
      trial       <= 6'd0;
      bit_index   <= 3'd5;
      i1_next     <= 6'd0;
    end else begin
      done <= 1'b0;
      if (step == IDLE) begin
        if (start) begin
          busy      <= 1'b1;
          step      <= TARGET;
          looked_up <= 1'b0;
          trial     <= 6'd0;
          bit_index <= 3'd5;
        end
      end else if (step == COMPARE) begin
        if (scaled <= wanted) trial <= candidate;
        if (bit_index == 3'd0) begin
          busy    <= 1'b0;
          done    <= 1'b1;
          step    <= IDLE;
          i1_next <= (scaled <= wanted) ? candidate : trial;
        end else begin
          bit_index <= bit_index - 3'd1;
          step      <= TRIAL;
        end
      end else if (!looked_up) begin
        lead      <= lead_found;
        mantissa  <= mantissa_found;
        looked_up <= 1'b1;
      end else begin
        looked_up <= 1'b0;
        case (step)
          TARGET:   begin target_log  <= log_value;              step <= MEASURED; end
          MEASURED: begin ratio_log   <= target_log - log_value; step <= PRESENT;  end
          PRESENT:  begin present_log <= log_value;              step <= TRIAL;    end
          default:  begin trial_log   <= log_value;              step <= COMPARE;  end
        endcase
      end
    end

endmodule
