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

## 8. Cost of the offset bench

The first offset bench found each of the four thresholds (even or odd slicer, with the other slicer's last decision forced to 1 or to 0) by ten halvings of 240 mV, each a separate 3.8 ns transient with a 2 ps step from the operating point. A run made 41 transients and took 136 to 182 CPU seconds on the shared machine, so the three corners and the 30 mismatch samples of the offset row cost about 84 CPU minutes, and about 105 in CI.

The bench now runs the four searches side by side. One transient carries twelve slicer edges, three for each search: a forced decision of the trial slicer, a forced decision of the other slicer and the trial. Seven halvings of 128 mV leave a 1 mV bracket, so a run makes eight transients of about 8 ns, the first of which only finds the cke edge. The slicer's own last decision moved its threshold by 0.5 to 0.9 mV at tt and by 0.5 mV at ss (forced to 1 against 0), so it is forced as well, opposite to the other slicer's, which gave the larger worst offset at both corners. Thresholds beyond 64 mV void the run, which the 40 mV limit would fail anyway.

Two faults of the first bench came to light on the way. Its forcing pulse trains were altered to a 1.25 ns period and overlapped, so the odd slicer's searches were forced with 0.6 V and the even slicer's with 0.3 V. The swing ahead of a trial moves the threshold, and at ss a 0.6 V swing moved the odd threshold after a forced 0 from 13.1 to 15.9 mV (copy of the new deck at ss with a 5 ps step and the forced levels set from vref, 0.25 mV resolution). Every forced level now lies 0.3 V from the level of its own trial, and this accounts for the drop of the ss figure from 15.8 to 12.5 mV. The second fault was the simulator tolerance. At the project's reltol of 1e-3, steps of 3 ps or more moved single thresholds by up to 1.75 mV against a 2 ps step. The deck sets reltol to 1e-4, with which a 20 ps step stays within 0.25 mV of a 2 ps step on 11 of the 12 thresholds compared at tt, ss and sample 1 (0.25 mV resolution), and within 1 mV on the last (tt, odd slicer after a forced 1). It also takes fewer Newton iterations than a 7 ps step at 1e-3 (30,193 against 38,868 for nine halvings on sample 1).

The tap code buffers stay in the deck although the code is static, because they draw their mismatch ahead of the slicer pair. Without them every seed gives a different slicer.

The table below lists every figure before and after, from `signoff sim` of the slicer bench on the schematic with one ngspice thread. Samples 1 and 2 are the first two of the tt mismatch run (seeds 1 and 2). CPU seconds are those of the whole command, with about seven other simulations sharing the eight cores.

| Run      | offset_even_mv before | after | offset_odd_mv before | after | offset_mv before | after | CPU s before | after |
|----------|----------------------:|------:|---------------------:|------:|-----------------:|------:|-------------:|------:|
| tt       |                 1.289 |   1.5 |                1.758 |   1.5 |           20.977 |  20.5 |          137 |    22 |
| sample 1 |                13.125 |  12.5 |               -8.203 |  -7.5 |           30.820 |  29.5 |          154 |    22 |
| sample 2 |               -11.953 | -12.0 |               -3.867 |  -3.5 |           31.055 |  31.5 |          154 |    22 |
| ss       |                 0.469 |   0.5 |                0.703 |   0.5 |           15.820 |  12.5 |          182 |    21 |
| ff       |                 2.578 |   3.0 |                2.813 |   3.0 |           24.258 |  24.5 |          142 |    25 |

The two samples ran as one command each way (307 and 45 CPU seconds). With 30 samples at tt the whole bench now takes about 12.3 CPU minutes, against about 84 before.

## 9. Wire load of the drawn cell

The figures in this section come from the slicer_pair bench of the slicer pair's own configuration, run on the capacitance-only extraction of the drawn cell unless the schematic is named.

The first drawing put each slicer's NMOS and PMOS devices in separate rows, every net on its own track in the channel above its row, and the tracks of one net joined by a met3 spine at the right of the rows. Each StrongARM node then carried 25 to 39 fF of wire against the 0.5 to 2 fF estimated, and unrelated tracks side by side coupled up to 8 fF (cke to e_outm 6.8 fF). The drawn pair decided the same way for din 20 mV, and even 150 mV, either side of vref at tt.

Each StrongARM now lies in one row, with a PMOS segment on either side of its NMOS segment, the p side drawn as the mirror image of the m side and the tail split across the middle. The tracks of matched nets lie side by side, a vss shield separates each group of tracks, and the supplies take the highest tracks. The nodes now carry 11 to 18 fF at tt (e_xm 11.2, e_xp 11.7, e_outm 16.6, e_outp 15.9 and e_tail 18.3 fF), and the two sides of a pair differ by at most 0.7 fF.

With the reset devices at 0.84 um the reset phase no longer brings the nodes back to vdd (e_outm 1.66 V and e_outp 1.87 V at its end, tt), so each decision repeats the one before it and the bench finds no decision one way at any corner (commit a076dba). The schematic of the same commit decides in 92.8, 134.6 and 67.4 ps at tt, ss and ff. A trial with 2 um reset devices, a regeneration pair of 4 um (NMOS) and 2 um (PMOS) and an 8 um tail decided in 171.2, 302.2 and 117.1 ps on the drawn cell. The reset and regeneration devices therefore have to be sized for about 15 fF of wire on each StrongARM node.

## 10. Compact drawing of the slicer pair

The figures in this section come from the capacitance-only extraction of the drawn cell (`signoff extract` of the slicer pair's configuration) and from its slicer_pair bench, on commit 05944d6 unless another commit is named. A node's wire capacitance is the sum of the extracted capacitors on that net.

Each slicer now lies in one row: its tap gates, the StrongARM with the p side mirrored about the tail, the output inverters and the latch. The odd row is the even row drawn from the right, so each latch lies beside the tap gates that it steers and q and qb cross to them over a short met3 spine. The supplies run on two met2 lines under each row and their straps go down, so they cross no signal track. Signal tracks lie over the devices first, and nets whose runs do not overlap share a level. The fingers of one device take turns, and neighbouring fingers of one width that meet on one net share its contact. The vss shields are gone. The cell measures 94.5 by 24.9 um (2,353.9 um2 against 5,143.9 um2 on commit 2193cda), the two MIM capacitors standing side by side to the right of the rows.

The table below sets the wire capacitance of each node before (commit 2193cda) and after (commit 05944d6), even and odd slicer.

| Net | Before, even / odd (fF) | After, even / odd (fF) |
|-----|------------------------:|-----------------------:|
| xm  | 11.18 / 11.18 | 4.56 / 4.55 |
| xp  | 11.71 / 11.71 | 4.59 / 4.60 |
| outm | 16.60 / 16.60 | 6.72 / 6.81 |
| outp | 15.90 / 15.90 | 6.43 / 6.55 |
| tail | 18.34 / 18.34 | 6.00 / 6.11 |
| set | 31.92 / 31.20 | 5.44 / 5.65 |
| rst | 27.35 / 27.39 | 5.57 / 5.32 |
| q   | 38.80 / 39.95 | 8.51 / 9.05 |
| qb  | 41.75 / 41.63 | 8.68 / 9.21 |
| gm  | 8.89 / 8.89 | 3.76 / 3.22 |
| gp  | 9.21 / 9.21 | 4.61 / 3.93 |
| din | 29.15 | 7.40 |
| vref, with the MIM parasitics | 92.62 | 73.36 |

The following faults were met on the way.

1. With the lowest free level given to the net with most straps, the tap gate node e_gm landed at the bottom of the row, and its gate strap ran down the whole 4 um of the tap device beside the e_xm drain (1.1 fF against 0.1 fF between e_xp and e_gp). Both slicers then decided one way only for 20 mV at tt. Each net now takes the free level that adds least strap, after which the even slicer decided both ways.
2. With the output pair on two levels, the upper net's straps were longer and its neighbours differed, and the odd slicer decided one way only at tt (e_outm to vss 1.2 fF against 2.9 fF for e_outp, and the reverse in the odd slicer). Averaging the pair's couplings in the extracted netlist restored both decisions, so the pair now swaps levels at the middle of the tail, the m net over met3 and the p net over met4.
3. A lone via3 on the 340 nm met3 pad of that crossing broke met3's area and via3 enclosure rules (m3.6 and via3.5 in KLayout, met3.6 in Magic). The pad is now 500 nm square.
4. After the swap (commit 0ceca11), e_outp still carried 0.6 fF more to vss than e_outm, and at ss the even slicer took 275.1 ps to decide low against 226.5 ps high. A track's crossings over other nets' contacts now count in its choice of level, as a fixed length of strap. At 1,200 nm the four decisions at ss lie within 1.2 ps of each other (212.6 to 213.8 ps). At 600 nm they spread over 5 ps and at 1,500 nm over 42 ps, and at 1,800 nm one decision was lost, so the weight is a tuned value that a changed circuit has to check again.
5. Drawn as a pair, taph and tapl each needed a level free over the whole row, because their runs reach spines in the middle. Once neighbouring fingers shared contacts, the even row's highest track rose to 16.7 um. The tap levels are static, so they are now drawn as lone nets.
6. Fingers of at most 2 um, which let the whole StrongARM core share its contacts, raised e_tail to 11.1 fF and lost a decision at ss. The 4 um fingers are kept.
7. A spine placed just clear of the twist's met4 jumper came within 0.28 um of its met3 pad (met3.2). Spines now keep half a pad and a spine pitch beyond the jumper's vias.

The extracted cell with the provisional sizes decides in 139.1, 213.8 and 100.7 ps at tt, ss and ff, against 92.8, 134.6 and 67.4 ps for the schematic, so it still misses 200 ps at ss. The internal StrongARM nodes carry 4.5 to 6.8 fF of wire and the latch nodes up to 9.2 fF, and the finished circuit must size its reset and regeneration devices for that.
