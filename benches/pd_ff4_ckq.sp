pd_ff4_ckq: clock-to-Q of pd_ff4's four flip-flops, clocks through the shifter's output stage
* Bench of the drawn detector alone (its sign-off configuration's one row). Clocks: the shifter's
* own output stage (spice/shifter.sp, shifter_ostage), one for CKI and one for CKQ, as in the
* lane, driven by ideal quadrature sines at the CML level (as the shifter bench drives the
* shifter) at 531.25 MHz: CI crosses rising at t0 + m tck, CQ a quarter period (ui/2) later.
* FF0 samples on CKI rising, FF90 on CKQ rising, FF180 on CKI falling, FF270 on CKQ falling.
* The pins carry the lane's clock loads beside pd_ff4: one c2c a pair (8 fF on its output) and
* 25 fF of wire a pin. Data: the la's last stage (spice/la_stage.sp), as in the lane, on ideal
* CML at its input (high VDD, low VDD-0.55 V, 100 ps edges), the pattern 1100
* (a square wave of 4 ui), so every flip-flop's sample alternates from one clock period to the
* next and its output changes at every sampling edge, rising and falling in turn. One run for each
* flip-flop k = 0..3 (D0, E90, D180, E270), with the data's transitions at its sampling edges
* + 0.5 UI (tdat = ui/2 + k ui/2): the drive crosses half a UI before a transition and 1.5 UI
* after the one before (well inside the eye), and all four see the same data timing. Each output
* carries 20 fF for its c2c input and routing, as in the detector bench. VBN comes from the slice's
* bias cell on a 100 uA reference.
* Figures (clock-to-Q = the drive's clock crossing, known from the sources, to the flip-flop's
* differential output's next zero crossing, averaged over its sampling edges m = 4..7 in its own
* run, two rising and two falling outputs):
*  ckq_d0_ps, ckq_e90_ps, ckq_d180_ps, ckq_e270_ps: the four flip-flops' mean clock-to-Q
*  ckq_spread_ps: the largest of the four less the smallest
*  pin_d0_ps .. pin_e270_ps: the pin pair's crossing for that flip-flop's sampling edge, after the
*    drive's crossing (printed only); pin_spread_ps: their largest less smallest (printed only)
*  ckq_meas_failures: measures that failed or edges whose output did not change (figures then
*    not printed)
.include $ROOT/spice/bias.sp
.include $ROOT/spice/shifter.sp
.include $ROOT/spice/c2c.sp
.include $ROOT/spice/la_stage.sp

.param ui=941.18p tck={2*ui} tr=100p t0=1n
.param vh={vdd} vl={vdd-0.55}

VDD vdd 0 {vdd}
I1 vdd iref 100u
XB iref vbn vdd 0 bias

* Drive the pins through the shifter's real output stage, not a resistance and an edge: its
* rise comes through its load resistors and its fall from its 1 mA tail, so CKIN's and CKQN's
* 17.6 fF against CKIP's and CKQP's 12.4 fF move the rising and the falling crossings unequally,
* which a Thevenin source of one resistance and one edge would not show
.param vccm={vdd-0.275} vcla=0.275
VCIP cip 0 sin({vccm} {vcla} {1/tck} 0 0 {-360*t0/tck})
VCIN cin 0 sin({vccm} {-vcla} {1/tck} 0 0 {-360*t0/tck})
VCQP cqp 0 sin({vccm} {vcla} {1/tck} 0 0 {-360*(t0+ui/2)/tck})
VCQN cqn 0 sin({vccm} {-vcla} {1/tck} 0 0 {-360*(t0+ui/2)/tck})
XOI cip cin ckip ckin vbn vdd 0 shifter_ostage
XOQ cqp cqn ckqp ckqn vbn vdd 0 shifter_ostage

* the lane's other clock loads: one c2c a pair and the wire from the shifter (thurlo_rx)
XCI ckip ckin ckic vbn vdd 0 c2c
XCQ ckqp ckqn ckqc vbn vdd 0 c2c
CKIC ckic 0 8f
CKQC ckqc 0 8f
CWKIP ckip 0 25f
CWKIN ckin 0 25f
CWKQP ckqp 0 25f
CWKQN ckqn 0 25f

* data 1100 at the la's last stage: rises through its crossing at t0 + tdat, falls 2 ui later,
* period 4 ui; the stage adds its own ~0.1 ns, well inside the half UI before the sampling edge
.param tdat={ui/2}
VDP dsp 0 pulse({vl} {vh} {t0+tdat-tr/2} {tr} {tr} {2*ui-tr} {4*ui})
VDN dsn 0 pulse({vh} {vl} {t0+tdat-tr/2} {tr} {tr} {2*ui-tr} {4*ui})
XLA dsp dsn dp dn vbn vdd 0 la_stage

XPD dp dn ckip ckin ckqp ckqn d0p d0n e90p e90n d180p d180n e270p e270n vbn vdd 0 pd_ff4
* the c2c converters' inputs and the routing to them: 20 fF a pin, as in the detector bench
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
* values kept across the four runs live in the const plot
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
  * sampling edge of flip-flop f: t0 + f ui/2 + m tck; the data's transitions 0.5 UI after it
  let tdv = (f + 1)*uiv/2
  alterparam tdat=$&tdv
  reset
  * a 10 ps largest step: the flip-flops see the same steps, so the spread is read to ~0.01 ps
  tran 2p $&tstop 0 10p
  let vdf = v({$ffn}p) - v({$ffn}n)
  * the pin pair of flip-flop f, rising at its sampling edge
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
      * the pin crossing after the drive's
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
