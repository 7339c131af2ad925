// Widths, register map, training steps, error codes and time-outs of the lawdq logic
`timescale 1ps / 1ps

package lawdq_pkg;

  // datapath
  localparam int CODE_MID = 32;
  localparam int CODE_MAX = 63;

  // register word addresses
  localparam logic [7:0] ADDR_CTRL = 8'h00;
  localparam logic [7:0] ADDR_STATUS = 8'h01;
  localparam logic [7:0] ADDR_CONFIG = 8'h02;
  localparam logic [7:0] ADDR_WINDOW = 8'h03;
  localparam logic [7:0] ADDR_TRAIN_CYCLES = 8'h04;
  localparam logic [7:0] ADDR_SEED = 8'h05;
  localparam logic [7:0] ADDR_CHECK = 8'h06;
  localparam logic [7:0] ADDR_SEED_BIT = 8'h08;
  localparam logic [7:0] ADDR_BIT_CODE = 8'h10;
  localparam logic [7:0] ADDR_STROBE_CODE = 8'h18;
  localparam logic [7:0] ADDR_QDLY_CODE = 8'h19;
  localparam logic [7:0] ADDR_DQS_TRIM = 8'h1A;
  localparam logic [7:0] ADDR_PD_TRIM = 8'h1B;
  localparam logic [7:0] ADDR_RX_TRIM = 8'h20;
  localparam logic [7:0] ADDR_SA_TRIM = 8'h28;
  localparam logic [7:0] ADDR_EDGE_RISE = 8'h30;
  localparam logic [7:0] ADDR_EDGE_FALL = 8'h38;
  localparam logic [7:0] ADDR_EDGE_PHASE = 8'h40;
  localparam logic [7:0] ADDR_ERRORS = 8'h48;

  // CTRL bits
  localparam int CTRL_START = 0;
  localparam int CTRL_RESUME = 1;
  localparam int CTRL_ABORT = 2;
  localparam int CTRL_READ = 3;
  localparam int CTRL_LIVE = 4;
  localparam int CTRL_TRACK = 5;

  // STATUS bits, and its fields as position and width
  localparam int STATUS_BUSY = 0;
  localparam int STATUS_DONE = 1;
  localparam int STATUS_ERROR = 2;
  localparam int STATUS_STEP_LSB = 4;
  localparam int STATUS_STEP_WIDTH = 4;
  localparam int STATUS_CODE_LSB = 8;
  localparam int STATUS_CODE_WIDTH = 8;
  localparam int STATUS_BIT_LSB = 16;
  localparam int STATUS_BIT_WIDTH = 3;
  localparam int STATUS_PASS_LSB = 19;
  localparam int STATUS_PASS_WIDTH = 1;
  localparam int STATUS_WARNINGS_LSB = 24;
  localparam int STATUS_WARNINGS_WIDTH = 8;

  // CONFIG fields
  localparam int CONFIG_BURST_LEN_LSB = 0;
  localparam int CONFIG_BURST_LEN_WIDTH = 4;
  localparam int CONFIG_LATENCY_LSB = 4;
  localparam int CONFIG_LATENCY_WIDTH = 8;
  localparam int CONFIG_GAP_LSB = 12;
  localparam int CONFIG_GAP_WIDTH = 8;

  // WINDOW fields
  localparam int WINDOW_BURSTS_LSB = 0;
  localparam int WINDOW_BURSTS_WIDTH = 8;
  localparam int WINDOW_DEAD_BAND_LSB = 8;
  localparam int WINDOW_DEAD_BAND_WIDTH = 8;
  localparam int WINDOW_STEP_LIMIT_LSB = 16;
  localparam int WINDOW_STEP_LIMIT_WIDTH = 8;

  // CHECK fields
  localparam int CHECK_WORDS_LSB = 0;
  localparam int CHECK_WORDS_WIDTH = 16;
  localparam int CHECK_ERROR_WORDS_LSB = 16;
  localparam int CHECK_ERROR_WORDS_WIDTH = 16;

  // Sign-magnitude codes, whose top bit is the sign (1 negative). rx_trim and dqs_trim take
  // TRIM_WIDTH bits, pd_trim and the sampler trims SA_TRIM_WIDTH. SA_TRIM holds the trims of
  // samplers q, qb, e and eb from bit 0, one every SA_TRIM_STRIDE bits.
  localparam int TRIM_WIDTH = 6;
  localparam int SA_TRIM_WIDTH = 5;
  localparam int SA_TRIM_STRIDE = 8;

  // reset values
  localparam logic [3:0] DEFAULT_BURST_LEN = 4'd15;
  localparam logic [7:0] DEFAULT_READ_LATENCY = 8'd8;
  localparam logic [7:0] DEFAULT_READ_GAP = 8'd6;
  localparam logic [7:0] DEFAULT_WINDOW = 8'd1;
  localparam logic [7:0] DEFAULT_DEAD_BAND = 8'd4;
  localparam logic [7:0] DEFAULT_STEP_LIMIT = 8'd40;
  localparam logic [6:0] DEFAULT_SEED = 7'h7F;

  // Training steps, STATUS[7:4]. The step stays at the failing one after an error, and
  // STATUS[19] says which pass of a repeated step it was (0 the first, 1 the second).
  //
  //   step  name          what it does                                     windows
  //   0     IDLE
  //   1     WAKE          rx_en, wait WAKE_CYCLES                           0
  //   2     SA_TRIM       cal = 1, search of 32 sampler trims and pd_trim   5
  //   3     QDLY_LOCK     search of qdly_code on pd, a rail is a warning    6
  //   4     DQS_TRIM      pass 0: search of dqs_trim, e_rise against        6 of twice the
  //                       e_fall; pass 1: 16 codes about the first result   bursts, then 4
  //   5     QDLY_RELOCK   qdly_code walked until pd toggles, after each     up to limit
  //                       DQS_TRIM pass
  //   6     COARSE        pass 0: strobe loop alone, then bits in steps     up to limit each
  //                       of 4; pass 1: again for far-trimmed bits
  //   7     RX_TRIM       pass 0: search of rx_trim, rising against         6 plus rejects
  //                       falling; pass 1: two tracking windows             2
  //   8     FINE          pass 0: bits in steps of 1 with the strobe loop;  up to limit
  //                       pass 1: the same on twice the bursts, after       up to limit
  //                       pass 0 or RECENTRE; or one tracking window after  1
  //                       CTRL[5]
  //   9     RECENTRE      shift bit codes to a mean of 32, strobe loop      up to limit
  //   10    CHECK         64 byte words of seeded PRBS7 without error
  //   11    DONE
  //
  // A window is the data of WINDOW[7:0] read bursts that carry data and whose gate opened
  // after the codes changed. Bursts are numbered at their synchronised gate opening, so a gate that opens
  // without data only leaves a number unused. Every step that moves a code may take at
  // most WINDOW[23:16] windows (40 by default); the search steps take their fixed count,
  // and the check has CHECK_TIMEOUT cycles.
  //
  // Deskew decisions use the window's pooled sums: bit i is outside the dead band when
  // |(E_i - L_i) * sum T - sum (E - L) * T_i| * 64 > WINDOW[15:8] * T_i * sum T, that is
  // |c_i - c| > WINDOW[15:8] / 64 with c = sum (E - L) / sum T, and the strobe when
  // |c| > WINDOW[15:8] / 64. The default of 4 is 1/16.
  //
  // The sequencer acts on a window three cycles after its last word. Training reads leave
  // READ_GAP cycles between gates, and at the reset gap of 6 the next read's gate opens a
  // cycle after the new codes, so a window of one BL128 burst takes one read period (18
  // cycles); at a gap of 4 or less it takes two.
  //
  // CTRL[0] START trains from reset codes, CTRL[1] RESUME wakes the receivers and reads one
  // checked burst at the kept codes, and CTRL[5] TRACK wakes them for one fine-deskew window
  // at the kept codes. After each command the receivers sleep (rx_en low) unless CTRL[4]
  // LIVE is set, which keeps them awake with reads running and the self-synchronising check.
  localparam logic [3:0] STEP_IDLE = 4'd0;
  localparam logic [3:0] STEP_WAKE = 4'd1;
  localparam logic [3:0] STEP_SA_TRIM = 4'd2;
  localparam logic [3:0] STEP_QDLY_LOCK = 4'd3;
  localparam logic [3:0] STEP_DQS_TRIM = 4'd4;
  localparam logic [3:0] STEP_QDLY_RELOCK = 4'd5;
  localparam logic [3:0] STEP_COARSE = 4'd6;
  localparam logic [3:0] STEP_RX_TRIM = 4'd7;
  localparam logic [3:0] STEP_FINE = 4'd8;
  localparam logic [3:0] STEP_RECENTRE = 4'd9;
  localparam logic [3:0] STEP_CHECK = 4'd10;
  localparam logic [3:0] STEP_DONE = 4'd11;

  // Error codes, STATUS[15:8] = {step, kind}. STATUS[18:16] names the bit where
  // the kind is per bit.
  //
  //   kind  meaning
  //   1     the step took more than its window limit
  //   2     a window saw no burst within WINDOW_TIMEOUT cycles
  //   3     a bit code, rx trim or edge-sampler trim reached a rail (per bit), also
  //         a bit code moved to a rail in RX_TRIM and a tracked rx trim at +-31
  //   4     a bit showed no transitions in a window (per bit)
  //   5     rx_trim decisions on saturated or one-polarity counts repeated to the limit (per bit)
  //   6     PRBS7 errors in the check
  //   7     the strobe code, the relocked qdly code or dqs_trim reached a rail, or the
  //         second DQS_TRIM search ended at an end of its 16 codes
  //   15    aborted by CTRL[2]
  localparam logic [3:0] KIND_STEP_LIMIT = 4'd1;
  localparam logic [3:0] KIND_NO_BURST = 4'd2;
  localparam logic [3:0] KIND_BIT_RAIL = 4'd3;
  localparam logic [3:0] KIND_NO_TRANSITIONS = 4'd4;
  localparam logic [3:0] KIND_SATURATED = 4'd5;
  localparam logic [3:0] KIND_CHECK = 4'd6;
  localparam logic [3:0] KIND_CODE_RAIL = 4'd7;
  localparam logic [3:0] KIND_ABORT = 4'd15;

  // Warning flags, STATUS[31:24]
  //
  //   bit  meaning
  //   0    a data sampler trim (q or qb) at its rail
  //   1    the first qdly lock at a rail
  //   2    the phase detector trim at its rail
  localparam int WARN_SA_RAIL = 0;
  localparam int WARN_LOCK_RAIL = 1;
  localparam int WARN_PD_RAIL = 2;

  // time-outs in clk cycles
  //
  //   WAKE_CYCLES      19 (30.4 ns) of receiver bias before the first read; a resume
  //                    read's gate opens 2 cycles after it (33.6 ns after rx_en)
  //   WINDOW_TIMEOUT   (window + 2) * (latency + BL/16 + 4 + gap + 8) + 32, with the
  //                    window doubled in the first DQS_TRIM pass and in the second
  //                    FINE pass
  //   CHECK_TIMEOUT    step limit * WINDOW_TIMEOUT
  localparam int WAKE_CYCLES = 19;
  localparam int CHECK_WORDS = 64;
  localparam int WINDOW_SLACK = 32;

  // the logic takes a window of 0 as 1 and above 127 as 127, and a latency or gap of 0 as 1
  function automatic int unsigned window_timeout(int unsigned window, int unsigned latency,
                                                 int unsigned burst_len, int unsigned gap);
    return (window + 2) * (latency + ((burst_len + 1) >> 1) + 4 + gap + 8) + WINDOW_SLACK;
  endfunction

  function automatic int unsigned check_timeout(int unsigned step_limit, int unsigned window_cycles);
    return step_limit * window_cycles;
  endfunction

endpackage
