// Real-number model of the byte's analog side: bench DRAM, channel, receivers, strobe path, samplers, demux

`timescale 1ps / 1ps

module lawdq_analog
  import lawdq_params::*;
  import lawdq_model_pkg::*;
#(
  parameter int WR_FIRST = 2
) (
  input  logic                        clk,
  input  logic                        read_cmd,
  input  logic                        gate_en,
  input  logic [3:0]                  burst_len,
  input  logic                        rx_en,
  input  logic                        cal,
  input  logic [BITS-1:0][5:0]        bit_code,
  input  logic [5:0]                  strobe_code,
  input  logic [5:0]                  qdly_code,
  input  logic [BITS-1:0][5:0]        rx_trim,
  input  logic [5:0]                  dqs_trim,
  input  logic [BITS-1:0][3:0][4:0]   sa_trim,
  input  logic [4:0]                  pd_trim,
  output logic                        clk_wr,
  output logic                        gate_open,
  output logic [BITS-1:0][3:0]        d_even,
  output logic [BITS-1:0][3:0]        d_odd,
  output logic [BITS-1:0][3:0]        e_rise,
  output logic [BITS-1:0][3:0]        e_fall,
  output logic                        pd
);

  // bench read timing
  localparam real DRAM_LATENCY_PS = 13600.0;  // read_cmd taken on clk to the first preamble edge at the DRAM
  localparam real STATIC_LOW_PS = 3200.0;
  localparam int  PREAMBLE = 2;
  localparam int  POSTAMBLE = 2;

  // Block timing that no block run measures. Each of these places an event inside a window
  // hundreds of ps wide, so its value moves no decision of the model.
  //
  // GATE_DELAY_PS runs from gate_en to gate_open and from the last postamble fall at rx_dqs to
  // the gate's close. The gate opens inside the 3.2 ns static low, so the first edge it passes
  // does not depend on it, and it closes roughly 100 ps after the last write edge at the slow
  // corners (the strobe path from the gate to clk_e is 150 to 210 ps). The capture bench's
  // gate_close_ps measures the close.
  localparam real GATE_DELAY_PS = 30.0;

  // clk_e to clk_wr through the divider. Every word is put out 400 ps ahead of its write edge,
  // so this only adds itself to resume_ns, as long as the last write edge stays ahead of the
  // gate's close.
  localparam real DIVIDER_DELAY_PS = 25.0;

  // The demux captures the sampler's latch half a strobe period after its clock. This times
  // only a word that has no write edge in its burst.
  localparam real DEMUX_CAPTURE_PS = UI_PS;

  localparam int BL_MAX = 128;
  localparam int LINES = BITS + 2;
  localparam int READS_MAX = 4;
  localparam int RISES_MAX = BL_MAX / 2 + PREAMBLE + POSTAMBLE;
  localparam int WORDS_MAX = BL_MAX / 8;
  localparam int EVENTS_MAX = 4 * RISES_MAX + WORDS_MAX + 8;
  localparam int WRITES_MAX = 64;
  localparam real NEVER = 1.0e30;

  // event kinds
  localparam int OPEN = 0;
  localparam int CLOSE = 1;
  localparam int WRITE_CLOCK = 2;
  localparam int WORD = 3;
  localparam int DETECTOR = 4;

  // bench DRAM: line 0 is the bench source below bit 0 (PRBS9), lines 1..8 the byte, line 9 the one above bit 7 (PRBS11)
  int  dram_state [LINES];
  int  stuck [BITS];
  real read_launch_ps [READS_MAX];
  int  read_bits [READS_MAX];
  bit  read_data [READS_MAX][LINES][BL_MAX];
  int  read_head, read_count;
  real last_strobe_end_ps;

  // receiver bias
  real rx_on_ps;

  // one burst's plan
  real strobe_rise_ps [RISES_MAX + 8];
  real strobe_fall_ps [RISES_MAX + 8];
  int  strobe_edges;
  real strobe_slope_sum;
  real clk_e_ps [RISES_MAX + 1];
  real clk_eb_ps [RISES_MAX + 1];
  real clk_q_ps [RISES_MAX + 1];
  real clk_qb_ps [RISES_MAX + 1];
  int  passed;
  real dq_ps [BITS][CROSSINGS_MAX];
  bit  dq_rising [BITS][CROSSINGS_MAX];
  int  dq_count [BITS];
  logic [3:0] word_even [WORDS_MAX][BITS];
  logic [3:0] word_odd [WORDS_MAX][BITS];
  logic [3:0] word_rise [WORDS_MAX][BITS];
  logic [3:0] word_fall [WORDS_MAX][BITS];

  real event_ps [EVENTS_MAX];
  int  event_kind [EVENTS_MAX];
  int  event_value [EVENTS_MAX];
  int  events;
  bit  playing;
  real play_start_ps;
  real cut_ps;

  // figures of the last full burst
  real bit_offset_ps [BITS];
  bit  offsets_valid;
  real strobe_duty_ps, lock_error_ps, quadrature_error_ps, strobe_slope;
  real write_ps [WRITES_MAX];
  int  eye_crossings;
  int  writes;
  int  warnings;

  function automatic void warn(string message);
    warnings++;
    if (warnings <= 20) $display("lawdq model warning at %0t ps: %s", $time, message);
  endfunction

  // set-up
  initial begin
    string file;
    int draw, seed;
    if (!$value$plusargs("lawdq_params=%s", file)) $fatal(1, "lawdq model: no +lawdq_params=FILE");
    if (!$value$plusargs("lawdq_draw=%d", draw)) $fatal(1, "lawdq model: no +lawdq_draw=N");
    if (!$value$plusargs("lawdq_seed=%d", seed)) seed = 1;
    load(file, draw);
    measure_pulses();
    seed_noise(seed, draw);

    // each bit its own PRBS7 start state
    dram_state[0] = 'h1FF;
    for (int i = 0; i < BITS; i++) dram_state[i + 1] = ('h7F ^ (i * 'h13)) & 'h7F;
    for (int i = 0; i < BITS; i++) if (dram_state[i + 1] == 0) dram_state[i + 1] = 'h55;
    dram_state[LINES - 1] = 'h5A5;
    foreach (stuck[i]) stuck[i] = -1;
    last_strobe_end_ps = -NEVER;
    rx_on_ps = NEVER;
    cut_ps = NEVER;

    clk_wr = 1'b1;
    gate_open = 1'b0;
    d_even = '0;
    d_odd = '0;
    e_rise = '0;
    e_fall = '0;
    pd = 1'b0;
  end

  function automatic bit dram_next(int line);
    int order = line == 0 ? 9 : line == LINES - 1 ? 11 : 7;
    dram_state[line] = prbs_step(order, tap_of(order), dram_state[line]);
    if (line > 0 && line < LINES - 1 && stuck[line - 1] >= 0) return stuck[line - 1][0];
    return dram_state[line][0];
  endfunction

  // DRAM: a read is answered DRAM_LATENCY_PS after read_cmd is taken
  always @(posedge clk) begin
    int slot, bits;
    real launch;
    if (read_cmd) begin
      bits = 8 * (int'(burst_len) + 1);
      launch = $realtime + DRAM_LATENCY_PS;
      if (read_count == READS_MAX) begin
        warn("more reads in flight than the bench DRAM queues");
      end else begin
        if (launch - STATIC_LOW_PS < last_strobe_end_ps)
          warn("a read's static preamble overlaps the previous burst");
        slot = (read_head + read_count) % READS_MAX;
        read_launch_ps[slot] = launch;
        read_bits[slot] = bits;
        for (int k = 0; k < bits; k++)
          for (int line = 0; line < LINES; line++) read_data[slot][line][k] = dram_next(line);
        read_count++;
        last_strobe_end_ps = launch + real'(2 * PREAMBLE + bits + 2 * POSTAMBLE) * UI_PS;
      end
    end
  end

  always @(posedge rx_en) rx_on_ps = $realtime;
  always @(negedge rx_en) rx_on_ps = NEVER;

  // Sampler decision on bit i's dq_d with a clock at clock_ps. jitter_ps is an assumed figure
  // (no bench simulates noise, and the transistor lane has none): it dithers the counts of an
  // edge sampler that sits within a few ps of its transitions, and leaves the data samplers alone.
  function automatic bit sample(int i, int sampler, real clock_ps);
    real theta = 1e-3 * sa_offset_mv[i][sampler] + sa_trim_v(sa_trim[i][sampler]);
    real clock = clock_ps + jitter_ps * gauss();
    bit level = 1'b0;
    if (cal) return sa_cal(theta);
    for (int n = 0; n < dq_count[i]; n++) begin
      if (dq_ps[i][n] < clock - 300.0) begin
        level = dq_rising[i][n];
        continue;
      end
      if (dq_ps[i][n] > clock + 300.0) break;
      if (dq_ps[i][n] < sa_balance_ps(clock, dq_rising[i][n], theta)) level = dq_rising[i][n];
    end
    return level;
  endfunction

  function automatic void add_event(real at_ps, int kind, int value);
    int n = events;
    if (events == EVENTS_MAX) $fatal(1, "lawdq model: event list full");
    while (n > 0 && event_ps[n - 1] > at_ps) begin
      event_ps[n] = event_ps[n - 1];
      event_kind[n] = event_kind[n - 1];
      event_value[n] = event_value[n - 1];
      n--;
    end
    event_ps[n] = at_ps;
    event_kind[n] = kind;
    event_value[n] = value;
    events++;
  endfunction

  // strobe slots from the start of the static low: low, then toggling from the first preamble edge
  function automatic void strobe_slots(int bits);
    int low = int'(STATIC_LOW_PS / UI_PS);
    slot_count = low + 2 * PREAMBLE + bits + 2 * POSTAMBLE;
    for (int k = 0; k < slot_count; k++) slot_level[0][k] = k < low ? -1.0 : ((k - low) % 2 == 0 ? 1.0 : -1.0);
  endfunction

  // rx_dqs output edges of the strobe slots launched at start_ps
  function automatic void strobe_edges_of(real start_ps);
    real offset = 1e-3 * dqs_offset_mv;
    int rises = 0;
    int falls = 0;
    strobe_crossings(start_ps);
    strobe_slope_sum = 0.0;
    for (int n = 0; n < crossing_count; n++) begin
      if (crossing_slope[n] > 0.0 && rises < RISES_MAX + 8)
        strobe_rise_ps[rises++] = rx_dqs_out(crossing_ps[n], crossing_slope[n], offset, dqs_trim);
      else if (crossing_slope[n] < 0.0 && falls < RISES_MAX + 8)
        strobe_fall_ps[falls++] = rx_dqs_out(crossing_ps[n], crossing_slope[n], offset, dqs_trim);
      strobe_slope_sum += crossing_slope[n] > 0.0 ? crossing_slope[n] : -crossing_slope[n];
    end
    strobe_edges = rises < falls ? rises : falls;
    if (crossing_count > 0) strobe_slope_sum /= real'(crossing_count);
  endfunction

  // dq_d transitions of bit i for data slots launched at start_ps
  function automatic void dq_edges_of(int i, real start_ps);
    real skews [3];
    real threshold = 1e-3 * rx_offset_mv[i] + rx_trim_v(rx_trim[i]);
    skews[LOWER] = i > 0 ? skew_ps[i - 1] : 0.0;
    skews[VICTIM] = skew_ps[i];
    skews[UPPER] = i < BITS - 1 ? skew_ps[i + 1] : 0.0;
    data_crossings(start_ps, skews, vref_v);
    dq_count[i] = crossing_count;
    for (int n = 0; n < crossing_count; n++) begin
      dq_ps[i][n] = rx_dq_out(crossing_ps[n], crossing_slope[n], threshold, bit_code[i]);
      dq_rising[i][n] = crossing_slope[n] > 0.0;
    end
  endfunction

  function automatic void plan_burst(real open_ps);
    int slot, bits, total, first, word_count;
    real launch, close_ps, at, previous_word_ps;
    bit awake;
    real master, theta_pd, duty, lock, quadrature;
    int counted;

    events = 0;
    passed = 0;
    add_event(open_ps, OPEN, 0);

    // the read this gate belongs to
    while (read_count > 0 &&
           read_launch_ps[read_head] + real'(2 * PREAMBLE + read_bits[read_head] + 2 * POSTAMBLE) * UI_PS < open_ps) begin
      warn("a read burst passed with its gate closed");
      read_head = (read_head + 1) % READS_MAX;
      read_count--;
    end
    if (read_count == 0) begin
      warn("the gate opened with no read in flight");
      return;
    end
    slot = read_head;
    read_head = (read_head + 1) % READS_MAX;
    read_count--;
    bits = read_bits[slot];
    launch = read_launch_ps[slot];
    total = PREAMBLE + bits / 2 + POSTAMBLE;
    awake = rx_on_ps < NEVER && open_ps - rx_on_ps >= 1e3 * rx_wake_ns;
    if (!awake) return;

    // strobe through rx_dqs and the gate
    strobe_slots(bits);
    strobe_edges_of(launch - STATIC_LOW_PS);
    if (open_ps < launch - STATIC_LOW_PS + UI_PS * 3.0) warn("the gate opened before the strobe's static low");
    first = 0;
    while (first < strobe_edges && strobe_rise_ps[first] <= open_ps) first++;
    if (first > 0) warn("the gate opened after the first preamble edge");
    for (int n = first; n < strobe_edges && passed < total; n++) begin
      passed++;
      clk_e_ps[passed] = strobe_rise_ps[n] + strobe_path_ps(1'b1, strobe_code) + clock_error_ps[0];
      clk_eb_ps[passed] = strobe_fall_ps[n] + strobe_path_ps(1'b0, strobe_code) + clock_error_ps[1];
      clk_q_ps[passed] = clk_e_ps[passed] + qdly_table_ps[qdly_code] + qdly_error_ps[2];
      clk_qb_ps[passed] = clk_eb_ps[passed] + qdly_table_ps[qdly_code] + qdly_error_ps[3];
    end
    close_ps = passed == total ? strobe_fall_ps[first + total - 1] + GATE_DELAY_PS : NEVER;

    // data through rx_dq, the gate dummy and the delay line
    slot_count = bits;
    for (int i = 0; i < BITS; i++) begin
      for (int k = 0; k < bits; k++) begin
        slot_level[LOWER][k] = read_data[slot][i][k];
        slot_level[VICTIM][k] = read_data[slot][i + 1][k];
        slot_level[UPPER][k] = read_data[slot][i + 2][k];
      end
      dq_edges_of(i, launch + real'(2 * PREAMBLE) * UI_PS);
    end

    // samplers into the demux words: strobe rise 3 + 4j + m fills slot m of word j
    word_count = 0;
    for (int r = 2 * PREAMBLE - 1; r + 3 <= passed && word_count < WORDS_MAX; r += 4) begin
      for (int i = 0; i < BITS; i++)
        for (int m = 0; m < 4; m++) begin
          word_rise[word_count][i][m] = sample(i, SA_E, clk_e_ps[r + m]);
          word_even[word_count][i][m] = sample(i, SA_Q, clk_q_ps[r + m]);
          word_fall[word_count][i][m] = sample(i, SA_EB, clk_eb_ps[r + m]);
          word_odd[word_count][i][m] = sample(i, SA_QB, clk_qb_ps[r + m]);
        end
      word_count++;
    end

    // divider: clk_wr = not clk_d4, so it falls on clk_e rises 1, 5, 9 and rises on 3, 7, 11
    for (int r = 1; r <= passed; r++) begin
      if (r % 4 == 1) add_event(clk_e_ps[r] + DIVIDER_DELAY_PS, WRITE_CLOCK, 0);
      if (r % 4 == 3) add_event(clk_e_ps[r] + DIVIDER_DELAY_PS, WRITE_CLOCK, 1);
    end

    // Word j is stable from half a write clock before its write edge j + WR_FIRST. A word with no
    // write edge in the burst is put out when its last sample has passed the demux.
    previous_word_ps = open_ps;
    for (int j = 0; j < word_count; j++) begin
      int r_write = 4 * (j + WR_FIRST) - 1;
      at = r_write <= passed ? clk_e_ps[r_write] + DIVIDER_DELAY_PS - 400.0
                             : clk_qb_ps[4 * j + 2 * PREAMBLE + 2] + sa_resolve_ps + DEMUX_CAPTURE_PS;
      if (at <= previous_word_ps) at = previous_word_ps + 1.0;
      add_event(at, WORD, j);
      previous_word_ps = at;
      if (j == 0 && r_write <= passed) begin
        write_ps[writes % WRITES_MAX] = clk_e_ps[r_write] + DIVIDER_DELAY_PS;
        writes++;
      end
    end

    // qdly phase detector: two master copies from clk_e against clk_eb
    theta_pd = pd_offset_ps * sa_slope_v_per_ps + sa_trim_v(pd_trim);
    lock = 0.0;
    for (int r = 1; r <= passed; r++) begin
      master = clk_e_ps[r] + 2.0 * qdly_table_ps[qdly_code] + qdly_error_ps[0] + qdly_error_ps[1];
      add_event(clk_eb_ps[r] + sa_resolve_ps, DETECTOR,
                cal ? int'(sa_cal(theta_pd))
                    : int'(master - clk_eb_ps[r] - theta_pd / sa_slope_v_per_ps + jitter_ps * gauss() > 0.0));
      lock += master - clk_eb_ps[r];
    end

    if (close_ps < NEVER) add_event(close_ps, CLOSE, 0);

    // figures of a full burst
    if (passed == total && !cal) begin
      duty = 0.0;
      quadrature = 0.0;
      counted = 0;
      for (int r = PREAMBLE + 1; r <= PREAMBLE + bits / 2; r++) begin
        duty += clk_eb_ps[r] - clk_e_ps[r];
        quadrature += clk_q_ps[r] - clk_e_ps[r];
        counted++;
      end
      strobe_duty_ps = duty / real'(counted) - UI_PS;
      quadrature_error_ps = (quadrature - duty / 2.0) / real'(counted);
      lock_error_ps = lock / real'(passed);
      strobe_slope = strobe_slope_sum;
      offsets_valid = 1'b1;
      for (int i = 0; i < BITS; i++) offsets_valid &= bit_offset(i);
    end
  endfunction

  // Mean over bit i's transitions of the dq_d crossing less its edge sampler's balance point
  function automatic bit bit_offset(int i);
    real sum = 0.0;
    int count = 0;
    real nearest, theta;
    int sampler;
    for (int n = 0; n < dq_count[i]; n++) begin
      nearest = NEVER;
      for (int r = 1; r <= passed; r++) begin
        if ((clk_e_ps[r] - dq_ps[i][n]) ** 2 < (nearest - dq_ps[i][n]) ** 2) begin
          nearest = clk_e_ps[r];
          sampler = SA_E;
        end
        if ((clk_eb_ps[r] - dq_ps[i][n]) ** 2 < (nearest - dq_ps[i][n]) ** 2) begin
          nearest = clk_eb_ps[r];
          sampler = SA_EB;
        end
      end
      if (nearest == NEVER) continue;
      theta = 1e-3 * sa_offset_mv[i][sampler] + sa_trim_v(sa_trim[i][sampler]);
      sum += dq_ps[i][n] - sa_balance_ps(nearest, dq_rising[i][n], theta);
      count++;
    end
    if (count == 0) return 1'b0;
    bit_offset_ps[i] = sum / real'(count);
    return 1'b1;
  endfunction

  // burst player
  always @(posedge gate_en) begin
    playing = 1'b1;
    play_start_ps = $realtime;
    cut_ps = NEVER;
    plan_burst($realtime + GATE_DELAY_PS);
    for (int n = 0; n < events; n++) begin
      // Events closer than a time step run at once, hence the zero delay
      /* verilator lint_off ZERODLY */
      if (event_ps[n] > $realtime) #(event_ps[n] - $realtime);
      /* verilator lint_on ZERODLY */
      if ($realtime > cut_ps) break;
      case (event_kind[n])
        OPEN: gate_open = 1'b1;
        CLOSE: begin
          gate_open = 1'b0;
          clk_wr = 1'b1;
        end
        WRITE_CLOCK: if (gate_open) clk_wr = event_value[n][0];
        WORD: for (int i = 0; i < BITS; i++) begin
          d_even[i] = word_even[event_value[n]][i];
          d_odd[i] = word_odd[event_value[n]][i];
          e_rise[i] = word_rise[event_value[n]][i];
          e_fall[i] = word_fall[event_value[n]][i];
        end
        default: pd = event_value[n][0];
      endcase
    end
    playing = 1'b0;
  end

  // Both processes wake on the same edge in either order, so a burst that started at this very
  // edge is not one in flight.
  always @(posedge gate_en)
    if (playing && play_start_ps < $realtime) warn("gate_en rose while the last burst was still in flight");

  // gate_en falling before the gate closed itself cuts the burst; the divider is reset
  always @(negedge gate_en) begin
    if (gate_open) begin
      cut_ps = $realtime + GATE_DELAY_PS;
      #(GATE_DELAY_PS);
      if (gate_open) begin
        gate_open = 1'b0;
        clk_wr = 1'b1;
      end
    end
  end

  // bench hooks
  export "DPI-C" function model_set_skew_ps;
  export "DPI-C" function model_skew_ps;
  export "DPI-C" function model_stick_bit;
  export "DPI-C" function model_set_rx_offset_mv;
  export "DPI-C" function model_rx_trim_mv;
  export "DPI-C" function model_set_dqs_offset_mv;
  export "DPI-C" function model_dqs_offset_mv;
  export "DPI-C" function model_strobe_slope_v_per_ps;
  export "DPI-C" function model_dram_state;
  export "DPI-C" function model_set_dram_state;
  export "DPI-C" function model_warnings;
  export "DPI-C" function model_residual_skew_ps;
  export "DPI-C" function model_bit_offset_ps;
  export "DPI-C" function model_strobe_duty_ps;
  export "DPI-C" function model_lock_error_ps;
  export "DPI-C" function model_quadrature_error_ps;
  export "DPI-C" function model_first_write_after_ps;
  export "DPI-C" function model_eye_ps;
  export "DPI-C" function model_eye_crossings;
  export "DPI-C" function model_corner;
  export "DPI-C" function model_dly_ps;
  export "DPI-C" function model_set_strobe_duty_ps;

  function automatic void model_set_skew_ps(input int i, input real ps);
    skew_ps[i] = ps;
  endfunction

  function automatic real model_skew_ps(input int i);
    return skew_ps[i];
  endfunction

  function automatic void model_stick_bit(input int i, input int level);
    stuck[i] = level;
  endfunction

  function automatic void model_set_rx_offset_mv(input int i, input real mv);
    rx_offset_mv[i] = mv;
  endfunction

  function automatic real model_rx_trim_mv(input int code);
    return rx_trim_mv[code + 31];
  endfunction

  function automatic void model_set_dqs_offset_mv(input real mv);
    dqs_offset_mv = mv;
  endfunction

  function automatic real model_dqs_offset_mv();
    return dqs_offset_mv;
  endfunction

  function automatic real model_strobe_slope_v_per_ps();
    return strobe_slope;
  endfunction

  function automatic int model_dram_state(input int i);
    return dram_state[i + 1];
  endfunction

  function automatic void model_set_dram_state(input int i, input int state);
    dram_state[i + 1] = state;
  endfunction

  function automatic int model_warnings();
    return warnings;
  endfunction

  function automatic real model_residual_skew_ps();
    real low = NEVER;
    real high = -NEVER;
    if (!offsets_valid) return -1.0;
    foreach (bit_offset_ps[i]) begin
      if (bit_offset_ps[i] < low) low = bit_offset_ps[i];
      if (bit_offset_ps[i] > high) high = bit_offset_ps[i];
    end
    return high - low;
  endfunction

  function automatic real model_bit_offset_ps(input int i);
    return offsets_valid ? bit_offset_ps[i] : NEVER;
  endfunction

  function automatic real model_strobe_duty_ps();
    return strobe_duty_ps;
  endfunction

  function automatic real model_lock_error_ps();
    return lock_error_ps;
  endfunction

  function automatic real model_quadrature_error_ps();
    return quadrature_error_ps;
  endfunction

  function automatic real model_first_write_after_ps(input real after_ps);
    for (int n = writes > WRITES_MAX ? writes - WRITES_MAX : 0; n < writes; n++)
      if (write_ps[n % WRITES_MAX] > after_ps) return write_ps[n % WRITES_MAX];
    return -1.0;
  endfunction

  function automatic int model_eye_crossings();
    return eye_crossings;
  endfunction

  function automatic string model_corner();
    return corner;
  endfunction

  function automatic real model_dly_ps(input int code);
    return dly_table_ps[code];
  endfunction

  // Set the rx_dqs offset that gives a duty error of duty_ps at zero trim: the high time grows by
  // duty_ps, so rx_dqs's rising less falling delay is -duty_ps, less the duty error that the two
  // clock paths already give.
  function automatic void model_set_strobe_duty_ps(input real duty_ps);
    dqs_offset_mv = 1e3 * dqs_offset_for_duty_v(-(duty_ps - (strobe_delay_fall_ps - strobe_delay_rise_ps
                                                             + clock_error_ps[1] - clock_error_ps[0])));
  endfunction

  // Eye at bit i's dq_d for the lane's record: a 128-bit and a 16-bit burst with a tri-stated
  // gap, the victim PRBS7 from 0x7F and then from 0x35 in the second burst, the neighbours
  // PRBS9 from 0x1FF and PRBS11 from 0x5A5, which run on through the gap. As in the lane, only transitions between two
  // bits of one burst count (bits 1 to 127 of the first, 1 to 15 of the second), not those
  // from or to the idle level, and each is timed against the nearest sampling edge, rising
  // clk_e or rising clk_eb.
  localparam int LANE_FIRST = 128;
  localparam int LANE_SECOND = 16;
  localparam int LANE_GAP = 2 * POSTAMBLE + 6 + 32 + 2 * PREAMBLE;

  function automatic real model_eye_ps(input int i);
    int state [3];
    int orders [3];
    int lead = int'(STATIC_LOW_PS / UI_PS) + 2 * PREAMBLE;
    int data_slots = LANE_FIRST + LANE_GAP + LANE_SECOND;
    int transitions = 0;
    bit counted [CROSSINGS_MAX];
    real skews [3];
    real edges [2 * RISES_MAX * 2];
    int edge_count = 0;
    real threshold, earliest, latest, offset, nearest, crossing;
    int k;
    bit previous;

    state[LOWER] = 'h1FF;
    state[VICTIM] = 'h7F;
    state[UPPER] = 'h5A5;
    orders[LOWER] = 9;
    orders[VICTIM] = 7;
    orders[UPPER] = 11;

    // strobe: low, two bursts of toggling, tri-state, low again
    slot_count = lead + data_slots + 2 * POSTAMBLE;
    for (k = 0; k < slot_count; k++) slot_level[0][k] = -1.0;
    for (k = 0; k < 2 * PREAMBLE + LANE_FIRST + 2 * POSTAMBLE; k++)
      slot_level[0][lead - 2 * PREAMBLE + k] = k % 2 == 0 ? 1.0 : -1.0;
    for (k = 0; k < 6; k++) slot_level[0][lead + LANE_FIRST + 2 * POSTAMBLE + k] = 0.0;
    for (k = 0; k < 2 * PREAMBLE + LANE_SECOND + 2 * POSTAMBLE; k++)
      slot_level[0][lead + LANE_FIRST + LANE_GAP - 2 * PREAMBLE + k] = k % 2 == 0 ? 1.0 : -1.0;
    strobe_crossings(0.0);
    for (int n = 0; n < crossing_count && edge_count < $size(edges); n++)
      edges[edge_count++] = rx_dqs_out(crossing_ps[n], crossing_slope[n], 1e-3 * dqs_offset_mv, dqs_trim)
                            + strobe_path_ps(crossing_slope[n] > 0.0, strobe_code)
                            + clock_error_ps[crossing_slope[n] > 0.0 ? 0 : 1];

    // data: three lines, idle low between the bursts
    slot_count = data_slots;
    for (k = 0; k < data_slots; k++)
      for (int line = 0; line < 3; line++) begin
        if (k == LANE_FIRST + LANE_GAP && line == VICTIM) state[line] = 'h35;
        slot_level[line][k] = 0.0;
        if (k < LANE_FIRST || k >= LANE_FIRST + LANE_GAP) begin
          state[line] = prbs_step(orders[line], tap_of(orders[line]), state[line]);
          slot_level[line][k] = real'(state[line] & 1);
        end
      end
    previous = 1'b0;
    eye_crossings = 0;
    for (k = 0; k < data_slots; k++) begin
      if ((slot_level[VICTIM][k] > 0.5) != previous && transitions < CROSSINGS_MAX) begin
        counted[transitions] = (k >= 1 && k < LANE_FIRST) || k >= LANE_FIRST + LANE_GAP + 1;
        eye_crossings += int'(counted[transitions]);
        transitions++;
      end
      previous = slot_level[VICTIM][k] > 0.5;
    end
    if (previous && transitions < CROSSINGS_MAX) counted[transitions++] = 1'b0;
    skews[LOWER] = i > 0 ? skew_ps[i - 1] : 0.0;
    skews[VICTIM] = skew_ps[i];
    skews[UPPER] = i < BITS - 1 ? skew_ps[i + 1] : 0.0;
    data_crossings(real'(lead) * UI_PS, skews, vref_v);
    if (crossing_count != transitions) begin
      warn($sformatf("eye of bit %0d: %0d crossings for %0d transitions", i, crossing_count, transitions));
      return -1.0;
    end

    threshold = 1e-3 * rx_offset_mv[i] + rx_trim_v(rx_trim[i]);
    earliest = NEVER;
    latest = -NEVER;
    for (int n = 0; n < crossing_count; n++) begin
      if (!counted[n]) continue;
      crossing = rx_dq_out(crossing_ps[n], crossing_slope[n], threshold, bit_code[i]);
      nearest = NEVER;
      for (int e = 0; e < edge_count; e++)
        if ((edges[e] - crossing) ** 2 < (nearest - crossing) ** 2) nearest = edges[e];
      offset = crossing - nearest;
      if (offset < earliest) earliest = offset;
      if (offset > latest) latest = offset;
    end
    return UI_PS - (latest - earliest);
  endfunction

endmodule
