* vco: two-stage differential CML ring oscillator, quadrature by construction, 32 bands,
* current-controlled fine frequency, CML output buffers (the architecture, Blocks and ports, vco;
* the design review, R4, R5, R9, R10, R11).
*
* Ports: PP PN II BD4 BD3 BD2 BD1 BD0 CKIP CKIN CKQP CKQN VBN VDD VSS
*
* Ring: stage 1 (outputs RIP/RIN, the I phase) drives stage 2 (outputs RQP/RQN, the Q phase);
* stage 2 drives stage 1 crossed, the one inversion of the loop. Each stage is a resistor-loaded
* NMOS pair plus a cross-coupled NMOS pair on its own tail: the cross-coupled pair's negative
* resistance gives each stage the extra phase that a two-stage ring needs (90 degrees a stage at
* the oscillation frequency), and the two identical stages put RQ 90 degrees behind RI.
* Frequency = (charging current) / (node capacitance x swing): the bands switch capacitance, the
* fine control steers current out of the cross-coupled pairs.
*
* Bands BD[4:0] (static CMOS, higher code = higher frequency): on each of the four ring nodes a
* fixed MIM capacitor plus five binary MIM capacitors (unit ~12.6 fF) whose bottom plates an NMOS
* switch grounds when the band bit is 0 (an inverter per bit makes EN = not BD). A switched-off
* bottom plate is held at VDD by a weak PMOS (~140 kohm, far above the capacitor's reactance),
* which reverse-biases the switch junction and keeps the plate from drifting below ground.
* Binary capacitors give ratio steps from ~2.1 % (top band, least capacitance) to ~1.3 % (bottom
* band), measured at every corner; the integral span (8.6 % tt, 7.5 % slow, 8.8 % fast) exceeds
* two of the largest steps plus the drift of a 40 K warming (~4.2 % + ~1 %) everywhere (R3,
* R10). Binary weights were chosen over equal-ratio weights for monotonic, gap-free bands from
* five bits. Bands at integ 0 / 127 (vco bench): tt 384-695 MHz, slow 327-588 MHz,
* fast 472-841 MHz.
*
* Fine control, PP / PN / II (current-sink inputs, the cp and idac pull current out of them): an
* SG13G2 low-voltage PMOS needs ~0.6-0.8 V of Vsg for a few hundred uA, so a plain PMOS diode would
* sit near 0.5 V, below the 0.8 V that the cp needs. Each input is therefore a level-shifted
* PMOS diode: the input node X is the drain of PMOS MS, whose gate G sits ~0.33 V below X (a fixed
* 100 uA from a VBN mirror through an rppd resistor); a MIM capacitor across the resistor makes G
* follow X at once, so the input behaves as a fast diode (~380 ohm, ~100 fF at tt) held at
* 0.85-1.1 V (PP at 200 uA: 0.94 V tt, 0.89 V slow, 1.02 V fast). PMOS mirror
* outputs copy the input current (k ~ 0.12 each) into the two cross-coupled tails TC1 and TC2:
* current pulled from PP or II takes current out of the cross-coupled pairs and raises f
* (1.70 % per 100 uA at tt, 1.55 % slow, 1.65 % fast; a PP step reaches the mirror output in
* ~45 ps (50 %) and ~140 ps (90 %), inside the 0.3 UI latency budget). II's input is the same
* cell scaled by 1.5 for its larger current, with the same mirror ratio, so PP and II have the
* same gain. PN's input is an identical copy of PP's whose
* mirror outputs go to VSS: a matched dummy, so the cp's common-mode current does not move f and
* PP and PN present the same impedance. The static part of the injected current (the 100 uA
* level-shift current and the cp's 200 uA rest current) is a fixed offset absorbed by the bands.
*
* Start-up kick (R9): a symmetric ring in a noiseless transient sits at its DC point. Every deck
* that uses the vco starts it with the same initial condition on the stage 1 outputs, applied to
* the transient's initial operating point (no element inside this subcircuit):
*     .ic v(<instance>.rip)=1.0 v(<instance>.rin)=0.8
* e.g. `.ic v(xvco.rip)=1.0 v(xvco.rin)=0.8` in the vco bench and
*      `.ic v(xrx.xvco.rip)=1.0 v(xrx.xvco.rin)=0.8` in the lane deck (instance path xrx.xvco).
* Internal node names used: rip, rin (stage 1 outputs); values 1.0 V and 0.8 V at every corner.
*
* Outputs: CKIP/CKIN (I) and CKQP/CKQN (Q, 90 degrees behind I), CML level: resistor loads to
* VDD, ~0.55 V single-ended swing below VDD, 1 mA per buffer.

* ---- input cell: level-shifted PMOS diode with two mirror outputs (PP, PN) --------------------
.subckt vco_in X G O1 O2 VBN VDD VSS
* input diode device: 12 fingers of 5u/0.3u carry 100..400 uA (input + level-shift current) at
* Vsg ~0.5-0.65 V, leaving Vsd = Vsg - 0.33 V ~ 0.2-0.3 V, enough for saturation; l=0.3u for
* mirror accuracy with little gate capacitance
XMS X G VDD VDD sg13_lv_pmos w=60u l=0.3u ng=12
* level shift: rppd 1u x 12u (~3.3 kohm) carrying the fixed 100 uA puts G ~0.33 V below X
XRLS X G VSS rppd w=1u l=12u
* bypass: 1.35 pF across the shift resistor, ~5x the gate capacitance of G, so G follows X within
* the input's own time constant (without it the resistor and the gate capacitance would add a
* slow pole and make the diode ring)
XCB X G cap_cmim w=30u l=30u
* level-shift current: slice convention mirror of VBN, 4u/0.5u = 100 uA
XIB G VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
* mirror outputs, one per ring stage: 6.8u against 60u sets k ~ 0.113 (~0.123 in operation with the
* outputs' larger Vsd), the ratio that gives ~1.7 % of f per 100 uA
XMO1 O1 G VDD VDD sg13_lv_pmos w=6.8u l=0.3u ng=1
XMO2 O2 G VDD VDD sg13_lv_pmos w=6.8u l=0.3u ng=1
* estimated wire load
CW1 X VSS 20f
* estimated wire load
CW2 G VSS 10f
.ends

* ---- input cell for II: the PP cell scaled by 1.5 (up to 508 + 100 uA), same mirror ratio ------
.subckt vco_inw X G O1 O2 VBN VDD VSS
* input diode device: 18 fingers of 5u/0.3u, the PP cell's current density at 1.5x the current
XMS X G VDD VDD sg13_lv_pmos w=90u l=0.3u ng=18
* level shift: same resistor and current as the PP cell (~0.33 V)
XRLS X G VSS rppd w=1u l=12u
* bypass across the shift resistor (see vco_in)
XCB X G cap_cmim w=30u l=30u
* level-shift current: convention mirror, 100 uA
XIB G VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
* mirror outputs: 10.2u against 90u, the same ratio as the PP cell, so II's gain equals PP's
XMO1 O1 G VDD VDD sg13_lv_pmos w=10.2u l=0.3u ng=1
XMO2 O2 G VDD VDD sg13_lv_pmos w=10.2u l=0.3u ng=1
* estimated wire load
CW1 X VSS 20f
* estimated wire load
CW2 G VSS 10f
.ends

* ---- ring stage: CML pair + cross-coupled pair, resistor loads -----------------------------
.subckt vco_stage INP INN OUTP OUTN TC VBN VDD VSS
* loads: rppd 2u x 2.4u (~345 ohm) in series with rsil 2u x 15u (~55 ohm at 27 C), ~400 ohm in
* all; with ~1.6 mA of stage current the ring swings ~0.37 V single-ended (0.70-1.07 V at tt),
* enough to switch the next stage and the output buffer; 2u wide for the peak current.
* Temperature: with constant bias currents the ring alone runs faster when hot (+8.6 % from -40
* to 105 C at tt: the cross-coupled pairs' gm falls and the latch weakens). rsil rises ~0.31 %/K
* against rppd's ~0.008 %/K, so the rsil share (~14 % of the load) raises the swing with
* temperature and cancels that drift: -40..105 C now moves f by at most 1.9 % peak to peak
* over all bands and both integ ends at tt, ~1 % for a 40 K warming (R10)
XRL1 VDD LN VSS rppd w=2u l=2.4u
XRS1 LN OUTN VSS rsil w=2u l=15u
XRL2 VDD LP VSS rppd w=2u l=2.4u
XRS2 LP OUTP VSS rsil w=2u l=15u
* input pair: 20u/0.13u (4 fingers) at 0.8 mA: wide for a low Vgs, so the tail keeps ~0.26 V
* at slow, and for gm
XM1 OUTN INP TI VSS sg13_lv_nmos w=20u l=0.13u ng=4
XM2 OUTP INN TI VSS sg13_lv_nmos w=20u l=0.13u ng=4
* cross-coupled pair: 20u/0.13u at ~0.8-0.95 mA: gm x R ~ 1.7 at the balanced point leaves the
* latch margin that the 90 degree stage phase and a robust start need at every corner and control
* current (a 10u pair, gm x R < 1 with a 330 ohm load, did not oscillate)
XM3 OUTN OUTP TC VSS sg13_lv_nmos w=20u l=0.13u ng=4
XM4 OUTP OUTN TC VSS sg13_lv_nmos w=20u l=0.13u ng=4
* input-pair tail: convention mirror, 32u/0.5u = 0.8 mA
XMT1 TI VBN VSS VSS sg13_lv_nmos w=32u l=0.5u ng=8
* cross-coupled tail: convention mirror, 40u/0.5u = 1.0 mA, less the injected control current
XMT2 TC VBN VSS VSS sg13_lv_nmos w=40u l=0.5u ng=10
* estimated wire load
CW1 TI VSS 5f
* estimated wire load
CW2 LN VSS 2f
* estimated wire load
CW3 LP VSS 2f
.ends

* ---- band capacitor bank on one ring node ----------------------------------------------------
.subckt vco_bank N E0 E1 E2 E3 E4 VDD VSS
* fixed capacitor: 16.5u x 16.5u (~410 fF) sets the top band (all switched capacitors off)
XCF N VSS cap_cmim w=16.5u l=16.5u
* binary capacitors, unit 2.9u x 2.9u (~12.6 fF): together ~0.7x the top band's node
* capacitance, for a band ratio of ~1.7 (R4)
XC0 N B0 cap_cmim w=2.9u l=2.9u
XC1 N B1 cap_cmim w=2.9u l=5.8u
XC2 N B2 cap_cmim w=5.8u l=5.8u
XC3 N B3 cap_cmim w=5.8u l=11.6u
XC4 N B4 cap_cmim w=11.6u l=11.6u
* switches: 0.5u per unit capacitor (~160 ohm at 4u), switch resistance ~1/10 of the capacitor's
* reactance at 700 MHz, so the switched capacitance stays nearly lossless
XS0 B0 E0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XS1 B1 E1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XS2 B2 E2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XS3 B3 E3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XS4 B4 E4 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
* weak pull-ups (0.15u/2u, ~140 kohm): hold an off bottom plate at VDD
XP0 B0 E0 VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1
XP1 B1 E1 VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1
XP2 B2 E2 VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1
XP3 B3 E3 VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1
XP4 B4 E4 VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1
* estimated wire load
CW0 B0 VSS 1f
* estimated wire load
CW1 B1 VSS 1f
* estimated wire load
CW2 B2 VSS 2f
* estimated wire load
CW3 B3 VSS 3f
* estimated wire load
CW4 B4 VSS 5f
.ends

* ---- band-bit inverter (static CMOS): EN = not BD -------------------------------------------
.subckt vco_inv A Y VDD VSS
* minimum-length inverter; it drives only static switch gates
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends

* ---- output buffer: CML pair to the clock loads ---------------------------------------------
.subckt vco_buf INP INN OUTP OUTN VBN VDD VSS
* loads: rppd 1u x 2.3u, ~670 ohm at tt (2.3 squares plus the two heads' ~70 ohm; ~730 ohm at
* wcs), for a swing of about the CML level's 0.55 V below VDD: with the 0.72 mA that the tail
* carries in operation at slow it swings 0.52 V, 0.60-1.12 V (bench vco, slow). The tail is short
* of its 1 mA there (the design review, L2; open, see the design notes)
XRB1 VDD OUTN VSS rppd w=1u l=2.3u
XRB2 VDD OUTP VSS rppd w=1u l=2.3u
* pair: 10u/0.13u, switched fully by the ring's ~0.75 Vppd differential swing
XM1 OUTN INP T VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM2 OUTP INN T VSS sg13_lv_nmos w=10u l=0.13u ng=2
* tail: convention mirror, 40u/0.5u = 1 mA
XMT T VBN VSS VSS sg13_lv_nmos w=40u l=0.5u ng=10
* estimated wire load
CW1 T VSS 5f
.ends

* ---- the oscillator ----------------------------------------------------------------------------
.subckt vco PP PN II BD4 BD3 BD2 BD1 BD0 CKIP CKIN CKQP CKQN VBN VDD VSS
* fine-control inputs
XINP PP GPP TC1 TC2 VBN VDD VSS vco_in
XINN PN GPN VSS VSS VBN VDD VSS vco_in
XINI II GII TC1 TC2 VBN VDD VSS vco_inw
* ring: stage 1 (I) takes stage 2 crossed, stage 2 (Q) takes stage 1
XS1 RQN RQP RIP RIN TC1 VBN VDD VSS vco_stage
XS2 RIP RIN RQP RQN TC2 VBN VDD VSS vco_stage
* band enables
XV0 BD0 EN0 VDD VSS vco_inv
XV1 BD1 EN1 VDD VSS vco_inv
XV2 BD2 EN2 VDD VSS vco_inv
XV3 BD3 EN3 VDD VSS vco_inv
XV4 BD4 EN4 VDD VSS vco_inv
* band capacitors, one bank per ring node
XK1 RIP EN0 EN1 EN2 EN3 EN4 VDD VSS vco_bank
XK2 RIN EN0 EN1 EN2 EN3 EN4 VDD VSS vco_bank
XK3 RQP EN0 EN1 EN2 EN3 EN4 VDD VSS vco_bank
XK4 RQN EN0 EN1 EN2 EN3 EN4 VDD VSS vco_bank
* output buffers: I from stage 1, Q from stage 2
XBI RIP RIN CKIP CKIN VBN VDD VSS vco_buf
XBQ RQP RQN CKQP CKQN VBN VDD VSS vco_buf
* estimated wire load
CW1 RIP VSS 15f
* estimated wire load
CW2 RIN VSS 15f
* estimated wire load
CW3 RQP VSS 15f
* estimated wire load
CW4 RQN VSS 15f
* estimated wire load
CW5 TC1 VSS 10f
* estimated wire load
CW6 TC2 VSS 10f
* estimated wire load
CW10 EN0 VSS 5f
* estimated wire load
CW11 EN1 VSS 5f
* estimated wire load
CW12 EN2 VSS 5f
* estimated wire load
CW13 EN3 VSS 5f
* estimated wire load
CW14 EN4 VSS 5f
.ends
