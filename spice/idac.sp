* idac: 7-bit integral current DAC
.subckt idac B6 B5 B4 B3 B2 B1 B0 II VBN VDD VSS
* reference 100 uA: slice mirror rule
XMR PD VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
* PMOS diode 5 x 6u/1u: low Vsg leaves XMR ~0.47 V of drain at slow; l=1u to match XPM
XPD PD PD VDD VDD sg13_lv_pmos w=30u l=1u ng=5
* 1 finger of the diode's 5: 20 uA into a local unit diode. A 4 uA unit cannot be a slice-rule
* mirror of VBN (0.16u wide), so every bit is 2^k copies of the local diode's unit.
XPM VBI PD VDD VDD sg13_lv_pmos w=6u l=1u ng=1
* unit diode 5 x 1u/8u: 8 um2 units for ~1 % mismatch and a monotonic MSB step; the long l keeps
* units ~0.3 V above the diode's drain within ~1 % of it
XND VBI VBI VSS VSS sg13_lv_nmos w=5u l=8u ng=5
* current units, 4 uA each
XU0 D0 VBI VSS VSS sg13_lv_nmos w=1u l=8u ng=1
XU1 D1 VBI VSS VSS sg13_lv_nmos w=2u l=8u ng=2
XU2 D2 VBI VSS VSS sg13_lv_nmos w=4u l=8u ng=4
XU3 D3 VBI VSS VSS sg13_lv_nmos w=8u l=8u ng=8
XU4 D4 VBI VSS VSS sg13_lv_nmos w=16u l=8u ng=16
XU5 D5 VBI VSS VSS sg13_lv_nmos w=32u l=8u ng=32
XU6 D6 VBI VSS VSS sg13_lv_nmos w=64u l=8u ng=64
* switches 0.5u per unit: ~5 mV drop against ~0.5 V of headroom
XS0 II B0 D0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XS1 II B1 D1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XS2 II B2 D2 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XS3 II B3 D3 VSS sg13_lv_nmos w=4u l=0.13u ng=1
XS4 II B4 D4 VSS sg13_lv_nmos w=8u l=0.13u ng=2
XS5 II B5 D5 VSS sg13_lv_nmos w=16u l=0.13u ng=4
XS6 II B6 D6 VSS sg13_lv_nmos w=32u l=0.13u ng=8
* estimated wire loads
CW1 PD VSS 5f
CW2 VBI VSS 20f
CW3 D0 VSS 1f
CW4 D1 VSS 1f
CW5 D2 VSS 2f
CW6 D3 VSS 3f
CW7 D4 VSS 5f
CW8 D5 VSS 8f
CW9 D6 VSS 12f
.ends
