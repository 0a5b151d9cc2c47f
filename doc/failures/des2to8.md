# Deserializer failures

Each figure in these notes comes from an ngspice simulation of the schematic (no layout is extracted yet) made while the cell was designed, on the block's own bench or the lane bench as named, at the corner named with it; a figure called an estimate comes from a calculation, not from a simulation of the circuit. The sign-off figures are those of the README's results table, with their run.

## 1. Hold window after the bit clock

In the first cut, de and do went straight to the transmission gates of their first flops. Those flops sample about two clock-buffer delays after cke or cko reaches the pin, so at ss a de launched up to about 105 ps after cke rising was lost (a launch of 152 ps passed). The bench launches at about 250 ps and passed, but a fast slicer at ff would have had little margin left. Two small inverters now sit in front of each first flop to offset the clock insertion delay. The failing launch window moved to about -95 to +30 ps at ss and -40 to +40 ps at ff, with cke rising at the pin as zero.

## 2. Bytes from before the pattern

The first bench released por 3 ns into each run. With the bit clock shifted by 1.1 ns, the first word was loaded before the pattern had passed through the five stages ahead of the output register, so its bits predated the first sent bit. The framing search starts at the first sent bit, and in four of the sixteen runs no framing fitted any byte (24 capture errors at tt). The cell was not at fault. Releasing por from 9 ns on leaves more than six bit-clock cycles of pattern ahead of the first load, and every run then frames cleanly.

## 3. Bench run time

The first bench ran its transients with a 2 ps step limit, which took 63 s a run and about 17 minutes a corner. A 20 ps limit brings a run to 10 to 15 s, and the setup and hold margins moved by less than 5 ps.

## 4. Clock shift against the deskew range

Cause. The bench shifted its bit clocks by 0 and 1.1 ns and its row named deskew codes 0 and 127, while the deskew cell moves its outputs by 2.3 ns over the codes at ss. The shift had been written for an earlier 6-bit line.

Fix. The bench first runs the deskew cell at codes 0 and 127 at its own corner (the short sweep of the deskew bench, on the kit stand-in load) and shifts cke and cko by the delays of each line, so the phase between them is the cell's own. At tt the shifts are 2152 and 2151 ps at code 0 and 3733 and 3732 ps at code 127 (schematic). The reset is released from 8.5 ns after the first shifted cke edge, in 8 steps over 1.25 ns, so each code sees the same filled pipeline and the same sweep of the reset phase. The row text now says that the clocks are shifted by the cell's delays.

Driving the deserializer through the deskew cell itself was tried first, with the slicer pair on the same clock. One 42 ns run then took 100 CPU s at tt (about 2,700 time points at 4.8 Newton iterations each, schematic), and 69 CPU s with the slicer pair left out and idle devices bypassed, so the 16 runs would take 18 to 27 CPU minutes a corner. The bench stays on shifted sources.

## 5. Bench run time

The 16 runs started one ngspice process each, and each paid the set-up of the cell again. They now run in one ngspice process, the code, clock shift, data and reset instant altered between transients, with idle devices bypassed. The bench took 14.1 CPU minutes at tt on the shared machine (deskew delays about 40 s, 16 runs of about 42 ns at about 50 s each), well over the 2 minutes planned.
