// Byte logic closed around the real-number model of its analog side

`timescale 1ps / 1ps

module lawdq_bench_top #(
  parameter int WR_FIRST = 2
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        reg_we,
  input  logic        reg_re,
  input  logic [7:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  output logic [31:0] reg_rdata,
  output logic        busy,
  output logic        done,
  output logic        error
);

  localparam int BITS = 8;

  logic                      clk_wr, gate_open, pd;
  logic [BITS-1:0][3:0]      d_even, d_odd, e_rise, e_fall;
  logic                      read_cmd, gate_en, rx_en, cal;
  logic [3:0]                burst_len;
  logic [BITS-1:0][5:0]      bit_code, rx_trim;
  logic [5:0]                strobe_code, qdly_code, dqs_trim;
  logic [BITS-1:0][3:0][4:0] sa_trim;
  logic [4:0]                pd_trim;

  lawdq_top #(.WR_FIRST(WR_FIRST)) logic_side (.*);

  lawdq_analog #(.WR_FIRST(WR_FIRST)) analog (.*);

endmodule
