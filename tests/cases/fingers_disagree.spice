* a test input for layout/fingers.py, written for the test: the pair of fingers_in.spice with its
* middle finger at pre_layout=1, the kit's schematic mode, while the others are at 0
.subckt pd_ff4 DP DN CKIP CKIN CKQP CKQN D0P D0N E90P E90N D180P D180N E270P E270N VBN VDD VSS
X1 QN DP S1 VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X2 S1 DP QN VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=1
X3 ST VBN VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X4 QN DP S1 VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
.ends pd_ff4
