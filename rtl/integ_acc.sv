// Integral accumulator
module integ_acc
  import bits_pkg::ones16;
  #(
  parameter int FRAC = 16
) (
  input  logic        wck,
  input  logic        rst_n,
  input  logic [15:0] rx_data,
  input  logic [15:0] rx_edge,
  input  logic        en,          // integral loop on
  input  logic [3:0]  gain,        // acc step per vote = 2^gain (of 2^FRAC a code)
  input  logic        load,        // preload acc with load_val
  input  logic [6:0]  load_val,
  input  logic        cnt_clear,   // clear the vote counters
  input  logic        cnt_hold,    // the vote counters hold
  output logic [6:0]  integ,
  output logic [4:0]  word_late,   // this word's late votes
  output logic [4:0]  word_trans,  // this word's transitions (late and early votes)
  output logic [31:0] late_total,
  output logic [31:0] early_total,
  output logic        late_full,   // late_total has passed 2^32 - 1 (it then wraps)
  output logic        early_full   // early_total likewise
);
  localparam int W = 7 + FRAC;

  logic [W-1:0] acc;
  logic         d_last, e_last;   // bit 15 of the last word

  // ---- votes of this word ----
  // At a transition the edge sample already showing the new bit is a late vote, still showing the
  // old bit an early vote.
  logic [16:0] d_ext;              // d_ext[0] = last word's bit 15, d_ext[k+1] = rx_data[k]
  logic [15:0] e_ext;              // e_ext[0] = last word's edge 15, e_ext[k+1] = rx_edge[k]
  logic [15:0] tr, late;
  logic [4:0]  n_late, n_early;
  always_comb begin
    d_ext   = {rx_data, d_last};
    e_ext   = {rx_edge[14:0], e_last};
    tr      = d_ext[16:1] ^ d_ext[15:0];
    late    = tr & (e_ext ^ d_ext[15:0]);
    n_late  = ones16(late);
    n_early = ones16(tr & ~late);
  end

  assign word_late  = n_late;
  assign word_trans = n_late + n_early;

  // ---- accumulator ----
  // Step up on late votes: a higher code gives a higher frequency.
  logic signed [W+1:0] step, sum;
  always_comb begin
    step = ($signed({{(W-3){1'b0}}, n_late}) - $signed({{(W-3){1'b0}}, n_early})) <<< gain;
    sum  = $signed({2'b00, acc}) + step;
  end

  // the vote counters' sums, the carry out raising the full flags
  logic [32:0] late_sum, early_sum;
  assign late_sum  = {1'b0, late_total} + 33'(n_late);
  assign early_sum = {1'b0, early_total} + 33'(n_early);

  always_ff @(posedge wck or negedge rst_n) begin
    if (!rst_n) begin
      acc         <= {7'd64, 1'b1, {(FRAC-1){1'b0}}};
      d_last      <= 1'b0;
      e_last      <= 1'b0;
      late_total  <= '0;
      early_total <= '0;
      late_full   <= 1'b0;
      early_full  <= 1'b0;
    end else begin
      d_last  <= rx_data[15];
      e_last  <= rx_edge[15];
      // load to the middle of the code; saturate at both ends, since a wrap would throw integ to
      // the far rail
      if (load) begin
        acc <= {load_val, 1'b1, {(FRAC-1){1'b0}}};
      end else if (en) begin
        if (sum < 0)                              acc <= '0;
        else if (sum > $signed({2'b00, {W{1'b1}}})) acc <= '1;
        else                                      acc <= sum[W-1:0];
      end
      if (cnt_clear) begin
        late_total  <= '0;
        early_total <= '0;
        late_full   <= 1'b0;
        early_full  <= 1'b0;
      end else if (!cnt_hold) begin
        late_total  <= late_sum[31:0];
        early_total <= early_sum[31:0];
        late_full   <= late_full || late_sum[32];
        early_full  <= early_full || early_sum[32];
      end
    end
  end

  assign integ = acc[W-1:FRAC];
endmodule
