module adpll_gain_refer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [9:0]  code,
  input  logic [7:0]  curvature,
  input  logic [15:0] measured,
  output logic [15:0] referred
);

  // The bank follows f = K u / (1 - kappa u) with u = code - 512, so the secant over the two
  // steps about u0 is K / ((1 - kappa u0)^2 - (256 kappa)^2). Scaling by that denominator gives
  // the gain at mid-code, which does not move when a retrim shifts the lock code.
  // kappa is in units of 2^-16 a code, and the steps +260 and -252 are centred 4 codes up.

  logic signed [10:0] centre;
  logic signed [19:0] slope;
  logic signed [19:0] base;
  logic [37:0]        square;
  logic [31:0]        spread;
  logic [20:0]        factor;
  logic [36:0]        product;
  logic [20:0]        rounded;

  assign centre = $signed({1'b0, code}) + 11'sd4 - 11'sd512;
  assign slope  = 20'($signed({1'b0, curvature})) * 20'(centre);
  assign square = 38'(base) * 38'(base);
  assign spread = 32'({curvature, 8'd0}) * 32'({curvature, 8'd0});

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      base   <= 20'sd65536;
      factor <= 21'd65536;
    end else begin
      base   <= (slope >= 20'sd65536) ? 20'sd0 : 20'sd65536 - slope;
      factor <= (square > 38'(spread)) ? 21'((square - 38'(spread)) >> 16) : 21'd0;
    end

  assign product  = 37'(measured) * 37'(factor);
  assign rounded  = 21'((product + 37'd32768) >> 16);
  assign referred = (rounded[20:16] != 5'd0) ? 16'hffff : rounded[15:0];

endmodule
