// Bench of the logic (rtl/thurlo_logic.sv) on a behavioural stand-in of the slice (tb/standin.sv).
// Built and run by tb/run.sh (bench `logic`): named cases with fixed seeds, each printing
// "PASS <name>" or "FAIL <name>" with what it saw, then `failures = N` and `cases = N`.
// Plusargs: +prbsdir=DIR, the folder holding prbs7.txt and prbs31.txt written by model/prbs.py
// (one bit a line) for the case source_matches_model_prbs; +only=NAME runs one task's cases
// (case_NAME) or one fault case; +trace prints each state change and fwd count.
`timescale 1ps / 1fs
module tb_thurlo;
  localparam real REF_PS = 1.0e12 / 66.40625e6;    // 15058.8 ps
  localparam real F_TGT  = 531.25e6;

  logic        rst_n = 1'b0, refclk = 1'b0;
  logic        ck133;
  logic [7:0]  dq, eq;
  logic        reg_wr = 1'b0;
  logic [5:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0, reg_rdata;
  logic        os_s;
  logic [5:0]  os_m;
  logic [4:0]  band, shift;
  logic [6:0]  integ;
  logic        wck, ready, fault;
  logic [15:0] rx_data, rx_edge;
  logic [3:0]  fault_code, state;

  thurlo_logic dut (.*);
  standin si (.band(band), .integ(integ), .os_s(os_s), .os_m(os_m), .shift(shift),
              .ck133(ck133), .dq(dq), .eq(eq));

  // ---- reference clock: 66.40625 MHz x (1 + ref_ppm 1e-6); ref_stop holds it ----
  real ref_ppm = 0.0;
  bit  ref_stop = 0;
  real rt_abs = 0.0;
  initial begin
    forever begin
      if (ref_stop) begin
        #(1000.0);
        rt_abs = $realtime;
        continue;
      end
      refclk = ~refclk;
      rt_abs += REF_PS / (1.0 + ref_ppm * 1.0e-6) / 2.0;
      #(rt_abs - $realtime);
    end
  end

  function automatic real fabs(real x);
    return (x < 0.0) ? -x : x;
  endfunction

  // +only=NAME runs the cases of one task (case_NAME) or one fault case (NAME) alone
  string only = "";
  function automatic bit pick(string n);
    return only == "" || only == n;
  endfunction

  // ---- results ----
  int failures = 0, cases = 0;
  task automatic result(string name, bit ok, string info);
    cases++;
    if (!ok) failures++;
    $display("%s %s  %s", ok ? "PASS" : "FAIL", name, info);
  endtask

  // ---- monitors (word clock) ----
  int   entries[16];              // entries into each state since the case's reset
  logic [3:0] st_q = '0;
  int   band_max_search;          // highest band driven in BAND / BRACKET
  int   first_band;               // band driven in the first BAND word
  bit   seen_band;
  bit   ever_sync, ever_ready;
  real  t_reset, t_ready;
  int   drift_in_lock = 0;        // case fault_lock: the frequency drifts while in LOCK
  bit   trace = 0;                // +trace: print every state change
  always @(posedge wck) begin
    if (state != st_q) begin
      entries[state]++;
      if (trace) $display("  t=%.2f us state %0d -> %0d  band=%0d integ=%0d os=%0d S=%0d", ($realtime - t_reset) * 1.0e-6, st_q, state, band, integ, os_code(), dut.band_step);
    end
    st_q <= state;
    if (trace && dut.fwd_done)
      $display("  t=%.2f us fwd count=%0d (window %0d) band=%0d integ=%0d f=%.3f MHz", ($realtime - t_reset) * 1.0e-6,
               dut.fwd_count, dut.fwd_sel, band, integ, si.f_now * 1.0e-6);
    if (state == 4'd1 || state == 4'd2) begin
      if (!seen_band) begin first_band = int'(band); seen_band = 1; end
      if (int'(band) > band_max_search) band_max_search = int'(band);
    end
    if (dut.prbs_sync) ever_sync = 1;
    if (ready && !ever_ready) begin ever_ready = 1; t_ready = $realtime; end
    if (drift_in_lock != 0) si.fdrift = (state == 4'd5) ? si.fdrift + 1.5e-4 : 0.0;  // 1 %/us
  end

  // ---- register port (word clock) ----
  task automatic wr(input logic [5:0] a, input logic [15:0] d);
    @(negedge wck);
    reg_wr = 1'b1; reg_addr = a; reg_wdata = d;
    @(negedge wck);
    reg_wr = 1'b0;
  endtask
  task automatic rd(input logic [5:0] a, output logic [15:0] d);
    @(negedge wck);
    reg_addr = a;
    #(10.0);
    d = reg_rdata;
  endtask
  task automatic rd32(input logic [5:0] a, output logic [31:0] d);
    logic [15:0] lo, hi;
    rd(a, lo);
    rd(a + 6'd1, hi);
    d = {hi, lo};
  endtask

  // ---- case set-up ----
  task automatic start(int unsigned seed);
    rst_n = 1'b0;
    si.mode = 0; si.stop = 0; si.order = 7; si.src = 0; si.invert = 0; si.byterev = 0;
    si.timerev = 0; si.ekind = 0; si.f0 = 384.3e6; si.ratio = 1.0195; si.span = 0.086;
    si.fscale = 1.0; si.fdrift = 0.0; si.f_over = 0.0; si.kp = 0.025; si.amp = 100.0;
    si.offset = 0.0; si.noise = 1.0; si.isi = 0.0; si.err_at.delete();
    si.reset_source(seed);
    ref_ppm = 0.0; ref_stop = 0; drift_in_lock = 0;
    #(200000.0);
    foreach (entries[i]) entries[i] = 0;
    band_max_search = 0; first_band = -1; seen_band = 0;
    ever_sync = 0; ever_ready = 0; t_ready = 0.0;
    rst_n = 1'b1;
    t_reset = $realtime;
    // the word domain leaves reset two word clocks later; registers are written after that
    repeat (3) @(posedge wck);
  endtask

  task automatic run_us(real us);
    #(us * 1.0e6);
  endtask

  // wait (in simulated time) until ready, fault or the limit
  task automatic wait_ready_or_fault(real us_limit);
    real t0;
    t0 = $realtime;
    while (!ready && !fault && ($realtime - t0) < us_limit * 1.0e6) #(100000.0);
  endtask

  task automatic wait_fault(real us_limit);
    real t0;
    t0 = $realtime;
    while (!fault && ($realtime - t0) < us_limit * 1.0e6) #(100000.0);
  endtask

  function automatic int os_code();
    return os_s ? -int'(os_m) : int'(os_m);
  endfunction

  function automatic string codes();
    return $sformatf("band=%0d integ=%0d os=%0d shift=%0d state=%0d fault_code=%0d",
                     band, integ, os_code(), shift, state, fault_code);
  endfunction

  // =============================================================================================
  // cases
  // =============================================================================================

  // The tb's source against model/prbs.py's sequence (files written by tb/run.sh).
  task automatic case_source_matches();
    string dir, fn;
    int    fd, b, bad, n;
    if (!$value$plusargs("prbsdir=%s", dir)) dir = ".";
    bad = 0; n = 0;
    for (int j = 0; j < 2; j++) begin
      int ord, i;
      ord = (j == 0) ? 7 : 31;
      si.order = ord; si.src = 0;
      si.reset_source(1);
      fn = $sformatf("%s/prbs%0d.txt", dir, ord);
      fd = $fopen(fn, "r");
      if (fd == 0) begin
        result("source_matches_model_prbs", 0, {"cannot open ", fn});
        return;
      end
      i = 0;
      while ($fscanf(fd, "%d", b) == 1) begin
        if (si.src_bit(longint'(i)) != b[0]) bad++;
        i++;
        n++;
      end
      $fclose(fd);
    end
    result("source_matches_model_prbs", bad == 0 && n >= 8000,
           $sformatf("bits=%0d mismatches=%0d", n, bad));
  endtask

  bit gb_run = 0;
  // Gearbox: order to the contract (DQ0 earliest, EQ[k] between DQ[k] and DQ[k+1]) and bit slip.
  task automatic case_gearbox();
    bit    sd[$], se[$];
    int    a0, bad, words;
    logic [15:0] w, we;
    start(11);
    si.mode = 2;
    gb_run = 1;
    // a stream of data bits and an independent stream of edge bits, one byte a CK133 period
    fork
      begin
        logic [31:0] r;
        r = 32'h1234_5678;
        while (gb_run) begin
          @(posedge ck133);
          r = r ^ (r << 13); r = r ^ (r >> 17); r = r ^ (r << 5);
          @(negedge ck133);
          si.byte_d = r[7:0];
          si.byte_e = r[15:8];
        end
      end
    join_none
    // record the bytes as the logic captures them (CK133 rising) into bit streams
    fork
      while (gb_run) begin
        @(posedge ck133);
        for (int k = 0; k < 8; k++) begin sd.push_back(dq[k]); se.push_back(eq[k]); end
      end
    join_none
    run_us(1.0);
    bad = 0; words = 0;
    for (int s = 0; s < 16; s++) begin
      wr(6'h00, 16'(s) << 8);                  // CTRL: slip s
      repeat (4) @(posedge wck);
      for (int n = 0; n < 6; n++) begin
        @(posedge wck);
        #(10.0);
        w = rx_data; we = rx_edge;
        // find w in the stream (the latest occurrence), then check the slip offset
        a0 = -1;
        for (int i = sd.size() - 16; i >= 0 && i >= sd.size() - 64; i--) begin
          bit ok;
          ok = 1;
          for (int k = 0; k < 16; k++) if (sd[i + k] != w[k]) ok = 0;
          if (ok) begin a0 = i; break; end
        end
        if (a0 < 0) bad++;
        else begin
          for (int k = 0; k < 16; k++) if (se[a0 + k] != we[k]) bad++;
          // slip s takes the word s bits earlier than the byte boundary
          if (((a0 + s) % 8) != 0) bad++;
        end
        words++;
      end
    end
    gb_run = 0;
    wr(6'h00, 16'h0000);
    result("gearbox_order_and_slip", bad == 0,
           $sformatf("words=%0d mismatches=%0d (16 slips, data and edge order)", words, bad));
  endtask

  // fwd: counts at 0, +-0.4 % and +-1 % on each window
  task automatic case_fwd(int sel, int n);
    real   dl[5];
    int    bad;
    string info;
    logic [15:0] r;
    dl = '{0.0, 0.004, -0.004, 0.01, -0.01};
    start(21 + sel);
    si.src = 3;                              // idle input: no votes pull the clock
    si.f_over = F_TGT;
    run_us(0.5);
    wr(6'h00, 16'h0004);                     // force
    bad = 0; info = "";
    for (int i = 0; i < 5; i++) begin
      real expct;
      si.f_over = F_TGT * (1.0 + dl[i]);
      for (int rep = 0; rep < 3; rep++) begin
        int c;
        wr(6'h04, 16'h8000 | 16'(sel));
        r = 0;
        for (int t = 0; t < 3000 && !r[15]; t++) rd(6'h04, r);
        c = int'(r[10:0]);
        expct = real'(n) * (1.0 + dl[i]);
        if (!r[15] || fabs(real'(c) - expct) > 2.0) bad++;
        if (rep == 0) info = {info, $sformatf(" %.1f%%:%0d", dl[i] * 100.0, c)};
      end
    end
    result($sformatf("fwd_window_%0d", n), bad == 0,
           $sformatf("counts (expected N(1+d) +-2):%s; out of bound %0d of 15", info, bad));
  endtask

  // Watchdog (R9): the word clock stops; codes at their start values; bring-up again after.
  task automatic case_watchdog();
    bit ok_hold, ok_after;
    logic [15:0] st;
    start(31);
    wait_ready_or_fault(60.0);
    run_us(1.0);
    si.stop = 1;
    run_us(3.0);
    ok_hold = (band == 5'd0 && integ == 7'd64 && os_code() == 0 && shift == 5'd8 &&
               state == 4'd0 && dut.hold == 1'b1);
    $display("  watchdog: stopped 3 us: %s hold=%0d", codes(), dut.hold);
    ever_ready = 0;
    si.stop = 0;
    wait_ready_or_fault(60.0);
    rd(6'h08, st);
    ok_after = ready && st[13];
    result("watchdog_stopped_word_clock", ok_hold && ok_after,
           $sformatf("start codes held while stopped=%0d, ready again=%0d, status held flag=%0d",
                     ok_hold, ready, st[13]));
  endtask

  // A fault case: the stand-in set up by the caller; expect fault_code fc after 1 + 3 attempts.
  task automatic expect_fault(string name, int fc, real us_limit, string why);
    logic [15:0] r;
    int used;
    wait_fault(us_limit);
    rd(6'h0C, r);
    used = (int'(r) >> (2 * (fc - 1))) & 3;
    result(name, fault && fault_code == 4'(fc) && state == 4'd10 && used == 3 && !ever_ready,
           $sformatf("%s: fault=%0d fault_code=%0d (expected %0d), retries used=%0d (expected 3), t=%.1f us",
                     why, fault, fault_code, fc, used, ($realtime - t_reset) * 1.0e-6));
  endtask

  // Full bring-up to ready; then PRBS errors over 400 words. With a planted offset, the trimmed
  // code must cancel it within 3 LSB (2.2 mV at the 0.72 mV step of tt, against the 8 mV row of
  // the trimmed offset)
  task automatic case_bringup(string name, int ord, real fscale, real offset, int unsigned seed);
    logic [31:0] e, b;
    real fe;
    bit  ok;
    start(seed);
    si.order = ord; si.fscale = fscale; si.offset = offset; si.noise = 2.0;
    si.reset_source(seed);
    if (ord == 31) begin
      wr(6'h00, 16'h0002);
    end
    wait_ready_or_fault(80.0);
    ok = ready;
    fe = (si.f_now / F_TGT - 1.0) * 100.0;
    if (ready) begin
      wr(6'h00, {14'd0, ord == 31, 1'b0} | 16'h0010);    // clear counters
      repeat (400) @(posedge wck);
      wr(6'h00, {14'd0, ord == 31, 1'b0} | 16'h0020);    // snapshot
      rd32(6'h10, e);
      rd32(6'h12, b);
      ok = ok && e == 0 && b >= 32'd6000 && ready;
    end
    ok = ok && first_band == 0 && ($realtime - t_reset) < 80.0e6;
    result(name, ok && (t_ready - t_reset) <= 40.0e6 && fabs(fe) < 0.3 &&
                 (offset == 0.0 || fabs(real'(os_code()) + offset) <= 3.0),
           $sformatf("ready=%0d lock_us=%.2f %s f_err=%.3f%% errors=%0d bits=%0d band_max_in_search=%0d planted_offset=%.0f",
                     ready, (t_ready - t_reset) * 1.0e-6, codes(), fe, e, b, band_max_search, offset));
  endtask

  // The band search starts at band 0 and never runs more than one band above where it ends
  // (the second review, case 3), at three oscillator scales
  task automatic case_band_from_0(real fscale, int unsigned seed);
    int  final_band;
    start(seed);
    si.fscale = fscale;
    while (!ready && !fault && state != 4'd3 && ($realtime - t_reset) < 60.0e6) #(10000.0);
    final_band = int'(band);
    result($sformatf("band_search_from_band0_x%.2f", fscale),
           first_band == 0 && state == 4'd3 && band_max_search <= final_band + 1,
           $sformatf("first band=%0d, chosen band=%0d, highest band driven in the search=%0d, at %.1f us",
                     first_band, final_band, band_max_search, ($realtime - t_reset) * 1.0e-6));
  endtask

  // R10: integ drifts to a rail in READY; the logic re-acquires
  task automatic case_rail();
    logic [15:0] sq;
    int integ_at;
    start(41);
    wait_ready_or_fault(60.0);
    // the oscillator slows 0.1 %/us: integ rises to its rail
    for (int i = 0; i < 100 && ready; i++) begin
      si.fdrift -= 0.001;
      run_us(1.0);
      integ_at = int'(integ);
    end
    $display("  rail: left ready at integ=%0d, fdrift=%.2f%%, state=%0d", integ_at,
             si.fdrift * 100.0, state);
    ever_ready = 0;
    wait_ready_or_fault(80.0);
    rd(6'h0B, sq);
    result("integ_rail_reacquires", ready && sq[7:0] == 8'd1 && integ > 7'd20 && integ < 7'd108,
           $sformatf("re-acquisitions=%0d, ready again=%0d, %s, band step=%0d codes",
                     sq[7:0], ready, codes(), sq[15:8]));
  endtask

  // fwd out of its window in READY: an 8 % step of the oscillator, beyond what the loop holds
  task automatic case_fwd_window_ready();
    logic [15:0] sq;
    start(43);
    wait_ready_or_fault(60.0);
    si.fscale = 1.08;
    run_us(10.0);
    ever_ready = 0;
    wait_ready_or_fault(80.0);
    rd(6'h0B, sq);
    result("fwd_out_of_window_reacquires", ready && sq[7:0] >= 8'd1,
           $sformatf("re-acquisitions=%0d, ready again=%0d, %s", sq[7:0], ready, codes()));
  endtask

  // PRBS checker on a direct stream: sync, then planted errors counted exactly
  task automatic case_prbs_errors(int ord);
    logic [31:0] e, b;
    int nplant;
    start(51 + ord);
    si.mode = 1; si.order = ord; si.noise = 0.0;
    si.reset_source(51 + ord);
    wr(6'h00, 16'h0004 | ((ord == 31) ? 16'h0002 : 16'h0));
    repeat (40) @(posedge wck);
    wr(6'h00, 16'h0014 | ((ord == 31) ? 16'h0002 : 16'h0));          // clear counters
    // plant errors ahead of the source: every 701 bits, 9 of them
    nplant = 9;
    for (int i = 0; i < nplant; i++) si.err_at.push_back(si.nbits + 2000 + 701 * longint'(i));
    repeat (600) @(posedge wck);
    wr(6'h00, 16'h0024 | ((ord == 31) ? 16'h0002 : 16'h0));          // snapshot
    rd32(6'h10, e);
    rd32(6'h12, b);
    result($sformatf("prbs%0d_sync_and_planted_errors", ord),
           dut.prbs_sync && e == 32'(nplant) && b >= 32'd9000 && b % 16 == 0,
           $sformatf("sync=%0d errors=%0d (planted %0d) bits=%0d", dut.prbs_sync, e, nplant, b));
  endtask

  // Streams that must never sync (R8, R1)
  task automatic case_no_sync(string name, int ord, int srcv, bit inv, bit brev, bit trev);
    start(61);
    si.mode = 1; si.order = ord; si.src = srcv; si.invert = inv; si.byterev = brev;
    si.timerev = trev;
    si.reset_source(61);
    wr(6'h00, 16'h0004 | ((ord == 31) ? 16'h0002 : 16'h0));
    ever_sync = 0;
    repeat (3000) @(posedge wck);
    result(name, !ever_sync, $sformatf("sync seen=%0d over 3000 words", ever_sync));
  endtask

  // Votes move integ the right way (force with the integral loop on)
  task automatic case_votes(int kind);
    logic [31:0] l, e;
    int i0;
    start(71 + kind);
    si.mode = 1; si.ekind = kind;
    si.reset_source(71 + kind);
    wr(6'h00, 16'h000C);                       // force + loop
    wr(6'h00, 16'h001C);                       // clear vote counters
    i0 = int'(integ);
    repeat (100) @(posedge wck);
    wr(6'h00, 16'h002C);                       // snapshot
    rd32(6'h14, l);
    rd32(6'h16, e);
    result(kind == 1 ? "votes_late_only_raise_integ" : "votes_early_only_lower_integ",
           kind == 1 ? (int'(integ) > i0 + 5 && l > 0 && e == 0)
                     : (int'(integ) < i0 - 5 && e > 0 && l == 0),
           $sformatf("integ %0d -> %0d over 100 words, late=%0d early=%0d", i0, integ, l, e));
  endtask

  // Offset trim by the idle-input fallback: no transitions, 0 V input, planted offset
  task automatic case_trim_idle(real offset);
    logic [15:0] st;
    start(81);
    si.src = 3; si.offset = offset; si.noise = 4.0;
    while (state != 4'd8 && !fault && ($realtime - t_reset) < 80.0e6) #(10000.0);
    rd(6'h08, st);
    result($sformatf("trim_idle_fallback_%0d", int'(offset)),
           state == 4'd8 && st[12] && fabs(real'(os_code()) + offset) <= 3.0,
           $sformatf("state=%0d idle flag=%0d os=%0d (planted offset %.0f LSB: expected %0d +-3)",
                     state, st[12], os_code(), offset, -int'(offset)));
  endtask

  // R3 and L7: the oscillator's centre swept across two band steps in 0.25 % increments; every
  // point reaches ready within 40 us with integ within half a band step of centre
  task automatic case_sweep();
    int    bad, worst_integ;
    real   worst_t;
    string info;
    logic [15:0] sq;
    bad = 0; worst_t = 0.0; worst_integ = 0; info = "";
    for (int i = 0; i <= 16; i++) begin
      real fs;
      int  di;
      fs = 1.0 - 0.02 + 0.0025 * real'(i);
      start(300 + i);
      si.fscale = fs;
      wait_ready_or_fault(80.0);
      rd(6'h0B, sq);
      di = int'(integ) - 64;
      if (di < 0) di = -di;
      if (!ready || (t_ready - t_reset) > 40.0e6 || 2 * di > int'(sq[15:8])) begin
        bad++;
        info = {info, $sformatf(" [x%.4f ready=%0d t=%.1f %s S=%0d]", fs, ready,
                                (t_ready - t_reset) * 1.0e-6, codes(), sq[15:8])};
      end
      if ((t_ready - t_reset) > worst_t) worst_t = t_ready - t_reset;
      if (di > worst_integ) worst_integ = di;
    end
    result("sweep_two_band_steps", bad == 0,
           $sformatf("17 points x0.98..x1.02: %0d bad, slowest lock %.2f us, largest |integ - 64| %0d%s",
                     bad, worst_t * 1.0e-6, worst_integ, info));
  endtask

  // Offset trim by edge statistics over planted offsets -60..60 LSB (noise 2 LSB rms): the
  // residual offset after bring-up
  task automatic case_trim_sweep();
    int    bad, worst;
    string info;
    bad = 0; worst = 0; info = "";
    for (int i = 0; i <= 12; i++) begin
      int off, res;
      off = -60 + 10 * i;
      start(400 + i);
      si.offset = real'(off); si.noise = 2.0;
      wait_ready_or_fault(80.0);
      res = off + os_code();
      if (res < 0) res = -res;
      if (res > worst) worst = res;
      if (!ready || res > 3) begin
        bad++;
        info = {info, $sformatf(" [offset %0d: ready=%0d os=%0d]", off, ready, os_code())};
      end
    end
    result("trim_edge_statistics_sweep", bad == 0,
           $sformatf("13 offsets -60..60 LSB: %0d bad (residual > 3 LSB or no ready), largest residual %0d LSB%s",
                     bad, worst, info));
  endtask

  // Offset trim on a small eye: +-20 LSB of signal (about 30 mVppd at the la input at the tt
  // step), a bit after a transition at 0.6 of that, with +-15 LSB planted: the offset closes the
  // isolated bits of one sign
  task automatic case_trim_small_eye(real offset);
    start(450 + int'(offset));
    si.amp = 20.0; si.isi = 0.4; si.offset = offset; si.noise = 0.5;
    wait_ready_or_fault(80.0);
    result($sformatf("trim_small_eye_%0d", int'(offset)),
           ready && fabs(real'(os_code()) + offset) <= 3.0,
           $sformatf("ready=%0d lock_us=%.2f %s planted_offset=%.0f (expected os %0d +-3)",
                     ready, (t_ready - t_reset) * 1.0e-6, codes(), offset, -int'(offset)));
  endtask

  // All-zeros and all-ones on the slice never reach ready (R8)
  task automatic case_no_ready_steady(int level);
    start(91 + level);
    si.src = 1 + level;
    wait_fault(200.0);
    result(level == 0 ? "no_ready_all_zeros_slice" : "no_ready_all_ones_slice", !ever_ready && fault,
           $sformatf("ready seen=%0d, fault=%0d fault_code=%0d", ever_ready, fault, fault_code));
  endtask

  // Time-outs and failures: each state's fault code after its 3 retries
  function automatic string fault_name(int f);
    case (f)
      1: return "fault_band_out_of_range";
      2: return "fault_band_fwd_timeout";
      3: return "fault_fine_integ_dead";
      4: return "fault_lock_not_settled";
      5: return "fault_reband_out_of_range";
      6: return "fault_trim_out_of_range";
      default: return "fault_sync_timeout";
    endcase
  endfunction

  task automatic case_fault(int f);
    start(200 + f);
    case (f)
      1: begin si.fscale = 0.5;  expect_fault(fault_name(f), 1, 200.0, "oscillator x0.5: every band too slow"); end
      2: begin ref_stop = 1;     expect_fault(fault_name(f), 1, 300.0, "reference stopped: every fwd count times out"); end
      3: begin si.span = 0.0;    expect_fault(fault_name(f), 2, 300.0, "integ span 0: integ moves nothing"); end
      4: begin drift_in_lock = 1; expect_fault(fault_name(f), 3, 400.0, "the oscillator drifts 1 %/us while in LOCK"); end
      5: begin si.fscale = 0.738; expect_fault(fault_name(f), 4, 400.0, "the target needs band 31 near integ 107"); end
      6: begin si.offset = 90.0; expect_fault(fault_name(f), 5, 400.0, "offset +90 LSB, beyond the os range"); end
      default: begin si.invert = 1; expect_fault(fault_name(f), 6, 400.0, "inverted PRBS7 never syncs"); end
    endcase
  endtask

  // =============================================================================================
  initial begin
    #(1000.0);
    if ($test$plusargs("trace")) trace = 1;
    void'($value$plusargs("only=%s", only));
    if (pick("case_source_matches")) case_source_matches();
    if (pick("case_gearbox")) case_gearbox();
    if (pick("case_fwd")) case_fwd(0, 64);
    if (pick("case_fwd")) case_fwd(1, 256);
    if (pick("case_fwd")) case_fwd(2, 512);
    if (pick("case_bringup")) case_bringup("bringup_prbs7", 7, 1.0, 0.0, 101);
    if (pick("case_bringup")) case_bringup("bringup_prbs31", 31, 1.0, 0.0, 102);
    if (pick("case_bringup")) case_bringup("bringup_slow_x0.85", 7, 0.85, 0.0, 103);
    if (pick("case_bringup")) case_bringup("bringup_fast_x1.22", 7, 1.22, 0.0, 104);
    if (pick("case_bringup")) case_bringup("trim_edge_statistics_+20", 7, 1.0, 20.0, 105);
    if (pick("case_bringup")) case_bringup("trim_edge_statistics_-35", 7, 1.0, -35.0, 106);
    if (pick("case_trim_sweep")) case_trim_sweep();
    if (pick("case_trim_small_eye")) case_trim_small_eye(15.0);
    if (pick("case_trim_small_eye")) case_trim_small_eye(-15.0);
    if (pick("case_trim_idle")) case_trim_idle(15.0);
    if (pick("case_trim_idle")) case_trim_idle(-25.0);
    if (pick("case_sweep")) case_sweep();
    if (pick("case_band_from_0")) case_band_from_0(1.0, 111);
    if (pick("case_band_from_0")) case_band_from_0(0.85, 112);
    if (pick("case_band_from_0")) case_band_from_0(1.22, 113);
    if (pick("case_watchdog")) case_watchdog();
    if (pick("case_votes")) case_votes(1);
    if (pick("case_votes")) case_votes(0);
    if (pick("case_prbs_errors")) case_prbs_errors(7);
    if (pick("case_prbs_errors")) case_prbs_errors(31);
    if (pick("case_no_sync")) case_no_sync("no_sync_all_zeros", 7, 1, 0, 0, 0);
    if (pick("case_no_sync")) case_no_sync("no_sync_all_ones", 7, 2, 0, 0, 0);
    if (pick("case_no_sync")) case_no_sync("no_sync_prbs7_inverted", 7, 0, 1, 0, 0);
    if (pick("case_no_sync")) case_no_sync("no_sync_prbs31_inverted", 31, 0, 1, 0, 0);
    if (pick("case_no_sync")) case_no_sync("no_sync_prbs7_byte_reversed", 7, 0, 0, 1, 0);
    if (pick("case_no_sync")) case_no_sync("no_sync_prbs31_byte_reversed", 31, 0, 0, 1, 0);
    if (pick("case_no_sync")) case_no_sync("no_sync_prbs7_time_reversed", 7, 0, 0, 0, 1);
    if (pick("case_no_ready_steady")) case_no_ready_steady(0);
    if (pick("case_no_ready_steady")) case_no_ready_steady(1);
    if (pick("case_rail")) case_rail();
    if (pick("case_fwd_window_ready")) case_fwd_window_ready();
    // time-outs and failures: each state's fault code after its retries
    for (int f = 1; f <= 7; f++) if (pick("case_fault") || pick(fault_name(f))) case_fault(f);
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end
endmodule
