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
