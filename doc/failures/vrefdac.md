# Reference DAC bench: design failures

The reference DAC bench sweeps all 128 codes of stelpa_vrefdac in DC, runs a full-scale step with both slicers clocked afterwards, and runs a cold start at code 31. Each figure in these notes comes from an ngspice simulation of the schematic on this bench, run through `signoff sim` with one thread at the corner named with it. CPU times are user seconds of the whole run. The machine was shared, and the same tt deck took 236 s in one run and 275 s in another, so iteration counts are given where two runs are compared.

## 1. Bench cost

The bench cost 236 CPU s at tt. A run of the same deck with `rusage` after each analysis split the cost as in the following table (tt, schematic, 275 s in all on that run).

| Analysis                          | Time points         | Newton iterations | CPU s |
|-----------------------------------|---------------------|-------------------|-------|
| DC sweep, 128 codes               | 128                 | 14382             | 100   |
| Full-scale step and kickback      | 4402                | 10403             | 82    |
| Cold start, 130 ns                | 3952 (216 rejected) | 17955             | 93    |

Three causes were found.

1. In the HSPICE compatibility mode that the kit needs, ngspice solves every point of a DC sweep as a fresh operating point and does not start from the previous code. At 62 of the 128 codes the plain Newton attempt ran its 100 iterations without converging, and dynamic gmin stepping then solved the point. The stall is in the DAC itself, because it remained with ideal sources on the code pins and the slicer, termination and bias removed.
2. Both transients gave a print step and no maximum step, and ngspice then caps the step at the print step (20 ps and 50 ps). The full-scale step run took 4402 points for 85 ns, nearly one every 20 ps, also through the 68 ns of settling without clocks.
3. The cold start runs 100 clock periods at about 32 time points each, and every Newton iteration evaluates the 526 transistors of the DAC. Without the DAC the same 30 ns of cold start took the same iterations at a tenth of the CPU time.

The deck now sets `.options klu noopiter`, so every point of the sweep starts with gmin stepping, and both transients take a maximum step of 1 ns. The step is still set by the truncation error and the clock edges near the slicer events. The iteration counts after the change are given in the following table (tt, schematic).

| Analysis                          | Iterations before | Iterations after |
|-----------------------------------|-------------------|------------------|
| DC sweep, 128 codes               | 14382             | 9738             |
| Full-scale step and kickback      | 10403             | 2491             |
| Cold start, 130 ns                | 17955             | 16587            |

The figures of the bench before and after the change, at tt on the schematic, are compared in the following table. The largest difference over the 128 DC references was 0.1 nV, the resolution of the written data. The settling time moved by 14 ps, because the band crossing is interpolated between points up to 1 ns apart. A 200 ps maximum step gave 33.032 ns again for 30% more iterations in that transient. The kickback moved by 0.016 mV, within the spread of the step choices, since the earlier deck had found 0.05 mV more at a 5 ps cap than at the 20 ps cap.

| Figure               | Before  | After   |
|----------------------|---------|---------|
| codes_swept          | 128     | 128     |
| vref_min_frac        | 0.55035 | 0.55035 |
| vref_max_frac        | 0.90114 | 0.90114 |
| step_max_mv          | 4.9719  | 4.9719  |
| step_min_mv          | 4.9719  | 4.9719  |
| step_mid_mv          | 4.9719  | 4.9719  |
| nonmonotonic_steps   | 0       | 0       |
| vref_error_uv        | 2061.4  | 2061.4  |
| ladder_ua            | 243.33  | 243.33  |
| term_ohm             | 60.001  | 60.001  |
| bias_ckrx_ua         | 48.659  | 48.659  |
| bias_tap_ua          | 48.659  | 48.659  |
| settle_ns            | 33.032  | 33.046  |
| kickback_mv          | 1.9684  | 1.9844  |
| startup_ns           | 68.131  | 68.132  |

The cost of the whole bench per corner is given in the following table (schematic, whole deck).

| Corner | CPU s before | CPU s after |
|--------|--------------|-------------|
| tt     | 236          | 129         |
| ss     | 240          | 131         |
| ff     | 482          | 268         |

The bench stays above 90 CPU s a corner. The cold start alone takes about 60 s at tt, set by the clocked slicers and the size of the DAC. At ff the code sweep still needs gmin stepping at every code, and its 29329 iterations took 156 s of the run.

## 2. Changes that were measured and dropped

Each of the following changes was tried on the same bench and dropped for the reason given.

| Change                                             | Result                                                                   |
|----------------------------------------------------|--------------------------------------------------------------------------|
| Codes stepped in a transient, 60 ns a code         | a code step settles with about 16 ns at tt, still 136 uV off after 59 ns |
| Codes stepped in Gray order with 1 us steps        | about 60 iterations a code at tt and 400 at ff, more than the DC sweep   |
| rshunt of 1e12 ohm                                 | no gmin stepping at tt, but every reference moved by 1.4 uV              |
| gmin of 1e-10                                      | references moved by 20 uV                                                |
| Source stepping in place of gmin stepping at ff    | converged to another solution, 40 uV off at code 1                       |
| gminfactor of 1000                                 | 6200 sweep iterations at tt but 48385 at ff, against 29329 at the default |
| Device bypass                                      | 30% less load time, but startup 71.9 ns and the final level 0.9 mV lower |
| Gear integration on the cold start                 | 21112 iterations against 16586                                           |

The Gray-order transient also showed that at the project's relative tolerance of 1e-3 a point can be accepted up to 1 mV from its settled level, so a stepped transient needs a tighter tolerance of its own to replace the DC sweep.

## 3. Reference at ff in the lane

In the clean-clone run of commit ef4e07c (lane bench, ff, schematic, Vref code 53) the reference departed 5.88 mV from its final value over the compared words, against 0.53 mV at tt and 0.24 mV at ss. The lane's waveforms show a start transient, not a drift. The lane's initial solution put vref at 0.931 V, where code 53 gives 1.317 V, and vref then rose with the settling time constant of the DAC, about 9 ns. The word means are given in the following table (10 ns words, from the lane's saved vref).

| Word      | Mean vref (mV)   |
|-----------|------------------|
| 20-30 ns  | 1265.8           |
| 30-40 ns  | 1298.6           |
| 40-50 ns  | 1310.5           |
| 50-60 ns  | 1314.5           |
| 60-70 ns  | 1315.7           |
| 70-80 ns  | 1316.3           |
| 80-260 ns | 1316.4 to 1316.8 |

The compared window of that run begins at 40 ns, so its first word still stood 6 mV low.

That initial solution is not a solution of the circuit. With its code pins at the rails, every decoder output of the DAC sat between 0.65 and 1.34 V, every fine and coarse switch was partly on, taps 10 to 100 of the string all sat at 0.9305 V, and the VDD and VDDQ sources delivered 2.32 A and 1.74 A. The bias input (iin) stood at 0.36 mV. The lane's own deck, rerun with an operating point in place of its transient, gave the same solution. ngspice reported that dynamic gmin stepping failed and that true gmin stepping completed. With device bypass off (bypass=0 in place of the lane's bypass=1), dynamic and true gmin stepping and source stepping all failed, with singular-matrix warnings at the internal body nodes of the forwarded-clock driver (xdrv_ckp) and the clock receiver (xckrx). With bypass on, gmin stepping thus accepted a point that is not a solution.

The DAC itself holds its level. A short deck of the DAC alone at ff was built with the lane's tie cells on the code pins at code 53, the slicer pair as its load, and the lane's string levels as .nodeset. Its operating point converged with plain Newton in 74 iterations, with vref at 1.31696 V and the decoders at the rails. The same deck was then run for 260 ns with the lane's options and its 10 ps step, with both slicers clocked at 800 MHz and a PRBS7 stream at 1.6 Gb/s between 0.8 and 1.8 V on their input (393 CPU s). The results are given in the following table.

| Figure                                           | Lane, ef4e07c    | Short deck         |
|--------------------------------------------------|------------------|--------------------|
| vref at the first time point (mV)                | 930.5            | 1316.96            |
| word means from 20 ns on (mV)                    | 1265.8 to 1316.8 | 1316.14 to 1316.48 |
| reference_error_mv, window from 40 ns            | 5.88             | 0.054              |
| reference_error_mv, windows from 100 and 200 ns  |                  | 0.220, 0.221       |
| group bus 6 and tap 53, change over the run (mV) |                  | 0.4                |

Neither the slicers' kickback nor a node held by leakage moves the reference by more than 0.22 mV, so the cell is unchanged. The lane needs an operating point that is a true solution at ff, which its own deck must provide.

The plain-Newton stall of section 1 was located with ideal sources on the code pins and a sweep over codes 50 to 57 at ff. The string alone converged in 4 iterations a code and the seven complement inverters alone in 12. The decoders alone, with neither string nor switches, needed gmin stepping at every code. A 1 Mohm resistor from each of the 64 stack nodes of the decoder NANDs to VSS did not remove the stall. On the fine decoders alone, neither did rshunt=1e12 nor an iteration limit (itl2) of 5000. A single minimum NAND3 of the fine decoder, swept over its eight codes, needed gmin stepping at 4 of them at tt, although each code converged in 9 to 28 iterations when solved in a run of its own. At ff and -20 C a single minimum NMOS with a 100 kohm load also needed gmin stepping at 4 of 8 points, but not at 27 C. The stall thus comes from solving the kit's transistors at a logic node that has to switch, not from a node held only by leakage. The 40 uV by which source stepping differed at code 1 lies within the solver's own tolerance, since a relative tolerance of 1e-3 accepts a Newton update of about 1 mV at 1 V.

## 4. Reference held through the lane's operating point

Cause. The lane gave the string, the group buses, vref, the code bits and the decoder outputs only as nodesets. At ff plain Newton fails on the whole lane, and a nodeset lapses once gmin stepping starts, so the reference was left wherever gmin stepping ended. Short copies of the lane deck at ff were run for 0.1 ns from the operating point (schematic, working tree on top of commit 6f34d1e, the ff parameter set of that tree, codes Vref 53, deskew 39, tap 31, slip 18, ngspice alone). Each of the following ended on the point of section 3, with every string tap between 0.92 and 0.98 V and vref at 930.5 mV:

- the code bits and decoder outputs held at their rails by .ic, the string as nodesets
- the same with an iteration limit (itl1) of 1000, with and without device bypass
- the same with rshunt=1e9

The decoder outputs thus sat at their rails in that point, and the string alone was wrong. VDD and VDDQ still delivered 2.33 A and 1.76 A (1.21 A with the fix below) at the first time point, and 0.03 A and 0.09 A 10 ps later, so the rest of the lane recovers within the first step. The string, whose settling time constant is about 9 ns, does not.

Fix. Every node of the reference DAC that string_levels gives is now held by .ic, which ngspice keeps through the whole operating point, including gmin stepping, and lets go at t=0. The table below gives vref in two 25 ns runs of the same deck from its operating point at ff, before and after the change.

| Window (ns) | Nodesets, mean vref (mV) | Held, mean vref (mV) | Held, range (mV) |
|-------------|--------------------------|----------------------|------------------|
| 0 (first point) | 930.5                | 1317.3               |                  |
| 0-2         | 946.1                    | 1320.1               | 1314.8 to 1322.9 |
| 2-8         | 979.5 to 1054.8          | 1318.6 to 1320.9     | 1318.3 to 1322.0 |
| 8-12        | 1090.8 to 1126.4         | 1316.5 to 1316.7     | 1314.6 to 1318.4 |
| 12-24       | 1160.0 to 1269.7         | 1316.7 to 1317.3     | 1316.5 to 1317.4 |

The reference thus starts at its code's level, moves by up to 5.6 mV while the clocks and the bias start, and stays within 0.5 mV of 1317.0 mV from 12 ns on. The lane's compared bits reach the slicers after 40 ns. The 25 ns run took 175 s of analysis against 129 s with the nodesets.
