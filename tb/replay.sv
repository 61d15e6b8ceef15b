// Replay of DQ/EQ words through the logic
`timescale 1ps / 1fs
module replay;
  localparam real CK_PS  = 1.0e12 / 132.8125e6;
  localparam real REF_PS = 1.0e12 / 66.40625e6;

  logic        rst_n = 1'b0, refclk = 1'b0, ck133 = 1'b0;
  logic [7:0]  dq = '0, eq = '0;
  logic        reg_wr = 1'b0;
  logic [5:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0, reg_rdata;
  logic        os_s, wck, ready, fault;
  logic [5:0]  os_m;
  logic [4:0]  band, shift;
  logic [6:0]  integ;
  logic [15:0] rx_data, rx_edge;
  logic [3:0]  fault_code, state;

  thurlo_logic dut (.*);

  real rt = 0.0;
  initial forever begin
    refclk = ~refclk;
    rt += REF_PS / 2.0;
    #(rt - $realtime);
  end

  real ct = 0.0;
  initial forever begin
    ck133 = ~ck133;
    ct += CK_PS / 2.0;
    #(ct - $realtime);
  end

  // a register write: reg_wr set after a wck falling edge, taken on the next rising edge
  task automatic wr(input logic [5:0] a, input logic [15:0] d);
    @(negedge wck);
    reg_wr = 1'b1; reg_addr = a; reg_wdata = d;
    @(negedge wck);
    reg_wr = 1'b0;
  endtask

  task automatic rd32(input logic [5:0] a, output logic [31:0] d);
    @(negedge wck);
    reg_addr = a;
    #(10.0);
    d[15:0] = reg_rdata;
    @(negedge wck);
    reg_addr = a + 6'd1;
    #(10.0);
    d[31:16] = reg_rdata;
  endtask

  logic [7:0] ld[$], le[$];


  // the scan's configuration and the clamps of rtl/margin_scan.sv
  bit scan_on = 0;
  int slip = 0, os0 = 0, sc_w = 0, sc_s = 1, sc_d = 2, sc_jf = -4, sc_jl = 4, sc_step = 15;
  int sc_shf = 0, sc_shl = 16;
  function automatic int clampi(int v, int lo, int hi);
    return (v < lo) ? lo : (v > hi) ? hi : v;
  endfunction

  // per file word (counted from the word edge that takes word 0): codes, and margin_scan's count
  int widx = -1000;
  int w_os[$], w_sh[$];
  bit w_in[$];
  int w_pt[$];
  bit waited = 0;
  always @(posedge wck) begin
    if (widx > -1000) begin
      widx++;
      if (widx >= 0) begin
        w_os.push_back(os_s ? -int'(os_m) : int'(os_m));
        w_sh.push_back(int'(shift));
        w_in.push_back(dut.u_scan.a_in);
        w_pt.push_back(int'(dut.u_scan.n_done));
      end
    end
    if (dut.u_scan.wt) waited = 1;
  end

  // host: take each point on the word after it is held
  // Leave the last point unreleased, so that the host's last write lies well before the file's
  // end, and restore reg_addr after each read, so that a write of the main process stands.
  int np = 0, h_idx[$], h_cnt[$], h_flg[$], h_lst[$];
  bit host_on = 0;
  initial begin
    logic [15:0] r, x;
    logic [5:0]  a;
    wait (host_on);
    while (np < (sc_jl - sc_jf + 1) * (sc_shl - sc_shf + 1)) begin
      @(negedge wck);
      #(20.0);
      a = reg_addr;
      reg_addr = 6'h24;
      #(1.0);
      r = reg_rdata;
      reg_addr = 6'h23;
      #(1.0);
      x = reg_rdata;
      reg_addr = a;
      if (r[9]) begin
        if (int'(x[7:0]) != np) $fatal(1, "replay: the scan handed over point %0d as point %0d", x[7:0], np);
        h_idx.push_back(int'(x[7:0]));
        h_cnt.push_back(int'(r[7:0]));
        h_flg.push_back(int'(r[8]));
        h_lst.push_back(int'(r[10]));
        np++;
        if (np < (sc_jl - sc_jf + 1) * (sc_shl - sc_shf + 1)) begin
          reg_wr = 1'b1; reg_addr = 6'h24; reg_wdata = 16'h0000;
          @(negedge wck);
          reg_wr = 1'b0;
        end
      end
    end
  end

  // the scan's map and the codes a word (after the file; the scan has ended within it)
  task automatic scan_report(int nw);
    int n, nj;
    logic [15:0] st, nl;
    if (w_os.size() < nw) $fatal(1, "replay: %0d words recorded of %0d", w_os.size(), nw);
    // the start latency, from margin_scan's count: no point's word while word sc_w - 1 is taken,
    // the first word of point 0 while word sc_w is
    if (w_in[sc_w - 1] || !w_in[sc_w] || w_pt[sc_w] != 0)
      $fatal(1, "replay: the scan's first settle word is not file word %0d (point words %0d/%0d, points handed over %0d)",
             sc_w, w_in[sc_w - 1], w_in[sc_w], w_pt[sc_w]);
    if (waited) $fatal(1, "replay: the scan waited for the host to release a point");
    @(negedge wck);
    reg_addr = 6'h20;
    #(10.0);
    st = reg_rdata;
    if (st[0] || (!st[14] && !st[13])) $fatal(1, "replay: the scan has not ended (SCAN_CTRL %04h)", st);
    nj = sc_jl - sc_jf + 1;
    n  = nj * (sc_shl - sc_shf + 1);
    if (np != n) $fatal(1, "replay: %0d points handed over of %0d", np, n);
    for (int p = 0; p < n; p++) begin
      int j;
      j = sc_jf + p % nj;
      $display("scan_point idx=%0d shift=%0d j=%0d os=%0d errors=%0d flagged=%0d lost=%0d", h_idx[p],
               sc_shf + p / nj, j, clampi(os0 + j * sc_step, -63, 63), h_cnt[p], h_flg[p], h_lst[p]);
    end
    reg_addr = 6'h25;
    #(10.0);
    nl = reg_rdata;
    for (int w = 0; w < nw; w++) $display("scan_codes word=%0d os=%0d shift=%0d", w, w_os[w], w_sh[w]);
    $display("scan_points = %0d", n);
    $display("scan_os0 = %0d", os0);
    $display("scan_sync_at_start = %0d", st[15]);
    $display("scan_lost = %0d", nl[7:0]);
    $display("scan_aborted = %0d", st[13]);
  endtask

  initial begin
    string fn, line;
    int    fd, n, pat, nw;
    logic [7:0] a, b;
    logic [15:0] ctrl;
    logic [31:0] e_n, b_n, l_n, x_n;
    logic        sync_end;

    // options
    if (!$value$plusargs("words=%s", fn)) $fatal(1, "replay: no +words=FILE given");
    if (!$value$plusargs("pattern=%d", pat)) pat = 7;
    if (pat != 7 && pat != 31) $fatal(1, "replay: +pattern must be 7 or 31");
    if ($value$plusargs("slip=%d", slip) && (slip < 0 || slip > 15)) $fatal(1, "replay: +slip must be 0..15");
    scan_on = $value$plusargs("scan_first_word=%d", sc_w);
    begin
      string v;
      bit any;
      any = 0;
      if ($value$plusargs("os0=%d", os0)) any = 1;
      if ($value$plusargs("scan_s=%d", sc_s)) any = 1;
      if ($value$plusargs("scan_d=%d", sc_d)) any = 1;
      if ($value$plusargs("scan_step=%d", sc_step)) any = 1;
      if ($value$plusargs("scan_j=%s", v)) begin
        any = 1;
        if ($sscanf(v, "%d,%d", sc_jf, sc_jl) != 2) $fatal(1, "replay: +scan_j=FIRST,LAST");
      end
      if ($value$plusargs("scan_sh=%s", v)) begin
        any = 1;
        if ($sscanf(v, "%d,%d", sc_shf, sc_shl) != 2) $fatal(1, "replay: +scan_sh=FIRST,LAST");
      end
      if (any && !scan_on) $fatal(1, "replay: scan options need +scan_first_word=W");
    end
    if (scan_on) begin
      if (sc_s < 0 || sc_s > 7 || sc_d < 0 || sc_d > 15 || sc_step < 0 || sc_step > 63 ||
          sc_jf < -8 || sc_jf > 7 || sc_jl < -8 || sc_jl > 7 || sc_shf < 0 || sc_shf > 31 ||
          sc_shl < 0 || sc_shl > 31 || os0 < -63 || os0 > 63)
        $fatal(1, "replay: scan options out of their fields (S 0..7, D 0..15, j -8..7, step 0..63, shift 0..31, os0 -63..63)");
      if (sc_w < 2) $fatal(1, "replay: +scan_first_word must be at least 2");
      // the range as margin_scan takes it
      sc_jf = clampi(sc_jf, -4, 4); sc_jl = clampi(sc_jl, -4, 4); if (sc_jl < sc_jf) sc_jl = sc_jf;
      sc_shf = clampi(sc_shf, 0, 16); sc_shl = clampi(sc_shl, 0, 16); if (sc_shl < sc_shf) sc_shl = sc_shf;
      if (sc_d == 0) sc_d = 1;
    end

    // read the file
    fd = $fopen(fn, "r");
    if (fd == 0) $fatal(1, "replay: cannot open %s", fn);
    while ($fgets(line, fd) > 0) begin
      int k;
      k = 0;
      while (k < line.len() && (line[k] == " " || line[k] == "\t")) k++;
      if (k >= line.len() || line[k] == "#" || line[k] == "\n" || line[k] == "\r") continue;
      n = $sscanf(line, "%h %h", a, b);
      if (n != 2) $fatal(1, "replay: %s: cannot read the line \"%s\"", fn, line);
      ld.push_back(a);
      le.push_back(b);
    end
    $fclose(fd);
    if (ld.size() < 2) $fatal(1, "replay: %s holds fewer than two lines", fn);
    nw = ld.size() / 2;
    if (scan_on && sc_w + (sc_jl - sc_jf + 1) * (sc_shl - sc_shf + 1) * (sc_s + sc_d + 2) > nw)
      $fatal(1, "replay: the scan from word %0d (%0d points of %0d words) does not end within the file's %0d words",
             sc_w, (sc_jl - sc_jf + 1) * (sc_shl - sc_shf + 1), sc_s + sc_d + 2, nw);

    // steady bytes before the file: the file's first DQ0 everywhere
    dq = {8{ld[0][0]}};
    eq = {8{ld[0][0]}};
    #(200000.0);
    rst_n = 1'b1;
    repeat (8) @(posedge wck);
    ctrl = 16'h0004 | ((pat == 31) ? 16'h0002 : 16'h0000) | (16'(slip) << 8);   // force, loop off, pattern, slip
    if (scan_on) begin
      wr(6'h02, {8'h08, 8'(os0)});                              // FOS: os0, shift 8
      wr(6'h21, {2'd0, 6'(sc_step), 4'(sc_jl), 4'(sc_jf)});
      wr(6'h22, {3'd0, 5'(sc_shl), 3'd0, 5'(sc_shf)});
    end
    wr(6'h00, ctrl);
    repeat (40) @(posedge wck);
    // clear the counters; the clear acts on the word edge after the write's, and the file's first
    // word is consumed two word edges after that (a steady word between, which counts nothing)
    wr(6'h00, ctrl | 16'h0010);
    // the word edges from here: the next takes word -2, the one after word -1, then word 0
    widx = -3;
    // the scan's start: written for the word edge that takes word sc_w - 3, so that the scan
    // starts on the next edge and its count's first settle word is sc_w
    if (scan_on) begin
      fork
        begin
          repeat (sc_w - 1) @(negedge wck);
          reg_wr = 1'b1; reg_addr = 6'h20; reg_wdata = {8'd0, 4'(sc_d), 3'(sc_s), 1'b1};
          @(negedge wck);
          reg_wr = 1'b0;
          host_on = 1;
        end
      join_none
    end
    // now just after a wck falling edge (the write's second negedge): drive line 0 at the next
    // CK133 falling edge, where wck is low, so that it is captured as a word's low byte
    for (int i = 0; i < 2 * nw; i++) begin
      @(negedge ck133);
      dq = ld[i];
      eq = le[i];
    end
    // after the file: steady bytes (its last DQ7)
    // Write the counters' hold for the wck edge after the one that consumes the last full word,
    // so that they keep every file word and none of the steady ones.
    @(negedge ck133);
    dq = {8{ld[2 * nw - 1][7]}};
    eq = {8{ld[2 * nw - 1][7]}};
    @(negedge wck);
    @(negedge wck);
    sync_end = dut.prbs_sync;
    reg_wr = 1'b1; reg_addr = 6'h00; reg_wdata = ctrl | 16'h0020;
    @(negedge wck);
    reg_wr = 1'b0;

    // read the counters and report
    rd32(6'h10, e_n);
    rd32(6'h12, b_n);
    rd32(6'h14, l_n);
    rd32(6'h16, x_n);
    $display("replay_sync = %0d", sync_end);
    $display("replay_errors = %0d", e_n);
    $display("replay_bits = %0d", b_n);
    $display("replay_late = %0d", l_n);
    $display("replay_early = %0d", x_n);
    $display("replay_words = %0d", nw);
    if (scan_on) scan_report(nw);
    $finish;
  end
endmodule
