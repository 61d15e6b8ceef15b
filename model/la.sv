// la: three limiting stages with the offset DAC
//
//   x(t)   = v_pad(t) + (os0 + planted + c x lsb) x 1e-3 + n(t)        c = os_s ? -os_m : os_m
//   f_p    = bw / sqrt(sqrt(2) - 1),  tau_p = 1 / (2 pi f_p)            two equal poles, -3 dB at bw
//   y1'    = (x - y1) / tau_p
//   z      = s tanh(G y1 / s),  G = 10^(gain_db / 20)
//   y2'    = (z - y2) / tau_p
//   out(t) = y2(t - d_x),  d_x = la_delay_ps - (the poles' own delay on pad_step_v)
//   n      = white Gaussian, rms noise x sqrt((1 / (2 dt)) / (pi f_p / 4)) a step
`timescale 1ps/1fs
module la #(parameter int NSTEP = 4096) (
  input  logic       tick,
  input  real        dt_ps,
  input  real        lookahead_ps, // A: the channel's look-ahead
  input  real        gain_db,
  input  real        bw_mhz,
  input  real        swing_v,
  input  real        delay_ps,
  input  real        lsb_mv,
  input  real        os0_mv,
  input  real        noise_mv,
  input  real        planted_mv,   // planted input offset (trim cases)
  input  real        h_dt_ps,      // pad_step_v, for the delay fit
  input  int         h_n,
  input  real        h_v [NSTEP],
  input  int         seed,
  input  logic       os_s,
  input  logic [5:0] os_m,
  input  real        v_pad,
  output real        la_out,
  output int         n_cross,
  output real        t_cross,
  output real        d_extra_ps,   // d_x, reported (may be negative, down to -A)
  output int         n_fail
);
  localparam int NH = 256;         // output history (samples)
  localparam longint NHL = 256;    // NH for 64-bit indices
  real   a, g, fp, sig;
  real   y1 = 0.0, y2 = 0.0;
  real   hist [NH];                // y2 at j dt + A, ring
  longint k = 0;
  real   dx;
  real   prev_out = 0.0;
  int    crossings = 0;
  int    fails = 0;
  bit    swing_bad = 0;
  longint unsigned rng;
  bit    have_spare = 0;
  real   spare;

  function automatic real uniform();
    rng ^= rng << 13; rng ^= rng >> 7; rng ^= rng << 17;
    return (real'(rng >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gauss();
    real u1, u2, r;
    if (have_spare) begin have_spare = 0; return spare; end
    u1 = uniform(); u2 = uniform();
    r = $sqrt(-2.0 * $ln(u1));
    spare = r * $sin(6.283185307179586 * u2); have_spare = 1;
    return r * $cos(6.283185307179586 * u2);
  endfunction

  function automatic real tanh_(real x);
    real e;
    if (x > 20.0) return 1.0;
    if (x < -20.0) return -1.0;
    e = $exp(2.0 * x);
    return (e - 1.0) / (e + 1.0);
  endfunction

  task automatic fail(string what);
    fails++;
    $display("ASSERT FAIL la.sv: %s", what);
  endtask

  // the pad step through the same equations: output crossing minus pad crossing (ps)
  function automatic real own_delay();
    real p1 = 0.0, p2 = 0.0, x, xp, tp = -1.0, to = -1.0, t, tau, hv, z, yprev;
    int i, n;
    x = -h_v[h_n - 1] / 2.0;
    p1 = x; z = swing_v * tanh_(g * p1 / swing_v); p2 = z;     // settled at the idle level
    xp = x; yprev = p2;
    n = int'((h_n * h_dt_ps) / dt_ps) + 400;
    for (i = 1; i < n; i++) begin
      t = i * dt_ps;
      tau = t - 10.0 * dt_ps;                                    // step at 10 dt
      if (tau <= 0.0) hv = 0.0;
      else begin
        real xi; int j;
        xi = tau / h_dt_ps; j = int'($floor(xi));
        hv = (j >= h_n - 1) ? h_v[h_n - 1] : h_v[j] + (xi - j) * (h_v[j + 1] - h_v[j]);
      end
      x = -h_v[h_n - 1] / 2.0 + hv;
      if (tp < 0.0 && xp < 0.0 && x >= 0.0) tp = t - dt_ps + dt_ps * (-xp) / (x - xp);
      // the pipeline: the input sampled at t is used at the next step, as in the running model
      p1 += (xp - p1) * a;
      z = swing_v * tanh_(g * p1 / swing_v);
      p2 += (z - p2) * a;
      if (to < 0.0 && tp >= 0.0 && yprev < 0.0 && p2 >= 0.0) to = t - dt_ps + dt_ps * (-yprev) / (p2 - yprev);
      yprev = p2;
      xp = x;
    end
    if (tp < 0.0 || to < 0.0) return -1.0;
    return to - tp;
  endfunction

  always @(posedge tick) begin
    real t, x, z, u, out, tq;
    int j, jj;
    k++;
    t = k * dt_ps;
    if (k == 1) begin
      real own;
      rng = 64'hD1B54A32D192ED03 ^ longint'(seed);
      fp  = bw_mhz / $sqrt($sqrt(2.0) - 1.0);
      a   = 1.0 - $exp(-dt_ps / (1e6 / (6.283185307179586 * fp)));
      g   = $pow(10.0, gain_db / 20.0);
      sig = noise_mv * 1e-3 * $sqrt((1e6 / (2.0 * dt_ps)) / (3.141592653589793 * fp / 4.0));
      own = own_delay();
      if (own < 0.0) begin
        fail("the pad step never crossed at the la output in the delay fit");
        own = 0.0;
      end
      // d_x may be negative down to -A, the channel's look-ahead
      dx = delay_ps - own;
      if (dx < -lookahead_ps) begin
        fail($sformatf("the la's own delay %0.1f ps exceeds la_delay_ps %0.1f ps plus the look-ahead %0.1f ps",
                       own, delay_ps, lookahead_ps));
        dx = -lookahead_ps;
      end
      if (dx + lookahead_ps > (NH - 4) * dt_ps) begin
        fail($sformatf("the pure delay %0.1f ps is longer than the history", dx));
        dx = (NH - 4) * dt_ps - lookahead_ps;
      end
      d_extra_ps <= dx;
      x = v_pad;
      y1 = x; y2 = swing_v * tanh_(g * y1 / swing_v);
      for (int i = 0; i < NH; i++) hist[i] = y2;
    end
    // input: the pad at t_{k-1} + A, offsets, noise
    x = v_pad + (os0_mv + planted_mv + (os_s ? -1.0 : 1.0) * real'(os_m) * lsb_mv) * 1e-3;
    if (sig > 0.0) x += sig * gauss();
    y1 += (x - y1) * a;
    z = swing_v * tanh_(g * y1 / swing_v);
    y2 += (z - y2) * a;
    if ((y2 > swing_v * 1.000001 || y2 < -swing_v * 1.000001) && !swing_bad)
      fail("the output exceeds the limited swing");
    swing_bad = (y2 > swing_v * 1.000001 || y2 < -swing_v * 1.000001);
    hist[int'(k % NHL)] = y2;                     // y2 labelled t_k + A
    // out(t_k) = y2(t_k - d_x): hist[j mod NH] holds time j dt + A
    tq = t - dx - lookahead_ps;
    u  = tq / dt_ps;
    j  = int'($floor(u));
    if (j < 0) j = 0;
    jj = (longint'(j) + 1 > k) ? int'(k) : j + 1;
    out = hist[j % NH] + (u - j) * (hist[jj % NH] - hist[j % NH]);
    if (k > 1 && ((prev_out < 0.0 && out >= 0.0) || (prev_out >= 0.0 && out < 0.0))) begin
      crossings++;
      t_cross <= t - dt_ps + dt_ps * (-prev_out) / (out - prev_out);
      n_cross <= crossings;
    end
    prev_out = out;
    la_out <= out;
    n_fail <= fails;
  end
endmodule
