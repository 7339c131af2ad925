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
  output logic        error,
  output logic        rx_en
);

  localparam int BITS = 8;
  localparam int READS_MAX = 8;
  localparam real GATE_DELAY_PS = 30.0;

  logic                      clk_wr, gate_open, pd;
  logic [BITS-1:0][3:0]      d_even, d_odd, e_rise, e_fall;
  logic                      read_cmd, gate_en, cal;
  logic [3:0]                burst_len;
  logic [BITS-1:0][5:0]      bit_code, rx_trim;
  logic [5:0]                strobe_code, qdly_code, dqs_trim;
  logic [BITS-1:0][3:0][4:0] sa_trim;
  logic [4:0]                pd_trim;

  // Reads the bench DRAM misses: the model never sees the command or its gate, and the
  // gate opens and closes with gate_en as the strobe gate does with no strobe. Reads are
  // counted from reset, and each gate takes the oldest read in flight.
  int reads;
  int gates;
  int miss_from;
  int miss_until;
  int empty_gates;
  bit missed [READS_MAX];
  logic miss_now;
  logic gate_missed;
  logic empty_gate;
  logic model_read_cmd;
  logic model_gate_en;
  logic model_gate_open;

  initial begin
    reads = 0;
    gates = 0;
    miss_from = 0;
    miss_until = 0;
    empty_gates = 0;
    empty_gate = 1'b0;
  end

  assign miss_now = reads >= miss_from && reads < miss_until;
  assign gate_missed = reads != gates && missed[gates % READS_MAX];
  assign model_read_cmd = read_cmd && !miss_now;
  assign model_gate_en = gate_en && !gate_missed;
  assign gate_open = model_gate_open || empty_gate;

  always @(posedge clk) begin
    if (read_cmd) begin
      missed[reads % READS_MAX] <= miss_now;
      reads <= reads + 1;
    end
  end

  always @(posedge gate_en) begin
    if (gate_missed) begin
      empty_gates++;
      #(GATE_DELAY_PS);
      empty_gate = 1'b1;
    end
  end

  always @(negedge gate_en) begin
    if (empty_gate) begin
      #(GATE_DELAY_PS);
      empty_gate = 1'b0;
    end
  end

  // the gate's read leaves the queue as the gate closes
  always @(negedge gate_en) gates <= gates + 1;

  export "DPI-C" function bench_top_miss_reads;
  export "DPI-C" function bench_top_empty_gates;

  function automatic int bench_top_empty_gates();
    return empty_gates;
  endfunction

  function automatic void bench_top_miss_reads(input int after, input int count);
    miss_from = reads + after;
    miss_until = miss_from + count;
  endfunction

  lawdq_top #(.WR_FIRST(WR_FIRST)) logic_side (.*);

  lawdq_analog #(.WR_FIRST(WR_FIRST)) analog (
    .*, .read_cmd(model_read_cmd), .gate_en(model_gate_en), .gate_open(model_gate_open)
  );

endmodule
