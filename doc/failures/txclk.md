# Design failures of the TX clocking and serializer

Each figure in these notes comes from an ngspice simulation of the schematic (no layout is extracted yet) made while the cell was designed, on the block's own bench or the lane bench as named, at the corner named with it; a figure called an estimate comes from a calculation, not from a simulation of the circuit. The sign-off figures are those of the README's results table, with their run.

## 1. ck400 and ck200 inverted

The first output buffers of the /2 and /4 had three inverters, so ck400 and ck200 sat high through reset and the serializer loaded on the wrong ck200 edge. Each buffer now has two inverters.

## 2. Release held back after a short reset

The select synchroniser has no clear, because it must carry the select through reset. A reset of 2 ns left it unflushed, its first flush after the release looked like a stagger change, and the release came one word late. A reset must last at least three clk0 periods (3.75 ns), and the bench holds its first reset and the one at the select change that long.

## 3. Release launch too close to the clk90 edge

The release was first launched straight from a flop on clk0 falling, 215 ps after that edge. The path from clk0 to ck800 then took about 380 ps at tt, so with clk90 selected the synchroniser sampled only 140 ps after the launch. Two inverters of L 0.25 now delay the launch, which puts it near the middle between the clk90 and the next clk0 sampling edge (more than 400 ps from both at every corner in a short run).

## 4. ck800 duty error

The first clock path (input inverter, AOI22, then the output inverters) gave a high time of 605 ps at tt. Widening the input PMOS fixed clk0, but clk90 then came out 28 ps shorter than clk0. The idle phase, a quarter period away, shared charge with the AOI output through its stack and changed the strength of the pull-up, each on one edge of the active phase only. The gating is now two NAND2s with the enable next to the output, followed by a NAND2 whose pull-down is split into two stacks of opposite order, and both selections agree within 1 ps. Taking clk0 and clk90 straight from the pins makes every ck800 edge pass two pull-ups and two pull-downs. With five stages the error spread from 0 ps at tt to +16 ps at ss, and with four it stays within 3 ps at every corner.

## 5. Pad cell in the bench

With the kit pad cell on the driver output the transient stopped with a time step too small at the ESD diodes. The bench loads the mux and driver with the termination alone, because the pad loads only the driver and not the cells under test.

## 6. Two-strobe hold-off

A first version of the release control waited for two word clocks of unchanged select, clocked by ckw. It delayed the release after every reset by two words and made the reset sweep twice as long. One dirty flag on clk0 and one strobe now suffice, because the mux switches over within five periods and the next strobe is at least eight periods after the change.

## 7. Run time of the bench

The bench's transient of 320 ns took 33 CPU minutes at tt (1,974 s of user time, 70,959 time points) in a run of the schematic through signoff before this change. The run line gave no maximum step, and ngspice then holds every step to the 5 ps print step whenever that is shorter than a fiftieth of the run, so the edges set the step only where they needed less than 5 ps. At ss_cold it ran out of its time limit (Crossed corners, section 4.3).

The deck now gives a maximum step of 10 ps explicitly and selects KLU. The step was chosen from the trials below, each run directly with ngspice on a copy of the deck that signoff wrote at tt (schematic), stopped at 40 ns, and compared edge by edge with the first 40 ns of the 5 ps run. The last column gives the largest shift of any mid-swing crossing of a saved net.

| Maximum step | Options | CPU (s) | Time points | Newton iterations | Largest edge shift (ps) |
|---|---|---|---|---|---|
| 50 ps | SPARSE 1.3 | 79 | 1,903 | 9,470 | 7.7 |
| 50 ps | KLU | 54 | 1,904 | 9,449 | 7.7 |
| 50 ps | KLU, trtol=1 | 123 | 3,565 | 17,206 | 1.8 |
| 20 ps | KLU | 79 | 2,731 | 11,148 | 3.7 |
| 20 ps | KLU, gear | 86 | 2,948 | 11,965 | 8.5 |
| 10 ps | KLU | 109 | 4,754 | 16,711 | 0.83 |
| 10 ps | KLU, bypass=1 | 106 | 4,754 | 16,844 | 0.78 |
| 10 ps | KLU, abstol=1e-10, vntol=1e-5 | 115 | 4,754 | 16,084 | 0.83 |

Without a cap the step settles near 19 ps, because some node of the clock tree or the dividers is switching at almost every instant, and the edges then move by up to 7.7 ps, more than the phase spread that the specification allows. KLU cut factoring and solving from 23 s to 6 s and moved no edge by more than 0.3 ps. Bypass, gear integration and looser Newton tolerances saved nothing. At 10 ps a time point costs about 3.5 Newton iterations of 5 ms each, almost all of it in the models of about 830 transistors.

The table below gives every figure of the whole bench before and after the change, each from a run of the schematic through signoff at the corner named.

| Figure | tt, 5 ps, SPARSE (before) | tt, 10 ps, KLU | ss, 10 ps, KLU | ff, 10 ps, KLU |
|---|---|---|---|---|
| ck200_phase_spread_ps | 0.4 | 0.4 | 0.6 | 0.3 |
| duty_err_ps | 1.2 | 1.0 | 4.4 | -1.4 |
| runt_min_ps | 621.8 | 622.1 | 618.5 | 623.0 |
| release_margin_ps | 406.6 | 406.5 | 438.7 | 383.6 |
| ser_margin_ps | 234.9 | 235.6 | 263.4 | 181.5 |
| ser_errors | 0 | 0 | 0 | 0 |
| ser_bits | 40 | 40 | 40 | 48 |
| CPU (min) | 32.9 | 14.7 | 15.0 | 14.6 |

Over the whole tt run every saved edge stayed within 1.1 ps of the 5 ps run (38,224 time points against 70,959). The bench still costs about five times the 2 to 3 CPU minutes a corner that the plan gives it (open). A whole run at 10 ps needs about 38,000 time points, and 3 minutes allow about 8,000. The sweep of 16 resets alone takes 220 ns, and a reset episode cannot be much shorter than its 13.75 ns, because each release reaches its first ck200 rising edge 8.2 to 9.6 ns after the reset at tt and 8.5 to 9.9 ns at ss. Only a shorter sweep or fewer transistors in it can close the gap. Note also that the serializer section checks exactly the 40 bits that the specification asks for, with no margin, so it cannot be shortened either.

## 8. Short release sweep in the sign-off run

The txclk bench of the sign-off run now releases two resets with each select instead of eight. Each release comes 2 ns after its reset starts plus 2/8 or 6/8 of a clock period, and the select changes and serializer words follow as before, 165 ns earlier. The run is 160 ns instead of 320 ns. The 16-reset sweep is kept unchanged in a second deck, which `make txclk-sweep` runs at tt, ss and ff outside CI through the same post script with eight releases a select.

The two phases come from the full sweep. The release launch moves one clk0 period later, because the free divider starts one edge later, between the releases at 1/8 and 2/8 at tt and ff and between 0 and 1/8 at ss. At 2/8 the por net falls 41 ps before a clk0 rising crossing at the pins at tt, the closest of the swept phases to that point on its late side, and 6/8 is half a period away. Apart from the first release after power-up, which sat 0.4 ps above the rest at tt and stays the first release of the short run, every release of the full sweep gave the same ck200 phase within 0.2 ps. The serializer section runs 5 ns longer than before, so that six words (48 bits) are compared against the 40 bits due.

The table below gives each figure of the full sweep, from the runs of section 7 (txclk bench of commit 04d1124 through signoff, schematic, maximum step 10 ps, KLU), beside those of the short run through signoff (schematic) at the same corner. The full sweep's release_phases was counted afterwards by the present post script on the same waveforms.

| Figure | tt, 16 resets | tt, 4 resets | ss, 16 resets | ss, 4 resets | ff, 16 resets | ff, 4 resets |
|---|---|---|---|---|---|---|
| ck200_phase_spread_ps | 0.4 | 0.3 | 0.6 | 0.4 | 0.3 | 0.3 |
| release_phases | 16 | 4 | 16 | 4 | 16 | 4 |
| duty_err_ps | 1.0 | 1.0 | 4.4 | 4.5 | -1.4 | -1.3 |
| runt_min_ps | 622.1 | 622.1 | 618.5 | 618.5 | 623.0 | 623.0 |
| release_margin_ps | 406.5 | 406.5 | 438.7 | 438.7 | 383.6 | 383.6 |
| ser_margin_ps | 235.6 | 235.6 | 263.4 | 263.4 | 181.5 | 181.5 |
| ser_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| ser_bits | 40 | 48 | 40 | 48 | 48 | 56 |
| CPU (min) | 14.7 | 5.7 | 15.0 | 5.7 | 14.6 | 6.8 |

At tt the short run took 341 s of user time for 19,132 time points, against 884 s and 38,224 points. At ff it took 407 s for 19,197 points, so the cost of a time point varied between 18 and 21 ms on the shared machine. The ck200 phases of the short runs agree with those of the full sweep within 0.1 ps, with the first release after power-up again the highest. At ss the short run reads a spread of 0.4 ps against 0.6 ps, because the lowest release of the full sweep at ss, at 1/8, is not among its phases. The bench still costs somewhat more than 5 CPU minutes a corner, because the part after the resets cannot shrink without changing what it checks. Each select change made outside reset stops the clocks until the second strobe after it raises the request again, about 28 ns later, runts are searched for 35 ns after each change, and the words compared must follow a restart.
