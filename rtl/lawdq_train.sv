// Training sequencer of the byte, from wake through trims, qdly locks, strobe loop,
// deskew and recentre to a seeded PRBS7 check. Each step sets its codes, takes a window of
// read bursts whose gate opened afterwards, and acts on the decisions that lawdq_decide
// makes for the whole byte two cycles after the window's last word. The sequencer owns
// every code and trim, the register bus may write them only while it is idle, and the
// receivers sleep between commands unless live reads are asked for.
`timescale 1ps / 1ps

module lawdq_train
  import lawdq_pkg::*;
#(
  parameter int BITS = 8
) (
  input  logic                          clk,
  input  logic                          rst_n,

  // control and configuration
  input  logic                          start,
  input  logic                          resume,
  input  logic                          track,
  input  logic                          abort,
  input  logic                          read_now,
  input  logic                          live,
  input  logic [3:0]                    burst_len,
  input  logic [7:0]                    read_latency,
  input  logic [7:0]                    read_gap,
  input  logic [7:0]                    window_bursts,
  input  logic [7:0]                    dead_band,
  input  logic [7:0]                    step_limit,
  input  logic                          code_we,
  input  logic [7:0]                    code_addr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0]                   code_wdata,
  /* verilator lint_on UNUSEDSIGNAL */

  // reads and words
  input  logic [7:0]                    opened_count,
  output logic                          read_run,
  output logic                          read_one,
  input  logic                          word_valid,
  input  logic                          word_last,
  input  logic [7:0]                    word_burst,

  // window statistics
  output logic                          count_clear,
  output logic                          count_enable,
  input  logic [BITS-1:0][15:0]         early_rise,
  input  logic [BITS-1:0][15:0]         late_rise,
  input  logic [BITS-1:0][15:0]         early_fall,
  input  logic [BITS-1:0][15:0]         late_fall,
  input  logic [BITS-1:0][15:0]         phase_e,
  input  logic [BITS-1:0][15:0]         phase_eb,
  input  logic [BITS-1:0][15:0]         transitions_e,
  input  logic [BITS-1:0][15:0]         transitions_eb,
  input  logic [BITS-1:0][15:0]         ones_q,
  input  logic [BITS-1:0][15:0]         ones_qb,
  input  logic [BITS-1:0][15:0]         ones_e,
  input  logic [BITS-1:0][15:0]         ones_eb,
  input  logic                          pd_seen,

  // PRBS7 check
  output logic                          check_self_sync,
  output logic                          check_arm,
  output logic [7:0]                    check_arm_burst,
  input  logic [BITS-1:0]               checked,
  input  logic [BITS-1:0][4:0]          check_errors,
  output logic [15:0]                   check_words,
  output logic [15:0]                   check_error_words,
  output logic [BITS-1:0][15:0]         bit_errors,

  // analog controls
  output logic                          rx_en,
  output logic                          cal,
  output logic [BITS-1:0][5:0]          bit_code,
  output logic [5:0]                    strobe_code,
  output logic [5:0]                    qdly_code,
  output logic [BITS-1:0][5:0]          rx_trim,
  output logic [5:0]                    dqs_trim,
  output logic [BITS-1:0][3:0][4:0]     sa_trim,
  output logic [4:0]                    pd_trim,

  // status
  output logic                          busy,
  output logic                          done,
  output logic                          error,
  output logic [3:0]                    step,
  output logic                          pass,
  output logic [7:0]                    error_code,
  output logic [2:0]                    error_bit,
  output logic [7:0]                    warnings,
  output logic [31:0]                   train_cycles
);

  localparam int SAMPLERS = 4;
  localparam int RX_FAR = 16;
  localparam int FINAL_SHIFT = 1;

  // sampler trims and searches are kept flat, index bit * 4 + sampler
  logic [BITS*SAMPLERS-1:0][4:0] sa_code;
  assign sa_trim = sa_code;

  typedef enum logic [2:0] {
    MODE_IDLE,
    MODE_WAKE,
    MODE_WINDOW,
    MODE_DECIDE,
    MODE_CHECK
  } mode_t;

  mode_t mode;
  logic resuming;
  logic tracking;
  logic strobe_alone;
  logic track_left;
  logic [7:0] windows;
  logic [2:0] search_bit;
  logic [31:0] window_cycles;
  logic [15:0] window_words;
  logic [15:0] pd_ones;
  logic [15:0] pd_samples;
  logic [7:0] window_target;
  logic [7:0] window_ended;

  // sign-magnitude codes
  function automatic logic [4:0] sm5(logic signed [5:0] value);
    return value < 0 ? {1'b1, 4'(-value)} : {1'b0, value[3:0]};
  endfunction

  function automatic logic [5:0] sm6(logic signed [6:0] value);
    return value < 0 ? {1'b1, 5'(-value)} : {1'b0, value[4:0]};
  endfunction

  function automatic logic signed [6:0] trim_value(logic [5:0] code);
    return code[TRIM_WIDTH-1] ? -7'(code[TRIM_WIDTH-2:0]) : 7'(code[TRIM_WIDTH-2:0]);
  endfunction

  function automatic logic [5:0] clamp_code(logic signed [7:0] value);
    return value < 0 ? 6'd0 : value > 8'sd63 ? 6'd63 : value[5:0];
  endfunction

  // trial codes of the binary searches, offset binary with the tried bit set
  function automatic logic [4:0] sa_trial(logic [4:0] search, logic [2:0] tried);
    return sm5(6'({1'b0, search} | (6'd1 << tried)) - 6'sd16);
  endfunction

  function automatic logic [5:0] trim_trial(logic [5:0] base, logic [5:0] search, logic [2:0] tried);
    return sm6(7'(base) + 7'({1'b0, search} | (7'd1 << tried)) - 7'sd32);
  endfunction

  // clamps and limits
  logic [7:0] window_size;
  logic [7:0] latency;
  logic [7:0] gap;
  logic [31:0] window_limit;
  logic [31:0] check_limit;

  // a window of 2^shift times the bursts, held at 127
  function automatic logic [7:0] widened(logic [7:0] bursts, logic [2:0] shift);
    return 15'(bursts) << shift > 15'd127 ? 8'd127 : 8'(15'(bursts) << shift);
  endfunction

  // The first rx_dqs search runs before deskew, where its phase balance follows each burst's
  // data as much as the strobe's duty, so it takes windows of twice the bursts. The final fine
  // pass takes twice the bursts too: at ss_hot one code moves a bit's imbalance by only 0.1 to
  // 0.2, about the noise of one BL128 burst's 64 transitions, so one burst cannot tell a code
  // from its neighbour. Four times the bursts left less skew but took training past 3 us.
  logic [7:0] window_bursts_used;
  assign window_bursts_used = (window_bursts == 8'd0) ? 8'd1
                              : (window_bursts > 8'd127) ? 8'd127 : window_bursts;
  assign window_size = step == STEP_DQS_TRIM && !pass ? widened(window_bursts_used, 3'd1)
                       : step == STEP_FINE && pass && !tracking ? widened(window_bursts_used, 3'(FINAL_SHIFT))
                       : window_bursts_used;
  assign latency = (read_latency == 8'd0) ? 8'd1 : read_latency;
  assign gap = (read_gap == 8'd0) ? 8'd1 : read_gap;
  assign window_limit = window_timeout(32'(window_size), 32'(latency), 32'(burst_len), 32'(gap));
  assign check_limit = check_timeout(32'(step_limit), window_limit);

  // receiver wake, counted while rx_en is high
  logic [4:0] awake_count;
  logic awake;
  logic [4:0] resume_read_at;

  assign awake = awake_count == 5'(WAKE_CYCLES - 1);
  assign resume_read_at = (latency < 8'(WAKE_CYCLES)) ? 5'(8'(WAKE_CYCLES) - latency) : 5'd0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) awake_count <= '0;
    else if (!rx_en) awake_count <= '0;
    else if (!awake) awake_count <= awake_count + 5'd1;
  end

  // Window membership. Bursts are numbered at their synchronised gate opening, so a gate
  // that opened without data leaves a gap in the numbers, and the window takes the next
  // bursts that carry data.
  logic [7:0] burst_distance;
  logic in_window;
  logic window_closes;

  assign burst_distance = word_burst - window_target;
  assign in_window = word_valid && burst_distance < 8'd128 && window_ended < window_size;
  assign window_closes = in_window && word_last && window_ended == window_size - 8'd1;
  assign count_enable = mode == MODE_WINDOW && in_window;

  // decisions of the byte
  logic decide_start;
  logic decide_ready;
  logic [BITS-1:0] bit_outside;
  logic [BITS-1:0] bit_positive;
  logic [BITS-1:0][31:0] bit_magnitude;
  logic [BITS-1:0] bit_split;
  logic [BITS-1:0] no_transitions;
  logic [BITS-1:0] rx_all_early;
  logic [BITS-1:0] rx_all_late;
  logic [BITS-1:0] rx_saturated;
  logic [BITS-1:0] rx_up;
  logic [BITS*SAMPLERS-1:0] ones_high;
  logic strobe_outside;
  logic strobe_positive;
  logic [20:0] strobe_magnitude;
  logic dqs_increase;
  logic [18:0] dqs_distance;
  logic no_phase_transitions;
  logic pd_high;

  lawdq_decide #(.BITS(BITS)) decide (
    .clk(clk), .rst_n(rst_n), .start(decide_start), .by_polarity(step == STEP_RX_TRIM),
    .dead_band(dead_band), .words(window_words[13:0]), .pd_ones(pd_ones), .pd_samples(pd_samples),
    .early_rise(early_rise), .late_rise(late_rise), .early_fall(early_fall), .late_fall(late_fall),
    .phase_e(phase_e), .phase_eb(phase_eb),
    .transitions_e(transitions_e), .transitions_eb(transitions_eb),
    .ones_q(ones_q), .ones_qb(ones_qb), .ones_e(ones_e), .ones_eb(ones_eb),
    .ready(decide_ready), .outside(bit_outside), .positive(bit_positive), .magnitude(bit_magnitude),
    .split(bit_split), .no_transitions(no_transitions), .all_early(rx_all_early),
    .all_late(rx_all_late), .saturated(rx_saturated), .rx_up(rx_up), .ones_high(ones_high),
    .strobe_outside(strobe_outside), .strobe_positive(strobe_positive),
    .strobe_magnitude(strobe_magnitude), .dqs_increase(dqs_increase),
    .dqs_distance(dqs_distance), .no_phase_transitions(no_phase_transitions), .pd_high(pd_high)
  );

  // search state: offset-binary codes, one bit tried per window
  logic [BITS*SAMPLERS-1:0][4:0] sa_search;
  logic [4:0] pd_search;
  logic [5:0] qdly_search;
  logic [5:0] dqs_search;
  logic [5:0] dqs_base;
  logic [18:0] dqs_below;
  logic [18:0] dqs_above;
  logic [BITS-1:0][5:0] rx_search;

  // strobe loop
  logic [1:0] strobe_sign;
  logic [5:0] strobe_last_code;
  logic [20:0] strobe_last_magnitude;
  logic strobe_last_valid;
  logic strobe_settled;
  logic [5:0] strobe_best;

  assign strobe_settled = !strobe_outside
                          || (strobe_sign != 2'd0 && strobe_sign != (strobe_positive ? 2'd1 : 2'd2));
  assign strobe_best = (strobe_outside && strobe_last_valid && strobe_last_magnitude < strobe_magnitude)
                       ? strobe_last_code : strobe_code;

  // bit loops
  logic [BITS-1:0][1:0] bit_sign;
  logic [BITS-1:0] bit_turned;
  logic [BITS-1:0] bit_frozen;
  logic [BITS-1:0][5:0] bit_last_code;
  logic [BITS-1:0][31:0] bit_last_magnitude;

  // relock direction, 1 = down
  logic relock_started;
  logic relock_down;
  logic relock_fine;

  // the code sum for the recentre shift
  logic [8:0] code_sum;
  logic signed [9:0] recentre_shift;
  always_comb begin
    code_sum = '0;
    for (int b = 0; b < BITS; b++) code_sum += 9'(bit_code[b]);
    // round(mean - 32) = floor((sum - 256 + 4) / 8)
    recentre_shift = 10'($signed({1'b0, code_sum}) - 10'sd252) >>> 3;
  end

  // the second rx_dqs search looks 8 codes either side of the first result
  logic [5:0] second_base;
  assign second_base = trim_value(dqs_trim) + 7'sd23 < 7'sd0 ? 6'd0
                       : trim_value(dqs_trim) + 7'sd23 > 7'sd47 ? 6'd47 : 6'(trim_value(dqs_trim) + 7'sd23);

  // check counting
  logic check_counting;
  logic check_single;
  logic [7:0] check_target;
  logic check_word_in;
  logic [7:0] check_distance;
  logic check_last_word;
  logic check_live;

  assign check_distance = word_burst - check_target;
  assign check_self_sync = live && !busy;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      check_word_in <= 1'b0;
      check_last_word <= 1'b0;
    end else begin
      // Live reads run on past the 256 burst numbers, so the live count takes every word.
      check_word_in <= word_valid && (check_live || !check_distance[7]);
      check_last_word <= word_valid && word_last && check_distance == 8'd0;
    end
  end

  // main sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    logic open_window;
    logic enter;
    logic [3:0] next_step;
    logic next_pass;
    logic finish;
    logic check_begin;
    logic check_one;
    logic fail;
    logic [3:0] fail_kind;
    logic [2:0] fail_bit;
    logic finish_check;
    logic finish_bad;
    logic any_error;
    logic rejected;
    logic [2:0] rejected_bit;
    logic all_settled;
    logic [BITS-1:0][5:0] next_code;
    logic [5:0] next_strobe;
    logic turned;
    logic [BITS*SAMPLERS-1:0][4:0] sa_found;
    logic [4:0] pd_found;
    logic [5:0] found;
    logic [BITS-1:0][5:0] rx_found;
    logic [5:0] dqs_found;
    logic closer_below;
    logic byte_late;
    logic byte_early;
    logic [BITS-1:0] far;
    logic signed [6:0] tracked;

    // block temporaries, assigned before use on every path
    open_window = 1'b0;
    enter = 1'b0;
    next_step = step;
    next_pass = 1'b0;
    finish = 1'b0;
    check_begin = 1'b0;
    check_one = 1'b0;
    fail = 1'b0;
    fail_kind = '0;
    fail_bit = '0;
    finish_check = 1'b0;
    finish_bad = 1'b0;
    any_error = 1'b0;
    rejected = 1'b0;
    rejected_bit = '0;
    all_settled = 1'b0;
    next_code = bit_code;
    next_strobe = strobe_code;
    turned = 1'b0;
    sa_found = '0;
    pd_found = '0;
    found = '0;
    rx_found = '0;
    dqs_found = '0;
    closer_below = 1'b0;
    byte_late = 1'b0;
    byte_early = 1'b0;
    far = '0;
    tracked = '0;

    if (!rst_n) begin
      mode <= MODE_IDLE;
      step <= STEP_IDLE;
      pass <= 1'b0;
      resuming <= 1'b0;
      tracking <= 1'b0;
      strobe_alone <= 1'b0;
      track_left <= 1'b0;
      windows <= '0;
      search_bit <= '0;
      window_cycles <= '0;
      window_words <= '0;
      pd_ones <= '0;
      pd_samples <= '0;
      window_target <= '0;
      window_ended <= '0;
      decide_start <= 1'b0;
      read_run <= 1'b0;
      read_one <= 1'b0;
      count_clear <= 1'b0;
      check_arm <= 1'b0;
      check_arm_burst <= '0;
      check_counting <= 1'b0;
      check_single <= 1'b0;
      check_target <= '0;
      check_words <= '0;
      check_error_words <= '0;
      bit_errors <= '0;
      check_live <= 1'b0;
      rx_en <= 1'b0;
      cal <= 1'b0;
      bit_code <= {BITS{6'(CODE_MID)}};
      strobe_code <= 6'(CODE_MID);
      qdly_code <= 6'(CODE_MID);
      rx_trim <= '0;
      dqs_trim <= '0;
      sa_code <= '0;
      pd_trim <= '0;
      sa_search <= '0;
      pd_search <= '0;
      qdly_search <= '0;
      dqs_search <= '0;
      dqs_base <= '0;
      dqs_below <= '0;
      dqs_above <= '0;
      rx_search <= '0;
      strobe_sign <= '0;
      strobe_last_code <= '0;
      strobe_last_magnitude <= '0;
      strobe_last_valid <= 1'b0;
      bit_sign <= '0;
      bit_turned <= '0;
      bit_frozen <= '0;
      bit_last_code <= '0;
      bit_last_magnitude <= '0;
      relock_started <= 1'b0;
      relock_down <= 1'b0;
      relock_fine <= 1'b0;
      busy <= 1'b0;
      done <= 1'b0;
      error <= 1'b0;
      error_code <= '0;
      error_bit <= '0;
      warnings <= '0;
      train_cycles <= '0;
    end else begin

      count_clear <= 1'b0;
      check_arm <= 1'b0;
      read_one <= 1'b0;
      decide_start <= 1'b0;

      if (busy) train_cycles <= train_cycles + 32'd1;

      // check counters
      if (check_counting && check_word_in && |checked) begin
        for (int b = 0; b < BITS; b++) begin
          if (check_errors[b] != '0) any_error = 1'b1;
          if (bit_errors[b] <= 16'hFFFF - 16'd16) bit_errors[b] <= bit_errors[b] + 16'(check_errors[b]);
        end
        if (check_words != 16'hFFFF) check_words <= check_words + 16'd1;
        if (any_error && check_error_words != 16'hFFFF) check_error_words <= check_error_words + 16'd1;
        if (!check_live && (check_single ? check_last_word : check_words == 16'(CHECK_WORDS - 1))) begin
          check_counting <= 1'b0;
          finish_check = 1'b1;
          finish_bad = any_error || check_error_words != '0;
        end
      end

      case (mode)

        MODE_IDLE: begin
          if (code_we && !busy) begin
            for (int b = 0; b < BITS; b++) begin
              if (code_addr == ADDR_BIT_CODE + 8'(b)) bit_code[b] <= code_wdata[5:0];
              if (code_addr == ADDR_RX_TRIM + 8'(b)) rx_trim[b] <= code_wdata[TRIM_WIDTH-1:0];
              if (code_addr == ADDR_SA_TRIM + 8'(b)) begin
                for (int s = 0; s < SAMPLERS; s++) sa_code[b*SAMPLERS + s] <= code_wdata[s*SA_TRIM_STRIDE +: SA_TRIM_WIDTH];
              end
            end
            if (code_addr == ADDR_STROBE_CODE) strobe_code <= code_wdata[5:0];
            if (code_addr == ADDR_QDLY_CODE) qdly_code <= code_wdata[5:0];
            if (code_addr == ADDR_DQS_TRIM) dqs_trim <= code_wdata[TRIM_WIDTH-1:0];
            if (code_addr == ADDR_PD_TRIM) pd_trim <= code_wdata[SA_TRIM_WIDTH-1:0];
          end

          // Between commands the receivers sleep unless live reads are asked for, and
          // live reads start once the receivers are awake. The live count begins whenever
          // LIVE is set and none runs, so also after a command written with LIVE, and it
          // stops as LIVE clears.
          rx_en <= live;
          read_run <= live && awake;
          if (!live && check_live) begin
            check_live <= 1'b0;
            check_counting <= 1'b0;
          end

          if (start || resume || track) begin
            mode <= MODE_WAKE;
            step <= STEP_WAKE;
            pass <= 1'b0;
            resuming <= resume && !start;
            tracking <= track && !resume && !start;
            busy <= 1'b1;
            done <= 1'b0;
            error <= 1'b0;
            error_code <= '0;
            error_bit <= '0;
            warnings <= '0;
            train_cycles <= '0;
            rx_en <= 1'b1;
            cal <= 1'b0;
            read_run <= 1'b0;
            check_counting <= 1'b0;
            check_live <= 1'b0;
            // the checker follows the DRAM's stream from the first burst after wake
            check_arm <= 1'b1;
            check_arm_burst <= opened_count;
            if (start) begin
              bit_code <= {BITS{6'(CODE_MID)}};
              strobe_code <= 6'(CODE_MID);
              qdly_code <= 6'(CODE_MID);
              rx_trim <= '0;
              dqs_trim <= '0;
              sa_code <= '0;
              pd_trim <= '0;
            end
          end else if (live && !check_live) begin
            check_begin = 1'b1;
            check_live <= 1'b1;
          end else if (read_now && !live) begin
            read_one <= 1'b1;
            check_arm <= 1'b1;
            check_arm_burst <= opened_count;
            check_begin = 1'b1;
            check_one = 1'b1;
          end
        end

        MODE_WAKE: begin
          // The resume read goes out a read latency early, so its gate opens as the
          // receivers come up.
          if (resuming && !read_run && awake_count >= resume_read_at) begin
            read_run <= 1'b1;
            check_begin = 1'b1;
            check_one = 1'b1;
          end

          if (awake) begin
            read_run <= 1'b1;
            if (resuming) begin
              step <= STEP_CHECK;
              mode <= MODE_CHECK;
              window_cycles <= '0;
            end else begin
              enter = 1'b1;
              next_step = tracking ? STEP_FINE : STEP_SA_TRIM;
              next_pass = tracking;
            end
          end
        end

        MODE_WINDOW: begin
          window_cycles <= window_cycles + 32'd1;
          if (count_enable) begin
            window_words <= window_words + 16'd1;
            pd_samples <= pd_samples + 16'd1;
            pd_ones <= pd_ones + 16'(pd_seen);
            if (word_last) window_ended <= window_ended + 8'd1;
          end
          if (window_closes) begin
            mode <= MODE_DECIDE;
            decide_start <= 1'b1;
          end else if (window_cycles >= window_limit) begin
            fail = 1'b1;
            fail_kind = KIND_NO_BURST;
          end
        end

        MODE_DECIDE: if (decide_ready) begin
          windows <= windows + 8'd1;
          case (step)

            STEP_SA_TRIM: begin
              sa_found = sa_search;
              pd_found = pd_search;
              for (int b = 0; b < BITS; b++) begin
                for (int s = 0; s < SAMPLERS; s++) begin
                  if (ones_high[b*SAMPLERS + s]) sa_found[b*SAMPLERS + s] = sa_found[b*SAMPLERS + s] | (5'd1 << search_bit);
                end
              end
              if (pd_high) pd_found = pd_found | (5'd1 << search_bit);
              sa_search <= sa_found;
              pd_search <= pd_found;
              if (search_bit != 3'd0) begin
                search_bit <= search_bit - 3'd1;
                for (int i = 0; i < BITS * SAMPLERS; i++) sa_code[i] <= sa_trial(sa_found[i], search_bit - 3'd1);
                pd_trim <= sa_trial(pd_found, search_bit - 3'd1);
                open_window = 1'b1;
              end else begin
                // a railed data-sampler trim is a warning, a railed edge-sampler trim an error
                for (int i = BITS * SAMPLERS - 1; i >= 0; i--) begin
                  sa_code[i] <= sm5(sa_found[i] == 5'd31 ? 6'sd15 : 6'(sa_found[i]) - 6'sd15);
                  if (sa_found[i] == 5'd0 || sa_found[i] == 5'd31) begin
                    if (i % SAMPLERS < 2) begin
                      warnings[WARN_SA_RAIL] <= 1'b1;
                    end else begin
                      fail = 1'b1;
                      fail_kind = KIND_BIT_RAIL;
                      fail_bit = 3'(i / SAMPLERS);
                    end
                  end
                end
                pd_trim <= sm5(pd_found == 5'd31 ? 6'sd15 : 6'(pd_found) - 6'sd15);
                if (pd_found == 5'd0 || pd_found == 5'd31) warnings[WARN_PD_RAIL] <= 1'b1;
                enter = 1'b1;
                next_step = STEP_QDLY_LOCK;
              end
            end

            // the largest code with pd low
            STEP_QDLY_LOCK: begin
              found = pd_high ? qdly_search : qdly_search | (6'd1 << search_bit);
              qdly_search <= found;
              if (search_bit != 3'd0) begin
                search_bit <= search_bit - 3'd1;
                qdly_code <= found | (6'd1 << (search_bit - 3'd1));
                open_window = 1'b1;
              end else begin
                qdly_code <= found;
                if (found == 6'd0 || found == 6'(CODE_MAX)) warnings[WARN_LOCK_RAIL] <= 1'b1;
                enter = 1'b1;
                next_step = STEP_DQS_TRIM;
              end
            end

            // The search ends between its last trial with increase and its last without,
            // one code apart, and we keep the one whose imbalances came closer.
            STEP_DQS_TRIM: begin
              found = dqs_increase ? dqs_search | (6'd1 << search_bit) : dqs_search;
              byte_late = (rx_all_late | no_transitions) == '1;
              byte_early = (rx_all_early | no_transitions) == '1;
              if (!byte_late && !byte_early) begin
                dqs_search <= found;
                if (dqs_increase) dqs_below <= dqs_distance;
                else dqs_above <= dqs_distance;
              end
              if (no_phase_transitions) begin
                fail = 1'b1;
                fail_kind = KIND_NO_TRANSITIONS;
              end else if (byte_late || byte_early) begin
                // Every transition counts late at both phases, or every one early, so the two
                // phases tie whatever the trim. Bits alike sit so at reset codes, where dq_d
                // comes about 20 ps after the edge samplers at tt. The strobe moves 4 codes
                // toward the data and the window is repeated at the same trial trim.
                next_strobe = clamp_code($signed({2'b00, strobe_code}) + (byte_late ? 8'sd4 : -8'sd4));
                if (next_strobe == 6'd0 || next_strobe == 6'(CODE_MAX)) begin
                  fail = 1'b1;
                  fail_kind = KIND_CODE_RAIL;
                end else if (windows + 8'd1 >= step_limit) begin
                  fail = 1'b1;
                  fail_kind = KIND_STEP_LIMIT;
                end else begin
                  strobe_code <= next_strobe;
                  open_window = 1'b1;
                end
              end else if (search_bit != 3'd0) begin
                search_bit <= search_bit - 3'd1;
                dqs_trim <= trim_trial(dqs_base, found, search_bit - 3'd1);
                open_window = 1'b1;
              end else begin
                dqs_found = found + dqs_base;
                closer_below = dqs_found > 6'd1
                               && (dqs_increase ? dqs_distance < dqs_above : dqs_below < dqs_distance);
                dqs_trim <= dqs_found == 6'd0 ? sm6(-7'sd31) : dqs_found == 6'd63 ? sm6(7'sd31)
                            : sm6(7'(dqs_found) - (closer_below ? 7'sd32 : 7'sd31));
                // the narrowed second search must end inside its 16 codes
                if (dqs_found == 6'd0 || dqs_found == 6'd63 || (pass && (found == 6'd0 || found == 6'd15))) begin
                  fail = 1'b1;
                  fail_kind = KIND_CODE_RAIL;
                end else begin
                  enter = 1'b1;
                  next_step = STEP_QDLY_RELOCK;
                  next_pass = pass;
                end
              end
            end

            STEP_QDLY_RELOCK: begin
              if (relock_started && pd_high != relock_down && !relock_fine) begin
                // The walk goes 4 codes a window until pd toggles, then back one code a window,
                // since a duty-cycle trim can move the lock by 20 codes.
                relock_fine <= 1'b1;
                relock_started <= 1'b0;
                open_window = 1'b1;
              end else if (relock_started && pd_high != relock_down) begin
                // toggled: keep the code of the pair with pd low
                if (!relock_down) qdly_code <= qdly_code - 6'd1;
                enter = 1'b1;
                next_step = pass ? STEP_RX_TRIM : STEP_COARSE;
                next_pass = pass;
              end else if (windows + 8'd1 >= step_limit) begin
                fail = 1'b1;
                fail_kind = KIND_STEP_LIMIT;
              end else if (pd_high ? qdly_code == 6'd0 : qdly_code == 6'(CODE_MAX)) begin
                fail = 1'b1;
                fail_kind = KIND_CODE_RAIL;
              end else begin
                relock_started <= 1'b1;
                relock_down <= pd_high;
                if (relock_fine) qdly_code <= pd_high ? qdly_code - 6'd1 : qdly_code + 6'd1;
                else if (pd_high) qdly_code <= qdly_code > 6'd4 ? qdly_code - 6'd4 : 6'd0;
                else qdly_code <= qdly_code < 6'(CODE_MAX - 4) ? qdly_code + 6'd4 : 6'(CODE_MAX);
                open_window = 1'b1;
              end
            end

            STEP_RX_TRIM: begin
              for (int b = BITS - 1; b >= 0; b--) begin
                if (no_transitions[b]) begin
                  fail = 1'b1;
                  fail_kind = KIND_NO_TRANSITIONS;
                  fail_bit = 3'(b);
                end
                if (rx_saturated[b]) begin
                  rejected = 1'b1;
                  rejected_bit = 3'(b);
                end

                // A bit whose rising and falling transitions all count early, or all late,
                // sits outside its edge samplers' range, and no trim can tell. We move its
                // code toward them, by 4 codes and by 1 once the side has turned, and repeat
                // the window at the same trial trims.
                if (rx_all_early[b] || rx_all_late[b]) begin
                  turned = bit_turned[b] || (bit_sign[b] != 2'd0 && bit_sign[b] != (rx_all_early[b] ? 2'd1 : 2'd2));
                  bit_turned[b] <= turned;
                  bit_sign[b] <= rx_all_early[b] ? 2'd1 : 2'd2;
                  next_code[b] = clamp_code($signed({2'b00, bit_code[b]})
                                            + (rx_all_early[b] ? (turned ? 8'sd1 : 8'sd4) : (turned ? -8'sd1 : -8'sd4)));
                  if (next_code[b] == 6'd0 || next_code[b] == 6'(CODE_MAX)) begin
                    fail = 1'b1;
                    fail_kind = KIND_BIT_RAIL;
                    fail_bit = 3'(b);
                  end
                end
              end

              for (int b = 0; b < BITS; b++) rx_found[b] = rx_up[b] ? rx_search[b] | (6'd1 << search_bit) : rx_search[b];

              if (fail) begin
              end else if (rejected) begin
                bit_code <= next_code;
                if (windows + 8'd1 >= step_limit) begin
                  fail = 1'b1;
                  fail_kind = KIND_SATURATED;
                  fail_bit = rejected_bit;
                end else begin
                  open_window = 1'b1;
                end
              end else if (pass) begin
                // after the second rx_dqs trim each trim follows its bit by one code a window
                for (int b = BITS - 1; b >= 0; b--) begin
                  tracked = trim_value(rx_trim[b]) + (rx_up[b] ? 7'sd1 : -7'sd1);
                  rx_trim[b] <= sm6(tracked);
                  if (tracked == 7'sd31 || tracked == -7'sd31) begin
                    fail = 1'b1;
                    fail_kind = KIND_BIT_RAIL;
                    fail_bit = 3'(b);
                  end
                end
                track_left <= 1'b0;
                if (track_left) begin
                  open_window = 1'b1;
                end else begin
                  enter = 1'b1;
                  next_step = STEP_FINE;
                end
              end else if (search_bit != 3'd0) begin
                rx_search <= rx_found;
                search_bit <= search_bit - 3'd1;
                for (int b = 0; b < BITS; b++) rx_trim[b] <= trim_trial(6'd0, rx_found[b], search_bit - 3'd1);
                open_window = 1'b1;
              end else begin
                for (int b = BITS - 1; b >= 0; b--) begin
                  rx_trim[b] <= rx_found[b] == 6'd0 ? sm6(-7'sd31) : rx_found[b] == 6'd63 ? sm6(7'sd31)
                               : sm6(7'(rx_found[b]) - 7'sd31);
                  if (rx_found[b] == 6'd0 || rx_found[b] == 6'd63) begin
                    fail = 1'b1;
                    fail_kind = KIND_BIT_RAIL;
                    fail_bit = 3'(b);
                  end
                  // A bit that needed a large trim was placed by coarse deskew while its rising
                  // and falling transitions lay far apart, so it starts again from mid-scale in
                  // a second coarse pass.
                  far[b] = rx_found[b] < 6'(31 - RX_FAR) || rx_found[b] > 6'(31 + RX_FAR);
                end
                // The first rx_dqs trim ran at reset codes, where most bits count all late or
                // split, which can leave half of the duty error. It is searched again on centred
                // bits with trimmed receivers.
                enter = 1'b1;
                next_step = far != '0 ? STEP_COARSE : STEP_DQS_TRIM;
                next_pass = 1'b1;
                for (int b = 0; b < BITS; b++) if (far[b]) bit_code[b] <= 6'(CODE_MID);
              end
            end

            STEP_COARSE, STEP_FINE, STEP_RECENTRE: begin

              for (int b = BITS - 1; b >= 0; b--) begin
                if (no_transitions[b]) begin
                  fail = 1'b1;
                  fail_kind = KIND_NO_TRANSITIONS;
                  fail_bit = 3'(b);
                end
              end

              all_settled = strobe_settled;

              if (step == STEP_COARSE && !strobe_alone) begin
                for (int b = 0; b < BITS; b++) begin
                  if (bit_outside[b] && !bit_turned[b] && !bit_split[b]) begin
                    if (bit_sign[b] != 2'd0 && bit_sign[b] != (bit_positive[b] ? 2'd1 : 2'd2)) begin
                      bit_turned[b] <= 1'b1;
                    end else begin
                      all_settled = 1'b0;
                      bit_sign[b] <= bit_positive[b] ? 2'd1 : 2'd2;
                      next_code[b] = clamp_code($signed({2'b00, bit_code[b]}) + (bit_positive[b] ? 8'sd4 : -8'sd4));
                    end
                  end
                end
              end

              if (step == STEP_FINE) begin
                for (int b = 0; b < BITS; b++) begin
                  if (bit_outside[b] && !bit_frozen[b]) begin
                    all_settled = 1'b0;
                    if (bit_sign[b] != 2'd0 && bit_sign[b] != (bit_positive[b] ? 2'd1 : 2'd2)) begin
                      // a pair one code apart straddles zero: keep the better one
                      bit_frozen[b] <= 1'b1;
                      if (bit_last_magnitude[b] < bit_magnitude[b]) next_code[b] = bit_last_code[b];
                    end else begin
                      bit_sign[b] <= bit_positive[b] ? 2'd1 : 2'd2;
                      bit_last_code[b] <= bit_code[b];
                      bit_last_magnitude[b] <= bit_magnitude[b];
                      next_code[b] = bit_positive[b] ? bit_code[b] + 6'd1 : bit_code[b] - 6'd1;
                    end
                  end
                end
              end

              if (fail) begin
              end else if (all_settled || tracking) begin
                // a tracking window moves once and ends, with the strobe's step taken as below
                if (tracking && strobe_outside) next_strobe = strobe_positive ? strobe_code - 6'd1 : strobe_code + 6'd1;
                else next_strobe = strobe_best;
                strobe_sign <= '0;
                strobe_last_valid <= 1'b0;
                windows <= '0;
                if (step == STEP_COARSE && strobe_alone) begin
                  strobe_alone <= 1'b0;
                  open_window = 1'b1;
                end else if (tracking) begin
                  finish = 1'b1;
                end else begin
                  enter = 1'b1;
                  // The recentre shift moves each bit by its own delay-line steps, so a final
                  // fine pass follows it, or follows fine deskew when no shift is needed.
                  next_step = step == STEP_COARSE ? (pass ? STEP_DQS_TRIM : STEP_RX_TRIM)
                              : step == STEP_FINE && pass ? STEP_CHECK
                              : step == STEP_FINE && recentre_shift != '0 ? STEP_RECENTRE : STEP_FINE;
                  next_pass = step == STEP_COARSE ? pass : next_step == STEP_FINE;
                end
              end else if (windows + 8'd1 >= step_limit) begin
                fail = 1'b1;
                fail_kind = KIND_STEP_LIMIT;
              end else begin
                // strobe loop: more early needs less strobe delay
                if (!strobe_outside) begin
                  strobe_sign <= '0;
                  strobe_last_valid <= 1'b0;
                end else begin
                  strobe_sign <= strobe_positive ? 2'd1 : 2'd2;
                  strobe_last_code <= strobe_code;
                  strobe_last_magnitude <= strobe_magnitude;
                  strobe_last_valid <= 1'b1;
                  next_strobe = strobe_positive ? strobe_code - 6'd1 : strobe_code + 6'd1;
                end
                open_window = 1'b1;
              end

              // move every code by -round(mean - 32) as fine deskew ends; the strobe loop takes up the rest
              if (!fail && enter && step == STEP_FINE && !pass) begin
                for (int b = 0; b < BITS; b++) next_code[b] = clamp_code($signed({2'b00, next_code[b]}) - 8'(recentre_shift));
              end

              if (!fail) begin
                for (int b = BITS - 1; b >= 0; b--) begin
                  if (next_code[b] == 6'd0 || next_code[b] == 6'(CODE_MAX)) begin
                    fail = 1'b1;
                    fail_kind = KIND_BIT_RAIL;
                    fail_bit = 3'(b);
                  end
                end
                if (next_strobe == 6'd0 || next_strobe == 6'(CODE_MAX)) begin
                  fail = 1'b1;
                  fail_kind = KIND_CODE_RAIL;
                end
                bit_code <= next_code;
                strobe_code <= next_strobe;
              end
            end

            default: begin
              fail = 1'b1;
              fail_kind = KIND_STEP_LIMIT;
            end

          endcase
        end

        MODE_CHECK: begin
          window_cycles <= window_cycles + 32'd1;
          if (finish_check) begin
            if (finish_bad) begin
              fail = 1'b1;
              fail_kind = KIND_CHECK;
            end else begin
              finish = 1'b1;
            end
          end else if (window_cycles >= check_limit) begin
            fail = 1'b1;
            fail_kind = KIND_STEP_LIMIT;
          end
        end

        default: mode <= MODE_IDLE;

      endcase

      // step entry: every step's set-up and its first trial codes
      if (enter && !fail) begin
        step <= next_step;
        pass <= next_pass;
        windows <= '0;
        open_window = next_step != STEP_CHECK;
        case (next_step)
          STEP_SA_TRIM: begin
            cal <= 1'b1;
            search_bit <= 3'd4;
            sa_search <= '0;
            pd_search <= '0;
            for (int i = 0; i < BITS * SAMPLERS; i++) sa_code[i] <= sa_trial(5'd0, 3'd4);
            pd_trim <= sa_trial(5'd0, 3'd4);
          end
          STEP_QDLY_LOCK: begin
            cal <= 1'b0;
            search_bit <= 3'd5;
            qdly_search <= '0;
            qdly_code <= 6'(CODE_MID);
          end
          STEP_DQS_TRIM: begin
            search_bit <= next_pass ? 3'd3 : 3'd5;
            dqs_search <= '0;
            dqs_base <= next_pass ? second_base : 6'd0;
            dqs_trim <= next_pass ? trim_trial(second_base, 6'd0, 3'd3) : trim_trial(6'd0, 6'd0, 3'd5);
          end
          STEP_QDLY_RELOCK: begin
            relock_started <= 1'b0;
            // the second relock follows a small trim change, one code a window
            relock_fine <= next_pass;
          end
          STEP_COARSE: begin
            strobe_alone <= !next_pass;
            strobe_sign <= '0;
            strobe_last_valid <= 1'b0;
            bit_sign <= '0;
            bit_turned <= '0;
          end
          STEP_RX_TRIM: begin
            if (next_pass) begin
              track_left <= 1'b1;
            end else begin
              search_bit <= 3'd5;
              rx_search <= '0;
              bit_sign <= '0;
              bit_turned <= '0;
              for (int b = 0; b < BITS; b++) rx_trim[b] <= trim_trial(6'd0, 6'd0, 3'd5);
            end
          end
          STEP_FINE, STEP_RECENTRE: begin
            bit_sign <= '0;
            bit_frozen <= '0;
            strobe_sign <= '0;
            strobe_last_valid <= 1'b0;
          end
          STEP_CHECK: begin
            mode <= MODE_CHECK;
            window_cycles <= '0;
            check_begin = 1'b1;
          end
          default: ;
        endcase
      end

      if (open_window && !fail) begin
        mode <= MODE_WINDOW;
        window_target <= opened_count;
        window_ended <= '0;
        window_cycles <= '0;
        window_words <= '0;
        pd_ones <= '0;
        pd_samples <= '0;
        count_clear <= 1'b1;
      end

      if (check_begin && !fail) begin
        check_counting <= 1'b1;
        check_single <= check_one;
        check_target <= opened_count;
        check_words <= '0;
        check_error_words <= '0;
        bit_errors <= '0;
      end

      if (finish && !fail) begin
        mode <= MODE_IDLE;
        step <= STEP_DONE;
        busy <= 1'b0;
        done <= 1'b1;
        read_run <= 1'b0;
      end

      if (busy && abort) begin
        fail = 1'b1;
        fail_kind = KIND_ABORT;
        fail_bit = '0;
      end

      if (fail) begin
        mode <= MODE_IDLE;
        busy <= 1'b0;
        error <= 1'b1;
        error_code <= {step, fail_kind};
        error_bit <= fail_bit;
        read_run <= 1'b0;
        cal <= 1'b0;
        check_counting <= 1'b0;
      end
    end
  end

endmodule
