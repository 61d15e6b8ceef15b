* bias: mirror reference
.subckt bias IREF VBN VDD VSS
* reference diode: 4u/0.5u, the unit of every NMOS mirror of the slice (4u per 100 uA at l=0.5u);
* ~0.55 V Vgs at 100 uA (Vov ~0.1 V) leaves ~0.2 V of tail headroom under two stacked CML pairs
* at 1.14 V
XMD IREF IREF VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
* isolation: ~2.7 kohm keeps the ~1 pF of mirror gates and the supply coupling through them off
* the reference node
XR1 IREF VBN VSS rppd w=1u l=10u
* VBN decoupling: 600 fF filters clock feed-through on the gate net
XC1 VBN VSS cap_cmim w=20u l=20u
* estimated wire load: VBN distribution
CW1 VBN VSS 30f
.ends bias
