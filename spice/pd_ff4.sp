* pd_ff4: half-rate bang-bang detector

* ---------------------------------------------------------------------------------------------
* CML latch, master size
.subckt pd_ff4_mlatch DP DN CKT CKH QP QN VBN VDD VSS
* loads: 2u/6.1u rppd, ~823 ohm at tt (913 at slow), a ~0.46 V swing at the tail's ~0.56 mA;
* the load sets the master's time constant and so the aperture (6.8u gave 94.4 ps at tt,
* 96.4 ps at slow, too wide)
XRLP VDD QP VSS rppd w=2u l=6.1u
XRLN VDD QN VSS rppd w=2u l=6.1u
* tracking pair: 12u, ~45 uA/um, keeps the tail ~0.26 V up at slow with a light load on the la
XM1 QN DP S1 VSS sg13_lv_nmos w=12u l=0.13u ng=6
XM2 QP DN S1 VSS sg13_lv_nmos w=12u l=0.13u ng=6
* cross-coupled pair: 8u, two thirds of the tracking pair, gm x RL ~2.5
XM3 QN QP S2 VSS sg13_lv_nmos w=8u l=0.13u ng=4
XM4 QP QN S2 VSS sg13_lv_nmos w=8u l=0.13u ng=4
* clock pair: 16u, a switch dropping ~0.1 V when on
XM5 S1 CKT ST VSS sg13_lv_nmos w=16u l=0.13u ng=8
XM6 S2 CKH ST VSS sg13_lv_nmos w=16u l=0.13u ng=8
* tail: 0.6 mA at eight times the slice's mirror width a current, from the local tail bias: a
* Vdsat that fits under the two stacked pairs at slow
XM7 ST VBN VSS VSS sg13_lv_nmos w=192u l=0.5u ng=24
.ends pd_ff4_mlatch

* ---------------------------------------------------------------------------------------------
* CML latch, slave size
.subckt pd_ff4_slatch DP DN CKT CKH QP QN VBN VDD VSS
* loads: 2u/4.5u rppd, ~620 ohm at tt, the CML level's ~0.55 V swing at the tail's ~0.92 mA
XRLP VDD QP VSS rppd w=2u l=4.5u
XRLN VDD QN VSS rppd w=2u l=4.5u
* tracking pair: 16u, ~60 uA/um
XM1 QN DP S1 VSS sg13_lv_nmos w=16u l=0.13u ng=8
XM2 QP DN S1 VSS sg13_lv_nmos w=16u l=0.13u ng=8
* cross-coupled pair: 12u, two thirds of the tracking pair
XM3 QN QP S2 VSS sg13_lv_nmos w=12u l=0.13u ng=6
XM4 QP QN S2 VSS sg13_lv_nmos w=12u l=0.13u ng=6
* clock pair: 24u, the master's current density
XM5 S1 CKT ST VSS sg13_lv_nmos w=24u l=0.13u ng=12
XM6 S2 CKH ST VSS sg13_lv_nmos w=24u l=0.13u ng=12
* tail: 1 mA at eight times the slice's mirror width a current, from the local tail bias
XM7 ST VBN VSS VSS sg13_lv_nmos w=320u l=0.5u ng=40
.ends pd_ff4_slatch

* ---------------------------------------------------------------------------------------------
* Local clock buffer
.subckt pd_ff4_ckbuf CIP CIN COP CON VBN VDD VSS
* loads: 2u/4.5u rppd, ~620 ohm, ~35 ps into the clock pairs. The swing is ~0.6 V, more than a
* CML level, so that the latches' off clock device sits below threshold; a lower clock common mode
* cost the latches' tails their headroom and added clock-to-Q
XRLP VDD COP VSS rppd w=2u l=4.5u
XRLN VDD CON VSS rppd w=2u l=4.5u
* input pair: 12u, switches fully from a CML level (source ~0.35 V up, 0.27 V at slow)
XM1 CON CIP SB VSS sg13_lv_nmos w=12u l=0.13u ng=6
XM2 COP CIN SB VSS sg13_lv_nmos w=12u l=0.13u ng=6
* tail: 1 mA at eight times the slice's mirror width a current, from the local tail bias
XM3 SB VBN VSS VSS sg13_lv_nmos w=320u l=0.5u ng=40
.ends pd_ff4_ckbuf

* ---------------------------------------------------------------------------------------------
* Master-slave flip-flop, sampling on the rising clock
.subckt pd_ff4_ff DP DN CKP CKN QP QN VBN VDD VSS
XB CKP CKN CP CN VBN VDD VSS pd_ff4_ckbuf
XM DP DN CN CP MP MN VBN VDD VSS pd_ff4_mlatch
XS MP MN CP CN QP QN VBN VDD VSS pd_ff4_slatch
.ends pd_ff4_ff

* ---------------------------------------------------------------------------------------------
.subckt pd_ff4 DP DN CKIP CKIN CKQP CKQN D0P D0N E90P E90N D180P D180N E270P E270N VBN VDD VSS
* local tail bias VBT: 100 uA from VBN into a diode at eight times the slice's mirror width a
* current. Every tail of the four flip-flops mirrors it.
* mirror from VBN: the slice's unit, 4u/0.5u at 100 uA, one finger as the bias diode has
XBN NB VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
* PMOS mirror: 32u for a low Vsg, which keeps XBN's drain near VBN's
XBP1 NB NB VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8
XBP2 VBT NB VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8
* gate-drain drop: 2u/4u rppd, ~0.55 kohm, holds the diode's drain ~55 mV below its gate, towards
* the tails' drains at slow. A plain diode left the slaves' tails at 0.91 of their current there;
* a 1.1 kohm drop gave 1.08-1.11 at tt and 1.21-1.25 at fast.
XBR VBT BD VSS rppd w=2u l=4u
* diode: 32u/0.5u, eight times the slice's width a current, in 8u fingers as the tails are: a
* narrower finger carries ~15 % less at one gate voltage
XBD BD VBT VSS VSS sg13_lv_nmos w=32u l=0.5u ng=4
* FF0: data sample on rising CKI
XF0 DP DN CKIP CKIN D0P D0N VBT VDD VSS pd_ff4_ff
* FF90: edge sample on rising CKQ
XF90 DP DN CKQP CKQN E90P E90N VBT VDD VSS pd_ff4_ff
* FF180: data sample on falling CKI
XF180 DP DN CKIN CKIP D180P D180N VBT VDD VSS pd_ff4_ff
* FF270: edge sample on falling CKQ
XF270 DP DN CKQN CKQP E270P E270N VBT VDD VSS pd_ff4_ff
.ends pd_ff4
