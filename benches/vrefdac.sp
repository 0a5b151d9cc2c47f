Stelpa reference DAC, termination and bias testbench
* ============================================================================
* vrefdac.sp  Vref DAC codes, termination and bias currents
* ============================================================================

.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0
.param s0=0 s1=0 s2=0 s3=0 s4=0 s5=0 s6=0

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vvdd  vdd  0 {vdd}
vvddq vddq 0 {vddq}

* ----------------------------------------------------------------------------
* Reference DAC
* ----------------------------------------------------------------------------

* Code drivers
vcode0 code0 0 pwl(0 {b0*vdd} 2n {b0*vdd} 2.1n {s0*vdd})
vcode1 code1 0 pwl(0 {b1*vdd} 2n {b1*vdd} 2.1n {s1*vdd})
vcode2 code2 0 pwl(0 {b2*vdd} 2n {b2*vdd} 2.1n {s2*vdd})
vcode3 code3 0 pwl(0 {b3*vdd} 2n {b3*vdd} 2.1n {s3*vdd})
vcode4 code4 0 pwl(0 {b4*vdd} 2n {b4*vdd} 2.1n {s4*vdd})
vcode5 code5 0 pwl(0 {b5*vdd} 2n {b5*vdd} 2.1n {s5*vdd})
vcode6 code6 0 pwl(0 {b6*vdd} 2n {b6*vdd} 2.1n {s6*vdd})
xbuf0 code0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_1
xbuf1 code1 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_1
xbuf2 code2 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_1
xbuf3 code3 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_1
xbuf4 code4 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_1
xbuf5 code5 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_1
xbuf6 code6 0 0 vdd vdd c6 sky130_fd_sc_hd__buf_1

xdac c0 c1 c2 c3 c4 c5 c6 vref vddq 0 stelpa_vrefdac

* Slicer pair as the load
* The clocks start at 70 ns, after the full-scale step has settled, so
* that settling and kickback are measured apart.
vclke clkein 0 pulse(0 {vdd} 70n 100p 100p 525p 1.25n)
vclko clkoin 0 pulse({vdd} 0 70n 100p 100p 525p 1.25n)
rclke clkein cke 50
rclko clkoin cko 50
vdin  dinsrc 0 1.26
rdin  dinsrc din 50
xslicer din vref cke cko itap de do vdd 0 stelpa_slicer_pair

* ----------------------------------------------------------------------------
* Termination
* ----------------------------------------------------------------------------

* The termination has its own VDDQ source to keep its 9 mA out of the
* ladder current.
vvddqterm vddqterm 0 {vddq}
vpad pad 0 1.26
xterm pad vddqterm stelpa_term

* ----------------------------------------------------------------------------
* Bias with PMOS diode loads
* ----------------------------------------------------------------------------

iref vdd iin 50u
xbias iin ickrx itapdac vdd 0 stelpa_bias
vmckrx ckrxload ickrx 0
vmtap  taptload itapdac 0
xloadckrx ckrxload ckrxload vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadtap  taptload taptload vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The slicer tap input is fed from the bias tap output in the lane. Here it
* takes its own 50 uA so that its mirror is biased as in use.
itap vdd itap 50u

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
let codes = vector(6)
let vrefs = vector(6)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 63
let codes[3] = 64
let codes[4] = 126
let codes[5] = 127
let index = 0
let supply = 0
let ohms = 0
let ckrx = 0
let tap = 0
let ladder = 0
let settle = 0
let kick = 0

while index < 6
  let code = codes[index]
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit4 = floor(code/16) - 2*floor(code/32)
  let bit5 = floor(code/32) - 2*floor(code/64)
  let bit6 = floor(code/64) - 2*floor(code/128)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4
  alterparam b5 = $&bit5
  alterparam b6 = $&bit6
  reset
  op
  let const.vrefs[const.index] = v(vref)
  let const.supply = v(vddq)
  let const.ohms = (v(vddqterm) - v(pad)) / i(vpad)
  let const.ckrx = i(vmckrx) * 1e6
  let const.tap = i(vmtap) * 1e6
  let const.ladder = -i(vvddq) * 1e6
  let const.index = const.index + 1
end

* Full-scale step, then both slicers clocked
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 0
alterparam b4 = 0
alterparam b5 = 0
alterparam b6 = 0
alterparam s0 = 1
alterparam s1 = 1
alterparam s2 = 1
alterparam s3 = 1
alterparam s4 = 1
alterparam s5 = 1
alterparam s6 = 1
reset
tran 5p 85n
let final = const.vrefs[5]
let band = final - 0.0025
meas tran settle_at_s when v(vref)=band rise=last from=2n to=70n
meas tran kick_high_v max v(vref) from=75n to=85n
meas tran kick_low_v min v(vref) from=75n to=85n
let const.settle = (settle_at_s - 2.05e-9) * 1e9
let deviation = vector(2)
let deviation[0] = kick_high_v - final
let deviation[1] = final - kick_low_v
let const.kick = vecmax(deviation) * 1000

setplot const
let fracs = vrefs / supply
let steps = vector(3)
let steps[0] = vrefs[1] - vrefs[0]
let steps[1] = vrefs[3] - vrefs[2]
let steps[2] = vrefs[5] - vrefs[4]
let step_max = vecmax(steps) * 1000
let step_min = vecmin(steps) * 1000
let ideal = supply * (0.55 + 0.35 * codes / 127)
let error_max = vecmax(abs(vrefs - ideal)) * 1e6
let frac_min = fracs[0]
let frac_max = fracs[5]
let vref_63 = vrefs[2]
let vref_64 = vrefs[3]

echo vref_min_frac = $&frac_min
echo vref_max_frac = $&frac_max
echo vref_63_v = $&vref_63
echo vref_64_v = $&vref_64
echo step_max_mv = $&step_max
echo step_min_mv = $&step_min
echo vref_error_uv = $&error_max
echo ladder_ua = $&ladder
echo term_ohm = $&ohms
echo bias_ckrx_ua = $&ckrx
echo bias_tap_ua = $&tap
echo settle_ns = $&settle
echo kickback_mv = $&kick
.endc

.end
