// Thurlo logic, top
module thurlo_logic (
  input  logic        rst_n,
  input  logic        refclk,
  input  logic        ck133,
  input  logic [7:0]  dq,
  input  logic [7:0]  eq,
  input  logic        reg_wr,
  input  logic [5:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic        os_s,
  output logic [5:0]  os_m,
  output logic [4:0]  band,
  output logic [6:0]  integ,
  output logic [4:0]  shift,
  output logic        wck,
  output logic [15:0] rx_data,
  output logic [15:0] rx_edge,
  output logic        ready,
  output logic        fault,
  output logic [3:0]  fault_code,
  output logic [3:0]  state
);
  // ---- resets ----
  // Hold the word domain in reset also while the watchdog sees the word clock stopped.
  logic rst_r_n, rst_w_n, hold, held;
  rst_sync u_rst_r (.clk(refclk), .arst_n(rst_n), .rst_n(rst_r_n));
  rst_sync u_rst_w (.clk(wck), .arst_n(rst_n & ~hold), .rst_n(rst_w_n));

  // ---- CK133 ----
  logic [3:0] slip;
  gearbox u_gearbox (.ck133(ck133), .rst_n(rst_n), .dq(dq), .eq(eq), .slip(slip), .wck(wck),
                     .rx_data(rx_data), .rx_edge(rx_edge));

  // ---- refclk ----
  watchdog u_watchdog (.refclk(refclk), .rst_r_n(rst_r_n), .wck(wck), .rst_n(rst_n),
                       .hold(hold), .held(held));

  logic        fwd_req, fwd_busy, fwd_done;
  logic [1:0]  fwd_sel;
  logic [10:0] fwd_count;
  fwd u_fwd (.refclk(refclk), .rst_r_n(rst_r_n), .hold(hold), .wck(wck), .rst_w_n(rst_w_n),
             .req(fwd_req), .sel(fwd_sel), .busy(fwd_busy), .done(fwd_done), .count(fwd_count));

  // ---- word clock ----
  logic held_s1, held_s2;           // the watchdog's sticky flag, synchronised for the status
  always_ff @(posedge wck or negedge rst_w_n) begin
    if (!rst_w_n) begin
      held_s1 <= 1'b0;
      held_s2 <= 1'b0;
    end else begin
      held_s1 <= held;
      held_s2 <= held_s1;
    end
  end

  logic        restart, pattern, force_on, force_loop, force_load, cnt_clear, cnt_hold;
  logic [4:0]  f_band, f_shift;
  logic [6:0]  f_integ;
  logic signed [6:0] f_os;
  logic [3:0]  gain;
  logic        r_fwd_req;
  logic [1:0]  r_fwd_sel;

  logic        s_fwd_req, s_acc_load, s_loop_en, prbs_restart, prbs_clear, trim_idle;
  logic [1:0]  s_fwd_sel;
  logic [6:0]  s_acc_val;
  logic [4:0]  s_band;
  logic signed [6:0] s_os;
  logic [7:0]  reacq, band_step;
  logic [11:0] retries;

  logic        prbs_sync;
  logic [4:0]  word_err, word_ref_tr;
  logic [6:0]  acc_integ;            // the accumulator's code (integ outside reset)
  logic [31:0] errors, bits, late_total, early_total;
  logic        errors_full, bits_full, late_full, early_full;

  logic        scan_start, scan_busy, scan_freeze, scan_running, scan_hold, scan_resync;
  logic        scan_rehunt, scan_done, scan_aborted, scan_cut, scan_sync0, scan_release;
  logic [7:0]  scan_lost;
  logic [2:0]  scan_s;
  logic [3:0]  scan_d;
  logic signed [3:0] scan_jf, scan_jl;
  logic [5:0]  scan_step;
  logic [4:0]  scan_shf, scan_shl, scan_shift;
  logic [7:0]  scan_index;
  logic [10:0] scan_rdata;
  logic [4:0]  word_late, word_trans;
  logic signed [6:0] scan_os;

  // Show the sequencer the checker in sync while the scan re-syncs it after a lost point (at most
  // 16 words), so that READY holds.
  sequencer u_seq (
    .wck(wck), .rst_n(rst_w_n), .restart(restart), .force_hold(force_on),
    .fwd_busy(fwd_busy), .fwd_done(fwd_done), .fwd_count(fwd_count),
    .fwd_req(s_fwd_req), .fwd_sel(s_fwd_sel),
    .integ(acc_integ), .rx_data(rx_data), .rx_edge(rx_edge), .w_late(word_late),
    .w_trans(word_trans), .prbs_sync(prbs_sync | scan_resync),
    .acc_load(s_acc_load), .acc_val(s_acc_val), .loop_en(s_loop_en),
    .prbs_restart(prbs_restart), .prbs_clear(prbs_clear),
    .band(s_band), .os(s_os), .state(state), .ready(ready), .fault(fault),
    .fault_code(fault_code), .reacq(reacq), .trim_idle(trim_idle), .band_step(band_step),
    .retries(retries));

  integ_acc u_acc (
    .wck(wck), .rst_n(rst_w_n), .rx_data(rx_data), .rx_edge(rx_edge),
    .en((force_on ? force_loop : s_loop_en) && !scan_freeze), .gain(gain),
    .load(force_on ? force_load : s_acc_load), .load_val(force_on ? f_integ : s_acc_val),
    .cnt_clear(cnt_clear), .cnt_hold(cnt_hold), .integ(acc_integ), .word_late(word_late),
    .word_trans(word_trans), .late_total(late_total), .early_total(early_total),
    .late_full(late_full), .early_full(early_full));

  prbs_chk u_prbs (
    .wck(wck), .rst_n(rst_w_n), .rx_data(rx_data), .pattern(pattern),
    .restart(prbs_restart | scan_rehunt), .cnt_clear(cnt_clear | prbs_clear), .cnt_hold(cnt_hold),
    .hold(scan_hold), .sync(prbs_sync), .word_err(word_err), .word_ref_tr(word_ref_tr),
    .errors(errors), .bits(bits), .errors_full(errors_full), .bits_full(bits_full));

  margin_scan u_scan (
    .wck(wck), .rst_n(rst_w_n), .start(scan_start), .abort(restart), .force_on(force_on),
    .ready(ready), .cfg_s(scan_s), .cfg_d(scan_d), .cfg_jf(scan_jf), .cfg_jl(scan_jl),
    .cfg_step(scan_step), .cfg_shf(scan_shf), .cfg_shl(scan_shl), .release_pt(scan_release),
    .os_base(force_on ? f_os : s_os), .sh_base(force_on ? f_shift : 5'd8),
    .word_tr(word_trans), .prbs_sync(prbs_sync), .word_err(word_err), .word_ref_tr(word_ref_tr),
    .busy(scan_busy), .freeze(scan_freeze), .running(scan_running), .hold(scan_hold),
    .resync(scan_resync), .rehunt(scan_rehunt),
    .done(scan_done), .aborted(scan_aborted), .cut(scan_cut), .sync0(scan_sync0),
    .lost(scan_lost), .os(scan_os), .shift(scan_shift), .index(scan_index), .rdata(scan_rdata));

  // codes to the slice
  // Drive the start values by level while the word domain is in reset (power-on or the
  // watchdog's hold), not only once a word-clock edge has passed.
  logic signed [6:0] os_code;
  assign os_code = !rst_w_n ? 7'sd0 : scan_busy ? scan_os : force_on ? f_os : s_os;
  assign os_s    = os_code[6];
  assign os_m    = os_code[6] ? 6'(-os_code) : os_code[5:0];
  assign band    = !rst_w_n ? 5'd0 : force_on ? f_band : s_band;
  assign shift   = !rst_w_n ? 5'd8 : scan_busy ? scan_shift : force_on ? f_shift : 5'd8;
  assign integ   = !rst_w_n ? 7'd64 : acc_integ;
  assign fwd_req = force_on ? r_fwd_req : s_fwd_req;
  assign fwd_sel = force_on ? r_fwd_sel : s_fwd_sel;

  regs u_regs (
    .wck(wck), .rst_n(rst_w_n), .reg_wr(reg_wr), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata), .restart(restart), .pattern(pattern), .force_on(force_on),
    .force_loop(force_loop), .force_load(force_load), .cnt_clear(cnt_clear), .cnt_hold(cnt_hold),
    .slip(slip),
    .f_band(f_band), .f_integ(f_integ), .f_os(f_os), .f_shift(f_shift), .gain(gain),
    .fwd_req(r_fwd_req), .fwd_sel(r_fwd_sel), .scan_start(scan_start), .scan_s(scan_s),
    .scan_d(scan_d), .scan_jf(scan_jf), .scan_jl(scan_jl), .scan_step(scan_step),
    .scan_shf(scan_shf), .scan_shl(scan_shl), .scan_release(scan_release),
    .fwd_busy(fwd_busy), .fwd_done(fwd_done),
    .fwd_count(fwd_count), .state(state), .fault_code(fault_code), .ready(ready), .fault(fault),
    .prbs_sync(prbs_sync), .trim_idle(trim_idle), .wd_seen(held_s2), .band(band), .integ(integ),
    .os(os_code), .shift(shift), .reacq(reacq), .band_step(band_step), .retries(retries),
    .errors(errors), .bits(bits), .late_total(late_total), .early_total(early_total),
    .counts_full({early_full, late_full, bits_full, errors_full}),
    .scan_busy(scan_running), .scan_done(scan_done), .scan_aborted(scan_aborted),
    .scan_cut(scan_cut), .scan_sync0(scan_sync0), .scan_lost(scan_lost), .scan_index(scan_index),
    .scan_rdata(scan_rdata));
endmodule
