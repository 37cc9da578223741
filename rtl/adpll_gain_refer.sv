module adpll_gain_refer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  code,
  input  logic [7:0]  curvature,
  input  logic        narrow,
  input  logic [15:0] measured,
  output logic [15:0] referred
);

  // The bank follows f = K u / (1 - kappa u) with u = code - 128, so the secant over two steps of
  // +-A about u0 is K / ((1 - kappa u0)^2 - (A kappa)^2). Scaling by that denominator gives the
  // gain at mid-code, which does not move when a retrim shifts the lock code.
  // kappa is in units of 2^-14 a code, A is 91 (64 for the narrow steps), and both kinds of step
  // are centred one code up.

  logic signed [9:0]  centre;
  logic signed [19:0] slope;
  logic [17:0]        base;
  logic [39:0]        square;
  logic [31:0]        spread;
  logic [15:0]        reach;
  logic [21:0]        factor;
  logic [37:0]        product;
  logic [21:0]        rounded;

  assign centre = $signed({2'b0, code}) + 10'sd1 - 10'sd128;
  assign slope  = 20'($signed({1'b0, curvature})) * 20'(centre) * 20'sd4;
  assign square = 40'(base) * 40'(base);
  assign reach  = 16'(curvature) * (narrow ? 16'd256 : 16'd364);
  assign spread = 32'(reach) * 32'(reach);

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      base   <= 18'd65536;
      factor <= 22'd65536;
    end else begin
      // slope lies within +-130560, so base lies in 0 to 196096 and fits 18 bits
      base   <= (slope >= 20'sd65536) ? 18'd0 : 18'(20'sd65536 - slope);
      factor <= (square > 40'(spread)) ? 22'((square - 40'(spread)) >> 16) : 22'd0;
    end

  assign product  = 38'(measured) * 38'(factor);
  assign rounded  = 22'((product + 38'd32768) >> 16);
  assign referred = (rounded[21:16] != 6'd0) ? 16'hffff : rounded[15:0];

endmodule
