// Replay of one DQ bit's demux words from the transistor lane through the retimer and
// the seeded PRBS7 checker.
//
// File format, one line per clk_wr rising edge while the gate is open:
//   <time ps> 1 <d_even> <d_odd> <e_rise> <e_fall>
// each word one hex digit with bit 0 the earliest sample, and one line where gate_open
// falls, with the words the demuxes hold then:
//   <time ps> 0 <d_even> <d_odd> <e_rise> <e_fall>
// Lines starting with # are comments. The gate is raised 1 ns before a burst's first edge.
//
// Plusargs: +words=FILE, +seed=HEX (start state of burst 0), +seedN=HEX (burst N starts
// from its own state, otherwise the state carries on), +blN=16|128 (burst N, default 128),
// +clk_phase_ps=N.
`timescale 1ps / 1ps

module lawdq_replay_tb;

  localparam int WR_FIRST = 2;
  localparam int MAX_LINES = 4096;
  localparam int MAX_BURSTS = 16;
  localparam int START_PS = 20000;

  logic clk;
  logic rst_n;
  logic clk_wr;
  logic gate_open;
  logic [3:0] d_even;
  logic [3:0] d_odd;
  logic [3:0] e_rise;
  logic [3:0] e_fall;
  logic [3:0] burst_len;

  logic word_valid;
  logic word_first;
  logic word_last;
  logic [7:0] word_burst;
  logic [15:0] word_data;
  logic [15:0] word_edge;

  logic arm;
  logic [7:0] arm_burst;
  logic [6:0] seed;
  logic checked;
  logic [4:0] errors;

  lawdq_retimer #(.BITS(1), .WR_FIRST(WR_FIRST)) retimer (
    .clk(clk), .rst_n(rst_n), .wr_rst_n(rst_n), .clk_wr(clk_wr), .gate_open(gate_open),
    .d_even(d_even), .d_odd(d_odd), .e_rise(e_rise), .e_fall(e_fall), .burst_len(burst_len),
    .word_valid(word_valid), .word_first(word_first), .word_last(word_last),
    .word_burst(word_burst), .word_data(word_data), .word_edge(word_edge)
  );

  lawdq_prbs7_chk prbs7_chk (
    .clk(clk), .rst_n(rst_n), .self_sync(1'b0), .arm(arm), .arm_burst(arm_burst),
    .seed(seed), .word_valid(word_valid), .word_first(word_first), .word_burst(word_burst),
    .data(word_data), .checked(checked), .errors(errors)
  );

  // results
  int words;
  int bits;
  int bit_errors;

  always @(posedge clk) begin
    if (word_valid) words <= words + 1;
    if (checked) begin
      bits <= bits + 16;
      bit_errors <= bit_errors + errors;
    end
  end

  // clk, 625 MHz
  int clk_phase_ps;

  initial begin
    clk = 1'b0;
    if (!$value$plusargs("clk_phase_ps=%d", clk_phase_ps)) clk_phase_ps = 0;
    #(clk_phase_ps % 1600);
    forever #800 clk = ~clk;
  end

  // words file
  longint line_time [MAX_LINES];
  logic line_gate [MAX_LINES];
  logic [15:0] line_words [MAX_LINES];
  int lines;

  // a token of digits only, in the given base, or -1
  function automatic longint parse_token(input string token, input int base);
    longint value;
    int digit;
    byte character;
    if (token.len() == 0) return -1;
    value = 0;
    for (int i = 0; i < token.len(); i++) begin
      character = token[i];
      if (character >= "0" && character <= "9") digit = character - "0";
      else if (base == 16 && character >= "a" && character <= "f") digit = character - "a" + 10;
      else if (base == 16 && character >= "A" && character <= "F") digit = character - "A" + 10;
      else return -1;
      value = value * base + digit;
    end
    return value;
  endfunction

  task automatic read_words(input string name);
    int file;
    int found;
    string text;
    string time_token;
    string gate_token;
    string even_token;
    string odd_token;
    string rise_token;
    string fall_token;
    string extra_token;
    longint time_ps;
    longint gate;
    longint even;
    longint odd;
    longint rise;
    longint fall;

    file = $fopen(name, "r");
    if (file == 0) $fatal(1, "cannot open words file %s", name);
    lines = 0;
    while (!$feof(file)) begin
      text = "";
      void'($fgets(text, file));
      if (text.len() == 0 || text.substr(0, 0) == "#" || text.substr(0, 0) == "\n") continue;
      found = $sscanf(text, "%s %s %s %s %s %s %s", time_token, gate_token, even_token,
                      odd_token, rise_token, fall_token, extra_token);
      time_ps = parse_token(time_token, 10);
      gate = parse_token(gate_token, 10);
      even = parse_token(even_token, 16);
      odd = parse_token(odd_token, 16);
      rise = parse_token(rise_token, 16);
      fall = parse_token(fall_token, 16);
      if (found != 6 || time_ps < 0 || (gate != 0 && gate != 1) || even < 0 || even > 15
          || odd < 0 || odd > 15 || rise < 0 || rise > 15 || fall < 0 || fall > 15) begin
        $fatal(1, "garbled line in %s: %s", name, text);
      end
      if (lines > 0 && time_ps <= line_time[lines-1]) $fatal(1, "times must rise in %s: %s", name, text);
      if (lines == MAX_LINES) $fatal(1, "more than %0d lines in %s", MAX_LINES, name);
      line_time[lines] = time_ps;
      line_gate[lines] = gate[0];
      line_words[lines] = {4'(even), 4'(odd), 4'(rise), 4'(fall)};
      lines++;
    end
    $fclose(file);
    if (lines == 0) $fatal(1, "no words in %s", name);
  endtask

  // burst settings
  logic [6:0] burst_seed [MAX_BURSTS];
  logic burst_seeded [MAX_BURSTS];
  logic [3:0] burst_field [MAX_BURSTS];

  task automatic read_settings();
    int value;
    string name;
    for (int n = 0; n < MAX_BURSTS; n++) begin
      burst_seeded[n] = 1'b0;
      burst_seed[n] = 7'h7F;
      burst_field[n] = 4'd15;
      name = $sformatf("seed%0d=%%h", n);
      if ($value$plusargs(name, value)) begin
        burst_seeded[n] = 1'b1;
        burst_seed[n] = 7'(value);
      end
      name = $sformatf("bl%0d=%%d", n);
      if ($value$plusargs(name, value)) begin
        if (value != 16 && value != 128) $fatal(1, "burst %0d: length %0d is not 16 or 128", n, value);
        burst_field[n] = 4'(value / 8 - 1);
      end
    end
    if (!$value$plusargs("seed=%h", value)) $fatal(1, "+seed=HEX, the start state of burst 0, is missing");
    burst_seeded[0] = 1'b1;
    burst_seed[0] = 7'(value);
    for (int n = 0; n < MAX_BURSTS; n++) begin
      if (burst_seeded[n] && burst_seed[n] == 7'd0) $fatal(1, "burst %0d: a PRBS7 seed must not be 0", n);
    end
  endtask

  task automatic arm_checker(input int burst);
    @(negedge clk);
    seed = burst_seed[burst];
    arm_burst = 8'(burst);
    arm = 1'b1;
    @(negedge clk);
    arm = 1'b0;
  endtask

  // replay
  initial begin
    string name;
    longint offset;
    longint now;
    int burst;

    rst_n = 1'b0;
    clk_wr = 1'b1;
    gate_open = 1'b0;
    {d_even, d_odd, e_rise, e_fall} = '0;
    burst_len = 4'd15;
    arm = 1'b0;
    arm_burst = '0;
    seed = 7'h7F;
    words = 0;
    bits = 0;
    bit_errors = 0;

    if (!$value$plusargs("words=%s", name)) $fatal(1, "+words=FILE is missing");
    read_words(name);
    read_settings();

    #(START_PS / 2);
    rst_n = 1'b1;
    offset = START_PS - line_time[0];
    burst = -1;

    for (int i = 0; i < lines; i++) begin
      longint edge_at;
      edge_at = line_time[i] + offset;

      if (line_gate[i]) begin
        if (!gate_open) begin
          // a new burst: its length, its seed and the gate
          burst++;
          if (burst >= MAX_BURSTS) $fatal(1, "more than %0d bursts", MAX_BURSTS);
          burst_len = burst_field[burst];
          if (burst_seeded[burst]) arm_checker(burst);
          now = $time;
          if (edge_at - 1000 > now) #(edge_at - 1000 - now);
          gate_open = 1'b1;
        end
        now = $time;
        if (edge_at - 400 > now) #(edge_at - 400 - now);
        clk_wr = 1'b0;
        #100;
        {d_even, d_odd, e_rise, e_fall} = line_words[i];
        now = $time;
        if (edge_at > now) #(edge_at - now);
        clk_wr = 1'b1;
      end else begin
        now = $time;
        if (edge_at > now) #(edge_at - now);
        {d_even, d_odd, e_rise, e_fall} = line_words[i];
        gate_open = 1'b0;
      end
    end

    repeat (20) @(posedge clk);
    $display("words = %0d", words);
    $display("bits = %0d", bits);
    $display("errors = %0d", bit_errors);
    $finish;
  end

  initial begin
    #100000000;
    $fatal(1, "replay did not finish");
  end

endmodule
