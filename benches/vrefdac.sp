Stelpa reference DAC, termination and bias testbench
* ============================================================================
* vrefdac.sp  Vref DAC codes, termination and bias currents
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* VDDQ steps by vqstep at 5 ns in the last transient only.
.param vqstep=0
vvdd  vdd  0 {vdd}
vvddq vddq 0 pwl(0 {vddq} 5n {vddq} 5.1n {vddq+vqstep})

* ----------------------------------------------------------------------------
* Solver
* ----------------------------------------------------------------------------

* In the HSPICE compatibility mode that the kit needs, each point of the
* code sweep is a fresh operating point. Its plain Newton attempt stalled
* at about half the codes at tt, and gmin stepping then solved them after
* 100 lost iterations. noopiter starts every point with gmin stepping and
* left every reference at tt unchanged.
.options klu noopiter

* ----------------------------------------------------------------------------
* Reference DAC
* ----------------------------------------------------------------------------

* Code drivers
* The DC analysis sweeps vcode over every code. In the first transient vcode
* stays at 0 and vload lifts every bit at once at 2 ns, a full-scale step to
* 127. The cold start holds code 31.
.func codebit(value, weight) {floor((value + 0.5) / weight) - 2 * floor((value + 0.5) / (2 * weight))}
.param startcode=0 fullscale=1 clockstart=70n
vcode code 0 {startcode}
vload load 0 pwl(0 0 2n 0 2.1n {fullscale})
bbit0 bit0 0 v = {vdd} * min(1, codebit(v(code), 1)  + v(load))
bbit1 bit1 0 v = {vdd} * min(1, codebit(v(code), 2)  + v(load))
bbit2 bit2 0 v = {vdd} * min(1, codebit(v(code), 4)  + v(load))
bbit3 bit3 0 v = {vdd} * min(1, codebit(v(code), 8)  + v(load))
bbit4 bit4 0 v = {vdd} * min(1, codebit(v(code), 16) + v(load))
bbit5 bit5 0 v = {vdd} * min(1, codebit(v(code), 32) + v(load))
bbit6 bit6 0 v = {vdd} * min(1, codebit(v(code), 64) + v(load))
xbuf0 bit0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_1
xbuf1 bit1 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_1
xbuf2 bit2 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_1
xbuf3 bit3 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_1
xbuf4 bit4 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_1
xbuf5 bit5 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_1
xbuf6 bit6 0 0 vdd vdd c6 sky130_fd_sc_hd__buf_1

xdac c0 c1 c2 c3 c4 c5 c6 vref vddq 0 stelpa_vrefdac

* Slicer pair as the load
* In the full-scale step the clocks start at 70 ns, after the step has
* settled, so that settling and kickback are measured apart.
vclke clkein 0 pulse(0 {vdd} {clockstart} 100p 100p 525p 1.25n)
vclko clkoin 0 pulse({vdd} 0 {clockstart} 100p 100p 525p 1.25n)
rclke clkein cke 50
rclko clkoin cko 50
vdin  dinsrc 0 1.26
rdin  dinsrc din 50
xslicer din vref cke cko tap tap de do vdd vddq 0 stelpa_slicer_pair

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
xbias iin ickrx itxdq itxckp itxckn vdd 0 stelpa_bias
* the predriver outputs into the PMOS diode of each stelpa_mux2pdrv, on a
* supply of their own so that the ladder current reads VDDQ alone
vvddqtx vddqtx 0 {vddq}
xloadtxdq  itxdq  itxdq  vddqtx vddqtx sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xloadtxckp itxckp itxckp vddqtx vddqtx sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xloadtxckn itxckn itxckn vddqtx vddqtx sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* the clock receiver output into a copy of its own diode
vmckrx ckrxload ickrx 0
xloadckrx ckrxload ckrxload vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* The slicer's tap gates sit at one level, as the tap DAC leaves them at
* code 0, from a divider on a supply of its own so that the ladder current
* reads VDDQ alone.
vvddqtap vddqtap 0 {vddq}
rtaph    vddqtap tap 4k
rtapl    tap 0 20k

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
let vrefs = 0
let supply = 0
let ohms = 0
let ckrx = 0
let ladder = 0
let settle = 0
let kick = 0
let startup = 0
let vqmove = 0
let vqmove_dc = 0
let swept = 0

* Every code
dc vcode 0 127 1
let const.swept = length(v(vref))
let const.vrefs = v(vref)
let const.supply = v(vddq)[0]
let const.ohms = (v(vddqterm)[0] - v(pad)[0]) / i(vpad)[0]
let const.ckrx = i(vmckrx)[0] * 1e6
let const.ladder = -i(vvddq)[0] * 1e6

* Full-scale step, then both slicers clocked
* Without a maximum step ngspice caps the step at the print step, so the
* 1 ns maximum lets the step grow in the settling tail while the clock
* edges and the truncation error still set it near the slicer events.
tran 20p 85n 0 1n
let final = const.vrefs[127]
let band = final - 0.0025
meas tran settle_at_s when v(vref)=band rise=last from=2n to=70n
meas tran kick_high_v max v(vref) from=75n to=85n
meas tran kick_low_v min v(vref) from=75n to=85n
let const.settle = (settle_at_s - 2.05e-9) * 1e9
let deviation = vector(2)
let deviation[0] = kick_high_v - final
let deviation[1] = final - kick_low_v
let const.kick = vecmax(deviation) * 1000

* Cold start from 0 V on every node, as the lane starts
alterparam startcode = 31
alterparam fullscale = 0
alterparam clockstart = 3e-9
reset
tran 50p 130n 0 1n uic
meas tran start_final avg v(vref) from=110n to=130n
let offset = abs(v(vref) - start_final)
meas tran start_at_s when offset=0.01 fall=last
let const.startup = start_at_s * 1e9

* VDDQ step of 50 mV at code 31, slicer clocks stopped
* The ladder holds vref at a fixed fraction of VDDQ at DC, so the settled
* move is that fraction of the step. The move 0.9 ns after the step shows
* how the decoupling divides it before the ladder can.
alterparam clockstart = 1
alterparam vqstep = 0.05
reset
tran 20p 8n 0 1n
meas tran vq_before find v(vref) at=4.9n
meas tran vq_after find v(vref) at=6n
let const.vqmove = (vq_after - vq_before) * 1000
let const.vqmove_dc = const.vrefs[31] / const.supply * 50

setplot const
let steps = vrefs[1,127] - vrefs[0,126]
let step_max = vecmax(steps) * 1000
let step_min = vecmin(steps) * 1000
let step_mid = steps[63] * 1000
let falling = steps le 0
let nonmonotonic = mean(falling) * length(falling)
let codes = vector(128)
let ideal = supply * (0.55 + 0.35 * codes / 127)
let error_max = vecmax(abs(vrefs - ideal)) * 1e6
let frac_min = vrefs[0] / supply
let frac_max = vrefs[127] / supply

echo codes_swept = $&swept
echo vref_min_frac = $&frac_min
echo vref_max_frac = $&frac_max
echo step_max_mv = $&step_max
echo step_min_mv = $&step_min
echo step_mid_mv = $&step_mid
echo nonmonotonic_steps = $&nonmonotonic
echo vref_error_uv = $&error_max
echo ladder_ua = $&ladder
echo term_ohm = $&ohms
echo bias_ckrx_ua = $&ckrx
echo settle_ns = $&settle
echo kickback_mv = $&kick
echo startup_ns = $&startup
echo vddq_step_move_mv = $&vqmove
echo vddq_step_move_dc_mv = $&vqmove_dc
.endc

.end
