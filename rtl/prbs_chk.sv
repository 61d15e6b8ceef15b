// PRBS checker, 16 bits a word
module prbs_chk
  import bits_pkg::ones16;
  #(
  // Declare sync only on a run of RUN_MIN correct predictions holding TRANS_MIN transitions: an
  // all-zeros stream predicts itself but has no transitions.
  parameter int RUN_MIN   = 48,
  parameter int TRANS_MIN = 16,
  parameter int LOSS_ERR  = 16
) (
  input  logic        wck,
  input  logic        rst_n,
  input  logic [15:0] rx_data,
  input  logic        pattern,     // 0 = PRBS7, 1 = PRBS31
  input  logic        restart,     // drop sync and hunt again
  input  logic        cnt_clear,   // clear errors and bits
  input  logic        cnt_hold,    // errors and bits hold
  input  logic        hold,        // keep sync (margin scan)
  output logic        sync,
  output logic [4:0]  word_err,
  output logic [4:0]  word_ref_tr,
  output logic [31:0] errors,
  output logic [31:0] bits,
  output logic        errors_full, // errors has passed 2^32 - 1 (it then wraps)
  output logic        bits_full    // bits likewise
);
  logic [30:0] hist;               // hist[i]: the bit received (hunt) or expected (sync) i+1 bits ago
  logic        pat_q;
  logic [5:0]  run, trans;
  logic [2:0]  blk;
  logic [5:0]  blk_err;

  // PRBS7's reference bit k of this word over the last 7 held bits (bit i: hist[6 - i]), found by
  // unrolling the recurrence from the held history (PRBS31's 16 bits need no unrolling)
  localparam logic [111:0] P7_REF = {
    7'b0011110, 7'b0001111, 7'b1000110, 7'b0100011, 7'b1010000, 7'b0101000, 7'b0010100, 7'b0001010,
    7'b0000101, 7'b1000011, 7'b1100000, 7'b0110000, 7'b0011000, 7'b0001100, 7'b0000110, 7'b0000011};

  // s[p], p = 24..40: the bit at time p; s[30] is the last bit before this word, s[31 + k] is bit k
  logic [40:24] s;
  logic [6:0]  h7;
  logic [15:0] p31, hunt, ref_w, err, tr_rx, tr_ref, counts;
  logic [14:0] in_run;
  logic [4:0]  n_err, n_add, n_tr;
  logic [5:0]  run_n, trans_n;
  logic [6:0]  run_sum, trans_sum;
  logic [30:0] hist_n;
  always_comb begin
    for (int i = 0; i < 7; i++) s[30 - i] = hist[i];
    s[40:31] = rx_data[9:0];
    for (int i = 0; i < 7; i++) h7[i] = hist[6 - i];
    // Predict every bit at once by the recurrence, PRBS7 b[n] = b[n-6] ^ b[n-7] and PRBS31
    // b[n] = b[n-28] ^ b[n-31]: PRBS31's 16 from the held history alone, PRBS7's from the received
    // bits (hunt) or the held history (sync). In sync the history holds the reference, so each
    // wrong received bit counts one error.
    for (int k = 0; k < 16; k++) begin
      p31[k]   = hist[27 - k] ^ hist[30 - k];
      hunt[k]  = pattern ? p31[k] : s[k + 25] ^ s[k + 24];
      ref_w[k] = pattern ? p31[k] : ^(P7_REF[7 * k +: 7] & h7);
    end
    err    = rx_data ^ (sync ? ref_w : hunt);
    tr_rx  = rx_data ^ {rx_data[14:0], hist[0]};
    tr_ref = ref_w ^ {ref_w[14:0], hist[0]};
    // the run after the last wrong bit: in_run[k] when no bit from k on is wrong
    in_run = clear_from(err);
    // count a transition when both its bits lie in the run (the first pair: the last word's bit
    // in a run that continues)
    counts  = {in_run[14:0], in_run[0] && run != 6'd0};
    n_err       = ones16(err);
    // Share one count between word_ref_tr, which matters only in sync (the margin scan flags a
    // point with a word out of sync), and n_add, which matters only while hunting
    n_tr        = ones16(sync ? tr_ref : tr_rx & counts);
    word_ref_tr = n_tr;
    n_add       = n_tr;
    run_sum   = {1'b0, run} + 7'd16;
    trans_sum = {1'b0, trans} + {2'b00, n_add};
    if (err != 16'd0) begin
      run_n   = {2'b00, zeros_above(err)};
      trans_n = {1'b0, n_add};
    end else begin
      run_n   = run_sum[6]   ? 6'd63 : run_sum[5:0];
      trans_n = trans_sum[6] ? 6'd63 : trans_sum[5:0];
    end
    hist_n = {hist[14:0], bit_rev(sync ? ref_w : rx_data)};
  end

  // the bits in reversed order: bit 15 (the latest) first
  function automatic logic [15:0] bit_rev(input logic [15:0] v);
    for (int k = 0; k < 16; k++) bit_rev[k] = v[15 - k];
  endfunction

  // bit k set when no bit of v from k up is set (k = 0..14)
  function automatic logic [14:0] clear_from(input logic [15:0] v);
    logic c;
    c = !v[15];
    for (int k = 14; k >= 0; k--) begin
      c = c && !v[k];
      clear_from[k] = c;
    end
  endfunction

  // the bits above the highest one (v not 0), a priority encoder in four halvings
  function automatic logic [3:0] zeros_above(input logic [15:0] v);
    logic [15:0] x;
    x = v;
    zeros_above = '0;
    if (x[15:8] == 8'd0) begin zeros_above[3] = 1'b1; x = x << 8; end
    if (x[15:12] == 4'd0) begin zeros_above[2] = 1'b1; x = x << 4; end
    if (x[15:14] == 2'd0) begin zeros_above[1] = 1'b1; x = x << 2; end
    if (!x[15]) zeros_above[0] = 1'b1;
  endfunction

  // the counters' sums, the carry out raising the full flags
  logic [32:0] err_sum;
  logic [28:0] bits_sum;
  assign err_sum  = {1'b0, errors} + 33'(n_err);
  assign bits_sum = {1'b0, bits[31:4]} + 29'd1;

  always_ff @(posedge wck or negedge rst_n) begin
    if (!rst_n) begin
      hist    <= '0;
      pat_q   <= 1'b0;
      sync    <= 1'b0;
      run     <= '0;
      trans   <= '0;
      blk     <= '0;
      blk_err <= '0;
      errors  <= '0;
      bits    <= '0;
      errors_full <= 1'b0;
      bits_full   <= 1'b0;
    end else begin
      pat_q <= pattern;
      hist  <= hist_n;
      if (restart || pattern != pat_q) begin
        sync  <= 1'b0;
        run   <= '0;
        trans <= '0;
        blk   <= '0;
        blk_err <= '0;
      end else if (!sync) begin
        run   <= run_n;
        trans <= trans_n;
        if (run_n >= 6'(RUN_MIN) && trans_n >= 6'(TRANS_MIN)) begin
          sync    <= 1'b1;
          blk     <= '0;
          blk_err <= '0;
        end
      end else if (hold) begin
        blk     <= '0;
        blk_err <= '0;
      end else begin
        blk <= blk + 3'd1;
        if (blk == 3'd7) begin
          blk_err <= '0;
          if (blk_err + 6'(n_err) >= 6'(LOSS_ERR)) begin
            sync  <= 1'b0;
            run   <= '0;
            trans <= '0;
          end
        end else if (blk_err + 6'(n_err) >= 6'(LOSS_ERR)) begin
          sync    <= 1'b0;
          run     <= '0;
          trans   <= '0;
          blk_err <= '0;
          blk     <= '0;
        end else begin
          blk_err <= blk_err + 6'(n_err);
        end
      end
      if (cnt_clear) begin
        errors      <= '0;
        bits        <= '0;
        errors_full <= 1'b0;
        bits_full   <= 1'b0;
      end else if (sync && !cnt_hold) begin
        errors      <= err_sum[31:0];
        bits        <= {bits_sum[27:0], 4'd0};
        errors_full <= errors_full || err_sum[32];
        bits_full   <= bits_full || bits_sum[28];
      end
    end
  end

  assign word_err = n_err;
endmodule
