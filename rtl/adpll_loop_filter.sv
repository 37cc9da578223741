module adpll_loop_filter (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              load,
  input  logic              run,
  input  logic [9:0]        start_code,
  input  logic signed [5:0] error,
  input  logic [1:0]        shift,
  input  logic [7:0]        kp,
  input  logic [7:0]        ki,
  input  logic [9:0]        reset_code,
  output logic [9:0]        fine
);

  localparam int FRACTION = 10;
  localparam logic signed [26:0] INTEG_MAX = (27'sd1 <<< 20) - 27'sd1;
  localparam logic signed [26:0] HALF      = 27'sd1 <<< (FRACTION - 1);

  logic [19:0]        integ;
  logic signed [26:0] integ_step, integ_sum, integ_next;
  logic signed [26:0] prop_step, fine_sum;
  logic [9:0]         fine_next;

  // gains in integrator units (2^-10 code), scaled by the gear
  always_comb begin
    integ_step = (27'(error) * $signed({1'b0, ki})) <<< shift;
    prop_step  = ((27'(error) * $signed({1'b0, kp})) <<< shift) <<< FRACTION;

    integ_sum  = $signed({7'd0, integ}) + integ_step;
    if (integ_sum < 0)              integ_next = '0;
    else if (integ_sum > INTEG_MAX) integ_next = INTEG_MAX;
    else                            integ_next = integ_sum;

    fine_sum = (integ_next + prop_step + HALF) >>> FRACTION;
    if (fine_sum < 0)             fine_next = 10'd0;
    else if (fine_sum > 27'sd1023) fine_next = 10'd1023;
    else                          fine_next = fine_sum[9:0];
  end

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      integ <= {reset_code, 10'd0};
      fine  <= reset_code;
    end else if (load) begin
      integ <= {start_code, 10'd0};
      fine  <= start_code;
    end else if (run) begin
      integ <= integ_next[19:0];
      fine  <= fine_next;
    end

endmodule
