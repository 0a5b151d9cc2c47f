# Deserializer failures

Each figure in these notes comes from an ngspice simulation of the schematic (no layout is extracted yet) made while the cell was designed, on the block's own bench or the lane bench as named, at the corner named with it; a figure called an estimate comes from a calculation, not from a simulation of the circuit. The sign-off figures are those of the README's results table, with their run.

## 1. Hold window after the bit clock

In the first cut, de and do went straight to the transmission gates of their first flops. Those flops sample about two clock-buffer delays after cke or cko reaches the pin, so at ss a de launched up to about 105 ps after cke rising was lost (a launch of 152 ps passed). The bench launches at about 250 ps and passed, but a fast slicer at ff would have had little margin left. Two small inverters now sit in front of each first flop to offset the clock insertion delay. The failing launch window moved to about -95 to +30 ps at ss and -40 to +40 ps at ff, with cke rising at the pin as zero.

## 2. Bytes from before the pattern

The first bench released por 3 ns into each run. With the bit clock shifted by 1.1 ns, the first word was loaded before the pattern had passed through the five stages ahead of the output register, so its bits predated the first sent bit. The framing search starts at the first sent bit, and in four of the sixteen runs no framing fitted any byte (24 capture errors at tt). The cell was not at fault. Releasing por from 9 ns on leaves more than six bit-clock cycles of pattern ahead of the first load, and every run then frames cleanly.

## 3. Bench run time

The first bench ran its transients with a 2 ps step limit, which took 63 s a run and about 17 minutes a corner. A 20 ps limit brings a run to 10 to 15 s, and the setup and hold margins moved by less than 5 ps.
