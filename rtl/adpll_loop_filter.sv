module adpll_loop_filter (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              load,
  input  logic              run,
  input  logic [9:0]        start_code,
  input  logic signed [8:0] error,
  input  logic [1:0]        shift,
  input  logic [7:0]        kp,
  input  logic [7:0]        ki,
  input  logic [9:0]        reset_code,
  output logic [9:0]        fine
);

  localparam int FRACTION = 13;
  localparam logic signed [31:0] INTEG_MAX = (32'sd1 <<< 23) - 32'sd1;
  localparam logic signed [31:0] HALF      = 32'sd1 <<< (FRACTION - 1);

  logic [22:0]        integ;
  logic signed [31:0] integ_step, integ_sum, integ_next;
  logic signed [31:0] prop_step, fine_sum;
  logic [9:0]         fine_next;

  // the error is in eighths of a step, so ki (2^-10 code a step) is 2^-13 code an eighth and
  // kp (a code a step) is 2^10 units of 2^-13 code an eighth
  always_comb begin
    integ_step = (32'(error) * $signed({1'b0, ki})) <<< shift;
    prop_step  = ((32'(error) * $signed({1'b0, kp})) <<< shift) <<< (FRACTION - 3);

    integ_sum  = $signed({9'd0, integ}) + integ_step;
    if (integ_sum < 0)              integ_next = '0;
    else if (integ_sum > INTEG_MAX) integ_next = INTEG_MAX;
    else                            integ_next = integ_sum;

    fine_sum = (integ_next + prop_step + HALF) >>> FRACTION;
    if (fine_sum < 0)              fine_next = 10'd0;
    else if (fine_sum > 32'sd1023) fine_next = 10'd1023;
    else                           fine_next = fine_sum[9:0];
  end

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      integ <= {reset_code, 13'd0};
      fine  <= reset_code;
    end else if (load) begin
      integ <= {start_code, 13'd0};
      fine  <= start_code;
    end else if (run) begin
      integ <= integ_next[22:0];
      fine  <= fine_next;
    end

endmodule
