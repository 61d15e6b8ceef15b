// Register block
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
  output logic        cnt_hold,      // the counters hold (CTRL[5])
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
  // Hold the counters from the edge that takes the write, so that 0x10..0x17 read one instant.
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
      // margin scan settings, ignored while the scan runs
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

      // control and forced codes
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

      // Hold a measurement's start until the fwd is free: it may still be counting for the
      // sequencer.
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

  // read tree: a register of each group of eight, then the group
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
    // read a counter past 2^32 - 1 as 2^32 - 1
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
