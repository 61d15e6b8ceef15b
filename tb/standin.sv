// Stand-in slice for the logic's bench
`timescale 1ps / 1fs
module standin (
  input  logic [4:0] band,
  input  logic [6:0] integ,
  input  logic       os_s,
  input  logic [5:0] os_m,
  input  logic [4:0] shift,
  output logic       ck133,
  output logic [7:0] dq,
  output logic [7:0] eq
);
  localparam real UI = 941.176470588;        // ps

  // ---- set by the bench ----
  int     mode    = 0;                       // 0 the slice, 1 direct, 2 bytes
  bit     stop    = 0;                       // hold CK133 low (a stopped word clock)
  int     order   = 7;                       // 7 or 31
  int     src     = 0;                       // 0 PRBS, 1 steady 0, 2 steady 1, 3 idle (0 V)
  bit     invert  = 0;                       // inverted stream
  bit     byterev = 0;                       // each source byte reversed (earliest bit on DQ7)
  bit     timerev = 0;                       // the stream read backwards (PRBS7 only)
  int     ekind   = 0;                       // mode 1: EQ[k] = DQ[k] (0) or DQ[k+1] (1)
  // mode 0: f = f0 x ratio^band x (1 + span x (integ - 64) / 127) x fscale x (1 + fdrift),
  // or f_over when above 0; the half-rate clock in Hz
  real    f0      = 384.3e6;
  real    ratio   = 1.0195;
  real    span    = 0.086;
  real    fscale  = 1.0;
  real    fdrift  = 0.0;
  real    f_over  = 0.0;
  real    kp      = 0.025;                    // proportional path: half period change a vote
  real    amp     = 100.0;                    // signal, os LSB units
  real    isi     = 0.0;                      // post-cursor, fraction of amp
  real    offset  = 0.0;                      // planted input offset, os LSB units
  real    noise   = 0.0;                      // rms, os LSB units
  real    edge_w  = 0.4;                      // edge width, UI (0 < edge_w <= 1; 1: a diamond eye)
  longint err_at[$];                          // source bit numbers to invert (planted errors)
  int     drop    = 0;                        // source bits to skip once (a slip)
  logic [16:0] inv_sh = '0, flat_sh = '0;     // mode 1: shift codes that invert / flatten DQ
  logic [7:0] byte_d = '0, byte_e = '0;
  longint nbits   = 0;                        // source bits sent so far (direct mode)
  real    f_now   = 0.0;

  // ---- source ----
  // model/prbs.py's Fibonacci LFSR, seed 0x7F: the new bit is the XOR of the taps, shifted in at
  // the low end
  logic [30:0] lfsr;
  bit          ring[4096];
  longint      gen_upto;
  int unsigned rng;

  function automatic bit lfsr_next();
    bit b;
    if (order == 31) begin
      b = lfsr[30] ^ lfsr[27];
      lfsr = {lfsr[29:0], b};
    end else begin
      b = lfsr[6] ^ lfsr[5];
      lfsr = {lfsr[29:0], b} & 31'h7f;
    end
    return b;
  endfunction

  // the n-th source bit (n >= 0), PRBS or steady, inversion and planted errors applied
  function automatic bit src_bit(longint n);
    bit b;
    if (src == 1) b = 0;
    else if (src == 2) b = 1;
    else begin
      if (timerev) n = 127 * 1000000 - n;      // PRBS7 backwards: period 127
      if (timerev) b = prbs7_at(n % 127);
      else begin
        if (n + 4096 < gen_upto) $fatal(1, "standin: source bit %0d is no longer held", n);
        while (gen_upto <= n) begin
          ring[12'(gen_upto % 4096)] = lfsr_next();
          gen_upto++;
        end
        b = ring[12'(n % 4096)];
      end
    end
    if (invert) b = !b;
    foreach (err_at[i]) if (err_at[i] == n) b = !b;
    return b;
  endfunction

  bit p7[127];
  function automatic bit prbs7_at(longint n);
    return p7[7'(n)];
  endfunction

  // source bit in sending order (byte reversal within each byte)
  function automatic bit sent_bit(longint n);
    if (byterev) return src_bit((n & ~64'd7) + (7 - (n & 64'd7)));
    return src_bit(n);
  endfunction

  function automatic real uni();
    rng ^= rng << 13; rng ^= rng >> 17; rng ^= rng << 5;
    return (real'(rng) + 0.5) / 4294967296.0;
  endfunction

  function automatic real gauss();
    return $sqrt(-2.0 * $ln(uni())) * $cos(6.283185307 * uni());
  endfunction

  // a bit's level; after a transition it reaches only (1 - isi) of amp (one post-cursor of
  // inter-symbol interference)
  function automatic real level(longint m);
    bit b;
    b = sent_bit(m);
    if (m > 0 && sent_bit(m - 1) != b) return (b ? amp : -amp) * (1.0 - isi);
    return b ? amp : -amp;
  endfunction

  // the signal at x (unit intervals), straight edges edge_w UI wide (0.4 by default, at most 1)
  // centred on the bit boundaries
  function automatic real v_at(real x);
    longint m;
    real    fr;
    if (src == 3) return 0.0;
    if (x < 1.0) x = 1.0;
    m  = longint'($floor(x));
    fr = x - real'(m);
    if (fr < edge_w / 2.0) return level(m - 1) + (level(m) - level(m - 1)) * (0.5 + fr / edge_w);
    if (fr > 1.0 - edge_w / 2.0) return level(m) + (level(m + 1) - level(m)) * (0.5 + (fr - 1.0) / edge_w);
    return level(m);
  endfunction

  // A positive os code acts as a positive input voltage, as in spice/os_dac.sp.
  function automatic bit sample(real x);
    real c;
    c = os_s ? -real'(os_m) : real'(os_m);
    return (v_at(x) + offset + c + noise * gauss()) > 0.0;
  endfunction

  // restart the source (and the slice's phase): call after setting order, mode and src
  real xe;
  task automatic reset_source(int unsigned seed);
    lfsr     = 31'h7f;
    gen_upto = 0;
    nbits    = 0;
    rng      = seed | 1;
    xe       = 2.3;
    begin
      logic [6:0] s;
      bit b;
      s = 7'h7f;
      for (int i = 0; i < 127; i++) begin
        b = s[6] ^ s[5];
        s = {s[5:0], b};
        p7[i] = b;
      end
    end
  endtask

  // ---- the slice ----
  real ts, t_abs, per;
  int  vote_q[2];
  logic [7:0] nd, ne;
  bit  d_prev, e_prev;

  initial begin
    reset_source(1);
    ck133 = 1'b0; dq = '0; eq = '0;
    xe = 2.3; t_abs = 0.0;
    vote_q[0] = 0; vote_q[1] = 0;
    d_prev = 0; e_prev = 0;
    forever begin
      if (stop) begin
        ck133 = 1'b0;
        #(1000.0);
        t_abs = $realtime;
        continue;
      end
      // mode 0, the slice: a data and an edge sample each half period, the half period shortened
      // or lengthened by kp for the vote two samples earlier (the proportional path)
      if (mode == 0) begin
        real f, xd;
        bit  d, e;
        int  vote;
        if (drop != 0) begin
          xe += real'(drop);
          drop = 0;
        end
        if (f_over > 0.0) f = f_over;
        else f = f0 * (ratio ** real'(band)) * (1.0 + span * (real'(integ) - 64.0) / 127.0)
                 * fscale * (1.0 + fdrift);
        f_now = f;
        per = 0.0;
        for (int k = 0; k < 8; k++) begin
          ts = 1.0e12 / (2.0 * f * (1.0 + kp * real'(vote_q[1])));
          xd = xe - 0.5 * ts / UI + (real'(shift) - 8.0) / 32.0;
          d  = sample(xd);
          // the vote of the pair (d_prev, e_prev, d): late +1, early -1
          vote = 0;
          if (d_prev != d) vote = (e_prev == d) ? 1 : -1;
          vote_q[1] = vote_q[0];
          vote_q[0] = vote;
          e  = sample(xe);
          nd[k] = d;
          ne[k] = e;
          d_prev = d;
          e_prev = e;
          xe  += ts / UI;
          per += ts;
        end
      // mode 1, direct: DQ from the source in order, EQ by ekind (0 early, 1 late at every
      // transition); inv_sh and flat_sh act on the period's DQ at the shift code read now
      end else if (mode == 1) begin
        per = 8.0 * UI;
        if (drop != 0) begin
          nbits += longint'(drop);
          drop = 0;
        end
        for (int k = 0; k < 8; k++) begin
          nd[k] = sent_bit(nbits + longint'(k));
          ne[k] = (ekind == 1) ? sent_bit(nbits + longint'(k) + 1) : nd[k];
        end
        if (shift <= 5'd16 && inv_sh[shift]) begin
          nd = ~nd;
          ne = ~ne;
        end
        if (shift <= 5'd16 && flat_sh[shift]) begin
          nd = '0;
          ne = '0;
        end
        nbits += 8;
      // mode 2, bytes: DQ/EQ from byte_d and byte_e
      end else begin
        per = 8.0 * UI;
        nd = byte_d;
        ne = byte_e;
      end
      // CK133, with DQ/EQ changing on its falling edge
      ck133 = 1'b1;
      t_abs += per / 2.0;
      #(t_abs - $realtime);
      ck133 = 1'b0;
      dq = nd;
      eq = ne;
      t_abs += per / 2.0;
      #(t_abs - $realtime);
    end
  end
endmodule
