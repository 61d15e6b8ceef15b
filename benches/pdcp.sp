pdcp: detector and charge pump bench

.param ui=941.18p tck={2*ui} tr=100p
.param vh={vdd} vl={vdd-0.55}
* clock delay, and data = wa x alternating + wp x PRBS7 + wc
.param tsh=0 wa=0 wp=1 wc=0

* supplies, one a block so that their currents read apart
VDDPD vddpd 0 {vdd}
VDDCP vddcp 0 {vdd}
VDDB vddb 0 {vdd}
VSSCP vsscp 0 0
I1 vddb iref 100u
XB iref vbn vddb 0 bias

* quadrature clocks: CKI rises at tsh + m tck, CKQ ui/2 later
VCIP ckip_s 0 pulse({vl} {vh} {tsh-tr/2} {tr} {tr} {tck/2-tr} {tck})
VCIN ckin_s 0 pulse({vh} {vl} {tsh-tr/2} {tr} {tr} {tck/2-tr} {tck})
VCQP ckqp_s 0 pulse({vl} {vh} {tsh+ui/2-tr/2} {tr} {tr} {tck/2-tr} {tck})
VCQN ckqn_s 0 pulse({vh} {vl} {tsh+ui/2-tr/2} {tr} {tr} {tck/2-tr} {tck})
* ac excitation for the pin capacitances
VAKIP ckip ckip_s dc 0 ac 0
VAKIN ckin ckin_s dc 0 ac 0
VAKQP ckqp ckqp_s dc 0 ac 0
VAKQN ckqn ckqn_s dc 0 ac 0

* data: alternating 1010, and one PRBS7 period (model/prbs.py, seed 0x7F, bits 120..246)
* repeated over 140 bits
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

* detector and charge pump
XPD dp dn ckip ckin ckqp ckqn d0p d0n e90p e90n d180p d180n e270p e270n vbn vddpd 0 pd_ff4
XCP c0p c0n c90p c90n c180p c180n c270p c270n pp pn vbn vddcp vsscp cp
* pd_ff4's output currents into cp, read for the slaves' tail currents
VO0P d0p c0p 0
VO0N d0n c0n 0
VO90P e90p c90p 0
VO90N e90n c90n 0
VO180P d180p c180p 0
VO180N d180n c180n 0
VO270P e270p c270p 0
VO270N e270n c270n 0
* reference loads for pd_ff4's tail currents, at a 0.3 V drop (mid swing)
VRL1 rl1 0 0.3
XRL1 rl1 0 0 rppd w=2u l=4.5u
VRL2 rl2 0 0.3
XRL2 rl2 0 0 rppd w=2u l=6.1u
* PP and PN held, their currents read
VPP pp 0 0.9
VPN pn 0 0.9
* c2c inputs and routing, estimated
CLD0P d0p 0 20f
CLD0N d0n 0 20f
CLE90P e90p 0 20f
CLE90N e90n 0 20f
CLD180P d180p 0 20f
CLD180N d180n 0 20f
CLE270P e270p 0 20f
CLE270N e270n 0 20f

* second cp for the static cases, each input at pd_ff4's high or low level by the case
* number on ncase: D0 its bit 3, E90 bit 2, D180 bit 1, E270 bit 0
XCPS s0p s0n s90p s90n s180p s180n s270p s270n spp spn vbn vddcp 0 cp
VCASE ncase 0 0
BS0P s0p 0 v = floor(v(ncase)/8 + 0.01) - 2*floor(v(ncase)/16 + 0.01) > 0.5 ? v(lh0) : v(ll0)
BS0N s0n 0 v = floor(v(ncase)/8 + 0.01) - 2*floor(v(ncase)/16 + 0.01) > 0.5 ? v(ll1) : v(lh1)
BS90P s90p 0 v = floor(v(ncase)/4 + 0.01) - 2*floor(v(ncase)/8 + 0.01) > 0.5 ? v(lh2) : v(ll2)
BS90N s90n 0 v = floor(v(ncase)/4 + 0.01) - 2*floor(v(ncase)/8 + 0.01) > 0.5 ? v(ll3) : v(lh3)
BS180P s180p 0 v = floor(v(ncase)/2 + 0.01) - 2*floor(v(ncase)/4 + 0.01) > 0.5 ? v(lh4) : v(ll4)
BS180N s180n 0 v = floor(v(ncase)/2 + 0.01) - 2*floor(v(ncase)/4 + 0.01) > 0.5 ? v(ll5) : v(lh5)
BS270P s270p 0 v = floor(v(ncase) + 0.01) - 2*floor(v(ncase)/2 + 0.01) > 0.5 ? v(lh6) : v(ll6)
BS270N s270n 0 v = floor(v(ncase) + 0.01) - 2*floor(v(ncase)/2 + 0.01) > 0.5 ? v(ll7) : v(lh7)
* pd_ff4's measured high and low level of each output pin
VLH0 lh0 0 1
VLL0 ll0 0 1
VLH1 lh1 0 1
VLL1 ll1 0 1
VLH2 lh2 0 1
VLL2 ll2 0 1
VLH3 lh3 0 1
VLL3 ll3 0 1
VLH4 lh4 0 1
VLL4 ll4 0 1
VLH5 lh5 0 1
VLL5 ll5 0 1
VLH6 lh6 0 1
VLL6 ll6 0 1
VLH7 lh7 0 1
VLL7 ll7 0 1
VSPP spp 0 0.9
VSPN spn 0 0.9

* reference devices for the saturation checks: cp's short devices at source-bulk 0..0.8 V,
* the long mirror device, and each at two weak-inversion currents for n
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
* values that outlive an analysis, in the const plot; 1e99 marks a failed measure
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
let vbtv = 0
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
* clock-to-Q sums, counts and maxima: data at lock, edges at lock, edges off lock
let cqs = vector(3)*0
let cqn = vector(3)*0
let cqx = vector(3)*0
* output levels per pin, index 2 x FF + side
let lhs = vector(8)*0
let lhn = vector(8)*0
let lls = vector(8)*0
let lln = vector(8)*0
let lvh = vector(8)*0
let lvl = vector(8)*0
let pdi = 1e99
let cpi = 1e99
* tail ratios and margins, index 4 x kind + FF (buffer, master, slave)
let tlr = vector(12)*0 + 1e99
let tlm = vector(12)*0 + 1e99
let tli = vector(12)*0 + 1e99
let tnom = vector(3)*0
let tnom[0] = 1e-3
let tnom[1] = 0.6e-3
let tnom[2] = 1e-3
* sampling edge offsets (UI)
let ffo = vector(4)*0
let ffo[1] = 0.5
let ffo[2] = 1
let ffo[3] = 1.5
let steer = vector(2)*0
let icsum = vector(2)*0
* least cp margin, index 3 x pass + kind (tail, lower, upper)
let smg = vector(6)*0 + 1
let cpok = 1
let cdv = vector(4)*0
let civ = vector(4)*0
let cqv = vector(4)*0
* coarse sweep phases (UI): three points bracket lock, as the detector is bang-bang
let phis = vector(3)*0
let phis[0] = -0.25
let phis[1] = 0
let phis[2] = 0.25

* ---- reference thresholds and slope factors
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
* load resistors, and the tails' Vdsat from the long reference device
let rls = 0.3/(-i(vrl1))
let rlm = 0.3/(-i(vrl2))
* the tails' gate: pd_ff4's local tail bias
let vbtv = v(xpd.vbt)
let vdst = ((vbtv gt vtl) ? (vbtv - vtl) : 0)/nll
echo "pd_ff4 loads: $&rls ohm (slave, buffer), $&rlm ohm (master); tail Vdsat estimate $&vdst V"
echo "vbn_v = $&vbnv"
echo "vbt_v = $&vbtv"
let vddv = v(vddpd)
let vcmv = vddv - 0.275

* ---- pin capacitances at 531.25 MHz, one pin at a time
* clocks static or at a crossing, data static or balanced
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

* ---- phase sweep, alternating data
* Take 20 ps as the largest step, as the lane does, in every transient but the PRBS7 run at
* lock, which keeps 10 ps for its tails, levels and clock-to-Q.
alterparam wa=1
alterparam wp=0
alterparam wc=0
let k = 0
while k lt 3
  let tshv = -phis[k]*uiv
  alterparam tsh=$&tshv
  reset
  tran 10p $&tstopa 0 20p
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
* bracket of the zero crossing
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

* ---- bisection for the lock phase, to 0.004 UI
let k = 0
while k lt 6
  let pm = (plo + phh)/2
  let tshv = -pm*uiv
  alterparam tsh=$&tshv
  reset
  tran 10p $&tstopa 0 20p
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

* ---- PRBS7 runs at lock, 0.25 UI late and 0.25 UI early
* Drop the finished analyses' plots: the measure loops below ran three times slower with
* them kept (~2 s). What outlives an analysis is in the const plot.
destroy all
alterparam wa=0
alterparam wp=1
alterparam wc=0
let r = 0
while r lt 3
  let pr = phi0 - 0.25*(r eq 1) + 0.25*(r eq 2)
  let tshv = -pr*uiv
  alterparam tsh=$&tshv
  reset
  * run 127 bits at lock, 31 bits off lock
  let tepr = (r eq 0) ? tep : tsp + 31*uiv
  let tstopr = tepr + 0.2e-9
  let mend = (r eq 0) ? 66 : 18
  if r eq 0
    tran 10p $&tstopr
  else
    tran 10p $&tstopr 0 20p
  end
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
  * clock-to-Q at every edge whose output changes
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
    * output levels 20 ps before each sampling edge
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
    * tails' currents and margins from node voltages, as the extracted netlist keeps nets,
    * not devices: the loads' current less the slaves' current into cp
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

* ---- static cases of the second cp at 0.9 V and 0.8 V on PP/PN
* Check saturation only on the three devices of each cell that carry its current: the
* others are cut off and would read as false failures.
if (vecmax(lvh) gt 1e98) | (vecmax(lvl) gt 1e98)
  echo "the static cases of cp were not run: an output level of pd_ff4 is missing"
  let nfail = nfail + 1
  let cpok = 0
  end
* Reset before the sweeps: a DC sweep after a transient has solved wrong in this ngspice.
destroy all
reset
let j = 0
foreach k 0 1 2 3 4 5 6 7
  let x0 = lvh[j]
  alter vlh{$k} dc = $&x0
  let x0 = lvl[j]
  alter vll{$k} dc = $&x0
  let j = j + 1
end
let ps = 2*(1 - cpok)
while ps lt 2
  let vpx = 0.9 - 0.1*ps
  alter vspp dc = $&vpx
  alter vspn dc = $&vpx
  * sweep the 16 cases, each point starting from the last
  dc vcase 0 15 1
  * Take the margins as vectors over the 16 cases: a loop over the cases took ~2 s a sweep
  * in the control language. Each element follows the scalar formula, its masks 0 or 1.
  let cmv = vector(16)*0 + 1
  * cells and their inputs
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
    * margins of tail, lower and upper device
    let kd = 0
    while kd lt 3
      if kd eq 0
        let vgs = v(vbn)
        let vds = vsl
        let vth = vsl*0 + vtl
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
        * Vth interpolated between the reference points, held at the ends
        let ki = floor(vsb/0.2)
        let ki = ki*(ki gt 0)
        let ki = ki - (ki - 3)*(ki gt 3)
        let vth = vsb*0
        let sg = 0
        while sg lt 4
          let sgn = sg + 1
          let vth = vth + (ki eq sg)*(vts[sg] + (vts[sgn] - vts[sg])*(vsb - 0.2*sg)/0.2)
          let sg = sg + 1
        end
        let vlo = vsb lt 0
        let vhi = vsb ge 0.8
        let vth = vlo*vts[0] + vhi*vts[4] + (1 - vlo - vhi)*vth
        let nn = nsl
      end
      let vov = vgs - vth
      let mg = vds - (vov gt 0)*vov/nn - 2*phit
      let ix = 3*ps + kd
      let mgm = vecmin(mg)
      if mgm lt smg[ix]
        let smg[ix] = mgm
      end
      let mlt = mg lt cmv
      let cmv = mlt*mg + (1 - mlt)*cmv
      let kd = kd + 1
    end
    let cl = cl + 1
  end
  * currents and steering of each case
  let c = 0
  while c lt 16
    let bd0 = floor(c/8) % 2
    let be90 = floor(c/4) % 2
    let bd180 = floor(c/2) % 2
    let be270 = c % 2
    let x1 = bd0 + be90 - 2*bd0*be90
    let x2 = bd180 + be270 - 2*bd180*be270
    let x3 = be90 + bd180 - 2*be90*bd180
    let x4 = be270 + bd0 - 2*be270*bd0
    * count cells on PP
    let npp = x1 + x2 + (1 - x3) + (1 - x4)
    let npn = 4 - npp
    let ipp = -i(vspp)[c]
    let ipn = -i(vspn)[c]
    * steering error per cell, % of 100 uA
    let e1 = abs(ipp - npp*100e-6)/(npp + (npp lt 0.5))/100e-6*100
    let e2 = abs(ipn - npn*100e-6)/(npn + (npn lt 0.5))/100e-6*100
    let icsum[ps] = icsum[ps] + (ipp + ipn)/4
    if e1 gt steer[ps]
      let steer[ps] = e1
    end
    if e2 gt steer[ps]
      let steer[ps] = e2
    end
    let cmin = cmv[c]
    echo "cp case (PP/PN $&vpx V) D0 E90 D180 E270 = $&bd0 $&be90 $&bd180 $&be270: I_PP $&ipp I_PN $&ipn, expected $&npp and $&npn x 100 uA, saturation margin $&cmin V"
    let c = c + 1
  end
  let ps = ps + 1
end

* ---- figures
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
