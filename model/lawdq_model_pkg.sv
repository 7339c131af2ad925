// Equations of the byte's analog side

package lawdq_model_pkg;

  import lawdq_params::*;

  localparam real UI_PS = 100.0;
  localparam int MID_CODE = 32;
  localparam int SLOTS_MAX = 512;
  localparam int CROSSINGS_MAX = 1024;

  // lines of a channel run
  localparam int LOWER = 0;
  localparam int VICTIM = 1;
  localparam int UPPER = 2;

  // sampler index, as in sa_trim
  localparam int SA_Q = 0;
  localparam int SA_QB = 1;
  localparam int SA_E = 2;
  localparam int SA_EB = 3;

  // PRBS orders and second taps, x^n + x^tap + 1
  localparam int PRBS7_TAP = 6;
  localparam int PRBS9_TAP = 5;
  localparam int PRBS11_TAP = 9;

  // Input noise of a sampler in cal mode, an assumed figure since no bench simulates noise. It
  // only dithers a trim whose threshold lies within a few mV of zero. Timing noise does not
  // apply with the inputs tied.
  localparam real CAL_NOISE_MV = 1.0;

  // a channel run's drive, one level a UI slot
  real slot_level [3][SLOTS_MAX];
  int  slot_count;

  // its crossings at the pad
  real crossing_ps [CROSSINGS_MAX];
  real crossing_slope [CROSSINGS_MAX];
  int  crossing_count;

  int  pulse_length [3];

  // noise
  longint unsigned noise_state = 64'h9E3779B97F4A7C15;

  function automatic void seed_noise(int seed, int draw);
    noise_state = 64'h9E3779B97F4A7C15 ^ (64'(seed) << 20) ^ 64'(draw + 1);
    for (int i = 0; i < 8; i++) void'(uniform());
  endfunction

  function automatic real uniform();
    noise_state ^= noise_state >> 12;
    noise_state ^= noise_state << 25;
    noise_state ^= noise_state >> 27;
    return (real'((noise_state * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gauss();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  // PRBS: the state holds the last n bits, oldest in the top bit, and the newest is the output
  function automatic int prbs_step(int order, int tap, int state);
    int next = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1;
    return ((state << 1) | next) & ((1 << order) - 1);
  endfunction

  function automatic int tap_of(int order);
    return order == 7 ? PRBS7_TAP : order == 9 ? PRBS9_TAP : PRBS11_TAP;
  endfunction

  // pulse lengths past which a response stays under 10 uV
  function automatic void measure_pulses();
    for (int line = 0; line < 3; line++) begin
      pulse_length[line] = 2;
      for (int i = 0; i < pulse_samples; i++)
        if ((line == 0 ? pulse_victim_v[i] : line == 1 ? pulse_xtalk_v[i] : pulse_strobe_v[i]) > 1e-5 ||
            (line == 0 ? pulse_victim_v[i] : line == 1 ? pulse_xtalk_v[i] : pulse_strobe_v[i]) < -1e-5)
          pulse_length[line] = i + 2;
      if (pulse_length[line] > pulse_samples) pulse_length[line] = pulse_samples;
    end
  endfunction

  // p(x): response x ps after the launch, linear between samples
  function automatic real pulse_at(int line, real x_ps);
    real position = x_ps / pulse_step_ps;
    int index;
    real fraction;
    real left, right;
    if (position < 0.0) return 0.0;
    index = int'($floor(position));
    if (index >= pulse_length[line] - 1) return 0.0;
    fraction = position - real'(index);
    case (line)
      0: begin left = pulse_victim_v[index]; right = pulse_victim_v[index + 1]; end
      1: begin left = pulse_xtalk_v[index]; right = pulse_xtalk_v[index + 1]; end
      default: begin left = pulse_strobe_v[index]; right = pulse_strobe_v[index + 1]; end
    endcase
    return left + fraction * (right - left);
  endfunction

  // Channel: v(t) = sum_k b_k p(t - t_k) over the victim's slots, plus each neighbour's
  // slots through the crosstalk pulse, each line launched at start + its own skew. The
  // receiver's input sees v through a first-order response of rx_tau_ps, and every crossing
  // of `level` by that response is kept with its slope.
  function automatic void data_crossings(real start_ps, real line_skew_ps [3], real level);
    clear_wave();
    for (int line = 0; line < 3; line++)
      add_line(line, line == VICTIM ? 0 : 1, line_skew_ps[VICTIM] - line_skew_ps[line]);
    receiver_response(rx_tau_ps);
    find_crossings(start_ps + line_skew_ps[VICTIM], level);
  endfunction

  // Strobe: padp - padn = sum_k s_k p(t - t_k), s_k = +1 high, -1 low, 0 tri-stated. rx_dqs
  // is rx_dq's input stage made differential, so it takes rx_dq's time constant; a clock
  // pattern has no intersymbol interference from which to fit its own.
  function automatic void strobe_crossings(real start_ps);
    clear_wave();
    add_line(0, 2, 0.0);
    receiver_response(rx_tau_ps);
    find_crossings(start_ps, 0.0);
  endfunction

  localparam int WAVE_MAX = SLOTS_MAX * 100 + 1000;
  localparam real SETTLE_PS = 600.0;

  real wave_v [WAVE_MAX];
  real shifted [-200:PULSE_MAX];
  int  wave_steps;

  function automatic void clear_wave();
    wave_steps = int'((real'(slot_count) * UI_PS + SETTLE_PS) / pulse_step_ps);
    if (wave_steps >= WAVE_MAX) $fatal(1, "lawdq model: a channel run of %0d slots is too long", slot_count);
    for (int m = 0; m <= wave_steps; m++) wave_v[m] = 0.0;
  endfunction

  // The sum over slots is the model's inner loop, so it runs in C (lawdq_harness.cpp), where the
  // compiler vectorises it. It adds the same terms in the same order as
  //   for k: if (levels[k] != 0) for i in from .. length - 1 with 0 <= i + k * per_slot <= steps:
  //     wave[i + k * per_slot] += levels[k] * pulse[i]
  import "DPI-C" function void lawdq_add_slots(inout real wave [], input real pulse [], input real levels [],
                                                input int count, input int per_slot, input int from,
                                                input int length, input int steps);

  real line_level [SLOTS_MAX];

  // Add one line's slots, its pulse taken `delay_ps` later than the victim's grid
  function automatic void add_line(int line, int pulse, real delay_ps);
    int per_slot = int'(UI_PS / pulse_step_ps);
    int early = int'($ceil(delay_ps / pulse_step_ps));
    int from = early > 0 ? -early : 0;
    if (from < -200) $fatal(1, "lawdq model: skew of %g ps between neighbours is too large", delay_ps);
    for (int i = from; i < pulse_length[pulse]; i++) shifted[i] = pulse_at(pulse, real'(i) * pulse_step_ps + delay_ps);
    for (int k = 0; k < slot_count; k++) line_level[k] = slot_level[line][k];
    lawdq_add_slots(wave_v, shifted, line_level, slot_count, per_slot, from, pulse_length[pulse], wave_steps);
  endfunction

  // First-order response y' = (v - y) / tau, exact for v linear between samples:
  //   y[m] = a y[m-1] + (1 - a) v[m-1] + s (dt - tau (1 - a)),  a = exp(-dt / tau)
  // with s the slope of v over the step. On a long ramp y lags v by exactly tau.
  function automatic void receiver_response(real tau_ps);
    real dt = pulse_step_ps;
    real a, previous, output_v, slope;
    if (tau_ps <= 0.0) return;
    a = $exp(-dt / tau_ps);
    previous = wave_v[0];
    output_v = wave_v[0];
    for (int m = 1; m <= wave_steps; m++) begin
      slope = (wave_v[m] - previous) / dt;
      output_v = a * output_v + (1.0 - a) * previous + slope * (dt - tau_ps * (1.0 - a));
      previous = wave_v[m];
      wave_v[m] = output_v;
    end
  endfunction

  function automatic void find_crossings(real origin_ps, real level);
    real dt = pulse_step_ps;
    crossing_count = 0;
    for (int m = 1; m <= wave_steps; m++)
      if (((wave_v[m - 1] > level) != (wave_v[m] > level)) && crossing_count < CROSSINGS_MAX) begin
        crossing_ps[crossing_count] = origin_ps + (real'(m - 1) + (level - wave_v[m - 1]) / (wave_v[m] - wave_v[m - 1])) * dt;
        crossing_slope[crossing_count] = (wave_v[m] - wave_v[m - 1]) / dt;
        crossing_count++;
      end
  endfunction

  // sign-magnitude codes
  function automatic int signed_code6(logic [5:0] code);
    return code[5] ? -int'(code[4:0]) : int'(code[4:0]);
  endfunction

  function automatic int signed_code5(logic [4:0] code);
    return code[4] ? -int'(code[3:0]) : int'(code[3:0]);
  endfunction

  function automatic real rx_trim_v(logic [5:0] code);
    return 1e-3 * rx_trim_mv[signed_code6(code) + 31];
  endfunction

  // rx_dqs's trim is a current into one load node, so it is taken as the rising less falling
  // delay it gives at its code, from the rx bench's table, and not as a threshold over the slope.
  // The pad-to-clock run that gives the strobe delays runs at code 0, so the table counts from there.
  function automatic real dqs_duty_at(logic [5:0] code);
    return dqs_duty_ps[signed_code6(code) + 31] - dqs_duty_ps[31];
  endfunction

  function automatic real sa_trim_v(logic [4:0] code);
    return 1e-3 * sa_trim_mv[signed_code5(code) + 15];
  endfunction

  // Data path: the receiver's threshold vref + offset + trim moves the crossing of its input
  // response by (offset + trim) / slope, and the path to dq_d adds its delay at mid code for the
  // edge's direction, moved by the delay line's table for that direction. The delay line passes
  // a rising data edge as a rising edge.
  function automatic real rx_dq_out(real input_ps, real slope_v_per_ps, real threshold_v, logic [5:0] code);
    return input_ps + threshold_v / slope_v_per_ps
           + (slope_v_per_ps > 0.0 ? data_delay_rise_ps + dly_rise_table_ps[code] - dly_rise_table_ps[MID_CODE]
                                   : data_delay_fall_ps + dly_fall_table_ps[code] - dly_fall_table_ps[MID_CODE]);
  endfunction

  // Fractional index at which a monotonic 63-entry curve reaches value, held at its ends, and
  // the curve read at a fractional index.
  function automatic real curve_index(real curve [RX_TRIMS], real value);
    for (int k = 0; k < RX_TRIMS - 1; k++)
      if ((value - curve[k]) * (value - curve[k + 1]) <= 0.0 && curve[k + 1] != curve[k])
        return real'(k) + (value - curve[k]) / (curve[k + 1] - curve[k]);
    return ((value - curve[0]) * (curve[RX_TRIMS - 1] - curve[0]) < 0.0) ? 0.0 : real'(RX_TRIMS - 1);
  endfunction

  function automatic real curve_at(real curve [RX_TRIMS], real index);
    int k = index >= real'(RX_TRIMS - 1) ? RX_TRIMS - 2 : (index <= 0.0 ? 0 : int'($floor(index)));
    return curve[k] + (index - real'(k)) * (curve[k + 1] - curve[k]);
  endfunction

  // rx_dqs's drawn offset is a threshold shift like part of its trim's, so it takes the duty that
  // the table gives at the code whose threshold shift equals it. Taken over the model's strobe
  // slope it gave twice the duty that the transistor lane showed (ss_hot, a -81 mV draw).
  function automatic real dqs_offset_duty_ps(real offset_v);
    return curve_at(dqs_duty_ps, curve_index(dqs_trim_mv, dqs_trim_mv[31] + 1e3 * offset_v)) - dqs_duty_ps[31];
  endfunction

  // the offset whose duty that way is duty_ps, for a bench that sets the strobe's duty error
  function automatic real dqs_offset_for_duty_v(real duty_ps);
    return 1e-3 * (curve_at(dqs_trim_mv, curve_index(dqs_duty_ps, dqs_duty_ps[31] + duty_ps)) - dqs_trim_mv[31]);
  endfunction

  // rx_dqs's output, which the gate sees. The duty of the drawn offset and of the trim, both from
  // the table, is split evenly between the two edges; a common shift of both would move clk_e and
  // clk_eb together, which the strobe loop takes up.
  function automatic real rx_dqs_out(real pad_ps, real slope_v_per_ps, real offset_v, logic [5:0] trim);
    real duty = dqs_offset_duty_ps(offset_v) + dqs_duty_at(trim);
    return pad_ps + (slope_v_per_ps > 0.0 ? dqs_delay_rise_ps + duty / 2.0 : dqs_delay_fall_ps - duty / 2.0);
  endfunction

  // Strobe path after rx_dqs: a rising pad crossing gives rising clk_e and a falling one rising
  // clk_eb, each through its own replica line, which then passes a rising edge.
  function automatic real strobe_path_ps(bit rising, logic [5:0] strobe_code);
    return (rising ? strobe_delay_rise_ps - dqs_delay_rise_ps : strobe_delay_fall_ps - dqs_delay_fall_ps)
           + dly_rise_table_ps[strobe_code] - dly_rise_table_ps[MID_CODE];
  endfunction

  // Sampler: for a data crossing at t and a clock at c it reads the new value when
  //   t + theta / slope - A_rise < c + n   (rising data)
  //   t - theta / slope - A_fall < c + n   (falling data)
  // theta being offset + trim, a threshold, and n the timing noise.
  function automatic real sa_balance_ps(real clock_ps, bit rising, real theta_v);
    real shift = theta_v / sa_slope_v_per_ps;
    return rising ? clock_ps + sa_aperture_rise_ps - shift : clock_ps + sa_aperture_fall_ps + shift;
  endfunction

  // In cal mode both inputs sit at vmid, so the sampler reads 1 when its threshold
  // (offset + trim) is below zero and a positive trim gives fewer ones.
  function automatic bit sa_cal(real theta_v);
    return 1e-3 * CAL_NOISE_MV * gauss() - theta_v > 0.0;
  endfunction

endpackage
