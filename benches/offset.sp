offset bench: input-referred offset of the la before and after the logic's idle-input trim
* The la (3 x la_stage + os_dac) with its bias, driven as in the la bench: ideal sources around the
* termination's VCM (7/9 VDD), ~60 fF a side for pd_ff4's data inputs. One mismatch sample a run:
* the sign-off runs this deck once for each sample (the rows offset_trimmed and offset_untrimmed,
* samples = 30 at each corner), and a sample keeps its mismatch across alter and every analysis.
* Figures:
*   untrimmed_mv  |input-referred offset| at code 0: |the input VD at which OUTP - OUTN crosses 0|,
*                 from a DC sweep of VD over +-60 mV in 1 mV steps that brackets the crossing and
*                 a second over +-0.5 mV around it in 10 uV steps (crossing interpolated)
*   os_code       the code found by the trim search (benches/os_trim.inc, the logic's idle-input
*                 search: 6 decisions from an operating point at each code, input at VCM)
*   trim_ok       1 when the search stayed in range, 0 when it ended at +-63 (every decision one
*                 way: out of range, a failed trim)
*   trimmed_mv    |input-referred offset| at that code, by the same sweep
* A crossing that is not found within +-60 mV is reported and its figure is not printed (the run
* then gives its row no value). The design review, R2; the architecture, Benches.
* Cost: ~7.3 CPU s a sample, ~11 CPU minutes for the 90 samples of tt, slow and fast (bench offset).
.include $ROOT/spice/la.sp
* bias: 100 uA reference from its own supply
XB IREF VBN VDDI 0 bias
VDDI VDDI 0 {vdd}
I1 VDDI IREF 100u
VDD VDD 0 {vdd}
* input: VCM of the termination (7/9 VDD) plus VD/2 on INP and -VD/2 on INN
VCM CM 0 {vdd*7/9}
VD D 0 dc 0
EP INP CM D 0 0.5
EN INN CM D 0 -0.5
XLA INP INN OUTP OUTN S M5 M4 M3 M2 M1 M0 VBN VDD 0 la
* code inputs: static CMOS levels, set by the trim search; code 0 to start
VS S 0 0
VM5 M5 0 0
VM4 M4 0 0
VM3 M3 0 0
VM2 M2 0 0
VM1 M1 0 0
VM0 M0 0 0
* load: pd_ff4's four data pairs plus wiring, ~60 fF a side
CL1 OUTP 0 60f
CL2 OUTN 0 60f
.control
* values that outlive an analysis live in the const plot (a later plain let updates them there);
* 1e99 marks a crossing not found
setplot const
let untr = 1e99
let trm = 1e99
set xsrc = vd
let xa = -0.06
let xb = 0.06
* ---- untrimmed: code 0. A sweep over +-60 mV in 1 mV steps brackets the crossing, a second over
* +-0.5 mV around it in 10 uV steps gives it (interpolated between points; benches/os_cross.inc)
.include $ROOT/benches/os_cross.inc
if xf lt 1e90
  let untr = abs(xf)*1000
end
* ---- the logic's trim search, input idle at VCM (VD = 0)
alter vd dc = 0
.include $ROOT/benches/os_trim.inc
* ---- trimmed: the code found, the same two sweeps
.include $ROOT/benches/os_cross.inc
if xf lt 1e90
  let trm = abs(xf)*1000
end
echo "os_code = $&os_code"
echo "trim_ok = $&os_range_ok"
if untr lt 1e90
  echo "untrimmed_mv = $&untr"
else
  echo "untrimmed: no crossing found within +-60 mV"
end
if trm lt 1e90
  echo "trimmed_mv = $&trm"
else
  echo "trimmed: no crossing found within +-60 mV"
end
.endc
.end
