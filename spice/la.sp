* la: limiting amplifier
.subckt la INP INN OUTP OUTN S M5 M4 M3 M2 M1 M0 VBN VDD VSS
* first stage: the first two stages take 2.05u loads (~302 ohm at tt) for gain at fast, 1.14 V and
* 105 C (27.3 dB, against 26.3 dB with 1.85u); the third keeps 1.85u, so its output is at the CML
* level; each longer load lowers the next tail's drain, 43 mV above saturation at slow (bench la)
X1 INP INN A1P A1N VBN VDD VSS la_stage lr=2.05u
* offset DAC: its constant ~0.75 mA shares the first stage's loads
XOS A1P A1N S M5 M4 M3 M2 M1 M0 VBN VDD VSS os_dac
* second and third stages
X2 A1P A1N A2P A2N VBN VDD VSS la_stage lr=2.05u
X3 A2P A2N OUTP OUTN VBN VDD VSS la_stage
* estimated wire load: stage-to-stage lines to the next 56-finger gates, and the first stage's
* line past the DAC's 24 mirror drains
CW1 A1P VSS 15f
CW2 A1N VSS 15f
CW3 A2P VSS 12f
CW4 A2N VSS 12f
.ends la
