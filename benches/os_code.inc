* os_code.inc: puts the code os_code (a const-plot vector, -63..+63) on os_dac's code sources
* vs, vm5 .. vm0 as static CMOS levels: S = VDD for a negative code, Mk = VDD where bit k of |code|
* is 1 (os_dac: c = +m for S = 0, -m for S = 1). os_vh holds the high level (VDD at the corner).
* Included inside .control by benches/os_trim.inc and by the sens bench, which sets the codes found.
let os_x = os_vh*(os_code lt 0)
alter vs dc = $&os_x
let os_x = os_vh*(floor(abs(os_code)/32) % 2)
alter vm5 dc = $&os_x
let os_x = os_vh*(floor(abs(os_code)/16) % 2)
alter vm4 dc = $&os_x
let os_x = os_vh*(floor(abs(os_code)/8) % 2)
alter vm3 dc = $&os_x
let os_x = os_vh*(floor(abs(os_code)/4) % 2)
alter vm2 dc = $&os_x
let os_x = os_vh*(floor(abs(os_code)/2) % 2)
alter vm1 dc = $&os_x
let os_x = os_vh*(abs(os_code) % 2)
alter vm0 dc = $&os_x
