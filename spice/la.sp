* la: the limiting amplifier, three la_stage cells in cascade with os_dac on the first stage's loads
* (the architecture, Blocks and ports). Not a listed cell: the decks that use it .include this file.
* >= 30 dB small signal (>= 27 dB slow), >= 750 MHz overall, limited output at the CML level
* (high ~VDD, low ~VDD - 0.55 V). Non-inverting: OUTP - OUTN follows INP - INN; a positive os_dac
* code (S = 0) acts as a positive input voltage (see os_dac).
* Ports: INP INN OUTP OUTN S M5 M4 M3 M2 M1 M0 VBN VDD VSS
.subckt la INP INN OUTP OUTN S M5 M4 M3 M2 M1 M0 VBN VDD VSS
* first stage, input at the termination's common mode. The first two stages take 2.05u loads
* (~302 ohm at tt): at ff, 1.14 V, 105 C the pairs' output resistance (~610 ohm, 0.13u, hot)
* beside the bcs loads (~250 ohm) left 26.3 dB with 1.85u in all three, 27.3 dB with these (bench
* la, fast --at vdd=1.14 --at temp=105). The third keeps 1.85u, so the output stays at the CML
* level; each longer load lowers the next tail's drain, 43 mV above saturation at slow (bench la)
X1 INP INN A1P A1N VBN VDD VSS la_stage lr=2.05u
* offset DAC: its constant ~0.75 mA shares the first stage's loads
XOS A1P A1N S M5 M4 M3 M2 M1 M0 VBN VDD VSS os_dac
* second and third stages
X2 A1P A1N A2P A2N VBN VDD VSS la_stage lr=2.05u
X3 A2P A2N OUTP OUTN VBN VDD VSS la_stage
* estimated wire load: the stage-to-stage lines to the next stage's 56-finger gates and the
* first stage's line past the DAC's 24 mirror drains
CW1 A1P VSS 15f
CW2 A1N VSS 15f
CW3 A2P VSS 12f
CW4 A2N VSS 12f
.ends la
