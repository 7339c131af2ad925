// Byte retimer from the 1.25 GHz demux words to 16-bit words on the 625 MHz clock.
// The write side counts clk_wr edges from each gate opening and writes the burst's
// 8-bit groups into an 8-entry FIFO, from entry 0 and with a new epoch each burst.
// The read side takes a word once both its entries have toggled through synchronisers.
// It is never reset by the gate and realigns to entry 0 when a new epoch's first group
// arrives after the old burst has drained. Bursts are numbered at the synchronised gate
// opening, and each first word carries the number of the latest opening, so a gate that
// opens without data uses up its number and shifts no later burst.
`timescale 1ps / 1ps

module lawdq_retimer #(
  parameter int BITS = 8,
  parameter int WR_FIRST = 2
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  wr_rst_n,
  input  logic                  clk_wr,
  input  logic                  gate_open,
  input  logic [BITS-1:0][3:0]  d_even,
  input  logic [BITS-1:0][3:0]  d_odd,
  input  logic [BITS-1:0][3:0]  e_rise,
  input  logic [BITS-1:0][3:0]  e_fall,
  input  logic [3:0]            burst_len,
  output logic                  word_valid,
  output logic                  word_first,
  output logic                  word_last,
  output logic [7:0]            word_burst,
  output logic [BITS-1:0][15:0] word_data,
  output logic [BITS-1:0][15:0] word_edge
);

  // A word lives 7 group times (5.6 ns) in 8 entries, and the read takes up to
  // 3 clk cycles (4.8 ns) after its last group is written, so 4 entries are too few.
  localparam int ENTRIES = 8;
  localparam int SLOTS = ENTRIES / 2;
  localparam int INDEX = $clog2(ENTRIES);
  localparam int SLOT_INDEX = $clog2(SLOTS);
  localparam int PAYLOAD = BITS * 16;

  // groups by sample time, bit 0 earliest
  logic [PAYLOAD-1:0] group_in;
  logic [BITS*4-1:0] even_flat;
  logic [BITS*4-1:0] odd_flat;
  logic [BITS*4-1:0] rise_flat;
  logic [BITS*4-1:0] fall_flat;

  assign even_flat = d_even;
  assign odd_flat = d_odd;
  assign rise_flat = e_rise;
  assign fall_flat = e_fall;

  always_comb begin
    for (int b = 0; b < BITS; b++) begin
      for (int j = 0; j < 4; j++) begin
        group_in[b*16 + 2*j] = even_flat[b*4 + j];
        group_in[b*16 + 2*j + 1] = odd_flat[b*4 + j];
        group_in[b*16 + 8 + 2*j] = rise_flat[b*4 + j];
        group_in[b*16 + 8 + 2*j + 1] = fall_flat[b*4 + j];
      end
    end
  end

  // write side
  logic [4:0] edge_count;
  logic [5:0] edge_number;
  logic [5:0] group_number;
  logic write;
  logic [1:0] write_epoch;
  logic wr_reset_n;

  logic [PAYLOAD-1:0] payload [ENTRIES];
  logic [3:0] entry_group [ENTRIES];
  logic [1:0] entry_epoch [ENTRIES];
  logic [ENTRIES-1:0] entry_last;
  logic [ENTRIES-1:0] entry_before_last;
  logic [ENTRIES-1:0] wr_toggle;

  // clk_wr stands still whenever gate_open or rst_n changes, so the reset is clean.
  // burst_len comes from the clk domain and only changes while the gate is closed. It
  // can change before the read side has taken the burst's last word, so each entry
  // records whether its group is the last or the one before, and the read side uses that.
  assign wr_reset_n = wr_rst_n & gate_open;
  assign edge_number = {1'b0, edge_count} + 6'd1;
  assign group_number = edge_number - 6'(WR_FIRST);
  assign write = (edge_number >= 6'(WR_FIRST)) && (group_number <= {2'b00, burst_len});

  always_ff @(posedge clk_wr or negedge wr_reset_n) begin
    if (!wr_reset_n) edge_count <= '0;
    else if (edge_count != 5'h1F) edge_count <= edge_count + 5'd1;
  end

  always_ff @(posedge clk_wr or negedge wr_rst_n) begin
    if (!wr_rst_n) begin
      wr_toggle <= '0;
      write_epoch <= '0;
    end else if (write) begin
      wr_toggle[group_number[INDEX-1:0]] <= ~wr_toggle[group_number[INDEX-1:0]];
      if (group_number == 6'd0) write_epoch <= write_epoch + 2'd1;
    end
  end

  always_ff @(posedge clk_wr) begin
    if (write) begin
      payload[group_number[INDEX-1:0]] <= group_in;
      entry_group[group_number[INDEX-1:0]] <= group_number[3:0];
      entry_epoch[group_number[INDEX-1:0]] <= (group_number == 6'd0) ? write_epoch + 2'd1 : write_epoch;
      entry_last[group_number[INDEX-1:0]] <= group_number == {2'b00, burst_len};
      entry_before_last[group_number[INDEX-1:0]] <= group_number + 6'd1 == {2'b00, burst_len};
    end
  end

  // Final group at the close. The demux outputs hold it only until the next burst's
  // strobe, which can come before the synchronised close flag, so it is captured as the
  // gate falls. There is a copy per epoch parity because a short next burst can close
  // before this one's final word is read, and a burst that wrote nothing keeps its
  // predecessor's epoch, so it captures nothing.
  logic [PAYLOAD-1:0] close_group [2];
  logic burst_wrote;

  always_ff @(posedge clk_wr or negedge wr_rst_n) begin
    if (!wr_rst_n) burst_wrote <= 1'b0;
    else burst_wrote <= write || (burst_wrote && edge_count != 5'd0);
  end

  always_ff @(negedge gate_open) begin
    if (burst_wrote) close_group[write_epoch[0]] <= group_in;
  end

  // read side
  logic [ENTRIES-1:0] toggle_seen;
  logic [ENTRIES-1:0] rd_toggle;
  logic [ENTRIES-1:0] entry_valid;
  logic [SLOT_INDEX-1:0] slot;
  logic [1:0] read_epoch;
  logic [7:0] burst_index;
  logic [7:0] opening;

  lawdq_sync #(.WIDTH(ENTRIES)) toggle_sync (
    .clk(clk), .rst_n(rst_n), .d(wr_toggle), .q(toggle_seen)
  );

  assign entry_valid = toggle_seen ^ rd_toggle;

  // Gate close. The flag is used a cycle after the synchronised fall, so the toggle
  // of a write just before the fall has come through by then.
  logic gate_seen;
  logic gate_seen_last;
  logic close_pending;

  lawdq_sync gate_sync (.clk(clk), .rst_n(rst_n), .d(gate_open), .q(gate_seen));

  // slot selection
  logic [INDEX-1:0] current_low;
  logic [INDEX-1:0] current_high;
  logic current_complete;
  logic realign;
  logic [SLOT_INDEX-1:0] read_slot;
  logic [INDEX-1:0] low;
  logic [INDEX-1:0] high;
  logic read_complete;
  logic final_from_inputs;
  logic [ENTRIES-1:0] discard;

  assign current_low = {slot, 1'b0};
  assign current_high = {slot, 1'b1};
  assign current_complete = entry_valid[current_low] && entry_valid[current_high]
                            && entry_epoch[current_low] == read_epoch
                            && entry_epoch[current_high] == read_epoch;

  assign realign = !current_complete && entry_valid[0] && entry_group[0] == 4'd0
                   && entry_epoch[0] != read_epoch;

  assign read_slot = realign ? '0 : slot;
  assign low = {read_slot, 1'b0};
  assign high = {read_slot, 1'b1};
  assign read_complete = entry_valid[low] && entry_valid[high]
                         && entry_epoch[high] == entry_epoch[low]
                         && (realign || entry_epoch[low] == read_epoch);

  // The final group of a burst with no clk_wr edge after it is taken from the group
  // captured at the close.
  assign final_from_inputs = close_pending && !realign && !current_complete
                             && entry_valid[current_low] && !entry_valid[current_high]
                             && entry_epoch[current_low] == read_epoch
                             && entry_before_last[current_low];

  // Leftovers are dropped: the old burst's entries at a realign, a burst's partial word
  // once its gate has closed, and entries of no burst that can still be read. Only an
  // abnormal burst leaves them (a reset or a stop in mid-burst), and a leftover toggle
  // would otherwise cancel the next write into its entry.
  logic close_drop;
  assign close_drop = close_pending && !realign && !current_complete && !final_from_inputs;

  always_comb begin
    for (int e = 0; e < ENTRIES; e++) begin
      if (realign) discard[e] = entry_valid[e] && entry_epoch[e] != entry_epoch[0];
      else discard[e] = entry_valid[e] && ((entry_epoch[e] != read_epoch
                                            && entry_epoch[e] != read_epoch + 2'd1)
                                           || (close_drop && entry_epoch[e] == read_epoch));
    end
  end

  // A burst's first word comes at least a clk_wr period after its gate opening, through
  // synchronisers of the same depth, so the latest opening is always the burst's own.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gate_seen_last <= 1'b0;
      close_pending <= 1'b0;
      opening <= 8'hFF;
    end else begin
      gate_seen_last <= gate_seen;
      if (gate_seen && !gate_seen_last) opening <= opening + 8'd1;
      if (gate_seen_last && !gate_seen) close_pending <= 1'b1;
      else if (realign || final_from_inputs || !current_complete) close_pending <= 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rd_toggle <= '0;
      slot <= '0;
      read_epoch <= '0;
      burst_index <= 8'hFF;
      word_valid <= 1'b0;
      word_first <= 1'b0;
      word_last <= 1'b0;
      word_burst <= '0;
      word_data <= '0;
      word_edge <= '0;
    end else begin
      word_valid <= 1'b0;
      word_first <= 1'b0;
      word_last <= 1'b0;

      if (realign) begin
        read_epoch <= entry_epoch[0];
        slot <= '0;
      end

      if (read_complete) begin
        rd_toggle <= rd_toggle ^ discard ^ (ENTRIES'(1) << low) ^ (ENTRIES'(1) << high);
        slot <= read_slot + 1'b1;
        word_valid <= 1'b1;
        word_first <= entry_group[low] == 4'd0;
        word_last <= entry_last[high];
        if (entry_group[low] == 4'd0) burst_index <= opening;
        word_burst <= entry_group[low] == 4'd0 ? opening : burst_index;
        for (int b = 0; b < BITS; b++) begin
          word_data[b] <= {payload[high][b*16 +: 8], payload[low][b*16 +: 8]};
          word_edge[b] <= {payload[high][b*16 + 8 +: 8], payload[low][b*16 + 8 +: 8]};
        end
      end else if (final_from_inputs) begin
        rd_toggle <= rd_toggle ^ discard ^ (ENTRIES'(1) << current_low);
        slot <= slot + 1'b1;
        word_valid <= 1'b1;
        word_first <= entry_group[current_low] == 4'd0;
        word_last <= 1'b1;
        if (entry_group[current_low] == 4'd0) burst_index <= opening;
        word_burst <= entry_group[current_low] == 4'd0 ? opening : burst_index;
        for (int b = 0; b < BITS; b++) begin
          word_data[b] <= {close_group[read_epoch[0]][b*16 +: 8], payload[current_low][b*16 +: 8]};
          word_edge[b] <= {close_group[read_epoch[0]][b*16 + 8 +: 8],
                           payload[current_low][b*16 + 8 +: 8]};
        end
      end else begin
        rd_toggle <= rd_toggle ^ discard;
      end
    end
  end

endmodule
