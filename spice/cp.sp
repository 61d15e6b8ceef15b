* cp: proportional charge pump

* ---------------------------------------------------------------------------------------------
* Level divider, 0.82 of the CML level
.subckt cp_div INP INN OUTP OUTN VSS
* top 0.5u/14u rppd, ~7.3 kohm; bottom 0.5u/65u, ~33.8 kohm: 0.82, ~27 uA from a 1.14 V input,
* ~6 kohm driving the lower pair's gate. A divider, not a source follower: a follower drops Vth
* and ~0.1 V of body effect and leaves the tail in triode at slow
XRTP INP OUTP VSS rppd w=0.5u l=14u
XRTN INN OUTN VSS rppd w=0.5u l=14u
XRBP OUTP VSS VSS rppd w=0.5u l=65u
XRBN OUTN VSS VSS rppd w=0.5u l=65u
* estimated wire load
CW1 OUTP VSS 3f
* estimated wire load
CW2 OUTN VSS 3f
.ends cp_div

* ---------------------------------------------------------------------------------------------
* Gilbert XOR current cell: the tail's current to O1 when A xor B = 1
.subckt cp_xor AP AN BP BN O1 O0 VBN VSS
* tail: 100 uA, one 4u mirror finger
XMT SL VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
* lower pair: 60u, weak inversion at 100 uA (Vgs ~0.51 V at slow), so the divided input leaves
* the tail ~0.4 V and the device ~0.16 V under the upper quad
XML1 X1 AP SL VSS sg13_lv_nmos w=60u l=0.13u ng=30
XML2 X2 AN SL VSS sg13_lv_nmos w=60u l=0.13u ng=30
* upper quad: 30u, ~3 uA/um, its source ~0.54 V below a CML high; wider would load pd_ff4's
* outputs more (each drives two quads and a divider, ~65-73 fF a pin)
XMU1 O1 BN X1 VSS sg13_lv_nmos w=30u l=0.13u ng=15
XMU2 O0 BP X1 VSS sg13_lv_nmos w=30u l=0.13u ng=15
XMU3 O1 BP X2 VSS sg13_lv_nmos w=30u l=0.13u ng=15
XMU4 O0 BN X2 VSS sg13_lv_nmos w=30u l=0.13u ng=15
* estimated wire load
CW1 SL VSS 3f
* estimated wire load
CW2 X1 VSS 3f
* estimated wire load
CW3 X2 VSS 3f
.ends cp_xor

* ---------------------------------------------------------------------------------------------
.subckt cp D0P D0N E90P E90N D180P D180N E270P E270N PP PN VBN VDD VSS
* dividers: the input that arrives first in each cell drives its lower pair, the slower path
XV0 D0P D0N A0P A0N VSS cp_div
XV90 E90P E90N A90P A90N VSS cp_div
XV180 D180P D180N A180P A180N VSS cp_div
XV270 E270P E270N A270P A270N VSS cp_div
* late cells: XOR 1 -> PP
XL1 A0P A0N E90P E90N PP PN VBN VSS cp_xor
XL2 A180P A180N E270P E270N PP PN VBN VSS cp_xor
* early cells: XOR 1 -> PN
XE1 A90P A90N D180P D180N PN PP VBN VSS cp_xor
XE2 A270P A270N D0P D0N PN PP VBN VSS cp_xor
* estimated wire load (PP/PN collect four cells and run to the vco)
CW1 PP VSS 15f
* estimated wire load
CW2 PN VSS 15f
* estimated wire load (VBN to four tails)
CW3 VBN VSS 5f
.ends cp
