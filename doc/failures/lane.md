# Lane failures

Each figure in these notes comes from an ngspice simulation of the schematic (no layout is extracted yet) made while the lane was built, on the block's own bench or the lane bench as named, at the corner named with it; a figure called an estimate comes from a calculation, not from a simulation of the circuit. Run times and the profile are of ngspice itself, one thread a run, on an 8-core machine with other runs beside it. The sign-off figures are those of the README's results table, with their run.

## 1. Lossless line behind the POD driver

The lane's launch-phase pre-simulation first loaded the driver with ngspice's lossless T element. The time step collapsed at the first edge of the pad, and 40 ns of simulation had not finished after six minutes. The pre-simulation now uses a 20-section LC ladder of 50 ohm and 200 ps, which runs in under a minute.

## 2. Pad diodes at zero bias

With the kit's plain junction diodes in stelpa_pad, every transient stopped with "timestep too small" once a pad sat at VDDQ. The pad now uses the kit's ESD diode variants (see the references notes).

## 3. Channel sections of 6 ps

With the channel ladder cut into 6 ps sections (130 a line), one Newton iteration of the whole lane took 54 ms against 13.6 ms without the channel, while the channel alone took 2 ms. The coupled ladder filled the lane's sparse matrix. Sections of 20 ps keep the ladder's cutoff near 16 GHz and brought the lane back to 13.6 ms an iteration, with the channel bench's figures unchanged within 0.3 ps and 0.1 mV.

## 4. Time limit of the lane bench

A 240 ns lane took more than 70 CPU minutes a corner, not the 9 minutes that the plan estimated, and the first run was stopped by the bench's 30 minute limit before it wrote its waveforms. The cost is set by about 2,700 transistors (the kit's standard cells of the logic boundary included) at 13.6 ms a Newton iteration or more; a sampling profile (perf) of ngspice running the tt lane put about 45% of the time in the transistor model and 40% in the sparse solver. Section 8 below made it about twice as fast.

## 5. Every vector saved

Without a .save list ngspice kept every node of the lane, about 6 GB at 108 ns, and five lanes run side by side were stopped by the kernel's out-of-memory killer. The lane now saves only the vectors that it measures and stays near 2 GB.

## 6. Neighbour edge from a 1010 run

The lane first took the neighbours' edge from the driver's 1010 run, where the pad never settles and a dip after the pull-down lets go crosses the 80% level twice. It read a 365 ps fall against the driver bench's 198 ps. The pre-simulation now measures the edge on 4 ns runs between the settled levels, and the edge measurement pairs each far crossing with the latest near crossing before it (242 ps rise and 206 ps fall at tt).

## 7. Forwarded clock lost in the lane

The first lanes at ss and tt returned no clock at the receiver after about 10 ns: the differential termination of the clock pair let the POD drivers pull its common mode to ground (see the clock-path notes, section 10). The ss lane of the clean-clone run had therefore printed no figures at all, because its report stopped at the first figure it could not measure. The clock pads now carry the DQ's termination, and the report measures each figure on its own, prints those it has, and names on its error output those it could not measure, whose rows then stand unmeasured.

## 8. TRTOL cut by the co-simulation

ngspice prints "Reducing trtol to 1 for xspice 'A' devices" when a d_cosim instance is present, which makes its truncation-error control seven times stricter than the SPICE default. Over the first 30 ns of the tt lane (schematic), `.option xtrtol=7` cut the analysis time by a factor of 1.6 and `bypass=1` by another 15%, with the receive pad within 7 mV and the sampling clock within 1.5 ps of the strict run. Channel sections of 40 ps instead of 20 ps saved nothing, so the channel stays as it is.

## 9. Operating point at ff

With the clock pads terminated to VDDQ, the ff lane's operating point failed in gmin stepping, source stepping and the transient ramp ("timestep too small" on the clock receiver's input pair). The lane now starts from a power-up with all nodes at 0 V (`uic`); the power-on reset holds the dividers for the first 3 ns.

## 10. Transmit pipeline counted as errors

The ss lane (schematic, 240 ns, Vref code 54, deskew code 16, the clock pads terminated to VDDQ) first counted 11 errors in 288 bits, 9 of them in the first two compared words. The TX gearbox holds its word register in reset for two word-clock edges after the power-on reset, so the first two words sent never reach the pad, and the comparison had counted the zeros sent in their place. The comparison now starts at the third word sent, and the run is 250 ns long so that 16 words (256 bits) are still compared, 2 bits over the specification's 254; a longer run is the first step if the lag grows.

## 11. Reference at the mid level of the POD swing

The tt lane (schematic, 240 ns, Vref code 54 at 1.258 V, deskew code 35) made 1 error in 256 compared bits. Folding the compared bits at the receive pad, with the reference moved up after a 1 and down after a 0 by the 89 mV tap, gave an eye 211 mV high about 1.149 V, so the reference sat 110 mV above its middle: a short 1 after a run of 0s never reaches the upper POD level through the channel, and the eye sits below the mid level of 1.8 V and 0.72 V. The ss and ff lanes showed the same (eye middles at 1.073 V and 1.30 V). The codes are now read from those eyes (Vref 31, 28 and 50; deskew 37, 18 and 46), with each reason in the lane's code file among the test cases, and the clean-clone run of commit f2392cb made no error in 256 bits at any corner.

## 12. Reference still settling when the comparison started

Since the lane starts from a power-up (section 9), its reference charged through the DAC's ladder into the 2 pF on the vref node. In the clean-clone run of commit f2392cb (schematic) it came within 10 mV of its final value only at 84 ns at tt, 112 ns at ss and 49 ns at ff, while the first compared bits reached the receive pad at 42.5, 44.6 and 41.8 ns, where the reference stood 96 mV (tt) and 144 mV (ss) below its final value. Those bits were sliced against a lower reference than the code sets.
The vref node now starts at the level of its code, (0.55 + 0.35 code/127) VDDQ, as an initial condition of the power-up, so the ladder has only the small difference to the real level left to settle. Delaying the FIFO reset instead would have lengthened every run by about 70 ns. The bench prints the largest departure of a word's mean reference from the mean of the last quarter of the compared words (reference_error_mv), and its row holds it to half a step (2.6 mV), so that every compared bit tests the code that was set.

## 13. Lane cost

The lane must come down to about 12 CPU minutes a corner. Each lever was measured over the first 25 ns of the tt lane (schematic), one run at a time on the shared 8-core machine, from ngspice's own rusage report. The table below gives the runs.

| Run | CPU (s) | Iterations | Time points | Load, factor, solve (s) |
|---|---|---|---|---|
| SPARSE 1.3, every logic port buffered | 725 | 13,007 | 3,222 | 338, 195, 135 |
| KLU, kit buffers only where the logic meets a transistor block | 256 | 12,948 | 3,218 | 169, 29, 9.6 |
| as above, maximum step 25 ps instead of 10 ps | 227 | 11,316 | 2,253 (379 rejected) | 147, 27, 8.7 |

KLU (`.options klu`) cut factoring and solving by a factor of 7 to 14. The logic's ports that face only the bench (the words, the slip code and the FIFO reset) lost their kit buffers, 190 transistors, and the slip code now comes from bench sources. Over these 25 ns the receive pad stayed within 1.4 mV and the sampling clock within 4 ps of the first run. The load time fell by half as well, more than the buffers account for, so part of that gain came from a lighter machine. A maximum step of 25 ps saved only 12%, because the steps it allowed needed more Newton iterations and 379 were rejected, and it moved the sampling clock by up to 7.3 ps and the transmit pad by 18.6 mV, so the step stays at 10 ps. The channel ladder alone costs 1.3 ms of the 18.8 ms of a lane iteration, so a vector fit was not built (see the channel notes, section 5).
The pre-simulation now uses KLU and runs 30 ns with 3 ns runs for the edges instead of 40 ns with 4 ns runs. It took 92 CPU seconds at tt, and its launch phase and edges moved by less than 1 ps (241.5 ps rise and 206.0 ps fall).
The device models now take most of the time (69% of the 25 ns run), about 4 Newton iterations at each of about 130 time points a nanosecond, and no solver option changes that.
Over its first 60 ns with KLU the tt lane took 770 CPU seconds (32,600 iterations at 7,821 time points, 541 s of them loading the devices), and from 25 to 60 ns it took 14.7 CPU seconds a nanosecond, so a whole lane at that rate needs about 60 CPU minutes on this machine, far from the 12 minutes aimed at (open). Only fewer transistors in the lane or fewer time points can close that gap.
The first whole tt lane with these changes (schematic, termination in res_high_po, driver before its repair) ran without KLU, because the lane deck's option line still lacked it, and the bench's 110-minute limit stopped it after about 108 CPU minutes on a fully loaded machine, before it wrote its waveforms. The deck now selects KLU, and a unit test checks the option line and the time step.

## 14. Lag search longer than a PRBS7 period

The comparison first searched lags of 0 to 143 bits, longer than the 127-bit period of PRBS7, so a PRBS7 stream at any phase, unrelated to the words sent, could lock with no error. The search now spans the pipeline's own latency, 4 to 6 words from the first word sent with any rotation (48 lags), and two rows judge the result: the lock (lane.word_lock, must be 1) and the word delay (lane.word_delay_words, exactly 5). Counted on the gearboxes, a word takes one word clock to be captured and launched as bytes, one through the serializer, the line and the deserializer, one in the FIFO (the write pointer restarts two 5 ns entries ahead of the read pointer) and two in the window and word_aligned registers. The clean-clone run of commit f2392cb returned it 5 words late at tt, ss and ff, and the analog delay moved only the rotation (10, 7 and 11 bits). Unit tests feed a free-running PRBS7 stream at every phase, a stuck output, words rotated in place and a stream one word early or late, and each of them fails the lock, the error count or the word delay.

## 15. Ideal far ends on the neighbours

The neighbours' far ends were a 200 fF capacitor and an ideal 60 ohm resistor, while the victim's far end has the pad cell and the kit's termination (74 ohm at ss with the earlier generic poly). Both neighbours now end in stelpa_pad and stelpa_term like the victim. They are supplied from the bench's VDDQ source, so that their termination current stays out of the slice's energy.

## 16. Transistor pad eye far below the channel's (diagnostic)

The lane's pad eye before the DFE was 56.4 mV at tt and -113.0 mV at ss in the clean-clone run of commit f2392cb (schematic), far below what the channel allows. To separate the driver from the channel, the lane script takes two diagnostic options that sign-off never uses. With --ideal-victim the whole lane runs with a 40 ohm source carrying the victim's bits, with the neighbours' edge, in place of the victim's mux and driver. With --pads-only the same three sources drive the channel with nothing beyond the pads and terminations, which costs about 2 CPU minutes a corner instead of a whole lane. Both fold 256 bits from the second word that the source sends.
The table below gives the pad eyes of the channel with ideal sources from the --pads-only runs, beside the transistor eyes, all before the driver repair (schematic, termination in res_high_po, neighbours ending in the pad cell and the termination). The ideal eyes are folded over 256 bits, and their widths are taken at the middle of the eye's own levels.

| Corner | Neighbours' edge (ps) | Ideal sources, --pads-only (mV, UI) | Transistor lane, commit f2392cb (mV, UI) |
|---|---|---|---|
| tt | 223.7 | 344.4, 0.59 | 56.4, 0.25 |
| ss | 280.1 | 300.0, 0.55 | -113.0, 0 |

With ideal sources the channel leaves an eye of 300 mV at ss, over twice the 120 mV that the specification asks for, so the driver, not the channel, closes the transistor eye. The figures agree with the review's linear analysis on the lane's own patterns (317 mV at tt) and with its ss lane with an ideal source (275 mV over 247 bits from 90 ns, with ideal far ends on the neighbours).

## 17. Lane cost, second round

Over its first 60 ns at tt (schematic, codes of the clean-clone run of commit c5cbb10: Vref 56, deskew 30, tap 31, slip 17) the lane deck of commit a944d75 took 647 CPU seconds when run on its own. About 190 s of it went to setting up the netlist, because the kit's continuous models hold every bin of a transistor inside its subcircuit and the deck grows to 536,183 lines once expanded. Under signoff, whose ngspice start-up file skips the model checks, the same set-up takes about 23 s. The transient accepted 7,900 time points (132 a nanosecond) with 32,904 Newton iterations. After 30 ns, 56% of the points sat at the 10 ps maximum step, and most of the others followed a breakpoint. ngspice sets one at every corner of a PULSE or PWL source and restarts the step at a tenth of its size there, and the forwarded clock pairs and the neighbours put about 10 corners into every nanosecond.

Each lever was measured on its own over 0 to 60 ns at tt, one or two runs at a time on the shared machine. CPU is the user time of the ngspice process, set-up included. The sampling clock and the receive pad are compared with the run of commit a944d75 from 35 to 60 ns, where 20 rising and 20 falling edges of cke and of cko fall, and the same codes and bits are used throughout. The table below gives the runs.

| Run (tt, schematic, 60 ns) | CPU (s) | Time points, rejected | Iterations | cke, cko against a944d75 (ps) | Receive pad against a944d75 (mV) |
|---|---|---|---|---|---|
| deck of commit a944d75 | 647 | 7,900, 287 | 32,904 | | |
| bench sources without breakpoints | 541 | 6,163, 126 | 27,835 | 2.5 | 1.1 |
| as above, maximum step 30 ps | 570 | 4,124, 1,430 | 26,673 | 22.7 | 6.5 |
| as above, reltol 3e-3 | 337 | 2,291, 269 | 14,796 | 79.7 | 22.7 |
| as above, bypass off | 423 | 2,293, 279 | 14,815 | 88.7 | 21.8 |
| sources without breakpoints, reltol 2e-3 | 588 | 6,088, 12 | 26,335 | 3.2 | 1.0 |

The clock pairs and the neighbours now come from B sources that follow the same piecewise-linear waveform of time, which set no breakpoints and leave the corners to the truncation error control. This cut the time points by 22% and the iterations by 15%. The words, the resets and the pre-simulation keep their PWL and PULSE sources. The table below gives the largest differences from the deck of commit a944d75 over 35 to 60 ns at tt, with the same codes and bits.

| Waveform | Largest difference | Mean difference |
|---|---|---|
| receive pad | 1.1 mV | |
| cke, rising and falling edges | 2.5 ps, 2.0 ps | 1.4 ps, 0.8 ps late |
| cko, rising and falling edges | 2.5 ps, 2.5 ps | 1.0 ps, 1.2 ps late |
| word clock ckw | 0.3 ps | 0.2 ps late |
| transmit pad | 11 mV, about 2 ps of its edge | |

A larger maximum step did not pay. At 30 ps the truncation error control rejected 1,430 points, and the sampling clock came 17 ps late on average, because the error of each stage adds up along the deskew line and the transmit dividers (the word clock moved by 1.5 ps). With reltol=3e-3 as well the lane ran twice as fast, but the sampling clock came 61 ps late and the transmit pad moved by 160 mV on its edges, and the same run without bypass gave the same shift, so the integration, not the bypass, causes it. reltol=2e-3 at 10 ps saved only 5% of the iterations. Gear integration with a 50 ps maximum step advanced more slowly over its first 11 ns than the deck of commit a944d75, so it was stopped. vntol=1e-4 with abstol=1e-10 ran no faster than the deck without them over the first 50 ns.

The table below gives the whole lane under signoff before and after these changes (schematic, the codes trained on the model, unchanged at tt). The earlier run is the clean-clone run of commit c5cbb10, whose cpu_s was the wall time of ngspice (section 20). The ss lane was run by the bench script on the codes of that run (Vref 55, deskew 79, slip 16, tap 31), without the model agreement.

| Figure | tt, c5cbb10 | tt, now | ss, c5cbb10 | ss, now |
|---|---|---|---|---|
| bits compared / bit errors | 240 / 0 | 256 / 0 | 240 / 0 | 256 / 0 |
| word lock / word delay (words) / rotation (bits) | 1 / 6 / 11 | 1 / 6 / 13 | 1 / 6 / 1 | 1 / 6 / 1 |
| word delay less the slip (words against 5) | | 0 | | 0 |
| receive-pad eye (mV, UI) | 307.2, 0.531 | 307.8, 0.531 | 162.6, 0.438 | 162.4, 0.453 |
| model's pad eye (mV) and its error | 364.2, 18.6% | 364.3, 18.35% | | |
| energy (pJ/bit) | 46.32 | 46.27 | 39.67 | 39.67 |
| clock edge from the pad eye's centre (ps) | -70.7 | -69.4 | -87.1 | -94.2 |
| reference departure over the compared words (mV) | 25.4 | 13.5 | 41.1 | 17.2 |
| neighbour pad edge (ps) | 170.0 | 170.1 | 214.5 | 214.4 |
| ngspice wall time, pre-simulation and lane (s) | 3681 | 2417 | 3468 | 2111 |
| ngspice CPU time, pre-simulation and lane (s) | | 2252 | | 1960 |

The eye, the energy and the clock edge now fold 256 bits instead of 240, so part of their change comes from the extra word (the ss eye width moved by 0.015 UI, 9 ps, with its centre). The rotation at tt moved by 2 bits, which is the phase in which the deserializer's divider starts after power-up, and the delay less the slip stays 0. The tt lane took 121,672 iterations at 26,649 time points (102 a nanosecond) and 2,162 CPU seconds, 8.3 a nanosecond.

The lane thus costs about 33 to 38 CPU minutes a corner instead of 58 to 64, far from the 12 aimed at. With the set-up at 23 s, 12 minutes would leave about 2.6 CPU seconds a nanosecond for the 260 ns, a third of what the lane now costs at the 10 ps step that the deskew line needs. Only fewer transistor instances (the static reference DAC holds 682 of the lane's 2,732 kit devices) or a shorter run could close that gap (open).

## 18. Reference at power-up

Section 12 started only the vref node at its code's level. The lane of commit a944d75 (tt, schematic) then rose by 150 mV within 0.1 ns and fell to 270 mV below its final level by 10 ns, because the string's taps started at 0 V and pulled vref down through the switches, and it still stood 40 mV low at 40 ns, where the first compared bits reach the slicers. The deck now starts every node of the string, the group buses, the code bits and the decoder outputs at its DC level, computed from the string's 363 steps (string_levels in the bench). The string is then right at the first time point, but in the tt lane of section 17 vref rose by 290 mV over the first 2 ns and settled with a time constant of about 12 ns, to 21 mV above its final level at 40 ns, 4.6 mV at 60 ns and 1.2 mV at 80 ns (ss: 267 mV at 5 ns, 41 mV at 40 ns, 3.4 mV at 80 ns). A short deck of the DAC alone with the slicers' 1.25 pF gave the same. The internal body nodes of the kit's PMOS models (rbodymod = 1) start at 0 V under uic, and as they charge to VDDQ in the first picoseconds their junctions lift every node that a PMOS switch touches. ngspice accepts no initial condition on these internal nodes. The reference figure fell from 25.4 to 13.5 mV at tt and from 41.1 to 17.2 mV at ss, still far above the 2.6 mV of the row (open). Starting from an operating point instead of uic would remove the lift, if the ff operating point of section 9 now converges, and waiting for the reference to settle would add about 40 ns to every run.

## 19. Word delay against the trained slip

The slip code takes slip bits older out of the RX gearbox's history, so a trained slip of 16 or more adds a whole word by itself, and the clean-clone run of commit c5cbb10 returned the words 6 words late at every corner (slip 17, 16 and 18), against the 5 words that the lane_word_delay row asks for. The comparison now searches the 48 lags from 4 to 6 words plus the slip's bits, and the bench prints word_delay_error_words, the locked delay with the slip's bits taken out, in whole words, less the 5 words of the gearboxes, beside word_delay_words as measured. The clean-clone run gives 0 at every corner (6 words and 11 bits less 17 bits at tt, 6 words and 1 bit less 16 at ss, 6 words and 13 bits less 18 at ff).

The run now ends at the word-clock edge that reads the 16th whole word after the latest first word that a lock within the gearbox delay can have, plus 1.5 ns, so 256 bits are compared whatever the framing of the line (259.9 ns at slip 17 on the tt word clock, against 250 ns and 240 bits before). Unit tests lock a stream at slips from 0 to 31, and a free-running PRBS7 stream at every phase, a stuck output, a stream one word early or late and a stream with another slip each fail the lock, the errors or the delay.

## 20. CPU figure of the lane

ngspice's rusage report gives the wall time of the run ("Total elapsed time"), which the bench had printed as cpu_s, so that figure grew with the load of the machine. The 60 ns run of section 17 reported 802 s for 647 s of CPU, and the tt lane of section 17 2417 s for 2252 s. The bench now takes the user and system time of each ngspice process from the operating system and prints their sum for the pre-simulation and the lane as cpu_s.

## 21. Operating point instead of a power-up

Section 18 left the reference 13.5 mV (tt) and 17.2 mV (ss) from its final value over the compared words, because the body nodes of the kit's PMOS models start at 0 V under uic. Starting the lane from its operating point removes that lift. The lane deck of this commit was run with an operating point alone, the string levels of section 18 given as .nodeset instead of .ic (schematic, codes of section 17 at every corner, the power-on and FIFO resets asserted). The table below gives the runs.

| Corner | Convergence | Iterations | Analysis (s) |
|---|---|---|---|
| tt | dynamic gmin stepping | 364 | 8.0 |
| ss | dynamic gmin stepping | 337 | 9.5 |
| ff (1.89 V, -20 C, res and cap low) | dynamic gmin stepping failed, true gmin stepping converged | 1,652 | 80.4 |

The ff failure of section 9 did not recur with the present blocks. Over the whole tt lane started from this operating point, vref stayed within 3.3 mV of the mean of its last 50 ns from the first time point on and within 0.45 mV from 20 ns on (reference_error_mv 0.31), against 290 mV at 2 ns and 21 mV at 40 ns under uic. That run is void for every other figure, because it ran in a folder whose name held a capital. ngspice lowercases the model line of the d_cosim instance, so Icarus could not open the compiled logic ("Unable to open input file"), the logic's outputs stayed at 0, and the transmit pad never left its low level. ngspice went on without an error, so the bench printed 128 errors in 256 bits. The logic wrapper now refuses a path with capitals. Over the first 60 ns of the tt lane from the operating point with the logic loaded (528 CPU s), the receive pad stayed within 0.2 mV, the transmit pad within 1.5 mV, and the rising edges of cke and cko within 0.6 ps of the run of section 17 from 35 to 60 ns, while vref stayed within 1.6 mV of that run's final value, against 33 mV under uic. The bench now starts the lane from this operating point, with the power-on reset still released at 3 ns, and ngspice runs fail when a co-simulated logic cannot be opened. Its first whole lanes at tt, ss and ff are those of the clean-clone run that the README's results table gives.

The 260 ns of the tt lane of section 17 divide as follows, from its waveforms (slip 17, rotation 13):

| Interval | From (ns) | To (ns) |
|---|---|---|
| power-on reset (3 ns) and the transmit dividers' start, to the first word-clock edge | 0 | 8.4 |
| the two words that the TX gearbox drops, and the framing | 8.4 | 30.2 |
| the 256 compared bits leave the TX gearbox | 30.2 | 190.2 |
| the last compared bit through the line, the deserializer, the FIFO and the word registers, to its read half a word after its edge | 190.2 | 253.4 |
| the rest of that word and 1.5 ns to the following edge | 253.4 | 259.9 |

From the operating point, the power-on reset can end at 1 ns, which moved the first word-clock edge from 8.37 to 5.87 ns, and the last word can be read without waiting for the following edge. Together these end the run at 251.9 ns instead of 259.9 ns, about 66 CPU s at 8.3 CPU s a ns. The FIFO reset does not bound the run, since the first compared bytes reach the FIFO at about 43 ns, long after its release at 20 ns. Nothing else in the 260 ns can go without the gearboxes changing, and 16 words are the least that give 254 bits.
An earlier release moves the victim's bits by 2.5 ns against the neighbours' bench sources, whose bits start at fixed times, so the victim meets other neighbour bits: from 35 to 57 ns the receive pad, shifted back by 2.5 ns, differed by up to 198 mV from the run with the release at 3 ns, while cke moved by 1.6 ps at most. The neighbours' sources must move with the release before this saving can be taken without a change of crosstalk pattern.

## 22. Ideal victim source after the driver repair (diagnostic)

The lane was run once at tt and once at ss with --ideal-victim, a 40 ohm source with the neighbours' edge in place of the victim's mux and driver, outside sign-off, on the repaired driver's cells of commit ef4e07c and the codes that the clean-clone run of that commit trained at each corner (schematic, from the operating point, 210 ns, the pad eye folded over a fixed window of 256 bits, while the transistor lane folds its own compared bits). The table below sets its receive-pad eyes beside those of the transistor lane in that clean-clone run and the ideal-source runs of section 16.

| Corner | Ideal victim source, ef4e07c (mV, UI) | Transistor lane, ef4e07c (mV, UI) | Ideal sources, pads only, before the repair (mV, UI) |
|---|---|---|---|
| tt | 346.5, 0.656 | 307.8, 0.531 | 344.4, 0.59 |
| ss | 343.7, 0.625 | 162.5, 0.453 | 300.0, 0.55 |

At tt the repaired driver now leaves 89% of the ideal source's eye, against 16% before the repair (56.4 mV, section 16). At ss it leaves 47%, so at the slow corner the driver still closes half of what the channel, pads and termination allow, which agrees with its pull-up turning on 551 ps after the data edge there (driver notes; driver_pu_on in signoff/pending). The ideal source starts its bits on a launch grid of its own, so the receive clock trained for the transistor driver sits at another phase of its eye: the ss run compared 176 bits with no error, and the tt run lost its lock (83 errors in 176 bits). Those two figures say nothing of the receiver. Each run took about 30 CPU minutes (ngspice 1904 s at tt and 1790 s at ss).

## 23. Word framing after the operating-point start

In the clean-clone run of commit ef4e07c (schematic), the first with the lane started from its operating point, the words came back 5 words and 11 bits late at tt (slip 17), 7 words and 3 bits at ss (slip 16) and 6 words and 13 bits at ff (slip 18). Against what the slip trained on the model gives, that is 6 bits early at tt and 19 and 11 bits late at ss and ff, where the power-up start of section 17 gave 12 and 1 bits late at tt and ss. The word-delay row therefore missed at tt and ss (-1 and +1 word), and the ss run, whose length is set from the trained slip, compared 240 bits instead of 254. Every corner still locked with 0 errors. The cause is that the model's RX framing comes from a block run with fixed clock and reset timing, which does not follow where the transistor deserializer's divider starts behind the lane's own clock receiver and deskew line. The fix, not made yet, is a framing block run with the lane's clock path and reset release, or a run length that does not rest on the trained slip. Both rows stand in signoff/pending. The same run left the reference 5.88 mV from its final value at ff, against 0.53 and 0.24 mV at tt and ss, for a cause not found yet.

## 24. Deserializer started by the clock receiver's wake-up

Cause. Short copies of the lane deck of the clean-clone run of commit ef4e07c were run from the operating point at tt (40 ns, codes Vref 56, deskew 30, tap 31), ss (30 ns, deskew 79) and ff (30 ns, deskew 39), saving the clock path and the deserializer's synchroniser and divider (schematic). The table below gives the instants, in ns from the start of the run.

| Instant (ns) | tt | ss | ff |
|---|---|---|---|
| por released at the deserializer | 3.18 | 3.21 | 3.15 |
| forwarded clock's first rising crossing at the receive pads | 7.13 | 7.32 | 6.96 |
| first rck rise that follows a pad rise | 8.50 | 8.73 | 18.30 |
| first regular cke rise | 11.01 | 15.31 | 20.27 |
| synchroniser output sync1 and divider release run | 10.76, 11.99 | 15.34, 16.60 | 19.96, 21.20 |
| first qck rise | 17.29 | 22.02 | 26.43 |

The power-on reset ends at the deserializer before the forwarded clock exists, because stelpa_txclk only starts ck800 after it. From the operating point rck and cke sit at a level that the static pads do not set (cke rose at 3.52 ns at tt and toggled five times in the first 1.6 ns at ff), so the synchroniser sees no usable cke fall until the clock path has woken up. The receiver missed the first pad rise at tt and ss and passed nothing for about 11 ns at ff, and at ss the deskew line swallowed two more cycles and came out with periods of 1389, 1294, 1273 and 1263 ps before it settled. The divider therefore started on whichever cke edge first came through, 2, 4 and about 9 cycles after the first forwarded edge at tt, ss and ff, which no block run can predict. On the model side the framing was not used at all. The logic bench's deserializer queue started with 16 to 23 bits and its byte clock at a phase, both drawn at random for each DQ, and the parameters rotation_bits and first_bit_after_reset of the receive-framing block run were read by nothing. The trained slip thus fitted an arbitrary framing, and the lane's words came back 6 bits early at tt and 19 and 11 bits late at ss and ff against it (section 23). The receive-framing block run itself released the reset 40 ps before the cke fall on which the synchroniser samples.

Fix. The deserializer now has its own reset in the lane, released on the cke rise of one model edge, half a clock period from the falls on either side, once the clock path has settled. The edge is one of 8, 10, 12 or 14, counted in UI from the model edge that samples with bit 0 of the first word, so that q0 always holds the decision of an edge of one class modulo a byte, whatever the deskew code. The receive-framing block run now releases the deserializer on a bench cke rise and gives the cke rise of q0 counted from the release (2 at tt and ss), the qck rise that presents a byte after its q0 rise (10.13 ns at tt, 10.36 ns at ss) and the first qck rise after the release (7.63 and 7.86 ns). From these, the launch of the transmit framing, the clock crossing, the receiver delay and the deskew table, the training now sets the model's deserializer in the logic bench to the lane's framing: the queue holds the bits that put the same edge class into q0, and the byte clock rises where the lane's qck would, moving with a straight line through the deskew table (within 9 ps of it). The queue is cleared on a byte-clock rise, away from the word pushed on the word-clock fall. The lane's FIFO reset is placed between the read side's own reset and qck rise 3, in the ckr200 cycle that makes the lane read every byte on the ckr200 rise on which the model reads it, with at least 1.25 ns from any qck or ckr200 rise. Among the four release edges, the one taken keeps the lane's delay at slip 0, worked out for every deskew code, furthest inside 81 to 95 bits while the model's queue always holds a byte. At 81 the logic's slip reaches its largest code, 31, because its checkers wait 7 words for the returned word.

The FIFO writes from qck rise 5 after the release, at about 52 ns at tt. Since the logic's checkers wait 7 words for a returned word, the trained slip always puts the returned words 7 words after those sent, so the first compared word is written into the FIFO after about 63 ns and the comparison and the run length stay as they were. At tt the training on the model now gives every DQ slip 30 or 31 and at ss 23 to 31, each the value that the predicted lane delay gives for its deskew code, where the random framing gave 3 to 19.

## 25. Lane on the repaired driver with the new framing

The lane bench was run at tt, ss and ff on commit 94341d4 (schematic, from the operating point with the reference DAC held, section 24 framing, 270 ns a corner), one corner a core. The codes are those that the logic trained on the model for DQ 5: Vref, deskew and slip 53, 30 and 26 at tt, 55, 44 and 30 at ss, 52, 39 and 25 at ff, tap 31. The framing released the deserializer on edge 12 at tt, 14 at ss and 10 at ff, and predicted a delay at slip 0 of 86, 82 and 87 bits, so every trained slip aims at 112 bits. The table below gives the bench's figures.

| Lane figure | tt | ss | ff |
|---|---|---|---|
| bits compared / bit errors | 272 / 5 | 272 / 7 | 272 / 6 |
| word lock / word delay (words) / rotation (bits) | 1 / 7 / 0 | 1 / 7 / 0 | 1 / 6 / 2 |
| word delay less the trained slip, against 5 words | 0 | 0 | -1 |
| receive-pad eye (mV, UI) | 294.3, 0.516 | 240.4, 0.516 | 362.7, 0.547 |
| model's pad eye on the same bits (mV) and its error | 305.5, 3.82% | 224.9, 6.45% | 379.2, 4.55% |
| energy (pJ/bit) | 49.89 | 43.12 | 59.52 |
| clock edge from the pad eye's centre (ps) | -47.1 | -84.3 | -15.3 |
| largest departure of the reference over the compared words (mV) | 0.71 | 0.31 | 0.18 |
| neighbour pad edge (ps) | 191.9 | 204.1 | 168.2 |
| ngspice CPU, pre-simulation and lane (s) | 1711 | 1626 | 1962 |
| Newton iterations of the lane | 126,573 | 119,901 | 144,716 |
| wall time of the whole bench (min) | 31.6 | 30.2 | 36.0 |

The rows met at every corner are word lock, bits compared, model agreement and the settled reference. The pad eye at ss (240.4 mV, 0.516 UI) is 70% of the 343.7 mV that the ideal 40 ohm source leaves there (section 22), against 47% before, and 85% of it at tt. The energy of 59.52 pJ/bit at ff lies above 55, though its row is judged at tt only. Its cause has not been traced.

Cause. Every bit error lies in the first compared word, where the first 10 (tt), 14 (ss) and 9 (ff) returned bits are 0 while the sent bits are 1 and 0. The 256 bits of the following 16 words hold no error at any corner. The deserializer's bytes enter the FIFO only from qck rise 5 after its release (section 24), so the bits decided before that byte are never written, and the release edge chosen by the framing lies 10 to 14 bits too late for the first compared bit. The lane saves neither qck nor the FIFO pointers, so this was not checked on the waveforms. At ff the forwarded clock reaches the receive pads at 8.4 ns, but cke only toggles regularly from 36.6 ns, and the deserializer's reset ended at 26.6 ns, 10 ns before any cke edge. Its framing is then not the one the model predicts, and the words came back 14 bits early (6 words and 2 bits against the slip's 7 words). The late cke comes from the bias cell. At ff the operating point leaves its input (iin) at 0 V, and iin then charges slowly, to 0.35 V at 10 ns, 0.52 V at 20 ns and 0.66 V at 36 ns against its final 0.70 V, and the clock receiver's bias follows it. At tt and ss iin starts at its final level (0.69 and 0.67 V). Two 25 ns copies of the ff deck, one with the reference DAC held and one with its levels only guessed, gave the same cke, so the wake-up does not depend on the reference's start.

Fix, not made yet. The deserializer's release must wait for a running cke, which at ff needs the bias cell's input held at its DC level through the operating point, as the reference DAC now is, or a later release edge, and the first compared word must follow the FIFO's first written byte, either by an earlier release or by starting the comparison from the first word that the framing shows to be written. The lane bench's comparison, its run length and the reset placement are unchanged, so the rows prbs_typical and prbs_every_corner miss, and lane_word_delay misses at ff.

## 26. First compared word and the bias start at ff

Cause. The RX gearbox's write side leaves its own reset on the second qck rise after the deserializer's release, and the FIFO reset, synchronised behind it, ends on the fourth, so the first byte enters the FIFO on qck rise 5 wherever the FIFO reset ends. Every entry and history register is cleared by the reset, so a bit decided before that byte returns as 0. For the codes of section 25 the byte of qck rise 5 starts with sent bit 42 at tt, 46 at ss and 41 at ff, counted from bit 0 of the first word sent, while the comparison began with bit 32, the first bit after the two fill words. The release edge and the FIFO reset are placed as the model predicts, and the word delay was met at tt and ss, so the framing is right and the comparison started too early. The errors of section 25 at tt (sent bits 34, 36, 37, 40 and 41) are exactly the ones among bits 32 to 41.

At ff a second fault moved the framing. The lane's operating point left the bias cell's input iin at 0 V, and cke only ran regularly from 36.6 ns, after the deserializer's release at 26.6 ns (section 25). The pre-simulation of the clock path starts iin at 0.697 V at ff, so only the lane's operating point was false.

Fix. The framing now gives the first sent bit that the FIFO holds, from the release edge, the receive-framing block run and the offset between an edge and the bit it decides. The comparison skips every word after the fill that starts before that bit and the run grows by as many words, so 16 words are still compared at the latest lock. At most one word may be skipped, and the bench fails if the framing needs more. With the codes of section 25 one word is skipped at every corner, the first compared bit lies between 48 and 63, and the run is 10 ns longer. The skip is computed before the run and never from the lane's output, and a free-running PRBS7 stream, a stuck output and a stream rotated by a word still fail the lock or the word delay. For the bias, an operating point of the bias cell alone on the lane's supplies and bias source gives iin and its cascode node nin (0.691 and 0.080 V at tt, 0.672 and 0.095 V at ss, 0.697 and 0.071 V at ff), and the lane holds both with .ic through its operating point, as it holds the reference DAC.

Short copies of the lane were run to 141 ns at tt, ss and ff on the working tree on top of commit b94823e (schematic, the cells of the runs of section 25 on commit 94341d4, codes of section 25), saving qck, the deserializer's outputs and the bias nodes. The bytes on the deserializer's outputs at each qck rise were read 1 ns after it, since the outputs change about 2.4 ns after a rise. The table below gives what the runs showed, with the comparison counted at the lock's lag over the three compared words that 141 ns holds.

| Short run figure | tt | ss | ff |
|---|---|---|---|
| iin at 0 ns and at 141 ns (V) | 0.691, 0.692 | 0.672, 0.674 | 0.697, 0.698 |
| first forwarded clock rise at the receive pads (ns) | 7.18 | 7.37 | 6.99 |
| first regular cke rise (ns) | 11.06 | 13.61 | 10.32 |
| deserializer release at its pin (ns) | 27.30 | 29.93 | 26.56 |
| first qck rise after it, run and framing (ns) | 34.81, 34.93 | 37.63, 37.80 | 33.94, 34.04 |
| sent bits on the outputs at qck rise 5 | 42 to 49 | 46 to 53 | 41 to 48 |
| first sent bit from the framing | 42 | 46 | 41 |
| returned bits in error from bit 32 | 34, 36, 37, 40, 41 | 34, 36, 37, 40, 41, 42, 44 | 34, 36, 37, 40 |
| word delay / rotation / less the trained slip (words, bits, words) | 7 / 0 / 0 | 7 / 0 / 0 | 7 / 0 / 0 |
| first compared bit and errors from it | 48, 0 of 48 | 48, 0 of 48 | 48, 0 of 48 |
| ngspice CPU of the lane, operating point included (s) | 743 | 737 | 834 |

The byte of qck rise 4 was on the outputs with the sent bits at every corner but came back as 0, and every wrong bit lies below the first written bit, so the FIFO's first write on rise 5 is seen on the waveforms, though its pointers are not saved. At ff cke now runs regularly 3.3 ns after the first forwarded edge, as at tt and ss, and the word delay is met. iin rose to 0.724 V at 5 ns after the hold was let go and was back within 3 mV of its level by 20 ns. Applied to the waveforms of the 270 ns runs of section 25 at tt and ss (commit 94341d4), which are a word shorter than the runs now are, the new start compares 256 bits from bit 48 with 0 errors, word lock and the word delay met, and the pad eye unchanged at 294.3 and 240.4 mV. The full lane at the three corners, with its bit count, errors, eye, energy and reference figures over 272 bits, has not been run on this fix, so the rows prbs_typical, prbs_every_corner and lane_word_delay stay open until it is.

The full lane runs of the clean-clone run of 083337b (schematic, 280 ns a corner) then compared 272 bits from bit 48 at tt, ss and ff with no bit error. The words locked with a delay of 7 words and no rotation at every corner, so the delay less the trained slip is 0 at ff as well, and the reference stayed within 0.29, 0.26 and 0.29 mV of its final value. The pad eyes were 294.4, 239.9 and 363.9 mV, and the model's eye on the same bits was 3.77, 6.25 and 4.23% off.

## 27. Staggering off at tt (diagnostic)

The lane script takes a third diagnostic option that sign-off never uses. With --stagger-off the neighbour that pair-wise staggering launches half a UI late starts its bits with the victim and its pair mate, as every DQ does on clk0 with staggering off. The deck is otherwise unchanged, and without the option it is exactly the deck of the lane bench. The codes are those that the logic trains on the model with staggering off, on the parameter set given with --params, for DQ 5.

The lane was run once at tt as python3 benches/lane.py --stagger-off --params FILE, in the environment that signoff gives a command bench at the corner, on the working tree on top of 1959f8f (schematic, from the operating point, 280 ns), on the header, netlist and tt parameter set of the lane bench's own block runs on the same tree, which is identical to the parameter set of the clean-clone run of 083337b. The training with staggering off gave Vref 51, deskew 30, slip 26 and tap 31, against 53, 30, 26 and 31 pair-wise. The table below sets it beside the lane bench of the clean-clone run of 083337b.

| Lane figure at tt | Pair-wise, clean-clone run of 083337b | Staggering off, working tree on top of 1959f8f |
|---|---|---|
| bits compared / bit errors | 272 / 0 | 272 / 0 |
| word lock / word delay (words) / rotation (bits) | 1 / 7 / 0 | 1 / 7 / 0 |
| receive-pad eye (mV, UI) | 294.4, 0.516 | 348.2, 0.469 |
| energy (pJ/bit) | 49.79 | 49.78 |
| clock edge from the pad eye's centre (ps) | -47.1 | -22.9 |
| largest departure of the reference over the compared words (mV) | 0.29 | 0.49 |
| ngspice CPU, pre-simulation and lane (s) | 1111 | 1197 |

Both runs compared 272 bits from sent bit 48 with no error. Staggering off raises the pad eye by 53.8 mV and narrows it by 0.047 UI, as in the model, where the worst of 16 DQ loses 139.5 mV to pair-wise staggering at tt (model bench on 6f34d1e). The model's pad eye on the lane's bits was not computed for this run, because the model's lane waveform always places the second neighbour half a UI after the mate. The run took about 21 minutes of wall time on one core (ngspice 1174 s for the lane, 131,128 Newton iterations).

## 28. Neighbours launched from a blip on the victim's plateau

Cause. The lane script launches its two neighbours from the victim's rising pad crossing of the middle of the nominal levels in its pre-simulation, and it took the last such crossing of the 1010 run. At ss the falling pad of the driver of e6927b8 pauses on a plateau near that level and crosses it upwards once more, 704 ps after the real rise, so the neighbours ran 79 ps late within the UI. At tt and ff the plateau stays below the middle and the crossing was the real rise (15.0 and 1075.5 ps into the clock period in the pre-simulations of the lane runs on caa8ae9 and 037f23d, schematic). Placed on the real rise at ss, the neighbours' edges meet the victim's, and the receive-pad eye of the same cells falls from 240.6 mV and 0.516 UI to 198.2 mV and 0.422 UI (driver notes, section 23).

Fix. A rise now counts only where the pad stays above the middle for half a UI after it and stayed below it for half a UI before (settled_crossings, with unit tests on a wave with a blip on each plateau). On the pre-simulations above the new rule gives 203.5 ps at ss, the real rise, and the same phases as before at tt and ff. The row pad_eye_width at ss now misses on the driver of e6927b8 and stands in signoff/pending with its attempts.

## 29. Deskew delay of the model on a 10 ps step

Cause. The model's deskew table was taken from bursts through the deskew line with the time step held to at most 10 ps, and the simulator's error adds up along the line. At code 29 at tt the table gave 2512.0 ps from the cki rise to the cke rise, against 2503.3 ps with a 2 ps step and 2503.1 ps with a 1 ps step (kit load, schematic). The clock-path deck of the model's block runs, with the clock receiver driving the line on the same load, gave 2510.5 ps with a 10 ps step and 2503.3 ps with 1 ps. The other suspects moved the delay by little: code 29 run on its own instead of composed gave 2512.2 ps, the slicer pair and deserializer as the load 2511.5 ps, the receiver's drive in place of the kit clock buffers 1.5 ps less, and an 80 mV offset on one side of the forwarded pair's source (a 9 ps duty error at rck) 1.0 ps more. In the lane bench at tt on commit 12d3692 (schematic, 280 ns) the deskew line measured 18.8 ps shorter than the model's table at code 29, and the timing agreement of section 30 missed at 37.5 ps.

Fix. The model's block runs take the deskew table with a 2 ps step, which costs 61 CPU seconds at tt against 20. The deskew bench keeps its 10 ps step. On the waveforms of the lane run above, the model with the new table (2503.1 ps at code 29) puts the agreement at 28.6 ps. The lane's own line, 2493.2 ps from the rck rise to the cke rise on the same waveforms, is still 9.9 ps shorter than the new table. The lane also runs on a 10 ps step, and this rest was not traced.

## 30. Timing agreement and word rotation rows

The lane's sampling instant is taken as the cke rise at the slicer pair plus the even slicer's own sampling delay, the value that the model's slicer run measures (slicer.sample_s of the parameter set, 15.2 ps at tt). The lane prints the median distance of that instant from its receive-pad eye's centre at the reference (sample_offset_ps), and the cke rise alone as before (clock_offset_ps). The model prints the same figure on the same bits, neighbour patterns and phases (model_sample_offset_ps). Its instant is the model's trained one for DQ 5 at the lane's codes, on the ck800 edge where the model places the victim's driver, and its centre is that of its own pad eye at the model's reference for the lane's code. The row lane_sample_offset_agreement holds the model less the lane within -30 to +30 ps, and it is judged only where the transistor eye is open. Because both instants carry the same slicer delay, the row compares the clock path and the eye centre. To find a block that is off, the bench also prints the model less the lane of the eye centre and of each instant of the clock path on the lane's waveforms: the forwarded pair's crossing at the receive pads, the rck rise, the cke rise, and from them the clock receiver's and the deskew line's delays.

The row lane_word_rotation holds the rotation of the locked words at 0 bits. A trained slip that fits the lane's framing returns each word whole, and any other slip locks at the right word delay with no bit error, so the word delay row cannot see it. The figure (word_rotation_error_bits) runs from -8 (early) to +7 bits (late). With a framing that slip 26 fits, slips of 25, 20, 17 and 12 give -1, -6, 7 and 2 bits in the unit tests.

The table below gives the lane bench at tt (schematic, 280 ns) before and after the deskew table of section 29. Each ran as signoff sim at tt, and the training gave Vref, deskew, slip and tap of 56, 29, 26 and 31 on commit 12d3692 and 55, 82, 27 and 31 on commit ca98fea.

| Lane figure at tt | 12d3692 | ca98fea |
|---|---|---|
| bits compared / bit errors | 272 / 0 | 272 / 0 |
| word lock / word delay (words) / rotation left by the slip (bits) | 1 / 7 / 0 | 1 / 7 / 0 |
| receive-pad eye (mV, UI) | 294.6, 0.500 | 293.8, 0.500 |
| model's pad eye on the same bits (mV, UI) and its error | 305.5, 0.531, 3.72% | 305.5, 0.531, 3.99% |
| cke rise from the pad eye's centre (ps) | -82.3 | -43.0 |
| lane's sampling instant from its pad eye's centre (ps) | -67.1 | -27.8 |
| model's sampling instant from its pad eye's centre (ps) | -29.6 | -5.8 |
| model less lane, the row (ps) | +37.5 | +22.0 |
| eye centre, model less lane (ps) | -29.3 | -19.5 |
| forwarded pair's crossing at the receive pads, model less lane (ps) | -12.4 | -12.4 |
| clock receiver's delay, model less lane (ps) | +1.7 | +1.7 |
| deskew line's delay, model less lane (ps) | +18.8 | +13.2 |
| energy (pJ/bit) | 49.78 | 50.57 |
| ngspice CPU, pre-simulation and lane (s) | 1276 | 1554 |

The row is met at tt on ca98fea. The new table moved the trained deskew code by about one UI and the slip by one bit, and the words still came back whole. Three parts of the difference remain and were not mended. The model's pad eye centre lies 19.5 to 29.3 ps before the lane's. On the bits of the first run, the model's rises cross the reference 26.1 ps before the lane's and its falls 5.2 ps before (medians), so the model's driver edges after one or a few bits are early on the rise. The model's forwarded pair crosses 12.4 ps early. The model takes the pair as two alike lines on the driver's long-run edges, while in the first run's lane ckp swings from 0.953 to 1.596 V and ckn from 0.992 to 1.634 V, and the pair's differential is high for 585.1 ps of the 1250 ps period. With the driver's alternating-bit and odd-bit edges instead, the model's pair on the first run's parameter set crosses 24.6 ps earlier still, with levels near the lane's, so the long-run edges hide part of the driver's early rise here. The first run's rck is high for 599.6 ps, against a duty error of -0.5 ps in the model's clock receiver run. That moves only the odd slicer, which no row compares.
