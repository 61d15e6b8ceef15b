// Margin scan (the architecture, Logic; the design review, L9; the second review, case 4). On the
// word clock.
//
// A scan steps the data clock's shift and the offset DAC's os code over a grid of points and
// stores one count a point in a map of 17 x 9 points (index < 153), read through SCAN_ADDR and
// SCAN_DATA (registers 0x20..0x25, rtl/regs.sv).
//
// Start: a start pulse from the register block (one word after SCAN_CTRL is written with bit 0)
// starts the scan on that word's edge if ready or CTRL force is on; else it sets aborted. That
// edge latches os0 and sh0, the os and shift codes driven then (the trimmed code and 8, or FOS
// under force: the centre codes), and drives the first point's codes; the first settle word is
// the word consumed on the next edge. So the word edge that takes the SCAN_CTRL write is followed
// two edges later by the consumption of the first settle word.
// Points: shift outer, ascending first..last; threshold inner, j ascending j_first..j_last, with
//   os = clamp(os0 + j x step, -63..63). The range is clamped to j in -4..4 and shift 0..16, and a
// last below its first acts as the first; then the grid is at most 9 x 17 and the point index,
// (shift - first) x (j_last - j_first + 1) + (j - j_first), is the order of the points, < 153.
// cut (status) says the range scanned is not the one written.
// Schedule: S + D + 2 words a point (D = 0 acts as 1), each set of codes driven from the word edge
// before its first word:
//   the point's codes for S settle words, then D counted words;
//   the centre codes (os0, sh0) for 1 settle word, then 1 check word.
// The integral loop is frozen while the scan drives the codes (freeze: integ_acc holds its
// accumulator and code; the proportional path, analog, stays), since the scan moves the samplers
// that the detector's votes use and biased votes at the map's corners would pull the clock.
// In the counted words
//   errors = bits where rx_data differs from the checker's reference (prbs_chk, in sync),
//   tr     = 2 x (transitions in rx_data) - (transitions in the reference), over the same 16 pairs
//            a word (the first pair joins the last word's bit 15).
// The point is stored on the check word's edge: min(errors, 255); but full scale (16 x D,
// flagged) if prbs_chk was out of sync in any word of the point, or tr < 0 (the received
// transitions fewer than half the reference's: too few transitions for the pattern, for PRBS7 and
// PRBS31 alike); and full scale, flagged and lost if the check word, in sync, has more than
// CHECK_MAX = 4 errors of 16 (a slipped clock reads ~8, a centre point under stress 0-2: the
// recovered clock slipped during the point, and the held reference no longer matches).
// Lost: the checker's sync hold is released and the checker restarted (rehunt, the first word)
// so that it hunts, at the centre codes, up to 16 words (the first included) until it is in sync
// again; then the hold returns and the next point follows (or, after the last point, done). No
// sync within 16 words: the remaining points are stored full scale and flagged (no sync), one a
// word after the scan has returned the codes (running stays 1 until the last; neither the CTRL
// restart nor ready falling stops these stores), and the scan ends aborted. lost counts the lost
// points since the start.
// Without a slip the schedule is fixed: S + D + 2 words a point; the scan ends (done) on the last
// point's check word edge.
// The map keeps 8 bits a point: errors <= 16 x 15 = 240; 255 is a flagged point, 254 a lost one;
// a read gives 16 x D of the scan that stored it, with bit 8 set (and bit 10 when lost).
// While busy (the scan drives the codes), prbs_chk's sync, once declared, is held (hold): the
// scan's errors never drop it. After the last point (done) or on an abort (aborted: ready falls
// while force is off, or the CTRL restart), busy falls and the codes return to their sources.
module margin_scan (
  input  logic        wck,
  input  logic        rst_n,
  input  logic        start,         // one word, from the register block
  input  logic        abort,         // one word: the CTRL restart
  input  logic        force_on,
  input  logic        ready,
  input  logic [2:0]  cfg_s,         // settle words
  input  logic [3:0]  cfg_d,         // dwell (counted) words, 0 acts as 1
  input  logic signed [3:0] cfg_jf,  // first and last threshold step, -4..4 (beyond clamps)
  input  logic signed [3:0] cfg_jl,
  input  logic [5:0]  cfg_step,      // os codes a threshold step
  input  logic [4:0]  cfg_shf,       // first and last shift, 0..16 (beyond acts as 16)
  input  logic [4:0]  cfg_shl,
  input  logic [7:0]  addr,          // point to read
  input  logic signed [6:0] os_base, // the os code driven when the scan is off
  input  logic [4:0]  sh_base,       // the shift code driven when the scan is off
  input  logic [15:0] rx_data,
  input  logic        prbs_sync,
  input  logic [4:0]  word_err,      // prbs_chk: wrong bits in this word
  input  logic [4:0]  word_ref_tr,   // prbs_chk: transitions in this word's reference
  output logic        busy,          // the scan drives os and shift; the integral loop frozen
  output logic        running,       // busy, or storing the remaining points after a no-sync end
  output logic        hold,          // keep prbs_chk's sync
  output logic        resync,        // after a lost point: prbs_chk hunts at the centre codes
  output logic        rehunt,        // restart prbs_chk (the first re-sync word)
  output logic        done,
  output logic        aborted,
  output logic        cut,
  output logic        sync0,         // prbs_chk in sync at the start
  output logic [7:0]  lost,          // lost points since the start
  output logic signed [6:0] os,
  output logic [4:0]  shift,
  output logic [10:0] rdata          // [7:0] count, [8] flagged, [9] stored since the last start,
                                     // [10] lost
);
  localparam int NPTS = 153;
  localparam logic [4:0] CHECK_MAX = 5'd4;

  // ---- the range, clamped ----
  logic signed [3:0] jf, jl, jl_c;
  logic [4:0] shf, shl, shl_c;
  logic [3:0] dw;
  logic [4:0] n_pt;                  // S + D, the point's words
  assign jf      = clampj(cfg_jf);
  assign jl_c    = clampj(cfg_jl);
  assign jl      = (jl_c < jf) ? jf : jl_c;
  assign shf     = (cfg_shf > 5'd16) ? 5'd16 : cfg_shf;
  assign shl_c   = (cfg_shl > 5'd16) ? 5'd16 : cfg_shl;
  assign shl     = (shl_c < shf) ? shf : shl_c;
  assign dw      = (cfg_d == 4'd0) ? 4'd1 : cfg_d;
  assign n_pt    = {2'b00, cfg_s} + {1'b0, dw};

  function automatic logic signed [3:0] clampj(input logic signed [3:0] v);
    if (v > 4'sd4)  return 4'sd4;
    if (v < -4'sd4) return -4'sd4;
    return v;
  endfunction

  // ---- state ----
  logic        rsy;                  // after a lost point: hunting for sync (busy)
  logic        fill;                 // after a no-sync end: storing the remaining points
  logic        ctr;                  // the centre codes are driven (busy)
  logic [4:0]  wc;                   // word within the point, or within the re-sync
  logic signed [3:0] j;
  logic [4:0]  sh_q;                 // the point's shift
  logic signed [6:0] os_q;           // the point's os code
  logic [7:0]  n_done;               // points stored since the start (the next point's index)
  logic signed [6:0] os0;
  logic [4:0]  sh0;
  logic [3:0]  d_run;                // D of the scan that stored the map
  logic [7:0]  err_acc;
  logic signed [9:0] tr_acc;
  logic        flag;
  logic        d_last;               // rx_data[15] of the last word
  logic [7:0]  map_q [NPTS];

  // ---- this word ----
  logic [16:0] d_ext;
  logic [4:0]  rx_tr;
  logic        counted, chk_word, last_j, last_pt, stop, slipped, store;
  logic        flag_n;
  logic [7:0]  val;
  always_comb begin
    d_ext = {rx_data, d_last};
    rx_tr = '0;
    for (int k = 0; k < 16; k++) rx_tr = rx_tr + 5'(d_ext[k] ^ d_ext[k+1]);
    counted  = wc >= {2'b00, cfg_s} && wc < n_pt;
    chk_word = wc == n_pt + 5'd1;
    last_j   = j == jl;
    last_pt  = last_j && sh_q == shl;
    stop     = abort || (!force_on && !ready);
    flag_n   = flag || !prbs_sync;    // out of sync in a word of the point
    slipped  = prbs_sync && word_err > CHECK_MAX;
    store    = (busy && !rsy && chk_word && !stop) || fill;
    val      = fill ? 8'hff : slipped ? 8'hfe : (flag_n || tr_acc < 0) ? 8'hff : err_acc;
  end

  // ---- the next point's codes: clamp(os0 + j x step), os0 latched at the start ----
  logic signed [3:0] j_nx;
  logic signed [6:0] base;
  logic signed [10:0] os_sum;
  always_comb begin
    j_nx   = (!busy && !fill || last_j) ? jf : j + 4'sd1;
    base   = busy ? os0 : os_base;
    os_sum = 11'(base) + 11'(j_nx) * $signed({5'd0, cfg_step});
  end
  logic signed [6:0] os_nx;
  assign os_nx = (os_sum > 11'sd63) ? 7'sd63 : (os_sum < -11'sd63) ? -7'sd63 : os_sum[6:0];

  always_ff @(posedge wck or negedge rst_n) begin
    if (!rst_n) begin
      busy <= 1'b0; rsy <= 1'b0; fill <= 1'b0; ctr <= 1'b0;
      done <= 1'b0; aborted <= 1'b0; cut <= 1'b0; sync0 <= 1'b0; lost <= '0;
      os_q <= '0; sh_q <= 5'd8; wc <= '0; j <= '0; n_done <= '0; os0 <= '0; sh0 <= 5'd8;
      d_run <= 4'd1; err_acc <= '0; tr_acc <= '0; flag <= 1'b0; d_last <= 1'b0;
    end else begin
      d_last <= rx_data[15];
      if (busy) begin
        if (stop) begin
          busy <= 1'b0; rsy <= 1'b0; ctr <= 1'b0; aborted <= 1'b1;
        end else if (rsy) begin
          // hunting at the centre codes (the first word restarts the checker)
          if (wc != 5'd0 && prbs_sync) begin
            rsy <= 1'b0;
            if (last_pt) begin
              busy <= 1'b0; ctr <= 1'b0; done <= 1'b1;
            end else begin
              next_point();
            end
          end else if (wc == 5'd15) begin
            busy <= 1'b0; rsy <= 1'b0; ctr <= 1'b0;
            if (last_pt) aborted <= 1'b1;
            else begin
              fill <= 1'b1;
              next_point();
            end
          end else begin
            wc <= wc + 5'd1;
          end
        end else if (chk_word) begin
          n_done  <= n_done + 8'd1;
          err_acc <= '0; tr_acc <= '0; flag <= 1'b0;
          if (slipped) begin
            rsy  <= 1'b1; wc <= '0;
            lost <= lost + 8'd1;
          end else if (last_pt) begin
            busy <= 1'b0; ctr <= 1'b0; done <= 1'b1;
          end else begin
            next_point();
          end
        end else begin
          wc     <= wc + 5'd1;
          if (wc == n_pt - 5'd1) ctr <= 1'b1;
          flag   <= flag_n;
          if (counted) begin
            err_acc <= err_acc + {3'd0, word_err};
            tr_acc  <= tr_acc + $signed({4'd0, rx_tr, 1'b0}) - $signed({5'd0, word_ref_tr});
          end
        end
      end else if (fill) begin
        // the remaining points after a no-sync end, one a word, full scale and flagged
        n_done <= n_done + 8'd1;
        if (last_pt) begin
          fill <= 1'b0; aborted <= 1'b1;
        end else begin
          next_point();
        end
      end else if (start) begin
        done <= 1'b0;
        if (ready || force_on) begin
          busy    <= 1'b1; aborted <= 1'b0; ctr <= 1'b0;
          cut     <= jf != cfg_jf || jl != cfg_jl || shf != cfg_shf || shl != cfg_shl;
          sync0   <= prbs_sync;
          os0     <= os_base;
          sh0     <= sh_base;
          d_run   <= dw;
          n_done  <= '0; wc <= '0; lost <= '0;
          j       <= jf; sh_q <= shf; os_q <= os_nx;
          err_acc <= '0; tr_acc <= '0; flag <= 1'b0;
        end else begin
          aborted <= 1'b1;
        end
      end
    end
  end

  // the next point's j, shift and os code, its first word (busy or fill, not the last point)
  task automatic next_point();
    wc   <= '0;
    ctr  <= 1'b0;
    j    <= j_nx;
    os_q <= os_nx;
    if (last_j) sh_q <= sh_q + 5'd1;
  endtask

  assign running = busy || fill;
  assign hold    = busy && !rsy;
  assign resync  = rsy;
  assign rehunt  = rsy && wc == 5'd0;
  assign os      = ctr ? os0 : os_q;
  assign shift   = ctr ? sh0 : sh_q;

  // the map (no reset: a point not stored since the last start reads 0)
  always_ff @(posedge wck) begin
    if (store) map_q[n_done] <= val;
  end

  logic [7:0] m;
  logic       scanned, full;
  assign scanned = addr < n_done;
  assign m       = scanned ? map_q[addr] : 8'd0;
  assign full    = m[7:1] == 7'h7f;
  assign rdata   = {m == 8'hfe, scanned, full, full ? {d_run, 4'd0} : m};
endmodule
