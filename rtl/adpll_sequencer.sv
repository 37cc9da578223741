module adpll_sequencer #(
  parameter logic START_LOCKED = 1'b0
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       hold,
  input  logic [7:0] bias_wait,
  input  logic       lol_clear,
  input  logic       saturated,
  input  logic       quiet,
  input  logic       lost,
  output logic [2:0] state,
  output logic       div_rst,
  output logic       release_now,
  output logic       slip,
  output logic       filter_load,
  output logic       filter_run,
  output logic [1:0] shift,
  output logic       lock,
  output logic       lol,
  output logic       calfail
);

  localparam logic [2:0] BIAS    = 3'd0;
  localparam logic [2:0] ALIGN   = 3'd2;
  localparam logic [2:0] ACQUIRE = 3'd4;
  localparam logic [2:0] LOCKED  = 3'd7;

  // calibration states, passed over until band search, refine and trim exist
  /* verilator lint_off UNUSEDPARAM */
  localparam logic [2:0] BAND    = 3'd1;
  localparam logic [2:0] REFINE  = 3'd3;
  localparam logic [2:0] MEASURE = 3'd5;
  localparam logic [2:0] RETRIM  = 3'd6;
  /* verilator lint_on UNUSEDPARAM */

  localparam int GEAR_PERIODS  = 96;
  localparam int SLIP_LIMIT    = 64;
  localparam int ACQUIRE_QUIET = 16;
  localparam int LOCK_QUIET    = 64;
  localparam int LOSS_COUNT    = 8;
  localparam int ACQUIRE_LIMIT = 1023;

  logic [7:0] bias_count;
  logic [1:0] align_wait;
  logic [1:0] slip_wait;
  logic [6:0] slip_count;
  logic [6:0] quiet_count, quiet_next;
  logic [3:0] loss_count;
  logic [7:0] gear_count;
  logic [9:0] acquire_count;
  logic       running, decide, enter_acquire;
  logic       lost_taken;

  assign running = (state == ALIGN || state == ACQUIRE || state == LOCKED) && !calfail;

  // the divider takes p at its next output edge, so a slip first shows in the third reading after it
  assign decide = running && align_wait == 2'd0 && slip_wait == 2'd0;

  assign slip        = decide && saturated && !lock && slip_count != 7'(SLIP_LIMIT);
  assign release_now = !hold && state == BIAS && {1'b0, bias_count} + 9'd1 >= {1'b0, bias_wait};
  assign filter_load = hold || state == BIAS;
  assign filter_run  = (lock && align_wait == 2'd0) || (decide && !saturated);

  assign quiet_next = !quiet ? 7'd0 : (quiet_count == 7'(LOCK_QUIET)) ? quiet_count : quiet_count + 7'd1;

  assign enter_acquire = (state == ALIGN && decide && !saturated)
                      || (state == LOCKED && lock && saturated && loss_count == 4'(LOSS_COUNT - 1))
                      || (state == LOCKED && lock && lost && !lost_taken);

  always_comb
    if (gear_count < 8'(GEAR_PERIODS))          shift = 2'd2;
    else if (gear_count < 8'(2 * GEAR_PERIODS)) shift = 2'd1;
    else                                        shift = 2'd0;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= BIAS;
      div_rst       <= 1'b1;
      bias_count    <= 8'd0;
      align_wait    <= 2'd0;
      slip_wait     <= 2'd0;
      slip_count    <= 7'd0;
      quiet_count   <= 7'd0;
      loss_count    <= 4'd0;
      gear_count    <= 8'd0;
      acquire_count <= 10'd0;
      lock          <= 1'b0;
      lol           <= 1'b0;
      calfail       <= 1'b0;
      lost_taken    <= 1'b0;
    end else if (hold) begin
      state         <= BIAS;
      div_rst       <= 1'b1;
      bias_count    <= 8'd0;
      align_wait    <= 2'd0;
      slip_wait     <= 2'd0;
      slip_count    <= 7'd0;
      quiet_count   <= 7'd0;
      loss_count    <= 4'd0;
      gear_count    <= 8'd0;
      acquire_count <= 10'd0;
      lock          <= 1'b0;
      calfail       <= 1'b0;
      if (lol_clear) lol <= 1'b0;
      lost_taken    <= lost;
    end else begin
      if (lol_clear) lol <= 1'b0;
      lost_taken <= lost;

      // bias wait, then release the dividers
      if (state == BIAS) begin
        if (release_now) begin
          div_rst    <= 1'b0;
          align_wait <= 2'd2;
          // a transistor run starts from codes and a phase found beforehand, already in lock
          if (START_LOCKED) begin
            state      <= LOCKED;
            lock       <= 1'b1;
            gear_count <= 8'(2 * GEAR_PERIODS);
          end else begin
            state      <= ALIGN;
          end
        end else begin
          bias_count <= bias_count + 8'd1;
        end
      end

      // readings of the two periods after release predate the aligned phase
      if (align_wait != 2'd0) align_wait <= align_wait - 2'd1;

      // slips and their limit
      if (running && align_wait == 2'd0) begin
        slip_wait <= slip ? 2'd2 : (slip_wait != 2'd0) ? slip_wait - 2'd1 : 2'd0;
        if (!saturated)
          slip_count <= 7'd0;
        else if (slip)
          slip_count <= slip_count + 7'd1;
        if (decide && saturated && !lock && slip_count == 7'(SLIP_LIMIT))
          calfail <= 1'b1;
      end

      // acquisition with gear shifting
      if (state == ACQUIRE || state == LOCKED) begin
        quiet_count <= quiet_next;
        if (gear_count != 8'(2 * GEAR_PERIODS)) gear_count <= gear_count + 8'd1;
      end
      if (state == ACQUIRE && !calfail) begin
        acquire_count <= acquire_count + 10'd1;
        if (acquire_count == 10'(ACQUIRE_LIMIT))
          calfail <= 1'b1;
        else if (gear_count == 8'(2 * GEAR_PERIODS) && quiet_next >= 7'(ACQUIRE_QUIET))
          state <= LOCKED;
      end

      // lock and loss of lock
      if (state == LOCKED && !calfail) begin
        if (!lock && quiet_next == 7'(LOCK_QUIET))
          lock <= 1'b1;
        if (lock && align_wait == 2'd0)
          loss_count <= saturated ? loss_count + 4'd1 : 4'd0;
        if (lock && saturated && loss_count == 4'(LOSS_COUNT - 1)) begin
          lock <= 1'b0;
          lol  <= 1'b1;
        end
        // the watchdog has already flagged the loss, so only restart the acquisition
        if (lock && lost && !lost_taken) lock <= 1'b0;
      end

      // the update made on leaving align already counts as the first of the fast gear
      if (enter_acquire) begin
        state         <= ACQUIRE;
        quiet_count   <= 7'd0;
        loss_count    <= 4'd0;
        gear_count    <= (state == ALIGN) ? 8'd1 : 8'd0;
        acquire_count <= 10'd0;
      end
    end

endmodule
