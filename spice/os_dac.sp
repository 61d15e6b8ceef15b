* os_dac: offset current DAC
.subckt os_dac OUTP OUTN S M5 M4 M3 M2 M1 M0 VBN VDD VSS
* sign inverter: minimum size, drives six gate pairs at DC
XMSP SB S VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMSN SB S VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* estimated wire load: SB line
CW0 SB VSS 3f

* common-mode supply: returns the DAC's constant current to each output. Without it the first
* stage sits ~0.11 V low and the second stage's tail falls out of saturation at 1.14 V.
* reference: 50 uA mirror of VBN (4u per 100 uA)
XMR PB VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
* PMOS diode: 10u/0.3u at 50 uA, ~0.2 V vdsat, so its mirrors stay saturated with the ~0.28 V
* across the loads (~0.30 V at slow); 0.3u keeps their output resistance (~14 kohm) far above the
* 275 ohm loads
XPD PB PB VDD VDD sg13_lv_pmos w=10u l=0.3u ng=2
* PMOS sources: 8.5 x the diode, ~0.37 mA each at tt, what the DAC sinks a side, so the first
* stage sits level with the second; at slow the second and third tails bind (46 and 43 mV above
* saturation, the PMOS 70 mV; bench la)
XPP OUTP PB VDD VDD sg13_lv_pmos w=85u l=0.3u ng=17
XPN OUTN PB VDD VDD sg13_lv_pmos w=85u l=0.3u ng=17
* estimated wire load: PMOS gate line
CWB PB VSS 5f

* ---- bit 5: 4 x 192 uA, 7.68u by the mirror rule
* Each bit is four mirrors, halves a and b with a P-side and an N-side device each; the bit cell
* turns one device of each half on. Every bit is made of 0.24u fingers (ng = 2^k) so that all run
* at the LSB's current density: a 0.24u device carries ~10 % less per width than a wide one, which
* gave +1.6 LSB of DNL at 31 to 32.
XL5 M5 S SB GAP5 GAN5 GBP5 GBN5 VBN VDD VSS os_dac_bit
XAP5 OUTP GAP5 VSS VSS sg13_lv_nmos w=7.68u l=0.5u ng=32
XAN5 OUTN GAN5 VSS VSS sg13_lv_nmos w=7.68u l=0.5u ng=32
XBP5 OUTP GBP5 VSS VSS sg13_lv_nmos w=7.68u l=0.5u ng=32
XBN5 OUTN GBN5 VSS VSS sg13_lv_nmos w=7.68u l=0.5u ng=32
* estimated wire load: mirror gates
CW51 GAP5 VSS 2f
CW52 GAN5 VSS 2f
CW53 GBP5 VSS 2f
CW54 GBN5 VSS 2f

* ---- bit 4: 4 x 96 uA
XL4 M4 S SB GAP4 GAN4 GBP4 GBN4 VBN VDD VSS os_dac_bit
XAP4 OUTP GAP4 VSS VSS sg13_lv_nmos w=3.84u l=0.5u ng=16
XAN4 OUTN GAN4 VSS VSS sg13_lv_nmos w=3.84u l=0.5u ng=16
XBP4 OUTP GBP4 VSS VSS sg13_lv_nmos w=3.84u l=0.5u ng=16
XBN4 OUTN GBN4 VSS VSS sg13_lv_nmos w=3.84u l=0.5u ng=16
* estimated wire load: mirror gates
CW41 GAP4 VSS 2f
CW42 GAN4 VSS 2f
CW43 GBP4 VSS 2f
CW44 GBN4 VSS 2f

* ---- bit 3: 4 x 48 uA
XL3 M3 S SB GAP3 GAN3 GBP3 GBN3 VBN VDD VSS os_dac_bit
XAP3 OUTP GAP3 VSS VSS sg13_lv_nmos w=1.92u l=0.5u ng=8
XAN3 OUTN GAN3 VSS VSS sg13_lv_nmos w=1.92u l=0.5u ng=8
XBP3 OUTP GBP3 VSS VSS sg13_lv_nmos w=1.92u l=0.5u ng=8
XBN3 OUTN GBN3 VSS VSS sg13_lv_nmos w=1.92u l=0.5u ng=8
* estimated wire load: mirror gates
CW31 GAP3 VSS 2f
CW32 GAN3 VSS 2f
CW33 GBP3 VSS 2f
CW34 GBN3 VSS 2f

* ---- bit 2: 4 x 24 uA
XL2 M2 S SB GAP2 GAN2 GBP2 GBN2 VBN VDD VSS os_dac_bit
XAP2 OUTP GAP2 VSS VSS sg13_lv_nmos w=0.96u l=0.5u ng=4
XAN2 OUTN GAN2 VSS VSS sg13_lv_nmos w=0.96u l=0.5u ng=4
XBP2 OUTP GBP2 VSS VSS sg13_lv_nmos w=0.96u l=0.5u ng=4
XBN2 OUTN GBN2 VSS VSS sg13_lv_nmos w=0.96u l=0.5u ng=4
* estimated wire load: mirror gates
CW21 GAP2 VSS 2f
CW22 GAN2 VSS 2f
CW23 GBP2 VSS 2f
CW24 GBN2 VSS 2f

* ---- bit 1: 4 x 12 uA
XL1 M1 S SB GAP1 GAN1 GBP1 GBN1 VBN VDD VSS os_dac_bit
XAP1 OUTP GAP1 VSS VSS sg13_lv_nmos w=0.48u l=0.5u ng=2
XAN1 OUTN GAN1 VSS VSS sg13_lv_nmos w=0.48u l=0.5u ng=2
XBP1 OUTP GBP1 VSS VSS sg13_lv_nmos w=0.48u l=0.5u ng=2
XBN1 OUTN GBN1 VSS VSS sg13_lv_nmos w=0.48u l=0.5u ng=2
* estimated wire load: mirror gates
CW11 GAP1 VSS 2f
CW12 GAN1 VSS 2f
CW13 GBP1 VSS 2f
CW14 GBN1 VSS 2f

* ---- bit 0: 4 x 6 uA, the LSB (0.75 mA / 126 half-cell units)
XL0 M0 S SB GAP0 GAN0 GBP0 GBN0 VBN VDD VSS os_dac_bit
XAP0 OUTP GAP0 VSS VSS sg13_lv_nmos w=0.24u l=0.5u ng=1
XAN0 OUTN GAN0 VSS VSS sg13_lv_nmos w=0.24u l=0.5u ng=1
XBP0 OUTP GBP0 VSS VSS sg13_lv_nmos w=0.24u l=0.5u ng=1
XBN0 OUTN GBN0 VSS VSS sg13_lv_nmos w=0.24u l=0.5u ng=1
* estimated wire load: mirror gates
CW01 GAP0 VSS 2f
CW02 GAN0 VSS 2f
CW03 GBP0 VSS 2f
CW04 GBN0 VSS 2f
.ends os_dac

* os_dac_bit: decode and gate switches of one bit
.subckt os_dac_bit M S SB GAP GAN GBP GBN VBN VDD VSS
* XB = NAND(M, SB): minimum size, the code is static
XN1P XB M VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN2P XB SB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN1N XB M NX VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN2N NX SB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* X = NOT XB
XI1P X XB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XI1N X XB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* YB = NAND(M, S)
XN3P YB M VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN4P YB S VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN3N YB M NY VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN4N NY S VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* Y = NOT YB
XI2P Y YB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XI2N Y YB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* gate switches: X sends half a to OUTN (GAN on, else GAP), Y sends half b to OUTP (GBP on, else
* GBN). A pass NMOS ties the chosen mirror gate to VBN (~0.6 V overdrive, no DC current), another
* pulls the other gate to VSS; minimum width, as the gates charge only when the code changes
XSAP GAP XB VBN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XDAP GAP X VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSAN GAN X VBN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XDAN GAN XB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSBP GBP Y VBN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XDBP GBP YB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSBN GBN YB VBN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XDBN GBN Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* estimated wire load: decode nets
CW1 XB VSS 1f
CW2 X VSS 1f
CW3 YB VSS 1f
CW4 Y VSS 1f
CW5 NX VSS 0.5f
CW6 NY VSS 0.5f
.ends os_dac_bit
