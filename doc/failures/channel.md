# Channel model failures

Each figure in these notes comes from the project's channel model (the RLGC ladder written by the channel generator) as computed by the generator or simulated by ngspice on the channel bench while the model was built, not from a measured board. The sign-off figures are those of the README's results table, with their run.

## 1. Lumped package with skin loss

The first package was a lumped 1 nH and 0.4 pF section per end, with its 0.5 dB of loss in the skin-effect branches. The branches need about 5.9 ohm at 800 MHz, and their own reactance at that frequency is larger than 1 nH, so the main inductor came out negative.
The package is now a 50 ohm, 40 ps lossy line in seven sections. Its 2 nH leaves room for the reactance of the skin branches.

## 2. Dielectric loss in the package

The package then took the same conductor and dielectric split as the board. A loss tangent of 0.43 was needed in so short a line, and the plain capacitor that is held at 800 MHz went negative. ngspice stopped with "timestep too small" at 0.13 ns.
The package loss is now all conductor loss. The ladder refuses any set of values that leaves a negative inductor or capacitor.

## 3. Even-odd spread too small

With half of the board loss in the conductor, the bench measured an even-odd spread of 44.5 ps against the 71.6 ps that the coupled-microstrip formulas give. The skin resistance loads the low-impedance odd mode harder, so its far-end edge is slower and the 50% crossings move together.
Most of the board loss is now dielectric loss (conductor share 0.15), and the bench measures 69.9 ps. FR4 loss at these widths is mostly dielectric, so the split is also the more realistic one.

## 4. Pad cell in the transient runs

The glitch and pulse runs first used the stelpa_pad cell at both ends of every line. A pad held at VDDQ (the idle high level) stops the transient at about 0.1 ns with "timestep too small" on the VDDQ source, also with one pad and no channel. A pad at 1.2 V or 0.72 V runs normally.
These two runs now load each pad node with a plain capacitor of the pad_cap_ff that the same bench measures. The pad cell itself is still measured in the small-signal run.

## 5. Vector fit not taken for the lane

The vector fit of the channel with its delay in T lines was meant to cut the transistor lane's run time. Before it was built, the ladder's own share was measured. The two channel subcircuits alone, driven from 40 ohm sources and terminated by 60 ohm, took 1.3 ms a Newton iteration in ngspice (25 ns at a 10 ps maximum step, 6,641 iterations in 8.9 s). The whole tt lane (schematic) took 18.8 ms an iteration with KLU and 54.5 ms with the default solver over the same 25 ns. A fit could therefore save at most about 7% of the lane, and it would bring back the T line behind the POD driver, which collapsed the time step in the lane's first pre-simulation (see the lane notes, section 1). The lane keeps the ladder, and the fit is not built.

## 6. Far coupling of the pair-wise Maxwell matrix

The Maxwell matrix was first assembled from isolated pair solutions (Kirschning and Jansen) at each spacing out to two lines. Inner lines did not shield the pairs across them, and the inductance matrix, which is the inverse of the air capacitance matrix, carried the error to every line. On the 16-line bus of the link model, far-end crosstalk two lines away came out almost equal to that of the adjacent line (section 4 of the link model notes).
The matrices now come from a quasi-static field solution of N zero-thickness strips on the grounded slab with air above. It is a method of moments with 40 cosine-spaced pulse charges a strip and the image series of a line charge on the slab surface, solved once with the dielectric and once in air. The lane's three lines, the bus of 16 DQ and the clock line all come from it. A single strip gives a Z0 of 51.45 ohm and an eps_eff of 3.255 (Hammerstad and Jensen give 51.43 ohm and 3.255). The pair gives even and odd Z0 of 62.34 and 36.21 ohm with eps_eff of 3.485 and 2.843 (Kirschning and Jansen give 62.52, 36.12, 3.479 and 2.844). Every entry of L and C lies within 0.25% of a 320-segment solution.

The entries seen from DQ 5 of the 16-line bus are listed below. The capacitances are the magnitudes of the negative Maxwell entries.

| Lines away | Mutual L, pair-wise (nH/m) | Mutual L, field (nH/m) | Mutual C, pair-wise (pF/m) | Mutual C, field (pF/m) |
|---|---|---|---|---|
| 0 (self) | 293.1 | 281.0 | 138.4 | 138.2 |
| 1 | 100.7 | 83.9 | 28.11 | 27.30 |
| 2 | 50.6 | 31.4 | 2.42 | 0.81 |
| 3 | 22.5 | 14.1 | 0 | 0.33 |

On the lane's three lines the field solution gives 88.5 and 34.4 nH/m to the adjacent line and two lines away (95.8 and 48.9 pair-wise), and 27.50 and 0.97 pF/m (28.11 and 2.42 pair-wise).

The far-end crosstalk peaks into DQ 5 are given in the next table, in mV per volt of source step at the far pad. They come from the link model's step responses of the 16-line bus with the development set (ideal 40 ohm sources, 225 ps edges, 60 ohm termination, 210 fF pads). The neighbours on either side agree within 0.1 mV.

| Aggressor | Lines away | Pair-wise (mV/V) | Field (mV/V) |
|---|---|---|---|
| DQ 4, DQ 6 | 1 | -32.4 | -24.5 |
| DQ 3, DQ 7 | 2 | -29.8 | -17.8 |
| DQ 2, DQ 8 | 3 | -13.8 | -8.4 |
| DQ 1, DQ 9 | 4 | -6.1 | -4.3 |

Far-end crosstalk two lines away stays comparable to that of the adjacent line in the field solution, at 73% of it against 92% pair-wise. The line between shields the capacitive coupling almost fully, but the inductive coupling through the ground plane falls slowly with distance, so the far neighbours' crosstalk is nearly all inductive. The two lines two spacings away together give 36 mV/V against 49 mV/V from the two adjacent lines. The concern of the link model notes therefore holds in kind, with a smaller share from the far lines.

The field solution closes the channel bench's modal spread row. The tt run (build/work/field/tt, channel model with the schematic pad and termination) measured 57.19 ps against the 66 to 72 ps of the specification, where the pair-wise matrix gave 70.16 ps. Loss (6.2 dB) and the FFT check (0.053%) still hold. The cases below were computed by the channel model with the bench's 40 ps ramps and 50 ohm ports at the same 25% crossing, and the full case matches the bench within 0.03 ps.

| Case | Pair-wise (ps) | Field (ps) |
|---|---|---|
| two lines, board without loss | 72.4 | 73.3 |
| three lines, lossy board, package without loss | 79.8 | 67.4 |
| three lines, lossy board and lossy package (bench) | 70.2 | 57.2 |

The row was met only because the pair-wise matrix overstated the spread of the three lines by about 13 ps. In both cases the package's conductor loss takes about 10 ps from the spread at the 25% crossing. The strips are solved at zero thickness, although the 35 um copper is more than a third of the 90 um gap. The row is open until the channel, the package loss or the way the bench measures the spread is revisited.

## 7. Strip thickness in the field solution

The field solution now takes the walls and the top of each strip as further charge segments: 40 cosine-spaced pulse charges on the bottom, 40 on the top and 4 on each wall. All of them lie in air, so the Green's function is that of a line charge in air above the grounded slab, with a first image of weight (eps_r - 1)/(eps_r + 1) below the slab surface and then the image series of the ground plane. At zero thickness it reduces to the solution of section 6, and the generated channel is unchanged apart from its file name. With 35 um copper every entry of L and C lies within 0.15% of a solution with four times as many segments.

The known answers of the thick solution are given in the next table. The formula for the single strip is that of Hammerstad and Jensen with their thickness correction ("Accurate models for microstrip computer-aided design", IEEE MTT-S Symposium 1980).

| Case (35 um copper) | Field solution | Formula | Difference |
|---|---|---|---|
| single strip, Z0 | 49.88 ohm | 49.87 ohm | +0.02% |
| single strip, eps_eff | 3.179 | 3.176 | +0.12% |
| pair 20 heights apart, even and odd Z0 | 49.97, 49.79 ohm | 49.87 ohm (single strip) | +0.2%, -0.15% |
| pair 20 heights apart, even and odd eps_eff | 3.187, 3.172 | 3.176 (single strip) | +0.4%, -0.1% |

The pair at the board spacing was held against Jansen's thickness correction ("High-speed computation of single and coupled microstrip parameters including dispersion, high-order modes, loss and finite strip thickness", IEEE MTT-26, 1978) applied to the Kirschning and Jansen formulas, in the form with the single-strip widening, the odd-mode widening t h/(eps_r s) and the thickness term of the filling factors. It does not agree within 1%, as the next table shows.

| Pair, 35 um copper | Zero thickness (field) | Field solution | Jansen's correction | Difference |
|---|---|---|---|---|
| even Z0 (ohm) | 62.34 | 61.21 | 63.06 | -2.9% |
| even eps_eff | 3.485 | 3.436 | 3.466 | -0.9% |
| odd Z0 (ohm) | 36.21 | 32.72 | 35.58 | -8.1% |
| odd eps_eff | 2.843 | 2.603 | 2.880 | -9.6% |

The correction lowers the odd-mode filling factor, which raises the odd eps_eff above its zero-thickness value, while the field solution lowers it by 8.4%. The solution's gain was therefore checked against the facing walls instead. The odd mode's air capacitance rises by 8.55 pF/m, 1.24 times the parallel-plate capacitance 2 eps0 t/s (6.89 pF/m) of the walls across the 90 um gap, and the even mode's by 0.74 pF/m. At 5 um copper the correction and the solution agree within 0.8% on the even mode and within 1.9% on the odd mode.

The thickness changes the lane's three lines as listed below (per metre, middle line).

| Entry | Zero thickness | 35 um copper |
|---|---|---|
| self L (nH/m) | 283.4 | 260.3 |
| mutual L, adjacent and two lines away (nH/m) | 88.5, 34.4 | 95.1, 40.5 |
| self C (pF/m) | 138.1 | 146.1 |
| mutual C, adjacent and two lines away (pF/m) | 27.50, 0.97 | 31.47, 1.01 |
| lossless modal delays of the three lines (ps) | 762.5, 694.4, 665.3 | 758.5, 672.2, 631.4 |
| lossless pair, even less odd delay (ps) | 72.4 | 96.1 |

The channel bench gave the figures below at tt (schematic pads and termination) with the bench of section 8. The zero-thickness run is build/work/channel2/pair_t0 and the 35 um run is build/work/channel2/pair_t35.

| Figure | Zero thickness | 35 um copper |
|---|---|---|
| modal spread, board pair (ps) | 70.52 | 91.24 |
| spread of the lane's three lines with packages (ps) | 57.19 | 73.72 |
| loss at 800 MHz (dB) | 6.2 | 6.2 |
| far-end crosstalk at 800 MHz (dB) | -20.9 | -18.55 |
| glitch peak (mV) | 60.75 | 76.75 |
| main cursor, first post-cursor (mV) | 740.7, 148.4 | 732.0, 146.7 |
| pulse against FFT of S21 (%) | 0.053 | 0.050 |

With the copper in the solution the odd mode is faster by the air between the walls, and the spread of the pair rises to 91 ps against the 66 to 72 ps of the specification, which is the value of the zero-thickness formulas for the same width and gap (pair_spread_ps, 71.59 ps). The specification and the plan give the width, the gap, the length and FR4, but no copper thickness, substrate height or permittivity, and the 35 um is the value that the ladder's DC resistance assumes. The lane's channel is therefore still solved at zero thickness (SOLVED_THICK_M), and the row is met only on that assumption. With the 35 um copper the row is missed by 19 ps and the glitch into the victim rises by 16 mV.

## 8. Modal spread against its definition

The specification's figure is the difference in arrival of the even and odd modes of one coupled pair, of the given width and gap, over 120 mm of board. The bench measured something else. It drove two of the lane's three lines, so the terminated third line took part in both excitations, and both ends of the lines lay behind the 40 ps packages, whose conductor loss takes about 10 ps from the spread (section 6).

The bench now drives the even and odd steps on a pair of the board alone. The pair is the board's field solution for two lines over 120 mm, with the loss elements of the lane's board per line, and it is written by the channel generator as its own subcircuit for the bench. The ports are 50 ohm, the ramps are 40 ps from 20 to 80%, and the crossing is at 25% of the source step, which is half of the far-end level. On a lossless pair this crossing lies within 2 ps of the modal delay difference (unit test). The spread of the lane's three lines with their packages is still printed (lane_spread_ps) and has no row.

On the zero-thickness channel the bench measures 70.52 ps (runs build/work/channel2/pair_t0 and final_tt), against 57.19 ps from the former measurement on the same channel (build/work/channel2/before_tt). Every other figure of the bench is unchanged. The bench took 41.2 and 55.4 CPU s in two tt runs on the shared machine, against 28.4 CPU s before, measured with /usr/bin/time.

## 9. Strip thickness of the project's channel

The specification gives the lines' width, gap and length, FR4, the loss at 800 MHz and a modal spread of 66 to 72 ps, but no copper thickness. The zero-thickness formulas give 71.59 ps for the given width and gap (pair_spread_ps), inside that range, while the same lines solved with 35 um copper give 91.24 ps (section 7). The spread row therefore describes strips of negligible thickness, and the project's channel is defined that way. The lane and the link model are solved at zero thickness (SOLVED_THICK_M), and the 35 um copper is kept only for the strip's DC resistance, whose share of the loss is fitted to the 6.2 dB target in either case.

The solution with 35 um copper stays a sensitivity of the channel and has no row. On it the glitch peak rises from 60.75 to 76.75 mV and the far-end crosstalk at 800 MHz from -20.9 to -18.55 dB, while the loss and the first two cursors move by less than 1.2% (section 7, channel bench at tt, schematic pads). A board with thick outer copper would take the larger crosstalk into the timing budget. The lane and the model have not been run on that channel.
