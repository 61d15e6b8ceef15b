* shifter: I clock delay line, 1/32 UI steps
.subckt shifter CIP CIN CQP CQN SH4 SH3 SH2 SH1 SH0 CKIP CKIN CKQP CKQN VBN VDD VSS
* thermometer decode
* GBj = NOT(SH4 | code[3:0] >= j), low = cell on; minimum devices (static codes)
* GB1: cell 1 on when SH4 | (SH3 | SH2 | SH1 | SH0)
XMN1_0 GB1 SH4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN1_1 GB1 SH3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN1_2 GB1 SH2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN1_3 GB1 SH1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN1_4 GB1 SH0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP1_0 P1_1 SH4 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP1_1 P1_2 SH3 P1_1 VDD sg13_lv_pmos w=1u l=0.13u
XMP1_2 P1_3 SH2 P1_2 VDD sg13_lv_pmos w=1u l=0.13u
XMP1_3 P1_4 SH1 P1_3 VDD sg13_lv_pmos w=1u l=0.13u
XMP1_4 GB1 SH0 P1_4 VDD sg13_lv_pmos w=1u l=0.13u
* GB2: cell 2 on when SH4 | (SH3 | SH2 | SH1)
XMN2_0 GB2 SH4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN2_1 GB2 SH3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN2_2 GB2 SH2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN2_3 GB2 SH1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP2_0 P2_5 SH4 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP2_1 P2_6 SH3 P2_5 VDD sg13_lv_pmos w=1u l=0.13u
XMP2_2 P2_7 SH2 P2_6 VDD sg13_lv_pmos w=1u l=0.13u
XMP2_3 GB2 SH1 P2_7 VDD sg13_lv_pmos w=1u l=0.13u
* GB3: cell 3 on when SH4 | (SH3 | SH2 | (SH1 & SH0))
XMN3_0 GB3 SH4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN3_1 GB3 SH3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN3_2 GB3 SH2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN3_3 GB3 SH1 N3_8 VSS sg13_lv_nmos w=0.5u l=0.13u
XMN3_4 N3_8 SH0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP3_0 P3_9 SH4 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP3_1 P3_10 SH3 P3_9 VDD sg13_lv_pmos w=1u l=0.13u
XMP3_2 P3_11 SH2 P3_10 VDD sg13_lv_pmos w=1u l=0.13u
XMP3_3 GB3 SH1 P3_11 VDD sg13_lv_pmos w=1u l=0.13u
XMP3_4 GB3 SH0 P3_11 VDD sg13_lv_pmos w=1u l=0.13u
* GB4: cell 4 on when SH4 | (SH3 | SH2)
XMN4_0 GB4 SH4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN4_1 GB4 SH3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN4_2 GB4 SH2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP4_0 P4_12 SH4 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP4_1 P4_13 SH3 P4_12 VDD sg13_lv_pmos w=1u l=0.13u
XMP4_2 GB4 SH2 P4_13 VDD sg13_lv_pmos w=1u l=0.13u
* GB5: cell 5 on when SH4 | (SH3 | (SH2 & (SH1 | SH0)))
XMN5_0 GB5 SH4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN5_1 GB5 SH3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN5_2 GB5 SH2 N5_14 VSS sg13_lv_nmos w=0.5u l=0.13u
XMN5_3 N5_14 SH1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN5_4 N5_14 SH0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP5_0 P5_15 SH4 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP5_1 P5_16 SH3 P5_15 VDD sg13_lv_pmos w=1u l=0.13u
XMP5_2 GB5 SH2 P5_16 VDD sg13_lv_pmos w=1u l=0.13u
XMP5_3 P5_17 SH1 P5_16 VDD sg13_lv_pmos w=1u l=0.13u
XMP5_4 GB5 SH0 P5_17 VDD sg13_lv_pmos w=1u l=0.13u
* GB6: cell 6 on when SH4 | (SH3 | (SH2 & SH1))
XMN6_0 GB6 SH4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN6_1 GB6 SH3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN6_2 GB6 SH2 N6_18 VSS sg13_lv_nmos w=0.5u l=0.13u
XMN6_3 N6_18 SH1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP6_0 P6_19 SH4 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP6_1 P6_20 SH3 P6_19 VDD sg13_lv_pmos w=1u l=0.13u
XMP6_2 GB6 SH2 P6_20 VDD sg13_lv_pmos w=1u l=0.13u
XMP6_3 GB6 SH1 P6_20 VDD sg13_lv_pmos w=1u l=0.13u
* GB7: cell 7 on when SH4 | (SH3 | (SH2 & SH1 & SH0))
XMN7_0 GB7 SH4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN7_1 GB7 SH3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN7_2 GB7 SH2 N7_21 VSS sg13_lv_nmos w=0.5u l=0.13u
XMN7_3 N7_21 SH1 N7_22 VSS sg13_lv_nmos w=0.5u l=0.13u
XMN7_4 N7_22 SH0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP7_0 P7_23 SH4 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP7_1 P7_24 SH3 P7_23 VDD sg13_lv_pmos w=1u l=0.13u
XMP7_2 GB7 SH2 P7_24 VDD sg13_lv_pmos w=1u l=0.13u
XMP7_3 GB7 SH1 P7_24 VDD sg13_lv_pmos w=1u l=0.13u
XMP7_4 GB7 SH0 P7_24 VDD sg13_lv_pmos w=1u l=0.13u
* GB8: cell 8 on when SH4 | SH3
XMN8_0 GB8 SH4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN8_1 GB8 SH3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP8_0 P8_25 SH4 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP8_1 GB8 SH3 P8_25 VDD sg13_lv_pmos w=1u l=0.13u
* GB9: cell 9 on when SH4 | (SH3 & (SH2 | SH1 | SH0))
XMN9_0 GB9 SH4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN9_1 GB9 SH3 N9_26 VSS sg13_lv_nmos w=0.5u l=0.13u
XMN9_2 N9_26 SH2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN9_3 N9_26 SH1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN9_4 N9_26 SH0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP9_0 P9_27 SH4 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP9_1 GB9 SH3 P9_27 VDD sg13_lv_pmos w=1u l=0.13u
XMP9_2 P9_28 SH2 P9_27 VDD sg13_lv_pmos w=1u l=0.13u
XMP9_3 P9_29 SH1 P9_28 VDD sg13_lv_pmos w=1u l=0.13u
XMP9_4 GB9 SH0 P9_29 VDD sg13_lv_pmos w=1u l=0.13u
* GB10: cell 10 on when SH4 | (SH3 & (SH2 | SH1))
XMN10_0 GB10 SH4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN10_1 GB10 SH3 N10_30 VSS sg13_lv_nmos w=0.5u l=0.13u
XMN10_2 N10_30 SH2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN10_3 N10_30 SH1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP10_0 P10_31 SH4 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP10_1 GB10 SH3 P10_31 VDD sg13_lv_pmos w=1u l=0.13u
XMP10_2 P10_32 SH2 P10_31 VDD sg13_lv_pmos w=1u l=0.13u
XMP10_3 GB10 SH1 P10_32 VDD sg13_lv_pmos w=1u l=0.13u
* GB11: cell 11 on when SH4 | (SH3 & (SH2 | (SH1 & SH0)))
XMN11_0 GB11 SH4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN11_1 GB11 SH3 N11_33 VSS sg13_lv_nmos w=0.5u l=0.13u
XMN11_2 N11_33 SH2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN11_3 N11_33 SH1 N11_34 VSS sg13_lv_nmos w=0.5u l=0.13u
XMN11_4 N11_34 SH0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP11_0 P11_35 SH4 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP11_1 GB11 SH3 P11_35 VDD sg13_lv_pmos w=1u l=0.13u
XMP11_2 P11_36 SH2 P11_35 VDD sg13_lv_pmos w=1u l=0.13u
XMP11_3 GB11 SH1 P11_36 VDD sg13_lv_pmos w=1u l=0.13u
XMP11_4 GB11 SH0 P11_36 VDD sg13_lv_pmos w=1u l=0.13u
* GB12: cell 12 on when SH4 | (SH3 & SH2)
XMN12_0 GB12 SH4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN12_1 GB12 SH3 N12_37 VSS sg13_lv_nmos w=0.5u l=0.13u
XMN12_2 N12_37 SH2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP12_0 P12_38 SH4 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP12_1 GB12 SH3 P12_38 VDD sg13_lv_pmos w=1u l=0.13u
XMP12_2 GB12 SH2 P12_38 VDD sg13_lv_pmos w=1u l=0.13u
* GB13: cell 13 on when SH4 | (SH3 & SH2 & (SH1 | SH0))
XMN13_0 GB13 SH4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN13_1 GB13 SH3 N13_39 VSS sg13_lv_nmos w=0.5u l=0.13u
XMN13_2 N13_39 SH2 N13_40 VSS sg13_lv_nmos w=0.5u l=0.13u
XMN13_3 N13_40 SH1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN13_4 N13_40 SH0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP13_0 P13_41 SH4 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP13_1 GB13 SH3 P13_41 VDD sg13_lv_pmos w=1u l=0.13u
XMP13_2 GB13 SH2 P13_41 VDD sg13_lv_pmos w=1u l=0.13u
XMP13_3 P13_42 SH1 P13_41 VDD sg13_lv_pmos w=1u l=0.13u
XMP13_4 GB13 SH0 P13_42 VDD sg13_lv_pmos w=1u l=0.13u
* GB14: cell 14 on when SH4 | (SH3 & SH2 & SH1)
XMN14_0 GB14 SH4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN14_1 GB14 SH3 N14_43 VSS sg13_lv_nmos w=0.5u l=0.13u
XMN14_2 N14_43 SH2 N14_44 VSS sg13_lv_nmos w=0.5u l=0.13u
XMN14_3 N14_44 SH1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP14_0 P14_45 SH4 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP14_1 GB14 SH3 P14_45 VDD sg13_lv_pmos w=1u l=0.13u
XMP14_2 GB14 SH2 P14_45 VDD sg13_lv_pmos w=1u l=0.13u
XMP14_3 GB14 SH1 P14_45 VDD sg13_lv_pmos w=1u l=0.13u
* GB15: cell 15 on when SH4 | (SH3 & SH2 & SH1 & SH0)
XMN15_0 GB15 SH4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN15_1 GB15 SH3 N15_46 VSS sg13_lv_nmos w=0.5u l=0.13u
XMN15_2 N15_46 SH2 N15_47 VSS sg13_lv_nmos w=0.5u l=0.13u
XMN15_3 N15_47 SH1 N15_48 VSS sg13_lv_nmos w=0.5u l=0.13u
XMN15_4 N15_48 SH0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP15_0 P15_49 SH4 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP15_1 GB15 SH3 P15_49 VDD sg13_lv_pmos w=1u l=0.13u
XMP15_2 GB15 SH2 P15_49 VDD sg13_lv_pmos w=1u l=0.13u
XMP15_3 GB15 SH1 P15_49 VDD sg13_lv_pmos w=1u l=0.13u
XMP15_4 GB15 SH0 P15_49 VDD sg13_lv_pmos w=1u l=0.13u
* GB16 = NOT SH4
XMN16 GB16 SH4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP16 GB16 SH4 VDD VDD sg13_lv_pmos w=1u l=0.13u
* estimated wire loads: enable nets along the I path's eight banks
CWG1 GB1 VSS 8f
CWG2 GB2 VSS 8f
CWG3 GB3 VSS 8f
CWG4 GB4 VSS 8f
CWG5 GB5 VSS 8f
CWG6 GB6 VSS 8f
CWG7 GB7 VSS 8f
CWG8 GB8 VSS 8f
CWG9 GB9 VSS 8f
CWG10 GB10 VSS 8f
CWG11 GB11 VSS 8f
CWG12 GB12 VSS 8f
CWG13 GB13 VSS 8f
CWG14 GB14 VSS 8f
CWG15 GB15 VSS 8f
CWG16 GB16 VSS 8f
* estimated wire loads: stack nodes
CWS0 P1_1 VSS 0.3f
CWS1 P1_2 VSS 0.3f
CWS2 P1_3 VSS 0.3f
CWS3 P1_4 VSS 0.3f
CWS4 P2_5 VSS 0.3f
CWS5 P2_6 VSS 0.3f
CWS6 P2_7 VSS 0.3f
CWS7 N3_8 VSS 0.3f
CWS8 P3_9 VSS 0.3f
CWS9 P3_10 VSS 0.3f
CWS10 P3_11 VSS 0.3f
CWS11 P4_12 VSS 0.3f
CWS12 P4_13 VSS 0.3f
CWS13 N5_14 VSS 0.3f
CWS14 P5_15 VSS 0.3f
CWS15 P5_16 VSS 0.3f
CWS16 P5_17 VSS 0.3f
CWS17 N6_18 VSS 0.3f
CWS18 P6_19 VSS 0.3f
CWS19 P6_20 VSS 0.3f
CWS20 N7_21 VSS 0.3f
CWS21 N7_22 VSS 0.3f
CWS22 P7_23 VSS 0.3f
CWS23 P7_24 VSS 0.3f
CWS24 P8_25 VSS 0.3f
CWS25 N9_26 VSS 0.3f
CWS26 P9_27 VSS 0.3f
CWS27 P9_28 VSS 0.3f
CWS28 P9_29 VSS 0.3f
CWS29 N10_30 VSS 0.3f
CWS30 P10_31 VSS 0.3f
CWS31 P10_32 VSS 0.3f
CWS32 N11_33 VSS 0.3f
CWS33 N11_34 VSS 0.3f
CWS34 P11_35 VSS 0.3f
CWS35 P11_36 VSS 0.3f
CWS36 N12_37 VSS 0.3f
CWS37 P12_38 VSS 0.3f
CWS38 N13_39 VSS 0.3f
CWS39 N13_40 VSS 0.3f
CWS40 P13_41 VSS 0.3f
CWS41 P13_42 VSS 0.3f
CWS42 N14_43 VSS 0.3f
CWS43 N14_44 VSS 0.3f
CWS44 P14_45 VSS 0.3f
CWS45 N15_46 VSS 0.3f
CWS46 N15_47 VSS 0.3f
CWS47 N15_48 VSS 0.3f
CWS48 P15_49 VSS 0.3f
* I path
XPI CIP CIN CKIP CKIN GB1 GB2 GB3 GB4 GB5 GB6 GB7 GB8 GB9 GB10 GB11 GB12 GB13 GB14 GB15 GB16 VBN VDD VSS shifter_path
* Q path: its code tied to 8, so code 8 keeps the oscillator's 90 degrees
XPQ CQP CQN CKQP CKQN VSS VSS VSS VSS VSS VSS VSS VSS VDD VDD VDD VDD VDD VDD VDD VDD VBN VDD VSS shifter_path
.ends shifter

* clock path: four delay stages and the output stage
.subckt shifter_path INP INN OUTP OUTN GB1 GB2 GB3 GB4 GB5 GB6 GB7 GB8 GB9 GB10 GB11 GB12 GB13 GB14 GB15 GB16 VBN VDD VSS
XS1 INP INN A1P A1N GB1 GB2 GB3 GB4 GB5 GB6 GB7 GB8 GB9 GB10 GB11 GB12 GB13 GB14 GB15 GB16 VBN VDD VSS shifter_dstage
XS2 A1P A1N A2P A2N GB1 GB2 GB3 GB4 GB5 GB6 GB7 GB8 GB9 GB10 GB11 GB12 GB13 GB14 GB15 GB16 VBN VDD VSS shifter_dstage
XS3 A2P A2N A3P A3N GB1 GB2 GB3 GB4 GB5 GB6 GB7 GB8 GB9 GB10 GB11 GB12 GB13 GB14 GB15 GB16 VBN VDD VSS shifter_dstage
XS4 A3P A3N A4P A4N GB1 GB2 GB3 GB4 GB5 GB6 GB7 GB8 GB9 GB10 GB11 GB12 GB13 GB14 GB15 GB16 VBN VDD VSS shifter_dstage
XS5 A4P A4N OUTP OUTN VBN VDD VSS shifter_ostage
.ends shifter_path

* delay stage, 0.5 mA
.subckt shifter_dstage INP INN OUTP OUTN GB1 GB2 GB3 GB4 GB5 GB6 GB7 GB8 GB9 GB10 GB11 GB12 GB13 GB14 GB15 GB16 VBN VDD VSS
* input pair 15u/0.13u: low Vgs, so at slow the tail keeps ~0.33 V for 90 % of its current
* (a 5u pair left it at ~0.22 V, 0.81 of 0.5 mA)
XM1 OUTN INP T VSS sg13_lv_nmos w=15u l=0.13u ng=6
XM2 OUTP INN T VSS sg13_lv_nmos w=15u l=0.13u ng=6
* tail 0.5 mA: slice mirror rule
XMT T VBN VSS VSS sg13_lv_nmos w=20u l=0.5u ng=5
* loads ~1.1 kohm: 0.55 V swing at 0.5 mA; 2u wide for 0.25 mA/um
XRP VDD OUTP VSS rppd w=2u l=8.2u
XRN VDD OUTN VSS rppd w=2u l=8.2u
* cell banks, one per output
XBP OUTP GB1 GB2 GB3 GB4 GB5 GB6 GB7 GB8 GB9 GB10 GB11 GB12 GB13 GB14 GB15 GB16 VDD VSS shifter_bank
XBN OUTN GB1 GB2 GB3 GB4 GB5 GB6 GB7 GB8 GB9 GB10 GB11 GB12 GB13 GB14 GB15 GB16 VDD VSS shifter_bank
* estimated wire loads: tail, bank wiring and the next stage's input
CW1 T VSS 3f
CW2 OUTP VSS 8f
CW3 OUTN VSS 8f
.ends shifter_dstage

* bank of 16 switched loads, thermometer order
* Each cell adds 1/32 UI at tt, so the cells grow as the stage's delay flattens (its phase lag
* goes as atan(w R C)). Switches are PMOS: an off plate rests at the CML level and the switch
* never turns on, where an NMOS switch's plate would swing below VSS.
.subckt shifter_bank A GB1 GB2 GB3 GB4 GB5 GB6 GB7 GB8 GB9 GB10 GB11 GB12 GB13 GB14 GB15 GB16 VDD VSS
* cell 1, ~8.4 fF; switch 1u/0.13u, ~2 kohm x 10 fF far above 531 MHz
XC1 X1 VSS cap_cmim w=2.0u l=2.80u
XS1 A GB1 X1 VDD sg13_lv_pmos w=1u l=0.13u
* cell 2, ~8.3 fF
XC2 X2 VSS cap_cmim w=2.0u l=2.76u
XS2 A GB2 X2 VDD sg13_lv_pmos w=1u l=0.13u
* cell 3, ~8.2 fF
XC3 X3 VSS cap_cmim w=2.0u l=2.75u
XS3 A GB3 X3 VDD sg13_lv_pmos w=1u l=0.13u
* cell 4, ~8.2 fF
XC4 X4 VSS cap_cmim w=2.0u l=2.74u
XS4 A GB4 X4 VDD sg13_lv_pmos w=1u l=0.13u
* cell 5, ~8.2 fF
XC5 X5 VSS cap_cmim w=2.0u l=2.74u
XS5 A GB5 X5 VDD sg13_lv_pmos w=1u l=0.13u
* cell 6, ~8.2 fF
XC6 X6 VSS cap_cmim w=2.0u l=2.74u
XS6 A GB6 X6 VDD sg13_lv_pmos w=1u l=0.13u
* cell 7, ~8.3 fF
XC7 X7 VSS cap_cmim w=2.0u l=2.76u
XS7 A GB7 X7 VDD sg13_lv_pmos w=1u l=0.13u
* cell 8, ~8.3 fF
XC8 X8 VSS cap_cmim w=2.0u l=2.77u
XS8 A GB8 X8 VDD sg13_lv_pmos w=1u l=0.13u
* cell 9, ~8.4 fF
XC9 X9 VSS cap_cmim w=2.0u l=2.81u
XS9 A GB9 X9 VDD sg13_lv_pmos w=1u l=0.13u
* cell 10, ~8.5 fF
XC10 X10 VSS cap_cmim w=2.0u l=2.83u
XS10 A GB10 X10 VDD sg13_lv_pmos w=1u l=0.13u
* cell 11, ~8.6 fF
XC11 X11 VSS cap_cmim w=2.0u l=2.88u
XS11 A GB11 X11 VDD sg13_lv_pmos w=1u l=0.13u
* cell 12, ~8.8 fF
XC12 X12 VSS cap_cmim w=2.0u l=2.93u
XS12 A GB12 X12 VDD sg13_lv_pmos w=1u l=0.13u
* cell 13, ~8.9 fF
XC13 X13 VSS cap_cmim w=2.0u l=2.98u
XS13 A GB13 X13 VDD sg13_lv_pmos w=1u l=0.13u
* cell 14, ~9.1 fF
XC14 X14 VSS cap_cmim w=2.0u l=3.04u
XS14 A GB14 X14 VDD sg13_lv_pmos w=1u l=0.13u
* cell 15, ~9.3 fF
XC15 X15 VSS cap_cmim w=2.0u l=3.11u
XS15 A GB15 X15 VDD sg13_lv_pmos w=1u l=0.13u
* cell 16, ~9.6 fF
XC16 X16 VSS cap_cmim w=2.0u l=3.19u
XS16 A GB16 X16 VDD sg13_lv_pmos w=1u l=0.13u
* estimated wire loads: plate straps
CW1 X1 VSS 0.2f
CW2 X2 VSS 0.2f
CW3 X3 VSS 0.2f
CW4 X4 VSS 0.2f
CW5 X5 VSS 0.2f
CW6 X6 VSS 0.2f
CW7 X7 VSS 0.2f
CW8 X8 VSS 0.2f
CW9 X9 VSS 0.2f
CW10 X10 VSS 0.2f
CW11 X11 VSS 0.2f
CW12 X12 VSS 0.2f
CW13 X13 VSS 0.2f
CW14 X14 VSS 0.2f
CW15 X15 VSS 0.2f
CW16 X16 VSS 0.2f
.ends shifter_bank

* output stage, 1 mA
.subckt shifter_ostage INP INN OUTP OUTN VBN VDD VSS
* input pair 30u/0.13u: the delay stages' current density at twice the current
XM1 OUTN INP T VSS sg13_lv_nmos w=30u l=0.13u ng=12
XM2 OUTP INN T VSS sg13_lv_nmos w=30u l=0.13u ng=12
* tail 1 mA: slice mirror rule
XMT T VBN VSS VSS sg13_lv_nmos w=40u l=0.5u ng=10
* loads ~0.55 kohm: 0.55 V swing at 1 mA
XRP VDD OUTP VSS rppd w=4u l=8.2u
XRN VDD OUTN VSS rppd w=4u l=8.2u
* estimated wire loads: tail and the outputs' run to the clock loads
CW1 T VSS 3f
CW2 OUTP VSS 10f
CW3 OUTN VSS 10f
.ends shifter_ostage
