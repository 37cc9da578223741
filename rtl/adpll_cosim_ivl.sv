`timescale 1ps/1ps

// ivlng keeps each port in one 32-bit word, so the vectors of adpll_cosim are split into words.
// Ports are taken in declaration order with the msb first, so the node lists match adpll_cosim.
module adpll_cosim_ivl #(
  parameter logic [8:0] PRESET_COARSE = 9'd256,
  parameter logic [7:0] PRESET_FINE   = 8'd128,
  parameter logic [5:0] PRESET_I1     = 6'd28,
  parameter logic       PRESET_N32    = 1'b1,
  parameter logic [7:0] PRESET_CTRL   = 8'h00,
  parameter logic [4:0] PRESET_ALIGN  = 5'd0,
  parameter logic [7:0] PRESET_WAIT   = 8'd4,
  parameter logic [7:0] PRESET_KP     = 8'd54,
  parameter logic [7:0] PRESET_KI     = 8'd138,
  parameter logic [15:0] PRESET_TARGET = 16'd5829,
  parameter logic       PRESET_LOCKED = 1'b0
) (
  input  logic [65:64] din_top,
  input  logic [63:32] din_high,
  input  logic [31:0]  din_low,
  output logic [59:32] dout_high,
  output logic [31:0]  dout_low
);

  adpll_cosim #(
    .PRESET_COARSE(PRESET_COARSE), .PRESET_FINE(PRESET_FINE), .PRESET_I1(PRESET_I1),
    .PRESET_N32(PRESET_N32), .PRESET_CTRL(PRESET_CTRL), .PRESET_ALIGN(PRESET_ALIGN),
    .PRESET_WAIT(PRESET_WAIT), .PRESET_KP(PRESET_KP), .PRESET_KI(PRESET_KI),
    .PRESET_TARGET(PRESET_TARGET), .PRESET_LOCKED(PRESET_LOCKED)
  ) cosim (
    .din  ({din_top, din_high, din_low}),
    .dout ({dout_high, dout_low})
  );

endmodule
