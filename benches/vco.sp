vco bench: bands, start-up, gain, tails

XB IREF VBN VDD 0 bias
I1 VDD IREF 100u
VDD VDD 0 {vdd}
* the vco's own supply, measured through VMV
VMV VDD VDDV 0
XVCO PP PN II BD4 BD3 BD2 BD1 BD0 CKIP CKIN CKQP CKQN VBN VDDV 0 vco
XIDAC B6 B5 B4 B3 B2 B1 B0 II VBN VDD 0 idac
* the cp's mean sink currents
IPP PP 0 200u
IPN PN 0 200u
* band code
VBD0 BD0 0 0
VBD1 BD1 0 0
VBD2 BD2 0 0
VBD3 BD3 0 0
VBD4 BD4 0 0
* integral code
VIN0 B0 0 0
VIN1 B1 0 0
VIN2 B2 0 0
VIN3 B3 0 0
VIN4 B4 0 0
VIN5 B5 0 0
VIN6 B6 0 0
* clock loads: 20 fF a side, the shifter's input. With --at use_shifter=1 the shifter itself at
* code 8 loads the clocks instead, about six times slower.
.param use_shifter=0
.if (use_shifter == 1)
XSH CKIP CKIN CKQP CKQN SH4 SH3 SH2 SH1 SH0 OIP OIN OQP OQN VBN VDD 0 shifter
VSH4 SH4 0 0
VSH3 SH3 0 {vdd*use_shifter}
VSH2 SH2 0 0
VSH1 SH1 0 0
VSH0 SH0 0 0
CO1 OIP 0 60f
CO2 OIN 0 60f
CO3 OQP 0 60f
CO4 OQN 0 60f
.else
CL1 CKIP 0 20f
CL2 CKIN 0 20f
CL3 CKQP 0 20f
CL4 CKQN 0 20f
.endif
* start-up kick on the stage 1 outputs
.ic v(xvco.rip)=1.0 v(xvco.rin)=0.8

* Go straight to gmin stepping: the direct operating-point attempt failed in every run
* (~90 iterations each), and gmin stepping starts from zero either way.
.options noopiter

.control
set num_threads=1
let vh = @vdd[dc]
setplot const
let fi0 = vector(32)
let fi127 = vector(32)
* time of the 9th rising crossing of each band run, 1 s where none was measured
let t9i0 = vector(32)*0 + 1
let t9i127 = vector(32)*0 + 1
let nfail = 0
let startmax = 0
let swmin = 10

* band table: every band at integ 0 and 127, each from the kick
let b = 0
while b lt 32
  echo "vco bench: band $&b"
  let j = 0
  while j lt 5
    let vv = vh*(floor(b/2^j) % 2)
    alter vbd$&j dc = vv
    let j = j + 1
  end
  let ic = 0
  while ic lt 2
    let j = 0
    while j lt 7
      let vv = vh*ic
      alter vin$&j dc = vv
      let j = j + 1
    end

    * Run 9.5 periods of a lower bound on f (the band below at integ 0, or this band at integ 0
    * for integ 127) plus 1 ns: the 9th rising crossing comes at ~8.7 periods. A 40 ps largest
    * step reads f 0.03-0.2 % below a 20 ps one, far inside the bands' margins.
    let fest = 250e6
    if (ic eq 0) & (b gt 0)
      let bp = b - 1
      let fest = const.fi0[bp]*0.98e6
    end
    if ic eq 1
      let fest = const.fi0[b]*0.98e6
    end
    if fest lt 250e6
      let fest = 250e6
    end
    let tfull = 1e-9 + 9.5/fest

    * First try: end 0.2 ns after the 9th crossing of a slower run, the band below at integ 0 (or
    * this band at integ 0 for integ 127), whose crossings come 1-9 % later; band 0 at 30 ns (its
    * 9th crossing at 26.5 ns at slow). Run again to tfull if fewer than 9 rising crossings come
    * 0.2 ns before the end. The steps before the end do not depend on it, so either run reads
    * the same crossings.
    let tstp = 30e-9
    if (ic eq 0) & (b gt 0)
      let tstp = const.t9i0[bp] + 0.2e-9
    end
    if ic eq 1
      let tstp = const.t9i0[b] + 0.2e-9
    end
    if tstp gt tfull
      let tstp = tfull
    end
    let tries = 0
    while tries lt 2
      tran 10p $&tstp 0 40p
.include $ROOT/benches/vco_rises.inc
      if (nup gt 8.5) | (tstp ge tfull)
        let tries = 2
      else
        echo "note: band $&b, integ high $&ic: run again to $&tfull s"
        let tstp = tfull
        let tries = 1
      end
    end

    * frequency over cycles 6 to 9, swing and start
    let t1 = -1
    let t2 = -1
    let amax = -1
    let ckmax = -1
    let ckmin = -1
    let tst = -1
    meas tran t1 when vi=0 rise=6
    meas tran t2 when vi=0 rise=9
    let ok = (t1 gt 0) & (t2 gt 0)
    if ok
      meas tran amax max vi from=$&t1 to=$&t2
      meas tran ckmax max v(ckip) from=$&t1 to=$&t2
      meas tran ckmin min v(ckip) from=$&t1 to=$&t2
      let th = 0.8*amax
      meas tran tst when vi=$&th rise=1
    end
    let ok = ok & (amax gt 0) & (ckmax gt 0) & (ckmin gt 0) & (tst gt 0)
    if ok
      let ff = 3/(t2-t1)/1e6
      let sw = ckmax - ckmin
      let swmin = (sw lt swmin) ? sw : swmin
      let startmax = (tst gt startmax) ? tst : startmax
    else
      let ff = 0
      let nfail = nfail + 1
      let startmax = 1
      echo "note: band $&b, integ high $&ic: a measurement failed"
    end
    if ic eq 0
      let const.fi0[b] = ff
    else
      let const.fi127[b] = ff
    end
    if ok & (ic eq 0)
      let const.t9i0[b] = t2
    end
    if ok & (ic eq 1)
      let const.t9i127[b] = t2
    end
    let ic = ic + 1
  end
  let b = b + 1
end

* band table figures
setplot const
set s0 = "_i0_mhz"
set s1 = "_i127_mhz"
let b = 0
while b lt 32
  let x0 = const.fi0[b]
  let x1 = const.fi127[b]
  echo "f_b$&b$s0 = $&x0"
  echo "f_b$&b$s1 = $&x1"
  let b = b + 1
end

* coverage: grow the union of bands from those that hold 531.25 MHz
let ftgt = 531.25
let lo = ftgt
let hi = ftgt
let held = 0
let b = 0
while b lt 32
  if (const.fi0[b] le ftgt) & (const.fi127[b] ge ftgt)
    let held = 1
  end
  let b = b + 1
end
if held
  let pass = 0
  while pass lt 32
    let b = 0
    while b lt 32
      let a0 = const.fi0[b]
      let a1 = const.fi127[b]
      if (a1 gt a0) & (a0 le hi) & (a1 ge lo)
        let lo = (a0 lt lo) ? a0 : lo
        let hi = (a1 gt hi) ? a1 : hi
      end
      let b = b + 1
    end
    let pass = pass + 1
  end
else
  echo "note: no band holds 531.25 MHz between integ 0 and 127"
end
echo "cover_lo_mhz = $&lo"
echo "cover_hi_mhz = $&hi"

* band steps, overlaps, integral span
let ovmin = 1000
let stmax = 0
let stmin = 1000
let spmin = 1000
let b = 0
while b lt 31
  let bn = b + 1
  let ov = 100*(const.fi127[b]/const.fi0[bn] - 1)
  let st = 100*(const.fi0[bn]/const.fi0[b] - 1)
  let ovmin = (ov lt ovmin) ? ov : ovmin
  let stmax = (st gt stmax) ? st : stmax
  let stmin = (st lt stmin) ? st : stmin
  let b = b + 1
end
let b = 0
while b lt 32
  let sp = 100*(const.fi127[b]/const.fi0[b] - 1)
  let spmin = (sp lt spmin) ? sp : spmin
  let b = b + 1
end
echo "min_overlap_pct = $&ovmin"
echo "step_max_pct = $&stmax"
echo "step_min_pct = $&stmin"
echo "integ_span_pct = $&spmin"

* gain band: nearest 531.25 MHz, integ 64
setplot const
let bk = 0
let dbest = 1e9
let b = 0
while b lt 32
  let mid = (const.fi0[b] + const.fi127[b])/2
  let d = abs(mid - ftgt)
  if d lt dbest
    let dbest = d
    let bk = b
  end
  let b = b + 1
end
echo "note: gain band $&bk"
let j = 0
while j lt 5
  let vv = vh*(floor(bk/2^j) % 2)
  alter vbd$&j dc = vv
  let j = j + 1
end
let j = 0
while j lt 7
  let vv = vh*(j eq 6)
  alter vin$&j dc = vv
  let j = j + 1
end

* gain runs: 0 at rest (PP 200 uA), 1 at PP 300 uA, 2 at integ 127 (II +252 uA)
setplot const
let rn = 0
let fa = 0
let fb = 0
let fc = 0
let qerr = 0
let swa = 0
let cklo = 0
let ckhi = 0
let vcoma = 0
let pp0 = 0
let pn0 = 0
let ii0 = 0
let iimax = 0

* clock-path tails: ring input-pair tails (0.8 mA), cross-coupled tails (1.0 mA, the device's
* own current), I and Q buffer tails (0.7 mA)
let tlr = vector(6)*0 + 1e99
let tlm = vector(6)*0 + 1e99
let tli = vector(6)*0 + 1e99
let tnom = vector(6)*0 + 1e-3
let tnom[0] = 0.8e-3
let tnom[2] = 0.8e-3
let tnom[4] = 0.7e-3
let tnom[5] = 0.7e-3
save all @n.xvco.xs1.xmt1.nsg13_lv_nmos[ids] @n.xvco.xs1.xmt1.nsg13_lv_nmos[vds] @n.xvco.xs1.xmt1.nsg13_lv_nmos[vdss] @n.xvco.xs1.xmt2.nsg13_lv_nmos[ids] @n.xvco.xs1.xmt2.nsg13_lv_nmos[vds] @n.xvco.xs1.xmt2.nsg13_lv_nmos[vdss] @n.xvco.xs2.xmt1.nsg13_lv_nmos[ids] @n.xvco.xs2.xmt1.nsg13_lv_nmos[vds] @n.xvco.xs2.xmt1.nsg13_lv_nmos[vdss]
save @n.xvco.xs2.xmt2.nsg13_lv_nmos[ids] @n.xvco.xs2.xmt2.nsg13_lv_nmos[vds] @n.xvco.xs2.xmt2.nsg13_lv_nmos[vdss] @n.xvco.xbi.xmt.nsg13_lv_nmos[ids] @n.xvco.xbi.xmt.nsg13_lv_nmos[vds] @n.xvco.xbi.xmt.nsg13_lv_nmos[vdss] @n.xvco.xbq.xmt.nsg13_lv_nmos[ids] @n.xvco.xbq.xmt.nsg13_lv_nmos[vds] @n.xvco.xbq.xmt.nsg13_lv_nmos[vdss]
while rn lt 3
  echo "vco bench: gain run $&rn"
  if rn eq 1
    alter ipp dc = 300u
  end
  if rn eq 2
    alter ipp dc = 200u
    let j = 0
    while j lt 7
      alter vin$&j dc = vh
      let j = j + 1
    end
  end

  * Run 30.5 periods of integ 0's frequency, a lower bound, plus 1 ns.
  let fest = (const.fi0[bk] gt 250) ? const.fi0[bk]*1e6 : 250e6
  let tstp = 1e-9 + 30.5/fest
  tran 10p $&tstp 0 20p

  * frequency over cycles 20 to 30, quadrature, levels, current
  let vi = v(ckip)-v(ckin)
  let vq = v(ckqp)-v(ckqn)
  let t1 = -1
  let t2 = -1
  let tq = -1
  let ckmax = -1
  let ckmin = -1
  let idd = 0
  let vpp = -1
  let vpn = -1
  let vii = -1
  meas tran t1 when vi=0 rise=20
  meas tran t2 when vi=0 rise=30
  if (t1 gt 0) & (t2 gt 0)
    meas tran tq when vq=0 rise=1 td=$&t2
    meas tran ckmax max v(ckip) from=$&t1 to=$&t2
    meas tran ckmin min v(ckip) from=$&t1 to=$&t2
    meas tran idd avg i(vmv) from=$&t1 to=$&t2
    meas tran vpp avg v(pp) from=$&t1 to=$&t2
    meas tran vpn avg v(pn) from=$&t1 to=$&t2
    meas tran vii avg v(ii) from=$&t1 to=$&t2
  end
  let ok = (t1 gt 0) & (t2 gt 0) & (tq gt 0) & (ckmax gt 0) & (ckmin gt 0) & (idd gt 0)
  if ok
    let fr = 10/(t2-t1)/1e6
  else
    let fr = 0
    let nfail = nfail + 1
    echo "note: gain run $&rn: a measurement failed"
  end

  * tails over the same cycles, rest run only
  if (rn eq 0) & ok
    let kt = 0
    foreach dvn xs1.xmt1 xs1.xmt2 xs2.xmt1 xs2.xmt2 xbi.xmt xbq.xmt
      let itl = @n.xvco.{$dvn}.nsg13_lv_nmos[ids]
      let mgt = @n.xvco.{$dvn}.nsg13_lv_nmos[vds] - @n.xvco.{$dvn}.nsg13_lv_nmos[vdss]
      let tia = 1e99
      let tma = 1e99
      let tmi = 1e99
      meas tran tia avg itl from=$&t1 to=$&t2
      meas tran tma avg mgt from=$&t1 to=$&t2
      meas tran tmi min mgt from=$&t1 to=$&t2
      if (tia gt 1e98) | (tma gt 1e98) | (tmi gt 1e98)
        let nfail = nfail + 1
        echo "note: a tail measurement failed ($dvn)"
      else
        let const.tlr[kt] = tia/const.tnom[kt]
        let const.tlm[kt] = tma
        let const.tli[kt] = tmi
        let x0 = tia/const.tnom[kt]
        echo "note: tail $dvn: mean current $&tia A, ratio $&x0, Vds - vdss mean $&tma V, worst $&tmi V"
      end
      let kt = kt + 1
    end
  end
  if rn eq 0
    let fa = fr
    let qerr = (tq - t2)*fr*1e6*360 - 90
    let swa = ckmax - ckmin
    let cklo = ckmin
    let ckhi = ckmax
    let vcoma = idd*1e3
    let pp0 = vpp
    let pn0 = vpn
    let ii0 = vii
  end
  if rn eq 1
    let fb = fr
  end
  if rn eq 2
    let fc = fr
    let iimax = vii
  end
  let rn = rn + 1
end

* gain, quadrature, levels and tail figures
let kvco = 100*(fb/fa - 1)
let kii = 100*(fc/fa - 1)*100/(63*4)
echo "kvco_pct_per_100ua = $&kvco"
if (vecmax(tlr) lt 1e98) & (vecmax(tlm) lt 1e98)
  let x0 = vecmin(tlr)
  let x1 = vecmin(tlm)*1e3
  let x2 = vecmin(tli)*1e3
  echo "tail_min_ratio = $&x0"
  echo "tail_min_margin_mv = $&x1"
  echo "tail_min_inst_margin_mv = $&x2"
  let x0 = vecmin(tlr[0,3])
  let x1 = vecmin(tlr[4,5])
  echo "tail_ratio_ring = $&x0"
  echo "tail_ratio_buf = $&x1"
else
  echo "note: tail figures not printed: a measure they need failed"
end
echo "kii_pct_per_100ua = $&kii"
echo "quad_err_deg = $&qerr"
echo "swing_v = $&swa"
echo "cklow_v = $&cklo"
echo "ckhigh_v = $&ckhi"
echo "vco_ma = $&vcoma"
echo "pp_v = $&pp0"
echo "pn_v = $&pn0"
echo "ii_v = $&ii0"

* start-up at the proportional extremes: bands 0 and 31, integ 0 at PP 100 / PN 300 uA and
* integ 127 at PP 300 / PN 100 uA
setplot const
let rn = 0
while rn lt 4
  let bx = 31*(rn gt 1)
  let ic = rn % 2
  echo "vco bench: start-up run, band $&bx, integ high $&ic"
  let j = 0
  while j lt 5
    let vv = vh*(floor(bx/2^j) % 2)
    alter vbd$&j dc = vv
    let j = j + 1
  end
  let j = 0
  while j lt 7
    let vv = vh*ic
    alter vin$&j dc = vv
    let j = j + 1
  end
  if ic eq 0
    alter ipp dc = 100u
    alter ipn dc = 300u
  else
    alter ipp dc = 300u
    alter ipn dc = 100u
  end

  * Run 9.5 periods of a lower bound on f plus 1 ns, as the band table.
  let fest = (const.fi0[bx] gt 250) ? const.fi0[bx]*0.95e6 : 250e6
  let tfull = 1e-9 + 9.5/fest

  * First try: end 0.2 ns after 1.04 times the band table's 9th crossing of this band and
  * integ (f at the PP/PN extremes is within 1.6 % of it), and run again to tfull as there.
  let tstp = 1.04*const.t9i0[bx] + 0.2e-9
  if ic eq 1
    let tstp = 1.04*const.t9i127[bx] + 0.2e-9
  end
  if tstp gt tfull
    let tstp = tfull
  end
  let tries = 0
  while tries lt 2
    tran 10p $&tstp 0 20p
.include $ROOT/benches/vco_rises.inc
    if (nup gt 8.5) | (tstp ge tfull)
      let tries = 2
    else
      echo "note: start-up run $&rn: run again to $&tfull s"
      let tstp = tfull
      let tries = 1
    end
  end

  * start and swing over cycles 6 to 9
  let t1 = -1
  let t2 = -1
  let amax = -1
  let ckmax = -1
  let ckmin = -1
  let tst = -1
  let vii = -1
  meas tran t1 when vi=0 rise=6
  meas tran t2 when vi=0 rise=9
  if (t1 gt 0) & (t2 gt 0)
    meas tran amax max vi from=$&t1 to=$&t2
    meas tran ckmax max v(ckip) from=$&t1 to=$&t2
    meas tran ckmin min v(ckip) from=$&t1 to=$&t2
    meas tran vii avg v(ii) from=$&t1 to=$&t2
    let th = 0.8*amax
    meas tran tst when vi=$&th rise=1
  end
  let ok = (t1 gt 0) & (t2 gt 0) & (amax gt 0) & (ckmax gt 0) & (ckmin gt 0) & (tst gt 0)
  if ok
    let sw = ckmax - ckmin
    let swmin = (sw lt swmin) ? sw : swmin
    let startmax = (tst gt startmax) ? tst : startmax
    let fx = 3/(t2-t1)/1e6
    echo "note: extreme run band $&bx integ high $&ic: f $&fx MHz, start $&tst s"
    if ic eq 1
      let iimax = vii
    end
  else
    let nfail = nfail + 1
    let startmax = 1
    echo "note: extreme run band $&bx, integ high $&ic: a measurement failed"
  end
  let rn = rn + 1
end

* start, swing and failures over every run
let startns = startmax*1e9
echo "ii_v_max = $&iimax"
echo "start_ns = $&startns"
echo "min_swing_v = $&swmin"
echo "meas_failures = $&nfail"
.endc
.end
