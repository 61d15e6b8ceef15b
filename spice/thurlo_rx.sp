* thurlo_rx: receiver slice
.subckt thurlo_rx PADP PADN IREF S M5 M4 M3 M2 M1 M0 BD4 BD3 BD2 BD1 BD0 B6 B5 B4 B3 B2 B1 B0
+ SH4 SH3 SH2 SH1 SH0 DQ7 DQ6 DQ5 DQ4 DQ3 DQ2 DQ1 DQ0 EQ7 EQ6 EQ5 EQ4 EQ3 EQ2 EQ1 EQ0 CK133 VDD VSS
Xbias IREF VBN VDD VSS bias
Xterm PADP PADN VDD VSS term
Xla PADP PADN DP DN S M5 M4 M3 M2 M1 M0 VBN VDD VSS la
Xpd DP DN CKIP CKIN CKQP CKQN D0P D0N E90P E90N D180P D180N E270P E270N VBN VDD VSS pd_ff4
Xcp D0P D0N E90P E90N D180P D180N E270P E270N PP PN VBN VDD VSS cp
Xidac B6 B5 B4 B3 B2 B1 B0 II VBN VDD VSS idac
Xvco PP PN II BD4 BD3 BD2 BD1 BD0 CIP CIN CQP CQN VBN VDD VSS vco
Xsh CIP CIN CQP CQN SH4 SH3 SH2 SH1 SH0 CKIP CKIN CKQP CKQN VBN VDD VSS shifter
Xc2c_d0 D0P D0N D0C VBN VDD VSS c2c
Xc2c_e90 E90P E90N E90C VBN VDD VSS c2c
Xc2c_d180 D180P D180N D180C VBN VDD VSS c2c
Xc2c_e270 E270P E270N E270C VBN VDD VSS c2c
Xc2c_cki CKIP CKIN CKIC VBN VDD VSS c2c
Xc2c_ckq CKQP CKQN CKQC VBN VDD VSS c2c
Xdmx D0C E90C D180C E270C CKIC CKQC DQ7 DQ6 DQ5 DQ4 DQ3 DQ2 DQ1 DQ0 EQ7 EQ6 EQ5 EQ4 EQ3 EQ2 EQ1 EQ0
+ CK133 VDD VSS demux
* estimated wire loads between blocks: a compact floor plan, the detector beside the
* oscillator and the amplifier, runs of ~100-200 um at ~0.1-0.2 fF/um
* amplifier output to the four flip-flop data inputs (~150 um)
CWDP DP VSS 20f
CWDN DN VSS 20f
* oscillator to shifter (~100 um)
CWCIP CIP VSS 15f
CWCIN CIN VSS 15f
CWCQP CQP VSS 15f
CWCQN CQN VSS 15f
* shifter to the four local clock buffers and two clock converters (~200 um)
CWKIP CKIP VSS 25f
CWKIN CKIN VSS 25f
CWKQP CKQP VSS 25f
CWKQN CKQN VSS 25f
* flip-flop outputs to the charge pump and the converters (~100 um)
CWD0P D0P VSS 15f
CWD0N D0N VSS 15f
CWE90P E90P VSS 15f
CWE90N E90N VSS 15f
CWD180P D180P VSS 15f
CWD180N D180N VSS 15f
CWE270P E270P VSS 15f
CWE270N E270N VSS 15f
* charge pump and integral DAC to the oscillator (~50 um)
CWPP PP VSS 10f
CWPN PN VSS 10f
CWII II VSS 10f
* converters to the CMOS demultiplexer (~50 um)
CWD0C D0C VSS 8f
CWE90C E90C VSS 8f
CWD180C D180C VSS 8f
CWE270C E270C VSS 8f
CWKIC CKIC VSS 8f
CWKQC CKQC VSS 8f
.ends thurlo_rx
