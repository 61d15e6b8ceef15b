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
own sign-off (`signoff run signoff/pd_ff4.toml`) ends SIGNOFF PASS. The first release run
(`signoff run --release` on commit 9b63334) ended SIGNOFF PASS for pd_ff4 and SIGNOFF FAIL for
thurlo, on lane_dither and lane_pullin_ratio; the rows out of reach (cp_saturation_08 and
flow_cells) stand (README, Results).

The run behind this datasheet is the CI run of commit b5176ca, `make test` (`.ci/run`) on a clean
clone with an empty HOME on this project's 8-core machine, 2026-12-21. pd_ff4 ended SIGNOFF PASS.
thurlo ended SIGNOFF OPEN with 80 of 84 row items met and the other 4 on the pending list (the
flow's cell count and the charge pump at 0.8 V, both out of reach, and the lane's dither and the
model's pull-in ratio), and the four faults caught. It exited 0 after 422 s. Its values.csv
differs from that of the CI run of e6ac26c in 80 row values, every one of them moved by the
oscillator's and the detector's tails on their local biases (design notes, Oscillator and integral
DAC; Detector and charge pump) or the la's load taken from the redrawn detector (Termination and
limiting amplifier). A section that names an older run (c774b32, 1795a2a, cdd152e, e6ac26c)
describes a block or a check that this change did not touch.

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

## Blocks

Every NMOS mirror of the slice is sg13_lv_nmos at l = 0.5u with w = 4u per 100 uA (ng = w / 4u
fingers of 4u), source on VSS and gate on VBN, so its current is IREF x (w / 4u) at equal Vds. The
bias block takes the 100 uA reference into IREF through a 4u/0.5u diode and isolates the diode from
the ~1 pF of mirror gates with ~2.7 kohm; 600 fF on VBN filter clock feed-through.

### Termination and limiting amplifier

The slice terminates each pad with 50 ohm to an internal common mode, VCM = 7/9 VDD (0.933 V at
tt, 0.887 V at slow, 0.98 V at fast). A 6 kohm divider (0.2 mA) sets VCM, and 2 pF on the centre
tap hold it, so common-mode noise sees about 25 ohm to a quiet node above ~80 kHz. You AC-couple
the link on the board: the pads then sit at VCM and no DC current flows in the 50 ohm resistors.
Each pad carries 200 fF: the kit's two 2 kV ESD diodes (~52 fF at VCM) and 148 fF for the pad.
The la's neutralised first pair sits on the same pads and adds ~120-390 fF a side, so with the
la on them the pads' return loss is 19.4 / 16.5 / 19.7 dB at tt / slow / fast (term bench,
rl_with_la_min_db, the la on 60 fF loads, `.ci/run` of f583ea5; printed, not judged). The
return_loss row's 29.0 / 24.2 / 24.3 dB is the termination alone; budget your board's match
from the lower figures.

The limiting amplifier is three resistor-loaded CML stages whose input pairs are neutralised. It is
built for at least 30 dB of small-signal gain (27 dB at slow) and 750 MHz of bandwidth, and its
limited output sits at the CML level (high ~VDD, low ~VDD - 0.55 V). It does not invert:
OUTP - OUTN follows PADP - PADN.

### Offset DAC

You set the offset code c with the sign S and the magnitude M5..M0 (static CMOS levels, 0 or VDD).

| S | M5..M0 | code c |
|---|---|---|
| 0 | m | +m |
| 1 | m | -m |

The DAC acts as if c x LSB were added to the input voltage: a positive code raises OUTP - OUTN as
a positive input would. You trim an input offset Vos with the code nearest -Vos / LSB. The LSB is
about 0.72 mV input-referred at tt, a reach of +-46 mV; the la bench prints lsb_mv and range_mv at
each corner.

The offset DAC steers current on the first stage's loads. A constant ~0.75 mA is shared between
OUTP and OUTN at every code, so the first stage's common mode does not depend on the code. Bit k is
four mirror devices of width 2^k x 0.24u (~6 uA each), in two halves a and b with one P-side and
one N-side device each. One device of each half is on, its gate tied to VBN by an NMOS pass switch,
and the other's gate is pulled to VSS. With Mk = 0 half a sinks from OUTP and half b from OUTN, so
the bit adds no difference; with Mk = 1 both sink from the side that S selects, a difference of
2^k x 12 uA. The sources sit directly on OUTP and OUTN with ~0.8 V across them, so no series switch
takes headroom. Two matched PMOS sources return ~0.37 mA to each output, so the DAC's constant
current does not lower the first stage's output common mode.

### Detector

The detector holds four CML master-slave flip-flops that sample the la's output D on the four
phases of the half-rate clock: FF0 on rising CKI, FF90 on rising CKQ, FF180 on falling CKI and
FF270 on falling CKQ. D0 and D180 are the data samples and E90 and E270 the edge samples. Every
output changes at its flip-flop's sampling edge and holds for one half-rate period (2 UI), at the
CML level, and drives the charge pump and a c2c converter. The master latch runs at 0.6 mA and the
slave, which carries the heavier load, at 1 mA.

Each flip-flop has its own local clock buffer, which drives the latches' clock pairs with a larger
swing than a CML level, down to ~0.6 V below VDD. The on side of a clock pair wants its gate as high
as possible, and the off side wants it well below the tail node, so at slow the low level (0.54 V)
holds the off device ~0.1 V below its threshold over a ~0.23-0.26 V tail node.

Every tail of the four flip-flops mirrors a local diode inside the block at 8 times the slice's
width per current: 100 uA from VBN through a PMOS mirror into a 32u/0.5u diode whose drain a
0.55 kohm rppd holds ~0.1 V below its gate. Its Vdsat at slow is well under the ~0.31 V of a VBN
mirror, so each tail stays saturated under its two stacked pairs at 1.14 V: over PRBS7 at lock the
least tail carries 0.937 of its current, +102 mV above Vdsat, at slow (bench pdcp, extracted). The
tails carry up to 1.21 of their current at fast, and pd_ff4 draws 10.3 / 11.5 / 12.9 mA at slow /
tt / fast.

### Charge pump

The proportional charge pump has four Gilbert XOR current cells of 100 uA. The late cells
(D0^E90, D180^E270) put their current on PP when their XOR is 1 and on PN when it is 0, and the
early cells (E90^D180, E270^D0) the other way round. With no transitions PP and PN each sink
200 uA. A late vote moves 100 uA from PN to PP and an early vote from PP to PN. PP and PN are the
oscillator's current-sink inputs and sit at 0.8 V or more.

Each cell's lower pair takes its input through a resistive divider to 0.82 of the CML level, so its
tail stays saturated at slow. The signal that arrives first in each cell drives that slower lower
pair, and the later sample drives the upper quad directly, so a vote starts one clock-to-Q after
its last sampling edge. The divider adds a ~0.29 ns lag, which moves only the vote's end.

### Oscillator

The oscillator is a two-stage differential CML ring. Stage 1 (outputs RIP/RIN, the I phase)
drives stage 2 (outputs RQP/RQN, the Q phase), and stage 2 drives stage 1 crossed, the one
inversion of the loop. Each stage is a resistor-loaded NMOS pair plus a cross-coupled NMOS pair on
its own tail. The cross-coupled pair's negative resistance gives each stage the 90 degrees of phase
that a two-stage ring needs, and the two identical stages put Q 90 degrees behind I. The frequency
goes as the charging current over the node capacitance times the swing: the bands switch
capacitance, and the fine control steers current out of the cross-coupled pairs.

Band plan. BD[4:0] are static CMOS inputs; a higher code gives a higher frequency. Each of the four
ring nodes carries a fixed MIM capacitor (~410 fF) and five binary MIM capacitors (unit ~12.6 fF).
An NMOS switch grounds a capacitor's bottom plate when its band bit is 0 (an inverter per bit makes
the enable), and a weak PMOS (~140 kohm) holds an off plate at VDD so that the switch's junction
stays reverse-biased. The binary weights give monotonic, gap-free bands from five bits, with steps
from ~2.3 % (top band) to ~1.3 % (bottom band). The integral span (8.7 % tt, 8.6 % slow, 8.4 %
fast) exceeds two of the largest steps plus the drift of a 40 K warming (~4.7 % + ~1 %).

The bands cover these ranges (bench vco, the CI run named in the README):

| corner | band 0, integ 0 | band 31, integ 127 |
|---|---|---|
| tt | 386.2 MHz | 733.2 MHz |
| slow | 329.3 MHz | 624.9 MHz |
| fast | 457.9 MHz | 859.4 MHz |

Fine control. PP, PN and II are current-sink inputs: the charge pump and the integral DAC pull
current out of them. Each input is a level-shifted PMOS diode (its gate ~0.33 V below its drain,
set by 100 uA through an rppd resistor bypassed by a MIM capacitor), so it behaves as a fast diode
of ~380 ohm and ~100 fF at tt held at 0.85-1.1 V (PP at 200 uA: 0.94 V tt, 0.89 V slow, 1.02 V
fast). Current pulled from PP raises the frequency by 1.63 % per 100 uA at tt (1.65 % slow,
1.53 % fast), and from II by 1.80 % (1.71 % slow, 1.81 % fast); a PP step reaches the mirror output in ~45 ps (50 %) and ~140 ps (90 %). II's input
is PP's cell scaled by 1.5 with a mirror ratio raised for the integral span (14.7u against 90u,
PP's 8.8u against 60u). PN's input is an
identical copy of PP's whose mirror outputs go to VSS: a matched dummy, so the charge pump's common
mode does not move the frequency and PP and PN present the same impedance. The static part of the
injected current (the 100 uA level-shift current and the charge pump's 200 uA rest current) is an
offset that the bands absorb.

Start-up kick. A symmetric ring in a noiseless transient stays at its DC point. Every deck that
holds the oscillator sets the same initial condition on its stage 1 outputs, in the transient's
initial operating point: `.ic v(<instance>.rip)=1.0 v(<instance>.rin)=0.8`, for example
`.ic v(xvco.rip)=1.0 v(xvco.rin)=0.8` in the vco bench and
`.ic v(xrx.xvco.rip)=1.0 v(xrx.xvco.rin)=0.8` in the lane deck. The values hold at every corner.
The model reads this line from the oscillator's netlist, where it stays as a comment above the
oscillator's subcircuit.

Outputs. CKIP/CKIN (I) and CKQP/CKQN (Q, 90 degrees behind I) are CML: resistor loads to VDD,
~0.6 V single-ended swing below VDD, 0.7 mA per buffer. The ring itself swings ~0.37 V single-ended
on two tails a stage (0.8 mA for the input pair, 1 mA less the control current for the
cross-coupled pair). Every tail of the ring and the buffers mirrors a local diode at 8 times the
slice's width per current (100 uA from VBN through a PMOS mirror, the diode's drain held ~0.1 V
below its gate), so its Vdsat is ~0.18 V at slow instead of ~0.31 V and it stays saturated under
the ring's ~1.0 V high level: the least tail carries 0.981 of its current, +39 mV above Vdsat, at
slow (1.087 at tt, 1.221 at fast). A ~15 ohm rsil share of each ring load, whose rise with
temperature cancels the ring's own speed-up, leaves dF/dT at -2 ppm/K at tt (-81 slow, +81 fast;
bench model). The buffers swing 0.59 V at slow and tt, 0.61 V at fast.

### Integral DAC

A 7-bit binary NMOS current DAC sinks B[6:0] x 4 uA from II (0 to 508 uA). One LSB is ~0.07 % of
the frequency through the oscillator's gain of 0.017 % per uA; a higher code gives more current and
a higher frequency. II is held at ~0.85-1.1 V by the oscillator's input. A 4 uA unit cannot be a
slice-convention mirror of VBN (0.16 um wide), so VBN sets 100 uA in one convention mirror, a 5:1
PMOS mirror turns it into 20 uA, and that feeds a local diode of 5 unit devices; bit k is 2^k of the
same units behind its own switch, so the ratios are set by unit counts only. Static current: 100 uA
+ 20 uA of reference plus the code current taken from II. With II at 0.9 V the full scale is 506 uA
at tt, 473 uA at slow and 543 uA at fast (-6.5 % / +7.3 %: the convention mirror's drain sits at the
PMOS diode's level, not at VBN's); DNL within +-0.02 LSB without mismatch.

### Shifter

The shifter moves the I clock by (code - 8)/32 UI for codes 0 to 16 on SH[4:0] (29.4 ps a step,
+-235 ps over the range at tt). The Q clock passes an identical path whose code is tied to 8, so at
code 8 the outputs keep the oscillator's 90 degrees. Each path has four switched-load CML delay
stages (0.5 mA each) and one fixed CML output stage (1 mA) that drives the clock loads (two pd_ff4
local clock buffers and one c2c a pair). Every delay-stage output carries the same bank of 16
switched loads (a MIM capacitor to VSS through a PMOS switch), switched on in thermometer order:
code n turns on cells 1 to n in all four stages. A stage's delay flattens as its load grows, so the
cells grow along the bank, each sized for a 1/32 UI step at tt; the thermometer order keeps the
steps monotonic whatever the sizes. Codes above 16 set SH4, which turns every cell on: codes 16 to
31 all give code 16. Inputs and outputs are at the CML level (high ~VDD, low ~VDD - 0.55 V); the
shifter draws ~5.8 mA at tt. The cell lengths were tuned with 5u stage pairs and scaled by 1.2 for
the 15u pairs (1.0 gave a 0.445 UI range at tt, 1.3 gave 0.528 UI). A delay stage's 15u pair keeps
its tail at 0.91 of 0.5 mA and +26 mV at slow (0.96 and +156 mV at tt), where a 5u pair left 0.81
and -86 mV and a 10u pair 0.89; it raises the shifter's input to 20.4 fF at tt (7.5 fF before).

### Clock converters

The c2c converts a CML signal (high about VDD, low about VDD - 0.55 V) to rail-to-rail CMOS, for
531 Mb/s data or the 531.25 MHz clock; OUT is high when INP > INN, and the duty cycle on a clock is
50 +- 5 %. The slice uses six: D0, E90, D180, E270 and the two clocks into the demux. A differential
pair with a PMOS current-mirror load turns the CML pair into one high-gain node, which two
inverters square up to the rails. It is DC-coupled, so long runs of data pass. Its load is the
demux's latch inputs, 15 to 30 fF. Ports: INP, INN, OUT, VBN, VDD, VSS.

### Demultiplexer

The demux takes the four detector streams D0, E90, D180 and E270 (rail-to-rail CMOS from the c2c
converters, 531.25 Mb/s each) and the clocks CKI and CKQ (531.25 MHz, CKQ 0.25 to 0.75 UI after
CKI over the shift codes 0 to 16), and gives the 16-bit word DQ7..DQ0, EQ7..EQ0 with its clock
CK133. It holds 360 transistors in clocked-CMOS latches (l = 0.13u).

Every latch inside the block is one clocked inverter that holds its bit as charge while its clock
is off, with no keeper. The longest such hold is two CKI periods (3.8 ns, the quarter-rate lines);
the first-stage latches hold half a CKI period and the dividers at most one. At slow, 105 C a held
node drifts by less than 20 mV in 8 ns. The 16 outputs are static: each output stage's clocked
inverter sets an inner node that a weak keeper holds, and an inverter drives DQ/EQ at every
moment, so a held output neither leaks away nor keeps a step coupled from CK133. Two clocked
inverters in series on complementary clocks cannot pass a value through both during a clock
overlap (one opens only its pull-down, the other only its pull-up), so the block needs no
non-overlapping clocks. Each path has an even number of inversions.

The block works in four steps.
1. Each stream is latched at the centre of its bit, on the opposite edge of the clock that
   launched it (D0 at CKI falling, D180 at CKI rising, E90 at CKQ falling, E270 at CKQ rising).
   The edge samples are then retimed to CKI (E90 by a latch closing at CKI rising, E270 by one
   closing at CKI falling), behind two delay inverters that centre that crossing over the shift
   codes. A last latch, open while CKI is high, aligns the four streams: element n of every stream
   (bits 2n and 2n+1 and the edge samples after each) is steady from about one CKI rising edge to
   the next. An inverter on each aligned stream gives the other polarity.
2. A divide-by-2 on CKI falling gives 265.6 MHz, and a toggle flip-flop on it gives the four
   quarter-rate phases P0 to P3 (132.8 MHz, rising edges one CKI period apart, each at a CKI
   falling edge, the middle of the aligned streams' elements).
3. Four lines per stream take elements k to k+3: a flip-flop on P1 (k), a flip-flop on P2 (k+1),
   a latch closing at P3 rising (k+2), and the final rank itself on P0 (k+3, straight from the
   aligned stream, its tightest input: half a CKI period either side, less the phases' delay).
4. One final rank on P0 rising (CK133 falling) launches the word: output flip-flops for the P1
   line, the P3 line and the stream, and for the P2 line an output latch open while P0 is high.
   The logic captures the word on CK133 rising, two CKI periods later.

The mapping is DQ[2j] = D0 element k+j, DQ[2j+1] = D180 element k+j, EQ[2j] = E90 element k+j and
EQ[2j+1] = E270 element k+j, with no inversion: DQ0 is the earliest bit, and EQ[i] lies between
DQ[i] and DQ[i+1]. The dividers have no reset. Each is a ring of three inversions through two
latches, which has no stable state, so any power-up state divides; the word alignment that results
is one of four, and the logic finds it.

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
| PADP, PADN | in | the differential line input; 50 ohm a side to an internal common mode (term), 200 fF of pad and ESD a side, and the la's input on the same pads |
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

After a sign-off run you rewrite the datasheet's table of rows with
`.venv/bin/python doc/datasheet_rows.py RUN_LABEL [VALUES_CSV]`. It reads the run's
spec/values.csv (by default build/signoff/thurlo/spec/values.csv), the rows of
signoff/thurlo.toml with the locked limits it includes, and signoff/pending, and replaces the text
between the two row markers in doc/datasheet.md. The table gives each
row, its limit, its figure at each corner it was judged at (a crossed corner in its own column; the
worst over mismatch samples), where the figure comes from, and whether the row is pending. A figure
outside its limit is bold. A row that the run left out and that is not pending, or a value that
does not parse, stops the script with a message, and nothing is written.

<!-- rows: begin -->
Every row of signoff/thurlo.toml and its locked limits, as judged in the CI run of commit b5176ca (`.ci/run` on a clean clone, empty HOME, 8 cores, 2026-12-21) (written by doc/datasheet_rows.py from that run's spec/values.csv). Bold: outside its limit (each such row stands on the pending list). Stretch rows gate nothing.

| row | kind | limit | tt | slow | fast | crossed corners | source | pending |
|---|---|---|---|---|---|---|---|---|
| lane_errors: PRBS7 through the channel, 127 bits after 64 settling bits, transistors with the extracted detector | locked | <= 0 errors | 0 | 0 | 0 |  | extracted pd_ff4, other blocks schematic |  |
| lane_errors_tt: PRBS7 through the channel at the typical corner, 127 bits after 64 settling bits, every block of the data path on transistors | locked | <= 0 errors | 0 |  |  |  | extracted pd_ff4, other blocks schematic |  |
| lane_bits: bits compared in the lane run after settling | locked | >= 127 bits | 127 | 127 | 127 |  | extracted pd_ff4, other blocks schematic |  |
| sens_errors: amplifier-and-detector bench, 127 bits of PRBS7 at the pad; the worst untrimmed offset planted at the amplifier input, then trimmed | locked | <= 0 errors |  | 0 |  |  | extracted pd_ff4, other blocks schematic |  |
| sens_bits | locked | >= 127 bits |  | 127 |  |  | extracted pd_ff4, other blocks schematic |  |
| sens_level: the differential peak-to-peak level at the pad that the bench applied | locked | <= 40 mVppd |  | 39.79 |  |  | extracted pd_ff4, other blocks schematic |  |
| offset_trimmed: magnitude of the input-referred offset after trim, block mismatch run, every sample | locked | <= 8 mV | 0.7624 (worst of 30) | 0.7136 (worst of 30) | 0.8197 (worst of 30) |  | schematic |  |
| eye_width: at the amplifier output, lane run | locked | >= 0.55 UI |  | 0.9108 |  |  | extracted pd_ff4, other blocks schematic |  |
| return_loss: differential, worst point from 50 MHz to 1.1 GHz, untrimmed | locked | >= 14 dB | 29.01 | 24.22 | 24.27 |  | schematic |  |
| band_low: lower end of the continuous range that the bands cover together around 531.25 MHz, with clock loads | locked | <= 515 MHz | 386.2 | 329.3 | 457.9 |  | schematic |  |
| band_high: upper end of the same range | locked | >= 550 MHz | 733.2 | 624.9 | 859.4 |  | schematic |  |
| jtol: sinusoidal jitter at 10 MHz, model, error-rate estimate 1e-12 with 0.01 UI rms random jitter | locked | >= 0.3 UIpp | 0.6 | 0.65 | 0.6 |  | model, parameters from schematic blocks and extracted pd_ff4 |  |
| energy: whole lane from the 1.2 V supply, oscillator and clock buffers included | locked | <= 60 pJ/bit | 36.2 |  |  |  | extracted pd_ff4, other blocks schematic |  |
| model_width: model eye width over transistor eye width at the amplifier output | locked | 0.8 to 1.2 | 1.022 | 1.031 | 1.008 |  | model over the transistor lane (extracted pd_ff4) |  |
| model_height: model eye height over transistor eye height at the amplifier output | locked | 0.8 to 1.2 | 0.9751 | 0.9958 | 0.9634 |  | model over the transistor lane (extracted pd_ff4) |  |
| bring_up: reset, offset calibration, band search, lock and PRBS sync complete in the model at this corner | locked | >= 1 | 1 | 1 | 1 |  | model, parameters from schematic blocks and extracted pd_ff4 |  |
| model_assertions: assertions of the real-number models and the logic during bring-up and jitter tolerance | locked | <= 0 failures | 0 | 0 | 0 |  | model, parameters from schematic blocks and extracted pd_ff4 |  |
| logic_failures | locked | <= 0 cases | 0 |  |  |  | RTL (Verilator, Icarus) |  |
| logic_cases | locked | >= 12 cases | 68 |  |  |  | RTL (Verilator, Icarus) |  |
| logic_reset: Icarus reset test: outputs of the logic that are unknown (X or Z) at any sampled clock edge during and after reset, every input driven | locked | <= 0 outputs | 0 |  |  |  | RTL (Verilator, Icarus) |  |
| flow_setup | locked | >= 0 ns | 0.1459 |  |  |  | routed netlist (OpenROAD) |  |
| flow_hold | locked | >= 0 ns | 0.0492 |  |  |  | routed netlist (OpenROAD) |  |
| flow_violations | locked | <= 0 violations | 0 |  |  |  | routed netlist (OpenROAD) |  |
| sens25_errors: the same bench at 25 mVppd | locked, stretch | <= 0 errors |  | 0 |  |  | extracted pd_ff4, other blocks schematic |  |
| sens_budget: 14 times the input-referred noise from .noise | locked, stretch | <= 25 mVppd | 0.9969 | 1.128 | 0.837 |  | analysis of schematic .noise and extracted pd_ff4's aperture |  |
| lock_time: reset to lock in the model | locked, stretch | <= 40 us | 34.1 | 34.15 | 34.92 |  | model, parameters from schematic blocks and extracted pd_ff4 |  |
| offset_untrimmed: magnitude of the input-referred offset before trim; printed, not bounded | locked, stretch | printed | 7.231 (worst of 30) | 8.42 (worst of 30) | 6.393 (worst of 30) |  | schematic |  |
| lane_freq_error: free-running half-rate clock against 531.25 MHz at the codes found, before the data (review R5) | own | -0.2 to 0.2 % | -0.002605 | 0.06601 | -0.06719 |  | extracted pd_ff4, other blocks schematic |  |
| lane_pullin: bit at which the loop has pulled in from a start 0.5 UI from lock (review R5) | own | <= 55 bits | 39 | 39 | 39 |  | extracted pd_ff4, other blocks schematic |  |
| model_scan_error_free: points of the model's margin map (17 shifts x 5 thresholds, 32 bits each, under the map's stress) with no error (L9) | own | >= 1 points | 20 | 20 | 15 |  | model, parameters from schematic blocks and extracted pd_ff4 |  |
| model_scan_full_scale: points of the same map at full scale: too few transitions or no sync (L9; the second review, case 4) | own | >= 1 points | 34 | 36 | 35 |  | model, parameters from schematic blocks and extracted pd_ff4 |  |
| offset_trim_range: the logic's idle-input search ends inside the DAC's range (not at +-63 with every decision one way), every sample (review R2) | own | >= 1 | 1 (worst of 30) | 1 (worst of 30) | 1 (worst of 30) |  | schematic |  |
| offset_untrimmed_planted: untrimmed input-referred offset, every sample, no larger than the 20 mV that the sens bench plants at the la input, both signs (the architecture, Benches; review R2) | own | <= 20 mV | 7.231 (worst of 30) | 8.42 (worst of 30) | 6.393 (worst of 30) |  | schematic |  |
| sens_trim_range: in the sens bench, the logic's idle-input search ends inside the DAC's range for both signs of the planted offset (review R2) | own | >= 1 |  | 1 |  |  | extracted pd_ff4, other blocks schematic |  |
| logic_lint: Verilator --lint-only -Wall warnings on rtl/ | own | <= 0 warnings | 0 |  |  |  | RTL (Verilator, Icarus) |  |
| logic_latches: latch cells, inferred latches or logic loops in the Yosys (read_slang) synthesis of rtl/ | own | <= 0 latches | 0 |  |  |  | RTL (Verilator, Icarus) |  |
| lane_pullin_ratio: the model's pull-in from the lane's start over the transistor lane's (review R11, L5) | own | 0.8 to 1.2 | **1.282** | **1.205** | **1.282** |  | model over the transistor lane (extracted pd_ff4) | yes |
| lane_quadrature: CKQ' against CKI' where the latches see them, minus 90 degrees, over the checked bits (review L3; architecture, Budgets) | own | -0.03 to 0.03 UI | 0.0006038 | -0.0005223 | 0.00141 |  | extracted pd_ff4, other blocks schematic |  |
| lane_dither: the recovered clock's crossings at the latches against their own straight-line fit over the checked bits (architecture, Budgets) | own | <= 0.08 UIpp | **0.1235** | **0.1331** | **0.1184** |  | extracted pd_ff4, other blocks schematic | yes |
| lane_replay_sync: the lane's sampled DQ/EQ through the compiled logic: PRBS7 sync (review L11) | own | >= 1 | 1 | 1 | 1 |  | the transistor lane's words (extracted pd_ff4) through the RTL |  |
| lane_replay_errors: the same: the logic's checker counts no error (review L11) | own | <= 0 errors | 0 | 0 | 0 |  | the transistor lane's words (extracted pd_ff4) through the RTL |  |
| lane_model_assertions: assertions of the model and the logic in the lane bench's bring-up and twin run | own | <= 0 failures | 0 | 0 | 0 |  | model, parameters from schematic blocks and extracted pd_ff4 |  |
| model_search_locked: bring-up with the oscillator's centre swept +-2 % (two band steps) in 0.25 % steps: every case locks (review R3) | own | >= 1 | 1 | 1 | 1 |  | model, parameters from schematic blocks and extracted pd_ff4 |  |
| model_search_lock_time: the same sweep: the slowest reset to lock (review R3) | own | <= 40 us | 36.04 | 36.1 | 35.16 |  | model, parameters from schematic blocks and extracted pd_ff4 |  |
| model_search_integ_low: the same sweep: integ after the band is chosen again stays a quarter of the span clear of its low rail (review R3, L7) | own | >= 32 | 54 | 50 | 58 |  | model, parameters from schematic blocks and extracted pd_ff4 |  |
| model_search_integ_high: the same, from the high rail (review R3, L7) | own | <= 95 | 79 | 77 | 77 |  | model, parameters from schematic blocks and extracted pd_ff4 |  |
| model_trim_locked: bring-up with +-15 mV planted at the la input, at the full eye and at 40 mVppd at the pad: every case locks (review R2) | own | >= 1 | 1 | 1 | 1 |  | model, parameters from schematic blocks and extracted pd_ff4 |  |
| model_trim_residual: the same cases: the largest input-referred offset left after the logic's trim on live data (review R2; architecture, Budgets) | own | <= 8 mV | 1.282 | 1.577 | 0.1999 |  | model, parameters from schematic blocks and extracted pd_ff4 |  |
| trim_in_range: the logic's offset trim in the model, the pad step and la measured at the corner and the loop on its design targets: +-15 mV planted at the la input, at the full eye and at 40 mVppd at the pad, every case ends inside the DAC's range | own | >= 1 | 1 | 1 | 1 |  | model, the pad step and la from schematic blocks, the loop at its design targets |  |
| model_ramp_locked: locked at -40 C from the worst landing of the band-search sweep, the junction ramped to 105 C: ready throughout (review R10, L7) | own | >= 1 | 1 | 1 | 1 |  | model, parameters from schematic blocks and extracted pd_ff4 |  |
| model_ramp_errors: the same ramp: PRBS errors counted by the logic (review R10) | own | <= 0 errors | 0 | 0 | 0 |  | model, parameters from schematic blocks and extracted pd_ff4 |  |
| model_stall: the oscillator stopped for 1 us after lock: the word-clock watchdog restarts bring-up and the model locks again (review R9) | own | >= 1 | 1 | 1 | 1 |  | model, parameters from schematic blocks and extracted pd_ff4 |  |
| la_gain_tt: small-signal gain of the three stages (architecture, Budgets: >= 30 dB) | own | >= 30 dB | 32.47 |  |  |  | schematic |  |
| la_gain: small-signal gain of the three stages at every corner (architecture, Budgets: >= 27 dB at slow) | own | >= 27 dB | 32.47 | 31.88 | 33.12 |  | schematic |  |
| la_gain_fast_hot: small-signal gain of the three stages, fast and hot at the low supply (the crossed corners) | own | >= 27 dB |  |  |  | fast temp=105 vdd=1.14: 27.33 | schematic |  |
| la_bandwidth: bandwidth of the three stages (architecture, Blocks and ports) | own | >= 750 MHz | 873.4 | 914.4 | 798.5 |  | schematic |  |
| la_saturation: every current-carrying device of la and os_dac saturated at os -63, 0, +63 (review R2) | own | >= 1 | 1 | 1 | 1 |  | schematic |  |
| cp_steering: worst steering error of a charge-pump cell over the 16 input cases at pd_ff4's output levels (review R6) | own | <= 10 % | 2.754 | 5.633 | 0.5035 |  | extracted pd_ff4, other blocks schematic |  |
| cp_saturation: every charge-pump cell device saturated in every input case, PP/PN at 0.9 V (review R6) | own | >= 1 | 1 | 1 | 1 |  | extracted pd_ff4, other blocks schematic |  |
| cp_saturation_08: the same with PP/PN at 0.8 V, the contract's floor (review R6) | own | >= 1 | 1 | 1 | **0** |  | extracted pd_ff4, other blocks schematic | yes |
| pd_tail_ratio: least mean current over its mirror's current of pd_ff4's twelve tails (clock buffers, masters, slaves) over 127 bits of PRBS7 at lock, from the loads' currents on the extracted netlist (review L2) | own | >= 0.9 | 1.044 | 0.9366 | 1.174 |  | extracted pd_ff4, other blocks schematic |  |
| pd_tail_margin: least mean Vds - Vdsat of those tails over the same bits, Vdsat = max(VBN - Vth, 0)/n from a reference mirror device (the extracted netlist keeps nets, not devices), the la bench's 20 mV check (review L2) | own | >= 20 mV | 196.3 | 101.9 | 275 |  | extracted pd_ff4, other blocks schematic |  |
| pd_aperture: equivalent rectangular width (area over peak) of FF0's sampling function, the drawn detector, the model's parameter: the architecture's latch aperture budget of 0.10 UI (Budgets) | own | <= 94.12 ps | 77.62 | 85.14 | 73.06 |  | extracted pd_ff4 |  |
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
| demux_order_top_fast: order, pairing and polarity of DQ/EQ with the shortest run at 853.1 MHz, code 8: the dividers at the band search's top (second review, case 3) | own | >= 1 |  |  |  | fast run_codes=0 run_long=0 temp=105 tshort=1.1722e-09 vdd=1.14: 1 | schematic |  |
| demux_starts_slow_cold: divider start phases seen, slow and cold: every code and start state at 531.25 MHz simulates there (the long and short runs start from the same operating points as code 8's) | own | >= 4 |  |  |  | slow run_long=0 run_short=0 temp=-40: 4 | schematic |  |
| c2c_duty: clock converter duty at 531.25 MHz (architecture, Blocks and ports) | own | 45 to 55 % | 49.65 | 48.68 | 50.55 |  | schematic |  |
| c2c_duty_900: the same at 900 MHz, above the highest band a search can select (second review, case 3) | own | 45 to 55 % | 50.12 | 48.76 | 51.28 |  | schematic |  |
| vco_start: worst start from the DC point on the kick, every band at integ 0 and 127 (review R9); the lane idles 24 ns | own | <= 20 ns | 1.906 | 2.257 | 1.589 |  | schematic |  |
| vco_tail_ratio: least mean current over its mirror's current of the ring's and output buffers' tails over 10 cycles, band nearest 531.25 MHz, integ 64 (review L2) | own | >= 0.9 | 1.087 | 0.9807 | 1.221 |  | schematic |  |
| vco_tail_margin: least mean Vds - Vdsat (PSP's vdss) of those tails over the same cycles, the la bench's 20 mV check (review L2) | own | >= 20 mV | 135.6 | 39.41 | 223.8 |  | schematic |  |
| shifter_tail_ratio: least mean current over its mirror's current of the shifter's five stage tails over a clock period at code 8 (review L2) | own | >= 0.9 | 0.9566 | 0.91 | 0.9963 |  | schematic |  |
| shifter_tail_margin: least mean Vds - Vdsat (PSP's vdss) of those tails over the same period, the la bench's 20 mV check (review L2) | own | >= 20 mV | 156.1 | 26 | 271.2 |  | schematic |  |
| channel_loss: differential insertion loss at 531.25 MHz of the fitted ladder in ngspice (specification: 4 dB) | own | 3.9 to 4.1 dB | 4.028 |  |  |  | channel fit (RLGC ladder) |  |
| channel_pulse: ngspice pulse response against an FFT of the Touchstone S21, as % of the peak | own | <= 5 % | 0.5639 |  |  |  | channel fit (RLGC ladder) |  |
| flow_cells: standard cells placed, fill aside (design review M4) | own | <= 5000 cells | **8189** |  |  |  | routed netlist (OpenROAD) | yes |
| flow_power: the logic's power at typical with the activity of the model's locked run at tt (PRBS7) replayed on the routed netlist; printed, not bounded | own, stretch | printed | 7.81 |  |  |  | routed netlist (OpenROAD) |  |
<!-- rows: end -->

## Benches and their figures

Each block bench is a plain ngspice deck in benches/, and `signoff sim signoff/thurlo.toml BENCH --corner C` runs it at one corner. The figures below are what the rows in the table above read.

### Termination, amplifier and offset

The term bench drives the termination, with its ESD and pad capacitance, from a floating
differential port (2 x 50 ohm), so only the differential mode is excited.

| figure | what |
|---|---|
| rl_min_db | worst differential return loss from 50 MHz to 1.1 GHz (positive dB) |
| r_term_ohm | termination resistance a side, from the differential impedance at 1 MHz |
| vcm_v | the pads' DC level, the centre tap's VCM |
| c_side_ff | capacitance a side at 1.1 GHz (pad, ESD and resistors), from Im(1/Zd) |
| c_esd_ff | the two ESD diodes of one pad alone at VCM, at 1.1 GHz |
| i_term_ma | supply current of the termination |
| rl_with_la_min_db | the same return loss with the la on the pads (code 0, its bias, 60 fF loads); the la's first pair adds ~120-390 fF a side and a small negative conductance at high frequency; printed, not judged |

The la bench drives the la (three la_stage cells and os_dac, with its bias) from ideal sources
around the termination's VCM, loaded by ~60 fF a side for pd_ff4's data inputs and their wiring.
Its device parameters need the schematic, which is what la is simulated as (it has no layout).

| figure | what |
|---|---|
| gain_db, bw_mhz, peak_db | small-signal differential gain at 1 MHz, its -3 dB frequency, and the peaking above the 1 MHz gain, at code 0 |
| swing_v, out_high_v, out_low_v | limited single-ended swing (half the differential DC output at +-150 mV input), and OUTP's levels |
| os0_mv | input-referred systematic offset at code 0 |
| lsb_mv, range_mv | the DAC's step and reach, input-referred, from DC sweeps: the input at which OUTP - OUTN crosses 0 at codes -63, 0 and +63 |
| min_vds_margin_mv, sat_ok | at codes -63, 0 and +63, each with the input at that code's crossing: the smallest abs(vds) - abs(vdss) over every current-carrying MOS of la (the three stages' pairs and tails, the DAC's mirrors on and off, its PMOS sources); sat_ok is 1 above 20 mV. The DAC's decode gates and gate switches carry no current and are not counted |
| limited_min_vds_margin_mv | the same at code +63 with zero input: the later stages limit, and the on side of a limited stage is in triode by nature of a 0.55 V swing above a ~0.5 V threshold; printed only |
| noise_uv_rms | input-referred noise from 1 MHz to 1.5 GHz, code 0 |
| i_la_ma | supply current of la, bias excluded, code 0 |

The offset bench drives the la as the la bench does. Each run is one mismatch sample (30 a corner
in the rows offset_trimmed and offset_untrimmed), and a sample keeps its mismatch across alter and
every analysis.

| figure | what |
|---|---|
| untrimmed_mv | abs(input-referred offset) at code 0: a DC sweep of VD over +-60 mV in 5 mV steps brackets the crossing of OUTP - OUTN, and a second over +-0.2 mV around it in 10 uV steps gives it, interpolated |
| os_code | the code that the logic's idle-input search finds (benches/os_trim.inc: six decisions from an operating point at each code, input at VCM) |
| trim_ok | 1 when the search ends inside the range, 0 when it ends at +-63 with every decision one way (a failed trim, as in the logic) |
| trimmed_mv | abs(input-referred offset) at that code, by the same sweeps |

A crossing not found within +-60 mV is reported and its figure is not printed, so the run gives
its row no value.

### Channel

You regenerate the channel files with `make channel`: channel/trace.py writes channel/trace.s2p,
channel/fit.py writes channel/channel.lib, and channel/plot_loss.py writes
doc/plots/channel_loss.png; each file says which script wrote it.

The channel is the differential pair from the module's post-amplifier to the receiver pads: a board
stripline on FR-4 followed by a fine-line flex on polyimide. Each is a uniform RLGC line of the
differential mode (100 ohm differential).

| element | model |
|---|---|
| series | Z(w) = Rdc sqrt(1 + j w / w_skin) + j w L_ext, the causal skin-effect impedance: Rdc at DC, and above w_skin R ~ sqrt(f) with an equal internal reactance |
| shunt | Y(w) = j w C_ref eps(w) / Dk, where eps(w) is the wideband Debye (Djordjevic-Sarkar) permittivity: its loss tangent is nearly constant over the band, so G = w C tan(d) grows in proportion to f, and its real part falls slowly with frequency, as causality needs |

The flex trace width is the one free size: trace.py solves it so that the whole channel's |S21| is
-4.0 dB at 531.25 MHz. The lengths set the delay. trace.s2p is a 2-port of the differential mode
referenced to 100 ohm (port 1 the differential input pair, port 2 the output pair); for a symmetric
pair with no mode conversion it is SDD11, SDD21, SDD12 and SDD22 of the mixed-mode 4-port, and a
100 ohm differential source and load see Vout_d = S21 Vemf_d / 2.

channel/fit.py reads the Touchstone with scikit-rf and takes out the bulk of its delay by
de-embedding a matched 100 ohm line at port 2. The delay taken out, TD, is the delay at the top of
the data less 80 ps that the ladder's own L and C keep, so that its impedance stays near 100 ohm.
It then fits six identical T-sections to the delay-free S21 (and, lightly, S11). A section's
series branch is R0 + L0 plus two skin branches (Rk parallel Lk), and its shunt branch is C0 plus
two dielectric branches (Rd series Cd). Every value is fitted as a logarithm, so all are positive
and the ladder is passive. The subcircuit splits each series impedance equally between the two
legs, puts the shunt elements across the pair, and adds two 50 ohm lossless T lines (rel=10) that
carry TD. The script reads the written netlist back with a small AC solver and checks that it
gives the fitted response; a fit error over 0.2 dB up to 2 GHz, or a missing or malformed
Touchstone, stops it with a message and leaves channel.lib as it was.

The channel bench gives loss_531_db (.ac) and writes the single-bit pulse response to pulse.txt.
channel/pulse_check.py compares that pulse with a reference: the same source (differential EMF
0 to 0.8 V, one bit of 941.18 ps at the 50 % points, 120 ps linear edges, starting at 100 ps)
through the Touchstone's S21 into a matched load. The trapezoid's spectrum is exact (a rectangle
convolved with a rectangle), S21 is taken to DC by scikit-rf's extrapolation, and the inverse FFT is
zero-padded to 2.5 ps steps.

| figure | what |
|---|---|
| loss_531_db | loss of the fitted channel's differential S21 at 531.25 MHz, in ngspice |
| pulse_diff_pct | largest abs(ngspice - FFT) over 0 to 8 ns, in % of the FFT pulse's peak |
| loss_touchstone_db | -20 log10 abs(S21) of the Touchstone at 531.25 MHz |
| loss_err_db | abs(loss_531_db - loss_touchstone_db) |

### Oscillator

The oscillator with the integral DAC and the bias cell; the charge pump replaced by its mean sink
currents (200 uA on PP and on PN), band and integral codes from ideal sources, 20 fF a clock side
(the shifter's input). Each transient starts from the DC point with the kick.

| figure | meaning |
|---|---|
| f_bB_i0_mhz, f_bB_i127_mhz | frequency of band B at integ 0 and 127, over cycles 6-9 after the kick |
| cover_lo_mhz, cover_hi_mhz | ends of the continuous union of the bands' ranges that holds 531.25 MHz (both 531.25 if no band holds it) |
| min_overlap_pct | least overlap of adjacent bands through the integral range |
| step_max_pct, step_min_pct | largest and smallest band step at integ 0 |
| integ_span_pct | least integral span f(B, 127) / f(B, 0) - 1 over the bands |
| start_ns | worst time from the kick to the first CKI rise through 80 % of its amplitude, over every band run and the four start-up runs |
| min_swing_v | least single-ended CKIP swing over those runs |
| kvco_pct_per_100ua | f step for PP 200 to 300 uA, band nearest 531.25 MHz, integ 64, cycles 20-30 |
| kii_pct_per_100ua | the same band, integ 64 to 127 (II +252 uA), scaled to 100 uA |
| quad_err_deg, swing_v, cklow_v, ckhigh_v, vco_ma, pp_v, pn_v, ii_v | CKQ's lag behind CKI less 90 degrees, CKIP's swing and levels, the oscillator's supply current (with the currents leaving through PP, PN and II), the inputs' levels: rest run of the gain band |
| ii_v_max | II's level at band 31, integ 127, PP 300 uA |
| tail_min_ratio, tail_ratio_ring, tail_ratio_buf | rest run, cycles 20-30: each clock-path tail's mean current over its mirror's (w / 4u x 100 uA); least of all, of the ring, of the buffers |
| tail_min_margin_mv, tail_min_inst_margin_mv | the least mean Vds - Vdsat (PSP's vdss) of those tails, judged at 20 mV, and its worst instant (printed only); the mean is judged because a tail node dips only while its pair crosses over |
| meas_failures | measurements that failed (must be 0) |

The four start-up runs take bands 0 and 31 at the proportional extremes: integ 0 with PP 100 / PN
300 uA and integ 127 with PP 300 / PN 100 uA.

### Shifter

Ideal quadrature CML clocks at 531.25 MHz (CQ 90 degrees behind CI) drive the shifter; each output
side carries 60 fF (two pd_ff4 local clock buffers and one c2c). Delays are taken at the
differential zero crossings, rising, from 3.5 ns. The tail figures are taken at code 8 over the last
clock period (4.62-6.5 ns), for each of the I path's five tails (four delay stages at 0.5 mA, the
output stage at 1 mA): tail_min_ratio is the least mean current over its mirror's current,
tail_min_margin_mv the least mean Vds - Vdsat, judged at 20 mV, tail_min_inst_margin_mv its worst
instant (printed only). The Q path is the same circuit at the same code.

### Clock converter

The c2c bench drives one c2c loaded with 30 fF (the high end of the demux's 15 to 30 fF) from an
ideal CML clock (a sine, high VDD, low VDD - 0.55 V, 1.1 Vppd) at 531.25 MHz, then at 750 MHz (the
highest band a band search can select at tt) and 900 MHz (above the highest at fast). It takes
the duty cycle and the delays at OUT = VDD/2 against the input's differential zero crossings,
after 8 ns of settling.

### Demultiplexer

The demux bench drives the block from ideal CMOS clocks and four known streams, and checks the
order, pairing and polarity of the words, the divider start states, the timing at the outputs and
inside the block, the droop of a held output, the supply current and the input load.

| Item | What the bench does |
|---|---|
| Streams | Four designed sequences of 64 elements (serial bits 2n on D0 and 2n+1 on D180, edge samples 2n on E90 and 2n+1 on E270). Over the five checked words of every alignment, the 16 outputs' histories differ from one another, from each output's own stream one or two elements early or late, and from every other stream's element at the same or a neighbouring place. An output swap, a bit-reversed word, a pairing error of one position, an E90/E270 or D0/D180 swap, a stale edge sample or an inversion shows as a mismatch, and the alignment that matches is unique. |
| Clocks | CKI and CKQ with 60 ps edges. CKQ is fixed; CKI moves by (code - 8)/32 UI (CKQ lags CKI by 470.6 ps at code 8, 705.9 ps at code 0, 235.3 ps at code 16). |
| Launch | Each stream changes tdl after its launching edge (pd_ff4's clock-to-Q plus the c2c delay, 150 to 300 ps); the runs alternate 150 and 300 ps. |
| Runs | Codes 0, 8 and 16 at 531.25 MHz with the four divider start states (one at code 0, two at code 8, one at code 16), then at code 8 the longest CKI period the band search can select (311.9 MHz, band 0, integ 0 at ss, 1.26 V) and the shortest (841.1 MHz, band 31, integ 127 at fast; a row sets its own top through tshort). Each run simulates 29.25 CKI periods. |
| Start states | Each .ic state of the two dividers (y1, xm1, xm2, y2 and y2n = not y2) is one word alignment; each must divide and give words in order. starts_seen counts the distinct alignments found (4 expected). |
| Loads | 20 fF on each DQ/EQ (a logic input and its wire), 180 fF on CK133 (16 flip-flops at ~10 fF and 20 fF of wire), 4 fF from CK133 into each output (half of ~100 um of route beside CK133 at ~0.08 fF/um). |

| Figure | Meaning |
|---|---|
| order_ok_c0, _c8, _c16, _long, _short | 1 when every run of that group matched exactly one alignment, with clear levels, no glitch and every measure found |
| setup_ps_*, hold_ps_* | worst time from the last DQ/EQ change to a CK133 rising edge, and from the edge to the next change, at 0.5 VDD, over the checked words |
| ecross_setup_ps_*, ecross_hold_ps_* | worst margin of the edge samples' crossing from CKQ to CKI inside the block |
| line_setup_ps_*, line_hold_ps_* | worst margin of the aligned streams at the quarter-rate phases that take them, the final rank's straight take included |
| droop_mv, droop_mv_long, droop_mv_short | worst distance of a held DQ/EQ from its rail, from 200 ps before each checked CK133 rising edge to the next CK133 falling edge (531.25 MHz runs, then each period) |
| starts_seen | distinct word alignments found over the 531.25 MHz runs |
| ck133_mhz | CK133 frequency at code 8 |
| demux_ma | average supply current over the checked words, worst 531.25 MHz run |
| cin_<input>_ff | charge drawn at a rising input edge over VDD: the load on the c2c |

## Power

The whole lane from the 1.2 V supply over the 127 checked bits (the CI run of commit b5176ca, bench lane): 38.5 mW at
tt, **36.2 pJ/bit** against the 60 pJ/bit row (33.8 mW and 44.1 mW at slow and fast: 31.8 and
41.5 pJ/bit). The oscillator, its buffers, the shifter and the clock converters are in it; the
bench's 100 uA reference too. By block at tt, from each block bench's supply current (same run):

| block | mA at tt | bench |
|---|---|---|
| term (its common-mode divider) | 0.20 | term |
| la with os_dac (three stages and the DAC's constant current) | 6.55 | la |
| pd_ff4 (four flip-flops with their clock buffers and tail bias) | 11.45 | pdcp |
| cp | 0.56 | pdcp |
| vco (ring, output buffers and tail bias, at the gain band's rest) | 6.72 | vco |
| shifter | 5.81 | shifter |
| c2c (each of six) | 0.19 | c2c |
| demux | 0.23 | demux |

The blocks' sum, with six converters, is ~32.7 mA (39.2 mW); the lane's own figure (38.5 mW) is
the one the row judges (the idac, the bias cell and the reference are in it, the blocks' bench
loads are not).

The logic is not in the lane's figure. Its estimate, from the flow bench at typical (same run):
**7.81 mW**, with the activity of the model's locked run at tt (PRBS7) replayed on the routed
netlist (Logic implementation). Lane and logic together make **~41.2 pJ/bit at tt** (35.9 +
7.8 mW over 1.0625 Gb/s), an estimate: the logic's figure is OpenSTA's from the typical Liberty,
not a simulation of the transistors.

## Running the real-number model

### Building and running

You build the model in a fresh folder DIR from the project's root:

    verilator --binary --timing -j 2 -Wno-fatal --top-module thurlo_model -Mdir DIR model/*.sv rtl/*.sv

and run it as `DIR/Vthurlo_model +params=FILE [options]`. model/rnm.py does both for the benches.
The logic (rtl/) sits inside the model unchanged. Time advances in fixed steps of UI / 32 (or
finer with +steps_per_ui), rounded down to an even number of femtoseconds, and every waveform is a
real. The source is PRBS7 or PRBS31 from seed 0x7F, exactly as model/prbs.py makes it, an idle 0
before its first bit; its data start at 5 ns, and the logic's reset is low from 1 ps to 0.1 us.
Each run prints its figures as `name = number` lines and ends with `assert_failures = N`; each
failure prints a line `ASSERT FAIL <file>: <what>`.

### Options

| option | what it sets | default |
|---|---|---|
| +params=FILE | the parameter file (below); a missing or unreadable file, a missing name or a wrong count stops the run | required |
| +mode=M | bringup, jtol, lane, ramp, scan or trim | bringup |
| +pattern=7 or 31 | the source's pattern; 31 also sets CTRL bit 1 through the register port | 7 |
| +ppm=X | the reference's offset: 66.40625 MHz x (1 + X 1e-6) | 0 |
| +amp=X | the source's amplitude, 1 being the lane's 800 mVppd EMF; 0 or less stops the run | 1 |
| +offset_mv=X | an offset planted at the la input, in mV (the trim cases) | 0 |
| +fshift_pct=X | the oscillator's whole table shifted by X % (the band-search sweep) | 0 |
| +seed=N | the seed of the random jitter and of the la's noise | 1 |
| +tmax_us=X | the run's end | 60 in bringup, 400 otherwise |
| +lock_tmax_us=X | the lock time-out of jtol, ramp, scan and trim; at it the run prints its no-lock figures and ends | 60 |
| +trace=FILE | writes `time_us state band integ os shift ready` at each word clock where one of them changes | none |
| +stall_us=A,B | stops the oscillator from A to B us; bringup then runs until ready rises again after B | none |
| +steps_per_ui=N | time steps a UI, at least 32 | 32 |
| +sj_hz, +sj_uipp, +rj_ui | sinusoidal and random jitter of the source outside the jtol sweep | 10e6, 0, 0 |
| +tj_c=X | the junction temperature | the file's temp_c |
| +dfdt_ppm_k=X | the oscillator's temperature coefficient around the found band | 0 |
| +ft=T:R,T:R,... | F(T) / F(temp_c) at a few junction temperatures (ascending), linear between them and held beyond the ends, in place of dfdt_ppm_k | none |

Mode options: jtol takes +sj_hz (10e6), +sj_step_uipp (0.05), +sj_steps (12), +sj_periods (10)
and +settle_us (2). lane takes +band, +integ, +os, +shift (8), +dump=FILE and +start_ui (0.5).
ramp takes +t0_c, +t1_c, +ramp_us, +settle_us (2), +ramp_back=1 and +dfdt_ppm_k or +ft (one of
them is required). scan takes +settle_us (2), +scan_s (1), +scan_d (2), +scan_j=FIRST,LAST
(-4,4), +scan_step (15) and +scan_sh=FIRST,LAST (0,16), with the stress options of bringup.

### Modes

| mode | what the run does | what it prints |
|---|---|---|
| bringup | reset, then runs until ready or tmax_us | locked, lock_us (ready's rise from t = 0), band, integ, os, shift |
| trim | bring-up until the sequencer leaves its offset trim for PRBS sync, or until a fault or lock_tmax_us | trimmed (1 when the trim ended inside the DAC's range), trim_us, band, integ, os, shift |
| jtol | bring-up, settle_us, then each amplitude k x step (k = 1 .. sj_steps) for one settling SJ period, sj_periods measured periods and one more | locked, lock_us and the codes at ready; a line `jtol_point uipp= ber= margin_ui= errors= bits= ready=` for each amplitude; jtol_uipp, the largest amplitude below the first whose ber exceeds 1e-12 |
| lane | the transistor lane's twin: the codes forced, the logic held in reset, the oscillator free-running from t = 0, an idle 0 for 24 ns, then PRBS7 of 64 + 127 + 28 bits whose first transition reaches the la output start_ui half-periods after an edge-clock crossing | freq_error_pct, la_extra_delay_ps, lane_errors, lane_bits, lane_votes_late, lane_votes_early and the codes; the dump file |
| ramp | bring-up at t0_c, settle_us, then the junction ramped to t1_c over ramp_us (and back with ramp_back=1), errors counted against the transmitted bits | ramp_locked (ready held throughout), ramp_errors, ramp_bits, integ_min, integ_max, ramp_t_c |
| scan | bring-up, settle_us, then the logic's margin scan through the register port, each point taken as the scan hands it over | a line `scan_point idx= shift= j= os= errors= flagged= lost=` a point; scan_slip_bits, scan_wait_words, scan_points, scan_os0, scan_error_free, scan_full_scale, scan_lost |

In jtol, each checked data bit's margin is its distance from the nearest zero crossing of the la
output less half the aperture, in UI; ber is the mean over the bits of Q(margin / 0.01 UI), a
margin of 0 or less counting 1/2; errors count the decided data bits against the transmitted ones
at the latency fixed at the start of the measured periods. In the jtol sweep the rail, table and
fault checks print `# jtol sweep: ...` lines instead of failures, since an amplitude beyond the
tolerance may unlock the loop. The lane dump holds `# t_data`, `# la_delay`, `# la_block_delay`
and `# f_free` header lines, then `v T V` samples of the la's differential output and `q T`
crossings of CKQ' at the latches, in seconds and volts. In scan, os = clamp(os0 + j x step,
-63..63), and the count of a flagged point is full scale (16 x D).

### The parameter file

One line a parameter, `name count v1 .. vcount`, numbers only; lines starting with # are
ignored, and every name is required. model/measure.py writes it at each corner into the run's
folder.

| name | count | what it is |
|---|---|---|
| temp_c, vdd, ui_ps | 1 each | the corner's junction temperature and supply, the UI |
| pad_dt_ps, pad_step_v | 1, N | the differential pad voltage answering the bench source's step from its 0 to its 1 level at t = 0 (the middle of its 120 ps edge), less its value before the step, every pad_dt_ps; an idle 0 is -v_final / 2 |
| la_gain_db, la_bw_mhz | 1 each | the la's small-signal gain and -3 dB bandwidth |
| la_swing_v | 1 | the limited single-ended swing: the differential output limits at +- it |
| la_delay_ps | 1 | pad crossing to la output crossing on the pad step |
| la_lsb_mv, la_os0_mv | 1 each | the offset DAC's step (code c acts as + c x LSB at the input) and the la's own offset at code 0 |
| la_noise_mv_rms | 1 | input-referred noise, integrated |
| ff_clkq_ps, ff_aperture_ps | 1 each | the detector flip-flops' clock-to-Q and sampling-window width |
| vote_df_pct, vote_latency_ps, vote_tau_ps | 1 each | the oscillator's frequency step while one late vote is on (early: minus), its delay to 50 % and first-order time constant |
| f_rest_ratio | 1 | settled frequency with the real cp at rest over the table's |
| band_f_i0_mhz, band_f_i64_mhz, band_f_i127_mhz | 32 each | each band's free-running frequency at integ 0, 64 (0: not measured) and 127, at temp_c |
| shift_step_ps | 1 | the data clocks' delay per shift code (code 8 the centre) |
| quad_err_ui | 1 | CKQ' lag behind CKI' at the latches, less 0.5 UI |

### How the parameters are measured

Each group is one function of model/measure.py that writes short ngspice decks through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST into $SIGNOFF_DIR and runs them on one thread; nothing is cached or shared between runs. A failed
simulation or measure ends the bench with a message naming its deck, and no figure is printed
from it. The CPU time of each group is logged as a `# cpu GROUP: N s` line.

| group | parameters | how |
|---|---|---|
| pad step | pad_step_v | the lane's source (800 mVppd EMF behind 100 ohm differential, 120 ps edge, at the termination's common mode) through the channel into term; one 0 to 1 step, the differential pad voltage every UI/32 over 16 UI, less its value before the step |
| la | la_gain_db, la_bw_mhz, la_noise_mv_rms, la_swing_v, la_lsb_mv, la_os0_mv, la_delay_ps | la with its lane loads (pd_ff4 with its clocks held, the 20 fF wire): .ac, .noise from 1 MHz to 1.5 GHz, DC sweeps at codes -63, 0 and +63 as the la bench does, and the pad step as the la's input, from its 0 V crossing to the output's |
| detector | ff_clkq_ps, ff_aperture_ps | pd_ff4 on ideal CML quadrature clocks (100 ps edges) loaded by cp and the wire: clock-to-Q from each pin clock crossing to the output crossing; the aperture as the equivalent rectangular width (area over peak) of FF0's master sampling function, from 2 mV x 20 ps pulses at 15 ps steps, one pd_ff4 copy a position, the master held at its balance and read 25 ps after the last pulse, the grid growing until both ends are under 2 % of the peak |
| band table | band_f_i0_mhz, band_f_i127_mhz, band_f_i64_mhz | vco, idac and bias with 20 fF a clock side and ideal 200 uA sinks on PP and PN; every band at integ 0 and 127, each code a run from the kick counted over cycles 2 to 4, the codes set by `alter` and each run ending just after its last counted crossing; integ 64 the same way on the band nearest 531.25 MHz and two bands either side |
| vote and quadrature | vote_df_pct, vote_latency_ps, vote_tau_ps, quad_err_ui, f_rest_ratio | bias, idac at 64, the vco on the band nearest 531.25 MHz, the shifter at code 8 with the lane's loads, the real cp on PP and PN driven at pd_ff4's output levels: at rest, forced late (D0 = E270 = 1), forced early (D0 = E90 = 1); a static forced state holds two votes, so vote_df_pct is a quarter of the step between them; latency and time constant from the oscillator's phase against the rest run, fitted with a delayed first-order step; quad_err_ui from FF90's local clock buffer against FF0's and FF270's against FF180's; f_rest_ratio the rest run's frequency over the table's at the same codes, times the settling of the early count (cycles 20 to 22 against 2 to 4 at that band, integ 64) |
| shifter | shift_step_ps | the shifter on ideal quadrature clocks at codes 0, 8 and 16, 60 fF a side |

`model/measure.py` alone, in a signoff command environment, prints every parameter as
`name = number` and writes params.txt; `model/measure.py --dfdt BAND INTEG T1 [T2 ...]` prints
the frequency at one code at the corner's and the other junction temperatures, and the fitted
dF/dT.

## Timing budget and bathtub

Bench budget (model/budget.py, the CI run of b5176ca): sensitivity as 14 times the input-referred noise from .noise
(the reference paper's section III.B estimate; the termination and the la, noiseless source
resistors, referred to the pads), and the timing margin at the decision point split into its
jitter terms, each measured at the corner (UI, peak-to-peak unless stated).

| term | tt | slow | fast |
|---|---|---|---|
| input-referred noise (uV rms) | 71.2 | 80.6 | 59.8 |
| sensitivity, 14 x noise (mVppd; stretch row <= 25) | 1.00 | 1.13 | 0.84 |
| channel ISI (PRBS7 crossings at the pads) | 0.037 | 0.039 | 0.034 |
| la ISI (added at its output) | 0.043 | 0.053 | 0.031 |
| latch aperture | 0.082 | 0.090 | 0.078 |
| bang-bang dither (from the measured vote step and loop delay) | 0.106 | 0.111 | 0.097 |
| quadrature at the latches | 0.00007 | 0.0002 | 0.00007 |
| half a shifter step | 0.016 | 0.017 | 0.014 |
| random jitter, 14 x 0.01 UI rms (1e-12) | 0.14 | 0.14 | 0.14 |
| **margin left** | **0.576** | **0.550** | **0.607** |

The bathtub at tt (doc/plots/bathtub_tt.png, dual-Dirac from the deterministic sum with 0.01 UI
rms Gaussian jitter) opens 0.578 UI at 1e-12. The dither term is the densest pattern's limit
cycle; the lane measured 0.12-0.13 UIpp (row lane_dither, pending), so the margin left with the
lane's dither is up to ~0.03 UI smaller. The latch aperture is the drawn detector's sampling
function with both tails under 2 % of its peak (the design review, M2). The noise-limited sensitivity (~1 mVppd) is far below
the 40 mVppd that the slice is specified at: offset, ISI and the latch set it there (bench sens:
0 errors at 40 and at 25 mVppd at slow).

## Margin maps

The built-in scan (Modes) under a stress that puts the eye's edges inside the scan (the design
review, L9): 40 mVppd settled at the pads (the threshold axis) and 0.4 UIpp of sinusoidal jitter
at 151 MHz, far above the loop's tracking (the time axis); 17 shifts x 5 thresholds (os0 + j x 15
codes, j = -2..2), 32 counted bits a point, the integral loop frozen.

**In the model, every corner (bench model, the CI run of b5176ca):** error-free points 20 / 20 / 15
and full-scale points 34 / 36 / 35 of 85 at tt / slow / fast (rows model_scan_error_free and
model_scan_full_scale). At every corner the outer thresholds (j = +-2, ~+-21 mV at the la input)
read full scale at every shift (the input never crosses them: too few transitions), the centre
threshold is error-free over most shifts with a few errors at the ends (the eye's edges under the
SJ), and the thresholds j = +-1 (~+-11 mV) read a few errors of 32, full scale at 0 / 2 / 1 points
at tt / slow / fast (too few transitions). No point was lost (the clock never slipped). Plots:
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

You run the transistor map with `make scan-map`, or with
`signoff sim signoff/thurlo.toml scan --corner tt` (model/scan.py, `--jobs N` decks at once). It
takes an hour or more and no row uses it.

The script first runs the model's scan under the map's stress, which gives the codes that the logic
found (band, integ and the trimmed os) and the model's map. It then runs the whole transistor lane
once for each threshold, with the os and shift codes following the scan's schedule point by point,
after a prefix of 160 bits at the trimmed codes in which the loop pulls in and the checker syncs.
The decks hold the same lane, source and seeds, so together they make one map, as the logic's scan
takes one threshold at a time. Each deck's received words are replayed through the compiled logic
(tb/replay.sv), whose margin scan counts each point as on silicon, and the script counts the same
points against the transmitted sequence; the two counts must agree point by point, and the logic
must ask for the deck's codes word by word.

| figure | what |
|---|---|
| points, error_free_points, full_points | the transistor map, as the logic counts it |
| model_error_free_points, model_full_points | the model's map at the same stress |
| agree_points | points where the logic's count equals the script's |
| codes_ok | 1 when the logic asked for the deck's codes |
| map_ok | 1 when the map has an error-free point and a full-scale point; the script exits non-zero otherwise, after printing the figures |

The script also prints a `# point shift j os errors` line a point and writes scan_CORNER.png (the
transistor map beside the model's). A failed simulation, build or replay ends it with a message and
no figure.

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
  the CI run of commit b5176ca, bench model). Reset to lock 34.1 / 34.1 / 34.9 us at tt / slow /
  fast against the 40 us stretch row.
- doc/plots/eye_la_tt.png, eye_la_slow.png: the la output over the transistor lane's 127 checked
  bits (same run, bench lane): eye width 0.920 / 0.911 / 0.936 UI at tt / slow / fast (row >= 0.55
  at slow), height 541 / 562 / 513 mV; the model's eye within 0.96-1.03 of it.
- doc/plots/channel_loss.png: the channel's loss, 4 dB at 531.25 MHz (channel/plot_loss.py).
- doc/plots/bathtub_tt.png: the budget's bathtub at tt (above).

## Layout

The detector pd_ff4 (four CML master-slave flip-flops with their local clock buffers) is drawn by
layout/pd_ff4.py on klayout.db with the kit's SG13_dev PCells: one flip-flop cell placed four
times, mirrored about the centre lines, the data input down the centre to the four masters with
equal wire, and the local tail bias in a strip between the upper and lower halves; 72.1 x 131.2 um
(doc/plots/pd_ff4_layout.png). `signoff run signoff/pd_ff4.toml`
judges its DRC, LVS, capacitance extraction and the four flip-flops' clock-to-Q spread (<= 2 ps):
SIGNOFF PASS in the run above (clock-to-Q spread 0.609 / 0.758 / 0.535 ps at tt / slow / fast,
the clock pins driven by the shifter's own output stage and the data pins by the la's last stage). Every bench that holds pd_ff4 simulates its
extraction, each joined device with the extraction's pre_layout=0 (the design review, M1). The
other blocks are schematics with estimated wire loads; the logic is placed and routed by the flow
bench (below).

You draw the detector with `make layout`. It runs layout/pd_ff4.py on klayout's Python module
($PYTHON_EXE where it is set, else python3; the kit's PCell library comes from $PDK_ROOT) and writes
build/pd_ff4.gds and doc/plots/pd_ff4_layout.png.

One flip-flop cell (pd_ff4_ff) is placed four times, mirrored about the block's two centre lines.

| flip-flop | place |
|---|---|
| FF0 | top left |
| FF180 | top right |
| FF90 | bottom left |
| FF270 | bottom right |

In the cell, from the outer edge inwards, come the slave latch, the local clock buffer and the
master latch, each with its clock pair, cross pair, tracking pair and load resistors, and below
them the bank of the three tails: four rows of 8u fingers, each tail four devices in parallel, with
a second substrate tie row above the bank that keeps every NMOS within 20 um of a tie. The tail bias
(a one-finger mirror of VBN, a PMOS mirror, the 32u diode and its 0.55 kohm drain resistor) sits in
the strip along the horizontal centre line between two VSS rails, which are joined across it, and
VBN enters it on Metal4 from the left edge. VDD runs along the top and bottom edges; the clocks CKI (top) and CKQ (bottom) run outside VDD. DP (Metal4)
and DN (Metal5) run down the vertical centre line one over the other and branch to the four
masters with equal wire. The outputs leave on Metal4 at the outer edges.

| layer | use |
|---|---|
| Metal1, Metal2 | inside a device (finger straps, gate bars) |
| Metal3 | vertical wiring |
| Metal4 | horizontal wiring between the blocks of a flip-flop, DP |
| Metal5 | VDD straps, DN |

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
| setup slack (ns) | +0.396 | +0.146 |
| hold slack (ns) | +0.203 | +0.049 |

Routed with no violation (routing DRC, antenna, max slew, capacitance and fanout at both corners
0), 8,189 standard cells placed (763 flip-flops), 119,144 um2 of cells, in 265 s and 354 CPU s on 2
threads (the CI run of commit e6ac26c). The global router keeps 90 % of Metal2's capacity for the
cells' pin access, so detailed routing ends clean in five passes, and detailed routing reuses the
global router's access points. The flow stops at its final report: the per-stage metrics, the
IR-drop analysis, the report's images and the merged GDS are not made, because nothing reads
them. The power at typical, 7.81 mW, comes from OpenSTA with the
activity of the model's locked run at tt: the bench records the logic's ports in the model,
replays them on the routed netlist in Icarus (which must give the RTL's ready, state, band and
integ at all 5,921 CK133 falls of the run) and reads the 8 us that follow the first 2 us after
ready as a VCD (27,627 pins annotated). **The cell count is over the architecture's 5,000**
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
that passes into one that fails (the CI run of commit cdd152e, faults check).

| fault | slip | row that catches it | figure under the fault |
|---|---|---|---|
| prbs31_tap | the PRBS31 checker's recurrence one tap off (x^27 for x^28) | logic_failures (bench logic) | 3 cases fail: PRBS31 never syncs |
| os_dac_crossed | the offset DAC wired to the other sides of the first stage's loads in spice/la.sp | trim_in_range (bench trim) | 0 at every corner: the model measures an LSB of -0.72 mV and every trim runs to a rail |
| term_half | the termination with half its parallel resistors | return_loss (bench term) | 8.4 dB at slow against 14 |
| clock_crossed | FF270's clock pair crossed in layout/pd_ff4.py | LVS (signoff/pd_ff4.toml) | four clock-pair devices wired differently from the schematic |

## CI time

You judge CI's cost as a ratio of two runs on one machine, because hosts of this machine kind
differ about twofold in speed. The CI run above ran at once with db4c8bf's on this 8-core machine,
each on four cores (`.ci/run` on clean clones with an empty HOME, /usr/bin/time, 2026-12-21):
e6ac26c took 3,242 CPU s and 895 s, db4c8bf 5,138 CPU s and 1,702 s. The ratio is 0.631 against the
0.6 that a two-core host needs, so it stands on the pending list after three recorded attempts
(0.877, 0.669 and 0.631; the README gives each pair). The os_dac_crossed fault's reruns take
0.11 of db4c8bf's time there, because it is caught on the short bench trim.

## Not met, and open

Everything not met stands on signoff/pending, which CI prints; each with its reason and, for a
row, its recorded attempts (doc/design-notes.md):

| item | figure | attempts |
|---|---|---|
| flow_cells: the logic's placed cells | 8,189 against 5,000 | three: the margin map out of flip-flops and shared counts (8,586), ABC_AREA (8,632, not adopted), duplicated registers removed (8,190, adopted; 7,589 with mux-D flip-flops, not adopted); out of reach (doc/attempts/) |
| lane_dither: the recovered clock's dither | 0.123 / 0.133 / 0.118 UIpp at tt / slow / fast against 0.08 | five: as built, the cp divider's lag removed, the cp at 0.73 and 0.6 of its current with and without the divider's capacitors; the dither follows the proportional step, and the pull-in at slow bounds the step |
| lane_pullin_ratio: the model's pull-in over the lane's | 1.28 / 1.21 / 1.28 (the model 50 / 47 / 50 bits against the lane's 39 / 39 / 39) against 0.8-1.2 | four: as built, and three models of the transistors' longer votes (1.000 / 1.000 / 1.051 at best), not adopted because the logic's bring-up on them takes 41-42 us against 40 |
| cp_saturation_08: the charge pump at 0.8 V, fast | upper quad 19 mV short (best attempt -4.4 mV) | three, none adopted; out of reach (doc/attempts/) |
| ci_cpu_ratio: CI's CPU time over db4c8bf's | 0.631 against 0.6 (3,242 against 5,138 CPU s, side by side) | three: 0.877, 0.669 and 0.631, the cuts of the design notes' CI time section |

Also outside the specification's rows: the transistor margin map at tt runs outside CI (bench
scan, its run named above); the logic's power is an estimate beside the energy row, not in it
(Power); the single-ended input mode and
reference-less lock are not built (the specification: "follow later").
