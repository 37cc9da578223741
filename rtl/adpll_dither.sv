module adpll_dither (
  input  logic       clk,
  input  logic       rst_n,
  output logic [2:0] dither,
  output logic [2:0] applied
);

  localparam logic [15:0] SEED = 16'hace1;

  logic [15:0] lfsr;

  // x^16 + x^14 + x^13 + x^11 + 1, one step a period
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      lfsr    <= SEED;
      applied <= 3'd0;
    end else begin
      lfsr    <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      applied <= dither;
    end

  // the code set at one falling edge delays the next tdc start, and its reading is captured
  // at the falling edge after that, together with the code in applied
  assign dither = lfsr[2:0];

endmodule
