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

  // reset values
  localparam logic [3:0] DEFAULT_BURST_LEN = 4'd15;
  localparam logic [7:0] DEFAULT_READ_LATENCY = 8'd8;
  localparam logic [7:0] DEFAULT_READ_GAP = 8'd2;
  localparam logic [7:0] DEFAULT_WINDOW = 8'd1;
  localparam logic [7:0] DEFAULT_DEAD_BAND = 8'd4;
  localparam logic [7:0] DEFAULT_STEP_LIMIT = 8'd40;
  localparam logic [6:0] DEFAULT_SEED = 7'h7F;

  // Training steps, STATUS[7:4]. The step stays at the failing one after an error.
  //
  //   step  name          what it does                                     windows
  //   0     IDLE
  //   1     WAKE          rx_en, wait WAKE_CYCLES (30 ns)                   0
  //   2     SA_TRIM       cal = 1, search of 32 sampler trims and pd_trim   5
  //   3     QDLY_LOCK     search of qdly_code on pd, a rail is a warning    6
  //   4     DQS_TRIM      search of dqs_trim, e_rise against e_fall         6
  //   5     QDLY_RELOCK   qdly_code by one until pd toggles                 up to limit
  //   6     COARSE        strobe loop alone, then bits in steps of 4        up to limit each
  //   7     RX_TRIM       search of rx_trim, rising against falling,        6 plus rejects
  //                       a bit saturated one way moved toward its edges
  //   8     FINE          bits in steps of 1 with the strobe loop           up to limit
  //   9     RECENTRE      shift bit codes to a mean of 32, strobe loop      up to limit
  //   10    CHECK         64 byte words of seeded PRBS7 without error
  //   11    DONE
  //
  // A window is the data of WINDOW[7:0] read bursts whose gate opened after the
  // codes changed. Every step that moves a code may take at most WINDOW[23:16]
  // windows (40 by default); the search steps take their fixed count, and the
  // check has CHECK_TIMEOUT cycles.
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
  //         a bit code moved to a rail in RX_TRIM
  //   4     a bit showed no transitions in a window (per bit)
  //   5     rx_trim decisions on saturated or one-polarity counts repeated to the limit (per bit)
  //   6     PRBS7 errors in the check
  //   7     the strobe code, the relocked qdly code or dqs_trim reached a rail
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
  //   WAKE_CYCLES      19, 30 ns of receiver bias before the first read
  //   WINDOW_TIMEOUT   (window + 2) * (latency + BL/16 + 4 + gap + 8) + 32
  //   CHECK_TIMEOUT    step limit * WINDOW_TIMEOUT
  localparam int WAKE_CYCLES = 19;
  localparam int CHECK_WORDS = 64;
  localparam int WINDOW_SLACK = 32;

  // imbalance fraction bits, c = (early - late) / transitions in Q10
  localparam int FRACTION = 10;

endpackage
