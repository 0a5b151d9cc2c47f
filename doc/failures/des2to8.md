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

## 6. Bench run time, one transient per code

Cause. Profiled at tt (schematic, signoff sim with one thread), the bench took 10.5 CPU minutes. The deskew delays took 37 CPU s in two 14 ns runs of the line at its 10 ps step limit. The first of the 16 deserializer runs, repeated alone, took 42.7 CPU s for 42.4 ns, with 3,746 time points and 13,794 Newton iterations, and the others were alike. Three things set that cost. The 20 ps step limit held the step between edges. cko started 1 ps before the fall of cke (the deskew cell's own phase at both codes), and two breakpoints that close cut the time step to a tenth of their gap four times a cycle, which raised the iteration count by about a third. Every run also spent its first 11 ns filling the pipeline before its release.

Fix. Each code now runs as one transient that holds the 8 reset instants in turn. The transient is cut into segments of 33.75 ns (27 bit-clock cycles). por is asserted 2.5 ns before a segment, released at the segment's step, and the bytes are read until 30 ns after the end of the 1.25 ns sweep, exactly as in a run of its own, so the pipeline is filled once per code. The PRBS7 stream runs on through all segments, and each segment is framed against the 80 bits sent from its own start. qck moves once, about 0.6 ns after por is asserted at tt, and the bench fails if it rises again before one bit-clock cycle after the next release, because the divider would then not have been cleared. cko comes from a behavioural source of the same shape, which sets no breakpoints. The step limit is 100 ps and KLU is selected. The deskew delays come from one burst of four rises per end code, stopped 5 ns (code 0) and 7.5 ns (code 127) after the last rise rather than at 14 ns. They are unchanged to 0.01 ps (2152 and 2151 ps at code 0, 3733 and 3732 ps at code 127, tt).

The figures at tt before and after the change are listed below (des2to8 bench, tt, schematic). The CPU time is the user time of signoff sim on the shared machine, where it varied by up to a quarter between runs of the same deck.

| Figure | Before | After |
|---|---|---|
| capture_errors | 0 | 0 |
| framings_seen | 2 | 2 |
| bytes_checked | 80 | 80 |
| setup_margin_ps | 2581 | 2567 |
| hold_margin_ps | 2405 | 2394 |
| power_uw | 467.3 | 480.2 |
| launch_delay_ps | 229.2 | 241.8 |
| CPU (min) | 10.5 | 4.9 |

The first segment of code 0 has the release, the window and the bits of the former first run, so it shows the effect of the coarser step alone. Its setup margin moved from 2583.2 to 2581.3 ps, its hold margin from 2404.5 to 2403.8 ps, its power from 467.1 to 467.3 uW and its launch delay from 229.2 to 231.0 ps. All 16 former runs sent the same 80 bits, while the segments now send 16 different stretches of the stream. The worst setup and hold margins over the segments therefore lie 11 to 14 ps lower, within the spread of 2567 to 2592 ps (setup) and 2394 to 2411 ps (hold) over the segments, and the largest power covers more data patterns. The launch delay is the median of the delays of rising de edges (229 ps at tt) and falling ones (255 ps). The former 80 bits held one rising edge more than falling ones, and the median over the segments now falls between the two values.

The 2 minutes planned for the bench are not reached. The 16 segments read 80 bytes at 5 ns each, and the deserializer costs about 0.5 CPU s per ns of transient at a 100 ps limit. On a single 42 ns run, a behavioural cke saved another quarter of the iterations but moved single setup and hold values by up to 35 ps, and behavioural data sources moved the launch delay by 20 ps, so neither was taken.

At ss and ff the bench took 3.6 and 4.5 CPU minutes (same machine) and met every row, with setup margins of 2596 and 2538 ps, hold margins of 2362 and 2390 ps, no capture error and 80 bytes at each. The deskew delays there were 2864 and 2863 ps at code 0 and 5177 and 5175 ps at code 127 (ss), and 1686 ps at both lines at code 0 and 2690 and 2689 ps at code 127 (ff).
