// pd_cp: detector flip-flops and charge pump
//
//   q(t_e)  = sign( (1/a) x integral of la_out over [t_e - a/2, t_e + a/2] ), shown from t_e + t_cq
//   D0 on CKI' rising, D180 on CKI' falling, E90 on CKQ' rising, E270 on CKQ' falling
//   v     = late - early,  late = (D0 ^ E90) + (D180 ^ E270),  early = (E90 ^ D180) + (E270 ^ D0)
//   y'    = (v(t - t_p) - y) / tau,   t_p = vote_latency_ps - tau ln 2
//   dfv   = (vote_df_pct / 100) x y
`timescale 1ps/1fs
module pd_cp (
  input  logic tick,
  input  real  dt_ps,
  input  real  clkq_ps,
  input  real  aperture_ps,
  input  real  vote_df_pct,
  input  real  vote_latency_ps,
  input  real  vote_tau_ps,
  input  real  la_out,         // read at tick k: la output at t_{k-1}
  input  int   n_i,
  input  real  t_i,
  input  logic rise_i,
  input  int   cyc_i,
  input  int   n_q,
  input  real  t_q,
  input  logic rise_q,
  input  int   cyc_q,
  output real  dfv,
  output int   n_d,
  output logic val_d,
  output logic is180_d,
  output int   cyc_d,
  output real  t_d,
  output int   n_e,
  output logic val_e,
  output logic is270_e,
  output int   cyc_e,
  output real  t_e,
  output logic [3:0] ff,       // {E270, D180, E90, D0}
  output int   n_fail
);
  localparam int NH = 128;
  localparam longint NHL = 128;   // NH for 64-bit indices
  typedef struct { real t; bit is_q; bit rise; int cyc; } clk_t;
  typedef struct { real t; int v; } vote_t;
  real    hist [NH];           // la_out at time j dt, ring
  longint k = 0;
  clk_t   pend[$];
  vote_t  votes[$];
  int     last_ni = 0, last_nq = 0;
  logic   d0 = 0, e90 = 0, d180 = 0, e270 = 0;
  real    y = 0.0;
  int     v_now = 0;           // delayed net vote acting on y
  real    tp, tau;
  int     nd = 0, ne = 0;
  int     fails = 0;

  task automatic fail(string what);
    fails++;
    $display("ASSERT FAIL pd_cp.sv: %s", what);
  endtask

  function automatic real at(real tt);  // la_out at time tt (piecewise linear)
    real u; longint j;
    u = tt / dt_ps; j = longint'($floor(u));
    return hist[int'(j % NHL)] + (u - j) * (hist[int'((j + 1) % NHL)] - hist[int'(j % NHL)]);
  endfunction

  function automatic real mean_over(real ta, real tb);  // mean of la_out over [ta, tb]
    real s = 0.0, x0, x1, v0, v1;
    longint j;
    if (tb <= ta) return at(ta);
    x0 = ta;
    while (x0 < tb) begin
      j = longint'($floor(x0 / dt_ps)) + 1;
      x1 = j * dt_ps;
      if (x1 > tb) x1 = tb;
      if (x1 <= x0) x1 = x0 + dt_ps * 1e-6;
      v0 = at(x0); v1 = at(x1);
      s += 0.5 * (v0 + v1) * (x1 - x0);
      x0 = x1;
    end
    return s / (tb - ta);
  endfunction

  always @(posedge tick) begin
    real t, tnow, th, ta, tb, sum, h;
    int  net;
    k++;
    t  = k * dt_ps;
    if (k == 1) begin
      tau = vote_tau_ps;
      if (tau < 1.0) begin
        fail($sformatf("vote_tau_ps %0.3f is not a positive time constant", vote_tau_ps));
        tau = 1.0;
      end
      tp  = vote_latency_ps - vote_tau_ps * $ln(2.0);
      if (tp < 0.0) begin
        fail($sformatf("vote_latency_ps %0.1f is shorter than tau ln 2 (%0.1f ps)", vote_latency_ps, vote_tau_ps * $ln(2.0)));
        tp = 0.0;
      end
      for (int i = 0; i < NH; i++) hist[i] = la_out;
    end
    th = t - dt_ps;                           // la_out read now is labelled t_{k-1}
    hist[int'((k - 1) % NHL)] = la_out;
    if (n_i != last_ni) begin last_ni = n_i; pend.push_back('{t: t_i, is_q: 0, rise: rise_i, cyc: cyc_i}); end
    if (n_q != last_nq) begin last_nq = n_q; pend.push_back('{t: t_q, is_q: 1, rise: rise_q, cyc: cyc_q}); end
    // decide, in order of clock time, the flip-flops whose window the history covers
    pend.sort() with (item.t);
    while (pend.size() > 0 && pend[0].t + aperture_ps / 2.0 <= th) begin
      clk_t c;
      logic q;
      real  m, tout;
      c = pend.pop_front();
      m = mean_over(c.t - aperture_ps / 2.0, c.t + aperture_ps / 2.0);
      q = (m > 0.0);
      tout = c.t + clkq_ps;
      if (!c.is_q) begin
        if (c.rise) d0 = q; else d180 = q;
        nd++;
        n_d <= nd; val_d <= q; is180_d <= !c.rise; cyc_d <= c.cyc; t_d <= c.t;
      end else begin
        if (c.rise) e90 = q; else e270 = q;
        ne++;
        n_e <= ne; val_e <= q; is270_e <= !c.rise; cyc_e <= c.cyc; t_e <= c.t;
      end
      net = (d0 != e90 ? 1 : 0) + (d180 != e270 ? 1 : 0) - (e90 != d180 ? 1 : 0) - (e270 != d0 ? 1 : 0);
      if (net > 2 || net < -2) fail("net vote outside -2..2");
      if (tout + tp < t) fail($sformatf("a vote change queued at %0.1f ps after its time %0.1f ps (edge %0.1f ps)", t, tout + tp, c.t));
      votes.push_back('{t: tout + tp, v: net});
    end
    // the filter over the oscillator's next step [t, t + dt]
    tnow = t; sum = 0.0;
    while (votes.size() > 0 && votes[0].t <= t + dt_ps) begin
      vote_t vc;
      vc = votes.pop_front();
      if (vc.t > tnow) begin
        h = vc.t - tnow;
        sum += v_now * h + (y - v_now) * tau * (1.0 - $exp(-h / tau));
        y = v_now + (y - v_now) * $exp(-h / tau);
        tnow = vc.t;
      end
      v_now = vc.v;
    end
    h = t + dt_ps - tnow;
    sum += v_now * h + (y - v_now) * tau * (1.0 - $exp(-h / tau));
    y = v_now + (y - v_now) * $exp(-h / tau);
    dfv <= vote_df_pct / 100.0 * sum / dt_ps;
    ff  <= {e270, d180, e90, d0};
    n_fail <= fails;
  end
endmodule
