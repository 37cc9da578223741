module adpll_divider_control (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       n32_select,
  input  logic       follow,
  input  logic       release_now,
  input  logic [4:0] align_offset,
  input  logic       slip,
  input  logic       reset_n32,
  output logic [4:0] p,
  output logic [3:0] ext
);

  logic       n32;
  logic [4:0] shorten;
  logic [3:0] cut;
  logic [4:0] p_next;

  // n = 31 can only shorten a period, so the offset is taken modulo 31, within the 15 cycles of four cells
  always_comb begin
    shorten = (align_offset == 5'd0) ? 5'd0 : 5'd31 - align_offset;
    cut     = (shorten > 5'd15) ? 4'd15 : shorten[3:0];
  end

  always_comb
    if (release_now)
      p_next = n32_select ? align_offset : {1'b0, 4'd15 - cut};
    else if (slip)
      p_next = n32 ? 5'b00001 : 5'b01110;
    else
      p_next = n32 ? 5'b00000 : 5'b01111;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      n32 <= reset_n32;
      p   <= reset_n32 ? 5'b00000 : 5'b01111;
    end else begin
      if (follow) n32 <= n32_select;
      p <= p_next;
    end

  assign ext = n32 ? 4'b1000 : 4'b0100;

endmodule
