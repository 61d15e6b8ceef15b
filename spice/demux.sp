* demux: 1:4 demultiplexer of the four detector streams into the 16-bit CK133 word.
* Clocked-CMOS (C2MOS) latches (sg13_lv_nmos / sg13_lv_pmos, l = 0.13u), dynamic inside the block,
* a static output rank; 360 transistors.
*
* Inputs (rail-to-rail CMOS from the c2c converters, 531.25 Mb/s each, one bit per 2 UI):
*   D0   data sample launched at the CKI rising edge     E90  edge sample launched at the CKQ rising edge
*   D180 data sample launched at the CKI falling edge    E270 edge sample launched at the CKQ falling edge
*   CKI, CKQ 531.25 MHz; CKQ lags CKI by 0.25 .. 0.75 UI over the shift codes 0..16.
* Storage: every latch inside the block is one clocked inverter whose output node holds the bit
* as charge while the clock is off (no keepers). The longest such hold is two CKI periods (3.8 ns,
* the quarter-rate latches); the stage-1 latches hold half a CKI period, the dividers at most
* one. At slow (105 C) a held node drifts by less than 20 mV in 8 ns. The 16 outputs are static
* (the design review, L1): each output stage's clocked inverter sets an inner node that a weak
* keeper holds, and a static inverter drives DQ/EQ at every moment, so a held output neither
* leaks away nor keeps a step coupled from CK133 or the logic's wiring. A clocked inverter
* inverts: each path below has an even number of inversions (an inverter completes the count
* where one is short).
* Clocked inverters in series on complementary clocks cannot race a value through two stages
* during a clock overlap (one of the two opens only its pull-down, the other only its pull-up),
* so no non-overlapping clocks are needed.
* Structure (the architecture, Blocks and ports; the multiphase-clock 1:4 DMUX of the MUX/DMUX
* reference paper, section II.B):
*   1. each stream is first latched on the opposite phase of the clock that launched it, at the
*      centre of its bit (D0 closes at CKI falling, D180 at CKI rising, E90 at CKQ falling, E270 at
*      CKQ rising); the edge samples are then retimed to CKI (E90 by a latch closing at CKI
*      rising, E270 by one closing at CKI falling; two inverters before the crossing delay the
*      edge samples towards the middle of its window over the shift codes); a last latch open
*      while CKI is high brings every stream to one alignment: element n of every stream (bits 2n,
*      2n+1 and the edges after each) is steady from about a CKI rising edge to the next, one CKI
*      period after D0 element n was launched. An inverter on each aligned stream gives the
*      other polarity;
*   2. a divide-by-2 on CKI falling gives 265.6 MHz; a master-slave toggle flip-flop on it gives the
*      quarter-rate four-phase clock P0, P1, P2, P3 (132.8 MHz, rising edges one CKI period apart,
*      all at CKI falling edges, i.e. at the middle of the aligned streams' elements);
*   3. the four lines of each stream take elements k..k+3: a flip-flop on P1 (element k), a
*      flip-flop on P2 (k+1), a latch closing at P3 rising (k+2), and the final rank itself on P0
*      (k+3, taken straight from the aligned stream). At P0 rising the P1 and P2 flip-flops have
*      held for three and two CKI periods and hold one and two more, the P3 latch has held for one
*      and holds one more, and the stream is in the middle of element k+3 (half a CKI period
*      either side, less the phases' delay: the tightest input of the final rank);
*   4. one final rank on the rising edge of P0 (the falling edge of CK133) launches DQ7..DQ0 and
*      EQ7..EQ0: flip-flops on P0 for the P1 line, the P3 line and the stream, and for the P2 line
*      a latch open while P0 is high (the P2 flip-flop is steady from P2 rising to the next P2
*      rising, so the latch's output changes only at P0 rising, as a flip-flop's would); both end
*      in the static output stage (demux_ost). The output flip-flop inverts, the output latch does
*      not, so the lines take the stream polarity that makes every output non-inverting;
*      CK133 = not P0, so the logic captures on CK133 rising, two CKI periods later.
* Mapping (the architecture, the demux-to-logic contract): DQ[2j] = D0 element k+j, DQ[2j+1] =
* D180 element k+j, EQ[2j] = E90 element k+j, EQ[2j+1] = E270 element k+j, so DQ0 is the earliest
* bit, EQ[i] lies between DQ[i] and DQ[i+1]; no inversion anywhere (high in, high out).
* The dividers have no reset: each is a ring of three inversions through two latches, which has no
* stable state, so any power-up state divides.
* Ports: D0 E90 D180 E270 CKI CKQ DQ7..DQ0 EQ7..EQ0 CK133 VDD VSS

* ---------------------------------------------------------------------------------------------
* inverter; sizes given by the caller (beside each instance)
.subckt demux_inv A Y VDD VSS wn=0.5u wp=1u ng=1 len=0.13u
* pull-up: width wp from the caller, set by the load it drives; length from the caller (minimum
* for speed, longer only in a delay inverter)
XMP Y A VDD VDD sg13_lv_pmos w={wp} l={len} ng={ng}
* pull-down: width wn from the caller (half of wp: the pmos is ~2x weaker); length as the pull-up
XMN Y A VSS VSS sg13_lv_nmos w={wn} l={len} ng={ng}
.ends demux_inv

* clocked inverter = dynamic latch: drives Y = not A while EN = 1 (ENB = 0); while EN = 0 its
* output floats and holds the last value as charge
.subckt demux_cinv A EN ENB Y VDD VSS wn=0.5u wp=1u
* data pull-up, outer device of the stack: width from the caller (set by the output's load)
XMP1 p A VDD VDD sg13_lv_pmos w={wp} l=0.13u
* clock pull-up next to the output (off while holding: only its drain touches the stored node),
* same width as its series partner (the stack sets the drive)
XMP2 Y ENB p VDD sg13_lv_pmos w={wp} l=0.13u
* clock pull-down next to the output, same width as its series partner
XMN2 Y EN n VSS sg13_lv_nmos w={wn} l=0.13u
* data pull-down, outer device of the stack: width from the caller
XMN1 n A VSS VSS sg13_lv_nmos w={wn} l=0.13u
* estimated wire load: shared diffusion between the stacked devices
CWP p VSS 0.1f
* estimated wire load: shared diffusion between the stacked devices
CWN n VSS 0.1f
.ends demux_cinv

* ---------------------------------------------------------------------------------------------
* rising-edge master-slave flip-flop, Q = D taken at the rising edge of CK (CKB = not CK): two
* clocked inverters in direct series (dynamic). Q drives one latch input inside the block (~3 fF).
.subckt demux_ff D CK CKB Q VDD VSS
* master: transparent while CK = 0, x = not D; minimum-ratio 0.5u/1u stack, one gate load
XIM D CKB CK x VDD VSS demux_cinv wn=0.5u wp=1u
* slave: transparent while CK = 1, Q = not x = D; 0.5u/1u stack for the ~3 fF next input
XIS x CK CKB Q VDD VSS demux_cinv wn=0.5u wp=1u
* estimated wire load: master storage node, local
CW1 x VSS 0.5f
.ends demux_ff

* static output stage (the design review, L1): Q = A taken while EN = 1 (ENB = 0), held while
* EN = 0. The clocked inverter sets the inner node y = not A while EN = 1; the output inverter
* drives Q = not y at every moment; a weak inverter from Q back to y (the keeper) holds y while
* the clocked inverter is off. Q is never a floating node: a step coupled into it decays through
* the output inverter, and y, local and unloaded, keeps its level against leakage.
.subckt demux_ost A EN ENB Q VDD VSS
* clocked inverter: 0.5u/1u stack drives only y (the output inverter's gates ~3 fF, the keeper's
* drains); each stack is W/L ~1.9 (nmos) and ~3.8 (pmos) against the keeper's 0.3, so it
* overwrites the keeper
XC A EN ENB y VDD VSS demux_cinv wn=0.5u wp=1u
* output inverter: the logic's input and wire (20 fF) and a few fF of coupling to CK133; 1u/2u,
* the drive of the 2u/4u clocked stack: with 4 fF from CK133 a held output stays within ~31 mV
* of its rail at every corner (bench demux, droop_mv)
XO y Q VDD VSS demux_inv wn=1u wp=2u
* keeper: 0.15u (the narrowest device) x 0.5u, W/L 0.3 each side: weak against the clocked
* stack above, strong against the off stack's leakage
XK Q y VDD VSS demux_inv wn=0.15u wp=0.15u len=0.5u
* estimated wire load: inner node, local
CWY y VSS 0.5f
.ends demux_ost

* output flip-flop: Q = not D taken at the rising edge of CK (inverting; the callers feed the
* other polarity): a master clocked inverter and the static output stage as its slave
.subckt demux_ffo D CK CKB Q VDD VSS
* master: transparent while CK = 0; 0.5u/1u drives only the slave's data gates (~3 fF)
XIM D CKB CK x VDD VSS demux_cinv wn=0.5u wp=1u
* slave: transparent while CK = 1, Q = x = not D, static
XIS x CK CKB Q VDD VSS demux_ost
* estimated wire load: master storage node, local
CW1 x VSS 0.5f
.ends demux_ffo

* ---------------------------------------------------------------------------------------------
* toggle flip-flop (a divide-by-2 with no reset): master XM transparent while CK = 1 takes not YB
* = Y; slave Y transparent while CK = 0 takes not XM and so inverts at the falling edge of CK.
* Three inversions around the ring: no stable state, every one of the four (XM, Y) states lies
* on the one dividing cycle. Y changes on CK falling, XM (a copy of Y) on CK rising: for a 2f
* clock, Y and XM are f clocks 90 degrees apart (Y leads).
.subckt demux_tff CK CKB Y YB XM VDD VSS wns=0.5u wps=1u wni=0.5u wpi=1u
* master: transparent while CK = 1, XM = not YB = Y; 0.5u/1u, one or two gate loads
XIM YB CK CKB XM VDD VSS demux_cinv wn=0.5u wp=1u
* slave: transparent while CK = 0, Y = not XM; width from the caller (Y's load)
XIS XM CKB CK Y VDD VSS demux_cinv wn={wns} wp={wps}
* ring inverter: YB = not Y, drives the master and the caller's loads; width from the caller
XI Y YB VDD VSS demux_inv wn={wni} wp={wpi}
.ends demux_tff

* =============================================================================================
.subckt demux D0 E90 D180 E270 CKI CKQ DQ7 DQ6 DQ5 DQ4 DQ3 DQ2 DQ1 DQ0
+ EQ7 EQ6 EQ5 EQ4 EQ3 EQ2 EQ1 EQ0 CK133 VDD VSS

* ---- clock inputs: an input inverter gives the complement, a second one the true clock -------
* kib = not CKI: 1u/2u (~5 fF c2c load) drives 10 clock gates (~20 fF) + the next inverter + wire
XCI1 CKI kib VDD VSS demux_inv wn=1u wp=2u
* ki = CKI: 1u/2u for the same 10 clock gates in the other polarity
XCI2 kib ki VDD VSS demux_inv wn=1u wp=2u
* kqb = not CKQ: 0.5u/1u, 2 clock gates + the next inverter (~8 fF with wire)
XCQ1 CKQ kqb VDD VSS demux_inv wn=0.5u wp=1u
* kq = CKQ: 0.5u/1u, 2 clock gates
XCQ2 kqb kq VDD VSS demux_inv wn=0.5u wp=1u

* ---- 1. capture at the bit centre, retime the edges to CKI, align all four streams ------------
* (stage-1 latches 0.5u/1u: each drives one to three gates, ~3-8 fF)
* D0 (launched on CKI rising): latch open while CKI is high, closed at CKI falling (mid-bit)
XLA1 D0 ki kib da1 VDD VSS demux_cinv wn=0.5u wp=1u
* open while CKI is low: with XLA1 a flip-flop on CKI falling, da2 steady from CKI falling
XLA2 da1 kib ki da2 VDD VSS demux_cinv wn=0.5u wp=1u
* open while CKI is high: sa (= not D0) element n steady from CKI rising, one CKI period on
XLA3 da2 ki kib sa VDD VSS demux_cinv wn=0.5u wp=1u
* sab = D0: the other polarity, drives two line inputs
XIA sa sab VDD VSS demux_inv wn=0.5u wp=1u
* D180 (launched on CKI falling): latch open while CKI is low, closed at CKI rising (mid-bit)
XLB1 D180 kib ki db1 VDD VSS demux_cinv wn=0.5u wp=1u
* open while CKI is high: sb (= D180) element n steady from CKI rising, aligned with D0's
XLB2 db1 ki kib sb VDD VSS demux_cinv wn=0.5u wp=1u
* sbb = not D180: drives two line inputs
XIB sb sbb VDD VSS demux_inv wn=0.5u wp=1u
* E90 (launched on CKQ rising): latch open while CKQ is high, closed at CKQ falling (mid-bit)
XLC1 E90 kq kqb dc1 VDD VSS demux_cinv wn=0.5u wp=1u
* delay before the crossing to CKI rising: the latched edge sample changes 0.25..0.75 UI + tdl
* after CKI rising (codes 16..0, tdl the launch delay), so the crossing has 0.25 UI + tdl of hold
* at code 16 and 1.25 UI - tdl of setup at code 0; ~200 ps of delay (150..300 ps over the corners)
* moves the closing edge towards the middle; minimum width, l = 0.4u for ~3x an inverter's delay
XDC1 dc1 dc1i VDD VSS demux_inv wn=0.3u wp=0.6u len=0.4u
* second delay inverter, as the first
XDC2 dc1i dc1d VDD VSS demux_inv wn=0.3u wp=0.6u len=0.4u
* retimed to CKI: open while CKI is low, closed at CKI rising
XLC2 dc1d kib ki dc2 VDD VSS demux_cinv wn=0.5u wp=1u
* open while CKI is high: sc (= not E90) element n aligned with D0's
XLC3 dc2 ki kib sc VDD VSS demux_cinv wn=0.5u wp=1u
* scb = E90: drives two line inputs
XIC sc scb VDD VSS demux_inv wn=0.5u wp=1u
* E270 (launched on CKQ falling): latch open while CKQ is low, closed at CKQ rising (mid-bit)
XLD1 E270 kqb kq dd1 VDD VSS demux_cinv wn=0.5u wp=1u
* delay before the crossing to CKI falling, as E90's
XDD1 dd1 dd1i VDD VSS demux_inv wn=0.3u wp=0.6u len=0.4u
* second delay inverter
XDD2 dd1i dd1d VDD VSS demux_inv wn=0.3u wp=0.6u len=0.4u
* retimed to CKI: open while CKI is high, closed at CKI falling; sd (= E270) element n aligned
XLD2 dd1d ki kib sd VDD VSS demux_cinv wn=0.5u wp=1u
* sdb = not E270: drives two line inputs
XID sd sdb VDD VSS demux_inv wn=0.5u wp=1u

* ---- 2. dividers: CKI falling / 2 -> 265.6 MHz; toggle flip-flop -> 132.8 MHz four-phase -------
* The phases' delay from CKI falling (tphi) against the aligned streams' delay from CKI rising
* sets where the lines sample inside an element (the middle when the two are equal).
* divide-by-2: y1 toggles on every CKI falling edge; slave and ring inverter 1u/2u, each drives
* its ring and four clock gates of the toggle flip-flop (~12 fF). y1 is a stored node while CKI
* is high, when the toggle flip-flop is quiet (it switches within ~0.4 ns of y1's edges)
XDV1 ki kib y1 y1b xm1 VDD VSS demux_tff wns=1u wps=2u wni=1u wpi=2u
* quarter-rate toggle flip-flop on y1, with two slaves so that both polarities of its output
* change together: master xm2 (open while y1 is low) copies y2 and changes on y1 falling; slaves
* (open while y1 is high) give y2 = not xm2 and y2n = not xm2b = xm2, changing on y1 rising (one
* CKI period before xm2). The ring xm2 -> xm2b -> y2n -> xm2 has three inversions through two
* latches: no stable state, so any power-up state divides.
* master: takes y2n, xm2 = not y2n = y2; 0.75u/1.5u drives xm2b's inverter and the P3 driver
* (~7 fF)
XDM2 y2n y1b y1 xm2 VDD VSS demux_cinv wn=0.75u wp=1.5u
* xm2b = not xm2: 0.5u/1u drives the second slave (~4 fF)
XDI4 xm2 xm2b VDD VSS demux_inv wn=0.5u wp=1u
* second master, outside the ring: xm2n = not y2 = not xm2, changing with xm2, so that P1 and P3
* are each one stage from the divider; 0.5u/1u drives the P1 driver (~4 fF)
XDN2M y2 y1b y1 xm2n VDD VSS demux_cinv wn=0.5u wp=1u
* slave: y2 = not xm2; 1.5u/3u drives the 3u/6u P2 driver and the second master (~17 fF)
XDS2 xm2 y1 y1b y2 VDD VSS demux_cinv wn=1.5u wp=3u
* second slave: y2n = not xm2b = not y2; 1.5u/3u drives the master, the P0 driver and the CK133
* pre-driver (~22 fF)
XDN2 xm2b y1 y1b y2n VDD VSS demux_cinv wn=1.5u wp=3u
* phase drivers (P2 = not P0, P3 = not P1, so each pair is its own clock complement)
* P0: the final rank (16 clock gates, the output stages' 0.5u nmos, and 12 masters' 1u pmos) and
* the P2 line flip-flops' complement (8 gates), ~40 fF + wire: 2u/4u
XP0 y2n p0 VDD VSS demux_inv wn=2u wp=4u ng=2
* P2: the final rank (16 gates, the output stages' 1u pmos, and 12 masters' 0.5u nmos) and the
* P2 line flip-flops (8 gates), ~45 fF + wire: 3u/6u, so that P2 falls with P0 rising (the output
* stages' two clock edges)
XP2 y2 p2 VDD VSS demux_inv wn=3u wp=6u ng=3
* P1: 8 line flip-flop clock gates + 4 P3-latch gates, ~20 fF + wire: 1u/2u
XP1 xm2n p1 VDD VSS demux_inv wn=1u wp=2u
* P3: the same 12 gates in the other polarity: 1u/2u
XP3 xm2 p3 VDD VSS demux_inv wn=1u wp=2u
* CK133 (not P0): two stages from y2n (which changes with y2), so that CK133 falls before the
* outputs change; pre-driver 2u/4u drives the 6u/12u output stage (~25 fF)
XCK1 y2n nck1 VDD VSS demux_inv wn=2u wp=4u ng=2
* CK133 output driver: the logic's clock input, 20 fF + ~10 fF for each of 16 capturing
* flip-flops, ~180 fF; 6u/12u gives ~80 ps edges into it at tt
XCK2 nck1 CK133 VDD VSS demux_inv wn=6u wp=12u ng=4

* ---- 3. lines (0.5u/1u: one latch input each) and 4. the final rank (static output stages) ----
* stream a = D0 (sab = D0, sa = not D0)
* line P1: element k (inverted), flip-flop on P1
XL1A sa p1 p3 l1a VDD VSS demux_ff
* line P2: element k+1, flip-flop on P2
XL2A sab p2 p0 l2a VDD VSS demux_ff
* line P3: element k+2 (inverted), latch open while P1 is high, closed at P3 rising
* (l3a = not sab = not D0)
XL3A sab p1 p3 l3a VDD VSS demux_cinv wn=0.5u wp=1u
* DQ0 = D0 element k (the output flip-flop inverts l1a)
XODQ0 l1a p0 p2 DQ0 VDD VSS demux_ffo
* DQ2 = D0 element k+1: output stage open while P0 is high (l2a steady then), non-inverting
XODQ2 l2a p0 p2 DQ2 VDD VSS demux_ost
* DQ4 = D0 element k+2
XODQ4 l3a p0 p2 DQ4 VDD VSS demux_ffo
* DQ6 = D0 element k+3, straight from the aligned stream (sa, inverted by the flip-flop)
XODQ6 sa p0 p2 DQ6 VDD VSS demux_ffo
* stream b = D180 (sb = D180, sbb = not D180), the same structure
XL1B sbb p1 p3 l1b VDD VSS demux_ff
XL2B sb p2 p0 l2b VDD VSS demux_ff
XL3B sb p1 p3 l3b VDD VSS demux_cinv wn=0.5u wp=1u
XODQ1 l1b p0 p2 DQ1 VDD VSS demux_ffo
XODQ3 l2b p0 p2 DQ3 VDD VSS demux_ost
XODQ5 l3b p0 p2 DQ5 VDD VSS demux_ffo
XODQ7 sbb p0 p2 DQ7 VDD VSS demux_ffo
* stream c = E90 (scb = E90, sc = not E90)
XL1C sc p1 p3 l1c VDD VSS demux_ff
XL2C scb p2 p0 l2c VDD VSS demux_ff
XL3C scb p1 p3 l3c VDD VSS demux_cinv wn=0.5u wp=1u
XOEQ0 l1c p0 p2 EQ0 VDD VSS demux_ffo
XOEQ2 l2c p0 p2 EQ2 VDD VSS demux_ost
XOEQ4 l3c p0 p2 EQ4 VDD VSS demux_ffo
XOEQ6 sc p0 p2 EQ6 VDD VSS demux_ffo
* stream d = E270 (sd = E270, sdb = not E270)
XL1D sdb p1 p3 l1d VDD VSS demux_ff
XL2D sd p2 p0 l2d VDD VSS demux_ff
XL3D sd p1 p3 l3d VDD VSS demux_cinv wn=0.5u wp=1u
XOEQ1 l1d p0 p2 EQ1 VDD VSS demux_ffo
XOEQ3 l2d p0 p2 EQ3 VDD VSS demux_ost
XOEQ5 l3d p0 p2 EQ5 VDD VSS demux_ffo
XOEQ7 sdb p0 p2 EQ7 VDD VSS demux_ffo

* ---- estimated wire loads (top-level nets; ~0.2 fF/um of routing) --------------------------
* estimated wire load: kib spans the 8 stage-1 CKI latches and the divide-by-2
CWKIB kib VSS 8f
* estimated wire load: ki, same route as kib
CWKI ki VSS 8f
* estimated wire load: kqb to the 2 E capture latches
CWKQB kqb VSS 3f
* estimated wire load: kq, same route
CWKQ kq VSS 3f
* estimated wire load: stage-1 latch to latch links, local
CWDA1 da1 VSS 1f
* estimated wire load: local link
CWDA2 da2 VSS 1f
* estimated wire load: local link
CWDB1 db1 VSS 1f
* estimated wire load: E90 capture to its delay inverters, local
CWDC1 dc1 VSS 1f
* estimated wire load: between the delay inverters, local
CWDC1I dc1i VSS 0.5f
* estimated wire load: delay inverter to the CKI crossing latch, local
CWDC1D dc1d VSS 1f
* estimated wire load: local link
CWDC2 dc2 VSS 1f
* estimated wire load: E270 capture to its delay inverters, local
CWDD1 dd1 VSS 1f
* estimated wire load: between the delay inverters, local
CWDD1I dd1i VSS 0.5f
* estimated wire load: delay inverter to the CKI crossing latch, local
CWDD1D dd1d VSS 1f
* estimated wire load: aligned stream to its inverter and two line inputs
CWSA sa VSS 3f
* estimated wire load: the other polarity to two line inputs
CWSAB sab VSS 3f
* estimated wire load: as sa
CWSB sb VSS 3f
* estimated wire load: as sab
CWSBB sbb VSS 3f
* estimated wire load: as sa
CWSC sc VSS 3f
* estimated wire load: as sab
CWSCB scb VSS 3f
* estimated wire load: as sa
CWSD sd VSS 3f
* estimated wire load: as sab
CWSDB sdb VSS 3f
* estimated wire load: divide-by-2 output to its ring inverter and the toggle flip-flop's clocks
CWY1 y1 VSS 2f
* estimated wire load: divide-by-2 complement to the toggle flip-flop's clock gates
CWY1B y1b VSS 2f
* estimated wire load: divider internal node, local
CWXM1 xm1 VSS 0.5f
* estimated wire load: toggle flip-flop output to the P2 driver
CWY2 y2 VSS 2f
* estimated wire load: second slave to the master, the P0 driver and the CK133 pre-driver
CWY2N y2n VSS 2f
* estimated wire load: toggle flip-flop master node to the P3 driver and xm2b
CWXM2 xm2 VSS 1f
* estimated wire load: xm2b to the second slave, local
CWXM2B xm2b VSS 1f
* estimated wire load: second master to the P1 driver, local
CWXM2N xm2n VSS 1f
* estimated wire load: P0 across the 16 output stages and 4 line flip-flops
CWP0 p0 VSS 15f
* estimated wire load: P1 across 4 line flip-flops and 4 line latches
CWP1 p1 VSS 8f
* estimated wire load: P2 across the 16 output stages and 4 line flip-flops
CWP2 p2 VSS 15f
* estimated wire load: P3 across 4 line flip-flops and 4 line latches
CWP3 p3 VSS 8f
* estimated wire load: CK133 pre-driver to the output stage
CWNCK1 nck1 VSS 2f
* estimated wire load: line outputs to the final rank, local
CWL1A l1a VSS 2f
* estimated wire load: local
CWL2A l2a VSS 2f
* estimated wire load: local
CWL3A l3a VSS 2f
* estimated wire load: local
CWL1B l1b VSS 2f
* estimated wire load: local
CWL2B l2b VSS 2f
* estimated wire load: local
CWL3B l3b VSS 2f
* estimated wire load: local
CWL1C l1c VSS 2f
* estimated wire load: local
CWL2C l2c VSS 2f
* estimated wire load: local
CWL3C l3c VSS 2f
* estimated wire load: local
CWL1D l1d VSS 2f
* estimated wire load: local
CWL2D l2d VSS 2f
* estimated wire load: local
CWL3D l3d VSS 2f
.ends demux
