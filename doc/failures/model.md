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
