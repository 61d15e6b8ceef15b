# Thurlo

Thurlo is a 1.0625 Gb/s NRZ clock-and-data-recovery receiver slice for the electrical side of a
1G Fibre Channel SFP optical module, as IP in IHP SG13G2 1.2 V CMOS. It terminates the module
post-amplifier's differential signal after a short flex and board trace, limits it, recovers a
half-rate clock with a self-aligned bang-bang detector merged with the 1:2 demultiplexer, and
hands the logic 8 data and 8 edge bits at 132.8 MHz (a 16-bit word at 66.4 MHz after the
gearbox). The blocks are hand-written ngspice subcircuits on the kit's sg13_lv MOS, rppd/rsil
resistors and cap_cmim capacitors; the logic (bring-up sequencer, integral accumulator, PRBS
checker, registers) is synthesisable SystemVerilog, and real-number models of the blocks, whose
parameters are measured on the transistors at each corner, surround it under Verilator. The lane
trains itself: the logic finds the band, integral and offset codes on the model, and the
transistor lane runs on them. The detector's four flip-flops with their local clock buffers are
drawn by a klayout.db script, pass the kit's DRC and LVS, and are extracted back into every bench
that holds them.

## Block diagram

```
 bench source        board + flex                    Thurlo (VDD 1.2 V, VSS)
 100 ohm diff ---> channel: RLGC ladder ---> PADP/PADN -[term]-[la: 3 CML stages]-- D ------+
 400 mVppd, 120 ps 4 dB at 531 MHz                                ^ os_dac (S + 6 b)       |
                                                                                          v
     [vco: 2-stage CML ring, band 5 b] --CKI--> [shifter 5 b] --CKI', CKQ'--> [pd_ff4: FF0 FF90 FF180 FF270
        ^ PP/PN (proportional)  ^ II            (Q path: fixed replica)        + local clock buffers]
        |                       |                                       D0 E90 D180 E270 (CML, 531 Mb/s)
        +---- [cp: 4 XOR current cells] <--- D0 E90 D180 E270                     |
                                [idac 7 b] <-- integ[6:0]                         v
        D0 E90 D180 E270, CKI', CKQ' --> [c2c x6] --> [demux: 1:4 x4 + dividers, one output rank]
             --> DQ[7:0] EQ[7:0] CK133 (CMOS, 132.8125 MHz) --> logic
```

## Results

The datasheet (docs/datasheet.md) holds every row at every corner, the power, the timing budget,
the margin maps, the jitter-tolerance curve, the logic's implementation and what is open. Its
row table comes from one run: `make test` (`.ci/run`) on a clean clone of commit c217455 with an
empty HOME, on this project's 8-core machine, 2026-12-21: `signoff run signoff/pd_ff4.toml` ended
**SIGNOFF PASS** (the drawn detector: DRC, LVS, extraction, its clock-to-Q row and its layout
fault) and `signoff run signoff/thurlo.toml` ended **SIGNOFF OPEN** (75 of 83 row items met, the
other 8 on the pending list; the four planted faults each caught; the slice is not signed off),
exit 0, in 2,302 s. Every figure of that run equals the run of commit 1795a2a, which the
datasheet's other sections name. In brief (tt / slow / fast):

- PRBS7 through the channel on transistors with the extracted detector: 0 errors in 127 bits at
  every corner; eye width at the la output 0.913 / 0.910 / 0.935 UI (>= 0.55 at slow); 33.8
  pJ/bit at tt (<= 60), and ~41.2 pJ/bit with the logic's estimated 7.84 mW.
- At 40 mVppd at the pads, slow, after trimming a planted 20 mV offset of either sign: 0 errors
  (and at 25 mVppd); offset after trim within 8 mV over 30 mismatch samples a corner; return loss
  >= 14 dB; the bands cover 515-550 MHz at every corner.
- The model: bring-up at every corner (reset to lock 35.2 / 34.1 / 33.0 us), jitter tolerance at
  10 MHz 0.65 / 0.55 / 0.65 UIpp (>= 0.3), the model's eye within 20 % of the transistors'; its
  margin maps hold error-free and full-scale points at every corner; the budget leaves 0.56 /
  0.55 / 0.58 UI of timing margin and estimates sensitivity at ~1 mVppd.
- The logic through the stock OpenROAD flow (bench flow): each corner at its own highest CK133
  (148.25 MHz at slow, 213.27 MHz at fast), setup slack +0.414 / +0.142 ns and hold slack +0.197
  / +0.048 ns at slow / fast, routed with no violation, in 1,133 s on 2 threads.
- The logic's own bench: 68 cases, 0 failures, among them bring-up to ready inside the model
  and an offset beyond the os range ending in the trim's fault code with the codes held; the
  Icarus reset test counts no output X or Z at 39,114 sampled clock edges.
- Four planted faults, each caught by a row that passes without it: a PRBS31 tap one place off
  (logic_failures), the offset DAC wired to the other sides of the first stage's loads
  (model_trim_locked), the termination with half its resistors (return_loss, 8.4 dB at slow) and
  one detector flip-flop's clock pair crossed in the layout (LVS).
- Not met (signoff/pending): the logic's cell count (8,190 against 5,000), the lane's dither and
  the model's pull-in ratio, the charge pump at 0.8 V at fast, the oscillator's and the
  detector's tails at slow.
- Outside CI: the transistor margin map at tt (`make scan-map`, commit 84bed01): 20 error-free and
  35 full-scale points of 85 under the map's stress, the logic's scan equal to the
  transmitted-sequence count at every point (docs/plots/scan_tt.png).

Plots (docs/plots/): the lane's eyes at tt and slow, the model's training trace, its margin maps
at every corner and the budget's bathtub at tt (`make plots` copies them from the run above), the
jitter-tolerance curve and the transistor margin map at tt (`make jtol-curve`, `make scan-map`,
commit 84bed01, outside CI), the channel's loss
(channel/plot_loss.py) and the drawn detector (layout/pd_ff4.py). The reviews' findings and their
tests are in docs/review.md, each design failure in docs/design-notes.md.

## Set up and run

Two commands do all the set-up (a Python virtual environment in `.venv` from
`requirements.txt`, the drawn detector's GDS and its extracted netlist in `build/`) and the work:

    make lane    # the main job: the model's parameters, the bring-up and the whole transistor lane at tt
    make test    # the tests: the scripts' unit tests, `signoff run signoff/pd_ff4.toml`,
                 # `signoff run signoff/thurlo.toml`, then signoff/pending

`make layout` draws pd_ff4 (layout/pd_ff4.py on KLayout's Python module: build/pd_ff4.gds and
docs/plots/pd_ff4_layout.png), extracts it with signoff (Magic) and joins each device's fingers
(layout/fingers.py: build/pd_ff4_sim.spice, the netlist every bench simulates); `make lane` and
`make test` run it first. `make model`, `make logic` and `make flow` run the model's bench, the
logic's bench and the logic's OpenROAD flow alone (`signoff sim`). The flow bench (flow/run.sh)
takes the logic from synthesis to the routed netlist on 2 threads, times each corner in a session
of its own at that corner's highest CK133, and estimates the logic's power at typical by replaying
the model's locked run on the routed netlist (Icarus) and reading its activity into OpenSTA.
model/run.py takes what a run of the slice needs: `--jtol FREQ`, `--ppm X`, `--pattern
prbs7|prbs31`, `--amp X` and `--trace` (a training-trace PNG), inside a signoff command bench. `.ci/run` installs what it uses and calls `make test`.

CI's time: 2,302 s (38.4 minutes) on 8 cores in the run above, 192 CPU minutes in all (user and
system time of `.ci/run` and everything it ran, by /usr/bin/time), the flow bench and the four
faults included (the faults' reruns ~17 CPU minutes, from their run folders), within the architecture's 220 CPU
minutes and 45 minutes. The machine ran each bench 40-60 % slower than in the run of commit
1795a2a (1,130 s and 115 CPU minutes without the faults; the same benches' run folders).
Outside CI, by hand: `make scan-map` (the transistor margin map at tt,
five decks of ~100 CPU minutes each, `--jobs 5`) and `make jtol-curve` (the jitter-tolerance
curve at tt, ~15 CPU minutes); no row uses them, so `signoff run` leaves them out. The logic's
flow (bench flow) took 1,133 s on 2 threads in the run above (778 s in the run of 1795a2a) and up to ~19 minutes with eight
benches beside it (design notes, Logic's flow).

The project needs these tools on the machine: ngspice 45, Verilator 5, Yosys with read_slang,
Icarus Verilog (iverilog, vvp), OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`,
KLayout's Python module (`$PYTHON_EXE` or `python3`), the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3 with `venv`, GNU make, and **`signoff`**, the project's sign-off. `signoff run
signoff/thurlo.toml` runs every bench at every corner and judges the locked limits of the
specification; `signoff run signoff/pd_ff4.toml` judges the drawn detector (DRC, LVS, extraction,
its own row); the last line of each is its verdict. **Only `SIGNOFF PASS` is signed off.**
`SIGNOFF OPEN` means that every failure stands on the pending list, `signoff/pending`, with its
reason; that list also names every part of the specification not built yet.

## Repository

| folder | what |
|---|---|
| spice/ | one block a file (term, la_stage, os_dac, pd_ff4, cp, idac, vco, shifter, c2c, demux, bias), the parents la and thurlo_rx |
| benches/ | plain ngspice decks, one per block (figures `BENCH.NAME`) |
| channel/ | the line model (trace.py writes trace.s2p), its RLGC fit (fit.py writes channel.lib), the pulse check |
| rtl/ | the logic, one module a file: thurlo_logic (top), gearbox, fwd, watchdog, sequencer, integ_acc, prbs_chk, margin_scan, regs, divider, rst_sync |
| tb/ | the logic's bench (run.sh: lint, synthesis, the named cases on tb/standin.sv), replay.sv (a lane's DQ/EQ through the logic) |
| model/ | the real-number models (channel, la, pd_cp, vco, demux, thurlo_model.sv around the logic), measure.py (their parameters on transistors), run.py (benches model, lane and jtol_curve), scan.py (bench scan: the transistor margin map), budget.py (bench budget: sensitivity and the timing budget), rnm.py (the Verilator build), ngspice.py, eye.py, prbs.py |
| flow/ | the logic's OpenROAD flow (ORFS, ihp-sg13g2): config.mk, the SDC (a corner's figures by THURLO_CORNER), its Tcl hooks, corner_sta.tcl (a corner's timing or power), ports_tap.sv and activity_tb.sv (the model's ports recorded and replayed on the routed netlist), run.sh (bench flow) |
| layout/ | pd_ff4.py (the drawn detector on klayout.db), fingers.py (its extracted netlist with each device's fingers joined) |
| signoff/ | thurlo.toml (cells, benches, own rows), thurlo.limits.toml (the locked limits, an equal copy), pd_ff4.toml (the drawn detector's DRC, LVS, extraction and row), pending |
| docs/ | datasheet.md, design-notes.md (each design failure, its cause and fix), review.md (the reviews' findings, their tests and results), plots/ |
| tests/ | unit tests of the scripts and of the model's inputs; tests/cases/ (inputs the project writes: a hand-written tt parameter file, replay words), tests/fixtures/ (files taken from elsewhere) |
