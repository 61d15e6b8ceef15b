// Register block, on the word clock (one access a word). Writes take effect on the wck edge that
// samples reg_wr; reg_rdata shows the register at reg_addr (from flip-flops, no extra delay).
//
// Register map (16-bit registers, 6-bit address; unlisted addresses read 0):
//   0x00 CTRL      rw  [0] restart: write 1 to restart bring-up (reads 0)
//                      [1] pattern: 0 PRBS7, 1 PRBS31 (reset 0)
//                      [2] force: hold the sequencer (state FORCED); band, integ, os and shift
//                          come from FCODE and FOS
//                      [3] force_loop: with force, the integral loop runs, its accumulator
//                          loaded with FCODE's integ when force rises or FCODE is written
//                      [4] cnt_clear: write 1 to clear the PRBS error and bit counters and the
//                          vote counters (reads 0)
//                      [5] hold: while 1 those counters hold their counts, from the word edge
//                          that takes the write on, so that 0x10..0x17 read one instant (reset 0)
//                      [11:8] slip: the gearbox's bit slip, 0..15 (reset 0)
//   0x01 FCODE     rw  [4:0] forced band, [14:8] forced integ (reset band 0, integ 64)
//   0x02 FOS       rw  [7:0] forced os code, two's complement, -63..63 (beyond acts as +-63);
//                      [12:8] forced shift, 0..16 (larger acts as 16) (reset os 0, shift 8)
//   0x03 GAIN      rw  [3:0] integral gain: acc step 2^gain per vote, 2^16 a code (reset 11)
//   0x04 FWD       rw  write (with force only): [1:0] window 0 = 64, 1 = 256, 2 = 512 reference
//                      cycles, [15] start a measurement (it starts once the fwd is free);
//                      read: [10:0] the last fwd count (any measurement, the sequencer's too),
//                      [14] busy, [15] done: the measurement started here has its count
//   0x08 STATUS    ro  [3:0] state (rtl/sequencer.sv), [7:4] fault code, [8] ready, [9] fault,
//                      [10] PRBS sync, [11] force, [12] the last trim used the idle-input fallback,
//                      [13] the watchdog has held the word domain since the last power-on reset
//   0x09 CODES     ro  [4:0] band, [14:8] integ (as driven)
//   0x0A CODES2    ro  [7:0] os code, two's complement; [12:8] shift (as driven)
//   0x0B SEQ       ro  [7:0] re-acquisitions from READY, [15:8] band step in integ codes (L7)
//   0x0C RETRY     ro  retries used since the last READY (2 bits each): [1:0] BAND, [3:2] FINE,
//                      [5:4] LOCK, [7:6] REBAND, [9:8] TRIM, [11:10] SYNC
//   0x10 ERR_LO    ro  PRBS errors [15:0]   } held by CTRL[5]; the counters saturate at
//   0x11 ERR_HI    ro  PRBS errors [31:16]  } 2^32 - 1
//   0x12 BITS_LO   ro  PRBS bits compared in sync [15:0]
//   0x13 BITS_HI   ro  [31:16]
//   0x14 LATE_LO   ro  late votes [15:0]
//   0x15 LATE_HI   ro  [31:16]
//   0x16 EARLY_LO  ro  early votes [15:0]
//   0x17 EARLY_HI  ro  [31:16]
//   0x20 SCAN_CTRL rw  the margin scan (rtl/margin_scan.sv). Write: [0] start (write 1; the scan
//                      starts one word later if ready or CTRL force is on, else aborted is set),
//                      [3:1] settle words S, 0..7 (reset 1), [7:4] dwell words D, 1..15, 0 acts
//                      as 1 (reset 2). A point takes S + D + 2 words: its codes for S + D words,
//                      then the centre codes (the os and shift codes driven at the start) for 2;
//                      its words are counted a word behind its codes (S settle, D counted, a
//                      settle and a check word). The integral loop is frozen while the scan
//                      drives the codes. Read: [0] busy (from the write on, to the last point
//                      handed over to SCAN_DATA), [3:1] S, [7:4] D, [12] cut: the range scanned
//                      is not the one written (clamped, or a last below its first), [13] aborted
//                      (also: the PRBS sync not back within 16 words after a lost point), [14]
//                      done, [15] PRBS sync held at the start
//   0x21 SCAN_OS   rw  [3:0] j_first, [7:4] j_last, two's complement, -4..4 (larger magnitudes
//                      clamp); [13:8] os step 0..63; os = clamp(os0 + j x step, -63..63), os0 the
//                      os code driven at the start (reset j -2..2, step 16)
//   0x22 SCAN_SH   rw  [4:0] first shift, [12:8] last shift, 0..16 (larger acts as 16) (reset 0,
//                      16)
//   0x23 SCAN_POINT ro [7:0] the held point's index: (shift - first) x (j_last - j_first + 1) +
//                      (j - j_first); the scan hands the points over in this order
//   0x24 SCAN_DATA rw  read: the held point: [7:0] its count, min(errors, 255), or full scale
//                      16 x D when flagged; [8] flagged (full scale: out of PRBS sync, or
//                      received transitions fewer than half the reference's, or lost); [9] held:
//                      a point waits to be read; [10] lost: the check word after the point had
//                      more than 4 errors of 16 (the recovered clock slipped, lock or alignment
//                      lost at this point). Write (any value): release the held point, on the
//                      edge that takes the write. The scan holds one point: when its next
//                      point's check word comes before the release, it waits at the centre codes
//                      (the PRBS sync held; from the wait's fourth word the integral loop runs)
//                      and then takes that next point afresh. To read a map: read SCAN_DATA until
//                      [9] is set, read SCAN_POINT, write SCAN_DATA; the map is complete when
//                      SCAN_CTRL [0] reads 0 and SCAN_DATA [9] reads 0 after it. A start
//                      discards a point still held.
//   0x25 SCAN_LOST ro  [7:0] lost points since the last start
//                      While the scan runs, writes to 0x20..0x22 are ignored (a start too).
//   0x26..0x2F     reserved for the margin scan
module regs (
  input  logic        wck,
  input  logic        rst_n,
  input  logic        reg_wr,
  input  logic [5:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  // controls
  output logic        restart,       // one word
  output logic        pattern,
  output logic        force_on,
  output logic        force_loop,
  output logic        force_load,    // one word: load the accumulator with f_integ
  output logic        cnt_clear,     // one word
  output logic        cnt_hold,      // the counters hold (CTRL[5], from the write's own edge)
  output logic [3:0]  slip,
  output logic [4:0]  f_band,
  output logic [6:0]  f_integ,
  output logic signed [6:0] f_os,
  output logic [4:0]  f_shift,
  output logic [3:0]  gain,
  output logic        fwd_req,       // one word (force only)
  output logic [1:0]  fwd_sel,
  output logic        scan_start,    // one word
  output logic [2:0]  scan_s,
  output logic [3:0]  scan_d,
  output logic signed [3:0] scan_jf,
  output logic signed [3:0] scan_jl,
  output logic [5:0]  scan_step,
  output logic [4:0]  scan_shf,
  output logic [4:0]  scan_shl,
  output logic        scan_release,  // the held point read (SCAN_DATA written), this word
  // status in
  input  logic        fwd_busy,
  input  logic        fwd_done,
  input  logic [10:0] fwd_count,
  input  logic [3:0]  state,
  input  logic [3:0]  fault_code,
  input  logic        ready,
  input  logic        fault,
  input  logic        prbs_sync,
  input  logic        trim_idle,
  input  logic        wd_seen,
  input  logic [4:0]  band,
  input  logic [6:0]  integ,
  input  logic signed [6:0] os,
  input  logic [4:0]  shift,
  input  logic [7:0]  reacq,
  input  logic [7:0]  band_step,
  input  logic [11:0] retries,
  input  logic [31:0] errors,
  input  logic [31:0] bits,
  input  logic [31:0] late_total,
  input  logic [31:0] early_total,
  input  logic [3:0]  counts_full,   // errors, bits, late, early: past 2^32 - 1, read saturated
  input  logic        scan_busy,
  input  logic        scan_done,
  input  logic        scan_aborted,
  input  logic        scan_cut,
  input  logic        scan_sync0,
  input  logic [7:0]  scan_lost,
  input  logic [7:0]  scan_index,
  input  logic [10:0] scan_rdata
);
  logic        fwd_new, fwd_pend, fwd_mine;
  logic [10:0] fwd_last;
  logic        hold_q;

  logic wr_ctrl, wr_fcode, wr_fos, wr_gain, wr_fwd, scan_free;
  assign wr_ctrl  = reg_wr && reg_addr == 6'h00;
  assign wr_fcode = reg_wr && reg_addr == 6'h01;
  assign wr_fos   = reg_wr && reg_addr == 6'h02;
  assign wr_gain  = reg_wr && reg_addr == 6'h03;
  assign wr_fwd   = reg_wr && reg_addr == 6'h04;
  assign scan_free = !scan_busy && !scan_start;
  assign scan_release = reg_wr && reg_addr == 6'h24;
  assign cnt_hold     = wr_ctrl ? reg_wdata[5] : hold_q;

  always_ff @(posedge wck or negedge rst_n) begin
    if (!rst_n) begin
      restart <= 1'b0; pattern <= 1'b0; force_on <= 1'b0; force_loop <= 1'b0;
      force_load <= 1'b0; cnt_clear <= 1'b0; slip <= '0;
      f_band <= '0; f_integ <= 7'd64; f_os <= '0; f_shift <= 5'd8; gain <= 4'd11;
      fwd_req <= 1'b0; fwd_sel <= '0; fwd_new <= 1'b0; fwd_last <= '0;
      fwd_pend <= 1'b0; fwd_mine <= 1'b0;
      hold_q <= 1'b0;
      scan_start <= 1'b0; scan_s <= 3'd1; scan_d <= 4'd2; scan_jf <= -4'sd2; scan_jl <= 4'sd2;
      scan_step <= 6'd16; scan_shf <= 5'd0; scan_shl <= 5'd16;
    end else begin
      scan_start <= 1'b0;
      if (reg_wr && scan_free) begin
        if (reg_addr == 6'h20) begin
          scan_start <= reg_wdata[0];
          scan_s     <= reg_wdata[3:1];
          scan_d     <= reg_wdata[7:4];
        end
        if (reg_addr == 6'h21) begin
          scan_jf   <= reg_wdata[3:0];
          scan_jl   <= reg_wdata[7:4];
          scan_step <= reg_wdata[13:8];
        end
        if (reg_addr == 6'h22) begin
          scan_shf <= reg_wdata[4:0];
          scan_shl <= reg_wdata[12:8];
        end
      end
      restart    <= wr_ctrl && reg_wdata[0];
      cnt_clear  <= wr_ctrl && reg_wdata[4];
      fwd_req    <= 1'b0;
      force_load <= (wr_ctrl && reg_wdata[2] && !force_on) || (wr_fcode && force_on);
      if (wr_ctrl) begin
        pattern    <= reg_wdata[1];
        force_on   <= reg_wdata[2];
        force_loop <= reg_wdata[3];
        slip       <= reg_wdata[11:8];
        hold_q     <= reg_wdata[5];
      end
      if (wr_fcode) begin
        f_band  <= reg_wdata[4:0];
        f_integ <= reg_wdata[14:8];
      end
      if (wr_fos) begin
        f_os    <= clamp63($signed(reg_wdata[7:0]));
        f_shift <= (reg_wdata[12:8] > 5'd16) ? 5'd16 : reg_wdata[12:8];
      end
      if (wr_gain) gain <= reg_wdata[3:0];
      // a start waits until the fwd is free (it may be finishing the sequencer's count)
      if (wr_fwd) begin
        fwd_sel <= reg_wdata[1:0];
        if (reg_wdata[15] && force_on) begin
          fwd_new  <= 1'b0;
          fwd_pend <= 1'b1;
          fwd_mine <= 1'b0;
        end
      end else if (fwd_pend && !fwd_busy && !fwd_req) begin
        fwd_req  <= 1'b1;
        fwd_pend <= 1'b0;
        fwd_mine <= 1'b1;
      end else if (fwd_done && fwd_mine) begin
        fwd_new  <= 1'b1;
        fwd_mine <= 1'b0;
      end
      if (fwd_done) fwd_last <= fwd_count;
    end
  end

  function automatic logic signed [6:0] clamp63(input logic signed [7:0] v);
    if (v > 8'sd63)  return 7'sd63;
    if (v < -8'sd63) return -7'sd63;
    return v[6:0];
  endfunction

  // the read: a register of each group of eight by the address's low bits, then the group
  logic [15:0] r00, r01, r02, r03, r04, r08, r09, r0a, r0b, r0c, r20, r21, r22, r23, r24, r25;
  logic [15:0] rd_g0, rd_g1, rd_g2, rd_g4;
  always_comb begin
    r00 = {4'd0, slip, 2'd0, hold_q, 1'b0, force_loop, force_on, pattern, 1'b0};
    r01 = {1'b0, f_integ, 3'd0, f_band};
    r02 = {3'd0, f_shift, f_os[6], f_os};
    r03 = {12'd0, gain};
    r04 = {fwd_new, fwd_busy, 3'd0, fwd_last};
    r08 = {2'd0, wd_seen, trim_idle, force_on, prbs_sync, fault, ready, fault_code, state};
    r09 = {1'b0, integ, 3'd0, band};
    r0a = {3'd0, shift, os[6], os};
    r0b = {band_step, reacq};
    r0c = {4'd0, retries};
    r20 = {scan_sync0, scan_done & ~scan_start, scan_aborted & ~scan_start, scan_cut,
           4'd0, scan_d, scan_s, scan_busy | scan_start};
    r21 = {2'd0, scan_step, scan_jl, scan_jf};
    r22 = {3'd0, scan_shl, 3'd0, scan_shf};
    r23 = {8'd0, scan_index};
    r24 = {5'd0, scan_rdata};
    r25 = {8'd0, scan_lost};
    rd_g0 = reg_addr[2] ? (reg_addr[1:0] == 2'd0 ? r04 : 16'd0)
          : reg_addr[1] ? (reg_addr[0] ? r03 : r02) : (reg_addr[0] ? r01 : r00);
    rd_g1 = reg_addr[2] ? (reg_addr[1:0] == 2'd0 ? r0c : 16'd0)
          : reg_addr[1] ? (reg_addr[0] ? r0b : r0a) : (reg_addr[0] ? r09 : r08);
    // a counter past 2^32 - 1 reads 2^32 - 1
    rd_g2 = reg_addr[2] ? (reg_addr[1] ? (reg_addr[0] ? early_total[31:16] : early_total[15:0])
                                       : (reg_addr[0] ? late_total[31:16] : late_total[15:0]))
                        : (reg_addr[1] ? (reg_addr[0] ? bits[31:16] : bits[15:0])
                                       : (reg_addr[0] ? errors[31:16] : errors[15:0]));
    rd_g2 = rd_g2 | {16{counts_full[reg_addr[2:1]]}};
    rd_g4 = reg_addr[2] ? (reg_addr[1] ? 16'd0 : (reg_addr[0] ? r25 : r24))
          : reg_addr[1] ? (reg_addr[0] ? r23 : r22) : (reg_addr[0] ? r21 : r20);
    reg_rdata = reg_addr[5] ? ((reg_addr[4:3] == 2'd0) ? rd_g4 : 16'd0)
              : reg_addr[4] ? ((reg_addr[3] == 1'b0) ? rd_g2 : 16'd0)
              : reg_addr[3] ? rd_g1 : rd_g0;
  end
endmodule
