sens bench: 127 bits of PRBS7 at 40 mVppd at the pads, term + la + pd_ff4 on ideal clocks
* The amplifier-and-detector bench of the specification's binding row (error-free, 127 bits, at
* 40 mVppd at the pad, slow corner, after offset trim) and its stretch row at 25 mVppd; the
* architecture, Benches; the design review, R2 and L8; the second review, case 2.
* Circuit: the termination on the pads, the la (3 x la_stage + os_dac) with its bias, the detector
* pd_ff4 on ideal quadrature CML clocks at 531.25 MHz (high VDD, low VDD - 0.55 V, 100 ps edges),
* the lane's estimated wire loads (20 fF a side from the la output to the flip-flops, as in
* thurlo_rx) and 40 fF on each pd_ff4 output (20 fF for a c2c input and its routing, as in the pdcp
* bench, and ~20 fF for the cp's inputs, an estimate).
* Source: one floating differential source VSRC with 2 x 50 ohm (100 ohm differential), so the
* pads sit at the termination's own common mode; PRBS7 (x^7 + x^6 + 1, seed 0x7F as model/prbs.py)
* at 1.0625 Gb/s, 120 ps edges (the specification's bench output stage), generated in the control
* section and loaded into VSRC's PWL: an idle 2 ns, then 64 settling bits and 127 checked bits.
* Level (L8): an operating point with a 40 mV DC EMF gives the pads' share k = Vpad / EMF, hence
* the termination's differential resistance 100 k / (1 - k); the pilot run (below) starts at an
* EMF of target / k. The pads' edges overshoot (the la's neutralised first pair loads them), so
* their peak-to-peak exceeds the flat share: the EMF of the main run is the pilot's times target
* over the pilot's measured pad level (bits 9-31). The target is 39.6 mVppd (25 mVppd: 24.6), a
* hair below the level, so that the measured figure is not over it by rounding or by the pattern
* (the checked bits' peaks exceed the pilot's by up to ~0.5 %, bench sens at slow);
* input_mvppd is the pads' measured differential peak-to-peak over the checked bits of the main
* run, never the target.
* Planted offset: VOS, a DC source between PADP and the la's INP, +20 mV and -20 mV. 20 mV is no
* smaller than the offset bench's worst untrimmed figure over tt, slow and fast, 30 mismatch
* samples each (8.60 mV, slow, sample 22: bench offset --samples 30 at the three corners); the
* row offset_untrimmed_planted holds that.
* Trim: the logic's idle-input search, benches/os_trim.inc (the same text as the offset bench),
* with the source's EMF at 0 and the noise at 0: an operating point at each code.
* Residual: the VOS value at which OUTP - OUTN balances at the trimmed code, by a DC sweep of VOS
* (1 mV steps over +-60 mV around the plant, then 10 uV steps over +-0.5 mV); residual = plant
* minus that value, the input-referred offset left at the la input. Both trims and sweeps come
* before the first transient (a DC sweep after a transient solves wrong here: design notes).
* Noise: BNZ in series with the la's INP, trrandom (seeded by the run's seed, so it repeats): a
* Gaussian held for 333 ps (noise-equivalent bandwidth 1.5 GHz) scaled to the rms input-referred
* noise of a .noise of this circuit at the corner (output OUTP - OUTN, input VOS, 1 MHz - 1.5 GHz:
* the la's noise with the termination's and the source's resistors).
* Clocks (how the phase is set): for each case a pilot transient of 32 bits measures the la
* output's zero crossings (bits 9-31) and their mean phase against the transmitted bit grid; the
* clocks are then placed so that the data flip-flops' clock pins cross 0.5 UI after that mean
* crossing (FF0 on CKI rising, FF180 on CKI falling) and the edge flip-flops' on it (CKQ), where
* the bang-bang loop would hold them. Each flip-flop's local clock buffer adds the same delay to
* all four, so the data samples sit that delay (~0.04 UI, the buffer's comment) after the centre
* of the eye at the pins. sample_ui_* is the clock pin crossing's measured distance from the mean
* crossing over the checked bits of the main run (0.5 is mid-eye), la_eye_ui_* the width of the
* la output's eye there (1 UI less the peak-to-peak spread of its crossings).
* Errors (R8; the second review, case 2): D0 and D180 read 1 UI after their sampling edges (mid-
* hold), 1 when D0P > D0N, compared with the transmitted sequence by the contract's polarity (1
* means PADP > PADN; the la and pd_ff4 are non-inverting). The settling bits choose only the
* latency: the one of 0..3 samples that fits settling bits 32-63 best; the polarity is never chosen.
* Figures: errors (the worse of the two signs at 40 mVppd), bits (bits compared, 127), input_mvppd
* (the larger measured pad level of the two), errors_25mv and input_25_mvppd (the same at 25
* mVppd), trim_ok (1 when both trims stayed in range, 0 when one ended at +-63), and per sign
* os_code_pos/neg, residual_pos/neg_mv; per case (p40, n40, p25, n25) errors_*, pad_mvppd_*,
* pilot_pad_mvppd_*, emf_mvpp_* (the main run's), la_eye_ui_*, sample_ui_*, latency_*;
* r_term_diff_ohm, emf_share_mvpp_40 and _25 (target / k), noise_uv_rms, plant_mv.
* Cost: ~12 CPU minutes at slow (two trims, 4 pilots of 34 UI and 4 runs of 195.5 UI).
.include $ROOT/spice/la.sp
VDD VDD 0 {vdd}
* bias: 100 uA reference from its own supply
XB IREF VBN VDDB 0 bias
VDDB VDDB 0 {vdd}
I1 VDDB IREF 100u
* termination and source (PWL loaded from the control section)
XT PADP PADN VDD 0 term
VSRC SP SN dc 0 pwl(0 0 1n 0)
RSP SP PADP 50
RSN SN PADN 50
* planted offset and input noise, in series with the la's INP
VOS PADP XO dc 0 ac 1
BNZ XO INP v = v(nzr)*v(nu)
VNZR NZR 0 dc 0
VNU NU 0 dc 0 trrandom(2 333.3p 0 1 0)
XLA INP PADN OUTP OUTN S M5 M4 M3 M2 M1 M0 VBN VDD 0 la
* code inputs: static CMOS levels, set by the trim search
VS S 0 0
VM5 M5 0 0
VM4 M4 0 0
VM3 M3 0 0
VM2 M2 0 0
VM1 M1 0 0
VM0 M0 0 0
* la output to the four flip-flops' data inputs, the lane's estimate (~150 um)
CWDP OUTP 0 20f
CWDN OUTN 0 20f
XPD OUTP OUTN CKIP CKIN CKQP CKQN D0P D0N E90P E90N D180P D180N E270P E270N VBN VDD 0 pd_ff4
* each output: a c2c input and its routing (20 fF, the pdcp bench's estimate) and the cp's inputs
* (~20 fF, an estimate)
CLD0P D0P 0 40f
CLD0N D0N 0 40f
CLE90P E90P 0 40f
CLE90N E90N 0 40f
CLD180P D180P 0 40f
CLD180N D180N 0 40f
CLE270P E270P 0 40f
CLE270N E270N 0 40f
* ideal quadrature clocks, CML levels; placed by the control section
VCIP CKIP 0 pulse({vdd-0.55} {vdd} 0 100p 100p 841.18p 1882.36p)
VCIN CKIN 0 pulse({vdd} {vdd-0.55} 0 100p 100p 841.18p 1882.36p)
VCQP CKQP 0 pulse({vdd-0.55} {vdd} 0 100p 100p 841.18p 1882.36p)
VCQN CKQN 0 pulse({vdd} {vdd-0.55} 0 100p 100p 841.18p 1882.36p)
.control
* Every value that outlives an analysis lives in the const plot (a later plain let updates it
* there); 1e99 marks a measure that did not succeed.
setplot const
let uiv = 941.18e-12
let trc = 100e-12
let tre = 120e-12
let td0 = 2e-9
let nbit = 191
let plant = 0.020
let tgt = vector(2)*0
let tgt[0] = 0.0396
let tgt[1] = 0.0246
let tpil = td0 + 34*uiv
let tmain = td0 + 195.5*uiv
let vhv = 0
let vlv = 0
let kp = 0
let rdiff = 0
let nzv = 0
let emfv = vector(2)*0
let codes = vector(2)*0
let rok = vector(2)*0 + 1
let resid = vector(2)*0 + 1e99
let errs = vector(4)*0 + 1e99
let padpp = vector(4)*0 + 1e99
let pppil = vector(4)*0 + 1e99
let emfc = vector(4)*0
let ppv = 0
let eyew = vector(4)*0 + 1e99
let samp = vector(4)*0 + 1e99
let lats = vector(4)*0 + 1e99
let nchk = vector(4)*0
let rx = vector(196)*0
let tx = vector(191)*0
let k = 0
let j = 0
let n = 0
let x = 0
let y = 0
set xsrc = vos
let xa = 0
let xb = 0
let z = 0
let m = 0
let sg = 0
let am = 0
let ph = 0
let cs = 0
let pv = 0
let kk = 0
let nlo = 0
let nhi = 0
let tw0 = 0
let xc = 0
let xf = 0
let x1 = 0
let esum = 0
let emin = 0
let emax = 0
let xm = 0
let ts0 = 0
let tper = 0
let best = 0
let lbest = 0
let prs = 127
* ---- the transmitted PRBS7: Fibonacci LFSR as model/prbs.py, new bit = b6 xor b5, seed 0x7F
let pst = 127
let n = 0
while n lt nbit
  let x = (floor(pst/64) + floor(pst/32)) % 2
  let tx[n] = x
  let pst = (pst*2 + x) % 128
  let n = n + 1
end
* the unit source's PWL (levels +-0.5): idle 0, then each bit, 120 ps edges centred on the
* boundaries td0 + n UI; pwt/pwv its times and levels
let m = 4
let n = 1
while n lt nbit
  if tx[n] ne tx[n - 1]
    let m = m + 2
  end
  let n = n + 1
end
let pwt = vector(m)*0
let pwv = vector(m)*0
let pwt[1] = td0 - tre/2
let pwt[2] = td0 + tre/2
let pwv[2] = tx[0] - 0.5
let k = 3
let n = 1
while n lt nbit
  if tx[n] ne tx[n - 1]
    let pwt[k] = td0 + n*uiv - tre/2
    let pwv[k] = tx[n - 1] - 0.5
    let pwt[k + 1] = td0 + n*uiv + tre/2
    let pwv[k + 1] = tx[n] - 0.5
    let k = k + 2
  end
  let n = n + 1
end
let pwt[k] = 1e-6
let pwv[k] = tx[nbit - 1] - 0.5
let pw = vector(2*m)*0

* ---- supply and the termination's share at this corner (L8): a 40 mV DC EMF, the pads' share k
op
let vhv = v(vdd)
let vlv = vhv - 0.55
alter vsrc dc = 0.04
op
let kp = (v(padp) - v(padn))/0.04
alter vsrc dc = 0
let rdiff = 100*kp/(1 - kp)
let emfv = tgt/kp
* ---- input-referred noise at the la input at code 0 (no offset), 1 MHz - 1.5 GHz
* (the integrated noise is the current plot after the analysis; its number is not fixed)
noise v(outp,outn) vos dec 20 1meg 1.5g
let nzv = inoise_total
alter vnzr dc = $&nzv
* from here on only the nets that are measured are kept (a save would void the .noise above)
save v(vdd) v(padp) v(padn) v(outp) v(outn) v(d0p) v(d0n) v(d180p) v(d180n)

* ---- each sign of the planted offset: the trim and its residual. Every DC sweep comes before the
* first transient: after a transient, a DC sweep through the kit's ESD diodes solves wrong in this
* ngspice (an operating point does not)
let sg = 0
while sg lt 2
  let pv = plant*(1 - 2*sg)
  alter vos dc = $&pv
* the logic's idle-input search: EMF 0, noise 0 (every source's DC value in an operating point)
.include $ROOT/benches/os_trim.inc
  let codes[sg] = os_code
  let rok[sg] = os_range_ok
  * residual: the VOS at which the la output balances at this code
  let xa = pv - 0.06
  let xb = pv + 0.06
.include $ROOT/benches/os_cross.inc
  if xf lt 1e90
    let resid[sg] = (pv - xf)*1000
  end
  let sg = sg + 1
end

* ---- each sign at the code its trim found, at 40 and then 25 mVppd
let sg = 0
while sg lt 2
  let pv = plant*(1 - 2*sg)
  alter vos dc = $&pv
  let os_code = codes[sg]
.include $ROOT/benches/os_code.inc
  let am = 0
  while am lt 2
    let cs = sg + 2*am
    * the source at this level: the unit PWL times the EMF, first from the termination's share
    let emfc[cs] = emfv[am]
    let k = 0
    while k lt m
      let pw[2*k] = pwt[k]
      let pw[2*k + 1] = pwv[k]*emfc[cs]
      let k = k + 1
    end
    alter @vsrc[pwl] = pw
    * ph 0: pilot (bits 0-31, the la output's crossing phase), ph 1: the main run; steps of at most
    * 20 ps, as the lane
    let ph = 0
    while ph lt 2
      if ph eq 0
        let nlo = 8
        let nhi = 31
        tran 10p $&tpil 0 20p
      else
        let nlo = 63
        let nhi = 190
        tran 10p $&tmain 0 20p
      end
      * the pads' differential peak-to-peak over bits nlo+1 .. nhi (main run: the checked bits)
      let vpd = v(padp) - v(padn)
      let x = td0 + (nlo + 1)*uiv
      let y = td0 + (nhi + 1)*uiv
      let pmx = 1e99
      let pmn = 1e99
      meas tran pmx max vpd from=$&x to=$&y > /dev/null
      meas tran pmn min vpd from=$&x to=$&y > /dev/null
      let ppv = (pmx - pmn)*1000
      if (pmx gt 1e90) | (pmn gt 1e90)
        echo "the pads' level was not measured (case $&cs, run $&ph)"
        let ppv = 1e99
      end
      let vod = v(outp) - v(outn)
      * crossings of the la output after boundary nlo: as many as the transmitted transitions at
      * boundaries nlo+1 .. nhi (each crossing lags its boundary by the la's delay, under 1 UI)
      let kk = 0
      let n = nlo + 1
      while n le nhi
        if tx[n] ne tx[n - 1]
          let kk = kk + 1
        end
        let n = n + 1
      end
      let tw0 = td0 + (nlo + 1)*uiv
      let esum = 0
      let emin = 1
      let emax = -1
      let k = 1
      while k le kk
        let tc = 1e99
        meas tran tc when vod=0 cross=$&k td=$&tw0 > /dev/null
        if tc gt 1e90
          echo "a crossing of the la output was not found (case $&cs, run $&ph, crossing $&k)"
        end
        * phase against the bit grid in UI, wrapped about the first crossing's
        let x = (tc - td0)/uiv
        if k eq 1
          let x1 = x
        end
        let z = x - x1 - floor(x - x1 + 0.5)
        let esum = esum + z
        if z lt emin
          let emin = z
        end
        if z gt emax
          let emax = z
        end
        let k = k + 1
      end
      let xm = x1 + esum/kk
      if ph eq 0
        * place the clocks: CKI's crossings 0.5 UI after the mean crossing, the first after td0
        let x = xm + 0.5 - floor(xm + 0.5)
        let ts0 = td0 + x*uiv
        let x = ts0 - trc/2
        let y = x + uiv/2
        let z = uiv - trc
        let tper = 2*uiv
        alter @vcip[pulse] = [ $&vlv $&vhv $&x $&trc $&trc $&z $&tper ]
        alter @vcin[pulse] = [ $&vhv $&vlv $&x $&trc $&trc $&z $&tper ]
        alter @vcqp[pulse] = [ $&vlv $&vhv $&y $&trc $&trc $&z $&tper ]
        alter @vcqn[pulse] = [ $&vhv $&vlv $&y $&trc $&trc $&z $&tper ]
        * the EMF corrected by the pilot's measured pad level: the la's input (its neutralised
        * first pair) makes the pads' edges overshoot, so the flat share alone over-drives them
        let pppil[cs] = ppv
        let emfc[cs] = emfc[cs]*tgt[am]*1000/ppv
        let k = 0
        while k lt m
          let pw[2*k + 1] = pwv[k]*emfc[cs]
          let k = k + 1
        end
        alter @vsrc[pwl] = pw
      else
        let eyew[cs] = 1 - (emax - emin)
        let x = (ts0 - td0)/uiv - xm
        let samp[cs] = x - floor(x)
        let padpp[cs] = ppv
        * the data samples: edge j at ts0 + j UI (FF0 for even j, FF180 for odd), read 1 UI later
        let vd0 = v(d0p) - v(d0n)
        let vd1 = v(d180p) - v(d180n)
        let j = 0
        while j lt 194
          let x = ts0 + (j + 1)*uiv
          let vsm = 1e99
          if (j % 2) eq 0
            meas tran vsm find vd0 at=$&x > /dev/null
          else
            meas tran vsm find vd1 at=$&x > /dev/null
          end
          if vsm gt 1e90
            echo "a data sample was not read (case $&cs, edge $&j)"
          end
          let rx[j] = vsm gt 0
          let j = j + 1
        end
        * latency: the one of 0..3 samples that fits settling bits 32-63 best (polarity fixed)
        let best = 1e9
        let lbest = 0
        let k = 0
        while k lt 4
          let z = 0
          let n = 32
          while n lt 64
            let z = z + (rx[n + k] ne tx[n])
            let n = n + 1
          end
          if z lt best
            let best = z
            let lbest = k
          end
          let k = k + 1
        end
        let lats[cs] = lbest
        let z = 0
        let y = 0
        let n = 64
        while n lt nbit
          let z = z + (rx[n + lbest] ne tx[n])
          let y = y + 1
          let n = n + 1
        end
        let errs[cs] = z
        let nchk[cs] = y
      end
      let ph = ph + 1
    end
    let am = am + 1
  end
  let sg = sg + 1
end

* ---- figures
let emf40 = emfv[0]*1000
let emf25 = emfv[1]*1000
let nzu = nzv*1e6
let plm = plant*1000
echo "r_term_diff_ohm = $&rdiff"
echo "emf_share_mvpp_40 = $&emf40"
echo "emf_share_mvpp_25 = $&emf25"
echo "noise_uv_rms = $&nzu"
echo "plant_mv = $&plm"
let x = codes[0]
echo "os_code_pos = $&x"
let x = codes[1]
echo "os_code_neg = $&x"
let x = rok[0]*rok[1]
echo "trim_ok = $&x"
if resid[0] lt 1e90
  let x = resid[0]
  echo "residual_pos_mv = $&x"
end
if resid[1] lt 1e90
  let x = resid[1]
  echo "residual_neg_mv = $&x"
end
let cs = 0
foreach cn p40 n40 p25 n25
  let x = errs[cs]
  echo "errors_$cn = $&x"
  let x = padpp[cs]
  echo "pad_mvppd_$cn = $&x"
  let x = pppil[cs]
  echo "pilot_pad_mvppd_$cn = $&x"
  let x = emfc[cs]*1000
  echo "emf_mvpp_$cn = $&x"
  let x = eyew[cs]
  echo "la_eye_ui_$cn = $&x"
  let x = samp[cs]
  echo "sample_ui_$cn = $&x"
  let x = lats[cs]
  echo "latency_$cn = $&x"
  let cs = cs + 1
end
* the worse of the two signs at each level
let x = vecmax(errs[0,1])
echo "errors = $&x"
let x = vecmin(nchk[0,1])
echo "bits = $&x"
let x = vecmax(padpp[0,1])
echo "input_mvppd = $&x"
let x = vecmax(errs[2,3])
echo "errors_25mv = $&x"
let x = vecmax(padpp[2,3])
echo "input_25_mvppd = $&x"
.endc
.end
