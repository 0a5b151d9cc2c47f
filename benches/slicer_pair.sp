* stelpa slicer pair bench: decision time of the drawn cell
* ============================================================================
* slicer_pair.sp  Decision time of both slicers, tap at zero
* ============================================================================

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

.param tck   = 0.3n
.param tedge = 60p
.param thigh = 625p
.param tper  = 1.25n
.param dv    = 20m

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vsup   vdd  0 {vdd}
vsupq  vddq 0 {vddq}

* ----------------------------------------------------------------------------
* Clocks through kit buffers
* ----------------------------------------------------------------------------

vcke   cke_src 0 pulse(0 {vdd} {tck-tedge/2} {tedge} {tedge} {thigh-tedge} {tper})
vcko   cko_src 0 pulse({vdd} 0 {tck-tedge/2} {tedge} {tedge} {thigh-tedge} {tper})
xbufe  cke_src 0 0 vdd vdd cke sky130_fd_sc_hd__buf_4
xbufo  cko_src 0 0 vdd vdd cko sky130_fd_sc_hd__buf_4

* ----------------------------------------------------------------------------
* Data, reference and tap levels
* ----------------------------------------------------------------------------

* din steps 300 ps before each sampling edge through + - - + + -, so each
* slicer decides both ways in the measured cycles.
.param vr = {0.7*vddq}
vdin   din_src 0 pwl(0 {vr+dv} {tck+0.325n} {vr+dv} {tck+0.335n} {vr-dv}
+                    {tck+1.575n} {vr-dv} {tck+1.585n} {vr+dv}
+                    {tck+2.825n} {vr+dv} {tck+2.835n} {vr-dv})
rdin   din_src din 50

vref   vref_src 0 {vr}
rref   vref_src vref 1k

* Both tap levels at mid-supply from one node, so the tap is zero.
xrth   vdd tap 0 sky130_fd_pr__res_high_po_0p35 l=10
xrtl   tap 0   0 sky130_fd_pr__res_high_po_0p35 l=10

* ----------------------------------------------------------------------------
* Device under test and loads
* ----------------------------------------------------------------------------

xs     din vref cke cko tap tap de do vdd vddq 0 stelpa_slicer_pair
xlde   de 0 0 vdd vdd de_load sky130_fd_sc_hd__inv_2
xldo   do 0 0 vdd vdd do_load sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save v(cke) v(cko) v(xs.e_outm) v(xs.e_outp) v(xs.o_outm) v(xs.o_outp) v(de) v(do)
tran 2p 4.4n
let half = @vsup[dc] / 2

* Edges two and three of each clock, the first being the start-up cycle.
* Each search starts 100 ps before the source edge, with the outputs reset.
meas tran t_e_low  trig v(cke) val=$&half td=1.45n rise=1 targ v(xs.e_outp) val=$&half td=1.45n fall=1
meas tran t_e_high trig v(cke) val=$&half td=2.7n rise=1 targ v(xs.e_outm) val=$&half td=2.7n fall=1
meas tran t_o_high trig v(cko) val=$&half td=2.075n rise=1 targ v(xs.o_outm) val=$&half td=2.075n fall=1
meas tran t_o_low  trig v(cko) val=$&half td=3.325n rise=1 targ v(xs.o_outp) val=$&half td=3.325n fall=1

let decision = t_e_low
if t_e_high gt decision
  let decision = t_e_high
end
if t_o_high gt decision
  let decision = t_o_high
end
if t_o_low gt decision
  let decision = t_o_low
end
let decision_ps = decision * 1e12
print decision_ps
.endc

.end
