// PRBS checker, 16 bits a word (the architecture, Logic; the design review, R1 and R8).
//
// The stream is model/prbs.py's Fibonacci LFSR: each new bit is the XOR of the taps, so
//   PRBS7  (x^7 + x^6 + 1):    b[n] = b[n-6]  ^ b[n-7]
//   PRBS31 (x^31 + x^28 + 1):  b[n] = b[n-28] ^ b[n-31]
// in the contract's polarity (a 1 means PADP > PADN), rx_data bit 0 earliest.
//
// Hunt: each received bit is predicted from the received bits before it (self-synchronising);
// run counts the correct predictions since the last wrong one and trans the transitions among
// those bits. Sync is declared at the end of a word with run >= RUN_MIN and trans >= TRANS_MIN
// (R8: an all-zeros stream predicts itself but has no transitions; all-ones, inverted and
// bit-reversed streams fail the recurrence, at every bit or about every other bit, so no long run
// forms).
// Sync: the reference continues from the last 31 received bits by the recurrence alone, so each
// wrong received bit counts exactly one error. LOSS_ERR or more errors in a block of 8 words
// drop sync and hunting starts again.
// bits counts the bits compared in sync, errors the wrong ones (both saturate at 2^32 - 1).
// hold (the margin scan, rtl/margin_scan.sv, while it drives the codes, but not while it re-syncs
// the checker after a lost point, through restart): sync, once declared, is not dropped by
// errors; the reference keeps running by the recurrence. Per word, for the margin scan:
// word_err, the wrong bits (against the reference in sync, the prediction while hunting), and
// word_ref_tr, the transitions in the reference over the word's 16 pairs (the first pair joins
// the last word's bit 15).
module prbs_chk #(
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
  input  logic        hold,        // keep sync (margin scan)
  output logic        sync,
  output logic [4:0]  word_err,
  output logic [4:0]  word_ref_tr,
  output logic [31:0] errors,
  output logic [31:0] bits
);
  logic [30:0] hist;               // hist[i]: the bit received (hunt) or expected (sync) i+1 bits ago
  logic        pat_q;
  logic [5:0]  run, trans;
  logic [2:0]  blk;
  logic [5:0]  blk_err;

  // s[p], p = 0..46: the bit at time p; s[30] is the last bit before this word, s[31 + k] is bit k
  logic [46:0] s, g;
  logic [15:0] err;
  logic [4:0]  n_err;
  logic [5:0]  run_n, trans_n;
  logic [30:0] hist_n;
  always_comb begin
    for (int i = 0; i < 31; i++) s[30 - i] = hist[i];
    s[46:31] = rx_data;
    g = s;
    for (int k = 0; k < 16; k++) begin
      if (pattern) g[31 + k] = g[31 + k - 28] ^ g[31 + k - 31];
      else         g[31 + k] = g[31 + k - 6]  ^ g[31 + k - 7];
    end
    // hunt predicts from received bits (s), sync from the reference (g)
    for (int k = 0; k < 16; k++) begin
      if (sync) err[k] = rx_data[k] ^ g[31 + k];
      else if (pattern) err[k] = rx_data[k] ^ s[31 + k - 28] ^ s[31 + k - 31];
      else              err[k] = rx_data[k] ^ s[31 + k - 6]  ^ s[31 + k - 7];
    end
    n_err = '0;
    for (int k = 0; k < 16; k++) n_err = n_err + 5'(err[k]);
    word_ref_tr = '0;
    for (int k = 0; k < 16; k++) word_ref_tr = word_ref_tr + 5'(g[31 + k] ^ g[30 + k]);
    // run and transitions since the last wrong bit (hunt)
    run_n   = run;
    trans_n = trans;
    for (int k = 0; k < 16; k++) begin
      if (err[k]) begin
        run_n   = '0;
        trans_n = '0;
      end else begin
        if (run_n != 6'd63) run_n = run_n + 6'd1;
        if (run_n > 6'd1 && s[31 + k] != s[30 + k] && trans_n != 6'd63) trans_n = trans_n + 6'd1;
      end
    end
    for (int i = 0; i < 31; i++) hist_n[i] = sync ? g[46 - i] : s[46 - i];
  end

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
        errors <= '0;
        bits   <= '0;
      end else if (sync) begin
        errors <= (errors + 32'(n_err) < errors) ? '1 : errors + 32'(n_err);
        bits   <= (bits + 32'd16 < bits) ? '1 : bits + 32'd16;
      end
    end
  end

  assign word_err = n_err;
endmodule
