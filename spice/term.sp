* term: input termination
.subckt term PADP PADN VDD VSS
* 50 ohm a side: four rppd of ~200 ohm in parallel (260 ohm/sq x 0.716 sq + 2 x 35 ohm um / 5u);
* wide and short so the heads' share and the width error stay small
XRP1 PADP CT VSS rppd w=5u l=3.58u
XRP2 PADP CT VSS rppd w=5u l=3.58u
XRP3 PADP CT VSS rppd w=5u l=3.58u
XRP4 PADP CT VSS rppd w=5u l=3.58u
XRN1 PADN CT VSS rppd w=5u l=3.58u
XRN2 PADN CT VSS rppd w=5u l=3.58u
XRN3 PADN CT VSS rppd w=5u l=3.58u
XRN4 PADN CT VSS rppd w=5u l=3.58u
* VCM divider: 6 kohm for 0.2 mA, 2 : 7 in units of ~667 ohm (rppd w=1u: 260 ohm/sq x l + 70 ohm).
* VCM = 7/9 VDD puts the first la stage's pair at the common mode of the CML nets that drive the
* second and third stages.
* top: 1333 ohm
XRD1 VDD CT VSS rppd w=1u l=4.86u
* bottom: 4667 ohm
XRD2 CT VSS VSS rppd w=1u l=17.68u
* centre-tap decoupling: 2 pF, quiet above ~80 kHz with the divider's 1.04 kohm
XCT CT VSS cap_cmim w=36.5u l=36.5u
* ESD: the kit's 2 kV diodes, ~52 fF a pad at VCM (bench term)
XDP1 VDD PADP VSS diodevdd_2kv
XDP2 VDD PADP VSS diodevss_2kv
XDN1 VDD PADN VSS diodevdd_2kv
XDN2 VDD PADN VSS diodevss_2kv
* pad capacitance: 148 fF, so that pad and ESD make 200 fF a side. The kit's bondpad model is
* empty, so the pad is given here.
CPADP PADP VSS 148f
CPADN PADN VSS 148f
* estimated wire load: centre-tap strap
CW1 CT VSS 10f
.ends term
