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
 bias: bench 50 uA -> [stelpa_bias] -> clock receiver and tap DAC
 training: PRBS7 generators and checkers, registers, sequencer (RTL, 16 DQ) <-> link model of 16 DQ (Python)
```

## 2. Results

<!-- results -->
The table below is copied from the run of .ci/run on a clean clone of commit f2392cb with an empty HOME (8 cores, CI time 3905 s, about 65 minutes, over the 30 minutes aimed at; the lane is the long pole, see section 5). Every figure comes from a simulation of the schematic (no layout is extracted yet) at the corners named under Where, and Status gives the verdict of that run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 at 1.6 Gb/s through the transistor lane, both neighbours switching pair-wise | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| PRBS7 at 1.6 Gb/s, both neighbours switching pair-wise, slicer pair extracted | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| victim bits compared with those sent in one transistor run | at least 254 | 256 | bits | tt | 256 | 256 | met on the schematic |
| receiver-pad eye height, neighbours switching pair-wise | at least 120 | -113 | mV | ss | -113 | -113 | missed on the schematic |
| receiver-pad eye width at the trained reference, neighbours switching pair-wise | at least 0.45 | 0 | UI | ss | 0 | 0 | missed on the schematic |
| every supply of the slice, termination and forwarded clock included, per DQ bit | at most 55 | 47.46 | pJ/bit | tt | 47.46 | 47.46 | met on the schematic |
| model against transistors on receiver-pad eye height, same bits, same corner | at most 20 |  | % |  |  |  | not measured |
| insertion loss at 800 MHz of package and coupled microstrip, 50 ohm ports | at least 6, at most 6.5 | 6.2 | dB | tt | 6.2 | 6.2 | met on the schematic |
| pad and ESD capacitance at the reference level | at least 200 | 210 | fF | tt | 210 | 210 | met on the schematic |
| worst input offset of the two slicers, no trim, mismatch run | at most 40 | 36.914 | mV | tt sample 16 | 20.039 | 36.914 | met on the schematic |
| largest tap, input-referred, weaker polarity of both slicers | at least 100 | 128.91 | mV | ss | 128.91 | 128.91 | met on the schematic |
| delay of the last code less that of the first | at least 640 | 1004 | ps | ff | 1004 | 2313 | met on the schematic |
| largest delay step between adjacent codes | at most 30 | 20.12 | ps | ss | 9.269 | 20.12 | met on the schematic |
| worst DQ after training, pair-wise staggering, estimated 1e-12, 5 ps rms jitter, 2 mV rms noise | at least 0.25 |  | UI |  |  |  | not measured |
| as timing_margin with staggering off | at least 0.25 |  | UI |  |  |  | not measured (stretch) |
| word clocks until all 16 DQ are trained | at most 200000 |  | clocks |  |  |  | not measured (stretch) |
| self-checking bench with loops closed around the model | at most 0 |  | cases |  |  |  | not measured |
| cases run, one of them a calibration that cannot succeed | at least 4 |  | cases |  |  |  | not measured |
| outputs unknown after reset in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| worst setup slack at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst setup slack at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| detailed-route DRC violations of the routed logic | at most 0 |  | violations |  |  |  | not measured |
| antenna violations of the routed logic | at most 0 |  | violations |  |  |  | not measured |
| bytes fitting no consistent framing, bit clock at deskew codes 0 and 127, por swept over 1.25 ns in 8 steps | at most 0 | 0 | bytes | tt | 0 | 0 | met on the schematic |
| bytes compared over the sweep | at least 64 | 80 | bytes | tt | 80 | 80 | met on the schematic |
| q settled before qck rising, worst, at the gearbox buffers | at least 0 | 2559 | ps | ff | 2559 | 2615 | met on the schematic |
| q held after qck rising, worst, at the gearbox buffers | at least 0 | 2378 | ps | ss | 2378 | 2415 | met on the schematic |
| reference at code 0 | at least 0.545, at most 0.555 | 0.55 | VDDQ | tt | 0.55 | 0.55 | met on the schematic |
| reference at code 127 | at least 0.895, at most 0.905 | 0.9 | VDDQ | tt | 0.9 | 0.9 | met on the schematic |
| largest reference step measured, mid-scale step included | at most 5.3 | 5.2086 | mV | ff | 4.7125 | 5.2086 | met on the schematic |
| reference disturbance from the clocked slicer pair | at most 5 | 2.9083 | mV | ff | 1.7802 | 2.9083 | met on the schematic |
| full-scale step settled to half a step, within the 8 words of settling | at most 80 | 47.453 | ns | ss | 26.224 | 47.453 | met on the schematic |
| DC resistance of the on-die termination at 1.26 V | at least 57, at most 63 | 59.982 | ohm | tt | 59.982 | 59.982 | met on the schematic |
| bias current to the clock receiver | at least 45, at most 55 | 47.519 | uA | ss | 47.519 | 48.918 | met on the schematic |
| bias current to the tap DAC | at least 45, at most 55 | 47.519 | uA | ss | 47.519 | 48.918 | met on the schematic |
| transient pulse of the ladder against the inverse FFT of its own S21 | at most 5 | 0.05194 | % | tt | 0.05194 | 0.05194 | met on the schematic |
| even-odd modal delay spread over 120 mm, on which the crosstalk budget rests | at least 66, at most 72 | 70.16 | ps | tt | 70.16 | 70.16 | met on the schematic |
| pull-up resistance, 40 ohm within 20% | at least 32, at most 48 | 47.097 | ohm | ss | 34.259 | 47.097 | met on the schematic |
| pull-down resistance, 40 ohm within 20% | at least 32, at most 48 | 33.125 | ohm | ff | 33.125 | 46.666 | met on the schematic |
| pad 20-80% rising edge into the line and termination | at least 150, at most 250 | 389.1 | ps | ss | 161.1 | 389.1 | missed on the schematic |
| pad 20-80% falling edge into the line and termination | at least 150, at most 250 | 249.56 | ps | ss | 157.09 | 249.56 | met on the schematic |
| pad high time of a 1010 run less 625 ps | at least -20, at most 20 | -157.23 | ps | ss | -157.23 | 53.69 | missed on the schematic |
| largest current through pull-up and pull-down at once | at most 100 | 0.085546 | uA | ss | 0.0025668 | 0.085546 | met on the schematic |
| ck200 phase against the word clock over reset releases swept over one 800 MHz period, clk0 and clk90 | at most 5 | 1.7 | ps | ff | 0.4 | 1.7 | met on the schematic |
| ck800 high time less 625 ps | at least -10, at most 10 | 5.1 | ps | ss | -0.9 | 5.1 | met on the schematic |
| shortest clock pulse with the select switched at 50 ps and 900 ps | at least 500 | 617.7 | ps | ss | 617.7 | 623.4 | met on the schematic |
| release launch to the nearer sampling edge of the synchroniser, clk0 and clk90 | at least 150 | 384.7 | ps | ff | 384.7 | 440.6 | met on the schematic |
| serializer bits that differ from those sent | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| serializer bits compared in one run | at least 40 | 40 | bits | tt | 40 | 48 | met on the schematic |
| de and do settled before the mux selects them | at least 100 | 179.4 | ps | ff | 179.4 | 266.2 | met on the schematic |
| even decision through its latch and the odd tap settled to 10% before the odd clock edge, 30 ps duty error against it | at least 0 | 124.92 | ps | ss | 124.92 | 305.11 | met on the schematic |
| wrong decisions in the largest-code loop run, where the odd slicer is right only if the even tap lands in time | at most 0 | 0 | decisions | tt | 0 | 0 | met on the schematic |
| clock edge to StrongARM output at 10 mV beyond the threshold, largest tap code | at most 200 | 111.61 | ps | ss | 58.107 | 111.61 | met on the schematic |
| steps between adjacent codes whose delay falls | at most 0 | 0 | steps | tt | 0 | 0 | met on the schematic |
| clock edges added or lost across code changes with the clock running | at most 0 | 0 | edges | tt | 0 | 0 | met on the schematic |
| cke against cko delay difference, worst code | at most 10 | 2.177 | ps | ff | 1.476 | 2.177 | met on the schematic |
| rck high time less 625 ps, POD-terminated pair at the lane's levels, 1.2 V pp differential about 1.2 V | at least -15, at most 15 | 3.53 | ps | ff | 0.56 | 3.53 | met on the schematic |
| as ckrx_duty, 0.6 V pp differential about 1.0 V | at least -15, at most 15 | 4.36 | ps | ff | 0.47 | 4.36 | met on the schematic |
| as ckrx_duty, 0.6 V pp differential about 1.5 V | at least -15, at most 15 | 4.51 | ps | ff | 1.28 | 4.51 | met on the schematic |
| as ckrx_duty, a full POD pair at the far end, 1.8 V pp differential about 1.35 V | at least -15, at most 15 | 3.01 | ps | ff | 0.01 | 3.01 | met on the schematic |

The four clock-receiver rows are described here by the cases that their bench ran in that run; the run's own table still carried the descriptions of the bench's earlier cases, which the configuration has since been corrected to. The tt receive-pad eye of the same run, before the DFE, is drawn in doc/img/eye_tt.png (schematic, 256 bits).

The lane's own figures of the same run at each corner are below (schematic, 250 ns a corner, codes of tests/cases/lane_codes.toml). 256 bits a corner show that the lane carries data; they prove no error rate. The lane starts from a power-up, and its reference settles only after the first compared bits (within 10 mV at 84, 112 and 49 ns at tt, ss and ff, against 43 ns), so the first bits met a reference up to 0.14 V low; this stands open on the pending list.

| Lane figure | tt | ss | ff |
|---|---|---|---|
| bits compared / bit errors | 256 / 0 | 256 / 0 | 256 / 0 |
| receive-pad eye before the DFE (mV, UI at Vref) | 56.4, 0.25 | -113.0, 0 | 350.2, 0.53 |
| energy (pJ/bit) | 47.46 | 38.47 | 55.89 |
| clock edge from the pad eye's centre (ps) | -20.7 | -2.2 | +16.2 |
| word rotation against slip 0 (bits) / word delay (words) | 10 / 5 | 7 / 5 | 11 / 5 |
| neighbour pad edge, mean of rise and fall (ps) | 224.5 | 280.1 | 184.9 |

<!-- end of results -->

## 3. Cells

The leaf cells and their ports are listed below. Supplies are vdd (core), vddq (IO) and vss, both supplies 1.8 V within 5%.

| Cell | Ports | Function |
|---|---|---|
| stelpa_txclk | ck0 ck0b ck90 ck90b sel90 por ck800 ck800b ck400 ck200 ckw ckr200 vdd vss | glitch-free clk0/clk90 select, /2 and /4 released from a fixed count of the free clk0 divider, free /8 word clock (ckw) and free /4 RX gearbox clock (ckr200) |
| stelpa_ser8to2 | d0..d7 ck800 ck800b ck400 ck200 de do vdd vss | two 4:1 trees of 2:1 mux-latches, loaded on ck200 falling, d0 first |
| stelpa_mux2pdrv | de do ck800 ck800b pu pdn vdd vddq vss | half-rate 2:1 mux and predriver with an early tap (pdn) and a late tap (pu), both the inverse of the data |
| stelpa_poddrv | pu pdn pad vddq vss | 40 ohm POD driver: leg A on while either tap is high, leg D only while both are, both pad edges on leg B, the pull-up last on and first off (break-before-make) |
| stelpa_pad | pad vddq vss | pad with the kit's ESD diodes, 210 fF at 1.26 V |
| stelpa_term | pad vddq | 60 ohm res_high_po to VDDQ (71.0 ohm at ss, 50.5 at ff) |
| stelpa_ckrx | ckp ckn ibias rck rckb vdd vddq vss | forwarded-clock receiver; each clock pad carries stelpa_term, 60 ohm to VDDQ, as the DQ does |
| stelpa_deskew | cki ckib c0..c6 cke cko vdd vss | 7-bit per-bit deskew, thermometer coarse and binary fine MIM loads |
| stelpa_vrefdac | c0..c6 vref vddq vss | ladder of res_high_po stripes with their heads, 0.55 to 0.90 VDDQ in 127 steps |
| stelpa_slicer_pair | din vref cke cko itap de do vdd vss | even and odd StrongARM slicers with a current-injected tap and SR latches |
| stelpa_tapdac | t0..t4 ibias itap vdd vss | 5-bit tap current DAC |
| stelpa_des2to8 | de do cke cko por q0..q7 qck vdd vss | 1:4 per phase on its own /4, no retiming |
| stelpa_bias | iin ickrx itapdac vdd vss | 50 uA mirrors for the clock receiver and the tap DAC |

## 4. Logic

The logic is synthesisable SystemVerilog in rtl/, on the 100 MHz word clock with the gearboxes on 200 MHz. stelpa_slice_logic holds, for 16 DQ, the TX gearbox 16:8, the RX gearbox 8:16 with a 4-entry FIFO for each DQ (written on that DQ's divided bit clock, read on ckr200), a PRBS7 generator and a self-synchronising checker for each DQ, the registers and the training sequencer. Every DQ's generator starts 30 bits further into the sequence than the one before it, so pair mates and neighbours sit far apart. The seeds, polynomial and register map are in rtl/stelpa_pkg.sv. The transistor lane co-simulates the one-DQ gearboxes of stelpa_lane_logic in Icarus through ngspice's d_cosim.

The registers are listed below.

| Register | Address | Bits | Function |
|---|---|---|---|
| CTRL | 0x00 | start, prbs, stagger | training start, PRBS on, stagger 0 off or 1 pair-wise |
| TAP | 0x01 | 5 | DFE tap code, set by software |
| TIMEOUT | 0x02 | 16 | word clocks allowed for each training step |
| STATUS | 0x03 | busy, done, fail, mask[15:0] | result of the last training |
| VALID | 0x04 | 16 | data valid of each DQ |
| VREF[dq] | 0x10 + dq | 7 | trained or written |
| DESKEW[dq] | 0x20 + dq | 7 | trained or written, walked one code per word clock |
| SLIP[dq] | 0x30 + dq | 5 | bit slip to the one common word delay of 8 words, found by training |

Training runs on all DQ at once: a coarse deskew sweep at mid Vref finds an open phase, a Vref sweep centres the reference, a full deskew sweep centres the phase, and the slip is found against the generator's sequence. Each code dwells 32 words after 8 words of settling and the FIFO reset, and each step has a time-out. A window that touches the first or last deskew code is never centred. A DQ with no complete window sets fail and its mask bit and leaves the others trained. A DESKEW write is walked one code per word clock, drops that DQ's data valid and is followed by a new slip search, and a stagger write runs the whole sequence again.

## 5. Link model

The link model (stelpa/model, numpy, numba and scikit-rf) carries 16 DQ and the forwarded clock bit by bit. Its channel comes from the same RLGC generator as the lane's (stelpa/channel.py), widened to 16 lines, with the per-unit-length matrices from a 2-D field solution of the strips on the grounded slab. Its parameters come from short block simulations at the bench's own corner (stelpa/blocks.py): the driver's rising and falling responses into the channel with the break-before-make interval, the termination and pad, the slicer's sampling instant and the tap of each code, the Vref table, the deskew delay of every code, the clock receiver's delay and duty, and the TX and RX framing. The 1e-12 timing margin is an estimate from a statistical eye over every bit pattern of every line, with 5 ps rms jitter, 2 mV rms noise and slicer offsets of +40 and -40 mV, taken as twice the smaller distance from the trained sampling instant to the contour for the worst DQ.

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

It compiles the logic, runs the unit tests (pytest), runs `signoff run signoff/stelpa.toml` whole and prints signoff/pending. `make sim BENCH=driver CORNER=ss` runs one bench at one corner, `make tables` sweeps the kit's gm/ID and delay tables into kit/tables, `make model-params` remakes the logic bench's parameter sets, `make crossed` runs each block's shortest bench at the crossed corners (outside CI, recorded in doc/crossed_corners.md), and `make plots` redraws the figures in doc/img from a lane run. `.ci/run` installs what it uses and calls `make check`.

## 7. Run time

The whole CI run is set by the transistor lane and by the block benches that run beside it. In the clean-clone run of commit c5cbb10 (8 cores, empty HOME) the whole of .ci/run took WALL, and the benches used about 630 CPU minutes in all, far above the 150 aimed at, so CI would not finish within 120 minutes on a two-core machine (listed in signoff/pending as lane_cost and block_bench_cost). The table below gives the CPU minutes of each bench over its three corners in that run, sampled from the simulator processes every 15 s. The slicer's first 20 mismatch samples, the channel bench and the first minutes of the lane's block runs started before the sampling, and their figures are estimated from the samples that were caught.

| Bench | CPU minutes, all corners | Note |
|---|---|---|
| lane | 210 | 58 to 64 CPU minutes of transistor lane a corner (printed cpu_s 3680, 3468 and 3868 s at tt, ss and ff), plus about 9 of block runs and training |
| slicer | about 105 | 30 mismatch samples of about 3.5 minutes on the loaded machine |
| deskew | 114 | 128 codes on the kit stand-in, then the lane's load at eight codes |
| des2to8 | about 60 | |
| model | 36 | block runs (8.6 to 8.8 CPU minutes a corner), training pair-wise and off, margins |
| txclk | TXCLK | |
| vrefdac | 22 | all 128 codes in a DC sweep |
| dfe | 21 | |
| logic | 6 | ten cases and the reset test, cocotb on Icarus |
| driver, ckrx, channel | about 8 | |

Over the first 25 ns at tt the lane took 256 CPU seconds with KLU and kit buffers only where the logic meets a transistor block, against 725 with the earlier deck, but a whole lane still costs about an hour (see the lane notes, section 13). Device evaluation is now about 70% of its time, so only fewer transistors or fewer time points can close the gap to the 12 CPU minutes aimed at.

## 8. Open items

signoff/pending lists every row that is not met yet, with its best figure and its attempts, and every part of the specification that is not built yet: the slicer pair's finishing and layout, the logic's flow, the four faults, the datasheet, the comparison of staggering modes and the area report. CI prints it at the end of every run. Design failures met on the way and their fixes are kept in doc/failures, the review of the plan and of the first lane in doc/design_review.rst, and the crossed-corner runs in doc/crossed_corners.md.
