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
