// thurlo_model: the lane around the logic
//
//   refclk  = 66.40625 MHz x (1 + ppm 1e-6)
//   source  = PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1), seed 0x7F, an idle 0 before bit 0
//   t_n     = t_data + n UI + tj(n)                      bit n's edge middle
//   dt      = UI / steps_per_ui, rounded down to an even number of femtoseconds
//   m       = (min(t_d - x_prev, x_next - t_d) - aperture / 2) / UI    margin of the data sample at t_d,
//                                                        x_prev and x_next the la output's crossings
//   ber     = mean over the bits of Q(m / 0.01 UI), Q = 1/2 for m <= 0
`timescale 1ps/1fs
module thurlo_model;
  localparam int NSTEP = 4096;
  localparam real F_REF_MHZ = 66.40625;
  localparam real F_NOM_MHZ = 531.25;
  localparam real T_IDLE_PS = 24000.0, EDGE_PS = 120.0;       // the lane: idle input, source edge
  localparam int  N_SETTLE = 64, N_CHECK = 127, N_TAIL = 28;  // the lane's bits

  // ---------------- parameters -----------------------------------------------------------------
  real   pv [string][$];
  string mode = "bringup";
  int    pattern = 7;
  real   ppm = 0.0, amp = 1.0, offset_mv = 0.0, fshift_pct = 0.0;
  int    seed = 1;
  real   tmax_us = -1.0, lock_tmax_us = 60.0;
  string trace_fn = "", dump_fn = "";
  real   stall_a = -1.0, stall_b = -1.0;
  int    steps_per_ui = 32;
  real   sj_hz = 10e6, sj_uipp_opt = 0.0, rj_ui = 0.0;
  real   sj_step = 0.05;
  int    sj_steps = 12, sj_periods = 10;
  real   settle_us = 2.0;
  int    lane_band = 0, lane_integ = 64, lane_os = 0, lane_shift = 8;
  real   start_ui = 0.5;
  real   t0_c = 27.0, t1_c = 27.0, ramp_us = 0.0, dfdt_ppm_k = 0.0, tj_c;
  int    ramp_back = 0;
  int    scan_s = 1, scan_d = 2, scan_jf = -4, scan_jl = 4, scan_step = 15, scan_shf = 0, scan_shl = 16;

  real   ui_ps, dt_ps, h_dt_ps, temp_c;
  int    h_n;
  real   h_v [NSTEP];
  real   f_i0 [32], f_i64 [32], f_i127 [32];
  real   la_gain_db, la_bw_mhz, la_swing_v, la_delay_ps, la_lsb_mv, la_os0_mv, la_noise_mv;
  real   ff_clkq_ps, ff_aperture_ps, vote_df_pct, vote_latency_ps, vote_tau_ps, f_rest_ratio;
  real   shift_step_ps, quad_err_ui;
  bit    params_ok = 0;

  // ---------------- signals --------------------------------------------------------------------
  logic  tick = 0;
  logic  refclk = 0;
  real   t_data_ps = 1e30;       // middle of bit 0's edge
  int    tx_n = -1;
  logic  tx_bit = 0;
  real   sj_uipp = 0.0, t_sj_ps = 0.0;
  real   temp_now, temp_ratio;
  real   ft_t [$], ft_r [$];           // +ft: the measured F(T) / F(temp_c)
  logic  stall = 0;
  real   v_pad, la_out, t_cross, d_extra_ps, dfv, f_mhz, fs_mhz, t_i, t_q, t_d, t_e;
  int    n_cross, n_i, cyc_i, n_q, cyc_q, n_d, cyc_d, n_e, cyc_e, n_groups;
  logic  rise_i, rise_q, val_d, is180_d, val_e, is270_e;
  logic [3:0] ff;
  longint phi_int;
  logic  ck133;
  logic [7:0] dq, eq;
  int    fail_ch, fail_la, fail_pd, fail_vco, fail_dm;
  int    fails = 0;

  logic        rst_n = 1;         // driven low at 1 ps: the power-on reset's edge
  logic        reg_wr = 0;
  logic [5:0]  reg_addr = 0;
  logic [15:0] reg_wdata = 0, reg_rdata;
  logic        os_s_l, ready, fault, wck;
  logic [5:0]  os_m_l;
  logic [4:0]  band_l, shift_l;
  logic [6:0]  integ_l;
  logic [15:0] rx_data, rx_edge;
  logic [3:0]  fault_code, state;
  logic        os_s, forced = 0;
  logic [5:0]  os_m;
  logic [4:0]  band, shift;
  logic [6:0]  integ;

  assign os_s  = forced ? (lane_os < 0) : os_s_l;
  assign os_m  = forced ? 6'(lane_os < 0 ? -lane_os : lane_os) : os_m_l;
  assign band  = forced ? 5'(lane_band) : band_l;
  assign integ = forced ? 7'(lane_integ) : integ_l;
  assign shift = forced ? 5'(lane_shift) : shift_l;

  channel #(.NSTEP(NSTEP)) u_channel (
    .tick(tick), .dt_ps(dt_ps), .lookahead_ps(8.0 * dt_ps), .ui_ps(ui_ps), .h_dt_ps(h_dt_ps), .h_n(h_n), .h_v(h_v), .amp(amp),
    .t_data_ps(t_data_ps), .tx_n(tx_n), .tx_bit(tx_bit), .sj_hz(sj_hz), .sj_uipp(sj_uipp),
    .t_sj_ps(t_sj_ps), .rj_ui(rj_ui), .seed(seed), .v_pad(v_pad), .n_fail(fail_ch));

  la #(.NSTEP(NSTEP)) u_la (
    .tick(tick), .dt_ps(dt_ps), .lookahead_ps(8.0 * dt_ps), .gain_db(la_gain_db), .bw_mhz(la_bw_mhz), .swing_v(la_swing_v),
    .delay_ps(la_delay_ps), .lsb_mv(la_lsb_mv), .os0_mv(la_os0_mv), .noise_mv(la_noise_mv),
    .planted_mv(offset_mv), .h_dt_ps(h_dt_ps), .h_n(h_n), .h_v(h_v), .seed(seed + 7919),
    .os_s(os_s), .os_m(os_m), .v_pad(v_pad), .la_out(la_out), .n_cross(n_cross),
    .t_cross(t_cross), .d_extra_ps(d_extra_ps), .n_fail(fail_la));

  pd_cp u_pd_cp (
    .tick(tick), .dt_ps(dt_ps), .clkq_ps(ff_clkq_ps), .aperture_ps(ff_aperture_ps),
    .vote_df_pct(vote_df_pct), .vote_latency_ps(vote_latency_ps), .vote_tau_ps(vote_tau_ps),
    .la_out(la_out), .n_i(n_i), .t_i(t_i), .rise_i(rise_i), .cyc_i(cyc_i), .n_q(n_q), .t_q(t_q),
    .rise_q(rise_q), .cyc_q(cyc_q), .dfv(dfv), .n_d(n_d), .val_d(val_d), .is180_d(is180_d),
    .cyc_d(cyc_d), .t_d(t_d), .n_e(n_e), .val_e(val_e), .is270_e(is270_e), .cyc_e(cyc_e),
    .t_e(t_e), .ff(ff), .n_fail(fail_pd));

  vco u_vco (
    .tick(tick), .dt_ps(dt_ps), .ui_ps(ui_ps), .f_i0(f_i0), .f_i64(f_i64), .f_i127(f_i127),
    .rest_ratio(f_rest_ratio), .fshift_pct(fshift_pct), .temp_ratio(temp_ratio), .shift_step_ps(shift_step_ps), .quad_err_ui(quad_err_ui), .band(band),
    .integ(integ), .shift(shift), .stall(stall), .dfv(dfv), .f_mhz(f_mhz), .fs_mhz(fs_mhz), .n_i(n_i), .t_i(t_i),
    .rise_i(rise_i), .cyc_i(cyc_i), .n_q(n_q), .t_q(t_q), .rise_q(rise_q), .cyc_q(cyc_q),
    .phi_int(phi_int), .n_fail(fail_vco));

  demux u_demux (
    .tick(tick), .phi_int(phi_int), .n_d(n_d), .val_d(val_d), .is180_d(is180_d), .cyc_d(cyc_d),
    .n_e(n_e), .val_e(val_e), .is270_e(is270_e), .cyc_e(cyc_e), .ck133(ck133), .dq(dq), .eq(eq),
    .n_groups(n_groups), .n_fail(fail_dm));

  thurlo_logic u_logic (
    .rst_n(rst_n), .refclk(refclk), .ck133(ck133), .dq(dq), .eq(eq), .reg_wr(reg_wr),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata), .os_s(os_s_l),
    .os_m(os_m_l), .band(band_l), .integ(integ_l), .shift(shift_l), .wck(wck), .rx_data(rx_data),
    .rx_edge(rx_edge), .ready(ready), .fault(fault), .fault_code(fault_code), .state(state));

  task automatic fail(string what);
    fails++;
    $display("ASSERT FAIL thurlo_model.sv: %s", what);
  endtask

  // a lock-state check: a failure, except during the jtol sweep, where amplitudes beyond the
  // tolerance may legitimately unlock the loop (then an information line)
  bit sweeping = 0;
  task automatic check(string what);
    if (sweeping) $display("# jtol sweep: %s", what);
    else fail(what);
  endtask

  // ---------------- the parameter file ---------------------------------------------------------
  // +ft=T:R,T:R,...: the measured temperature points
  function automatic void parse_ft(string s);
    int a = 0;
    real tc, r;
    for (int k = 0; k <= s.len(); k++) begin
      if (k == s.len() || s[k] == ",") begin
        if ($sscanf(s.substr(a, k - 1), "%f:%f", tc, r) != 2 || r <= 0.0)
          $fatal(1, "thurlo_model: +ft item '%s' is not T:R", s.substr(a, k - 1));
        if (ft_t.size() > 0 && tc <= ft_t[ft_t.size() - 1])
          $fatal(1, "thurlo_model: +ft temperatures must ascend");
        ft_t.push_back(tc);
        ft_r.push_back(r);
        a = k + 1;
      end
    end
  endfunction

  // k_T = F(T) / F(temp_c): the measured points, linear between them, held beyond the ends; else
  // the straight line of dfdt_ppm_k
  function automatic real temp_k(real tc);
    if (ft_t.size() == 0) return 1.0 + dfdt_ppm_k * 1e-6 * (tc - temp_c);
    if (tc <= ft_t[0]) return ft_r[0];
    for (int k = 1; k < ft_t.size(); k++)
      if (tc <= ft_t[k])
        return ft_r[k - 1] + (ft_r[k] - ft_r[k - 1]) * (tc - ft_t[k - 1]) / (ft_t[k] - ft_t[k - 1]);
    return ft_r[ft_t.size() - 1];
  endfunction

  function automatic real p1(string name);
    return pv[name][0];
  endfunction

  task automatic read_params(string fn);
    int fd, cnt, c;
    string tok;
    real v;
    string one [$] = '{"temp_c", "vdd", "ui_ps", "pad_dt_ps", "la_gain_db", "la_bw_mhz",
      "la_swing_v", "la_delay_ps", "la_lsb_mv", "la_os0_mv", "la_noise_mv_rms", "ff_clkq_ps",
      "ff_aperture_ps", "vote_df_pct", "vote_latency_ps", "vote_tau_ps", "f_rest_ratio",
      "shift_step_ps", "quad_err_ui"};
    string tables [$] = '{"band_f_i0_mhz", "band_f_i64_mhz", "band_f_i127_mhz"};
    fd = $fopen(fn, "r");
    if (fd == 0) $fatal(1, "thurlo_model: cannot open the parameter file %s", fn);
    while ($fscanf(fd, "%s", tok) == 1) begin
      if (tok.substr(0, 0) == "#") begin
        c = $fgetc(fd);
        while (c != "\n" && c != -1) c = $fgetc(fd);
        continue;
      end
      if ($fscanf(fd, "%d", cnt) != 1 || cnt < 1) $fatal(1, "thurlo_model: %s: no count after %s", fn, tok);
      if (pv.exists(tok)) $fatal(1, "thurlo_model: %s: %s given twice", fn, tok);
      for (int i = 0; i < cnt; i++) begin
        if ($fscanf(fd, "%f", v) != 1) $fatal(1, "thurlo_model: %s: %s has fewer than %0d numbers", fn, tok, cnt);
        pv[tok].push_back(v);
      end
    end
    $fclose(fd);
    foreach (one[i]) begin
      if (!pv.exists(one[i])) $fatal(1, "thurlo_model: %s: %s is missing", fn, one[i]);
      if (pv[one[i]].size() != 1) $fatal(1, "thurlo_model: %s: %s needs 1 number", fn, one[i]);
    end
    foreach (tables[i]) begin
      if (!pv.exists(tables[i])) $fatal(1, "thurlo_model: %s: %s is missing", fn, tables[i]);
      if (pv[tables[i]].size() != 32) $fatal(1, "thurlo_model: %s: %s needs 32 numbers", fn, tables[i]);
    end
    if (!pv.exists("pad_step_v")) $fatal(1, "thurlo_model: %s: pad_step_v is missing", fn);
    h_n = pv["pad_step_v"].size();
    if (h_n < 2 || h_n > NSTEP) $fatal(1, "thurlo_model: %s: pad_step_v has %0d samples (2..%0d)", fn, h_n, NSTEP);
    for (int i = 0; i < h_n; i++) h_v[i] = pv["pad_step_v"][i];
    for (int b = 0; b < 32; b++) begin
      f_i0[b] = pv["band_f_i0_mhz"][b]; f_i64[b] = pv["band_f_i64_mhz"][b]; f_i127[b] = pv["band_f_i127_mhz"][b];
    end
    for (int b = 0; b < 32; b++) begin
      if (f_i0[b] < tab_lo) tab_lo = f_i0[b];
      if (f_i127[b] > tab_hi) tab_hi = f_i127[b];
    end
    temp_c = p1("temp_c"); ui_ps = p1("ui_ps"); h_dt_ps = p1("pad_dt_ps");
    la_gain_db = p1("la_gain_db"); la_bw_mhz = p1("la_bw_mhz"); la_swing_v = p1("la_swing_v");
    la_delay_ps = p1("la_delay_ps"); la_lsb_mv = p1("la_lsb_mv"); la_os0_mv = p1("la_os0_mv");
    la_noise_mv = p1("la_noise_mv_rms"); ff_clkq_ps = p1("ff_clkq_ps");
    ff_aperture_ps = p1("ff_aperture_ps"); vote_df_pct = p1("vote_df_pct");
    vote_latency_ps = p1("vote_latency_ps"); vote_tau_ps = p1("vote_tau_ps");
    f_rest_ratio = p1("f_rest_ratio"); shift_step_ps = p1("shift_step_ps"); quad_err_ui = p1("quad_err_ui");
    if (ui_ps <= 0.0 || h_dt_ps <= 0.0 || la_bw_mhz <= 0.0 || la_swing_v <= 0.0 || f_rest_ratio <= 0.0)
      $fatal(1, "thurlo_model: %s: ui_ps, pad_dt_ps, la_bw_mhz, la_swing_v and f_rest_ratio must be positive", fn);
  endtask

  // ---------------- the source: PRBS as model/prbs.py --------------------------------------------
  int unsigned prbs_state = 32'h7F;
  function automatic logic prbs_next();
    logic b;
    if (pattern == 7) begin
      b = prbs_state[6] ^ prbs_state[5];
      prbs_state = ((prbs_state << 1) | 32'(b)) & 32'h7F;
    end else begin
      b = prbs_state[30] ^ prbs_state[27];
      prbs_state = ((prbs_state << 1) | 32'(b)) & 32'h7FFF_FFFF;
    end
    return b;
  endfunction

  // ---------------- bookkeeping shared by the modes ----------------------------------------------
  logic tx [$];                   // transmitted bits, by index n
  logic rx [$];                   // decided data bits, in order
  real  rx_t [$];                 // their sampling instants (ps)
  int   lead_bits = 4;            // a bit is offered this many UI before its nominal time
  longint k = 0;
  real  t_now = 0.0;
  int   last_nd = 0, last_ncross = 0, last_nq = 0, last_ne = 0;
  logic ex [$];                   // decided edge bits, in order
  int   d_first = -1, e_first = -1;  // half-cycle (2 cyc + 0/1) of the first data and edge decision
  real  xings [$];                // recent la output zero crossings (ps)
  typedef struct { real te; real prev; } pend_t;
  pend_t mpend [$];               // data samples waiting for their next crossing
  bit   measuring = 0;            // margins and errors are being collected
  real  meas_t0 = 0.0, meas_t1 = 0.0;
  int   lat = 0;                  // received index s = transmitted index n + lat
  bit   lat_ok = 0;
  longint n_bits = 0, n_err = 0;
  real  ber_sum = 0.0, m_min = 1e30;
  real  q_list [$];               // Q-clock crossings (lane dump)
  real  ready_t = -1.0;
  bit   ready_prev = 0, rail_bad = 0, fault_prev = 0, range_bad = 0, ready_lost = 0;
  real  tab_lo = 1e30, tab_hi = 0.0;  // the measured table's range, times f_rest_ratio and fshift
  int   fd_trace = 0, fd_dump = 0;
  logic [31:0] trace_prev = '1;

  // Gaussian tail Q(x) = erfc(x / sqrt 2) / 2; erfc after Numerical Recipes (erfcc, relative error
  // under 1.2e-7 everywhere)
  function automatic real q_tail(real x);
    real z, t, r;
    z = ((x < 0.0) ? -x : x) / $sqrt(2.0);
    t = 1.0 / (1.0 + 0.5 * z);
    r = t * $exp(-z * z - 1.26551223 + t * (1.00002368 + t * (0.37409196 + t * (0.09678418 +
        t * (-0.18628806 + t * (0.27886807 + t * (-1.13520398 + t * (1.48851587 +
        t * (-0.82215223 + t * 0.17087277)))))))));
    return 0.5 * ((x >= 0.0) ? r : 2.0 - r);
  endfunction

  // the latency that fits the last nwin decided bits best, searched over the last 60 transmitted
  function automatic bit align(int nwin);
    int best = -1, best_l = 0, s_end, n_hi, miss;
    s_end = rx.size() - 1;
    n_hi = tx.size() - 1;
    if (s_end < nwin || n_hi < 60 + nwin) return 0;
    for (int n_end = n_hi - 60; n_end <= n_hi; n_end++) begin
      miss = 0;
      for (int i = 0; i < nwin; i++) if (rx[s_end - i] != tx[n_end - i]) miss++;
      if (best < 0 || miss < best) begin best = miss; best_l = s_end - n_end; end
    end
    lat = best_l;
    return 1;
  endfunction

  function automatic void take_margin(real te, real prev, real next);
    real m;
    m = (te - prev < next - te) ? te - prev : next - te;
    m = (m - ff_aperture_ps / 2.0) / ui_ps;
    if (m < m_min) m_min = m;
    ber_sum += (m <= 0.0) ? 0.5 : q_tail(m / 0.01);
  endfunction

  // ---------------- the clocks -----------------------------------------------------------------
  real dt_half, ref_half;
  initial begin
    string s;
    real   x;
    int    n;
    if (!$value$plusargs("params=%s", s)) $fatal(1, "thurlo_model: +params=FILE is required");
    read_params(s);
    if ($value$plusargs("mode=%s", s)) mode = s;
    if (mode != "bringup" && mode != "jtol" && mode != "lane" && mode != "ramp" && mode != "scan" && mode != "trim")
      $fatal(1, "thurlo_model: unknown +mode=%s (bringup, jtol, lane, ramp, scan, trim)", mode);
    if ($value$plusargs("pattern=%d", n)) pattern = n;
    if (pattern != 7 && pattern != 31) $fatal(1, "thurlo_model: +pattern must be 7 or 31");
    if ($value$plusargs("ppm=%f", x)) ppm = x;
    if ($value$plusargs("amp=%f", x)) amp = x;
    if (amp <= 0.0) $fatal(1, "thurlo_model: +amp must be positive");
    if ($value$plusargs("offset_mv=%f", x)) offset_mv = x;
    if ($value$plusargs("fshift_pct=%f", x)) fshift_pct = x;
    if ($value$plusargs("seed=%d", n)) seed = n;
    if ($value$plusargs("tmax_us=%f", x)) tmax_us = x;
    if ($value$plusargs("lock_tmax_us=%f", x)) lock_tmax_us = x;
    if ($value$plusargs("trace=%s", s)) trace_fn = s;
    if ($value$plusargs("dump=%s", s)) dump_fn = s;
    if ($value$plusargs("stall_us=%s", s)) begin
      if ($sscanf(s, "%f,%f", stall_a, stall_b) != 2 || stall_b <= stall_a || stall_a < 0.0)
        $fatal(1, "thurlo_model: +stall_us=A,B needs 0 <= A < B");
    end
    if ($value$plusargs("steps_per_ui=%d", n)) steps_per_ui = n;
    if (steps_per_ui < 32) $fatal(1, "thurlo_model: +steps_per_ui must be at least 32");
    if ($value$plusargs("sj_hz=%f", x)) sj_hz = x;
    if ($value$plusargs("sj_uipp=%f", x)) sj_uipp_opt = x;
    if ($value$plusargs("rj_ui=%f", x)) rj_ui = x;
    if ($value$plusargs("sj_step_uipp=%f", x)) sj_step = x;
    if ($value$plusargs("sj_steps=%d", n)) sj_steps = n;
    if ($value$plusargs("sj_periods=%d", n)) sj_periods = n;
    if ($value$plusargs("settle_us=%f", x)) settle_us = x;
    if ($value$plusargs("band=%d", n)) lane_band = n;
    if ($value$plusargs("integ=%d", n)) lane_integ = n;
    if ($value$plusargs("os=%d", n)) lane_os = n;
    if ($value$plusargs("shift=%d", n)) lane_shift = n;
    if ($value$plusargs("start_ui=%f", x)) start_ui = x;
    if (start_ui < 0.0 || start_ui >= 1.0) $fatal(1, "thurlo_model: +start_ui must lie in [0, 1)");
    if (lane_shift < 0 || lane_shift > 16) $fatal(1, "thurlo_model: +shift 0..16");
    if (lane_band < 0 || lane_band > 31 || lane_integ < 0 || lane_integ > 127 || lane_os < -63 || lane_os > 63)
      $fatal(1, "thurlo_model: +band 0..31, +integ 0..127, +os -63..63");
    tj_c = temp_c;
    if ($value$plusargs("tj_c=%f", x)) tj_c = x;
    if ($value$plusargs("dfdt_ppm_k=%f", x)) dfdt_ppm_k = x;
    if ($value$plusargs("ft=%s", s)) parse_ft(s);
    if ($value$plusargs("t0_c=%f", x)) t0_c = x;
    if ($value$plusargs("t1_c=%f", x)) t1_c = x;
    if ($value$plusargs("ramp_us=%f", x)) ramp_us = x;
    if ($value$plusargs("ramp_back=%d", n)) ramp_back = n;
    if (mode == "ramp") begin
      if (!$value$plusargs("dfdt_ppm_k=%f", x) && ft_t.size() == 0)
        $fatal(1, "thurlo_model: ramp needs +dfdt_ppm_k or +ft");
      if (ramp_us <= 0.0) $fatal(1, "thurlo_model: ramp needs +ramp_us > 0");
      tj_c = t0_c;
    end
    if (mode == "jtol" && (sj_steps < 1 || sj_periods < 1 || sj_step <= 0.0 || sj_hz <= 0.0))
      $fatal(1, "thurlo_model: jtol needs sj_steps, sj_periods, sj_step_uipp and sj_hz positive");
    if (mode == "lane" && dump_fn == "") $fatal(1, "thurlo_model: lane needs +dump=FILE");
    if ($value$plusargs("scan_s=%d", n)) scan_s = n;
    if ($value$plusargs("scan_d=%d", n)) scan_d = n;
    if ($value$plusargs("scan_step=%d", n)) scan_step = n;
    if ($value$plusargs("scan_j=%s", s) && $sscanf(s, "%d,%d", scan_jf, scan_jl) != 2)
      $fatal(1, "thurlo_model: +scan_j=FIRST,LAST");
    if ($value$plusargs("scan_sh=%s", s) && $sscanf(s, "%d,%d", scan_shf, scan_shl) != 2)
      $fatal(1, "thurlo_model: +scan_sh=FIRST,LAST");
    if (scan_s < 0 || scan_s > 7 || scan_d < 0 || scan_d > 15 || scan_step < 0 || scan_step > 63 ||
        scan_jf < -8 || scan_jf > 7 || scan_jl < -8 || scan_jl > 7 || scan_shf < 0 || scan_shf > 31 ||
        scan_shl < 0 || scan_shl > 31)
      $fatal(1, "thurlo_model: scan options out of their register fields (S 0..7, D 0..15, j -8..7, step 0..63, shift 0..31)");
    if (tmax_us < 0.0) tmax_us = (mode == "bringup") ? 60.0 : 400.0;
    if (mode == "bringup") lock_tmax_us = tmax_us;
    temp_now = tj_c;
    temp_ratio = temp_k(temp_now);
    tab_lo = tab_lo * f_rest_ratio * (1.0 + fshift_pct / 100.0);
    tab_hi = tab_hi * f_rest_ratio * (1.0 + fshift_pct / 100.0);
    sj_uipp = (mode == "jtol") ? 0.0 : sj_uipp_opt;
    x = (mode == "jtol") ? sj_steps * sj_step : sj_uipp_opt;
    lead_bits = 4 + int'($ceil(x / 2.0 + 8.0 * rj_ui));
    // the step: UI / steps_per_ui rounded down to an even number of femtoseconds
    dt_ps = 2.0 * $floor(ui_ps * 1000.0 / steps_per_ui / 2.0) / 1000.0;
    dt_half = dt_ps / 2.0;
    ref_half = 1e6 / (F_REF_MHZ * (1.0 + ppm * 1e-6)) / 2.0;
    if (trace_fn != "") begin
      fd_trace = $fopen(trace_fn, "w");
      if (fd_trace == 0) $fatal(1, "thurlo_model: cannot write %s", trace_fn);
      $fdisplay(fd_trace, "# time_us state band integ os shift ready");
    end
    if (mode == "lane") begin
      fd_dump = $fopen(dump_fn, "w");
      if (fd_dump == 0) $fatal(1, "thurlo_model: cannot write %s", dump_fn);
      forced = 1;
    end else begin
      t_data_ps = 5000.0;      // data from 5 ns on
    end
    $display("# thurlo_model: mode %s, pattern PRBS%0d, step %0.4f ps (UI/%0d)",
             mode, pattern, dt_ps, steps_per_ui);
    params_ok = 1;
    fork
      forever begin #(dt_half) tick = 1; #(dt_half) tick = 0; end
      forever begin #(ref_half) refclk = ~refclk; end
    join_none
  end

  // reset: low from 1 ps, released at 100 ns (never in lane mode: the codes are forced there)
  initial begin
    #1 rst_n = 0;
    #99999;
    if (mode != "lane") rst_n = 1;
  end

  // register host: with PRBS31, keep CTRL bit 1 set (read, then write back with bit 1), checked
  // every 64 word clocks so that a reset of the logic (the watchdog) is followed; it leaves the
  // port alone while the scan mode holds it (host_lock), and the scan waits while it is busy
  bit host_lock = 0, keeper_busy = 0;
  initial begin
    logic [15:0] ctrl;
    wait (params_ok);
    if (pattern == 31 && mode != "lane") begin
      forever begin
        repeat (64) @(negedge wck);
        if (host_lock) continue;
        keeper_busy = 1;
        reg_addr = 6'd0;
        @(negedge wck);
        ctrl = reg_rdata;
        if (!ctrl[1]) begin
          reg_wdata = ctrl | 16'h0002; reg_wr = 1;
          @(negedge wck);
          reg_wr = 0;
        end
        keeper_busy = 0;
      end
    end
  end

  // register port: a write is taken on the next word edge; a read returns the register at the
  // address (reg_rdata is combinational from flip-flops)
  task automatic reg_write(input logic [5:0] a, input logic [15:0] d);
    @(negedge wck);
    reg_wr = 1; reg_addr = a; reg_wdata = d;
    @(negedge wck);
    reg_wr = 0;
  endtask
  task automatic reg_read(input logic [5:0] a, output logic [15:0] d);
    @(negedge wck);
    reg_addr = a;
    #10;
    d = reg_rdata;
  endtask

  // ---------------- the run --------------------------------------------------------------------
  int   phase = 0;                // mode's progress
  real  t_mark = 0.0;
  int   jk = 0;                   // jtol amplitude index
  real  jtol_best = 0.0;
  bit   jtol_stop = 0;
  real  t_sj_next = 0.0, sj_period_ps;
  int   ramp_integ_min = 127, ramp_integ_max = 0;
  bit   ramp_ready_lost = 0;
  real  lane_f_free = 0.0, lane_delay = 0.0, lane_t_pad50 = 0.0;
  int   lane_nbits = 0;
  real  last_q = -1.0;

  function automatic real pad_t50();   // pad_step_v's crossing of half its final value (ps)
    for (int i = 1; i < h_n; i++)
      if (h_v[i] >= h_v[h_n - 1] / 2.0)
        return h_dt_ps * (i - 1 + (h_v[h_n - 1] / 2.0 - h_v[i - 1]) / (h_v[i] - h_v[i - 1]));
    return -1.0;
  endfunction

  task automatic finish_run();
    int total;
    total = fails + fail_ch + fail_la + fail_pd + fail_vco + fail_dm;
    if (fd_trace != 0) $fclose(fd_trace);
    if (fd_dump != 0) $fclose(fd_dump);
    $display("assert_failures = %0d", total);
    $finish;
  endtask

  task automatic print_codes();
    $display("band = %0d", band);
    $display("integ = %0d", integ);
    $display("os = %0d", os_s ? -int'(os_m) : int'(os_m));
    $display("shift = %0d", shift);
  endtask

  // the word-clock trace
  always @(posedge wck) begin
    logic [31:0] now;
    if (fd_trace != 0) begin
      now = {state, 3'b0, band, integ, os_s, os_m, shift, ready};
      if (now !== trace_prev) begin
        $fdisplay(fd_trace, "%0.4f %0d %0d %0d %0d %0d %0d", $realtime * 1e-6, state, band, integ,
                  os_s ? -int'(os_m) : int'(os_m), shift, ready);
        trace_prev = now;
      end
    end
  end

  always @(posedge tick) begin
    real tn;
    k++;
    t_now = k * dt_ps;
    if (k == 3) $display("# la: delay beyond its poles %0.2f ps after the fit (la_delay_ps %0.2f)", d_extra_ps, la_delay_ps);
    // the source: offer bit n lead_bits UI ahead of its nominal time
    if (t_data_ps < 1e29) begin
      while (t_data_ps + (tx_n + 1 - lead_bits) * ui_ps <= t_now) begin
        logic b;
        // the lane's pattern is 64 + 127 + 28 bits, its last level held after them
        if (mode == "lane" && tx.size() >= N_SETTLE + N_CHECK + N_TAIL) b = tx[tx.size() - 1];
        else b = prbs_next();
        tx.push_back(b);
        tx_n <= tx.size() - 1;
        tx_bit <= b;
        break;                                   // one a step (a UI is 32 steps)
      end
    end
    // the oscillator's stall
    stall <= (stall_a >= 0.0 && t_now >= stall_a * 1e6 && t_now < stall_b * 1e6);
    // Q-clock crossings (lane dump)
    if (n_q != last_nq) begin
      last_nq = n_q;
      last_q = t_q;
      if (fd_dump != 0) q_list.push_back(t_q);
    end
    // la output crossings: resolve waiting margins
    if (n_cross != last_ncross) begin
      last_ncross = n_cross;
      xings.push_back(t_cross);
      if (xings.size() > 16) void'(xings.pop_front());
      while (mpend.size() > 0 && mpend[0].te <= t_cross) begin
        take_margin(mpend[0].te, mpend[0].prev, t_cross);
        void'(mpend.pop_front());
      end
    end
    while (mpend.size() > 0 && t_now - mpend[0].te > 40.0 * ui_ps) begin
      take_margin(mpend[0].te, mpend[0].prev, 1e30);
      void'(mpend.pop_front());
    end
    // edge decisions: record (ex[h - e_first] lies between data half-cycles h and h + 1)
    if (n_e != last_ne) begin
      last_ne = n_e;
      if (e_first < 0) e_first = 2 * cyc_e + (is270_e ? 1 : 0);
      ex.push_back(val_e);
    end
    // data decisions: record, check against the transmitted bits, margins
    if (n_d != last_nd) begin
      last_nd = n_d;
      if (d_first < 0) d_first = 2 * cyc_d + (is180_d ? 1 : 0);
      rx.push_back(val_d);
      rx_t.push_back(t_d);
      if (measuring && t_d >= meas_t0 && t_d < meas_t1) begin
        real prev, next;
        int  n;
        prev = -1e30; next = 1e30;
        foreach (xings[i]) begin
          if (xings[i] <= t_d && xings[i] > prev) prev = xings[i];
          if (xings[i] > t_d && xings[i] < next) next = xings[i];
        end
        n_bits++;
        if (next < 1e29) take_margin(t_d, prev, next);
        else mpend.push_back('{te: t_d, prev: prev});
        n = rx.size() - 1 - lat;
        if (lat_ok && n >= 0 && n < tx.size() && rx[rx.size() - 1] != tx[n]) n_err++;
      end
    end
    // ready, rails, faults
    if (ready && !ready_prev) ready_t = t_now;
    if (!ready && ready_prev && phase > 0 && mode == "ramp") ramp_ready_lost = 1;
    if (!ready) ready_lost = 1;
    ready_prev = ready;
    if (ready && (integ < 2 || integ > 125) && !rail_bad) check($sformatf("integ %0d at a rail while ready at %0.3f us", integ, t_now * 1e-6));
    rail_bad = ready && (integ < 2 || integ > 125);
    // while ready, the oscillator runs where the measured table (at its temperature, times
    // f_rest_ratio and the fshift) covers
    if (ready && (fs_mhz < tab_lo * 0.999999 || fs_mhz > tab_hi * 1.000001) && !range_bad)
      check($sformatf("frequency %0.2f MHz outside the measured table %0.2f..%0.2f MHz while ready at %0.3f us",
                     fs_mhz, tab_lo, tab_hi, t_now * 1e-6));
    range_bad = ready && (fs_mhz < tab_lo * 0.999999 || fs_mhz > tab_hi * 1.000001);
    if (fault && !fault_prev) check($sformatf("the logic reports fault code %0d at %0.3f us", fault_code, t_now * 1e-6));
    fault_prev = fault;
    if (t_now > tmax_us * 1e6) begin
      if (mode == "bringup" && phase == 0) begin
        fail($sformatf("no lock (ready) within %0.1f us", tmax_us));
        $display("locked = 0");
        $display("lock_us = %0.3f", tmax_us);
        print_codes();
      end else if (mode != "bringup") fail($sformatf("the run reached tmax_us %0.1f us before its end", tmax_us));
      finish_run();
    end
    if (mode != "lane" && mode != "bringup" && mode != "trim" && phase == 0 && !ready && t_now > lock_tmax_us * 1e6) begin
      fail($sformatf("no lock (ready) within %0.1f us", lock_tmax_us));
      // Say so: the runner then reports a lane that never locked, not a broken run.
      $display("locked = 0");
      $display("lock_us = %0.3f", lock_tmax_us);
      finish_run();
    end
    case (mode)
      "bringup": begin
        if (ready && phase == 0 && (stall_a < 0.0 || (t_now > stall_b * 1e6 && ready_t > stall_b * 1e6))) begin
          phase = 1;
          $display("locked = 1");
          $display("lock_us = %0.3f", ready_t * 1e-6);
          print_codes();
          finish_run();
        end
      end
      "jtol": jtol_step();
      "ramp": ramp_step();
      "scan": begin
        // phase 0: bring-up; 1: settle; 2: the scan (the process after this block)
        if (phase == 0 && ready) begin
          phase = 1; t_mark = t_now + settle_us * 1e6;
          $display("locked = 1");
          $display("lock_us = %0.3f", ready_t * 1e-6);
          print_codes();
        end else if (phase == 1 && t_now >= t_mark) phase = 2;
      end
      "lane": lane_step();
      "trim": trim_step();
      default: ;
    endcase
  end

  // the words in which the margin scan waited for the host to release its held point (scan mode)
  int scan_waits = 0;
  always @(posedge wck) if (u_logic.u_scan.wt) scan_waits++;

  // scan mode: the margin scan through the register port, once the tick loop reaches phase 2
  initial begin
    logic [15:0] st, c_before, c_after, r, ix;
    int jf, jl, shf, shl, dw, npts, limit, os0, nfree, nfull, words, lat0, got;
    bit lat_ok0;
    wait (params_ok);
    if (mode == "scan") begin
      wait (phase == 2);
      @(negedge wck);
      while (keeper_busy) @(negedge wck);
      host_lock = 1;
      // the range as rtl/margin_scan.sv takes it
      jf = (scan_jf < -4) ? -4 : (scan_jf > 4) ? 4 : scan_jf;
      jl = (scan_jl < -4) ? -4 : (scan_jl > 4) ? 4 : scan_jl;
      if (jl < jf) jl = jf;
      shf = (scan_shf > 16) ? 16 : scan_shf;
      shl = (scan_shl > 16) ? 16 : scan_shl;
      if (shl < shf) shl = shf;
      dw = (scan_d == 0) ? 1 : scan_d;
      npts = (jl - jf + 1) * (shl - shf + 1);
      reg_write(6'h21, {2'd0, 6'(scan_step), 4'(scan_jl), 4'(scan_jf)});
      reg_write(6'h22, {3'd0, 5'(scan_shl), 3'd0, 5'(scan_shf)});
      reg_read(6'h0A, c_before);
      os0 = int'($signed(c_before[7:0]));
      // the recovered clock's latency to the transmitted bits before the scan (and after it, below)
      lat_ok0 = align(100);
      lat0 = lat;
      reg_write(6'h20, {8'd0, 4'(scan_d), 3'(scan_s), 1'b1});
      // take the points as the scan hands them over: SCAN_DATA read until a point is held, then
      // SCAN_POINT read and SCAN_DATA written to release it (one access a word, so the release
      // lands three or four words after the point is held, inside a point's S + D + 2 words: the
      // scan never waits); the map is complete when SCAN_CTRL reads not busy and SCAN_DATA holds
      // nothing after that read
      limit = npts * (scan_s + dw + 18) + 256;
      words = 0; got = 0; nfree = 0; nfull = 0;
      st = 16'h0001;
      while (words < limit) begin
        reg_read(6'h24, r);
        words++;
        if (r[9]) begin
          int j, o;
          reg_read(6'h23, ix);
          reg_write(6'h24, 16'h0000);
          words += 3;
          if (int'(ix[7:0]) != got) fail($sformatf("scan: point %0d handed over as point %0d", ix[7:0], got));
          j = jf + got % (jl - jf + 1);
          o = os0 + j * scan_step;
          o = (o > 63) ? 63 : (o < -63) ? -63 : o;
          $display("scan_point idx=%0d shift=%0d j=%0d os=%0d errors=%0d flagged=%0d lost=%0d", ix[7:0],
                   shf + got / (jl - jf + 1), j, o, r[7:0], r[8], r[10]);
          if (r[7:0] == 0 && !r[8]) nfree++;
          if (int'(r[7:0]) == 16 * dw) nfull++;
          got++;
        end else if (!st[0]) begin
          break;
        end else begin
          reg_read(6'h20, st);
          words++;
        end
      end
      if (st[0]) fail($sformatf("scan: not ended within %0d words", limit));
      else if (st[13] || !st[14]) fail($sformatf("scan: aborted (SCAN_CTRL %04h)", st));
      if (!st[15]) fail("scan: the PRBS checker was not in sync at the scan's start");
      if (got != npts) fail($sformatf("scan: %0d points handed over of %0d", got, npts));
      reg_read(6'h0A, c_after);
      // 32 words on the restored codes, then the latency again: a change is a slip of the
      // recovered clock during the scan, after which the held reference is misaligned and every
      // later point counts about half its bits
      repeat (32) @(negedge wck);
      if (!lat_ok0 || !align(100)) fail("scan: no latency found before or after the scan");
      else if (lat != lat0)
        fail($sformatf("scan: the recovered clock slipped %0d bits during the scan (latency %0d before, %0d after)",
                       (lat > lat0) ? lat - lat0 : lat0 - lat, lat0, lat));
      $display("scan_slip_bits = %0d", (lat > lat0) ? lat - lat0 : lat0 - lat);
      if (c_after[12:0] != c_before[12:0])
        fail($sformatf("scan: codes after the scan os %0d shift %0d, before os %0d shift %0d",
                       $signed(c_after[7:0]), c_after[12:8], $signed(c_before[7:0]), c_before[12:8]));
      $display("scan_wait_words = %0d", scan_waits);
      reg_read(6'h25, r);
      if (r[7:0] != 0) fail($sformatf("scan: %0d points lost (the recovered clock slipped)", r[7:0]));
      host_lock = 0;
      $display("scan_points = %0d", npts);
      $display("scan_os0 = %0d", os0);
      $display("scan_error_free = %0d", nfree);
      $display("scan_full_scale = %0d", nfull);
      $display("scan_lost = %0d", r[7:0]);
      finish_run();
    end
  end

  task automatic jtol_step();
    case (phase)
      0: if (ready) begin
           phase = 1; t_mark = t_now + settle_us * 1e6;
           $display("locked = 1");
           $display("lock_us = %0.3f", ready_t * 1e-6);
           print_codes();
         end
      1: if (t_now >= t_mark) begin
           sj_period_ps = 1e12 / sj_hz;
           jk = 1;
           sweeping = 1;
           t_sj_next = t_now + (lead_bits + 2) * ui_ps;
           phase = 2;
         end
      2: if (t_now >= t_sj_next - (lead_bits + 1) * ui_ps) begin
           // a new amplitude from t_sj_next, a zero of the sine: one settling period, sj_periods
           // measured, one more while the point is reported
           t_sj_ps = t_sj_next;
           sj_uipp = jk * sj_step;
           meas_t0 = t_sj_next + sj_period_ps;
           meas_t1 = t_sj_next + (1 + sj_periods) * sj_period_ps;
           t_sj_next = t_sj_next + (2 + sj_periods) * sj_period_ps;
           phase = 3;
         end
      3: if (t_now >= meas_t0 && !measuring) begin
           lat_ok = align(100);
           measuring = 1; n_bits = 0; n_err = 0; ber_sum = 0.0; m_min = 1e30; ready_lost = 0;
           phase = 4;
         end
      4: if (t_now >= meas_t1 + 45.0 * ui_ps) begin
           real ber;
           measuring = 0;
           while (mpend.size() > 0) begin take_margin(mpend[0].te, mpend[0].prev, 1e30); void'(mpend.pop_front()); end
           ber = (n_bits > 0) ? ber_sum / n_bits : 1.0;
           if (!lat_ok) fail($sformatf("jtol %0.3f UIpp: no latency found for the error count", sj_uipp));
           $display("jtol_point uipp=%0.4f ber=%0.3e margin_ui=%0.4f errors=%0d bits=%0d ready=%0d",
                    sj_uipp, ber, m_min, n_err, n_bits, ready && !ready_lost);
           if (ber <= 1e-12 && !jtol_stop) jtol_best = sj_uipp; else jtol_stop = 1;
           if (jk >= sj_steps) begin
             $display("jtol_uipp = %0.4f", jtol_best);
             finish_run();
           end
           jk++;
           phase = 2;
         end
      default: ;
    endcase
  endtask

  task automatic ramp_step();
    real frac;
    case (phase)
      0: if (ready) begin
           phase = 1; t_mark = t_now + settle_us * 1e6;
           $display("locked = 1");
           $display("lock_us = %0.3f", ready_t * 1e-6);
           print_codes();
         end
      1: if (t_now >= t_mark) begin
           lat_ok = align(100);
           if (!lat_ok) fail("ramp: no latency found for the error count");
           measuring = 1; meas_t0 = t_now; meas_t1 = 1e30; n_bits = 0; n_err = 0;
           phase = 2; t_mark = t_now;
         end
      2: begin
           frac = (t_now - t_mark) / (ramp_us * 1e6);
           if (ramp_back != 0) frac = (frac <= 1.0) ? frac : 2.0 - frac;
           if (frac < 0.0) frac = 0.0;
           temp_now = t0_c + (t1_c - t0_c) * (frac > 1.0 ? 1.0 : frac);
           temp_ratio = temp_k(temp_now);
           if (int'(integ) < ramp_integ_min) ramp_integ_min = int'(integ);
           if (int'(integ) > ramp_integ_max) ramp_integ_max = int'(integ);
           if (!ready) ramp_ready_lost = 1;
           if (t_now - t_mark >= ramp_us * 1e6 * (ramp_back != 0 ? 2.0 : 1.0)) begin
             measuring = 0;
             $display("ramp_locked = %0d", !ramp_ready_lost);
             $display("ramp_errors = %0d", n_err);
             $display("ramp_bits = %0d", n_bits);
             $display("integ_min = %0d", ramp_integ_min);
             $display("integ_max = %0d", ramp_integ_max);
             $display("ramp_t_c = %0.1f", temp_now);
             finish_run();
           end
         end
      default: ;
    endcase
  endtask

  // trim: bring-up until the sequencer leaves TRIM (7) for SYNC (8), a fault or the time-out
  task automatic trim_step();
    bit done;
    if (state == 4'd7) phase = 1;
    done = phase == 1 && state == 4'd8;
    if (!done && !fault && t_now > lock_tmax_us * 1e6)
      fail($sformatf("no trim within %0.1f us", lock_tmax_us));
    if (done || fault || t_now > lock_tmax_us * 1e6) begin
      $display("trimmed = %0d", done);
      $display("trim_us = %0.3f", t_now * 1e-6);
      print_codes();
      finish_run();
    end
  endtask

  // the lane's twin: idle 24 ns, then data placed 0.5 UI from lock, as model/run.py
  task automatic lane_step();
    case (phase)
      0: if (t_now >= T_IDLE_PS) begin
           real half, t_arrive, kk;
           int first;
           logic b;
           int unsigned st;
           // the first 1 of the pattern: its leading transition is the first at the la output
           st = prbs_state; first = 0;
           b = prbs_next();
           while (b == 0) begin first++; b = prbs_next(); end
           prbs_state = st;
           lane_f_free = f_mhz;
           half = 0.5e6 / f_mhz;                          // half a clock period (ps)
           lane_t_pad50 = pad_t50();
           lane_delay = lane_t_pad50 + la_delay_ps;       // source edge middle to la output crossing
           kk = $ceil((T_IDLE_PS + 5000.0 + first * ui_ps + lane_delay - last_q) / half);
           t_arrive = last_q + kk * half + start_ui * half;
           t_data_ps = t_arrive - lane_delay - first * ui_ps;   // edge middle of bit 0
           $fdisplay(fd_dump, "# thurlo_model lane dump, times in seconds, voltages in volts");
           $fdisplay(fd_dump, "# t_data %0.9e", (t_data_ps - EDGE_PS / 2.0) * 1e-12);
           $fdisplay(fd_dump, "# la_delay %0.9e", lane_delay * 1e-12);
           $fdisplay(fd_dump, "# la_block_delay %0.9e", la_delay_ps * 1e-12);
           $fdisplay(fd_dump, "# f_free %0.9e", lane_f_free * 1e6);
           phase = 1;
         end
      1: begin
           // la_out read at this tick is the la's output at the step before
           if (t_now - dt_ps >= t_data_ps - EDGE_PS / 2.0)
             $fdisplay(fd_dump, "v %0.9e %0.6e", (t_now - dt_ps) * 1e-12, la_out);
           if (t_now >= t_data_ps + (N_SETTLE + N_CHECK + N_TAIL) * ui_ps + lane_delay + 4.0 * ui_ps) begin
             int errs, nb, late, early;
             errs = 0; nb = 0;
             foreach (q_list[i]) $fdisplay(fd_dump, "q %0.9e", q_list[i] * 1e-12);
             lane_check(errs, nb, late, early);
             $display("freq_error_pct = %0.4f", 100.0 * (lane_f_free / F_NOM_MHZ - 1.0));
             $display("la_extra_delay_ps = %0.2f", d_extra_ps);
             $display("lane_errors = %0d", errs);
             $display("lane_bits = %0d", nb);
             $display("lane_votes_late = %0d", late);
             $display("lane_votes_early = %0d", early);
             print_codes();
             finish_run();
           end
         end
      default: ;
    endcase
  endtask

  // errors over bits 64..190 at the one latency that fits bits 32..63 best (as model/run.py)
  task automatic lane_check(output int errs, output int nb, output int late, output int early);
    int best, best_l, miss, s;
    best = -1; best_l = 0;
    for (int l = 0; l < rx.size(); l++) begin
      miss = 0;
      if (l + N_SETTLE - 1 >= rx.size()) break;
      for (int n = N_SETTLE / 2; n < N_SETTLE; n++) if (rx[n + l] != tx[n]) miss++;
      if (best < 0 || miss < best) begin best = miss; best_l = l; end
    end
    errs = 0; nb = 0;
    if (best < 0) begin fail("lane: too few decided bits to fix the latency"); return; end
    for (int n = N_SETTLE; n < N_SETTLE + N_CHECK; n++) begin
      s = n + best_l;
      if (s < rx.size()) begin nb++; if (rx[s] != tx[n]) errs++; end
    end
    if (nb < N_CHECK) fail($sformatf("lane: only %0d of %0d checked bits decided", nb, N_CHECK));
    // votes over the checked bits: late d[k] ^ e[k], early e[k] ^ d[k+1] at transitions
    late = 0; early = 0;
    for (int n = N_SETTLE; n < N_SETTLE + N_CHECK - 1; n++) begin
      int se;
      s = n + best_l;
      se = d_first + s - e_first;
      if (s + 1 < rx.size() && se >= 0 && se < ex.size() && rx[s] != rx[s + 1]) begin
        if (rx[s] ^ ex[se]) late++; else early++;
      end
    end
  endtask

endmodule
