# DFE bench failures

Each figure in these notes comes from an ngspice simulation of the schematic (no layout is extracted yet) on the dfe bench, at the corner named with it, run by `signoff sim` with one thread or by ngspice alone on the deck that signoff wrote. CPU times were taken with `/usr/bin/time` on the shared machine, whose load average stayed between 7 and 8.5 on 8 cores, and the same deck took up to 1.5 times longer when the load was high. The counts of time points and Newton iterations do not depend on the load.

## 1. Bench run time

The bench searched each of its eight thresholds with ten halvings of a 500 mV range. Every halving was a transient of 3.8 ns at a 2 ps step, so the searches alone took 80 runs of at least 1,900 time points. At tt the bench took 181,346 time points and 512,849 iterations, and the three corners took 306, 376 and 402 CPU seconds at tt, ss and ff (commit a944d75), far above the 1.5 CPU minutes a corner that the sign-off run allows.

The levers were tried one at a time on the tt deck, with the thresholds printed. The results are given in the table below.

| Change (tt) | CPU s | Thresholds against the 2 ps run | Other figures |
|---|---|---|---|
| 2 ps step, as before | 313 | | |
| 5 ps step | 156 | one of eight moved by one step (0.49 mV) | within 0.4 ps |
| 10 ps step | 120 | moved by up to 4.4 mV | decision_ps 4.8 ps lower |
| 20 ps step, 2 ps points forced over each trial edge | 256 | three moved by one to three steps | within 0.4 ps |
| two trials a run, after a forced 1 and a forced 0 (2 ps) | 152 | moved by up to 2.2 mV | not compared |
| 5 ps step with bypass and KLU | 115 | moved by up to 2.9 mV | decision_ps 2.8 ps lower |

Several trials in one run are not independent, although the slicers reset every period. vref is driven through 1 kohm onto 1.25 pF, so it keeps about a third of the kick of an edge one period later, and a trial then depends on the levels and decisions of the trials before it. Bypass skipped devices of the StrongARM near its balance point, and KLU did not factor this small matrix faster. None of these three was kept.

The bench now runs every trial from the operating point as before, at a 5 ps step. Code 0 is searched over 62.5 mV either side of vref in seven halvings, and code 31 over 250 mV from the code 0 result in eight, so each threshold is resolved to 0.98 mV instead of 0.49 mV. The tap row asks for 100 mV and the decision run for 10 mV beyond the threshold, so this resolution moves no row. A threshold that ends in the first or last step of its range voids the figures. The latch of the searched slicer is read 200 ps after the StrongARM resets instead of 50 ps before the next edge, so a run ends at about 2.7 ns for the even slicer and 3.3 ns for the odd one. The check of the forced slicer now reads the decision that steered the tap of the trial. The loop run ends at 14.5 ns, after its last read at 14.3 ns, and only the probed nets are saved. The tap code comes from ideal sources instead of five kit buffers. The code is static in every run, and the buffers took 28% of the run time (85.5 and 61.5 CPU s at tt, with 144,187 and 145,152 iterations). Without them one code 0 threshold at tt moved by one step, and a resistor in place of each buffer did not move it back.

The bench now takes 60 search runs, and 49,110 time points and 145,152 iterations at tt. The figures before and after the change at each corner are given in the table below, from `signoff sim` at commit a944d75 and with the new deck. The timing figures printed by the loop and decision runs (te, tde, to, tq and tqb) agree within 1 ps, and tfirst within 0.1 ps.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| CPU s | 306 | 65 | 376 | 63 | 402 | 97 |
| tap_mv | 89.36 | 90.82 | 128.91 | 128.91 | 59.57 | 60.55 |
| loop_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| loop_slack_wide_ps | 253.78 | 253.82 | 154.54 | 155.48 | 322.39 | 322.26 |
| strongarm_wide_ps | 57.23 | 57.09 | 81.99 | 81.23 | 40.83 | 40.84 |
| decision_ps | 85.81 | 85.24 | 111.61 | 112.57 | 58.11 | 57.38 |
| loop_slack_ps | 225.20 | 225.67 | 124.92 | 124.14 | 305.11 | 305.72 |

The ff run took 146,049 iterations, as many as tt, and its higher CPU time came from the load of the machine. A repeat of the tt deck at a load average of 8.3 took 93 CPU s. The decision figures move by up to 1 ps because a threshold may now lie up to 0.49 mV from the one the finer search found, which changes the 10 mV overdrive by up to 5%.

## 2. Forcing pulses that added

The forcing sources of the threshold searches and of the decision-time runs (two pulse sources in series on din) were altered to a 1.25 ns period with the second one clock period after the first, so from the second forced edge on both pulsed together and din was forced with twice the set swing. Each source now gives one pulse in the run (10 ns period). On the dfe bench (schematic) the tap moved from 128.9 to 127.9 mV at ss and from 90.8 to 89.8 mV at tt, and the loop slack at tt from 225.7 to 232.4 ps; no other row moved by more than 0.1 ps.

## 3. Searches for the finished tap

The finished slicer pair's tap moves the threshold after a forced 0 about 1.5 times as far as after a forced 1 (slicer notes, section 12), and at code 31 at ss the falling threshold reached -246 mV, past the end of the 250 mV range, which voided the run (build/h1/dfe_ss4). The code 31 searches now cover 500 mV in nine halvings, and four more searches of the same kind find both slicers' thresholds at the training code, so a run makes 80 search runs instead of 60. The latches are held by .ic through every operating point (slicer notes, section 10). The bench took 79, 68 and 76 CPU seconds at tt, ss and ff (runs build/h1/dfe_tt9, dfe_ss9 and dfe_ff9, timed with /usr/bin/time, three benches sharing the machine), against 65, 63 and 97 before.
