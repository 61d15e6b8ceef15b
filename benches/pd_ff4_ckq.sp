pd_ff4_ckq: clock-to-Q of pd_ff4's four flip-flops

.include $ROOT/spice/bias.sp
.include $ROOT/spice/shifter.sp
.include $ROOT/spice/c2c.sp
.include $ROOT/spice/la_stage.sp

.param ui=941.18p tck={2*ui} tr=100p t0=1n
.param vh={vdd} vl={vdd-0.55}

* supply and bias
VDD vdd 0 {vdd}
I1 vdd iref 100u
XB iref vbn vdd 0 bias

* clocks through the shifter's output stage. A plain source would hide that the pins' unequal
* loads (17.6 fF on CKIN and CKQN, 12.4 fF on CKIP and CKQP) move rising and falling crossings
* unequally
.param vccm={vdd-0.275} vcla=0.275
VCIP cip 0 sin({vccm} {vcla} {1/tck} 0 0 {-360*t0/tck})
VCIN cin 0 sin({vccm} {-vcla} {1/tck} 0 0 {-360*t0/tck})
VCQP cqp 0 sin({vccm} {vcla} {1/tck} 0 0 {-360*(t0+ui/2)/tck})
VCQN cqn 0 sin({vccm} {-vcla} {1/tck} 0 0 {-360*(t0+ui/2)/tck})
XOI cip cin ckip ckin vbn vdd 0 shifter_ostage
XOQ cqp cqn ckqp ckqn vbn vdd 0 shifter_ostage

* the lane's other clock loads: one c2c a pair, the wire from the shifter
XCI ckip ckin ckic vbn vdd 0 c2c
XCQ ckqp ckqn ckqc vbn vdd 0 c2c
CKIC ckic 0 8f
CKQC ckqc 0 8f
CWKIP ckip 0 25f
CWKIN ckin 0 25f
CWKQP ckqp 0 25f
CWKQN ckqn 0 25f

* data 1100 through the la's last stage, crossing at t0 + tdat
.param tdat={ui/2}
VDP dsp 0 pulse({vl} {vh} {t0+tdat-tr/2} {tr} {tr} {2*ui-tr} {4*ui})
VDN dsn 0 pulse({vh} {vl} {t0+tdat-tr/2} {tr} {tr} {2*ui-tr} {4*ui})
XLA dsp dsn dp dn vbn vdd 0 la_stage

* detector
XPD dp dn ckip ckin ckqp ckqn d0p d0n e90p e90n d180p d180n e270p e270n vbn vdd 0 pd_ff4
* c2c inputs and routing, estimated
CLD0P d0p 0 20f
CLD0N d0n 0 20f
CLE90P e90p 0 20f
CLE90N e90n 0 20f
CLD180P d180p 0 20f
CLD180N d180n 0 20f
CLE270P e270p 0 20f
CLE270N e270n 0 20f

.control
set num_threads=1
* values kept across runs, in the const plot
setplot const
let uiv = 941.18e-12
let tckv = 2*uiv
let t0v = 1e-9
let nfail = 0
let cqm = vector(4)*0
let pnm = vector(4)*0
let tstop = t0v + 9*tckv
let f = 0
foreach ffn d0 e90 d180 e270
  * place the data's transitions 0.5 UI after the sampling edges t0 + f ui/2 + m tck
  let tdv = (f + 1)*uiv/2
  alterparam tdat=$&tdv
  reset
  * run with a 10 ps largest step
  tran 2p $&tstop 0 10p
  let vdf = v({$ffn}p) - v({$ffn}n)
  * select the pin pair rising at the sampling edge
  if f eq 0
    let vck = v(ckip) - v(ckin)
  end
  if f eq 1
    let vck = v(ckqp) - v(ckqn)
  end
  if f eq 2
    let vck = v(ckin) - v(ckip)
  end
  if f eq 3
    let vck = v(ckqn) - v(ckqp)
  end
  * clock-to-Q at edges 4..7
  let cqs = 0
  let cqn = 0
  let pns = 0
  let m = 4
  while m le 7
    let te = t0v + f*uiv/2 + m*tckv
    let tb = te - 0.1e-9
    let ta = te + uiv
    let vb = 1e99
    let va = 1e99
    meas tran vb find vdf at=$&tb > /dev/null
    meas tran va find vdf at=$&ta > /dev/null
    if (vb gt 1e98) | (va gt 1e98)
      echo "measure of $ffn around edge $&m failed"
      let nfail = nfail + 1
    else
      if vb*va ge 0
        echo "$ffn did not change at edge $&m"
        let nfail = nfail + 1
      else
        let tq = 1e99
        meas tran tq when vdf=0 cross=1 td=$&te > /dev/null
        if tq gt 1e98
          echo "measure of $ffn crossing at edge $&m failed"
          let nfail = nfail + 1
        else
          let dq = (tq - te)*1e12
          echo "$ffn edge $&m: clock-to-Q $&dq ps (output from $&vb V)"
          let cqs = cqs + dq
          let cqn = cqn + 1
        end
      end
      * measure the pin crossing after the drive's
      let tk = 1e99
      meas tran tk when vck=0 rise=1 td=$&tb > /dev/null
      if tk gt 1e98
        echo "measure of the pin crossing of $ffn at edge $&m failed"
        let nfail = nfail + 1
      else
        let pns = pns + (tk - te)*1e12
      end
    end
    let m = m + 1
  end
  if cqn gt 0
    let cqm[f] = cqs/cqn
    let pnm[f] = pns/cqn
  end
  let f = f + 1
end
* figures
echo "ckq_meas_failures = $&nfail"
if nfail eq 0
  let x0 = cqm[0]
  let x1 = cqm[1]
  let x2 = cqm[2]
  let x3 = cqm[3]
  let spread = vecmax(cqm) - vecmin(cqm)
  echo "ckq_d0_ps = $&x0"
  echo "ckq_e90_ps = $&x1"
  echo "ckq_d180_ps = $&x2"
  echo "ckq_e270_ps = $&x3"
  echo "ckq_spread_ps = $&spread"
  let p0 = pnm[0]
  let p1 = pnm[1]
  let p2 = pnm[2]
  let p3 = pnm[3]
  let pspread = vecmax(pnm) - vecmin(pnm)
  echo "pin_d0_ps = $&p0"
  echo "pin_e90_ps = $&p1"
  echo "pin_d180_ps = $&p2"
  echo "pin_e270_ps = $&p3"
  echo "pin_spread_ps = $&pspread"
else
  echo "clock-to-Q figures not printed: $&nfail measures failed"
end
.endc
.end
