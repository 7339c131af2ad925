// Register block on the 32-bit word-addressed bus
`timescale 1ps / 1ps

module lawdq_regs
  import lawdq_pkg::*;
#(
  parameter int BITS = 8
) (
  input  logic                      clk,
  input  logic                      rst_n,
  input  logic                      reg_we,
  input  logic                      reg_re,
  input  logic [7:0]                reg_addr,
  input  logic [31:0]               reg_wdata,
  output logic [31:0]               reg_rdata,

  // control and configuration
  output logic                      start,
  output logic                      resume,
  output logic                      track,
  output logic                      abort,
  output logic                      read_now,
  output logic                      live,
  output logic [3:0]                burst_len,
  output logic [7:0]                read_latency,
  output logic [7:0]                read_gap,
  output logic [7:0]                window_bursts,
  output logic [7:0]                dead_band,
  output logic [7:0]                step_limit,
  output logic [BITS-1:0][6:0]      seed_bit,
  output logic                      code_we,
  output logic [7:0]                code_addr,
  output logic [31:0]               code_wdata,

  // status and results
  input  logic                      busy,
  input  logic                      done,
  input  logic                      error,
  input  logic [3:0]                step,
  input  logic                      pass,
  input  logic [7:0]                error_code,
  input  logic [2:0]                error_bit,
  input  logic [7:0]                warnings,
  input  logic [31:0]               train_cycles,
  input  logic [15:0]               check_words,
  input  logic [15:0]               check_error_words,
  input  logic [BITS-1:0][15:0]     bit_errors,
  input  logic [BITS-1:0][5:0]      bit_code,
  input  logic [5:0]                strobe_code,
  input  logic [5:0]                qdly_code,
  input  logic [5:0]                dqs_trim,
  input  logic [4:0]                pd_trim,
  input  logic [BITS-1:0][5:0]      rx_trim,
  input  logic [BITS-1:0][3:0][4:0] sa_trim,
  input  logic [BITS-1:0][15:0]     early_rise,
  input  logic [BITS-1:0][15:0]     late_rise,
  input  logic [BITS-1:0][15:0]     early_fall,
  input  logic [BITS-1:0][15:0]     late_fall,
  input  logic [BITS-1:0][15:0]     phase_e,
  input  logic [BITS-1:0][15:0]     phase_eb
);

  logic [6:0] seed;

  // writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start <= 1'b0;
      resume <= 1'b0;
      track <= 1'b0;
      abort <= 1'b0;
      read_now <= 1'b0;
      live <= 1'b0;
      burst_len <= DEFAULT_BURST_LEN;
      read_latency <= DEFAULT_READ_LATENCY;
      read_gap <= DEFAULT_READ_GAP;
      window_bursts <= DEFAULT_WINDOW;
      dead_band <= DEFAULT_DEAD_BAND;
      step_limit <= DEFAULT_STEP_LIMIT;
      seed <= DEFAULT_SEED;
      seed_bit <= {BITS{DEFAULT_SEED}};
      code_we <= 1'b0;
      code_addr <= '0;
      code_wdata <= '0;
    end else begin
      start <= 1'b0;
      resume <= 1'b0;
      track <= 1'b0;
      abort <= 1'b0;
      read_now <= 1'b0;
      code_we <= 1'b0;

      if (reg_we) begin
        case (reg_addr)
          ADDR_CTRL: begin
            start <= reg_wdata[CTRL_START];
            resume <= reg_wdata[CTRL_RESUME];
            track <= reg_wdata[CTRL_TRACK];
            abort <= reg_wdata[CTRL_ABORT];
            read_now <= reg_wdata[CTRL_READ];
            live <= reg_wdata[CTRL_LIVE];
          end
          ADDR_CONFIG: begin
            burst_len <= reg_wdata[CONFIG_BURST_LEN_LSB +: CONFIG_BURST_LEN_WIDTH];
            read_latency <= reg_wdata[CONFIG_LATENCY_LSB +: CONFIG_LATENCY_WIDTH];
            read_gap <= reg_wdata[CONFIG_GAP_LSB +: CONFIG_GAP_WIDTH];
          end
          ADDR_WINDOW: begin
            window_bursts <= reg_wdata[WINDOW_BURSTS_LSB +: WINDOW_BURSTS_WIDTH];
            dead_band <= reg_wdata[WINDOW_DEAD_BAND_LSB +: WINDOW_DEAD_BAND_WIDTH];
            step_limit <= reg_wdata[WINDOW_STEP_LIMIT_LSB +: WINDOW_STEP_LIMIT_WIDTH];
          end
          ADDR_SEED: begin
            seed <= reg_wdata[6:0];
            seed_bit <= {BITS{reg_wdata[6:0]}};
          end
          default: ;
        endcase

        for (int b = 0; b < BITS; b++) begin
          if (reg_addr == ADDR_SEED_BIT + 8'(b)) seed_bit[b] <= reg_wdata[6:0];
        end

        // codes and trims go to the sequencer, which takes them only while idle
        code_we <= 1'b1;
        code_addr <= reg_addr;
        code_wdata <= reg_wdata;
      end
    end
  end

  // reads, one cycle after reg_re
  logic [31:0] read_value;
  logic [BITS*4-1:0][4:0] sa_flat;

  assign sa_flat = sa_trim;

  always_comb begin
    read_value = '0;
    case (reg_addr)
      ADDR_CTRL: read_value[CTRL_LIVE] = live;
      ADDR_STATUS: begin
        read_value[STATUS_BUSY] = busy;
        read_value[STATUS_DONE] = done;
        read_value[STATUS_ERROR] = error;
        read_value[STATUS_STEP_LSB +: STATUS_STEP_WIDTH] = step;
        read_value[STATUS_CODE_LSB +: STATUS_CODE_WIDTH] = error_code;
        read_value[STATUS_BIT_LSB +: STATUS_BIT_WIDTH] = error_bit;
        read_value[STATUS_PASS_LSB +: STATUS_PASS_WIDTH] = pass;
        read_value[STATUS_WARNINGS_LSB +: STATUS_WARNINGS_WIDTH] = warnings;
      end
      ADDR_CONFIG: begin
        read_value[CONFIG_BURST_LEN_LSB +: CONFIG_BURST_LEN_WIDTH] = burst_len;
        read_value[CONFIG_LATENCY_LSB +: CONFIG_LATENCY_WIDTH] = read_latency;
        read_value[CONFIG_GAP_LSB +: CONFIG_GAP_WIDTH] = read_gap;
      end
      ADDR_WINDOW: begin
        read_value[WINDOW_BURSTS_LSB +: WINDOW_BURSTS_WIDTH] = window_bursts;
        read_value[WINDOW_DEAD_BAND_LSB +: WINDOW_DEAD_BAND_WIDTH] = dead_band;
        read_value[WINDOW_STEP_LIMIT_LSB +: WINDOW_STEP_LIMIT_WIDTH] = step_limit;
      end
      ADDR_TRAIN_CYCLES: read_value = train_cycles;
      ADDR_SEED: read_value = {25'd0, seed};
      ADDR_CHECK: begin
        read_value[CHECK_WORDS_LSB +: CHECK_WORDS_WIDTH] = check_words;
        read_value[CHECK_ERROR_WORDS_LSB +: CHECK_ERROR_WORDS_WIDTH] = check_error_words;
      end
      ADDR_STROBE_CODE: read_value = {26'd0, strobe_code};
      ADDR_QDLY_CODE: read_value = {26'd0, qdly_code};
      ADDR_DQS_TRIM: read_value = {26'd0, dqs_trim};
      ADDR_PD_TRIM: read_value = {27'd0, pd_trim};
      default: ;
    endcase
    for (int b = 0; b < BITS; b++) begin
      if (reg_addr == ADDR_SEED_BIT + 8'(b)) read_value = {25'd0, seed_bit[b]};
      if (reg_addr == ADDR_BIT_CODE + 8'(b)) read_value = {26'd0, bit_code[b]};
      if (reg_addr == ADDR_RX_TRIM + 8'(b)) read_value = {26'd0, rx_trim[b]};
      if (reg_addr == ADDR_SA_TRIM + 8'(b)) begin
        read_value = '0;
        for (int s = 0; s < 4; s++) read_value[s*SA_TRIM_STRIDE +: SA_TRIM_WIDTH] = sa_flat[b*4 + s];
      end
      if (reg_addr == ADDR_EDGE_RISE + 8'(b)) read_value = {late_rise[b], early_rise[b]};
      if (reg_addr == ADDR_EDGE_FALL + 8'(b)) read_value = {late_fall[b], early_fall[b]};
      if (reg_addr == ADDR_EDGE_PHASE + 8'(b)) read_value = {phase_eb[b], phase_e[b]};
      if (reg_addr == ADDR_ERRORS + 8'(b)) read_value = {16'd0, bit_errors[b]};
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reg_rdata <= '0;
    else if (reg_re) reg_rdata <= read_value;
  end

endmodule
