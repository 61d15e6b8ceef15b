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
transistor lane runs on them.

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

All figures below come from one run: `make test` (`.ci/run`) on a clean clone of commit d03f4a9,
with an empty HOME, on this project's 8-core machine, 2026-12-20: `signoff run
signoff/thurlo.toml` ended **SIGNOFF OPEN** (every failure on the pending list; nothing is signed
off yet) in 3,145 s for the whole of CI. Two commits follow it: f2505bc changes only how
model/measure.py runs its decks (the same decks; a failed measure is an error there too), and its
`signoff sim signoff/thurlo.toml model --corner tt` gave the same codes (band 18, integ 77) and
rows; the next (with these docs) drops the detector bench's aperture sweep (the model measures
the aperture), and its `signoff sim signoff/thurlo.toml pdcp --corner tt` met the same rows.
Neither was run through the whole of CI. Every block is simulated from its schematic (no layout is drawn yet). "lane" is
`model/run.py --lane`: the model's parameters measured on the transistors, the logic's bring-up on
the model, then the whole transistor lane on the codes found; "model" is `model/run.py --model`.

Rows of the specification (locked limits):

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| PRBS7 errors, 127 checked bits after 64 settling, through the channel | 0 | 0 | 0 | 0 | lane |
| bits compared | >= 127 | 127 | 127 | 127 | lane |
| eye width at the amplifier output | >= 0.55 UI (slow) | 0.924 | 0.916 | 0.938 | lane |
| energy per bit, whole lane from 1.2 V | <= 60 pJ/bit (tt) | 33.8 | (29.6) | (37.4) | lane |
| differential return loss, 50 MHz-1.1 GHz | >= 14 dB | 29.0 | 24.2 | 24.3 | term |
| bands together cover, low end | <= 515 MHz | 384.3 | 327.1 | 471.7 | vco |
| bands together cover, high end | >= 550 MHz | 695.1 | 588.2 | 841.7 | vco |
| bring-up: reset, band search, lock, trim, PRBS sync in the model | 1 | 1 | 1 | 1 | model |
| assertions of the models and the logic | 0 | 0 | 0 | 0 | model |
| jitter tolerance at 10 MHz, 1e-12 with 0.01 UI rms RJ | >= 0.3 UIpp | 0.65 | 0.65 | 0.60 | model |
| model eye width over transistor eye width | 0.8-1.2 | 1.017 | 1.026 | 1.006 | lane |
| model eye height over transistor eye height | 0.8-1.2 | 0.980 | 1.006 | 0.958 | lane |
| logic bench failures / cases | 0 / >= 12 | 0 / 49 | | | logic |
| reset to lock in the model (stretch) | <= 40 us | 35.2 | 34.1 | 33.0 | model |
| sensitivity, offset trim, the flow, the margin scan, the budget | | not built yet | | | signoff/pending |

The energy at slow and fast is the same run's power (31.4 and 39.7 mW) over 1.0625 Gb/s; the row
judges tt only. The codes that the logic found on the model and the lane ran on: band 18, integ 77,
os -1 (tt); 28, 53, +1 (slow); 5, 66, +1 (fast).

The project's own rows (unlocked), the lane and the model:

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| free-running clock against 531.25 MHz on the found codes (R5) | +-0.2 % | +0.074 | +0.073 | -0.101 | lane |
| pull-in bit from a start 0.5 UI from lock (R5) | <= 55 | 37 | 41 | 37 | lane |
| model's pull-in over the lane's (R11, L5) | 0.8-1.2 | **1.24** | **1.34** | **1.24** | lane (pending) |
| CKQ' against CKI' at the latches (L3) | +-0.03 UI | +0.0005 | +0.0002 | +0.0009 | lane |
| recovered clock's dither (architecture, Budgets) | <= 0.08 UIpp | **0.140** | **0.109** | **0.148** | lane (pending) |
| lane DQ/EQ through the logic: sync, errors (L11) | 1, 0 | 1, 0 | 1, 0 | 1, 0 | lane |
| band search over +-2 % of the oscillator (R3): locked, slowest lock | 1, <= 40 us | 1, 37.2 | 1, 36.1 | 1, 36.0 | model |
| the same: integ after the band is chosen again (R3, L7) | 32-95 | 56-78 | 50-81 | 59-78 | model |
| +-15 mV trimmed at the full eye and at 40 mVppd (R2) | <= 8 mV | 0.19 | 1.56 | 0.17 | model |
| ramp -40 -> 105 -> -40 C from the worst landing (R10, L7): locked, errors | 1, 0 | 1, 0 | 1, 0 | 1, 0 | model |
| oscillator stopped 1 us after lock (R9): locked again | 1 | 1 | 1 | 1 | model |
| logic lint warnings / latches | 0 / 0 | 0 / 0 | | | logic |

The blocks' own rows (amplifier gain and bandwidth, offset DAC headroom, charge-pump steering and
saturation, demux order, starts, droop at three periods and at fast and 105 C, clock converter
duty, shifter and oscillator tails, oscillator start, channel loss and pulse) are in
signoff/thurlo.toml with their reasons; those not met stand in signoff/pending: the charge pump at
0.8 V at fast, the oscillator's and detector's tails at slow (review L2), the amplifier's gain at
ff, 1.14 V, 105 C (a crossed corner), the dither and the pull-in ratio. Plots:
`docs/plots/eye_la_tt.png` and `docs/plots/eye_la_slow.png` (the lane), `docs/plots/training_tt.png`
(the bring-up in the model at tt), `docs/plots/channel_loss.png` (channel/plot_loss.py), all from
the run above but the channel's. What is open stands in `signoff/pending` and
`docs/design-notes.md`; the reviews' findings and their tests are in `docs/review.md`.

## Set up and run

Two commands do all the set-up (a Python virtual environment in `.venv` from
`requirements.txt`) and the work:

    make lane    # the main job: the model's parameters, the bring-up and the whole transistor lane at tt
    make test    # the tests: the scripts' unit tests, then `signoff run signoff/thurlo.toml`, then signoff/pending

`make model` and `make logic` run the model's and the logic's benches alone (`signoff sim`).
model/run.py takes what a run of the slice needs: `--jtol FREQ`, `--ppm X`, `--pattern
prbs7|prbs31`, `--amp X` and `--trace` (a training-trace PNG), inside a signoff command bench.
`.ci/run` installs what it uses and calls `make test`. CI's time: 3,145 s (52 minutes) on 8 cores
(the run above), about 340 CPU minutes in all by the machine's CPU counters over the run, with
eight benches side by side. The longest benches a corner there: the detector bench and the lane
(~30 minutes each), the oscillator bench (~20), the shifter bench (~12), the model (~10) and the
demux (~7, twice more at the crossed corners). **That is over the 220 CPU minutes that CI may
take, and a 2-core machine would need ~170 minutes at this count, over CI's 120** (estimated, not
run); benches run alone take less (the detector bench at tt 18.6 minutes alone, ~30 in the run
above), so the 2-core time lies between ~100 and ~170 minutes. Cutting CI's CPU time is open
(docs/design-notes.md, Detector and charge pump).

The project needs these tools on the machine: ngspice 45, Verilator 5, Yosys with read_slang, the
IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with `venv`, GNU make, and **`signoff`**, the project's
sign-off. `signoff run signoff/thurlo.toml` runs every bench at every corner and judges the locked
limits of the specification; its last line is the verdict. **Only `SIGNOFF PASS` is signed off.**
`SIGNOFF OPEN` means that every failure stands on the pending list, `signoff/pending`, with its
reason; that list also names every part of the specification not built yet.

## Repository

| folder | what |
|---|---|
| spice/ | one block a file (term, la_stage, os_dac, pd_ff4, cp, idac, vco, shifter, c2c, demux, bias), the parents la and thurlo_rx |
| benches/ | plain ngspice decks, one per block (figures `BENCH.NAME`) |
| channel/ | the line model (trace.py writes trace.s2p), its RLGC fit (fit.py writes channel.lib), the pulse check |
| rtl/ | the logic, one module a file: thurlo_logic (top), gearbox, fwd, watchdog, sequencer, integ_acc, prbs_chk, regs, divider, rst_sync |
| tb/ | the logic's bench (run.sh: lint, synthesis, the named cases on tb/standin.sv), replay.sv (a lane's DQ/EQ through the logic) |
| model/ | the real-number models (channel, la, pd_cp, vco, demux, thurlo_model.sv around the logic), measure.py (their parameters on transistors), run.py (benches model and lane), rnm.py (the Verilator build), ngspice.py, eye.py, prbs.py |
| signoff/ | thurlo.toml (cells, benches, own rows), thurlo.limits.toml (the locked limits, an equal copy), pending |
| docs/ | design-notes.md (each design failure, its cause and fix), review.md (the reviews' findings, their tests and results), plots/ |
| tests/ | unit tests of the scripts and of the model's inputs; tests/cases/ (inputs the project writes: a hand-written tt parameter file, replay words), tests/fixtures/ (files taken from elsewhere) |
