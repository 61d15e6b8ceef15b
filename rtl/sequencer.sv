// Bring-up sequencer
module sequencer
  import bits_pkg::ones16;
  #(
  parameter int RETRIES = 3
) (
  input  logic        wck,
  input  logic        rst_n,
  input  logic        restart,       // from the register block (one word)
  input  logic        force_hold,    // forced codes: hold in FORCED
  // fwd
  input  logic        fwd_busy,
  input  logic        fwd_done,
  input  logic [10:0] fwd_count,
  output logic        fwd_req,
  output logic [1:0]  fwd_sel,
  // loop and data
  input  logic [6:0]  integ,         // the accumulator's code
  input  logic [15:0] rx_data,
  input  logic [15:0] rx_edge,
  input  logic [4:0]  w_late,        // this word's late votes (integ_acc)
  input  logic [4:0]  w_trans,       // this word's transitions (integ_acc)
  input  logic        prbs_sync,
  output logic        acc_load,
  output logic [6:0]  acc_val,
  output logic        loop_en,
  output logic        prbs_restart,
  output logic        prbs_clear,
  // codes and status
  output logic [4:0]  band,
  output logic signed [6:0] os,      // -63..63
  output logic [3:0]  state,
  output logic        ready,
  output logic        fault,
  output logic [3:0]  fault_code,
  output logic [7:0]  reacq,         // re-acquisitions from READY (saturating)
  output logic        trim_idle,     // the last trim used the idle-input fallback
  output logic [7:0]  band_step,     // S, the band step in integ codes
  output logic [11:0] retries        // retries used: SYNC, TRIM, REBAND, LOCK, FINE, BAND (2 bits each)
);
  typedef enum logic [3:0] {
    S_RESET = 4'd0, S_BAND = 4'd1, S_BRACKET = 4'd2, S_FINE = 4'd3, S_CHECK = 4'd4,
    S_LOCK = 4'd5, S_REBAND = 4'd6, S_TRIM = 4'd7, S_SYNC = 4'd8, S_READY = 4'd9,
    S_FAULT = 4'd10, S_FORCED = 4'd11
  } st_t;

  localparam logic [10:0] MEAS_TO   = 11'd2047;
  // Take the first band step from the bands' design ratio of 2 %, in 256-cycle counts times 127
  // codes: 0.02 x 256 x 127.
  localparam logic [15:0] STEP_X    = 16'd650;
  // Start integ this far inside an end whose count reads 256 +- 1 (pulled onto the target): the
  // proportional path's pull reaches ~22 codes, and LOCK's integral loop finds the code.
  localparam logic [6:0]  PULL_CODES = 7'd16;
  // Call LOCK settled only with |late - early| <= NET_MAX over a 64-word block: the proportional
  // path then carries less than ~0.15 % of frequency error (0.025 UI a vote over 1024 UI).
  localparam logic signed [11:0] NET_MAX = 12'sd64;
  // Let the data ones decide a trim step beyond 256 +- DENS_TOL of a block's 512 bits (+-9 %):
  // there the offset closes part of the eye. PRBS7 gives 256..260 a block, PRBS31 ~256 +- 11.
  localparam logic [9:0] DENS_TOL = 10'd48;
  localparam logic [10:0] LOCK_TO   = 11'd1024;
  localparam logic [10:0] REBAND_TO = 11'd256;
  localparam logic [10:0] SYNC_TO   = 11'd512;

  st_t         st;
  logic [3:0]  ph;                   // phase within a state
  logic [10:0] tmr;                  // words since the state, measurement or move began
  logic [1:0]  r_band, r_fine, r_lock, r_reband, r_trim, r_sync;   // retries used

  // measurements and arithmetic
  // BRACKET's two counts share FINE's registers; each state writes them before it reads them.
  logic [10:0] c0;                   // FINE: the count at integ 0 (256 cycles)
  logic        c127_pull, c127_low;  // FINE: the count at integ 127 reads 256 +- 1, below 256
  logic [10:0] c_hi, c_lo;           // BRACKET: the upper band's count; the count one band lower,
                                     // once walked up from it
  logic        have_lo;
  logic [10:0] den;                  // FINE: c127 - c0; BRACKET: c_lo
  assign c_hi = c0;
  assign c_lo = den;
  logic [2:0]  moves;                // bracket walks, CHECK corrections, REBAND moves
  logic [6:0]  iref;                 // integ at the start of a LOCK block
  logic [1:0]  blocks;
  logic        div_start, div_load;
  logic [15:0] div_n, div_q;
  logic [11:0] div_d;
  logic        div_done;
  logic        neg;                  // CHECK: the correction lowers integ

  divider u_div (.wck(wck), .rst_n(rst_n), .load(div_load), .n(div_n), .d(div_d),
                 .start(div_start), .done(div_done), .q(div_q));

  // trim statistics of this word
  logic        d_last, e_last;
  logic [16:0] d_ext;
  logic [15:0] e_ext;
  logic [4:0]  w_eones, w_dones;
  always_comb begin
    d_ext   = {rx_data, d_last};
    e_ext   = {rx_edge[14:0], e_last};
    w_dones = ones16(rx_data);
    w_eones = ones16((d_ext[16:1] ^ d_ext[15:0]) & e_ext);
  end
  logic signed [11:0] net;           // LOCK: late minus early votes over the block
  logic [5:0]  os_step;
  logic [9:0]  t_trans, t_eones, t_dones;
  logic [5:0]  wcount;               // words into a LOCK block, a trim block or a settling wait:
  assign wcount = tmr[5:0];          // these states restart tmr with each block

  // helpers
  function automatic logic [6:0] clamp7(input logic signed [12:0] v);
    if (v < 0) return 7'd0;
    if (v > 127) return 7'd127;
    return v[6:0];
  endfunction

  logic signed [11:0] err512;        // 512 - c
  logic [10:0]        abs512;
  always_comb begin
    err512 = 12'sd512 - $signed({1'b0, fwd_count});
    abs512 = err512 < 0 ? 11'(-err512) : 11'(err512);
  end

  // divider operands, loaded on the edge that sets div_start
  // FINE ph 4: integ = (256 - c0) x 127 / (c127 - c0); FINE ph 6: S = STEP_X / (c127 - c0);
  // CHECK ph 1: (512 - c) x 127 / (2 (c127 - c0)), |512 - c| limited to 255; each rounded
  logic [8:0] m_in;
  logic [6:0] adj;                   // clamp7(base +- op): FINE's quotient, CHECK's, REBAND's moves
  logic signed [12:0] adj_base, adj_op;
  always_comb begin
    adj_base = (st == S_FINE) ? 13'sd0 : $signed({6'd0, integ});
    adj_op   = (st == S_REBAND) ? $signed({5'd0, band_step}) : $signed({1'b0, div_q[11:0]});
    adj      = clamp7(((st == S_CHECK) ? neg : (st == S_REBAND && integ > 7'd64))
                      ? adj_base - adj_op : adj_base + adj_op);
    m_in     = (st == S_CHECK) ? ((abs512 > 11'd255) ? 9'd255 : abs512[8:0]) : 9'(11'd256 - c0);
    div_n    = (st == S_FINE && ph == 4'd6) ? STEP_X + {6'd0, den[10:1]}
             : mul127(m_in) + ((st == S_CHECK) ? {5'd0, den} : {6'd0, den[10:1]});
    div_d    = (st == S_CHECK) ? {den, 1'b0} : {1'b0, den};
    div_load = !restart && !force_hold &&
               ((st == S_FINE && ph == 4'd4 && !(c0 >= 11'd255 && c0 <= 11'd257) &&
                 !c127_pull && c0 <= 11'd256 && !c127_low) ||
                (st == S_FINE && ph == 4'd6) ||
                (st == S_CHECK && ph == 4'd1 && fwd_done && abs512 > 11'd2 && moves != 3'd3));
  end


  // fail_class: the state whose retries a failure in state st uses
  function automatic st_t fail_class(input st_t s);
    unique case (s)
      S_BAND, S_BRACKET: return S_BAND;
      S_FINE, S_CHECK:   return S_FINE;
      S_LOCK:            return S_LOCK;
      S_REBAND:          return S_REBAND;
      S_TRIM:            return S_TRIM;
      default:           return S_SYNC;
    endcase
  endfunction

  always_ff @(posedge wck or negedge rst_n) begin
    // ways out of a state, applied once after its case; a failure overrides the others
    logic nf, tt, rq, fl;
    if (!rst_n) begin
      st <= S_RESET; ph <= '0; tmr <= '0;
      r_band <= '0; r_fine <= '0; r_lock <= '0; r_reband <= '0; r_trim <= '0; r_sync <= '0;
      have_lo <= 1'b0; c0 <= '0; c127_pull <= 1'b0; c127_low <= 1'b0; den <= '0;
      moves <= '0; iref <= '0; blocks <= '0; neg <= 1'b0; net <= '0;
      div_start <= 1'b0;
      d_last <= 1'b0; e_last <= 1'b0;
      os_step <= '0; t_trans <= '0; t_eones <= '0; t_dones <= '0;
      fwd_req <= 1'b0; fwd_sel <= 2'd0;
      acc_load <= 1'b0; acc_val <= 7'd64; loop_en <= 1'b0;
      prbs_restart <= 1'b0; prbs_clear <= 1'b0;
      band <= '0; os <= '0; ready <= 1'b0; fault <= 1'b0; fault_code <= '0;
      reacq <= '0; trim_idle <= 1'b0; band_step <= '0;
    end else begin
      d_last       <= rx_data[15];
      e_last       <= rx_edge[15];
      nf = 1'b0; tt = 1'b0; rq = 1'b0; fl = 1'b0;
      fwd_req      <= 1'b0;
      acc_load     <= 1'b0;
      div_start    <= 1'b0;
      prbs_restart <= 1'b0;
      prbs_clear   <= 1'b0;
      if (tmr != 11'h7ff) tmr <= tmr + 11'd1;

      if (restart) begin
        st <= S_RESET; ph <= '0;
        r_band <= '0; r_fine <= '0; r_lock <= '0; r_reband <= '0; r_trim <= '0; r_sync <= '0;
        fault <= 1'b0; fault_code <= '0; ready <= 1'b0; loop_en <= 1'b0;
      end else if (force_hold) begin
        if (st != S_FORCED) begin
          st <= S_FORCED; ph <= '0; ready <= 1'b0; loop_en <= 1'b0;
        end
      end else begin
        unique case (st)
          // reset or forced: start values, then the band search
          S_RESET, S_FORCED: begin
            band <= '0; os <= '0; loop_en <= 1'b0; ready <= 1'b0;
            acc_load <= 1'b1; acc_val <= 7'd64;
            if (st == S_FORCED) begin
              r_band <= '0; r_fine <= '0; r_lock <= '0; r_reband <= '0; r_trim <= '0;
              r_sync <= '0; fault <= 1'b0; fault_code <= '0;
            end
            st <= S_BAND; ph <= '0; tmr <= '0;
          end
          // coarse band search from band 0, on 64-cycle counts
          S_BAND: begin
            if (ph == 4'd0) begin
              if (!fwd_busy) begin
                fwd_req <= 1'b1; fwd_sel <= 2'd0; ph <= 4'd1; tmr <= '0;
              end
            end else if (fwd_done) begin
              if (fwd_count >= 11'd64) begin
                st <= S_BRACKET; ph <= '0; moves <= '0; tmr <= '0; have_lo <= 1'b0;
              end else if (band == 5'd31) begin
                // At the highest band integ may still reach the target (+4.3 % at the most,
                // ~2.8 counts of 64), so fail only beyond that.
                if (fwd_count < 11'd61) fl = 1'b1;    // more than 3 below 64
                else begin
                  st <= S_BRACKET; ph <= '0; moves <= '0; tmr <= '0; have_lo <= 1'b0;
                end
              end else begin
                band <= band_up(band, fwd_count);
                ph   <= '0;
              end
            end
            if (tmr == MEAS_TO) fl = 1'b1;
          end
          // bracket: ph 0/1 count at this band (c_hi), ph 2/3 one band lower (c_lo)
          S_BRACKET: begin
            case (ph)
              4'd0, 4'd2: if (!fwd_busy) begin
                fwd_req <= 1'b1; fwd_sel <= 2'd1; ph <= ph + 4'd1; tmr <= '0;
              end
              4'd1: if (fwd_done) begin
                c0 <= fwd_count;
                if (fwd_count < 11'd256) begin
                  den <= fwd_count; have_lo <= 1'b1;
                  if (band == 5'd31) begin
                    nf = 1'b1;     // no band above: keep 31
                  end else if (moves == 3'd4) begin
                    fl = 1'b1;
                  end else begin
                    band <= band + 5'd1; moves <= moves + 3'd1; ph <= 4'd0;
                  end
                end else if (band == 5'd0) begin
                  nf = 1'b1;       // no band below: keep 0
                end else if (have_lo) begin
                  // walked up from a band below the target: its count is known
                  // 256 - c_lo <= c - 256: the lower band is the nearer (or as near)
                  if (12'(c_lo) + 12'(fwd_count) >= 12'd512) band <= band - 5'd1;
                  nf = 1'b1;
                end else begin
                  band <= band - 5'd1; ph <= 4'd2;
                end
              end
              4'd3: if (fwd_done) begin
                if (fwd_count >= 11'd256) begin               // this band is above the target too
                  c0 <= fwd_count;
                  if (band == 5'd0) begin
                    nf = 1'b1;
                  end else if (moves == 3'd4) begin
                    fl = 1'b1;
                  end else begin
                    band <= band - 5'd1; moves <= moves + 3'd1; ph <= 4'd2;
                  end
                end else begin
                  // 256 - c > c_hi - 256: the upper band is the nearer
                  if (12'(c_hi) + 12'(fwd_count) < 12'd512) band <= band + 5'd1;
                  nf = 1'b1;
                end
              end
              default: ph <= '0;
            endcase
            if (tmr == MEAS_TO) fl = 1'b1;
          end
          // fine frequency: ph 0/1 c0 at integ 0, ph 2/3 c127 at integ 127 (256 cycles each),
          // ph 4/5 integ by division, ph 6/7 the band step S by division
          // The proportional path pulls an oscillator within ~1.5 % of the target onto it, so only
          // the counts at integ 0 and 127 (~4 % away) give the slope.
          S_FINE: begin
            case (ph)
              4'd0, 4'd2: if (!fwd_busy) begin
                fwd_req <= 1'b1; fwd_sel <= 2'd1; ph <= ph + 4'd1; tmr <= '0;
              end
              4'd1: if (fwd_done) begin
                c0 <= fwd_count; acc_load <= 1'b1; acc_val <= 7'd127; ph <= 4'd2;
              end
              4'd3: if (fwd_done) begin
                if (fwd_count <= c0 + 11'd2) begin
                  fl = 1'b1;                   // integ does not move the frequency
                end else begin
                  den <= fwd_count - c0;
                  c127_pull <= fwd_count >= 11'd255 && fwd_count <= 11'd257;
                  c127_low  <= fwd_count < 11'd256;
                  ph  <= 4'd4;
                end
              end
              4'd4: begin
                if (c0 >= 11'd255 && c0 <= 11'd257) begin
                  acc_load <= 1'b1; acc_val <= PULL_CODES; ph <= 4'd6;            // c0 pulled
                end else if (c127_pull) begin
                  acc_load <= 1'b1; acc_val <= 7'd127 - PULL_CODES; ph <= 4'd6;   // c127 pulled
                end else if (c0 > 11'd256) begin
                  acc_load <= 1'b1; acc_val <= 7'd0; ph <= 4'd6;
                end else if (c127_low) begin
                  acc_load <= 1'b1; acc_val <= 7'd127; ph <= 4'd6;
                end else begin
                  div_start <= 1'b1;
                  ph <= 4'd5;
                end
              end
              4'd5: if (div_done) begin
                acc_load <= 1'b1; acc_val <= adj; ph <= 4'd6;
              end
              4'd6: begin
                div_start <= 1'b1;
                ph <= 4'd7;
              end
              4'd7: if (div_done) begin
                band_step <= (div_q > 16'd127) ? 8'd127 : div_q[7:0];
                st <= S_CHECK; ph <= '0; moves <= '0; tmr <= '0;
              end
              default: ph <= '0;
            endcase
            if (tmr == MEAS_TO) fl = 1'b1;
          end
          // frequency check: ph 0/1 count on 512, ph 2 correction by division
          S_CHECK: begin
            case (ph)
              4'd0: if (!fwd_busy) begin
                fwd_req <= 1'b1; fwd_sel <= 2'd2; ph <= 4'd1; tmr <= '0;
              end
              4'd1: if (fwd_done) begin
                if (abs512 <= 11'd2) begin
                  st <= S_LOCK; ph <= '0; tmr <= '0; blocks <= '0;
                  loop_en <= 1'b1; iref <= integ; net <= '0;
                end else if (moves == 3'd3) begin
                  fl = 1'b1;
                end else begin
                  moves <= moves + 3'd1;
                  div_start <= 1'b1;
                  neg   <= (err512 < 0);
                  ph <= 4'd2;
                end
              end
              4'd2: if (div_done) begin
                acc_load <= 1'b1;
                acc_val  <= adj;
                ph <= 4'd0;
              end
              default: ph <= '0;
            endcase
            if (tmr == MEAS_TO) fl = 1'b1;
          end
          // lock, judged on 64-word blocks
          // The first block holds the loop's closing, so the second is the first that can settle.
          S_LOCK: begin
            net    <= net + $signed({6'd0, w_late, 1'b0}) - $signed({7'd0, w_trans});
            if (integ <= 7'd1 || integ >= 7'd126) begin
              fl = 1'b1;
            end else if (tmr == LOCK_TO) begin
              fl = 1'b1;
            end else if (wcount == 6'd63) begin
              iref <= integ;
              net  <= '0;
              blocks <= 2'd1;
              if (blocks != 2'd0 && absdiff7(integ, iref) <= 7'd2 &&
                  net >= -NET_MAX && net <= NET_MAX) begin
                st <= S_REBAND; ph <= '0; moves <= '0; tmr <= '0;
              end
            end
          end
          // re-band: ph 0 decide; ph 1 settle 128 words after a move, keep it if integ sits nearer
          // the centre and take S from the two settled codes; ph 2 move back, settle 64 words
          S_REBAND: begin
            if (ph == 4'd0) begin
              if (absdiff7(integ, 7'd64) <= band_step[7:1] || band_step == 8'd0) begin
                tt = 1'b1;
              end else if (moves == 3'd2 || (integ > 7'd64 ? band == 5'd31 : band == 5'd0)) begin
                fl = 1'b1;                   // no band left, or still off centre
              end else begin
                iref  <= integ;
                moves <= moves + 3'd1;
                acc_load <= 1'b1;
                if (integ > 7'd64) begin
                  band <= band + 5'd1;
                  acc_val <= adj;
                end else begin
                  band <= band - 5'd1;
                  acc_val <= adj;
                end
                ph <= 4'd1; blocks <= '0; tmr <= '0;
              end
            end else begin
                if (integ <= 7'd1 || integ >= 7'd126 || tmr == REBAND_TO) begin
                fl = 1'b1;
              end else if (wcount == 6'd63) begin
                blocks <= blocks + 2'd1;
                if (ph == 4'd2) begin
                  tt = 1'b1;                      // back at the code held before
                end else if (blocks == 2'd1) begin
                  if (absdiff7(integ, 7'd64) <= absdiff7(iref, 7'd64)) begin
                    if (absdiff7(integ, iref) > 7'd2) band_step <= {1'b0, absdiff7(integ, iref)};
                    ph <= 4'd0;
                  end else begin
                    band <= (iref > 7'd64) ? band - 5'd1 : band + 5'd1;
                    acc_load <= 1'b1; acc_val <= iref;
                    ph <= 4'd2; tmr <= '0;
                  end
                end
              end
            end
          end
          // offset trim: ph 0 settle 4 words after a code change, ph 1 a block of 32 words
          S_TRIM: begin
            if (ph == 4'd0) begin
              if (wcount == 6'd3) begin
                ph <= 4'd1; tmr <= '0;
                t_trans <= '0; t_eones <= '0; t_dones <= '0;
              end
            end else begin
              t_trans <= t_trans + 10'(w_trans);
              t_eones <= t_eones + 10'(w_eones);
              t_dones <= t_dones + 10'(w_dones);
              if (wcount == 6'd31) begin
                tmr <= '0; ph <= 4'd0;
                os <= trim_high(t_trans + 10'(w_trans), t_eones + 10'(w_eones),
                                t_dones + 10'(w_dones)) ? os - 7'(os_step) : os + 7'(os_step);
                if (t_trans + 10'(w_trans) < 10'd64) trim_idle <= 1'b1;
                os_step <= os_step >> 1;
                if (os_step == 6'd1) begin
                  if (trim_high(t_trans + 10'(w_trans), t_eones + 10'(w_eones),
                                t_dones + 10'(w_dones)) ? (os == -7'sd62) : (os == 7'sd62)) begin
                    fl = 1'b1;                 // every decision one way: out of range
                  end else begin
                    st <= S_SYNC; ph <= '0; tmr <= '0;
                    prbs_restart <= 1'b1; prbs_clear <= 1'b1;
                  end
                end
              end
            end
          end
          // SYNC and READY: watch the fwd (256-cycle counts) and integ's rails
          S_SYNC, S_READY: begin
            if (integ <= 7'd3 || integ >= 7'd124) begin
              rq = 1'b1;
            end else if (ph == 4'd1 && fwd_done && (fwd_count > 11'd260 || fwd_count < 11'd252)) begin
              rq = 1'b1;
            end else begin
              if (ph == 4'd0) begin
                if (!fwd_busy) begin
                  fwd_req <= 1'b1; fwd_sel <= 2'd1; ph <= 4'd1;
                end
              end else if (fwd_done) begin
                ph <= 4'd0;
              end
              if (st == S_SYNC) begin
                if (tmr > 11'd2 && prbs_sync) begin
                  st <= S_READY; ready <= 1'b1;
                  r_band <= '0; r_fine <= '0; r_lock <= '0; r_reband <= '0; r_trim <= '0;
                  r_sync <= '0;
                end else if (tmr == SYNC_TO) begin
                  fl = 1'b1;
                end
              end else if (!prbs_sync) begin
                st <= S_SYNC; ready <= 1'b0; tmr <= '0;
              end
            end
          end
          // fault: the codes hold until reset or restart
          S_FAULT: begin
            loop_en <= 1'b0;
          end
          default: st <= S_RESET;
        endcase
        if (nf) next_fine();
        if (tt) to_trim();
        if (rq) reacquire();
        if (fl) fail(fail_class(st));
      end
    end
  end

  // ---- the band search's coarse step ----
  // The step assumes ~2.1 % a band, and (64 - c) / 64 under-estimates ln(64 / c), so a step lands
  // at or below the target band, within the count's own +-2.
  function automatic logic [4:0] band_up(input logic [4:0] b, input logic [10:0] c);
    logic [7:0] d, s;
    d = 8'(11'd64 - c);                 // 1..64 here (c < 64)
    s = (d + d + d) >> 2;
    if (s == 8'd0) s = 8'd1;
    if ({3'd0, b} + s > 8'd31) return 5'd31;
    return b + s[4:0];
  endfunction

  function automatic logic [15:0] mul127(input logic [8:0] v);    // v <= 256 here
    return ({7'd0, v} << 7) - {7'd0, v};
  endfunction

  function automatic logic [6:0] absdiff7(input logic [6:0] a, input logic [6:0] b);
    return (a > b) ? a - b : b - a;
  endfunction

  // the offset reads positive: with too few transitions, more data ones than half (idle input);
  // with data ones more than DENS_TOL from half, that (the offset closes part of the eye); else
  // edge ones at more than half the transitions
  function automatic logic trim_high(input logic [9:0] tr, input logic [9:0] eo, input logic [9:0] dn);
    if (tr < 10'd64) return dn > 10'd256;
    if (dn > 10'd256 + DENS_TOL) return 1'b1;
    if (dn < 10'd256 - DENS_TOL) return 1'b0;
    return {1'b0, eo, 1'b0} > {2'b00, tr};
  endfunction

  // ---- a failure: retry (the state, or the one it restarts from) or FAULT ----
  task automatic fail(input st_t s);
    logic [1:0] used;
    st_t        back;
    unique case (s)
      S_BAND:   begin used = r_band;   back = S_BAND; end
      S_FINE:   begin used = r_fine;   back = S_FINE; end
      S_LOCK:   begin used = r_lock;   back = S_FINE; end
      S_REBAND: begin used = r_reband; back = S_BAND; end
      S_TRIM:   begin used = r_trim;   back = S_TRIM; end
      default:  begin used = r_sync;   back = S_SYNC; end
    endcase
    loop_en <= 1'b0;
    ready   <= 1'b0;
    ph      <= '0;
    tmr     <= '0;
    moves   <= '0;
    if (used == 2'(RETRIES)) begin
      st    <= S_FAULT;
      fault <= 1'b1;
      unique case (s)
        S_BAND:   fault_code <= 4'd1;
        S_FINE:   fault_code <= 4'd2;
        S_LOCK:   fault_code <= 4'd3;
        S_REBAND: fault_code <= 4'd4;
        S_TRIM:   fault_code <= 4'd5;
        default:  fault_code <= 4'd6;
      endcase
    end else begin
      unique case (s)
        S_BAND:   r_band   <= r_band + 2'd1;
        S_FINE:   r_fine   <= r_fine + 2'd1;
        S_LOCK:   r_lock   <= r_lock + 2'd1;
        S_REBAND: r_reband <= r_reband + 2'd1;
        S_TRIM:   r_trim   <= r_trim + 2'd1;
        default:  r_sync   <= r_sync + 2'd1;
      endcase
      st <= back;
      if (back == S_BAND) begin
        band <= '0; acc_load <= 1'b1; acc_val <= 7'd64;
      end else if (back == S_FINE) begin
        acc_load <= 1'b1; acc_val <= 7'd0;
      end else if (back == S_TRIM) begin
        os <= '0; os_step <= 6'd32; trim_idle <= 1'b0; loop_en <= 1'b1;
      end else begin
        prbs_restart <= 1'b1; prbs_clear <= 1'b1; loop_en <= 1'b1;
      end
    end
  endtask

  task automatic next_fine();
    st <= S_FINE; ph <= '0; tmr <= '0;
    acc_load <= 1'b1; acc_val <= 7'd0;
  endtask

  task automatic to_trim();
    st <= S_TRIM; ph <= '0; os <= '0; os_step <= 6'd32;
    trim_idle <= 1'b0; tmr <= '0;
  endtask

  task automatic reacquire();
    if (reacq != 8'hff) reacq <= reacq + 8'd1;
    st <= S_BAND; ph <= '0; tmr <= '0; ready <= 1'b0; loop_en <= 1'b0;
    band <= '0; acc_load <= 1'b1; acc_val <= 7'd64;
  endtask

  assign state   = st;
  assign retries = {r_sync, r_trim, r_reband, r_lock, r_fine, r_band};
endmodule
