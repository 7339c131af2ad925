// Training sequencer of the byte, from wake through trims, qdly locks, strobe loop,
// deskew and recentre to a seeded PRBS7 check, each step deciding on a window of read
// bursts whose gate opened after its last code change. Trims and the first qdly lock are
// binary searches, and the strobe and bit codes follow the early/late imbalance
// c = (early - late) / transitions against the byte mean. The sequencer owns every
// code and trim, and the register bus may write them only while it is idle.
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
  output logic [7:0]                    error_code,
  output logic [2:0]                    error_bit,
  output logic [7:0]                    warnings,
  output logic [31:0]                   train_cycles
);

  localparam int SAMPLERS = 4;

  // sampler trims and searches are kept flat, index bit * 4 + sampler
  logic [BITS*SAMPLERS-1:0][4:0] sa_code;
  assign sa_trim = sa_code;

  typedef enum logic [2:0] {
    MODE_IDLE,
    MODE_WAKE,
    MODE_APPLY,
    MODE_WINDOW,
    MODE_DIVIDE,
    MODE_PRODUCT,
    MODE_DECIDE,
    MODE_CHECK
  } mode_t;

  mode_t mode;
  logic resuming;
  logic strobe_alone;
  logic dqs_retrim;
  logic rx_track;
  logic track_left;
  logic recoarse;
  localparam int RX_FAR = 16;
  logic [7:0] windows;
  logic [4:0] wait_count;
  logic [2:0] search_bit;
  logic [31:0] window_cycles;
  logic [15:0] window_words;
  logic [15:0] pd_ones;
  logic [15:0] pd_samples;
  logic [7:0] window_target;

  // sign-magnitude codes
  function automatic logic [4:0] sm5(logic signed [5:0] value);
    return value < 0 ? {1'b1, 4'(-value)} : {1'b0, value[3:0]};
  endfunction

  function automatic logic [5:0] sm6(logic signed [6:0] value);
    return value < 0 ? {1'b1, 5'(-value)} : {1'b0, value[4:0]};
  endfunction

  function automatic logic signed [6:0] trim_value(logic [5:0] code);
    return code[5] ? -7'(code[4:0]) : 7'(code[4:0]);
  endfunction

  // clamps and limits
  logic [7:0] window_size;
  logic [7:0] latency;
  logic [7:0] gap;
  logic [9:0] read_period;
  logic [31:0] window_timeout;
  logic [31:0] check_timeout;
  logic [4:0] burst_words;

  assign window_size = (window_bursts == 8'd0) ? 8'd1
                       : (window_bursts > 8'd127) ? 8'd127 : window_bursts;
  assign latency = (read_latency == 8'd0) ? 8'd1 : read_latency;
  assign gap = (read_gap == 8'd0) ? 8'd1 : read_gap;
  assign burst_words = ({1'b0, burst_len} + 5'd1) >> 1;
  assign read_period = {2'b00, latency} + 10'(burst_words) + 10'd4 + {2'b00, gap} + 10'd8;
  assign window_timeout = 32'({1'b0, window_size} + 9'd2) * 32'(read_period) + 32'(WINDOW_SLACK);
  assign check_timeout = 32'(step_limit) * window_timeout;

  logic [4:0] resume_read_at;
  assign resume_read_at = (latency < 8'(WAKE_CYCLES)) ? 5'(8'(WAKE_CYCLES) - latency) : 5'd0;

  // window membership, modulo 256
  logic [7:0] burst_distance;
  logic in_window;
  logic window_closes;

  assign burst_distance = word_burst - window_target;
  assign in_window = word_valid && burst_distance < window_size;
  assign window_closes = word_valid && (in_window ? (word_last && burst_distance == window_size - 8'd1)
                                                  : !burst_distance[7]);
  assign count_enable = mode == MODE_WINDOW && in_window;

  // per-bit totals
  logic [BITS-1:0][16:0] early;
  logic [BITS-1:0][16:0] late;
  logic [BITS-1:0][17:0] transitions;

  always_comb begin
    for (int b = 0; b < BITS; b++) begin
      early[b] = {1'b0, early_rise[b]} + {1'b0, early_fall[b]};
      late[b] = {1'b0, late_rise[b]} + {1'b0, late_fall[b]};
      transitions[b] = {1'b0, early[b]} + {1'b0, late[b]};
    end
  end

  // imbalance c_i in Q10 by restoring division, 11 cycles
  logic [BITS-1:0][18:0] remainder;
  logic [BITS-1:0][18:0] divisor;
  logic [BITS-1:0][10:0] quotient;
  logic [BITS-1:0] negative;
  logic [3:0] divide_count;

  logic signed [11:0] imbalance [BITS];
  logic signed [14:0] imbalance_sum;
  logic signed [11:0] imbalance_mean;
  logic signed [12:0] deviation [BITS];

  always_comb begin
    imbalance_sum = '0;
    for (int b = 0; b < BITS; b++) begin
      imbalance[b] = negative[b] ? -$signed({1'b0, quotient[b]}) : $signed({1'b0, quotient[b]});
      imbalance_sum += 15'(imbalance[b]);
    end
    imbalance_mean = 12'(imbalance_sum >>> 3);
    for (int b = 0; b < BITS; b++) begin
      deviation[b] = 13'(imbalance[b]) - 13'(imbalance_mean);
    end
  end

  // dead-band tests and trim decisions, registered in MODE_PRODUCT
  logic [BITS-1:0] bit_outside;
  logic [BITS-1:0] bit_positive;
  logic [BITS-1:0][11:0] bit_magnitude;
  logic strobe_outside;
  logic strobe_positive;
  logic [10:0] strobe_magnitude;
  logic [BITS-1:0] rx_increase;
  logic [BITS-1:0] rx_saturated;
  logic [BITS-1:0] rx_all_early;
  logic [BITS-1:0] rx_all_late;
  logic [BITS-1:0] bit_split;
  logic dqs_increase;
  logic [18:0] dqs_distance;
  logic [BITS-1:0] no_transitions;
  logic no_phase_transitions;

  logic signed [18:0] phase_sum_e;
  logic signed [18:0] phase_sum_eb;
  logic [18:0] transition_sum_e;
  logic [18:0] transition_sum_eb;
  logic signed [19:0] dqs_lead;

  always_comb begin
    phase_sum_e = '0;
    phase_sum_eb = '0;
    transition_sum_e = '0;
    transition_sum_eb = '0;
    for (int b = 0; b < BITS; b++) begin
      phase_sum_e += 19'($signed(phase_e[b]));
      phase_sum_eb += 19'($signed(phase_eb[b]));
      transition_sum_e += 19'(transitions_e[b]);
      transition_sum_eb += 19'(transitions_eb[b]);
    end
    dqs_lead = 20'(phase_sum_eb) - 20'(phase_sum_e);
  end

  // The multiplying tests take one bit a cycle, then the byte, to keep the logic small.
  logic [3:0] product_index;
  logic [2:0] product_bit;
  logic [BITS-1:0] bit_positive_next;
  logic [BITS-1:0][11:0] bit_magnitude_next;
  logic [BITS-1:0] rx_saturated_next;
  logic [BITS-1:0] rx_all_early_next;
  logic [BITS-1:0] rx_all_late_next;
  logic split_next;
  logic [BITS-1:0] no_transitions_next;
  logic outside_next;
  logic increase_next;
  logic [20:0] transitions_sum;
  logic [10:0] mean_magnitude;

  assign product_bit = product_index[2:0];

  always_comb begin
    logic signed [17:0] rise_balance;
    logic signed [17:0] fall_balance;
    logic signed [17:0] rise_count;
    logic signed [17:0] fall_count;
    logic signed [35:0] rise_term;
    logic signed [35:0] fall_term;
    logic [19:0] rise_magnitude;
    logic [19:0] fall_magnitude;

    transitions_sum = '0;
    for (int b = 0; b < BITS; b++) begin
      transitions_sum += 21'(transitions[b]);
      bit_magnitude_next[b] = deviation[b] < 0 ? 12'(-deviation[b]) : 12'(deviation[b]);
      bit_positive_next[b] = deviation[b] > 0;
      no_transitions_next[b] = transitions[b] == '0;
      rx_all_early_next[b] = late_rise[b] == '0 && late_fall[b] == '0 && early[b] != '0;
      rx_all_late_next[b] = early_rise[b] == '0 && early_fall[b] == '0 && late[b] != '0;
      rx_saturated_next[b] = rx_all_early_next[b] || rx_all_late_next[b]
                             || early_rise[b] + late_rise[b] == '0
                             || early_fall[b] + late_fall[b] == '0;
    end
    mean_magnitude = imbalance_mean < 0 ? 11'(-imbalance_mean) : 11'(imbalance_mean);

    // |c_i - c_bar| * T_i > dead band * 2^FRACTION
    outside_next = 30'(bit_magnitude_next[product_bit]) * 30'(transitions[product_bit])
                   > (30'(dead_band) << FRACTION);

    // rising against falling imbalance, cross-multiplied
    rise_balance = 18'(early_rise[product_bit]) - 18'(late_rise[product_bit]);
    fall_balance = 18'(early_fall[product_bit]) - 18'(late_fall[product_bit]);
    rise_count = 18'(early_rise[product_bit]) + 18'(late_rise[product_bit]);
    fall_count = 18'(early_fall[product_bit]) + 18'(late_fall[product_bit]);
    rise_term = rise_balance * fall_count;
    fall_term = fall_balance * rise_count;
    increase_next = rise_term > fall_term;

    // Split: rising and falling transitions lean opposite ways and one polarity is at
    // least three quarters saturated. The pooled imbalance of such a bit is set by its
    // receiver offset and not by its phase, and can even point the wrong way once its
    // transitions pass half a UI, so coarse deskew leaves it to the rx_dq trim.
    rise_magnitude = {2'(0), rise_balance[17] ? -rise_balance : rise_balance};
    fall_magnitude = {2'(0), fall_balance[17] ? -fall_balance : fall_balance};
    split_next = rise_balance != '0 && fall_balance != '0 && rise_balance[17] != fall_balance[17]
                 && ((rise_magnitude << 2) >= {2'(0), rise_count} + {1'(0), rise_count, 1'b0}
                     || (fall_magnitude << 2) >= {2'(0), fall_count} + {1'(0), fall_count, 1'b0});
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bit_outside <= '0;
      bit_positive <= '0;
      bit_magnitude <= '0;
      strobe_outside <= 1'b0;
      strobe_positive <= 1'b0;
      strobe_magnitude <= '0;
      rx_increase <= '0;
      rx_saturated <= '0;
      rx_all_early <= '0;
      rx_all_late <= '0;
      bit_split <= '0;
      dqs_increase <= 1'b0;
      dqs_distance <= '0;
      no_transitions <= '0;
      no_phase_transitions <= 1'b0;
    end else if (mode == MODE_PRODUCT) begin
      bit_positive <= bit_positive_next;
      bit_magnitude <= bit_magnitude_next;
      no_transitions <= no_transitions_next;
      rx_saturated <= rx_saturated_next;
      rx_all_early <= rx_all_early_next;
      rx_all_late <= rx_all_late_next;
      if (product_index < 4'(BITS)) begin
        bit_outside[product_bit] <= outside_next;
        rx_increase[product_bit] <= increase_next;
        bit_split[product_bit] <= split_next;
      end else begin
        strobe_magnitude <= mean_magnitude;
        strobe_positive <= imbalance_mean > 0;
        // |c_bar| * mean T > dead band * 2^FRACTION, with mean T = sum T / 8
        strobe_outside <= 32'(mean_magnitude) * 32'(transitions_sum) > (32'(dead_band) << (FRACTION + 3));
        dqs_increase <= 40'(phase_sum_e) * 40'($signed({1'b0, transition_sum_eb}))
                        < 40'(phase_sum_eb) * 40'($signed({1'b0, transition_sum_e}));
        // Near the balance both phases see about as many transitions, so the count
        // difference serves to pick the closer of the search's last two trials.
        dqs_distance <= 19'(dqs_lead < 0 ? -dqs_lead : dqs_lead);
        no_phase_transitions <= transition_sum_e == '0 || transition_sum_eb == '0;
      end
    end
  end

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
  logic [10:0] strobe_last_magnitude;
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
  logic [BITS-1:0][11:0] bit_last_magnitude;

  // relock direction, 1 = down
  logic relock_started;
  logic relock_down;
  logic relock_fine;

  // samples per sampler in the window
  logic [16:0] samples;
  assign samples = {window_words[13:0], 3'b000};

  // Receiver trim direction. Far from its trim a receiver narrows one level's pulses by more
  // than the edge samplers can place, so its rising and falling counts may point the wrong way;
  // the share of ones over all four samplers then shows the side. Within an eighth of a half
  // share the split early and late counts decide.
  logic [BITS-1:0] rx_up;
  always_comb begin
    for (int b = 0; b < BITS; b++) begin
      logic [19:0] ones_all;
      ones_all = 20'(ones_q[b]) + 20'(ones_qb[b]) + 20'(ones_e[b]) + 20'(ones_eb[b]);
      if ({ones_all, 2'b00} >= 22'(samples) * 22'd9) rx_up[b] = 1'b1;
      else if ({ones_all, 2'b00} <= 22'(samples) * 22'd7) rx_up[b] = 1'b0;
      else rx_up[b] = rx_increase[b];
    end
  end

  // the code sum for the recentre shift
  logic [8:0] code_sum;
  logic signed [9:0] recentre_shift;
  always_comb begin
    code_sum = '0;
    for (int b = 0; b < BITS; b++) code_sum += 9'(bit_code[b]);
    // round(mean - 32) = floor((sum - 256 + 4) / 8)
    recentre_shift = 10'($signed({1'b0, code_sum}) - 10'sd252) >>> 3;
  end

  // check counting
  logic check_counting;
  logic check_single;
  logic [7:0] check_target;
  logic check_word_in;
  logic [7:0] check_distance;
  logic check_last_word;
  logic live_last;

  assign check_distance = word_burst - check_target;
  assign check_self_sync = live && !busy;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      check_word_in <= 1'b0;
      check_last_word <= 1'b0;
    end else begin
      check_word_in <= word_valid && !check_distance[7];
      check_last_word <= word_valid && word_last && check_distance == 8'd0;
    end
  end

  // main sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    logic next_window;
    logic fail;
    logic [3:0] fail_kind;
    logic [2:0] fail_bit;
    logic finish_check;
    logic finish_bad;
    logic any_error;
    logic signed [17:0] balance;
    logic [9:0] partial;
    logic [4:0] mask5;
    logic [5:0] mask6;
    logic pd_high;
    logic rejected;
    logic [2:0] rejected_bit;
    logic all_settled;
    logic [BITS-1:0][5:0] next_code;
    logic [5:0] next_strobe;
    logic signed [7:0] moved;
    logic turned;
    logic [BITS*SAMPLERS-1:0][4:0] sa_found;
    logic [4:0] pd_found;
    logic [5:0] code_found;
    logic closer_below;
    logic [BITS-1:0] far;
    logic [5:0] second_base;

    // block temporaries, assigned before use on every path
    next_window = 1'b0;
    fail = 1'b0;
    fail_kind = '0;
    fail_bit = '0;
    finish_check = 1'b0;
    finish_bad = 1'b0;
    any_error = 1'b0;
    balance = '0;
    partial = '0;
    mask5 = '0;
    mask6 = '0;
    pd_high = 1'b0;
    rejected = 1'b0;
    rejected_bit = '0;
    all_settled = 1'b0;
    next_code = '0;
    next_strobe = '0;
    moved = '0;
    turned = 1'b0;
    sa_found = '0;
    pd_found = '0;
    code_found = '0;
    closer_below = 1'b0;
    far = '0;
    // the second rx_dqs search looks 8 codes either side of the first result
    second_base = trim_value(dqs_trim) + 7'sd23 < 7'sd0 ? 6'd0
                  : trim_value(dqs_trim) + 7'sd23 > 7'sd47 ? 6'd47 : 6'(trim_value(dqs_trim) + 7'sd23);

    if (!rst_n) begin
      mode <= MODE_IDLE;
      step <= STEP_IDLE;
      resuming <= 1'b0;
      recoarse <= 1'b0;
      strobe_alone <= 1'b0;
      dqs_retrim <= 1'b0;
      rx_track <= 1'b0;
      track_left <= 1'b0;
      windows <= '0;
      wait_count <= '0;
      search_bit <= '0;
      window_cycles <= '0;
      window_words <= '0;
      pd_ones <= '0;
      pd_samples <= '0;
      window_target <= '0;
      divide_count <= '0;
      product_index <= '0;
      remainder <= '0;
      divisor <= '0;
      quotient <= '0;
      negative <= '0;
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
      live_last <= 1'b0;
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
      live_last <= live;

      if (busy) train_cycles <= train_cycles + 32'd1;

      // check counters
      if (check_counting && check_word_in && |checked) begin
        any_error = 1'b0;
        for (int b = 0; b < BITS; b++) begin
          if (check_errors[b] != '0) any_error = 1'b1;
          if (bit_errors[b] <= 16'hFFFF - 16'd16) bit_errors[b] <= bit_errors[b] + 16'(check_errors[b]);
        end
        if (check_words != 16'hFFFF) check_words <= check_words + 16'd1;
        if (any_error && check_error_words != 16'hFFFF) check_error_words <= check_error_words + 16'd1;
        if (!live && (check_single ? check_last_word : check_words == 16'(CHECK_WORDS - 1))) begin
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
              if (code_addr == ADDR_RX_TRIM + 8'(b)) rx_trim[b] <= code_wdata[5:0];
              if (code_addr == ADDR_SA_TRIM + 8'(b)) begin
                sa_code[b*SAMPLERS + 0] <= code_wdata[4:0];
                sa_code[b*SAMPLERS + 1] <= code_wdata[12:8];
                sa_code[b*SAMPLERS + 2] <= code_wdata[20:16];
                sa_code[b*SAMPLERS + 3] <= code_wdata[28:24];
              end
            end
            if (code_addr == ADDR_STROBE_CODE) strobe_code <= code_wdata[5:0];
            if (code_addr == ADDR_QDLY_CODE) qdly_code <= code_wdata[5:0];
            if (code_addr == ADDR_DQS_TRIM) dqs_trim <= code_wdata[5:0];
            if (code_addr == ADDR_PD_TRIM) pd_trim <= code_wdata[4:0];
          end

          // reads while idle: one seeded check read, or live reads checked on the fly
          read_run <= live;
          if (live && !live_last) begin
            check_counting <= 1'b1;
            check_single <= 1'b0;
            check_target <= opened_count;
            check_words <= '0;
            check_error_words <= '0;
            bit_errors <= '0;
          end
          if (read_now && !live) begin
            read_one <= 1'b1;
            check_arm <= 1'b1;
            check_arm_burst <= opened_count;
            check_counting <= 1'b1;
            check_single <= 1'b1;
            check_target <= opened_count;
            check_words <= '0;
            check_error_words <= '0;
            bit_errors <= '0;
          end

          if (start || resume) begin
            mode <= MODE_WAKE;
            step <= STEP_WAKE;
            resuming <= resume && !start;
            busy <= 1'b1;
            done <= 1'b0;
            error <= 1'b0;
            error_code <= '0;
            error_bit <= '0;
            warnings <= '0;
            train_cycles <= '0;
            wait_count <= '0;
            rx_en <= 1'b1;
            cal <= 1'b0;
            read_run <= 1'b0;
            check_counting <= 1'b0;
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
          end
        end

        MODE_WAKE: begin
          wait_count <= wait_count + 5'd1;

          // The resume read goes out a read latency early, so its gate opens as the
          // receiver bias settles.
          if (resuming && wait_count == resume_read_at) begin
            read_run <= 1'b1;
            check_counting <= 1'b1;
            check_single <= 1'b1;
            check_target <= opened_count;
            check_words <= '0;
            check_error_words <= '0;
            bit_errors <= '0;
          end

          if (wait_count == 5'(WAKE_CYCLES - 1)) begin
            read_run <= 1'b1;
            if (resuming) begin
              step <= STEP_CHECK;
              mode <= MODE_CHECK;
              window_cycles <= '0;
            end else begin
              step <= STEP_SA_TRIM;
              cal <= 1'b1;
              windows <= '0;
              search_bit <= 3'd4;
              sa_search <= '0;
              pd_search <= '0;
              for (int b = 0; b < BITS; b++) begin
                for (int s = 0; s < SAMPLERS; s++) sa_code[b*SAMPLERS + s] <= sm5(6'sd0);
              end
              pd_trim <= sm5(6'sd0);
              next_window = 1'b1;
            end
          end
        end

        // trial codes of a search, then open the window on the next burst
        MODE_APPLY: begin
          case (step)
            STEP_SA_TRIM: begin
              for (int b = 0; b < BITS; b++) begin
                for (int s = 0; s < SAMPLERS; s++) begin
                  sa_code[b*SAMPLERS + s] <= sm5(6'({1'b0, sa_search[b*SAMPLERS + s]} | (6'd1 << search_bit)) - 6'sd16);
                end
              end
              pd_trim <= sm5(6'({1'b0, pd_search} | (6'd1 << search_bit)) - 6'sd16);
            end
            STEP_QDLY_LOCK: qdly_code <= qdly_search | (6'd1 << search_bit);
            STEP_DQS_TRIM: dqs_trim <= sm6(7'(dqs_base) + 7'({1'b0, dqs_search} | (7'd1 << search_bit)) - 7'sd32);
            STEP_RX_TRIM: begin
              if (!rx_track) begin
                for (int b = 0; b < BITS; b++) begin
                  rx_trim[b] <= sm6(7'({1'b0, rx_search[b]} | (7'd1 << search_bit)) - 7'sd32);
                end
              end
            end
            default: ;
          endcase
          mode <= MODE_WINDOW;
          window_target <= opened_count;
          window_cycles <= '0;
          window_words <= '0;
          pd_ones <= '0;
          pd_samples <= '0;
          count_clear <= 1'b1;
        end

        MODE_WINDOW: begin
          window_cycles <= window_cycles + 32'd1;
          if (count_enable) begin
            window_words <= window_words + 16'd1;
            pd_samples <= pd_samples + 16'd1;
            pd_ones <= pd_ones + 16'(pd_seen);
          end
          if (window_closes) begin
            product_index <= '0;
            if (step == STEP_COARSE || step == STEP_FINE || step == STEP_RECENTRE) begin
              mode <= MODE_DIVIDE;
              divide_count <= '0;
            end else if (step == STEP_RX_TRIM) begin
              mode <= MODE_PRODUCT;
            end else if (step == STEP_DQS_TRIM) begin
              mode <= MODE_PRODUCT;
              product_index <= 4'(BITS);
            end else begin
              mode <= MODE_DECIDE;
            end
          end else if (window_cycles >= window_timeout) begin
            fail = 1'b1;
            fail_kind = KIND_NO_BURST;
          end
        end

        MODE_DIVIDE: begin
          divide_count <= divide_count + 4'd1;
          for (int b = 0; b < BITS; b++) begin
            if (divide_count == 4'd0) begin
              balance = $signed({1'b0, early[b]}) - $signed({1'b0, late[b]});
              negative[b] <= balance < 0;
              remainder[b] <= 19'(balance < 0 ? -balance : balance);
              divisor[b] <= 19'(transitions[b]);
              quotient[b] <= '0;
            end else begin
              partial = 10'(quotient[b]);
              if (remainder[b] >= divisor[b] && divisor[b] != '0) begin
                remainder[b] <= (remainder[b] - divisor[b]) << 1;
                quotient[b] <= {partial, 1'b1};
              end else begin
                remainder[b] <= remainder[b] << 1;
                quotient[b] <= {partial, 1'b0};
              end
            end
          end
          if (divide_count == 4'(FRACTION + 1)) mode <= MODE_PRODUCT;
        end

        MODE_PRODUCT: begin
          product_index <= product_index + 4'd1;
          if (product_index == 4'(BITS)) mode <= MODE_DECIDE;
        end

        MODE_DECIDE: begin
          windows <= windows + 8'd1;
          case (step)

            STEP_SA_TRIM: begin
              mask5 = 5'(1) << search_bit;
              for (int b = 0; b < BITS; b++) begin
                if ({ones_q[b], 1'b0} > samples) sa_search[b*SAMPLERS + 0] <= sa_search[b*SAMPLERS + 0] | mask5;
                if ({ones_qb[b], 1'b0} > samples) sa_search[b*SAMPLERS + 1] <= sa_search[b*SAMPLERS + 1] | mask5;
                if ({ones_e[b], 1'b0} > samples) sa_search[b*SAMPLERS + 2] <= sa_search[b*SAMPLERS + 2] | mask5;
                if ({ones_eb[b], 1'b0} > samples) sa_search[b*SAMPLERS + 3] <= sa_search[b*SAMPLERS + 3] | mask5;
              end
              if ({pd_ones, 1'b0} > {1'b0, pd_samples}) pd_search <= pd_search | mask5;
              if (search_bit != 3'd0) begin
                search_bit <= search_bit - 3'd1;
                next_window = 1'b1;
              end else begin
                mode <= MODE_IDLE;
              end
            end

            STEP_QDLY_LOCK: begin
              mask6 = 6'(1) << search_bit;
              if ({pd_ones, 1'b0} <= {1'b0, pd_samples}) qdly_search <= qdly_search | mask6;
              if (search_bit != 3'd0) begin
                search_bit <= search_bit - 3'd1;
                next_window = 1'b1;
              end else begin
                mode <= MODE_IDLE;
              end
            end

            STEP_DQS_TRIM: begin
              mask6 = 6'(1) << search_bit;
              if (no_phase_transitions) begin
                fail = 1'b1;
                fail_kind = KIND_NO_TRANSITIONS;
              end else begin
                if (dqs_increase) begin
                  dqs_search <= dqs_search | mask6;
                  dqs_below <= dqs_distance;
                end else begin
                  dqs_above <= dqs_distance;
                end
                if (search_bit != 3'd0) begin
                  search_bit <= search_bit - 3'd1;
                  next_window = 1'b1;
                end else begin
                  mode <= MODE_IDLE;
                end
              end
            end

            STEP_QDLY_RELOCK: begin
              pd_high = {pd_ones, 1'b0} > {1'b0, pd_samples};
              if (relock_started && pd_high != relock_down && !relock_fine) begin
                // The walk goes 4 codes a window until pd toggles, then back one code a window,
                // since a duty-cycle trim can move the lock by 20 codes.
                relock_fine <= 1'b1;
                relock_started <= 1'b0;
                next_window = 1'b1;
              end else if (relock_started && pd_high != relock_down) begin
                // toggled: keep the code of the pair with pd low
                if (!relock_down) qdly_code <= qdly_code - 6'd1;
                mode <= MODE_IDLE;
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
                next_window = 1'b1;
              end
            end

            STEP_RX_TRIM: begin
              mask6 = 6'(1) << search_bit;
              rejected = 1'b0;
              rejected_bit = '0;
              for (int b = 0; b < BITS; b++) next_code[b] = bit_code[b];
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
                  moved = $signed({2'b00, bit_code[b]})
                          + (rx_all_early[b] ? (turned ? 8'sd1 : 8'sd4) : (turned ? -8'sd1 : -8'sd4));
                  next_code[b] = moved < 0 ? 6'd0 : moved > 8'sd63 ? 6'd63 : moved[5:0];
                  if (next_code[b] == 6'd0 || next_code[b] == 6'(CODE_MAX)) begin
                    fail = 1'b1;
                    fail_kind = KIND_BIT_RAIL;
                    fail_bit = 3'(b);
                  end
                end
              end
              if (!fail) begin
                for (int b = 0; b < BITS; b++) bit_code[b] <= next_code[b];
                if (rejected) begin
                  if (windows + 8'd1 >= step_limit) begin
                    fail = 1'b1;
                    fail_kind = KIND_SATURATED;
                    fail_bit = rejected_bit;
                  end else begin
                    next_window = 1'b1;
                  end
                end else if (rx_track) begin
                  // after the second rx_dqs trim each trim follows its bit by one code a window
                  for (int b = 0; b < BITS; b++) begin
                    if (rx_up[b] && trim_value(rx_trim[b]) < 7'sd31) rx_trim[b] <= sm6(trim_value(rx_trim[b]) + 7'sd1);
                    if (!rx_up[b] && trim_value(rx_trim[b]) > -7'sd31) rx_trim[b] <= sm6(trim_value(rx_trim[b]) - 7'sd1);
                  end
                  if (track_left) begin
                    track_left <= 1'b0;
                    next_window = 1'b1;
                  end else begin
                    mode <= MODE_IDLE;
                  end
                end else begin
                  for (int b = 0; b < BITS; b++) begin
                    if (rx_up[b]) rx_search[b] <= rx_search[b] | mask6;
                  end
                  if (search_bit != 3'd0) begin
                    search_bit <= search_bit - 3'd1;
                    next_window = 1'b1;
                  end else begin
                    mode <= MODE_IDLE;
                  end
                end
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
              for (int b = 0; b < BITS; b++) next_code[b] = bit_code[b];
              next_strobe = strobe_code;

              if (step == STEP_COARSE && !strobe_alone) begin
                for (int b = 0; b < BITS; b++) begin
                  if (bit_outside[b] && !bit_turned[b] && !bit_split[b]) begin
                    if (bit_sign[b] != 2'd0 && bit_sign[b] != (bit_positive[b] ? 2'd1 : 2'd2)) begin
                      bit_turned[b] <= 1'b1;
                    end else begin
                      all_settled = 1'b0;
                      bit_sign[b] <= bit_positive[b] ? 2'd1 : 2'd2;
                      moved = $signed({2'b00, bit_code[b]}) + (bit_positive[b] ? 8'sd4 : -8'sd4);
                      next_code[b] = moved < 0 ? 6'd0 : moved > 8'sd63 ? 6'd63 : moved[5:0];
                    end
                  end
                end
              end

              if (step == STEP_FINE) begin
                for (int b = 0; b < BITS; b++) begin
                  if (bit_outside[b] && !bit_frozen[b]) begin
                    if (bit_sign[b] != 2'd0 && bit_sign[b] != (bit_positive[b] ? 2'd1 : 2'd2)) begin
                      // a pair one code apart straddles zero: keep the better one
                      bit_frozen[b] <= 1'b1;
                      all_settled = 1'b0;
                      if (bit_last_magnitude[b] < bit_magnitude[b]) next_code[b] = bit_last_code[b];
                    end else begin
                      all_settled = 1'b0;
                      bit_sign[b] <= bit_positive[b] ? 2'd1 : 2'd2;
                      bit_last_code[b] <= bit_code[b];
                      bit_last_magnitude[b] <= bit_magnitude[b];
                      next_code[b] = bit_positive[b] ? bit_code[b] + 6'd1 : bit_code[b] - 6'd1;
                    end
                  end
                end
              end

              if (fail) begin
              end else if (all_settled) begin
                next_strobe = strobe_best;
                strobe_sign <= '0;
                strobe_last_valid <= 1'b0;
                windows <= '0;
                if (step == STEP_COARSE && strobe_alone) begin
                  strobe_alone <= 1'b0;
                  next_window = 1'b1;
                end else begin
                  mode <= MODE_IDLE;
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
                next_window = 1'b1;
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
                for (int b = 0; b < BITS; b++) bit_code[b] <= next_code[b];
                strobe_code <= next_strobe;
              end
            end

            default: begin
              mode <= MODE_IDLE;
            end

          endcase

          // step changes, taken when the step above returned to MODE_IDLE
          if (!fail && !next_window) begin
            windows <= '0;
            case (step)

              STEP_SA_TRIM: begin
                mask5 = 5'd1;
                sa_found = sa_search;
                pd_found = pd_search;
                for (int b = 0; b < BITS; b++) begin
                  if ({ones_q[b], 1'b0} > samples) sa_found[b*SAMPLERS + 0] = sa_found[b*SAMPLERS + 0] | mask5;
                  if ({ones_qb[b], 1'b0} > samples) sa_found[b*SAMPLERS + 1] = sa_found[b*SAMPLERS + 1] | mask5;
                  if ({ones_e[b], 1'b0} > samples) sa_found[b*SAMPLERS + 2] = sa_found[b*SAMPLERS + 2] | mask5;
                  if ({ones_eb[b], 1'b0} > samples) sa_found[b*SAMPLERS + 3] = sa_found[b*SAMPLERS + 3] | mask5;
                end
                if ({pd_ones, 1'b0} > {1'b0, pd_samples}) pd_found = pd_found | mask5;

                for (int b = BITS - 1; b >= 0; b--) begin
                  for (int s = 0; s < SAMPLERS; s++) begin
                    sa_code[b*SAMPLERS + s] <= sm5(6'(sa_found[b*SAMPLERS + s]) - 6'sd15);
                    if (sa_found[b*SAMPLERS + s] == 5'd0 || sa_found[b*SAMPLERS + s] == 5'd31) begin
                      if (s < 2) begin
                        warnings[WARN_SA_RAIL] <= 1'b1;
                      end else begin
                        fail = 1'b1;
                        fail_kind = KIND_BIT_RAIL;
                        fail_bit = 3'(b);
                      end
                    end
                    if (sa_found[b*SAMPLERS + s] == 5'd0) sa_code[b*SAMPLERS + s] <= sm5(-6'sd15);
                    if (sa_found[b*SAMPLERS + s] == 5'd31) sa_code[b*SAMPLERS + s] <= sm5(6'sd15);
                  end
                end
                pd_trim <= sm5(6'(pd_found) - 6'sd15);
                if (pd_found == 5'd0) pd_trim <= sm5(-6'sd15);
                if (pd_found == 5'd31) pd_trim <= sm5(6'sd15);
                if (pd_found == 5'd0 || pd_found == 5'd31) warnings[WARN_PD_RAIL] <= 1'b1;

                if (!fail) begin
                  cal <= 1'b0;
                  step <= STEP_QDLY_LOCK;
                  search_bit <= 3'd5;
                  qdly_search <= '0;
                  next_window = 1'b1;
                end
              end

              STEP_QDLY_LOCK: begin
                code_found = qdly_search;
                if ({pd_ones, 1'b0} <= {1'b0, pd_samples}) code_found = code_found | 6'd1;
                qdly_code <= code_found;
                if (code_found == 6'd0 || code_found == 6'(CODE_MAX)) warnings[WARN_LOCK_RAIL] <= 1'b1;
                step <= STEP_DQS_TRIM;
                dqs_retrim <= 1'b0;
                rx_track <= 1'b0;
                search_bit <= 3'd5;
                dqs_search <= '0;
                dqs_base <= '0;
                next_window = 1'b1;
              end

              // The search ends between its last trial with increase and its last without,
              // one code apart, and we keep the one whose imbalances came closer.
              STEP_DQS_TRIM: begin
                code_found = dqs_search;
                if (dqs_increase) code_found = code_found | 6'd1;
                code_found = code_found + dqs_base;
                closer_below = code_found > 6'd1
                               && (dqs_increase ? dqs_distance < dqs_above : dqs_below < dqs_distance);
                if (code_found == 6'd0) dqs_trim <= sm6(-7'sd31);
                else if (code_found == 6'd63) dqs_trim <= sm6(7'sd31);
                else dqs_trim <= sm6(7'(code_found) - (closer_below ? 7'sd32 : 7'sd31));
                if (code_found == 6'd0 || code_found == 6'd63) begin
                  fail = 1'b1;
                  fail_kind = KIND_CODE_RAIL;
                end else begin
                  step <= STEP_QDLY_RELOCK;
                  relock_started <= 1'b0;
                  // the second relock follows a small trim change, one code a window
                  relock_fine <= dqs_retrim;
                  next_window = 1'b1;
                end
              end

              STEP_QDLY_RELOCK: begin
                if (!dqs_retrim) begin
                  step <= STEP_COARSE;
                  strobe_alone <= 1'b1;
                  recoarse <= 1'b0;
                  strobe_sign <= '0;
                  strobe_last_valid <= 1'b0;
                  bit_sign <= '0;
                  bit_turned <= '0;
                end else begin
                  step <= STEP_RX_TRIM;
                  rx_track <= 1'b1;
                  track_left <= 1'b1;
                end
                next_window = 1'b1;
              end

              STEP_COARSE: begin
                if (recoarse) begin
                  step <= STEP_DQS_TRIM;
                  dqs_retrim <= 1'b1;
                  search_bit <= 3'd3;
                  dqs_search <= '0;
                  dqs_base <= second_base;
                end else begin
                  step <= STEP_RX_TRIM;
                  search_bit <= 3'd5;
                  rx_search <= '0;
                  bit_sign <= '0;
                  bit_turned <= '0;
                end
                next_window = 1'b1;
              end

              STEP_RX_TRIM: if (rx_track) begin
                step <= STEP_FINE;
                bit_sign <= '0;
                bit_frozen <= '0;
                strobe_sign <= '0;
                strobe_last_valid <= 1'b0;
                next_window = 1'b1;
              end else begin
                for (int b = BITS - 1; b >= 0; b--) begin
                  code_found = rx_search[b];
                  if (rx_up[b]) code_found = code_found | 6'd1;
                  if (code_found == 6'd0) rx_trim[b] <= sm6(-7'sd31);
                  else if (code_found == 6'd63) rx_trim[b] <= sm6(7'sd31);
                  else rx_trim[b] <= sm6(7'(code_found) - 7'sd31);
                  if (code_found == 6'd0 || code_found == 6'd63) begin
                    fail = 1'b1;
                    fail_kind = KIND_BIT_RAIL;
                    fail_bit = 3'(b);
                  end
                end
                // A bit that needed a large trim was placed by coarse deskew while its rising and
                // falling transitions lay far apart, so its code is not to be trusted: it starts
                // again from mid-scale in a second coarse pass.
                //
                // The first rx_dqs trim ran at reset codes, where most bits count all late, or
                // rising early and falling late. Such a bit adds a constant to each phase's
                // imbalance in proportion to that phase's share of its transitions, which can
                // leave half of the duty error. We search the trim again on centred bits with
                // trimmed receivers, and relock the qdly after it.
                far = '0;
                for (int b = 0; b < BITS; b++) begin
                  code_found = rx_search[b];
                  if (rx_up[b]) code_found = code_found | 6'd1;
                  far[b] = code_found < 6'(31 - RX_FAR) || code_found > 6'(31 + RX_FAR);
                end
                if (fail) begin
                end else if (far != '0 && !recoarse) begin
                  recoarse <= 1'b1;
                  step <= STEP_COARSE;
                  for (int b = 0; b < BITS; b++) if (far[b]) bit_code[b] <= 6'(CODE_MID);
                  bit_sign <= '0;
                  bit_turned <= '0;
                  strobe_sign <= '0;
                  strobe_last_valid <= 1'b0;
                  next_window = 1'b1;
                end else begin
                  step <= STEP_DQS_TRIM;
                  dqs_retrim <= 1'b1;
                  search_bit <= 3'd3;
                  dqs_search <= '0;
                  dqs_base <= second_base;
                  next_window = 1'b1;
                end
              end

              STEP_FINE: begin
                // move every code by -round(mean - 32), and the strobe loop takes up the rest
                step <= STEP_RECENTRE;
                for (int b = BITS - 1; b >= 0; b--) begin
                  moved = $signed({2'b00, bit_code[b]}) - 8'(recentre_shift);
                  bit_code[b] <= moved < 0 ? 6'd0 : moved > 8'sd63 ? 6'd63 : moved[5:0];
                  if (moved <= 0 || moved >= 8'sd63) begin
                    fail = 1'b1;
                    fail_kind = KIND_BIT_RAIL;
                    fail_bit = 3'(b);
                  end
                end
                if (!fail) begin
                  if (recentre_shift == '0) begin
                    step <= STEP_CHECK;
                    mode <= MODE_CHECK;
                    check_counting <= 1'b1;
                    check_single <= 1'b0;
                    check_target <= opened_count;
                    check_words <= '0;
                    check_error_words <= '0;
                    bit_errors <= '0;
                    window_cycles <= '0;
                  end else begin
                    strobe_sign <= '0;
                    strobe_last_valid <= 1'b0;
                    next_window = 1'b1;
                  end
                end
              end

              STEP_RECENTRE: begin
                step <= STEP_CHECK;
                mode <= MODE_CHECK;
                check_counting <= 1'b1;
                check_single <= 1'b0;
                check_target <= opened_count;
                check_words <= '0;
                check_error_words <= '0;
                bit_errors <= '0;
                window_cycles <= '0;
              end

              default: begin
                fail = 1'b1;
                fail_kind = KIND_STEP_LIMIT;
              end

            endcase
          end
        end

        MODE_CHECK: begin
          window_cycles <= window_cycles + 32'd1;
          if (finish_check) begin
            if (finish_bad) begin
              fail = 1'b1;
              fail_kind = KIND_CHECK;
            end else begin
              mode <= MODE_IDLE;
              step <= STEP_DONE;
              busy <= 1'b0;
              done <= 1'b1;
              read_run <= 1'b0;
            end
          end else if (window_cycles >= check_timeout) begin
            fail = 1'b1;
            fail_kind = KIND_STEP_LIMIT;
          end
        end

        default: mode <= MODE_IDLE;

      endcase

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
      end else if (next_window) begin
        mode <= MODE_APPLY;
      end
    end
  end

endmodule
