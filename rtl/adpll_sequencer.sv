module adpll_sequencer #(
  parameter logic       START_LOCKED = 1'b0,
  parameter logic [8:0] RESET_COARSE = 9'd256,
  parameter logic [5:0] RESET_I1     = 6'd28
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              hold,
  input  logic              manual,
  input  logic [7:0]        bias_wait,
  input  logic              lol_clear,
  input  logic              saturated,
  input  logic              quiet,
  input  logic signed [8:0] error,
  input  logic              lost,
  input  logic              n32,
  input  logic [7:0]        fine,

  input  logic [8:0]        coarse_set,
  input  logic              coarse_write,
  input  logic [5:0]        i1_set,
  input  logic              i1_write,
  input  logic [7:0]        band_step,
  input  logic [7:0]        refine_gain,
  input  logic [7:0]        curvature,
  input  logic [15:0]       target,

  input  logic              count_done,
  input  logic [11:0]       count,
  input  logic              measure_active,
  input  logic              measure_done,
  input  logic              measure_rejected,
  input  logic [15:0]       measured,
  input  logic [15:0]       referred,
  input  logic signed [1:0] coarse_offset,
  input  logic              trim_busy,
  input  logic              trim_done,
  input  logic [5:0]        i1_next,

  output logic [2:0]        state,
  output logic              div_rst,
  output logic              release_now,
  output logic              slip,
  output logic              filter_load,
  output logic              filter_run,
  output logic [1:0]        shift,
  output logic [2:0]        shift_integral,
  output logic              hold_code,
  output logic signed [8:0] creep,
  output logic              adjust,
  output logic signed [8:0] adjust_codes,
  output logic              count_start,
  output logic              measure_start,
  output logic              measure_coarse,
  output logic              measure_narrow,
  output logic [7:0]        measure_shift,
  output logic [15:0]       gain_value,
  output logic [7:0]        band_live,
  output logic              trim_start,
  output logic [8:0]        coarse,
  output logic [5:0]        i1,
  output logic [1:0]        passes,
  output logic              converged,
  output logic [3:0]        cause,
  output logic [5:0]        band_code,
  output logic              lock,
  output logic              lol,
  output logic              calfail
);

  localparam logic [2:0] BIAS    = 3'd0;
  localparam logic [2:0] BAND    = 3'd1;
  localparam logic [2:0] ALIGN   = 3'd2;
  localparam logic [2:0] REFINE  = 3'd3;
  localparam logic [2:0] ACQUIRE = 3'd4;
  localparam logic [2:0] MEASURE = 3'd5;
  localparam logic [2:0] RETRIM  = 3'd6;
  localparam logic [2:0] LOCKED  = 3'd7;

  localparam int GEAR_PERIODS  = 96;
  localparam int SLIP_LIMIT    = 64;
  localparam int ACQUIRE_QUIET = 16;
  localparam int LOCK_QUIET    = 64;
  localparam int LOSS_COUNT    = 8;
  localparam int ACQUIRE_LIMIT = 1023;
  localparam int TRIM_PASSES   = 3;
  localparam int REFINE_TRIES  = 4;
  localparam int MEASURE_TRIES = 3;
  localparam int TRACK_WAIT    = 16;

  // Fine offset while slipping, about 1 MHz. The tdc span covers a dco period and two steps, so a
  // slip lands without it; it stays as a fallback for a drift over the three periods between slip
  // decisions that carries the edge past the span.
  // Its sign turns from the 32nd slip, because a dco that runs low by the creep would otherwise
  // hold the edge still.
  localparam logic signed [8:0] CREEP = 9'sd37;

  // Band tracking in lock keeps the integrator's code in the central 60% of the bank. The window
  // is 153 codes wide, over twice the band step after trim (60 to 71 codes), so a move from
  // either edge lands at least 50 codes from the other edge, and the gain schedule holds the
  // loop gain across it.
  localparam logic [7:0] TRACK_LOW  = 8'd51;
  localparam logic [7:0] TRACK_HIGH = 8'd204;

  // The gain reading steps the code by +92 and -90 about a centre that starts kappa 91^2 codes
  // below the held code, where the steps' mean frequency is the held code's on a curved bank, so
  // it needs the held code within 90 to 163 above that shift. The window is narrower than a band
  // step before trim (up to about 100 codes at 0.7 G*), so a band move can jump over it; the
  // reading then takes steps of +65 and -63 at the code of the second move, which needs 63 to 190
  // above a shift of kappa 64^2.
  localparam logic [8:0] MEASURE_LOW  = 9'd90;
  localparam logic [8:0] MEASURE_HIGH = 9'd163;
  localparam logic [8:0] NARROW_LOW   = 9'd63;
  localparam logic [8:0] NARROW_HIGH  = 9'd190;

  // calfail causes
  localparam logic [3:0] NO_COUNT      = 4'd1;
  localparam logic [3:0] SEARCH_END    = 4'd2;
  localparam logic [3:0] I1_END        = 4'd3;
  localparam logic [3:0] TIME_OUT      = 4'd4;
  localparam logic [3:0] SLIPS         = 4'd5;
  localparam logic [3:0] REFINE_FAILED = 4'd6;
  localparam logic [3:0] MEASURE_FAILED = 4'd7;

  // last band move of a calibrating acquisition
  localparam logic [1:0] NOT_MOVED  = 2'd0;
  localparam logic [1:0] MOVED_DOWN = 2'd1;
  localparam logic [1:0] MOVED_UP   = 2'd2;

  logic [7:0] bias_count;
  logic [1:0] align_wait;
  logic [1:0] slip_wait;
  logic [6:0] slip_count;
  logic [6:0] quiet_count, quiet_next;
  logic [3:0] loss_count;
  logic [7:0] gear_count;
  logic [9:0] acquire_count;
  logic       running, decide, enter_acquire, loss;
  logic       lost_taken;
  logic       slipping;

  logic       calibrating, realign, band_done, searched_again, trimmed;
  logic [2:0] band_bit;
  logic [1:0] band_wait;
  logic       counting;
  logic [3:0] refine_step;
  logic [2:0] refine_tries;
  logic signed [8:0] refine_first;
  logic [1:0] measure_tries;
  logic [4:0] track_wait;
  logic [5:0] trial, decided, next_bit;
  logic       finished, band_pending, move_down, move_up, settled;
  logic [11:0] count_target;

  logic signed [8:0]  refine_slope;
  logic signed [18:0] refine_product;
  logic signed [9:0]  coarse_move;
  logic signed [10:0] coarse_moved;
  logic               in_measure_window, below_track, above_track, below_measure, above_measure;
  logic               in_narrow_window, jumped, narrow_reading, narrow, railed;
  logic [7:0]         shift_wide, shift_narrow;
  logic [8:0]         code;
  logic [1:0]         last_move;
  logic [16:0]        gain_error;
  logic [15:0]        gain_local;
  logic [8:0]         band_base;
  logic               band_valid, dividing;
  logic [3:0]         divide_count;
  logic [24:0]        remainder, divisor;
  logic [8:0]         quotient;
  logic [7:0]         band_used;
  logic [5:0]         i1_chosen, i1_held;
  logic               i1_beyond;
  logic               previous_low, gain_low;
  logic               bit_fits;
  logic [8:0]         quotient_next;

  assign running = (state == ALIGN || state == ACQUIRE || state == LOCKED) && !calfail;

  // the divider takes p at its next output edge, so a slip first shows in the third reading after it
  assign decide = running && align_wait == 2'd0 && slip_wait == 2'd0;

  assign slip        = decide && saturated && !lock && slip_count != 7'(SLIP_LIMIT);
  assign release_now = !hold && state == BIAS && (realign || {1'b0, bias_count} + 9'd1 >= {1'b0, bias_wait});
  assign filter_load = hold || state == BIAS;

  // the filter stays at mid-code from align into refine while calibrating
  assign filter_run = state != MEASURE && !adjust &&
                      ((lock && align_wait == 2'd0) ||
                       (decide && !saturated && !(state == ALIGN && calibrating)));

  // slipping and refine hold the integrator's code, slipping with the creep added
  assign hold_code = slipping || state == REFINE;
  assign creep     = !slipping ? 9'sd0 : slip_count[5] ? -CREEP : CREEP;

  assign quiet_next = !quiet ? 7'd0 : (quiet_count == 7'(LOCK_QUIET)) ? quiet_count : quiet_count + 7'd1;

  assign loss = (state == LOCKED && lock && saturated && loss_count == 4'(LOSS_COUNT - 1))
             || (state == LOCKED && lock && lost && !lost_taken);

  assign enter_acquire = (state == ALIGN && decide && !saturated && !calibrating) || loss;

  // Ki follows the square of the gear so that each gear keeps its damping
  always_comb
    if (gear_count < 8'(GEAR_PERIODS)) begin
      shift          = 2'd2;
      shift_integral = 3'd4;
    end else if (gear_count < 8'(2 * GEAR_PERIODS)) begin
      shift          = 2'd1;
      shift_integral = 3'd2;
    end else begin
      shift          = 2'd0;
      shift_integral = 3'd0;
    end

  // band search
  assign count_target = n32 ? 12'd512 : 12'd480;
  assign count_start  = state == BAND && !counting && band_wait == 2'd0 && !calfail;
  assign decided      = (count > count_target) ? (trial & ~(6'd1 << band_bit)) : trial;
  assign next_bit     = (band_bit == 3'd0) ? 6'd0 : (6'd1 << (band_bit - 3'd1));

  // refine coarse move
  always_comb begin
    refine_slope   = error - refine_first;
    refine_product = 19'(refine_slope) * $signed({11'd0, refine_gain});
    if (refine_step == 4'd2) coarse_move = 10'((refine_product + 19'sd256) >>> 9);
    else                     coarse_move = 10'((refine_product + 19'sd1024) >>> 11);
    coarse_moved = $signed({2'b00, coarse}) + 11'(coarse_move);
  end

  assign below_track       = fine < TRACK_LOW;
  assign above_track       = fine > TRACK_HIGH;
  assign shift_wide        = 8'((22'(curvature) * 22'd8281 + 22'd8192) >> 14);
  assign shift_narrow      = 8'((10'(curvature) + 10'd2) >> 2);
  assign code              = {1'b0, fine};
  assign below_measure     = code < MEASURE_LOW + 9'(shift_wide);
  assign above_measure     = code > MEASURE_HIGH + 9'(shift_wide);
  assign in_measure_window = !below_measure && !above_measure;
  assign in_narrow_window  = code >= NARROW_LOW + 9'(shift_narrow) && code <= NARROW_HIGH + 9'(shift_narrow);
  assign measure_shift     = narrow ? shift_narrow : shift_wide;

  // a move toward the side that the last move came from would jump back over the window
  assign jumped         = (below_measure && last_move == MOVED_UP) || (above_measure && last_move == MOVED_DOWN);
  assign narrow_reading = in_narrow_window && jumped;
  assign measure_narrow = narrow;

  // gain error
  assign gain_error = (referred > target) ? 17'(referred - target) : 17'(target - referred);
  assign converged  = trimmed;

  // band moves; a calibrating acquisition whose integrator sits at either end of the bank at 1x
  // cannot settle, so it moves the band without waiting
  assign settled   = gear_count == 8'(2 * GEAR_PERIODS) && quiet_next >= 7'(ACQUIRE_QUIET);
  assign railed    = gear_count == 8'(2 * GEAR_PERIODS) && (fine == 8'd0 || fine == 8'd255);
  assign move_down = (state == LOCKED) ? below_track : below_measure && !narrow_reading;
  assign move_up   = (state == LOCKED) ? above_track : above_measure && !narrow_reading;
  assign adjust    = !calfail && track_wait == 5'd0 &&
                     (state == LOCKED || (state == ACQUIRE && calibrating && !finished && (settled || railed))) &&
                     ((move_down && coarse != 9'd0) || (move_up && coarse != 9'd511));
  assign bit_fits      = remainder >= divisor;
  assign quotient_next = quotient | (bit_fits ? (9'd1 << divide_count) : 9'd0);
  assign band_used     = band_valid ? band_live : band_step;
  assign adjust_codes = move_down ? $signed({1'b0, band_used}) : -$signed({1'b0, band_used});

  // a reading on the other side of the target from the last one takes half the step, which
  // damps the readings' scatter
  assign gain_low  = gain_value < target;
  assign i1_chosen = (passes != 2'd0 && gain_low != previous_low)
                   ? 6'((7'(i1) + 7'(i1_next) + 7'd1) >> 1) : i1_next;

  // The code is held to 1 to 62, and calfail waits until a code already at that limit asks to go
  // further. One trim exponent cannot follow the law over the whole DAC, so a single pass can
  // overshoot to an end code that the next reading would pull back from.
  assign i1_held   = (i1_chosen == 6'd0) ? 6'd1 : (i1_chosen == 6'd63) ? 6'd62 : i1_chosen;
  assign i1_beyond = (i1_chosen == 6'd63 && i1 == 6'd62) || (i1_chosen == 6'd0 && i1 == 6'd1);

  assign measure_start = state == MEASURE && !measure_active && !measure_done;
  assign measure_coarse = band_pending;
  assign trim_start    = state == RETRIM && !trim_busy && !trim_done;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= BIAS;
      div_rst        <= 1'b1;
      bias_count     <= 8'd0;
      align_wait     <= 2'd0;
      slip_wait      <= 2'd0;
      slip_count     <= 7'd0;
      quiet_count    <= 7'd0;
      loss_count     <= 4'd0;
      gear_count     <= 8'd0;
      acquire_count  <= 10'd0;
      lock           <= 1'b0;
      lol            <= 1'b0;
      calfail        <= 1'b0;
      lost_taken     <= 1'b0;
      slipping       <= 1'b0;
      calibrating    <= 1'b0;
      realign        <= 1'b0;
      band_done      <= 1'b0;
      searched_again <= 1'b0;
      trimmed        <= 1'b0;
      finished       <= 1'b0;
      band_pending   <= 1'b0;
      band_bit       <= 3'd5;
      band_wait      <= 2'd0;
      counting       <= 1'b0;
      trial          <= 6'd0;
      band_code      <= 6'd0;
      refine_step    <= 4'd0;
      refine_tries   <= 3'd0;
      refine_first   <= 9'sd0;
      measure_tries  <= 2'd0;
      track_wait     <= 5'd0;
      passes         <= 2'd0;
      cause          <= 4'd0;
      coarse         <= RESET_COARSE;
      i1             <= RESET_I1;
      gain_value     <= 16'd0;
      gain_local     <= 16'd0;
      band_live      <= 8'd0;
      band_valid     <= 1'b0;
      band_base      <= RESET_COARSE;
      previous_low   <= 1'b0;
      dividing       <= 1'b0;
      divide_count   <= 4'd0;
      remainder      <= 25'd0;
      divisor        <= 25'd0;
      quotient       <= 9'd0;
      last_move      <= NOT_MOVED;
      narrow         <= 1'b0;
    end else if (hold) begin
      state          <= BIAS;
      div_rst        <= 1'b1;
      bias_count     <= 8'd0;
      align_wait     <= 2'd0;
      slip_wait      <= 2'd0;
      slip_count     <= 7'd0;
      quiet_count    <= 7'd0;
      loss_count     <= 4'd0;
      gear_count     <= 8'd0;
      acquire_count  <= 10'd0;
      lock           <= 1'b0;
      calfail        <= 1'b0;
      slipping       <= 1'b0;
      calibrating    <= 1'b0;
      realign        <= 1'b0;
      band_done      <= 1'b0;
      searched_again <= 1'b0;
      trimmed        <= 1'b0;
      finished       <= 1'b0;
      band_pending   <= 1'b0;
      counting       <= 1'b0;
      refine_tries   <= 3'd0;
      measure_tries  <= 2'd0;
      passes         <= 2'd0;
      cause          <= 4'd0;
      coarse         <= coarse_set;
      i1             <= i1_set;
      band_valid     <= 1'b0;
      dividing       <= 1'b0;
      last_move      <= NOT_MOVED;
      narrow         <= 1'b0;
      if (lol_clear) lol <= 1'b0;
      lost_taken     <= lost;
    end else begin
      if (lol_clear) lol <= 1'b0;
      lost_taken <= lost;
      if (coarse_write) coarse <= coarse_set;
      if (i1_write)     i1     <= i1_set;

      // bias wait and release
      if (state == BIAS) begin
        if (!calibrating) begin
          if (!coarse_write) coarse <= coarse_set;
          if (!i1_write)     i1     <= i1_set;
        end
        if (release_now) begin
          div_rst    <= 1'b0;
          align_wait <= 2'd2;
          realign    <= 1'b0;
          bias_count <= 8'd0;
          // a transistor run starts from codes and a phase found beforehand, already in lock
          if (START_LOCKED) begin
            state      <= LOCKED;
            lock       <= 1'b1;
            gear_count <= 8'(2 * GEAR_PERIODS);
            finished   <= 1'b1;
          end else if (manual) begin
            state <= ALIGN;
          end else if (!band_done) begin
            state       <= BAND;
            calibrating <= 1'b1;
            band_bit    <= 3'd5;
            trial       <= 6'b100000;
            coarse      <= 9'b100000_100;
            band_wait   <= 2'd2;
            counting    <= 1'b0;
          end else begin
            state <= ALIGN;
          end
        end else begin
          bias_count <= bias_count + 8'd1;
        end
      end

      // band search steps
      if (state == BAND && !calfail) begin
        if (band_wait != 2'd0) begin
          band_wait <= band_wait - 2'd1;
        end else if (!counting) begin
          counting <= 1'b1;
        end else if (count_done) begin
          counting <= 1'b0;
          if (count == 12'd0) begin
            calfail <= 1'b1;
            cause   <= NO_COUNT;
          end else begin
            if (band_bit == 3'd0) begin
              band_code <= decided;
              if (decided == 6'd0 || decided == 6'd63) begin
                calfail <= 1'b1;
                cause   <= SEARCH_END;
              end else begin
                coarse    <= {decided, 3'b100};
                band_done <= 1'b1;
                state     <= BIAS;
                div_rst   <= 1'b1;
                realign   <= 1'b1;
              end
            end else begin
              trial     <= decided | next_bit;
              coarse    <= {decided | next_bit, 3'b100};
              band_bit  <= band_bit - 3'd1;
              band_wait <= 2'd2;
            end
          end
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
        if (slip)                     slipping <= 1'b1;
        else if (decide && !saturated) slipping <= 1'b0;
        if (decide && saturated && !lock && slip_count == 7'(SLIP_LIMIT)) begin
          calfail <= 1'b1;
          cause   <= SLIPS;
        end
      end

      // align into refine
      if (state == ALIGN && decide && !saturated && calibrating) begin
        state        <= REFINE;
        refine_step  <= 4'd1;
        refine_first <= error;
      end

      // refine; a saturated reading aligns again, so a slip never enters a slope
      if (state == REFINE && !calfail) begin
        refine_step <= refine_step + 4'd1;
        if (saturated) begin
          refine_tries <= refine_tries + 3'd1;
          if (refine_tries == 3'(REFINE_TRIES - 1)) begin
            if (searched_again) begin
              calfail <= 1'b1;
              cause   <= REFINE_FAILED;
            end else begin
              searched_again <= 1'b1;
              band_done      <= 1'b0;
              refine_tries   <= 3'd0;
              state          <= BIAS;
              div_rst        <= 1'b1;
              realign        <= 1'b1;
            end
          end else begin
            state <= ALIGN;
          end
        end else if (refine_step == 4'd2 || refine_step == 4'd12) begin
          if (coarse_moved < 0)            coarse <= 9'd0;
          else if (coarse_moved > 11'sd511) coarse <= 9'd511;
          else                              coarse <= coarse_moved[8:0];
          if (refine_step == 4'd12) begin
            state         <= ACQUIRE;
            last_move     <= NOT_MOVED;
            quiet_count   <= 7'd0;
            gear_count    <= 8'd0;
            acquire_count <= 10'd0;
            track_wait    <= 5'(TRACK_WAIT);
          end
        end else if (refine_step == 4'd4) begin
          refine_first <= error;
        end
      end

      // acquisition with gear shifting
      if (state == ACQUIRE || state == LOCKED) begin
        quiet_count <= quiet_next;
        if (gear_count != 8'(2 * GEAR_PERIODS)) gear_count <= gear_count + 8'd1;
      end
      if (track_wait != 5'd0) track_wait <= track_wait - 5'd1;
      if (state == ACQUIRE && !calfail) begin
        acquire_count <= acquire_count + 10'd1;
        if (acquire_count == 10'(ACQUIRE_LIMIT)) begin
          calfail <= 1'b1;
          cause   <= TIME_OUT;
        end else if (settled && band_pending) begin
          state     <= MEASURE;
          band_base <= coarse;
        end else if (settled && (!calibrating || finished)) begin
          state <= LOCKED;
        end else if (settled && in_measure_window) begin
          state  <= MEASURE;
          narrow <= 1'b0;
        end else if (settled && narrow_reading) begin
          state  <= MEASURE;
          narrow <= 1'b1;
        end else if (adjust) begin
          coarse      <= move_down ? coarse - 9'd1 : coarse + 9'd1;
          last_move   <= move_down ? MOVED_DOWN : MOVED_UP;
          track_wait  <= 5'(TRACK_WAIT);
          quiet_count <= 7'd0;
        end
      end

      // gain and band readings
      if (state == MEASURE && measure_done) begin
        if (measure_rejected && band_pending) begin
          // the band step register stands in for a band reading that saturated
          band_pending <= 1'b0;
          state        <= LOCKED;
          quiet_count  <= 7'd0;
        end else if (measure_rejected) begin
          measure_tries <= measure_tries + 2'd1;
          if (measure_tries == 2'(MEASURE_TRIES - 1)) begin
            calfail <= 1'b1;
            cause   <= MEASURE_FAILED;
          end else begin
            state         <= ACQUIRE;
            quiet_count   <= 7'd0;
            acquire_count <= 10'd0;
          end
        end else if (band_pending) begin
          // band step from the two readings, 91 codes times their ratio
          band_pending <= 1'b0;
          state        <= LOCKED;
          quiet_count  <= 7'd0;
          if (measured != 16'd0) begin
            dividing     <= 1'b1;
            divide_count <= 4'd8;
            remainder    <= 25'(measured) * 25'd91 + {10'd0, gain_local[15:1]};
            divisor      <= {1'b0, gain_local, 8'd0};
            quotient     <= 9'd0;
          end
        end else begin
          measure_tries <= 2'd0;
          gain_value    <= referred;
          gain_local    <= measured;
          if (20 * int'(gain_error) <= int'(target) || passes == 2'(TRIM_PASSES)) begin
            // settle again before the band reading
            trimmed       <= 20 * int'(gain_error) <= int'(target);
            finished      <= 1'b1;
            band_pending  <= 1'b1;
            state         <= ACQUIRE;
            quiet_count   <= 7'd0;
            acquire_count <= 10'd0;
          end else begin
            state <= RETRIM;
          end
        end
      end

      // band reading steps
      if (state == MEASURE && band_pending && (measure_start || measure_active))
        coarse <= 9'($signed({1'b0, band_base}) + 10'(coarse_offset));

      // restoring division
      if (dividing) begin
        if (bit_fits) remainder <= remainder - divisor;
        quotient <= quotient_next;
        divisor  <= divisor >> 1;
        if (divide_count == 4'd0) begin
          dividing <= 1'b0;
          if (quotient_next != 9'd0 && quotient_next <= 9'd255) begin
            band_live  <= quotient_next[7:0];
            band_valid <= 1'b1;
          end
        end else begin
          divide_count <= divide_count - 4'd1;
        end
      end

      // retrim
      if (state == RETRIM && trim_done) begin
        previous_low <= gain_low;
        if (i1_beyond) begin
          calfail <= 1'b1;
          cause   <= I1_END;
        end else begin
          i1           <= i1_held;
          passes       <= passes + 2'd1;
          refine_tries <= 3'd0;
          state        <= BIAS;
          div_rst      <= 1'b1;
          realign      <= 1'b1;
        end
      end

      // lock, band tracking and loss of lock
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
        if (adjust) begin
          coarse     <= move_down ? coarse - 9'd1 : coarse + 9'd1;
          track_wait <= 5'(TRACK_WAIT);
        end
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
