// Replay of sampled DQ/EQ through the logic (the design review, L11): a transistor run's demux
// outputs, one line per CK133 rising edge, go through the compiled gearbox, integral
// accumulator's vote count and PRBS checker of rtl/thurlo_logic.sv, unchanged.
//
// Input (+words=FILE): one line per CK133 rising edge, two hex bytes "DQ EQ" (bit k = DQ[k], DQ0
// the earliest bit of the period, EQ[k] the edge sample between DQ[k] and DQ[k+1]: the
// demux-to-logic contract); blank lines and lines starting with # are skipped.
// +pattern=7|31 (default 7) chooses the checker's PRBS.
//
// The logic runs with codes forced (CTRL force, integral loop off: it only checks). CK133 runs at
// 132.8125 MHz and refclk at 66.40625 MHz. Before the file, CK133 runs with steady bytes equal to
// the file's first DQ0 (no transitions, so no votes and no PRBS sync), the counters are cleared
// on the word before the file's first, and the file's first line lands in the low byte of a word.
// After the file the counters are read on the word after its last full word (an odd last line,
// half a word, is not checked). Prints, then exits 0:
//   replay_sync = 0|1     the checker in sync after the last word
//   replay_errors = N     wrong bits while in sync
//   replay_bits = N       bits compared in sync
//   replay_late = N       late votes over the file's words
//   replay_early = N      early votes
//   replay_words = N      full words replayed
// A missing or unreadable file, or a line that does not parse, ends with $fatal (exit non-zero)
// and prints no figure.
//
// Build and run (from the project's root; DIR a fresh folder of the run, never the source tree):
//   build:  verilator --binary --timing --sched-zero-delay -j 2 --top-module replay
//             -Mdir DIR/obj -o replay tb/replay.sv rtl/*.sv
//   run:    DIR/obj/replay +words=FILE [+pattern=31]
// tb/run.sh (bench logic) does both on tests/cases/replay_prbs7*.txt (tb/replay_words.py).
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

  initial begin
    string fn, line;
    int    fd, n, pat, nw;
    logic [7:0] a, b;
    logic [15:0] ctrl;
    logic [31:0] e_n, b_n, l_n, x_n;
    logic        sync_end;
    if (!$value$plusargs("words=%s", fn)) $fatal(1, "replay: no +words=FILE given");
    if (!$value$plusargs("pattern=%d", pat)) pat = 7;
    if (pat != 7 && pat != 31) $fatal(1, "replay: +pattern must be 7 or 31");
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

    // steady bytes before the file: the file's first DQ0 everywhere
    dq = {8{ld[0][0]}};
    eq = {8{ld[0][0]}};
    #(200000.0);
    rst_n = 1'b1;
    repeat (8) @(posedge wck);
    ctrl = 16'h0004 | ((pat == 31) ? 16'h0002 : 16'h0000);     // force, loop off, pattern
    wr(6'h00, ctrl);
    repeat (40) @(posedge wck);
    // clear the counters; the clear acts on the word edge after the write's, so the file's first
    // word must be consumed on the word edge after that
    wr(6'h00, ctrl | 16'h0010);
    // now just after a wck falling edge (the write's second negedge): drive line 0 at the next
    // CK133 falling edge, where wck is low, so that it is captured as a word's low byte
    for (int i = 0; i < 2 * nw; i++) begin
      @(negedge ck133);
      dq = ld[i];
      eq = le[i];
    end
    // after the file, steady bytes again (its last DQ7). The last full word is loaded on the
    // CK133 edge that captures the last line and consumed on the next (wck rising); the snapshot
    // is written for the wck edge after that, so it holds the counts up to the last word and
    // none of the steady words
    @(negedge ck133);
    dq = {8{ld[2 * nw - 1][7]}};
    eq = {8{ld[2 * nw - 1][7]}};
    @(negedge wck);
    sync_end = dut.prbs_sync;
    reg_wr = 1'b1; reg_addr = 6'h00; reg_wdata = ctrl | 16'h0020;
    @(negedge wck);
    reg_wr = 1'b0;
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
    $finish;
  end
endmodule
