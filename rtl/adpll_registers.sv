module adpll_registers #(
  parameter logic [8:0] PRESET_COARSE = 9'd256,
  parameter logic [7:0] PRESET_FINE   = 8'd128,
  parameter logic [5:0] PRESET_I1     = 6'd28,
  parameter logic       PRESET_N32    = 1'b1,
  parameter logic [7:0] PRESET_CTRL   = 8'h00,
  parameter logic [4:0] PRESET_ALIGN  = 5'd0,
  parameter logic [7:0] PRESET_WAIT   = 8'd4,
  parameter logic [7:0] PRESET_KP     = 8'd57,
  parameter logic [7:0] PRESET_KI     = 8'd145,
  parameter logic [15:0] PRESET_TARGET = 16'd5829,
  parameter logic [7:0] PRESET_K      = 8'd51,
  parameter logic [7:0] PRESET_CURVATURE = 8'd25
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        we,
  output logic [7:0]  rdata,

  input  logic [2:0]  state,
  input  logic        lock,
  input  logic        lol,
  input  logic        calfail,
  input  logic        test_done,
  input  logic        test_pass,
  input  logic [11:0] test_count,
  input  logic [7:0]  fine,
  input  logic [8:0]  coarse,
  input  logic [5:0]  i1,
  input  logic [15:0] measured,
  input  logic [7:0]  band_live,
  input  logic [1:0]  passes,
  input  logic        converged,
  input  logic [3:0]  cause,
  input  logic [5:0]  band_code,

  output logic        hold,
  output logic        n32_select,
  output logic        manual,
  output logic        test_start,
  output logic        lol_clear,
  output logic [8:0]  coarse_set,
  output logic        coarse_write,
  output logic [7:0]  start_fine,
  output logic [5:0]  i1_set,
  output logic        i1_write,
  output logic [7:0]  window,
  output logic [7:0]  kp,
  output logic [7:0]  ki,
  output logic [7:0]  bias_wait,
  output logic [4:0]  align_offset,
  output logic [7:0]  exponent,
  output logic [7:0]  curvature,
  output logic [15:0] target,
  output logic [7:0]  band_step,
  output logic [7:0]  refine_gain
);

  localparam logic [3:0] CONTROL     = 4'd0;
  localparam logic [3:0] STATUS      = 4'd1;
  localparam logic [3:0] COARSE_LOW  = 4'd2;
  localparam logic [3:0] COARSE_HIGH = 4'd3;
  localparam logic [3:0] FINE        = 4'd4;
  localparam logic [3:0] I1_CODE     = 4'd6;
  localparam logic [3:0] WINDOW      = 4'd7;
  localparam logic [3:0] COUNT_LOW   = 4'd8;
  localparam logic [3:0] COUNT_HIGH  = 4'd9;
  localparam logic [3:0] KP_GAIN     = 4'd10;
  localparam logic [3:0] KI_GAIN     = 4'd11;
  localparam logic [3:0] BIAS_WAIT   = 4'd12;
  localparam logic [3:0] ALIGN       = 4'd13;
  localparam logic [3:0] LIVE_FINE   = 4'd14;

  // page 1
  localparam logic [3:0] EXPONENT      = 4'd2;
  localparam logic [3:0] TARGET_LOW    = 4'd3;
  localparam logic [3:0] TARGET_HIGH   = 4'd4;
  localparam logic [3:0] MEASURED_LOW  = 4'd5;
  localparam logic [3:0] MEASURED_HIGH = 4'd6;
  localparam logic [3:0] BAND_STEP     = 4'd7;
  localparam logic [3:0] REFINE_GAIN   = 4'd8;
  localparam logic [3:0] RESULT        = 4'd9;
  localparam logic [3:0] BAND_CODE     = 4'd10;
  localparam logic [3:0] BAND_LIVE     = 4'd11;
  localparam logic [3:0] CURVATURE     = 4'd12;

  localparam logic [7:0]  BAND_STEP_RESET   = 8'd64;
  localparam logic [7:0]  REFINE_GAIN_RESET = 8'd105;

  logic [7:0] staged;
  logic [7:0] measured_high;
  logic [7:0] read_value;
  logic       page;

  // writes
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      hold         <= PRESET_CTRL[0];
      n32_select   <= PRESET_N32;
      manual       <= PRESET_CTRL[2];
      page         <= PRESET_CTRL[7];
      test_start   <= 1'b0;
      lol_clear    <= 1'b0;
      coarse_set   <= PRESET_COARSE;
      coarse_write <= 1'b0;
      start_fine   <= PRESET_FINE;
      i1_set       <= PRESET_I1;
      i1_write     <= 1'b0;
      exponent     <= PRESET_K;
      curvature    <= PRESET_CURVATURE;
      target       <= PRESET_TARGET;
      band_step    <= BAND_STEP_RESET;
      refine_gain  <= REFINE_GAIN_RESET;
      window       <= 8'd8;
      kp           <= PRESET_KP;
      ki           <= PRESET_KI;
      bias_wait    <= PRESET_WAIT;
      align_offset <= PRESET_ALIGN;
      staged       <= 8'd0;
    end else begin
      test_start   <= we && addr == CONTROL && wdata[3];
      lol_clear    <= we && addr == CONTROL && wdata[4];
      coarse_write <= we && !page && addr == COARSE_HIGH;
      i1_write     <= we && !page && addr == I1_CODE;
      if (we && addr == CONTROL) begin
        hold       <= wdata[0];
        n32_select <= wdata[1];
        manual     <= wdata[2];
        page       <= wdata[7];
      end else if (we && !page)
        case (addr)
          COARSE_LOW:  staged       <= wdata;
          COARSE_HIGH: coarse_set   <= {wdata[0], staged};
          FINE:        start_fine   <= wdata;
          I1_CODE:     i1_set       <= wdata[5:0];
          WINDOW:      window       <= (wdata < 8'd8) ? 8'd8 : wdata;
          KP_GAIN:     kp           <= wdata;
          KI_GAIN:     ki           <= wdata;
          BIAS_WAIT:   bias_wait    <= wdata;
          ALIGN:       align_offset <= wdata[4:0];
          default: ;
        endcase
      else if (we)
        case (addr)
          EXPONENT:    exponent    <= wdata;
          CURVATURE:   curvature   <= {2'd0, wdata[5:0]};
          TARGET_LOW:  staged      <= wdata;
          TARGET_HIGH: target      <= {wdata, staged};
          BAND_STEP:   band_step   <= wdata;
          REFINE_GAIN: refine_gain <= wdata;
          default: ;
        endcase
    end

  // registered reads, with the high byte of the measured gain held when its low byte is read
  always_comb
    if (addr == CONTROL)
      read_value = {page, 4'd0, manual, n32_select, hold};
    else if (page)
      case (addr)
        STATUS:        read_value = {test_pass, test_done, calfail, lol, lock, state};
        EXPONENT:      read_value = exponent;
        TARGET_LOW:    read_value = target[7:0];
        TARGET_HIGH:   read_value = target[15:8];
        MEASURED_LOW:  read_value = measured[7:0];
        MEASURED_HIGH: read_value = measured_high;
        BAND_STEP:     read_value = band_step;
        REFINE_GAIN:   read_value = refine_gain;
        RESULT:        read_value = {cause, 1'b0, converged, passes};
        BAND_CODE:     read_value = {2'd0, band_code};
        BAND_LIVE:     read_value = band_live;
        CURVATURE:     read_value = curvature;
        default:       read_value = 8'd0;
      endcase
    else
    case (addr)
      STATUS:      read_value = {test_pass, test_done, calfail, lol, lock, state};
      COARSE_LOW:  read_value = coarse[7:0];
      COARSE_HIGH: read_value = {7'd0, coarse[8]};
      FINE:        read_value = start_fine;
      I1_CODE:     read_value = {2'd0, i1};
      WINDOW:      read_value = window;
      COUNT_LOW:   read_value = test_count[7:0];
      COUNT_HIGH:  read_value = {4'd0, test_count[11:8]};
      KP_GAIN:     read_value = kp;
      KI_GAIN:     read_value = ki;
      BIAS_WAIT:   read_value = bias_wait;
      ALIGN:       read_value = {3'd0, align_offset};
      LIVE_FINE:   read_value = fine;
      default:     read_value = 8'd0;
    endcase

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      rdata         <= 8'd0;
      measured_high <= 8'd0;
    end else begin
      rdata <= read_value;
      if (page && addr == MEASURED_LOW) measured_high <= measured[15:8];
    end

endmodule
