Thurlo design review
====================

This table holds every finding of the reviews of Thurlo. For each finding you find the failing case,
its severity, the fix or the reason for none, and the test or run that covers it with its result.
Each figure comes from one run. In rows R1 to R12, cases 1, 2 and 4 and rows L1 to L13, CI means the
sign-off run of ``make test`` (``.ci/run``) on commit 9564ba7. In case 3 and rows M1 to M8, CI means
the run on commit 1795a2a, except in rows M5 to M7, where it means the run on commit c774b32. A
figure from any other run names that run in its cell. A bench at a corner is ``signoff sim
signoff/thurlo.toml BENCH --corner C``, and an open item stands on the pending list
(signoff/pending) under the key its cell names. Three figures stand for tt / slow / fast. The
severities mean the following.

high
   The slice would fail on silicon, or a binding row would fail or pass wrongly.

medium
   A figure or a check could be wrong, or a row could not fail.

low
   Cost, records or documents.

The plan
--------

These are the findings R1 to R12 of the Design review of the Thurlo plan. CI is the run on commit
9564ba7.

.. list-table:: The plan
   :header-rows: 1
   :widths: 14 24 8 24 30

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run and result
   * - R1 Demux-to-logic contract
     - A demux that reverses the bit order, pairs the edge samples one place off or inverts makes
       the loop vote early and lose lock, and the checker never syncs.
     - high
     - The architecture fixes the polarity, DQ0 as the earliest bit, the D/E pairing and the launch
       and capture edges of CK133. A demux model follows the contract.
     - Bench demux at shift codes 0, 8 and 16, four start phases and every corner gives ``order_ok``
       = 1 everywhere (CI). Bench logic never syncs on reversed or inverted PRBS7 and PRBS31 over
       3,000 words (CI). The lane's replay gives ``replay_errors`` = 0 at tt, slow and fast (CI).
   * - R2 Offset trim and the DAC's range
     - With live data at power-up the ones density stays near one half at every os code, so the
       search ends anywhere, and 0.2 mA covers only about +-17 mV.
     - high
     - The trim runs after lock from edge statistics on live data, with the idle-input search kept
       as the fallback. The os_dac is a steered constant 0.75 mA.
     - Bench offset gives a trimmed worst of 0.71 / 0.70 / 0.81 mV against 8 at tt / slow /
       fast (CI). Bench sens at slow trims a planted 20 mV of either sign and counts 0 errors
       at 40 and 25 mVppd (CI). The model's trim residual is 2.71 / 1.27 / 0.17 mV against 8
       and the la's ``sat_ok`` is 1 at every corner (CI).
   * - R3 Band search resolution
     - A 64-cycle count can pick a band a whole step off, beyond the integral span, so integ rails
       and bring-up times out.
     - high
     - The two bracketing bands are compared on 256 cycles and fine frequency is checked on 512. The
       integral span covers two band steps plus drift, and the band steps when integ ends near a
       rail.
     - Bench model with the oscillator's table shifted from -2 % to +2 % in 0.25 % steps locks at
       every point and corner, integ 55-77 / 51-81 / 59-79 after the band is chosen again, slowest
       lock 37.1 / 36.1 / 36.0 us (CI). Bench logic ``sweep_two_band_steps`` has 0 bad points of 17.
   * - R4 Band coverage over the corners
     - The ring runs at 0.82-0.86 of tt at slow and 1.16-1.25 at fast, so 16 bands of 3 % miss 550
       MHz at slow and 515 MHz at fast.
     - high
     - 32 bands in steps of about 2 %, about 400-750 MHz at tt.
     - Bench vco covers 384-696 MHz at tt, 327-589 at slow and 472-842 at fast (CI). The crossed
       corners give 321-592 MHz and 494-852 MHz (design notes, Crossed corners).
   * - R5 The lane's settling bits
     - A slew of 0.0075 UI a bit against a 0.25 % frequency error and the oscillator's start-up
       leaves errors in the checked bits.
     - high
     - A phase step of 0.025 UI a vote, a documented kick with at least 20 ns of idle input, and
       codes from a transistor table with the lane's loads.
     - Bench lane started 0.5 UI from lock gives ``freq_error_pct`` +0.015 / +0.070 / -0.090 against
       0.2 and ``pullin_bit`` 37 / 41 / 37 against 55 at tt / slow / fast (CI).
   * - R6 Charge-pump headroom
     - At pd_ff4's output levels the cp's lower pairs sit in triode, so the proportional step
       collapses at slow and the lane fails.
     - high
     - Followers in cp shift the lower pairs' inputs, and PP, PN and II are current-sink inputs held
       at 0.8 V or more.
     - Bench pdcp steers within 10 % in all 16 input cases and stays saturated with PP and PN at 0.9
       V at every corner. Open at 0.8 V at fast, on the pending list as ``cp_saturation_08``.
   * - R7 The transistor margin map against CI
     - A full transistor map of 17 x 127 x 127 bits costs about 76 CPU hours.
     - low
     - One map at tt of 17 shifts x 5 thresholds x 32 bits, with the rest of the map from the model.
     - Bench scan at tt on a clean clone of 84bed01 took 483 CPU minutes against the fix's 50, so it
       runs outside CI (``make scan-map``). It gave 20 error-free and 35 full-scale points of 85, the
       logic's counts equal to the decks'. The model's maps run in CI (see L9), and CI's time is in
       M7.
   * - R8 A stuck stream passes a self-synchronised check
     - With DQ stuck low the check predicts 0 and counts no errors, so the sequencer reaches ready
       with no data.
     - high
     - The lane counts against the transmitted sequence at one latency and polarity, and prbs_chk
       syncs only after at least 16 transitions.
     - tests/test_lane_compare.py shows a forced-low DQ and an inverted stream giving errors. Bench
       logic never syncs on all zeros or all ones over 3,000 words and never reaches ready (fault
       code 5). A transistor lane run with DQ tied low was not run.
   * - R9 Oscillator start-up and stall
     - A ring at an end band latches still at slow, or a divider starts stuck, and the time-outs
       that count word clocks never fire.
     - high
     - Every vco run starts from its DC point on the lane's kick, and the codes reset asynchronously
       to a set proven to start. A refclk-side watchdog restarts bring-up when the word clock stops.
     - Bench vco gives ``start_ns`` of 2.41 or less at the locked corners. Bench logic
       ``watchdog_stopped_word_clock`` holds the start codes and is ready again. Bench model gives
       ``stall_recovered`` = 1 at tt, slow and fast (CI).
   * - R10 Temperature drift after lock
     - Locked cold, a 40 K warm-up moves the ring about 0.7 %, and integ saturates or wraps with
       nothing watching after ready.
     - high
     - The integral span covers the band step, the residual and the drift, and the accumulator
       saturates. In ready the fwd keeps watching and a near-rail integ re-acquires.
     - Bench model locked at -40 C and ramped to 105 C and back stays ready with 0 errors, integ
       60-77 / 80-82 / 42-78 (CI). Bench logic ``integ_rail_reacquires`` and
       ``fwd_out_of_window_reacquires`` each re-acquire once and are ready again.
   * - R11 The model's loop constants
     - A model on a nominal step and latency passes jitter tolerance and bring-up at slow where the
       transistors would not.
     - high
     - model/measure.py measures the band table and the vote's step and latency on transistors at
       each corner, and the model uses them.
     - Vote 1.660 / 1.466 / 1.674 % of f and latency 901 / 967 / 868 ps with the extracted
       detector (CI). The pull-in ratio is 1.24 / 1.34 / 1.24 against 0.8-1.2 (CI), missed and on
       the pending list as ``lane_pullin_ratio``.
   * - R12 Thin jitter-tolerance margin
     - The tracking limit at 10 MHz is 0.34 UIpp, 11 % above the 0.3 row, so a 12 % loss of step at
       slow fails it.
     - high
     - A step of 0.025 UI a vote (R5) and a loop latency of at most 1 UI, the shifter and clock
       buffers included.
     - Jitter tolerance at 10 MHz is 0.55 / 0.60 / 0.60 UIpp against 0.3 (row ``jtol``, CI). Bench
       jtol_curve at tt on 84bed01, outside CI, gives 70 UIpp at 100 kHz, 0.55 at 10 MHz and 0.40 at
       50 MHz. Open: the loop's latency is 1.5-1.7 UI against the fix's 1 UI (see L4), and with it
       the dither, on the pending list as ``lane_dither``.

The second review of the plan
-----------------------------

These are cases 1 to 4 of the second review of the plan. CI is the run on commit 9564ba7 in cases 1,
2 and 4 and the run on commit 1795a2a in case 3.

.. list-table:: The second review of the plan
   :header-rows: 1
   :widths: 14 24 8 24 30

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run and result
   * - 1 Edge samples unchecked
     - No bench checks the transistor demux's edge samples, so stale or mispaired EQ bits pass the
       lane.
     - high
     - The lane counts EQ[k] unlike DQ[k] where DQ[k] equals DQ[k+1] as an error, and the demux
       bench checks the E pairing.
     - Fixed. The lane counts them at every corner (CI), and tests/test_lane_compare.py counts a
       stale edge sample.
   * - 2 Inverted data accepted
     - The lane bench accepts an inverted stream as error-free.
     - high
     - The lane and the sens bench fix the polarity by the contract (1 means PADP above PADN), and
       the settling bits choose only the latency.
     - Fixed. tests/test_lane_compare.py gives errors on an inverted stream. The sens bench's
       latency is 0 in every case at slow (CI).
   * - 3 Band search above the checked frequency
     - The band search runs the dividers and the logic above the frequency at which they were
       checked.
     - high
     - The sequencer starts at band 0 and never drives a band above the one it keeps. The flow times
       each corner at its own highest CK133.
     - Fixed. Bench logic ``band_search_from_band0`` passes at three oscillator scales. The demux
       divides in order at 311.9 and 841.1 MHz at every corner and at 853.1 MHz at ff, 1.14 V,
       105 C (CI), and the flow times 148.25 MHz at slow and 213.27 MHz at fast with no negative
       slack (CI, see M3).
   * - 4 Closed eye read as error-free
     - The margin scan records a point where the checker has lost sync as error-free.
     - medium
     - rtl/margin_scan.sv stores the flagged full-scale count where the checker is out of sync,
       where the transitions are fewer than half the reference's, or where the check word shows a
       slip.
     - Fixed. Bench logic cases ``scan_no_sync_all_zeros``, ``scan_no_sync_all_ones``,
       ``scan_too_few_transitions_prbs7``, ``scan_too_few_transitions_prbs31``,
       ``scan_slip_lost_resync`` and ``scan_slip_no_sync_aborted`` all pass (CI).

The built lane
--------------

These are the findings L1 to L13 of the Design review of the Thurlo plan, section Review of the
built lane. CI is the run on commit 9564ba7.

.. list-table:: The built lane
   :header-rows: 1
   :widths: 14 24 8 24 30

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run and result
   * - L1 Floating demux outputs
     - Each DQ/EQ holds its value as charge with no keeper for half a CK133 period, and leakage is
       worst at ff, 1.26 V, 105 C, which no corner runs.
     - high
     - A static output stage on each DQ/EQ, made of a clocked inverter, a driving inverter and a
       weak keeper.
     - Bench demux with 4 fF from CK133 into every output at 531, 327 and 841 MHz droops 26-32 mV
       against 100 at every corner and at fast, 105 C (``demux_droop*``). The old stage drooped
       163-262 mV.
   * - L2 Clock-path tails at slow
     - At ss, 1.14 V, 105 C the vco buffer tail carries 0.69 of its current and the shifter's 0.38,
       and no bench checks their saturation.
     - high
     - Each tail's current and drain is measured in operation at slow with the 20 mV saturation
       check, and a tail under 90 % of its mirror's current is resized.
     - The shifter is fixed, its tails at 0.910 or more of their mirrors at slow. Open with the vco
       buffers at 0.718, the ring at 0.838-0.853 and pd_ff4 at 0.824-0.871, on the pending list as
       ``vco_tail_ratio`` and ``pd_tail_ratio``.
   * - L3 The quadrature row cannot fail
     - Ideal sines into two identical paths give 0.0000 UI at every corner by symmetry.
     - medium
     - CKQ' is measured against CKI' after the latches' local buffers in the lane and judged against
       +-0.03 UI there.
     - Row ``lane_quadrature`` gives +0.0004 / -0.0002 / +0.0007 UI against +-0.03 (CI). The shifter
       bench's row is dropped.
   * - L4 No bench holds the cp on the vco's input
     - The vco and pdcp benches drive PP from ideal sources, so the loop latency misses the pole of
       the cp's drains and the vco input.
     - medium
     - The model's vote step and latency come from pd_ff4's outputs forced late, then early, through
       the real cp into the real vco with the shifter.
     - See R11. The latency is 0.87-0.97 ns from the cp inputs, about 1.5-1.7 UI from a clock edge,
       above the budget's 1 UI (design notes, Model parameters).
   * - L5 Vote step twice the oscillator's
     - The recorded 194.5 uA is the difference of the PP and PN currents while the vco answers to PP
       alone, so a model fed it has twice the loop gain.
     - medium
     - The measurement of L4, and a row for the model's pull-in over the lane's, 0.8-1.2 at every
       corner.
     - The model takes the vote step from PP alone, 1.65 % of f at tt. The pull-in ratio is
       missed (see R11).
   * - L6 The band table's cost
     - With the lane's loads the table costs about 260 CPU minutes, and band 0 at slow gives fewer
       crossings than the runner's window needs.
     - medium
     - The table comes from the vco with the idac and the shifter's measured input over a fixed
       number of cycles. The full-load lane checks only the found codes.
     - measure_all takes 4.0-5.8 CPU minutes a corner. The lane's ``freq_error_pct`` is +0.015 /
       +0.070 / -0.090 % on the found codes (CI).
   * - L7 Drift at slow and fast, integ near a rail
     - At slow a band picked on 256 cycles can leave integ about 1.9 % from a rail, so a cold lock
       warming 145 K re-acquires with an outage of 25-50 us.
     - high
     - F is measured at both ends of the junction range, and after lock the band is chosen again
       from the integ code, leaving integ within half a band step of centre.
     - See R10 and R3. Integ after the band is chosen again lies at 49-80 over the sweep at every
       corner.
   * - L8 The sensitivity row prints the set level
     - At slow the termination is about 109 ohm, so the pads see 41.8 mVppd where the row prints 40.
     - medium
     - The source is set from the termination's operating point at the corner, and the row prints
       the pads' measured peak-to-peak over the checked bits.
     - Bench sens at slow gives 39.79 mVppd at the pads against 40 with 0 errors, and 24.86 mVppd
       with 0 errors at 25 (``sens_level``, ``sens_errors``, ``sens25_errors``, CI).
   * - L9 Margin maps read error-free everywhere
     - At 250 mVppd or more neither scan axis leaves the eye, so a scan whose codes never reach the
       DAC gives the same map.
     - medium
     - The maps run under stress that puts the edges inside the scan, and a map with no error-free
       or no full-scale point fails.
     - The model's maps at 40 mVppd and 0.4 UIpp of sinusoidal jitter at 151 MHz hold 18 / 20 / 15
       error-free and 34 / 35 / 34 full-scale points of 85, no point lost (CI). The transistor map
       at tt holds 20 and 35 (see R7).
   * - L10 The lane under-loads the outputs
     - The lane loads DQ/EQ with 10 fF and CK133 with 50 fF, where the demux is sized for 20 fF and
       180 fF.
     - medium
     - The lane uses the demux bench's loads, later the flow's.
     - The lane with 20 fF and 180 fF counts 0 errors at every corner (CI).
   * - L11 The contract is not joined to the logic
     - The transistor DQ/EQ never pass through the RTL, so an order or pairing mismatch shows only
       on silicon.
     - high
     - The lane's sampled DQ/EQ words run through the compiled logic in tb/replay.sv with rtl/
       unchanged.
     - ``replay_sync`` = 1 and ``replay_errors`` = 0 over 144 bits, late/early votes 52/52, 44/60
       and 54/50 at tt / slow / fast (CI).
   * - L12 The model's offset feeds the lane
     - The lane loads the os code found on the model, so any model offset other than the lane's own
       plants an offset into the lane.
     - medium
     - The model takes the la's own offset at the corner without mismatch for the lane run. Planted
       offsets stay in the model's trim cases.
     - ``la_os0_mv`` is about 0 at every corner, and the lane's os code is +3 / +1 / +1, within its
       8 mV (CI).
   * - L13 A generated cp bench
     - A 2,451-line deck from a 742-line generator cannot be read by a designer.
     - low
     - benches/pdcp.sp is rewritten by hand as a plain deck with control-language loops, and the
       generator is deleted.
     - The same figures under the same names, equal to the 6th digit at tt (design notes, Detector).

The flow, the drawn detector and the margin scan
------------------------------------------------

These are the findings M1 to M8 of the Design review of the Thurlo plan, section Review of the
logic's flow, the drawn detector and the margin scan. CI is the run on commit 1795a2a, and in rows
M5 to M7 the run on commit c774b32.

.. list-table:: The flow, the drawn detector and the margin scan
   :header-rows: 1
   :widths: 14 24 8 24 30

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run and result
   * - M1 The extracted detector in schematic mode
     - layout/fingers.py drops the pre_layout=0 key, so the kit's schematic mode adds about 44 %
       more overlap capacitance to every drawn-block figure.
     - medium
     - Every finger key goes through the join, and a device whose fingers disagree is an error.
     - tests/test_fingers.py covers a pre_layout=0 input and a disagreeing device that must fail,
       and all 68 joined devices carry pre_layout=0. The lane counts 0 errors at every corner
       with an eye of 0.913 / 0.910 / 0.935 UI (CI). ``pd_tail_ratio`` at slow is 0.826, still
       pending (L2).
   * - M2 The aperture row on a cut-off function
     - The aperture deck's pulses start where the sampling function is still 7.5 % of its peak, and
       with them moved earlier the width at slow is 95.8 ps against the row's 94.12.
     - high
     - The pulse grid grows until both tails are under 2 % of the peak, and a function whose end
       points are not fails.
     - tests/test_aperture.py covers known widths, a cut-off function and garbled input.
       ``pd_aperture`` is 84.19 / 91.70 / 85.00 ps against 94.12 with end points under 1.1 % of the
       peak, and ``ckq_spread`` is 0.317 / 0.447 / 0.340 ps against 2 (CI).
   * - M3 The flow at a frequency no die sees
     - The SDC times CK133 at 210.57 MHz, the fast corner's top, with the slow Liberty, and setup
       misses by 5.08 ns at slow.
     - high
     - Each corner is timed at its own highest CK133 from the vco bench. The gearbox and prbs_chk
       are mended so that the word domain has a full word.
     - Bench flow gives setup +0.414 / +0.142 ns and hold +0.197 / +0.048 ns at slow / fast with no
       violation (CI).
   * - M4 The margin scan's map in flip-flops
     - 1,224 flip-flops behind a 153-way multiplexer give 18,556 placed cells and a 61-minute flow
       against 15.
     - low
     - The scan holds one point until the register port reads it, for at most 5,000 placed cells.
     - 763 flip-flops, bench logic 64 cases with 0 failures, and the model's maps read point by
       point (CI). Open with 8,190 placed cells against 5,000 after three recorded attempts, on the
       pending list as ``flow_cells``.
   * - M5 The logic's bench loops around a stand-in
     - The calibration fault cases run only on a stand-in, so a disagreement with the model in the
       os sign or the vote's latency is never seen.
     - medium
     - Cases in bench logic run the logic inside model/thurlo_model.sv on the committed typical
       parameters, for bring-up and for an offset beyond the DAC's range.
     - ``model_bringup_tt`` is ready at 35.2 us. At +60 and -60 mV the trim ends in FAULT with code
       5 at 44.9 us, os at -63 and +63 and the codes held to 80 us (bench logic, CI).
   * - M6 No reset test and no faults
     - Verilator starts every flip-flop at 0, so a register without a reset reads a clean 0, and the
       reset test and the four faults are neither built nor listed.
     - medium
     - The reset test in Icarus (row ``logic_reset``) and the four faults of the architecture's
       Faults section.
     - tb/reset.sh counts 0 unknown outputs at 39,114 sampled edges (``logic_reset``, CI), and
       tests/test_reset.py shows it counting a register without its reset. The faults prbs31_tap,
       os_dac_crossed, term_half and clock_crossed are caught by ``logic_failures``,
       ``model_trim_locked``, ``return_loss`` and the drawn detector's LVS (CI).
   * - M7 CI's budget
     - The flow and the faults bring CI to about 330-390 CPU minutes, over 160 minutes on a 2-core
       machine against CI's 120.
     - low
     - At most 220 CPU minutes with everything in. The aperture deck's rework (design notes, CI
       time) had cut the run to 115 CPU minutes with the flow in, and the faults add ~17, so no
       further cut was made.
     - With the flow and the four faults, 151 CPU minutes and 1,977 s on 8 cores (CI, /usr/bin/time
       over .ci/run on a clean clone with an empty HOME), within 220 and 45 minutes; 165 and 2,114 s
       in the run of commit 4678def with nothing else running, 192 and 2,302 s in the run of
       c217455, on a slower hour.
   * - M8 The review table and the figures' sources
     - The specification names doc/design_review.rst where the project kept docs/review.md, and the
       datasheet gives no source for a figure.
     - low
     - This table as doc/design_review.rst, and a source column in the results tables.
     - This table. The datasheet's row table and the README's results table give each figure's
       source (model, schematic, or the extracted detector with the schematic blocks around it).

The modes' plan
---------------

These are the findings N1 to N4 of the Design review of the Thurlo plan, section Review of the
modes' plan. Neither mode is built yet, so each finding is open and its test does not exist.

.. list-table:: The modes' plan
   :header-rows: 1
   :widths: 14 24 8 24 30

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run and result
   * - N1 Reference-less capture at two thirds of the rate
     - On PRBS7 at slow the reference-less sweep passes 354.2 MHz, where one edge position votes as
       in lock and the other two cancel, so a threshold just above that bias captures there.
     - high
     - Capture needs a vote imbalance above a third of the transitions plus the noise of the rest,
       and few glitches, and the glitch count confirms lock before READY.
     - Open: reference-less lock is not built, and ``refless_false_locks`` on PRBS7, PRBS31 and
       1010 at every corner does not exist yet.
   * - N2 The centre tap's single-ended return loss
     - With 130 pF on the centre tap and PADN open, PADP sees 24.5 ohm of reactance at 50 MHz,
       12.5 dB at every corner.
     - high
     - At least ~175 pF with the capacitor's spread on top, or a centre-tap driver.
     - Open: the single-ended mode is not built, and ``se_return_loss`` on the term bench does not
       exist yet.
   * - N3 Baseline wander in the single-ended mode
     - With only a capacitor on the centre tap, a 31-bit run takes it to 0.85 of the 40 mV step, and
       the first bit after the run reaches -3.1 mV, inside the trimmed offset.
     - medium
     - A low-impedance centre-tap driver in the mode, and the wander measured as the change of PADP
       less the la's negative input over the run.
     - Open: ``se_errors`` and ``se_wander_mv`` at slow do not exist yet.
   * - N4 The modes' runs in the CI budget
     - A single-ended lane at tt and a false-lock run per band take a two-core host past CI's 120
       minutes.
     - medium
     - The single-ended lane is a make target outside CI until a measured run with it fits, the
       false-lock runs are the ordinary bring-ups, and every new bench counts its CPU time first.
     - Open: neither mode is built. CI's CPU time without them is recorded under N5.

The release candidate
---------------------

These are the findings N5 to N7 of the Design review of the Thurlo plan, section Review of the
release candidate. Its runs are ``.ci/run`` on clean clones with an empty HOME on this project's 8-core
machine, 2026-12-21: one after the other for the first attempt, then two commits at once, each
pinned to four of the eight cores.

.. list-table:: The release candidate
   :header-rows: 1
   :widths: 14 24 8 24 30

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run and result
   * - N5 CI on a two-core host
     - db4c8bf's CI took 344 CPU minutes on one host of the project's kind and 151 on another, so
       a two-core host needs up to ~172 minutes against CI's 120.
     - high
     - CI's CPU time at most 0.6 of db4c8bf's, measured as a ratio of two runs on one machine.
       Attempt 1: the flow keeps Metal2 for pin access, the os_dac_crossed fault is caught on the
       short bench trim (row ``trim_in_range``), the lane stops at the demux's latency and takes
       KLU, and the vco, shifter, demux, pdcp and parameter runs stop simulating what no figure
       reads. Attempt 2: the lane runs as one transient that places its data after its idle part,
       the model is built at -O2, and the parameter, offset, sens, pdcp, shifter, vco and demux
       decks skip failed operating-point attempts, resets, unread vectors and unread run time.
       Attempt 3: the flow skips the reports and the GDS that nothing reads and its second pin
       access, and withholds 90 % of Metal2 from global routing (design notes, CI time).
     - Open after three attempts (``ci_cpu_ratio``). Attempt 1: cdd152e 14,200 against db4c8bf's
       16,188 CPU s, one after the other: 0.877. Attempt 2: e3699fd 3,331 against 4,979 CPU s,
       side by side: 0.669. Attempt 3: e6ac26c 3,242 against 5,138 CPU s, side by side: 0.631,
       both exiting 0. e6ac26c's values.csv equals 5b486a7's but for 18 lane rows and the flow's
       setup, hold and power, each named in the design notes.
   * - N6 Tails in triode at slow
     - pd_tail_ratio 0.826-0.870 and vco_tail_ratio 0.718-0.853 at slow, because every tail mirrors
       VBN at one density whose Vdsat is ~0.31 V at slow.
     - medium
     - A tail at a lower current density from a bias of its own (a second line from bias, or a local
       diode).
     - Met. In pd_ff4, every tail mirrors a local 32u/0.5u diode fed 100 uA from VBN, its drain
       held ~0.1 V below its gate (three attempts: 4 and 8 times the width a current on the
       schematic, then 8 times drawn, 72.1 x 131.2 um). In the vco, every ring and buffer tail
       mirrors a local diode at 8 times the width a current, the buffers at 0.7 mA, with the
       integral mirror raised so that the span stays at or above 8 % (attempt 4). CI run of
       b5176ca: ``pd_tail_ratio`` 1.044 / 0.937 / 1.174 and ``pd_tail_margin`` +196.3 / +101.9 /
       +275.0 mV (0.913 / 0.826 / 0.959 and +59.5 / -88.5 / +190.4 mV in the CI run of e6ac26c),
       ``vco_tail_ratio`` 1.087 / 0.981 / 1.221 and ``vco_tail_margin`` +135.6 / +39.4 / +223.8 mV
       (0.868 / 0.717 / 0.932 and -17.4 / -137.0 / +111.5 mV). Every row of the blocks they move
       is met in that run (``signoff run signoff/pd_ff4.toml``: SIGNOFF PASS). The cost: the
       lane's energy 33.8 -> 36.2 pJ/bit at tt, and the tails carry 1.17-1.22 of their current at
       fast (design notes, Detector and charge pump; Oscillator and integral DAC).
   * - N7 A bench's time-out trips on a loaded host
     - Side by side with 5b486a7, each on four of eight cores, db4c8bf's flow bench did not finish
       in its 40 minutes and thurlo ended SIGNOFF FAIL; 5b486a7's flow took 60 % of the limit.
     - high
     - Each bench's time-out held against a two-core host of the slowest speed seen, with a margin
       of 1.5, and the flow's own time cut with its CPU (attempt 3 of N5: the unread reports, the
       second pin access and a larger Metal2 share withheld from global routing).
     - Met, no time-out changed. The flow bench took 265 s in the side-by-side run of e6ac26c
       (db4c8bf's 637 s in the same pair), and 324 s wall and 354 CPU s pinned to cores 0 and 1
       beside bench lane at slow (281 s), on this machine, 2026-12-21. The slowest host seen ran
       db4c8bf's CI at 4.1 times this machine's CPU time (21,041 against 5,138 CPU s), so the flow
       needs 324 s x 4.1 x 1.5 = 33 of its 40 minutes. The other benches run one thread each, so a
       two-core host gives each its CPU time here x 4.1 x 1.5: lane 28 of 90 minutes, model 12 of
       60, sens 16 of 30, budget 7 of 20, demux 6 and pdcp 8 of 60, logic 5 of 10, trim 2 of 15.
