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

Status: **not signed off.** `signoff run signoff/thurlo.toml` ends SIGNOFF OPEN: every binding row
of the specification is met at every corner where it applies, and the rows not yet met are the
project's own (listed at the end, each with its recorded attempts). The drawn detector's own
sign-off (`signoff run signoff/pd_ff4.toml`) ends SIGNOFF PASS.

@@STATUS@@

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
  declared only after 48 correct bits holding 16 transitions; error and bit counters (snapshot to
  0x10..0x13), late and early vote counters.
- **Margin scan (SCAN_CTRL start).** Steps the data clocks' shift and the offset DAC's code over a
  grid of up to 17 x 9 points and stores a count a point: S settle and D counted words at the
  point, then a settle and a check word at the centre codes; errors against the held checker
  reference; full scale where the checker is out of sync or the received transitions are fewer
  than half the pattern's, and full scale and lost where the check word shows the clock slipped;
  the integral loop is frozen during the scan.
- Not built: the single-ended input mode and reference-less lock (the specification: "follow
  later").

## Registers (word clock; rtl/regs.sv gives every bit)

| address | name | what |
|---|---|---|
| 0x00 | CTRL | restart, pattern (PRBS7/31), force, force_loop, counter clear, snapshot, bit slip 0..15 |
| 0x01 | FCODE | forced band and integ |
| 0x02 | FOS | forced os code (-63..63) and shift (0..16) |
| 0x03 | GAIN | integral gain (2^gain a vote, 2^16 a code) |
| 0x04 | FWD | a frequency window under force: start, window, count, busy, done |
| 0x08 | STATUS | state, fault code, ready, fault, PRBS sync, force, idle-input trim, watchdog seen |
| 0x09, 0x0A | CODES, CODES2 | band, integ, os, shift as driven |
| 0x0B, 0x0C | SEQ, RETRY | re-acquisitions, band step in integ codes, retries |
| 0x10..0x17 | ERR, BITS, LATE, EARLY | 32-bit snapshots of the PRBS errors and bits and the vote counts |
| 0x20 | SCAN_CTRL | margin scan: start, S, D; busy, cut, aborted, done, sync held |
| 0x21, 0x22 | SCAN_OS, SCAN_SH | thresholds j_first..j_last (-4..4) and os step; shifts first..last |
| 0x23, 0x24 | SCAN_ADDR, SCAN_DATA | point index; its count, flagged, stored, lost |
| 0x25 | SCAN_LOST | lost points since the last start |

@@ROWS@@
## Rows at every corner

<!-- rows: begin -->
<!-- rows: end -->

## Power

@@POWER@@

## Timing budget and bathtub

@@BUDGET@@

## Margin maps

The built-in scan (Modes) under a stress that puts the eye's edges inside the scan (the design
review, L9): 40 mVppd settled at the pads (the threshold axis) and 0.4 UIpp of sinusoidal jitter
at 151 MHz, far above the loop's tracking (the time axis); 17 shifts x 5 thresholds (os0 + j x 15
codes, j = -2..2), 32 counted bits a point, the integral loop frozen.

@@MAPS@@

## Jitter tolerance

@@JTOL@@

## Bring-up, eyes and channel

@@PLOTS@@

## Layout

The detector pd_ff4 (four CML master-slave flip-flops with their local clock buffers) is drawn by
layout/pd_ff4.py on klayout.db with the kit's SG13_dev PCells: one flip-flop cell placed four
times, mirrored about the centre lines, the data input down the centre to the four masters with
equal wire; 72.1 x 54.4 um (docs/plots/pd_ff4_layout.png). `signoff run signoff/pd_ff4.toml`
judges its DRC, LVS, capacitance extraction and the four flip-flops' clock-to-Q spread (<= 2 ps):
@@PDFF4@@ Every bench that holds pd_ff4 simulates its extraction. The other blocks are
schematics with estimated wire loads; the logic is synthesised (Yosys) but not placed and routed
(below).

## Logic implementation

@@FLOW@@

## Not met, and open

@@OPEN@@
