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
//                      [5] snapshot: write 1 to copy those counters to 0x10..0x17 (reads 0)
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
//   0x10 ERR_LO    ro  PRBS errors [15:0]   } snapshot (CTRL[5]); the counters saturate at
//   0x11 ERR_HI    ro  PRBS errors [31:16]  } 2^32 - 1
//   0x12 BITS_LO   ro  PRBS bits compared in sync [15:0]
//   0x13 BITS_HI   ro  [31:16]
//   0x14 LATE_LO   ro  late votes [15:0]
//   0x15 LATE_HI   ro  [31:16]
//   0x16 EARLY_LO  ro  early votes [15:0]
//   0x17 EARLY_HI  ro  [31:16]
//   0x20..0x2F     reserved for the margin scan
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
  output logic [3:0]  slip,
  output logic [4:0]  f_band,
  output logic [6:0]  f_integ,
  output logic signed [6:0] f_os,
  output logic [4:0]  f_shift,
  output logic [3:0]  gain,
  output logic        fwd_req,       // one word (force only)
  output logic [1:0]  fwd_sel,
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
  input  logic [31:0] early_total
);
  logic        fwd_new, fwd_pend, fwd_mine;
  logic [10:0] fwd_last;
  logic [31:0] s_err, s_bits, s_late, s_early;

  logic wr_ctrl, wr_fcode, wr_fos, wr_gain, wr_fwd;
  assign wr_ctrl  = reg_wr && reg_addr == 6'h00;
  assign wr_fcode = reg_wr && reg_addr == 6'h01;
  assign wr_fos   = reg_wr && reg_addr == 6'h02;
  assign wr_gain  = reg_wr && reg_addr == 6'h03;
  assign wr_fwd   = reg_wr && reg_addr == 6'h04;

  always_ff @(posedge wck or negedge rst_n) begin
    if (!rst_n) begin
      restart <= 1'b0; pattern <= 1'b0; force_on <= 1'b0; force_loop <= 1'b0;
      force_load <= 1'b0; cnt_clear <= 1'b0; slip <= '0;
      f_band <= '0; f_integ <= 7'd64; f_os <= '0; f_shift <= 5'd8; gain <= 4'd11;
      fwd_req <= 1'b0; fwd_sel <= '0; fwd_new <= 1'b0; fwd_last <= '0;
      fwd_pend <= 1'b0; fwd_mine <= 1'b0;
      s_err <= '0; s_bits <= '0; s_late <= '0; s_early <= '0;
    end else begin
      restart    <= wr_ctrl && reg_wdata[0];
      cnt_clear  <= wr_ctrl && reg_wdata[4];
      fwd_req    <= 1'b0;
      force_load <= (wr_ctrl && reg_wdata[2] && !force_on) || (wr_fcode && force_on);
      if (wr_ctrl) begin
        pattern    <= reg_wdata[1];
        force_on   <= reg_wdata[2];
        force_loop <= reg_wdata[3];
        slip       <= reg_wdata[11:8];
        if (reg_wdata[5]) begin
          s_err <= errors; s_bits <= bits; s_late <= late_total; s_early <= early_total;
        end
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

  always_comb begin
    unique case (reg_addr)
      6'h00: reg_rdata = {4'd0, slip, 4'd0, force_loop, force_on, pattern, 1'b0};
      6'h01: reg_rdata = {1'b0, f_integ, 3'd0, f_band};
      6'h02: reg_rdata = {3'd0, f_shift, f_os[6], f_os};
      6'h03: reg_rdata = {12'd0, gain};
      6'h04: reg_rdata = {fwd_new, fwd_busy, 3'd0, fwd_last};
      6'h08: reg_rdata = {2'd0, wd_seen, trim_idle, force_on, prbs_sync, fault, ready, fault_code, state};
      6'h09: reg_rdata = {1'b0, integ, 3'd0, band};
      6'h0A: reg_rdata = {3'd0, shift, os[6], os};
      6'h0B: reg_rdata = {band_step, reacq};
      6'h0C: reg_rdata = {4'd0, retries};
      6'h10: reg_rdata = s_err[15:0];
      6'h11: reg_rdata = s_err[31:16];
      6'h12: reg_rdata = s_bits[15:0];
      6'h13: reg_rdata = s_bits[31:16];
      6'h14: reg_rdata = s_late[15:0];
      6'h15: reg_rdata = s_late[31:16];
      6'h16: reg_rdata = s_early[15:0];
      6'h17: reg_rdata = s_early[31:16];
      default: reg_rdata = 16'd0;
    endcase
  end
endmodule
