# Link model failures

Each figure in these notes comes from the link model (the Python package under stelpa/model) on its development parameter set, or from an ngspice run of the project's channel ladder with ideal 40 ohm sources, as named with the figure. The development set has ideal 40 ohm sources with 225 ps (20 to 80%) linear edges, 60 ohm termination, 210 fF pads and receiver tables that were written in by hand, so it comes from no block simulation and none of its figures is a sign-off figure. Every error rate is an estimate from simulated ISI and crosstalk with 5 ps rms jitter, 2 mV rms noise and slicer offsets of +40 and -40 mV.

## 1. Step responses one sample early

The step responses are built from the periodic response to the derivative of the source edge, summed on the 2.5 ps grid. The first cut took the derivative as a forward difference, so every response led by one grid step. On the lane's three-line channel with ideal 40 ohm sources (PRBS7 on the victim, PRBS9 on the pair mate and PRBS11 half a UI late, 40 bits) the model's far-pad voltage differed from ngspice by up to 4.3 mV on the edges, and a 2 ps shift of the model took the error down to 0.9 mV. The derivative is now a backward difference. The same run then agrees within 0.029 mV (6 uV rms), and the unit test holds a 32-bit version of it to 1 mV.

## 2. Cost of one word

The first transfer looked up the fine step tables at every sampling instant and took 2.1 ms for one 16-bit word of 16 DQ. Cutting the tables where they fall below 50 uV sped it up only a little and moved the pad voltage by 0.3 mV on random data. The tables are now sampled once for each code set at the nominal sampling phase of every DQ and slicer, with first and second time derivatives, so the jitter enters as a Taylor term. The tails are kept down to 10 uV (0.07 mV of error). A word now takes 0.3 to 0.6 ms on the shared machine, within 0.03 mV of the exact sum at 5 ps rms jitter. Building those kernels in Python took 0.13 s for each code change, which added 49 s to 15,000 words of training with a code change every 40 words. They are now built in numba in about 9 ms, and the 15,000 words take 8.5 CPU seconds.

## 3. Margin limited by the bits drawn

The first margin estimate counted the error probability of each sampled bit over a run of random bits on every line. With one set of codes on the pair-wise development link, 4096 bits a line gave 0.167, 0.060 and 0.076 UI for seeds 1, 2 and 3, and 16384 bits gave 0. At 1e-12 the contour is set by rare alignments of several aggressors, which a run of random bits draws only by chance. The estimate is now a statistical eye. Each line's share of the pad voltage is found over every pattern of its bits by a walk over the bits on 0.2 mV bins, with the rising and falling responses kept apart. The lines are combined through one FFT, the noise enters through the error function and the jitter by a convolution over the sampling phase. Where 4096 bits can count the errors (DQ 5, even slicer, rates from 6e-4 to 7e-2) the two methods agree within the scatter of the count, and a unit test holds them to 35%.

The first statistical walk gave a floor of 3e-10 at every phase. Splitting an edge between two bins widens the histogram by one bin at each bit, and the range that was allowed for it was two bins, so mass was written past the ends of the array. The range now grows by one bin for each bit, and a write outside it raises an error.

## 4. Crosstalk two lines away

The channel generator's inductance matrix is the inverse of the air capacitance matrix. For the board's 0.65 mm lines at 0.09 mm spacing, the mutual inductance is 96 nH/m to the adjacent line and 49 nH/m two lines away, while the mutual capacitance is 28 and 2.4 pF/m. The far-end crosstalk of a line two spacings away is therefore almost that of the adjacent line (peak -30 against -32 mV per volt of source step at the far pad of DQ 5). Pair-wise staggering assumes that the adjacent lines dominate. On the 16-line bus it puts three of the four strong aggressors of every DQ half a UI late, so their glitches fall in the middle of the eye.

The development set gives the margins below. Codes were centred by the model's own reference centring on a noise-free eye of 1024 bits, with tap codes from 0 to 28 in steps of 4.

| Staggering | Best tap code | Worst DQ | Margin | CPU of one estimate |
|---|---|---|---|---|
| pair-wise | none | 2 to 13 | 0 UI at every tap code | 23 to 30 s |
| off | 20 | 10 | 0.110 UI | 18 to 23 s |

With pair-wise staggering only DQ 0, 1, 14 and 15 stay open at 1e-12, and DQ 5 has a best error rate of about 1e-13 over every phase and Vref code at tap code 16. When the crosstalk into DQ 5 is cut to that of DQ 4 and DQ 6 alone, the lane's own configuration inside the bus, DQ 5 has 0.427 UI pair-wise (tap code 20) against 0.403 UI with staggering off (tap code 12). The technique therefore works as intended where only the adjacent lines couple, and it is the lines two or more spacings away that close the pair-wise eye. The lane's three-line channel carries only one late neighbour, so the transistor lane cannot show this effect. The premise of the technique rests on the far-pair coupling of the channel generator, which should be checked against a field solution of three or more lines before the margin row is judged on pair-wise staggering.

## 5. Far coupling on the field-solved matrices

Section 4 rests on the Maxwell matrix built from isolated pair solutions, in which inner lines do not shield the pairs across them. The line matrices now come from a 2-D field solution of the strips on the grounded slab (see the channel notes, section 6). Seen from DQ 5 of the 16-line bus, the mutual inductance is 83.9 nH/m to the adjacent line and 31.4 nH/m two lines away, and the mutual capacitance 27.3 and 0.81 pF/m. The far-end crosstalk peak at the far pad of DQ 5 (model, development set) is -24.5 mV per volt of source step from DQ 4 and DQ 6, -17.8 mV from DQ 3 and DQ 7 and -8.4 mV from DQ 2 and DQ 8. The line two spacings away still gives 73% of the adjacent line's crosstalk, nearly all of it inductive, because the line between them blocks almost all of the capacitive coupling. On the development set the margins became 0.130 UI pair-wise (tap code 20, worst DQ 10) and 0.281 UI with staggering off (tap code 24, worst DQ 7), so pair-wise staggering is the worse mode on a 16-line bus of this geometry.

The unit test that compared the statistical eye with counted errors at four fixed phases lost its precondition on the wider eye (4.9e-4 at -175 ps against its 1e-3 floor). It stays in as a listed miss. A second case compares every phase on both slopes whose average over 32768 bits lies between 1e-3 and 0.2, to the same 35%.

## 6. Cost of the block runs

Cause. The model bench and the lane bench both make the block runs at their corner, so every corner pays for them twice. In the first timed run at tt (model bench with STELPA_BLOCKS_ONLY, schematic of every cell, load average 2 to 5 on the 8 cores) they took 287 CPU s. Of these, 106 s went to the deskew table, which the deskew line's own short run makes and which is left out below, and 181 s to the other six decks. The transmit framing cost most. Its deck holds the clock cell and the serializer, about 760 transistors, which take 19 s of set-up before the first time step, and its transient ran on at a 10 ps step for 5.5 ns past the last edge it used. The driver run started its rise after 16 low bits, although the operating point already holds the low state, and it ran 3.25 ns past the end of the fall's response. The receive framing ran 64 bits to check five bytes, and every threshold and sampling-instant search ran to 2.5 ns although its decision is read at 2.31 ns.

Fix. The decks were changed as follows, each figure keeping its meaning:

- The driver run starts its clock at 1 ns, rises after 4 low bits and stops 0.2 ns after the fall's 8 ns response.
- The transmit framing stops at 21 ns with a 15 ps step. The serializer is not reset, and at ss, with KLU and the 15 ps step, de was high from 6.8 ns until bit 0 had passed, so the de rise that the launch was taken from did not exist. Bit 0 is now found by the end of its de pulse, the first fall after the load that stays low for two periods, and the ck800 rising edge before the one that follows that fall is its launch.
- The receive framing runs 48 bits and stops at 31 ns, which checks four bytes after the first.
- Each slicer search stops 50 ps after its read.
- Every deck except the slicer's uses KLU. The figures agree with the sparse solver to better than 1e-13 of their value.

The table below gives the CPU seconds of each deck at tt in two pairs of runs made one after the other at a load average of 6 to 8, with the deskew table left out. The two rounds show how much a figure moves with the load of the shared machine. The time points are those of the transients and do not depend on the load.

| Deck | Before (CPU s) | After (CPU s) | Time points before | Time points after |
|---|---|---|---|---|
| driver | 35.3, 36.9 | 18.4, 21.3 | 6,991 | 4,572 |
| vref | 18.6, 19.1 | 16.8, 16.1 | operating points | operating points |
| slicer | 51.6, 51.6 | 43.3, 43.2 | 21,002 | 19,882 |
| clockpath | 20.8, 19.7 | 18.6, 16.3 | 1,184 | 1,184 |
| txframe | 85.4, 87.4 | 62.7, 45.2 | 2,845 | 1,760 |
| rxframe | 30.8, 36.4 | 32.2, 26.7 | 2,544 | 1,966 |
| sum | 242.6, 251.0 | 192.1, 168.8 | | |

The sum fell by 27% on the loaded machine. Applied to the 181 s of the first run, the same ratio gives about 132 CPU s (2.2 CPU minutes) a corner for the six decks, and the deskew table comes on top. In the final run at tt (load average 8) the bench printed 30.5, 8.8, 51.0, 18.0, 49.7 and 28.4 s for the six decks and 67.8 s for the deskew table, and the run at ss (load average 4 to 7) printed 23.5, 4.6, 37.6, 10.4, 39.5 and 24.4 s and 48.7 s for the deskew table. Run back to back on the same decks, the receive framing took 34.3 CPU s before and 24.1 to 27.0 s after, with 10,048 against 7,742 Newton iterations, so its pairs above mostly show the load.

The changes below were tried and left out, because they moved a figure by more than its use allows or close to it. The references are a driver run with a 2.5 ps step, a transmit framing run with a 5 ps step and threshold searches with ten halvings (0.5 mV) on the sparse solver.

| Change | Effect at tt unless named |
|---|---|
| driver step 10 ps | source edge 1.5% of the swing and fall break 1.5 ps off the reference, against 0.3% and 0.4 ps at 5 ps |
| slicer step 10 ps | a code-31 threshold moved by two search steps (7.8 mV) |
| KLU in the slicer deck | two threshold decisions crossed a search step (3.9 mV), although both sides lie within 2.2 mV of the reference |
| both forced polarities of a code in one transient | within 1.5 mV of the reference at tt, but at ss the residual split went from -11.7 to 0 mV and the falling tap moved by 15.6 mV, because din after the first decision differs from that of a single search |
| searches on the first even decision of the run | threshold 6.6 mV and sampling instant 7 ps off |
| clock receiver over 6 cycles in place of 8 | delay 4.4 ps shorter |
| transmit framing step 20 ps | ck200 2.5 ps off the reference |

The clock receiver's delay has not settled at the end of its run. It grows from 195 ps at the third input edge to 217 ps at the ninth, and the median of the settled edges gives 212 ps, so the figure depends on the run's length. Section 9 gives the cause and the fix.

The parameters of the runs at tt before and after the change are given in the table below (model bench with STELPA_BLOCKS_ONLY, schematic). The run before gave exactly the parameter set kept with the tests for tt. At ss every parameter of the run after equals that of the set kept for ss within 5e-5 of its value or its table's span, except ck200 after the word clock (+1.4 ps) and the deskew table.

| Parameter | Before | After | Change |
|---|---|---|---|
| driver pull-up (ohm) | 39.829 | 39.829 | 0 |
| driver pull-down (ohm) | 39.556 | 39.556 | 0 |
| break, rising (ps) | 242.449 | 242.449 | 0 |
| break, falling (ps) | 107.763 | 107.763 | 0 |
| launch, rising (ps) | 455.520 | 455.519 | -0.001 |
| launch, falling (ps) | 440.171 | 440.171 | 0 |
| termination (ohm) | 60.001 | 60.001 | 0 |
| pad (fF) | 209.998 | 209.998 | 0 |
| sampling instant (ps) | 15.234 | 15.234 | 0 |
| tap, rising polarity (mV) | 105.469 | 105.469 | 0 |
| tap, falling polarity (mV) | 97.656 | 97.656 | 0 |
| residual split (mV) | -39.062 | -39.062 | 0 |
| clock receiver delay (ps) | 212.183 | 212.183 | 0 |
| clock receiver duty error (ps) | 9.351 | 9.351 | 0 |
| TX bit-0 launch after the word clock (ps) | 8656.462 | 8656.454 | -0.008 |
| ck200 after the word clock (ps) | 3903.205 | 3904.067 | +0.863 |
| ckr200 after the word clock (ps) | 2541.627 | 2541.278 | -0.349 |
| qck after the q0 edge (ps) | 10133.291 | 10133.291 | 0 |
| first bit after the reset, rotation | 2, 2 | 2, 2 | 0 |

The largest change of each table is given below, absolute and against the table's span. The deskew table is made by the deskew line's own run, which was being changed at the same time, so its change does not come from these decks.

| Table | Points | Largest change | Against the span |
|---|---|---|---|
| driver rise source | 601 | 6.5e-6 of VDDQ | 6.5e-6 |
| driver fall source | 601 | 1.3e-10 of VDDQ | 1.2e-10 |
| far pad, rise | 1601 | 0.0017 mV | 1.5e-6 |
| far pad, fall | 1601 | 3e-7 mV | 2.8e-10 |
| tap of every code | 32 | 0 | 0 |
| tap current | 32 | 0 | 0 |
| Vref table | 128 | 0 | 0 |
| deskew cke, cko | 128 | 0.85, 0.89 ps | 5.4e-4, 5.7e-4 |

## 7. Driver of the lane comparison at ss

Cause. The model's pad eye on the lane's bits was 234.8 mV against the transistor lane's 162.5 mV at ss (44.47%) and 366.1 against 307.8 mV at tt (18.94%, clean-clone run of ef4e07c, schematic). Two faults were found, both in the comparison with the lane and in the driver's representation.

The first is the victim's timing. The lane hands the model the start of victim bit 0 at the transmit pad, which it takes from the best phase of a fold of the transmit pad, and the model launched its driver's ck800 edge there. The driver's edge then reached the pad about 0.7 UI (tt) and 0.9 UI (ss) after the lane's own, so the crosstalk of both neighbours fell on other parts of the bit. The fold's start is itself loose. In the lane runs with an ideal 40 ohm victim source (lane notes, section 22) it lay 234 ps after the source's start at ss and 39 ps before it at tt. Placed at its true start, the model's pad eye is 343.7 mV against 343.7 mV at ss and 347.2 against 346.5 mV at tt, within 1.3 mV rms of the transistor pad over the compared bits, so the channel, pads, termination and neighbours of the model hold.

The second is the driver itself. The block run gave one rising and one falling source edge, both on bits launched by ck800 rising (even bits), after long runs. At ss the source of the bits launched by ck800 falling (odd bits) reaches half swing 33 ps earlier on a rise and 26 ps later on a fall, and an edge after one or two equal bits comes 12 to 34 ps earlier than after a long run. A lone 1 after a long run of 0 is therefore shorter than the sum of the long-run rise and fall (driver notes, sections 7 and 17).

Fix. The model's driver is now given by edges for each case that the block run measures:

- The driver run continues after the long fall's response with runs of one and two bits of each level between runs of three, ending on even and on odd bits, then four alternating bits. The source edges of odd bits and the edges after one and two equal bits are taken from it by superposition on the long-run edges (driver.odd_bits and driver.after_bits).
- In the lane comparison each victim edge takes the table of its parity and of the run before it, a run of three or more taking the long-run edge. For a linear driver the result is exactly that of the long-run edges.
- The lane starts its neighbours so that they cross mid-swing where the driver's pad rises on even bits in alternating bits. The block run measures that crossing after the ck800 edge (driver.launch_toggle_s, 528.8 ps at ss and 425.7 ps at tt), and the model places its driver on the neighbours' grid with it. The fold's start only picks the bit.

The table below gives the model's pad eye on the transmit and receive bits of two lane runs. The ss run is the lane bench at ss on d9fb63d (schematic), whose transistor eye and committed model eye equal those of the clean-clone run. The tt run is an earlier tt lane run from a power-up start on the same driver cells. The driver tables come from the block run with the new pattern on the same netlists, and the rms difference is that of the pad voltage over the compared bits.

| Model | ss eye (mV) | ss error | ss rms (mV) | tt eye (mV) | tt error | tt rms (mV) |
|---|---|---|---|---|---|---|
| transistor lane | 162.5 | | | 307.8 | | |
| committed model | 234.8 | 44.47% | | 364.3 | 18.35% | |
| placed on the neighbours' grid | 269.9 | 66.10% | 25.4 | 344.6 | 11.97% | 22.7 |
| and odd-bit edges | 263.8 | 62.37% | 22.6 | 328.0 | 6.57% | 19.1 |
| and edges after short runs, without odd-bit edges | 190.8 | 17.41% | 41.9 | 346.7 | 12.63% | 23.0 |
| and edges after short runs with odd-bit edges | 194.6 | 19.76% | 38.9 | 328.5 | 6.74% | 17.0 |

At ss the eye is set by a lone 1 after four 0 and a lone 0 after three 1. The lone 1 lies at 1.280 V on the transistor pad, 1.328 V in the committed model and 1.288 V now, and the lone 0 at 1.118, 1.094 and 1.094 V. The short-run edges therefore bring the lone 1 to within 8 mV, and the model's eye is still 32 mV open at ss because its lone 0 is 24 mV low.

The edges after short runs are measured after a long run only. Where short runs follow each other they overstate the change, so at ss the source of the four alternating bits differs from its superposition by up to 0.25 of VDDQ against 0.20 with the odd-bit edges alone, and the rms difference of the pad voltage grows from 22.6 to 38.9 mV. Two 1 between 0 and 1 (0101 and 1101 before the sampled bit) sit 40 to 50 mV below the transistor pad, though not low enough to set the eye. The driver's high impedance during the break interval, which a source behind one resistance cannot show, may cause what remains, and has not been checked. The ff corner was not run.

The timing margin, the training and the model bench's bus eye still take the long-run edges of even bits. Only the lane comparison takes the new tables, so the agreement at ss says nothing yet about the margin's driver.

Cost. The driver run is longer by 53 bits (33 ns). Run back to back on the ss netlist it took 16.3 and 20.1 CPU s before and 43.3 and 41.9 CPU s after, about 25 CPU s more for each corner's block runs.

## 8. Lane agreement on the repaired driver

The lane bench at tt, ss and ff on commit 94341d4 (schematic, lane notes, section 25) took its parameters from block runs of the repaired driver with the driver edges of section 7. Its launch in alternating bits came to 446.2 ps at tt, 556.0 ps at ss and 341.2 ps at ff. The table below gives the model's pad eye on the lane's compared bits against the transistor lane's.

| Corner | Transistor eye (mV) | Model eye (mV) | Error | Error in the clean-clone run of ef4e07c |
|---|---|---|---|---|
| tt | 294.3 | 305.5 | 3.82% | 18.94% |
| ss | 240.4 | 224.9 | 6.45% | 44.47% |
| ff | 362.7 | 379.2 | 4.55% | 8.89% |

The model now lies within 20% at every corner. At ss it is 15.5 mV low, where it was high before, which fits the lone 0 that section 7 found 24 mV low in the model. The timing margin, the training and the model bench's bus eye still take the long-run edges of even bits, so this agreement covers the lane comparison only.

The unit test that holds the model against ngspice with ideal sources now measures the launch of its ideal 40 ohm source in alternating bits with quiet neighbours, 197.9 ps for a 375 ps ramp, and launches the victim of its deck from the neighbours' grid with it, as the model does. The comparison stays within 1 mV.

## 9. Clock receiver figures taken during its start-up

Cause. The clock path run gave the model the receiver's delay and duty error as medians from the third to the eighth input edge, while the converter's AC coupling was still settling from the operating point (clock-path notes, section 18). At ss that put a duty error of 21.5 ps on the odd slicer's clock, where the settled receiver gives about -4 ps.

Fix. The clock path run measures four edges after 16 cycles of warm-up and fails if their delays spread by more than 1 ps. The receiver's bias diode was widened at the same time (clock-path notes, section 19), which shortens its delay. The figures before and after are given in the table below (schematic, model bench, before on 122e722 and after on 967dda6, pair-wise staggering unless named).

| Figure | ss before | ss after | tt before | tt after |
|---|---|---|---|---|
| clock receiver delay (ps) | 261.3 | 265.7 | 212.2 | 214.4 |
| clock receiver duty error (ps) | 21.5 | -4.1 | 9.4 | -0.5 |
| spread of the measured delays (ps) | 33.3 over edges 3 to 8 | 0.04 | 21.2 over edges 3 to 8 | 0.004 |
| timing_margin_ui | 0 | 0 | 0.2126 | 0.2442 |
| worst_margin_dq | 1 | 1 | 7 | 11 |
| timing_margin_off_ui | 0.1192 | 0.1516 | 0.2947 | 0.3035 |

At ss the pair-wise margin stays at 0, because the tap is too large there (link notes, section 4). At ff the run after gives 3.66 ps of duty error and 163.7 ps of delay.

The lane bench at ss on 967dda6 (schematic, trained on the model at tap code 31) checked 272 bits without an error, opened the pad eye 239.3 mV and 0.516 UI, and the model's pad eye lay 6.01% from it. Its cke edges lie 75.6 ps before the centre of the transistor pad eye (sample_offset_ps, which leaves out the slicer's own sampling instant).
