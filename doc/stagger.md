# Stelpa staggering

Every DQ of the slice launches its bits on one of the two forwarded 800 MHz clock phases, clk0 or clk90, which lie half a UI (312.5 ps) apart. The stagger register selects how the 16 DQ are spread over the two phases. The per-bit deskew at the receiver absorbs the stagger, so the receiver needs no setting of its own for either mode.

No layout is extracted yet. Every figure below is a simulation of the schematic or a link-model estimate on parameters that the model bench measured on the schematic, and each names its run.

## 1. Modes

The two modes are given in the table below, as seen by a victim DQ in the middle of the bus.

| Mode | Register | Launch | Neighbours of a victim |
|---|---|---|---|
| off | 0 | every DQ on clk0 | both switch with the victim |
| pair-wise | 1 | adjacent DQ form a pair on one phase, neighbouring pairs on clk0 and clk90 in turn | the pair mate switches with the victim, the other neighbour half a UI later |

Writing the stagger register drops data valid, switches the transmit clock mux, releases the transmit dividers again, marks the Vref, deskew and slip codes invalid and starts a new training. The logic trains all 16 DQ in either mode within 14,002 word clocks on the model at every corner (section 3).

## 2. Purpose of pair-wise staggering

With staggering off, both neighbours of a victim switch at its edges, so each of them adds crosstalk-induced jitter to the victim's crossings. Under pair-wise staggering only the pair mate does. The other neighbour switches half a UI away, and its far-end glitch lands in the middle of the victim's eye instead of on its edges. The plan therefore trades about 100 mV of pad eye height against staggering off for the removal of the second neighbour's jitter (Stelpa architecture, sections 1 and 4). Pair-wise staggering also halves the number of lines that switch on one clock edge, which is meant to lower the noise on the shared supplies.

## 3. Link model

The model bench trains the logic on the link model of all 16 DQ in both modes at each corner and prints the figures below for each mode. The timing margin is the model's estimate at 1e-12 with 5 ps rms jitter, 2 mV rms noise and slicer offsets of +40 and -40 mV, worst of 16 DQ. The pad eye is the worst receive-pad eye of the 16 DQ, each on its own random bits (520 bits a DQ). The margins and training times come from the model bench of the clean-clone run of 083337b. The pad eyes come from the model bench on 6f34d1e, which printed exactly the same margins and training times, and the block runs on the working tree on top of 1959f8f give a tt parameter set identical to that of 6f34d1e. All are model estimates on parameters from the schematic block runs, trained at tap code 31.

| Model figure | tt | ss | ff |
|---|---|---|---|
| timing margin, pair-wise / off (UI) | 0.2126 / 0.2947 | 0 / 0.1192 | 0.2245 / 0.2993 |
| worst DQ of the margin, pair-wise / off | 7 / 9 | 1 / 9 | 6 / 11 |
| worst pad eye height, pair-wise / off (mV) | 220.0 / 359.5 | 174.0 / 290.7 | 268.0 / 400.9 |
| pad eye height lost to pair-wise staggering (mV) | 139.5 | 116.7 | 132.9 |
| worst pad eye width, pair-wise / off (UI) | 0.594 / 0.516 | 0.500 / 0.453 | 0.609 / 0.531 |
| worst DQ of the pad eye, pair-wise / off | 4 / 4 | 4 / 13 | 4 / 4 |
| word clocks to train 16 DQ, pair-wise / off | 13,780 / 13,795 | 13,986 / 14,002 | 13,677 / 13,645 |

Staggering off gives the higher eye and the larger margin at every corner. Pair-wise staggering costs 117 to 140 mV of pad eye height, more than the plan's 100 mV, and gains 0.047 to 0.078 UI of width, as the second neighbour's jitter leaves the crossings. The height is lost to the late neighbour (link notes, section 4). At the sampling instant of DQ 5 at ss, on codes retrained at tap code 18, the adjacent line half a UI late moves the pad over 148.8 mV, the adjacent line on the same phase over 72.3 mV and the two late lines two away over 56 mV each. With staggering off the adjacent lines of DQ 8 move it over 71.4 mV each and the lines two away over 41.0 mV each.

At ss both margins are further held down by the tap. Code 31 gives 134.8 mV there against a first post-cursor that needs about 85 mV, so after a 0 the odd slicer errs at every phase. Trained at tap code 17 (staggering off) and 18 (pair-wise) at ss, the margins become 0.249 and 0.090 UI.

The model holds no shared supply impedance. It therefore cannot show the lower supply noise that pair-wise staggering is meant to give, and every figure in this section counts only its cost in crosstalk (link notes, section 4).

## 4. Transistor lane

The transistor lane has three lines of the coupled channel. DQ 5 is the victim, with its own serializer, mux, predriver and POD driver in transistors. Its pair mate and its other neighbour are 40 ohm bench sources with the driver's pad edge, each on its own PRBS, with the pad cell and the termination at their far ends. Pair-wise, the mate starts its bits with the victim and the other neighbour half a UI later. With staggering off both start with the victim. Everything else is the same in both runs: the deck, the resets placed from the framing of the corner's parameter set, the comparison and the figures.

The table below gives the lane at tt in both modes. Each ran on the codes that the logic trained on the model for DQ 5 in that mode. The pair-wise run is the lane bench of the clean-clone run of 083337b. The run with staggering off is the lane script with its diagnostic option --stagger-off, outside sign-off, on the working tree on top of 1959f8f with the tt block runs of the same tree, whose parameter set is identical to that of the pair-wise run (schematic, from the operating point, 280 ns).

| Lane figure at tt | Pair-wise | Staggering off |
|---|---|---|
| codes Vref, deskew, slip, tap | 53, 30, 26, 31 | 51, 30, 26, 31 |
| bits compared / bit errors | 272 / 0 | 272 / 0 |
| word lock / word delay (words) / rotation (bits) | 1 / 7 / 0 | 1 / 7 / 0 |
| receive-pad eye before the DFE (mV, UI at Vref) | 294.4, 0.516 | 348.2, 0.469 |
| model's pad eye on the same bits (mV) | 305.5 | not computed |
| energy (pJ/bit) | 49.79 | 49.78 |
| clock edge from the pad eye's centre (ps) | -47.1 | -22.9 |
| largest departure of the reference over the compared words (mV) | 0.29 | 0.49 |
| ngspice CPU of the lane bench (s) | 1111 | 1197 |

Both runs compared 272 bits from sent bit 48 with no error, and both locked at the word delay that the trained slip gives. With staggering off the pad eye is 53.8 mV higher and 0.047 UI (3 of the fold's 64 phases) narrower, the same direction as in the model. The lane's cost of pair-wise staggering is 38% of the model's 139.5 mV at tt. The two are not the same measure. The lane holds one late line, the adjacent one, while in the model's bus the two late lines two away add their glitches as well, and the model's figure is the worst of 16 DQ on random bits of its own. The energy does not move, since the neighbours are bench sources.

The model's eye on the lane's own bits is not computed with staggering off, because the model's lane waveform always places the second neighbour half a UI after the mate. The lane's neighbours are supplied from the bench and only the victim's driver draws from the slice's VDDQ, so the transistor lane cannot show the supply noise either.

## 5. Not compared

The following figures of the comparison have not been measured:

- supply noise in either mode, which needs a shared supply impedance in the model or more than one transistor driver on the slice's supply
- the transistor lane with staggering off at ss and ff
- the model's pad eye on the lane's bits with staggering off
- any error rate, since 272 bits a run show only that the lane carries data
