Thurlo channel bench: 100 ohm differential source, channel ladder and delay, 100 ohm differential load
* the channel, a board with no kit device: no corner bears on it
.include $ROOT/channel/channel.lib

* source: 100 ohm differential, EMF 1 V ac or a 0 -> 0.8 V single-bit pulse (one bit 941.18 ps
* at the 50 % points, 120 ps linear edges, flat top 821.18 ps)
VSP sp 0 dc 0 ac 0.5 0 pulse(0 0.4 100p 120p 120p 821.18p 100n)
VSN sn 0 dc 0 ac 0.5 180 pulse(0 -0.4 100p 120p 120p 821.18p 100n)
RSP sp inp 50
RSN sn inn 50
XCH inp inn outp outn channel
* load: 100 ohm differential, the Touchstone's reference
RLP outp 0 50
RLN outn 0 50

.control
* differential |S21| = 2 * Vout_d / Vemf_d with matched source and load
ac lin 1 531.25meg 531.25meg
let s21 = 2 * (v(outp) - v(outn))
let lossdb = -db(s21)
if lossdb > 0 & lossdb < 60
  echo "loss_531_db = $&lossdb"
else
  echo "Error: the channel's loss at 531.25 MHz is not a finite positive figure"
end
* single-bit pulse response for channel/pulse_check.py, 8 ns (the tail is ~0.6 % of the peak)
tran 2p 8n 0 2p
let vd = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata pulse.txt vd
.endc
.end
