* stelpa slicer bench: input offset of both slicers at tap code 0
* ============================================================================
* slicer.sp  Slicer input offset at tap code 0
* ============================================================================

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

.param tck    = 0.5n
.param tedge  = 60p
.param thigh  = 625p
.param tper   = 1.25n
.param tdin   = 80p

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

vsup   vdd 0 {vdd}
ibias  ibias 0 50u

* ----------------------------------------------------------------------------
* Slicer clocks through kit buffers
* ----------------------------------------------------------------------------

vcke   cke_src 0 pulse(0 {vdd} {tck-tedge/2} {tedge} {tedge} {thigh-tedge} {tper})
vcko   cko_src 0 pulse({vdd} 0 {tck-tedge/2} {tedge} {tedge} {thigh-tedge} {tper})
xbufe  cke_src 0 0 vdd vdd cke sky130_fd_sc_hd__buf_4
xbufo  cko_src 0 0 vdd vdd cko sky130_fd_sc_hd__buf_4

* Deserializer clock pins on the same nets
xcle   cke 0 0 vdd vdd cke_load sky130_fd_sc_hd__inv_2
xclo   cko 0 0 vdd vdd cko_load sky130_fd_sc_hd__inv_2
cw_cke cke 0 5f
cw_cko cko 0 5f

* ----------------------------------------------------------------------------
* Data and reference
* ----------------------------------------------------------------------------

* din is a DC level plus two pulse trains that set the level seen at every
* other sampling edge. The control section moves all three.
vdc    din_a 0 {0.7*vddq}
vpa    din_b din_a pulse(0 0 0 {tdin} {tdin} 545p 2.5n)
vpb    din_src din_b pulse(0 0 0 {tdin} {tdin} 545p 2.5n)
rdin   din_src din 50
cpad   din 0 200f

vref   vref_src 0 {0.7*vddq}
rref   vref_src vref 1k

* ----------------------------------------------------------------------------
* Tap code from register drivers
* ----------------------------------------------------------------------------

vt0    t0_src 0 0
vt1    t1_src 0 0
vt2    t2_src 0 0
vt3    t3_src 0 0
vt4    t4_src 0 0
xbt0   t0_src 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_1
xbt1   t1_src 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_1
xbt2   t2_src 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_1
xbt3   t3_src 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_1
xbt4   t4_src 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Devices under test
* ----------------------------------------------------------------------------

xdac   t0 t1 t2 t3 t4 ibias itap vdd 0 stelpa_tapdac
xs     din vref cke cko itap de do vdd 0 stelpa_slicer_pair

* Deserializer inputs, 10 fF plus 20 um of wire
xlde   de 0 0 vdd vdd de_load sky130_fd_sc_hd__inv_4
xldo   do 0 0 vdd vdd do_load sky130_fd_sc_hd__inv_4
cw_de  de 0 2f
cw_do  do 0 2f

.control
set num_threads=1

* Vectors live in the const plot so that they survive every analysis.
let vs          = @vsup[dc]
let vr          = @vref[dc]
let half        = vs / 2
let tsample     = 0
let tread       = 0
let tper        = 1.25e-9
let tdin        = 80e-12
let force       = 0.3
let thr         = vector(4)
let bad         = 0
let c           = 0
let k           = 0
let lo          = 0
let hi          = 0
let mid         = 0
let vin         = 0
let tdf         = 0
let tdf2        = 0
let amp         = 0
let slicer      = 0
let forced      = 0
let own         = 0
let other       = 0
let worst       = 0

* search table
compose cfg_slicer values 0 0 1 1
compose cfg_force  values 1 0 1 0

* ----------------------------------------------------------------------------
* Sampling instant
* ----------------------------------------------------------------------------

* The clock buffers add over 100 ps, so the data windows are placed from the
* measured cke edge and not from the source.
tran 2p 1.5n
meas tran tfirst when v(cke)=$&half rise=1
let tsample = tfirst
if tsample lt 0.5e-9
  let bad = bad + 1
end

* ----------------------------------------------------------------------------
* Threshold searches
* ----------------------------------------------------------------------------

* Four searches: slicer (0 even, 1 odd) with the other slicer's last
* decision forced to 1 and to 0. Ten halvings of 240 mV give 0.23 mV.
while c lt 4
  let slicer = cfg_slicer[c]
  let forced = cfg_force[c]

  * forcing windows sit on the other slicer's edges
  let tdf  = tsample + 300e-12 - tdin / 2 - slicer * 625e-12
  let tdf2 = tdf + tper
  let amp  = force * (2 * forced - 1)
  alter @vpa[pulse] = [ 0 $&amp $&tdf  80p 80p 545p 1.25n ]
  alter @vpb[pulse] = [ 0 $&amp $&tdf2 80p 80p 545p 1.25n ]

  let lo = -0.12
  let hi = 0.12
  let k  = 0
  while k lt 10
    let mid = (lo + hi) / 2
    let vin = vr + mid
    alter vdc dc = $&vin
    tran 2p 3.8n
    let tread = tsample + 2 * tper - 50e-12 + slicer * 595e-12
    meas tran dnow_even find v(de) at=$&tread
    meas tran dnow_odd  find v(do) at=$&tread
    if slicer gt 0
      let own   = dnow_odd
      let other = dnow_even
    else
      let own   = dnow_even
      let other = dnow_odd
    end
    if (other gt half) ne (forced gt 0)
      let bad = bad + 1
    end
    if own gt half
      let hi = mid
    else
      let lo = mid
    end
    let k = k + 1
  end

  * a threshold on the search limit is out of range, not measured
  if (hi lt -0.1195) or (lo gt 0.1195)
    let bad = bad + 1
  end
  let thr[c] = (lo + hi) / 2
  let c = c + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let c = 0
while c lt 4
  if abs(thr[c]) gt worst
    let worst = abs(thr[c])
  end
  let c = c + 1
end

if bad gt 0
  echo slicer bench: $&bad forcing or range checks failed, no figures
else
  let offset_even_mv = (thr[0] + thr[1]) / 2 * 1000
  let offset_odd_mv  = (thr[2] + thr[3]) / 2 * 1000
  let offset_mv      = worst * 1000
  print offset_even_mv offset_odd_mv offset_mv
end
.endc

.end
