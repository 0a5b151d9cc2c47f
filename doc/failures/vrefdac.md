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
