module adpll_gain_measure (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic              coarse_mode,
  input  logic              narrow_mode,
  input  logic [7:0]        shift,
  input  logic signed [8:0] error,
  input  logic              saturated,
  output logic              active,
  output logic signed [8:0] offset,
  output logic signed [1:0] coarse_offset,
  output logic              correct,
  output logic signed [8:0] correction,
  output logic              narrow,
  output logic              done,
  output logic              rejected,
  output logic [15:0]       measured
);

  localparam int READINGS = 128;

  logic [7:0]          step;
  logic [7:0]          edge_index;
  logic [3:0]          position;
  logic signed [4:0]   weight;
  logic signed [19:0]  sum;
  logic signed [19:0]  ramp, ramp_next;
  logic signed [19:0]  final_sum;
  logic signed [13:0]  weighted, ramp_term;
  logic signed [26:0]  scaled;
  logic                spoiled;
  logic                mode, sweep_coarse, opening;

  // Code steps for the coming edge, about +-2.5 MHz at G*. The constant code moves the phase by
  // 0.8 of a tdc step over the window at G*, so the ramp ends sweep the steps' thresholds.
  assign edge_index   = active ? step : 8'd0;
  assign sweep_coarse = active ? mode : coarse_mode;
  always_comb
    if (!(active || start) || edge_index >= 8'(READINGS)) begin
      offset        = 9'sd0;
      coarse_offset = 2'sd0;
    end else if (sweep_coarse) begin
      offset        = 9'sd1;
      coarse_offset = edge_index[3] ? -2'sd1 : 2'sd1;
    end else if (active ? narrow : narrow_mode) begin
      offset        = edge_index[3] ? -9'sd63 : 9'sd65;
      coarse_offset = 2'sd0;
    end else begin
      offset        = edge_index[3] ? -9'sd90 : 9'sd92;
      coarse_offset = 2'sd0;
    end

  // least-squares weight of reading step - 1
  assign position = 4'(step - 8'd2);
  always_comb
    if (!position[3]) weight = 5'(2 * int'(position) - 7);
    else              weight = 5'(23 - 2 * int'(position));

  // A curved bank makes the mean frequency of the steps differ from that of the held code, and the
  // phase drifts (about 13 codes' worth at tt). The centre is moved down by that shift as the
  // reading starts, and the slope of each 16 readings then moves it by 0.39 of the drift left at
  // G* as the next cycle starts. The weights of every cycle are orthogonal to a ramp, so a slope
  // that changes at a cycle boundary leaves the sum intact.
  // each product is 5 by 9 bits, sign-extended after it
  assign ramp_term  = $signed(5'(2 * int'(position) - 15)) * error;
  assign ramp_next  = ramp + 20'(ramp_term);
  // the first correction, as the reading starts, is the shift that the bank's curvature predicts
  assign opening    = start && !active && !coarse_mode;
  assign correct    = opening || (active && !mode && step >= 8'd2 && position == 4'd15 && step != 8'(READINGS + 1));
  assign correction = opening ? -$signed({1'b0, shift}) : 9'((20'sd3 * ramp_next + 20'sd128) >>> 8);

  // the narrow steps are 64/91 of the wide ones, so their sum is scaled back to the wide steps
  assign weighted  = weight * error;
  assign final_sum = sum - 20'(weighted);
  assign scaled    = narrow ? (27'(final_sum) * 27'sd91 + 27'sd32) >>> 6 : 27'(final_sum);

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      active   <= 1'b0;
      mode     <= 1'b0;
      narrow   <= 1'b0;
      step     <= 8'd0;
      sum      <= 20'sd0;
      ramp     <= 20'sd0;
      spoiled  <= 1'b0;
      done     <= 1'b0;
      rejected <= 1'b0;
      measured <= 16'd0;
    end else begin
      done <= 1'b0;
      if (start && !active) begin
        active  <= 1'b1;
        mode    <= coarse_mode;
        narrow  <= narrow_mode && !coarse_mode;
        step    <= 8'd1;
        sum     <= 20'sd0;
        ramp    <= 20'sd0;
        spoiled <= 1'b0;
      end else if (active) begin
        step <= step + 8'd1;

        // readings of rising edges 1 to 128 are on the decode at edges 2 to 129
        if (step >= 8'd2) begin
          sum  <= final_sum;
          ramp <= (position == 4'd15) ? 20'sd0 : ramp_next;
          if (saturated) spoiled <= 1'b1;
        end
        if (step == 8'(READINGS + 1)) begin
          active   <= 1'b0;
          done     <= 1'b1;
          rejected <= spoiled || saturated;
          if (scaled < 0)               measured <= 16'd0;
          else if (scaled > 27'sd65535) measured <= 16'hffff;
          else                          measured <= scaled[15:0];
        end
      end
    end

endmodule
