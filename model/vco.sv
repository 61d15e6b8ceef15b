// vco: ring oscillator, integral DAC and shifter as a phase
//
//   F(b, i)  = quadratic in i through (0, F0[b]), (64, F64[b]), (127, F127[b]); a line where F64[b] = 0
//   F_s      = F(b, i) x r_rest x (1 + fshift_pct / 100) x k_T
//   f(t)     = F_s x (1 + dfv(t)),  0 while stalled
//   phi(t)   = integral of f dt                      half-rate cycles
//   CKI'     : phi = k (rising), k + 1/2 (falling), moved by (shift - 8) x shift_step
//   CKQ'     : phi = k + 1/4 (rising), k + 3/4 (falling), moved by quad_err_ui x UI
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
    // A predicted edge misses a later change of the votes, by up to 8 ps at shift 0.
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
