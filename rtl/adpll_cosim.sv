`timescale 1ps/1ps

module adpll_cosim #(
  parameter logic [8:0] PRESET_COARSE = 9'd256,
  parameter logic [9:0] PRESET_FINE   = 10'd512,
  parameter logic [5:0] PRESET_I1     = 6'd28,
  parameter logic       PRESET_N32    = 1'b1,
  parameter logic [7:0] PRESET_CTRL   = 8'h00,
  parameter logic [4:0] PRESET_ALIGN  = 5'd0,
  parameter logic [7:0] PRESET_WAIT   = 8'd4,
  parameter logic [7:0] PRESET_KP     = 8'd20,
  parameter logic [7:0] PRESET_KI     = 8'd102,
  parameter logic       PRESET_LOCKED = 1'b0
) (
  input  logic [65:0] din,
  output logic [50:0] dout
);

  adpll_ctrl #(
    .PRESET_COARSE(PRESET_COARSE), .PRESET_FINE(PRESET_FINE), .PRESET_I1(PRESET_I1),
    .PRESET_N32(PRESET_N32), .PRESET_CTRL(PRESET_CTRL), .PRESET_ALIGN(PRESET_ALIGN),
    .PRESET_WAIT(PRESET_WAIT), .PRESET_KP(PRESET_KP), .PRESET_KI(PRESET_KI),
    .PRESET_LOCKED(PRESET_LOCKED)
  ) ctrl (
    .clk_ref (din[0]),
    .rst_n   (din[1]),
    .fb      (din[2]),
    .tdc_q   (din[40:3]),
    .count   (din[52:41]),
    .addr    (din[56:53]),
    .wdata   (din[64:57]),
    .we      (din[65]),
    .dither  (dout[50:48]),
    .rdata   (dout[47:40]),
    .calfail (dout[39]),
    .lol     (dout[38]),
    .lock    (dout[37]),
    .cnt_clr (dout[36]),
    .cnt_en  (dout[35]),
    .div_rst (dout[34]),
    .ext     (dout[33:30]),
    .p       (dout[29:25]),
    .i1      (dout[24:19]),
    .fine    (dout[18:9]),
    .coarse  (dout[8:0])
  );

endmodule
