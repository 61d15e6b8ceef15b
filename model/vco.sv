// vco: the ring oscillator with its integral DAC (idac) and the shifter, as a phase.
//
//   F(b, i)  = table: through (0, F0[b]), (64, F64[b]), (127, F127[b]) as a quadratic in i where
//              F64[b] was measured (> 0), else the line from F0[b] to F127[b]
//   F_s      = F(b, i) x r_rest x (1 + fshift_pct / 100) x k_T
//              k_T = F(T) / F(temp of the table) at the found codes, from the top (measured
//              points, or 1 + dfdt_ppm_k 1e-6 (T - temp_c))
//   f(t)     = F_s x (1 + dfv(t))            dfv: the votes' fractional step (pd_cp); 0 while stalled
//   phi(t)   = integral of f dt              in half-rate clock cycles (one cycle = 2 UI in lock)
//   CKI' edges at the latches: phi = k (rising), k + 1/2 (falling), moved by (shift - 8) x shift_step
//   CKQ' edges at the latches: phi = k + 1/4 (rising), k + 3/4 (falling), moved by quad_err_ui x UI
//
// phi is the phase of the clocks at the latches at shift code 8 (where the vote's frequency step
// is measured). Each step adds f x dt to phi, dfv being the votes' mean over that step (pd_cp
// solves its filter exactly over the step), so f is constant inside a step and an edge's time
// inside it is interpolated linearly. An edge moved later (shift > 8, quad_err > 0) is reported at its exact
// time; one moved earlier is predicted from the phase and frequency of the step in which it falls
// due, so a change of the votes inside that advance moves it by up to |advance| x the change of
// dfv (under 8 ps at shift 0, 235 ps x 3.3 %).
// Edges are reported one at a time a clock (n_i, t_i, rise_i, cyc_i): t is the latch time, cyc
// the half-rate cycle k.
//
// Assertions: F127[b] > F0[b], F64[b] (where measured) between them, and each band's curve
// F(b, 0..127) inside F0[b]..F127[b]; at most one edge of a clock a step. (While the logic is ready the top checks F_s
// against the whole measured table.)
`timescale 1ps/1fs
module vco (
  input  logic       tick,
  input  real        dt_ps,
  input  real        ui_ps,
  input  real        f_i0   [32],  // MHz
  input  real        f_i64  [32],
  input  real        f_i127 [32],
  input  real        rest_ratio,
  input  real        fshift_pct,
  input  real        temp_ratio,   // k_T: F at the junction temperature over F at the table's
  input  real        shift_step_ps,
  input  real        quad_err_ui,
  input  logic [4:0] band,
  input  logic [6:0] integ,
  input  logic [4:0] shift,
  input  logic       stall,
  input  real        dfv,
  output real        f_mhz,        // f(t) at this tick
  output real        fs_mhz,       // F_s: without the votes
  output int         n_i,
  output real        t_i,
  output logic       rise_i,
  output int         cyc_i,
  output int         n_q,
  output real        t_q,
  output logic       rise_q,
  output int         cyc_q,
  output longint     phi_int,      // floor(phi), for the demux's dividers
  output int         n_fail
);
  real    phi = 0.0;               // cycles
  real    tgt_i = 0.0, tgt_q = 0.25;  // next edge phases
  bit     crossed_i = 0, crossed_q = 0;
  real    tc_i, tc_q;              // exact crossing times once crossed
  int     ni = 0, nq = 0;
  longint k = 0;
  int     fails = 0;

  task automatic fail(string what);
    fails++;
    $display("ASSERT FAIL vco.sv: %s", what);
  endtask

  function automatic real table_f(int b, int i);
    real x;
    x = real'(i);
    if (f_i64[b] > 0.0)
      return f_i0[b] * (x - 64.0) * (x - 127.0) / (64.0 * 127.0)
           + f_i64[b] * x * (x - 127.0) / (64.0 * (64.0 - 127.0))
           + f_i127[b] * x * (x - 64.0) / (127.0 * 63.0);
    return f_i0[b] + (f_i127[b] - f_i0[b]) * x / 127.0;
  endfunction

  always @(posedge tick) begin
    real t, t0, fs, f, phi0, dsh, dq, te;
    bit  ev_i, ev_q;
    k++;
    t  = k * dt_ps;
    t0 = t - dt_ps;
    if (k == 1) begin
      for (int b = 0; b < 32; b++) begin
        if (!(f_i127[b] > f_i0[b])) fail($sformatf("band %0d: the table does not rise with integ", b));
        if (f_i64[b] > 0.0 && !(f_i64[b] > f_i0[b] && f_i64[b] < f_i127[b]))
          fail($sformatf("band %0d: F64 lies outside F0..F127", b));
        for (int i = 0; i <= 127; i++) begin
          real v;
          v = table_f(b, i);
          if (v < f_i0[b] * 0.999999 || v > f_i127[b] * 1.000001) begin
            fail($sformatf("band %0d integ %0d: the table's curve %0.2f MHz leaves its measured range", b, i, v));
            break;
          end
        end
      end
    end
    fs = table_f(int'(band), int'(integ));
    fs = fs * rest_ratio * (1.0 + fshift_pct / 100.0) * temp_ratio;
    fs_mhz <= fs;
    f  = stall ? 0.0 : fs * (1.0 + dfv);
    phi0 = phi;
    phi += f * 1e-6 * dt_ps;                     // MHz x ps = 1e-6 cycles
    // exact crossing times of the next targets inside this step
    if (!crossed_i && phi >= tgt_i && phi > phi0) begin
      tc_i = t0 + dt_ps * (tgt_i - phi0) / (phi - phi0); crossed_i = 1;
    end
    if (!crossed_q && phi >= tgt_q && phi > phi0) begin
      tc_q = t0 + dt_ps * (tgt_q - phi0) / (phi - phi0); crossed_q = 1;
    end
    // latch times: exact when crossed, else predicted from this step's phase and frequency
    dsh = (real'(shift) - 8.0) * shift_step_ps;
    dq  = quad_err_ui * ui_ps;
    ev_i = 0; ev_q = 0;
    if (crossed_i) te = tc_i + dsh;
    else te = (f > 0.0) ? t + (tgt_i - phi) / (f * 1e-6) + dsh : 1e300;
    if (te <= t + dt_ps && te < dt_ps) begin       // an edge before the run's start: none
      tgt_i += 0.5; crossed_i = 0;
    end else if (te <= t + dt_ps) begin
      ni++; ev_i = 1;
      n_i <= ni; t_i <= te; rise_i <= (tgt_i - $floor(tgt_i)) < 0.25; cyc_i <= int'($floor(tgt_i));
      tgt_i += 0.5; crossed_i = 0;
    end
    if (crossed_q) te = tc_q + dq;
    else te = (f > 0.0) ? t + (tgt_q - phi) / (f * 1e-6) + dq : 1e300;
    if (te <= t + dt_ps && te < dt_ps) begin
      tgt_q += 0.5; crossed_q = 0;
    end else if (te <= t + dt_ps) begin
      nq++; ev_q = 1;
      n_q <= nq; t_q <= te; rise_q <= (tgt_q - $floor(tgt_q)) < 0.5; cyc_q <= int'($floor(tgt_q));
      tgt_q += 0.5; crossed_q = 0;
    end
    if ((!crossed_i && phi >= tgt_i) || (!crossed_q && phi >= tgt_q))
      fail("two edges of one clock inside a step");
    phi_int <= longint'($floor(phi));
    f_mhz   <= f;
    n_fail  <= fails;
  end
endmodule
