// Decision datapath of the training sequencer. Every step's window ends here: the byte's
// counts go through one stage of registered products and one stage of compares, and all
// eight bits are decided at once, so a window costs two cycles beyond its bursts. Deskew
// uses the cross-multiplied test against the pooled sums,
// |(E_i - L_i) * sum T - sum (E - L) * T_i| * 64 > band * T_i * sum T, which is
// |c_i - c| > band / 64 with c the pooled imbalance of the byte.
`timescale 1ps / 1ps

module lawdq_decide
  import lawdq_pkg::*;
#(
  parameter int BITS = 8
) (
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic                    start,
  input  logic                    by_polarity,
  input  logic [7:0]              dead_band,
  input  logic [13:0]             words,
  input  logic [15:0]             pd_ones,
  input  logic [15:0]             pd_samples,

  // window counts
  input  logic [BITS-1:0][15:0]   early_rise,
  input  logic [BITS-1:0][15:0]   late_rise,
  input  logic [BITS-1:0][15:0]   early_fall,
  input  logic [BITS-1:0][15:0]   late_fall,
  input  logic [BITS-1:0][15:0]   phase_e,
  input  logic [BITS-1:0][15:0]   phase_eb,
  input  logic [BITS-1:0][15:0]   transitions_e,
  input  logic [BITS-1:0][15:0]   transitions_eb,
  input  logic [BITS-1:0][15:0]   ones_q,
  input  logic [BITS-1:0][15:0]   ones_qb,
  input  logic [BITS-1:0][15:0]   ones_e,
  input  logic [BITS-1:0][15:0]   ones_eb,

  // decisions, valid while ready is high
  output logic                    ready,
  output logic [BITS-1:0]         outside,
  output logic [BITS-1:0]         positive,
  output logic [BITS-1:0][31:0]   magnitude,
  output logic [BITS-1:0]         split,
  output logic [BITS-1:0]         no_transitions,
  output logic [BITS-1:0]         all_early,
  output logic [BITS-1:0]         all_late,
  output logic [BITS-1:0]         saturated,
  output logic [BITS-1:0]         rx_up,
  output logic [BITS*4-1:0]       ones_high,
  output logic                    strobe_outside,
  output logic                    strobe_positive,
  output logic [20:0]             strobe_magnitude,
  output logic                    dqs_increase,
  output logic [18:0]             dqs_distance,
  output logic                    no_phase_transitions,
  output logic                    pd_high
);

  localparam int BAND_SHIFT = 6;

  // A window holds at most 127 BL128 bursts, 16,256 bits a lane, so a bit's counts fit 15
  // bits and the byte's sums 18, and the products are sized for that.
  logic signed [15:0] balance [BITS];
  logic [14:0] transitions [BITS];
  logic signed [15:0] rise_balance [BITS];
  logic signed [15:0] fall_balance [BITS];
  logic [14:0] rise_count [BITS];
  logic [14:0] fall_count [BITS];
  logic signed [18:0] balance_sum;
  logic [17:0] transition_sum;
  logic signed [18:0] phase_sum_e;
  logic signed [18:0] phase_sum_eb;
  logic [18:0] transition_sum_e;
  logic [18:0] transition_sum_eb;
  logic [16:0] samples;

  always_comb begin
    balance_sum = '0;
    transition_sum = '0;
    phase_sum_e = '0;
    phase_sum_eb = '0;
    transition_sum_e = '0;
    transition_sum_eb = '0;
    for (int b = 0; b < BITS; b++) begin
      rise_count[b] = 15'(early_rise[b]) + 15'(late_rise[b]);
      fall_count[b] = 15'(early_fall[b]) + 15'(late_fall[b]);
      rise_balance[b] = 16'(early_rise[b]) - 16'(late_rise[b]);
      fall_balance[b] = 16'(early_fall[b]) - 16'(late_fall[b]);
      balance[b] = rise_balance[b] + fall_balance[b];
      transitions[b] = rise_count[b] + fall_count[b];
      balance_sum += 19'(balance[b]);
      transition_sum += 18'(transitions[b]);
      phase_sum_e += 19'($signed(phase_e[b]));
      phase_sum_eb += 19'($signed(phase_eb[b]));
      transition_sum_e += 19'(transitions_e[b]);
      transition_sum_eb += 19'(transitions_eb[b]);
    end
    samples = {words, 3'b000};
  end

  // stage 1: products and count tests
  logic signed [34:0] product_first [BITS];
  logic signed [34:0] product_second [BITS];
  logic [14:0] held_transitions [BITS];
  logic [BITS-1:0] share_high;
  logic [BITS-1:0] share_low;
  logic signed [18:0] held_balance_sum;
  logic [25:0] band_span;
  logic signed [39:0] dqs_first;
  logic signed [39:0] dqs_second;
  logic stage;
  logic [18:0] balance_magnitude;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int b = 0; b < BITS; b++) begin
        product_first[b] <= '0;
        product_second[b] <= '0;
        held_transitions[b] <= '0;
      end
      share_high <= '0;
      share_low <= '0;
      held_balance_sum <= '0;
      band_span <= '0;
      dqs_first <= '0;
      dqs_second <= '0;
      split <= '0;
      no_transitions <= '0;
      all_early <= '0;
      all_late <= '0;
      saturated <= '0;
      ones_high <= '0;
      dqs_distance <= '0;
      no_phase_transitions <= 1'b0;
      pd_high <= 1'b0;
    end else if (start) begin
      for (int b = 0; b < BITS; b++) begin
        logic [19:0] ones_all;
        logic [15:0] rise_magnitude;
        logic [15:0] fall_magnitude;

        // rising against falling for the rx_dq trim, or the bit against the pooled byte
        if (by_polarity) begin
          product_first[b] <= 35'(rise_balance[b]) * 35'($signed({1'b0, fall_count[b]}));
          product_second[b] <= 35'(fall_balance[b]) * 35'($signed({1'b0, rise_count[b]}));
        end else begin
          product_first[b] <= 35'(balance[b]) * 35'($signed({1'b0, transition_sum}));
          product_second[b] <= 35'(balance_sum) * 35'($signed({1'b0, transitions[b]}));
        end
        held_transitions[b] <= transitions[b];

        no_transitions[b] <= transitions[b] == '0;
        all_early[b] <= late_rise[b] == '0 && late_fall[b] == '0 && transitions[b] != '0;
        all_late[b] <= early_rise[b] == '0 && early_fall[b] == '0 && transitions[b] != '0;
        saturated[b] <= late_rise[b] == '0 && late_fall[b] == '0
                        || early_rise[b] == '0 && early_fall[b] == '0
                        || rise_count[b] == '0 || fall_count[b] == '0;

        // Split: rising and falling lean opposite ways and one polarity is at least three
        // quarters saturated. The pooled imbalance of such a bit follows its receiver offset
        // and not its phase, so coarse deskew leaves it to the rx_dq trim.
        rise_magnitude = rise_balance[b] < 0 ? 16'(-rise_balance[b]) : 16'(rise_balance[b]);
        fall_magnitude = fall_balance[b] < 0 ? 16'(-fall_balance[b]) : 16'(fall_balance[b]);
        split[b] <= rise_balance[b] != '0 && fall_balance[b] != '0
                    && (rise_balance[b] < 0) != (fall_balance[b] < 0)
                    && ({rise_magnitude, 2'b00} >= {2'b00, rise_count[b], 1'b0} + 18'(rise_count[b])
                        || {fall_magnitude, 2'b00} >= {2'b00, fall_count[b], 1'b0} + 18'(fall_count[b]));

        // share of ones over the four samplers, at least 9/16 or at most 7/16
        ones_all = 20'(ones_q[b]) + 20'(ones_qb[b]) + 20'(ones_e[b]) + 20'(ones_eb[b]);
        share_high[b] <= {ones_all, 2'b00} >= {2'b00, samples, 3'b000} + 22'(samples);
        share_low[b] <= {ones_all, 2'b00} <= {2'b00, samples, 3'b000} - 22'(samples);

        ones_high[b*4 +: 4] <= {{ones_eb[b], 1'b0} > samples, {ones_e[b], 1'b0} > samples,
                         {ones_qb[b], 1'b0} > samples, {ones_q[b], 1'b0} > samples};
      end

      held_balance_sum <= balance_sum;
      band_span <= 26'(dead_band) * 26'(transition_sum);

      // phase against phase for the rx_dqs trim
      dqs_first <= 40'(phase_sum_e) * 40'($signed({1'b0, transition_sum_eb}));
      dqs_second <= 40'(phase_sum_eb) * 40'($signed({1'b0, transition_sum_e}));
      // Near the balance both phases see about as many transitions, so the count
      // difference serves to pick the closer of a search's last two trials.
      dqs_distance <= phase_sum_eb > phase_sum_e ? 19'(phase_sum_eb - phase_sum_e)
                                                 : 19'(phase_sum_e - phase_sum_eb);
      no_phase_transitions <= transition_sum_e == '0 || transition_sum_eb == '0;
      pd_high <= {pd_ones, 1'b0} > {1'b0, pd_samples};
    end
  end

  // stage 2: compares
  assign balance_magnitude = held_balance_sum < 0 ? 19'(-held_balance_sum) : 19'(held_balance_sum);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage <= 1'b0;
      ready <= 1'b0;
      outside <= '0;
      positive <= '0;
      magnitude <= '0;
      rx_up <= '0;
      strobe_outside <= 1'b0;
      strobe_positive <= 1'b0;
      strobe_magnitude <= '0;
      dqs_increase <= 1'b0;
    end else begin
      stage <= start;
      ready <= stage;
      if (stage) begin
        for (int b = 0; b < BITS; b++) begin
          logic signed [35:0] difference;
          logic [35:0] distance;
          difference = 36'(product_first[b]) - 36'(product_second[b]);
          distance = difference < 0 ? 36'(-difference) : 36'(difference);
          outside[b] <= 42'(distance) << BAND_SHIFT > 42'(held_transitions[b]) * 42'(band_span);
          positive[b] <= difference > 0;
          magnitude[b] <= distance > 36'(32'hFFFF_FFFF) ? 32'hFFFF_FFFF : 32'(distance);
          rx_up[b] <= share_high[b] || (!share_low[b] && difference > 0);
        end
        strobe_positive <= held_balance_sum > 0;
        strobe_magnitude <= 21'(balance_magnitude);
        strobe_outside <= 27'(balance_magnitude) << BAND_SHIFT > 27'(band_span);
        dqs_increase <= dqs_first < dqs_second;
      end
    end
  end

endmodule
