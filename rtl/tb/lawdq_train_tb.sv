// Sequencer check of lawdq_top against a coarse behavioural byte: timing by code with a
// uniform crossing spread, sampler offsets against trims, a phase detector, and the
// demux framing of the write side. It trains one skew set, then a far-off receiver and a
// strobe duty that moves during training, and four cases that must end in an error.
`timescale 1ps / 1ps

module lawdq_train_tb;

  localparam int BITS = 8;
  localparam int WR_FIRST = 2;
  localparam real STEP_PS = 1.2;
  localparam real RX_TRIM_PS = 0.6;
  localparam real SA_TRIM_MV = 6.0;
  localparam real QUARTER_PS = 50.0;

  // sequencer modes and steps as lawdq_train numbers them
  localparam logic [2:0] MODE_DECIDE = 3'd6;
  localparam logic [3:0] STEP_DQS_TRIM = 4'd4;
  localparam logic [3:0] STEP_QDLY_RELOCK = 4'd5;
  localparam logic [3:0] STEP_COARSE = 4'd6;
  localparam logic [3:0] STEP_RX_TRIM = 4'd7;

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
  real rx_trim_ps;
  real sa_offset_mv [BITS*4];
  real pd_offset_mv;
  real strobe_lag_ps;
  real dqs_dcd_ps;
  logic stuck [BITS];
  int burst_count;
  bit playing;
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
    shift = (rx_dcd_ps[b] + rx_trim_ps * signed_code(rx_trim_flat[b*6 +: 6], 6)) / 2.0;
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

  // One burst through the samplers and the demux framing. A data sampler takes the
  // neighbouring bit once a crossing passes its sampling point, so a receiver far from
  // its trim changes the share of ones as well as the edge counts.
  task automatic play_burst();
    logic [BITS*128-1:0] data;
    logic [BITS*128-1:0] edges;
    logic [128:0] values;
    real crossing [129];
    int bl;
    int groups;
    int edges_played;
    int j;
    bit drop_final;

    playing = 1'b1;
    bl = (burst_len == 4'd1) ? 16 : 128;
    groups = bl / 8;
    drop_final = burst_count % 3 == 2;
    burst_count++;

    #200;
    gate_open = 1'b1;
    pd = detector();

    for (int b = 0; b < BITS; b++) begin
      for (int k = 0; k < bl; k++) begin
        int phase;
        values[k] = stuck[b] ? 1'b0 : lane_state[b][6] ^ lane_state[b][5];
        lane_state[b] = {lane_state[b][5:0], lane_state[b][6] ^ lane_state[b][5]};
        phase = k % 2;
        if (cal) begin
          data[b*128 + k] = sa_offset_mv[b*4 + phase]
                            - SA_TRIM_MV * signed_code({1'b0, sa_trim_flat[(b*4 + phase)*5 +: 5]}, 5)
                            + jitter() > 0.0;
          edges[b*128 + k] = sa_offset_mv[b*4 + 2 + phase]
                             - SA_TRIM_MV * signed_code({1'b0, sa_trim_flat[(b*4 + 2 + phase)*5 +: 5]}, 5)
                             + jitter() > 0.0;
        end else if (k > 0 && values[k] != values[k-1]) begin
          crossing[k] = transition_ps(b, values[k]) + spread() + jitter();
        end
      end

      // samples against the crossings, each timed from the start of its own bit
      if (!cal) begin
        values[bl] = values[bl-1];
        for (int k = 0; k < bl; k++) begin
          real sample_ps;
          logic entering;
          logic leaving;
          sample_ps = clock_ps(k % 2 == 1);
          entering = k > 0 && values[k] != values[k-1];
          leaving = k + 1 < bl && values[k+1] != values[k];
          edges[b*128 + k] = (entering && crossing[k] >= sample_ps) ? values[k-1] : values[k];
          if (entering && crossing[k] >= sample_ps + QUARTER_PS) data[b*128 + k] = values[k-1];
          else if (leaving && crossing[k+1] + 100.0 < sample_ps + QUARTER_PS) data[b*128 + k] = values[k+1];
          else data[b*128 + k] = values[k];
        end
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
    playing = 1'b0;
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

  // A burst still in flight after an error must end first, because the write side
  // relies on clk_wr standing still while rst_n changes.
  task automatic reset_byte();
    if (rst_n === 1'b1) begin
      repeat (100) @(negedge clk);
      wait (!playing);
    end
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

  // early plus late over both polarities, the fewest and most over the byte
  task automatic edge_totals(output int fewest, output int most);
    logic [31:0] rise;
    logic [31:0] fall;
    int total;
    fewest = 1 << 30;
    most = 0;
    for (int b = 0; b < BITS; b++) begin
      read_register(8'h30 + 8'(b), rise);
      read_register(8'h38 + 8'(b), fall);
      total = rise[15:0] + rise[31:16] + fall[15:0] + fall[31:16];
      if (total < fewest) fewest = total;
      if (total > most) most = total;
    end
  endtask

  function automatic real strobe_duty_ps();
    return dqs_dcd_ps + RX_TRIM_PS * signed_code(dqs_trim, 6);
  endfunction

  // two qdly copies against half a strobe period, as the detector compares them
  function automatic real lock_error_ps();
    return 2.0 * (30.0 + 0.7 * qdly_code) - (100.0 + clock_ps(1'b1) - clock_ps(1'b0));
  endfunction

  task automatic default_byte();
    skew_ps = '{15.0, -2.0, 5.0, -8.0, 0.0, 10.0, -12.0, 3.0};
    rx_dcd_ps = '{4.0, -6.0, 0.0, 2.0, -3.0, 8.0, -1.0, 5.0};
    rx_trim_ps = RX_TRIM_PS;
    for (int s = 0; s < BITS*4; s++) sa_offset_mv[s] = ((s * 37) % 61) - 30.0;
    pd_offset_mv = 12.0;
    strobe_lag_ps = 12.0 - STEP_PS * 32.0 + STEP_PS * 32.0;
    dqs_dcd_ps = 6.0;
  endtask

  // path of the sequencer, and offsets that move part way through training
  int share_overrides [BITS];
  int recoarse_code [BITS];
  bit recoarse_seen;
  int second_search_windows;
  int dqs_results;
  real dqs_result [2];
  int relocks;
  int lock_result [2];
  logic [3:0] last_step;
  real duty_drift_ps;
  real rx_drift_ps;
  int rx_drift_bit;

  task automatic clear_trace();
    for (int b = 0; b < BITS; b++) begin
      share_overrides[b] = 0;
      recoarse_code[b] = -1;
    end
    recoarse_seen = 1'b0;
    second_search_windows = 0;
    dqs_results = 0;
    dqs_result = '{0.0, 0.0};
    relocks = 0;
    lock_result = '{-1, -1};
    duty_drift_ps = 0.0;
    rx_drift_ps = 0.0;
    rx_drift_bit = 0;
  endtask

  always @(negedge clk) begin
    if (dut.train.mode == MODE_DECIDE && dut.train.step == STEP_RX_TRIM && !dut.train.rx_track
        && dut.train.rx_saturated == '0) begin
      for (int b = 0; b < BITS; b++) begin
        if (dut.train.rx_up[b] != dut.train.rx_increase[b]) share_overrides[b]++;
      end
    end
    if (dut.train.mode == MODE_DECIDE && dut.train.step == STEP_DQS_TRIM && dut.train.dqs_retrim) begin
      second_search_windows++;
    end

    if (last_step == STEP_RX_TRIM && dut.train.step == STEP_COARSE) begin
      recoarse_seen = 1'b1;
      for (int b = 0; b < BITS; b++) recoarse_code[b] = bit_code_flat[b*6 +: 6];
    end
    if (last_step == STEP_DQS_TRIM && dut.train.step == STEP_QDLY_RELOCK) begin
      if (dqs_results < 2) dqs_result[dqs_results] = signed_code(dqs_trim, 6);
      dqs_results++;
      if (dqs_results == 1) dqs_dcd_ps += duty_drift_ps;
    end
    if (last_step != STEP_DQS_TRIM && dut.train.step == STEP_DQS_TRIM && dut.train.dqs_retrim) begin
      rx_dcd_ps[rx_drift_bit] += rx_drift_ps;
    end
    if (last_step == STEP_QDLY_RELOCK && dut.train.step != STEP_QDLY_RELOCK) begin
      if (relocks < 2) lock_result[relocks] = qdly_code;
      relocks++;
    end
    last_step = dut.train.step;
  end

  initial begin
    logic [31:0] status;
    logic [31:0] value;
    int cycles;
    int code_sum;
    int fewest;
    int most;

    seed = 3;
    burst_count = 0;
    playing = 1'b0;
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

    default_byte();
    clear_trace();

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
    expect_that("train: under 5 us", cycles < 3125);

    // A BL128 burst holds 127 adjacent pairs of PRBS7 bits, one whole period, so every
    // burst carries exactly 64 transitions and the check's 8 bursts 512.
    edge_totals(fewest, most);
    $display("  edge counts of the check read: %0d to %0d transitions a bit", fewest, most);
    expect_that("train: edge counts from the 64 check words", fewest == 512 && most == 512);

    // resume with the kept codes: one checked read
    run_control(32'h2, status, cycles);
    read_register(8'h06, value);
    $display("status %08x, %0d cycles, check %0d words, %0d with errors", status, cycles,
             value[15:0], value[31:16]);
    expect_that("resume: done after one clean read", status[1] && !status[2] && value[15:0] == 8
                && value[31:16] == 0);
    edge_totals(fewest, most);
    $display("  edge counts of the resume read: %0d to %0d transitions a bit", fewest, most);
    expect_that("resume: edge counts from its one burst", fewest == 64 && most == 64);

    // one seeded read while idle, then live reads checked on the fly
    for (int b = 0; b < BITS; b++) write_register(8'h08 + 8'(b), {25'd0, lane_state[b]});
    write_register(8'h00, 32'h8);
    repeat (60) @(negedge clk);
    read_register(8'h06, value);
    expect_that("idle read: one burst checked clean", value[15:0] == 8 && value[31:16] == 0);
    write_register(8'h00, 32'h10);
    repeat (300) @(negedge clk);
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

    // A receiver with 120 ps of duty error and a trim of 2.5 ps an edge a code. Untrimmed,
    // its edges lie more than half a UI out, its rising and falling counts point the wrong
    // way and the share of ones must steer the search. The trim ends near -24, far enough
    // to send the bit back to code 32 for a second coarse pass.
    default_byte();
    clear_trace();
    rx_trim_ps = 5.0;
    rx_dcd_ps[4] = 120.0;
    reset_byte();
    train(status, cycles);
    read_register(8'h06, value);
    $display("status %08x, %0d cycles, bit 4 rx_trim %0.0f, duty left %.1f ps, share decided %0d windows, code %0d at the second coarse pass, residual skew %.2f ps",
             status, cycles, signed_code(rx_trim_flat[4*6 +: 6], 6),
             rx_dcd_ps[4] + rx_trim_ps * signed_code(rx_trim_flat[4*6 +: 6], 6), share_overrides[4],
             recoarse_code[4], residual_skew());
    expect_that("far receiver: done, 64 clean words",
                status[1] && !status[2] && value[15:0] == 64 && value[31:16] == 0);
    expect_that("far receiver: share of ones overrode the counts", share_overrides[4] > 0);
    expect_that("far receiver: trim within a code of the duty",
                rx_dcd_ps[4] + rx_trim_ps * signed_code(rx_trim_flat[4*6 +: 6], 6) <= rx_trim_ps
                && rx_dcd_ps[4] + rx_trim_ps * signed_code(rx_trim_flat[4*6 +: 6], 6) >= -rx_trim_ps);
    expect_that("far receiver: second coarse pass from code 32", recoarse_seen && recoarse_code[4] == 32);
    expect_that("far receiver: residual skew within 4 ps", residual_skew() <= 4.0);

    // The strobe duty moves by 2.4 ps (4 trim codes) just after the first rx_dqs search, so
    // the first relock locks on the moved duty. The second search must take it up, and the
    // second relock must bring the qdly code back to the balance of the detector. With
    // single-burst windows the first search can end 3 codes high, which puts the answer
    // within a code of the second search's end, so this case reads windows of four bursts.
    default_byte();
    clear_trace();
    duty_drift_ps = 2.4;
    reset_byte();
    write_register(8'h03, {8'd0, 8'd40, 8'd16, 8'd4});
    train(status, cycles);
    $display("status %08x, %0d cycles, dqs_trim %0.0f then %0.0f in %0d windows, qdly %0d then %0d, duty %.2f ps, lock error %.2f ps",
             status, cycles, dqs_result[0], dqs_result[1], second_search_windows, lock_result[0],
             lock_result[1], strobe_duty_ps(), lock_error_ps());
    expect_that("strobe duty moved: done without error", status[1] && !status[2]);
    expect_that("strobe duty moved: second search of 4 windows ran", dqs_results == 2 && second_search_windows == 4);
    expect_that("strobe duty moved: second search moved the trim down", dqs_result[1] < dqs_result[0]);
    expect_that("strobe duty moved: duty within two codes",
                strobe_duty_ps() <= 2.5 * RX_TRIM_PS && strobe_duty_ps() >= -2.5 * RX_TRIM_PS);
    expect_that("strobe duty moved: second relock moved the qdly code up", relocks == 2 && lock_result[1] > lock_result[0]);
    expect_that("strobe duty moved: qdly within a code of the detector balance",
                lock_error_ps() <= 1.4 && lock_error_ps() >= -2.8);

    // A duty move of 8 ps (13 codes) puts the answer beyond the second search's 8 codes, so
    // the search must run again about the end it reached and find it there.
    default_byte();
    clear_trace();
    duty_drift_ps = -8.0;
    reset_byte();
    train(status, cycles);
    $display("status %08x, %0d cycles, dqs_trim %0.0f then %0.0f in %0d windows, duty %.2f ps", status, cycles,
             dqs_result[0], dqs_result[1], second_search_windows, strobe_duty_ps());
    expect_that("strobe duty beyond the second search: done without error", status[1] && !status[2]);
    expect_that("strobe duty beyond the second search: searched again about its end",
                dqs_results == 2 && second_search_windows >= 8);
    expect_that("strobe duty beyond the second search: duty within two codes",
                strobe_duty_ps() <= 2.5 * RX_TRIM_PS && strobe_duty_ps() >= -2.5 * RX_TRIM_PS);

    // A duty move of 25 ps (41 codes) puts the answer past the trim's rail: error 0x47.
    default_byte();
    clear_trace();
    duty_drift_ps = -25.0;
    reset_byte();
    train(status, cycles);
    $display("status %08x, %0d cycles, dqs_trim %0.0f then %0.0f", status, cycles, dqs_result[0],
             signed_code(dqs_trim, 6));
    expect_that("strobe duty past the trim's range: error 0x47", status[2] && status[15:8] == 8'h47);

    // Bit 4 trims to -29 or -30 and its duty error then grows by 20 ps, so the tracking
    // windows must walk its trim into the rail. Windows of four bursts, with the dead band
    // scaled to match, keep the search's last trials from ending at -28 on count noise.
    default_byte();
    clear_trace();
    rx_trim_ps = 5.0;
    rx_dcd_ps[4] = 148.75;
    rx_drift_bit = 4;
    rx_drift_ps = 20.0;
    reset_byte();
    write_register(8'h03, {8'd0, 8'd40, 8'd16, 8'd4});
    train(status, cycles);
    $display("status %08x, %0d cycles, bit 4 rx_trim %0.0f, tracking %0d", status, cycles,
             signed_code(rx_trim_flat[4*6 +: 6], 6), dut.train.rx_track);
    expect_that("tracked trim at the rail: error 0x73 on bit 4",
                status[2] && status[15:8] == 8'h73 && status[18:16] == 3'd4);
    expect_that("tracked trim at the rail: in a tracking window", dut.train.rx_track);

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #200000000;
    $fatal(1, "training check did not finish");
  end

endmodule
