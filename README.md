# Stelpa

Stelpa is a single-ended data slice in the style of GDDR for the packet-buffer memory controller of a network-switch ASIC, on SKY130 at 1.8 V. A 16-bit word at 100 MHz leaves each pin half-rate at 1.6 Gb/s through a 40 ohm pseudo-open-drain (POD) driver, crosses a coupled channel, and is recovered by a one-tap DFE receiver on a forwarded 800 MHz clock. Adjacent DQ form pairs that launch on one clock phase, and neighbouring pairs launch half a UI (312.5 ps) apart on clk0 and clk90 (pair-wise staggering), so a victim takes crosstalk-induced jitter only from its pair mate. One DQ with its forwarded clock is built in transistors. The logic carries all 16 DQ.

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
```

## 2. Results

<!-- results -->
The figures below come from the block benches of one run of `.ci/run` on a clean clone of commit 751bf28, simulated on the schematic (no layout is extracted yet) at tt, ss and ff. The lane rows of that run had not finished when this page was written, so no lane figure is given here, and the lane's rows stand as measured by CI.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| channel loss at 800 MHz (dB) | 6.0 to 6.5 | 6.2 | | |
| pad capacitance at 1.26 V (fF) | at least 200 | 210 | | |
| slicer offset, 30 samples (mV) | at most 40 | 36.9 | | |
| DFE tap (mV) | at least 100 at ss | 89.4 | 128.9 | 59.6 |
| DFE loop slack (ps) | at least 0 | 225 | 125 | 305 |
| deskew range (ps) | at least 640 | 1581 | 2313 | 1004 |
| deskew step (ps) | at most 30 | 13.8 | 20.1 | 9.3 |
| driver rising edge (ps) | 150 to 250 | 245 | 389 (unmet) | 161 |
| driver falling edge (ps) | 150 to 250 | 198 | 250 | 157 |
| driver duty error (ps) | within 20 | +5 | -157 (unmet) | +54 (unmet) |
| ck200 phase spread over resets (ps) | at most 5 | 0.4 | 0.6 | 1.7 |
| clock receiver duty error (ps) | within 15 | 0.8 | 0.7 | 4.4 |
| Vref step (mV) | at most 5.3 | 4.96 | 4.71 | 5.21 |
| termination (ohm) | 57 to 63 at tt | 60.0 | 74.6 | 50.3 |
<!-- end of results -->

## 3. Cells

The leaf cells and their ports are listed below. Supplies are vdd (core), vddq (IO) and vss, both supplies 1.8 V within 5%.

| Cell | Ports | Function |
|---|---|---|
| stelpa_txclk | ck0 ck0b ck90 ck90b sel90 por ck800 ck800b ck400 ck200 ckw ckr200 vdd vss | glitch-free clk0/clk90 select, /2 and /4 released from a fixed count of the free clk0 divider, free /8 word clock (ckw) and free /4 RX gearbox clock (ckr200) |
| stelpa_ser8to2 | d0..d7 ck800 ck800b ck400 ck200 de do vdd vss | two 4:1 trees of 2:1 mux-latches, loaded on ck200 falling, d0 first |
| stelpa_mux2pdrv | de do ck800 ck800b pu pdn vdd vddq vss | half-rate 2:1 mux and predriver (pu active low, pdn active high) |
| stelpa_poddrv | pu pdn pad vddq vss | 40 ohm POD driver, staggered legs with break-before-make |
| stelpa_pad | pad vddq vss | pad with the kit's ESD diodes, 210 fF at 1.26 V |
| stelpa_term | pad vddq | 60 ohm kit poly resistor to VDDQ |
| stelpa_ckrx | ckp ckn ibias rck rckb vdd vddq vss | forwarded-clock receiver; each clock pad carries stelpa_term, 60 ohm to VDDQ, as the DQ does |
| stelpa_deskew | cki ckib c0..c6 cke cko vdd vss | 7-bit per-bit deskew, thermometer coarse and binary fine MIM loads |
| stelpa_vrefdac | c0..c6 vref vddq vss | resistor-ladder reference, 0.55 to 0.90 VDDQ in 127 steps |
| stelpa_slicer_pair | din vref cke cko itap de do vdd vss | even and odd StrongARM slicers with a current-injected tap and SR latches |
| stelpa_tapdac | t0..t4 ibias itap vdd vss | 5-bit tap current DAC |
| stelpa_des2to8 | de do cke cko por q0..q7 qck vdd vss | 1:4 per phase on its own /4, no retiming |
| stelpa_bias | iin ickrx itapdac vdd vss | 50 uA mirrors for the clock receiver and the tap DAC |

The logic is SystemVerilog in rtl/: the TX gearbox 16:8 and the RX gearbox 8:16 with a 4-entry FIFO for each DQ, written on that DQ's divided bit clock and read on ckr200, and a 5-bit slip that lines every DQ up at one common word delay.

## 4. Build and sign-off

The project needs these tools on the path: ngspice 45, Icarus Verilog, Python 3.11 with the packages in requirements.txt, the SKY130 kit under PDK_ROOT, and `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

The test command is:

```
make check
```

It compiles the logic, runs the unit tests (pytest), runs `signoff run signoff/stelpa.toml` whole and prints signoff/pending. `make sim BENCH=lane CORNER=tt` runs one bench at one corner, `make tables` sweeps the kit's gm/ID and delay tables into kit/tables, and `make plots` redraws the figures in doc/img from a lane run. `.ci/run` installs the Python packages and calls `make check`.

## 5. Run time

The whole CI run is set by the transistor lane. One lane of 250 ns (400 UI) at one corner, about 2,700 transistors with the kit's standard cells at the logic boundary, took 35 to 39 CPU minutes (tt 36.4, ss 34.5, ff 39.1) when the three corners ran side by side on one machine, against the 9 minutes that the plan estimated. Restoring ngspice's TRTOL, which the co-simulation had cut from 7 to 1, and bypassing idle devices made it about twice as fast as before (see the lane notes, sections 4 and 8, among the design failures). The lane runs at tt, ss and ff in parallel with the block benches, so CI takes about as long as the slowest lane plus its set-up; the time of the run behind the results table is given with it.

## 6. Open items

signoff/pending lists every row that is not met yet, with its reason, and every part of the specification that is not built yet: the link model, the training logic and its flow, the slicer pair's layout and the four faults. CI prints it at the end of every run. Design failures met on the way and their fixes are kept in doc/failures, and the review of the plan in doc/design_review.rst.
