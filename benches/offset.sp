offset bench: input-referred offset of the la before and after the logic's idle-input trim
.include $ROOT/spice/la.sp
* bias: 100 uA reference on its own supply
XB IREF VBN VDDI 0 bias
VDDI VDDI 0 {vdd}
I1 VDDI IREF 100u
VDD VDD 0 {vdd}
* input: the termination's VCM (7/9 VDD) plus VD/2 on INP and -VD/2 on INN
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
* load: the drawn pd_ff4's data input, 62-66 fF a side extracted (slow to fast)
CL1 OUTP 0 66f
CL2 OUTN 0 66f
* An operating point's direct attempt fails from 0 V here: noopiter goes straight to gmin stepping.
* A DC sweep tries its first point directly whatever noopiter says; from the bias net's ~0.55 V
* most of those converge.
.options noopiter
.nodeset v(vbn)=0.55 v(iref)=0.55
.control
* The run is one mismatch sample, which keeps its mismatch across alter and every analysis.
* Values that outlive an analysis live in the const plot, where a later plain let updates them;
* 1e99 marks a crossing not found.
setplot const
let untr = 1e99
let trm = 1e99
set xsrc = vd
let xa = -0.06
let xb = 0.06
* ---- untrimmed: code 0, the crossing from a coarse and a fine DC sweep
.include $ROOT/benches/os_cross.inc
if xf lt 1e90
  let untr = abs(xf)*1000
end
* ---- the logic's idle-input trim search, input at VCM
alter vd dc = 0
.include $ROOT/benches/os_trim.inc
* ---- trimmed: the code found, the same two sweeps
.include $ROOT/benches/os_cross.inc
if xf lt 1e90
  let trm = abs(xf)*1000
end
* ---- figures, none for a crossing not found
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
