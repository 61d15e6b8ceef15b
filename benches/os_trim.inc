* os_trim.inc: the logic's idle-input trim search (rtl/sequencer.sv, state TRIM, its idle-input
* fallback), written once for the offset and sens benches, which .include it inside .control.
* The deck holds the la input idle (no signal, no noise) and names: the la output nets outp and
* outn, the code sources vs, vm5 .. vm0 (static CMOS levels, 0 or VDD; sign S and magnitude
* M5..M0 of os_dac) and the supply net vdd.
* Search: os starts at 0 with step 32. At each step an operating point is taken at the code; if the
* la output reads high (OUTP - OUTN > 0: the data flip-flops would read more ones) os -= step, else
* os += step; the step halves; after the step of 1 the code is final (6 decisions, the result odd,
* -63..+63), and it is left on the code sources (benches/os_code.inc puts a code on them). A
* result of +-63 (every decision one way) is out of range, as in the logic, where it is a failure
* of the state.
* Leaves in the const plot: os_code (the final code) and os_range_ok (1, or 0 when out of range).
setplot const
let os_code = 0
let os_step = 32
let os_it = 0
let os_vh = 0
let os_x = 0
let os_range_ok = 1
* the high code level: VDD at this corner (the deck's code sources start at 0)
op
let os_vh = v(vdd)
* iterations 0..5 decide; iteration 6 only sets the final code
while os_it lt 7
.include $ROOT/benches/os_code.inc
  if os_it lt 6
    op
    if v(outp) - v(outn) gt 0
      let os_code = os_code - os_step
    else
      let os_code = os_code + os_step
    end
    let os_step = os_step/2
  end
  let os_it = os_it + 1
end
if abs(os_code) gt 62
  let os_range_ok = 0
end
