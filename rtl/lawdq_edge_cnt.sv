// Early and late edge-sample counts of one DQ bit, and its samplers' ones counts
`timescale 1ps / 1ps

module lawdq_edge_cnt (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               clear,
  input  logic               count,
  input  logic               word_first,
  input  logic [15:0]        data,
  input  logic [15:0]        edge_sample,
  input  logic               word_valid,
  output logic [15:0]        early_rise,
  output logic [15:0]        late_rise,
  output logic [15:0]        early_fall,
  output logic [15:0]        late_fall,
  output logic signed [15:0] phase_e,
  output logic signed [15:0] phase_eb,
  output logic [15:0]        transitions_e,
  output logic [15:0]        transitions_eb,
  output logic [15:0]        ones_q,
  output logic [15:0]        ones_qb,
  output logic [15:0]        ones_e,
  output logic [15:0]        ones_eb
);

  // triples (d[k-1], e[k], d[k]), with d[-1] from the previous word of the burst
  logic last_data;
  logic [16:0] history;
  logic [15:0] transition;
  logic [15:0] early;
  logic [15:0] late;
  logic [15:0] rising;

  assign history = {data, last_data};

  always_comb begin
    for (int k = 0; k < 16; k++) begin
      transition[k] = history[k] != history[k+1] && !(k == 0 && word_first);
      early[k] = transition[k] && edge_sample[k] == history[k+1];
      late[k] = transition[k] && edge_sample[k] == history[k];
      rising[k] = history[k+1];
    end
  end

  // per-word sums
  logic [4:0] add_early_rise;
  logic [4:0] add_late_rise;
  logic [4:0] add_early_fall;
  logic [4:0] add_late_fall;
  logic [4:0] add_early_e;
  logic [4:0] add_late_e;
  logic [4:0] add_early_eb;
  logic [4:0] add_late_eb;
  logic [4:0] add_ones_q;
  logic [4:0] add_ones_qb;
  logic [4:0] add_ones_e;
  logic [4:0] add_ones_eb;

  always_comb begin
    add_early_rise = '0;
    add_late_rise = '0;
    add_early_fall = '0;
    add_late_fall = '0;
    add_early_e = '0;
    add_late_e = '0;
    add_early_eb = '0;
    add_late_eb = '0;
    add_ones_q = '0;
    add_ones_qb = '0;
    add_ones_e = '0;
    add_ones_eb = '0;
    for (int k = 0; k < 16; k++) begin
      add_early_rise += 5'(early[k] && rising[k]);
      add_late_rise += 5'(late[k] && rising[k]);
      add_early_fall += 5'(early[k] && !rising[k]);
      add_late_fall += 5'(late[k] && !rising[k]);
      if (k % 2 == 0) begin
        add_early_e += 5'(early[k]);
        add_late_e += 5'(late[k]);
        add_ones_q += 5'(data[k]);
        add_ones_e += 5'(edge_sample[k]);
      end else begin
        add_early_eb += 5'(early[k]);
        add_late_eb += 5'(late[k]);
        add_ones_qb += 5'(data[k]);
        add_ones_eb += 5'(edge_sample[k]);
      end
    end
  end

  function automatic logic [15:0] add_saturate(logic [15:0] total, logic [4:0] amount);
    logic [16:0] sum;
    sum = {1'b0, total} + {12'd0, amount};
    return sum[16] ? 16'hFFFF : sum[15:0];
  endfunction

  function automatic logic signed [15:0] add_signed(logic signed [15:0] total,
                                                    logic [4:0] up, logic [4:0] down);
    logic signed [16:0] sum;
    sum = 17'(total) + 17'(signed'({1'b0, up})) - 17'(signed'({1'b0, down}));
    if (sum > 17'sd32767) return 16'sh7FFF;
    if (sum < -17'sd32768) return 16'sh8000;
    return sum[15:0];
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_data <= 1'b0;
      early_rise <= '0;
      late_rise <= '0;
      early_fall <= '0;
      late_fall <= '0;
      phase_e <= '0;
      phase_eb <= '0;
      transitions_e <= '0;
      transitions_eb <= '0;
      ones_q <= '0;
      ones_qb <= '0;
      ones_e <= '0;
      ones_eb <= '0;
    end else begin
      if (word_valid) last_data <= data[15];

      if (clear) begin
        early_rise <= '0;
        late_rise <= '0;
        early_fall <= '0;
        late_fall <= '0;
        phase_e <= '0;
        phase_eb <= '0;
        transitions_e <= '0;
        transitions_eb <= '0;
        ones_q <= '0;
        ones_qb <= '0;
        ones_e <= '0;
        ones_eb <= '0;
      end else if (word_valid && count) begin
        early_rise <= add_saturate(early_rise, add_early_rise);
        late_rise <= add_saturate(late_rise, add_late_rise);
        early_fall <= add_saturate(early_fall, add_early_fall);
        late_fall <= add_saturate(late_fall, add_late_fall);
        phase_e <= add_signed(phase_e, add_early_e, add_late_e);
        phase_eb <= add_signed(phase_eb, add_early_eb, add_late_eb);
        transitions_e <= add_saturate(transitions_e, add_early_e + add_late_e);
        transitions_eb <= add_saturate(transitions_eb, add_early_eb + add_late_eb);
        ones_q <= add_saturate(ones_q, add_ones_q);
        ones_qb <= add_saturate(ones_qb, add_ones_qb);
        ones_e <= add_saturate(ones_e, add_ones_e);
        ones_eb <= add_saturate(ones_eb, add_ones_eb);
      end
    end
  end

endmodule
