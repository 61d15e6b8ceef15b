* vco: two-stage CML ring oscillator

* control input cell (PP, PN)
.subckt vco_in X G O1 O2 VBN VDD VSS
* 12 x 5u/0.3u: saturated at 100-400 uA with G 0.33 V below X; l=0.3u for mirror accuracy
XMS X G VDD VDD sg13_lv_pmos w=60u l=0.3u ng=12
* level shift ~3.3 kohm: G ~0.33 V below X at 100 uA, so X sits near 0.9 V for the cp
XRLS X G VSS rppd w=1u l=12u
* 1.35 pF, ~5x G's gate capacitance: without it the shift resistor and the gate capacitance make
* a slow pole and the input rings
XCB X G cap_cmim w=30u l=30u
* level-shift current 100 uA: slice mirror rule
XIB G VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
* 8.8u against 60u: k ~0.15 for ~1.5-1.7 % of f per 100 uA
XMO1 O1 G VDD VDD sg13_lv_pmos w=8.8u l=0.3u ng=1
XMO2 O2 G VDD VDD sg13_lv_pmos w=8.8u l=0.3u ng=1
* estimated wire loads
CW1 X VSS 20f
CW2 G VSS 10f
.ends

* control input cell (II), 1.5x
.subckt vco_inw X G O1 O2 VBN VDD VSS
* 18 x 5u/0.3u: the PP cell's current density at 1.5x its current (up to 608 uA)
XMS X G VDD VDD sg13_lv_pmos w=90u l=0.3u ng=18
* level shift ~0.33 V, as in vco_in
XRLS X G VSS rppd w=1u l=12u
* shift-resistor bypass, as in vco_in
XCB X G cap_cmim w=30u l=30u
* level-shift current 100 uA: slice mirror rule
XIB G VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
* 14.7u against 90u: k ~0.16 for an integral span of 8.2-8.7 % of f (~1.7-1.8 % per 100 uA)
XMO1 O1 G VDD VDD sg13_lv_pmos w=14.7u l=0.3u ng=1
XMO2 O2 G VDD VDD sg13_lv_pmos w=14.7u l=0.3u ng=1
* estimated wire loads
CW1 X VSS 20f
CW2 G VSS 10f
.ends

* ring stage
.subckt vco_stage INP INN OUTP OUTN TC VBL VDD VSS
* loads: rppd ~385 ohm in series with rsil ~15 ohm, ~0.37 V swing at ~1.6 mA; 2u wide for the
* peak current. The rsil share (+0.31 %/K) raises the swing when hot and cancels the ring's own
* speed-up on the low-density tails: -2 ppm/K from -40 to 105 C at tt (-81 slow, +81 fast); a
* 55 ohm share gave -272 ppm/K on these tails.
XRL1 VDD LN VSS rppd w=2u l=2.71u
XRS1 LN OUTN VSS rsil w=2u l=4u
XRL2 VDD LP VSS rppd w=2u l=2.71u
XRS2 LP OUTP VSS rsil w=2u l=4u
* input pair 20u/0.13u at 0.8 mA: low Vgs keeps ~0.21 V on the tail at slow
XM1 OUTN INP TI VSS sg13_lv_nmos w=20u l=0.13u ng=4
XM2 OUTP INN TI VSS sg13_lv_nmos w=20u l=0.13u ng=4
* cross-coupled pair 25u/0.13u: gm x R above 1.7 gives each stage its 90 degrees and a sure
* start, and its low Vgs at 1 mA keeps its tail's drain ~44 mV above Vdsat at slow (20u: ~15 mV).
* A 10u pair (gm x R < 1) did not oscillate; a 30u pair stopped the ring at slow.
XM3 OUTN OUTP TC VSS sg13_lv_nmos w=25u l=0.13u ng=5
XM4 OUTP OUTN TC VSS sg13_lv_nmos w=25u l=0.13u ng=5
* input-pair tail 0.8 mA: 8x the slice's width per current on the local bias
XMT1 TI VBL VSS VSS sg13_lv_nmos w=256u l=0.5u ng=64
* cross-coupled tail 1.0 mA, less the control current injected at TC; 8x width, as XMT1
XMT2 TC VBL VSS VSS sg13_lv_nmos w=320u l=0.5u ng=80
* estimated wire loads
CW1 TI VSS 5f
CW2 LN VSS 2f
CW3 LP VSS 2f
.ends

* band capacitor bank, one ring node
.subckt vco_bank N E0 E1 E2 E3 E4 VDD VSS
* fixed ~385 fF: sets the top band
XCF N VSS cap_cmim w=16u l=16u
* binary units of ~12.6 fF: ~0.7x the top band's node capacitance, a band ratio of ~1.7
XC0 N B0 cap_cmim w=2.9u l=2.9u
XC1 N B1 cap_cmim w=2.9u l=5.8u
XC2 N B2 cap_cmim w=5.8u l=5.8u
XC3 N B3 cap_cmim w=5.8u l=11.6u
XC4 N B4 cap_cmim w=11.6u l=11.6u
* switches 0.5u per unit: ~1/10 of the capacitor's reactance at 700 MHz
XS0 B0 E0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XS1 B1 E1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XS2 B2 E2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XS3 B3 E3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XS4 B4 E4 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
* weak pull-ups 0.15u/2u (~140 kohm): an off bottom plate rests at VDD, its switch junction
* reverse-biased, instead of drifting below ground
XP0 B0 E0 VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1
XP1 B1 E1 VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1
XP2 B2 E2 VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1
XP3 B3 E3 VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1
XP4 B4 E4 VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1
* estimated wire loads
CW0 B0 VSS 1f
CW1 B1 VSS 1f
CW2 B2 VSS 2f
CW3 B3 VSS 3f
CW4 B4 VSS 5f
.ends

* band-bit inverter
.subckt vco_inv A Y VDD VSS
* minimum devices: static switch gates only
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends

* output buffer
.subckt vco_buf INP INN OUTP OUTN VBL VDD VSS
* loads rppd ~720 ohm: ~0.6 V swing below VDD at 0.7 mA
XRB1 VDD OUTN VSS rppd w=1u l=2.5u
XRB2 VDD OUTP VSS rppd w=1u l=2.5u
* pair 20u/0.13u: a low Vgs at 0.7 mA keeps the tail's drain up under the ring's high level
XM1 OUTN INP T VSS sg13_lv_nmos w=20u l=0.13u ng=4
XM2 OUTP INN T VSS sg13_lv_nmos w=20u l=0.13u ng=4
* tail 0.7 mA: 8x the slice's width per current on the local bias
XMT T VBL VSS VSS sg13_lv_nmos w=224u l=0.5u ng=56
* estimated wire load
CW1 T VSS 5f
.ends

* low-density tail bias
* The ring's high level (~1.0 V at slow) leaves its pairs' sources ~0.2 V: every tail runs at 8x
* the slice's width per current, from this diode, so that its Vdsat is ~0.18 V instead of ~0.31.
.subckt vco_tbias VBL VBN VDD VSS
* 100 uA from VBN: slice mirror rule
XIB PG VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
* PMOS diode and 1:1 mirror, 40u/0.5u: a low Vsg leaves XIB the reference diode's drain voltage
XPD PG PG VDD VDD sg13_lv_pmos w=40u l=0.5u ng=8
XPM VBL PG VDD VDD sg13_lv_pmos w=40u l=0.5u ng=8
* diode 32u/0.5u at 100 uA: 8x the slice's width per current, Vdsat 0.176 V at slow
XND DL VBL VSS VSS sg13_lv_nmos w=32u l=0.5u ng=8
* ~1 kohm: the diode's drain ~0.1 V below its gate, near the tails' drains at slow
XRS VBL DL VSS rppd w=1u l=3.7u
* estimated wire loads
CW1 PG VSS 5f
CW2 VBL VSS 30f
.ends

* oscillator
* A symmetric ring stays at its DC point in a noiseless transient: every deck that holds the vco
* starts it with this initial condition on its instance.
* .ic v(<instance>.rip)=1.0 v(<instance>.rin)=0.8
.subckt vco PP PN II BD4 BD3 BD2 BD1 BD0 CKIP CKIN CKQP CKQN VBN VDD VSS
* control inputs
XINP PP GPP TC1 TC2 VBN VDD VSS vco_in
* PN's mirror outputs go to VSS: a matched dummy, so the cp's common mode does not move f
XINN PN GPN VSS VSS VBN VDD VSS vco_in
XINI II GII TC1 TC2 VBN VDD VSS vco_inw
* low-density bias of the ring's and buffers' tails
XTB VBL VBN VDD VSS vco_tbias
* ring: stage 1 (I) takes stage 2 crossed
XS1 RQN RQP RIP RIN TC1 VBL VDD VSS vco_stage
XS2 RIP RIN RQP RQN TC2 VBL VDD VSS vco_stage
* band enables
XV0 BD0 EN0 VDD VSS vco_inv
XV1 BD1 EN1 VDD VSS vco_inv
XV2 BD2 EN2 VDD VSS vco_inv
XV3 BD3 EN3 VDD VSS vco_inv
XV4 BD4 EN4 VDD VSS vco_inv
* band banks, one per ring node
XK1 RIP EN0 EN1 EN2 EN3 EN4 VDD VSS vco_bank
XK2 RIN EN0 EN1 EN2 EN3 EN4 VDD VSS vco_bank
XK3 RQP EN0 EN1 EN2 EN3 EN4 VDD VSS vco_bank
XK4 RQN EN0 EN1 EN2 EN3 EN4 VDD VSS vco_bank
* output buffers, I and Q
XBI RIP RIN CKIP CKIN VBL VDD VSS vco_buf
XBQ RQP RQN CKQP CKQN VBL VDD VSS vco_buf
* estimated wire loads
CW1 RIP VSS 15f
CW2 RIN VSS 15f
CW3 RQP VSS 15f
CW4 RQN VSS 15f
CW5 TC1 VSS 10f
CW6 TC2 VSS 10f
CW10 EN0 VSS 5f
CW11 EN1 VSS 5f
CW12 EN2 VSS 5f
CW13 EN3 VSS 5f
CW14 EN4 VSS 5f
.ends
