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

## 9. Run time of the short run, second round

The short run of section 8 took 2.3, 2.2 and 2.6 CPU minutes at tt, ss and ff in the clean-clone run of commit 083337b, against the 2 minutes that the plan gives the bench. It now lasts 148 ns instead of 160 ns and runs with a maximum step of 17.5 ps instead of 10 ps. It still releases four resets, two with each select at 2/8 and 6/8 of a period, and makes both select changes outside reset, so every row is measured from the same events as before.

Almost every time point sits at the step limit or follows a corner of the clock sources, so the Newton iterations, and with them the CPU time, grow with the simulated time and fall with a longer step. The CPU time of a single run on the shared machine moved by up to a fifth with the load of other runs. The comparisons below therefore come from runs made side by side, and the iteration count, which does not depend on the load, is given with them.

Each reset costs 12.5 to 17.5 ns of the run, and each select change outside reset about 28 ns until the clocks restart. None of them can go, because the phase spread is taken over two releases with each select and the runt row needs both changes outside reset. The run was shortened by the slack around them:

- The second and third resets start 1.25 ns earlier each, 0.74 ns after the first ck200 rising edge of the release before them at ss.
- The third reset is released 2.5 ns sooner, 4.09 ns after the select change, which is still more than the three clk0 periods of section 2.
- The run ends 1.1 ns after the last ck800 edge that the fifth word since the first select change needs at ss, one word earlier than before. Five words (40 bits) are compared at tt and ss and six at ff.

The post script now fails when the first ck200 rising edge after a release comes after the next reset or select change, so a slower corner cannot move a phase without notice. The 16-reset sweep of make txclk-sweep passes this check at ss, with a spread of 0.6 ps over its 16 releases (signoff run of the sweep deck, working tree on top of commit 037f23d, schematic; tt and ff not run). The fourth reset and the first select change keep their 1.6 to 1.7 ns of slack at ss, because 0.4 ns would leave too little for the crossed corners. The power-up reset could be released one period sooner only with three clk0 edges before its release, at the limit of section 2, for less than 1% of the run. The restart after a select change is tied to the strobes of the release control, which follow the fourth release. Moving the second change 5 ns later would fit a third word between the changes, but by the strobe times of the present run the request would then drop 6.6 ns after the change, while the mux is still switching over, which is not the case that the runt row measures (an estimate, not simulated).

The table below gives the figures at tt for maximum steps from 5 ps to 17.5 ps, from ngspice runs of one deck written by signoff (schematic, working tree on top of commit 122e722 with the driver cells of that commit, the third reset 2.5 ns longer than in the final deck). The edge column gives the largest shift of any mid-swing crossing of a saved net from the 5 ps run. The phase spread stayed at 0.2 to 0.3 ps and the shortest pulse at 620.5 to 620.7 ps in every run.

| Maximum step | Time points | Largest edge shift (ps) | ck200_phase_ps | ck200_phase90_ps | duty_err_ps | release_margin_ps | ser_margin_ps |
|---|---|---|---|---|---|---|---|
| 5 ps | 33,393 | | 3914.7 | 4226.8 | -3.5 | 395.8 | 247.9 |
| 10 ps | 18,026 | 0.72 | 3915.1 | 4227.3 | -3.6 | 395.8 | 248.3 |
| 15 ps | 13,421 | 1.99 | 3915.8 | 4228.0 | -3.9 | 395.4 | 249.0 |
| 17.5 ps | 12,055 | 2.72 | 3916.4 | 4228.5 | -4.0 | 395.1 | 249.4 |
| 15 ps, clock B sources | 10,354 | 2.79 | 3915.1 | 4227.6 | -3.4 | 395.6 | 249.5 |

The edges come later as the step grows, and the figures, which are differences of edges, move less than the edges. At 17.5 ps every figure stays within 1.7 ps of the 5 ps run, against 0.5 ps at 10 ps. At ff on the final timing 15 ps took 56,717 Newton iterations and 17.5 ps 53,385, and 15 ps, scaled by the iterations, left the bench at about 2.0 CPU minutes at ff, so 17.5 ps was taken. The 16-reset sweep of make txclk-sweep keeps its 10 ps step.

Clock sources without breakpoints, B sources of the same waveform as in the lane bench, took 43,731 iterations at 15 ps at tt, 13% fewer than pulse sources at 17.5 ps (50,368) for the same edge shift, and 52,461 at ff against 57,487 for pulse sources at 15 ps. On the deck of section 8 at 10 ps every such variant (B sources of time as a formula or a table, of a ramp node, and as Norton currents) stopped with a time step too small at 37.938 ns, a corner of the reset source, and with the reset, select and data sources as B sources too it stopped at 136.97 ns, so the pulse sources stay.

The table below gives every figure of the deck of section 8 (before) and of the present deck (after), from signoff runs made side by side two at a time (schematic, working tree on top of commit 037f23d, with the driver cells of commit 3eae6b2). CPU is the user and system time of signoff sim. The time points and iterations come from ngspice runs of the same decks and cells, also side by side.

| Figure | tt, before | tt, after | ss, before | ss, after | ff, before | ff, after |
|---|---|---|---|---|---|---|
| ck200_phase_ps | 3903.0 | 3904.7 | 3952.6 | 3953.7 | 3867.4 | 3868.3 |
| ck200_phase90_ps | 4215.2 | 4216.8 | 4264.7 | 4265.8 | 4179.6 | 4180.5 |
| ck200_phase_spread_ps | 0.3 | 0.3 | 0.4 | 0.3 | 0.2 | 0.2 |
| release_phases | 4 | 4 | 4 | 4 | 4 | 4 |
| duty_err_ps | 0.4 | -0.4 | 3.9 | 3.2 | -1.9 | -1.5 |
| runt_min_ps | 622.6 | 623.4 | 619.1 | 619.3 | 622.5 | 623.0 |
| release_margin_ps | 405.0 | 403.9 | 436.8 | 436.5 | 382.0 | 381.4 |
| ser_margin_ps | 237.3 | 238.3 | 261.2 | 260.5 | 182.7 | 182.9 |
| ser_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| ser_bits | 48 | 40 | 48 | 40 | 56 | 48 |
| Time points | 19,202 | 11,905 | 19,132 | 11,779 | 19,308 | 12,122 |
| Newton iterations | 71,087 | 50,092 | 67,207 | 46,710 | 75,924 | 54,978 |
| CPU (min) | 2.28 | 1.77 | 2.20 | 1.63 | 3.32 | 2.25 |

Every timing figure moved by at most 1.7 ps. The iterations fell by 30%, 30% and 28% at tt, ss and ff, and the CPU time of the paired runs by 23%, 26% and 32%. The ff pair ran while two lane simulations shared the machine and took 17 to 36% longer per iteration than the tt and ss pairs, so its CPU minutes stand above 2. Scaled by the iterations, the clean-clone run of 083337b would have given about 1.6, 1.5 and 1.9 CPU minutes at tt, ss and ff. ff stays the closest to the plan's 2 minutes, and a loaded machine can still take it over.
