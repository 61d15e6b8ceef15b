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

The table gives the main figures of one run, `make test` (`.ci/run`) on a clean clone of commit
b5176ca with an empty HOME on this project's 8-core machine, 2026-12-21 (422 s, 2,809 CPU s). The
commits after it change the out_of_reach entries of signoff/thurlo.toml with their record files
(doc/attempts/), signoff/pending, README.md and doc/; the CI run of 9b63334 below gives the same
values. The source column says what was
simulated: the model, the schematic, or the transistor lane with the extracted detector and the
other blocks as schematics. The datasheet (doc/datasheet.md) gives every row at every corner with
its source.

| result | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| PRBS7 errors through the channel, 127 bits | 0 | 0 | 0 | 0 | extracted pd_ff4, other blocks schematic |
| eye width at the la output (UI) | >= 0.55 at slow | 0.920 | 0.911 | 0.936 | extracted pd_ff4, other blocks schematic |
| energy, whole lane (pJ/bit) | <= 60 | 36.2 | | | extracted pd_ff4, other blocks schematic |
| errors at 40 mVppd, a planted 20 mV offset trimmed | 0 at slow | | 0 | | extracted pd_ff4, other blocks schematic |
| offset after trim, worst of 30 mismatch samples (mV) | <= 8 | 0.76 | 0.71 | 0.82 | schematic |
| return loss, the termination alone (dB) | >= 14 | 29.0 | 24.2 | 24.3 | schematic |
| return loss with the la on the pads (dB) | printed, not judged | 19.4 | 16.5 | 19.7 | schematic, CI run of f583ea5 |
| bands' cover (MHz) | <= 515 to >= 550 | 386.2-733.2 | 329.3-624.9 | 457.9-859.4 | schematic |
| jitter tolerance at 10 MHz (UIpp) | >= 0.3 | 0.60 | 0.65 | 0.60 | model |
| reset to lock (us) | <= 40 (stretch) | 34.1 | 34.1 | 34.9 | model |
| model eye width over the lane's | 0.8 to 1.2 | 1.022 | 1.031 | 1.008 | model over the lane |
| model eye height over the lane's | 0.8 to 1.2 | 0.975 | 0.996 | 0.963 | model over the lane |
| logic bench: cases, failures | >= 12, 0 | 68, 0 | | | RTL (Verilator, Icarus) |
| reset test: outputs X or Z | 0 | 0 | | | RTL (Icarus) |
| logic's setup / hold slack (ns) | >= 0 | | +0.396 / +0.203 | +0.146 / +0.049 | routed netlist |
| logic's power (mW), the model's activity | printed | 7.81 | | | routed netlist |
| logic's placed cells | <= 5,000 (own, out of reach) | **8,189** | | | routed netlist |
| recovered clock's dither (UIpp) | <= 0.08 (own) | **0.123** | **0.133** | **0.118** | extracted pd_ff4, other blocks schematic |
| model's pull-in over the lane's | 0.8 to 1.2 (own) | **1.28** | **1.21** | **1.28** | model over the lane |

The judged return loss is the termination bench's: the termination, its ESD diodes and the pad
on the port. The la's first pair sits on the same pads and adds ~120-390 fF a side, so the pads'
return loss with the la on them is lower; the term bench prints it (rl_with_la_min_db, the la on
60 fF loads) but no row judges it. Budget your board's match from that figure. b5176ca's run kept
only its rows, so those figures come from `.ci/run` on a clean clone of f583ea5 (empty HOME,
8 cores, 2026-12-22), whose circuits and benches are b5176ca's and whose rows equal b5176ca's at
the datasheet's precision.

Bold figures miss their limit; each stands on the pending list (signoff/pending) with its
recorded attempts, as does the charge pump at 0.8 V at fast. The logic's cell count and the charge
pump at 0.8 V carry their three recorded attempts as out_of_reach in signoff/thurlo.toml. The
oscillator's and the detector's tails now run on local low-density biases and meet their rows at
every corner. The four planted faults are each caught by a row that passes without them:

| fault (tests/faults/) | slip | caught by |
|---|---|---|
| prbs31_tap.patch | the PRBS31 checker's tap one place off | logic_failures: 3 cases fail |
| os_dac_crossed.patch | the offset DAC wired to the other sides of the first stage's loads | trim_in_range: 0 at every corner |
| term_half.patch | the termination with half its parallel resistors | return_loss: 8.4 dB at slow |
| pd_ff4_clock_crossed.patch | FF270's clock pair crossed in the layout | LVS of the drawn detector |

The verdicts of that run: `signoff run signoff/pd_ff4.toml` ended **SIGNOFF PASS** (the drawn
detector's DRC, LVS, extraction, clock-to-Q row and layout fault) and `signoff run
signoff/thurlo.toml` ended **SIGNOFF OPEN** (80 of 84 row items met, the other 4 on the pending
list), exit 0. `.ci/run` on a clean clone of 9b63334, whose changes to b5176ca are the attempts'
record files in doc/attempts/ that out_of_reach names and documents, passed in 429 s (2,824 CPU s,
against 2,870 CPU s for 887c58f's run on this machine earlier the same day, one after the other,
not a side-by-side ratio) with a values.csv equal to b5176ca's row for row. The commits after 9b63334
change README.md and doc/ only.

The first release was run on that clone of 9b63334 after its CI run, outside CI, 2026-12-21:

| configuration | `--release` verdict | what stands in its way |
|---|---|---|
| signoff/pd_ff4.toml | **SIGNOFF PASS**, exit 0 | nothing. The run notes that density rules run only on cells marked for them, antenna rules are not run and mismatch is not simulated on the drawn block |
| signoff/thurlo.toml | **SIGNOFF FAIL**, exit 1 (80 of 84 row items met, 380 s) | lane_dither (0.123 / 0.133 / 0.118 UIpp at tt / slow / fast against 0.08, five recorded attempts) and lane_pullin_ratio (1.28 / 1.21 / 1.28 against 0.8-1.2, four recorded attempts). cp_saturation_08 (fast) and flow_cells (8,189 cells) are unmet too, but their three attempts' records (doc/attempts/) mark them out of reach, so the run lets them stand |

The slice is not signed off and has no release. Outside CI, the transistor margin map at tt (`make
scan-map`, commit 84bed01) gave 20 error-free and 35 full-scale points of 85 under the map's
stress, with the logic's scan equal to the transmitted sequence's count at every point. That map
was made before the lane's decks took KLU and a save list and before the oscillator's and the
detector's tails moved to their local biases; it has not been run again.

You find the plots in doc/plots/: the lane's eyes at tt and slow, the model's training trace, its
margin maps at every corner and the budget's bathtub at tt (`make plots` copies them from the last
`make test`), the jitter-tolerance curve and the transistor margin map at tt (`make jtol-curve`,
`make scan-map`, commit 84bed01), the channel's loss (channel/plot_loss.py) and the drawn detector
(layout/pd_ff4.py). The reviews' findings and their tests are in doc/design_review.rst, and each
design failure in doc/design-notes.md.

## Set up and run

Two commands do all the set-up and the work. They make a Python virtual environment in `.venv`
from `requirements.txt`, and the drawn detector's GDS and extracted netlist in `build/`.

    make lane    # the main job: the model's parameters, the bring-up and the whole transistor lane at tt
    make test    # the tests: the scripts' unit tests, `signoff run signoff/pd_ff4.toml`,
                 # `signoff run signoff/thurlo.toml`, then signoff/pending

`make lane` took 4.9 minutes (296 s, 301 CPU s) on a fresh clone of commit e6ac26c with an empty
HOME, pinned to four cores of this machine while a CI run used the other four. That covers the
set-up, the layout and the bench: the model's parameters took 74 CPU s and the transistor lane's
run 191 CPU s. The bench's log follows on your terminal as it runs, and signoff's judgement of the
bench's rows comes last. The eye plot, the deck and every figure land in
build/signoff/thurlo.sim.lane/spec/lane/tt/ (eye_la_tt.png, command.log). The lane bench prints
two of the project's own rows that are missed today, the recovered clock's dither (lane_dither)
and the model's pull-in ratio (lane_pullin_ratio), so `make lane` ends with `make: ***
[Makefile:20: lane] Error 1` even with 0 errors in 127 bits. Both stand on the pending list
with their reasons.

`make test` took 15 minutes (895 s) on four cores in the run above and exits 0 while everything
that fails stands on the pending list. `.ci/run` installs what it uses and calls it.

CI's CPU time is measured as a ratio of two runs on one machine, because hosts of this machine
kind differ about twofold in speed and one host drifts within an hour. Each pair of runs was
`.ci/run` on clean clones with an empty HOME, under /usr/bin/time (user and system time of
`.ci/run` and everything it ran), on this project's 8-core machine, 2026-12-21. The first pair ran
one after the other; the later pairs ran at once, db4c8bf on cores 0-3 and the newer commit on
cores 4-7.

| attempt | commit | CPU time | wall time | db4c8bf in the same pair | ratio |
|---|---|---|---|---|---|
| 1 | cdd152e | 14,200 s | 2,145 s | 16,188 s, 3,425 s | 0.877 |
| 2 | e3699fd | 3,331 s | 1,158 s | 4,979 s, 1,897 s | 0.669 |
| 3 | e6ac26c (the run above) | 3,242 s | 895 s | 5,138 s, 1,702 s | **0.631** |

db4c8bf took about three times the CPU time in the first pair as in the later ones (an earlier
host of this kind, and all eight cores to one run). The ratio stays above
the 0.6 that a two-core host needs to stay inside CI's 120 minutes with room for a slower host, so
it stands on the pending list (ci_cpu_ratio) after its three recorded attempts. At 3,242 CPU s
this host needs about 27 minutes of two cores; on the host of the first pair, 0.631 of db4c8bf's
16,188 CPU s is about 85 minutes of two cores (not run there). The design notes (CI time) give each
cut with its figures before and after.

Other targets run one part alone (`signoff sim`):

| command | what it runs |
|---|---|
| `make layout` | draws pd_ff4 (layout/pd_ff4.py on KLayout's Python module: build/pd_ff4.gds, doc/plots/pd_ff4_layout.png), extracts it with signoff (Magic) and joins each device's fingers (layout/fingers.py: build/pd_ff4_sim.spice, the netlist every bench simulates); `make lane` and `make test` run it first |
| `make model` | the model's bench at tt: bring-up, trims, band search, drift, stall, jitter tolerance, margin map |
| `make logic` | the logic's bench: lint, synthesis, the cases on the stand-in and inside the model, the replay, the Icarus reset test |
| `make flow` | the logic's OpenROAD flow on 2 threads, each corner timed at its own highest CK133, and the power with the model's locked run replayed on the routed netlist (~13 to 19 minutes) |
| `make scan-map` | the transistor margin map at tt, five decks of ~100 CPU minutes each, outside CI |
| `make jtol-curve` | the jitter-tolerance curve at tt, ~15 CPU minutes, outside CI |

model/run.py takes what a run of the slice needs, inside a signoff command bench. `--jtol FREQ`
sets the jitter-tolerance frequency, 10 kHz to 50 MHz (10 MHz by default), and the sweep grows
until an amplitude fails, up to 5,000 UIpp. `--ppm X` offsets the bench reference to
66.40625 MHz x (1 + X 1e-6). `--pattern prbs7|prbs31` sets the model's pattern (the transistor
lane always runs PRBS7). `--amp X` scales the source against the lane's 800 mVppd EMF. `--trace`
writes a training-trace PNG of the bring-up (state, band and integ against time).

## Tools and sign-off

The project needs these tools on the machine: ngspice 45, Verilator 5, Yosys with read_slang,
Icarus Verilog (iverilog, vvp), OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`,
KLayout's Python module (`$PYTHON_EXE` or `python3`), the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3 with `venv`, GNU make, and **`signoff`**, the project's sign-off. `signoff run
signoff/thurlo.toml` runs every bench at every corner, judges the locked limits of the
specification and plants the four faults. `signoff run signoff/pd_ff4.toml` judges the drawn
detector (DRC, LVS, extraction, its own row, its layout fault). The last line of each is its
verdict. **Only `SIGNOFF PASS` is signed off.** `SIGNOFF OPEN` means that every failure stands on
the pending list, `signoff/pending`, with its reason. That list also names every part of the
specification not built yet.

## Repository

| folder | what |
|---|---|
| spice/ | one block a file (term, la_stage, os_dac, pd_ff4, cp, idac, vco, shifter, c2c, demux, bias), the parents la and thurlo_rx |
| benches/ | plain ngspice decks, one per block (figures `BENCH.NAME`) |
| channel/ | the line model (trace.py writes trace.s2p), its RLGC fit (fit.py writes channel.lib), the pulse check |
| rtl/ | the logic, one module a file: thurlo_logic (top), gearbox, fwd, watchdog, sequencer, integ_acc, prbs_chk, margin_scan, regs, divider, rst_sync, bits_pkg |
| tb/ | the logic's bench (run.sh: lint, synthesis, the cases on tb/standin.sv and inside the model), replay.sv (a lane's DQ/EQ through the logic), reset.sh and reset_tb.sv (the Icarus reset test) |
| model/ | the real-number models (channel, la, pd_cp, vco, demux, thurlo_model.sv around the logic), measure.py (their parameters on transistors), run.py (benches model, lane and jtol_curve), scan.py (bench scan: the transistor margin map), budget.py (bench budget: sensitivity and the timing budget), rnm.py (the Verilator build), ngspice.py, eye.py, prbs.py |
| flow/ | the logic's OpenROAD flow (ORFS, ihp-sg13g2): config.mk, the SDC (a corner's figures by THURLO_CORNER), its Tcl hooks, corner_sta.tcl (a corner's timing or power), ports_tap.sv and activity_tb.sv (the model's ports recorded and replayed on the routed netlist), run.sh (bench flow) |
| layout/ | pd_ff4.py (the drawn detector on klayout.db), fingers.py (its extracted netlist with each device's fingers joined) |
| signoff/ | thurlo.toml (cells, benches, own rows, three faults), thurlo.limits.toml (the locked limits, an equal copy), pd_ff4.toml (the drawn detector's DRC, LVS, extraction, row and layout fault), pending |
| doc/ | datasheet.md, design-notes.md (each design failure, its cause and fix), design_review.rst (the reviews' findings, their severity, fix, test and result), datasheet_rows.py (writes the datasheet's row table from a run), plots/ |
| tests/ | unit tests of the scripts and of the model's inputs; tests/cases/ (inputs the project writes: a hand-written tt parameter file, replay words, the reset test's planted patch), tests/faults/ (the four faults' patches), tests/fixtures/ (files taken from elsewhere) |
