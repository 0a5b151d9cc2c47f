# Link bench failures

Each figure in these notes comes from the model bench (benches/link.py model) at the corner named with it, on parameters measured from ngspice runs of the schematic (no layout is extracted yet). A margin is the model's estimate at 1e-12 with 5 ps rms jitter, 2 mV rms noise and slicer offsets of +40 and -40 mV.

## 1. Timing margin with pair-wise staggering at tt

Cause. With the parameter set of the tt block runs and the codes that the logic found on the model (13,394 word clocks), the worst DQ had no margin with staggering pair-wise (0 UI, DQ 8 and DQ 12 near 0 while the other DQ lay between 0.17 and 0.49 UI). The model's worst receive-pad eye over 520 random bits was 86.8 mV and 0.33 UI wide with staggering pair-wise, against 228 mV with staggering off. DQ 8 and DQ 12 lead the clk0 pairs 4 and 6. The cause is not yet found.

Fix. No change was made in the link bench. After the driver's legs were switched from early and late predriver taps, and with the model's later statistical margin, the same bench code on the committed tt parameter set gave 0.282 UI with staggering pair-wise (worst DQ 7) and 0.318 UI with staggering off, and a worst pad eye of 230 mV and 0.56 UI (pair-wise) against 378 mV (off), over 520 random bits. Which of the two changes closed the gap was not separated.

## 2. Timing margin at ss and ff, training with staggering off at ff

Cause. On the committed ss parameter set the logic trained all 16 DQ in 13,386 word clocks (pair-wise) and 13,400 (off), but the margin was 0 UI pair-wise (worst DQ 1) and 0.008 UI with staggering off (worst DQ 9). The model's worst pad eye at ss was 180 mV and 0.47 UI pair-wise and 303 mV and 0.42 UI off, over 520 random bits. On the committed ff set the pair-wise margin was 0.160 UI (worst DQ 6, pad eye 284 mV and 0.61 UI), and training with staggering off ended with fail set and DQ 0 masked, its reference left at code 127. The causes are not yet found.

Fix. None yet. Both stay missed on the model.

## 3. Block runs over their CPU budget

Cause. The block runs of one corner took 472 CPU seconds at tt on a shared machine, against about 300 for the whole model bench. The deskew table (201 s, one clock burst per code on the lane's load) and the transmit framing run (82 s, the clock cell and serializer for 24 ns) are the largest.

Fix. None yet for those two. In runs of the same decks at tt, an operating point for each reference code took 75 CPU seconds and threshold searches at a 2 ps step took 190 s. The reference table is now read from the ladder's taps in one operating point, with the decoder checked at eight codes (19 s), and the tap is measured at codes 0 and 31 only, the other codes following the tap DAC's current (48 s).

## 4. Timing margin at ss after the driver repair

The repaired driver of e6927b8 left the ss margin where it was. The model bench on 6f34d1e (schematic, block runs of that commit, codes trained by the logic on the model at tap code 31) gives the margins below.

| Corner | Pair-wise (UI) | Worst DQ | Staggering off (UI) | Worst DQ |
|---|---|---|---|---|
| tt | 0.213 | 7 | 0.295 | 9 |
| ss | 0 | 1 | 0.119 | 9 |
| ff | 0.225 | 6 | 0.299 | 11 |

At ss with pair-wise staggering 13 of the 16 DQ have no margin, and DQ 1 is only the first of them.

Cause. The DFE tap is far too large at ss. Training runs at the tap code that software writes, code 31, and the tap DAC turns that code into 134.8 mV at ss, 101.6 mV at tt and 64.5 mV at ff. The first post-cursor that the tap cancels hardly moves with the corner. The tap that centres the 1e-12 eye after a 0 and after a 1 at the trained instants of the 16 DQ averages 87.7 mV at ss, 86.6 mV at tt and 84.4 mV at ff with pair-wise staggering (75.6 to 104.8 mV over the DQ and slicers at ss). At ss the tap is therefore about 47 mV too large. After a 0 the odd slicer decides at Vref less the tap less its 40 mV offset, which lies below the highest 0 of the eye, so that slicer errs at every phase.

The table below takes the margin of DQ 1 at ss (pair-wise, codes of the run) apart, one term at a time. Early and late are the distances from the trained instant to the 1e-12 contour. They were computed with the model's statistical-eye functions on the parameter set and codes of the run, and the first row gives the bench's figure.

| Case | Even slicer, early and late (ps) | Odd slicer, early and late (ps) | Margin (UI) |
|---|---|---|---|
| as specified | 118.5, 79.6 | closed at every phase | 0 |
| jitter and noise off | 130.5, 87.4 | closed at every phase | 0 |
| offsets 0 | 140.6, 104.1 | 161.0, 83.6 | 0.268 |
| offsets 0, jitter and noise off | 151.3, 111.8 | 171.5, 92.0 | 0.295 |
| +40 mV on both slicers | 118.5, 79.6 | 139.0, 59.1 | 0.189 |
| -40 mV on both slicers | closed at every phase | closed at every phase | 0 |
| adjacent lines only (DQ 0 and DQ 2) | 138.1, 128.8 | 151.0, 82.6 | 0.264 |
| every other line quiet | 206.2, 213.6 | 231.5, 207.5 | 0.660 |

At the odd slicer's trained instant, after a 0, the highest 0 lies at 1007.1 mV and the lowest 1 at 1208.7 mV at 1e-12 with the 2 mV noise, while the slicer decides at 1002.4 mV. The tap that would centre the eyes is 81.1 mV for the odd slicer and 86.7 mV for the even one. With tap code 21 (91.6 mV) and the other codes held, DQ 1 has 0.270 UI. Jitter and noise take 0.025 to 0.027 UI in every case, so they do not set the figure.

The sampling instants are late in the eye. With the offsets at 0, the centre of the 1e-12 eye lies 18 ps before the even slicer's instant and 39 ps before the odd slicer's. The odd slicer's further 20 ps is the clock receiver's duty error (21.5 ps at ss), which training cannot remove because both slicers of a DQ share one deskew code. Training also places Vref on the error-free window of 512 bits a code, and on the retrained codes below it lies between 7 mV above and 16 mV below the centre of the 1e-12 eye.

The logic was trained again on the model at ss with other tap codes written before training (same parameter set and seed), and the margin was taken by the bench's margin code. The table below gives the worst DQ of each run.

| Tap code (mV at ss) | Pair-wise (UI) | Worst DQ | Staggering off (UI) | Worst DQ |
|---|---|---|---|---|
| 31 (134.8) | 0 | 1 | 0.119 | 9 |
| 21 (91.6) | 0 | 6 | 0.205 | 5 |
| 20 (87.3) | 0.031 | 7 | 0.222 | 8 |
| 19 (82.9) | 0.044 | 2 | 0.221 | 8 |
| 18 (78.5) | 0.090 | 5 | 0.235 | 8 |
| 17 (74.1) | 0.062 | 10 | 0.249 | 8 |
| 16 (69.8) | training failed, DQ 0 masked | | not run | |
| 15 (65.5) | not run | | 0.197 | 5 |
| 14 (61.1) | training failed, DQ 0 masked | | not run | |

In the same way at tt, tap code 28 (91.9 mV) gives 0.261 UI pair-wise (worst DQ 10) and 0.288 UI with staggering off, against 0.213 and 0.295 UI at code 31. Codes 26 and 24 give 0.238 and 0.211 UI pair-wise. At ff code 31 is the top of the tap DAC and still about 20 mV short. A tap of 84 mV, which the DAC cannot give, would raise DQ 6 from 0.225 to 0.317 UI pair-wise with its codes held.

Pair-wise staggering at ss stays short even with the tap set. The best Vref and deskew codes of each DQ, searched on the statistical eye within 10 Vref codes and 6 deskew codes of the trained ones, bring the worst DQ to 0.169 to 0.177 UI pair-wise at tap codes 18 to 21, and to 0.271 to 0.273 UI with staggering off at codes 16 to 20. The pair-wise eye is too low. At 1e-12 the inner DQ (2 to 13) open 125 to 151 mV at their trained instants on the tap-18 codes, against 245 to 270 mV with staggering off on the tap-17 codes, and the offsets take 80 mV of either. At the instant of DQ 5 the adjacent line half a UI late (DQ 6) moves the pad over 148.8 mV, the adjacent line on the same launch (DQ 4) over 72.3 mV, and the two late lines two away (DQ 3 and DQ 7) over 56 mV each. With staggering off the adjacent lines of DQ 8 give 71.4 mV each and those two away 41.0 mV each. Note that the model holds no shared supply impedance, so the gain that staggering is meant for, fewer simultaneous edges on the supply, cannot show in it.

Fix. None yet. Model and logic were left unchanged. The steps below would close part of the gap, each with the figure it moved in the runs above.

| Step | Effect |
|---|---|
| tap code written for the corner, or a tap search added to the software's training (codes 17 to 18 at ss, 28 at tt, 31 at ff) | ss off 0.119 to 0.249 UI, ss pair-wise 0 to 0.090 UI, tt pair-wise 0.213 to 0.261 UI, ff unchanged |
| tap DAC whose code 31 spreads less over the corners (64.5 to 134.8 mV now) | ff pair-wise of DQ 6 from 0.225 to 0.317 UI at 84 mV |
| clock receiver's duty error removed from the odd slicer | ss off on the best codes 0.272 to 0.300 UI (tap code 18), pair-wise 0.002 to 0.019 UI at codes 18 to 21 |
| Vref and deskew placed on the 1e-12 eye instead of the error-free window | ss off 0.249 to 0.272 UI, ss pair-wise 0.090 to 0.177 UI |

None of these brings pair-wise staggering to 0.25 UI at ss, which needs a higher eye. The transmit de-emphasis held back in the Stelpa architecture (section 4, voltage budget) is the next lever for it and has not been modelled.

## 5. Training with the finished tap, and DQ 0's Vref window at the DAC's floor

With the finished slicer pair and tap DAC (tap pair on the clocked tail, training code 14) and the model's deskew table on a 2 ps step, the model bench on the slicer pair's schematic (commit 0171aa5, `signoff sim --schematic` at each corner) trained every DQ with pair-wise staggering, but training with staggering off failed DQ 0 at tt, ss and ff (STATUS fail, mask 0x0001, VREF left at 127). Until then the bench stopped on the failed training and printed no margin at all. It now prints the margins, counts a DQ that training failed as 0 UI, because it has no trained sampling instant, and prints the fail mask (train_fail_mask and train_fail_mask_off).

| Figure (model, slicer pair's schematic) | tt | ss | ff |
|---|---|---|---|
| timing margin pair-wise (UI), worst DQ | 0.234, DQ 6 | 0.095, DQ 9 | 0, DQ 0 |
| timing margin off (UI) | 0 (DQ 0 not trained) | 0 (DQ 0 not trained) | 0 (DQ 0 not trained) |
| worst pad eye of 16 DQ, pair-wise / off (mV) | 220 / 359.5 | 174 / 290.7 | 268 / 400.9 |
| word clocks to train, pair-wise | 13,780 | 13,943 | 13,722 |

Cause. The error count of DQ 0 was mapped over Vref and deskew codes on a grid of 4 codes, 580 random bits a point, with the trained tap and the specification's offsets (ff parameter set of that run, pair-wise). DQ 0, the edge line with one neighbour, passes from Vref code 8 to about 100 at the best phases, and the lowest codes read a few errors in 580 bits. With the DFE the decision threshold moves by the tap after each bit, so the pass region in Vref is taller than the eye at the pad, and at the tap of 84 mV its foot reaches the DAC's floor of 0.55 VDDQ. The 512-bit dwells at the lowest codes then read no error, the Vref window touches code 0 and is never centred, and DQ 0 fails with staggering off, where its eye is widest. With pair-wise staggering at ff, the same DQ trained on a window of the second phase near the last deskew code (Vref 103, deskew 123) and has no margin. Trained at tap codes 10, 20 and 31 on the tt parameter set of the slicer branch, staggering off succeeded, so the failure sits near the edge of the window rule rather than in the eye.

Not fixed here. The Vref window rule is the logic's (a window that touches an end code is never centred), the DAC's range is the plan's, and the centring on the two-dimensional pass region is the next change of the logic. The figures stand in signoff/pending under timing_margin and its stretch row.
