// lawdq logic: retimer, gate control, edge counters, PRBS7 checkers, training and registers
`timescale 1ps / 1ps

module lawdq_top
  import lawdq_pkg::*;
#(
  parameter int BITS = 8,
  parameter int WR_FIRST = 2
) (
  input  logic                      clk,
  input  logic                      rst_n,

  // register bus
  input  logic                      reg_we,
  input  logic                      reg_re,
  input  logic [7:0]                reg_addr,
  input  logic [31:0]               reg_wdata,
  output logic [31:0]               reg_rdata,

  // demux words
  input  logic                      clk_wr,
  input  logic                      gate_open,
  input  logic [BITS-1:0][3:0]      d_even,
  input  logic [BITS-1:0][3:0]      d_odd,
  input  logic [BITS-1:0][3:0]      e_rise,
  input  logic [BITS-1:0][3:0]      e_fall,
  input  logic                      pd,

  // reads and gate
  output logic                      read_cmd,
  output logic                      gate_en,
  output logic [3:0]                burst_len,

  // analog controls
  output logic                      rx_en,
  output logic                      cal,
  output logic [BITS-1:0][5:0]      bit_code,
  output logic [5:0]                strobe_code,
  output logic [5:0]                qdly_code,
  output logic [BITS-1:0][5:0]      rx_trim,
  output logic [5:0]                dqs_trim,
  output logic [BITS-1:0][3:0][4:0] sa_trim,
  output logic [4:0]                pd_trim,

  // status
  output logic                      busy,
  output logic                      done,
  output logic                      error
);

  // reset, released on clk
  logic reset_n;

  lawdq_sync reset_sync (.clk(clk), .rst_n(rst_n), .d(1'b1), .q(reset_n));

  // registers
  logic start;
  logic resume;
  logic track;
  logic abort;
  logic read_now;
  logic live;
  logic [3:0] burst_len_cfg;
  logic [7:0] read_latency;
  logic [7:0] read_gap;
  logic [7:0] window_bursts;
  logic [7:0] dead_band;
  logic [7:0] step_limit;
  logic [BITS-1:0][6:0] seed_bit;
  logic code_we;
  logic [7:0] code_addr;
  logic [31:0] code_wdata;

  logic [3:0] step;
  logic pass;
  logic [7:0] error_code;
  logic [2:0] error_bit;
  logic [7:0] warnings;
  logic [31:0] train_cycles;
  logic [15:0] check_words;
  logic [15:0] check_error_words;
  logic [BITS-1:0][15:0] bit_errors;

  logic [BITS-1:0][15:0] early_rise;
  logic [BITS-1:0][15:0] late_rise;
  logic [BITS-1:0][15:0] early_fall;
  logic [BITS-1:0][15:0] late_fall;
  logic [BITS-1:0][15:0] phase_e;
  logic [BITS-1:0][15:0] phase_eb;
  logic [BITS-1:0][15:0] transitions_e;
  logic [BITS-1:0][15:0] transitions_eb;
  logic [BITS-1:0][15:0] ones_q;
  logic [BITS-1:0][15:0] ones_qb;
  logic [BITS-1:0][15:0] ones_e;
  logic [BITS-1:0][15:0] ones_eb;

  lawdq_regs #(.BITS(BITS)) regs (
    .clk(clk), .rst_n(reset_n),
    .reg_we(reg_we), .reg_re(reg_re), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata),
    .start(start), .resume(resume), .track(track), .abort(abort), .read_now(read_now), .live(live),
    .burst_len(burst_len_cfg), .read_latency(read_latency), .read_gap(read_gap),
    .window_bursts(window_bursts), .dead_band(dead_band), .step_limit(step_limit),
    .seed_bit(seed_bit),
    .code_we(code_we), .code_addr(code_addr), .code_wdata(code_wdata),
    .busy(busy), .done(done), .error(error), .step(step), .pass(pass), .error_code(error_code),
    .error_bit(error_bit), .warnings(warnings), .train_cycles(train_cycles),
    .check_words(check_words), .check_error_words(check_error_words), .bit_errors(bit_errors),
    .bit_code(bit_code), .strobe_code(strobe_code), .qdly_code(qdly_code),
    .dqs_trim(dqs_trim), .pd_trim(pd_trim), .rx_trim(rx_trim), .sa_trim(sa_trim),
    .early_rise(early_rise), .late_rise(late_rise), .early_fall(early_fall),
    .late_fall(late_fall), .phase_e(phase_e), .phase_eb(phase_eb)
  );

  // reads
  logic read_run;
  logic read_one;
  logic [7:0] opened_count;

  lawdq_gate_ctrl gate_ctrl (
    .clk(clk), .rst_n(reset_n),
    .read_run(read_run), .read_one(read_one),
    .burst_len_cfg(burst_len_cfg), .read_latency(read_latency), .read_gap(read_gap),
    .read_cmd(read_cmd), .gate_en(gate_en), .burst_len(burst_len),
    .opened_count(opened_count)
  );

  // words
  logic word_valid;
  logic word_first;
  logic word_last;
  logic [7:0] word_burst;
  logic [BITS-1:0][15:0] word_data;
  logic [BITS-1:0][15:0] word_edge;

  lawdq_retimer #(.BITS(BITS), .WR_FIRST(WR_FIRST)) retimer (
    .clk(clk), .rst_n(reset_n), .wr_rst_n(rst_n),
    .clk_wr(clk_wr), .gate_open(gate_open),
    .d_even(d_even), .d_odd(d_odd), .e_rise(e_rise), .e_fall(e_fall),
    .burst_len(burst_len_cfg),
    .word_valid(word_valid), .word_first(word_first), .word_last(word_last),
    .word_burst(word_burst), .word_data(word_data), .word_edge(word_edge)
  );

  // per-bit counters and checkers
  logic count_clear;
  logic count_enable;
  logic check_self_sync;
  logic check_arm;
  logic [7:0] check_arm_burst;
  logic [BITS-1:0] checked;
  logic [BITS-1:0][4:0] check_errors;

  for (genvar b = 0; b < BITS; b++) begin : lane

    lawdq_edge_cnt edge_cnt (
      .clk(clk), .rst_n(reset_n),
      .clear(count_clear), .count(count_enable),
      .word_valid(word_valid), .word_first(word_first),
      .data(word_data[b]), .edge_sample(word_edge[b]),
      .early_rise(early_rise[b]), .late_rise(late_rise[b]),
      .early_fall(early_fall[b]), .late_fall(late_fall[b]),
      .phase_e(phase_e[b]), .phase_eb(phase_eb[b]),
      .transitions_e(transitions_e[b]), .transitions_eb(transitions_eb[b]),
      .ones_q(ones_q[b]), .ones_qb(ones_qb[b]), .ones_e(ones_e[b]), .ones_eb(ones_eb[b])
    );

    lawdq_prbs7_chk prbs7_chk (
      .clk(clk), .rst_n(reset_n),
      .self_sync(check_self_sync), .arm(check_arm), .arm_burst(check_arm_burst),
      .seed(seed_bit[b]),
      .word_valid(word_valid), .word_first(word_first), .word_burst(word_burst),
      .data(word_data[b]),
      .checked(checked[b]), .errors(check_errors[b])
    );
  end

  // phase detector
  logic pd_seen;

  lawdq_sync pd_sync (.clk(clk), .rst_n(reset_n), .d(pd), .q(pd_seen));

  // training
  lawdq_train #(.BITS(BITS)) train (
    .clk(clk), .rst_n(reset_n),
    .start(start), .resume(resume), .track(track), .abort(abort), .read_now(read_now), .live(live),
    .burst_len(burst_len_cfg), .read_latency(read_latency), .read_gap(read_gap),
    .window_bursts(window_bursts), .dead_band(dead_band), .step_limit(step_limit),
    .code_we(code_we), .code_addr(code_addr), .code_wdata(code_wdata),
    .opened_count(opened_count), .read_run(read_run), .read_one(read_one),
    .word_valid(word_valid), .word_last(word_last), .word_burst(word_burst),
    .count_clear(count_clear), .count_enable(count_enable),
    .early_rise(early_rise), .late_rise(late_rise), .early_fall(early_fall),
    .late_fall(late_fall), .phase_e(phase_e), .phase_eb(phase_eb),
    .transitions_e(transitions_e), .transitions_eb(transitions_eb),
    .ones_q(ones_q), .ones_qb(ones_qb), .ones_e(ones_e), .ones_eb(ones_eb),
    .pd_seen(pd_seen),
    .check_self_sync(check_self_sync), .check_arm(check_arm),
    .check_arm_burst(check_arm_burst), .checked(checked), .check_errors(check_errors),
    .check_words(check_words), .check_error_words(check_error_words), .bit_errors(bit_errors),
    .rx_en(rx_en), .cal(cal), .bit_code(bit_code), .strobe_code(strobe_code),
    .qdly_code(qdly_code), .rx_trim(rx_trim), .dqs_trim(dqs_trim), .sa_trim(sa_trim),
    .pd_trim(pd_trim),
    .busy(busy), .done(done), .error(error), .step(step), .pass(pass), .error_code(error_code),
    .error_bit(error_bit), .warnings(warnings), .train_cycles(train_cycles)
  );

endmodule
