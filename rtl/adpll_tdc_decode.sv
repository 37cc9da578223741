module adpll_tdc_decode (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [37:0]       tdc_q,
  input  logic [2:0]        dither,
  output logic signed [8:0] error,
  output logic [4:0]        count_high,
  output logic [7:0]        count_low,
  output logic              saturated,
  output logic              quiet
);

  logic [37:0] captured, word;
  logic [41:0] padded;
  logic [5:0]  high_ones;
  logic [8:0]  low_ones;
  logic [2:0]  high, low;

  // capture at the falling edge, before the tdc reset
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) captured <= 38'h00_0000_ffff;
    else        captured <= tdc_q;

  // Each bit is the majority of five around it, so bubbles within two stages of the edge read
  // as the popcount would. A popcount is ten cells deep at the slow corner.
  assign padded = {2'b00, captured, 2'b11};
  always_comb
    for (int i = 0; i < 38; i++)
      word[i] = $countones(padded[i +: 5]) >= 3;

  // the count in two octal digits, each one-hot, read from the thermometer's edge
  always_comb begin
    high_ones[0] = 1'b1;
    for (int k = 1; k <= 4; k++) high_ones[k] = word[8 * k - 1];
    high_ones[5] = 1'b0;
    for (int k = 0; k <= 4; k++) count_high[k] = high_ones[k] & !high_ones[k + 1];

    low_ones = 9'd1;
    for (int j = 1; j <= 7; j++)
      for (int k = 0; k <= 4; k++)
        if (8 * k + j - 1 <= 37) low_ones[j] = low_ones[j] | (count_high[k] & word[8 * k + j - 1]);
    for (int j = 0; j <= 7; j++) count_low[j] = low_ones[j] & !low_ones[j + 1];
  end

  always_comb begin
    high = '0;
    low  = '0;
    for (int k = 0; k <= 4; k++) if (count_high[k]) high = high | 3'(k);
    for (int j = 0; j <= 7; j++) if (count_low[j]) low = low | 3'(j);
  end

  // error in eighths of a step about 16 ones, so the late range is the longer; the delayed start
  // shortened the reading, so the dither is added back
  assign error     = $signed({high - 3'd2, low, dither});
  assign saturated = !word[0] || word[37];
  assign quiet     = (error >= -9'sd20) && (error <= 9'sd20);

endmodule
