pdcp: pd_ff4 and cp on ideal quadrature half-rate clocks and a CML data stream
* Bench of the detector (pd_ff4) and the proportional charge pump (cp), the architecture, Blocks
* and ports. Clocks: ideal CML quadrature at 531.25 MHz (high VDD, low VDD-0.55 V, 100 ps edges).
* Data: CML level, 100 ps edges, PRBS7 or alternating 1010; with phase offset phi = 0 its
* transitions sit on the edge clocks' crossings at the pins. phi = data transition time - edge
* clock crossing, in UI; phi < 0 is data early = clock late, a late vote (current to PP). The
* clocks carry the shift (tsh = -phi UI). PP and PN are held at 0.9 V by ideal sources whose
* currents are measured; each pd_ff4 output also carries 20 fF for its c2c input and routing.
* Figures (the flip-flops' aperture is measured for the model by model/measure.py, benches model
* and lane, at every corner; this bench no longer sweeps it):
*  ip_phi_*_ua: mean I_PP - I_PN with alternating data at phi = -0.25, 0 and +0.25 UI against the
*    pin clocks (names: m/p for the sign, then |phi| x 1000, e.g. ip_phi_m0250_ua at -0.25 UI)
*  pd_offset_ui: phi0, where that mean crosses zero (lock), by bisection to 0.004 UI
*  ip_zero_ua, ip_late_ua, ip_early_ua: mean I_PP - I_PN over PRBS7 at phi0 (127 bits),
*    phi0 - 0.25 UI (clock late) and phi0 + 0.25 UI (clock early) (31 bits each)
*  ip_vote_ua: the step of I_PP - I_PN while one vote is on (the detector is bang-bang: its
*    slope over +-0.02 UI, which this bench printed before, only says that lock lies inside)
*  cp_steer_err_pct, cp_icell_ua, cp_sat_ok, cp_sat_margin_mv: a second cp driven statically by
*    the 16 cases of D0 E90 D180 E270 at the output levels that pd_ff4 gave in this bench;
*    steering error per cell = |I_side - n_side x 100 uA| / n_side, in % of 100 uA, worst case
*  clk_to_q_ps (max) and clk_to_q_mean_ps: pin clock crossing to output crossing, data samples
*    at lock and edge samples 0.25 UI off lock (clean); clk_to_q_edge_at_lock_max_ps: edge samples
*    at lock (the latch resolving a sample taken on a transition)
*  pd_out_hi_v, pd_out_lo_v, pd_swing_v: settled output levels (worst pin), *_hi_v/*_lo_v per FF
*  pd_ma: pd_ff4's VDD current (includes the ~0.2 mA that its outputs feed into cp's dividers);
*  cp_ma: everything cp sinks to VSS (cells from PP/PN plus its dividers); cin_*_ff: pin loads
*  cp_sat_margin_{tail,lower,upper}_mv: the margin of each kind of device; *_08: the same with
*    PP/PN at 0.8 V, the vco's lowest (information: the bench's own condition is 0.9 V)
*  pd_tail_min_ratio, pd_tail_min_margin_mv, pd_tail_min_inst_margin_mv (the design review, L2):
*    the twelve tails of pd_ff4 (each flip-flop's local clock buffer, master and slave latch) in
*    operation, over the 127 bits of the PRBS7 run at lock (63.5 clock periods): ratio = the
*    tail's mean current over its mirror's current (w / 4u x the 100 uA reference: 1 mA buffer,
*    0.6 mA master, 1 mA slave), the least of the twelve; margin = Vds - Vdsat averaged over the
*    same window, the least of the twelve (judged at 20 mV, as la's); inst = its worst instant,
*    printed only. The average is judged because the tail node dips only while the clock pair
*    crosses over (both sides half on, a few tens of ps a half period); what the latch needs is the
*    current over the period, which the ratio gives. pd_tail_*_{buf,master,slave}: the same per
*    kind. Both come from node voltages, since the drawn pd_ff4's extracted netlist keeps the
*    schematic's nets but not its device names: a tail's current is the current of its two load
*    resistors (their value at the corner from a reference resistor of each size at a 0.3 V drop)
*    less what its outputs feed on (the slaves' currents into cp, read by 0 V sources); Vdsat is
*    max(VBN - Vth, 0)/n with Vth and n from the long reference device. On the schematic this read
*    the tails' currents within 0.01 % of PSP's own ids at tt, slow and fast, and their margins
*    -11 mV (slow), +6 mV (tt) and +14 mV (fast) off PSP's own Vds - vdss (design notes, Detector
*    and charge pump).
*  pdcp_meas_failures: measures that failed (their figures are then not printed)
* The saturation check of cp (cp_sat_*) is the one this bench has always used: Vds >= max(Vgs -
* Vth(Vsb), 0)/n + 2 kT/q for the three devices of each cell that carry its current, with Vth(Vsb)
* and n from reference devices below (body effect interpolated over 0..0.8 V).

.param ui=941.18p tck={2*ui} tr=100p
.param vh={vdd} vl={vdd-0.55}
* tsh: clock delay (-phi UI); wa, wp, wc: data = wa x alternating + wp x PRBS7 + wc
.param tsh=0 wa=0 wp=1 wc=0

* supplies: pd_ff4, cp and the bias each from their own source so their currents read apart
VDDPD vddpd 0 {vdd}
VDDCP vddcp 0 {vdd}
VDDB vddb 0 {vdd}
VSSCP vsscp 0 0
I1 vddb iref 100u
XB iref vbn vddb 0 bias

* quadrature clocks: CKI rises at tsh + m tck, CKQ a quarter period (ui/2) later
VCIP ckip_s 0 pulse({vl} {vh} {tsh-tr/2} {tr} {tr} {tck/2-tr} {tck})
VCIN ckin_s 0 pulse({vh} {vl} {tsh-tr/2} {tr} {tr} {tck/2-tr} {tck})
VCQP ckqp_s 0 pulse({vl} {vh} {tsh+ui/2-tr/2} {tr} {tr} {tck/2-tr} {tck})
VCQN ckqn_s 0 pulse({vh} {vl} {tsh+ui/2-tr/2} {tr} {tr} {tck/2-tr} {tck})
* series sources that carry the ac excitation for the pin capacitances
VAKIP ckip ckip_s dc 0 ac 0
VAKIN ckin ckin_s dc 0 ac 0
VAKQP ckqp ckqp_s dc 0 ac 0
VAKQN ckqn ckqn_s dc 0 ac 0

* data: alternating 1010 (boundaries at (k+1/2) ui) and PRBS7 (x^7+x^6+1). The PRBS7 PWL below
* was written once from model/prbs.py, seed 0x7F: one period (its bits 120..246, the period that
* starts at the run of seven ones) repeated over 140 bits, one bit a ui, with 100 ps edges centred
* on the boundaries (k+1/2) ui.
VDPA dpa 0 pulse({vl} {vh} {ui/2-tr/2} {tr} {tr} {ui-tr} {2*ui})
VDPP dpp 0 PWL(
+ 0.00p {vh} 6067.67p {vh} 6167.67p {vl} 11714.75p {vl} 11814.75p {vh} 12655.93p {vh} 
+ 12755.93p {vl} 17361.83p {vl} 17461.83p {vh} 19244.19p {vh} 19344.19p {vl} 23008.91p {vl} 
+ 23108.91p {vh} 23950.09p {vh} 24050.09p {vl} 24891.27p {vl} 24991.27p {vh} 25832.45p {vh} 
+ 25932.45p {vl} 28655.99p {vl} 28755.99p {vh} 32420.71p {vh} 32520.71p {vl} 34303.07p {vl} 
+ 34403.07p {vh} 35244.25p {vh} 35344.25p {vl} 38067.79p {vl} 38167.79p {vh} 39008.97p {vh} 
+ 39108.97p {vl} 39950.15p {vl} 40050.15p {vh} 41832.51p {vh} 41932.51p {vl} 43714.87p {vl} 
+ 43814.87p {vh} 46538.41p {vh} 46638.41p {vl} 47479.59p {vl} 47579.59p {vh} 48420.77p {vh} 
+ 48520.77p {vl} 49361.95p {vl} 49461.95p {vh} 50303.13p {vh} 50403.13p {vl} 52185.49p {vl} 
+ 52285.49p {vh} 56891.39p {vh} 56991.39p {vl} 57832.57p {vl} 57932.57p {vh} 58773.75p {vh} 
+ 58873.75p {vl} 62538.47p {vl} 62638.47p {vh} 65362.01p {vh} 65462.01p {vl} 68185.55p {vl} 
+ 68285.55p {vh} 69126.73p {vh} 69226.73p {vl} 71009.09p {vl} 71109.09p {vh} 71950.27p {vh} 
+ 72050.27p {vl} 73832.63p {vl} 73932.63p {vh} 75714.99p {vh} 75814.99p {vl} 76656.17p {vl} 
+ 76756.17p {vh} 78538.53p {vh} 78638.53p {vl} 79479.71p {vl} 79579.71p {vh} 80420.89p {vh} 
+ 80520.89p {vl} 81362.07p {vl} 81462.07p {vh} 83244.43p {vh} 83344.43p {vl} 84185.61p {vl} 
+ 84285.61p {vh} 87950.33p {vh} 88050.33p {vl} 88891.51p {vl} 88991.51p {vh} 90773.87p {vh} 
+ 90873.87p {vl} 93597.41p {vl} 93697.41p {vh} 95479.77p {vh} 95579.77p {vl} 96420.95p {vl} 
+ 96520.95p {vh} 97362.13p {vh} 97462.13p {vl} 99244.49p {vl} 99344.49p {vh} 100185.67p {vh} 
+ 100285.67p {vl} 101126.85p {vl} 101226.85p {vh} 103950.39p {vh} 104050.39p {vl} 
+ 104891.57p {vl} 104991.57p {vh} 107715.11p {vh} 107815.11p {vl} 109597.47p {vl} 
+ 109697.47p {vh} 111479.83p {vh} 111579.83p {vl} 113362.19p {vl} 113462.19p {vh} 
+ 114303.37p {vh} 114403.37p {vl} 115244.55p {vl} 115344.55p {vh} 116185.73p {vh} 
+ 116285.73p {vl} 117126.91p {vl} 117226.91p {vh} 118068.09p {vh} 118168.09p {vl} 
+ 119009.27p {vl} 119109.27p {vh} 125597.53p {vh} 125697.53p {vl} 131244.61p {vl} 
+ 131344.61p {vh} )
BDP dpb 0 v = {wa}*v(dpa) + {wp}*v(dpp) + {wc}
BDN dnb 0 v = {vh+vl} - v(dpb)
VADP dp dpb dc 0 ac 0
VADN dn dnb dc 0 ac 0

XPD dp dn ckip ckin ckqp ckqn d0p d0n e90p e90n d180p d180n e270p e270n vbn vddpd 0 pd_ff4
XCP c0p c0n c90p c90n c180p c180n c270p c270n pp pn vbn vddcp vsscp cp
* pd_ff4's output currents into cp's level dividers, read for the slaves' tail currents
VO0P d0p c0p 0
VO0N d0n c0n 0
VO90P e90p c90p 0
VO90N e90n c90n 0
VO180P d180p c180p 0
VO180N d180n c180n 0
VO270P e270p c270p 0
VO270N e270n c270n 0
* reference loads for pd_ff4's tail currents: its two load resistors (slave and buffer, master)
* at a 0.3 V drop, the middle of the outputs' swing
VRL1 rl1 0 0.3
XRL1 rl1 0 0 rppd w=2u l=4.5u
VRL2 rl2 0 0.3
XRL2 rl2 0 0 rppd w=2u l=6.1u
VPP pp 0 0.9
VPN pn 0 0.9
* the c2c converters' inputs and the routing to them: an estimate of 20 fF a pin
CLD0P d0p 0 20f
CLD0N d0n 0 20f
CLE90P e90p 0 20f
CLE90N e90n 0 20f
CLD180P d180p 0 20f
CLD180N d180n 0 20f
CLE270P e270p 0 20f
CLE270N e270n 0 20f

* a second cp for the static cases, its inputs at pd_ff4's measured levels
XCPS s0p s0n s90p s90n s180p s180n s270p s270n spp spn vbn vddcp 0 cp
VS0P s0p 0 dc 1
VS0N s0n 0 dc 1
VS90P s90p 0 dc 1
VS90N s90n 0 dc 1
VS180P s180p 0 dc 1
VS180N s180n 0 dc 1
VS270P s270p 0 dc 1
VS270N s270n 0 dc 1
VSPP spp 0 0.9
VSPN spn 0 0.9

* reference devices for cp's saturation check: threshold by two-current square-law extrapolation
* (Vth = 2 Vgs(25u) - Vgs(100u)) of short devices at source-bulk 0, 0.2, 0.4, 0.6, 0.8 V and of the
* long (mirror) device at 0; slope factor n from two weak-inversion currents a decade apart
VRS0 rs0 0 0
IRA0 vddb ra0 25u
XRA0 ra0 ra0 rs0 0 sg13_lv_nmos w=10u l=0.13u ng=5
IRB0 vddb rb0 100u
XRB0 rb0 rb0 rs0 0 sg13_lv_nmos w=10u l=0.13u ng=5
VRS1 rs1 0 0.2
IRA1 vddb ra1 25u
XRA1 ra1 ra1 rs1 0 sg13_lv_nmos w=10u l=0.13u ng=5
IRB1 vddb rb1 100u
XRB1 rb1 rb1 rs1 0 sg13_lv_nmos w=10u l=0.13u ng=5
VRS2 rs2 0 0.4
IRA2 vddb ra2 25u
XRA2 ra2 ra2 rs2 0 sg13_lv_nmos w=10u l=0.13u ng=5
IRB2 vddb rb2 100u
XRB2 rb2 rb2 rs2 0 sg13_lv_nmos w=10u l=0.13u ng=5
VRS3 rs3 0 0.6
IRA3 vddb ra3 25u
XRA3 ra3 ra3 rs3 0 sg13_lv_nmos w=10u l=0.13u ng=5
IRB3 vddb rb3 100u
XRB3 rb3 rb3 rs3 0 sg13_lv_nmos w=10u l=0.13u ng=5
VRS4 rs4 0 0.8
IRA4 vddb ra4 25u
XRA4 ra4 ra4 rs4 0 sg13_lv_nmos w=10u l=0.13u ng=5
IRB4 vddb rb4 100u
XRB4 rb4 rb4 rs4 0 sg13_lv_nmos w=10u l=0.13u ng=5
IRLA vddb rla 25u
XRLA rla rla 0 0 sg13_lv_nmos w=4u l=0.5u
IRLB vddb rlb 100u
XRLB rlb rlb 0 0 sg13_lv_nmos w=4u l=0.5u
IRNA vddb rna 0.1u
XRNA rna rna 0 0 sg13_lv_nmos w=10u l=0.13u ng=5
IRNB vddb rnb 1u
XRNB rnb rnb 0 0 sg13_lv_nmos w=10u l=0.13u ng=5
IRMA vddb rma 0.04u
XRMA rma rma 0 0 sg13_lv_nmos w=4u l=0.5u
IRMB vddb rmb 0.4u
XRMB rmb rmb 0 0 sg13_lv_nmos w=4u l=0.5u

.control
set num_threads=1
* Every value that must outlive an analysis lives in the const plot (created here; a plain `let`
* of an existing const name then updates it). A failed measure is caught by a 1e99 sentinel set
* just before it, counted in nfail, and its figure is not printed.
setplot const
let uiv = 941.18e-12
let tckv = 2*uiv
let nfail = 0
* loop counters and values used across analyses
let k = 0
let m = 0
let r = 0
let c = 0
let ps = 0
let pm = 0
let plo = 0
let phh = 0
let phiok = 1
let phi0 = 0
let tshv = 0
let tepr = 0
let tstopr = 0
let mend = 0
let vpx = 0
let phit = 0
let vts = vector(5)*0
let vtl = 0
let nsl = 0
let nll = 0
let vbnv = 0
let rls = 0
let rlm = 0
let vdst = 0
let vddv = 0
let vcmv = 0
let ipa = vector(3)*0 + 1e99
let ipr = vector(3)*0 + 1e99
let tsa = 3*tckv
let twa = 4*tckv
let tea = tsa + twa
let tstopa = tea + 0.05e-9
let tsp = 4*tckv
let tep = tsp + 127*uiv
* clock-to-Q sums, counts and maxima: [0] data at lock, [1] edges at lock, [2] edges late/early
let cqs = vector(3)*0
let cqn = vector(3)*0
let cqx = vector(3)*0
* output levels per pin, index 2 x FF + side (FF 0..3 = D0 E90 D180 E270, side 0 = P, 1 = N)
let lhs = vector(8)*0
let lhn = vector(8)*0
let lls = vector(8)*0
let lln = vector(8)*0
let lvh = vector(8)*0
let lvl = vector(8)*0
let pdi = 1e99
let cpi = 1e99
* tails of pd_ff4 in operation (run 0), index 4 x kind + FF, kind 0 = clock buffer, 1 = master,
* 2 = slave: mean current over the mirror's current, mean and worst Vds - vdss
let tlr = vector(12)*0 + 1e99
let tlm = vector(12)*0 + 1e99
let tli = vector(12)*0 + 1e99
let tnom = vector(3)*0
let tnom[0] = 1e-3
let tnom[1] = 0.6e-3
let tnom[2] = 1e-3
* FF offsets of the sampling edges in UI (D0 0, E90 0.5, D180 1, E270 1.5)
let ffo = vector(4)*0
let ffo[1] = 0.5
let ffo[2] = 1
let ffo[3] = 1.5
let steer = vector(2)*0
let icsum = vector(2)*0
* least cp margin per pass and kind: [3 x pass + kind], kind 0 tail, 1 lower, 2 upper
let smg = vector(6)*0 + 1
let cpok = 1
let cdv = vector(4)*0
let civ = vector(4)*0
let cqv = vector(4)*0
* phases of the coarse sweep (UI): the detector is bang-bang (a flat +-392 uA either side of lock
* over +-0.5 UI at tt with 0.05 UI steps, the 17-point sweep this bench ran before), so three
* points bracket lock and the bisection below finds it
let phis = vector(3)*0
let phis[0] = -0.25
let phis[1] = 0
let phis[2] = 0.25

* ---- 1. reference thresholds and slope factors at this corner
op
let phit = 8.617333e-5*($temp + 273.15)
let vts[0] = 2*v(ra0) - v(rb0) - 0
let vts[1] = 2*v(ra1) - v(rb1) - 0.2
let vts[2] = 2*v(ra2) - v(rb2) - 0.4
let vts[3] = 2*v(ra3) - v(rb3) - 0.6
let vts[4] = 2*v(ra4) - v(rb4) - 0.8
let vtl = 2*v(rla) - v(rlb)
let nsl = (v(rnb) - v(rna))/(phit*ln(10))
let nll = (v(rmb) - v(rma))/(phit*ln(10))
let x0 = vts[0]
let x1 = vts[1]
let x2 = vts[2]
let x3 = vts[3]
let x4 = vts[4]
echo "reference: Vth(short, vsb 0..0.8) = $&x0 $&x1 $&x2 $&x3 $&x4, Vth(long) = $&vtl, n short $&nsl long $&nll, phit $&phit"
let vbnv = v(vbn)
* the load resistors at this corner, and the tails' Vdsat from the long (mirror) reference device:
* max(VBN - Vth, 0)/n (cp's check adds 2 kT/q; without it this reads PSP's own vdss of the tails
* within -11 to +14 mV on the schematic over the three corners, see the header)
let rls = 0.3/(-i(vrl1))
let rlm = 0.3/(-i(vrl2))
let vdst = ((vbnv gt vtl) ? (vbnv - vtl) : 0)/nll
echo "pd_ff4 loads: $&rls ohm (slave, buffer), $&rlm ohm (master); tail Vdsat estimate $&vdst V"
echo "vbn_v = $&vbnv"
let vddv = v(vddpd)
let vcmv = vddv - 0.275

* ---- 2. pin capacitances at 531.25 MHz, -Im(i)/w of the series ac source, one pin at a time.
* States: clocks static at full swing (tsh = tck/4), data static at full swing (fs_fs) or balanced
* (fs_bal); then CKI at its crossing (tsh = 0, ibal) and CKQ at its crossing (tsh = -ui/2, qbal),
* data at full swing
alterparam wa=0
alterparam wp=0
let k = 0
while k lt 4
  if k eq 0
    alterparam tsh=0.4706n
    alterparam wc=$&vddv
    set stn = fs_fs
  end
  if k eq 1
    alterparam tsh=0.4706n
    alterparam wc=$&vcmv
    set stn = fs_bal
  end
  if k eq 2
    alterparam tsh=0
    alterparam wc=$&vddv
    set stn = ibal
  end
  if k eq 3
    alterparam tsh=-0.47059n
    alterparam wc=$&vddv
    set stn = qbal
  end
  reset
  alter @vadp[acmag] = 1
  ac lin 1 531.25e6 531.25e6
  let cdv[k] = imag(-i(vadp))/(2*pi*531.25e6)*1e15
  alter @vadp[acmag] = 0
  alter @vakip[acmag] = 1
  ac lin 1 531.25e6 531.25e6
  let civ[k] = imag(-i(vakip))/(2*pi*531.25e6)*1e15
  alter @vakip[acmag] = 0
  alter @vakqp[acmag] = 1
  ac lin 1 531.25e6 531.25e6
  let cqv[k] = imag(-i(vakqp))/(2*pi*531.25e6)*1e15
  alter @vakqp[acmag] = 0
  let x0 = cdv[k]
  let x1 = civ[k]
  let x2 = cqv[k]
  echo "cin (fF) state $stn: DP $&x0 CKIP $&x1 CKQP $&x2"
  let k = k + 1
end
let cin_dp_ff = vecmax(cdv)
let cin_ckip_ff = vecmax(civ)
let cin_ckqp_ff = vecmax(cqv)
echo "cin_dp_ff = $&cin_dp_ff"
echo "cin_ckip_ff = $&cin_ckip_ff"
echo "cin_ckqp_ff = $&cin_ckqp_ff"

* ---- 3. phase sweep, alternating data (a transition at every boundary), phi against the pin
* clocks. One alternating run: tran to 3 + 4 clock periods, I_PP - I_PN averaged over the last 4.
* Every transient of this bench takes 10 ps as its largest step (the data and clock edges are
* 100 ps; 5 ps steps cost twice the CPU time, see the design notes, CI time)
alterparam wa=1
alterparam wp=0
alterparam wc=0
let k = 0
while k lt 3
  let tshv = -phis[k]*uiv
  alterparam tsh=$&tshv
  reset
  tran 10p $&tstopa
  let ipd = (i(vpn) - i(vpp))*1e6
  let ipav = 1e99
  meas tran ipav avg ipd from=$&tsa to=$&tea > /dev/null
  if ipav gt 1e98
    echo "measure ipa failed at phi index $&k"
    let nfail = nfail + 1
  end
  let ipa[k] = ipav
  let k = k + 1
end
* bracket of the zero crossing (+ to -) between -0.3 and +0.3 UI (indices 2..14)
let plo = 1e99
let phh = 1e99
let k = 0
while k lt 2
  let kn = k + 1
  if (ipa[k] ge 0) & (ipa[kn] lt 0) & (plo gt 1e98)
    let plo = phis[k]
    let phh = phis[kn]
  end
  let k = k + 1
end
if plo gt 1e98
  echo "the sweep has no zero crossing between -0.25 and +0.25 UI: lock phase taken as 0"
  let nfail = nfail + 1
  let phiok = 0
  let plo = -0.01
  let phh = 0.01
end

let k = 0
while k lt 6
  let pm = (plo + phh)/2
  let tshv = -pm*uiv
  alterparam tsh=$&tshv
  reset
  tran 10p $&tstopa
  let ipd = (i(vpn) - i(vpp))*1e6
  let ipb = 1e99
  meas tran ipb avg ipd from=$&tsa to=$&tea > /dev/null
  if ipb gt 1e98
    echo "measure ipb failed"
    let nfail = nfail + 1
    let phiok = 0
  end
  if ipb ge 0
    let plo = pm
  else
    let phh = pm
  end
  let k = k + 1
end
let phi0 = (plo + phh)/2
if phiok gt 0
  echo "pd_offset_ui = $&phi0"
else
  echo "pd_offset_ui not printed: no zero crossing or a failed measure"
end

* ---- 5. PRBS7 runs: r = 0 at phi0 (lock), r = 1 at phi0 - 0.25 UI (late), r = 2 at phi0 + 0.25 UI
* (early). Each: tran over 4 clock periods of settling + 127 UI + 0.2 ns; means over the 127 UI.
* Clock-to-Q (pin clock crossing to the output's crossing) at each sampling edge m = 4..65 whose
* output changes (its sign 30 ps after the edge differs from its sign one UI after): data samples
* (D0, D180) and edge samples at lock (E90, E270) in run 0, edge samples in runs 1 and 2.
* Output levels in run 0, 20 ps before each sampling edge m = 5..66.
alterparam wa=0
alterparam wp=1
alterparam wc=0
let r = 0
while r lt 3
  let pr = phi0 - 0.25*(r eq 1) + 0.25*(r eq 2)
  let tshv = -pr*uiv
  alterparam tsh=$&tshv
  reset
  * run 0 (at lock: tails, levels, currents) checks 127 bits; runs 1 and 2, 0.25 UI off lock,
  * only the sign of the detector's current and the edge samples' clock-to-Q: 31 bits
  let tepr = (r eq 0) ? tep : tsp + 31*uiv
  let tstopr = tepr + 0.2e-9
  let mend = (r eq 0) ? 66 : 18
  tran 10p $&tstopr
  let ipd = (i(vpn) - i(vpp))*1e6
  let iprv = 1e99
  meas tran iprv avg ipd from=$&tsp to=$&tepr > /dev/null
  if iprv gt 1e98
    echo "measure ip (PRBS7 run $&r) failed"
    let nfail = nfail + 1
  end
  let ipr[r] = iprv
  if r eq 0
    let pdiv = 1e99
    let cpiv = 1e99
    meas tran pdiv avg i(vddpd) from=$&tsp to=$&tep > /dev/null
    meas tran cpiv avg i(vsscp) from=$&tsp to=$&tep > /dev/null
    if (pdiv gt 1e98) | (cpiv gt 1e98)
      echo "measure of a supply current failed"
      let nfail = nfail + 1
    end
    let pdi = pdiv
    let cpi = cpiv
  end
  * clock-to-Q: FFs 0..3 in run 0 (data into [0], edges into [1]), FFs 1 and 3 in runs 1, 2 ([2])
  let f = (r gt 0)
  while f lt 4
    if f eq 0
      let vdf = v(d0p) - v(d0n)
    end
    if f eq 1
      let vdf = v(e90p) - v(e90n)
    end
    if f eq 2
      let vdf = v(d180p) - v(d180n)
    end
    if f eq 3
      let vdf = v(e270p) - v(e270n)
    end
    let slot = (r gt 0)*2 + (r eq 0)*(f % 2)
    let m = 4
    while m lt mend
      let te = tshv + ffo[f]*uiv + m*tckv
      let tb = te + 0.03e-9
      let ta = te + uiv
      let vb = 1e99
      let va = 1e99
      meas tran vb find vdf at=$&tb > /dev/null
      meas tran va find vdf at=$&ta > /dev/null
      if (vb gt 1e98) | (va gt 1e98)
        echo "measure of an output around an edge failed"
        let nfail = nfail + 1
      else
        if vb*va lt 0
          let tq = 1e99
          meas tran tq when vdf=0 cross=1 td=$&te > /dev/null
          if tq gt 1e98
            echo "measure of a clock-to-Q crossing failed"
            let nfail = nfail + 1
          else
            let dq = tq - te
            let cqs[slot] = cqs[slot] + dq
            let cqn[slot] = cqn[slot] + 1
            if dq gt cqx[slot]
              let cqx[slot] = dq
            end
          end
        end
      end
      let m = m + 1
    end
    let f = f + 1 + (r gt 0)
  end
  if r eq 0
    * output levels, 20 ps before each sampling edge: each pin is high when above its partner
    let f = 0
    while f lt 4
      if f eq 0
        let vpf = v(d0p)
        let vnf = v(d0n)
      end
      if f eq 1
        let vpf = v(e90p)
        let vnf = v(e90n)
      end
      if f eq 2
        let vpf = v(d180p)
        let vnf = v(d180n)
      end
      if f eq 3
        let vpf = v(e270p)
        let vnf = v(e270n)
      end
      let ip0 = 2*f
      let in0 = 2*f + 1
      let m = 5
      while m lt 67
        let te = tshv + ffo[f]*uiv + m*tckv - 20e-12
        let vsp = 1e99
        let vsn = 1e99
        meas tran vsp find vpf at=$&te > /dev/null
        meas tran vsn find vnf at=$&te > /dev/null
        if (vsp gt 1e98) | (vsn gt 1e98)
          echo "measure of an output level failed"
          let nfail = nfail + 1
        else
          if vsp gt vsn
            let lhs[ip0] = lhs[ip0] + vsp
            let lhn[ip0] = lhn[ip0] + 1
            let lls[in0] = lls[in0] + vsn
            let lln[in0] = lln[in0] + 1
          else
            let lls[ip0] = lls[ip0] + vsp
            let lln[ip0] = lln[ip0] + 1
            let lhs[in0] = lhs[in0] + vsn
            let lhn[in0] = lhn[in0] + 1
          end
        end
        let m = m + 1
      end
      let f = f + 1
    end
    let j = 0
    while j lt 8
      if (lhn[j] lt 1) | (lln[j] lt 1)
        echo "no high or no low level seen on output pin index $&j"
        let nfail = nfail + 1
        let lvh[j] = 1e99
        let lvl[j] = 1e99
      else
        let lvh[j] = lhs[j]/lhn[j]
        let lvl[j] = lls[j]/lln[j]
      end
      let j = j + 1
    end
    * tails in operation over the 127 UI at lock, from node voltages (the extracted netlist keeps
    * the schematic's nets, not its devices): a tail's current is its two loads' current, less
    * what the outputs feed on (the slaves' into cp), averaged over the window; its margin is its
    * drain's voltage less the Vdsat estimate. Order: buffers, masters, slaves; FF0 FF90 FF180 FF270
    let it0 = (2*vddv - v(xpd.xf0.cp) - v(xpd.xf0.cn))/rls
    let it1 = (2*vddv - v(xpd.xf90.cp) - v(xpd.xf90.cn))/rls
    let it2 = (2*vddv - v(xpd.xf180.cp) - v(xpd.xf180.cn))/rls
    let it3 = (2*vddv - v(xpd.xf270.cp) - v(xpd.xf270.cn))/rls
    let it4 = (2*vddv - v(xpd.xf0.mp) - v(xpd.xf0.mn))/rlm
    let it5 = (2*vddv - v(xpd.xf90.mp) - v(xpd.xf90.mn))/rlm
    let it6 = (2*vddv - v(xpd.xf180.mp) - v(xpd.xf180.mn))/rlm
    let it7 = (2*vddv - v(xpd.xf270.mp) - v(xpd.xf270.mn))/rlm
    let it8 = (2*vddv - v(d0p) - v(d0n))/rls - i(vo0p) - i(vo0n)
    let it9 = (2*vddv - v(e90p) - v(e90n))/rls - i(vo90p) - i(vo90n)
    let it10 = (2*vddv - v(d180p) - v(d180n))/rls - i(vo180p) - i(vo180n)
    let it11 = (2*vddv - v(e270p) - v(e270n))/rls - i(vo270p) - i(vo270n)
    let vt0 = v(xpd.xf0.xb.sb)
    let vt1 = v(xpd.xf90.xb.sb)
    let vt2 = v(xpd.xf180.xb.sb)
    let vt3 = v(xpd.xf270.xb.sb)
    let vt4 = v(xpd.xf0.xm.st)
    let vt5 = v(xpd.xf90.xm.st)
    let vt6 = v(xpd.xf180.xm.st)
    let vt7 = v(xpd.xf270.xm.st)
    let vt8 = v(xpd.xf0.xs.st)
    let vt9 = v(xpd.xf90.xs.st)
    let vt10 = v(xpd.xf180.xs.st)
    let vt11 = v(xpd.xf270.xs.st)
    let ix = 0
    foreach k 0 1 2 3 4 5 6 7 8 9 10 11
      let kd = floor(ix/4)
      let itl = it{$k}
      let mgt = vt{$k} - vdst
      let tia = 1e99
      let tma = 1e99
      let tmi = 1e99
      meas tran tia avg itl from=$&tsp to=$&tep > /dev/null
      meas tran tma avg mgt from=$&tsp to=$&tep > /dev/null
      meas tran tmi min mgt from=$&tsp to=$&tep > /dev/null
      if (tia gt 1e98) | (tma gt 1e98) | (tmi gt 1e98)
        echo "measure of a pd_ff4 tail failed (tail $k)"
        let nfail = nfail + 1
      end
      let tlr[ix] = tia/tnom[kd]
      let tlm[ix] = tma
      let tli[ix] = tmi
      let x0 = tlr[ix]
      echo "pd_ff4 tail $k: mean current $&tia A, ratio $&x0, Vds - Vdsat mean $&tma V, worst $&tmi V"
      let ix = ix + 1
    end
  end
  let r = r + 1
end

* ---- 6. the 16 static cases of the second cp, inputs at pd_ff4's measured levels, PP/PN at 0.9 V
* (pass 0) and 0.8 V (pass 1). Case c: D0 = bit 3, E90 = bit 2, D180 = bit 1, E270 = bit 0.
* Saturation from node voltages for the three devices of each cell that carry its current (the
* others are cut off; the steering error shows it): the tail, the lower device with the higher
* gate and, in that branch, the upper device with the higher gate.
if (vecmax(lvh) gt 1e98) | (vecmax(lvl) gt 1e98)
  echo "the static cases of cp were not run: an output level of pd_ff4 is missing"
  let nfail = nfail + 1
  let cpok = 0
  end
let ps = 2*(1 - cpok)
while ps lt 2
  let vpx = 0.9 - 0.1*ps
  alter vspp dc = $&vpx
  alter vspn dc = $&vpx
  let c = 0
  while c lt 16
    let bd0 = floor(c/8) % 2
    let be90 = floor(c/4) % 2
    let bd180 = floor(c/2) % 2
    let be270 = c % 2
    if bd0 gt 0.5
      let x0 = lvh[0]
      alter vs0p dc = $&x0
      let x0 = lvl[1]
      alter vs0n dc = $&x0
    else
      let x0 = lvl[0]
      alter vs0p dc = $&x0
      let x0 = lvh[1]
      alter vs0n dc = $&x0
    end
    if be90 gt 0.5
      let x0 = lvh[2]
      alter vs90p dc = $&x0
      let x0 = lvl[3]
      alter vs90n dc = $&x0
    else
      let x0 = lvl[2]
      alter vs90p dc = $&x0
      let x0 = lvh[3]
      alter vs90n dc = $&x0
    end
    if bd180 gt 0.5
      let x0 = lvh[4]
      alter vs180p dc = $&x0
      let x0 = lvl[5]
      alter vs180n dc = $&x0
    else
      let x0 = lvl[4]
      alter vs180p dc = $&x0
      let x0 = lvh[5]
      alter vs180n dc = $&x0
    end
    if be270 gt 0.5
      let x0 = lvh[6]
      alter vs270p dc = $&x0
      let x0 = lvl[7]
      alter vs270n dc = $&x0
    else
      let x0 = lvl[6]
      alter vs270p dc = $&x0
      let x0 = lvh[7]
      alter vs270n dc = $&x0
    end
    op
    let bd0 = floor(c/8) % 2
    let be90 = floor(c/4) % 2
    let bd180 = floor(c/2) % 2
    let be270 = c % 2
    let x1 = bd0 + be90 - 2*bd0*be90
    let x2 = bd180 + be270 - 2*bd180*be270
    let x3 = be90 + bd180 - 2*be90*bd180
    let x4 = be270 + bd0 - 2*be270*bd0
    * cells on PP: late cells whose XOR is 1, early cells whose XOR is 0
    let npp = x1 + x2 + (1 - x3) + (1 - x4)
    let npn = 4 - npp
    let ipp = -i(vspp)
    let ipn = -i(vspn)
    * steering error per cell: the side's error over the number of cells steered to it, % of 100 uA
    let e1 = abs(ipp - npp*100e-6)/(npp + (npp lt 0.5))/100e-6*100
    let e2 = abs(ipn - npn*100e-6)/(npn + (npn lt 0.5))/100e-6*100
    let icsum[ps] = icsum[ps] + (ipp + ipn)/4
    if e1 gt steer[ps]
      let steer[ps] = e1
    end
    if e2 gt steer[ps]
      let steer[ps] = e2
    end
    let cmin = 1
    * cells: xl1 (A = D0, B = E90, 1 -> PP), xl2 (A = D180, B = E270, 1 -> PP),
    * xe1 (A = E90, B = D180, 1 -> PN), xe2 (A = E270, B = D0, 1 -> PN)
    let cl = 0
    while cl lt 4
      if cl eq 0
        set cx = xl1
        set an = a0
        set bn = s90
        let vo1 = v(spp)
        let vo0 = v(spn)
      end
      if cl eq 1
        set cx = xl2
        set an = a180
        set bn = s270
        let vo1 = v(spp)
        let vo0 = v(spn)
      end
      if cl eq 2
        set cx = xe1
        set an = a90
        set bn = s180
        let vo1 = v(spn)
        let vo0 = v(spp)
      end
      if cl eq 3
        set cx = xe2
        set an = a270
        set bn = s0
        let vo1 = v(spn)
        let vo0 = v(spp)
      end
      let vsl = v(xcps.{$cx}.sl)
      let aon = v(xcps.{$an}p) gt v(xcps.{$an}n)
      let bon = v({$bn}p) gt v({$bn}n)
      let xs = aon*v(xcps.{$cx}.x1) + (1 - aon)*v(xcps.{$cx}.x2)
      let ga = aon*v(xcps.{$an}p) + (1 - aon)*v(xcps.{$an}n)
      let gb = bon*v({$bn}p) + (1 - bon)*v({$bn}n)
      let dsel = aon*bon + (1 - aon)*(1 - bon)
      let du = dsel*vo0 + (1 - dsel)*vo1
      * kind 0: tail (long device, source at VSS); 1: lower (drain xs, gate ga, source sl);
      * 2: upper (drain du, gate gb, source xs)
      let kd = 0
      while kd lt 3
        if kd eq 0
          let vgs = v(vbn)
          let vds = vsl
          let vth = vtl
          let nn = nll
        else
          if kd eq 1
            let vgs = ga - vsl
            let vds = xs - vsl
            let vsb = vsl
          else
            let vgs = gb - xs
            let vds = du - xs
            let vsb = xs
          end
          let ki = floor(vsb/0.2)
          let ki = ki*(ki gt 0)
          let ki = ki - (ki - 3)*(ki gt 3)
          let kj = ki + 1
          let vth = vts[ki] + (vts[kj] - vts[ki])*(vsb - 0.2*ki)/0.2
          if vsb lt 0
            let vth = vts[0]
          end
          if vsb ge 0.8
            let vth = vts[4]
          end
          let nn = nsl
        end
        let vov = vgs - vth
        let mg = vds - (vov gt 0)*vov/nn - 2*phit
        let ix = 3*ps + kd
        if mg lt smg[ix]
          let smg[ix] = mg
        end
        if mg lt cmin
          let cmin = mg
        end
        let kd = kd + 1
      end
      let cl = cl + 1
    end
    echo "cp case (PP/PN $&vpx V) D0 E90 D180 E270 = $&bd0 $&be90 $&bd180 $&be270: I_PP $&ipp I_PN $&ipn, expected $&npp and $&npn x 100 uA, saturation margin $&cmin V"
    let c = c + 1
  end
  let ps = ps + 1
end

* ---- 7. figures (a figure whose measure failed holds 1e99 and is not printed)
let fv = ipr[0]
if abs(fv) lt 1e98
  echo "ip_zero_ua = $&fv"
else
  echo "ip_zero_ua not printed: a measure it needs failed"
end
let fv = ipr[1]
if abs(fv) lt 1e98
  echo "ip_late_ua = $&fv"
else
  echo "ip_late_ua not printed: a measure it needs failed"
end
let fv = ipr[2]
if abs(fv) lt 1e98
  echo "ip_early_ua = $&fv"
else
  echo "ip_early_ua not printed: a measure it needs failed"
end
let k = 0
foreach pnm m0250 p0000 p0250
  let fv = ipa[k]
  if abs(fv) lt 1e98
    echo "ip_phi_{$pnm}_ua = $&fv"
  else
    echo "ip_phi_{$pnm}_ua not printed: a measure it needs failed"
  end
  let k = k + 1
end
let nq = cqn[0] + cqn[2]
if nq lt 20
  echo "too few output changes for clock-to-Q"
  let nfail = nfail + 1
else
  let cqm = (cqs[0] + cqs[2])/nq*1e12
  let cqmx = cqx[0]*1e12
  if cqx[2]*1e12 gt cqmx
    let cqmx = cqx[2]*1e12
  end
  echo "clk_to_q_ps = $&cqmx"
  echo "clk_to_q_mean_ps = $&cqm"
end
if cqn[1] gt 0
  let cqlk = cqx[1]*1e12
  echo "clk_to_q_edge_at_lock_max_ps = $&cqlk"
end
let f = 0
foreach ffn d0 e90 d180 e270
  let ip0 = 2*f
  let x0 = lvh[ip0]
  let x1 = lvl[ip0]
  if (x0 lt 1e98) & (x1 lt 1e98)
    echo "{$ffn}p_hi_v = $&x0"
    echo "{$ffn}p_lo_v = $&x1"
  end
  let f = f + 1
end
let hmin = vecmin(lvh)
let lmax = vecmax(lvl)
let swmin = vecmin(lvh - lvl)
if lmax lt 1e98
  echo "pd_out_hi_v = $&hmin"
  echo "pd_out_lo_v = $&lmax"
  echo "pd_swing_v = $&swmin"
else
  echo "output levels not printed: a measure they need failed"
end
if (pdi lt 1e98) & (cpi lt 1e98)
  let pd_ma = -pdi*1e3
  let cp_ma = cpi*1e3
  echo "pd_ma = $&pd_ma"
  echo "cp_ma = $&cp_ma"
else
  echo "pd_ma and cp_ma not printed: a measure they need failed"
end
let tlrmin = vecmin(tlr)
let tlmmin = vecmin(tlm)*1e3
let tlimin = vecmin(tli)*1e3
if (vecmax(tlr) lt 1e90) & (vecmax(tlm) lt 1e90) & (vecmax(tli) lt 1e90)
  echo "pd_tail_min_ratio = $&tlrmin"
  echo "pd_tail_min_margin_mv = $&tlmmin"
  echo "pd_tail_min_inst_margin_mv = $&tlimin"
  let kd = 0
  foreach kname buf master slave
    let k0 = 4*kd
    let rk = vector(4)*0
    let mk = vector(4)*0
    let f = 0
    while f lt 4
      let ix = k0 + f
      let rk[f] = tlr[ix]
      let mk[f] = tlm[ix]
      let f = f + 1
    end
    let rkm = vecmin(rk)
    let mkm = vecmin(mk)*1e3
    echo "pd_tail_ratio_{$kname} = $&rkm"
    echo "pd_tail_margin_{$kname}_mv = $&mkm"
    let kd = kd + 1
  end
else
  echo "pd_tail figures not printed: a measure they need failed"
end
if cpok gt 0
  let x0 = steer[0]
  echo "cp_steer_err_pct = $&x0"
  let icell = icsum[0]/16*1e6
  echo "cp_icell_ua = $&icell"
  let ivote = 2*icell
  echo "ip_vote_ua = $&ivote"
  let ps = 0
  while ps lt 2
    let i0 = 3*ps
    let i1 = i0 + 1
    let i2 = i0 + 2
    let mt = smg[i0]*1e3
    let ml = smg[i1]*1e3
    let mu = smg[i2]*1e3
    let satm = mt
    if ml lt satm
      let satm = ml
    end
    if mu lt satm
      let satm = mu
    end
    let satok = satm ge 0
    if ps eq 0
      echo "cp_sat_margin_tail_mv = $&mt"
      echo "cp_sat_margin_lower_mv = $&ml"
      echo "cp_sat_margin_upper_mv = $&mu"
      echo "cp_sat_margin_mv = $&satm"
      echo "cp_sat_ok = $&satok"
    else
      let x0 = steer[1]
      echo "cp_steer_err_08_pct = $&x0"
      echo "cp_sat_margin_tail_08_mv = $&mt"
      echo "cp_sat_margin_lower_08_mv = $&ml"
      echo "cp_sat_margin_upper_08_mv = $&mu"
      echo "cp_sat_margin_08_mv = $&satm"
      echo "cp_sat_ok_08 = $&satok"
    end
    let ps = ps + 1
  end
else
  echo "cp figures not printed: the static cases were not run"
end
echo "pdcp_meas_failures = $&nfail"
.endc
.end
