// Unit checks: edge counter, PRBS7 checker, retimer bursts and gate control
`timescale 1ps / 1ps

module lawdq_units_tb;

  localparam int BITS = 8;
  localparam int WR_FIRST = 2;

  int failures;

  task automatic expect_that(input string name, input bit ok);
    $display("%-44s %s", name, ok ? "pass" : "FAIL");
    if (!ok) failures++;
  endtask

  // clk, 625 MHz
  logic clk;
  logic rst_n;

  initial clk = 1'b0;
  always #800 clk = ~clk;

  // reference PRBS7, state holds the last seven bits with the oldest in bit 6
  function automatic logic [6:0] advance(input logic [6:0] state, input int count);
    for (int k = 0; k < count; k++) state = {state[5:0], state[6] ^ state[5]};
    return state;
  endfunction

  function automatic logic [15:0] prbs_word(input logic [6:0] state);
    logic [15:0] word;
    for (int k = 0; k < 16; k++) begin
      word[k] = state[6] ^ state[5];
      state = {state[5:0], word[k]};
    end
    return word;
  endfunction

  // edge counter

  logic count_clear;
  logic count_word_first;
  logic count_word_valid;
  logic [15:0] count_data;
  logic [15:0] count_edge;
  logic [15:0] early_rise;
  logic [15:0] late_rise;
  logic [15:0] early_fall;
  logic [15:0] late_fall;
  logic signed [15:0] phase_e;
  logic signed [15:0] phase_eb;
  logic [15:0] transitions_e;
  logic [15:0] transitions_eb;
  logic [15:0] ones_q;
  logic [15:0] ones_qb;
  logic [15:0] ones_e;
  logic [15:0] ones_eb;

  lawdq_edge_cnt edge_cnt (
    .clk(clk), .rst_n(rst_n), .clear(count_clear), .count(1'b1),
    .word_first(count_word_first), .data(count_data), .edge_sample(count_edge),
    .word_valid(count_word_valid),
    .early_rise(early_rise), .late_rise(late_rise), .early_fall(early_fall),
    .late_fall(late_fall), .phase_e(phase_e), .phase_eb(phase_eb),
    .transitions_e(transitions_e), .transitions_eb(transitions_eb),
    .ones_q(ones_q), .ones_qb(ones_qb), .ones_e(ones_e), .ones_eb(ones_eb)
  );

  task automatic count_word(input logic first, input logic [15:0] data, input logic [15:0] edges);
    @(negedge clk);
    count_word_valid = 1'b1;
    count_word_first = first;
    count_data = data;
    count_edge = edges;
    @(negedge clk);
    count_word_valid = 1'b0;
  endtask

  task automatic test_edge_counter();
    // Data 0x5555 has d[k] = 1 at even k. With every edge sample 1, the rising
    // transitions (even k) read early at clk_e and the falling ones (odd k) late at clk_eb.
    @(negedge clk) count_clear = 1'b1;
    @(negedge clk) count_clear = 1'b0;
    count_word(1'b1, 16'h5555, 16'hFFFF);
    @(negedge clk);
    expect_that("edge: first word, rising early at clk_e",
                early_rise == 7 && late_rise == 0 && phase_e == 7 && transitions_e == 7);
    expect_that("edge: first word, falling late at clk_eb",
                early_fall == 0 && late_fall == 8 && phase_eb == -8 && transitions_eb == 8);
    expect_that("edge: sampler ones", ones_q == 8 && ones_qb == 0 && ones_e == 8 && ones_eb == 8);

    // the next word carries d[15] = 0, so bit 0 adds a rising transition
    count_word(1'b0, 16'h5555, 16'hFFFF);
    @(negedge clk);
    expect_that("edge: triple across words", early_rise == 15 && late_fall == 16 && phase_e == 15);

    // The complementary edge samples swap early and late.
    @(negedge clk) count_clear = 1'b1;
    @(negedge clk) count_clear = 1'b0;
    count_word(1'b1, 16'h5555, 16'h0000);
    @(negedge clk);
    expect_that("edge: complement swaps early and late",
                early_rise == 0 && late_rise == 7 && early_fall == 8 && late_fall == 0
                && phase_e == -7 && phase_eb == 8);

    // Data 0x00FF: one falling transition at k = 8 (clk_e), sampled late when e[8] = 1
    @(negedge clk) count_clear = 1'b1;
    @(negedge clk) count_clear = 1'b0;
    count_word(1'b1, 16'h00FF, 16'h0100);
    @(negedge clk);
    expect_that("edge: single falling edge late at clk_e",
                late_fall == 1 && early_fall == 0 && early_rise == 0 && late_rise == 0
                && phase_e == -1 && phase_eb == 0);
  endtask

  // PRBS7 checker

  logic check_self_sync;
  logic check_arm;
  logic [7:0] check_arm_burst;
  logic [6:0] check_seed;
  logic check_valid;
  logic check_first;
  logic [7:0] check_burst;
  logic [15:0] check_data;
  logic checked;
  logic [4:0] check_errors;
  int error_total;
  int checked_total;

  lawdq_prbs7_chk prbs7_chk (
    .clk(clk), .rst_n(rst_n), .self_sync(check_self_sync), .arm(check_arm),
    .arm_burst(check_arm_burst), .seed(check_seed), .word_valid(check_valid),
    .word_first(check_first), .word_burst(check_burst), .data(check_data),
    .checked(checked), .errors(check_errors)
  );

  always @(posedge clk) begin
    if (checked) begin
      checked_total <= checked_total + 1;
      error_total <= error_total + check_errors;
    end
  end

  task automatic arm_checker(input logic [6:0] seed, input logic [7:0] burst, input logic self_sync);
    @(negedge clk);
    check_seed = seed;
    check_self_sync = self_sync;
    check_arm = 1'b1;
    check_arm_burst = burst;
    @(negedge clk);
    check_arm = 1'b0;
    error_total = 0;
    checked_total = 0;
  endtask

  task automatic send_word(input logic first, input logic [7:0] burst, input logic [15:0] data);
    @(negedge clk);
    check_valid = 1'b1;
    check_first = first;
    check_burst = burst;
    check_data = data;
    @(negedge clk);
    check_valid = 1'b0;
  endtask

  // words of two bursts, 8 + 1 words, from one continuous stream
  logic [15:0] stream [0:19];

  task automatic fill_stream(input logic [6:0] seed);
    logic [6:0] state;
    state = seed;
    for (int w = 0; w < 20; w++) begin
      stream[w] = prbs_word(state);
      state = advance(state, 16);
    end
  endtask

  task automatic test_checker();
    logic [6:0] state;
    logic [12:0] start;
    logic [15:0] slipped;

    // the reference sequence from all ones
    state = 7'h7F;
    for (int k = 0; k < 13; k++) begin
      start[12-k] = state[6] ^ state[5];
      state = advance(state, 1);
    end
    expect_that("prbs7: 0000001000001 from all ones", start == 13'b0000001000001);

    fill_stream(7'h7F);

    // out of reset, bursts before the armed one are not checked
    arm_checker(7'h7F, 8'd10, 1'b0);
    send_word(1'b1, 8'd9, 16'h1234);
    @(negedge clk);
    expect_that("prbs7: seeded, earlier burst ignored", checked_total == 0);

    // good stream, the state carried into the second burst
    arm_checker(7'h7F, 8'd3, 1'b0);
    send_word(1'b1, 8'd2, 16'hDEAD);
    for (int w = 0; w < 8; w++) send_word(w == 0, 8'd3, stream[w]);
    send_word(1'b1, 8'd4, stream[8]);
    @(negedge clk);
    expect_that("prbs7: seeded, good stream", checked_total == 9 && error_total == 0);

    // every bit one sample late
    arm_checker(7'h7F, 8'd5, 1'b0);
    for (int w = 0; w < 8; w++) begin
      slipped = {stream[w][14:0], (w == 0) ? 1'b1 : stream[w-1][15]};
      send_word(w == 0, 8'd5, slipped);
    end
    @(negedge clk);
    expect_that("prbs7: seeded, slipped by one bit", checked_total == 8 && error_total > 8);

    // first burst's last word returned in place of the second burst's
    arm_checker(7'h7F, 8'd6, 1'b0);
    for (int w = 0; w < 8; w++) send_word(w == 0, 8'd6, stream[w]);
    send_word(1'b1, 8'd7, stream[7]);
    @(negedge clk);
    expect_that("prbs7: seeded, stale word", checked_total == 9 && error_total > 0);

    // the whole stream a word late
    arm_checker(7'h7F, 8'd8, 1'b0);
    for (int w = 0; w < 8; w++) send_word(w == 0, 8'd8, stream[w+1]);
    @(negedge clk);
    expect_that("prbs7: seeded, common slip of one word", error_total > 16);

    // self-synchronising: blind to a slip, not to a flipped bit
    arm_checker(7'h7F, 8'd0, 1'b1);
    for (int w = 0; w < 8; w++) send_word(1'b0, 8'd0, stream[w+3]);
    @(negedge clk);
    expect_that("prbs7: self-sync passes a slipped stream", checked_total == 7 && error_total == 0);
    send_word(1'b0, 8'd0, stream[11] ^ 16'h0100);
    @(negedge clk);
    // bit 8 and the two predictions that use it, bits 14 and 15
    expect_that("prbs7: self-sync sees a flipped bit", error_total == 3);
    check_self_sync = 1'b0;
  endtask

  // retimer

  logic clk_wr;
  logic gate_open;
  logic [BITS-1:0][3:0] d_even;
  logic [BITS-1:0][3:0] d_odd;
  logic [BITS-1:0][3:0] e_rise;
  logic [BITS-1:0][3:0] e_fall;
  logic [3:0] burst_len;
  logic word_valid;
  logic word_first;
  logic word_last;
  logic [7:0] word_burst;
  logic [BITS-1:0][15:0] word_data;
  logic [BITS-1:0][15:0] word_edge;

  lawdq_retimer #(.BITS(BITS), .WR_FIRST(WR_FIRST)) retimer (
    .clk(clk), .rst_n(rst_n), .wr_rst_n(rst_n), .clk_wr(clk_wr), .gate_open(gate_open),
    .d_even(d_even), .d_odd(d_odd), .e_rise(e_rise), .e_fall(e_fall), .burst_len(burst_len),
    .word_valid(word_valid), .word_first(word_first), .word_last(word_last),
    .word_burst(word_burst), .word_data(word_data), .word_edge(word_edge)
  );

  // expected and received words, flat over the bits
  localparam int MAX_WORDS = 256;
  logic [BITS*16-1:0] expected_data [MAX_WORDS];
  logic [BITS*16-1:0] expected_edges [MAX_WORDS];
  logic [9:0] expected_flags [MAX_WORDS];
  logic [BITS*16-1:0] received_data [MAX_WORDS];
  logic [BITS*16-1:0] received_edges [MAX_WORDS];
  logic [9:0] received_flags [MAX_WORDS];
  int expected_count;
  int received_count;
  int bursts_played;
  logic [6:0] lane_state [BITS];
  logic [BITS*4-1:0] even_flat;
  logic [BITS*4-1:0] odd_flat;
  logic [BITS*4-1:0] rise_flat;
  logic [BITS*4-1:0] fall_flat;

  assign d_even = even_flat;
  assign d_odd = odd_flat;
  assign e_rise = rise_flat;
  assign e_fall = fall_flat;

  always @(posedge clk) begin
    if (word_valid && received_count < MAX_WORDS) begin
      received_data[received_count] = word_data;
      received_edges[received_count] = word_edge;
      received_flags[received_count] = {word_first, word_last, word_burst};
      received_count = received_count + 1;
    end
  end

  // One burst through the write side. clk_wr idles high, group j is stable at its
  // rising edge j + WR_FIRST, and the demux outputs hold the last group afterwards.
  task automatic play_burst(input int bl, input bit drop_final_edge, input int phase_ps,
                            input int low_ps, input int stop_after = 0,
                            input logic [3:0] next_len = 4'd0);
    logic [BITS*128-1:0] data;
    logic [BITS*128-1:0] edges;
    int groups;
    int edges_played;
    int j;

    groups = bl / 8;
    for (int b = 0; b < BITS; b++) begin
      for (int k = 0; k < bl; k++) begin
        data[b*128 + k] = lane_state[b][6] ^ lane_state[b][5];
        lane_state[b] = advance(lane_state[b], 1);
        edges[b*128 + k] = $urandom % 2;
      end
    end
    for (int m = 0; m < ((stop_after > 0) ? (stop_after - WR_FIRST + 1) / 2 : bl / 16); m++) begin
      for (int b = 0; b < BITS; b++) begin
        expected_data[expected_count][b*16 +: 16] = data[b*128 + 16*m +: 16];
        expected_edges[expected_count][b*16 +: 16] = edges[b*128 + 16*m +: 16];
      end
      expected_flags[expected_count] = {m == 0, m == bl / 16 - 1, 8'(bursts_played)};
      expected_count++;
    end
    bursts_played++;

    gate_open = 1'b1;
    #(600 + phase_ps);
    clk_wr = 1'b0;
    edges_played = groups + WR_FIRST - 1 - (drop_final_edge ? 1 : 0);
    if (stop_after > 0) edges_played = stop_after;
    for (int n = 1; n <= edges_played + 1; n++) begin
      #100;
      j = n - WR_FIRST;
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

    // The length register may be rewritten for the next burst as soon as the gate
    // closes, while this burst's final word is still to be read.
    if (next_len != 4'd0) burst_len = next_len;
    #(low_ps);
  endtask

  // a gate that opens with no data uses up a burst number
  task automatic empty_gate(input int low_ps);
    bursts_played++;
    gate_open = 1'b1;
    #3000;
    gate_open = 1'b0;
    #(low_ps);
  endtask

  task automatic test_retimer();
    int mismatches;
    int flags;

    expected_count = 0;
    received_count = 0;
    bursts_played = 0;
    for (int b = 0; b < BITS; b++) lane_state[b] = 7'(8'h11 * (b + 1));

    // BL128 back to back, the last one without an edge for its final group
    burst_len = 4'd15;
    play_burst(128, 1'b0, 300, 6000);
    play_burst(128, 1'b0, 1100, 6000);
    play_burst(128, 1'b1, 50, 40000);

    // a burst whose strobe stops after 6 groups, then a normal one
    play_burst(128, 1'b0, 800, 20000, 7);
    play_burst(128, 1'b0, 200, 20000);
    play_burst(128, 1'b0, 1300, 20000, 4);
    play_burst(128, 1'b1, 600, 40000);

    // empty gates, one alone and two in a row, between bursts
    empty_gate(20000);
    play_burst(128, 1'b0, 400, 20000);
    empty_gate(9000);
    empty_gate(9000);
    play_burst(128, 1'b1, 900, 40000);

    // BL16 back to back, then one after a gap, some without their final edge
    burst_len = 4'd1;
    play_burst(16, 1'b0, 700, 9000);
    play_burst(16, 1'b1, 1500, 9000);
    play_burst(16, 1'b0, 0, 9000);
    play_burst(16, 1'b1, 900, 40000);
    play_burst(16, 1'b0, 400, 20000);

    // Final groups from the close, the length changed at each close, and gaps so short
    // that the next burst moves the demux outputs and closes before the final word is
    // read. The last burst stops after one edge and writes nothing.
    burst_len = 4'd15;
    play_burst(128, 1'b1, 300, 2000, 0, 4'd1);
    play_burst(16, 1'b1, 100, 9000, 0, 4'd15);
    play_burst(128, 1'b1, 1000, 2000);
    play_burst(128, 1'b0, 200, 20000, 1);

    mismatches = 0;
    flags = 0;
    for (int w = 0; w < expected_count && w < received_count; w++) begin
      if (received_data[w] != expected_data[w] || received_edges[w] != expected_edges[w]) mismatches++;
      if (received_flags[w] != expected_flags[w]) flags++;
    end
    expect_that("retimer: word count", received_count == expected_count);
    expect_that("retimer: data and edges in sample order", mismatches == 0);
    expect_that("retimer: first, last and burst index", flags == 0);
    if (received_count != expected_count || mismatches != 0 || flags != 0) begin
      $display("  expected %0d words, received %0d, %0d wrong, %0d wrong flags",
               expected_count, received_count, mismatches, flags);
    end
  endtask

  // gate control

  logic read_run;
  logic read_one;
  logic [3:0] gate_burst_len;
  logic read_cmd;
  logic gate_en;
  logic [3:0] burst_len_out;
  logic [7:0] opened_count;
  int cycle;
  int command_cycles [$];
  int open_cycles [$];
  int close_cycles [$];
  logic gate_en_last;

  lawdq_gate_ctrl gate_ctrl (
    .clk(clk), .rst_n(rst_n), .read_run(read_run), .read_one(read_one),
    .burst_len_cfg(gate_burst_len), .read_latency(8'd8), .read_gap(8'd2),
    .read_cmd(read_cmd), .gate_en(gate_en), .burst_len(burst_len_out),
    .opened_count(opened_count)
  );

  always @(posedge clk) begin
    cycle <= cycle + 1;
    gate_en_last <= gate_en;
    if (read_cmd) command_cycles.push_back(cycle);
    if (gate_en && !gate_en_last) open_cycles.push_back(cycle);
    if (!gate_en && gate_en_last) close_cycles.push_back(cycle);
  end

  task automatic test_gate_ctrl();
    command_cycles.delete();
    open_cycles.delete();
    close_cycles.delete();
    gate_burst_len = 4'd15;

    @(negedge clk) read_one = 1'b1;
    @(negedge clk) read_one = 1'b0;
    repeat (40) @(negedge clk);
    expect_that("gate: one read", command_cycles.size() == 1 && open_cycles.size() == 1);
    expect_that("gate: gate_en 8 cycles after read_cmd", open_cycles[0] - command_cycles[0] == 8);
    expect_that("gate: gate_en high BL/16 + 4 cycles", close_cycles[0] - open_cycles[0] == 12);

    command_cycles.delete();
    open_cycles.delete();
    close_cycles.delete();
    gate_burst_len = 4'd1;
    @(negedge clk) read_run = 1'b1;
    repeat (60) @(negedge clk);
    read_run = 1'b0;
    repeat (30) @(negedge clk);
    expect_that("gate: continuous BL16 reads, gap of 2",
                open_cycles.size() >= 6 && open_cycles[1] - close_cycles[0] == 2
                && close_cycles[0] - open_cycles[0] == 5 && open_cycles[1] - open_cycles[0] == 7
                && burst_len_out == 4'd1);
  endtask

  initial begin
    int seed;
    seed = 11;
    void'($urandom(seed));
    failures = 0;
    rst_n = 1'b0;
    count_clear = 1'b0;
    count_word_valid = 1'b0;
    count_word_first = 1'b0;
    count_data = '0;
    count_edge = '0;
    check_self_sync = 1'b0;
    check_arm = 1'b0;
    check_arm_burst = '0;
    check_seed = 7'h7F;
    check_valid = 1'b0;
    check_first = 1'b0;
    check_burst = '0;
    check_data = '0;
    clk_wr = 1'b1;
    gate_open = 1'b0;
    even_flat = '0;
    odd_flat = '0;
    rise_flat = '0;
    fall_flat = '0;
    burst_len = 4'd15;
    read_run = 1'b0;
    read_one = 1'b0;
    gate_burst_len = 4'd15;
    cycle = 0;
    #5000 rst_n = 1'b1;
    #5000;

    test_edge_counter();
    test_checker();
    test_retimer();
    test_gate_ctrl();

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #5000000;
    $fatal(1, "unit checks did not finish");
  end

endmodule
