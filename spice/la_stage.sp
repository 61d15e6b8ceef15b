* la_stage: one resistor-loaded NMOS CML gain stage of the limiting amplifier (three in la).
* Small signal ~10 dB with >= 1.5 GHz bandwidth; limited, its 2 mA tail develops the 0.55 V
* single-ended CML swing across the rppd loads (the architecture, Blocks and ports).
* A rising INP pulls OUTN down: OUTP - OUTN follows INP - INN (non-inverting).
* The input pair's gate-drain overlap (~0.5 fF/um, ~145 fF a side) is neutralised by a cap_cmim from
* each input to the output of the same sign, so the next stage sees no Miller multiplication of it.
* Ports: INP INN OUTP OUTN VBN VDD VSS. Parameter lr: the loads' length, 1.85u (the CML level)
* unless la sets it
.subckt la_stage INP INN OUTP OUTN VBN VDD VSS lr=1.85u
* loads: rppd w=2u l=lr; 1.85u: 260 ohm/sq x 0.925 sq + 2 x 35 ohm um / 2u = ~275 ohm at tt;
* 275 ohm x the ~2 mA of the limited stage gives the 0.55 V single-ended CML swing (~0.58 V at
* slow with rppd +10 %, ~0.53 V at fast)
XRL1 VDD OUTN VSS rppd w=2u l={lr}
XRL2 VDD OUTP VSS rppd w=2u l={lr}
* input pair: w=280u l=0.13u (56 fingers of 5u); the shortest length has the most gm per ampere
* (and, with its halo, the highest threshold, which limits the triode excursion when limited);
* 280u puts ~1 mA in moderate inversion (gm ~17 mS), so gm x (275 ohm || ro) ~3.3 = ~10.5 dB;
* wider adds input capacitance faster than gain
XM1 OUTN INP TAIL VSS sg13_lv_nmos w=280u l=0.13u ng=56
XM2 OUTP INN TAIL VSS sg13_lv_nmos w=280u l=0.13u ng=56
* neutralisation: cap_cmim 12u x 12u = 216 fF from each input to the same-sign output, ~1.5 x the
* pair's ~145 fF gate-drain overlap: the input's Miller capacitance cancels (slightly over, which
* the next stage's Cgs absorbs; no peaking at any corner), and the three-stage bandwidth rises
* from ~0.6 to ~0.9 GHz
XCN1 INP OUTP cap_cmim w=12u l=12u
XCN2 INN OUTN cap_cmim w=12u l=12u
* tail: 2 mA mirror of VBN by the slice's convention, w = 4u per 100 uA at l=0.5u
XMT TAIL VBN VSS VSS sg13_lv_nmos w=80u l=0.5u ng=20
* estimated wire load: the common-source strap of the 112 pair fingers and the tail's drain
CW1 TAIL VSS 10f
.ends la_stage
