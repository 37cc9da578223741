`timescale 1ns/1ps

module reset_tb;

  localparam real PERIOD = 1000.0 / 120.0;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b1;
  logic [37:0] tdc_q = 38'h00_0000_ffff;
  logic        fb = 1'b0;
  logic [11:0] count = 12'd0;
  logic [3:0]  addr = 4'd1;
  logic [7:0]  wdata = 8'd0;
  logic        we = 1'b0;

  logic [67:0] out32, out31;
  int          unknown = 0;
  logic [67:0] flagged [2];

  adpll_ctrl dut32 (
    .clk_ref, .rst_n, .tdc_q, .fb, .count, .addr, .wdata, .we,
    .dither(out32[67:65]), .rdata(out32[64:57]), .calfail(out32[56]), .lol(out32[55]),
    .lock(out32[54]), .cnt_clr(out32[53]), .cnt_en(out32[52]),
    .div_rst(out32[51]), .ext(out32[50:47]), .p(out32[46:42]), .i1(out32[41:36]),
    .fine_groups(out32[35:17]), .fine(out32[16:9]), .coarse(out32[8:0])
  );

  adpll_ctrl #(.PRESET_N32(1'b0), .PRESET_CTRL(8'h01), .PRESET_ALIGN(5'd17)) dut31 (
    .clk_ref, .rst_n, .tdc_q, .fb, .count, .addr, .wdata, .we,
    .dither(out31[67:65]), .rdata(out31[64:57]), .calfail(out31[56]), .lol(out31[55]),
    .lock(out31[54]), .cnt_clr(out31[53]), .cnt_en(out31[52]),
    .div_rst(out31[51]), .ext(out31[50:47]), .p(out31[46:42]), .i1(out31[41:36]),
    .fine_groups(out31[35:17]), .fine(out31[16:9]), .coarse(out31[8:0])
  );

  always #(PERIOD / 2.0) clk_ref = ~clk_ref;

  task automatic check(input string when_taken);
    logic [67:0] value;
    for (int d = 0; d < 2; d++) begin
      value = (d == 0) ? out32 : out31;
      for (int b = 0; b < 68; b++)
        if ($isunknown(value[b]) && !flagged[d][b]) begin
          flagged[d][b] = 1'b1;
          unknown++;
          $display("unknown output: instance %0d bit %0d %s", d, b, when_taken);
        end
    end
  endtask

  initial begin
    flagged[0] = '0;
    flagged[1] = '0;

    // reset asserted before the first clock edge
    #1 rst_n = 1'b0;
    #1 check("at reset");
    repeat (3) @(posedge clk_ref);
    check("with reset held");

    // every output is checked on every edge after release
    #(PERIOD / 4.0) rst_n = 1'b1;
    repeat (64) begin
      @(posedge clk_ref);
      check("after release");
      @(negedge clk_ref);
      #0.5 check("after release");
    end

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
