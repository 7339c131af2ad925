// Sequencer check of lawdq_top against a coarse behavioural byte: timing by code with a
// uniform crossing spread, sampler offsets against trims, a phase detector, and the
// demux framing of the write side. It runs training on one skew set, two cases that must end
// in an error, then START and RESUME with LIVE set and a long run of live reads.
`timescale 1ps / 1ps

module lawdq_train_tb;

  localparam int BITS = 8;
  localparam int WR_FIRST = 2;
  localparam real STEP_PS = 1.2;
  localparam real RX_TRIM_PS = 0.6;
  localparam real SA_TRIM_MV = 6.0;

  int failures;

  task automatic expect_that(input string name, input bit ok);
    $display("%-48s %s", name, ok ? "pass" : "FAIL");
    if (!ok) failures++;
  endtask

  logic clk;
  logic rst_n;
  logic reg_we;
  logic reg_re;
  logic [7:0] reg_addr;
  logic [31:0] reg_wdata;
  logic [31:0] reg_rdata;
  logic clk_wr;
  logic gate_open;
  logic [BITS-1:0][3:0] d_even;
  logic [BITS-1:0][3:0] d_odd;
  logic [BITS-1:0][3:0] e_rise;
  logic [BITS-1:0][3:0] e_fall;
  logic pd;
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

  lawdq_top #(.BITS(BITS), .WR_FIRST(WR_FIRST)) dut (.*);

  initial clk = 1'b0;
  always #800 clk = ~clk;

  // the byte: skews, duty errors and offsets
  real skew_ps [BITS];
  real rx_dcd_ps [BITS];
  real sa_offset_mv [BITS*4];
  real pd_offset_mv;
  real strobe_lag_ps;
  real dqs_dcd_ps;
  logic stuck [BITS];
  int burst_count;
  logic [6:0] lane_state [BITS];
  int seed;

  // flat views of the codes
  logic [BITS*6-1:0] bit_code_flat;
  logic [BITS*6-1:0] rx_trim_flat;
  logic [BITS*20-1:0] sa_trim_flat;
  logic [BITS*4-1:0] even_flat;
  logic [BITS*4-1:0] odd_flat;
  logic [BITS*4-1:0] rise_flat;
  logic [BITS*4-1:0] fall_flat;

  assign bit_code_flat = bit_code;
  assign rx_trim_flat = rx_trim;
  assign sa_trim_flat = sa_trim;
  assign d_even = even_flat;
  assign d_odd = odd_flat;
  assign e_rise = rise_flat;
  assign e_fall = fall_flat;

  function automatic real signed_code(input logic [5:0] code, input int width);
    real magnitude;
    magnitude = (width == 5) ? code[3:0] : code[4:0];
    return ((width == 5) ? code[4] : code[5]) ? -magnitude : magnitude;
  endfunction

  function automatic real jitter();
    return $dist_normal(seed, 0, 1000) / 1000.0;
  endfunction

  // crossing spread of the channel, uniform over +-8 ps
  function automatic real spread();
    return ($dist_uniform(seed, -8000, 8000)) / 1000.0;
  endfunction

  // transition time of bit b against clk_e at equal codes, by polarity
  function automatic real transition_ps(input int b, input logic rising);
    real shift;
    shift = (rx_dcd_ps[b] + RX_TRIM_PS * signed_code(rx_trim_flat[b*6 +: 6], 6)) / 2.0;
    return skew_ps[b] + STEP_PS * bit_code_flat[b*6 +: 6] + (rising ? shift : -shift);
  endfunction

  function automatic real clock_ps(input logic odd_phase);
    real shift;
    shift = (dqs_dcd_ps + RX_TRIM_PS * signed_code(dqs_trim, 6)) / 2.0;
    return strobe_lag_ps + STEP_PS * strobe_code + (odd_phase ? -shift : shift);
  endfunction

  // Phase detector: two qdly copies from clk_e against clk_eb, 1 when they end later.
  function automatic logic detector();
    real half_period;
    if (cal) return pd_offset_mv - SA_TRIM_MV * signed_code({1'b0, pd_trim}, 5) + jitter() > 0.0;
    half_period = 100.0 + clock_ps(1'b1) - clock_ps(1'b0);
    return 2.0 * (30.0 + 0.7 * qdly_code) > half_period + jitter();
  endfunction

  // one burst through the samplers and the demux framing
  task automatic play_burst();
    logic [BITS*128-1:0] data;
    logic [BITS*128-1:0] edges;
    int bl;
    int groups;
    int edges_played;
    int j;
    logic previous;
    bit drop_final;

    bl = (burst_len == 4'd1) ? 16 : 128;
    groups = bl / 8;
    drop_final = burst_count % 3 == 2;
    burst_count++;

    #200;
    gate_open = 1'b1;
    pd = detector();

    for (int b = 0; b < BITS; b++) begin
      previous = 1'b0;
      for (int k = 0; k < bl; k++) begin
        logic value;
        int phase;
        value = stuck[b] ? 1'b0 : lane_state[b][6] ^ lane_state[b][5];
        lane_state[b] = {lane_state[b][5:0], lane_state[b][6] ^ lane_state[b][5]};
        phase = k % 2;
        if (cal) begin
          data[b*128 + k] = sa_offset_mv[b*4 + phase]
                            - SA_TRIM_MV * signed_code({1'b0, sa_trim_flat[(b*4 + phase)*5 +: 5]}, 5)
                            + jitter() > 0.0;
          edges[b*128 + k] = sa_offset_mv[b*4 + 2 + phase]
                             - SA_TRIM_MV * signed_code({1'b0, sa_trim_flat[(b*4 + 2 + phase)*5 +: 5]}, 5)
                             + jitter() > 0.0;
        end else begin
          data[b*128 + k] = value;
          if (k > 0 && value != previous) begin
            edges[b*128 + k] = transition_ps(b, value) + spread() + jitter() < clock_ps(phase[0])
                               ? value : previous;
          end else begin
            edges[b*128 + k] = value;
          end
        end
        previous = value;
      end
    end

    #1400;
    clk_wr = 1'b0;
    edges_played = groups + WR_FIRST - 1 - (drop_final ? 1 : 0);
    for (int n = 1; n <= edges_played + 1; n++) begin
      #100;
      j = n - WR_FIRST;
      if (drop_final && n == edges_played + 1) j = groups - 1;
      if (j >= 0 && j < groups) begin
        for (int b = 0; b < BITS; b++) begin
          for (int i = 0; i < 4; i++) begin
            even_flat[b*4 + i] = data[b*128 + 8*j + 2*i];
            odd_flat[b*4 + i] = data[b*128 + 8*j + 2*i + 1];
            rise_flat[b*4 + i] = edges[b*128 + 8*j + 2*i];
            fall_flat[b*4 + i] = edges[b*128 + 8*j + 2*i + 1];
          end
        end
      end
      if (n <= edges_played) begin
        #300;
        clk_wr = 1'b1;
        if (n < edges_played) #400 clk_wr = 1'b0;
      end
    end
    #600;
    gate_open = 1'b0;
  endtask

  always @(posedge gate_en) play_burst();

  // register bus
  task automatic write_register(input logic [7:0] address, input logic [31:0] value);
    @(negedge clk);
    reg_we = 1'b1;
    reg_addr = address;
    reg_wdata = value;
    @(negedge clk);
    reg_we = 1'b0;
  endtask

  task automatic read_register(input logic [7:0] address, output logic [31:0] value);
    @(negedge clk);
    reg_re = 1'b1;
    reg_addr = address;
    @(negedge clk);
    reg_re = 1'b0;
    value = reg_rdata;
  endtask

  task automatic reset_byte();
    rst_n = 1'b0;
    #5000;
    rst_n = 1'b1;
    #5000;
    for (int b = 0; b < BITS; b++) begin
      lane_state[b] = 7'h7F - 7'(b);
      stuck[b] = 1'b0;
    end
  endtask

  task automatic train(output logic [31:0] status, output int cycles);
    run_control(32'h1, status, cycles);
  endtask

  // START or RESUME with every bit's next PRBS7 state as its seed
  task automatic run_control(input logic [31:0] control, output logic [31:0] status, output int cycles);
    logic [31:0] value;
    for (int b = 0; b < BITS; b++) write_register(8'h08 + 8'(b), {25'd0, lane_state[b]});
    write_register(8'h00, control);
    cycles = 0;
    do begin
      repeat (50) @(negedge clk);
      cycles += 50;
      read_register(8'h01, status);
    end while (status[0] && cycles < 20000);
    read_register(8'h04, value);
    cycles = value;
  endtask

  // After a command that ends with LIVE set: reads keep running and the live check counts
  // them clean, and clearing LIVE puts the receivers to sleep and stops the count.
  task automatic live_after_command(input string name, input int bursts_before);
    logic [31:0] first;
    logic [31:0] value;
    logic [31:0] stopped;
    repeat (300) @(negedge clk);
    read_register(8'h06, first);
    repeat (300) @(negedge clk);
    read_register(8'h06, value);
    $display("  %s: %0d then %0d words, %0d with errors, %0d bursts after the command", name, first[15:0],
             value[15:0], value[31:16], burst_count - bursts_before);
    expect_that({name, ": receivers awake after"}, rx_en);
    expect_that({name, ": live check counts clean"},
                value[15:0] >= first[15:0] + 100 && first[15:0] > 0 && value[31:16] == 0);
    write_register(8'h00, 32'h0);
    repeat (60) @(negedge clk);
    read_register(8'h06, value);
    repeat (200) @(negedge clk);
    read_register(8'h06, stopped);
    expect_that({name, ": asleep once LIVE is cleared"}, !rx_en);
    expect_that({name, ": live count stops with LIVE"}, stopped == value);
  endtask

  function automatic real residual_skew();
    real low;
    real high;
    real value;
    low = 1.0e9;
    high = -1.0e9;
    for (int b = 0; b < BITS; b++) begin
      value = (transition_ps(b, 1'b1) + transition_ps(b, 1'b0)) / 2.0 - (clock_ps(1'b0) + clock_ps(1'b1)) / 2.0;
      if (value < low) low = value;
      if (value > high) high = value;
    end
    return high - low;
  endfunction

  initial begin
    logic [31:0] status;
    logic [31:0] value;
    int cycles;
    int code_sum;
    int bursts;

    seed = 3;
    burst_count = 0;
    failures = 0;
    reg_we = 1'b0;
    reg_re = 1'b0;
    reg_addr = '0;
    reg_wdata = '0;
    clk_wr = 1'b1;
    gate_open = 1'b0;
    pd = 1'b0;
    even_flat = '0;
    odd_flat = '0;
    rise_flat = '0;
    fall_flat = '0;

    skew_ps = '{15.0, -2.0, 5.0, -8.0, 0.0, 10.0, -12.0, 3.0};
    rx_dcd_ps = '{4.0, -6.0, 0.0, 2.0, -3.0, 8.0, -1.0, 5.0};
    for (int s = 0; s < BITS*4; s++) sa_offset_mv[s] = ((s * 37) % 61) - 30.0;
    pd_offset_mv = 12.0;
    strobe_lag_ps = 12.0 - STEP_PS * 32.0 + STEP_PS * 32.0;
    dqs_dcd_ps = 6.0;

    // normal training
    reset_byte();
    train(status, cycles);
    $display("status %08x, %0d cycles, strobe %0d, qdly %0d, dqs_trim %02x", status, cycles,
             strobe_code, qdly_code, dqs_trim);
    code_sum = 0;
    for (int b = 0; b < BITS; b++) begin
      $display("  bit %0d code %0d rx_trim %02x sa_trim %05x", b, bit_code_flat[b*6 +: 6],
               rx_trim_flat[b*6 +: 6], sa_trim_flat[b*20 +: 20]);
      code_sum += bit_code_flat[b*6 +: 6];
    end
    read_register(8'h06, value);
    $display("  check %0d words, %0d with errors, residual skew %.2f ps", value[15:0], value[31:16],
             residual_skew());
    expect_that("train: done without error", status[1] && !status[2]);
    expect_that("train: 64 checked words without error", value[15:0] == 64 && value[31:16] == 0);
    expect_that("train: residual skew within 4 ps", residual_skew() <= 4.0);
    expect_that("train: mean code within one step of 32", code_sum >= 248 && code_sum <= 264);
    expect_that("train: under 3 us", cycles < 1875);
    expect_that("idle: receivers asleep after training", !rx_en);

    // resume with the kept codes: one checked read
    run_control(32'h2, status, cycles);
    read_register(8'h06, value);
    $display("status %08x, %0d cycles, check %0d words, %0d with errors", status, cycles,
             value[15:0], value[31:16]);
    expect_that("resume: done after one clean read", status[1] && !status[2] && value[15:0] == 8
                && value[31:16] == 0);
    expect_that("idle: receivers asleep after resume", !rx_en);

    // one seeded read while idle, then live reads checked on the fly
    for (int b = 0; b < BITS; b++) write_register(8'h08 + 8'(b), {25'd0, lane_state[b]});
    write_register(8'h00, 32'h8);
    repeat (60) @(negedge clk);
    read_register(8'h06, value);
    expect_that("idle read: one burst checked clean", value[15:0] == 8 && value[31:16] == 0);
    write_register(8'h00, 32'h10);
    repeat (300) @(negedge clk);
    expect_that("live: receivers awake", rx_en);
    write_register(8'h00, 32'h0);
    repeat (60) @(negedge clk);
    read_register(8'h06, value);
    $display("  live: %0d words, %0d with errors", value[15:0], value[31:16]);
    expect_that("live reads: self-synchronised check clean", value[15:0] > 100 && value[31:16] == 0);

    // a bit with no transitions
    reset_byte();
    stuck[5] = 1'b1;
    train(status, cycles);
    $display("status %08x, %0d cycles", status, cycles);
    expect_that("stuck bit: no-transitions error on bit 5",
                status[2] && status[11:8] == 4'd4 && status[18:16] == 3'd5);

    // a skew beyond the line's range
    reset_byte();
    skew_ps[2] = -60.0;
    train(status, cycles);
    $display("status %08x, %0d cycles", status, cycles);
    expect_that("out of range: rail error on bit 2",
                status[2] && status[11:8] == 4'd3 && status[18:16] == 3'd2);

    // START and RESUME written with LIVE: the seeded check ends the command, then live reads follow
    reset_byte();
    skew_ps[2] = 5.0;
    run_control(32'h11, status, cycles);
    $display("status %08x, %0d cycles", status, cycles);
    expect_that("start with live: done without error", status[1] && !status[2]);
    live_after_command("start with live", burst_count);
    run_control(32'h12, status, cycles);
    $display("status %08x, %0d cycles", status, cycles);
    expect_that("resume with live: done without error", status[1] && !status[2]);
    live_after_command("resume with live", burst_count);

    // live reads past the 8-bit burst count, about 170 BL128 bursts
    bursts = burst_count;
    write_register(8'h00, 32'h10);
    repeat (3000) @(negedge clk);
    write_register(8'h00, 32'h0);
    repeat (60) @(negedge clk);
    read_register(8'h06, value);
    bursts = burst_count - bursts;
    $display("  long live: %0d words, %0d with errors, %0d bursts", value[15:0], value[31:16], bursts);
    expect_that("long live: every burst past 128 counted", bursts > 128 && value[15:0] + 16 >= 8 * bursts
                && value[31:16] == 0);

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #200000000;
    $fatal(1, "training check did not finish");
  end

endmodule
