c2c bench: duty cycle, delay and current of the CML-to-CMOS converter

.param fclk=531.25e6

* bias: 100 uA into the slice's bias cell gives VBN
VDD VDD 0 {vdd}
I1 VDD IREF 100u
XB IREF VBN VDD 0 bias

* the c2c on its own supply source, so its current is measured alone
VDDC VDDC 0 {vdd}
XC INP INN OUT VBN VDDC 0 c2c
* load: demux latch inputs, the high end of the 15-30 fF estimate
CL OUT 0 30f

* CML clock: common mode VDD - 0.275 V, 0.275 V amplitude a side
VINP INP 0 dc {vdd-0.275} ac 1 sin({vdd-0.275} 0.275 {fclk} 0 0 0)
VINN INN 0 dc {vdd-0.275} ac 0 sin({vdd-0.275} -0.275 {fclk} 0 0 0)

* differential input for the measures
EDI DI 0 INP INN 1

.control
set num_threads=1
setplot const
let nfail = 0

* small-signal input capacitance at the balanced operating point, one side at a time
ac lin 1 531.25e6 531.25e6
let cinp_ff = -imag(i(vinp))/(2*pi*531.25e6)*1e15
echo "cin_inp_ff = $&cinp_ff"
destroy all
alter @vinp[acmag] = 0
alter @vinn[acmag] = 1
ac lin 1 531.25e6 531.25e6
let cinn_ff = -imag(i(vinn))/(2*pi*531.25e6)*1e15
echo "cin_inn_ff = $&cinn_ff"
destroy all
alter @vinn[acmag] = 0

* 531.25 MHz, then 750 MHz (the top band at tt) and 900 MHz (above the top band at fast)
let k = 0
while k < 3
  if k = 0
    let tper = 1/531.25e6
  end
  if k = 1
    alterparam fclk = 750e6
    reset
    let tper = 1/750e6
  end
  if k = 2
    alterparam fclk = 900e6
    reset
    let tper = 1/900e6
  end
  tran 1p 12n 0 2p

  * duty and delays at OUT = VDD/2 against the input's zero crossings, after 8 ns of settling
  let vh = v(vdd)[0]/2
  let tir = -1
  let tif = -1
  let tor = -1
  let tof = -1
  let vmx = -1
  let vmn = 10
  let iav = 1
  meas tran tir when v(di)=0 rise=1 td=8n
  meas tran tif when v(di)=0 fall=1 td=$&tir
  meas tran tor when v(out)=$&vh rise=1 td=$&tir
  meas tran tof when v(out)=$&vh fall=1 td=$&tif
  meas tran vmx max v(out) from=8n to=12n
  meas tran vmn min v(out) from=8n to=12n
  meas tran iav avg i(vddc) from=8n to=11.7647n
  if tir < 0 or tif < 0 or tor < 0 or tof < 0 or vmx < 0 or vmn > 5 or iav > 0
    let const.nfail = const.nfail + 1
    echo "c2c bench: a measure failed at k = $&k"
  end
  * the output's next rising crossing after its falling one gives the duty over one period
  let tor2 = -1
  meas tran tor2 when v(out)=$&vh rise=1 td=$&tof
  if tor2 < 0
    let const.nfail = const.nfail + 1
  end
  let duty = (tof - tor)/(tor2 - tor)*100
  let dr = (tor - tir)*1e12
  let df = (tof - tif)*1e12
  let dd = dr - df
  let vhi = vmx
  let vlo = vmn
  let full = 0
  if vmx > 0.9*2*vh and vmn < 0.1*2*vh
    let full = 1
  end
  if k = 0
    * large-signal input load: the charge each input source delivers over its full 0.55 V
    * swing (minimum to maximum of the sine), divided by the swing
    let t1 = tir - tper/4
    let t2 = tir + tper/4
    let t3 = tir + 3*tper/4
    let qp = 0
    let qn = 0
    meas tran qp integ i(vinp) from=$&t1 to=$&t2
    meas tran qn integ i(vinn) from=$&t2 to=$&t3
    if qp = 0 or qn = 0
      let const.nfail = const.nfail + 1
    end
    let cpl = abs(qp)/0.55*1e15
    let cnl = abs(qn)/0.55*1e15
    echo "cin_inp_ls_ff = $&cpl"
    echo "cin_inn_ls_ff = $&cnl"
    let ma = -iav*1000
    echo "duty_pct = $&duty"
    echo "delay_rise_ps = $&dr"
    echo "delay_fall_ps = $&df"
    echo "delay_diff_ps = $&dd"
    echo "out_high_v = $&vhi"
    echo "out_low_v = $&vlo"
    echo "c2c_ma = $&ma"
  end
  if k = 1
    let ma = -iav*1000
    echo "duty_750_pct = $&duty"
    echo "delay_diff_750_ps = $&dd"
    echo "out_750_high_v = $&vhi"
    echo "out_750_low_v = $&vlo"
    echo "full_swing_750 = $&full"
    echo "c2c_750_ma = $&ma"
  end
  if k = 2
    echo "duty_900_pct = $&duty"
    echo "full_swing_900 = $&full"
  end
  destroy all
  setplot const
  let k = k + 1
end
setplot const
echo "meas_failures = $&nfail"
.endc
.end
