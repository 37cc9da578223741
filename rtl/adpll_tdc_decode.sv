module adpll_tdc_decode (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [37:0]       tdc_q,
  input  logic [2:0]        dither,
  output logic signed [8:0] error,
  output logic              saturated,
  output logic              quiet
);

  logic [37:0] captured;
  logic [1:0]  sum2 [19];
  logic [2:0]  sum4 [8];
  logic [3:0]  sum8 [4];
  logic [4:0]  sum16 [2];
  logic [2:0]  sum_top;
  logic [5:0]  ones;

  // capture at the falling edge, before the tdc reset
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) captured <= 38'h00_0000_ffff;
    else        captured <= tdc_q;

  // population count, so a bubble moves the result by one step at most
  always_comb begin
    for (int i = 0; i < 19; i++) sum2[i]  = {1'b0, captured[2*i]} + {1'b0, captured[2*i+1]};
    for (int i = 0; i < 8; i++)  sum4[i]  = {1'b0, sum2[2*i]} + {1'b0, sum2[2*i+1]};
    for (int i = 0; i < 4; i++)  sum8[i]  = {1'b0, sum4[2*i]} + {1'b0, sum4[2*i+1]};
    for (int i = 0; i < 2; i++)  sum16[i] = {1'b0, sum8[2*i]} + {1'b0, sum8[2*i+1]};
    sum_top = {1'b0, sum2[16]} + {1'b0, sum2[17]} + {1'b0, sum2[18]};
    ones = {1'b0, sum16[0]} + {1'b0, sum16[1]} + {3'd0, sum_top};
  end

  // error in eighths of a step about 16 ones, so the late range is the longer; the delayed start
  // shortened the reading, so the dither is added back
  assign error     = ($signed({3'd0, ones}) - 9'sd16) * 9'sd8 + $signed({6'd0, dither});
  assign saturated = (ones == 6'd0) || (ones == 6'd38);
  assign quiet     = (error >= -9'sd20) && (error <= 9'sd20);

endmodule
