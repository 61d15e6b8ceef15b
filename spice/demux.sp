* demux: 1:4 clocked-CMOS demultiplexer

* ---- inverter --------------------------------------------------------------------------------
.subckt demux_inv A Y VDD VSS wn=0.5u wp=1u ng=1 len=0.13u
* pull-up: width from the caller (its load), minimum length but in the delay inverters
XMP Y A VDD VDD sg13_lv_pmos w={wp} l={len} ng={ng}
* pull-down: half the pull-up's width from the caller (the pmos is ~2x weaker)
XMN Y A VSS VSS sg13_lv_nmos w={wn} l={len} ng={ng}
.ends demux_inv

* ---- clocked inverter (dynamic latch) ---------------------------------------------------------
* Y = not A while EN = 1 (ENB = 0); while EN = 0, Y floats and holds its level as charge.
.subckt demux_cinv A EN ENB Y VDD VSS wn=0.5u wp=1u
* data pull-up, outer device: width from the caller (the output's load)
XMP1 p A VDD VDD sg13_lv_pmos w={wp} l=0.13u
* clock pull-up next to the output, so only its drain touches the held node; as wide as its partner
XMP2 Y ENB p VDD sg13_lv_pmos w={wp} l=0.13u
* clock pull-down next to the output, as wide as its partner
XMN2 Y EN n VSS sg13_lv_nmos w={wn} l=0.13u
* data pull-down, outer device: width from the caller
XMN1 n A VSS VSS sg13_lv_nmos w={wn} l=0.13u
* estimated wire load: shared diffusion
CWP p VSS 0.1f
* estimated wire load: shared diffusion
CWN n VSS 0.1f
.ends demux_cinv

* ---- rising-edge flip-flop (dynamic) ----------------------------------------------------------
.subckt demux_ff D CK CKB Q VDD VSS
* master, open while CK = 0: minimum 0.5u/1u, one gate load
XIM D CKB CK x VDD VSS demux_cinv wn=0.5u wp=1u
* slave, open while CK = 1: 0.5u/1u for one latch input (~3 fF)
XIS x CK CKB Q VDD VSS demux_cinv wn=0.5u wp=1u
* estimated wire load: master node, local
CW1 x VSS 0.5f
.ends demux_ff

* ---- static output stage ----------------------------------------------------------------------
* The clocked inverter sets the inner node y while EN = 1 and a keeper holds it; the output
* inverter drives Q at every moment, so a step coupled into Q from CK133 decays instead of staying.
.subckt demux_ost A EN ENB Q VDD VSS
* clocked inverter 0.5u/1u, loaded by y alone: W/L ~1.9 (nmos) and ~3.8 (pmos) against the
* keeper's 0.3, so it overwrites the keeper
XC A EN ENB y VDD VSS demux_cinv wn=0.5u wp=1u
* output inverter 1u/2u for 20 fF of logic load and 4 fF from CK133: droop ~31 mV at every corner
XO y Q VDD VSS demux_inv wn=1u wp=2u
* keeper 0.15u x 0.5u (W/L 0.3): weak against the clocked stack, strong against leakage
XK Q y VDD VSS demux_inv wn=0.15u wp=0.15u len=0.5u
* estimated wire load: inner node, local
CWY y VSS 0.5f
.ends demux_ost

* ---- output flip-flop (inverting) -------------------------------------------------------------
.subckt demux_ffo D CK CKB Q VDD VSS
* master, open while CK = 0: 0.5u/1u for the slave's data gates (~3 fF)
XIM D CKB CK x VDD VSS demux_cinv wn=0.5u wp=1u
* slave, open while CK = 1: the static output stage
XIS x CK CKB Q VDD VSS demux_ost
* estimated wire load: master node, local
CW1 x VSS 0.5f
.ends demux_ffo

* ---- toggle flip-flop (divide-by-2) -----------------------------------------------------------
* It has no reset: three inversions around the ring leave no stable state, so any power-up state
* divides.
.subckt demux_tff CK CKB Y YB XM VDD VSS wns=0.5u wps=1u wni=0.5u wpi=1u
* master, open while CK = 1 (XM = Y): 0.5u/1u, one or two gate loads
XIM YB CK CKB XM VDD VSS demux_cinv wn=0.5u wp=1u
* slave, open while CK = 0 (Y = not XM, toggles on CK falling): width from the caller (Y's load)
XIS XM CKB CK Y VDD VSS demux_cinv wn={wns} wp={wps}
* ring inverter (YB = not Y): width from the caller (the master and the caller's loads)
XI Y YB VDD VSS demux_inv wn={wni} wp={wpi}
.ends demux_tff

* ---- demultiplexer ----------------------------------------------------------------------------
.subckt demux D0 E90 D180 E270 CKI CKQ DQ7 DQ6 DQ5 DQ4 DQ3 DQ2 DQ1 DQ0
+ EQ7 EQ6 EQ5 EQ4 EQ3 EQ2 EQ1 EQ0 CK133 VDD VSS

* ---- clock inputs ----
* kib = not CKI: 1u/2u (~5 fF c2c load) for 10 clock gates, the next inverter and wire (~20 fF)
XCI1 CKI kib VDD VSS demux_inv wn=1u wp=2u
* ki = CKI: 1u/2u for the same 10 clock gates in the other polarity
XCI2 kib ki VDD VSS demux_inv wn=1u wp=2u
* kqb = not CKQ: 0.5u/1u for 2 clock gates and the next inverter (~8 fF with wire)
XCQ1 CKQ kqb VDD VSS demux_inv wn=0.5u wp=1u
* kq = CKQ: 0.5u/1u for 2 clock gates
XCQ2 kqb kq VDD VSS demux_inv wn=0.5u wp=1u

* ---- capture, retime and align the streams ----
* (latches 0.5u/1u: each drives one to three gates, ~3-8 fF)
* D0: close at CKI falling (mid-bit)
XLA1 D0 ki kib da1 VDD VSS demux_cinv wn=0.5u wp=1u
* open while CKI is low: da2 steady from CKI falling
XLA2 da1 kib ki da2 VDD VSS demux_cinv wn=0.5u wp=1u
* open while CKI is high: sa = not D0, steady from CKI rising
XLA3 da2 ki kib sa VDD VSS demux_cinv wn=0.5u wp=1u
* sab = D0: 0.5u/1u for two line inputs
XIA sa sab VDD VSS demux_inv wn=0.5u wp=1u
* D180: close at CKI rising (mid-bit)
XLB1 D180 kib ki db1 VDD VSS demux_cinv wn=0.5u wp=1u
* open while CKI is high: sb = D180, aligned with D0's
XLB2 db1 ki kib sb VDD VSS demux_cinv wn=0.5u wp=1u
* sbb = not D180: 0.5u/1u for two line inputs
XIB sb sbb VDD VSS demux_inv wn=0.5u wp=1u
* E90: close at CKQ falling (mid-bit)
XLC1 E90 kq kqb dc1 VDD VSS demux_cinv wn=0.5u wp=1u
* delay the edge sample ~200 ps before it crosses to CKI rising: the crossing has only 0.25 UI +
* tdl of hold at code 16 against 1.25 UI - tdl of setup at code 0, so the delay centres it;
* minimum width, l = 0.4u for ~3x an inverter's delay
XDC1 dc1 dc1i VDD VSS demux_inv wn=0.3u wp=0.6u len=0.4u
* second delay inverter, as the first
XDC2 dc1i dc1d VDD VSS demux_inv wn=0.3u wp=0.6u len=0.4u
* retime to CKI: close at CKI rising
XLC2 dc1d kib ki dc2 VDD VSS demux_cinv wn=0.5u wp=1u
* open while CKI is high: sc = not E90, aligned with D0's
XLC3 dc2 ki kib sc VDD VSS demux_cinv wn=0.5u wp=1u
* scb = E90: 0.5u/1u for two line inputs
XIC sc scb VDD VSS demux_inv wn=0.5u wp=1u
* E270: close at CKQ rising (mid-bit)
XLD1 E270 kqb kq dd1 VDD VSS demux_cinv wn=0.5u wp=1u
* delay before the crossing to CKI falling, as E90's
XDD1 dd1 dd1i VDD VSS demux_inv wn=0.3u wp=0.6u len=0.4u
* second delay inverter, as the first
XDD2 dd1i dd1d VDD VSS demux_inv wn=0.3u wp=0.6u len=0.4u
* retime to CKI: close at CKI falling; sd = E270, aligned with D0's
XLD2 dd1d ki kib sd VDD VSS demux_cinv wn=0.5u wp=1u
* sdb = not E270: 0.5u/1u for two line inputs
XID sd sdb VDD VSS demux_inv wn=0.5u wp=1u

* ---- dividers and the four quarter-rate phases ----
* The phases' delay from CKI falling against the aligned streams' delay from CKI rising sets
* where the lines sample inside an element (the middle when the two are equal).
* divide-by-2 on CKI falling: slave and ring inverter 1u/2u, each drives its ring and four clock
* gates of the toggle flip-flop (~12 fF)
XDV1 ki kib y1 y1b xm1 VDD VSS demux_tff wns=1u wps=2u wni=1u wpi=2u
* Split the toggle flip-flop on y1 into two slaves, so that both polarities of its output change
* together; its ring xm2 -> xm2b -> y2n has three inversions, so any power-up state divides.
* master xm2 = y2: 0.75u/1.5u for xm2b's inverter and the P3 driver (~7 fF)
XDM2 y2n y1b y1 xm2 VDD VSS demux_cinv wn=0.75u wp=1.5u
* xm2b = not xm2: 0.5u/1u for the second slave (~4 fF)
XDI4 xm2 xm2b VDD VSS demux_inv wn=0.5u wp=1u
* second master xm2n = not y2, outside the ring, so P1 is one stage from the divider: 0.5u/1u for
* the P1 driver (~4 fF)
XDN2M y2 y1b y1 xm2n VDD VSS demux_cinv wn=0.5u wp=1u
* slave y2 = not xm2: 1.5u/3u for the 3u/6u P2 driver and the second master (~17 fF)
XDS2 xm2 y1 y1b y2 VDD VSS demux_cinv wn=1.5u wp=3u
* second slave y2n = not y2: 1.5u/3u for the master, the P0 driver and the CK133 pre-driver
* (~22 fF)
XDN2 xm2b y1 y1b y2n VDD VSS demux_cinv wn=1.5u wp=3u
* phase drivers (P2 = not P0, P3 = not P1)
* P0: 2u/4u for the final rank's clock gates and the P2 line flip-flops' (~40 fF + wire)
XP0 y2n p0 VDD VSS demux_inv wn=2u wp=4u ng=2
* P2: 3u/6u for ~45 fF + wire, so that P2 falls with P0 rising (the output stages' two clocks)
XP2 y2 p2 VDD VSS demux_inv wn=3u wp=6u ng=3
* P1: 1u/2u for 8 line flip-flop and 4 line latch clock gates (~20 fF + wire)
XP1 xm2n p1 VDD VSS demux_inv wn=1u wp=2u
* P3: 1u/2u, the same 12 gates in the other polarity
XP3 xm2 p3 VDD VSS demux_inv wn=1u wp=2u
* CK133 = not P0, two stages from y2n so that CK133 falls before the outputs change
* pre-driver: 2u/4u for the 6u/12u output stage (~25 fF)
XCK1 y2n nck1 VDD VSS demux_inv wn=2u wp=4u ng=2
* output driver: 6u/12u for ~180 fF of logic clock load (16 flip-flops and wire), ~80 ps edges
XCK2 nck1 CK133 VDD VSS demux_inv wn=6u wp=12u ng=4

* ---- lines and final rank ----
* (lines 0.5u/1u: one latch input each)
* stream a: D0 (sab = D0, sa = not D0)
* line P1: element k, flip-flop on P1
XL1A sa p1 p3 l1a VDD VSS demux_ff
* line P2: element k+1, flip-flop on P2
XL2A sab p2 p0 l2a VDD VSS demux_ff
* line P3: element k+2, latch closing at P3 rising (l3a = not D0)
XL3A sab p1 p3 l3a VDD VSS demux_cinv wn=0.5u wp=1u
* DQ0 = D0 element k
XODQ0 l1a p0 p2 DQ0 VDD VSS demux_ffo
* DQ2 = element k+1: output stage open while P0 is high, when l2a is steady
XODQ2 l2a p0 p2 DQ2 VDD VSS demux_ost
* DQ4 = element k+2
XODQ4 l3a p0 p2 DQ4 VDD VSS demux_ffo
* DQ6 = element k+3, taken straight from the aligned stream
XODQ6 sa p0 p2 DQ6 VDD VSS demux_ffo
* stream b: D180 (sb = D180, sbb = not D180)
XL1B sbb p1 p3 l1b VDD VSS demux_ff
XL2B sb p2 p0 l2b VDD VSS demux_ff
XL3B sb p1 p3 l3b VDD VSS demux_cinv wn=0.5u wp=1u
XODQ1 l1b p0 p2 DQ1 VDD VSS demux_ffo
XODQ3 l2b p0 p2 DQ3 VDD VSS demux_ost
XODQ5 l3b p0 p2 DQ5 VDD VSS demux_ffo
XODQ7 sbb p0 p2 DQ7 VDD VSS demux_ffo
* stream c: E90 (scb = E90, sc = not E90)
XL1C sc p1 p3 l1c VDD VSS demux_ff
XL2C scb p2 p0 l2c VDD VSS demux_ff
XL3C scb p1 p3 l3c VDD VSS demux_cinv wn=0.5u wp=1u
XOEQ0 l1c p0 p2 EQ0 VDD VSS demux_ffo
XOEQ2 l2c p0 p2 EQ2 VDD VSS demux_ost
XOEQ4 l3c p0 p2 EQ4 VDD VSS demux_ffo
XOEQ6 sc p0 p2 EQ6 VDD VSS demux_ffo
* stream d: E270 (sd = E270, sdb = not E270)
XL1D sdb p1 p3 l1d VDD VSS demux_ff
XL2D sd p2 p0 l2d VDD VSS demux_ff
XL3D sd p1 p3 l3d VDD VSS demux_cinv wn=0.5u wp=1u
XOEQ1 l1d p0 p2 EQ1 VDD VSS demux_ffo
XOEQ3 l2d p0 p2 EQ3 VDD VSS demux_ost
XOEQ5 l3d p0 p2 EQ5 VDD VSS demux_ffo
XOEQ7 sdb p0 p2 EQ7 VDD VSS demux_ffo

* ---- estimated wire loads (~0.2 fF/um of routing) ----
* kib: the 8 stage-1 CKI latches and the divide-by-2
CWKIB kib VSS 8f
* ki: as kib
CWKI ki VSS 8f
* kqb: the 2 E capture latches
CWKQB kqb VSS 3f
* kq: as kqb
CWKQ kq VSS 3f
* stage-1 links, local
CWDA1 da1 VSS 1f
CWDA2 da2 VSS 1f
CWDB1 db1 VSS 1f
* E90 capture, delay inverters and crossing, local
CWDC1 dc1 VSS 1f
CWDC1I dc1i VSS 0.5f
CWDC1D dc1d VSS 1f
CWDC2 dc2 VSS 1f
* E270 capture, delay inverters, local
CWDD1 dd1 VSS 1f
CWDD1I dd1i VSS 0.5f
CWDD1D dd1d VSS 1f
* aligned streams: an inverter or two line inputs each
CWSA sa VSS 3f
CWSAB sab VSS 3f
CWSB sb VSS 3f
CWSBB sbb VSS 3f
CWSC sc VSS 3f
CWSCB scb VSS 3f
CWSD sd VSS 3f
CWSDB sdb VSS 3f
* dividers
CWY1 y1 VSS 2f
CWY1B y1b VSS 2f
CWXM1 xm1 VSS 0.5f
CWY2 y2 VSS 2f
CWY2N y2n VSS 2f
CWXM2 xm2 VSS 1f
CWXM2B xm2b VSS 1f
CWXM2N xm2n VSS 1f
* P0: across the 16 output stages and 4 line flip-flops
CWP0 p0 VSS 15f
* P1: across 4 line flip-flops and 4 line latches
CWP1 p1 VSS 8f
* P2: as P0
CWP2 p2 VSS 15f
* P3: as P1
CWP3 p3 VSS 8f
* CK133 pre-driver to the output stage
CWNCK1 nck1 VSS 2f
* line outputs to the final rank, local
CWL1A l1a VSS 2f
CWL2A l2a VSS 2f
CWL3A l3a VSS 2f
CWL1B l1b VSS 2f
CWL2B l2b VSS 2f
CWL3B l3b VSS 2f
CWL1C l1c VSS 2f
CWL2C l2c VSS 2f
CWL3C l3c VSS 2f
CWL1D l1d VSS 2f
CWL2D l2d VSS 2f
CWL3D l3d VSS 2f
.ends demux
