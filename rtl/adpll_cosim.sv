`timescale 1ps/1ps

module adpll_cosim #(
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
  input  logic [65:0] din,
  output logic [59:0] dout
);

  adpll_ctrl #(
    .PRESET_COARSE(PRESET_COARSE), .PRESET_FINE(PRESET_FINE), .PRESET_I1(PRESET_I1),
    .PRESET_N32(PRESET_N32), .PRESET_CTRL(PRESET_CTRL), .PRESET_ALIGN(PRESET_ALIGN),
    .PRESET_WAIT(PRESET_WAIT), .PRESET_KP(PRESET_KP), .PRESET_KI(PRESET_KI),
    .PRESET_TARGET(PRESET_TARGET), .PRESET_LOCKED(PRESET_LOCKED)
  ) ctrl (
    .clk_ref (din[0]),
    .rst_n   (din[1]),
    .fb      (din[2]),
    .tdc_q   (din[40:3]),
    .count   (din[52:41]),
    .addr    (din[56:53]),
    .wdata   (din[64:57]),
    .we      (din[65]),
    .dither      (dout[59:57]),
    .rdata       (dout[56:49]),
    .calfail     (dout[48]),
    .lol         (dout[47]),
    .lock        (dout[46]),
    .cnt_clr     (dout[45]),
    .cnt_en      (dout[44]),
    .div_rst     (dout[43]),
    .ext         (dout[42:39]),
    .p           (dout[38:34]),
    .i1          (dout[33:28]),
    .fine_groups (dout[27:9]),
    .fine        (),
    .coarse      (dout[8:0])
  );

endmodule
