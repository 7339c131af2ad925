// Reset test: every input unknown in reset, random after, no unknown output allowed
`timescale 1ps / 1ps

module lawdq_reset_tb;

  localparam int BITS = 8;

  logic clk;
  logic rst_n;
  logic reg_we;
  logic reg_re;
  logic [7:0] reg_addr;
  logic [31:0] reg_wdata;
  logic clk_wr;
  logic gate_open;
  logic [BITS-1:0][3:0] d_even;
  logic [BITS-1:0][3:0] d_odd;
  logic [BITS-1:0][3:0] e_rise;
  logic [BITS-1:0][3:0] e_fall;
  logic pd;

  logic [31:0] reg_rdata;
  logic read_cmd;
  logic gate_en;
  logic [3:0] burst_len;
  logic rx_en;
  logic cal;
  logic [BITS-1:0][5:0] bit_code;
  logic [5:0] strobe_code;
  logic [5:0] qdly_code;
  logic [BITS-1:0][5:0] rx_trim;
  logic [5:0] dqs_trim;
  logic [BITS-1:0][3:0][4:0] sa_trim;
  logic [4:0] pd_trim;
  logic busy;
  logic done;
  logic error;

  lawdq_top #(.BITS(BITS)) dut (.*);

  // all outputs in one vector
  localparam int OUTPUT_BITS = 32 + 1 + 1 + 4 + 1 + 1 + BITS*6 + 6 + 6 + BITS*6 + 6 + BITS*20 + 5 + 3;
  logic [OUTPUT_BITS-1:0] outputs;
  assign outputs = {reg_rdata, read_cmd, gate_en, burst_len, rx_en, cal, bit_code, strobe_code,
                    qdly_code, rx_trim, dqs_trim, sa_trim, pd_trim, busy, done, error};

  function automatic int count_unknown(logic [OUTPUT_BITS-1:0] value);
    int total;
    total = 0;
    for (int k = 0; k < OUTPUT_BITS; k++) begin
      if (value[k] === 1'bx || value[k] === 1'bz) total++;
    end
    return total;
  endfunction

  task automatic randomize_inputs();
    reg_we = $urandom % 2;
    reg_re = $urandom % 2;
    reg_addr = $urandom;
    reg_wdata = $urandom;
    gate_open = $urandom % 2;
    d_even = {$urandom, $urandom};
    d_odd = {$urandom, $urandom};
    e_rise = {$urandom, $urandom};
    e_fall = {$urandom, $urandom};
    pd = $urandom % 2;
  endtask

  logic clocks_on;
  initial clocks_on = 1'b0;

  always begin
    #800;
    clk = clocks_on ? ~clk : 1'bx;
  end

  always begin
    #400;
    clk_wr = clocks_on ? ~clk_wr : 1'bx;
  end

  initial begin
    int seed;
    int unknown;
    seed = 7;
    void'($urandom(seed));

    // reset with every input unknown
    rst_n = 1'b0;
    #20000;

    // random inputs and running clocks, still in reset
    clocks_on = 1'b1;
    clk = 1'b0;
    clk_wr = 1'b1;
    randomize_inputs();
    repeat (8) @(negedge clk) randomize_inputs();

    // release and run with random inputs, keeping the largest count
    rst_n = 1'b1;
    unknown = 0;
    repeat (200) begin
      @(negedge clk);
      if (count_unknown(outputs) > unknown) unknown = count_unknown(outputs);
      randomize_inputs();
    end
    $display("reset_x = %0d", unknown);
    $finish;
  end

  initial begin
    #10000000;
    $fatal(1, "reset test did not finish");
  end

endmodule
