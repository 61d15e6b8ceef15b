# Thurlo: the project's review table

Each finding of the design review of the plan (R1-R12, "Design review of the Thurlo plan"), of the
second review of the plan (cases 1-4), of the review of the built lane (L1-L13, "Review of the
built lane") and of the review of the flow and the drawn detector (M1-M8), the test or run that
covers it, and its result. A figure names the run that made it: "CI" in the rows R1-R12, cases 1,
2 and 4 and L1-L13 is the sign-off run of `make test` (`.ci/run`) on commit 9564ba7; in case 3 and
M1-M4 and M8 it is the run on commit 1795a2a, and in M5-M7 the run on commit c217455 named in the
README's Results. A bench at a corner is
`signoff sim signoff/thurlo.toml BENCH --corner C` as named. "Not yet covered" means no
test exists yet; such a part stands in signoff/pending.

## Design review of the plan

| finding | what it is | test or run that covers it | result |
|---|---|---|---|
| R1 | demux-to-logic contract | bench demux at tt, slow, fast: marked patterns at shift codes 0, 8, 16, all four divider start phases, and (L1) the longest and shortest period the band search can select; order, D/E pairing and polarity checked, setup and hold of DQ/EQ to CK133 printed. Bench logic: gearbox order and bit slip to the contract; bit-reversed (byte- and time-reversed) and inverted PRBS7/PRBS31 never sync. Bench lane: the transistor DQ/EQ through the compiled gearbox, integ_acc and prbs_chk (L11). | demux order_ok = 1 at every code, period and corner, 4 start phases (CI). Logic: gearbox_order_and_slip (96 words, 16 slips, 0 mismatches), no_sync_prbs7/31_inverted, no_sync_*_reversed: sync never seen over 3,000 words (bench logic, CI). Lane: replay_sync = 1, replay_errors = 0 at tt, slow, fast (CI). |
| R2 | offset trim and the DAC's headroom | bench la: every current-carrying device saturated at os -63, 0, +63 (20 mV margin). Trim on live data (edge statistics; the data ones density first where it departs from one half; the idle-input fallback): bench logic cases trim_edge_statistics (+20, -35 LSB and a sweep of 13 offsets over +-60 LSB), trim_small_eye (+-15 LSB), trim_idle_fallback (+15, -25 LSB); bench offset: 30 mismatch samples at each of tt, slow and fast, untrimmed and trimmed by the logic's idle-input search (benches/os_trim.inc); bench sens at slow: a 20 mV offset planted at the la input, both signs (no smaller than the offset run's worst, row offset_untrimmed_planted), trimmed by the same search, then 127 bits at 40 and 25 mVppd on the drawn detector; bench model: bring-up with +-15 mV planted (above the offset run's worst 8.60 mV) at the full eye and at 40 mVppd at the pad, every corner. | la sat_ok = 1 at every corner (CI). Offset: untrimmed worst 7.38 / 8.60 / 6.53 mV, trimmed worst 0.71 / 0.70 / 0.81 mV against 8 at tt / slow / fast, every trim in range (rows offset_trimmed, offset_trim_range, CI). Sens: trimmed codes +29 / -29, residual -0.10 / +0.02 mV, 0 errors at 40 and 25 mVppd (rows sens_*, CI). Logic: residual <= 3 LSB over the sweep, every case ready (bench logic). Model: every trim case locks, residual 2.71 / 1.27 / 0.17 mV at tt / slow / fast against 8 (model_trim_residual, CI). |
| R3 | band search resolution against the integral span | bench model: bring-up with the oscillator's whole table shifted -2 % to +2 % (two band steps) in 0.25 % steps, every corner; bench logic: sweep_two_band_steps (17 points on the stand-in) | model: every point locks; integ after the band is chosen again 55-77 (tt), 51-81 (slow), 59-79 (fast); slowest lock 37.1 / 36.1 / 36.0 us (rows model_search_*, CI). Logic: 0 bad of 17, slowest 39.95 us, largest integ - 64 = 14 (bench logic). The integral span: 8.59 % tt, 7.47 % slow, 8.78 % fast (bench vco). |
| R4 (design at tt) | band coverage | bench vco, every band at integ 0 and 127 with the clock load | cover 384-696 MHz tt, 327-589 slow, 472-842 fast (bench vco, CI); crossed corners 321-592 MHz (ss, 1.14 V, -40 C) and 494-852 MHz (ff, 1.14 V, 105 C) (design notes, Crossed corners) |
| R5 | the lane's settling bits | the lane prints freq_error_pct and pullin_bit, with the data started 0.5 UI from lock | freq_error_pct +0.015 / +0.070 / -0.090 and pullin_bit 37 / 41 / 37 at tt / slow / fast, start phase +0.492 / +0.499 / +0.494 UI, on the codes that the logic found on the model, extracted detector (CI). |
| R6 | charge-pump headroom | bench pdcp at tt, slow, fast: the 16 static input cases at pd_ff4's real output levels; steering and saturation | steering error within 10 % and saturated with PP/PN at 0.9 V at every corner; at 0.8 V the fast corner is short (pending, design notes). |
| R7 | the transistor margin map against CI | one transistor map at tt, 17 shifts x 5 thresholds x 32 bits, under the model's map stress: bench scan (model/scan.py, `make scan-map`), five decks at once (one a threshold, ~1,600 bits each), outside CI since no row uses it; the same scan's map in the model at every corner runs in CI (bench model) | `signoff sim signoff/thurlo.toml scan --corner tt` on a clean clone of 84bed01 (the CI run's design): 2 h 16 min wall, 483 CPU minutes (outside CI, as R7 allows); 20 error-free and 35 full-scale points of 85, no point lost, the logic's counts equal to the transmitted-sequence count at all 85 points and its codes equal to the decks' (map_ok 1; docs/plots/scan_tt.png). The model's maps: see L9. |
| R8 | a self-synchronised check passes a stuck stream | the lane counts errors against the transmitted sequence at one latency fixed in the settling bits, polarity by the contract (unit tests of the comparison); prbs_chk declares sync only after a run of 48 correct bits holding >= 16 transitions: bench logic cases | unit tests: forced-low DQ and inverted streams give errors (tests/test_lane_compare.py). Logic: no_sync_all_zeros, no_sync_all_ones over 3,000 words; no_ready_all_zeros_slice and no_ready_all_ones_slice: never ready, fault code 5 (bench logic). A transistor lane run with DQ tied low was not run. |
| R9 | oscillator start-up and stall | the vco bench starts every run from the DC point on the documented kick; the logic's codes reset asynchronously (and held by level while the word domain is in reset) to band 0, integ 64, os 0, shift 8; the refclk-side watchdog: bench logic case watchdog_stopped_word_clock; bench model: the oscillator stopped for 1 us after lock | start_ns <= 2.41 at the locked corners (bench vco). Logic: start codes held while stopped, ready again (bench logic). Model: stall_recovered = 1 at tt, slow, fast (row model_stall, CI). |
| R10 | temperature drift after lock | bench model: F(T) measured at the worst landing's codes at -40 and 105 C, the model locked at -40 C, the junction ramped to 105 C over 40 us and back; bench logic: integ_rail_reacquires, fwd_out_of_window_reacquires | model: ready throughout, 0 errors, integ 60-77 (tt), 80-82 (slow), 42-78 (fast) (rows model_ramp_*, CI); F(T) at slow is nearly flat between -40 and 105 C (the secant -0.04 ppm/K), at fast +183 ppm/K. Logic: one re-acquisition each, ready again (bench logic). |
| R11 | the model's loop constants | model/measure.py measures at each corner the band table with the lane's loads, the vote's step and latency with pd_ff4's outputs forced through the real cp into the real vco with the shifter, and the rest; the lane prints the model's pull-in from the lane's start over the lane's | vote 1.660 / 1.466 / 1.674 % of f, latency 901 / 967 / 868 ps, with the extracted detector (bench model, CI). Pull-in ratio 1.24 / 1.34 / 1.24 against 0.8-1.2 (CI): **missed, pending** (design notes, Model: each transistor vote lasts ~0.3 UI longer than the model's). |
| R12 | thin jitter-tolerance margin | bench model: jitter tolerance at 10 MHz with the measured constants, every corner; bench jtol_curve (outside CI, `make jtol-curve`): the curve from 100 kHz to 50 MHz at tt | 10 MHz: 0.55 / 0.60 / 0.60 UIpp at tt / slow / fast against 0.3 (row jtol, CI). The curve at tt (commit 84bed01, `signoff sim signoff/thurlo.toml jtol_curve --corner tt`): 70 / 25 / 9 / 4.5 / 2.5 / 1.1 / 0.55 / 0.45 / 0.40 UIpp at 0.1 / 0.2 / 0.5 / 1 / 2 / 5 / 10 / 20 / 50 MHz (docs/plots/jtol_curve_tt.png). |

## Second review of the plan

| case | what | status | test or run |
|---|---|---|---|
| 1 | no bench checks the transistor demux's edge samples | fixed | the lane counts EQ[k] different from DQ[k] where DQ[k] equals DQ[k+1] as a lane error at every corner; the demux bench checks E pairing. Unit test: stale edge samples are counted. |
| 2 | the lane bench accepts inverted data | fixed in the lane and in the sens bench | the lane fixes polarity by the contract; unit test: an inverted stream gives errors. The sens bench reads D0 and D180 mid-hold and compares them with the transmitted sequence by the contract's polarity (1 means PADP > PADN); the settling bits choose only the latency (0 in every case at slow, CI). |
| 3 | band search runs the dividers and logic above their checked frequency | fixed | the sequencer starts at band 0 and never drives a band above the one it keeps (bench logic, band_search_from_band0 at three oscillator scales); the demux divides in order at 311.9 MHz and 841.1 MHz at every corner and at 853.1 MHz at ff, 1.14 V, 105 C, the band search's top (demux_order_long, demux_order_short, demux_order_top_fast, CI); the flow times each corner at its own highest CK133, 148.25 MHz at slow and 213.27 MHz at fast, with no negative slack (bench flow, CI; M3 below). |
| 4 | the margin scan records a closed eye as error-free | fixed | rtl/margin_scan.sv stores the full-scale count (16 x D, flagged) where the checker is out of sync in any word of the point, or the received transitions are fewer than half the reference's over the counted words (for PRBS7 and PRBS31 alike), or the check word after the point shows the clock slipped (lost). Bench logic cases: scan_no_sync_all_zeros and scan_no_sync_all_ones (every point full scale and flagged), scan_too_few_transitions_prbs7 and _prbs31, scan_slip_lost_resync, scan_slip_no_sync_aborted (CI, all pass). |

## Review of the built lane

| finding | what it is | test or run that covers it | result |
|---|---|---|---|
| L1 | the demux's outputs float from the capture edge | a static output stage (a clocked inverter, a driving inverter and a weak keeper) on each DQ/EQ; bench demux with 4 fF from CK133 into every output, at 531, 327 and 841 MHz, at every corner and at fast and 105 C | droop of a held output 26-32 mV at every corner and at fast, 105 C, all periods, against 100 (rows demux_droop*, bench demux); the old rank drooped 163-262 mV in the same bench. |
| L2 | tails of the clock path at slow | each tail's current and drain in operation (a transient over clock periods) at slow, with the 20 mV saturation check, in the vco, shifter and pdcp benches | shifter: fixed, tails >= 0.910 of their mirrors at slow. vco output buffers 0.718, ring 0.838-0.853; pd_ff4 as drawn 0.824-0.871 at slow (from its loads' currents, since the extracted netlist keeps no devices to probe): **open, pending** (design notes, Oscillator; Detector; Drawn detector). |
| L3 | the shifter's quadrature row cannot fail | CKQ' against CKI' where the latches see them (after FF90's and FF0's local buffers), in the lane, over the checked bits | +0.0004 / -0.0002 / +0.0007 UI against +-0.03 at the drawn detector's latches (row lane_quadrature, CI); the shifter bench's row is dropped. |
| L4 | no bench holds the cp on the oscillator's real input | the model's vote step and latency from pd_ff4's outputs forced late, then early, through the real cp into the real vco with the shifter and the lane's loads | see R11; latency 0.87-0.97 ns from the cp inputs, ~1.5-1.7 UI from a clock edge, against the budget's 1 UI (design notes, Model parameters). |
| L5 | the vote step on record was twice the oscillator's | the model takes the measured frequency step a vote (PP alone), and the lane prints the pull-in ratio | vote 1.65 % of f at tt (not the cp's 194.5 uA difference); pull-in ratio: see R11. |
| L6 | the band table with the lane's loads costs too much | the table from the vco with the idac and the shifter's measured input (20 fF a side since the shifter's repair), counted over fixed cycles, settled at the chosen band; the lane checks only the found codes | measure_all 4.0-5.8 CPU minutes a corner (the # lines of benches model and lane; more with eight benches side by side in CI); the lane's freq_error_pct +0.015 / +0.070 / -0.090 % on the found codes (R5, CI). |
| L7 | drift at slow and fast unmeasured; a band choice near a rail | F(T) at both ends of the junction range at the worst landing; the band chosen again from integ after lock | see R10 and R3 (integ after the re-band 49-80 over the sweep at every corner). |
| L8 | the sensitivity row prints the level the bench set | bench sens at slow: the termination's differential resistance from an operating point (110.2 ohm at slow) sets the pilot run's EMF; the pilot's measured pad level corrects it to a 39.6 mVppd target; sens.input_mvppd is the pads' measured peak-to-peak over the checked bits of the main run | 39.79 mVppd at the pads (the larger of the two signs) against 40, with 0 errors; 25 mVppd: 24.86 mVppd, 0 errors (rows sens_level, sens_errors, sens25_errors, CI). |
| L9 | margin maps would read error-free everywhere | maps under stress: 40 mVppd settled at the pads (the threshold axis) and 0.4 UIpp SJ at 151 MHz, far above the loop's tracking (the time axis); the model's map at every corner (bench model, 17 shifts x 5 thresholds os0 + j x 15, 32 bits a point) with rows model_scan_error_free (>= 1 error-free point) and model_scan_full_scale (>= 1 full-scale point); the transistor map at tt with the same stress (bench scan, which fails without both) | model, CI run of 9564ba7: error-free points 18 / 20 / 15 and full-scale points 34 / 35 / 34 of 85 at tt / slow / fast, no point lost (rows met); the outer thresholds full scale at every shift, the centre threshold error-free from shift ~2 to ~14 with errors at the ends (docs/plots/scan_model_*.png). Found on the way: the first scan lost the recovered clock at the map's corners (design notes, The margin scan); mended by the centre check and the frozen integral loop. Transistors at tt: 20 error-free and 35 full-scale points (see R7). |
| L10 | the lane under-loads the outputs | the lane loads each DQ/EQ with 20 fF and CK133 with 180 fF, as the demux bench does | lane errors 0 at every corner (CI). |
| L11 | the contract is not joined to the logic | the lane's sampled DQ/EQ words through tb/replay.sv with rtl/ unchanged | replay_sync = 1, replay_errors = 0, 144 bits, late/early votes 52/52, 44/60, 54/50 at tt / slow / fast (rows lane_replay_*, CI). |
| L12 | the model's offset feeds the transistor lane | the model's offset is the la's own at the corner (la_os0_mv, no mismatch); planted offsets only in the model's trim cases | la_os0_mv ~0 at every corner; the lane's os code +3 / +1 / +1 (the trim on live data, within its 8 mV; CI). |
| L13 | the cp bench was a generated deck | benches/pdcp.sp rewritten by hand with control-language loops; the generator deleted | the same figures under the same names, equal to the 6th digit at tt (design notes, Detector); since then the aperture sweep has left the bench (the model's parameter benches measure the aperture). |

## The drawn detector

pd_ff4 is drawn by layout/pd_ff4.py and signed off by `signoff run signoff/pd_ff4.toml` (DRC, LVS,
extraction and the four flip-flops' clock-to-Q spread, <= 0.003 ps against 2 ps; CI). Every bench
that holds it simulates its extraction (capacitance only, each device's fingers joined). What the
layout changed, against the last CI run on the schematic with its estimated wiring (commit
d03f4a9) and the detector bench at tt before and after (this session's runs of `signoff sim
signoff/thurlo.toml pdcp --corner tt`):

| figure | schematic, estimated wiring | drawn, extracted | where |
|---|---|---|---|
| wiring on pd_ff4's nets | 20 estimates, 3-20 fF each | 523 fF in all, 6-14 fF a flip-flop net | pd_ff4.wiring_fF; design notes, Drawn detector |
| detector clock-to-Q (cp and 20 fF on each output), tt | 108.8 ps (5 ps steps) | 114.2 ps (10 ps steps) | bench pdcp |
| the model's aperture (equivalent width), tt / slow / fast | 88.3 / 93.4 / 87.2 ps | 94.4 / 96.4 / 91.8 ps | bench model |
| the la's output load (DP), the shifter's load (CKIP), tt | 69.7 fF, 43.1 fF | 71.9 fF, 49.4 fF | bench pdcp |
| lane eye width at the amplifier output, tt / slow / fast | 0.924 / 0.916 / 0.938 UI | 0.918 / 0.916 / 0.938 UI | bench lane |
| lane errors, 127 bits | 0 / 0 / 0 | 0 / 0 / 0 | bench lane |
| jitter tolerance at 10 MHz | 0.65 / 0.65 / 0.60 UIpp | 0.60 / 0.65 / 0.60 UIpp | bench model |
| pd_ff4's least tail ratio at slow | 0.825 | 0.824 | bench pdcp (pending, L2) |

The detector bench's tails are now judged from node voltages (the extraction keeps nets but not
devices; design notes, Drawn detector); the la, sens and lane benches and the model's parameters
were measured again on the extraction (CI).


## Review of the flow and the drawn detector

| finding | what it is | test or run that covers it | result |
|---|---|---|---|
| M1 | the extracted detector ran in the kit's schematic mode | layout/fingers.py passes every finger key through the join (pre_layout=0 above all) and stops where a device's fingers disagree; tests/test_fingers.py (pre_layout=0 in its input, a disagreeing device that must fail); the drawn block's rows run again | every one of the 68 joined devices carries pre_layout=0 (`make layout`); the block's clock-to-Q on ideal clocks fell from 90.7 / 98.7 / 85.5 to 73.2 / 80.3 / 68.7 ps (tt / slow / fast); every bench holding pd_ff4 ran on the mended netlist in CI: lane 0 errors at every corner, eye 0.913 / 0.910 / 0.935 UI, pd_tail_ratio at slow 0.826 (still pending); design notes, Drawn detector. |
| M2 | the aperture row passed on a cut-off sampling function | the aperture measurement grows its pulse grid until both tails are under 2 % of the peak and fails where they are not; tests/test_aperture.py (known widths, a cut-off function that must fail, garbled input); the clock-to-Q bench drives the clock pins through the shifter's own output stage | pd_aperture 84.19 / 91.70 / 85.00 ps against 94.12 (bench model, CI), end points under 1.1 % of the peak; ckq_spread 0.317 / 0.447 / 0.340 ps against 2 (`signoff run signoff/pd_ff4.toml`, CI, the data pins too driven by the la's last stage); three more faults of the old deck found and mended on the way (design notes, Drawn detector). |
| M3 | the flow timed the logic at a frequency no die sees | each corner's session times CK133 at that process corner's highest selectable frequency (593.0 / 4 MHz at slow, 853.1 / 4 at fast, bench vco over supply and temperature), the demux's launch window at that corner as the input delays; the gearbox launches its words on the word clock's own edge and prbs_chk checks a word in parallel | bench flow, CI: setup +0.414 / +0.142 ns, hold +0.197 / +0.048 ns at slow / fast, no violation (rows flow_setup, flow_hold, flow_violations met); design notes, Logic's flow. |
| M4 | the margin scan stored its map in flip-flops | the scan holds one point until the host releases it; bench logic's scan cases read point by point, among them a host that reads 10 words late; the model's maps read point by point; the flow's cell count | 763 flip-flops (was 2,175), bench logic 64 cases, 0 failures; the model's maps 21 / 21 / 17 error-free and 36 / 35 / 36 full-scale points at tt / slow / fast, no point lost (CI); **8,190 placed cells against 5,000, open** after three recorded attempts (signoff/pending, flow_cells; design notes, Logic and Logic's flow). |
| M5 | the logic's bench closes its loops around a stand-in | bench logic builds model/thurlo_model.sv with the logic inside and runs it on the committed tt parameter file: model_bringup_tt (ready, no assertion), model_trim_beyond_range_60mv and _-60mv (an offset beyond the os range of 63 x 0.72 mV); the stand-in cases stay | bring-up ready at 35.2 us, band 18, integ 73, os 1; at +60 and -60 mV the trim ends in FAULT with code 5 at 44.9 us, os at -63 and +63, state and codes held to 80 us (bench logic, CI). |
| M6 | no reset test and no fault | the reset test in Icarus (tb/reset.sh: every input driven, both clocks and refclk running, reset held and released, every output X or Z at a sampled edge counted; a scene on the logic's own bytes with two resets and one on the stand-in with an offset beyond the os range, ending in FAULT with code 5); tests/test_reset.py shows it counting a register without its reset on a copy; four [[fault]] entries, each patch in tests/faults/ | logic_reset met, 0 outputs unknown at 39,114 sampled edges (bench logic, CI); faults: prbs31_tap caught by logic_failures, os_dac_crossed by model_trim_locked, term_half by return_loss, clock_crossed by LVS of the drawn detector (`signoff run`, faults check, CI). |
| M7 | CI cannot absorb the flow and the faults | /usr/bin/time over .ci/run on a clean clone, empty HOME | with the flow and the four faults: 192 CPU minutes and 2,302 s on 8 cores (CI), within 220 and 45 minutes; the faults' reruns ~17 CPU minutes (their run folders); the machine ran each bench 40-60 % slower than in the run of 1795a2a (115 CPU minutes, 1,130 s, no faults). |
| M8 | the review table and the figures' sources are not where the specification puts them | not yet covered | this table is still docs/review.md. |
