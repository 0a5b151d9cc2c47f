* stelpa slicer bench: input offset of both slicers at tap code 0
* ============================================================================
* slicer.sp  Slicer input offset at tap code 0
* ============================================================================

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* The first cke edge comes 0.2 ns after the operating point, which is all
* the lead-in that the data staircase needs.
.param tck    = 0.2n
.param tedge  = 60p
.param thigh  = 625p
.param tper   = 1.25n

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

* din holds one level for each slicer edge. The control section writes the
* whole staircase before every transient.
vdin   din_src 0 pwl(0 {0.7*vddq} 1n {0.7*vddq})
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

xdac   t0 t1 t2 t3 t4 taph tapl vdd vddq 0 stelpa_tapdac
xs     din vref cke cko taph tapl de do vdd vddq 0 stelpa_slicer_pair

* Deserializer inputs, 10 fF plus 20 um of wire
xlde   de 0 0 vdd vdd de_load sky130_fd_sc_hd__inv_4
xldo   do 0 0 vdd vdd do_load sky130_fd_sc_hd__inv_4
cw_de  de 0 2f
cw_do  do 0 2f

.control
set num_threads=1

* At the project's reltol of 1e-3 the thresholds scatter by 1 to 2 mV with
* the time step and the netlist order. At 1e-4 a 20 ps step keeps them
* within about 0.5 mV of a 2 ps step (1 mV at worst), in fewer iterations
* than a 7 ps step takes at 1e-3.
option reltol=1e-4

* Vectors live in the const plot so that they survive every analysis.
let vs          = @vsup[dc]
let vr          = @vref[dc]
let half        = vs / 2
let tedge       = 625e-12
let force       = 0.3
let tstep       = 20e-12

* A threshold beyond the range voids the run, which the 40 mV limit would
* fail in any case.
let range       = 0.064
let steps       = 8
let nedge       = 12
let tsample     = 0
let tstop       = 0
let tread       = 0
let tstate      = 0
let bad         = 0
let c           = 0
let i           = 0
let k           = 0
let code        = 0
let level       = 0
let slicer      = 0
let worst       = 0
let edge_level  = vector(12)
let staircase   = vector(46)
let lo          = vector(4) * 0 - range
let hi          = vector(4) * 0 + range
let mid         = vector(4) * 0
let thr         = vector(4) * 0
let trial_edge  = vector(4) * 0 - 1
let owner       = vector(12) * 0 - 1
let bracket     = 2 * range / 2^steps

* search table
compose cfg_slicer values 0 0 1 1
compose cfg_force  values 1 0 1 0

* edge plan
* One entry per slicer edge, even and odd in turn from the first cke edge:
* 0 and 1 force the decision, 2 to 5 carry a trial of search 0 to 3. Each
* trial follows a forced decision of the other slicer and, one period
* earlier, a forced decision of its own slicer, opposite to the other one,
* so that no trial depends on the outcome of another. A forced level lies
* force above or below the level of the trial that it precedes, because
* the size of the swing before a trial moves its threshold.
compose plan values 0 1 2 0 1 4 1 0 3 1 0 5

* A trial out of place in the plan voids the run.
let i = 0
while i lt nedge
  let code = plan[i]
  if code ge 2
    let c = code - 2
    if (trial_edge[c] ge 0) or (i lt 2)
      let bad = bad + 1
    else
      let trial_edge[c] = i
      let owner[i]      = c
      let owner[i - 1]  = c
      let owner[i - 2]  = c
      if (i - 2 * floor(i / 2)) ne cfg_slicer[c]
        let bad = bad + 1
      end
      if (plan[i - 1] ne cfg_force[c]) or (plan[i - 2] ne 1 - cfg_force[c])
        let bad = bad + 1
      end
    end
  end
  let i = i + 1
end
let c = 0
while c lt 4
  if trial_edge[c] lt 0
    let bad = bad + 1
  end
  let c = c + 1
end
let i = 0
while i lt nedge
  if owner[i] lt 0
    let bad = bad + 1
  end
  let i = i + 1
end

* ----------------------------------------------------------------------------
* Sampling instant
* ----------------------------------------------------------------------------

* The clock buffers add over 100 ps, so the data windows are placed from the
* measured cke edge and not from the source.
tran $&tstep 0.8n
meas tran tfirst when v(cke)=$&half rise=1
let tsample = tfirst
if tsample lt 170e-12
  let bad = bad + 1
end

* Edge i falls at tsample + i * tedge. A trial is read 300 ps after its
* slicer has gone back into reset.
let tstop = tsample + nedge * tedge + 310e-12

* ----------------------------------------------------------------------------
* Threshold searches
* ----------------------------------------------------------------------------

* The four searches halve their ranges side by side, one trial each per
* transient. Eight halvings of 128 mV leave 0.5 mV, fine enough for the
* 3 mV residual tap.
let k = 0
while (k lt steps) and (bad eq 0)
  let mid = (lo + hi) / 2

  * staircase
  * Each level holds from 260 ps after the edge before to 260 ps after its
  * own edge, with 80 ps ramps, so din has settled 285 ps ahead of every
  * edge. The first one holds from the operating point on.
  let i = 0
  while i lt nedge
    let code  = plan[i]
    let level = vr + mid[owner[i]]
    if code lt 2
      let level = level + force * (2 * code - 1)
    end
    let edge_level[i] = level
    if i eq 0
      let staircase[0] = 0
      let staircase[1] = level
    else
      let staircase[4 * i - 2] = tsample + (i - 1) * tedge + 260e-12
      let staircase[4 * i - 1] = edge_level[i - 1]
      let staircase[4 * i]     = tsample + (i - 1) * tedge + 340e-12
      let staircase[4 * i + 1] = level
    end
    let i = i + 1
  end
  alter @vdin[pwl] = staircase
  tran $&tstep $&tstop

  * decisions
  let c = 0
  while c lt 4
    let i      = trial_edge[c]
    let slicer = cfg_slicer[c]
    let tstate = tsample + i * tedge - 20e-12
    let tread  = tsample + (i + 1) * tedge + 300e-12
    if slicer gt 0
      meas tran dprior find v(do) at=$&tstate
      meas tran dother find v(de) at=$&tstate
      meas tran down   find v(do) at=$&tread
    else
      meas tran dprior find v(de) at=$&tstate
      meas tran dother find v(do) at=$&tstate
      meas tran down   find v(de) at=$&tread
    end
    if (dother gt half) ne (plan[i - 1] gt 0)
      let bad = bad + 1
    end
    if (dprior gt half) ne (plan[i - 2] gt 0)
      let bad = bad + 1
    end
    if down gt half
      let hi[c] = mid[c]
    else
      let lo[c] = mid[c]
    end
    let c = c + 1
  end
  let k = k + 1
end

* a threshold on the search limit is out of range, not measured
let c = 0
while c lt 4
  if (hi[c] lt 1.5 * bracket - range) or (lo[c] gt range - 1.5 * bracket)
    let bad = bad + 1
  end
  let thr[c] = (lo[c] + hi[c]) / 2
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
  let residual_mv    = abs(thr[0] - thr[1]) * 1000
  if abs(thr[2] - thr[3]) * 1000 gt residual_mv
    let residual_mv  = abs(thr[2] - thr[3]) * 1000
  end
  print offset_even_mv offset_odd_mv offset_mv residual_mv
end
.endc

.end
