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

All figures below come from one run: `make test` (`.ci/run`) on a clean clone of commit 2184ee0,
with an empty HOME, on this project's 8-core machine, 2026-12-20: `signoff run
signoff/pd_ff4.toml` ended **SIGNOFF PASS** (the drawn detector: DRC, LVS, extraction and its
clock-to-Q row) and `signoff run signoff/thurlo.toml` ended **SIGNOFF OPEN** (every failure on
the pending list; the slice is not signed off yet), 1,984 s for the whole of CI. A clean clone of 029fb37 (a
comment in model/measure.py, these docs, the pending list) gave the same verdicts and every figure
the same. After it, e11b063 writes the offset and sens benches' DC crossing search once
(benches/os_cross.inc): those two benches were run again alone (`signoff sim ... offset --corner
tt,slow,fast --samples 30`, `... sens --corner slow`) with every figure the same, not through the
whole of CI. The detector
pd_ff4 is drawn (layout/pd_ff4.py, 72.1 x 54.4 um) and every bench that holds it (lane, model,
sens, pdcp) simulates its extracted netlist (capacitance only, Magic's extraction with each
device's fingers joined, layout/fingers.py); the other blocks are simulated from their
schematics. signoff's table labels these rows "on the schematic"; its notes name every block but
pd_ff4 as simulated from its SPICE netlist, and each bench's cell netlist in the run folders holds
pd_ff4's extraction.
"lane" is `model/run.py --lane`: the model's parameters measured on the transistors, the logic's
bring-up on the model, then the whole transistor lane on the codes found; "model" is
`model/run.py --model`.

Rows of the specification (locked limits):

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| PRBS7 errors, 127 checked bits after 64 settling, through the channel, extracted detector | 0 | 0 | 0 | 0 | lane |
| bits compared | >= 127 | 127 | 127 | 127 | lane |
| PRBS7 errors at 40 mVppd at the pads, 127 bits, after offset trim (a 20 mV offset planted, both signs) | 0 | | 0 | | sens |
| bits compared there / the pads' measured level | >= 127 / <= 40 mVppd | | 127 / 39.79 | | sens |
| input-referred offset after trim, 30 mismatch samples a corner, worst | <= 8 mV | 0.71 | 0.70 | 0.81 | offset |
| the same before trim (printed) | | 7.38 | 8.60 | 6.53 | offset |
| eye width at the amplifier output | >= 0.55 UI (slow) | 0.918 | 0.916 | 0.938 | lane |
| energy per bit, whole lane from 1.2 V | <= 60 pJ/bit (tt) | 33.8 | (29.6) | (37.4) | lane |
| differential return loss, 50 MHz-1.1 GHz | >= 14 dB | 29.0 | 24.2 | 24.3 | term |
| bands together cover, low end | <= 515 MHz | 384.5 | 327.2 | 471.8 | vco |
| bands together cover, high end | >= 550 MHz | 696.0 | 588.7 | 842.3 | vco |
| bring-up: reset, band search, lock, trim, PRBS sync in the model | 1 | 1 | 1 | 1 | model |
| assertions of the models and the logic | 0 | 0 | 0 | 0 | model |
| jitter tolerance at 10 MHz, 1e-12 with 0.01 UI rms RJ | >= 0.3 UIpp | 0.60 | 0.65 | 0.60 | model |
| model eye width over transistor eye width | 0.8-1.2 | 1.021 | 1.026 | 1.007 | lane |
| model eye height over transistor eye height | 0.8-1.2 | 0.979 | 1.006 | 0.965 | lane |
| logic bench failures / cases | 0 / >= 12 | 0 / 49 | | | logic |
| errors at 25 mVppd at the pads (stretch) | 0 | | 0 (24.86 mVppd) | | sens |
| reset to lock in the model (stretch) | <= 40 us | 34.1 | 34.1 | 33.0 | model |
| the flow, the margin scan, the budget | | not built yet | | | signoff/pending |

The energy at slow and fast is the same run's power (31.4 and 39.7 mW) over 1.0625 Gb/s; the row
judges tt only. The codes that the logic found on the model and the lane ran on: band 18, integ 76,
os +3 (tt); 28, 53, +1 (slow); 5, 66, +1 (fast). The sens bench's trim found os +29 / -29 for the
planted +20 / -20 mV, leaving -0.10 / +0.02 mV; its noise is 103 uV rms from its own .noise.

The project's own rows (unlocked), the lane, the model and the drawn detector:

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| free-running clock against 531.25 MHz on the found codes (R5) | +-0.2 % | +0.015 | +0.070 | -0.090 | lane |
| pull-in bit from a start 0.5 UI from lock (R5) | <= 55 | 37 | 41 | 37 | lane |
| model's pull-in over the lane's (R11, L5) | 0.8-1.2 | **1.24** | **1.34** | **1.24** | lane (pending) |
| CKQ' against CKI' at the latches (L3) | +-0.03 UI | +0.0004 | -0.0002 | +0.0007 | lane |
| recovered clock's dither (architecture, Budgets) | <= 0.08 UIpp | **0.139** | **0.132** | **0.148** | lane (pending) |
| lane DQ/EQ through the logic: sync, errors (L11) | 1, 0 | 1, 0 | 1, 0 | 1, 0 | lane |
| band search over +-2 % of the oscillator (R3): locked, slowest lock | 1, <= 40 us | 1, 37.1 | 1, 36.1 | 1, 36.0 | model |
| the same: integ after the band is chosen again (R3, L7) | 32-95 | 55-77 | 51-81 | 59-79 | model |
| +-15 mV trimmed at the full eye and at 40 mVppd (R2) | <= 8 mV | 2.71 | 1.27 | 0.17 | model |
| ramp -40 -> 105 -> -40 C from the worst landing (R10, L7): locked, errors | 1, 0 | 1, 0 | 1, 0 | 1, 0 | model |
| oscillator stopped 1 us after lock (R9): locked again | 1 | 1 | 1 | 1 | model |
| offset search in range, every sample / the sens bench's plant over the worst untrimmed offset | 1 / <= 20 mV | 1 / 7.38 | 1 / 8.60 | 1 / 6.53 | offset |
| pd_ff4: the four flip-flops' clock-to-Q spread (extracted) | <= 2 ps | 0.0013 | 0.0028 | 0.0018 | pd_ff4_ckq |
| pd_ff4: FF0's sampling function, equivalent width (the model's aperture) | <= 94.12 ps (0.10 UI) | **94.4** | **96.4** | 91.8 | model (pending) |
| logic lint warnings / latches | 0 / 0 | 0 / 0 | | | logic |

The drawn detector's four flip-flops have 90.5 / 98.4 / 85.3 ps of clock-to-Q at tt / slow /
fast on the block's own bench; in the detector bench (cp and 20 fF on each output) 114.2 ps at tt
against 108.8 with the schematic's estimated wiring (523 fF of wiring extracted). The blocks' own
rows (amplifier gain and bandwidth, offset DAC headroom, charge-pump steering and saturation, the
detector's tails, demux order, starts, droop at three periods and at fast and 105 C, clock
converter duty, shifter and oscillator tails, oscillator start, channel loss and pulse) are in
signoff/thurlo.toml with their reasons; those not met stand in signoff/pending: the charge pump at
0.8 V at fast, the oscillator's and detector's tails at slow (review L2), the drawn detector's
aperture at tt and slow, the amplifier's gain at ff, 1.14 V, 105 C (a crossed corner), the dither
and the pull-in ratio. Plots:
`docs/plots/eye_la_tt.png` and `docs/plots/eye_la_slow.png` (the lane), `docs/plots/training_tt.png`
(the bring-up in the model at tt), `docs/plots/channel_loss.png` (channel/plot_loss.py),
`docs/plots/pd_ff4_layout.png` (layout/pd_ff4.py); the eyes and the training trace from the run
above (`make plots` copies them), the channel's and the layout's from their scripts.
What is open stands in `signoff/pending` and `docs/design-notes.md`; the reviews' findings and
their tests are in `docs/review.md`.

## Set up and run

Two commands do all the set-up (a Python virtual environment in `.venv` from
`requirements.txt`, the drawn detector's GDS and its extracted netlist in `build/`) and the work:

    make lane    # the main job: the model's parameters, the bring-up and the whole transistor lane at tt
    make test    # the tests: the scripts' unit tests, `signoff run signoff/pd_ff4.toml`,
                 # `signoff run signoff/thurlo.toml`, then signoff/pending

`make layout` draws pd_ff4 (layout/pd_ff4.py on KLayout's Python module: build/pd_ff4.gds and
docs/plots/pd_ff4_layout.png), extracts it with signoff (Magic) and joins each device's fingers
(layout/fingers.py: build/pd_ff4_sim.spice, the netlist every bench simulates); `make lane` and
`make test` run it first. `make model` and `make logic` run the model's and the logic's benches
alone (`signoff sim`). model/run.py takes what a run of the slice needs: `--jtol FREQ`, `--ppm X`,
`--pattern prbs7|prbs31`, `--amp X` and `--trace` (a training-trace PNG), inside a signoff
command bench. `.ci/run` installs what it uses and calls `make test`.

CI's time: 1,984 s (33 minutes) on 8 cores (the run above), 233 CPU minutes in all (user and
system time of `.ci/run` and everything it ran, by /usr/bin/time). The same work measured 228 CPU
minutes in 1,979 s on commit b2fe02f (the same figures but the aperture row's) and 250 in 2,146 s
on commit 029fb37 (these docs and the pending list; the same figures), the machine's speed varying
by ~10 % between runs. **That is 4-14 % over the architecture's 220 CPU minutes** (the 60 minutes
on 8 cores are met), and a 2-core machine would need about 115-125 minutes against CI's 120
(estimated, not run; signoff/pending, ci_cpu). The benches' time a corner in the run above (from
their run folders): the lane 25-26 minutes, the model 9-10, the oscillator bench 8-10, the demux
6-8 (and twice more at the crossed corners), the detector bench 7-8, the shifter 5, the sens bench
at slow 14, the offset bench's 90 samples 9.5 in all (docs/design-notes.md, CI time).

The project needs these tools on the machine: ngspice 45, Verilator 5, Yosys with read_slang,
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
| flow/ | the logic's OpenROAD flow (ORFS, ihp-sg13g2): config.mk, the SDC, its Tcl hooks, run.sh (bench flow) |
| layout/ | pd_ff4.py (the drawn detector on klayout.db), fingers.py (its extracted netlist with each device's fingers joined) |
| signoff/ | thurlo.toml (cells, benches, own rows), thurlo.limits.toml (the locked limits, an equal copy), pd_ff4.toml (the drawn detector's DRC, LVS, extraction and row), pending |
| docs/ | datasheet.md, design-notes.md (each design failure, its cause and fix), review.md (the reviews' findings, their tests and results), plots/ |
| tests/ | unit tests of the scripts and of the model's inputs; tests/cases/ (inputs the project writes: a hand-written tt parameter file, replay words), tests/fixtures/ (files taken from elsewhere) |
