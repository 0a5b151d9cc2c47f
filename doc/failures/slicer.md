# Slicer pair and tap DAC: design failures

Each figure in these notes comes from an ngspice simulation made while the cell was designed, on the block's own bench or the lane bench as named, at the corner named with it. Sections 1 to 16 simulate the schematic, and from section 17 on a figure is of the capacitance-only extraction of the drawn cell unless it is called a schematic figure. A figure called an estimate comes from a calculation, not from a simulation of the circuit. The sign-off figures are those of the README's results table, with their run.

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

## 9. Tap pair gates pulled down by the clocked tail

The first cut of the finished tap put the tap pair (W 4, L 0.3, half the input width) on the clocked tail with its gates switched by PMOS pass devices (W 1.5) between taph and tapl at 2/3 VDDQ and below, taph - tapl being VDDQ times code/192. On the dfe bench at tt the tap at code 31 came out at 25.4 mV and at code 19 between 24.4 and 53.7 mV, where the width ratio promised about 145 and 90 mV (runs build/h1/dfe_tt1 and dfe_tt2). A probe of the gates showed why. While the tail fell from 0.7 to 0.2 V, the gate-source capacitance pulled both tap gates down by 0.2 to 0.24 V within the 50 ps of integration, because the pass devices of a few kilohms could not hold them. The tap pair then integrated at a common mode some 0.25 V below the input pair's, near its threshold, and gave little of its width ratio.

Both tap levels were moved up: tapl now runs down from 5/6 VDDQ at code 0 and taph stays at 5/6 VDDQ, so the tap pair's gates sit near the input common mode while the slicer integrates. The tap at code 31 rose to 94.7 mV at tt (build/h1/dfe_tt3). Wider pass devices pull the gates back sooner and give more tap (W 3 gave 120.1 mV at code 19 at ss against 107.9 mV with W 2, variants V1 and V2), but they load the other slicer's latch (section 11).

## 10. Operating point with a balanced odd slicer

The benches start every search run from the operating point, where cko is high and the odd StrongARM evaluates with din at vref. ngspice finds it balanced, both its outputs fall, and both inputs of its NOR latch go high, so o_q and o_qb are both low. All four pass devices of the even slicer are then on, they short taph to tapl, and the pair takes several nanoseconds to recover (1.25 pF across it and 1.7 kohm on each side), longer than a search run. At the trial edge of the first tt run taph - tapl was 191 mV against 287 mV at DC.

A nodeset on the odd outputs and both latches mended the first run of a deck only. ngspice starts each later operating point from the last solution, where the nodeset lapses, and at ff the code 31 threshold after a forced 0 came out at -103 mV in the search against -225 mV in a sweep of the same context run alone (build/h1/dfe_ff4). The dfe bench and the model's slicer deck now hold those nodes with .ic, which the operating point of every transient keeps. A plain op ignores .ic, and the model's slicer deck first read the DAC's taph - tapl with one, at 121.2 mV for code 31 at ss against 271.9 mV, which its check of the bit levels against the full code caught (110.7 mV summed, build/h1/model_ss before the fix). It now reads the levels at the start of a 2 ps transient. The lane simulates long enough for the pair to settle before any bit is compared. The slicer bench runs at code 0, where taph equals tapl, and needs no hold.

## 11. Loop slack with the pass devices on the latch

Each latch output drives two pass devices of the other slicer where it drove one W 1 NMOS before. With W 3 pass devices and the latch as it was, the loop slack at ss came out at -3.2 ps (build/h1/dfe_ss5), against 124 ps before, because the StrongARM took 118 ps at the wide margin instead of 81 ps (input pair at L 0.3, tap pair on its nodes) and the latch was slower into the heavier load. Three variants were run at ss on the dfe bench at code 19. The latch and its inverters widened by half (NMOS W 1.5, series PMOS W 3, inverters W 1.5 and 1) with W 3 pass devices gave 55.2 ps, the same latch with W 2 pass devices 79.1 ps, and W 2 pass devices on the old latch 30.1 ps. The cell keeps the wider latch with W 2 pass devices.

## 12. Asymmetric tap polarities

At the same code the threshold after a forced 0 moves about 1.5 times as far as after a forced 1 (at code 19 at tt, +97 and -143 mV). The trial's din lies above vref after a 1 and below after a 0, and the input pair's gm grows with din, so the falling polarity needs more input to balance the same tap. The tap at the training code is therefore taken as half the distance between the two thresholds, which is the step that the DFE removes, and the centre of the two thresholds, which moves by 7 to 13 mV at the training code, is printed as well. The reference training takes a common shift of both slicers up. The locked tap row at code 31 keeps the weaker polarity.

## 13. Offset after the input pair was enlarged

With the input pair at W 8, L 0.3 (two fingers of W 4 with mult 2, so that the kit draws the mismatch of the whole area), the systematic offset at tt fell from 20.5 to 3.25 mV, but the worst of 30 samples only from 38.5 to 32.75 mV at tt and 32.25 mV at ss (runs build/h1/slicer_mc_tt and slicer_mc_ss), with a sample spread of the even offset of 11.7 mV at tt. To find the source, the even slicer's offset was measured on the slicer bench at tt with 10 mV in series with one gate at a time (runs build/h1/slicer_D1 to slicer_D6). The input pair moved it by 10.0 mV, the tap pair by 7.5 mV, the regeneration NMOS by 4.5 mV, and the regeneration PMOS and both reset PMOS by less than the 0.5 mV resolution. The kit scales a small device's threshold mismatch up by its size factors (1.83 for W 2, L 0.15 against 1.29 for W 4, L 0.3). An estimate from the kit's mismatch coefficients and these gains puts the spread from the regeneration NMOS at about 7 mV, from the tap pair at 4 mV and from the input pair at 4 mV.

Wider regeneration NMOS were tried on the slicer bench. W 3, L 0.3 (with the PMOS below and the reference capacitance doubled) cut the spread of the even offset to 9.4 mV over 10 samples at tt, but split the thresholds at code 0 by 6.5 mV at tt with no mismatch (build/h1/slicer_E3_tt), W 4, L 0.15 split them by 33 mV at ss (slicer_E4_ss), and W 2, L 0.2 by 4.5 mV at ss (slicer_F1_ss). The regeneration NMOS stay at W 2, L 0.15, and the worst offset stays near 32 mV against the row's 40 mV.

## 14. Residual tap at code 0 at ss

With no mismatch the thresholds at code 0 were split by 2.0 mV at tt but 3.5 mV at ss by the other slicer's decision (with the own decision forced opposite), against the 3 mV row, although taph and tapl differ by 0.01 mV at code 0 at every corner. Doubling the reference capacitance lowered the split to 3.0 mV (build/h1/slicer_E1_ss), so the reference's memory of the other slicer's kick is a small part of it. Regeneration PMOS of W 2, L 0.3 in place of W 1, L 0.15 lowered it to 2.0 mV at ss and 1.0 mV at tt (slicer_E2_ss and slicer_E2_tt), and the doubled reference capacitance added nothing to that (slicer_E5_ss). The mismatch samples split the thresholds by up to 18.5 mV at tt, because each group of parallel DAC units was one kit device with the mismatch of a single unit, so taph and tapl differed at code 0. With mult set on every group the largest split over 10 samples fell to 7.5 mV (slicer_E2_tt).

## 15. Reference kickback with the larger input pair

The W 8, L 0.3 input pair has 2.7 times the gate area of the W 6, L 0.15 pair, and with the same 1.25 pF at vref the vrefdac bench gave a kickback of 3.19, 2.50 and 4.40 mV at tt, ss and ff against the 5 mV row (runs build/h1/vrefdac_tt, vrefdac_ss and vrefdac_ff), where the old pair gave 1.6 to 2.2 mV. The capacitance is now 1.93 pF, still split 70% to VDDQ and 30% to VSS, which gave 2.63, 2.30 and 3.57 mV at tt, ss and ff, and a full-scale settling of 50.2 ns at ss against 43.9 ns (vrefdac2_tt, vrefdac2_ss and vrefdac2_ff, row 80 ns).

## 16. Finished tap and offset

The tap pair sits on the input pair's clocked tail, so its current flows only during evaluation, the reset devices carry none of it, and its gm follows the input pair's. The tap DAC is an R-2R ladder of res_high_po units summed into a divider, so taph - tapl is VDDQ times code/192 at every corner (287.0 mV at code 31 at tt, 271.9 at ss and 301.7 at ff), taph equals tapl within 0.01 mV at code 0, and the DAC draws 0.26 to 0.39 mA from VDDQ at tt (DC runs of the cell at each corner). Training writes code 14. The figures below come from the dfe bench on the schematic at each corner (runs build/h1/dfe_tt9, dfe_ss9 and dfe_ff9, CPU time from /usr/bin/time with three benches sharing the machine).

| Figure (dfe bench)                          |     tt |     ss |     ff | Row                |
|---------------------------------------------|-------:|-------:|-------:|--------------------|
| tap at code 31, weaker polarity (mV)        | 105.47 | 107.42 | 104.49 | at least 100 at ss |
| tap at code 14, weaker slicer (mV)          |  83.98 |  82.03 |  84.47 | 72 to 98           |
| tap at code 14, stronger slicer (mV)        |  85.45 |  84.96 |  85.94 | at most 98         |
| centre shift at code 14, even (mV)          |  -8.30 | -11.23 |  -5.86 |                    |
| centre shift at code 14, odd (mV)           |  -8.79 | -18.07 |  -6.35 |                    |
| decision time at 10 mV (ps)                 |  98.73 | 140.52 |  73.00 | at most 200        |
| loop slack (ps)                             | 191.53 |  65.68 | 274.97 | at least 0         |
| loop errors                                 |      0 |      0 |      0 | 0                  |
| CPU time of the bench (s)                   |     79 |     68 |     76 |                    |

The offset figures below come from the slicer bench on the schematic at tap code 0 (runs build/h1/slicer_mc3_tt and slicer_mc3_ss with 30 mismatch samples and the nominal run, and slicer_ff3 nominal only). The residual tap is the larger threshold split of the two slicers between the other slicer's forced decisions, with the own decision forced opposite.

| Figure (slicer bench)                       |     tt |     ss |     ff | Row          |
|---------------------------------------------|-------:|-------:|-------:|--------------|
| offset, no mismatch (mV)                    |   3.75 |   2.25 |   6.25 |              |
| residual tap, no mismatch (mV)              |   1.0  |   2.0  |   1.5  | at most 3    |
| worst offset of 30 samples (mV)             |  34.25 |  32.25 |        | at most 40   |
| spread of the even / odd offset (mV)        | 12.1 / 10.3 | 13.0 / 11.0 |  |           |
| largest residual over 30 samples (mV)       |  11.5  |  13.0  |        |              |
| CPU time, 30 samples and the nominal run (s)|    316 |    274 |     12 |              |

The worst offset misses the 20 mV that the cell was designed for. The regeneration NMOS set most of the spread (section 13), and widening them split the thresholds at code 0 instead. The mismatch run costs about 10 CPU seconds a sample, eight transients of 8.1 ns at a 20 ps step, one more than before for the finer 0.5 mV bracket.

The lane bench ran once at tt on the finished cells (run build/h1/lane_tt, schematic, training code 14 and the codes trained on the model). It compared 272 bits with no error, locked the word with no rotation, and gave a receive-pad eye of 293.4 mV and 0.500 UI, 50.10 pJ/bit and a reference error of 0.25 mV. The transistor lane took 1,560 CPU seconds in ngspice against 1,218 s in the clean-clone run of 337cd6d, with about 45 more kit devices in the tap DAC and the slicer pair and other simulations sharing the machine.

## 17. Wire load of the drawn cell

The figures in this section come from the slicer_pair bench of the slicer pair's own configuration, run on the capacitance-only extraction of the drawn cell unless the schematic is named.

The first drawing put each slicer's NMOS and PMOS devices in separate rows, every net on its own track in the channel above its row, and the tracks of one net joined by a met3 spine at the right of the rows. Each StrongARM node then carried 25 to 39 fF of wire against the 0.5 to 2 fF estimated, and unrelated tracks side by side coupled up to 8 fF (cke to e_outm 6.8 fF). The drawn pair decided the same way for din 20 mV, and even 150 mV, either side of vref at tt.

Each StrongARM now lies in one row, with a PMOS segment on either side of its NMOS segment, the p side drawn as the mirror image of the m side and the tail split across the middle. The tracks of matched nets lie side by side, a vss shield separates each group of tracks, and the supplies take the highest tracks. The nodes now carry 11 to 18 fF at tt (e_xm 11.2, e_xp 11.7, e_outm 16.6, e_outp 15.9 and e_tail 18.3 fF), and the two sides of a pair differ by at most 0.7 fF.

With the reset devices at 0.84 um the reset phase no longer brings the nodes back to vdd (e_outm 1.66 V and e_outp 1.87 V at its end, tt), so each decision repeats the one before it and the bench finds no decision one way at any corner (commit a076dba). The schematic of the same commit decides in 92.8, 134.6 and 67.4 ps at tt, ss and ff. A trial with 2 um reset devices, a regeneration pair of 4 um (NMOS) and 2 um (PMOS) and an 8 um tail decided in 171.2, 302.2 and 117.1 ps on the drawn cell. The reset and regeneration devices therefore have to be sized for about 15 fF of wire on each StrongARM node.

## 18. Compact drawing of the slicer pair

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

## 19. Layout script behind the finished circuit

The finished circuit gives the input pair the kit's mult (section 13), and the layout script refused it as an unknown parameter, so `make gds` stopped at xme_in. The script now accepts mult and requires it to equal m, because the kit scales only its mismatch by mult and LVS counts m alone. The resynced drawing of the finished circuit passed DRC and LVS in the slicer pair's configuration (2,922.2 um2), and its fault was still caught. On the extracted cell the slicer_pair bench then found no low decision of the even slicer and no high decision of the odd slicer at ss (168.2 ps at tt, 118.9 ps at ff), and the dfe bench at ss printed no figures (build/h5/dfe_ss0).

## 20. Reset of the drawn StrongARM

A probe of the slicer_pair bench at ss on the extracted cell showed e_outm at 1.30 V 20 ps before the cke edge, where it should have been back at vdd. During the reset the 0.84 um PMOS charges the output, the x node through the regeneration NMOS and the tail through the input pair, some 55 fF with the drawn wire, and 102 uA at ss (kit table, 122 uA/um) needs about 0.9 ns for that. The next decision then started from the last one.

Sizes were first tried on the extracted netlist with the device widths scaled in place, on the slicer_pair bench at ss. Resets of 2 um decided both ways in 232.6 ps, and a tail of W 8, 12 and 16 with the reset of 2 um brought this to 193.7, 180.9 and 174.4 ps. A regeneration NMOS of W 3 saved another 5 to 10 ps. Redrawn with a W 16 tail, W 3 regeneration NMOS and 2 um resets, the cell decided in 116.4, 167.8 and 80.6 ps at tt, ss and ff on the slicer_pair bench.

## 21. Latch slowed by the drawn wire

With those sizes the dfe bench at ss decided in 143.3 ps, but gave a loop slack of -124.5 ps with 4 loop errors, and 66.9 mV of tap at code 14 (build/h5/dfe_ss1). The schematic with the same sizes gave 156.7 ps of slack, no error and 69.8 mV (build/h5/dfe_ss1_schem), so the slack was lost in the wire. A probe of the loop run showed where. The set inverter's switching point sat low, so set rose 125 ps after e_outm had crossed half supply, and q then rose through the series W 3 PMOS into about 9 fF of wire and the other slicer's pass gates, settling 683 ps after the cke edge.

The variants below were redrawn and run on the dfe bench at ss on copies of the working tree, each with the W 16 tail, W 3 regeneration NMOS and 2 um resets unless the table says otherwise. The inverter column gives the PMOS width of the set and rst inverters, and the latch columns the series PMOS and the NMOS that clears q or qb.

| Variant | Inverter PMOS | Series PMOS | Clear NMOS | Other change        | Loop slack (ps) | Decision (ps) | Tap at code 14 (mV) |
|---------|--------------:|------------:|-----------:|---------------------|----------------:|--------------:|--------------------:|
| A       | 3             | 6           | 2.5        | tap W 5             |          -14.85 |        155.15 |               76.17 |
| B       | 3             | 6           | 1.5        | tap W 5             |          -37.34 |        154.80 |               75.20 |
| C       | 3             | 6           | 2.5        | tap W 5, tail W 12  |          -12.89 |        158.87 |               80.57 |
| E       | 4.5           | 6           | 2.5        | tap W 5, tail W 12  |            0.14 |        163.96 |               79.10 |
| F       | 3             | 8           | 3          | tap W 5, tail W 12  |           10.82 |        158.68 |               80.57 |
| G       | 4.5           | 8           | 3          | tap W 5, tail W 12  |           19.23 |        163.88 |               79.59 |
| H       | 4.5           | 8           | 3          | tap W 5             |           39.82 |        148.87 |               79.59 |
| I       | 4.5           | 10          | 3          | tap W 5             |           17.24 |        147.00 |               77.15 |
| J       | 4.5           | 8           | 3          | tap W 5, tail W 20  |           34.33 |        149.63 |               79.10 |
| K       | 6             | 8           | 3          | tap W 5             |           52.26 |        151.55 |               79.10 |
| M       | 6             | 8           | 4          | tap W 5             |           55.06 |        151.13 |               78.61 |
| O       | 7.5           | 8           | 3          | tap W 5             |           37.75 |        164.46 |               76.66 |

Variants G to O hold the latch's hold NMOS at W 2. The cell takes variant K's latch and inverters. A wider series PMOS than W 8 loads q and qb more than it helps, and a wider tail than W 16 gains nothing.

## 22. Tap pair in two fingers

A tap pair of W 4 gave 66.9 to 70.3 mV at code 14 with the W 16 tail, below the 72 mV row, because the faster tail pulls the tap gates further down (section 9). At W 5 the kit splits each tap device into two fingers of 2.5 um, and the drawn row lost its balance. Variant K gave offsets of -19.0 and +15.25 mV at ss with no mismatch and a residual tap of 13.0 mV (slicer bench), and the slicer_pair bench decided in 164.2 to 226.5 ps at ss. With W 4 the same latch decided within 179.3 ps. The tap pair now stays one 4 um finger at L 0.25, which gave 82.5 mV at code 14 and 127.0 mV at code 31 at ss with 53.4 ps of loop slack (variant T1). L 0.2 gave 106.4 mV at code 14, over the 98 mV limit.

## 23. Systematic offset of the drawn cell

With those sizes the slicer bench at tt found offsets of -10.25 mV (even) and +18.75 mV (odd) with no mismatch, where the schematic had 3.75 mV, and the worst of 30 samples reached 41.75 mV against 40 (build/h5/slicer_tt). Capacitors added to the extracted netlist at tt showed the cause. Balancing e_outm and o_outm against their partners (0.92 and 0.98 fF more, the outp tracks run beside the rst straps) moved both offsets by about +12.5 mV, and 0.74 fF more on o_xp, which couples less to din than o_xm does, moved the odd offset from 18.75 to 6.0 mV. Balancing the tap gates moved them by less than 4 mV. About 13 mV for each femtofarad between the two sides of a pair is more than any drawn track can be matched to.

The fixed length that a crossing counts in the choice of track levels (section 18, fault 4) was swept again on the extraction, with the offsets below (even / odd, mV, tt, no mismatch).

| Crossing (nm) | 600          | 900          | 1,200         | 1,300 to 1,500 | 1,600         | 1,700         | 1,800         |
|---------------|--------------|--------------|---------------|----------------|---------------|---------------|---------------|
| Offsets (mV)  | 18.0 / 30.5  | -3.75 / 18.5 | -10.25 / 18.75 | 12.5 / 2.25   | 21.75 / 14.5  | 11.5 / 10.25  | 15.25 / 14.75 |

The weight is now 1,400 nm, in the middle of the one range that gave the same drawing. It costs 12.6 ps of loop slack at ss against 1,200 nm.

## 24. Extracted cell at every corner

The figures below come from the capacitance-only extraction of the cell drawn on commit f34a89a (110.1 by 28.5 um, 3,137.7 um2, 343.3 fF of wire), set beside the schematic figures of section 16, which are those of the circuit before it was sized for the wire. The dfe runs are build/h5/dfe2_tt, dfe2_ss and dfe2_ff, with the CPU time of ngspice and the sign-off command from /usr/bin/time and up to four runs sharing the machine.

| Figure (dfe bench)                          | tt, drawn | ss, drawn | ff, drawn | tt, schematic | ss, schematic | ff, schematic | Row                |
|---------------------------------------------|----------:|----------:|----------:|--------------:|--------------:|--------------:|--------------------|
| tap at code 31, weaker polarity (mV)        |    127.93 |    127.93 |    130.86 |        105.47 |        107.42 |        104.49 | at least 100 at ss |
| tap at code 14, weaker slicer (mV)          |     84.47 |     82.52 |     88.38 |         83.98 |         82.03 |         84.47 | 72 to 98           |
| tap at code 14, stronger slicer (mV)        |     85.94 |     83.01 |     89.36 |         85.45 |         84.96 |         85.94 | at most 98         |
| centre shift at code 14, even (mV)          |      0.49 |     -0.98 |      3.91 |         -8.30 |        -11.23 |         -5.86 |                    |
| centre shift at code 14, odd (mV)           |     -8.79 |    -14.16 |     -7.81 |         -8.79 |        -18.07 |         -6.35 |                    |
| decision time at 10 mV (ps)                 |    105.52 |    148.84 |     72.81 |         98.73 |        140.52 |         73.00 | at most 200        |
| loop slack (ps)                             |    168.00 |     40.82 |    263.54 |        191.53 |         65.68 |        274.97 | at least 0         |
| loop errors                                 |         0 |         0 |         0 |             0 |             0 |             0 | 0                  |
| CPU time of the bench (s)                   |        80 |        85 |        92 |            79 |            68 |            76 |                    |

The slicer bench figures below come from runs build/h5/slicer2_tt and slicer2_ss (30 mismatch samples and the nominal run) and slicer2_ff (nominal only).

| Figure (slicer bench)                        | tt, drawn | ss, drawn | ff, drawn | tt, schematic | ss, schematic | ff, schematic | Row        |
|----------------------------------------------|----------:|----------:|----------:|--------------:|--------------:|--------------:|------------|
| offset, no mismatch (mV)                     |     12.75 |     12.25 |     18.25 |          3.75 |          2.25 |          6.25 |            |
| residual tap, no mismatch (mV)               |       0   |      11.0 |       2.0 |           1.0 |           2.0 |           1.5 | at most 3  |
| worst offset of 30 samples (mV)              |     44.75 |     45.25 |           |         34.25 |         32.25 |               | at most 40 |
| spread of the even / odd offset (mV)         | 12.1 / 11.7 | 12.3 / 11.9 |       |   12.1 / 10.3 |   13.0 / 11.0 |               |            |
| largest residual over 30 samples (mV)        |       9.0 |      20.0 |           |          11.5 |          13.0 |               |            |
| CPU time (s)                                 |       347 |       323 |        12 |           316 |           274 |            12 |            |

The slicer_pair bench of the slicer pair's own configuration decides in 127.1, 186.8 and 89.4 ps at tt, ss and ff (copy of its sign-off run in build/h5/slicer_pair_final, about 14 CPU seconds for the three corners), where the schematic of commit a076dba decided in 92.8, 134.6 and 67.4 ps.

The drawn cell meets every dfe row at every corner, the decision row of its own configuration and the residual tap at tt and ff. It misses the offset rows by one sample in 30 at tt and at ss, because the wire adds a systematic offset of 12 to 18 mV to the spread that the schematic has (section 23), and it misses the residual tap at ss with 11.0 mV. The schematic with the same sizes gives 2.0 mV of residual and 4.25 mV of offset at ss (build/h5/slicer2_ss_schem). On the extraction at ss the residual stayed between 8.5 and 11.5 mV when the tail was narrowed to W 12 or W 8, the tap gate pass devices were widened by half or halved, the latch was made 40% wider or 30% narrower, and when the wire between the two slicers, the wire to vref and din, or the wire to taph and tapl was removed, or the matched nets were balanced. Wider latch devices raised it to 18.5 mV. Removing the wire of the latch and inverter nets brought it to 2.0 mV, and removing only the wire between set or rst and the StrongARM nodes to 4.5 mV, so the residual comes mostly from the set and rst straps beside the outputs (1.75 fF from e_outm to e_set against 1.05 fF from e_outp to e_rst). Redrawn with set and rst inverters of W 4 and W 3, one finger each, the residual at ss fell to 5.5 and 5.0 mV, but the nominal offset at tt rose to 14.75 and 15.25 mV, so the cell keeps W 6.

## 25. Mirrored rows

The rows of section 24 placed all four tap gate pass devices on the m side of the tail and the inverters and latch on the p side, so no m-side net had the same neighbours as its twin, and the set and rst straps coupled 1.75 and 1.05 fF to the two outputs. Each row is now drawn as a left half, the tail, and the mirror image of the left half in which every m-side device is replaced by its twin (xm by xp, outm by outp, set by rst, gm by gp, s1 to s4 by r1 to r4, q by qb). The right half reverses the left half's fingers, so a twin of one finger carries the opposite orientation flag and a twin of an even count the same one. Both rows are drawn the same way round. Each pair of twin nets then shares one track level, and the output pair keeps its swap of levels at the axis. The faults below were met on the way, with the figures of the slicer bench (nominal) from build/h6.

1. The substrate taps, set every 12 fingers from the left, fell inside the nfet segment right of the tail, so the right half sat 1.7 um further out than the left. The offsets rose to 16.75 and 17.75 mV at tt (slicer_b_tt). Taps now come every 20 fingers, so that none falls inside a mirrored segment.
2. The spine of din stood at the middle of its straps over the m half, while vref, a capacitor top plate, has its spine right of the rows. e_xm then carried 1.13 fF to din against 0.18 fF from e_xp to vref. The spine of din now stands at the mirror image of vref's, and the offsets at tt fell to 5.0 and 5.0 mV (slicer_c_tt).
3. The latch outputs now reach both halves of their own row and both halves of the other, so q and qb carry about 30 fF of wire instead of 13.5 fF, and the dfe bench at ss gave a loop slack of -34.2 ps (dfe_ss). The latch was resized on the drawn cell at ss (dfe bench, one run each).

The variants below are listed with their loop slack at ss. The last column marks the variants drawn with the other slicer's q and qb kept above the tap gate tracks (fault 4).

| Series PMOS | Hold NMOS | Other change                            | q above the tap gates | Loop slack (ps) |
|------------:|----------:|-----------------------------------------|-----------------------|----------------:|
|           8 |         2 |                                         | no                    |          -34.18 |
|           8 |         2 |                                         | yes                   |          -38.92 |
|          12 |         2 |                                         | yes                   |          -11.93 |
|          14 |         2 |                                         | yes                   |           -5.33 |
|          16 |         2 |                                         | yes                   |           -5.58 |
|          20 |         2 |                                         | yes                   |          -21.18 |
|          10 |         2 | clear NMOS W 4                          | yes                   |          -43.21 |
|          10 |         2 | set and rst inverter PMOS W 8           | yes                   |          -59.72 |
|          14 |         2 | pass devices beside the StrongARM PMOS  | yes                   |           -9.39 |
|          14 |         2 | inverters outermost, pass devices inward| yes                   |          -74.66 |
|          14 |       1.5 | pass devices beside the StrongARM PMOS  | yes                   |           -5.19 |
|          14 |       1.5 | pass devices beside the StrongARM PMOS  | no                    |           -5.23 |
|          14 |       1.5 |                                         | no                    |           -0.04 |
|          16 |       1.5 |                                         | no                    |           -2.43 |
|          13 |       1.5 |                                         | no                    |          -38.01 |
|          14 |       1.5 | clear NMOS W 2.5                        | no                    |          -68.56 |
|          14 |         1 |                                         | no                    |            3.68 |

The cell takes a series PMOS of W 14 and a hold NMOS of W 1. W 13 splits into fingers of 3.25 um, which reshuffles the track levels, so the margin is narrow and a changed circuit has to check it again.

4. Keeping the other slicer's q and qb tracks above the tap gate tracks balanced e_gm against e_gp within 0.03 fF, but cost 5 ps of loop slack and left the residual tap at ss at 10 mV (slicer_e_ss), so it was dropped. With the din spine mirrored, e_gm and e_gp differ by 0.07 fF without it.

In the extraction at tt the total capacitance of xm and xp agrees within 0.04 fF, that of outm and outp within 0.06 fF, that of gm and gp within 0.2 fF, and that of set and rst within 0.36 fF. Only the nets that cross the axis differ by more. q and qb differ by 1.2 to 1.5 fF in total and by up to 0.9 fF in their coupling to one third net, because they run on two levels across the whole row and only the output pair swaps its levels. The residual tap at ss stayed between 9 and 11.5 mV through every step above, and also with the tap gate nodes balanced, so it no longer comes from the set and rst straps, and its cause is still open.

The figures below come from the capacitance-only extraction of the cell drawn on commit ef70889 (103.6 by 30.9 um, 3,201.1 um2, 414.9 fF of wire). The dfe runs are build/h6/dfe_f_tt, dfe_f_ss and dfe_f_ff, with the CPU time of the sign-off command from /usr/bin/time and up to four runs sharing the machine.

| Figure (dfe bench)                          | tt, drawn | ss, drawn | ff, drawn | Row                |
|---------------------------------------------|----------:|----------:|----------:|--------------------|
| tap at code 31 (mV)                         |    132.81 |    131.84 |    137.70 | at least 100 at ss |
| tap at code 14, weaker slicer (mV)          |     87.89 |     82.52 |     92.29 | 72 to 98           |
| tap at code 14, stronger slicer (mV)        |     87.89 |     84.96 |     92.77 | at most 98         |
| centre shift at code 14, even (mV)          |     -5.37 |     -4.88 |     -4.39 |                    |
| centre shift at code 14, odd (mV)           |     -5.37 |    -12.21 |     -3.91 |                    |
| decision time at 10 mV (ps)                 |    103.68 |    147.09 |     71.61 | at most 200        |
| loop slack (ps)                             |    142.74 |      3.68 |    242.97 | at least 0         |
| loop errors                                 |         0 |         0 |         0 | 0                  |
| CPU time of the bench (s)                   |       102 |       108 |       107 |                    |

The slicer bench figures below come from runs build/h6/slicer_m_tt, slicer_m_ss and slicer_m_ff (30 mismatch samples and the nominal run, four runs at a time) and slicer_f_tt, slicer_f_ss and slicer_f_ff (nominal only, whose CPU time is given). The spread is the standard deviation over the 30 samples.

| Figure (slicer bench)                 | tt, drawn |   ss, drawn |  ff, drawn | Row        |
|---------------------------------------|----------:|------------:|-----------:|------------|
| offset, no mismatch (mV)              |      6.25 |        8.75 |       8.75 |            |
| even / odd offset, no mismatch (mV)   | 6.0 / 5.5 | 3.25 / 3.25 | 8.5 / 8.25 |            |
| residual tap, no mismatch (mV)        |       1.5 |        11.0 |        0.5 | at most 3  |
| worst offset of 30 samples (mV)       |     30.25 |       32.25 |      31.75 | at most 40 |
| spread of the even / odd offset (mV)  | 9.6 / 7.7 |  10.0 / 7.9 |  9.8 / 7.7 |            |
| largest residual over 30 samples (mV) |      10.0 |        18.5 |        8.0 |            |
| CPU time, mismatch run (s)            |       403 |         317 |        371 |            |
| CPU time, nominal run (s)             |        12 |          11 |         13 |            |

The slicer_pair bench of the slicer pair's own configuration decides in 126.0, 182.4 and 89.2 ps at tt, ss and ff (copy of its sign-off run in build/h6/slicer_pair_f, 17 CPU seconds for DRC, LVS, the three corners and the fault), and the run passes with zero DRC errors, an LVS match and its fault caught.

The mirrored cell meets both offset rows at tt and at ss, and the worst of 30 samples at ff is 31.75 mV. It meets every dfe row at every corner and the decision row of its own configuration. The nominal offset, 6.25, 8.75 and 8.75 mV at tt, ss and ff, is still above the 5 mV aimed at. At ss most of it is half the residual tap, and at ff the schematic itself gives 6.25 mV (section 24). It misses the residual tap at ss with 11.0 mV, whose cause is open. q and qb are the one matched pair left unequal, and a twisted crossing of q and qb like that of the outputs is the next step.
