// PRBS7 checker of one DQ bit (x^7 + x^6 + 1, oldest bit in state[6]).
// In seeded mode it loads its seed at the first word of the armed burst and from then
// on runs its own generator across every word and burst, so a stale or slipped word
// counts errors. Arming again keeps the running state until that burst comes.
// In self-synchronising mode it predicts each bit from the seven received before it,
// which suits live data but passes any PRBS7 stretch.
`timescale 1ps / 1ps

module lawdq_prbs7_chk (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        self_sync,
  input  logic        arm,
  input  logic [7:0]  arm_burst,
  input  logic [6:0]  seed,
  input  logic        word_valid,
  input  logic        word_first,
  input  logic [7:0]  word_burst,
  input  logic [15:0] data,
  output logic        checked,
  output logic [4:0]  errors
);

  function automatic logic [22:0] generate_word(logic [6:0] start);
    logic [6:0] register;
    logic [15:0] bits;
    register = start;
    for (int k = 0; k < 16; k++) begin
      bits[k] = register[6] ^ register[5];
      register = {register[5:0], bits[k]};
    end
    return {register, bits};
  endfunction

  function automatic logic [4:0] count_ones(logic [15:0] value);
    logic [4:0] total;
    total = '0;
    for (int k = 0; k < 16; k++) total += 5'(value[k]);
    return total;
  endfunction

  logic [6:0] state;
  logic armed;
  logic [7:0] target;
  logic locked;
  logic primed;
  logic load;
  logic [22:0] seeded;
  logic [6:0] history;
  logic [22:0] received;
  logic [15:0] predicted;

  // the burst is due once its index is at or past the target, modulo 256
  logic due;
  assign due = 8'(word_burst - target) < 8'd128;
  assign load = armed && word_valid && word_first && due;

  assign seeded = generate_word(load ? seed : state);

  // bit k of the word follows from bits k-7 and k-6 of history and data
  assign received = {data, history};
  always_comb begin
    for (int k = 0; k < 16; k++) predicted[k] = received[k] ^ received[k+1];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      armed <= 1'b0;
      target <= '0;
      locked <= 1'b0;
      primed <= 1'b0;
      state <= 7'h7F;
      history <= '0;
      checked <= 1'b0;
      errors <= '0;
    end else begin
      checked <= 1'b0;
      errors <= '0;

      if (arm) begin
        armed <= 1'b1;
        target <= arm_burst;
      end else if (load) begin
        armed <= 1'b0;
      end

      if (!self_sync) primed <= 1'b0;

      if (word_valid) begin
        history <= data[15:9];
        if (self_sync) primed <= 1'b1;
        if (self_sync) begin
          checked <= primed;
          errors <= primed ? count_ones(predicted ^ data) : 5'd0;
          for (int k = 0; k < 7; k++) state[k] <= data[15-k];
        end else if (load || locked) begin
          locked <= 1'b1;
          state <= seeded[22:16];
          checked <= 1'b1;
          errors <= count_ones(seeded[15:0] ^ data);
        end
      end
    end
  end

endmodule
