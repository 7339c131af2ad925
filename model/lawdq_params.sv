// Model parameter file: block figures of one corner and its mismatch draws

package lawdq_params;

  localparam int BITS = 8;
  localparam int CODES = 64;
  localparam int RX_TRIMS = 63;
  localparam int SA_TRIMS = 31;
  localparam int SAMPLERS = 4;
  localparam int PULSE_MAX = 16384;
  localparam int NAMES = 36;

  // corner
  string corner;
  real vdd_v;
  real vref_v;

  // channel
  real pulse_step_ps;
  int  pulse_samples;
  real pulse_victim_v [PULSE_MAX];
  real pulse_xtalk_v [PULSE_MAX];
  real pulse_strobe_v [PULSE_MAX];

  // receivers and the pad-to-clock paths at mid codes
  real rx_tau_ps;
  real data_delay_rise_ps, data_delay_fall_ps;
  real rx_trim_mv [RX_TRIMS];
  real dqs_delay_rise_ps, dqs_delay_fall_ps;
  real strobe_delay_rise_ps, strobe_delay_fall_ps;
  real dqs_trim_mv [RX_TRIMS];
  real dqs_duty_ps [RX_TRIMS];
  real rx_wake_ns;

  // delay lines
  real dly_table_ps [CODES];
  real dly_rise_table_ps [CODES];
  real dly_fall_table_ps [CODES];
  real qdly_table_ps [CODES];

  // samplers
  real sa_aperture_rise_ps, sa_aperture_fall_ps;
  real sa_slope_v_per_ps;
  real sa_trim_mv [SA_TRIMS];
  real sa_resolve_ps;
  real jitter_ps;

  // the chosen draw
  int  draws;
  real skew_ps [BITS];
  real rx_offset_mv [BITS];
  real dqs_offset_mv;
  real sa_offset_mv [BITS][SAMPLERS];
  real pd_offset_ps;
  real qdly_error_ps [4];
  real clock_error_ps [2];

  string tokens [$];
  real values [$];

  function automatic void fail(string file, int line, string message);
    $fatal(1, "lawdq model: %s line %0d: %s", file, line, message);
  endfunction

  function automatic bit is_space(byte c);
    return c == " " || c == "\t" || c == "\n" || c == "\r";
  endfunction

  function automatic void split(string line);
    int start = -1;
    tokens.delete();
    for (int i = 0; i <= line.len(); i++) begin
      if (i == line.len() || is_space(line.getc(i))) begin
        if (start >= 0) tokens.push_back(line.substr(start, i - 1));
        start = -1;
      end else if (start < 0) begin
        start = i;
      end
    end
  endfunction

  // [+-] digits [. digits] [e [+-] digits], at least one mantissa digit
  function automatic bit is_number(string text);
    int i = 0;
    int digits = 0;
    if (i < text.len() && (text.getc(i) == "+" || text.getc(i) == "-")) i++;
    while (i < text.len() && text.getc(i) >= "0" && text.getc(i) <= "9") begin i++; digits++; end
    if (i < text.len() && text.getc(i) == ".") begin
      i++;
      while (i < text.len() && text.getc(i) >= "0" && text.getc(i) <= "9") begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text.getc(i) == "e" || text.getc(i) == "E")) begin
      i++;
      digits = 0;
      if (i < text.len() && (text.getc(i) == "+" || text.getc(i) == "-")) i++;
      while (i < text.len() && text.getc(i) >= "0" && text.getc(i) <= "9") begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  // Count of values a name takes; 0 for the pulses, whose length is free, and -1 for an unknown name.
  function automatic int expected(string name);
    case (name)
      "corner", "vdd_v", "pulse_step_ps", "vref_v", "rx_tau_ps", "data_delay_rise_ps", "data_delay_fall_ps",
      "dqs_delay_rise_ps", "dqs_delay_fall_ps", "strobe_delay_rise_ps", "strobe_delay_fall_ps",
      "rx_wake_ns", "sa_aperture_rise_ps",
      "sa_aperture_fall_ps", "sa_slope_v_per_ps", "sa_resolve_ps", "jitter_ps", "draws",
      "draw_dqs_offset_mv", "draw_pd_offset_ps": return 1;
      "pulse_victim_v", "pulse_xtalk_v", "pulse_strobe_v": return 0;
      "rx_trim_mv", "dqs_trim_mv", "dqs_duty_ps": return RX_TRIMS;
      "dly_table_ps", "dly_rise_table_ps", "dly_fall_table_ps", "qdly_table_ps": return CODES;
      "sa_trim_mv": return SA_TRIMS;
      "draw_skew_ps", "draw_rx_offset_mv": return BITS;
      "draw_sa_offset_mv": return BITS * SAMPLERS;
      "draw_qdly_error_ps": return 4;
      "draw_clock_error_ps": return 2;
      default: return -1;
    endcase
  endfunction

  function automatic void store_pulse(string name);
    for (int i = 0; i < values.size(); i++)
      case (name)
        "pulse_victim_v": pulse_victim_v[i] = values[i];
        "pulse_xtalk_v": pulse_xtalk_v[i] = values[i];
        default: pulse_strobe_v[i] = values[i];
      endcase
  endfunction

  function automatic void store(string name);
    case (name)
      "vdd_v": vdd_v = values[0];
      "pulse_step_ps": pulse_step_ps = values[0];
      "vref_v": vref_v = values[0];
      "rx_tau_ps": rx_tau_ps = values[0];
      "data_delay_rise_ps": data_delay_rise_ps = values[0];
      "data_delay_fall_ps": data_delay_fall_ps = values[0];
      "dqs_delay_rise_ps": dqs_delay_rise_ps = values[0];
      "dqs_delay_fall_ps": dqs_delay_fall_ps = values[0];
      "strobe_delay_rise_ps": strobe_delay_rise_ps = values[0];
      "strobe_delay_fall_ps": strobe_delay_fall_ps = values[0];
      "rx_wake_ns": rx_wake_ns = values[0];
      "sa_aperture_rise_ps": sa_aperture_rise_ps = values[0];
      "sa_aperture_fall_ps": sa_aperture_fall_ps = values[0];
      "sa_slope_v_per_ps": sa_slope_v_per_ps = values[0];
      "sa_resolve_ps": sa_resolve_ps = values[0];
      "jitter_ps": jitter_ps = values[0];
      "rx_trim_mv": foreach (rx_trim_mv[i]) rx_trim_mv[i] = values[i];
      "dqs_trim_mv": foreach (dqs_trim_mv[i]) dqs_trim_mv[i] = values[i];
      "dqs_duty_ps": foreach (dqs_duty_ps[i]) dqs_duty_ps[i] = values[i];
      "dly_table_ps": foreach (dly_table_ps[i]) dly_table_ps[i] = values[i];
      "dly_rise_table_ps": foreach (dly_rise_table_ps[i]) dly_rise_table_ps[i] = values[i];
      "dly_fall_table_ps": foreach (dly_fall_table_ps[i]) dly_fall_table_ps[i] = values[i];
      "qdly_table_ps": foreach (qdly_table_ps[i]) qdly_table_ps[i] = values[i];
      "sa_trim_mv": foreach (sa_trim_mv[i]) sa_trim_mv[i] = values[i];
      "draw_skew_ps": foreach (skew_ps[i]) skew_ps[i] = values[i];
      "draw_rx_offset_mv": foreach (rx_offset_mv[i]) rx_offset_mv[i] = values[i];
      "draw_dqs_offset_mv": dqs_offset_mv = values[0];
      "draw_sa_offset_mv": for (int i = 0; i < BITS * SAMPLERS; i++) sa_offset_mv[i / SAMPLERS][i % SAMPLERS] = values[i];
      "draw_pd_offset_ps": pd_offset_ps = values[0];
      "draw_qdly_error_ps": foreach (qdly_error_ps[i]) qdly_error_ps[i] = values[i];
      "draw_clock_error_ps": foreach (clock_error_ps[i]) clock_error_ps[i] = values[i];
      default: ;
    endcase
  endfunction

  // Read the file and keep line `draw` of every draw_* name. Every failure is fatal.
  function automatic void load(string file, int draw);
    int fd;
    int line_number = 0;
    int count;
    int seen [string];
    string line;
    string name;

    fd = $fopen(file, "r");
    if (fd == 0) fail(file, 0, "cannot open the parameter file");
    pulse_samples = 0;

    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      line_number++;
      split(line);
      if (tokens.size() == 0 || tokens[0].getc(0) == "#") continue;

      name = tokens[0];
      count = expected(name);
      if (count < 0) fail(file, line_number, {"unknown name ", name});
      if (seen.exists(name) && name.substr(0, 4) != "draw_") fail(file, line_number, {name, " given twice"});
      seen[name] = seen.exists(name) ? seen[name] + 1 : 1;

      if (name == "corner") begin
        if (tokens.size() != 2) fail(file, line_number, "corner takes one word");
        corner = tokens[1];
        continue;
      end

      values.delete();
      for (int i = 1; i < tokens.size(); i++) begin
        if (!is_number(tokens[i])) fail(file, line_number, {name, ": not a number: ", tokens[i]});
        values.push_back(tokens[i].atoreal());
      end
      if (count == 0) begin
        if (values.size() < 2 || values.size() > PULSE_MAX) fail(file, line_number, {name, ": bad pulse length"});
        if (pulse_samples == 0) pulse_samples = values.size();
        if (values.size() != pulse_samples) fail(file, line_number, {name, ": pulses differ in length"});
        store_pulse(name);
        continue;
      end
      if (values.size() != count)
        fail(file, line_number, $sformatf("%s takes %0d values, got %0d", name, count, values.size()));
      if (name == "draws") begin
        draws = int'(values[0]);
        if (draws < 1 || real'(draws) != values[0]) fail(file, line_number, "draws must be a whole number from 1");
        continue;
      end
      if (name.substr(0, 4) != "draw_" || seen[name] == draw + 1) store(name);
    end
    $fclose(fd);

    // every name present, each draw_* once a draw
    for (int i = 0; i < NAMES; i++) begin
      name = name_at(i);
      if (!seen.exists(name)) fail(file, line_number, {"missing ", name});
      if (name.substr(0, 4) == "draw_" && name != "draws" && seen[name] != draws)
        fail(file, line_number, $sformatf("%s has %0d lines for %0d draws", name, seen[name], draws));
    end
    if (draw < 0 || draw >= draws) fail(file, line_number, $sformatf("draw %0d is outside 0..%0d", draw, draws - 1));
    if (pulse_step_ps <= 0.0 || 100.0 / pulse_step_ps != real'(int'(100.0 / pulse_step_ps)))
      fail(file, line_number, "pulse_step_ps must divide the 100 ps UI");
    if (sa_slope_v_per_ps <= 0.0) fail(file, line_number, "sa_slope_v_per_ps must be positive");
    if (jitter_ps < 0.0) fail(file, line_number, "jitter_ps must not be negative");
    if (rx_tau_ps < 0.0) fail(file, line_number, "rx_tau_ps must not be negative");
    if (rx_wake_ns < 0.0) fail(file, line_number, "rx_wake_ns must not be negative");
  endfunction

  function automatic string name_at(int index);
    string names [NAMES] = '{
      "corner", "vdd_v", "pulse_step_ps", "pulse_victim_v", "pulse_xtalk_v", "pulse_strobe_v",
      "vref_v", "rx_tau_ps", "data_delay_rise_ps", "data_delay_fall_ps", "rx_trim_mv",
      "dqs_delay_rise_ps", "dqs_delay_fall_ps", "strobe_delay_rise_ps", "strobe_delay_fall_ps", "dqs_trim_mv",
      "dqs_duty_ps", "rx_wake_ns", "dly_table_ps", "dly_rise_table_ps",
      "dly_fall_table_ps", "qdly_table_ps",
      "sa_aperture_rise_ps", "sa_aperture_fall_ps", "sa_slope_v_per_ps", "sa_trim_mv",
      "sa_resolve_ps", "jitter_ps", "draws", "draw_skew_ps", "draw_rx_offset_mv",
      "draw_dqs_offset_mv", "draw_sa_offset_mv", "draw_pd_offset_ps", "draw_qdly_error_ps",
      "draw_clock_error_ps"};
    return names[index];
  endfunction

endpackage
