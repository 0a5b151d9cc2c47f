* ckrx bench, forwarded clock through a lossy pair into the receiver
* ============================================================================
* ckrx.sp  Forwarded-clock receiver delay, duty and power
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

vdd   vdd   0 {vdd}
vddq  vddq  0 {vddq}
vbch  vbch  0 {vdd}
vhalf half  0 {vdd/2}

* 50 uA sink behind 100 kohm, as the bias cell's output would be
rbias ibias ibias_sink 100k
isink ibias_sink 0 50u

* ----------------------------------------------------------------------------
* Far-end drivers and lossy pair
* ----------------------------------------------------------------------------

* Each pin is a 40 ohm driver followed by two RC sections of board loss
* and stelpa_term, 60 ohm to VDDQ, at the receiver, as in the lane. The
* source levels are 2 x (cm -+ swing) - VDDQ, so that the far-end levels
* at DC are cm -+ swing; the 800 MHz swing that results is printed as
* input_pp_mv (differential).
.param cm=1.2 swing=0.3 edge=150p period=1.25n
vsrcp srcp 0 pulse({2*(cm-swing)-vddq} {2*(cm+swing)-vddq} 0.2n {edge} {edge} {period/2-edge} {period})
vsrcn srcn 0 pulse({2*(cm+swing)-vddq} {2*(cm-swing)-vddq} 0.2n {edge} {edge} {period/2-edge} {period})
rdrvp srcp linep1 40
rdrvn srcn linen1 40
rlinep1 linep1 linep2 10
rlinen1 linen1 linen2 10
clinep1 linep2 0 1.2p
clinen1 linen2 0 1.2p
rlinep2 linep2 ckp 10
rlinen2 linen2 ckn 10
clinep2 ckp 0 1.2p
clinen2 ckn 0 1.2p

* ----------------------------------------------------------------------------
* Receiver and its deskew load
* ----------------------------------------------------------------------------

xtermp ckp vddq stelpa_term
xtermn ckn vddq stelpa_term
xdut ckp ckn ibias rck rckb vdd vddq 0 stelpa_ckrx
xload rck rckb 0 0 0 0 0 0 0 cke cko vbch 0 stelpa_deskew
cw_cke cke 0 30f
cw_cko cko 0 30f

* ----------------------------------------------------------------------------
* Cases
* ----------------------------------------------------------------------------

* Every case is measured on the 17th input rise, 20 ns after the clock
* starts. The receiver's AC coupling settles with a time constant of about
* 2.5 ns at ss, and on the 9th rise the duty was still 4.6 ps from its final
* value there.

.control
set num_threads=1

* nominal, the lane's typical receive levels (0.9 to 1.5 V)
alterparam cm=1.2
alterparam swing=0.3
reset
tran 10p 24n
let half_vdd = v(half)[0]
let vdiff = v(ckp) - v(ckn)
let tx = -1
let trise = -1
let tfall = -1
meas tran tx when vdiff=0 rise=17
meas tran trise when v(rck)=$&half_vdd rise=1 td=$&tx
meas tran tfall when v(rck)=$&half_vdd fall=1 td=$&trise
meas tran diffmax max vdiff from=21n to=23.5n
meas tran diffmin min vdiff from=21n to=23.5n
meas tran idd avg i(vdd) from=21n to=23.5n
let delay = (trise - tx) * 1e12
let duty = (tfall - trise) * 1e12 - 625
let pp = (diffmax - diffmin) * 1e3
let power = -idd * half_vdd * 2e6
if tx > 0 & trise > tx & tfall > trise
  echo delay_ps = $&delay
  echo duty_err_ps = $&duty
  echo input_pp_mv = $&pp
  echo power_uw = $&power
else
  echo ckrx: nominal case failed to measure
end

* low common mode, 0.6 V pp differential about 1.0 V
alterparam cm=1.0
alterparam swing=0.15
reset
tran 10p 24n
let half_vdd = v(half)[0]
let vdiff = v(ckp) - v(ckn)
let tx = -1
let trise = -1
let tfall = -1
meas tran tx when vdiff=0 rise=17
meas tran trise when v(rck)=$&half_vdd rise=1 td=$&tx
meas tran tfall when v(rck)=$&half_vdd fall=1 td=$&trise
meas tran diffmax max vdiff from=21n to=23.5n
meas tran diffmin min vdiff from=21n to=23.5n
meas tran idd avg i(vdd) from=21n to=23.5n
let delay = (trise - tx) * 1e12
let duty = (tfall - trise) * 1e12 - 625
let pp = (diffmax - diffmin) * 1e3
let power = -idd * half_vdd * 2e6
if tx > 0 & trise > tx & tfall > trise
  echo delay_low_cm_ps = $&delay
  echo duty_err_low_cm_ps = $&duty
  echo input_low_cm_pp_mv = $&pp
else
  echo ckrx: low common mode case failed to measure
end

* high common mode, 0.6 V pp differential about 1.5 V
alterparam cm=1.5
alterparam swing=0.15
reset
tran 10p 24n
let half_vdd = v(half)[0]
let vdiff = v(ckp) - v(ckn)
let tx = -1
let trise = -1
let tfall = -1
meas tran tx when vdiff=0 rise=17
meas tran trise when v(rck)=$&half_vdd rise=1 td=$&tx
meas tran tfall when v(rck)=$&half_vdd fall=1 td=$&trise
meas tran diffmax max vdiff from=21n to=23.5n
meas tran diffmin min vdiff from=21n to=23.5n
meas tran idd avg i(vdd) from=21n to=23.5n
let delay = (trise - tx) * 1e12
let duty = (tfall - trise) * 1e12 - 625
let pp = (diffmax - diffmin) * 1e3
let power = -idd * half_vdd * 2e6
if tx > 0 & trise > tx & tfall > trise
  echo delay_high_cm_ps = $&delay
  echo duty_err_high_cm_ps = $&duty
  echo input_high_cm_pp_mv = $&pp
else
  echo ckrx: high common mode case failed to measure
end

* large swing, a full POD pair at the far end
alterparam cm=1.35
alterparam swing=0.45
reset
tran 10p 24n
let half_vdd = v(half)[0]
let vdiff = v(ckp) - v(ckn)
let tx = -1
let trise = -1
let tfall = -1
meas tran tx when vdiff=0 rise=17
meas tran trise when v(rck)=$&half_vdd rise=1 td=$&tx
meas tran tfall when v(rck)=$&half_vdd fall=1 td=$&trise
meas tran diffmax max vdiff from=21n to=23.5n
meas tran diffmin min vdiff from=21n to=23.5n
meas tran idd avg i(vdd) from=21n to=23.5n
let delay = (trise - tx) * 1e12
let duty = (tfall - trise) * 1e12 - 625
let pp = (diffmax - diffmin) * 1e3
let power = -idd * half_vdd * 2e6
if tx > 0 & trise > tx & tfall > trise
  echo delay_large_ps = $&delay
  echo duty_err_large_ps = $&duty
  echo input_large_pp_mv = $&pp
else
  echo ckrx: large swing case failed to measure
end

.endc

.end
