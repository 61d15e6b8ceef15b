// Margin scan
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
  input  logic        release_pt,    // one word: SCAN_DATA written, the held point read
  input  logic signed [6:0] os_base, // the os code driven when the scan is off
  input  logic [4:0]  sh_base,       // the shift code driven when the scan is off
  input  logic [4:0]  word_tr,       // transitions in rx_data over this word's 16 pairs
  input  logic        prbs_sync,
  input  logic [4:0]  word_err,      // prbs_chk: wrong bits in this word
  input  logic [4:0]  word_ref_tr,   // prbs_chk: transitions in this word's reference
  output logic        busy,          // the scan drives os and shift
  output logic        freeze,        // the integral loop frozen
  output logic        running,       // busy, or handing over the points left after a no-sync end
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
  output logic [7:0]  index,         // the held point's index
  output logic [10:0] rdata          // held point: [7:0] count, [8] flagged, [9] held, [10] lost
);
  // Call a point lost when its check word has more than CHECK_MAX errors of 16: a slipped clock
  // reads ~8, a centre point under stress 0-2.
  localparam logic [4:0] CHECK_MAX = 5'd4;

  // ---- the range, clamped ----
  logic signed [3:0] jf, jl, jl_c;
  logic [4:0] shf, shl, shl_c;
  logic [3:0] dw;
  logic [4:0] n_pt;                  // S + D, the words at the point's codes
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

  // ---- state: the codes ----
  logic        rsy;                  // after a lost point: hunting for sync
  logic        wt;                   // waiting for the host to release the held point
  logic        tail;                 // the last point's codes are over, its check word to come
  logic        fill;                 // after a no-sync end: handing over the remaining points
  logic        ctr;                  // the centre codes are driven
  logic [4:0]  wc;                   // word within the point's codes, the re-sync or the wait
  logic signed [3:0] j;
  logic [4:0]  sh_q;                 // the point's shift
  logic signed [6:0] os_q;           // the point's os code
  logic signed [6:0] os0;
  logic [4:0]  sh0;
  logic [3:0]  d_run;                // D of the scan that made the held point

  // ---- state: the count, a word behind the codes ----
  logic        a_in, a_cnt, a_chk;   // this word is the point's, a counted word, the check word
  logic [7:0]  err_acc;
  logic signed [9:0] tr_acc;
  logic        flag;                 // out of sync in a word of the point
  logic        lost_q;               // the result waiting in a wait is a lost point
  logic [7:0]  n_done;               // points handed over since the start (the next one's index)
  logic        handed;               // a point handed over since the start

  // ---- the held point ----
  // A count is at most 16 x 15 = 240, so 255 marks a flagged point and 254 a lost one.
  logic        h_v;
  logic [7:0]  h_val;

  // ---- this word ----
  logic        meas, c_cnt, c_chk, last_j, last_pt, stop, slipped, free, store_pt, store, r_lost;
  logic        flag_n;
  logic [7:0]  val;
  always_comb begin
    meas     = busy && !rsy && !wt && !tail;
    c_cnt    = meas && wc >= {2'b00, cfg_s} && wc < n_pt;
    c_chk    = meas && wc == n_pt + 5'd1;
    last_j   = j == jl;
    last_pt  = last_j && sh_q == shl;
    stop     = abort || (!force_on && !ready);
    flag_n   = flag || !prbs_sync;
    slipped  = prbs_sync && word_err > CHECK_MAX;
    free     = !h_v || release_pt;
    store_pt = busy && !stop && (a_chk || wt) && free;
    store    = store_pt || (fill && !abort && free);
    r_lost   = wt ? lost_q : slipped;
    // Read full scale also where tr_acc < 0: the received transitions fewer than half the
    // reference's, too few for the pattern.
    val      = fill ? 8'hff : r_lost ? 8'hfe :
               ((wt ? flag : flag_n) || tr_acc < 0) ? 8'hff : err_acc;
  end

  // ---- the next point's codes: clamp(os0 + j x step), os0 latched at the start ----
  // j stays within -4..4, so j x step is a choice of step's multiples up to 4
  logic signed [3:0] j_nx;
  logic signed [6:0] base;
  logic [2:0]  j_mag;
  logic [7:0]  prod;
  logic signed [9:0] os_sum;
  always_comb begin
    j_nx  = (!busy && !fill || last_j) ? jf : j + 4'sd1;
    base  = busy ? os0 : os_base;
    j_mag = j_nx[3] ? 3'(-j_nx) : j_nx[2:0];
    unique case (j_mag)
      3'd0:    prod = 8'd0;
      3'd1:    prod = {2'd0, cfg_step};
      3'd2:    prod = {1'b0, cfg_step, 1'b0};
      3'd3:    prod = {2'd0, cfg_step} + {1'b0, cfg_step, 1'b0};
      default: prod = {cfg_step, 2'b00};
    endcase
    os_sum = j_nx[3] ? 10'(base) - $signed({2'b00, prod}) : 10'(base) + $signed({2'b00, prod});
  end
  logic signed [6:0] os_nx;
  assign os_nx = (os_sum > 10'sd63) ? 7'sd63 : (os_sum < -10'sd63) ? -7'sd63 : os_sum[6:0];

  always_ff @(posedge wck or negedge rst_n) begin
    if (!rst_n) begin
      busy <= 1'b0; rsy <= 1'b0; wt <= 1'b0; tail <= 1'b0; fill <= 1'b0; ctr <= 1'b0;
      done <= 1'b0; aborted <= 1'b0; cut <= 1'b0; sync0 <= 1'b0; lost <= '0;
      os_q <= '0; sh_q <= 5'd8; wc <= '0; j <= '0; os0 <= '0; sh0 <= 5'd8; d_run <= 4'd1;
      a_in <= 1'b0; a_cnt <= 1'b0; a_chk <= 1'b0; err_acc <= '0; tr_acc <= '0; flag <= 1'b0;
      lost_q <= 1'b0; handed <= 1'b0; h_v <= 1'b0; h_val <= '0; index <= '0;
    end else begin
      // Count a word behind the codes: a code change reaches rx_data three word edges later,
      // through the slice's pipeline and the gearbox's stage.
      a_in  <= meas;
      a_cnt <= c_cnt;
      a_chk <= c_chk;
      if (a_in && !a_chk) flag <= flag_n;
      if (a_cnt) begin
        err_acc <= err_acc + {3'd0, word_err};
        tr_acc  <= tr_acc + $signed({4'd0, word_tr, 1'b0}) - $signed({5'd0, word_ref_tr});
      end

      // hand a point over, release the held one
      if (store) begin
        h_v    <= 1'b1;
        h_val  <= val;
        index  <= n_done;
        handed <= 1'b1;
        if (!fill && r_lost) lost <= lost + 8'd1;
      end else if (release_pt) begin
        h_v <= 1'b0;
      end

      if (busy) begin
        if (stop) begin
          busy <= 1'b0; rsy <= 1'b0; wt <= 1'b0; tail <= 1'b0; ctr <= 1'b0; aborted <= 1'b1;
          a_in <= 1'b0; a_cnt <= 1'b0; a_chk <= 1'b0;
        end else if (rsy) begin
          // hunting at the centre codes (the first word restarts the checker)
          if (wc != 5'd0 && prbs_sync) begin
            rsy <= 1'b0;
            if (tail) finish();
            else      restart_point();
          end else if (wc == 5'd15) begin
            busy <= 1'b0; rsy <= 1'b0; ctr <= 1'b0;
            if (tail) begin
              tail <= 1'b0; aborted <= 1'b1;
            end else begin
              fill <= 1'b1;          // the next point's j and shift are set already
            end
          end else begin
            wc <= wc + 5'd1;
          end
        end else if (wt || a_chk) begin
          // the check word's result: held now, or wait for the release
          if (!free) begin
            if (!wt) begin
              wt <= 1'b1; wc <= '0; ctr <= 1'b1; lost_q <= slipped; flag <= flag_n;
              a_in <= 1'b0; a_cnt <= 1'b0; a_chk <= 1'b0;
            end else if (wc != 5'd3) begin
              wc <= wc + 5'd1;
            end
          end else begin
            wt <= 1'b0; flag <= 1'b0; err_acc <= '0; tr_acc <= '0;
            if (r_lost) begin
              rsy <= 1'b1; wc <= '0; ctr <= 1'b1;
              a_in <= 1'b0; a_cnt <= 1'b0; a_chk <= 1'b0;
            end else if (tail) begin
              finish();
            end else if (wt) begin
              restart_point();
            end else begin
              code_step();           // the next point, under way since the last edge
            end
          end
        end else begin
          code_step();
        end
      end else if (fill) begin
        // the remaining points after a no-sync end, full scale and flagged, one a release
        if (abort) begin
          fill <= 1'b0;
        end else if (free) begin
          if (last_pt) begin
            fill <= 1'b0; aborted <= 1'b1;
          end else begin
            next_point();
          end
        end
      end else if (start) begin
        // start: latch the centre codes and drive the first point's
        done <= 1'b0;
        if (ready || force_on) begin
          busy    <= 1'b1; aborted <= 1'b0; ctr <= 1'b0; tail <= 1'b0;
          cut     <= jf != cfg_jf || jl != cfg_jl || shf != cfg_shf || shl != cfg_shl;
          sync0   <= prbs_sync;
          os0     <= os_base;
          sh0     <= sh_base;
          d_run   <= dw;
          handed  <= 1'b0; wc <= '0; lost <= '0; h_v <= 1'b0;
          j       <= jf; sh_q <= shf; os_q <= os_nx;
          err_acc <= '0; tr_acc <= '0; flag <= 1'b0;
        end else begin
          aborted <= 1'b1;
        end
      end
    end
  end

  // step the codes: the point's codes, its centre codes, then the next point or the tail
  task automatic code_step();
    if (meas) begin
      if (c_chk) begin
        if (last_pt) tail <= 1'b1;
        else         next_point();
      end else begin
        wc <= wc + 5'd1;
        if (wc == n_pt - 5'd1) ctr <= 1'b1;
      end
    end
  endtask

  // the next point's j, shift and os code, its first word
  task automatic next_point();
    wc   <= '0;
    ctr  <= 1'b0;
    j    <= j_nx;
    os_q <= os_nx;
    if (last_j) sh_q <= sh_q + 5'd1;
  endtask

  // the point whose codes a wait or a re-sync cut short, afresh from its first word
  task automatic restart_point();
    wc  <= '0;
    ctr <= 1'b0;
  endtask

  task automatic finish();
    busy <= 1'b0; tail <= 1'b0; ctr <= 1'b0; done <= 1'b1;
  endtask

  // outputs
  // Take the next point's index from the held one's, since every hand-over sets index to n_done.
  assign n_done  = handed ? index + 8'd1 : 8'd0;
  assign running = busy || fill;
  assign hold    = busy && !rsy;
  assign resync  = rsy;
  assign rehunt  = rsy && wc == 5'd0;
  // Freeze the integral loop while the scan drives the codes: the scan moves the samplers that the
  // votes use, and biased votes at the map's corners would pull the clock. From a wait's fourth
  // word the loop runs, so that a slow host cannot let the clock drift.
  assign freeze  = busy && !(wt && wc == 5'd3);
  assign os      = ctr ? os0 : os_q;
  assign shift   = ctr ? sh0 : sh_q;

  logic full;
  assign full  = h_val[7:1] == 7'h7f;
  assign rdata = {h_val == 8'hfe, h_v, full, full ? {d_run, 4'd0} : h_val};
endmodule
