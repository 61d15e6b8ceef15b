// Bench of the logic on the stand-in slice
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
    si.offset = 0.0; si.noise = 1.0; si.isi = 0.0; si.edge_w = 0.4; si.err_at.delete();
    si.drop = 0; si.inv_sh = '0; si.flat_sh = '0;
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

  // ---- cases ----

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
  // gearbox: bit order (DQ0 earliest, EQ[k] between DQ[k] and DQ[k+1]) and bit slip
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

  // watchdog: the word clock stops, the codes sit at their start values, then bring-up again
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

  // bring-up to ready, then PRBS errors over 400 words
  // Allow the trimmed code a residual of 3 LSB against a planted offset: 2.2 mV at the tt step,
  // inside the trimmed offset's limit of 8 mV.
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
      wr(6'h00, {14'd0, ord == 31, 1'b0} | 16'h0020);    // hold the counters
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

  // band search from band 0, never more than one band above where it ends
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

  // integ drifts to a rail in READY: the logic re-acquires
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
    wr(6'h00, 16'h0024 | ((ord == 31) ? 16'h0002 : 16'h0));          // hold the counters
    rd32(6'h10, e);
    rd32(6'h12, b);
    result($sformatf("prbs%0d_sync_and_planted_errors", ord),
           dut.prbs_sync && e == 32'(nplant) && b >= 32'd9000 && b % 16 == 0,
           $sformatf("sync=%0d errors=%0d (planted %0d) bits=%0d", dut.prbs_sync, e, nplant, b));
  endtask

  // streams that must never sync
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
    wr(6'h00, 16'h002C);                       // hold the counters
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

  // oscillator swept over two band steps: ready within 40 us, integ within half a band step of 64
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

  // offset trim on a small eye
  // +-20 LSB of signal (about 30 mVppd at the la input at the tt step), 0.6 of that after a
  // transition, +-15 LSB planted: the offset closes the isolated bits of one sign.
  task automatic case_trim_small_eye(real offset);
    start(450 + int'(offset));
    si.amp = 20.0; si.isi = 0.4; si.offset = offset; si.noise = 0.5;
    wait_ready_or_fault(80.0);
    result($sformatf("trim_small_eye_%0d", int'(offset)),
           ready && fabs(real'(os_code()) + offset) <= 3.0,
           $sformatf("ready=%0d lock_us=%.2f %s planted_offset=%.0f (expected os %0d +-3)",
                     ready, (t_ready - t_reset) * 1.0e-6, codes(), offset, -int'(offset)));
  endtask

  // all-zeros and all-ones on the slice never reach ready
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


  // ---- margin scan ----
  // check the codes word by word while the scan drives them
  // A re-sync (rsy) or a wait (wt) drives the centre codes, and the point then starts afresh: the
  // scan learns of either a word after the next point's codes went out.
  int sc_s, sc_d, sc_jf, sc_jl, sc_step, sc_shf, sc_shl, sc_os0, sc_sh0;
  bit sc_check = 0;
  int sc_words, sc_bad, sc_wc, sc_pt, sc_lat, sc_rsy, sc_wait, sc_edge = 0, sc_wr_edge = 0;
  string sc_first_bad;
  string nil = "";                            // an empty string operand (a bare "" is a byte)
  function automatic int clamp_os(int v);
    return (v > 63) ? 63 : (v < -63) ? -63 : v;
  endfunction
  function automatic int sc_nj();
    return sc_jl - sc_jf + 1;
  endfunction
  function automatic int sc_npts();
    return sc_nj() * (sc_shl - sc_shf + 1);
  endfunction
  always @(posedge wck) begin
    sc_edge++;
    if (reg_wr && reg_addr == 6'h20 && reg_wdata[0]) sc_wr_edge = sc_edge;
    if (sc_check && dut.scan_busy) begin
      int j, sh, o, dd;
      bit centre, cut;
      if (sc_words == 0) sc_lat = sc_edge - sc_wr_edge;
      dd = (sc_d == 0) ? 1 : sc_d;
      cut = dut.u_scan.rsy || dut.u_scan.wt;
      if (cut) sc_wc = 0;
      centre = cut || sc_pt >= sc_npts() || sc_wc >= sc_s + dd;
      j  = sc_jf + sc_pt % sc_nj();
      sh = centre ? sc_sh0 : sc_shf + sc_pt / sc_nj();
      o  = centre ? sc_os0 : clamp_os(sc_os0 + j * sc_step);
      if (os_code() != o || int'(shift) != sh ||
          (!cut && sc_pt < sc_npts() && int'(dut.u_scan.wc) != sc_wc)) begin
        if (sc_bad == 0)
          sc_first_bad = $sformatf("word %0d: os=%0d shift=%0d wc=%0d, expected os=%0d shift=%0d point=%0d wc=%0d",
                                   sc_words, os_code(), shift, dut.u_scan.wc, o, sh, sc_pt, sc_wc);
        sc_bad++;
      end
      sc_words++;
      if (dut.u_scan.rsy) sc_rsy++;
      else if (dut.u_scan.wt) sc_wait++;
      else if (sc_pt < sc_npts()) begin
        sc_wc++;
        if (sc_wc == sc_s + dd + 2) begin sc_wc = 0; sc_pt++; end
      end
    end
  end

  // write SCAN_OS, SCAN_SH and SCAN_CTRL (start 0), and note the range as the scan takes it
  task automatic scan_config(int s, int d, int jf, int jl, int step, int shf, int shl);
    wr(6'h21, {2'd0, 6'(step), 4'(jl), 4'(jf)});
    wr(6'h22, {3'd0, 5'(shl), 3'd0, 5'(shf)});
    wr(6'h20, {8'd0, 4'(d), 3'(s), 1'b0});
    sc_s = s; sc_d = d; sc_step = step;
    sc_jf = (jf > 4) ? 4 : (jf < -4) ? -4 : jf;
    sc_jl = (jl > 4) ? 4 : (jl < -4) ? -4 : jl;
    if (sc_jl < sc_jf) sc_jl = sc_jf;
    sc_shf = (shf > 16) ? 16 : shf;
    sc_shl = (shl > 16) ? 16 : shl;
    if (sc_shl < sc_shf) sc_shl = sc_shf;
  endtask

  // the host's map, as the scan hands the points over
  int sc_cnt[153], sc_nlost, sc_got, sc_order_bad, sc_hold_words = 0;
  bit sc_flg[153], sc_scn[153], sc_lst[153];

  // take the held point, if any
  // Read between word edges and release on the next edge; sc_hold_words > 0 makes a slow host.
  task automatic scan_take(output bit took);
    logic [15:0] r, x;
    @(negedge wck);
    reg_addr = 6'h24;
    #(10.0);
    r = reg_rdata;
    took = r[9];
    if (!took) return;
    reg_addr = 6'h23;
    #(10.0);
    x = reg_rdata;
    if (int'(x[7:0]) != sc_got) sc_order_bad++;
    if (x[7:0] < 8'd153) begin
      sc_cnt[x[7:0]] = int'(r[7:0]); sc_flg[x[7:0]] = r[8]; sc_lst[x[7:0]] = r[10];
      sc_scn[x[7:0]] = 1;
    end
    sc_got++;
    repeat (sc_hold_words) @(negedge wck);
    reg_wr = 1'b1; reg_addr = 6'h24; reg_wdata = 16'h0000;
    @(negedge wck);
    reg_wr = 1'b0;
  endtask

  // run a scan: start, take the points, end when SCAN_CTRL reads not busy and no point is held
  task automatic scan_run(int limit, output logic [15:0] st);
    bit took;
    sc_os0 = os_code();
    sc_sh0 = int'(shift);
    sc_words = 0; sc_bad = 0; sc_wc = 0; sc_pt = 0; sc_lat = -1; sc_rsy = 0; sc_wait = 0;
    sc_first_bad = ""; sc_got = 0; sc_order_bad = 0;
    foreach (sc_scn[i]) begin sc_scn[i] = 0; sc_flg[i] = 0; sc_lst[i] = 0; sc_cnt[i] = -1; end
    sc_check = 1;
    wr(6'h20, {8'd0, 4'(sc_d), 3'(sc_s), 1'b1});
    st = 16'h0001;
    for (int i = 0; i < limit; i++) begin
      scan_take(took);
      if (!took) begin
        if (!st[0]) break;
        #(10.0);
        reg_addr = 6'h20;
        #(10.0);
        st = reg_rdata;
      end
    end
    sc_check = 0;
  endtask

  // SCAN_LOST (sc_nlost), after scan_run has taken the map's points
  task automatic scan_read();
    logic [15:0] r;
    rd(6'h25, r);
    sc_nlost = int'(r);
  endtask

  // the map as rows of threshold steps (j), columns of shift; F = flagged (full scale), L = lost
  task automatic scan_print();
    for (int jj = sc_jf; jj <= sc_jl; jj++) begin
      string row;
      row = $sformatf("  j %2d, os %3d |", jj, clamp_os(sc_os0 + jj * sc_step));
      for (int sh = sc_shf; sh <= sc_shl; sh++) begin
        int p;
        p = (sh - sc_shf) * sc_nj() + (jj - sc_jf);
        row = {row, sc_lst[p] ? "   L" : sc_flg[p] ? "   F" : $sformatf(" %3d", sc_cnt[p])};
      end
      $display("%s", row);
    end
  endtask

  // scan registers: reset values, read back, ignored while the scan runs
  task automatic case_scan_regs();
    logic [15:0] r0, r1, r2, r3, r4, r5, b0, b1, b2, st;
    bit ok_reset, ok_back, ok_busy;
    start(501);
    si.mode = 1;
    rd(6'h20, r0); rd(6'h21, r1); rd(6'h22, r2); rd(6'h23, r3); rd(6'h24, r4); rd(6'h25, r5);
    ok_reset = r0 == 16'h0022 && r1 == 16'h102E && r2 == 16'h1000 && r3 == 16'h0000 && r4 == 16'h0000 &&
               r5 == 16'h0000;
    wr(6'h21, 16'hFF7C);                      // j -4..7 (7 clamps at the start), step 63
    wr(6'h22, 16'hFF1F);                      // shifts 31..31 as written (16 at the start)
    wr(6'h23, 16'hABCD);                      // read only
    wr(6'h20, 16'hFFFE);                      // S 7, D 15, start 0
    wr(6'h24, 16'hFFFF);                      // a release, no point held
    wr(6'h25, 16'hFFFF);                      // read only
    rd(6'h20, r0); rd(6'h21, r1); rd(6'h22, r2); rd(6'h23, r3); rd(6'h24, r4); rd(6'h25, r5);
    ok_back = r0 == 16'h00FE && r1 == 16'h3F7C && r2 == 16'h1F1F && r3 == 16'h0000 && r4 == 16'h0000 &&
              r5 == 16'h0000;
    // while busy (forced, a long scan) writes to 0x20..0x22 are ignored
    wr(6'h00, 16'h0004);
    wr(6'h21, 16'h004C);                      // j -4..4, step 0
    wr(6'h22, 16'h1000);                      // shifts 0..16
    wr(6'h20, 16'h00FF);                      // S 7, D 15, start: 153 x 24 words
    rd(6'h20, st);
    wr(6'h20, 16'h0023);                      // ignored: a start and S 1, D 2
    wr(6'h21, 16'h1234);
    wr(6'h22, 16'h0305);
    rd(6'h20, b0); rd(6'h21, b1); rd(6'h22, b2);
    ok_busy = st[0] && b0[7:0] == 8'hFF && b1 == 16'h004C && b2 == 16'h1000;
    result("scan_registers_read_back", ok_reset && ok_back && ok_busy,
           $sformatf("reset %0s; written %0s; ignored while busy %0s (0x20=%04h 0x21=%04h 0x22=%04h)",
                     ok_reset ? "ok" : "BAD", ok_back ? "ok" : "BAD", ok_busy ? "ok" : "BAD", b0, b1, b2));
  endtask

  // scan schedule under force: codes word by word, clamps, the cut flag, the start's latency
  // j -7..3 clamps to -4..3 and shifts 14..20 to 14..16; os clamps at 63. S 2, D 3 make 7 words a
  // point and one tail word.
  task automatic case_scan_schedule();
    logic [15:0] st, c2;
    int n, nscan, okpts;
    start(502);
    si.mode = 1;
    wr(6'h02, 16'h0532);                      // FOS: os 50, shift 5
    wr(6'h00, 16'h0004);                      // force
    repeat (40) @(posedge wck);
    scan_config(2, 3, -7, 3, 10, 14, 20);
    n = sc_npts();
    scan_run(2000, st);
    rd(6'h0A, c2);
    scan_read();
    nscan = 0; okpts = 0;
    for (int i = 0; i <= n; i++) nscan += sc_scn[i];
    for (int i = 0; i < n; i++) if (!sc_flg[i] && sc_cnt[i] == 0) okpts++;
    result("scan_codes_schedule", st[14] && !st[13] && st[12] && sc_bad == 0 && sc_lat == 2 &&
           sc_words == n * 7 + 1 && sc_rsy == 0 && sc_wait == 0 && nscan == n && sc_scn[n] == 0 &&
           sc_got == n && sc_order_bad == 0 && okpts == n && sc_nlost == 0 && c2[7:0] == 8'd50 &&
           c2[12:8] == 5'd5,
           $sformatf("points=%0d words=%0d (expected %0d: 7 a point and the last check word) waits=%0d code mismatches=%0d%s; start write to first code word %0d edges (expected 2); done=%0d aborted=%0d cut=%0d; points taken %0d, out of order %0d; error-free %0d; lost %0d; codes after: os=%0d shift=%0d (FOS 50, 5)",
                     n, sc_words, n * 7 + 1, sc_wait, sc_bad, sc_bad > 0 ? {" [", sc_first_bad, "]"} : nil, sc_lat,
                     st[14], st[13], st[12], sc_got, sc_order_bad, okpts, sc_nlost, $signed(c2[7:0]), c2[12:8]));
  endtask

  // scan without sync: every point full scale and flagged
  task automatic case_scan_no_sync(int level);
    logic [15:0] st;
    int n, bad;
    start(503 + level);
    si.mode = 1; si.src = 1 + level;
    si.reset_source(503 + level);
    wr(6'h00, 16'h0004);
    repeat (40) @(posedge wck);
    scan_config(1, 2, -2, 2, 16, 0, 16);
    n = sc_npts();
    scan_run(2000, st);
    scan_read();
    bad = 0;
    for (int i = 0; i < n; i++) if (!sc_flg[i] || sc_cnt[i] != 32 || !sc_scn[i]) bad++;
    bad += sc_order_bad + ((sc_got != n) ? 1 : 0);
    result(level == 0 ? "scan_no_sync_all_zeros" : "scan_no_sync_all_ones",
           st[14] && !st[15] && bad == 0 && n == 85,
           $sformatf("done=%0d sync at start=%0d; %0d points, %0d not flagged at full scale 32 (D 2)",
                     st[14], st[15], n, bad));
  endtask

  // scan with too few transitions: DQ inverted at shift 1, flat at shifts 3 and 4
  // Points 3-5 read 64 errors unflagged, points 9-14 full scale, and the checker's sync holds
  // through the scan. slow: the host releases each point 10 words late, so the scan waits, and the
  // integral loop (force_loop on) runs only from a wait's fourth word.
  int tw_en_wait, tw_en_busy, tw_waits;
  task automatic case_scan_transitions(int ord, bit slow);
    logic [15:0] st, ctl;
    int n, bad_clean, bad_inv, bad_flat, syncs_lost, nl;
    bit after;
    string name;
    name = $sformatf("scan_too_few_transitions_prbs%0d%0s", ord, slow ? "_slow_host" : "");
    start(505 + ord);
    si.mode = 1; si.order = ord; si.noise = 0.0;
    si.reset_source(505 + ord);
    si.inv_sh = 17'h00002; si.flat_sh = 17'h00018;
    ctl = 16'h0004 | ((ord == 31) ? 16'h0002 : 16'h0000) | (slow ? 16'h0008 : 16'h0000);
    wr(6'h00, ctl);
    repeat (60) @(posedge wck);
    scan_config(1, 4, -1, 1, 16, 0, 4);
    n = sc_npts();
    syncs_lost = 0; tw_en_wait = 0; tw_en_busy = 0; tw_waits = 0;
    sc_hold_words = slow ? 10 : 0;
    fork
      scan_run(400, st);
      begin
        while (!dut.scan_busy) @(posedge wck);
        while (dut.scan_busy) begin
          @(negedge wck);
          if (!dut.prbs_sync) syncs_lost++;
          if (dut.u_scan.wt && dut.u_scan.wc == 5'd0) tw_waits++;
          if (dut.u_acc.en) begin
            if (dut.u_scan.wt && dut.u_scan.wc == 5'd3) tw_en_wait++;
            else if (dut.scan_busy) tw_en_busy++;
          end
        end
      end
    join
    sc_hold_words = 0;
    repeat (20) @(posedge wck);
    after = dut.prbs_sync;
    scan_read();
    bad_clean = 0; bad_inv = 0; bad_flat = 0; nl = 0;
    for (int i = 0; i < n; i++) nl += int'(sc_lst[i]);
    for (int i = 0; i <= 8; i++)
      if (i < 3 || i > 5) begin if (sc_flg[i] || sc_cnt[i] != 0) bad_clean++; end
      else if (sc_flg[i] || sc_cnt[i] != 64) bad_inv++;
    for (int i = 9; i < n; i++) if (!sc_flg[i] || sc_cnt[i] != 64) bad_flat++;
    result(name,
           st[14] && !st[13] && st[15] && n == 15 && bad_clean == 0 && bad_inv == 0 &&
           bad_flat == 0 && nl == 0 && sc_nlost == 0 && syncs_lost == 0 && after && sc_bad == 0 &&
           sc_got == n && sc_order_bad == 0 && tw_en_busy == 0 &&
           (slow ? (sc_wait > 0 && tw_en_wait > 0) : (sc_wait == 0 && tw_en_wait == 0)),
           $sformatf("points 0-2, 6-8 error-free %0s, 3-5 inverted: 64 errors unflagged %0s, 9-14 flat: flagged full scale %0s; lost %0d (SCAN_LOST %0d); sync lost in the scan %0d words, after it %0s; counts %0d %0d / %0d %0d / %0d%s %0d%s; points taken %0d in order %0s; waits %0d (%0d words), integral loop on in %0d wait words and %0d other scan words; code mismatches %0d%s",
                     bad_clean == 0 ? "yes" : "NO", bad_inv == 0 ? "yes" : "NO",
                     bad_flat == 0 ? "yes" : "NO", nl, sc_nlost, syncs_lost, after ? "held" : "lost (BAD)",
                     sc_cnt[0], sc_cnt[8], sc_cnt[3], sc_cnt[5], sc_cnt[9],
                     sc_flg[9] ? "F" : nil, sc_cnt[14], sc_flg[14] ? "F" : nil, sc_got,
                     sc_order_bad == 0 ? "yes" : "NO", tw_waits, sc_wait, tw_en_wait, tw_en_busy, sc_bad,
                     sc_bad > 0 ? {" [", sc_first_bad, "]"} : nil));
  endtask

  // scan aborts: a start neither ready nor forced, the CTRL restart under force
  task automatic case_scan_abort();
    logic [15:0] st0, st1, st2, c2;
    bit ok0, ok1;
    start(507);
    si.mode = 1;
    scan_config(1, 2, -2, 2, 16, 0, 16);
    wr(6'h20, 16'h0023);                      // not ready, not forced
    repeat (3) @(posedge wck);
    rd(6'h20, st0);
    ok0 = !st0[0] && st0[13] && !st0[14] && !dut.scan_busy;
    wr(6'h02, 16'h0A14);                      // FOS: os 20, shift 10
    wr(6'h00, 16'h0004);                      // force
    repeat (10) @(posedge wck);
    wr(6'h20, 16'h0023);
    repeat (30) @(posedge wck);
    rd(6'h20, st1);
    wr(6'h00, 16'h0005);                      // restart (force kept)
    repeat (3) @(posedge wck);
    rd(6'h20, st2);
    rd(6'h0A, c2);
    ok1 = st1[0] && !st2[0] && st2[13] && !st2[14] && c2[7:0] == 8'd20 && c2[12:8] == 5'd10;
    result("scan_aborted_on_restart", ok0 && ok1,
           $sformatf("start neither ready nor forced: busy=%0d aborted=%0d; forced scan busy=%0d, after the CTRL restart busy=%0d aborted=%0d done=%0d, codes os=%0d shift=%0d (FOS 20, 10)",
                     st0[0], st0[13], st1[0], st2[0], st2[13], st2[14], $signed(c2[7:0]), c2[12:8]));
  endtask

  // scan maps on the stand-in's eye after bring-up, one for each axis, then an abort
  // The stresses keep the error rates at the map's edges low enough that no point is lost: a
  // point with many errors can slip the recovered clock, since the scan moves the samplers that
  // the detector's votes use. The time axis takes a diamond eye (edges 1 UI wide), so that the
  // opening narrows towards the bit edges.
  int ey_os_moves, ey_loop_off, ey_ready_low, ey_sync_low, ey_acc_moves, ey_words, ey_bad;
  int ey_en_on, ey_en_after, ey_lost;
  logic [15:0] ey_c2_before, ey_c2_after;
  bit ey_restored;
  task automatic scan_watched(output logic [15:0] st);
    int s_os0;
    logic [22:0] acc_q;
    s_os0 = int'(dut.s_os);
    rd(6'h0A, ey_c2_before);
    fork
      scan_run(3000, st);
      begin
        // between word edges, from the first word the scan drives to its last
        while (!dut.scan_busy) @(negedge wck);
        acc_q = dut.u_acc.acc;
        while (dut.scan_busy) begin
          if (int'(dut.s_os) != s_os0) ey_os_moves++;
          if (!dut.s_loop_en) ey_loop_off++;
          if (!ready) ey_ready_low++;
          if (!dut.prbs_sync) ey_sync_low++;
          if (dut.u_acc.acc != acc_q) ey_acc_moves++;
          if (dut.u_acc.en) ey_en_on++;
          acc_q = dut.u_acc.acc;
          @(negedge wck);
        end
        // the edge that ends the scan: the accumulator took the frozen word's (no) step
        if (dut.u_acc.acc != acc_q) ey_acc_moves++;
      end
    join
    if (!dut.u_acc.en) ey_en_after++;
    ey_words += sc_words;
    ey_bad += sc_bad;
    rd(6'h0A, ey_c2_after);
    if (ey_c2_after != ey_c2_before || ey_c2_after[12:8] != 5'd8) ey_restored = 0;
  endtask

  task automatic case_scan_eye();
    logic [15:0] st_t, st_v, st, sta, c2c;
    bit ok_time, ok_thr, ok_mid;
    int nt, nv, pc, edge_lo, edge_hi, nfree;
    string row_t, row_v;
    start(508);
    si.noise = 1.0;
    wait_ready_or_fault(80.0);
    ey_os_moves = 0; ey_loop_off = 0; ey_ready_low = 0; ey_sync_low = 0; ey_acc_moves = 0;
    ey_words = 0; ey_bad = 0; ey_restored = 1; ey_en_on = 0; ey_en_after = 0; ey_lost = 0;
    si.offset = -real'(os_code());
    // the time axis
    si.amp = 16.0; si.edge_w = 1.0; si.noise = 3.5;
    run_us(2.0);
    scan_config(1, 15, 0, 0, 9, 0, 16);
    nt = sc_npts();
    scan_watched(st_t);
    scan_read();
    ey_lost += sc_nlost;
    for (int i = 0; i < nt; i++) ey_lost += int'(sc_lst[i]);
    $display("  time axis (j 0; errors of 240 bits, F full scale, L lost), shift 0..16 across:");
    scan_print();
    pc = 0;
    for (int i = 0; i < nt; i++) pc += int'(sc_scn[i]);
    ok_mid = 1;
    for (int sh = 7; sh <= 9; sh++) if (sc_flg[sh] || sc_cnt[sh] != 0) ok_mid = 0;
    edge_lo = sc_cnt[0] + sc_cnt[1] + sc_cnt[2];
    edge_hi = sc_cnt[14] + sc_cnt[15] + sc_cnt[16];
    ok_time = st_t[14] && !st_t[13] && st_t[15] && pc == 17 && nt == 17 && ok_mid &&
              edge_lo > 0 && edge_hi > 0;
    row_t = $sformatf("time: shifts 7-9 error-free %0s, errors at shifts 0-2 %0d, 14-16 %0d",
                      ok_mid ? "yes" : "NO", edge_lo, edge_hi);
    // the threshold axis
    si.amp = 30.0; si.edge_w = 0.4; si.noise = 2.0;
    run_us(2.0);
    scan_config(1, 15, -4, 4, 9, 8, 8);
    nv = sc_npts();
    scan_watched(st_v);
    scan_read();
    ey_lost += sc_nlost;
    for (int i = 0; i < nv; i++) ey_lost += int'(sc_lst[i]);
    $display("  threshold axis (shift 8), j -4..4 down:");
    scan_print();
    pc = 0;
    for (int i = 0; i < nv; i++) pc += int'(sc_scn[i]);
    ok_thr = st_v[14] && !st_v[13] && st_v[15] && pc == 9 && nv == 9 &&
             sc_flg[0] && sc_cnt[0] == 240 && sc_flg[8] && sc_cnt[8] == 240 &&
             !sc_flg[1] && sc_cnt[1] > 0 && !sc_flg[7] && sc_cnt[7] > 0;
    nfree = 0;
    for (int i = 2; i <= 6; i++) if (!sc_flg[i] && sc_cnt[i] == 0) nfree++;
    if (nfree != 5) ok_thr = 0;
    row_v = $sformatf("threshold: j -2..2 error-free %0d of 5, j -3 %0d and 3 %0d errors, j -4 and 4 %0d%0s %0d%0s",
                      nfree, sc_cnt[1], sc_cnt[7], sc_cnt[0], sc_flg[0] ? "F" : nil, sc_cnt[8], sc_flg[8] ? "F" : nil);
    result("scan_eye_map", ok_time && ok_thr && ey_bad == 0 && ey_lost == 0,
           $sformatf("%s; %s (%0s); done, sync at start: %0d %0d; code mismatches=%0d; lost (points and SCAN_LOST) %0d",
                     row_t, row_v, ok_thr ? "as expected" : "NOT as expected", st_t[14] && st_t[15],
                     st_v[14] && st_v[15], ey_bad, ey_lost));
    result("scan_codes_restored", ey_restored,
           $sformatf("CODES2 after the second scan %04h, before it %04h (os %0d shift %0d)",
                     ey_c2_after, ey_c2_before, $signed(ey_c2_after[7:0]), ey_c2_after[12:8]));
    result("scan_in_ready_trim_and_loop", ey_os_moves == 0 && ey_loop_off == 0 && ey_ready_low == 0 &&
           ey_sync_low == 0 && ey_acc_moves == 0 && ey_en_on == 0 && ey_en_after == 0,
           $sformatf("over the scans' %0d words: trimmed os moved %0d, sequencer's loop off %0d, ready low %0d, sync low %0d; integral accumulator enabled in %0d words, moved in %0d (frozen: 0, 0); not running again after %0d of 2 scans",
                     ey_words, ey_os_moves, ey_loop_off, ey_ready_low, ey_sync_low, ey_en_on, ey_acc_moves, ey_en_after));
    // the abort when ready falls
    si.amp = 100.0; si.edge_w = 0.4; si.noise = 1.0; si.offset = 0.0;
    run_us(1.0);
    wr(6'h20, 16'h0081);                      // S 0, D 8, start
    repeat (20) @(posedge wck);
    rd(6'h20, sta);
    wr(6'h00, 16'h0002);                      // PRBS31: sync drops, ready falls
    repeat (6) @(posedge wck);
    rd(6'h20, st);
    rd(6'h0A, c2c);
    result("scan_abort_ready_falls", sta[0] && !st[0] && st[13] && !st[14] && !ready &&
           c2c[12:8] == 5'd8 && c2c[7:0] == ey_c2_before[7:0],
           $sformatf("busy %0d -> %0d, aborted=%0d done=%0d, ready=%0d, codes os=%0d shift=%0d",
                     sta[0], st[0], st[13], st[14], ready, $signed(c2c[7:0]), c2c[12:8]));
  endtask

  // a slip of the recovered clock during point 7: one source bit dropped
  // resync 1: the stream stays PRBS7, the checker re-syncs and the scan ends done. resync 0: the
  // stream turns to zeros, no sync comes within 16 words, and the scan ends aborted.
  task automatic case_scan_slip(bit resync);
    logic [15:0] st, c2a, c2b;
    int n, bad_other, nl, ready_low, drop_word;
    logic [22:0] acc0, acc_end;
    string name;
    name = resync ? "scan_slip_lost_resync" : "scan_slip_no_sync_aborted";
    start(resync ? 509 : 510);
    wait_ready_or_fault(80.0);
    if (!ready) begin
      result(name, 0, $sformatf("no ready after bring-up (%s)", codes()));
      return;
    end
    run_us(2.0);
    rd(6'h0A, c2b);
    scan_config(1, 2, -1, 1, 4, 6, 10);
    n = sc_npts();
    ready_low = 0; drop_word = -1;
    acc0 = dut.u_acc.acc;
    fork
      scan_run(1000, st);
      begin
        while (!dut.scan_busy) @(negedge wck);
        // point 7's codes, its first word (the codes' side of the scan)
        while (!(dut.u_scan.meas && (int'(dut.u_scan.sh_q) - sc_shf) * sc_nj() +
                 (int'(dut.u_scan.j) - sc_jf) == 7 && dut.u_scan.wc == 5'd0 && !dut.u_scan.ctr))
          @(negedge wck);
        si.drop = 1;
        if (!resync) si.src = 1;
        drop_word = sc_words;
      end
      begin
        while (!dut.scan_busy) @(posedge wck);
        while (dut.u_scan.running) begin
          @(posedge wck);
          if (!ready && dut.scan_busy) ready_low++;
        end
      end
      begin
        // the accumulator as the scan ends (the loop runs again from the next word)
        while (!dut.scan_busy) @(negedge wck);
        while (dut.scan_busy) @(negedge wck);
        acc_end = dut.u_acc.acc;
      end
    join
    rd(6'h0A, c2a);
    scan_read();
    bad_other = 0; nl = 0;
    for (int i = 0; i < n; i++) nl += int'(sc_lst[i]);
    for (int i = 0; i < n; i++) begin
      if (i < 7 || (resync && i > 7)) begin
        if (sc_flg[i] || sc_lst[i] || sc_cnt[i] != 0 || !sc_scn[i]) bad_other++;
      end else if (i > 7) begin
        if (!sc_flg[i] || sc_lst[i] || sc_cnt[i] != 32 || !sc_scn[i]) bad_other++;
      end
    end
    $display("  j -1..1 down, shifts 6..10 across (errors of 32 bits, F full scale, L lost):");
    scan_print();
    if (resync)
      result(name, st[14] && !st[13] && st[15] && sc_lst[7] && sc_flg[7] && sc_cnt[7] == 32 &&
             sc_scn[7] && nl == 1 && sc_nlost == 1 && bad_other == 0 && sc_rsy >= 2 &&
             sc_rsy <= 16 && sc_bad == 0 && ready_low == 0 && dut.prbs_sync && ready &&
             acc_end == acc0 && c2a == c2b && sc_words == n * 5 + sc_rsy + 2 && sc_wait == 0,
             $sformatf("drop at scan word %0d; point 7: %0d%0s%0s; other points not error-free or flagged %0d; lost %0d (SCAN_LOST %0d); re-sync %0d words; words %0d (15 x 5 + re-sync + point 8's first word again + the last check word); code mismatches %0d%s; done=%0d aborted=%0d; ready low in the scan %0d; sync and ready after %0d %0d; integral accumulator unchanged %0d; codes restored %0d",
                       drop_word, sc_cnt[7], sc_flg[7] ? " flagged" : nil, sc_lst[7] ? " lost" : nil,
                       bad_other, nl, sc_nlost, sc_rsy, sc_words, sc_bad,
                       sc_bad > 0 ? {" [", sc_first_bad, "]"} : nil, st[14], st[13], ready_low,
                       dut.prbs_sync, ready, acc_end == acc0, c2a == c2b));
    else
      result(name, !st[14] && st[13] && !st[0] && st[15] && sc_lst[7] && sc_flg[7] &&
             sc_cnt[7] == 32 && nl == 1 && sc_nlost == 1 && bad_other == 0 && sc_rsy == 16 &&
             sc_bad == 0 && ready_low == 0 && c2a[12:8] == 5'd8 && c2a[7:0] == c2b[7:0],
             $sformatf("drop (and steady zeros) at scan word %0d; point 7: %0d%0s%0s; points 0-6 error-free and 8-14 full scale flagged, not lost: %0d bad; lost %0d (SCAN_LOST %0d); re-sync words %0d (16); code mismatches %0d%s; done=%0d aborted=%0d busy=%0d; ready low while the scan drove the codes %0d; codes after os=%0d shift=%0d",
                       drop_word, sc_cnt[7], sc_flg[7] ? " flagged" : nil, sc_lst[7] ? " lost" : nil,
                       bad_other, nl, sc_nlost, sc_rsy, sc_bad,
                       sc_bad > 0 ? {" [", sc_first_bad, "]"} : nil, st[14], st[13], st[0],
                       ready_low, $signed(c2a[7:0]), c2a[12:8]));
  endtask

  // ---- run the cases ----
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
    // the margin scan
    if (pick("case_scan_regs")) case_scan_regs();
    if (pick("case_scan_schedule")) case_scan_schedule();
    if (pick("case_scan_no_sync")) case_scan_no_sync(0);
    if (pick("case_scan_no_sync")) case_scan_no_sync(1);
    if (pick("case_scan_transitions")) case_scan_transitions(7, 0);
    if (pick("case_scan_transitions")) case_scan_transitions(31, 0);
    if (pick("case_scan_transitions")) case_scan_transitions(7, 1);
    if (pick("case_scan_abort")) case_scan_abort();
    if (pick("case_scan_eye")) case_scan_eye();
    if (pick("case_scan_slip")) case_scan_slip(1);
    if (pick("case_scan_slip")) case_scan_slip(0);
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end
endmodule
