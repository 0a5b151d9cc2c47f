# Slicer pair and tap DAC: design failures

Each figure in these notes comes from an ngspice simulation of the schematic (no layout is extracted yet) made while the cell was designed, on the block's own bench or the lane bench as named, at the corner named with it; a figure called an estimate comes from a calculation, not from a simulation of the circuit. The sign-off figures are those of the README's results table, with their run.

## 1. Reference kickback

The first cut had no capacitance on vref beyond the gates and the wire. Driven through 1 kohm, vref dipped by about 80 mV at every clock edge and had not recovered at the next one, which gave a systematic offset of more than 10 mV. A 1.25 pF kit MIM capacitor is now placed on vref inside the cell, and the kick is about 4 mV.

## 2. Fingered devices outside the model bins

Input pairs drawn as w=6 nf=3 stopped the simulation at tt with a negative mobility in one bin of the kit model, and w=6 nf=2 did the same at ff. Every device is now a single finger, and the matched pairs are wide single devices so that the kit mismatch scales with the full area.

## 3. Tap DAC headroom

Unit sources of pfet_01v8 at L 1 needed 1.36 V of source-gate voltage for 10 uA per 2 um, which left no room for the switch and the slicer mirror. The units are now L 0.5 and 2 uA each, and the reference diode holds 25 of them at 50 uA.

## 4. Clocked tap tail

With the tap tail switched by the slicer clock, 200 uA of tap current moved the threshold by only 9 mV at tt, because the tap current starts late and the integration nodes fall within a few tens of picoseconds. The tap tail now runs continuously, so its current is already flowing at the clock edge and also unbalances the precharge of the two integration nodes. The tap then depends strongly on the corner (weakest at ff) and becomes non-monotonic above about 70 uA per slicer at ss, so the full scale is held at 62 uA.

## 5. Data windows placed from the source clock

The first benches placed the data windows from the ideal clock source. The kit buffers add 130 ps, so the data moved about 120 ps after the real sampling edge. The benches now measure the first cke edge and place every window from it.

## 6. Decision run with a toggling latch

A decision run that stepped din 10 mV either side of the threshold did not toggle the latch at tt. Each threshold also moves with the other slicer's decision (about 24 mV between the two forced states at code 0 and ss), so 10 mV from a threshold found in another context is not 10 mV in the run. The decision time is now taken in the exact context of the search that found the threshold, to the falling StrongARM output, and the loop run adds the latch and the tap at a wider margin. The split at code 0 is thought to come from the capacitance that the tap pair hangs on one integration node, which follows the other slicer's decision, but this has not been checked.

## 7. Hysteresis from the SR latch load

With the NAND latch driven straight from the StrongARM outputs, a search and a later run at 10 mV beyond the found threshold gave opposite decisions at ss. The threshold depended on the slicer's own last decision by 10 to 20 mV, because the gate charge that a NAND input presents depends on the state the latch holds. Each StrongARM output now drives one inverter, whose state is the same at every clock edge, and the inverters set a NOR latch. The extra stage costs loop slack, and 125 ps remain at ss.
