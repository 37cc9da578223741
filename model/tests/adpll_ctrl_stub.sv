module adpll_ctrl #(
    parameter logic [8:0] PRESET_COARSE = 9'd256,
    parameter logic [7:0] PRESET_FINE = 8'd128,
    parameter logic [5:0] PRESET_I1 = 6'd28,
    parameter logic PRESET_N32 = 1'b1,
    parameter logic [7:0] PRESET_CTRL = 8'd0,
    parameter logic [4:0] PRESET_ALIGN = 5'd0
) (
    input logic clk_ref,
    input logic rst_n,
    input logic [37:0] tdc_q,
    input logic fb,
    input logic [11:0] count,
    input logic [3:0] addr,
    input logic [7:0] wdata,
    input logic we,
    output logic [7:0] rdata,
    output logic [8:0] coarse,
    output logic [7:0] fine,
    output logic [18:0] fine_groups,
    output logic [5:0] i1,
    output logic [4:0] p,
    output logic [3:0] ext,
    output logic div_rst,
    output logic cnt_en,
    output logic cnt_clr,
    output logic lock,
    output logic lol,
    output logic calfail,
    output logic [2:0] dither
);

  assign dither = 3'd0;

  // fixed gains: kp = 8, ki = 163/4096
  localparam int KP = 8;
  localparam int KI = 163;

  logic [5:0] ones;
  logic signed [6:0] error, error_q;
  logic signed [31:0] integral;
  logic signed [31:0] code;
  logic [4:0] hold;
  logic [6:0] good;
  logic [3:0] saturated;
  logic [7:0] window, gate;
  logic [1:0] test;
  logic running;

  always_comb begin
    ones = '0;
    for (int i = 0; i < 38; i++) ones = ones + 6'(tdc_q[i]);
    error = 7'(signed'({1'b0, ones})) - 7'sd16;
  end

  assign p = PRESET_N32 ? 5'b00000 : 5'b01111;
  assign ext = PRESET_N32 ? 4'b1000 : 4'b0100;
  assign coarse = PRESET_COARSE;
  assign i1 = PRESET_I1;
  assign calfail = 1'b0;
  assign code = 32'(signed'({1'b0, PRESET_FINE})) + KP * 32'(error_q) + (integral >>> 12);

  always_comb begin
    fine_groups[3:0] = fine[3:0];
    for (int t = 1; t <= 15; t++) fine_groups[3 + t] = fine[7:4] >= 4'(t);
  end

  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      hold <= PRESET_ALIGN;
      div_rst <= 1'b1;
      running <= 1'b0;
      error_q <= '0;
      integral <= '0;
      fine <= PRESET_FINE;
      good <= '0;
      saturated <= '0;
      lock <= 1'b0;
      lol <= 1'b0;
    end else if (!running) begin
      if (hold == 0) begin
        div_rst <= 1'b0;
        running <= 1'b1;
      end else begin
        hold <= hold - 1'b1;
      end
    end else begin
      error_q <= error;
      integral <= integral + KI * 32'(error_q);
      fine <= code < 0 ? 8'd0 : code > 255 ? 8'd255 : 8'(code);

      good <= (error_q >= -2 && error_q <= 2) ? (good == 7'd127 ? good : good + 1'b1) : '0;
      saturated <= (error_q == -16 || error_q == 16) ? saturated + 1'b1 : '0;
      if (good >= 7'd64) lock <= 1'b1;
      if (lock && saturated == 4'd7) begin
        lock <= 1'b0;
        lol <= 1'b1;
      end
    end
  end

  // self-test: W at address 7, start with bit 3 at address 0
  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      window <= 8'd32;
      gate <= '0;
      test <= '0;
      cnt_en <= 1'b0;
      cnt_clr <= 1'b1;
    end else begin
      if (we && addr == 4'd7) window <= wdata;
      case (test)
        2'd0: if (we && addr == 4'd0 && wdata[3]) begin
          cnt_clr <= 1'b0;
          cnt_en <= 1'b1;
          gate <= window - 1'b1;
          test <= 2'd1;
        end
        2'd1: if (gate == 0) begin
          cnt_en <= 1'b0;
          test <= 2'd2;
        end else begin
          gate <= gate - 1'b1;
        end
        default: ;
      endcase
    end
  end

  always_comb begin
    case (addr)
      4'd1: rdata = {3'd0, calfail, lol, lock, test};
      4'd7: rdata = window;
      4'd8: rdata = count[7:0];
      4'd9: rdata = {4'd0, count[11:8]};
      default: rdata = '0;
    endcase
  end

endmodule
