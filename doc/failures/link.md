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
