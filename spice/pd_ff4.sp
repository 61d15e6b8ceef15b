* pd_ff4: the half-rate bang-bang detector merged with the 1:2 demultiplexer (the architecture,
* Blocks and ports). Four CML master-slave flip-flops sample the la's data D on the four phases of
* the half-rate clock: FF0 on rising CKI (CKIP-CKIN going positive), FF90 on rising CKQ, FF180 on
* falling CKI, FF270 on falling CKQ. D0 and D180 are the data samples, E90 and E270 the edge
* samples; every output changes at its flip-flop's sampling edge and holds for one half-rate period
* (2 UI). Outputs are CML level (resistor loads from VDD, ~0.55 V single-ended swing below VDD):
* they drive cp and the c2c converters.
* Each flip-flop has its own local clock buffer. The latch's clock pair works as a switch under
* the tracking and cross-coupled pairs: its on side wants its gate as high as possible (the pair's
* source, the tail's drain, sits a tracking-pair Vgs plus a triode drop below a CML high) and its off
* side wants its gate well below that tail node. So the buffer drives the clock pairs with a larger
* swing than a CML level, reaching ~0.6 V below VDD: the clock's common mode is ~0.05 V lower than
* a CML level's, and at slow its low level (0.54 V) holds the off clock device ~0.1 V below its
* threshold over a ~0.23-0.26 V tail node (the architecture, the paragraph "A CML level ...").
* Shifting both clock levels further down (a shared load resistor, ~0.19 V) was tried: at slow it
* lowered the tail node by 0.02-0.05 V and added up to ~12 ps of clock-to-Q; a clock of only 0.4 V
* swing left the off clock device conducting, and the latch then failed at some sizes.
* Layout: drawn by layout/pd_ff4.py (kit PCells, wiring written out), and simulated from the
* extracted netlist (Magic's, capacitance only, each device's fingers joined by layout/fingers.py),
* which carries the wiring's capacitance. Every pair is drawn as 2u fingers,
* every mirror as 4u fingers (the slice's mirror convention, 4u per 100 uA). One flip-flop cell
* (slave latch, local clock buffer, master latch side by side) is placed four times, mirrored about
* the block's two centre lines: FF0 and FF180 share the top half and the CKI lines along the top
* edge, FF90 and FF270 the bottom half and the CKQ lines; VSS and VBN run along the horizontal centre
* line, VDD along the top and bottom edges. DP and DN come down the vertical centre line and branch
* to the four masters, which sit beside it, with equal wire; the outputs leave at the left and right
* edges.
* Ports: DP DN CKIP CKIN CKQP CKQN D0P D0N E90P E90N D180P D180N E270P E270N VBN VDD VSS

* ---------------------------------------------------------------------------------------------
* CML latches. Transparent while CKT > CKH (the tracking pair carries the tail), holding while
* CKH > CKT (the cross-coupled pair carries it). QP > QN follows DP > DN. Two sizes of one cell:
* the master (light load: the slave's tracking pair) at 0.6 mA, the slave (heavy load: cp's upper
* quad and divider, a c2c input, the routing) at 1 mA.
* Ports: DP DN CKT CKH QP QN VBN VDD VSS
.subckt pd_ff4_mlatch DP DN CKT CKH QP QN VBN VDD VSS
* loads: rppd w=2u l=6.1u, ~823 ohm at tt (913 at slow); with the ~0.56 mA that the tail gives
* at its ~0.33 V of Vds (0.51 mA, 0.26 V at slow) this makes a ~0.46 V single-ended swing, enough
* to switch the slave's tracking pair. The load sets the master's output time constant and so the
* aperture: at 6.8u (~915 ohm) FF0's sampling function on the drawn block was 94.4 / 96.4 ps wide
* at tt / slow, over the architecture's 0.10 UI (Budgets); at 6.1u 91.4 / 92.4 / 88.7 ps at
* tt / slow / fast
XRLP VDD QP VSS rppd w=2u l=6.1u
XRLN VDD QN VSS rppd w=2u l=6.1u
* tracking pair: 12u/0.13u as 6 fingers of 2u, ~45 uA/um at full current, wide enough to keep the
* tail's drain ~0.26 V up at slow, small enough that the four masters load the la's output by
* ~55-70 fF with the wiring
XM1 QN DP S1 VSS sg13_lv_nmos w=12u l=0.13u ng=6
XM2 QP DN S1 VSS sg13_lv_nmos w=12u l=0.13u ng=6
* cross-coupled pair: 8u/0.13u as 4 fingers of 2u, two thirds of the tracking pair: gm x RL
* ~2.5 at the balance point, so it regenerates fast and holds the full swing
XM3 QN QP S2 VSS sg13_lv_nmos w=8u l=0.13u ng=4
XM4 QP QN S2 VSS sg13_lv_nmos w=8u l=0.13u ng=4
* clock pair: 16u/0.13u as 8 fingers of 2u, a switch: its on side (gate near VDD) drops ~0.1 V,
* its off side (gate ~VDD-0.6 V) sits below threshold
XM5 S1 CKT ST VSS sg13_lv_nmos w=16u l=0.13u ng=8
XM6 S2 CKH ST VSS sg13_lv_nmos w=16u l=0.13u ng=8
* tail: VBN mirror, 0.6 mA = 6 x 4u fingers at l=0.5u (the slice's mirror convention)
XM7 ST VBN VSS VSS sg13_lv_nmos w=24u l=0.5u ng=6
.ends pd_ff4_mlatch

* Ports: DP DN CKT CKH QP QN VBN VDD VSS
.subckt pd_ff4_slatch DP DN CKT CKH QP QN VBN VDD VSS
* loads: rppd w=2u l=4.5u, ~620 ohm at tt; with the ~0.92 mA that the tail gives at its
* ~0.3 V of Vds (0.84 mA, 0.23 V at slow) this makes the CML level's ~0.55 V single-ended swing
XRLP VDD QP VSS rppd w=2u l=4.5u
XRLN VDD QN VSS rppd w=2u l=4.5u
* tracking pair: 16u/0.13u as 8 fingers of 2u, ~60 uA/um at full current, driven by the master
XM1 QN DP S1 VSS sg13_lv_nmos w=16u l=0.13u ng=8
XM2 QP DN S1 VSS sg13_lv_nmos w=16u l=0.13u ng=8
* cross-coupled pair: 12u/0.13u as 6 fingers of 2u, two thirds of the tracking pair as in the
* master
XM3 QN QP S2 VSS sg13_lv_nmos w=12u l=0.13u ng=6
XM4 QP QN S2 VSS sg13_lv_nmos w=12u l=0.13u ng=6
* clock pair: 24u/0.13u as 12 fingers of 2u, the master's current density
XM5 S1 CKT ST VSS sg13_lv_nmos w=24u l=0.13u ng=12
XM6 S2 CKH ST VSS sg13_lv_nmos w=24u l=0.13u ng=12
* tail: VBN mirror, 1 mA = 10 x 4u fingers at l=0.5u (the slice's mirror convention)
XM7 ST VBN VSS VSS sg13_lv_nmos w=40u l=0.5u ng=10
.ends pd_ff4_slatch

* ---------------------------------------------------------------------------------------------
* Local clock buffer: a CML pair with resistor loads from VDD and a ~0.6 V single-ended swing:
* high ~VDD, low ~VDD-0.6 V. It regenerates the shifter's edges next to the latches and keeps the
* latches' clock-pair load (16u + 24u per side) off the shifter. COP follows CIP.
* Ports: CIP CIN COP CON VBN VDD VSS
.subckt pd_ff4_ckbuf CIP CIN COP CON VBN VDD VSS
* loads: rppd w=2u l=4.5u, ~620 ohm; ~0.6 V swing with the ~0.94 mA tail, ~35 ps of delay into
* the two clock pairs' gates and the wiring
XRLP VDD COP VSS rppd w=2u l=4.5u
XRLN VDD CON VSS rppd w=2u l=4.5u
* input pair: 12u/0.13u as 6 fingers of 2u; its source sits ~0.35 V up (0.27 V at slow), so a CML
* low on the off side is below threshold and the pair switches fully; two of them load each clock
* pin (~30-43 fF a pin with the wiring)
XM1 CON CIP SB VSS sg13_lv_nmos w=12u l=0.13u ng=6
XM2 COP CIN SB VSS sg13_lv_nmos w=12u l=0.13u ng=6
* tail: VBN mirror, 1 mA = 10 x 4u fingers at l=0.5u
XM3 SB VBN VSS VSS sg13_lv_nmos w=40u l=0.5u ng=10
.ends pd_ff4_ckbuf

* ---------------------------------------------------------------------------------------------
* Master-slave flip-flop: samples DP-DN on the rising edge of CKP-CKN; QP-QN changes there.
* Master tracks while the clock is low, slave while it is high.
* Ports: DP DN CKP CKN QP QN VBN VDD VSS
.subckt pd_ff4_ff DP DN CKP CKN QP QN VBN VDD VSS
XB CKP CKN CP CN VBN VDD VSS pd_ff4_ckbuf
XM DP DN CN CP MP MN VBN VDD VSS pd_ff4_mlatch
XS MP MN CP CN QP QN VBN VDD VSS pd_ff4_slatch
.ends pd_ff4_ff

* ---------------------------------------------------------------------------------------------
.subckt pd_ff4 DP DN CKIP CKIN CKQP CKQN D0P D0N E90P E90N D180P D180N E270P E270N VBN VDD VSS
* FF0: data sample on rising CKI
XF0 DP DN CKIP CKIN D0P D0N VBN VDD VSS pd_ff4_ff
* FF90: edge sample on rising CKQ
XF90 DP DN CKQP CKQN E90P E90N VBN VDD VSS pd_ff4_ff
* FF180: data sample on falling CKI (clock pins swapped)
XF180 DP DN CKIN CKIP D180P D180N VBN VDD VSS pd_ff4_ff
* FF270: edge sample on falling CKQ (clock pins swapped)
XF270 DP DN CKQN CKQP E270P E270N VBN VDD VSS pd_ff4_ff
.ends pd_ff4
