# Stelpa

Stelpa is a single-ended data slice in the style of GDDR for the packet-buffer memory controller of a network-switch ASIC, on SKY130 at 1.8 V. A 16-bit word at 100 MHz leaves each pin half-rate at 1.6 Gb/s through a 40 ohm pseudo-open-drain (POD) driver, crosses a coupled channel, and is recovered by a one-tap DFE receiver on a forwarded 800 MHz clock. Adjacent DQ form pairs that launch on one clock phase, and neighbouring pairs launch half a UI (312.5 ps) apart on clk0 and clk90 (pair-wise staggering), so a victim takes crosstalk-induced jitter only from its pair mate. One DQ with its forwarded clock is built in transistors. The logic and the link model carry all 16 DQ. The slice trains itself: the training logic closes a reference search and a per-bit deskew loop on the link model, and the transistor lane runs on the codes that it finds.

## 1. Block diagram

The lane is drawn below. Names in brackets are leaf cells, each one hand-written SPICE subcircuit in cells/.

```
 word[15:0] @100M -> TX gearbox 16:8 (RTL) -> [stelpa_ser8to2] -> [stelpa_mux2pdrv] -> [stelpa_poddrv] -> [stelpa_pad]
 clk0/clk90 @800M -> [stelpa_txclk] (glitch-free select, /2 /4 released by count, free /8 and /4)     |
                                                                   package, 3 coupled microstrips, package
 word[15:0] @100M <- RX gearbox 8:16, FIFO, slip (RTL) <- [stelpa_des2to8] <- [stelpa_slicer_pair] <- [stelpa_pad] + [stelpa_term]
                                                       ^ [stelpa_tapdac]       ^ vref [stelpa_vrefdac]
 forwarded clock: 2 x [stelpa_mux2pdrv] 1010 -> 2 x [stelpa_poddrv] -> pads -> line pair -> [stelpa_ckrx] -> [stelpa_deskew]
 bias: bench 50 uA -> [stelpa_bias] -> clock receiver and the three predriver delay steps
 training: PRBS7 generators and checkers, registers, sequencer (RTL, 16 DQ) <-> link model of 16 DQ (Python)
```

## 2. Results

<!-- results -->
The figures below come from the clean-clone run of .ci/run on commit 337cd6d with an empty HOME (8 cores), before the slicer pair was redesigned and drawn, with the lane at tap code 31. Every figure comes from a simulation of the schematic, and the model's figures from the link model on parameters that its bench measured on the schematic at the same corner. That run ended SIGNOFF OPEN: the rows that fail (pad_eye_width at ss, timing_margin at ss and ff, and the six flow rows) are on the pending list with their reasons and attempts.

The lane's own figures at each corner are below (schematic, started from its operating point with the reference DAC and the bias cell held at their DC levels, 280 ns a corner). The lane ran on the codes that the logic trained on the model at that corner for DQ 5 (Vref, deskew and slip 56, 29 and 26 at tt, 55, 44 and 30 at ss, 52, 39 and 25 at ff, tap 31). Its two neighbours launch on the victim pad's settled rise (lane notes, section 28). 272 bits a corner show that the lane carries data; they prove no error rate.

| Lane figure | tt | ss | ff |
|---|---|---|---|
| bits compared / bit errors | 272 / 0 | 272 / 0 | 272 / 0 |
| word lock / word delay (words) / rotation (bits) | 1 / 7 / 0 | 1 / 7 / 0 | 1 / 7 / 0 |
| word delay less the trained slip, against 5 words | 0 | 0 | 0 |
| receive-pad eye before the DFE (mV, UI at Vref) | 294.6, 0.500 | 198.7, 0.422 | 364.4, 0.547 |
| model's pad eye on the same bits (mV) and its error | 305.5, 3.72% | 172.5, 13.22% | 379.3, 4.09% |
| energy (pJ/bit) | 49.78 | 43.12 | 59.62 |
| clock edge from the pad eye's centre (ps) | -82.3 | -106.1 | -21.3 |
| largest departure of the reference over the compared words (mV) | 0.46 | 0.37 | 0.19 |
| neighbour pad edge, mean of rise and fall (ps) | 191.9 | 204.1 | 168.2 |
| ngspice CPU of the transistor lane (s) | 1218 | 1174 | 1485 |

The eye width at ss misses the 0.45 UI row. Until this run the neighbours were launched from a blip across the middle of the victim's falling plateau at ss, 79 ps late within the UI, and the same driver then showed 0.516 UI (clean-clone run of 083337b). An ideal 40 ohm victim source opens 343.7 mV at ss, so the driver's spread over the corners sets the ss eye (driver notes, sections 22 and 23).

The model bench of the same run gives the figures below (model estimates at 1e-12 with 5 ps rms jitter, 2 mV rms noise and slicer offsets of +40 and -40 mV, worst of 16 DQ). The ss margin is set by the tap: code 31 gives 134.8 mV at ss against a first post-cursor of about 85 mV (link notes, section 4).

| Model figure | tt | ss | ff |
|---|---|---|---|
| timing margin, pair-wise / off (UI) | 0.258 / 0.289 | 0 / 0.165 | 0.204 / 0.303 |
| worst pad eye of 16 DQ over 520 bits, pair-wise / off (mV) | 220.0 / 359.5 | 174.0 / 290.7 | 268.0 / 400.9 |
| word clocks to train 16 DQ, pair-wise / off | 13,780 / 13,795 | 13,985 / 13,959 | 13,677 / 13,644 |
| clock receiver's duty error at the lane's levels, settled (ps) | -0.5 | -4.1 | +3.7 |

The block benches of the same run give the figures below for the rows that were open before or changed recently.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| driver pad rise / fall (ps) | 184.6 / 191.6 | 204.9 / 222.7 | 157.5 / 162.9 | 150 to 250 |
| driver duty error (ps) | +13.7 | +13.2 | +11.4 | -20 to +20 |
| pull-up fully on after the data edge (ps) | 371.4 | 433.0 | 299.0 | at most 450 |
| driver crowbar (uA) | 2.30 | 48.42 | 2.01 | at most 100 |
| clock receiver duty error / delay, 17th input rise (ps) | -0.55 / 215.3 | -4.1 / 266.7 | +3.3 / 164.6 | duty -15 to +15 |
| deskew range / largest step (ps), 30 of 128 codes run, the others composed | 1575 / 12.9 | 2306 / 24.3 | 999 / 8.7 | at least 640 at ff / at most 30 at ss |
| deskew load error spread (ps) | 0.153 | 0.097 | 0.084 | at most 1 |
| txclk ck200 phase spread / duty error (ps) | 0.3 / -4.0 | 0.3 / -0.7 | 0.2 / -4.4 | at most 5 / -10 to +10 |
| channel loss at 800 MHz (dB) / modal spread on the board pair (ps) | 6.2 / 70.52 | | | 6.0 to 6.5 / 66 to 72 |
<!-- end of results -->

## 3. Cells

The leaf cells and their ports are listed below. Supplies are vdd (core), vddq (IO) and vss, both supplies 1.8 V within 5%.

| Cell | Ports | Function |
|---|---|---|
| stelpa_txclk | ck0 ck0b ck90 ck90b sel90 por ck800 ck800b ck400 ck200 ckw ckr200 vdd vss | glitch-free clk0/clk90 select, /2 and /4 released from a fixed count of the free clk0 divider, free /8 word clock (ckw) and free /4 RX gearbox clock (ckr200) |
| stelpa_ser8to2 | d0..d7 ck800 ck800b ck400 ck200 de do vdd vss | two 4:1 trees of 2:1 mux-latches, loaded on ck200 falling, d0 first |
| stelpa_mux2pdrv | de do ck800 ck800b pu pdn ibias vdd vddq vss | half-rate 2:1 mux and predriver with an early tap (pdn) and a late tap (pu), both the inverse of the data; the delay step between them is set by mirrors of the 50 uA bias sunk at ibias |
| stelpa_poddrv | pu pdn pad vddq vss | 40 ohm POD driver: leg A on while either tap is high, leg D only while both are, both pad edges on leg B, the pull-up last on and first off (break-before-make) |
| stelpa_pad | pad vddq vss | pad with the kit's ESD diodes, 210 fF at 1.26 V |
| stelpa_term | pad vddq | 60 ohm res_high_po to VDDQ (71.0 ohm at ss, 50.5 at ff) |
| stelpa_ckrx | ckp ckn ibias rck rckb vdd vddq vss | forwarded-clock receiver; each clock pad carries stelpa_term, 60 ohm to VDDQ, as the DQ does |
| stelpa_deskew | cki ckib c0..c6 cke cko vdd vss | 7-bit per-bit deskew, thermometer coarse and binary fine MIM loads |
| stelpa_vrefdac | c0..c6 vref vddq vss | ladder of res_high_po stripes with their heads, 0.55 to 0.90 VDDQ in 127 steps, output decoupled 70% to VDDQ and 30% to VSS |
| stelpa_slicer_pair | din vref cke cko taph tapl de do vdd vddq vss | even and odd StrongARM slicers with a tap pair on each clocked tail, its gates switched between taph and tapl by the other slicer's latch, SR latches, and the reference decoupled 70% to VDDQ and 30% to VSS; drawn by layout/stelpa_slicer_pair.py |
| stelpa_tapdac | t0..t4 taph tapl vdd vddq vss | 5-bit R-2R tap DAC of res_high_po on VDDQ, taph - tapl = VDDQ x code/192 below 5/6 VDDQ, decoupled by MIM capacitors |
| stelpa_des2to8 | de do cke cko por q0..q7 qck vdd vss | 1:4 per phase on its own /4, no retiming |
| stelpa_bias | iin ickrx itxdq itxckp itxckn vdd vss | 50 uA mirrors for the clock receiver and the predrivers of the DQ and of both forwarded-clock legs |

The slicer pair is the one drawn block. layout/stelpa_slicer_pair.py draws it with gdstk from the devices of its subcircuit: each StrongARM with its inverters and latch is one row, drawn as a left half, the tail and the mirror image of the left half, so that every net and its twin (xm and xp, outm and outp, set and rst) have the same wiring. Each net has its own met2 track over the row and every terminal rises to it on met1, and the two MIM capacitors of the reference sit beside the rows. The cell measures 103.60 by 30.90 um (3,201.1 um2, doc/area.md). Its analog configuration, signoff/slicer_pair.toml, holds it to zero DRC errors in Magic and KLayout, an LVS match in netgen and the decision time of the extracted cell at tt, ss and ff, and plants one layout fault (a via3 of the reference capacitor's arm left out), which LVS must catch. Every bench of signoff/stelpa.toml simulates its capacitance-only extraction in place of the schematic.

![Slicer pair layout](doc/img/slicer_pair_layout.png)

## 4. Logic

The logic is synthesisable SystemVerilog in rtl/, on the 100 MHz word clock with the gearboxes on 200 MHz. stelpa_slice_logic holds, for 16 DQ, the TX gearbox 16:8, the RX gearbox 8:16 with a 4-entry FIFO for each DQ (written on that DQ's divided bit clock, read on ckr200), a PRBS7 generator and a self-synchronising checker for each DQ, the registers and the training sequencer. Every DQ's generator starts 30 bits further into the sequence than the one before it, so pair mates and neighbours sit far apart. The seeds, polynomial and register map are in rtl/stelpa_pkg.sv. The transistor lane co-simulates the one-DQ gearboxes of stelpa_lane_logic in Icarus through ngspice's d_cosim.

The registers are listed below.

| Register | Address | Bits | Function |
|---|---|---|---|
| CTRL | 0x00 | start, prbs, stagger | training start, PRBS on, stagger 0 off or 1 pair-wise |
| TAP | 0x01 | 5 | DFE tap code, set by software (training writes 14, about 84 mV input-referred at every corner) |
| TIMEOUT | 0x02 | 16 | word clocks allowed for each training step |
| STATUS | 0x03 | busy, done, fail, mask[15:0] | result of the last training |
| VALID | 0x04 | 16 | data valid of each DQ |
| VREF[dq] | 0x10 + dq | 7 | trained or written |
| DESKEW[dq] | 0x20 + dq | 7 | trained or written, walked one code per word clock |
| SLIP[dq] | 0x30 + dq | 5 | bit slip to the one common word delay of 8 words, found by training |

Training runs on all DQ at once: a coarse deskew sweep at mid Vref finds an open phase, a Vref sweep centres the reference, a full deskew sweep centres the phase, and the slip is found against the generator's sequence. Each code dwells 32 words after 8 words of settling and the FIFO reset, and each step has a time-out. A window that touches the first or last deskew code is never centred. A DQ with no complete window sets fail and its mask bit and leaves the others trained. A DESKEW write is walked one code per word clock, drops that DQ's data valid and is followed by a new slip search, and a stagger write runs the whole sequence again.

The trained codes hold only near the supply and temperature at which training ran, so training must be run again after either has moved. Codes trained at 105 C fail at -20 C on slow silicon, and codes trained at nominal supplies fail with VDD at 1.71 V and VDDQ at 1.89 V.

## 5. Link model

The link model (stelpa/model, numpy, numba and scikit-rf) carries 16 DQ and the forwarded clock bit by bit. Its channel comes from the same RLGC generator as the lane's (stelpa/channel.py), widened to 16 lines, with the per-unit-length matrices from a 2-D field solution of the strips on the grounded slab. Its parameters come from short block simulations at the bench's own corner (stelpa/blocks.py): the driver's rising and falling responses into the channel with the break-before-make interval, the termination and pad, the slicer's sampling instant and the tap of each code, the Vref table, the deskew delay of every code (composed from six codes run on the line), the clock receiver's delay and duty, and the TX and RX framing. The 1e-12 timing margin is an estimate from a statistical eye over every bit pattern of every line, with 5 ps rms jitter, 2 mV rms noise and slicer offsets of +40 and -40 mV, taken as twice the smaller distance from the trained sampling instant to the contour for the worst DQ.

The logic bench (benches/logic.py) runs the real logic under cocotb on Icarus against the model at the tt, ss and ff parameter sets in tests/cases (made by `make model-params` from the block simulations). Its cases are training at each set, a stagger change off to pair-wise to off, DQ on both sides of a word boundary, a DESKEW write during traffic, windows at each end of the deskew range, random bit-clock phases with code walks at the FIFOs, a step time-out, and a closed eye where training cannot succeed and STATUS must show fail with that DQ's mask bit. A reset test fails on any unknown output.

The model and lane benches are one script (benches/link.py). Bench model measures the blocks, trains the logic on the model with staggering pair-wise and off, and prints the margins. Bench lane does the same, writes the codes found for DQ 5 into its run folder (codes.json), runs the transistor lane on them (DQ 5 is the lane's victim, its pair mate switches in phase and its other neighbour half a UI late) and compares the model's pad eye with the transistor eye on the same bits.

## 6. Build and sign-off

The project needs these tools on the path: ngspice 45, Icarus Verilog, Python 3.11, the SKY130 kit under PDK_ROOT, and `signoff`, the project's sign-off command. The Python packages of requirements.txt are installed by make on first use. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

The main command trains the slice on the model at tt and runs the transistor lane on the codes found:

```
make lane
```

The test command is:

```
make check
```

It compiles the logic, draws the slicer pair's GDS, runs the unit tests (pytest), runs `signoff run` whole on every configuration in signoff/ (signoff/stelpa.toml and the slicer pair's analog configuration, signoff/slicer_pair.toml) and prints signoff/pending. `make gds` draws the slicer pair into build/gds with layout/stelpa_slicer_pair.py, and `make layout-plot` redraws doc/img/slicer_pair_layout.png from it. `make sim BENCH=driver CORNER=ss` runs one bench at one corner, `make tables` sweeps the kit's gm/ID and delay tables into kit/tables, `make model-params` remakes the logic bench's parameter sets, `make deskew-sweep` and `make txclk-sweep` run the full deskew code sweep and the full 16-reset txclk release sweep that CI shortens, `make crossed` runs each block's shortest bench at the crossed corners (outside CI, recorded in doc/crossed_corners.md), `make area` writes the device and estimated wiring area of every cell and the logic's synthesised area into doc/area.md, and `make plots` redraws the figures in doc/img from a lane run. `.ci/run` installs what it uses and calls `make check`.

## 7. Run time

The whole CI run is set by the transistor lane. The clean-clone run of commit 337cd6d (8 cores, empty HOME, with one other lane simulation on the machine for its first 11 minutes) took 1,847 s of wall time, 1,695 s of them in the specification check, 90 s in the faults check and 57 s in the unit tests. All its processes together took 116.7 CPU minutes (user and system time of every child of .ci/run), so on two cores that stay busy it would need about 59 minutes, and never less than the longest lane corner (about 25 minutes), within the 120 minutes allowed. The table below gives the CPU minutes of each bench over its corners in that run, sampled every second from the processes that ran in each bench's folder. The sampler that split the benches started five minutes into the run, so the benches that had ended by then (channel, slicer, dfe at ss, and most of the deskew and model runs) are taken from the clean-clone run of 083337b, marked as such. Processes shorter than a second are missed, and processes that ran from the project's root (pytest, the sign-off command and the command benches' own Python) are counted under other.

| Bench | CPU minutes, all corners | Note |
|---|---|---|
| lane | 63.0 | 19.8, 19.1 and 24.2 at tt, ss and ff, of which the transistor lane's ngspice reports 1218, 1174 and 1485 s |
| deskew | 7.3 (083337b) | 30 of 128 codes run, the others composed, then the lane's load at eight codes (make deskew-sweep runs every code); the bench with the longer end-code bursts took 2.6, 3.0 and 2.8 at tt, ss and ff on a loaded machine (clock-path notes, section 17) |
| txclk | 5.6 | 1.9, 1.8 and 1.9 at tt, ss and ff, four resets a corner at a 17.5 ps step (make txclk-sweep runs all sixteen) |
| model | 5.9 (083337b) | block runs, training pair-wise and off, margins |
| des2to8 | 4.0 | one transient a code over the eight reset instants |
| slicer | 3.4 (083337b) | the corner runs and 30 mismatch samples |
| vrefdac | 2.7 | every code in one DC sweep with gmin stepping |
| faults | 2.6 | each fault reruns its row on a patched copy |
| ckrx | 1.8 | |
| dfe | 1.7 (083337b) | |
| logic | 1.6 | ten cases and the reset test, cocotb on Icarus |
| driver | 1.1 | |
| channel | not sampled | one run at tt, 41 to 55 CPU s in the channel notes, section 8 |
| other | 2.9 | processes in the project's root |

The first sampler, which ran from the start, counted 109.5 CPU minutes in the specification check, 2.6 in the faults check and 2.9 in the project's root. Every block bench is within the cost that the plan gives it, and the lane stays above the 12 CPU minutes a corner that it aims at (lane_cost in signoff/pending). The cost of each bench before and after its cut is given in its failure notes. At its 10 ps step the lane costs about 4 CPU s a nanosecond, and the deskew line, whose error adds up stage by stage, does not allow a longer step (lane notes, section 17). The slicer pair's own configuration (signoff/slicer_pair.toml: DRC in Magic and KLayout, LVS, extraction, the slicer_pair bench at three corners and its layout fault) takes about 16 to 21 CPU seconds.

## 8. Open items

signoff/pending lists every row that is not met yet, with its best figure and its attempts, and every part of the specification that is not built yet or not complete: the logic's flow, the model-row fault, and what the datasheet (doc/datasheet.md), the comparison of staggering modes (doc/stagger.md) and the area report (doc/area.md) still lack. CI prints it at the end of every run. Design failures met on the way and their fixes are kept in doc/failures, the review of the plan, of the first lane and of the trained lane in doc/design_review.rst, and the crossed-corner runs in doc/crossed_corners.md.
