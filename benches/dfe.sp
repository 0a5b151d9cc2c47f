* stelpa dfe bench: tap strength, loop slack and decision time
* ============================================================================
* dfe.sp  DFE tap, loop slack and decision time
* ============================================================================

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* The even half-period is cut to 595 ps, the 30 ps duty error placed against
* the even-to-odd loop.
.param tck    = 0.5n
.param tedge  = 60p
.param thigh  = 595p
.param tper   = 1.25n
.param tdin   = 80p

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

vsup   vdd 0 {vdd}
vsupq  vddq 0 {vddq}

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

* din is a DC level plus three pulse trains that set the level seen at each
* sampling edge. The control section moves all four.
vdc    din_a 0 {0.7*vddq}
vpa    din_b din_a pulse(0 0 0 {tdin} {tdin} 545p 2.5n)
vpb    din_c din_b pulse(0 0 0 {tdin} {tdin} 545p 2.5n)
vpc    din_src din_c pulse(0 0 0 {tdin} {tdin} 545p 2.5n)
rdin   din_src din 50
cpad   din 0 200f

vref   vref_src 0 {0.7*vddq}
rref   vref_src vref 1k

* ----------------------------------------------------------------------------
* Tap code
* ----------------------------------------------------------------------------

* The code is static in every run, so it comes from sources through the
* 1 kohm output resistance of a register bit. Kit buffers in front of it took
* about a quarter of the run time and moved no threshold by more than one
* search step.
vt0    t0_src 0 0
vt1    t1_src 0 0
vt2    t2_src 0 0
vt3    t3_src 0 0
vt4    t4_src 0 0
rt0    t0_src t0 1k
rt1    t1_src t1 1k
rt2    t2_src t2 1k
rt3    t3_src t3 1k
rt4    t4_src t4 1k

* ----------------------------------------------------------------------------
* Devices under test
* ----------------------------------------------------------------------------

xdac   t0 t1 t2 t3 t4 taph tapl vdd vddq 0 stelpa_tapdac
xs     din vref cke cko taph tapl de do vdd vddq 0 stelpa_slicer_pair

* The odd slicer evaluates at the operating point with din at vref. Left
* balanced there, it sets both inputs of its latch, which holds all four pass
* devices of the even slicer on and shorts taph to tapl, and the pair then
* needs several nanoseconds to recover, longer than a search run. Both
* slicers therefore start from a decided state. A nodeset held only in the
* first run, because ngspice starts each later operating point from the last
* solution, and the searches then moved by up to 120 mV.
.ic v(xs.o_outm)=0 v(xs.o_outp)={vdd} v(xs.o_q)={vdd} v(xs.o_qb)=0
.ic v(xs.e_q)=0 v(xs.e_qb)={vdd}

* Deserializer inputs, 10 fF plus 20 um of wire
xlde   de 0 0 vdd vdd de_load sky130_fd_sc_hd__inv_4
xldo   do 0 0 vdd vdd do_load sky130_fd_sc_hd__inv_4
cw_de  de 0 2f
cw_do  do 0 2f

.control
set num_threads=1
* only the probed nets
save v(cke) v(cko) v(de) v(do) v(xs.e_outm) v(xs.e_outp) v(xs.e_q) v(xs.e_qb)

* Vectors live in the const plot so that they survive every analysis.
let vs          = @vsup[dc]
let vr          = @vref[dc]
let half        = vs / 2
let qhigh       = 0.9 * vs
let qlow        = 0.1 * vs
let tsample     = 0
let tread       = 0
let tstop       = 0
let tper        = 1.25e-9
let tdin        = 80e-12
let force       = 0.4
let thr         = vector(12)
let lo_found    = vector(12)
let hi_found    = vector(12)
let lo_start    = 0
let hi_start    = 0
let steps       = 0
let bad         = 0
let bad_range   = 0
let bad_decide  = 0
let bad_loop    = 0
let c           = 0
let k           = 0
let n           = 0
let lo          = 0
let hi          = 0
let mid         = 0
let vin         = 0
let vt          = 0
let tdf         = 0
let tdf2        = 0
let amp         = 0
let slicer      = 0
let code        = 0
let forced      = 0
let own         = 0
let parity      = 0
let te          = 0
let to          = 0
let tq          = 0
let tqb         = 0
let tde         = 0
let settled     = 0
let slack_low   = 1
let decide_fast = 1
let errors      = 0
let margin      = 0
let decide_slow = 0
let ampa        = 0
let ampb        = 0
let ampc        = 0
let tdf3        = 0
let tap_low     = 0
let tcheck      = 0
let span        = 0
let base        = 0
let level0      = 0
let level1      = 0
let level2      = 0
let level3      = 0
let level4      = 0
let tap_train   = 0
let tap_high    = 0
let shift       = vector(4)

* the tap code that training writes
let train_code  = 14

* search table
compose cfg_slicer values 0 0 0 0 1 1 1 1 0 0 1 1
compose cfg_code   values 0 0 31 31 0 0 31 31 0 0 0 0
compose cfg_force  values 1 0 1 0 1 0 1 0 1 0 1 0
compose cfg_base   values 0 0 0 1 0 0 4 5 0 1 4 5
let cfg_code[8]  = train_code
let cfg_code[9]  = train_code
let cfg_code[10] = train_code
let cfg_code[11] = train_code

* ----------------------------------------------------------------------------
* Sampling instant
* ----------------------------------------------------------------------------

* The clock buffers add over 100 ps, so the data windows are placed from the
* measured cke edge and not from the source.
tran 5p 1.5n
meas tran tfirst when v(cke)=$&half rise=1
let tsample = tfirst
if tsample lt 0.5e-9
  let bad = bad + 1
end

* ----------------------------------------------------------------------------
* Threshold searches
* ----------------------------------------------------------------------------

* Twelve searches over slicer (0 even, 1 odd), code (0, 31 or the training
* code) and the level forced on the other slicer (1 or 0), which steers the
* tap. Code 0 searches 62.5 mV either side of vref in seven halvings. At the
* other codes the tap moves the threshold away from its code 0 value, which
* bounds one side of a range of 500 mV searched in nine halvings. Both
* resolve 0.98 mV, well inside the 100 mV tap row, the 72 to 98 mV window and
* the 10 mV decision margin. A threshold in
* the end step of its range lies outside it and voids the figures.
while c lt 12
  let slicer = cfg_slicer[c]
  let code   = cfg_code[c]
  let forced = cfg_force[c]
  let base   = cfg_base[c]

  let level0 = vs * (floor(code / 1) - 2 * floor(code / 2))
  let level1 = vs * (floor(code / 2) - 2 * floor(code / 4))
  let level2 = vs * (floor(code / 4) - 2 * floor(code / 8))
  let level3 = vs * (floor(code / 8) - 2 * floor(code / 16))
  let level4 = vs * (floor(code / 16) - 2 * floor(code / 32))
  alter vt0 dc = $&level0
  alter vt1 dc = $&level1
  alter vt2 dc = $&level2
  alter vt3 dc = $&level3
  alter vt4 dc = $&level4

  * forcing windows sit on the other slicer's edges, one pulse from each
  * source in the run, so that the two never add
  let tdf = tsample + 300e-12 - tdin / 2 - slicer * 625e-12
  let tdf2 = tdf + tper
  let amp  = force * (2 * forced - 1)
  alter @vpa[pulse] = [ 0 $&amp $&tdf  80p 80p 545p 10n ]
  alter @vpb[pulse] = [ 0 $&amp $&tdf2 80p 80p 545p 10n ]

  if code gt 0
    let span = 0.5
    let steps = 9
    if forced gt 0
      let lo_start = lo_found[base]
      let hi_start = lo_start + span
    else
      let hi_start = hi_found[base]
      let lo_start = hi_start - span
    end
  else
    let lo_start = -0.0625
    let hi_start = 0.0625
    let steps = 7
  end
  let lo = lo_start
  let hi = hi_start

  * Every trial is a run of its own from the operating point, because vref
  * (1 kohm, 1.25 pF) remembers the kicks of earlier edges, and several
  * trials in one run moved the thresholds by up to 2.2 mV. The trial is
  * the searched slicer's second edge. Its latch is read 200 ps after the
  * StrongARM resets, and the other latch just before its own next edge,
  * while it still holds the decision that steered the tap. The 5 ps step
  * limit keeps the thresholds within one step of a 2 ps run, where 10 ps
  * moved them by up to 4.4 mV.
  let tread  = tsample + tper + slicer * 595e-12 + 800e-12
  let tcheck = tsample + tper + 545e-12 + slicer * 655e-12
  let tstop  = tread + 20e-12
  let k = 0
  while k lt steps
    let mid = (lo + hi) / 2
    let vin = vr + mid
    alter vdc dc = $&vin
    tran 5p $&tstop
    if slicer gt 0
      meas tran dnow_odd  find v(do) at=$&tread
      meas tran dnow_even find v(de) at=$&tcheck
      let own   = dnow_odd
      let other = dnow_even
    else
      meas tran dnow_even find v(de) at=$&tread
      meas tran dnow_odd  find v(do) at=$&tcheck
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
  if (lo eq lo_start) or (hi eq hi_start)
    let bad_range = bad_range + 1
  end
  let lo_found[c] = lo
  let hi_found[c] = hi
  let thr[c] = (lo + hi) / 2
  let c = c + 1
end

* ----------------------------------------------------------------------------
* Tap strength
* ----------------------------------------------------------------------------

let tap_low = thr[2] - thr[0]
if thr[1] - thr[3] lt tap_low
  let tap_low = thr[1] - thr[3]
end
if thr[6] - thr[4] lt tap_low
  let tap_low = thr[6] - thr[4]
end
if thr[5] - thr[7] lt tap_low
  let tap_low = thr[5] - thr[7]
end

* At the training code the tap of a slicer is half the distance between its
* thresholds after a forced 1 and a forced 0. The input pair's gm grows with
* din, so the falling polarity is the stronger one, and the centre of the two
* thresholds moves by some 20 mV, which the reference training takes up.
let shift[0] = (thr[8] - thr[9]) / 2
let shift[1] = (thr[10] - thr[11]) / 2
let shift[2] = (thr[8] + thr[9]) / 2
let shift[3] = (thr[10] + thr[11]) / 2
let tap_train = shift[0]
let tap_high  = shift[1]
if shift[1] lt shift[0]
  let tap_train = shift[1]
  let tap_high  = shift[0]
end

* ----------------------------------------------------------------------------
* Decision time at code 31
* ----------------------------------------------------------------------------

* The even slicer repeats the context of two of its searches with din held
* 10 mV beyond the threshold found there. Its latch then never moves, so the
* time is taken to the falling StrongARM output, and the loop run adds the
* latch and the tap.
let c = 2
while c lt 4
  let forced = cfg_force[c]
  let amp  = force * (2 * forced - 1)
  let tdf  = tsample + 300e-12 - tdin / 2
  let tdf2 = tdf + tper
  alter @vpa[pulse] = [ 0 $&amp $&tdf  80p 80p 545p 10n ]
  alter @vpb[pulse] = [ 0 $&amp $&tdf2 80p 80p 545p 10n ]
  let vin = vr + thr[c] + 0.010 * (2 * forced - 1)
  alter vdc dc = $&vin
  tran 5p 3.8n
  let k = 1
  while k lt 3
    let n = k + 1
    let te  = -1
    let tde = -1
    meas tran te when v(cke)=$&half rise=$&n
    if forced gt 0
      meas tran tde when v(xs.e_outm)=$&half fall=1 td=$&te
    else
      meas tran tde when v(xs.e_outp)=$&half fall=1 td=$&te
    end
    if (te lt 0) or (tde lt te) or (tde gt te + 595e-12)
      let bad_decide = bad_decide + 1
    end
    if tde - te gt decide_slow
      let decide_slow = tde - te
    end
    let k = k + 1
  end
  let c = c + 1
end

* ----------------------------------------------------------------------------
* Loop run at code 31
* ----------------------------------------------------------------------------

* Even inputs alternate beyond the threshold set by the odd decision that
* should precede them. The threshold also moves with the inputs of the last
* few UI, so the margin is 50 mV plus twice the code 0 split, and the slack
* is cut afterwards by the extra StrongARM time at 10 mV. The odd input sits
* between its two thresholds, so the odd slicer is right only when the even
* tap has landed in time.
alter vt0 dc = $&vs
alter vt1 dc = $&vs
alter vt2 dc = $&vs
alter vt3 dc = $&vs
alter vt4 dc = $&vs
let margin = 0.050 + 2 * abs(thr[1] - thr[0])
let vin  = vr + (thr[6] + thr[7]) / 2
let ampa = thr[2] + margin - (thr[6] + thr[7]) / 2
let ampb = thr[3] - margin - (thr[6] + thr[7]) / 2
let tdf  = tsample - 325e-12 - tdin / 2
let tdf2 = tdf + tper
alter vdc dc = $&vin
alter @vpa[pulse] = [ 0 $&ampa $&tdf  80p 80p 545p 2.5n ]
alter @vpb[pulse] = [ 0 $&ampb $&tdf2 80p 80p 545p 2.5n ]
tran 5p 14.5n

* Even decision k is 1 for even k and the odd decision that follows is 0.
let k = 4
let parity = 0
while k lt 11
  let n = k + 1
  let te = -1
  let to = -1
  meas tran te when v(cke)=$&half rise=$&n
  meas tran to when v(cko)=$&half rise=$&n

  let tq  = -1
  let tqb = -1
  let tde = -1
  if parity lt 0.5
    meas tran tq  when v(xs.e_q)=$&qhigh  rise=1 td=$&te
    meas tran tqb when v(xs.e_qb)=$&qlow  fall=1 td=$&te
  else
    meas tran tq  when v(xs.e_q)=$&qlow   fall=1 td=$&te
    meas tran tqb when v(xs.e_qb)=$&qhigh rise=1 td=$&te
  end
  if parity lt 0.5
    meas tran tde when v(xs.e_outm)=$&half fall=1 td=$&te
  else
    meas tran tde when v(xs.e_outp)=$&half fall=1 td=$&te
  end
  if (te lt 0) or (to lt te) or (tq lt te) or (tqb lt te) or (tde lt te)
    let bad_loop = bad_loop + 1
  end

  let settled = tq
  if tqb gt settled
    let settled = tqb
  end
  if to - settled lt slack_low
    let slack_low = to - settled
  end
  if tde - te lt decide_fast
    let decide_fast = tde - te
  end

  let tcheck = te + tper - 20e-12
  meas tran dodd  find v(do) at=$&tcheck
  meas tran deven find v(de) at=$&tcheck
  if (deven gt half) eq (parity gt 0.5)
    let errors = errors + 1
  end
  if (dodd gt half) ne (parity gt 0.5)
    let errors = errors + 1
  end
  let parity = 1 - parity
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

* The loop slack at 10 mV needs the decision run. Without it only the slack
* at the wide loop margin is printed, under its own name.
if bad_range gt 0
  echo dfe bench: $&bad_range thresholds outside their search range
  let bad = bad + bad_range
end
if bad gt 0
  echo dfe bench: $&bad forcing or range checks failed, no figures
else
  let tap_mv = tap_low * 1000
  let tap_train_mv = tap_train * 1000
  let tap_train_high_mv = tap_high * 1000
  let train_centre_even_mv = shift[2] * 1000
  let train_centre_odd_mv  = shift[3] * 1000
  print tap_mv tap_train_mv tap_train_high_mv train_centre_even_mv train_centre_odd_mv
  if bad_loop gt 0
    echo dfe bench: $&bad_loop loop measurements failed, no loop figures
  else
    let loop_errors = errors
    let loop_slack_wide_ps = slack_low * 1e12
    let strongarm_wide_ps  = decide_fast * 1e12
    print loop_errors loop_slack_wide_ps strongarm_wide_ps
    if bad_decide gt 0
      echo dfe bench: $&bad_decide decision measurements failed, no decision_ps
    else
      let decision_ps   = decide_slow * 1e12
      let loop_slack_ps = (slack_low - decide_slow + decide_fast) * 1e12
      print decision_ps loop_slack_ps
    end
  end
end
.endc

.end
