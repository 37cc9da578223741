module adpll_self_test (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        search,
  input  logic [7:0]  window,
  input  logic        n32,
  input  logic [11:0] count,
  output logic        cnt_clr,
  output logic        cnt_en,
  output logic        done,
  output logic        finished,
  output logic        pass,
  output logic [11:0] result
);

  localparam logic [1:0] IDLE   = 2'd0;
  localparam logic [1:0] CLEAR  = 2'd1;
  localparam logic [1:0] GATE   = 2'd2;
  localparam logic [1:0] SETTLE = 2'd3;

  logic [1:0]  step;
  logic [7:0]  remaining;
  logic [7:0]  length;
  logic        settled;
  logic [11:0] expected;
  logic [12:0] difference;

  // w * floor(n / 2) for n = 32 or 31
  assign expected   = n32 ? {length, 4'd0} : ({length, 4'd0} - {4'd0, length});
  assign difference = {1'b0, count} - {1'b0, expected};

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      step      <= IDLE;
      remaining <= 8'd0;
      length    <= 8'd8;
      settled   <= 1'b0;
      cnt_clr   <= 1'b0;
      cnt_en    <= 1'b0;
      done      <= 1'b0;
      finished  <= 1'b0;
      pass      <= 1'b0;
      result    <= 12'd0;
    end else begin
      finished <= 1'b0;
      case (step)
        IDLE:
          if (start || search) begin
            step    <= CLEAR;
            length  <= search ? 8'd32 : window;
            cnt_clr <= 1'b1;
            done    <= 1'b0;
            pass    <= 1'b0;
          end
        CLEAR: begin
          step      <= GATE;
          cnt_clr   <= 1'b0;
          cnt_en    <= 1'b1;
          remaining <= length - 8'd1;
        end
        GATE:
          if (remaining == 8'd0) begin
            step    <= SETTLE;
            cnt_en  <= 1'b0;
            settled <= 1'b0;
          end else begin
            remaining <= remaining - 8'd1;
          end
        SETTLE:
          // the gate is resynchronised on the counted clock and the counter ripples, so wait a period
          if (!settled) begin
            settled <= 1'b1;
          end else begin
            step     <= IDLE;
            done     <= 1'b1;
            finished <= 1'b1;
            pass   <= difference == 13'd0 || difference == 13'd1 || difference == 13'h1fff;
            result <= count;
          end
        default:
          step <= IDLE;
      endcase
    end

endmodule
