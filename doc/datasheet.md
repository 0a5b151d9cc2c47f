# Stelpa datasheet

Stelpa is a single-ended data slice in the style of GDDR on SKY130 at 1.8 V. Each DQ takes a 16-bit word at 100 MHz, serializes it half-rate and sends it at 1.6 Gb/s through a 40 ohm pseudo-open-drain driver into a coupled channel. The far end terminates the pin with 60 ohm to VDDQ and recovers the bits with a one-tap DFE of StrongARM slicers on a forwarded 800 MHz clock, after training its reference and per-bit deskew on the link model. Adjacent DQ launch as a pair on one clock phase, and neighbouring pairs launch half a UI (312.5 ps) apart. One DQ with its forwarded clock is built in transistors, and the logic and the link model carry all 16 DQ.

Every figure below is a simulation of the schematic, a simulation of the slicer pair's capacitance-only extraction, or a link-model estimate made on parameters that the model bench measured on the schematic, and each names its run.

## 1. Function

The slice's interface is given in the table below.

| Item | Value |
|---|---|
| Data | 16-bit word at 100 MHz in and out, 1.6 Gb/s per pin (625 ps UI) |
| Transmit path | RTL gearbox 16:8 at 200 MHz, CMOS 8:2 serializer, half-rate 2:1 mux and predriver, 40 ohm POD driver |
| Receive path | 60 ohm kit-resistor termination to VDDQ, two StrongARM slicers with a current-injected tap, 2:8 deserializer, RTL gearbox 8:16 with a 4-entry FIFO and a 0 to 31 bit slip |
| Clocks | clk0 and clk90 at 800 MHz from the bench, forwarded clock on its own line pair |
| Reference and deskew | 7-bit reference DAC (0.55 to 0.90 VDDQ), 7-bit deskew line for each bit |
| Bias | 50 uA from the bench |
| Stagger modes | off (every DQ on clk0) or pair-wise |
| Training | reference search and per-bit deskew on the link model, tap code written by software |

## 2. Operating conditions

The locked corners of the specification are given below. The kit's resistors and capacitors follow the process corner at ss and ff.

| Corner | Process | VDD and VDDQ (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 | 25 | typical |
| ss | ss | 1.71 | 105 | high |
| ff | ff | 1.89 | -20 | low |

The specification asks for bits that match at every corner with both supplies at 1.8 V within 5% and temperatures from -20 to 105 C. The trained codes hold only near the supply and temperature at which training ran, so training must be run again after either has moved. Codes trained at 105 C fail at -20 C on slow silicon, and codes trained at nominal supplies fail with VDD at 1.71 V and VDDQ at 1.89 V. Crossings of these ranges that the locked corners leave out are run outside CI and recorded in Crossed corners (section 1). The channel is the project's model of three coupled microstrips, 120 mm long, 0.65 mm wide and 0.09 mm apart, behind a package section, with 200 fF of pad and ESD at each end. The victim is the middle line, one neighbour switches in phase with it and the other half a UI late.

The specification's limits are listed below, each with the corners at which it is judged and what it is judged on.

| Row | Limit | Corners | Judged on |
|---|---|---|---|
| prbs_typical, prbs_every_corner | 0 bit errors, PRBS7, both neighbours switching pair-wise | tt, every corner | transistor lane, with the slicer pair extracted for every corner |
| prbs_bits | at least 254 bits compared | every corner | transistor lane |
| pad_eye_height | at least 120 mV at the receive pad | ss | transistor lane |
| pad_eye_width | at least 0.45 UI at the trained reference | ss | transistor lane |
| energy_per_bit | at most 55 pJ/bit, every supply, termination and forwarded clock included | tt | transistor lane |
| model_agreement | at most 20% between model and transistor pad eye on the same bits | every corner | lane against model |
| channel_loss | 6.0 to 6.5 dB at 800 MHz | tt | channel model |
| pad_capacitance | at least 200 fF at the reference level | tt | channel bench, pad cell |
| slicer_offset | at most 40 mV, 30 mismatch samples, no trim | every corner | slicer bench |
| dfe_tap | at least 100 mV input-referred | ss | dfe bench |
| deskew_range, deskew_step | at least 640 ps, at most 30 ps a step | every corner | deskew bench |
| timing_margin | at least 0.25 UI, worst DQ, estimated 1e-12, 5 ps rms jitter, 2 mV rms noise | every corner | link model |
| timing_margin_stagger_off (stretch) | at least 0.25 UI with staggering off | every corner | link model |
| training_time (stretch) | at most 200,000 word clocks for 16 DQ | every corner | link model |
| logic_bench, logic_cases, logic_reset | 0 failures in at least 4 cases, 0 unknown outputs after reset | tt | Icarus |
| flow rows | no negative setup or hold slack at slow and fast with 5% derate, no route or antenna violation | tt | OpenROAD flow |

## 3. Sources of the figures

The runs that the tables below quote are listed here. A figure marked as a model estimate comes from the link model on parameters that the same run measured on the schematic at its own corner.

| Run | What was run | Netlist | Where recorded |
|---|---|---|---|
| clean clone, 337cd6d | every bench of the clean-clone run of 337cd6d: driver of e6927b8, clock receiver measured once its coupling has settled, trimmed deskew line, lane neighbours launched on the victim's settled rise | schematic, model estimates for the model's figures; slicer pair before its redesign, tap code 31 | README, sections 2 and 7 |
| lane, 083337b | lane bench at tt, ss and ff in the clean-clone run of 083337b, repaired driver, from the operating point with the reference DAC and bias held, neighbours launched 79 ps late at ss | schematic, model estimate for the model's eye on the lane's bits | README of that commit |
| clean clone, ef4e07c | every bench of the clean-clone run of ef4e07c, driver before its repair | schematic, model estimates | README, section 2 |
| driver, e6927b8 | driver bench at tt, ss and ff on the repaired driver | schematic | driver notes, section 19 |
| model, 6f34d1e | model bench at tt, ss and ff, block runs of the repaired driver | schematic block runs, model estimates; slicer pair before its redesign, tap code 31 | link notes, section 4 |
| crossed | tools/crossed.py run, each bench on a commit whose cells that it instantiates are those of 337cd6d | schematic | Crossed corners, sections 2 to 4 |
| block notes | the block benches named with each figure, during design | schematic | the failure notes named with each figure |

## 4. Cell budgets

The cell budgets of the Stelpa architecture (section 3) are set against the block benches below. Figures that the architecture states at one corner are judged at that corner only.

| Budget item | Plan | tt | ss | ff | Run | Result |
|---|---|---|---|---|---|---|
| stelpa_txclk, ck800 duty error (ps) | within 10 | -4.0 | -0.7 | -4.4 | clean clone, 337cd6d | met |
| stelpa_ser8to2, load on ck200 falling, settling margin (ps) and errors | loads on ck200 falling | 249.4, 0 in 40 bits | 245.4, 0 in 40 | 192.4, 0 in 48 | clean clone, 337cd6d | met |
| stelpa_mux2pdrv, sel high time less 625 ps (ps) | within 20 | -49.0 | -72.6 | -36.1 | driver, e6927b8, internal nodes | missed, set on purpose against the driver's share of +47.6 to +85.8 ps |
| stelpa_poddrv, pull-up / pull-down (ohm) | 32 to 48 | 40.80 / 39.44 | 47.10 / 46.67 | 34.26 / 33.13 | driver, e6927b8 | met |
| stelpa_poddrv, pad rise / fall 20 to 80% (ps) | 150 to 250 | 184.6 / 191.6 | 204.9 / 222.7 | 157.5 / 162.9 | driver, e6927b8 | met |
| stelpa_poddrv, duty error of a 1010 run at the pad (ps) | within 20 | +13.7 | +13.2 | +11.5 | driver, e6927b8 | met |
| stelpa_poddrv, pull-up fully on after the data edge (ps) | 450 at ss | 371.4 | 433.0 | 299.0 | driver, e6927b8 | met |
| stelpa_poddrv, crowbar (uA) | 100 | 2.30 | 48.42 | 2.01 | driver, e6927b8 | met |
| stelpa_pad, pad and ESD (fF) | 200 at 1.26 V | 210.0 | 242.4 | 179.4 | model, 6f34d1e, block runs | met at tt |
| stelpa_term, DC resistance at 1.26 V (ohm) | 60 at tt, +17% at ss | 60.0 | 71.0 (+18.3%) | 50.5 | clean clone, ef4e07c | met at tt |
| stelpa_ckrx, rck duty error at the lane's levels, settled (ps) | within 15 | -0.5 | -4.1 | +3.7 | clean clone, 337cd6d, model's block runs | met |
| stelpa_ckrx, delay, settled (ps) | measured | 214.4 | 265.7 | 163.7 | clean clone, 337cd6d, model's block runs | measured |
| stelpa_deskew, range (ps) | 1100 at ff, row 640 | 1575 | 2306 | 999 | clean clone, 337cd6d | row met, 101 ps short of the plan at ff |
| stelpa_deskew, largest step (ps) | 25 at ss, row 30 | 12.9 | 24.3 | 8.7 | clean clone, 337cd6d | met |
| stelpa_deskew, falling steps over every code | 0 | 0 | 0 | 0 | clean clone, 337cd6d, composed table; full sweeps of the trimmed line at ss with -20 C and at ff with the passives high (clock-path notes, section 17) | met |
| stelpa_deskew, cke against cko (ps) | split between both phases | 1.6 | 1.9 | 2.0 | clean clone, 337cd6d | met (row 10) |
| stelpa_vrefdac, code 0 and code 127 (VDDQ) | 0.55 to 0.90 | 0.5504, 0.9011 | 0.5502, 0.9012 | 0.5505, 0.9011 | model, 6f34d1e, block runs | met |
| stelpa_vrefdac, largest step (mV) | 5.3 | 4.98 | 4.73 | 5.22 | model, 6f34d1e, block runs | met |
| stelpa_vrefdac, kickback (mV) | 5 | 1.98 | not run | not run | vrefdac bench at tt (reference DAC notes, section 1) | met at tt, 1.62 to 2.24 at the six crossings |
| stelpa_slicer_pair, offset without mismatch (mV) | 40 | 20.5 | 12.5 | 24.5 | slicer bench (slicer notes, section 8) | met, tt mismatch samples 1 and 2 give 29.5 and 31.5 |
| stelpa_slicer_pair, residual tap at code 0, no mismatch (mV) | under 3 | 1.5 | 11.0 | 0.5 | slicer bench on the extraction of the cell drawn on ef70889, runs slicer_f_tt, slicer_f_ss and slicer_f_ff (slicer notes, section 25) | met at tt and ff, missed at ss |
| stelpa_slicer_pair, decision at 10 mV (ps) | 200 at ss | 85.2 | 112.6 | 57.4 | dfe bench (DFE notes, sections 1 and 2) | met |
| stelpa_tapdac, largest tap, weaker polarity (mV) | 170 at ss, row 100 | 132.81 | 131.84 | 137.70 | dfe bench on the extraction of the cell drawn on ef70889, tap at code 31, runs dfe_f_tt, dfe_f_ss and dfe_f_ff (slicer notes, section 25) | row met, 38 mV short of the plan at ss |
| stelpa_tapdac, tap at code 31 / at code 14, weaker slicer (mV) | 72 to 98 at the code that training uses, every corner | 132.81 / 87.89 | 131.84 / 82.52 | 137.70 / 92.29 | dfe bench on the extraction of the cell drawn on ef70889, runs dfe_f_tt, dfe_f_ss and dfe_f_ff (slicer notes, section 25) | met, code 31 spreads x1.04 over the corners |
| stelpa_des2to8, setup / hold margin at the gearbox buffers (ps) | no retiming | 2567 / 2394 | 2596 / 2362 | 2538 / 2390 | des2to8 bench (deserializer notes, section 6) | met, 0 capture errors in 80 bytes at each corner |
| stelpa_bias, output current (uA) | 50 | 48.66 | 47.5 | 48.9 | vrefdac bench on e6927b8 at tt (driver notes, section 19), design runs at ss and ff (reference notes, section 3) | met |
| DFE loop slack (ps) | 95 at ss | 142.74 | 3.68 | 242.97 | dfe bench on the extraction of the cell drawn on ef70889, runs dfe_f_tt, dfe_f_ss and dfe_f_ff (slicer notes, section 25) | row met, 0 loop errors; plan missed at ss by 91 ps |

At the locked corners the cells miss three budgets: the mux's duty (on purpose), the slicer's residual tap at code 0 at ss, and the plan's 95 ps of DFE loop slack at ss, which the drawn cell misses by 91 ps while it meets the row. The tap and the deskew range meet their rows but fall short of the plan's design values at ss and ff.

At the crossed corners the driver misses the budgets listed below. Every other row holds at every crossing.

| Crossing | Budget item | Plan | Measured | Run |
|---|---|---|---|---|
| ss, -20 C | driver duty error of a 1010 run | within 20 ps | +51.5 ps | crossed, driver on 0064f65 (cells of e6927b8) |
| tt, VDD 1.89 V, VDDQ 1.71 V | driver duty error of a 1010 run | within 20 ps | +45.8 ps | crossed, driver on 0064f65 (cells of e6927b8) |
| ss, resistors and capacitors low | driver duty error of a 1010 run | within 20 ps | +22.7 ps | crossed, driver on 0064f65 (cells of e6927b8) |
| ss, -20 C | pull-up fully on | 450 ps | 450.11 ps | crossed, driver on 0064f65 (cells of e6927b8) |
| ff, 105 C, 1.71 V | crowbar | 100 uA | 232.5 uA | crossed, driver on 0064f65 (cells of e6927b8) |

## 5. Voltage budget

The voltage budget of the Stelpa architecture (section 4) is set against the measured figures below. The plan's cursors come from a linear analysis with ideal 40 ohm sources, and the channel bench drives the same channel with the schematic pads and termination.

| Budget item | Plan | tt | ss | ff | Run | Result |
|---|---|---|---|---|---|---|
| channel loss at 800 MHz (dB) | 6, row 6.0 to 6.5 | 6.2 | no corner | no corner | clean clone, ef4e07c | met |
| main cursor (mV) | 729 at tt, 703 at ss | 740.7 | not measured | not measured | channel bench at tt (channel notes, section 7) | agrees at tt |
| first post-cursor (mV) | 152 at tt, 198 at ss | 148.4 | not measured | not measured | channel bench at tt (channel notes, section 7) | agrees at tt |
| pre-cursor, second and third post-cursor (mV) | 34, 64, 37 at tt | not measured | not measured | not measured | | not measured |
| far-end crosstalk of one neighbour (mV) | +74, -60 as a pulse at tt | 60.75 (peak of a step glitch) | not measured | not measured | channel bench at tt (channel notes, section 7) | not measured as a pulse |
| driver pad edge, rise / fall (ps) | 225 keeps 147 mV at ss | 184.6 / 191.6 | 204.9 / 222.7 | 157.5 / 162.9 | driver, e6927b8 | met |
| receive-pad eye of the transistor lane, pair-wise (mV) | 165 at tt, row 120 at ss | 294.6 | 198.7 | 364.4 | clean clone, 337cd6d | met |
| model's pad eye on the lane's bits, error against the lane | row 20% | 305.5, 3.72% | 172.5, 13.22% | 379.3, 4.09% | clean clone, 337cd6d, model estimate on the lane's bits | met |
| PRBS7 bits compared / bit errors | at least 254 / 0 | 272 / 0 | 272 / 0 | 272 / 0 | clean clone, 337cd6d | met |
| worst pad eye of 16 DQ, pair-wise, 520 random bits a DQ (mV) | 165 at tt, row 120 at ss | 220.0 | 174.0 | 268.0 | clean clone, 337cd6d, model estimate | met |
| pad eye lost to pair-wise staggering against off (mV) | about 100 | 139.5 | 116.7 | 132.9 | clean clone, 337cd6d, model estimate | missed |
| one-tap transmit de-emphasis of -4.5 dB | held back | not built | not built | not built | | not built |
| slicer offsets, +40 and -40 mV (mV) | 80 | 20.5 | 12.5 | 24.5 | slicer bench (slicer notes, section 8), without mismatch | met |
| half a Vref step (mV) | 3 | 2.49 | 2.37 | 2.61 | model, 6f34d1e, block runs | met |
| input noise, 2 mV rms at 1e-12 (mV) | 28 | not measured | not measured | not measured | the model applies the specification's 2 mV rms | not measured |
| sensitivity, decision at 10 mV within 200 ps (mV) | 10 | 10, in 85.2 ps | 10, in 112.6 ps | 10, in 57.4 ps | dfe bench (DFE notes, sections 1 and 2) | met |
| kickback (mV) | 5 | 1.98 | not run | not run | vrefdac bench at tt (reference DAC notes, section 1) | met at tt |
| tap at code 31 less the tap that centres the eye (mV) | within about 30 | +15.0 | +47.1 | -19.9 | model, 6f34d1e, block runs and model estimate (link notes, section 4), slicer pair before its redesign | missed at ss |

The transistor lane ran from its operating point on the codes that the logic trained on the model for DQ 5 (Vref, deskew and slip 56, 29 and 26 at tt, 55, 44 and 30 at ss, 52, 39 and 25 at ff, tap code 31), with its neighbours launched on the victim pad's settled rise (lane notes, section 28). It compared 272 bits at each corner, from the first word that the FIFO holds by the model's framing (lane notes, section 26), with no bit error. 272 bits prove no error rate. The returned words locked at every corner, their delay less the trained slip was 0 words at each, and the reference stayed within 0.46, 0.37 and 0.19 mV of its final value. With the neighbours launched 79 ps late at ss, the clean-clone run of 083337b had shown 239.9 mV on the same driver. In the clean-clone run of ef4e07c, whose driver predates the repair, the same lane opened 307.8, 162.5 and 401.8 mV with no error in 272, 240 and 272 bits, and the model's eye was 18.9, 44.5 and 8.9% off.

The model's worst pad eye comes from the 16-line bus, in which the second lines away also couple, while the transistor lane has three lines and one late neighbour. The tap row and its figures belong to the slicer pair before its redesign: it takes the tap DAC at the trained code 31 (101.6, 134.8 and 64.5 mV at tt, ss and ff) against the tap that centres the 1e-12 eye of the 16 DQ at their trained instants (86.6, 87.7 and 84.4 mV). The slicer's 126 mV of the plan is not measured as a sum.

## 6. Timing budget

The timing budget of the Stelpa architecture (section 5) is set against the measured figures below, in ps of the 625 ps UI. The plan gives the budget at ss, and the other corners are given where they were run.

| Budget item | Plan at ss (ps) | tt | ss | ff | Run | Result |
|---|---|---|---|---|---|---|
| driver duty error of a 1010 run, serializer jitter | 30 | +13.7 | +13.2 | +11.5 | driver, e6927b8 | duty met, jitter not measured |
| ISI at the pad | 100 | not measured | not measured | not measured | | not measured |
| pair mate's jitter, even-odd modal spread over 120 mm | 70 | 70.52 | no corner | no corner | channel bench at tt, board pair, strips of zero thickness as the specification's spread implies (channel notes, sections 8 and 9; 91.24 ps with 35 um copper, no row) | met (row 66 to 72) |
| reflections | 20 | not measured | not measured | not measured | | not measured |
| receive-pad eye width of the transistor lane | 405, row 281 | 313 (0.500 UI) | 264 (0.422 UI) | 342 (0.547 UI) | clean clone, 337cd6d | row missed at ss, 141 ps short of the plan |
| worst pad eye of 16 DQ, width, pair-wise | 405 | 371 | 313 | 381 | clean clone, 337cd6d, model estimate | missed |
| eye at the slicer, ISI 60 with the DFE | 445 | not measured | not measured | not measured | | not measured |
| forwarded-clock duty, cke against cko, half a deskew step | 45 | 0.5 + 1.6 + 6.4 | 4.1 + 1.9 + 12.1 | 3.7 + 2.0 + 4.3 | clean clone, 337cd6d, model's block runs and deskew bench | met |
| slicer aperture and setup | 30 | not measured | not measured | not measured | | not measured |
| offsets of +40 and -40 mV through the edge | 32 | not measured | not measured | not measured | the model applies the specification's offsets | not measured |
| 5 ps rms jitter at 1e-12 | 70 | not measured | not measured | not measured | the model applies the specification's 5 ps rms | not measured |
| 2 mV rms noise through the edge | 11 | not measured | not measured | not measured | the model applies the specification's 2 mV rms | not measured |
| opening at 1e-12, worst DQ | 257 | not quoted | 198 (even slicer of DQ 1), odd slicer closed | not quoted | model, 6f34d1e, model estimate (link notes, section 4) | missed |
| training's centring error, twice | 40 | not quoted | 36 (even), 78 (odd), DQ 1 with offsets at 0 | not quoted | model, 6f34d1e, model estimate (link notes, section 4) | missed |
| lane's clock edge from the pad eye's centre | within 20 | -82.3 | -106.1 | -21.3 | clean clone, 337cd6d | missed |
| timing margin, pair-wise, worst DQ | 217, row 156 | 152.1 | 25.0 | 187.2 | model bench of the clean-clone run of b576ea1, drawn slicer pair, training code 14, model estimate | row missed at tt and ss, met at ff |
| timing margin, staggering off, worst DQ | stretch row 156 | 180.3 | 103.2 | 189.3 | clean clone, 337cd6d, model estimate | missed at ss |

With the drawn slicer pair and training code 14, the pair-wise timing margins are 0.2433, 0.0400 and 0.2995 UI at tt, ss and ff (worst DQ 6, 7 and 4) in the model bench of the clean-clone run of b576ea1, so the row is missed at tt and ss and met at ff. With staggering off they were 0.2885, 0.1651 and 0.3029 UI at tt, ss and ff (clean clone, 337cd6d). The clock receiver's duty error, which training cannot remove because both slicers of a DQ share one deskew code, was 21.5 ps at ss in the block runs of 6f34d1e and is -4.1 ps now that the receiver is measured once its coupling has settled (clock-path notes, section 18). The specification's jitter, noise and offsets are inputs of the model, not figures of the circuit. Jitter and noise take 0.025 to 0.027 UI of the margin of DQ 1 at ss, so they do not set it (link notes, section 4). The logic trains all 16 DQ within 13,644 to 13,985 word clocks on the model at the three corners, pair-wise and off, against the stretch row's 200,000 (clean clone, 337cd6d).

## 7. Energy budget

The energy budget of the Stelpa architecture (section 6) is set against the measured figures below, in pJ/bit of one DQ at the typical corner. Powers are turned into energy at 1.6 Gb/s.

| Budget item | Plan at tt | tt | ss | ff | Run | Result |
|---|---|---|---|---|---|---|
| POD driver and termination, with the mux and predriver | 10.1 + the mux's and predriver's share of 4.0 | 11.97 | 9.79 | 14.82 | driver, e6927b8 | met |
| serializer and dividers | rest of 4.0 | not measured | not measured | not measured | | not measured |
| forwarded clock, two 60 ohm terminations | 20.3 | not measured | not measured | not measured | | not measured |
| forwarded clock, two muxes and drivers | 3.0 | not measured | not measured | not measured | | not measured |
| deskew line at codes 0 and 127 | part of 6.0 | 2.13 to 2.98 | 2.00 to 3.36 | 2.30 to 3.64 | clean clone, 337cd6d | within the plan |
| clock receiver and slicer clocks | rest of 6.0 | not measured | not measured | not measured | | not measured |
| deserializer | part of 2.4 | 0.30 | 0.27 | 0.33 | clean clone, 337cd6d | within the plan |
| slicers, tap DAC, Vref DAC, bias | rest of 2.4 | not measured | not measured | not measured | | not measured |
| total, every supply of the lane | 46, row 55 | 49.78 | 43.12 | 59.62 | clean clone, 337cd6d | row met at tt, 3.8 above the plan |

The driver bench counts its VDD and VDDQ supplies over its own pattern, so its figure holds the mux, the predriver, the driver and the victim's termination. The deskew bench gives 3414 and 4760 uW at tt, 3195 and 5380 uW at ss and 3674 and 5822 uW at ff for codes 0 and 127, and the deserializer 479.6, 434.0 and 534.9 uW. The lane's figure is the only one that covers the forwarded clock. At ff the lane takes 59.62 pJ/bit, above the 55 of the row, which is judged at tt only, and the cause of that figure has not been traced (lane notes, section 25). The interface cost shared over 16 DQ (about 25 pJ/bit in the plan) and the gearboxes' share from the flow's power report are not measured, because the lane carries one DQ and the flow is not built.

## 8. Open items

Every unmet figure and every part that is not built stands in signoff/pending, with its best figure, its run and its attempts. The budgets missed above belong to these items:

- the timing margin, set at ss by the pair-wise eye (rows timing_margin and timing_margin_stagger_off_stretch)
- the receive-pad eye width at ss, set by the driver's spread over the corners (pad_eye_width)
- the driver's misses at the crossed corners (crossed_driver)
- the slicer's residual tap at code 0 at ss (slicer_residual_tap)
- the comparison of pair-wise staggering with staggering off (stagger_comparison) and the area of every block (area_report)

The items marked as not measured above are open as well.
