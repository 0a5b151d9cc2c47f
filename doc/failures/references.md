# Reference, bias and termination first-cut failures

Each figure in these notes comes from an ngspice simulation of the schematic (no layout is extracted yet) made while the cell was designed, on the block's own bench or the lane bench as named, at the corner named with it; a figure called an estimate comes from a calculation, not from a simulation of the circuit. The sign-off figures are those of the README's results table, with their run.

## 1. Reference DAC settling

The first cut carried a 2 pF MIM plate on vref and transmission gates of NMOS 1 um and PMOS 2 um. With the 1.2 pF inside the slicer pair, a full-scale code step took 95 ns to settle to half a step at tt, which is longer than the 80 ns of settling that training allows after a code change. The plate was cut to 0.8 pF and both switch devices were doubled in width. The step now settles in 35 ns at tt and 47 ns at ss, and the kickback stays under 3 mV.

## 2. Kickback measured during settling

The first kickback figure was taken 30 ns after the code step with the slicers already clocked, and it read 8 mV at tt. Most of it was the settling tail and not kickback. The slicer clocks now start at 70 ns, after the step has settled, and the kickback is taken as the largest deviation from the static vref over the following 10 ns.

## 3. Bias mirror compliance

The sink outputs were expected near 1.0 to 1.2 V, so a cascode was planned. A diode-connected pfet_01v8 of W 4 um and L 1 um needs a source-gate voltage of about 1.6 V at 50 uA, so the output sits at 0.16 V at ss and 0.29 V at ff, and no cascode fits. A simple mirror of 40 um at L 1 gave 46.0 uA at ss into that load (8% low). The mirrors were changed to self-cascode legs with a 160 um top device, which hold the bottom drains near 0.08 V and give 47.5 uA at ss and 48.9 uA at ff.

## Pad diodes at zero bias

The first pad used the kit's plain junction diodes. With the pad held at VDDQ, the idle-high level of every POD pin, the p+ diode to VDDQ sits at zero bias and ngspice stopped the transient within 5 ps ("timestep too small" on the VDDQ source), with the sign-off model set of each corner. The pad now uses the kit's ESD diode variants, whose 1.1 ohm series head keeps the solution stable. Their junctions are 1.54 times larger, so the MIM plate shrank from 7.3 um to 5.4 um square to hold 210 fF at tt.
