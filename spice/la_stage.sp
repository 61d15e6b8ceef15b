* la_stage: CML gain stage
.subckt la_stage INP INN OUTP OUTN VBN VDD VSS lr=1.85u
* loads: rppd w=2u l=lr; at 1.85u, 260 ohm/sq x 0.925 sq + 2 x 35 ohm um / 2u = ~275 ohm at tt,
* which with the ~2 mA of the limited stage gives the 0.55 V CML swing (~0.58 V slow, ~0.53 V fast)
XRL1 VDD OUTN VSS rppd w=2u l={lr}
XRL2 VDD OUTP VSS rppd w=2u l={lr}
* input pair: 280u/0.13u (56 fingers of 5u). The shortest length has the most gm per ampere, and
* with its halo the highest threshold, which limits the triode excursion when limited; 280u puts
* ~1 mA in moderate inversion (gm ~17 mS, ~10.5 dB); wider adds input capacitance faster than gain
XM1 OUTN INP TAIL VSS sg13_lv_nmos w=280u l=0.13u ng=56
XM2 OUTP INN TAIL VSS sg13_lv_nmos w=280u l=0.13u ng=56
* neutralisation: 216 fF from each input to the same-sign output, ~1.5 x the pair's ~145 fF
* gate-drain overlap, cancels the input's Miller capacitance (the small excess goes into the next
* stage's Cgs, no peaking at any corner); three stages reach ~0.9 GHz in place of ~0.6 GHz
XCN1 INP OUTP cap_cmim w=12u l=12u
XCN2 INN OUTN cap_cmim w=12u l=12u
* tail: 2 mA, the slice's mirror rule (4u per 100 uA at l=0.5u)
XMT TAIL VBN VSS VSS sg13_lv_nmos w=80u l=0.5u ng=20
* estimated wire load: source strap of the 112 pair fingers and the tail's drain
CW1 TAIL VSS 10f
.ends la_stage
