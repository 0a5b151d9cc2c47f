# Reference, bias and termination first-cut failures

Each figure in these notes comes from an ngspice simulation of the schematic (no layout is extracted yet) made while the cell was designed, on the block's own bench or the lane bench as named, at the corner named with it; a figure called an estimate comes from a calculation, not from a simulation of the circuit. The sign-off figures are those of the README's results table, with their run.

## 1. Reference DAC settling

The first cut carried a 2 pF MIM plate on vref and transmission gates of NMOS 1 um and PMOS 2 um. With the 1.2 pF inside the slicer pair, a full-scale code step took 95 ns to settle to half a step at tt, which is longer than the 80 ns of settling that training allows after a code change. The plate was cut to 0.8 pF and both switch devices were doubled in width. The step then settled in 35 ns at tt and 47 ns at ss, and the kickback stayed under 3 mV.

## 2. Kickback measured during settling

The first kickback figure was taken 30 ns after the code step with the slicers already clocked, and it read 8 mV at tt. Most of it was the settling tail and not kickback. The slicer clocks now start at 70 ns, after the step has settled, and the kickback is taken as the largest deviation from the static vref over the following 10 ns.

## 3. Bias mirror compliance

The sink outputs were expected near 1.0 to 1.2 V, so a cascode was planned. A diode-connected pfet_01v8 of W 4 um and L 1 um needs a source-gate voltage of about 1.6 V at 50 uA, so the output sits at 0.16 V at ss and 0.29 V at ff, and no cascode fits. A simple mirror of 40 um at L 1 gave 46.0 uA at ss into that load (8% low). The mirrors were changed to self-cascode legs with a 160 um top device, which hold the bottom drains near 0.08 V and give 47.5 uA at ss and 48.9 uA at ff.

## 4. Termination spread

Cause. The first termination was 14.89 um of generic poly, 12 um wide, whose model has no head term. It gave 60.0 ohm at tt and 74.6 ohm at ss and 105 C (24% high), and at ss the released POD pad rose only 68% of the way on the incident wave.

Fix. The termination is res_high_po, the kit resistor with the smallest corner spread, drawn as seven 5.73 um stripes in parallel (0.45 mA/um at the 18 mA of a low bit) and modelled as one 40.11 um device, 6.114 um long, whose 8.6 ohm head term is part of the 60 ohm. Its value on the vrefdac bench (schematic) is given in the table below, with the crossed runs of section 7.

| Corner | Run | Termination (ohm) |
|---|---|---|
| tt, 25 C | vrefdac tt | 60.00 |
| ss, 105 C, resistors high | vrefdac ss | 70.99 |
| ff, -20 C, resistors low | vrefdac ff | 50.46 |
| ss, -20 C, resistors low | vrefdac ss_cold_rlow | 50.44 |
| ff, 105 C, 1.71 V, resistors high | vrefdac ff_hot_rhigh | 71.03 |

Note that no layout of this resistor can hold 60 ohm within 5% beyond tt. Between its corners the kit moves the body sheet by +13.8% and -14.8% and the head by 12.5% either way, and the body rises by a further 4.5% from 25 to 105 C.

## 5. Ladder steps without contact heads

Cause. Each step of the first ladder was 0.4 squares (19.8 ohm) of generic poly, whose model has no contact heads, so the contacts of a drawn ladder would have been as large as a step and unseen in simulation.

Fix. Every resistor of the string is now made of one res_high_po stripe, 2.85 um wide and 3.0 um long, whose model includes its heads (a quarter of its resistance). A step is 24 stripes in parallel, the string below code 0 is 25 groups of 3 stripes in series (200 steps) and the string above code 127 is 3 groups of 2 (36 steps), so every tap is a fixed fraction of VDDQ at every corner and the 363-step string is 7.40 kohm at tt. The first attempt used steps of 8 stripes of 5.73 um by 4.36 um (heads 18%), a 17.1 kohm string at 0.1 mA. At ss its full-scale step was still 4 mV short of the final value at 75 ns, so the settling measure found no crossing within 70 ns (vrefdac ss, schematic). The string resistance had doubled, and the poly-to-substrate capacitance that the kit model now puts on every tap loads it. Shorter stripes at 0.24 mA brought the step back to 52.6 ns at ss with the first switches, and 43.4 ns with the switches of section 6.

## 6. Reference start-up

Cause. The lane starts with every node at 0 V, and its reference came within 10 mV of its final value only at 84 ns (tt) and 112 ns (ss), after the first compared bits. A run of the cell with the slicer pair as its load, code 31 and the slicers clocked from 3 ns (schematic, tt, 130 ns, the case that the vrefdac bench now carries) took 80 ns with the first cell and 91 ns with the new ladder. Around 1.1 V both devices of each transmission gate are weak, and the two gates in series came to about 5.5 kohm (vref 46 mV behind its tap while drawing 8 uA at 60 ns).

Fix. The switches were tripled to NMOS 6 um and PMOS 12 um. The bench's cold start now settles in the times below (vrefdac, schematic). The rest is the ladder's own charge time, because tap 31 itself was still 43 mV low at 40 ns. The lane still compares its first bits (at about 43 ns) before the reference has settled, so that item stays open.

| Corner | Run | Cold start to within 10 mV (ns) |
|---|---|---|
| tt | vrefdac tt | 68.1 |
| ss | vrefdac ss | 85.7 |
| ff | vrefdac ff | 48.8 |

## 7. Crossed corners

The vrefdac bench was run at two corners outside the specification's three, with the resistors and capacitors at the opposite corner to the transistors. Both were set by a configuration that adds the two corners to the project's own and was not kept, so they carry no sign-off row. The figures of both runs are given in the table below, next to those of the three corners (schematic).

| Figure | tt | ss | ff | ss, -20 C, 1.71 V, res and cap low | ff, 105 C, 1.71 V, res and cap high |
|---|---|---|---|---|---|
| reference at code 0 (VDDQ) | 0.5504 | 0.5502 | 0.5505 | 0.5502 | 0.5506 |
| reference at code 127 (VDDQ) | 0.9011 | 0.9012 | 0.9011 | 0.9012 | 0.9010 |
| largest step (mV) | 4.972 | 4.726 | 5.217 | 4.728 | 4.720 |
| smallest step (mV) | 4.972 | 4.726 | 5.217 | 4.728 | 4.714 |
| falling steps | 0 | 0 | 0 | 0 | 0 |
| full-scale settling to half a step (ns) | 33.0 | 43.4 | 24.7 | 27.6 | 40.7 |
| kickback (mV) | 1.97 | 1.60 | 2.60 | 1.87 | 1.67 |
| cold start to within 10 mV (ns) | 68.1 | 85.7 | 48.8 | 105.7 | 78.2 |
| termination (ohm) | 60.00 | 70.99 | 50.46 | 50.44 | 71.03 |
| ladder current (uA) | 243 | 197 | 302 | 274 | 199 |
| bias to the clock receiver (uA) | 48.7 | 47.5 | 48.9 | 44.8 | 48.5 |
| bias to the tap DAC (uA) | 48.7 | 47.5 | 48.9 | 44.8 | 48.5 |

Every reference figure holds in both crossed runs. The cold start is slowest at ss and -20 C (105.7 ns), where the transmission gates are weakest. At that corner both bias mirrors give 44.8 uA, below the 45 uA of the bias rows. The mirrors contain no resistor, so the cold ss transistors set this, and it stays open for the bias cell. The termination spans 50.4 to 71.0 ohm over the five runs.

## Pad diodes at zero bias

The first pad used the kit's plain junction diodes. With the pad held at VDDQ, the idle-high level of every POD pin, the p+ diode to VDDQ sits at zero bias and ngspice stopped the transient within 5 ps ("timestep too small" on the VDDQ source), with the sign-off model set of each corner. The pad now uses the kit's ESD diode variants, whose 1.1 ohm series head keeps the solution stable. Their junctions are 1.54 times larger, so the MIM plate shrank from 7.3 um to 5.4 um square to hold 210 fF at tt.
