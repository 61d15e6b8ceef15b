// demux: decisions to DQ, EQ and CK133
//
//   CK133   = 1 while floor(phi) mod 4 < 2
//   at CK133 falling (floor(phi) = 4m + 2), for c = 4(m - 1) + j, j = 0..3:
//   DQ[2j]  = D0(c)     DQ[2j+1] = D180(c)
//   EQ[2j]  = E90(c)    EQ[2j+1] = E270(c)
`timescale 1ps/1fs
module demux (
  input  logic       tick,
  input  longint     phi_int,
  input  int         n_d,
  input  logic       val_d,
  input  logic       is180_d,
  input  int         cyc_d,
  input  int         n_e,
  input  logic       val_e,
  input  logic       is270_e,
  input  int         cyc_e,
  output logic       ck133,
  output logic [7:0] dq,
  output logic [7:0] eq,
  output int         n_groups,
  output int         n_fail
);
  logic  dbit [16][2], ebit [16][2];
  int    dtag [16][2], etag [16][2];
  int    last_nd = 0, last_ne = 0;
  int    prev_d = -1, prev_e = -1;   // last decision as 2 c + half
  longint prev_phi = 0;
  int    next_group = -1;            // expected next group (-1: not armed)
  int    groups = 0;
  int    fails = 0;
  longint k = 0;

  task automatic fail(string what);
    fails++;
    $display("ASSERT FAIL demux.sv: %s", what);
  endtask

  initial begin
    for (int i = 0; i < 16; i++) begin
      dtag[i][0] = -1; dtag[i][1] = -1; etag[i][0] = -1; etag[i][1] = -1;
    end
  end

  always @(posedge tick) begin
    int h, s;
    k++;
    if (n_d != last_nd) begin
      last_nd = n_d;
      h = is180_d ? 1 : 0; s = 2 * cyc_d + h;
      if (prev_d >= 0 && s != prev_d + 1) fail($sformatf("data decision cycle %0d.%0d after %0d.%0d", cyc_d, 5 * h, prev_d / 2, 5 * (prev_d % 2)));
      prev_d = s;
      if (cyc_d >= 0) begin dbit[cyc_d % 16][h] = val_d; dtag[cyc_d % 16][h] = cyc_d; end
    end
    if (n_e != last_ne) begin
      last_ne = n_e;
      h = is270_e ? 1 : 0; s = 2 * cyc_e + h;
      if (prev_e >= 0 && s != prev_e + 1) fail($sformatf("edge decision cycle %0d.%0d after %0d.%0d", cyc_e, 5 * h, prev_e / 2, 5 * (prev_e % 2)));
      prev_e = s;
      if (cyc_e >= 0) begin ebit[cyc_e % 16][h] = val_e; etag[cyc_e % 16][h] = cyc_e; end
    end
    if (phi_int != prev_phi) begin
      // CK133 falling: launch the group of the previous CK133 period
      if ((prev_phi % 4) < 2 && (phi_int % 4) >= 2) begin
        int g, c;
        logic [7:0] d, e;
        bit ok;
        g = int'(phi_int / 4) - 1;
        ok = 1;
        for (int j = 0; j < 4; j++) begin
          c = 4 * g + j;
          if (c < 0) begin ok = 0; d[2*j] = 0; d[2*j+1] = 0; e[2*j] = 0; e[2*j+1] = 0; continue; end
          d[2*j]   = dbit[c % 16][0]; d[2*j+1] = dbit[c % 16][1];
          e[2*j]   = ebit[c % 16][0]; e[2*j+1] = ebit[c % 16][1];
          if (dtag[c % 16][0] != c || dtag[c % 16][1] != c || etag[c % 16][0] != c || etag[c % 16][1] != c) ok = 0;
        end
        if (next_group >= 0) begin
          if (g != next_group) fail($sformatf("group %0d launched after group %0d", g, next_group - 1));
          if (!ok) fail($sformatf("group %0d: a decision of its cycles is missing or stale", g));
        end
        if (ok || next_group >= 0) next_group = g + 1;   // armed by the first complete group
        if (ok) groups++;
        dq <= d; eq <= e;
      end
      prev_phi = phi_int;
    end
    ck133    <= (phi_int % 4) < 2;
    n_groups <= groups;
    n_fail   <= fails;
  end
endmodule
