// Read scheduling and the strobe gate enable
`timescale 1ps / 1ps

module lawdq_gate_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       read_run,
  input  logic       read_one,
  input  logic [3:0] burst_len_cfg,
  input  logic [7:0] read_latency,
  input  logic [7:0] read_gap,
  output logic       read_cmd,
  output logic       gate_en,
  output logic [3:0] burst_len,
  output logic [7:0] opened_count
);

  localparam int QUEUE = 4;

  // gate_en covers a static preamble of up to two cycles, the burst and the postamble
  logic [7:0] gate_cycles;
  logic [7:0] latency;
  logic [7:0] gap;
  logic [9:0] schedule;
  logic [9:0] schedule_next;
  logic [7:0] gate_left;
  logic one_wanted;
  logic issue;
  logic queue_full;
  logic [QUEUE-1:0] timer_busy;
  logic [7:0] timer [QUEUE];
  logic open_now;
  logic [QUEUE-1:0] expired;
  logic [1:0] free_index;

  assign gate_cycles = 8'({4'd0, burst_len_cfg[3:1]}) + 8'd5;
  assign latency = (read_latency == 8'd0) ? 8'd1 : read_latency;
  assign gap = (read_gap == 8'd0) ? 8'd1 : read_gap;
  assign burst_len = burst_len_cfg;

  always_comb begin
    queue_full = &timer_busy;
    free_index = '0;
    for (int q = QUEUE - 1; q >= 0; q--) begin
      if (!timer_busy[q]) free_index = 2'(q);
    end
    for (int q = 0; q < QUEUE; q++) begin
      expired[q] = timer_busy[q] && timer[q] == 8'd0;
    end
    open_now = |expired;
  end

  // A read may go out once its gate window, latency cycles ahead, starts after the
  // previous window and its gap.
  assign issue = (read_run || one_wanted) && !queue_full && schedule <= {2'b00, latency};
  assign schedule_next = {2'b00, latency} + {2'b00, gate_cycles} + {2'b00, gap} - 10'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      read_cmd <= 1'b0;
      gate_en <= 1'b0;
      gate_left <= '0;
      schedule <= '0;
      one_wanted <= 1'b0;
      opened_count <= '0;
      timer_busy <= '0;
      for (int q = 0; q < QUEUE; q++) timer[q] <= '0;
    end else begin
      read_cmd <= issue;

      if (read_one) one_wanted <= 1'b1;
      else if (issue) one_wanted <= 1'b0;

      if (issue) schedule <= schedule_next;
      else if (schedule != '0) schedule <= schedule - 10'd1;

      for (int q = 0; q < QUEUE; q++) begin
        if (expired[q]) timer_busy[q] <= 1'b0;
        else if (timer_busy[q]) timer[q] <= timer[q] - 8'd1;
      end
      if (issue) begin
        timer_busy[free_index] <= 1'b1;
        timer[free_index] <= latency - 8'd1;
      end

      if (open_now) begin
        gate_left <= gate_cycles;
        gate_en <= 1'b1;
        opened_count <= opened_count + 8'd1;
      end else if (gate_left > 8'd1) begin
        gate_left <= gate_left - 8'd1;
      end else begin
        gate_left <= '0;
        gate_en <= 1'b0;
      end
    end
  end

endmodule
