// The leanest second stage that the filter's direct form allows, for a timing budget only: the
// integrator plus one operand that a first stage would have summed, both from registers, with
// the integrator's clamp, the code's rounding and clamp, the load and step mux and the group
// decode. It is not part of the IP.
module lean_stage (
  input  logic                clk,
  input  logic signed [31:0]  step_in,
  input  logic                take_in,
  input  logic                load_in,
  input  logic [7:0]          start_in,
  output logic [7:0]          fine,
  output logic [18:0]         fine_groups,
  output logic [22:0]         integ
);

  logic signed [31:0] step, sum, code_sum;
  logic               take, load;
  logic [7:0]         start, code_next, fine_d;
  logic [22:0]        integ_next;

  function automatic logic [18:0] groups(input logic [7:0] code);
    logic [18:0] g;
    g[3:0] = code[3:0];
    for (int t = 1; t <= 15; t++) g[3 + t] = code[7:4] >= 4'(t);
    return g;
  endfunction

  always_comb begin
    sum = $signed({9'd0, integ}) + step;
    if (sum < 0)                  integ_next = '0;
    else if (sum > 32'sd8388607)  integ_next = 23'h7fffff;
    else                          integ_next = sum[22:0];
    code_sum = (sum + 32'sd16384) >>> 15;
    if (code_sum < 0)             code_next = 8'd0;
    else if (code_sum > 32'sd255) code_next = 8'd255;
    else                          code_next = code_sum[7:0];
    fine_d = take ? code_next : load ? start : fine;
  end

  always_ff @(negedge clk) begin
    step        <= step_in;
    take        <= take_in;
    load        <= load_in;
    start       <= start_in;
    if (take) integ <= integ_next;
    fine        <= fine_d;
    fine_groups <= groups(fine_d);
  end

endmodule
