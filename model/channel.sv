// channel: source to pads as a step response
//
//   v_pad(t) = sum_n (b_n - b_{n-1}) x amp x h(t - t_n)  -  amp x h_inf / 2
//   t_n      = t_data + n UI + tj(n)
//   tj(n)    = (sj_uipp / 2) UI sin(2 pi f_sj (t_data + n UI - t_sj)) + rj_ui UI g(n)   (t_data + n UI >= t_sj)
//   h        = pad_step_v, linear between samples, 0 before 0, h_inf beyond the table
`timescale 1ps/1fs
module channel #(parameter int NSTEP = 4096) (
  input  logic tick,
  input  real  dt_ps,            // model time step
  input  real  lookahead_ps,     // v_pad is computed this far ahead of the tick
  input  real  ui_ps,
  input  real  h_dt_ps,          // pad_dt_ps
  input  int   h_n,              // samples in pad_step_v
  input  real  h_v [NSTEP],      // pad_step_v
  input  real  amp,              // source amplitude scale
  input  real  t_data_ps,        // middle of bit 0's leading edge
  input  int   tx_n,             // index of the bit offered
  input  logic tx_bit,
  input  real  sj_hz,
  input  real  sj_uipp,
  input  real  t_sj_ps,
  input  real  rj_ui,            // random jitter, rms
  input  int   seed,
  output real  v_pad,
  output int   n_fail
);
  typedef struct { real t; real dv; } edge_t;
  edge_t edges[$];
  real   settled = 0.0;          // sum of amp x (b_n - b_{n-1}) of transitions beyond the table
  logic  prev_bit = 1'b0;        // the idle level is 0
  int    last_n = -1;
  longint unsigned rng;
  bit    have_spare = 0;
  real   spare;
  longint k = 0;
  int    fails = 0;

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

  function automatic real h(real tau);
    real x; int i;
    if (tau <= 0.0) return 0.0;
    x = tau / h_dt_ps; i = int'($floor(x));
    if (i >= h_n - 1) return h_v[h_n - 1];
    return h_v[i] + (x - i) * (h_v[i + 1] - h_v[i]);
  endfunction

  task automatic fail(string what);
    fails++;
    $display("ASSERT FAIL channel.sv: %s", what);
  endtask

  always @(posedge tick) begin
    real t, tn, tnom, v, span;
    k++;
    // Compute the pad lookahead_ps ahead of the tick, so that la meets a la_delay_ps shorter
    // than its own poles' delay.
    t = k * dt_ps + lookahead_ps;
    if (k == 1) begin
      rng = 64'h9E3779B97F4A7C15 ^ longint'(seed);
      if (h_n * h_dt_ps < 12.0 * ui_ps) fail($sformatf("pad_step_v covers %0.2f UI, under 12", h_n * h_dt_ps / ui_ps));
      if (h_dt_ps > ui_ps / 32.0 * 1.0001) fail("pad_dt_ps is coarser than UI/32");
    end
    if (tx_n != last_n) begin
      last_n = tx_n;
      tnom = t_data_ps + tx_n * ui_ps;
      tn = tnom;
      // The top moves t_sj to a zero of the old sine when it changes the amplitude: the bits
      // just before it lose the old sine's remainder (under 0.06 of it at 10 MHz).
      if (sj_uipp != 0.0 && tnom >= t_sj_ps)
        tn += 0.5 * sj_uipp * ui_ps * $sin(6.283185307179586 * sj_hz * (tnom - t_sj_ps) * 1e-12);
      if (rj_ui != 0.0) tn += rj_ui * ui_ps * gauss();
      if (tn < t) fail($sformatf("bit %0d offered at %0.1f ps after its transition at %0.1f ps", tx_n, t, tn));
      if (tx_bit != prev_bit) begin
        if (edges.size() > 0 && tn < edges[edges.size() - 1].t)
          fail($sformatf("bit %0d's transition at %0.1f ps comes before the one offered before it", tx_n, tn));
        edges.push_back('{t: tn, dv: (tx_bit ? amp : -amp)});
      end
      prev_bit = tx_bit;
    end
    span = (h_n - 1) * h_dt_ps;
    while (edges.size() > 0 && t - edges[0].t >= span) begin
      settled += edges[0].dv;
      void'(edges.pop_front());
    end
    v = -amp * h_v[h_n - 1] / 2.0 + settled * h_v[h_n - 1];
    // Stop at the first transition still ahead: with large jitter the source runs a thousand
    // bits ahead, and their terms are all 0.
    foreach (edges[i]) begin
      if (edges[i].t >= t) break;
      v += edges[i].dv * h(t - edges[i].t);
    end
    v_pad  <= v;
    n_fail <= fails;
  end
endmodule
