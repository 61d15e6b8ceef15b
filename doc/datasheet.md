# Thurlo datasheet

Thurlo is a 1.0625 Gb/s NRZ clock-and-data-recovery receiver slice for the electrical side of a
1G Fibre Channel SFP optical module, delivered as IP in IHP SG13G2 1.2 V CMOS (sg13_lv MOS, rppd
and rsil resistors, cap_cmim). It terminates the module post-amplifier's differential signal after
a short flex and board trace, limits it, recovers a half-rate 531.25 MHz clock with a
self-aligned bang-bang detector merged with the 1:2 demultiplexer, and hands the logic 8 data and
8 edge bits at 132.8 MHz; the logic (synthesisable SystemVerilog) forms 16-bit words at
66.40625 MHz, trains the slice from reset (offset, band, integral code, lock, PRBS sync), and
carries a PRBS7/PRBS31 checker and a built-in margin scan. Every figure below names the run that
made it; "CI" is the sign-off run named in the README's Results.

Status: **not signed off.** `signoff run signoff/thurlo.toml` ends SIGNOFF OPEN: every locked row
of the specification is met at every corner where it applies, the logic's OpenROAD flow and its
Icarus reset test among them, and its four planted faults are each caught. The rows not yet met
are the project's own (listed at the end, each with its recorded attempts). The drawn detector's
own sign-off (`signoff run signoff/pd_ff4.toml`) ends SIGNOFF PASS.

The run behind this datasheet: the CI run of commit c774b32, `make test` (`.ci/run`) on a clean
clone with an empty HOME, 2026-12-21: pd_ff4 SIGNOFF PASS; thurlo SIGNOFF OPEN, 75 of 83 row
items met, the other 8 on the pending list (the flow's cell count, the lane's dither and pull-in
ratio, the charge pump at 0.8 V, the oscillator's and the detector's tails at slow), the four
faults caught; exit 0, 1,977 s, 151 CPU minutes. Every figure of that run equals the CI runs of
commits 4678def, c217455 and 1795a2a (their values.csv compared row by row; 1795a2a had no reset
test and 64 logic cases), so a section that names 1795a2a gives the same figures.

## Using the slice

You bias the slice with 100 uA into IREF, give the logic the 66.40625 MHz reference and release
rst_n. The logic then trains the slice by itself: it finds the band and the integral code, locks,
trims the offset on live data, syncs its PRBS checker, and raises ready (35.2 / 34.1 / 33.0 us at tt /
slow / fast in the model). You read STATUS for the state and any fault code, the error and bit
counters for the link's quality (CTRL hold makes them read one instant), and while ready you can
run the margin scan. Under CTRL force you set the codes yourself.

The logic runs on three clocks. CK133 feeds only the gearbox, which makes the word clock
wck = CK133 / 2. refclk feeds the frequency window detector's reference counter and the watchdog.
Everything else runs on wck.

If the word clock stops, the word domain's time-outs cannot fire. The watchdog, on refclk, then
holds the word domain in reset: the codes sit at their start values (band 0, integ 64, os 0,
shift 8), and bring-up starts again once the word clock runs. STATUS[13] tells you that this has
happened since the last power-on reset.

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
             --> DQ[7:0] EQ[7:0] CK133 (CMOS, 132.8125 MHz) --> logic (rtl/thurlo_logic.sv)
        logic --> os (S, M5..M0), band[4:0], integ[6:0], shift[4:0]; refclk 66.40625 MHz
```

## Operating conditions

| | min | typ | max |
|---|---|---|---|
| supply VDD | 1.14 V | 1.2 V | 1.26 V |
| junction temperature | -40 C | 27 C | 105 C |
| data rate | | 1.0625 Gb/s NRZ (UI 941.18 ps) | |
| bias reference into IREF (from the bench or the module) | | 100 uA | |
| bench reference refclk | | 66.40625 MHz | +-100 ppm (the flow's constraint) |
| input | differential, AC-coupled on the board, 100 ohm | | |

Corners of every table: tt (typical MOS, 1.2 V, 27 C), slow (ss MOS, wcs resistors, capacitors
and HBTs, 1.14 V, 105 C), fast (ff, bcs, 1.26 V, -40 C); crossed corners where a row names them.

## Pins

The analog slice (spice/thurlo_rx.sp, the parent of the leaf blocks):

| pin | direction | what |
|---|---|---|
| PADP, PADN | in | the differential line input; 50 ohm a side to an internal common mode (term), 200 fF of pad and ESD a side |
| IREF | in | 100 uA bias reference |
| S, M5..M0 | in (CMOS) | offset DAC code: sign S (1 = negative), magnitude M5..M0; acts as c x LSB added to the input (LSB ~0.72 mV at tt, +-46 mV) |
| BD4..BD0 | in (CMOS) | oscillator band, 0..31 (higher is faster), ~2 % steps |
| B6..B0 | in (CMOS) | integral code (idac), 0..127, higher is faster; span ~8.6 % of f at tt |
| SH4..SH0 | in (CMOS) | data-clock shift, 0..16; 8 centres the data clocks 90 degrees from the edge clocks; one step is the corner's measured step (29 ps at tt) |
| DQ7..DQ0, EQ7..EQ0 | out (CMOS) | data and edge samples, 8 each a CK133 period: DQ0 the earliest bit, DQ[2j] from D0 and DQ[2j+1] from D180, EQ[k] the edge sample between DQ[k] and DQ[k+1]; a 1 means PADP > PADN; they change on CK133 falling and are captured on its rising edge (the demux-to-logic contract) |
| CK133 | out (CMOS) | 132.8125 MHz at lock (CKI / 4) |
| VDD, VSS | supply | 1.2 V, ground |

The logic (rtl/thurlo_logic.sv): rst_n (asynchronous power-on reset), refclk, ck133, dq[7:0],
eq[7:0] in; the register port reg_wr, reg_addr[5:0], reg_wdata[15:0] in and reg_rdata[15:0] out
(one access a word, on the word clock wck); the codes os_s, os_m[5:0], band[4:0], integ[6:0],
shift[4:0] out to the slice; wck (CK133 / 2), rx_data[15:0], rx_edge[15:0] (bit 0 earliest), ready,
fault, fault_code[3:0], state[3:0] out.

## Modes

- **Bring-up (default after reset or CTRL restart).** The sequencer (rtl/sequencer.sv) runs band
  search from band 0 against the reference (64-, 256- and 512-cycle frequency windows), fine
  frequency (integ from two counts), lock (integral loop on), a band chosen again so that integ
  sits near its centre, offset trim on live data (edge statistics; idle-input fallback), PRBS
  sync, then READY, where it keeps watching the frequency and integ's distance from its rails and
  re-acquires if either leaves its window. Every state has a time-out and three retries, then
  FAULT with a code (1 band, 2 fine, 3 lock, 4 re-band, 5 trim, 6 sync).
- **Forced codes (CTRL force).** The sequencer holds; band, integ, os and shift come from FCODE and
  FOS; with force_loop the integral loop runs from the forced integ.
- **PRBS checker.** PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1), self-synchronising, sync
  declared only after 48 correct bits holding 16 transitions; error and bit counters and late and
  early vote counters (0x10..0x17), which CTRL hold stops so that you read one instant.
- **Margin scan (SCAN_CTRL start).** Steps the data clocks' shift and the offset DAC's code over a
  grid of up to 17 x 9 points and counts the errors of each point against the held checker
  reference: S settle and D counted words at the point, then a settle and a check word at the
  centre codes. A point is full scale where the checker is out of sync or the received transitions
  are fewer than half the pattern's, and full scale and lost where the check word shows the clock
  slipped. The integral loop is frozen while the scan drives the codes. The logic holds one point
  in SCAN_DATA until you release it by writing SCAN_DATA, so the map lives in your host. If you
  read slower than a point takes, the scan waits at the centre codes with the integral loop
  running.
- Not built: the single-ended input mode and reference-less lock (the specification: "follow
  later").

## Bring-up states

STATUS[3:0] gives the state. The word clock runs at 66.40625 MHz in lock, 15.06 ns a word.

| state | name | what it does | ends in failure when |
|---|---|---|---|
| 0 | RESET | One word after reset or a restart, with the start codes: band 0, integ 64, os 0, shift 8. | |
| 1 | BAND | Steps the band up from band 0 at integ 64 on 64-cycle counts, by a step that lands at or below the target band. | band 31 counts more than 3 below 64 |
| 2 | BRACKET | Compares the two bands around the target on 256-cycle counts and keeps the nearer, walking a band at a time while both lie on one side. | more than 4 walks |
| 3 | FINE | Counts 256 cycles at integ 0 and at integ 127 and sets integ between them. S, the band step in integ codes, starts at 2 % of that slope. | integ does not move the frequency |
| 4 | CHECK | Counts 512 cycles and corrects integ until the count is within 2 of 512. | more than 3 corrections |
| 5 | LOCK | Runs the integral loop until, over a 64-word block, integ moves 2 codes at most and late minus early votes stay within 64. | integ at 1 or 126, or 1,024 words |
| 6 | REBAND | While integ lies more than S / 2 from 64, moves the band a step towards integ's side and integ by S the other way, and keeps the move if integ then sits nearer 64. | more than 2 moves, no band left, integ at 1 or 126, or 256 words a move |
| 7 | TRIM | Trims the os code on live data by successive approximation (steps of 32 down to 1), each decision on 32 words after 4 settling words. | the code ends at -63 or 63 |
| 8 | SYNC | Lets the PRBS checker hunt afresh, its error and bit counters cleared. | no sync within 512 words |
| 9 | READY | Raises ready. A lost sync returns to SYNC. | |
| 10 | FAULT | Raises fault with the fault code and holds the codes, until reset or a CTRL restart. | |
| 11 | FORCED | Holds under CTRL force. Clearing force restarts bring-up. | |

Every frequency measurement, including the wait for one still running, times out after 2,047
words (30.8 us at lock). A failure retries its state up to three times (LOCK retries from FINE, REBAND
from BAND), then the sequencer enters FAULT. RETRY shows the retries used and clears in READY.

| fault code | state that ran out of retries |
|---|---|
| 1 | BAND or BRACKET |
| 2 | FINE or CHECK |
| 3 | LOCK |
| 4 | REBAND |
| 5 | TRIM |
| 6 | SYNC |

In SYNC and READY the sequencer keeps measuring 256-cycle windows. A count outside 252 to 260
(+-1.6 %), or integ within 3 codes of a rail, restarts bring-up at BAND, and SEQ[7:0] counts the
re-acquisition.

## Running the margin scan

You can run a scan while ready is 1, or under CTRL force.

1. Write SCAN_OS and SCAN_SH with the range, then SCAN_CTRL with S, D and bit 0 set. The scan
   starts one word after the write. If ready is 0 and force is off, it sets aborted instead.
2. At the start the scan takes the os and shift codes driven then as the centre codes: the
   trimmed os code and shift 8, or FOS under force.
3. It steps shift from the first to the last and, within each shift, j from j_first to j_last.
   A point's os code is os0 + j x step, held within -63 to 63. The index of a point is
   (shift - first) x (j_last - j_first + 1) + (j - j_first), which is also the order in which the
   scan hands the points over. A grid holds 153 points at most.
4. A point takes S + D + 2 words: its own codes for S + D words, then the centre codes for a
   settle word and a check word. The count lags the codes by a word, and one more word at the
   centre codes follows the last point. A scan without waits thus takes
   points x (S + D + 2) + 1 words.
5. Read a map this way: read SCAN_DATA until bit 9 is set, read SCAN_POINT, then write SCAN_DATA
   to release the point. The map is complete when SCAN_CTRL bit 0 reads 0 and SCAN_DATA bit 9
   reads 0 after it.

| outcome of a point | SCAN_DATA |
|---|---|
| the checker in sync in every word, enough transitions | errors over the D counted words, up to 255 |
| the checker out of sync in a word, or fewer received transitions than half the pattern's | 16 x D, flagged |
| the check word, in sync, holds more than 4 errors of 16 (the recovered clock slipped) | 16 x D, flagged and lost |

While the scan drives the codes it freezes the integral loop and keeps the checker's sync. If you
release a point later than the next point's check word, the scan waits at the centre codes with
the checker's sync held. From the fourth word of a wait the integral loop runs again. After the
release the scan takes the next point afresh, so a slow host costs time but never changes the map.

After a lost point the checker hunts at the centre codes for up to 16 words, and then the next
point follows afresh. If sync does not return, the scan hands over the remaining points as full
scale and flagged, one for each release, and ends with aborted set.

The scan ends with aborted set when ready falls while force is off, or on a CTRL restart. Its codes
then return to their sources. A new start discards a point still held. SCAN_LOST counts the lost
points since the start.

## Registers

You reach the registers through reg_wr, reg_addr[5:0], reg_wdata[15:0] and reg_rdata[15:0], one
access a word on the word clock wck. A write takes effect on the wck rising edge that samples
reg_wr. reg_rdata shows the register at reg_addr from flip-flops, with no extra delay. The
registers are 16 bits wide. Addresses not listed read 0, and 0x26 to 0x2F are reserved for the
margin scan.

| address | name | access | reset |
|---|---|---|---|
| 0x00 | CTRL | read and write | 0x0000 |
| 0x01 | FCODE | read and write | band 0, integ 64 |
| 0x02 | FOS | read and write | os 0, shift 8 |
| 0x03 | GAIN | read and write | 11 |
| 0x04 | FWD | read and write (start under force only) | 0 |
| 0x08 | STATUS | read only | |
| 0x09 | CODES | read only | |
| 0x0A | CODES2 | read only | |
| 0x0B | SEQ | read only | 0 |
| 0x0C | RETRY | read only | 0 |
| 0x10 to 0x17 | ERR, BITS, LATE, EARLY | read only | 0 |
| 0x20 | SCAN_CTRL | read and write | S 1, D 2 |
| 0x21 | SCAN_OS | read and write | j -2..2, step 16 |
| 0x22 | SCAN_SH | read and write | shifts 0..16 |
| 0x23 | SCAN_POINT | read only | 0 |
| 0x24 | SCAN_DATA | read; a write releases the held point | 0 |
| 0x25 | SCAN_LOST | read only | 0 |

**CTRL (0x00)**

| bits | name | what |
|---|---|---|
| 0 | restart | Write 1 to restart bring-up from RESET. It also ends a margin scan. Reads 0. |
| 1 | pattern | 0 selects PRBS7, 1 selects PRBS31. A change makes the checker hunt again. |
| 2 | force | Holds the sequencer in FORCED. band, integ, os and shift then come from FCODE and FOS. Clearing it restarts bring-up. |
| 3 | force_loop | With force, the integral loop runs. Its accumulator is loaded with FCODE's integ when force rises or when you write FCODE. |
| 4 | cnt_clear | Write 1 to clear the PRBS error and bit counters and the vote counters. Reads 0. |
| 5 | hold | While 1, the four counters keep their counts, from the edge that takes the write on, so that 0x10 to 0x17 read one instant. |
| 11:8 | slip | The gearbox's bit slip, 0 to 15. Each step takes the word one bit earlier. |

**FCODE (0x01) and FOS (0x02)**: the forced codes, used under CTRL force.

| register | bits | what |
|---|---|---|
| FCODE | 4:0 | forced band, 0 to 31 |
| FCODE | 14:8 | forced integ, 0 to 127 |
| FOS | 7:0 | forced os code, two's complement, -63 to 63. A value beyond that is stored as -63 or 63. |
| FOS | 12:8 | forced shift, 0 to 16. A larger value is stored as 16. |

**GAIN (0x03)**: bits 3:0 set the integral gain. The accumulator moves 2^gain a vote, and a code
is 2^16, so the reset value 11 moves integ by 1/32 of a code a vote.

**FWD (0x04)**: a frequency measurement of your own under CTRL force.

| bits | write | read |
|---|---|---|
| 1:0 | window: 0 is 64, 1 is 256, 2 is 512 reference cycles | |
| 10:0 | | the last count of any measurement, the sequencer's too |
| 14 | | busy: a measurement runs |
| 15 | 1 starts a measurement (under force only); it starts once the detector is free | done: the measurement that you started has its count |

A count c over a window of N reference cycles means that the half-rate clock runs at 531.25 MHz x
c / N. The count is exact to +-2: one count for the window's phase against wck and one for the
synchroniser.

**STATUS (0x08)**

| bits | what |
|---|---|
| 3:0 | the sequencer's state (see Bring-up states) |
| 7:4 | the fault code |
| 8 | ready |
| 9 | fault |
| 10 | the PRBS checker is in sync |
| 11 | CTRL force is on |
| 12 | the last trim used the idle-input fallback |
| 13 | the watchdog has held the word domain since the last power-on reset |

**CODES (0x09), CODES2 (0x0A), SEQ (0x0B) and RETRY (0x0C)**

| register | bits | what |
|---|---|---|
| CODES | 4:0 | band, as driven to the slice |
| CODES | 14:8 | integ, as driven |
| CODES2 | 7:0 | os code, two's complement, as driven |
| CODES2 | 12:8 | shift, as driven |
| SEQ | 7:0 | re-acquisitions from READY, stopping at 255 |
| SEQ | 15:8 | S, the band step in integ codes |
| RETRY | 1:0, 3:2, 5:4, 7:6, 9:8, 11:10 | retries used since the last READY by BAND, FINE, LOCK, REBAND, TRIM and SYNC |

**Counters (0x10 to 0x17)**: each is 32 bits, low half at the even address.

| address | what |
|---|---|
| 0x10, 0x11 | PRBS errors while in sync |
| 0x12, 0x13 | PRBS bits compared while in sync |
| 0x14, 0x15 | late votes |
| 0x16, 0x17 | early votes |

CTRL hold stops all four, and CTRL cnt_clear clears them. The sequencer also clears the error and
bit counters when it starts SYNC after the trim or retries SYNC. A counter that has passed 2^32 - 1 reads 2^32 - 1 until it is
cleared.

**SCAN_CTRL (0x20)**

| bits | write | read |
|---|---|---|
| 0 | 1 starts a scan | busy: from the start's write to the last point handed over |
| 3:1 | S, the settle words of a point, 0 to 7 | S |
| 7:4 | D, the counted words of a point, 1 to 15 (0 acts as 1) | D |
| 12 | | cut: the range scanned is not the one written |
| 13 | | aborted |
| 14 | | done |
| 15 | | the PRBS checker was in sync at the start |

**SCAN_OS (0x21), SCAN_SH (0x22), SCAN_POINT (0x23), SCAN_DATA (0x24), SCAN_LOST (0x25)**

| register | bits | what |
|---|---|---|
| SCAN_OS | 3:0 | j_first, two's complement; the scan takes -4 to 4 and clamps larger magnitudes |
| SCAN_OS | 7:4 | j_last, the same way |
| SCAN_OS | 13:8 | the os step, 0 to 63 |
| SCAN_SH | 4:0 | the first shift, 0 to 16; the scan takes a larger value as 16 |
| SCAN_SH | 12:8 | the last shift, the same way |
| SCAN_POINT | 7:0 | the held point's index |
| SCAN_DATA | 7:0 | the held point's count: its errors up to 255, or full scale, 16 x D, when flagged |
| SCAN_DATA | 8 | flagged: full scale |
| SCAN_DATA | 9 | held: a point waits to be read |
| SCAN_DATA | 10 | lost: the recovered clock slipped at this point |
| SCAN_LOST | 7:0 | lost points since the last start |

SCAN_OS and SCAN_SH read back as written; the clamps act when the scan starts. While a scan runs
the logic ignores writes to 0x20, 0x21 and 0x22, a start among them. Any write to SCAN_DATA
releases the held point.

## Rows at every corner

<!-- rows: begin -->
Every row of signoff/thurlo.toml and its locked limits, as judged in the CI run of commit c774b32 (`.ci/run` on a clean clone, empty HOME, 2026-12-21) (written by doc/datasheet_rows.py from that run's spec/values.csv). Bold: outside its limit (each such row stands on the pending list). Stretch rows gate nothing.

| row | kind | limit | tt | slow | fast | crossed corners | source | pending |
|---|---|---|---|---|---|---|---|---|
| lane_errors: PRBS7 through the channel, 127 bits after 64 settling bits, transistors with the extracted detector | locked | <= 0 errors | 0 | 0 | 0 |  | extracted pd_ff4, other blocks schematic |  |
| lane_errors_tt: PRBS7 through the channel at the typical corner, 127 bits after 64 settling bits, every block of the data path on transistors | locked | <= 0 errors | 0 |  |  |  | extracted pd_ff4, other blocks schematic |  |
| lane_bits: bits compared in the lane run after settling | locked | >= 127 bits | 127 | 127 | 127 |  | extracted pd_ff4, other blocks schematic |  |
| sens_errors: amplifier-and-detector bench, 127 bits of PRBS7 at the pad; the worst untrimmed offset planted at the amplifier input, then trimmed | locked | <= 0 errors |  | 0 |  |  | extracted pd_ff4, other blocks schematic |  |
| sens_bits | locked | >= 127 bits |  | 127 |  |  | extracted pd_ff4, other blocks schematic |  |
| sens_level: the differential peak-to-peak level at the pad that the bench applied | locked | <= 40 mVppd |  | 39.78 |  |  | extracted pd_ff4, other blocks schematic |  |
| offset_trimmed: magnitude of the input-referred offset after trim, block mismatch run, every sample | locked | <= 8 mV | 0.7624 (worst of 30) | 0.7136 (worst of 30) | 0.8197 (worst of 30) |  | schematic |  |
| eye_width: at the amplifier output, lane run | locked | >= 0.55 UI |  | 0.9103 |  |  | extracted pd_ff4, other blocks schematic |  |
| return_loss: differential, worst point from 50 MHz to 1.1 GHz, untrimmed | locked | >= 14 dB | 29.01 | 24.22 | 24.27 |  | schematic |  |
| band_low: lower end of the continuous range that the bands cover together around 531.25 MHz, with clock loads | locked | <= 515 MHz | 384.5 | 327.2 | 471.8 |  | schematic |  |
| band_high: upper end of the same range | locked | >= 550 MHz | 696 | 588.7 | 842.3 |  | schematic |  |
| jtol: sinusoidal jitter at 10 MHz, model, error-rate estimate 1e-12 with 0.01 UI rms random jitter | locked | >= 0.3 UIpp | 0.65 | 0.55 | 0.65 |  | model, parameters from schematic blocks and extracted pd_ff4 |  |
| energy: whole lane from the 1.2 V supply, oscillator and clock buffers included | locked | <= 60 pJ/bit | 33.79 |  |  |  | extracted pd_ff4, other blocks schematic |  |
| model_width: model eye width over transistor eye width at the amplifier output | locked | 0.8 to 1.2 | 1.027 | 1.032 | 1.009 |  | model over the transistor lane (extracted pd_ff4) |  |
| model_height: model eye height over transistor eye height at the amplifier output | locked | 0.8 to 1.2 | 0.9658 | 0.9877 | 0.9487 |  | model over the transistor lane (extracted pd_ff4) |  |
| bring_up: reset, offset calibration, band search, lock and PRBS sync complete in the model at this corner | locked | >= 1 | 1 | 1 | 1 |  | model, parameters from schematic blocks and extracted pd_ff4 |  |
| model_assertions: assertions of the real-number models and the logic during bring-up and jitter tolerance | locked | <= 0 failures | 0 | 0 | 0 |  | model, parameters from schematic blocks and extracted pd_ff4 |  |
| logic_failures | locked | <= 0 cases | 0 |  |  |  | RTL (Verilator, Icarus) |  |
| logic_cases | locked | >= 12 cases | 68 |  |  |  | RTL (Verilator, Icarus) |  |
| logic_reset: Icarus reset test: outputs of the logic that are unknown (X or Z) at any sampled clock edge during and after reset, every input driven | locked | <= 0 outputs | 0 |  |  |  | RTL (Verilator, Icarus) |  |
| flow_setup | locked | >= 0 ns | 0.1419 |  |  |  | routed netlist (OpenROAD) |  |
| flow_hold | locked | >= 0 ns | 0.0483 |  |  |  | routed netlist (OpenROAD) |  |
| flow_violations | locked | <= 0 violations | 0 |  |  |  | routed netlist (OpenROAD) |  |
| sens25_errors: the same bench at 25 mVppd | locked, stretch | <= 0 errors |  | 0 |  |  | extracted pd_ff4, other blocks schematic |  |
| sens_budget: 14 times the input-referred noise from .noise | locked, stretch | <= 25 mVppd | 0.999 | 1.131 | 0.8388 |  | analysis of schematic .noise and extracted pd_ff4's aperture |  |
| lock_time: reset to lock in the model | locked, stretch | <= 40 us | 35.25 | 34.12 | 32.99 |  | model, parameters from schematic blocks and extracted pd_ff4 |  |
| offset_untrimmed: magnitude of the input-referred offset before trim; printed, not bounded | locked, stretch | printed | 7.231 (worst of 30) | 8.42 (worst of 30) | 6.393 (worst of 30) |  | schematic |  |
| lane_freq_error: free-running half-rate clock against 531.25 MHz at the codes found, before the data (review R5) | own | -0.2 to 0.2 % | 0.06585 | 0.07207 | -0.111 |  | extracted pd_ff4, other blocks schematic |  |
| lane_pullin: bit at which the loop has pulled in from a start 0.5 UI from lock (review R5) | own | <= 55 bits | 37 | 41 | 37 |  | extracted pd_ff4, other blocks schematic |  |
| model_scan_error_free: points of the model's margin map (17 shifts x 5 thresholds, 32 bits each, under the map's stress) with no error (L9) | own | >= 1 points | 21 | 21 | 17 |  | model, parameters from schematic blocks and extracted pd_ff4 |  |
| model_scan_full_scale: points of the same map at full scale: too few transitions or no sync (L9; the second review, case 4) | own | >= 1 points | 36 | 35 | 36 |  | model, parameters from schematic blocks and extracted pd_ff4 |  |
| offset_trim_range: the logic's idle-input search ends inside the DAC's range (not at +-63 with every decision one way), every sample (review R2) | own | >= 1 | 1 (worst of 30) | 1 (worst of 30) | 1 (worst of 30) |  | schematic |  |
| offset_untrimmed_planted: untrimmed input-referred offset, every sample, no larger than the 20 mV that the sens bench plants at the la input, both signs (the architecture, Benches; review R2) | own | <= 20 mV | 7.231 (worst of 30) | 8.42 (worst of 30) | 6.393 (worst of 30) |  | schematic |  |
| sens_trim_range: in the sens bench, the logic's idle-input search ends inside the DAC's range for both signs of the planted offset (review R2) | own | >= 1 |  | 1 |  |  | extracted pd_ff4, other blocks schematic |  |
| logic_lint: Verilator --lint-only -Wall warnings on rtl/ | own | <= 0 warnings | 0 |  |  |  | RTL (Verilator, Icarus) |  |
| logic_latches: latch cells, inferred latches or logic loops in the Yosys (read_slang) synthesis of rtl/ | own | <= 0 latches | 0 |  |  |  | RTL (Verilator, Icarus) |  |
| lane_pullin_ratio: the model's pull-in from the lane's start over the transistor lane's (review R11, L5) | own | 0.8 to 1.2 | **1.243** | **1.341** | **1.243** |  | model over the transistor lane (extracted pd_ff4) | yes |
| lane_quadrature: CKQ' against CKI' where the latches see them, minus 90 degrees, over the checked bits (review L3; architecture, Budgets) | own | -0.03 to 0.03 UI | 0.0003593 | -5.167e-05 | 0.0006847 |  | extracted pd_ff4, other blocks schematic |  |
| lane_dither: the recovered clock's crossings at the latches against their own straight-line fit over the checked bits (architecture, Budgets) | own | <= 0.08 UIpp | **0.133** | **0.11** | **0.1481** |  | extracted pd_ff4, other blocks schematic | yes |
| lane_replay_sync: the lane's sampled DQ/EQ through the compiled logic: PRBS7 sync (review L11) | own | >= 1 | 1 | 1 | 1 |  | the transistor lane's words (extracted pd_ff4) through the RTL |  |
| lane_replay_errors: the same: the logic's checker counts no error (review L11) | own | <= 0 errors | 0 | 0 | 0 |  | the transistor lane's words (extracted pd_ff4) through the RTL |  |
| lane_model_assertions: assertions of the model and the logic in the lane bench's bring-up and twin run | own | <= 0 failures | 0 | 0 | 0 |  | model, parameters from schematic blocks and extracted pd_ff4 |  |
| model_search_locked: bring-up with the oscillator's centre swept +-2 % (two band steps) in 0.25 % steps: every case locks (review R3) | own | >= 1 | 1 | 1 | 1 |  | model, parameters from schematic blocks and extracted pd_ff4 |  |
| model_search_lock_time: the same sweep: the slowest reset to lock (review R3) | own | <= 40 us | 37.17 | 36.1 | 36.01 |  | model, parameters from schematic blocks and extracted pd_ff4 |  |
| model_search_integ_low: the same sweep: integ after the band is chosen again stays a quarter of the span clear of its low rail (review R3, L7) | own | >= 32 | 56 | 51 | 60 |  | model, parameters from schematic blocks and extracted pd_ff4 |  |
| model_search_integ_high: the same, from the high rail (review R3, L7) | own | <= 95 | 78 | 82 | 79 |  | model, parameters from schematic blocks and extracted pd_ff4 |  |
| model_trim_locked: bring-up with +-15 mV planted at the la input, at the full eye and at 40 mVppd at the pad: every case locks (review R2) | own | >= 1 | 1 | 1 | 1 |  | model, parameters from schematic blocks and extracted pd_ff4 |  |
| model_trim_residual: the same cases: the largest input-referred offset left after the logic's trim on live data (review R2; architecture, Budgets) | own | <= 8 mV | 1.606 | 1.249 | 1.358 |  | model, parameters from schematic blocks and extracted pd_ff4 |  |
| model_ramp_locked: locked at -40 C from the worst landing of the band-search sweep, the junction ramped to 105 C: ready throughout (review R10, L7) | own | >= 1 | 1 | 1 | 1 |  | model, parameters from schematic blocks and extracted pd_ff4 |  |
| model_ramp_errors: the same ramp: PRBS errors counted by the logic (review R10) | own | <= 0 errors | 0 | 0 | 0 |  | model, parameters from schematic blocks and extracted pd_ff4 |  |
| model_stall: the oscillator stopped for 1 us after lock: the word-clock watchdog restarts bring-up and the model locks again (review R9) | own | >= 1 | 1 | 1 | 1 |  | model, parameters from schematic blocks and extracted pd_ff4 |  |
| la_gain_tt: small-signal gain of the three stages (architecture, Budgets: >= 30 dB) | own | >= 30 dB | 32.47 |  |  |  | schematic |  |
| la_gain: small-signal gain of the three stages at every corner (architecture, Budgets: >= 27 dB at slow) | own | >= 27 dB | 32.47 | 31.88 | 33.12 |  | schematic |  |
| la_gain_fast_hot: small-signal gain of the three stages, fast and hot at the low supply (the crossed corners) | own | >= 27 dB |  |  |  | fast temp=105 vdd=1.14: 27.33 | schematic |  |
| la_bandwidth: bandwidth of the three stages (architecture, Blocks and ports) | own | >= 750 MHz | 875.9 | 917.5 | 800.2 |  | schematic |  |
| la_saturation: every current-carrying device of la and os_dac saturated at os -63, 0, +63 (review R2) | own | >= 1 | 1 | 1 | 1 |  | schematic |  |
| cp_steering: worst steering error of a charge-pump cell over the 16 input cases at pd_ff4's output levels (review R6) | own | <= 10 % | 2.764 | 5.644 | 0.4965 |  | extracted pd_ff4, other blocks schematic |  |
| cp_saturation: every charge-pump cell device saturated in every input case, PP/PN at 0.9 V (review R6) | own | >= 1 | 1 | 1 | 1 |  | extracted pd_ff4, other blocks schematic |  |
| cp_saturation_08: the same with PP/PN at 0.8 V, the contract's floor (review R6) | own | >= 1 | 1 | 1 | **0** |  | extracted pd_ff4, other blocks schematic | yes |
| pd_tail_ratio: least mean current over its mirror's current of pd_ff4's twelve tails (clock buffers, masters, slaves) over 127 bits of PRBS7 at lock, from the loads' currents on the extracted netlist (review L2) | own | >= 0.9 | 0.9133 | **0.8263** | 0.9592 |  | extracted pd_ff4, other blocks schematic | yes |
| pd_tail_margin: least mean Vds - Vdsat of those tails over the same bits, Vdsat = max(VBN - Vth, 0)/n from a reference mirror device (the extracted netlist keeps nets, not devices), the la bench's 20 mV check (review L2) | own | >= 20 mV | 59.46 | **-88.55** | 190.4 |  | extracted pd_ff4, other blocks schematic | yes |
| pd_aperture: equivalent rectangular width (area over peak) of FF0's sampling function, the drawn detector, the model's parameter: the architecture's latch aperture budget of 0.10 UI (Budgets) | own | <= 94.12 ps | 84.19 | 91.7 | 85 |  | extracted pd_ff4 |  |
| demux_order_c0: order, D/E pairing and polarity of DQ/EQ at shift code 0 (review R1) | own | >= 1 | 1 | 1 | 1 |  | schematic |  |
| demux_order_c8: order, D/E pairing and polarity of DQ/EQ at shift code 8 (review R1) | own | >= 1 | 1 | 1 | 1 |  | schematic |  |
| demux_order_c16: order, D/E pairing and polarity of DQ/EQ at shift code 16 (review R1) | own | >= 1 | 1 | 1 | 1 |  | schematic |  |
| demux_starts: divider start phases seen, each giving a correct word: the dividers start from any state (review R9) | own | >= 4 | 4 | 4 | 4 |  | schematic |  |
| demux_droop: worst distance of a held DQ/EQ from its rail from the capture edge to the next launch, 4 fF from CK133 into each output, 531.25 MHz; under 10 % of the lowest supply, a clean CMOS level for the logic (review L1) | own | <= 100 mV | 30.1 | 27.7 | 31.45 |  | schematic |  |
| demux_droop_long: the same at the longest period the band search can select (band 0, integ 0 at ss, 1.26 V: 311.9 MHz) (review L1) | own | <= 100 mV | 29.99 | 27.15 | 30.64 |  | schematic |  |
| demux_droop_short: the same at the shortest period (band 31, integ 127 at ff, 1.14 V, 105 C: 853.1 MHz) (review L1) | own | <= 100 mV | 28.25 | 26.38 | 30.43 |  | schematic |  |
| demux_order_long: order, pairing and polarity of DQ/EQ at 311.9 MHz, code 8: the block's dynamic latches hold for the longest period (review L1) | own | >= 1 | 1 | 1 | 1 |  | schematic |  |
| demux_order_short: order, pairing and polarity of DQ/EQ at 853.1 MHz, code 8: the dividers and latches at the highest frequency the search can select (second review, case 3) | own | >= 1 | 1 | 1 | 1 |  | schematic |  |
| demux_droop_fast_hot: held DQ/EQ droop at 531.25 MHz, fast and hot | own | <= 100 mV |  |  |  | fast temp=105: 30.75 | schematic |  |
| demux_droop_long_fast_hot: held DQ/EQ droop at the longest period, fast and hot | own | <= 100 mV |  |  |  | fast temp=105: 30.75 | schematic |  |
| demux_order_long_fast_hot: order at the longest period, fast and hot: the dynamic latches inside the block hold longest there | own | >= 1 |  |  |  | fast temp=105: 1 | schematic |  |
| demux_order_short_fast_hot: order at the shortest period, fast and hot | own | >= 1 |  |  |  | fast temp=105: 1 | schematic |  |
| demux_order_top_fast: order, pairing and polarity of DQ/EQ with the shortest run at 853.1 MHz, code 8: the dividers at the band search's top (second review, case 3) | own | >= 1 |  |  |  | fast temp=105 tshort=1.1722e-09 vdd=1.14: 1 | schematic |  |
| demux_starts_slow_cold: divider start phases seen, slow and cold: every run of the bench (all codes, starts and periods) simulates there | own | >= 4 |  |  |  | slow temp=-40: 4 | schematic |  |
| c2c_duty: clock converter duty at 531.25 MHz (architecture, Blocks and ports) | own | 45 to 55 % | 49.65 | 48.68 | 50.55 |  | schematic |  |
| c2c_duty_900: the same at 900 MHz, above the highest band a search can select (second review, case 3) | own | 45 to 55 % | 50.12 | 48.76 | 51.28 |  | schematic |  |
| vco_start: worst start from the DC point on the kick, every band at integ 0 and 127 (review R9); the lane idles 24 ns | own | <= 20 ns | 2.034 | 2.417 | 1.674 |  | schematic |  |
| vco_tail_ratio: least mean current over its mirror's current of the ring's and output buffers' tails over 10 cycles, band nearest 531.25 MHz, integ 64 (review L2) | own | >= 0.9 | **0.8679** | **0.7175** | 0.932 |  | schematic | yes |
| vco_tail_margin: least mean Vds - Vdsat (PSP's vdss) of those tails over the same cycles, the la bench's 20 mV check (review L2) | own | >= 20 mV | **-17.44** | **-137** | 111.5 |  | schematic | yes |
| shifter_tail_ratio: least mean current over its mirror's current of the shifter's five stage tails over a clock period at code 8 (review L2) | own | >= 0.9 | 0.9566 | 0.91 | 0.9963 |  | schematic |  |
| shifter_tail_margin: least mean Vds - Vdsat (PSP's vdss) of those tails over the same period, the la bench's 20 mV check (review L2) | own | >= 20 mV | 156.1 | 26 | 271.2 |  | schematic |  |
| channel_loss: differential insertion loss at 531.25 MHz of the fitted ladder in ngspice (specification: 4 dB) | own | 3.9 to 4.1 dB | 4.028 |  |  |  | channel fit (RLGC ladder) |  |
| channel_pulse: ngspice pulse response against an FFT of the Touchstone S21, as % of the peak | own | <= 5 % | 0.5639 |  |  |  | channel fit (RLGC ladder) |  |
| flow_cells: standard cells placed, fill aside (design review M4) | own | <= 5000 cells | **8190** |  |  |  | routed netlist (OpenROAD) | yes |
| flow_power: the logic's power at typical with the activity of the model's locked run at tt (PRBS7) replayed on the routed netlist; printed, not bounded | own, stretch | printed | 7.84 |  |  |  | routed netlist (OpenROAD) |  |
<!-- rows: end -->

## Power

The whole lane from the 1.2 V supply over the 127 checked bits (the CI run of commit 1795a2a, bench lane): 35.9 mW at
tt, **33.8 pJ/bit** against the 60 pJ/bit row (31.4 mW and 39.7 mW at slow and fast: 29.6 and
37.4 pJ/bit). The oscillator, its buffers, the shifter and the clock converters are in it; the
bench's 100 uA reference too. By block at tt, from each block bench's supply current (same run):

| block | mA at tt | bench |
|---|---|---|
| term (its common-mode divider) | 0.20 | term |
| la with os_dac (three stages and the DAC's constant current) | 6.55 | la |
| pd_ff4 (four flip-flops with their clock buffers) | 9.80 | pdcp |
| cp | 0.56 | pdcp |
| vco (ring and output buffers, at the gain band's rest) | 6.09 | vco |
| shifter | 5.81 | shifter |
| c2c (each of six) | 0.19 | c2c |
| demux | 0.23 | demux |

The blocks' sum, with six converters, is ~30.4 mA (36.5 mW); the lane's own figure (35.9 mW) is
the one the row judges (the idac, the bias cell and the reference are in it, the blocks' bench
loads are not).

The logic is not in the lane's figure. Its estimate, from the flow bench at typical (same run):
**7.84 mW**, with the activity of the model's locked run at tt (PRBS7) replayed on the routed
netlist (Logic implementation). Lane and logic together make **~41.2 pJ/bit at tt** (35.9 +
7.8 mW over 1.0625 Gb/s), an estimate: the logic's figure is OpenSTA's from the typical Liberty,
not a simulation of the transistors.

## Timing budget and bathtub

Bench budget (model/budget.py, CI): sensitivity as 14 times the input-referred noise from .noise
(the reference paper's section III.B estimate; the termination and the la, noiseless source
resistors, referred to the pads), and the timing margin at the decision point split into its
jitter terms, each measured at the corner (UI, peak-to-peak unless stated).

| term | tt | slow | fast |
|---|---|---|---|
| input-referred noise (uV rms) | 71.4 | 80.8 | 59.9 |
| sensitivity, 14 x noise (mVppd; stretch row <= 25) | 1.00 | 1.13 | 0.84 |
| channel ISI (PRBS7 crossings at the pads) | 0.037 | 0.039 | 0.034 |
| la ISI (added at its output) | 0.043 | 0.052 | 0.030 |
| latch aperture | 0.089 | 0.097 | 0.090 |
| bang-bang dither (from the measured vote step and loop delay) | 0.115 | 0.108 | 0.112 |
| quadrature at the latches | 0.00005 | 0.0004 | 0.00002 |
| half a shifter step | 0.016 | 0.017 | 0.014 |
| random jitter, 14 x 0.01 UI rms (1e-12) | 0.14 | 0.14 | 0.14 |
| **margin left** | **0.560** | **0.547** | **0.580** |

The bathtub at tt (doc/plots/bathtub_tt.png, dual-Dirac from the deterministic sum with 0.01 UI
rms Gaussian jitter) opens 0.561 UI at 1e-12. The dither term is the densest pattern's limit
cycle; the lane measured 0.11-0.15 UIpp (row lane_dither, pending), so the margin left with the
lane's dither is up to ~0.04 UI smaller. The latch aperture is the drawn detector's sampling
function with both tails under 2 % of its peak (the design review, M2). The noise-limited sensitivity (~1 mVppd) is far below
the 40 mVppd that the slice is specified at: offset, ISI and the latch set it there (bench sens:
0 errors at 40 and at 25 mVppd at slow).

## Margin maps

The built-in scan (Modes) under a stress that puts the eye's edges inside the scan (the design
review, L9): 40 mVppd settled at the pads (the threshold axis) and 0.4 UIpp of sinusoidal jitter
at 151 MHz, far above the loop's tracking (the time axis); 17 shifts x 5 thresholds (os0 + j x 15
codes, j = -2..2), 32 counted bits a point, the integral loop frozen.

**In the model, every corner (bench model, CI):** error-free points 21 / 21 / 17 and full-scale
points 36 / 35 / 36 of 85 at tt / slow / fast (rows model_scan_error_free and
model_scan_full_scale). At every corner the outer thresholds (j = +-2, ~+-21 mV at the la input)
read full scale at every shift (the input never crosses them: too few transitions), the centre
threshold is error-free from shift ~2 to ~14 with a few errors at the ends (the eye's edges under
the SJ), and the thresholds j = +-1 (~+-11 mV) read 0-9 errors of 32 (one point full scale at
slow: too few transitions). No point was lost (the clock never slipped). Plots:
doc/plots/scan_model_tt.png, scan_model_slow.png, scan_model_fast.png.

**On transistors at tt (bench scan, outside CI: `signoff sim signoff/thurlo.toml scan --corner tt`
on a clean clone of commit 84bed01, before the detector's M1 repair and the logic's held point; 2 h 16 min wall, 483 CPU minutes,
five decks at once):** the architecture's 17 shifts x 5 thresholds x 32 bits under the same
stress, the whole transistor lane on the codes that the logic found on the model under that stress
(band 18, integ 78, os +1), each threshold a deck; the logic's scan replayed over the decks' words:
**20 error-free points and 35 full-scale points of 85** (the model at tt in that run: 18 and 34), no point
lost; all 85 points equal to the count made against the transmitted sequence, and the logic asked
for the deck's codes word by word (doc/plots/scan_tt.png, the transistor map beside the model's).
The centre threshold is error-free from shift 0 to 14 (2 and 5 errors at 15 and 16); j = +-1 read
0-8 errors (one point full scale: too few transitions); j = +-2 full scale everywhere.

## Jitter tolerance

At 10 MHz, the row (bench model, CI): 0.65 / 0.55 / 0.65 UIpp at tt / slow / fast against
>= 0.3 UIpp (error-rate estimate 1e-12 with 0.01 UI rms random jitter, the measured loop
constants). The curve at tt (bench jtol_curve, outside CI, commit 84bed01, before the detector's M1
repair and the gearbox's word stage, which moved the 10 MHz point from 0.55 to 0.65 UIpp;
doc/plots/jtol_curve_tt.png):

| SJ frequency (MHz) | 0.1 | 0.2 | 0.5 | 1 | 2 | 5 | 10 | 20 | 50 |
|---|---|---|---|---|---|---|---|---|---|
| tolerance (UIpp) | 70 | 25 | 9 | 4.5 | 2.5 | 1.1 | 0.55 | 0.45 | 0.40 |

Below ~5 MHz the loop tracks (the tolerance grows as ~1/f, the proportional path's slew limit
and the integral path); above ~20 MHz it settles at the eye's own margin, ~0.4 UIpp.

You can ask model/run.py for any frequency from 10 kHz to 50 MHz (`--jtol FREQ`): its sweep grows
until an amplitude fails. On the committed tt parameter file (tests/cases/model_params_tt.txt,
direct model runs, not the corner's measured parameters) it gave 550 UIpp at 10 kHz, 25 UIpp at
200 kHz and 2.25 UIpp at 2 MHz.

## Bring-up, eyes and channel

- doc/plots/training_tt.png: the bring-up in the model at tt (state, band and integ from reset;
  ready at 35.2 us; the CI run of commit 1795a2a, bench model). Reset to lock 35.2 / 34.1 / 33.0 us at tt / slow / fast
  against the 40 us stretch row.
- doc/plots/eye_la_tt.png, eye_la_slow.png: the la output over the transistor lane's 127 checked
  bits (same run, bench lane): eye width 0.913 / 0.910 / 0.935 UI at tt / slow / fast (row >= 0.55
  at slow), height 545 / 567 / 519 mV; the model's eye within 0.95-1.03 of it.
- doc/plots/channel_loss.png: the channel's loss, 4 dB at 531.25 MHz (channel/plot_loss.py).
- doc/plots/bathtub_tt.png: the budget's bathtub at tt (above).

## Layout

The detector pd_ff4 (four CML master-slave flip-flops with their local clock buffers) is drawn by
layout/pd_ff4.py on klayout.db with the kit's SG13_dev PCells: one flip-flop cell placed four
times, mirrored about the centre lines, the data input down the centre to the four masters with
equal wire; 72.1 x 54.4 um (doc/plots/pd_ff4_layout.png). `signoff run signoff/pd_ff4.toml`
judges its DRC, LVS, capacitance extraction and the four flip-flops' clock-to-Q spread (<= 2 ps):
SIGNOFF PASS in the run above (clock-to-Q spread 0.317 / 0.447 / 0.340 ps at tt / slow / fast,
the clock pins driven by the shifter's own output stage and the data pins by the la's last stage). Every bench that holds pd_ff4 simulates its
extraction, each joined device with the extraction's pre_layout=0 (the design review, M1). The
other blocks are schematics with estimated wire loads; the logic is placed and routed by the flow
bench (below).

## Logic implementation

The logic (rtl/: 7,084 cells and 763 flip-flops in Yosys's generic synthesis, lint-clean, no
latch; bench logic: 68 cases, 0 failures, CI) goes through the stock OpenROAD flow on ihp-sg13g2
in bench flow (flow/run.sh, `make flow`). Each corner is timed in a session of its own, at the
highest CK133 the band search can select at that process corner over the supply and temperature
ranges, with 5 % derates early and late, refclk asynchronous at 66.40625 MHz + 100 ppm, and the
demux's launch window at that corner as the DQ/EQ input delays.

| figure | slow | fast |
|---|---|---|
| CK133 timed (MHz) | 148.25 (593.0 / 4) | 213.27 (853.1 / 4) |
| setup slack (ns) | +0.414 | +0.142 |
| hold slack (ns) | +0.197 | +0.048 |

Routed with no violation (routing DRC, antenna, max slew, capacitance and fanout at both corners
0), 8,190 standard cells placed (763 flip-flops), 119,150 um2 of cells, in 778 s on 2 threads
(the CI run of commit 1795a2a). The power at typical, 7.84 mW, comes from OpenSTA with the
activity of the model's locked run at tt: the bench records the logic's ports in the model,
replays them on the routed netlist in Icarus (which must give the RTL's ready, state, band and
integ at all 5,921 CK133 falls of the run) and reads the 8 us that follow the first 2 us after
ready as a VCD (27,627 pins annotated, 1 not). **The cell count is over the architecture's 5,000**
(row flow_cells, pending).

## Logic tests

Bench logic (tb/run.sh, `make logic`) runs the logic's cases in three settings, and each case
prints PASS or FAIL with what it saw (the CI run of commit c774b32: 68 cases, 0 failures).

| setting | what it shows |
|---|---|
| the stand-in slice (tb/standin.sv, Verilator) | bring-up with PRBS7 and PRBS31 at three oscillator scales, the trim on a small eye, every fault code, the watchdog, the PRBS checker's sync and errors, the margin scan |
| the real-number model (model/thurlo_model.sv on tests/cases/model_params_tt.txt) | bring-up to ready at 35.2 us; an offset of +60 or -60 mV, beyond the os range of 45 mV, ends the trim in FAULT with code 5 at 44.9 us with the state and codes held to 80 us |
| Icarus (tb/reset.sh) | every input driven, both clocks and refclk running, reset held and released twice, then the stand-in with an offset beyond the os range into FAULT: no output X or Z at 39,114 sampled clock edges (row logic_reset) |

The replay harness (tb/replay.sv) runs recorded DQ/EQ words through the logic, and the Verilator
lint and the Yosys synthesis find no warning and no latch.

### Running the logic's benches

- `bash tb/run.sh` runs bench logic from any folder. signoff gives it a work folder in
  $SIGNOFF_DIR; run by hand it makes one under /tmp.
- `bash tb/reset.sh [RTL_FOLDER] [WORK_FOLDER]` runs the Icarus reset test on rtl/ or on the
  folder you name. tests/test_reset.py runs it on a copy with tests/cases/reset_removed.patch
  applied.
- The stand-in bench tb/tb_thurlo.sv takes these plusargs:

| plusarg | what |
|---|---|
| +prbsdir=DIR | the folder of prbs7.txt and prbs31.txt (model/prbs.py's bits, one a line) for source_matches_model_prbs |
| +only=NAME | runs one task's cases (case_NAME) or one fault case (its name) |
| +trace | prints each state change and each frequency count |

- The stand-in slice (tb/standin.sv) is not the real-number model. Its source is model/prbs.py's
  LFSR (seed 0x7F) at 1.0625 Gb/s, a steady level or an idle 0 V input.

| mode | what it drives |
|---|---|
| 0, the slice | f = f0 x ratio^band x (1 + span x (integ - 64) / 127) x fscale x (1 + fdrift); a data and an edge sample each half period, the half period changed by kp for the vote two samples earlier; NRZ of +-amp os LSB with one post-cursor (isi) and straight edges edge_w UI wide; a sample is 1 when the level, the planted offset, the os code and seeded Gaussian noise add to more than 0 |
| 1, direct | CK133 at 132.8125 MHz, DQ from the source in order, EQ equal to DQ[k] (early) or DQ[k+1] (late); inv_sh and flat_sh invert or flatten a period's DQ at chosen shift codes |
| 2, bytes | CK133 at 132.8125 MHz, DQ and EQ from byte_d and byte_e |

  drop skips source bits once, as a slip of the recovered clock, and stop holds CK133 low.

- The replay harness tb/replay.sv runs recorded DQ/EQ through the compiled logic under CTRL force
  with the integral loop off, so that it only counts. You build and run it from the project's
  root, in a fresh folder DIR:

```
verilator --binary --timing --sched-zero-delay -j 2 --top-module replay -Mdir DIR/obj -o replay tb/replay.sv rtl/*.sv
DIR/obj/replay +words=FILE [+pattern=31] [+slip=N] [+scan_first_word=W +os0=N +scan_...]
```

| plusarg | what |
|---|---|
| +words=FILE | one line a CK133 rising edge, two hex bytes "DQ EQ", DQ0 the earliest bit; blank lines and lines starting with # are skipped |
| +pattern=7 or 31 | the checker's PRBS (7 unless given) |
| +slip=N | the gearbox's bit slip, 0 to 15; word W then holds the file's bits 16 W - N to 16 W + 15 - N |
| +scan_first_word=W | runs the margin scan so that its first settle word as counted is file word W (W at least 2) |
| +os0=N | the centre os code under FOS (0 unless given; shift 8) |
| +scan_s, +scan_d, +scan_j=FIRST,LAST, +scan_step, +scan_sh=FIRST,LAST | the scan's S (1), D (2), j range (-4,4), os step (15) and shift range (0,16) |

  It prints replay_sync, replay_errors, replay_bits, replay_late, replay_early and replay_words;
  with the scan, one scan_point line a point, one scan_codes line a file word (the codes driven
  while that word is in rx_data), then scan_points, scan_os0, scan_sync_at_start, scan_lost and
  scan_aborted. A missing file, a line that does not parse, scan options without
  +scan_first_word, a scan that does not end within the file, a wait for the host, a start latency
  other than the logic's or points out of order end the run with $fatal and no figure. An odd last
  line, half a word, is not checked.
- tb/replay_words.py writes the harness's two inputs from model/prbs.py: 100 words of PRBS7
  (tests/cases/replay_prbs7.txt) and the same with data bits 700, 901 and 1333 inverted
  (replay_prbs7_err3.txt). Where neighbouring bits are equal the edge sample equals them; at a
  transition it shows the new bit (a late vote) in the first half and the old bit (an early vote)
  in the second. Each file's header gives the figures the replay must print.

## Faults

Four slips that a designer could make are planted by signoff in copies of the project, each a
patch in tests/faults/ whose first lines say it is a deliberate test bug. Each must turn a row
that passes into one that fails (the CI run of commit c774b32, faults check).

| fault | slip | row that catches it | figure under the fault |
|---|---|---|---|
| prbs31_tap | the PRBS31 checker's recurrence one tap off (x^27 for x^28) | logic_failures (bench logic) | 3 cases fail: PRBS31 never syncs |
| os_dac_crossed | the offset DAC wired to the other sides of the first stage's loads in spice/la.sp | model_trim_locked (bench model) | 0 at every corner: the model measures an LSB of -0.72 mV and every trim runs to a rail |
| term_half | the termination with half its parallel resistors | return_loss (bench term) | 8.4 dB at slow against 14 |
| clock_crossed | FF270's clock pair crossed in layout/pd_ff4.py | LVS (signoff/pd_ff4.toml) | four clock-pair devices wired differently from the schematic |

## CI time

The CI run of commit c774b32 (`.ci/run` on a clean clone with an empty HOME, /usr/bin/time) took
1,977 s on 8 cores and 151 CPU minutes, the flow and the four faults included, within the
architecture's 45 minutes and 220 CPU minutes (a one-core model run beside its first 20 minutes).
The faults' reruns took ~14 CPU minutes (their run folders: the model bench ~250 s a corner, the
logic bench 64 s, the term bench 1 s a corner). The run of commit 4678def, with nothing else
running, took 2,114 s and 165 CPU minutes, and the run of c217455, on a slower hour, 2,302 s and
192 CPU minutes.

## Not met, and open

Everything not met stands on signoff/pending, which CI prints; each with its reason and, for a
row, its recorded attempts (doc/design-notes.md):

| item | figure | attempts |
|---|---|---|
| flow_cells: the logic's placed cells | 8,190 against 5,000 | three: the margin map out of flip-flops and shared counts (8,586), ABC_AREA (8,632, not adopted), duplicated registers removed (8,190, adopted; 7,589 with mux-D flip-flops, not adopted) |
| lane_dither: the recovered clock's dither | 0.133 / 0.110 / 0.148 UIpp at tt / slow / fast against 0.08 | one (as built): the proportional step that R5's pull-in needs sets it, with the loop's latency of ~1.5-1.7 UI against the budget's 1 UI |
| lane_pullin_ratio: the model's pull-in over the lane's | 1.24 / 1.34 / 1.24 (the model 46 / 55 / 46 bits against the lane's 37 / 41 / 37) against 0.8-1.2 | one: the model's votes end ~0.3 UI earlier than the transistors' |
| cp_saturation_08: the charge pump at 0.8 V, fast | upper quad 19 mV short (best attempt -4.4 mV) | three, none adopted |
| vco_tail_ratio, vco_tail_margin: the oscillator's output-buffer tails at slow | 0.718, -137 mV (best attempt 0.938, +23.6 mV) | three; the best costs the integral span (5.9-6.2 % against 8 %), not adopted |
| pd_tail_ratio, pd_tail_margin: the detector's tails at slow | 0.826 of the mirrors' current, -88.5 mV from Vdsat (slaves) | none beyond the drawing (the detector's aperture took the attempts) |

Also outside the specification's rows: the transistor margin map at tt runs outside CI (bench
scan, its run named above); the logic's power is an estimate beside the energy row, not in it
(Power); the single-ended input mode and
reference-less lock are not built (the specification: "follow later").
