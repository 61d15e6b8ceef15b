la bench: limiting amplifier (3 x la_stage + os_dac) with its bias, from an ideal source at VCM
.include $ROOT/spice/la.sp
* bias: 100 uA reference on its own supply, so VDD's current is la's alone
XB IREF VBN VDDI 0 bias
VDDI VDDI 0 {vdd}
I1 VDDI IREF 100u
VDD VDD 0 {vdd}
* input: the termination's VCM (7/9 VDD) plus VD/2 on INP and -VD/2 on INN
VCM CM 0 {vdd*7/9}
VD D 0 dc 0 ac 1
EP INP CM D 0 0.5
EN INN CM D 0 -0.5
XLA INP INN OUTP OUTN S M5 M4 M3 M2 M1 M0 VBN VDD 0 la
* code inputs: static CMOS levels, set in the control section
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
.control
* supply current and the codes' high level
op
let vh = v(vdd)
set vhs = "$&vh"
let ila = -i(vdd) * 1000
echo "i_la_ma = $&ila"
* ---- small signal at code 0
ac dec 40 1meg 10g
let gtot = db(v(outp) - v(outn))
let gdc = gtot[0]
let gpk = vecmax(gtot)
let pk = gpk - gdc
let lim = gdc - 3
meas ac bw_hz when gtot=lim fall=1
let bwm = bw_hz / 1e6
echo "gain_db = $&gdc"
echo "bw_mhz = $&bwm"
echo "peak_db = $&pk"
* ---- input-referred noise at code 0
noise v(outp,outn) vd dec 20 1meg 1.5g
setplot noise2
let nuv = inoise_total * 1e6
echo "noise_uv_rms = $&nuv"
* ---- DC sweeps at codes -63, 0, +63, and the trimmed operating point of each
* At each code the input is set to that code's crossing, so all stages are balanced, and the
* margin is the smallest |vds| - |vdss| (PSP's vdsat) over every current-carrying MOS of la. The
* DAC's decode gates and gate switches carry no current and are left out.
set mgall = ""
* k = 1, 2, 3: codes -63, 0, +63
foreach k 1 2 3
  if $k = 1
    alter vs dc = $vhs
    alter vm5 dc = $vhs
    alter vm4 dc = $vhs
    alter vm3 dc = $vhs
    alter vm2 dc = $vhs
    alter vm1 dc = $vhs
    alter vm0 dc = $vhs
  end
  if $k = 2
    alter vs dc = 0
    alter vm5 dc = 0
    alter vm4 dc = 0
    alter vm3 dc = 0
    alter vm2 dc = 0
    alter vm1 dc = 0
    alter vm0 dc = 0
  end
  if $k = 3
    alter vs dc = 0
    alter vm5 dc = $vhs
    alter vm4 dc = $vhs
    alter vm3 dc = $vhs
    alter vm2 dc = $vhs
    alter vm1 dc = $vhs
    alter vm0 dc = $vhs
  end
  dc vd -0.15 0.15 0.0005
  let vod = v(outp) - v(outn)
  meas dc cross_v when vod=0 cross=1
  set trip_$k = "$&cross_v"
  if $k = 2
    let np = length(vod)
    let swing = (vod[np - 1] - vod[0]) / 2
    let ohi = v(outp)[np - 1]
    let olo = v(outp)[0]
    echo "swing_v = $&swing"
    echo "out_high_v = $&ohi"
    echo "out_low_v = $&olo"
  end
  alter vd dc = cross_v
  op
let mg = vector(37)
let mg[0] = abs(@n.xla.x1.xm1.nsg13_lv_nmos[vds]) - abs(@n.xla.x1.xm1.nsg13_lv_nmos[vdss])
let mg[1] = abs(@n.xla.x1.xm2.nsg13_lv_nmos[vds]) - abs(@n.xla.x1.xm2.nsg13_lv_nmos[vdss])
let mg[2] = abs(@n.xla.x1.xmt.nsg13_lv_nmos[vds]) - abs(@n.xla.x1.xmt.nsg13_lv_nmos[vdss])
let mg[3] = abs(@n.xla.x2.xm1.nsg13_lv_nmos[vds]) - abs(@n.xla.x2.xm1.nsg13_lv_nmos[vdss])
let mg[4] = abs(@n.xla.x2.xm2.nsg13_lv_nmos[vds]) - abs(@n.xla.x2.xm2.nsg13_lv_nmos[vdss])
let mg[5] = abs(@n.xla.x2.xmt.nsg13_lv_nmos[vds]) - abs(@n.xla.x2.xmt.nsg13_lv_nmos[vdss])
let mg[6] = abs(@n.xla.x3.xm1.nsg13_lv_nmos[vds]) - abs(@n.xla.x3.xm1.nsg13_lv_nmos[vdss])
let mg[7] = abs(@n.xla.x3.xm2.nsg13_lv_nmos[vds]) - abs(@n.xla.x3.xm2.nsg13_lv_nmos[vdss])
let mg[8] = abs(@n.xla.x3.xmt.nsg13_lv_nmos[vds]) - abs(@n.xla.x3.xmt.nsg13_lv_nmos[vdss])
let mg[9] = abs(@n.xla.xos.xmr.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xmr.nsg13_lv_nmos[vdss])
let mg[10] = abs(@n.xla.xos.xpd.nsg13_lv_pmos[vds]) - abs(@n.xla.xos.xpd.nsg13_lv_pmos[vdss])
let mg[11] = abs(@n.xla.xos.xpp.nsg13_lv_pmos[vds]) - abs(@n.xla.xos.xpp.nsg13_lv_pmos[vdss])
let mg[12] = abs(@n.xla.xos.xpn.nsg13_lv_pmos[vds]) - abs(@n.xla.xos.xpn.nsg13_lv_pmos[vdss])
let mg[13] = abs(@n.xla.xos.xap5.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xap5.nsg13_lv_nmos[vdss])
let mg[14] = abs(@n.xla.xos.xan5.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xan5.nsg13_lv_nmos[vdss])
let mg[15] = abs(@n.xla.xos.xbp5.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xbp5.nsg13_lv_nmos[vdss])
let mg[16] = abs(@n.xla.xos.xbn5.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xbn5.nsg13_lv_nmos[vdss])
let mg[17] = abs(@n.xla.xos.xap4.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xap4.nsg13_lv_nmos[vdss])
let mg[18] = abs(@n.xla.xos.xan4.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xan4.nsg13_lv_nmos[vdss])
let mg[19] = abs(@n.xla.xos.xbp4.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xbp4.nsg13_lv_nmos[vdss])
let mg[20] = abs(@n.xla.xos.xbn4.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xbn4.nsg13_lv_nmos[vdss])
let mg[21] = abs(@n.xla.xos.xap3.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xap3.nsg13_lv_nmos[vdss])
let mg[22] = abs(@n.xla.xos.xan3.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xan3.nsg13_lv_nmos[vdss])
let mg[23] = abs(@n.xla.xos.xbp3.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xbp3.nsg13_lv_nmos[vdss])
let mg[24] = abs(@n.xla.xos.xbn3.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xbn3.nsg13_lv_nmos[vdss])
let mg[25] = abs(@n.xla.xos.xap2.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xap2.nsg13_lv_nmos[vdss])
let mg[26] = abs(@n.xla.xos.xan2.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xan2.nsg13_lv_nmos[vdss])
let mg[27] = abs(@n.xla.xos.xbp2.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xbp2.nsg13_lv_nmos[vdss])
let mg[28] = abs(@n.xla.xos.xbn2.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xbn2.nsg13_lv_nmos[vdss])
let mg[29] = abs(@n.xla.xos.xap1.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xap1.nsg13_lv_nmos[vdss])
let mg[30] = abs(@n.xla.xos.xan1.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xan1.nsg13_lv_nmos[vdss])
let mg[31] = abs(@n.xla.xos.xbp1.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xbp1.nsg13_lv_nmos[vdss])
let mg[32] = abs(@n.xla.xos.xbn1.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xbn1.nsg13_lv_nmos[vdss])
let mg[33] = abs(@n.xla.xos.xap0.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xap0.nsg13_lv_nmos[vdss])
let mg[34] = abs(@n.xla.xos.xan0.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xan0.nsg13_lv_nmos[vdss])
let mg[35] = abs(@n.xla.xos.xbp0.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xbp0.nsg13_lv_nmos[vdss])
let mg[36] = abs(@n.xla.xos.xbn0.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xbn0.nsg13_lv_nmos[vdss])
let mgmin = vecmin(mg) * 1000
  set mg_$k = "$&mgmin"
  echo "  code index $k: min vds margin $&mgmin mV"
end
* ---- untrimmed +63 (zero input): later stages limit, their on side in triode; printed only
alter vd dc = 0
op
let mg = vector(37)
let mg[0] = abs(@n.xla.x1.xm1.nsg13_lv_nmos[vds]) - abs(@n.xla.x1.xm1.nsg13_lv_nmos[vdss])
let mg[1] = abs(@n.xla.x1.xm2.nsg13_lv_nmos[vds]) - abs(@n.xla.x1.xm2.nsg13_lv_nmos[vdss])
let mg[2] = abs(@n.xla.x1.xmt.nsg13_lv_nmos[vds]) - abs(@n.xla.x1.xmt.nsg13_lv_nmos[vdss])
let mg[3] = abs(@n.xla.x2.xm1.nsg13_lv_nmos[vds]) - abs(@n.xla.x2.xm1.nsg13_lv_nmos[vdss])
let mg[4] = abs(@n.xla.x2.xm2.nsg13_lv_nmos[vds]) - abs(@n.xla.x2.xm2.nsg13_lv_nmos[vdss])
let mg[5] = abs(@n.xla.x2.xmt.nsg13_lv_nmos[vds]) - abs(@n.xla.x2.xmt.nsg13_lv_nmos[vdss])
let mg[6] = abs(@n.xla.x3.xm1.nsg13_lv_nmos[vds]) - abs(@n.xla.x3.xm1.nsg13_lv_nmos[vdss])
let mg[7] = abs(@n.xla.x3.xm2.nsg13_lv_nmos[vds]) - abs(@n.xla.x3.xm2.nsg13_lv_nmos[vdss])
let mg[8] = abs(@n.xla.x3.xmt.nsg13_lv_nmos[vds]) - abs(@n.xla.x3.xmt.nsg13_lv_nmos[vdss])
let mg[9] = abs(@n.xla.xos.xmr.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xmr.nsg13_lv_nmos[vdss])
let mg[10] = abs(@n.xla.xos.xpd.nsg13_lv_pmos[vds]) - abs(@n.xla.xos.xpd.nsg13_lv_pmos[vdss])
let mg[11] = abs(@n.xla.xos.xpp.nsg13_lv_pmos[vds]) - abs(@n.xla.xos.xpp.nsg13_lv_pmos[vdss])
let mg[12] = abs(@n.xla.xos.xpn.nsg13_lv_pmos[vds]) - abs(@n.xla.xos.xpn.nsg13_lv_pmos[vdss])
let mg[13] = abs(@n.xla.xos.xap5.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xap5.nsg13_lv_nmos[vdss])
let mg[14] = abs(@n.xla.xos.xan5.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xan5.nsg13_lv_nmos[vdss])
let mg[15] = abs(@n.xla.xos.xbp5.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xbp5.nsg13_lv_nmos[vdss])
let mg[16] = abs(@n.xla.xos.xbn5.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xbn5.nsg13_lv_nmos[vdss])
let mg[17] = abs(@n.xla.xos.xap4.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xap4.nsg13_lv_nmos[vdss])
let mg[18] = abs(@n.xla.xos.xan4.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xan4.nsg13_lv_nmos[vdss])
let mg[19] = abs(@n.xla.xos.xbp4.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xbp4.nsg13_lv_nmos[vdss])
let mg[20] = abs(@n.xla.xos.xbn4.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xbn4.nsg13_lv_nmos[vdss])
let mg[21] = abs(@n.xla.xos.xap3.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xap3.nsg13_lv_nmos[vdss])
let mg[22] = abs(@n.xla.xos.xan3.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xan3.nsg13_lv_nmos[vdss])
let mg[23] = abs(@n.xla.xos.xbp3.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xbp3.nsg13_lv_nmos[vdss])
let mg[24] = abs(@n.xla.xos.xbn3.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xbn3.nsg13_lv_nmos[vdss])
let mg[25] = abs(@n.xla.xos.xap2.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xap2.nsg13_lv_nmos[vdss])
let mg[26] = abs(@n.xla.xos.xan2.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xan2.nsg13_lv_nmos[vdss])
let mg[27] = abs(@n.xla.xos.xbp2.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xbp2.nsg13_lv_nmos[vdss])
let mg[28] = abs(@n.xla.xos.xbn2.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xbn2.nsg13_lv_nmos[vdss])
let mg[29] = abs(@n.xla.xos.xap1.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xap1.nsg13_lv_nmos[vdss])
let mg[30] = abs(@n.xla.xos.xan1.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xan1.nsg13_lv_nmos[vdss])
let mg[31] = abs(@n.xla.xos.xbp1.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xbp1.nsg13_lv_nmos[vdss])
let mg[32] = abs(@n.xla.xos.xbn1.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xbn1.nsg13_lv_nmos[vdss])
let mg[33] = abs(@n.xla.xos.xap0.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xap0.nsg13_lv_nmos[vdss])
let mg[34] = abs(@n.xla.xos.xan0.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xan0.nsg13_lv_nmos[vdss])
let mg[35] = abs(@n.xla.xos.xbp0.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xbp0.nsg13_lv_nmos[vdss])
let mg[36] = abs(@n.xla.xos.xbn0.nsg13_lv_nmos[vds]) - abs(@n.xla.xos.xbn0.nsg13_lv_nmos[vdss])
let mgmin = vecmin(mg) * 1000
echo "limited_min_vds_margin_mv = $&mgmin"
* ---- figures from the sweeps
* A positive code acts as a positive input, so its crossing lies at -code x LSB.
let os0 = $trip_2 * 1000
let lsb = ($trip_1 - $trip_3) / 126 * 1000
let rng = ($trip_1 - $trip_3) / 2 * 1000
let mgm = $mg_1
if $mg_2 < mgm
  let mgm = $mg_2
end
if $mg_3 < mgm
  let mgm = $mg_3
end
let satok = 0
if mgm > 20
  let satok = 1
end
echo "os0_mv = $&os0"
echo "lsb_mv = $&lsb"
echo "range_mv = $&rng"
echo "min_vds_margin_mv = $&mgm"
echo "sat_ok = $&satok"
.endc
.end
