term bench: differential return loss of the input termination, 100 ohm reference, 50 MHz to 1.1 GHz
* termination under test, on its own supply so its current is measured alone
XT PADP PADN VDDT 0 term
VDDT VDDT 0 {vdd}
VDD VDD 0 {vdd}
* differential port: floating 1 V source with 50 ohm each side (100 ohm reference)
VP SP SN dc 0 ac 1
RP SP PADP 50
RN SN PADN 50
* the ESD diodes of one pad alone, biased at VCM by VX (set to the measured VCM below)
XE1 VDD EX 0 diodevdd_2kv
XE2 VDD EX 0 diodevss_2kv
VX EX 0 dc 0.9 ac 0
* a second termination, with the la on its pads, on its own port
.include $ROOT/spice/la.sp
XT2 PADP2 PADN2 VDD 0 term
VP2 SP2 SN2 dc 0 ac 1
RP2 SP2 PADP2 50
RN2 SN2 PADN2 50
XB IREF VBN VDDI 0 bias
VDDI VDDI 0 {vdd}
I1 VDDI IREF 100u
XLA PADP2 PADN2 LOP LON 0 0 0 0 0 0 0 VBN VDD 0 la
CL1 LOP 0 60f
CL2 LON 0 60f
.control
* pad level and supply current
op
let vcm = v(padp)
let iterm = -i(vddt) * 1000
echo "vcm_v = $&vcm"
echo "i_term_ma = $&iterm"
alter vx dc = vcm
* resistance a side at 1 MHz
ac lin 1 1meg 1meg
let zd = (v(padp) - v(padn)) / (-i(vp))
let rside = real(zd) / 2
echo "r_term_ohm = $&rside"
* return loss and capacitance a side
ac lin 211 50meg 1.1g
let zd = (v(padp) - v(padn)) / (-i(vp))
let gam = (zd - 100) / (zd + 100)
let rl = -db(gam)
let rlmin = vecmin(rl)
let npts = length(rl)
let yd = 1 / zd
let cside = 2 * imag(yd[npts - 1]) / (2 * pi * 1.1e9) * 1e15
echo "rl_min_db = $&rlmin"
echo "c_side_ff = $&cside"
* return loss with the la on the pads
let zd2 = (v(padp2) - v(padn2)) / (-i(vp2))
let gam2 = (zd2 - 100) / (zd2 + 100)
let rl2 = -db(gam2)
let rl2min = vecmin(rl2)
echo "rl_with_la_min_db = $&rl2min"
* the ESD diodes alone: an AC volt on their pad node, the port off
alter vx ac = 1
alter vp ac = 0
alter vp2 ac = 0
ac lin 1 1.1g 1.1g
let cesd = -imag(i(vx)) / (2 * pi * 1.1e9) * 1e15
echo "c_esd_ff = $&cesd"
.endc
.end
