* c2c: CML to CMOS converter
.subckt c2c INP INN OUT VBN VDD VSS
* input pair 4u/0.13u: Vgs ~0.6 V at 0.1 mA a side leaves the tail ~0.3 V at the CML common
* mode, and the 0.55 V CML swing steers it fully; the pd_ff4 and shifter outputs see a few fF
XM1 D1 INP T VSS sg13_lv_nmos w=4u l=0.13u
XM2 O1 INN T VSS sg13_lv_nmos w=4u l=0.13u
* tail 0.2 mA: the slice's mirror rule, 4u per 100 uA at l=0.5u
XMT T VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2
* PMOS mirror 4u/0.13u: diode on the INP side, output on the INN side, so O1 rises with INP;
* Vsg ~0.6 V at 0.1 mA puts the balanced O1 near the first inverter's threshold
XM3 D1 D1 VDD VDD sg13_lv_pmos w=4u l=0.13u
XM4 O1 D1 VDD VDD sg13_lv_pmos w=4u l=0.13u
* first inverter 0.5u/1.5u: a light load on O1, which slews at ~0.2 mA / 10 fF; its threshold
* (~0.6 V) sits a little above the balanced O1 so that rising and falling delays match
XM5 X O1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XM6 X O1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
* output inverter 1u/2u: ~30 ps edges into 15-30 fF of latch inputs
XM7 OUT X VSS VSS sg13_lv_nmos w=1u l=0.13u
XM8 OUT X VDD VDD sg13_lv_pmos w=2u l=0.13u
* estimated wire loads
CW1 T VSS 1f
CW2 D1 VSS 1f
CW3 O1 VSS 1f
CW4 X VSS 1f
.ends c2c
