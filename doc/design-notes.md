# Thurlo design notes

Each design failure met while building the slice: what failed, its cause, its fix. Newest last.
Figures name the bench and corner that made them (`signoff sim signoff/thurlo.toml BENCH --corner C`).

## Channel
- **A one-point .ac made a scalar.** The channel bench's `lossdb[0]` failed with "indexing a scalar":
  a one-frequency .ac gives a scalar vector. Fix: the bench uses the vector without an index.
- **The generator's read-back check refused its own netlist.** channel/fit.py compared the written
  element values at 1e-6 while it writes 7 significant digits. Fix: the read-back compares at 1e-4.
- **4 dB at 531.25 MHz within ~1 ns of delay needs a fine line.** The flex section solves to a
  17.75 um trace (12 um copper): thin-film or very fine-line flex. A usual board and flex of ~1 ns
  loses ~1-1.5 dB at 531 MHz, so the specification's 4 dB stands here as a stressed channel. Kept:
  the width is written in the Touchstone header.

## Termination and limiting amplifier
- **Gain against bandwidth.** A plain pair gave 30 dB only at 670 MHz: the pair's gate-drain
  overlap (~0.5 fF/um) is multiplied by the next stage's gain. Fix: a cap_cmim from each input to
  the output of the same sign (neutralisation, 216 fF) with the pair at 280u/0.13u: la 31.4 dB at
  903 MHz, no peaking (bench la, tt).
- **Stage-2 tail out of saturation at slow (-55 mV).** The contract's tail mirror needs 0.25 V
  (tt) to 0.31 V (slow), and the offset DAC's 0.75 mA pulled the first stage's outputs ~0.11 V low.
  Fix: matched PMOS sources in os_dac return that current to each first-stage output: margin
  +58 mV at slow (bench la, slow).
- **Offset DAC step error of +1.6 LSB at code 31 to 32.** The 0.24 um LSB devices carry ~10 % less
  current per width than the wide ones. Fix: every bit built from 0.24 um fingers (ng = 2^k): step
  0.72 mV against a 0.70 mV mean (bench la, tt).
- **Offset DAC range below the architecture's +-63 mV.** The first pair's gm is ~17 mS (what 30 dB
  needs), not the 11.5 mS that the 1 mV step assumed, so 0.75 mA gives 0.72 mV steps and +-46 mV.
  Not changed: the offset bench's worst untrimmed offset over 30 mismatch samples at each of tt,
  slow and fast is 8.60 mV (slow, sample 22), so +-46 mV holds it five times over, and the
  trimmed worst is 0.81 mV against 8 (`signoff sim signoff/thurlo.toml offset --corner
  tt,slow,fast --samples 30`).
- **The quoted return loss was the termination's alone.** The README and the datasheet gave the
  term bench's rl_min_db (termination, ESD and pad) as the slice's return loss, while the la's
  first pair on the same pads adds ~120-390 fF a side. Fix: both documents also give the
  bench's rl_with_la_min_db, 19.4 / 16.5 / 19.7 dB at tt / slow / fast against 29.0 / 24.2 /
  24.3 dB alone (`.ci/run` of f583ea5); the 14 dB row holds either way.
- **ngspice control-language names.** `gt` and `eq` are operators in ngspice expressions, and
  vectors vanish when the next analysis starts. Fix: other vector names, numeric loop indices, and
  values kept across analyses with `set`.

- **The la's load estimate fell below the redrawn detector's input.** The la and offset benches load
  each output with 60 fF, an estimate of pd_ff4's four data pairs with their wiring. With the
  detector's tails on their local bias (Detector and charge pump) the extracted data input reads
  61.8 / 63.7 / 66.1 fF at slow / tt / fast (bench pdcp). Fix: 66 fF a side. la_bandwidth moved
  917.5 / 875.9 / 800.2 -> 914.4 / 873.4 / 798.5 MHz at slow / tt / fast (limit 750), the gains
  (la_gain_fast_hot 27.33 dB at fast against 27) and the offset rows at tt did not move (bench la at each corner,
  bench offset at tt).

## Offset and sensitivity benches
- **A DC sweep after a transient solved wrong.** In the sens bench the -20 mV case's residual read
  6.68 mV although the operating point at the same code was balanced: after any transient, a `dc`
  sweep pulled the termination's centre tap to 0.50-0.56 V with 15 mA to 1.1 A from VDD. It
  reproduces with the kit's ESD diodes and two resistors alone (ngspice 45); `op` after the same
  transient is right. Fix: every trim and DC sweep of the bench runs before its first transient.
- **ngspice's .noise in a deck with a save list.** A `save` list made .noise stop with "no data
  saved for Noise analysis", the integrated-noise plot was noise3 after two operating points, not
  noise2, and .noise needs an AC value on its input source. Fix: .noise first, read
  inoise_total from the current plot, the planted-offset source carries `ac 1`.
- **The pads' level was over 40 mVppd.** An EMF set from the termination's DC share put 42.8
  mVppd on the pads: the la's neutralised first pair makes the pads' edges overshoot. Fix: a
  32-bit pilot run measures the pads' level and corrects the EMF; the checked bits still peak up
  to 0.5 % above the pilot, so the target is 39.6 mVppd, and the figure is the pads' measured
  peak-to-peak over the checked bits (39.79 mVppd at slow, schematic pd_ff4).
- **CPU time.** 5 ps steps in the sens bench cost an estimated 27 CPU minutes, and 1,201-point DC
  sweeps 15.8 s a sample in the offset bench. Fix: 20 ps largest steps as the lane takes (10.7
  CPU minutes at slow), and a 1 mV sweep to bracket the crossing followed by 10 uV steps over
  +-0.5 mV (7.3 s a sample, the same figures; 10.9 CPU minutes for the 90 samples).

## Lane
- **Behavioural stand-in lane stalled.** The plan's order was to close the lane on behavioural
  stand-ins first. Two sets were tried, both with the blocks' ports. (1) B-sources for the analog
  blocks with XSPICE flip-flops and bridges for pd_ff4 and the demux: ngspice's time step fell to
  femtoseconds, 6 ns of lane in 13 minutes. (2) The same with every flip-flop made of two B-source
  track-and-holds: the lane without the demux ran at ~3.5 CPU s per ns, slower than the ~1 s per
  bit expected of transistors, and with the 60 track-and-holds of the demux it stalled at 4.2 ns.
  Cause: stiff behavioural nodes (1 mS into 10 fF, tanh edges) and bridge thresholds crossed at
  every step. Not fixed: the stand-ins were dropped, unkept, and the lane was closed on the
  transistor blocks, each first proven on its own bench.
- **The operating point with the oscillator's kick did not converge in the lane.** With the kick
  (`.ic` on the ring's stage-1 outputs) and the charge pump and clock converters on the ring's
  outputs, ngspice's gmin and source stepping all failed and the transient never started; the
  oscillator with the shifter alone converged, and so did the whole deck without the kick. Cause:
  high-impedance nodes (the charge pump's outputs into the oscillator's level-shifted inputs, the
  converters' mirror nodes) left the stepping with no path to ground. Fix: `.options
  rshunt=1e10` in the lane's decks, 10 Gohm from each node to ground (0.1 nA at 1 V).
- **The idle run's frequency sat 3.4 % below the sweep's.** With the board's coupling
  capacitors in the deck, the idle source's steady level never reached the pads (the capacitors
  hold it), so the amplifier's output sat at ~0 V, the detector's latches resolved at random and
  the charge pump left its rest currents: 513.1 MHz in the lane against 531.0 MHz in the sweep at
  the same codes. A -3.4 % error is beyond the proportional path's +-1.7 %. Fix: as the architecture
  says, the source sits at the termination's common mode (found by an operating point of the
  termination at the corner) with no coupling capacitors, so an idle input is a steady 0:
  freq_error_pct -0.059 at tt (`signoff sim signoff/thurlo.toml lane --corner tt`).
- **`option interp` corrupted the sweep's waveforms.** With ngspice's interpolated output the
  written clock showed -2.3 to +19.7 V on a 1.2 V supply and the oscillator seemed to stop; the
  same deck without it gave clean 0.68-1.20 V clocks. Fix: the raw time points are written and
  every measure interpolates them itself.
- **The first whole lane ran at ~6.5 CPU s per ns.** Matrix load took 85 % of the time: ~1,850
  transistors at ~10 us per PSP evaluation and ~3.3 Newton iterations a 10 ps step. The demux
  alone had 1,046 transistors (static master-slave latches everywhere) and the shifter 416. Fix:
  a leaner demux (296 transistors, below), a 20 ps step limit instead of 10 ps, and the code
  sweep on the oscillator with its clock loads, without the amplifier and the demux: the lane at
  tt in 14 CPU minutes instead of 23.
- **The lane's frequency on the model's codes would have read -0.29 % (fixed before it ran).** The
  model's band table counts cycles 2-4 after the kick (the measure's CPU budget), which read
  +0.29 % (tt), +0.18 % (slow), +0.11 % (fast) above the settled cycles 20-22 (Model parameters,
  below), and the lane counts its free-running frequency settled, 14-24 ns after its kick. Fix:
  f_rest_ratio carries the settled count at the chosen band (model/measure.py): freq_error_pct
  +0.074 (tt), +0.073 (slow) and -0.101 (fast) on the codes that the logic found on the model (the
  CI run named in the README).
- **The recovered clock's dither is above the architecture's 0.08 UIpp (open).** CKI' at the
  latches against its own straight-line fit over the checked bits: 0.156 UIpp (tt) and 0.147
  (slow) on the sweep's codes with the demux bench's loads (L10; `signoff sim` of the lane runner's
  transistor part alone), then 0.140 (tt), 0.109 (slow) and 0.148 (fast) on the logic's codes (CI).
  Period-to-period steps reach 0.067 UI: with two cells of the cp on in one period (a late vote of
  each flip-flop pair) the step is 2 x 1.65 % of f. The model with the measured loop constants
  gives 0.124, 0.097 and 0.113 (CI). Cause: the
  proportional step (0.025 UI a vote) that pulls the lane in within its 64 settling bits (R5) and
  a loop latency of 1.5-1.7 UI (Model parameters). On the tt parameter file the model's pull-in
  from the lane's start went from 47 to 81 bits with half the vote step, past the 64 settling bits
  (a run of model/thurlo_model.sv in lane mode with vote_df_pct halved, outside CI). Not fixed:
  row lane_dither stays on the pending list; a shorter cp latency is the lever that keeps the
  step.
- **The cp's share of the loop latency, and the step (lane_dither, open; attempts 2-5).** The lane
  as built is attempt 1 (above). Each later attempt changed spice/cp.sp alone on a scratch copy
  and ran bench lane at the corner named. Before them, on d41f396: dither 0.136 / 0.126 / 0.148
  UIpp at tt / slow / fast, pull-in 39 / 41 / 37 bits, pullin_ratio 1.18 / 1.39 / 1.30,
  vote_latency_ps 900 / 967 / 868, clock-to-Q 95 / 104 / 90 ps, loop latency (the shifter at
  code 8, clock-to-Q and the vote) 1.56 / 1.69 / 1.47 UI.
  2. A cap_cmim across each divider's top resistor (14.2 um square, ~300 fF, eight in all) let the
     divided input follow pd_ff4's step without its ~0.3 ns lag. On a deck of the drawn pd_ff4 on
     ideal clocks into the cp (isolated votes, tt), a vote's charge fell from 1.19 to 0.96 of a
     1.5 UI vote and its centre came 0.10 UI earlier. Lane: dither 0.137 / 0.122 / 0.152 UIpp,
     pull-in 39 / 44 / 39 bits, pullin_ratio 1.23 / 1.25 / 1.23, vote_latency_ps 724 / 770 / 706,
     loop latency 1.40 / 1.51 / 1.32 UI. Each cp input read 82 fF against 61 fF at 550 MHz, and
     clock-to-Q rose to 114 / 124 / 107 ps. Bench pdcp at tt met every row. Not adopted: the
     dither did not move.
  3. Attempt 2 with the cp scaled to 0.73 of its current at the same densities (tails 3u, lower
     pairs 44u, upper quads 22u, capacitors 12.2 um square): vote_df_pct 1.21 / 1.07 / 1.21 %
     (was 1.66 / 1.47 / 1.67), dither 0.102 / 0.086 / 0.106 UIpp, pull-in 45 / 50 / 44 bits,
     pullin_ratio 1.49 / 1.34 / 1.45. Bench model at tt met every row (jtol 0.55 UIpp, was 0.65).
     Bench pdcp at tt read 29.8 % steering, because its check expects 100 uA a cell and the cell
     gave 70. Not adopted.
  4. The same at 0.6 of the current (tails 2.4u, lower pairs 36u, quads 18u, capacitors 11 um
     square): vote_df_pct 0.94 / 0.83 % at tt / slow, dither 0.092 / 0.060 UIpp, pull-in 50 / 57
     bits. Row lane_pullin missed at slow while the dither still missed at tt. Not adopted.
  5. Attempt 3 without the capacitors: dither 0.113 / 0.104 UIpp at tt / slow, pull-in 44 / 46
     bits. At slow the logic's replay counted 3 errors in 144 bits, having synchronised a word
     earlier, inside the pull-in. Not adopted. The replay then still took the words after the
     transmitted sequence's end (below, "The replay counted bits past the transmitted
     sequence"), which may explain those errors; attempt 5 was not run again.
  Across these runs the dither followed the step with an exponent of ~0.9-1.1 and the pull-in with
  ~-0.6. The dither at fast needs the step at ~0.56 of today's or less, and the pull-in at slow
  needs ~0.61 or more, so no step meets both rows. Removing the cp's own lag cut the loop latency
  by 0.16-0.19 UI and left the dither where it was. The model in lane mode (tt parameter file, the
  lane's codes and start) agreed: dither 0.106 with the measured constants, 0.096-0.101 with the
  vote latency at 0.4-0.6 of it, 0.08-0.09 with the step at 0.7-0.8. What is left of the latency
  is the shifter (0.45-0.56 UI at code 8) and the oscillator's response (vote_tau_ps 510-570). A
  shifter with its delay stages at twice the current read 441 ps at code 8 against 476 on
  measure's shift-step deck at tt, for 3.9 mA more; it was not carried to the benches.

- **The replay counted bits past the transmitted sequence.** With the detector's tails on a local
  bias (Detector and charge pump, the tails' attempt 3), the lane at tt read 0 errors in its 127
  checked bits but lane_replay_errors 3. The replay took every received word, and the run goes on
  after the sequence's last bit so that the demux flushes it. At a latency of 14 bits the last
  received bit of the 205 sent is bit 218, and the PRBS7 recurrence failed at bits 219, 221 and
  222, the source's steady end. Earlier runs ended their last word before that by chance of the
  latency. Fix: the replay takes the whole words of received bits up to the sequence's last
  (model/run.py). On that run's words it reads 0 errors in 128 bits (the compiled replay of the
  bench's run folder on the first 13 words).
- **`make lane` was silent for its whole run.** On a clean clone of ad2d898 it printed nothing for
  19.5 minutes, then 0 errors in 127 bits and `make: *** [lane] Error 1`: signoff sim prints only
  at the end, and the bench's own rows lane_dither and lane_pullin_ratio are missed. Fix: the
  target runs the bench in the background and follows its log (command.log in
  build/signoff/thurlo.sim.lane/spec/lane/tt/) on the terminal, the runner logs the transistor
  runs before it starts them, and the README says how long it takes, where the eye and figures
  land and why it exits non-zero. On a clean copy of the project: 14 minutes, the log line by line,
  0 errors in 127 bits, exit 2 from make with the two rows missed.

## Shifter and clock converters
- **Binary load banks gave uneven steps.** One binary bank (1/2/4/8/16 units) on every stage gave
  steps falling from 43 to 29 ps and a 605 ps range: each stage's phase lag goes as atan(wRC), so
  its delay flattens as the load grows, and binary weights cannot follow a smooth curve. Fix: a
  thermometer bank of graded cells, sized from the measured steps in two passes.
- **One bit a stage gave 18-39 ps steps.** A loaded stage's slower edge adds delay in the next
  loaded stage (+12 ps between bits 2 and 3), while loads within one stage add less than their sum
  (-6 ps). Fix: the same thermometer bank on all four stages.
- **Grounded NMOS load switches.** Rejected before simulation: an off cell's floating plate swings
  below VSS and turns its switch partly on. Fix: PMOS switches, whose off plates rest at the CML
  level.
- **Shifter step over corners (open).** A switched-load delay scales with R x C (rppd and cap_cmim
  move together, about +-20 %): the step is 29.0-29.4 ps at tt but 30.0-35.0 ps at slow (range
  0.565 UI) and 24.9-26.1 ps at fast (range 0.431 UI) (bench shifter). The 1/32 UI step of the
  timing budget holds at tt only. Remedies not taken yet: an I/Q phase interpolator, whose step is
  a fixed fraction of the period, or the step measured per corner and used by the model and the
  margin map.
- **Stage tails short of current at slow (the design review, L2).** Measured in operation (code 8,
  over a clock period), every tail of the I path carried 0.81-0.83 of its mirror's current at
  slow, its drain ~0.22 V, 73-86 mV below PSP's Vdsat (bench shifter, slow): a 5u pair at 0.5 mA
  needs ~0.9 V of Vgs there, so its source, the tail's drain, sits low under a CML high of VDD.
  Fix: delay-stage pairs 15u (6 fingers), output-stage pair 30u, and the bank's cell lengths
  scaled by 1.2 for the pairs' added ~12 fF a node: tail ratio >= 0.910 and mean margin +26 mV at
  slow, 0.957 and +156 mV at tt; steps 28.3-30.3 ps, range 0.502 UI at tt (was 29.0-29.4 ps,
  ~0.50 UI); 29.2-34.1 ps, 0.545 UI at slow (was 30.0-35.0 ps, 0.565 UI). The shifter's input now
  reads 20.4 fF (was 7.5), so the vco bench loads each clock output with 20 fF instead of 8.
- **Clock converter, first cut.** A 2u input pair and mirror left the tail node at 0.2 V: the tail
  gave 168 uA instead of 200, the balanced mirror output sat at 0.445 V, below the inverter's
  threshold, and the rise/fall delay difference was -19 to -31 ps. Cause: devices too small for
  0.1 mA a side (Vgs ~0.73 V). Fix: a 4u pair and mirror, and a 0.5u/1.5u first inverter with its
  threshold near 0.6 V: duty 49.65 % at tt, 48.68 % at slow, 50.55 % at fast (bench c2c).
- **ngspice vectors in loops.** A result assigned to a vector not created first in the const plot
  printed empty. Fix: create every result vector in const before the loop.
## Oscillator and integral DAC
- **Control inputs too low for the charge pump.** A plain PMOS diode put PP/PN/II at 0.4-0.55 V:
  the low-voltage PMOS needs 0.67-0.8 V of Vsg at 300 uA. Fix: a PMOS diode whose gate sits 0.33 V
  below its drain (an rppd carrying 100 uA), with a MIM bypass across the resistor; without the
  bypass the resistor and the gate capacitance made a slow pole that rang. PP at 200 uA: 0.944 V
  tt, 0.889 V slow, 1.016 V fast (bench vco).
- **The ring did not oscillate.** 10u cross-coupled pairs with ~350 ohm loads gave a latch gain
  gm x R below 1. Fix: 20u pairs with ~400 ohm loads (gm x R ~1.7); a 40u cross-coupled pair with
  a 10u input pair, or an 80u pair, locks up, so the design sits mid-window.
- **Integral span 14.8 %.** The fine-control mirror ratio of 1/6 was too large: the frequency
  moves ~0.16 % per uA taken from the cross-coupled tails. Fix: ratio ~0.12: span 8.59 % at tt.
- **Temperature drift +8.6 % from -40 to 105 C** (9 % peak to peak across bands), more than the
  whole integral span: the ring runs faster hot at constant bias. Fix: ~14 % of each load in rsil
  (+0.31 %/K against rppd's +0.008 %/K): 1.9 % peak to peak, ~1 % for a 40 K warming (bench vco
  at -40, 27 and 105 C, tt).
- **Integral DAC full scale +11 % at fast.** Short units lost accuracy between the diode (~0.4 V
  drain) and the units (~0.85 V), and the PMOS diode left the reference mirror short of drain
  voltage at slow. Fix: 1u/8u units and wider PMOS fingers: -6.5 % slow, +7.3 % fast.
- **Integral span at slow 7.47 % (mended by the tails' attempt 4 below: 8.56 %).** Under the architecture's 8 %, though above the rule
  behind it (two of the largest band steps plus 40 K of drift, ~5.2 %). Raising it would push the
  fast LSB above 0.07 % (now 0.069 %).
- **Gain sags at slow (mended by the tails' attempt 4 below: PP gain 1.65 %/100 uA).** PP gain 1.55 %/100 uA (-9 %), II gain 1.47 %/100 uA, partly the
  integral DAC's -6.5 % full scale (bench vco, slow).
- **The vco bench with the real shifter as its load ran ~6 times slower** (1-3 hours a corner).
  The bench loads each output with 8 fF instead, the shifter's measured input; checked against
  the real shifter at code 8 at one band near 531 MHz a corner: -0.006 % tt, +0.009 % slow,
  -0.010 % fast (bench vco, `--at use_shifter=1`).
- **ngspice control language.** `>` and `<` are output redirects (use `gt`/`lt`); vectors that must
  outlive a `tran` are made under `setplot const`; an index like `vec[b+1]` fails (compute it
  first). Two `signoff sim` runs of one bench share a folder: the second takes `--out`.
- **Clock-path tails at slow (open, the design review, L2).** In operation (band 28, integ 64,
  535 MHz, over 10 cycles) the output buffers' tails carry 0.718 of their 1 mA, their drains
  ~0.17 V, 137 mV below PSP's Vdsat; the ring's input-pair tails 0.853 of 0.8 mA (-49 mV) and its
  cross-coupled tails 0.838 of 1 mA (-65 mV) (bench vco, slow; cover 327.1-588.2 MHz there). The
  cause is the ring's high level, ~1.0 V at slow, not VDD: every pair it drives has its source a
  Vgs below that. Trials at slow (one band): buffer pairs 30u and 40u (from 10u) give 0.86 and
  0.88, and the extra gate capacitance on the ring lowers f 5-8 %; ring pairs 30u (from 20u) give
  0.88 and 0.87 at -13 % f; 40u ring pairs stopped the ring. Not fixed: it needs a ring whose
  levels reach nearer VDD or pairs at a much lower current density, with the bands re-tuned at
  every corner. At tt the buffers' tails carry 0.868 (-17 mV) and the ring's 0.918-0.925
  (+64 mV) (bench vco, tt; cover 384.3-695.1 MHz). Rows vco_tail_ratio and vco_tail_margin are on
  the pending list. The trials above were the first attempt (wider pairs).
  Two more attempts (a scratch copy of the vco; a deck of the gain band's rest run alone, then the
  whole vco bench with the buffers' nominal current as changed; `signoff sim`, one process): every
  tail shares VBN, whose Vdsat at slow is 0.306 V, and the ring's ~1.0 V high level leaves the
  buffer tails' drains at 0.17 V.
  2. A local low-density tail bias (100 uA into a diode at 8 times the convention's width per
     current, its drain held ~0.1 V below its gate to match the tails; all six tails scaled x8):
     Vdsat 0.175 V; the ring's tails 0.938-0.954 (+24 to +43 mV) but the buffers 0.824 (-56 mV),
     f +4 % (slow, tail deck).
  3. As 2, with the output buffers at 0.7 mA, 20u pairs and 2.8u loads: every vco row met, tails
     0.938 / +23.6 mV at slow (1.043 tt, 1.172 fast), cover 327.1-595.5 / 393.1-713.9 /
     478.0-855.6 MHz, start <= 2.31 ns; but the fine-control gain falls 17-28 % (1.18-1.28 % a
     100 uA) and the integral span to 5.9-6.2 % against the architecture's >= 8 % (R3, R10), and
     the soft l = 0.5u low-density tails spread 0.94-1.19 of their nominal across corners. Not
     adopted: the span, which the band search and the drift (R10) lean on, matters more than the
     tails' ratio; the lane runs at slow with the buffers as they are (0 errors, CI). A 16x
     density variant read 0.962 / +29 mV at slow on the tail deck, at +8-10 % f (not carried on).
  4. As 3, rebuilt, with the integral mirror raised (adopted). As described, attempt 3's bias gave
     its diode only 92 uA at slow, because an 8u PMOS diode starved the 4u VBN mirror (tails
     0.887 / +45.9 mV). A 40u PMOS diode gave 100 uA and tails 0.969, but the cross-coupled tails'
     drains sat at 0.186 V, +9.9 mV above Vdsat. Tail densities of 12 and 16 times lowered Vdsat
     only to 0.165 / 0.158 V (at most +19.7 mV). Cross-coupled pairs of 25u (from 20u) gave +31 to
     +36 mV at -6 % f, and 30u stopped the ring (tail deck, slow). With 25u pairs, a 16u fixed band
     capacitor (from 16.5u), buffer loads l = 2.5u and the PP and II input mirrors 8.8u and 14.7u
     (from 6.8u and 10.2u, ~1.44x, inside the vco, so the idac keeps its 4 uA unit and 0.5 mA
     full scale), every vco row was met. The model's junction ramp then failed at tt (0 locked,
     22,546 errors): dF/dT read -272 ppm/K against +38 before, because the 55 ohm rsil share
     over-compensated the new tails. With the rsil share at ~15 ohm (rsil l = 4u, rppd l = 2.71u),
     dF/dT is -2 / -81 / +81 ppm/K at tt / slow / fast (bench model). Bench vco at slow / tt /
     fast: tails 0.981 / 1.087 / 1.221 and +39.4 / +135.6 / +223.8 mV; integral span 8.56 / 8.68 /
     8.35 %, 0.067 / 0.068 / 0.066 % a code as span over 127 (0.068 / 0.072 / 0.072 % a code at
     the gain band, against 0.059 / 0.069 / 0.072 before); cover 329.3-624.9 / 386.2-733.2 /
     457.9-859.4 MHz; start <= 2.26 ns; PP gain 1.65 / 1.63 / 1.53 % and II gain 1.71 / 1.80 /
     1.81 % a 100 uA. The vco draws 6.16 / 6.72 / 7.44 mA (was 5.49 / 6.09 / 6.42), because the
     low-density tails carry 1.22 of their nominal current at fast. Every row of benches model and
     lane was met at the three corners apart from the pending lane_dither (0.122 / 0.150 / 0.144
     UIpp at tt / slow / fast) and lane_pullin_ratio (1.205 / 1.205 / 1.436), with energy 34.46 /
     30.42 / 38.69 pJ/bit. This closes the two open items above, the integral span at slow (now
     8.56 %) and the gain's sag at slow (PP gain 1.65 %), and supersedes the 55 ohm rsil share of
     the temperature-drift item. Rows vco_tail_ratio and vco_tail_margin are met.
- **The shifter's input grew from 7.5 to 20.4 fF** (its wider stage pairs, Shifter and clock
  converters): the vco bench loads each clock output with 20 fF instead of 8; cover at slow
  327.1-588.2 MHz (was 327.1-587.9). The cross-check against the shifter instance is from the
  former shifter and has not been repeated.

## Detector and charge pump
- **Follower level shift in the charge pump (the design review's R6 fix) failed.** At slow the
  tail sat at 0.11 V and a cell carried 54 uA (75 uA at tt); the follower's own current sink was
  in triode at the low input. Cause: a follower drops Vth plus ~0.1 V of body effect, ~0.55 V in
  all. Fix: a resistive divider to 0.82 of the CML level, which puts the tail node near 0.4 V:
  every input case steers within 2.8 % (tt), 5.7 % (slow), 0.5 % (fast) of I_cell (bench pdcp).
- **The slice's mirror (l = 0.5 um) is soft.** It gives 85 % of its current at Vds = 0.25 V and
  95 % at 0.43 V at slow (the model's saturation voltage is 0.31 V there). Every stacked block
  feels it; here the charge pump's cells lose 6 % at slow, so the proportional step is 6 % low.
  The detector's loads are sized for the actual current.
- **The clock buffers' common-mode shift.** A shared load resistor moving both clock levels down
  0.19 V dropped the tail node 0.02-0.05 V at slow and added up to 12 ps of clock-to-Q: the
  latch's clock pair works as a switch, so lowering its gate only takes headroom. A 0.4 V clock
  swing let the off clock device conduct, and at some sizes the latch sampled on the wrong edge.
  Fix: the buffers swing ~0.6 V down from VDD.
- **First latch sizing.** An 8 um tracking pair at 0.8 mA needed ~0.85 V of Vgs at slow, leaving
  the tail 0.18 V. Fix: lower current density, a 0.6 mA master with a 12 um pair and a 1 mA slave
  with a 16 um pair: clock-to-Q 108 ps tt, 117 ps slow, 103 ps fast (bench pdcp).
- **A 40 um upper quad in the charge pump** loaded each detector output with 94 fF and pushed
  clock-to-Q to 145-155 ps. Fix: a 30 um quad and a divider without a capacitor.
- **The bench's saturation check flagged a device that carries no current** (its source floats up
  to PP): a false -40 mV at fast. Fix: the check takes the three devices of each cell that carry
  its current.
- **Charge pump saturation with PP/PN at 0.8 V, fast (open; three attempts).** The upper quad is
  19 mV short at 0.8 V (steering error still 0.46 %); the oscillator holds PP/PN at 1.016 V at
  fast, so the lane is clear, but the contract's 0.8 V floor is not met at fast. Cause: the upper
  quad's gate sits at pd_ff4's high output level, which follows VDD (1.12 V slow, 1.24 V fast)
  while PP/PN stay at 0.8 V. At fast the bench's check needs the quad's Vgs >= ~0.63 V; at slow
  the tail (0.383 V) and the lower pair (0.153 V) need its source >= 0.536 V, so Vgs <= ~0.586 V;
  every width from 2u to 30u has a higher Vgs at slow than at fast at 100 uA (by 21-55 mV), so no
  size meets both with the gate at the pin. Attempts (the bench's 16 static cases alone on a
  scratch copy, pd_ff4's levels from the CI run of 029fb37, -18.97 mV at fast on the unchanged cp
  against the whole bench's -19.17; the third also on the whole bench, `signoff sim` pdcp at
  fast, tt, slow):
  1. Upper quad 16u (was 30u), for more Vgs: -11.4 mV at fast; the lower pair 32 mV short at
     0.8 V at slow and 23 mV at 0.9 V.
  2. Each input's divider as a three-resistor chain, the upper gates from a 0.98 tap, the lower
     pair at 0.80: -13.0 mV at fast as the bench reads it (its check takes the upper gate at cp's
     input pin, so a lowered gate counts only ~0.3 of itself; +7.9 mV at the tapped gate); at slow
     the tail 2.1 mV and the lower pair 7.3 mV.
  3. A 0.97 tap and a 0.79 lower tap, the chain at 1.5 times the current, the lower pair 90u:
     **-4.4 mV** at fast on the whole bench (tt +34.5, slow +3.1 mV), pd_ff4's high level 7.5 mV
     lower under the chain's current, clock-to-Q 93.5 / 99.3 / 108.1 ps (was 108.3 / 114.2 /
     123.4); but pd_ff4's slow tails 0.821 and -92 mV (were 0.824, -90) and, on a one-cell deck,
     the vote starting ~80 ps later and ending ~200 ps later, on a loop latency already above its
     budget (lane_dither). Not adopted.
  Left untried: a frequency-compensated tap (a MIM across the top resistor, ~2.4 pF an input) with
  the bench reading the quad's own gate, or a lower high level at pd_ff4's outputs.
- **Aperture (open, on the edge).** The half-maximum width is 0.080-0.087 UI, inside the 0.1 UI
  budget; the width holding 80 % of the area is 0.11-0.12 UI, because the master remembers its
  input for ~40 ps. A 1 mA master gave 0.104 UI at tt for 1.6 mA more and was not taken.
- **The detector bench was the longest of CI's benches.** The CI run on
  commit d03f4a9 counted ~340 CPU minutes on 8 cores with the benches side by side (README), the
  pdcp bench ~30 minutes a corner of it; its aperture sweep alone was 27 transients at a 1 ps step.
  Fix: the pdcp bench no longer sweeps the aperture; model/measure.py measures it for the model
  at every corner (ff_aperture_ps, the equivalent rectangular width: 88.3 / 93.4 / 87.2 ps at tt /
  slow / fast, bench model). The bench at tt took 18.6 minutes alone against 23.0 with the sweep
  (`signoff sim signoff/thurlo.toml pdcp --corner tt`, wall time of a run on its own), with the
  same rows met. The figures above (0.080-0.087 UI half-maximum) came from the sweep.
- **A designer could not read the bench (the design review, L13).** The pdcp bench was a
  2,451-line deck written by a 742-line generator. Fix: a plain deck by hand, ~1,000 lines, with
  control-language loops over the 16 static cases, the phase sweep, the bisection, the PRBS7 runs
  and the aperture; the PRBS7 stays a PWL written once from model/prbs.py. It prints every figure
  of the generated deck under the same name, equal to the 6th digit at tt, in 22.8 CPU minutes
  against 24.8 (bench pdcp, tt). ngspice traps met on the way: `vector(n)` holds 0..n-1, not
  zeros; `$&v[k]` does not substitute an element (copy it to a scalar first); a value that must
  outlive an analysis must be created in the const plot before the first one; `reset` drops the
  `save` of device parameters, so each run that needs them saves them again.
- **Detector tails at slow (open, the design review, L2).** In operation (PRBS7 at lock, 127
  bits) the twelve tails carry 0.913-0.935 of their mirrors' current at tt, +51 mV or more above
  Vdsat, but at slow 0.825 (slaves), 0.854 (masters) and 0.870 (clock buffers), 36-78 mV below
  (bench pdcp, slow). Trials on one flip-flop at slow (alternating data): buffer pair 24u gives
  0.93 (+37 mV) but adds ~25 fF to each clock pin the shifter drives; clock pairs twice as wide
  give the master 0.88 and the slave 0.86; with tracking pairs 1.5 times wider as well, 0.90 and
  0.87, at ~1.5 times the load on the amplifier's output. Not fixed: the latch needs a lower
  current density in both stacked pairs (or a lower-swing clock arrangement), which moves clock-to-Q,
  aperture and the loads of la and shifter, and belongs with the drawn detector. Rows pd_tail_ratio
  and pd_tail_margin are on the pending list. The three attempts below mend it.
- **Detector tails at slow: a local tail bias (the design review, N6; adopted at attempt 3).** Inside
  pd_ff4, 100 uA from VBN (one 4u/0.5u finger) goes through a 32u/0.5u PMOS mirror into a diode at
  a lower current density, an rppd holds the diode's drain below its gate, and all twelve tails
  mirror the new net VBT. The tails keep l = 0.5u.
  1. Diode and tails at 4 times the slice's width a current: 0.925 and +35.4 mV at slow (bench
     pdcp, schematic). On a short deck PSP's own saturation voltage put the slaves at -1 mV, so the
     bench's estimate read ~37 mV high at this density. Not taken.
  2. The same at 8 times: 0.957 / +76.5 mV at slow, 1.069 at tt, 1.201 at fast (bench pdcp,
     schematic), every cp row as before; PSP's own margin for the slaves +16.5 mV.
  3. Attempt 2 drawn: 72.1 x 131.2 um (was 72.1 x 54.4), the tails a bank of four rows of 8u
     fingers a flip-flop, the bias in a strip between the upper and lower halves, a second tie row
     for LU.b. A diode in 4u fingers gave 8u-finger tails 16 % more current and a two-finger VBN
     mirror 7 % less, so the diode has 8u fingers and the VBN mirror one. With a 1.1 kohm drop the
     tails read 0.967 / +88.6 mV at slow, but 1.21-1.25 of their current at fast, and the lane at
     fast stopped on a singular matrix in gmin stepping. With 0.55 kohm (adopted), bench pdcp on
     the extracted netlist: tails 0.937 / 0.967 / 0.972 (slaves, masters, buffers) and +101.9 mV
     at the least at slow, 1.044-1.077 at tt, 1.174-1.209 at fast; DP's pin 61.8 / 63.7 / 66.1 fF
     (was 54.7 / 55.4 / 56.7) at slow / tt / fast; clock-to-Q 100.8 / 93.2 / 86.8 ps (was 104.0 /
     96.0 / 90.7); swing 0.617-0.633 V (was 0.518-0.547); pd_ff4 10.3 / 11.5 / 12.9 mA (was 9.0 /
     9.8 / 10.3); cp steering and saturation as before (cp_sat_08 at fast -19.28 mV, was -19.24).
     signoff/pd_ff4.toml: SIGNOFF PASS, clock-to-Q spread 0.61 / 0.76 / 0.53 ps (was 0.32 / 0.45
     / 0.34). Bench model: aperture 77.6 / 85.1 / 73.1 ps at tt / slow / fast (was 84.2 / 91.7 /
     85.0), every row met. The la, shifter and demux benches load the detector with their own
     estimates, so they do not move.
  Rows pd_tail_ratio and pd_tail_margin are met. The earlier trials above (wider clock and buffer
  pairs) were not counted as attempts.

## Drawn detector
The four flip-flops are drawn by layout/pd_ff4.py (`make layout`): one flip-flop cell placed four
times, mirrored about the block's centre lines, with the local tail bias in a strip between the
halves, 72.1 x 131.2 um (72.1 x 54.4 um before the tails' attempt 3 above); DRC, LVS and extraction by
`signoff run signoff/pd_ff4.toml` (SIGNOFF PASS).
- **A shared data pattern biased the clock-to-Q spread.** One pattern for all four flip-flops gave
  them setups from 0.25 to 1.75 UI, and E90 (0.25 UI) read 1.6 ps faster than the others on the
  schematic, most of the 2 ps budget. Fix: one run a flip-flop, its data changing 0.5 UI after
  its own sampling edge (schematic spread 0.008 ps; extracted 0.0015 / 0.001 / 0.0005 ps at tt /
  slow / fast).
- **A measure past the end of the run** ("out of interval") voided the run. Fix: the run goes to
  t0 + 9 clock periods.
- **A device drawn turned by 90 degrees (prototype).** klayout.db reads `DTrans(x, y)` with whole
  numbers as a rotation code and a mirror flag. Fix: `DTrans(DVector(x, y))` everywhere.
- **LVS found a tail's source unconnected (prototype).** Its source bar stopped 0.4 um short of
  the VSS strap. Fix: the VSS rail overlaps the tails' source bars. The whole block then passed
  DRC and LVS at its first run.
- **The drawn wiring is heavier than the estimates it replaces (no check failed).** Extracted
  nets of a flip-flop carry 6-14 fF (its buffered clock 13.6 and 11.0 fF, the master's outputs
  10.3-10.8 fF, D0N 9.9 fF, D0P 7.9 fF) against the schematic's estimates of 6-10 fF: the PCells'
  Metal1 finger straps couple to the 25-30 um Metal4 lines between master, buffer and slave.
  Clock-to-Q on the bench of the block alone: 90.9 ps extracted, 84.7 ps with the estimates,
  77.9 ps with no wiring (tt).
- **Pin loads differ between the two sides of a pair** (DP 16.5 fF, DN 13.1 fF; CKIN and CKQN
  17.6 fF, CKIP and CKQP 12.4 fF): the two sides run on different metal layers. The shifter
  and la see the unequal loads, which the lane and the model's parameters include. Through the
  shifter's output stage they move the rising and falling clock crossings apart (below). Rising and falling outputs differ by 0.43 ps (D0N
  carries ~2 fF more than D0P). The pairs are side by side, not common-centroid; their
  layout-dependent offset is not assessed (mismatch is not simulated on the drawn block).
- **The extracted netlist holds nets, not devices.** It is flat (x1/n becomes x1_n) and its 504
  finger devices are renumbered, so the detector bench's PSP device probes (ids, vds, vdss of
  the twelve tails) cannot run on it. Fix: the tails are judged from node voltages: the current
  of a tail is its two loads' current (the load resistors measured at the corner by a reference
  resistor of each size) less its outputs' currents into cp, and its margin is its drain voltage
  less max(VBN - Vth, 0)/n from the long reference device. On the schematic this read the
  currents within 0.01 % of PSP's ids at tt, slow and fast and the margins -11 / +6 / +14 mV off
  PSP's Vds - vdss at slow / tt / fast (a copy of the pdcp bench with both, tt, slow, fast); with
  cp's 2 kT/q added, the estimate read 46 mV under PSP and was not taken. The model's own decks
  (model/ngspice.py) name pd_ff4's inner nets as the extraction does, as signoff does in its decks.
- **The drawn wiring widened the aperture to the budget's edge (mended by the third attempt).** The equivalent width of
  FF0's sampling function (area over peak, the model's parameter) is 94.4 / 96.4 / 91.8 ps at tt /
  slow / fast (0.100 / 0.102 / 0.098 UI) against 88.3 / 93.4 / 87.2 ps on the schematic with its
  estimated wiring, and the architecture's budget is 0.10 UI (row pd_aperture, pending at tt and
  slow). The master's outputs carry 10.3-10.8 fF against the 6 fF estimated. Without any wiring
  capacitance on the masters' outputs it is 86.0 ps at slow, ~1 ps per fF; most of those nets'
  ~10 fF is in the devices' drawing (finger straps against the pair sources, ~2 fF each; gate bars
  beside drain or source bars, 0.5-1.3 fF; ground, 2.1-2.5 fF), the lines between master and slave
  a small part. Three attempts (a clone of the project, `make layout`, the model's detector
  measurement under `signoff sim` at tt and slow):
  1. The clock buffer at the cell's outer edge, the slave beside the master (the master's output
     lines 18.3 / 28.0 um -> 7.9 / 17.6 um): 0.8 fF less a master output, 93.9 / 95.6 ps.
  2. As 1, with the master-output lines on Metal5 at 0.2 um and the slave's Metal1 gate bar beside
     its source bar: 93.8 / 95.7 ps (the gate-drain coupling that left came back as coupling to the
     slave's pair source).
  3. The masters' loads rppd 2u x 6.1u (was 6.8u; ~823 ohm at tt, 913 at slow), the layout's load
     heads strapped to VDD on Metal2: the master's output time constant, which sets the window,
     ~10 % shorter; master swing ~0.46 V (was ~0.5): **91.4 / 92.4 / 88.7 ps**; pd_ff4's sign-off
     passes (clock-to-Q spread <= 0.004 ps, mean clock-to-Q 90.7 / 98.7 / 85.5 ps); the detector
     bench's rows as before at every corner (tails at slow 0.824 / 0.856 / 0.869, still pending).
     Adopted (the cell's order and lines as before); the lane and every bench holding pd_ff4 ran
     again in CI (README). The model's aperture deck then met a singular matrix under KLU at the
     operating point at tt and fast (a latch's tail source node); with rshunt (10 Gohm a node, as
     the vote and shifter decks have) KLU gives Sparse's function within 0.02 ps (91.388 against
     91.373 ps at tt, 88.723 against 88.712 at fast).
- **The model's aperture deck held one flip-flop alone** (17 copies of pd_ff4_ff), which the drawn
  block does not have. Fix: 17 copies of pd_ff4, FF0's master read in each.
- **Magic's extraction tripled the CPU time of the benches that hold pd_ff4.** It writes each of
  the 504 fingers as a device of its own: the model's la deck (la with pd_ff4 as its load) took
  48.9 CPU s against 15 on the schematic (tt), and the 17-copy aperture deck would have taken
  minutes. The kit's sg13_lv_nmos takes a multi-finger device as one, its diffusion areas given as
  totals by the extractor. Fix: layout/fingers.py joins the fingers of each device (w and ng
  summed, each side's area and perimeter summed; 68 devices, Magic's 690 capacitors and its nets
  kept) and both configurations simulate that netlist (`extracted`, which signoff matches against
  the schematic and Magic's capacitance). The la deck then took 16.6 s; the la's bandwidth read
  871.7 MHz against 870.0 on Magic's fingers and its delay 381.1 ps against 382.3 (tt).

- **The extracted detector ran in the kit's schematic mode (the design review, M1).** Magic
  writes pre_layout=0 on every finger, and layout/fingers.py dropped the key when it joined the
  504 fingers into 68 devices. The kit's default pre_layout=1 then added the schematic's gate
  overlap allowance on top of the extracted wiring, on every pair, latch node and clock buffer.
  Fix: every key of a finger goes through the join. Widths, finger counts, areas and perimeters
  are summed, and every other key must be equal on all fingers of a device. A device whose
  fingers disagree, or a finger without pre_layout=0, stops the join with a message that names
  the device and the key (tests/test_fingers.py). `make layout` now writes pre_layout=0 on all
  68 devices. The block's clock-to-Q on the ideal clocks fell from 90.7 / 98.7 / 85.5 ps to
  73.2 / 80.3 / 68.7 ps (tt / slow / fast).
- **The aperture deck cut FF0's sampling function off at both ends (the design review, M2).**
  Its pulses started at -90 ps, where the function was still 7.5 % of its peak at slow. Wider
  runs of the deck on the mended netlist (pulses from -300 to +285 ps, reads from +100 to
  +400 ps, tt and slow) showed three more faults.
  1. The read at a fixed +100 ps cut the right side off at 13 % (tt) and 19 % (slow) of the
     peak. The function runs on into the master's regeneration.
  2. FF0's slave started at its balanced operating point. A pulse tipped it, and its kickback
     on the master gave a negative lobe that grew the earlier the pulse came (-37 % of the peak
     at -300 ps, tt).
  3. Read later, the reference copy's master, 67-85 mV off balance at +100 ps, ran towards its
     rails. Its gain fell, and the function's late tail stayed at 2-4 % of the peak.

  Fix: FF0's slave starts at a 1 in every copy. A data offset holds the reference copy's master
  at its balance (two copies read at +100 ps, then at the read, -19.5 / -21.8 / -17.0 mV at
  tt / slow / fast). The pulses are 2 mV (5 mV moved the width by 0.4 ps at tt), on a grid from
  -150 to +225 ps, and the masters are read 25 ps after the last pulse. The grid grows by four
  positions on a side whose end point is 2 % of the peak or more, up to 40 positions, and a
  function whose end points are not under 2 % stops the measurement with an error
  (tests/test_aperture.py). The end points now read 0.85 / 1.09 / 0.75 % (left) and 0.21 /
  0.68 / 0.14 % (right) at tt / slow / fast. The detector's measurement took 33-38 CPU s a
  corner.
- **The clock-to-Q bench hid the clock pins' unequal wiring.** Ideal 0 ohm sources drove CKIP
  and CKIN, so their 12.4 and 17.6 fF did not move the crossings. Fix: the shifter's own output
  stage drives each clock pair, on ideal quadrature sines at its input, with the lane's other
  clock loads (one c2c a pair and 25 fF of wire a pin). A resistance with one edge would have
  missed the stage's unequal edges (a rise through its load resistors, a fall from its tail).
  Clock-to-Q now runs from the drive's crossing. The pins' own crossings for CKI and CKQ rising
  come 0.42-0.43 ps after those for falling, and the spread was 0.30 / 0.44 / 0.33 ps.
- **The clock-to-Q bench drove the data pins from ideal sources.** DP and DN (16.5 and 13.1 fF)
  took ideal pulses. Fix: the la's last stage (spice/la_stage.sp) drives them, as in the lane, on
  ideal CML at its input. The spread is 0.317 / 0.447 / 0.340 ps at tt / slow / fast
  (`signoff run signoff/pd_ff4.toml`, SIGNOFF PASS), the data still well inside the eye.

You find the drawn block's rows before and after these fixes below. Before is the CI run of
9564ba7 (the aperture and the tails) and the old bench rerun on the old netlist (the spread).
After was run on the mended netlist with `signoff run signoff/pd_ff4.toml`, `signoff sim
signoff/thurlo.toml model` at each corner and `signoff sim signoff/thurlo.toml pdcp --corner
slow`.

| Row | Limit | Before (tt / slow / fast) | After (tt / slow / fast) |
|---|---|---|---|
| ckq_spread | <= 2 ps | 0.0013 / 0.0038 / 0.0018 ps | 0.304 / 0.441 / 0.330 ps |
| pd_aperture | <= 94.12 ps | 91.39 / 92.4 / 88.72 ps | 84.19 / 91.70 / 85.00 ps |
| pd_tail_ratio (slow) | >= 0.9 | 0.824 | 0.826 slaves, 0.858 masters, 0.870 buffers |
| pd_tail_margin (slow) | >= 20 mV | -89 mV | -88.5 slaves, -58.7 masters, -47.8 buffers (mV) |

The tails still miss at slow. The mended overlap moves their ratios by under 0.01 and their
margins by about 1 mV.

The aperture's two fixes move it in opposite directions. The old deck's figures on the mended
netlist come from the wider run, and the old netlist's from the new deck alone.

| Netlist | Deck | tt | slow | fast |
|---|---|---|---|---|
| pre_layout=1 | old (-90 to +105 ps, read at +100 ps) | 91.39 ps | 92.4 ps | 88.72 ps |
| pre_layout=1 | new | 101.39 ps | 112.82 ps | 99.07 ps |
| pre_layout=0 | old | 77.43 ps | 83.17 ps | not run |
| pre_layout=0 | new | 84.19 ps | 91.70 ps | 85.00 ps |

At slow on the old netlist both end points were over 2 % on the first grid. The grid grew to
-210 to +285 ps and the read moved to +310 ps.

## Demultiplexer
- **Clock inputs shorted to their own buffers.** The CKI input showed 67-86 fF: internal nets named
  `cki`/`ckq` were the CKI/CKQ ports themselves, since ngspice ignores case, so the second clock
  inverter drove the input port. Fix: internal nets renamed; CKI shows ~3-6 fF.
- **Bench patterns missed a DQ2/DQ4 swap.** PRBS7/PRBS9 started from all ones has long runs early,
  and four words of history cannot tell 16 candidate sources apart. Fix: designed sequences,
  checked against a list of mutants (output swaps, bit reversal, pairing one off or stale,
  D0/D180 and E90/E270 swaps, inversion) over five words for every start phase.
- **A failed run counted as a start phase.** Its alignment index (-1) mapped onto phase 3. Fix: a
  run's phase counts only when exactly one alignment matches.
- **Line capture hold 230 ps at slow.** ~860 ps of divider delay put the quarter-rate phases late
  in each stream element. Fix: the divide-by-2 clocked one stage earlier, the toggle flip-flop
  clocked straight from it, a buffer on each stream.
- **E-to-CKI crossing hold 285 ps at slow, code 16.** The shift range puts the retiming edge only
  0.25 UI after the CKQ capture. Fix: a two-inverter delay before the crossing.
- **1,046 transistors made the lane slow** (static master-slave latches everywhere, over half of
  the lane's devices; the demux bench took 8 CPU minutes a corner). Fix: dynamic clocked-inverter
  latches (4 transistors, no keepers; a held node drifts +12 mV in 8 ns at slow, 105 C), the
  fourth element of each line taken straight by the final rank, the final rank's P2 line a latch:
  296 transistors, the bench ~2 CPU minutes a corner. DQ/EQ are driven while P0 is high and held
  as charge for ~3.8 ns: the logic side sees dynamic outputs.
- **Lean demux, first pass: lines sampled late.** P0 came 580 ps after CKI falling through a copy
  inverter, the divider slave and a small ring inverter that also drove the P0 and CK133 drivers:
  final-rank hold ~520 ps at tt, output hold 3.67 ns, outputs changing before CK133 fell. Fix:
  divider 2 clocked straight from the first divider, a second slave giving both senses, CK133 two
  stages from it, a stronger P2 driver.
- **Lean demux: line P1 hold 375 ps at slow.** P1 was two stages after the divider-2 master and the
  divide-by-2 (0.5u/1u) was weak for ~12 fF of clock gates. Fix: 1u/2u divide-by-2 slave and ring
  inverter and a second master for P1's source: >= 606 ps at slow.
- **Lean demux: E crossing off-centre** (486 ps hold against 758 ps setup at tt). Fix: the delay
  inverters lengthened from l = 0.3u to 0.4u (~200 ps): worst margins 532/702 ps tt, 599/634 ps
  slow, 489/748 ps fast (bench demux).
- **Outputs to the logic held as charge (the design review, L1).** Each DQ/EQ was a clocked
  inverter, off from CK133 rising to the next CK133 falling (3.8 ns at 531.25 MHz, 6.1 ns at the
  slowest band). With 4 fF from CK133 into each output, the capture edge's own step stayed on the
  floating node: a held level 163-196 mV from its rail at tt and 177-262 mV at fast, 105 C
  (179 mV at 327.1 MHz, 195 mV at 841.1 MHz) (bench demux on the old rank). Fix: a static output
  stage (demux_ost): the clocked inverter sets an inner node held by a weak keeper (0.15u x 0.5u),
  and a 1u/2u inverter drives the output at every moment; the lines take the other stream
  polarity so that every output stays non-inverting. 296 -> 360 transistors. Bench demux, worst
  droop at 531.25 / 327.1 / 841.1 MHz: 30.1 / 29.5 / 28.2 mV tt, 27.7 / 27.0 / 26.4 slow,
  31.5 / 30.7 / 30.4 fast, 30.7 / 30.7 / 30.2 fast at 105 C; order and all four starts at every
  code and period. Output setup >= 3.63 ns and hold >= 3.79 ns at 531.25 MHz (~60 ps less setup,
  ~40 ps more hold than the old rank: one more stage before the output); at 841.1 MHz >= 2.24 /
  2.41 ns, the quarter-rate line hold >= 271 ps (slow). The bench now costs 5.2-6.5 CPU minutes
  a corner (six runs; 3.5 before).
- **Operating point failed at ss, 1.14 V, -40 C.** `signoff sim signoff/thurlo.toml demux --corner
  slow --at temp=-40` stopped at code 16 (transient op failed, timestep too small): at t = 0 half
  of the clocked inverters are off and their nodes are bound only by off devices; the old rank
  failed there as well (an operating-point test at code 16). Fix: 1 Tohm from every node to
  ground in the bench (`.option rshunt`, at most 1.2 pA); the case stays as a row
  (demux_starts_slow_cold).
- **Crossed corners (outside CI, bench demux, after the fixes above).** `--corner slow --at
  temp=-40` (ss, 1.14 V, -40 C) and `--corner fast --at vdd=1.14 --at temp=105` (ff, 1.14 V,
  105 C): order 1 at every code and period, 4 starts, droop <= 26.6 / 27.4 mV, output setup
  >= 3.62 / 3.69 ns and hold >= 3.82 / 3.81 ns at 531.25 MHz. Passives against transistors (ss
  with res/cap bcs, ff with res/cap wcs) were not run: the demux and its bench hold no kit
  resistor, capacitor or HBT, so those crossings are the slow and fast corners themselves.

## Logic
Runs of the logic's bench (`signoff sim signoff/thurlo.toml logic`, no corner: the RTL on the
stand-in of tb/standin.sv) unless another run is named.
- **fwd counts near the target are pulled onto it.** The proportional path acts whenever data
  arrives, so an oscillator within ~1.5 % of the data rate locks to it: at band 17, integ 64
  (+0.45 %) the 256-cycle count read 256, and band 16 (-1.5 %) read 254-255 instead of 251. The
  bracket's count difference gave a band step of 1 count (S = 6 codes) and a needless band move
  and return in REBAND (2.9 us); with the target near integ 127 the count there read 256, FINE set
  integ 127 and LOCK failed at the rail. Fix: FINE uses only the counts at integ 0 and 127 (~4 %
  from the target, not pulled); S is the bands' 2 % design ratio over that slope, then the
  difference of the settled codes after a move; a count at integ 0 or 127 that reads 256 +- 1
  starts integ 16 codes inside that end and the integral loop finds the code.
- **A retry counter wrapped at the fault.** The failure that raised fault also counted a fourth
  retry, so the status read 0 retries. Fix: only retries taken are counted.
- **LOCK settled on a drifting oscillator.** With integ's movement as the only test, a drift of
  0.3 %/us passed: the slow integral loop moved < 2 codes a block while the proportional path
  carried the error. Fix: settled also needs |late - early| <= 64 over the 64-word block (< ~0.15 %
  carried by the proportional path); the integral gain's default is 2^-5 codes a vote (was 2^-6)
  so that LOCK settles sooner.
- **A register count was dropped while the sequencer's count ran**, and the register showed the
  sequencer's count: the fwd_window cases read counts one setting late. Fix: the request waits for
  the fwd to be free, and its done flag marks only its own count.
- **A lost PRBS sync in READY with the oscillator unlocked ended in a SYNC fault** (an 8 % step of
  the oscillator) instead of a re-acquisition. Fix: SYNC keeps READY's fwd and rail watch.
- **The band search failed at band 31** where integ could still reach the target (2.9 % below at
  integ 64). Fix: at band 31 a 64-cycle count within 3 of 64 goes on to the bracket.
- **Offset trim on a small eye** (the Model section's open note, on the logic): TRIM now lets the
  data samples' ones decide first where they depart from half by more than 48 of a block's 512
  bits, the edge statistics only within that. Model runs (thurlo_model built with rtl/, parameters
  tests/cases/model_params_tt.txt): +amp=0.11 with +15 / -15 mV planted trims to os -21 / +21,
  locked at 35.2 / 34.1 us; +30 / -30 mV at full amplitude to -41 / +43.
- **Codes before the first word clock.** In simulation the word domain's flip-flops take their
  asynchronous reset only on an edge, and the reset synchroniser starts low: the model's trace
  showed integ 0 until the first word clock. Fix: band, integ, os and shift are held at their
  start values by level while the word domain is in reset (R9).
- **An incomplete always_comb reaches read_slang as a combinational loop**, not as a latch (a test
  module outside the project): the bench counts Yosys's "found logic loop" with the latches.
- **Bring-up takes 31-40 us, not the architecture's ~25 us** (bench logic: 31-36 us in the
  bring-up cases; the sweep of the oscillator over two band steps reached 39.95 us where the
  bracket kept the farther band on pulled counts and REBAND moved it back; the model at tt,
  tests/cases/model_params_tt.txt, fshift_pct -2..2 in 0.25 % steps: 34.1-36.1 us, integ
  54-78). The windows asked for take 23.8 us alone (bracket 2 x 256, fine 2 x 256, check 512
  reference cycles of 15.06 ns); the coarse search (~4.4 us, four 64-cycle counts), LOCK (1.9 us)
  and TRIM (3.3 us) come on top: the budget's "fine frequency 7.7 us" holds either the two counts
  or the check.
  Open: the margin to the 40 us stretch row is thin; a bracket walk or a REBAND move costs 2-4 us
  each.
- **Trim residual up to 3 LSB** on the stand-in over planted offsets of -60..60 LSB (decisions on
  blocks of 32 words under the bang-bang dither): 2.2 mV at the tt step, inside the 8 mV row;
  longer blocks would lengthen the bring-up.
- **The word domain had half a word (the design review, M3).** The gearbox loaded rx_data and
  rx_edge on the CK133 edge where wck falls, so every word-domain path from them had half a word,
  and prbs_chk updated its run and transition counts through 16 conditional increments in series.
  Fix: the gearbox stages the word on that CK133 edge and wck's own rising edge launches it into
  rx_data a CK133 period later. The stage holds for a whole word and nothing on CK133 changes it
  on the edges where wck rises, so the two clocks never race. slip passes a CK133 register first.
  prbs_chk predicts all 16 bits at once: PRBS31's from the held history alone, PRBS7's hunt from
  the received bits, PRBS7's sync reference from the last 7 held bits by its recurrence unrolled
  into XORs. Run and transitions come from the position of the last wrong bit and masked counts
  of ones. The old and the new checker side by side on 400,000 words at 4 seeds (PRBS7, PRBS31,
  random and steady streams, planted errors, pattern changes, restarts, holds): no output and no
  run or transition count differed.
- **The stage costs a word of latency.** TRIM's 4 settling words cover it. The margin scan's
  count now lags its codes by a word (The margin scan), and tb/replay.sv takes its words and its
  counter hold a word later. Bench logic: every case passes, bring-up figures moved within their
  limits (the sweep's slowest lock 34.92 us, was 39.95).
- **The logic was too big for its flow (the design review, M4).** The bench's synthesis (Yosys
  read_slang and synth) gave 12,457 cells and 2,175 flip-flops; now 7,219 and 802 (6,357 cells
  mapped for area on the typical Liberty; the flow's own synthesis step alone, with flow/config.mk
  before ABC_AREA, 8,453 cells of which 1,237 are buffers from its timing-driven mapping). Besides
  the margin scan's map (The margin scan):
  - The counters' snapshot, 128 flip-flops copying the four 32-bit counters, is now CTRL[5]
    hold. The counters themselves stop from the edge that takes the write, so the reads are as
    coherent as before and the replay's counts are the same.
  - A counter past 2^32 - 1 raises a full flag and reads 2^32 - 1, instead of a saturating
    multiplexer on every bit.
  - The word's transitions and late votes are counted once, in integ_acc, for the sequencer and
    the scan. The gearbox's slip is four halvings of a shift.
  - The sequencer applies its ways out (on to FINE, on to TRIM, a re-acquisition, a failure) once
    after its case instead of at each of 24 sites. The divider takes its operands directly and
    keeps the quotient in the dividend's register. One adder makes the integ moves of FINE, CHECK
    and REBAND. BRACKET's counts use FINE's registers, and LOCK, REBAND and TRIM count their
    blocks with tmr.
  - The register read is a tree on the address bits.
  The sequencer's changes against the old sequencer, 3 runs of 3 million words of random stimulus
  (fwd counts near each window's target, votes, sync, restarts, force; every state reached): no
  output differed.
  Largest now (cells, flip-flops): sequencer 2,982 and 222 (its divider 207 and 47), margin_scan
  998 and 103, prbs_chk 918 and 114, regs 879 and 88, integ_acc 862 and 91, gearbox 268 and 117,
  fwd 148 and 45, watchdog 57 and 18.
  Open: the aim of ~3,300 cells (the flow's 5,000 placed cells) is not met. The sequencer is the
  largest part: each state's comparisons and moves have their own logic, and a shared datapath
  would change its timing. The four 32-bit counters take ~550 cells with their flip-flops.
- **Still too big for its flow: 8,632 placed cells (the design review, M4).** Fix: duplicated
  registers and logic removed with behaviour unchanged. fwd keeps its count in its word counter
  instead of a copy. The divider takes the sequencer's divisor directly, which is steady through
  a division. FINE keeps two flags for its count at integ 127, and BRACKET's lower count shares
  `den`. prbs_chk counts the reference's transitions (used in sync) and the hunt's transitions
  (used while hunting) with one popcount. The margin scan derives the next point's index from the
  held point's. The trim's popcounts are adder trees. Generic cells 7,219 -> 7,084, flip-flops
  802 -> 763. Bench logic passes all 64 cases, the model at tt gives the same figures as before
  the change, and the old and new modules side by side on 14 x 400,000 words of random stimulus
  (every sequencer state reached) differed in no output; faults planted in the sequencer and the
  scan were caught by that comparison.
- **The stand-in did not build in Icarus.** The reset test (the design review, M6) runs the logic in
  Icarus, once on its own bytes with two resets and once on the stand-in with an offset of +90 LSB,
  beyond the os range. Icarus stopped on the stand-in: a task used the slice's phase `xe` above its
  declaration, which Verilator takes. Fix: the declaration moved above the task. The test then
  counted 0 outputs X or Z at 39,114 sampled clock edges, and the stand-in scene ended in FAULT
  with code 5 (`bash tb/reset.sh`). With the sequencer's fault code left out of its reset (a patch
  on a copy, tests/test_reset.py) it counted fault_code and reg_rdata.
- **An async reset needs an edge at power-up in simulation.** In Verilator with random start values
  (`+verilator+rand+reset+2`) the model's word domain took its reset a word late: the
  synchroniser's reset input was already low at time 0, so its flip-flops saw no falling edge and
  the word clock, held in reset, gave them no rising one. Silicon clears on the level, so the RTL
  stays. The reset test drives rst_n high at time 0 and low at 5 ns, and the model's bring-up
  cases run from 0 start values. So two-state runs of the model cannot show an unknown output, and
  the Icarus test is the one that counts them.
- **The model's own cases in bench logic (the design review, M5).** The logic runs inside
  model/thurlo_model.sv on tests/cases/model_params_tt.txt: bring-up reaches ready at 35.2 us
  (band 18, integ 73, os 1), and an offset of +60 or -60 mV (the os range is 63 x 0.72 = 45 mV)
  ends the trim in FAULT with code 5 at 44.9 us, os at -63 or +63, with state and codes held to
  80 us and two assertions counted, the fault and the missing lock (`bash tb/run.sh`).

- **Bring-up on the faithful vote model took 41-42 us (open).** With the model's votes of the
  transistors' length (Model, "The vote's length", attempt 4) at slow, bands 27 (-1.35 %) and 28
  (+0.6 %) both counted 256 in BRACKET, the bracket counted band 26 and kept 27, FINE's count at
  integ 127 read 260 for +2.4 %, LOCK took 2.9 us and REBAND moved to band 28: lock_time 41.02 us
  (bench model, slow); 42.05 us at tt at -0.50 % in the band-search sweep. Cause: the bracket
  chooses a band on counts that the proportional path pulls. Attempts on a copy with that model
  (benches logic, model, lane and flow):
  1. BAND went straight to FINE, BRACKET removed; a count at integ 0 above 257 or at integ 127
     below 255 walked one band and counted again, and REBAND centred integ after LOCK: lock_time
     29.22 / 26.18 / 27.93 us and model_search_lock_time 30.05 / 29.13 / 28.07 us at tt / slow /
     fast, lane freq_error 0.168 / 0.189 / 0.032 %, pullin_ratio 1.000 / 1.000 / 1.051. Not
     adopted: model assertions 2 at tt (the margin map slipped a bit) and the two scan_slip cases
     of bench logic failed.
  2. As 1, and an end count of 255-257 walked too, never back the way it came, up to four walks
     (with bands 3 % apart, 1 had started FINE at integ 16 below the target and LOCK ran to its
     rail). A logic case with bands 3 % apart and the proportional step at 1.6 times: slowest
     lock 35.72 us, against 47.65 us with 9 of 17 points bad on the built sequencer. The flow
     placed 7,883 cells. Model and lane figures as 1. Not adopted: model assertions 2 at tt, and
     scan_slip_lost_resync failed.
  3. As 2, and FINE moved one band (integ by S) when its integ lay more than S/2 from 64: every
     model row met, lock_time 27.28 / 26.18 / 25.02 us. Not adopted: lane freq_error 0.237 % at
     tt (band 19, integ 55) and both scan_slip cases failed.
  What stopped each attempt turned on chance, not on the band search, and stays open. The margin
  map under its stress slipped in 19 of 40 start times at tt on the built sequencer with the
  faithful votes (21 with attempt 1; 7 of 40 without the lags): the built slice meets
  model_assertions at its one start time. scan_slip_lost_resync passed 8 of 20 start delays on the
  built sequencer (1 of 20 with attempt 2): it records the accumulator before the scan freezes the
  loop, and a one-bit slip leaves only 3-4 errors in the check word in 8 of the 127 PRBS7 phases,
  so that point is not marked lost. The transistor lane runs 0.14 % (tt) and 0.11 % (slow) faster
  than the model's band table at the same codes, which the short votes' +0.19 % on the
  proportional path had hidden (model runs outside the benches, lane parameter files).

### The margin scan
- **The margin map lost the recovered clock.** The first scan held the checker's sync through
  the whole map; under the map's stress (40 mVppd at the pads and 0.4 UIpp SJ at 151 MHz, j
  -2..2 x 15 codes, every shift; model scan mode on the tt parameters of the CI run of 029fb37,
  seeds 1-3) the clock slipped by 8, 7 and 4 bits and no point read error-free: every point after
  a slip counted against a misaligned reference, about half its bits. Cause: the scan moves the
  samplers that the detector's votes use (os at the la input, shift on the data clocks); at the
  map's corners the votes are biased and pull the clock through the proportional path and the
  integral loop. Either axis alone gave a good map. Fix: after each point 2 words at the centre
  codes (a settle word and a check word); the integral loop frozen during the scan; a check word
  with more than 4 errors of 16 marks the point lost (full scale), and the checker re-syncs (no
  sync within 16 words: the remaining points full scale, the scan aborted). The same model runs at
  tt, slow and fast, seeds 1-3: no slip, no lost point, 16-21 error-free points. The two centre
  words alone stop the slip at this stress (a run without the freeze: no slip); the freeze adds
  margin.
- **The sequencer left READY while the scan re-synced the checker**, which aborted the scan: a
  restarted checker reads as out of sync, and READY returns to SYNC. Fix: during the scan's
  re-sync (at most 16 words) the sequencer sees the checker as in sync; masking it for the whole
  scan broke the case in which ready falls (scan_abort_ready_falls).
- **The map costs flip-flops.** 17 x 9 points of 8 bits are 1,224 flip-flops; the logic went from
  7,489 cells and 831 flip-flops to 12,457 and 2,175 (Yosys read_slang + synth, the bench's
  generic synthesis).
- **The map lived in flip-flops (the design review, M4).** Fix: the scan holds one point's result
  (SCAN_DATA, its index in SCAN_POINT) until the host releases it by writing SCAN_DATA, and the
  map lives in the host. The next point runs meanwhile. When its check word comes before the
  release, the scan waits at the centre codes with the checker's sync held, the integral loop
  running from the wait's fourth word (its first words still carry the point's data), and then
  takes that point afresh. A host that takes each point within S + D + 2 words never makes it wait
  (the model's host takes 3-4 words a point, tb/replay.sv's 1), so the schedule and the maps keep
  their timing. The CTRL restart now also ends the full-scale hand-over after a no-sync end, so a
  host that stops reading cannot keep the scan's registers locked.
- **The count lags the codes by a word.** With the gearbox's stage, the data of a code change
  reach rx_data three word edges after it on the stand-in (a word of the slice's pipeline and the
  stage), one more than before, so the old schedule's check word would carry the point's own
  data. The codes keep their old timing and the count takes the point's words a word later, so
  the counted words and the check word see the same data as before. A point's outcome (held, lost,
  wait, done) then comes on the edge after the next point's codes went out, and a lost point or a
  wait costs that word: the next point starts afresh.
- Runs of the handshake: bench logic, every case passes, among them
  scan_too_few_transitions_prbs7_slow_host (a host that releases each point 10 words late: 14
  waits, 56 wait words, the integral loop on in 14 wait words and in no other scan word, the same
  map). The model bench at tt (`signoff sim signoff/thurlo.toml model --corner tt`) on commit
  ad2d898 and on it with this logic: lock_us 35.231 both; model_scan_error_free 18 and 20,
  model_scan_full_scale 34 both, no point lost, no wait; jtol 0.55 and 0.60 UIpp; r3 lock 37.152
  us both, integ 56-78 and 55-78; trim residual 1.282 mV both; ramp and stall unchanged. The votes
  reach the integral loop a word later, so the clock's path moves a little: 14 of 85 points count
  a few errors more or fewer at the map's edges, two of them now 0.
- Open: on the stand-in the slice's own pipeline is a word, so the check word holds only
  centre-code bits; a longer pipeline in the slice would put a few point-code bits at the start of
  the check word (its 4-error limit leaves room; no false lost point in the model).

## Model
Runs of the real-number model (model/*.sv with the logic, Verilator) on the tt parameter file
tests/cases/model_params_tt.txt, whose loop constants and la delay are estimates until model/run.py
measures them.
- **A header line read as a Verilator directive.** The build command in thurlo_model.sv's header,
  a comment line beginning `// verilator`, stopped the build ("Unknown verilator comment"): such a
  comment is a Verilator directive. Fix: the line starts `// $ verilator`. Names `table` and `cross`
  are SystemVerilog keywords and were renamed.
- **The la's poles are slower than a short la_delay_ps.** Two poles at 903 MHz / 0.644 with tanh
  limiting give 217 ps from the pad's crossing to the output's on the pad step (the la's own fit
  at its first step); a measured la_delay_ps below that could not be met by a causal delay line.
  Fix: the channel computes the pad voltage 8 steps (235 ps) ahead of the tick, so the la meets
  any la_delay_ps down to its own delay less 235 ps; below that is an assertion failure.
- **A vote queued after its time at start-up.** Before the logic's reset acted, shift read 0, so
  the vco announced a latch edge at -234 ps and its vote came too late (an assertion failure at
  t = 0). Fix: edges before the run's first step are not reported, and the bench drives rst_n
  high, then low at 1 ps, so that the asynchronous reset acts at once.
- **The lane dump's la output was one step late.** The top wrote the la output that it read at a
  tick with that tick's time, while it is the output of the step before (29 ps): the pull-in
  analysis saw the loop locked 0.032 UI off. Fix: the sample is written with its own time; the
  locked phase now reads +0.001 UI (lane mode, band 18, integ 76).
- **The band-table check fired on a cold start.** Locking at -40 C with a +130 ppm/K coefficient
  put band 0 at integ 0 (the search's start) at 380.95 MHz, below the table measured at 27 C: an
  assertion failure on a correct bring-up (ramp mode, -40 to 105 C). Fix: at start vco checks that
  each band's curve stays within its measured ends; the top checks the frequency against the whole
  table only while ready.
- **The lane twin started on the unstable point.** Placed from the model's exact clock phase and
  delay, the twin's first transition arrived at -0.499 UI, where the bang-bang votes cancel: the
  phase dithered at +-0.47 UI for ~8 transitions and pull-in took 61 bits, against 37 on
  transistors, which started at +0.488 UI. Fix: lane mode takes +start_ui, so the twin starts from
  the transistor lane's measured phase: 47 bits from +0.488 UI with the estimated loop constants
  (lane mode, band 18, integ 76; eye and pull-in by model/run.py's read_dump and lane_view).
- **Offset trim on a small eye moved the wrong way (fixed in the logic).** At 40 mVppd at the pad (+amp=0.11)
  with +15 mV planted (+offset_mv=15), the trim's first decision raised os to +32, then settled
  near +1, and bring-up ended in PRBS sync without lock (locked = 0 at 60 us); -15 mV fails the same
  way mirrored. At the full eye (+amp=1) the same offsets trim to -21/+21 (residual 0.1 mV), and
  +-30 mV at 40 mVppd trims to -41/+41 (the idle-input fallback: the output never crosses). Cause,
  from the lane mode with os 0 (band 18, integ 76): the offset removes the isolated zeros (32
  errors of 127, ones density 0.75 in the data samples), and at the transitions that the data
  samples still see, only 3 of 30 edge samples read 1 (the dump's la output read at the edge
  clock's crossings), where a positive offset should give more than half: as if the loop had
  settled with its edge samples in the narrowed zeros. Fix (Logic, "Offset trim on a small eye"):
  TRIM lets the data ones density decide first where it departs from 1/2; the model bench's trim
  cases (+-15 mV at the full eye and at 40 mVppd) lock with residuals up to 1.26 (tt), 1.56
  (slow) and 1.40 mV (fast) (`signoff sim signoff/thurlo.toml model` at each corner).
- **The model pulls in slower than the lane (open).** From the transistor lane's own start phase
  (+0.49 UI, the loop's unstable point) the model took 46 bits against 37 at tt (ratio 1.24), 55
  against 41 at slow (1.34) and 46 against 37 at fast (1.24), row lane_pullin_ratio 0.8-1.2 (CI). On the tt lane's measured parameter file the model's pull-in moved by 1 bit
  for vote_latency_ps 400-891 and vote_tau_ps 300-528 and by 2 bits for a 15 % larger vote
  (lane mode, outside CI): the latency and time constant do not explain it. Both lanes pull in
  steadily from +0.49 UI, the transistors by 0.029 UI a transition over the first 13 transitions
  and the model by 0.025 (phase of each data crossing at the la output against the nearest edge-
  clock crossing, the tt runs). Cause, by analysis: in the cp each cell's first-arriving input
  goes through the divider to the lower pair (~0.29 ns lag) and the later one straight to the
  upper quad, so a vote starts fast and ends ~0.3 UI late: each vote lasts ~1.8 UI, not the
  model's 1.5 (the XOR of the flip-flops' outputs through one latency). The forced states switch
  both inputs at once and cannot show it. The two attempts below carry the lag into the model.
- **The vote's length, measured one cp input at a time (lane_pullin_ratio, attempts 2-4, not
  adopted).** The vote deck gained a run in which E90 alone switched to 1 and back, which makes a
  pulse of one cell's current: the upper quad switched at once and the other cell's lower pair
  later, 394 / 367 / 348 ps to 1 and 484 / 426 / 397 ps back to 0 at slow / tt / fast (phase fitted
  with the model's step and time constant). Switched a quarter period apart in the detector's
  order, a late vote moved the phase by 1.40-1.44 UI of the vote step and an early vote by
  1.78-1.89 UI, where the model's votes gave 1.0 UI for both. The flip-flops sample at their
  sampling function's centre, +26.4 / +20.7 / +18.3 ps after the pin's clock crossing, where the
  model sampled at the crossing. Benches lane and model at each corner, on d41f396 (pull-in ratio
  1.390 / 1.179 / 1.297 at slow / tt / fast before):
  2. The lower pairs' lag as a parameter of pd_cp.sv (cp_lag_ps 439 / 397 / 373 ps): ratio 1.068 /
     1.205 / 1.216, but lock_time at slow 34.12 -> 41.02 us and model_search_lock_time 36.10 ->
     41.05 us against 40.
  3. As 2 with the sampling function's centre (ff_aperture_centre_ps, from the aperture deck):
     0.932 / 1.051 / 1.108, every pull-in met; lock_time at slow 41.02 us.
  4. Two lags fitted to a whole late and a whole early vote (data 433 / 404 / 385 ps, edge 171 /
     186 / 189 ps) with the centre: 1.000 / 1.000 / 1.051, model dither 0.121 / 0.144 / 0.136
     against the lane's 0.134 / 0.122 / 0.133; lock_time at slow 41.02 us and
     model_search_lock_time 42.05 us at tt. The extra vote run costs 4-6 CPU s a corner in benches
     model and lane.
  None was adopted: with votes of the transistors' length, the logic's bring-up takes longer than
  the 40 us row at slow. The bracket's 256-cycle counts at integ 64 read the target within ~1.5 %
  of it, because the live proportional path pulls them (at slow bands 27 and 28 both read 256),
  so the bracket kept band 27 and REBAND moved to 28 (Logic, "Bring-up on the faithful vote
  model"). The model's 1.0 UI votes pull less, which is why the bring-up meets 40 us today.
- **--jtol below a few MHz ended in an error.** The jitter sweep ran 40 amplitudes of 0.05 UIpp,
  up to 2 UIpp, and a sweep in which every amplitude passed stopped model/run.py ("widen the
  sweep"), so `--jtol` gave no figure wherever the loop tracks more than 2 UIpp. Fix: the first
  step grows as 1 / f below 10 MHz (0.05 x round(10 MHz / f) UIpp, as the curve bench had), and a
  sweep in which every amplitude passes runs again at ten times the step, up to a ceiling of 5,000
  UIpp, beyond which the tolerance is an error: at 10 kHz the loop's whole frequency range (the
  integral span's 8 % and the proportional step's 1.65 %) follows at most ~3,300 UIpp. At 10 MHz nothing changes (0.05 UIpp steps, 10
  measured periods). Direct model runs on tests/cases/model_params_tt.txt: 2.25 UIpp at 2 MHz
  (0.25 UIpp steps, 16 s), 25 UIpp at 200 kHz (2.5 UIpp steps, 67 s) and, with the channel's sum
  below, 550 UIpp at 10 kHz (50 UIpp steps, 1,163 s); tests/test_run_inputs.py
  checks the growth, the ceiling and a lane with no lock on stand-in runs.
- **The model crawled at large jitter amplitudes.** At 10 kHz the sweep reaches 2,000 UIpp, so
  the source offers each bit ~1,000 UI ahead, and the channel summed the step response over every
  transition in its list, the ~500 still ahead included, at each time step: 1.9 us of simulated
  time a second, ~3 hours a sweep (a 10 kHz run stopped after 40 minutes). Fix: the sum stops at
  the first transition still ahead (their terms are 0), and an assertion checks that transitions
  come in time order. The model then runs 17.5 us a second at 10 kHz, and the bring-up trace, the
  10 MHz jitter sweep (0.65 UIpp) and the margin map at tt came out identical, line for line, with
  the model before the change (direct runs on tests/cases/model_params_tt.txt).
- **The model bench stopped on a lane that never locks.** With the offset DAC wired to the other
  sides of the first stage's loads (the fault os_dac_crossed) the model measured an LSB of
  -0.722 mV at tt, and every bring-up ran its trim to a rail and ended in FAULT with code 5. The
  ramp, jitter and scan runs then ended at their lock time-out printing only their assertion
  count, and model/run.py stopped on the missing figures, so the bench exited 1 (a crash, which
  no row could count). Fix: those runs print locked = 0 and lock_us at the time-out, and the
  runner logs the figures that a lane with no lock leaves unmeasured and prints the rest. On that
  fault at tt the bench printed model_trim_locked 0, trim residual 60.5 mV, bring-up 0, 55
  assertions, and left jtol, the ramp's errors and the scan unmeasured, each failing its row
  (`signoff sim signoff/thurlo.toml model --corner tt` on a patched copy).

## Model parameters
Transistor measurements of the model's parameter file (model/measure.py, bench `measure`; figures
from `signoff sim signoff/thurlo.toml measure --corner C`).
- **Loop latency above the architecture's 1 UI (open).** With pd_ff4's outputs forced late, then
  early, into the real cp on the vco's PP (shifter at 8 and the lane's clock loads), the
  oscillator's frequency step reaches its 50 % point 0.89 ns (tt), 0.97 ns (slow) and 0.87 ns
  (fast) after the cp inputs switch (fitted delay plus 0.69 of a first-order time constant of
  0.40-0.71 ns); the cp's PP current alone reaches 50 % 0.32-0.38 ns (early) to 0.58-0.68 ns
  (late) after them. With the shifter's 0.43-0.52 ns at code 8 (ideal clocks, 60 fF) and
  0.10-0.12 ns of clock-to-Q, a clock edge changes the frequency ~1.5-1.7 UI later, against the
  Budgets' <= 1 UI (review R12).
  Cause: each cp input reaches one cell's lower pair through its divider; in both forced states
  the two fast upper-quad paths cancel, so the step waits for the divided inputs (late: PP's
  current stays within 10 uA of rest for 0.5 ns, then rises), and the frequency follows the
  current with the vco's input loaded by the cp's drains (review L4). A static forced state
  switches two cp inputs at once, while the detector's outputs change one at a time, a quarter
  period apart, so the figure is not yet the loop's own. Fix: open; the model takes the measured
  latency and time constant (vote_latency_ps, vote_tau_ps), so its pull-in and jitter tolerance
  see them.
- **An integ step kicks the idac's unit gate line (open).** integ 0 -> 127 inside one transient
  (band 0, tt) lifted the idac's unit gate VBI from 0.638 V to 0.798 V at once, still 0.759 V
  24 ns later, and the frequency read ~+7 % above the same code's from a run started there: the
  switches' drains couple into VBI, which recovers only through its 20 uA diode. The table
  therefore runs every code from the kick. The loop steps integ by one code at a time; how far a
  carry (63 -> 64: six bits off, one on) kicks VBI is not measured.
- **The table counts read high (accuracy, traded for CPU time).** After the kick the frequency
  falls for ~30 ns while the bias settles. Within measure_all's 5 CPU minutes the table counts
  cycles 2-4 after the kick (64 runs); at the band nearest 531.25 MHz at integ 64 that reads
  +0.29 % (tt), +0.18 % (slow) and +0.11 % (fast) above cycles 20-22 of the same run (the bench
  logs it). f_rest_ratio compares the same cycles, so the model runs that much faster than a
  settled transistor oscillator at the same codes; the lane's freq_error row (+-0.2 %) counts
  ~14-24 ns after its kick. Each later cycle costs ~30 CPU s over the 64 runs. Fix: f_rest_ratio
  takes the settled count at the chosen band (cycles 20-22 over 2-4 at integ 64), so the model
  runs at the settled frequency; the lane's freq_error row checks the result (Lane, above).
- **dF/dT is not a straight line over the junction range.** At tt, band 19, integ 64: 538.27 MHz
  at -40 C, 534.98 at 27 C, 541.46 at 105 C (`model/measure.py --dfdt 19 64 -40 105`): a fitted
  line (44 ppm/K) would ramp the model's oscillator the wrong way from -40 to 27 C. Fix: the model
  takes F(T)/F(corner) at the measured temperatures (+ft, linear between them) for its ramp;
  model/run.py measures them at the worst landing's codes at both ends of the junction range.

## Crossed corners
The locked corners pair slow MOS with hot junctions and high supply with fast MOS. Each block's
short bench was run once, outside CI, at crossings the specification's ranges allow:
`signoff sim signoff/thurlo.toml BENCH --corner slow --at temp=-40` (ss, 1.14 V, -40 C, resistors
and capacitors wcs) and `... --corner fast --at vdd=1.14 --at temp=105` (ff, 1.14 V, 105 C,
resistors and capacitors bcs). Passives against transistors (ss MOS with bcs resistors, ff with
wcs) cannot be run: `--at res=bcs` sets a deck parameter `res` (signoff refuses a deck that does
not use it), -D sets only [vars], and the resistor and capacitor libraries follow the locked
corners alone.
- term: return loss 25.2 dB (slow, -40 C) and 24.9 dB (fast, 1.14 V, 105 C), row >= 14 dB met;
  with the la on the pads (printed only) 16.0 and 19.9 dB.
- c2c: duty 48.5 / 48.3 % (531.25 / 900 MHz) slow and cold, 50.3 / 50.9 % fast and hot; rows met.
- la, slow and cold: gain 36.5 dB, 999 MHz, every device saturated (+93 mV); the offset DAC's
  step falls to 0.48 mV and its reach to +-30.5 mV, still twice the untrimmed 3 sigma of ~15 mV.
- **la, fast and hot at 1.14 V: gain 26.3 dB, under the 27 dB row** (839 MHz, saturated, +47 mV).
  Cause: the 0.13u pairs' output resistance falls to ~610 ohm hot (gm 15.5 mS, gm/Id 15.6) beside
  the ~250 ohm bcs loads, so a stage gives 8.4-9.0 dB. Probes on the bench's own deck at that
  corner (plain ngspice, op and ac; not counted as attempts): longer pairs (0.15u, 0.18u) 26.1 /
  26.0 dB; wider pairs (336u, 392u) 27.2 / 27.9 dB but 682 / 572 MHz; the tail +-10 % with the
  loads rescaled 26.4-26.7 dB: the load resistance is the lever that keeps the bandwidth.
  Three attempts (bench la at tt / slow / fast and fast at 1.14 V, 105 C; gain dB, least
  saturation margin mV):
  1. 2.0u loads in all three stages: 32.62 / 32.02 / 33.29 / 27.47 dB, margin 40.7 mV at slow,
     but the output swing 0.589 V at tt (0.620 V at slow), off the 0.55 V CML level pd_ff4 takes.
  2. 2.05u loads in the first two stages only (la_stage takes the loads' length as a parameter):
     27.37 dB at fast and hot, the output level unchanged, the second tail 35.0 mV above
     saturation at slow.
  3. As 2, with the os_dac's PMOS sources at 8.5 times their diode (the DAC's whole ~0.37 mA a
     side, so the first stage sits level with the second): 32.47 / 31.88 / 33.12 / **27.33** dB,
     876 / 917 / 800 / 805 MHz, least margin 92.4 / 43.3 / 114.2 / 59.1 mV (was 57.7 at slow),
     noise 84.5 / 95.1 uV (tt / slow, 84.2 / 94.6 before), offset step 0.722 mV at tt. Fix:
     attempt 3, adopted; every bench holding la ran again in CI (README). Margin on the row 0.33 dB.
- shifter, slow and cold: the tails carry 0.892-0.900 of their mirrors' current while sitting
  80-95 mV above Vdsat: cold, the l = 0.5u mirror's own output conductance between the bias
  diode's drain (~0.75 V) and the tail's (~0.4 V) costs ~10 %, not saturation. Steps 26.9-33.3 ps,
  range 0.534 UI. Open (a row there would add ~13 CPU minutes to CI).
- shifter, fast and hot at 1.14 V: tails 0.976 (+122 mV); steps 25.5-26.3 ps, range 0.444 UI.
- vco, slow and cold: cover 321.2-592.3 MHz, start 2.41 ns, least swing 0.57 V, integral span
  8.33 %; rows met but for the tails (buffers 0.748, ring 0.843-0.852, margin -70 mV), as at slow.
- vco, fast and hot at 1.14 V: cover 494.2-851.5 MHz, start 1.69 ns, integral span 7.71 %, least
  overlap 5.8 %; the ring's tails carry 0.937-0.944 but the output buffers' only 0.879 (-50 mV):
  the buffer tail misses its row at this crossing too. The least single-ended swing over all the
  bench's runs falls to 0.374 V here (0.50 V at slow, 0.57 V slow and cold), printed only.
- pdcp, fast and hot at 1.14 V: steering error 0.12 %, cp saturated at PP/PN 0.9 V by only
  +8.5 mV and 31 mV short at 0.8 V (the open fast-corner note above, worse here); pd_ff4's tails
  carry >= 0.921 but the slaves sit only +3.7 mV above Vdsat (the 20 mV row missed, as at slow);
  clock-to-Q 100 ps, aperture 0.095 UI (the budget is 0.10), output swing 0.486 V; 21 CPU minutes.
- pdcp, slow and cold: pd_ff4's tails carry 0.839-0.869 of their mirrors' current (the slaves
  -2 to -7 mV from Vdsat): both tail rows miss, as at slow. **The charge pump's steering error is
  8.95 %**, near its 10 % row (5.7 % at slow): the error is judged against 100 uA a cell, and
  cold the cells give 91.1 uA (cp_icell_ua), the l = 0.5u mirrors' deficit met in the shifter
  above. Its saturation rows are met (+62 mV); clock-to-Q 116 ps, aperture 0.080 UI. 18 CPU minutes.
- Not run: every bench with passives crossed against transistors (not possible with `signoff
  sim`, above). The shifter's rows at the locked corners:
  tails 0.957 tt, 0.910 slow, 0.996 fast (bench shifter), all met.

## Logic's flow
Runs of flow/run.sh (ORFS on ihp-sg13g2 at its slow and fast corners, constraints
flow/thurlo_logic.sdc) on rtl/ as committed in faf7e4b, by hand outside signoff,
2026-12-20: r1 (16:44 UTC) and r2 (18:17 UTC, the final configuration).
- **The flow did not close (mended below).** r2: worst setup slack -5.08 ns at slow (+0.29 at fast), hold
  +0.064 ns (slow +0.222, fast +0.064), 1 violation (max fanout: a net with 8 loads plus an
  antenna diode; routing DRC 0, antenna 0 with 2 diodes, slew 0, capacitance 0), 18,556 cells in
  288,227 um2 (2,173 flip-flops; fill aside), in 61 minutes and 112 CPU minutes against the architecture's
  15 minutes, detailed routing alone 43.6 minutes (4,594 faults after its first pass, clean after
  four). Its final report step first stopped on a Tcl error (below) and was run again alone.
  Causes (read from its paths; mended below by the logic's changes for M3 and M4):
  - rtl/gearbox.sv loads rx_data/rx_edge on the CK133 edge where wck falls, so every word-domain
    path fed by them (prbs_chk, integ_acc, sequencer, margin_scan) has half a word period,
    4.749 ns at the SDC's 210.57 MHz CK133: this is the -5.1 ns. A word-domain register stage on a
    scratch copy of rtl/ (run x2, figures at global routing) left -2.83 ns, then prbs_chk's serial
    per-word update (~48 stages from its run counter to its block error count, 11.7 ns at slow).
  - slip crosses from the word domain to the gearbox's word registers: -1.03 ns at slow in r1 (the
    word clock's tree reaches slip 2.1 ns after the gearbox); a CK133 register on slip mends it.
  - Size: the margin scan's 1,224 map flip-flops have no reset, and the platform's flip-flops
    all do, so each takes a tie cell (1,227 tiehi); the 18.6k cells set the routing time.
- **No clock tree for wck.** With the generated clock on the toggle flip-flop's output, CTS
  skipped the net (CTS-0105: the port's output buffer counted as a clock buffer) and 2,043 clock
  pins had no tree (setup -20 ns after CTS). Fix: a gate after the flip-flop (flow/wck_root.tcl,
  after synthesis), the clock on its output.
- **OpenROAD aborted in timing-driven placement** (an assertion in the rebuffering of a net that
  carried both the generated clock's source and ~50 data loads). Fix: the data loads on their own
  net (wck_data), that net and both buffers dont-touch.
- **Two corners in one session mix on wck**: reg_rdata's hold read -0.54 ns at fast in the flow's
  session (the slow divider delay on the fast capture clock), +0.06 ns with the fast corner alone.
  Fix: the bench's figures come from one session a corner (flow/corner_sta.tcl).
- **The register read had no budget**: half a word each side left reg_addr -> reg_rdata 0 ns and
  it failed by 3.1 ns. Fix: 30 % of the word each side outside the logic, 40 % for the read.
- **Pin access and routing were slow**: without cell padding pin access took 12 minutes and the
  first routing pass left 5,624 faults. Fix: one site of padding (27 s, clean after four passes).
- **`set_power_activity -activity 0` stops OpenSTA** with a Tcl domain error (what stopped r2's
  final report). Fix: `-density 0`.
- The power figure of those runs (106 mW at fast) was no estimate: OpenSTA gave the word clock's
  tree no activity and timed the word domain's logic at CK133's rate. Mended below.

Runs of flow/run.sh as bench `flow` (2 threads, by hand outside signoff unless named) on the logic
after the design review's M3 and M4 (the gearbox's word stage, prbs_chk in parallel, the margin
scan's one held point: Logic, The margin scan):
- **Each corner at its own frequency (the design review, M3).** The SDC took one CK133 of
  210.57 MHz for both corners. It now takes THURLO_CORNER: each corner's session times CK133 at
  the highest half-rate clock the band search can select at that process corner over the supply
  and temperature ranges, divided by 4. Bench vco, band_high (band 31, integ 127), runs of 2026-12-20 (`signoff sim signoff/thurlo.toml vco --corner C --at ...`) and the CI run of 9564ba7 for
  the locked corners:

  | corner | 1.14 V, -40 C | 1.14 V, 105 C | 1.26 V, -40 C | 1.26 V, 105 C | CK133 timed |
  |---|---|---|---|---|---|
  | ss | **593.0** | 588.7 (CI) | 584.6 | 575.1 | 148.25 MHz |
  | ff | 845.8 | **853.1** | 842.3 (CI) | 848.6 | 213.27 MHz |

  The flow's own session repairs at the slow corner's period with both Liberty files. The DQ/EQ
  input delays count from CK133's falling edge, where the demux launches, as the latest and
  earliest change over the demux bench's runs at the corner (`signoff sim signoff/thurlo.toml
  demux`, slow and fast with their crossed rows, and fast at 1.14 V, 105 C): 147.9 / 48.7 ps at
  slow, 77.4 / 30.8 ps at fast.
- **The demux was checked inside the band search's range, not at its ends.** Its long run took
  327.1 MHz and its short run 841.1 MHz, while the vco runs above give 311.9 MHz (band 0, integ 0
  at ss, 1.26 V) and 853.1 MHz. The long run now takes 311.9 MHz at every corner (order and droop
  met at slow, fast and both crossings: droop 24.6-27.1 mV at slow). The short run at 853.1 MHz
  failed its order at slow (1.14 V, 105 C), a corner whose top is 593.0 MHz, and passed at tt and
  fast. So the deck's short period is a parameter, tshort, 841.1 MHz by default as before, and the
  row demux_order_top_fast runs it at 853.1 MHz at ff, 1.14 V, 105 C, where the band search can
  reach it: order met, setup 2,271 ps and hold 2,395 ps at the pins.
- **The routed netlist drove the port wck twice.** flow/wck_root.tcl moved the port to a new net
  and left the toggle flip-flop on the net named wck, so 6_final.v had the flip-flop and
  `assign wck = wck_q_data` on one net, and the gate-level replay read wck as X. Fix: the
  flip-flop moves to a net of its own (wck_q) and the port's net keeps its name and one driver.
- **The clock tree's root drove 16 buffers** against Liberty's fanout limit of 8 (CTS_CLUSTER_SIZE
  binds the leaves only). Fix: flow/clock_fanout.tcl splits each clock net over 8 loads into
  groups of at most 8, each behind a buffer of the driver's own kind, so every load gains the same
  buffer. The electrical checks now come from the corner sessions at Liberty's 8, and the flow's
  own session repairs fanout to 7 to leave room for an antenna diode.
  `sta::max_fanout_violation_count` crashed OpenROAD in the corner session, so the count comes from
  `report_check_types -max_fanout -violators`.
- **Detailed routing left 1-2 spacing faults** after its 6 iterations. Fix: 20 iterations; the
  last faults go in iterations of about a second.
- **Power with the model's activity.** The bench builds the model with flow/ports_tap.sv bound to
  the logic, runs a locked run at tt on tests/cases/model_params_tt.txt (bring-up, then 10 us at
  27 C), replays the recorded ports on the routed netlist in Icarus with the kit's cell models
  (flow/activity_tb.sv), which must give the RTL's ready, state, band and integ at every CK133 fall
  of the run (5,921), and dumps the 8 us that follow the first 2 us after ready. OpenSTA reads that
  VCD at typical (27,812 pins annotated, 2 not, run B) and reports 7.93 mW, CK133 at 132.8 MHz. The
  replay has no cell delays. It matched the RTL at every compared fall, and the only CK133-to-wck
  path is the gearbox's stage, which does not change on the edges where wck rises.
- **ABC_AREA** cut the synthesis step's buffers (1,417 to 602) but not the placed count: 8,632
  cells with it and 8,586 without on the logic of M3 and M4, and after the third attempt below
  8,616 with it (the CI run of cd78638) and 8,190 without (the CI run of 1795a2a), since the
  resizer adds repair buffers either way. The flow does not use it.
- Run A (2026-12-20, the final configuration on the logic of the design review's M3 and M4):
  setup +0.475 ns at slow and +0.142 ns at fast, hold +0.173 and +0.038 ns, routing DRC 0,
  antenna 0, slew, capacitance and fanout 0, 8,632 cells (805 flip-flops), ORFS 1,125 s wall and
  27 CPU minutes on 2 threads with the machine loaded at ~9 (eight benches beside it).
- Run B (the same configuration and logic, the corner sessions' fanout count from the report):
  setup +0.475 / +0.142 ns, hold +0.173 / +0.038 ns, no violation, 7.93 mW, 8,632 cells, 14.3
  minutes (ORFS 1,483 CPU s) with two to five benches beside it. With eight benches beside it
  (run A) the same flow took ~19 minutes, so the architecture's 15 minutes holds only where the
  flow has its two threads to itself. Detailed routing takes ~11 of them, most in its first three
  passes.
- **Over its size budget (open).** 8,632 placed cells against 5,000. The third attempt, the
  duplicated registers removed (Logic), is adopted. The CI run of 1795a2a (`.ci/run` on a clean
  clone): 8,190 cells (763 flip-flops), setup +0.414 / +0.142 ns and hold +0.197 / +0.048 ns at
  slow / fast, no violation, 7.84 mW (27,627 pins annotated, 1 not), 778 s on 2 threads. With the
  enable flip-flops mapped onto the kit's mux-D flip-flop in synthesis (a map through
  LATCH_MAP_FILE, on a copy, not adopted) the flow placed 7,589. Neither comes near 5,000: of those
  7,589, ~920 are fanout-repair buffers, ~320 clock cells and 763 flip-flops, and the rest is
  datapath (eight 16-bit popcounts, the four 32-bit counters, the read multiplexer, the PRBS7
  reference, the scan's os arithmetic). The next step needs narrower counters or fewer functions
  in logic.
- **Detailed routing started with 2,491 violations and took 1,206 s (2,200 CPU s) of the flow's
  1,667.** Global routing had no overflow and used 16 % of its capacity, yet it put half the wire
  on Metal2, where every cell pin's access via lands: the first pass left 827 shorts, 753 spacing
  faults and 623 rechecks there. A lower placement density was not the lever (PLACE_DENSITY 0.56
  left 2,323). Fix: flow/fastroute.tcl keeps 80 % of Metal2's capacity from the global router
  (0.3 on the other layers, as before), so vertical wiring moves to Metal4 (3 % -> 23 % used).
  Detailed routing now starts with 1,428 violations and ends clean in 4 passes (1,428, 153, 110,
  0), with no antenna diode and no second routing (the baseline took 5 passes and a second
  routing for one diode). flow/post_cts.tcl no longer ends with a parasitics estimate that nothing
  read. Bench flow (`signoff sim signoff/thurlo.toml flow --corner tt`, run twice, equal figures):
  setup +0.4242 / +0.1444 ns and hold +0.1908 / +0.0435 ns at slow / fast (+0.4141 / +0.1419 and
  +0.1965 / +0.0483 before), 0 violations, 8,189 cells (8,190, the diode), 7.813 mW (7.840), the
  replay matched at 5,921 CK133 falls, 789-907 s and 1,355-1,430 CPU s (1,667 s and 2,768 CPU s).
  Part of the saving is a lighter load than the baseline's, whose identical placement steps took
  1.2 to 2.4 times the CPU. The third attempt at CI's CPU time (CI time, below) withholds 90 % of
  Metal2 instead.

## Budget
- **The budget's amplifier transient cost 286 CPU s at tt.** The pad waveform went in as a PWL
  source of ~5,200 points (286 CPU s against 137 with an XSPICE filesource), and the amplifier
  alone costs ~0.7 CPU s per simulated ns at 10 ps steps, most of it in the offset DAC's ~130
  static decoder devices. Fix: a filesource; 8 settling bits (the crossings match the steady state
  to 0.2 ps from the 4th bit at tt); a 50 ps largest step (within 0.0006 UI of 10 ps at all three
  corners): 35-52 CPU s (`signoff sim ... budget`, tt, slow, fast).
- **The amplifier's noise integral had not converged at 20 GHz.** 1.3 % of the output noise power
  lay in the last decade: the output stage's own noise falls with one pole beyond the amplifier's
  band. Fix: integrate to 100 GHz (0.09-0.10 % in the last decade); the bench fails at 1 % or more.
- **The budget bench costs 181-216 CPU s a corner (open against its own 150 s aim).** Its vote
  (72-86 s), shifter (24-27 s) and detector (21-28 s) measurements, the model's own decks, take
  124-140 s of it; the band for the vote deck is found by a bisection of 5 band points in one
  session (13-19 s) instead of the model's 64-run table.
- **Its noise is not the sens bench's.** The budget refers the la output's noise, integrated to
  100 GHz, to the pad by the low-frequency gain, with noiseless source resistors (the
  post-amplifier's noise is not the slice's): 72 / 81 / 61 uV rms at tt / slow / fast; the sens
  bench sizes its seeded input noise from input-referred density to 1.5 GHz with the source
  resistors' noise in (103 uV rms at slow). Either way 14 x the noise is ~1-1.5 mVppd against the
  25 mVppd stretch row: sensitivity is set by offset, ISI and the latch, not by noise.
- **The dither formula reads under the lane.** 2 theta (L + T_v/2) / UI with the measured step,
  L = shifter delay + clock-to-Q + vote latency (1.58 / 1.71 / 1.49 UI) and every bit a
  transition gives 0.116 / 0.108 / 0.113 UIpp against the lane's 0.139 / 0.132 / 0.148 and the
  model's 0.106 / 0.092 / 0.123: the densest pattern's limit cycle leaves out random data's wander
  between transitions (a scratch simulation of the discrete loop on random data gave 0.125 where
  the formula gives 0.116).

## CI time
- **CI took ~340 CPU minutes (the run of d03f4a9) against the architecture's 220.** A 2-core
  machine would then need more than CI's 120 minutes. The benches' own costs at tt (CPU seconds of
  `signoff sim signoff/thurlo.toml BENCH --corner tt`, schematic pd_ff4, other runs beside them):
  lane 1,467, pdcp 1,221, vco 1,102, shifter 765, model 550, demux ~380 (its crossed-corner rows
  run it again), term + la + c2c + channel + logic 167. Causes and fixes:
  - shifter: every code's operating point failed gmin and source stepping and fell back on a
    transient operating point (~2,200 iterations, a third of each run), and a 5 ps largest step.
    Fix: `.options rshunt=1e10` (the operating point then converges in ~170 iterations) and a 10 ps
    step, which moves the code-8 delay by 0.14 ps against 5 ps: 303 s, every delay within 0.1 ps.
  - vco: each of the 64 band runs counted cycles 20-30 after the kick. Fix: cycles 6-12: 559 s;
    the early cycles read the bands up to 0.13 % fast while the bias settles (cover 384.5-696.0
    against 384.3-695.1 MHz at tt), far inside the rows' 515-550 MHz.
  - pdcp: a 17-point phase sweep of a bang-bang characteristic (a flat +-392 uA either side of
    lock at tt), a 7-step bisection, two gain runs and three 127-bit PRBS7 runs, all at a 5 ps
    step. Fix: three sweep points, a 6-step bisection (to 0.004 UI), no gain runs, the two PRBS7
    runs 0.25 UI off lock shortened to 31 bits, and 10 ps steps: 416 s with the gain runs still
    in; the rows' figures moved by less than 0.1 % (the tails' ratios) and 1 mV, with pd_ff4's
    estimated wire loads removed in the same run.
  - The lane's 20 ps largest step binds (1,415 time points over its 28 ns idle run); 40 ps cut the
    run's CPU by 37 % but moved the free-running frequency by -0.07 % and the clock's phase by
    20 ps at 26 ns, so the lane keeps 20 ps.
- **The drawn detector's extraction costs (CI run of commit b2fe02f, 8 cores: 1,979 s, 228 CPU
  minutes).** The model's aperture deck (15 copies of the drawn block) took 75-112 CPU s at tt and
  slow and 562 at fast, where ngspice's Sparse 1.3 spent 368 of 400 s factoring (its ordering
  filled in on the 15 copies' coupling capacitors). Fix: `.options klu` in that deck alone (it has
  no .noise, which KLU breaks): 17 s at fast with the same sampling function to the last digit.
  KLU in the lane decks saved 12 % but warned of a singular matrix at the operating point, which
  the lane's runner treats as a failure, so the lane keeps Sparse.
- **CI still over its CPU budget (open).** The run of commit 2184ee0: 1,984 s on 8 cores and 233
  CPU minutes (/usr/bin/time over .ci/run; its unchanged benches ran ~10 % slower than in the run
  of b2fe02f, 228 CPU minutes; the run of 029fb37, the same work, took 250), against 220. By bench (minutes, all corners, from the run
  folders): lane 76, demux 35 (5 runs with the crossed corners), model 29, oscillator 26,
  detector 23, shifter 16, sens 14, offset 9.5, the rest ~3. The lane's 20 ps step binds (above);
  each of the model and lane benches measures the model's parameters (5-7 minutes a corner),
  since benches share no results.
- **The faults' cost (the CI run of commit c217455).** The four faults rerun their rows' benches:
  the model at three corners (~300 s each, the lane there never locking, so every bring-up runs to
  its time-out), the logic bench (76 s) and the term bench (1 s a corner); LVS of the drawn block
  takes 3 s. The faults check took 610 s and ~17 CPU minutes (their run folders). The whole run:
  192 CPU minutes and 2,302 s on 8 cores, within 220 and 45. The same benches ran 40-60 % longer
  than in the run of 1795a2a (lane 3,052 against 1,917 s of run-folder time over three corners,
  demux 1,394 against 856), with no change to them: the machine was slower that hour.
- **The whole run with the faults, nothing else running (the CI run of commit 4678def).** 165 CPU
  minutes and 2,114 s on 8 cores with nothing else running, the same figures as the run of
  c217455 row for row; the benches' run folders again 20-40 % longer than in the run of 1795a2a
  (lane 2,485 against 1,917 s, demux 1,194 against 856). No bench was cut: the budget holds with
  ~55 CPU minutes to spare.
- **The final code (the CI run of commit c774b32).** 151 CPU minutes and 1,977 s on 8 cores, a
  one-core model run beside its first 20 minutes; every figure equal to the run of 4678def.
- **A two-core host could not land CI (the clean-clone run of db4c8bf).** On this 8-core machine,
  `.ci/run` on a clean clone of db4c8bf with an empty HOME took 3,322 s and 16,174 CPU s (269.6
  CPU minutes, /usr/bin/time), against 151 CPU minutes recorded for c774b32 on another host of the
  same kind. At that cost a two-core host needs ~135 minutes against CI's 120. By bench (run-folder
  time over every corner, one thread each except the flow): lane 3,786 s, flow 2,768 CPU s, demux
  1,918 s, os_dac_crossed's reruns of bench model 1,421 s, model 1,338 s, vco 1,191 s, pdcp
  1,074 s, shifter 793 s, sens 694 s, offset ~630 s, budget 616 s, logic and prbs31_tap 295 s.
  Fix: the cuts below, each with its figures before and after. The rows whose figures moved are
  named in each entry. The whole run after them is given at the end of this section.
- **The os_dac_crossed fault reran the whole model bench.** Its row, model_trim_locked, sits on
  bench model, so the fault check measured every model parameter and ran every model case again
  at three corners (1,421 s). The trim needs only the pad's step and the la at the corner, and a
  loop that locks. Fix: bench trim (model/trim.py) measures the pad step and the la with
  measure.py's own functions and runs the model's four trim cases in a new mode, +mode=trim, which
  stops when the sequencer leaves TRIM. The loop runs on its design targets (2 % bands, an 8 %
  integral span, a 1.7 % vote step, a 1 UI latency), typed into the script. Row trim_in_range
  (trim.trimmed_min >= 1) now catches the fault: 1 on the design at tt, slow and fast (residual
  0.16 / 0.16 / 1.36 mV), 0 under the patch at every corner (LSB -0.722 / -0.706 / -0.779 mV,
  every case at a rail). Bench trim costs 65-83 CPU s a corner, the fault's reruns ~224 s.
  model_trim_locked and model_trim_residual stay on bench model, unchanged.
- **The flow's detailed routing started with 2,491 violations.** See Logic's flow. The bench went
  from 2,768 to ~1,400 CPU s.
- **The transistor lane simulated bits and nodes that nothing read.** The PRBS7 run went on 28 bits
  after the checked ones, though the demux's latency is 14 bits at every corner (the last checked
  bit is sampled 201.6-202.1 UI after the data's start). The idle run went on 4 ns after its step,
  whose crossing comes at ~1.5 ns. ngspice kept every node (170 MB for the idle run). Fix: 14 bits
  after the checked ones (205 bits, 223.2 ns), 2.5 ns after the step, a `save` of the written
  probes, and `.options klu noopiter`. KLU had warned of a singular matrix at slow in the first
  direct operating-point attempt from 0 V (the PSP noise node of one demux device). That attempt
  failed under Sparse too at every corner, silently, so noopiter skips it and no run warns. Time
  points of the PRBS7 run fell from 12,602 / 12,535 / 12,564 to 11,896 / 11,827 / 11,847. Every
  lane row is equal but lane_quadrature, 0.000359348 -> 0.000359293 UI at tt and 0.00068473 ->
  0.000684699 at fast (KLU's rounding, against a limit of +-0.03 UI). The replay now counts 128
  bits instead of 144 (no row). Tried and not adopted: a 25 ps largest step (18 % fewer
  iterations, but the free-running frequency moved by -0.015 % and the clock by 3.8 ps at tt) and
  looser tolerances (at most 3.7 % fewer iterations, figures moved in their last digits).
- **The model's parameters re-parsed the kit between runs and simulated past their counts.** The
  band table's 64 runs and the 5 integ 64 runs each changed codes with a `reset` (~0.25 s each),
  and each ran well past its last counted crossing. Fix: the codes are DC sources set by `alter`,
  and each run ends 0.1 ns after its last counted crossing. The F(T) runs at the other
  temperatures end 10 % after the corner's counted cycles. params.txt is byte-identical to the
  baseline's at tt, slow and fast, and bench model's figures are equal at tt. About 30-45 CPU s
  less a measure_all run, which runs six times in CI. Tried and not adopted: the band table at a
  40 ps largest step. It read the bands 0.035-0.134 % low, and at tt the band nearest 531.25 MHz
  went from 18 to 19, which would move every loop parameter and the model's codes.
- **Bench vco counted more cycles at a finer step than its rows need.** Fix: every run ends about
  1.6 periods after its last measured crossing, the band table runs at a 40 ps largest step over
  cycles 6-9 (not 6-12), and the gain runs keep their 20 ps step and cycles 20-30. Time points fell
  to 0.38 of the baseline's at every corner (128,073 -> 48,519 at tt). The bands read 0.01-0.17 %
  lower: band_low 384.50 -> 384.45 / 327.16 -> 327.09 / 471.83 -> 471.63 MHz and band_high 695.98
  -> 695.39 / 588.72 -> 588.32 / 842.27 -> 840.81 MHz (tt / slow / fast), against margins of 43 MHz
  and more. vco_start moved by under 2 ps (2.034 -> 2.033 ns at tt). kvco, kii, the levels, the
  current and every tail figure are equal.
- **Bench shifter simulated code 8 twice.** It ran as the reference and again in the 0-16 sweep.
  Fix: code 8 once, and the other codes' runs end 0.32 ns after their latest crossing. Time points
  0.87 of the baseline's. Every figure equal but swing_min_mv at slow, 566.321 -> 566.313 mV (no
  row). Tried and not adopted: measuring in the second clock period, which moved delay_c16_ps by
  2.1 ps because the high codes have not settled by then.
- **Bench demux simulated every run for rows that read one.** demux_order_top_fast reads only the
  short run and demux_starts_slow_cold only the four 531.25 MHz runs. Fix: the deck parameters
  run_codes, run_long and run_short, passed through each row's `at`, switch off the groups that
  the row does not read. A group that is off prints none of its figures, so a row that needs it
  fails as not measured. The long and short runs start from the same operating points as code 8,
  so the slow, cold row still covers every operating point. Every figure equal (8 of 8 and 31 of
  31). About 340 s less a CI run. The values.csv label of those two rows now carries the deck
  parameters. Tried and not adopted: KLU (7.5 % less, but four inner margins moved by up to
  0.43 ps, and a singular-matrix warning at ss, -40 C) and a larger step (the edges set the step).
- **Bench pdcp solved 32 operating points from scratch.** Each static case of the second charge
  pump took its own `op`, which fell back on gmin stepping over the whole bench (~1.6 s each).
  Fix: the second cp's inputs are behavioural sources that pick pd_ff4's measured levels by the
  bits of a case number, and one DC sweep over cases 0-15 runs per PP/PN level, after a `reset`
  because a DC sweep after a transient solved wrong here. The phase sweep, the bisection and the
  two off-lock PRBS7 runs, which no row reads, step at 20 ps. The run at lock keeps 10 ps. CPU
  fell 22-28 % a corner. Every row is equal but cp_steering at slow, 5.64352 -> 5.64349 %. Printed
  figures that moved, none a row: clk_to_q_ps 96.63 -> 97.04 ps at tt (an off-lock edge sample
  read at 20 ps), ip_late_ua and ip_early_ua by 0.05 %. Tried and not adopted: 20 ps in the run at
  lock (every row's figure moved in its last digits, cp_sat_margin_08_mv at slow 2.243 -> 2.164 mV),
  KLU and noopiter (no faster), and a one-period bisection window (a decision could flip).
- **Bench sens: the pilot as the start of the main run (not adopted).** Stopping the main run at
  the pilot's end and resuming it with the level altered would save 13 %. ngspice ignored the
  `stop` in every run after the first ("breakpoint in the past"), and in the one run where it held
  the checked bits' pad level moved 39.7825 -> 39.681 mVppd. The binding row's stimulus stays as it
  was. Nothing else in the bench is oversampled (97 % of it is the binding row's transients).
- **The whole run after the cuts still misses 0.6 (open, attempt 1).** `.ci/run` on clean clones
  with an empty HOME, on this 8-core machine, one after the other with nothing else running,
  2026-12-21: cdd152e took 14,200 CPU s and 2,145 s, db4c8bf 16,188 CPU s and 3,425 s (16,174 and
  3,322 s in its run that morning). The ratio is 0.877. The run of cdd152e kept 6.6 cores busy on
  average against 4.7, because its faults and its flow no longer trail alone at the end, and the
  benches that did not change ran 13-44 % longer in it (sens 694 -> 899 s, budget 197-227 ->
  250-283 s a corner, logic 145 -> 164 s). The flow's bench fell from 1,667 to 1,080 s, the faults'
  reruns from 915 to 122 s, vco from 349-464 to 257-269 s a corner, while the lane stayed at
  1,256-1,297 s a corner. Its values.csv equals db4c8bf's but for the 16 rows named above and the
  new row trim_in_range. What is left is transistor simulation that the rows read: the lane, the
  six measure_all runs of the model and lane benches, demux, sens and offset. Not fixed yet:
  ci_cpu_ratio on the pending list.
- **The cuts' second and third attempts (this and the next entries).** Each cut below was measured
  on its own bench at tt, slow and fast before it was adopted, and each names the figures it moved.
  The second attempt is the lane in one run, the model built at -O2, and the parameter, offset,
  sens, pdcp, shifter, vco and demux cuts; the third adds the flow's cuts and the logic bench's
  model build. The whole runs are at the end.
- **The transistor lane simulated its first 24 ns twice.** Its idle run (26.5 ns, 1,340 time points
  at tt) gave the free-running frequency, the clock's phase at 24 ns and the input's delay from a
  step, and the PRBS7 run then simulated the same idle start again before its data. Fix: one run
  (model/ngspice.py, class Session, ngspice in pipe mode). The transient stops at 24 ns, the
  runner reads the clock's crossings there and places the data from them and from the input delay
  predicted by the corner's own parameters (the pad step's 50 % point plus the la's delay, both
  from measure_all), alters the source's points and resumes. The idle source holds one corner
  1 ps after the stop, because a PWL source arms its next breakpoint from the points it had: on
  a test deck without that corner, ngspice stepped over the altered corners. The run's first
  24 ns equal the old idle run's point for point (1,209 points, every value), so freq_error_pct
  is equal at every corner. Time points at tt fell from 13,236 (idle and PRBS7 runs) to 11,902.
  The input delay measured after the run came 4.5 / 6.6 / 9.0 ps above the prediction (tt / slow
  / fast), so the data lands that much later against the clock than before: start_phase_ui
  +0.500 -> +0.496 at tt, and at slow and fast the start now lies just past 0.5 UI and reads
  -0.494 and -0.500. The model's twin took a start in [0, 1) half-periods only and stopped there
  (its own assertion): the runner now hands it the phase modulo one half-period, the same
  instant. A prediction 30 ps or more from the measured delay stops the bench. Figures that moved
  (the CI run of e3699fd in the side-by-side run below against the CI run of 5b486a7): lane_pullin 37 -> 39 bits at tt (41 and 37 at slow and fast, as before); lane_pullin_ratio 1.243 / 1.341 / 1.243 -> 1.179 / 1.390 / 1.297 (tt / slow / fast; the model's pull-in 46 / 57 / 48 bits, 2 more at slow and fast from the later start); lane_dither 0.1330 / 0.1100 / 0.1481 -> 0.1362 / 0.1257 / 0.1482 UIpp; lane_quadrature 0.000359 / -0.000052 / 0.000685 -> 0.000478 / -0.000208 / 0.000668 UI; eye_width at slow 0.91034 -> 0.91037 UI; energy at tt 33.786 -> 33.790 pJ/bit; model_width 1.0267 / 1.0321 / 1.0089 -> 1.0263 / 1.0320 / 1.0087 and model_height 0.9658 / 0.9877 / 0.9487 -> 0.9639 / 0.9853 / 0.9460. Every other lane row is equal, errors 0 in 127 bits at every corner.
- **The model ran Verilator's default -Os code.** Fix: model/rnm.py builds the per-step code at
  -O2 and the rest at -O1. A bring-up at tt took 0.49 s against 0.77 s, the build ~11 CPU s as
  before, and bench model's printed figures at tt are equal. The logic bench builds its model the same way (bench logic at tt: every figure equal).
- **Not taken: a larger step in the lane.** The lane's idle deck at tt at a largest step of 10, 20,
  25 and 30 ps read the free-running frequency over 14-24 ns as 531.686, 531.600, 531.521 and
  531.441 MHz, and put the clock's last crossing before 24 ns at 23,859.7, 23,864.1, 23,867.6 and
  23,871.8 ps, for 2,664, 1,340, 1,076 and 904 time points. The error grows with the square of
  the step, so 20 ps already reads ~0.02 % low and 25 ps would add 0.015 % and 3.5 ps for 18 %
  fewer iterations. Bench lane at tt, run side by side at 20, 25 and 30 ps: 307, 279 and 264 CPU
  s, freq_error_pct 0.0658, 0.0511 and 0.0359 %, eye width 0.9128, 0.9123 and 0.9124 UI, pull-in
  39, 37 and 37 bits, dither 0.136, 0.128 and 0.133 UIpp, 0 errors each. 9-14 % of the lane bench
  does not pay for that loss of accuracy, and would not bring CI to 0.6, so the lane and the
  model's parameter decks keep 20 ps.
- **The model's parameter decks solved their operating points the slow way and reset to change
  codes.** At tt and fast each of the band table's 64 runs tried a direct operating point that
  failed (~100 iterations) before gmin stepping in steps of 10 (~150 more), out of ~1,700
  iterations a run. The shifter deck reset for each of its three codes, and the vote, dF/dT,
  band-search and band decks reset before their first run; a reset rebuilds the circuit (~0.6 s
  for the shifter and vote decks). The integ 64 runs went on 1.3-2.2 periods past their last
  counted crossing (19 % of their time points). Fix: the oscillator-alone decks take `.options
  noopiter gminfactor=1e5` (an operating point in ~30 iterations) and keep only the written
  clock, the shifter sets its codes by `alter`, the other decks hold their first codes in the
  netlist, and each integ 64 run ends 0.1 ns after its band's integ 0 table run's last counted
  crossing. Band-table iterations fell 110,708 -> 96,609 at tt and 93,826 -> 82,050 at fast
  (unchanged at slow, whose direct attempt converged), integ 64's 15,600 -> 12,663 at tt.
  measure_all fell 78.7 -> 72.0 / 77.2 -> 75.1 / 73.8 -> 67.2 CPU s (tt / slow / fast, old and
  new side by side). params.txt and bench model's and bench budget's printed figures are
  identical at every corner; the table's frequencies moved by at most 6e-9 of themselves. Tried
  and not adopted: noopiter in the vote, aperture and la decks. The vote's operating point then
  settles pd_ff4's latches and the shifter's floating decoder nodes differently, which moved the
  rest frequency by 0.05 % at tt (527.613 -> 527.860 MHz), so the vote's figures depend on that
  operating point at about that level. The aperture width moved 85.002 -> 84.798 ps at fast, and
  la_delay_ps 400.064 -> 400.06 at tt. KLU was no faster in the band table or the vote deck.
  Sharing the vote's first 5.7 ns between its three runs is not possible here: a stopped run
  cannot branch, and ngspice 45 has no snapshot of a run's state.
- **Bench offset solved operating points the slow way and swept points no figure read.** Every
  `op` failed its direct attempt from 0 V (~100 iterations) before gmin stepping, each DC sweep's
  first point failed its own 50-iteration attempt whatever `noopiter` said, and the trim search
  ran an `op` only to read VDD. The bracketing sweep took 121 points and the fine one 101, where
  each figure reads only the two points either side of the crossing. Fix: `.options noopiter`,
  VDD read from its source, a 0.55 V nodeset on the bias net (from which most sweeps' first
  points converge directly), a 5 mV bracketing sweep (its crossing within 15 uV of the fine one
  in every sample) and a fine sweep over +-0.2 mV. Iterations over the 90 samples fell from
  300,429 to 124,583, and ngspice CPU from 149 to 77 s in runs side by side. Every sample's
  figures are equal at tt, slow and fast. About half of what is left is loading the kit, once a
  sample.
- **Bench sens: noopiter changed Sparse's ordering.** The first factorisation now happens under
  gmin stepping. Fill-in fell from 2,991 to 1,641 non-zeros and factor time from ~40 to ~11 s;
  the transients' 213,765 iterations and 68,179 time points did not change. CPU at slow fell
  from 194 to 158 s and from 183 to 150 s in two pairs of runs side by side. Every figure is
  equal. The pilot and the runs' lengths stay, because `trrandom`'s draws follow each run's
  length and a shorter run moves every later run's noise.
- **Benches pdcp, shifter and vco re-read the kit, ran past their crossings and looped in the
  control language.** Bench pdcp spent ~3 s a run in control-language loops: the static cases'
  saturation margins, computed case by case (~2 s a DC sweep), and the clock-to-Q and level
  measures at lock (3.3 s), which ran three times slower with the 22 finished analyses' plots
  kept. Fix: the margins as vectors over the 16 cases (0.4 s a sweep) and `destroy all` before
  the PRBS7 runs and before the static cases. Bench shifter set each of its 21 runs' codes with
  `alterparam` and a `reset`, which re-read the kit's models (~0.6 s each). Fix: the codes and the
  750 MHz runs' frequency set by `alter` on their sources, and each code's run first ends 0.1 ns
  after the later of its measured period and the last code's output fall plus 50 ps (5.48-5.63 ns
  against 5.8). Bench vco ran its band and start-up runs 1.6 periods or more past their 9th
  crossing, and the direct operating-point attempt failed in all 71 of its runs (~92 iterations
  each). Fix: each band run first ends 0.2 ns after the 9th crossing of a slower run (the band
  below at integ 0, this band at integ 0 for integ 127, band 0 at 30 ns), each start-up run 0.2 ns
  after 1.04 times the band table's, and `.options noopiter`. A first try whose crossings do not
  come 0.2 ns (shifter: 0.1 ns) before its end runs again at the old length; none did at tt, slow
  or fast, and the steps before a run's end do not depend on it. CPU of paired runs, tt / slow /
  fast: pdcp 68.4 / 69.2 / 67.6 -> 63.3 / 64.8 / 63.8 s, shifter 61.4 / 60.7 / 61.7 -> 52.2 /
  52.2 / 52.2 s, vco 61.1 / 58.8 / 55.4 -> 51.1 / 53.2 / 48.5 s (vco iterations 180,302 /
  175,940 / 167,309 -> 154,433 / 160,897 / 143,533). Every printed figure is equal at tt, slow and
  fast, and so is every measure in the runs' logs but one vco amax at slow that only sets a start
  threshold (5.008120e-01 -> 5.008121e-01). Tried and not adopted: noopiter in pdcp (-7 % at tt,
  but at slow the operating points moved, cin_ckqp_ff 39.1752 -> 39.1739, and with them the run
  at lock: pd_tail_min_ratio 0.826283 -> 0.825071, ip_zero_ua 9.18 -> 9.63, cp_sat_margin_08_mv
  2.2432 -> 2.2899), a save list of the read vectors in pdcp (no measurable change), the clock
  pulses altered in place of the sweep's and bisection's resets (under 1 %), noopiter in the
  shifter (4 % more iterations than `alter` alone).
- **Bench demux kept every node and paid the failed operating points.** Each run saved all 1,323
  vectors, so the control section's lookups took 1.0-1.9 s a run against 0.12 s with a save list
  of the 45 vectors the measures read (every figure equal). The operating point's direct attempt
  failed in every run, and dynamic and true gmin stepping often failed before source stepping
  solved it: 280-4,400 iterations a run, 21 % of all iterations at tt. With `.options noopiter
  gminsteps=0` source stepping alone takes 70-600. At ss, -40 C it fails for start states 1 and 2,
  and ngspice's transient operating point takes ~1,600 there. The six decks that CI runs,
  measured side by side, fell from 373.0 to 339.9 CPU s with the save list and to 291.1 with both
  (iterations 330,187 -> 279,354). Every row is equal. Held, clocked-off nodes have no single
  operating point, so some outputs start from other levels (EQ2, EQ4 and EQ7 at the rails instead
  of 0.468 V at tt, code 0) and margins that no row reads moved: line_hold_ps_c16 712.29 -> 712.72
  ps and ecross_setup_ps_c8 936.2 -> 936.29 ps at tt, line_hold_ps_c8 616.89 -> 616.98 ps at
  slow, cin_cki_ff 5.68553 -> 5.68709 fF at ss, -40 C, and 21 others in their last digits. Tried
  and not adopted: ending each run after its last read edge (~4 %). Its figures were equal, but
  the line measures then found no stream change before the run's end, which signoff reports as
  an error.
- **Bench flow spent CPU on reports that nothing read and did its pin access twice.** Every ORFS
  stage ran a timing and power metrics report at both corners, the final report also ran an
  IR-drop analysis and saved offscreen images, and `finish` merged a GDS in KLayout. The bench
  reads only `6_final.odb`, `.spef`, `.v`, `6_report.json` and `5_2_route.json`. Detailed routing
  also ran pin access again, though global routing had already stored the access points in the
  database. Fix: `SKIP_REPORT_METRICS`, empty supply voltages for the IR drop, a final-report hook
  (flow/final_report.tcl) that records the cell count and area and saves no images, `run.sh`
  asking make for the final report's log instead of `finish`, and detailed routing with
  `-no_pin_access`. Every stage's database hash, the DEF after detailed routing, `6_final.v` and
  `.spef`, the three timing sessions and every figure are equal. ORFS outside detailed routing
  fell from 141 to 95 CPU s (the clock tree from 30.5 to 21.7 s, global routing from 36.7 to
  30.5 s, the final report from 19.1 to 1.7 s), and detailed routing lost its 10-13 s of pin
  access. A stale access point after a change of the logic would show as other routes or as
  violations, which row flow_violations counts.
- **Detailed routing's second and third passes cost nearly as much as its first.** OpenROAD rips
  up every net in passes 0-2 inside each region that holds a fault, and the first pass's ~1,400
  faults (about 400 same-net Metal2 spacing faults at pin access, about 860 connectivity
  rechecks) cover nearly every region. Fix: the global router keeps 10 % of Metal2, not 20 %
  (flow/fastroute.tcl). The passes leave 1,408, 115, 74, 2 and 0 faults (1,428, 153, 110 and 0
  before), at 15 % less detailed-routing CPU in two runs paired with the old setting (195 against
  225 s, 206 against 243 s). Bench flow, two runs with equal figures: setup +0.1459 ns and hold
  +0.0492 ns at fast (+0.1444 and +0.0435 before), +0.3959 and +0.2027 ns at slow (+0.4242 and
  +0.1908), 0 violations, 8,189 cells, 119,144 um2 (119,152), 7.810 mW (7.813). ORFS fell from
  424 to 334 CPU s in runs side by side. Tried and not adopted: Metal4 as the top routing layer
  (first pass 1,265 but six passes, no CPU gain, setup 0.1426 ns), Metal2 kept whole (six
  passes), two sites of detail-placement padding (8,194 cells), CORE_UTILIZATION 50 (first pass
  1,322, then 178 and 133), `-disable_via_gen` (the same routes), via-in-pin on Metal1 (no access
  point for some pins), OMP_WAIT_POLICY=PASSIVE (no gain), the flow's model built at -O0 or -O1
  (no gain).
- **The second attempt, measured side by side (open).** On this 8-core machine, 2026-12-21, the
  two commits' `.ci/run` ran at once on clean clones with an empty HOME, db4c8bf pinned to cores
  0-3 and e3699fd to cores 4-7, under /usr/bin/time. db4c8bf took 4,979 CPU s and 1,897 s,
  e3699fd 3,331 CPU s and 1,158 s: a ratio of 0.669. Both exited 0 (e3699fd: pd_ff4 SIGNOFF PASS,
  thurlo SIGNOFF OPEN 76 of 84, faults 3 of 3). The host was faster than the one behind attempt
  1's figures: db4c8bf took 4,979 CPU s here against 16,188 there.
- **The third attempt, measured the same way (open).** db4c8bf took 5,138 CPU s and 1,702 s,
  e6ac26c 3,242 CPU s and 895 s: a ratio of 0.631. Both exited 0 (e6ac26c: pd_ff4 SIGNOFF PASS,
  thurlo SIGNOFF OPEN 76 of 84, faults 3 of 3). db4c8bf's two side-by-side runs differ by 3 %
  (4,979 and 5,138 CPU s). e6ac26c's values.csv equals that of 5b486a7's CI run (`.ci/run` on a
  clean clone with an empty HOME, on 4 cores of this machine the same day) but for 21 rows: the 18
  lane rows named in the lane's entry above, and the flow's setup (0.1444 -> 0.1459 ns), hold
  (0.0435 -> 0.0492 ns) and power (7.813 -> 7.810 mW). Run-folder time against db4c8bf's in the
  same run: lane 0.77, model 0.79, demux 0.62, flow 0.42, vco 0.40, offset 0.53, shifter 0.72,
  pdcp 0.75, sens 0.82, budget 0.95, and the os_dac_crossed fault's reruns 0.11 (attempt 1's
  short bench). At 3,242 CPU s this host needs ~27 minutes of two cores. On the host behind
  attempt 1's figures, where db4c8bf took 16,188 CPU s, 0.631 of it is ~10,200 CPU s, ~85 minutes
  of two cores: inside CI's 120, without the margin for a slower host that 0.6 leaves. Not met
  after three attempts: ci_cpu_ratio stays on the pending list with this figure. What is left is
  transistor simulation that the rows read (the lane's ~223 CPU s a corner at tt, the six
  parameter measurements, demux and sens) and the flow's detailed routing.
- **A bench's time-out against a slow two-core host (review N7).** Run at once with 5b486a7, each
  on four cores of another host, db4c8bf's flow bench had not finished in its 40 minutes. Check:
  the flow bench of the final code pinned to cores 0 and 1 beside bench lane at slow took 324 s
  wall and 354 CPU s (the lane 281 s), on this machine, 2026-12-21. The slowest host seen ran
  db4c8bf's CI at 4.1 times this machine's CPU time (21,041 against 5,138 CPU s), so there the
  flow needs ~22 minutes, 33 with a margin of 1.5, against its 40. Every other bench runs one
  thread and needs its CPU time here x 4.1 x 1.5 on a two-core host: the lane 28 of its 90
  minutes, model 12 of 60, sens 16 of 30, budget 7 of 20, logic 5 of 10, trim 2 of 15. No
  time-out changed.

## Release
- **The first release run stopped on the out_of_reach entries.** `signoff run signoff/thurlo.toml
  --release` on b5176ca failed cp_saturation_08 and flow_cells with "there is no file": their
  out_of_reach lists held each attempt's record as text. Fix: each attempt's record is a file in
  doc/attempts/ (what was tried, its figure, the run, the result) and out_of_reach names the three
  files. On 9b63334 the run marks both rows "unmet and recorded as out of reach" and lets them
  stand. It ended SIGNOFF FAIL on lane_dither and lane_pullin_ratio, the two own rows that are
  neither met nor out of reach; signoff/pd_ff4.toml ended SIGNOFF PASS with --release (README,
  Results).

