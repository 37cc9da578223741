module adpll_watchdog #(
  parameter int LIMIT = 48
) (
  input  logic clk,
  input  logic rst_n,
  input  logic fb,
  input  logic clear,
  output logic lost
);

  logic       toggle;
  logic [2:0] seen;
  logic [1:0] taken_sync;
  logic [5:0] count;
  logic       starved;
  logic [1:0] starved_sync;
  logic       taken;

  // reference domain toggle
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) toggle <= 1'b0;
    else        toggle <= ~toggle;

  // feedback domain: two flops of synchroniser and one more to see the toggle move. starved is
  // held until the reference domain has taken it, so lost never drops in between.
  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      seen       <= 3'b000;
      taken_sync <= 2'b00;
      count      <= 6'd0;
      starved    <= 1'b0;
    end else begin
      seen       <= {seen[1:0], toggle};
      taken_sync <= {taken_sync[0], taken};
      if (seen[2] != seen[1]) begin
        count <= 6'd0;
        if (taken_sync[1]) starved <= 1'b0;
      end else if (count != 6'(LIMIT - 1)) begin
        count <= count + 6'd1;
      end else begin
        starved <= 1'b1;
      end
    end

  // reference domain copy, sticky until cleared
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      starved_sync <= 2'b00;
      taken        <= 1'b0;
    end else begin
      starved_sync <= {starved_sync[0], starved};
      if (starved_sync[1])  taken <= 1'b1;
      else if (clear)       taken <= 1'b0;
    end

  // starved drives the pin directly because the reference clock may be gone
  assign lost = starved || taken;

endmodule
