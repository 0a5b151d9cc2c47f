# Driver design failures

Each figure in these notes comes from an ngspice simulation of the schematic (no layout is extracted yet) made while the cell was designed, on the block's own bench or the lane bench as named, at the corner named with it; a figure called an estimate comes from a calculation, not from a simulation of the circuit. The sign-off figures are those of the README's results table, with their run.

These notes cover stelpa_mux2pdrv, stelpa_poddrv and the driver bench.

## 1. Transistor-heavy pull-down legs

Cause. The kit NMOS at full gate drive spreads from x0.75 (ff, -20 C, 1.89 V) to x1.26 (ss, 105 C, 1.71 V), while 32 to 48 ohm allows a ratio of only 1.5 between the weak and the strong corner. A leg with a third of its resistance in the NMOS reached 1.5 and left no margin.

Fix. Each pull-down unit leg puts nine tenths of its resistance in a short, head-heavy res_high_po. The head has no temperature coefficient, so the pull-down spreads only x0.84 to x1.18 and holds 33.1 to 46.7 ohm.

## 2. Slew set by an RC on one pull-down gate

Cause. The pad moves from 20 to 80% while the pull-down gate crosses a window only 0.22 V wide, near 0.9 V. A 200 ps edge needed a gate time constant near 600 ps, which put 450 ps of delay in front of the pad and left the gate unsettled after a 625 ps bit. The window centre also moves by 160 mV against VDDQ/2 over the corners, which would move the crossing by about 100 ps.

Fix. The pull-down is split into four legs switched in turn by a delay line, and each leg gate is driven hard by its own inverter, so the edge is set by the leg spread and not by the threshold.

## 3. Pull-up turn-on taken for the rising edge

Cause. With the termination at the far end, a POD pad rises as soon as the pull-down releases (to 0.9 VDDQ at tt from the incident wave). A first predriver that slewed only the turn-on of each device gave a 109 ps rising edge.

Fix. The pull-down release is staggered as carefully as its turn-on.

## 4. Legs released in the order they were switched on

Cause. The pad crosses its middle when a third of the pull-down conductance is on, but on release only once three quarters of it is off. With equal legs released first-in, first-out, the high time came out 110 to 190 ps too long in a behavioural estimate of the leg sequence.

Fix. The legs have weights 1, 1, 2 and 3, switch on in the order A B C D and release in the order D C B A. The gate of each leg is an OR or an AND of a tap and its mirror tap.

## 5. Pull-up interlock on an early node

Cause. Gating the pull-up turn-on from the last delay-line tap instead of the leg A gate let the pull-up turn on while leg A was still releasing. The bench measured 0.6 mA of crowbar at tt and 1.5 mA at ff.

Fix. The pull-up waits for the leg A gate itself, and the delay line waits for the pull-up gate to be high, so the crowbar figure is below 1 uA at every corner.

## 6. Pad cell in the bench transient

Cause. With stelpa_pad on the pad, ngspice stopped with a time step too small as the pad approached VDDQ. A single sky130_fd_pr__diode_pd2nw_05v5 behind 100 ohm and 200 fF showed the same stop, and its _esd variant did not, which pointed at the 600e-12 ohm internal series resistance of the plain model.

Fix. The pad cell now uses the ESD diode variants, and the bench loads both ends of the line with stelpa_pad again. The figures move by less than 1 ps against the 200 fF capacitors. The lossless line still needs rel=10.

## 7. Rising edge and 1010 pattern at the slow corner

Cause. At ss the termination is about 74 ohm, above the 62.5 ohm at which the released pad still reaches 80% of its swing from the incident wave (the incident step is Z0/Rt of the swing, 68% at ss). The last part of the rise therefore needs the pull-up, and the interlock holds the pull-up until every pull-down leg is off. At ss the pull-up gate falls about 140 ps after the leg A gate and 340 ps after the pad has passed 20%. At ff the released pad passes 80% before the pull-up turns on, so the two corners are limited by different paths. With the ff rising edge at 150 ps, the release alone takes about 250 ps at ss before the interlock and the pull-up add their share. The rising edge is 389 ps at ss, and in the 1010 pattern the pad high time is 157 ps short.

Fix. None at first. A segmented pull-up interleaved with the pull-down legs would cross the pad linearly and independently of the termination, but a pull-up leg would conduct together with a pull-down leg that is still on, and the crowbar limit of 100 uA allows no such overlap. A termination with a smaller corner spread would close most of the gap (see section 9 for the spread of the kit poly). The two-tap predriver of section 12 and the repair of section 19 closed this section. The rising edge at ss is now 204.9 ps and the duty error +13.2 ps (driver bench on commit e6927b8, schematic).

## 8. Faster pull-up interlock

Cause. The leg A gate drove both its leg and 80 um of NOR input, and the NOR drove the pull-up gate inverter at a fan-out near eight. A copy of the leg A gate driver for the interlock and a doubled pull-up gate pull-down moved the pull-up turn-on 50 ps earlier at ss and shortened the ss rising edge from 379 to 335 ps with the crowbar unchanged. Doubling the NOR PMOS as well gave only 4 ps more, because the larger copy loaded the leg A logic.

Fix. Not kept. At tt the rising edge grew from 237 to 262 ps and the duty error went from -9 to +35 ps. The falling pull-up gate couples a notch of up to 30 mV into the pad through the PMOS overlap capacitance, and at tt this notch lands on the 80% level.

## 9. Delay steps dominated by poly

Cause. The delay-step inverters spread x1.6 to x1.7 from ff to ss, and the 150 to 250 ps window allows x1.67. The first-cut falling edge spread x1.77 (139 ps at ff, 246 ps at ss). Every kit poly resistor moves the same way as the MOS (res_high_po body x1.17 at ss and x0.86 at ff, res_generic_po x1.27 and x0.82), so no element compensates, but the res_high_po body spreads only x1.39. Steps with 1.8 times the poly (l=1.3 um) in both directions gave falling edges of 153 ps (ff), 198 ps (tt) and 255 ps (ss).

Fix. Not kept in this form. The longer steps lengthened the release as well, so the tt rising edge grew to 276 ps and the tt duty error to +24 ps.

## 10. Turn-on and release in one delay step

Cause. The falling edge needs more poly in the steps and the rising edge needs less. The difference between the ss and ff falling edges also stayed near 105 ps for any step length, because at ss the pad reaches 80% of its fall only when about 90% of the pull-down conductance is on (an incident-wave estimate), which puts the end of the ss edge inside the leg D turn-on.

Fix. Each step now discharges its RC node through 530 ohm and charges it through a separate 320 ohm, so only the turn-on is slowed. Leg D turns on through a stronger NAND and a 72 um gate PMOS, which brings the ss falling edge to 250 ps, and its release PMOS is sized to hold the ff rising edge at 161 ps. The falling edge is now 157 ps at ff and 250 ps at ss, with no margin at ss.

## 11. Duty error in the 1010 pattern

Cause. In the 1010 pattern the pad rises only to about the incident-wave level before it falls again, so the 50% crossing sits on a flat part of the waveform. Widening the mux NMOS that pulls pdn low from 2 to 4 um moved the tt duty error from -33 to +62 ps, and narrowing the pu pull-up PMOS from 24 to 10 um moved it to +150 ps.

Fix. The pdn NMOS is 2.5 um, which gives +5 ps at tt. The corner spread of the duty error (-157 ps at ss, +54 ps at ff) was unchanged by this trim and stayed open together with section 7, until section 19 brought it to +11.4 to +13.7 ps at the three corners.

## 12. Pull-up behind the whole release chain

Cause. In the first cut the delay line started only once the pull-up was off, and the pull-up waited for leg A, the last leg of the line to let go. The rising edge thus passed through the input gate, three delay steps, the leg A logic, a NOR and the pull-up gate inverter in series, 889 ps at ss (section 7). Making the steps faster (two inverters each, every timed transition a PMOS charging a node) brought the pull-up gate to 441 ps at ss, but the duty error of the 1010 run stayed at +33 to +57 ps, because the pull-up then turned on late in every 1 and the following fall waited for it to let go (driver bench on the project's channel, schematic, runs made while designing).

Fix. The predriver gives two taps, pdn early and pu one delay step later, and the driver switches every leg from them: leg A is on while either tap is high, leg D only while both are, and leg B follows pdn through half a step. The pull-up gate falls through one NAND from the edge that releases leg A, sized slower than the 75 fF leg A gate, and rises from pdn before any leg turns on. This is the scheme of pull-down on the middle tap and pull-up on the outer taps, with the taps made in the predriver.

## 13. Both edges on one leg

Cause. With legs of weights 1, 1, 2 and 3 the falling pad crossed the middle of its swing only during the turn-on of the big leg D, while the rising pad crossed it when leg A let go, about 50 ps apart at ss.

Fix. The legs are now weighted 1, 3 and 3 (A, B and D, seven units as before). A falling pad passes 80% when leg A or B turns on and crosses the middle when legs A and B are both on, and a rising pad crosses the middle when leg B lets go, at every corner, so both edges sit on the leg B tap. The pad resistance is unchanged (40.8 and 39.4 ohm at tt).

## 14. Duty of the mux output

Cause. The AOI22 of the mux pulled its output up through two 8 um PMOS in series against two 4 um NMOS, so the selected data came out about 20 ps longer high than low in the 1010 run at ss, before any driver stage.

Fix. The AOI PMOS are 10 um. At 14 um the 1010 duty error of the driver went to -21 ps at tt and -44 ps at ss, and at 8 um it was +26 and +23 ps (driver bench, schematic, before section 15).

## 15. Leg B against the pull-up

Cause. Only leg A waited for the pull-up gate before turning on. Leg B followed pdn through its own delay, and at ff with 105 C and 1.71 V it turned on while the pull-up gate was still rising, so the crowbar figure was 566 uA (driver bench, schematic). At the three corners of the rows it was 2.7 to 42.6 uA, which hid the race. A NAND stack of 80 um for a faster pull-up gate had raised the figure to 180 uA at tt and 340 uA at ss.

Fix. Leg B is driven by a NOR of its delayed input and the inverse of the pull-up gate, so it turns on only once the pull-up gate is high, as leg A does. The pull-up gate NAND keeps 40 um. The later turn-on of leg B lengthened every 1, which is taken back by a weak 7 um PMOS that releases leg B later on the rising edge, and by a longer falling step in the mux (1.5 um PMOS) for the falling edge.

## 16. Clocked bias for the delay step

Cause. A step of two inverters spreads x1.6 from ff to ss, and the window of 150 to 250 ps allows x1.67, so a step made of gates leaves nothing for the rest of the edge.

Fix tried. A MIM capacitor switched by ck800 into a diode set a bias current of 800 MHz x C x (VDDQ - V(diode)), and the step was a MIM load charged and discharged by mirrors of it. On a scratch bench of the mux alone (schematic) the reference held within 6% from ss to ff once the NMOS switch, stalled by its body effect, had a PMOS beside it. The step itself never held. A node named nsp in the step shorted it to the AOI's PMOS stack, which went unnoticed for several runs, so their step figures were discarded. With the short removed, the mirrors' 300 fF gates, which sat behind the 10 kohm ripple filter, took the step's swing through their overlap capacitance, and the pdn to pu delay became 1048 ps at tt and 149 ps at ff.

Fix kept. The step is poly into gate capacitance (2.7 kohm into 17 fF), with no clock, filter or keeper. Its pdn to pu delay spreads x1.47 from ff to ss on the scratch bench of the mux (schematic). The lane's bias current (stelpa_bias) on a new port remains the way to a step that holds over the corners.

## 17. Fast edges at ff and a late pull-up at ss

Cause. At ff the termination is 50 ohm, the line's incident wave takes a released pad to about 0.99 VDDQ, and a rising pad passes 80% as soon as legs D and B have let go. At ss the termination is 71 ohm, the incident wave reaches about 0.82 VDDQ, and the pad passes 80% only once the pull-up conducts, one step and two gates later. The rising edge thus spans about half the leg sequence at ff and all of it at ss, which with a step spreading x1.47 gives a ratio near 1.6 between the two corners. The falling edge at ff ends when legs A and B are on (a pad at 0.54 VDDQ against the 20% level of 0.52 VDDQ), before leg D. The pull-up at ss waits for the late tap (244 ps after pdn), leg A and the pull-up gate.

The figures of the driver bench at the three corners of the rows (schematic, runs in build/work/driver/tt, ss and ff) are below. The lower half of the table gives the same bench with the first cut's mux and driver at tt and ss, for comparison.

| Cells, corner | Rising edge (ps) | Falling edge (ps) | Duty error (ps) | Pull-up on (ps) | Crowbar (uA) | Energy (pJ/bit) |
|---|---|---|---|---|---|---|
| this design, tt | 170.9 | 153.5 | +13.7 | 439.4 | 0.18 | 11.58 |
| this design, ss | 213.8 | 207.0 | +15.6 | 551.4 | 1.64 | 9.33 |
| this design, ff | 130.1 | 87.1 | +7.0 | 326.8 | 0.09 | 14.43 |
| first cut, tt | 250.5 | 195.9 | -45.9 | never on in the 1010 run | 0.005 | 11.75 |
| first cut, ss | 416.2 | 246.4 | -118.5 | never on in the 1010 run | 0.14 | 9.44 |

Fix. A shorter step would have brought the pull-up on within 450 ps at ss but shortened the ff edges further. The repair of section 19 takes the other two ways named here. The step is starved from the lane's bias current on a new port of stelpa_mux2pdrv, and leg B is lighter (two units), so both ff edges wait for leg D or the pull-up. The ff edges are now 157.5 and 162.9 ps and the pull-up turns on 433.0 ps after the data edge at ss (section 19), which closes this section.

## 18. Crossed corners

The predriver takes sel from the VDD domain straight into VDDQ inverters, with no level shifter. The driver bench was run with the supplies split both ways at tt, and at ss and ff with the temperature of the other extreme (schematic, runs in build/work/driver/x_lowvdd, x_lowvddq, x_sscold and x_ffhot). The results are below.

| Run | Rising edge (ps) | Falling edge (ps) | Duty error (ps) | Pull-up on (ps) | Crowbar (uA) |
|---|---|---|---|---|---|
| tt, VDD 1.71 V, VDDQ 1.89 V | 151.3 | 143.2 | -11.7 | 421.8 | 0.25 |
| tt, VDD 1.89 V, VDDQ 1.71 V | 193.9 | 166.7 | +38.9 | 463.4 | 0.10 |
| ss, -20 C, 1.71 V | 232.5 | 202.7 | +67.5 | 528.0 | 0.0007 |
| ff, 105 C, 1.71 V | 152.1 | 144.2 | +2.8 | 442.4 | 13.4 |

No stage stops switching and the crowbar figure stays small, so the missing level shifter costs no function. At VDD 1.71 V and VDDQ 1.89 V the PMOS of the predriver sees 0.18 V of off-drive, and the energy of 12.9 pJ/bit against 11.6 pJ/bit at tt follows VDDQ squared. The duty error moves with the supplies and with temperature, by +39 ps with VDDQ below VDD and +67 ps at ss and -20 C. Its cause has not been traced. The rising crossing follows the release of leg B through a weak PMOS, and the falling one follows the pull-up gate through the leg B interlock, so the two paths differ in gate count and device type and need not track. These runs are not rows, and the duty error at the crossed corners stays open. Section 20 repeats them on the repaired cells.

## 19. Bias-starved step and leg weights 1, 2 and 4

Cause. Three gaps of section 17 remained with the cells of that section. The step of poly into gate capacitance moved x1.47 from ff to ss together with the rest of the chain. With legs weighted 1, 3 and 3, legs A and B made four units, which at ff pulled a falling pad past its 20% level before leg D turned on, and a rising pad passed 80% as soon as legs D and B had let go, before the pull-up conducted. At ss the pull-up gate fell only after the late tap, the leg A logic and a 40 um NAND stack driving 530 um of gate.

Fix. The step node, 17 fF of gate and the 18 um restoring inverter, is discharged by a x3.3 mirror and charged by a x2 mirror of the lane's 50 uA bias. stelpa_mux2pdrv has a new port ibias, and stelpa_bias has three new outputs (itxdq for the data driver, itxckp and itxckn for the forwarded-clock drivers), which every bench that holds either cell now feeds. This is the fix that the design review gives for RV-14. The pull-down legs are weighted 1, 2 and 4. Legs A and B then hold a falling pad above its 20% level until leg D turns on (at 33% of the swing at ff), and a rising pad passes 80% only as the pull-up gate falls, so both edges span the whole leg sequence at every corner and the termination no longer picks the path. The pull-up gate NAND is 80 um, the leg A logic 40 um (NMOS) and 100 um (PMOS), the leg B interlock inverter 16 um, and the NMOS of the leg B and leg D gate drivers twice as wide. The AOI22 PMOS of the mux are 24 um, six times its NMOS.

The driver bench on commit e6927b8 (schematic, one run per corner, the bias through stelpa_bias) gives the figures below. Every driver row is met at the three corners.

| Corner | Rising edge (ps) | Falling edge (ps) | Duty error (ps) | Pull-up on (ps) | Crowbar (uA) | Pull-up / pull-down (ohm) | Energy (pJ/bit) |
|---|---|---|---|---|---|---|---|
| tt | 184.58 | 191.63 | +13.73 | 371.39 | 2.30 | 40.80 / 39.44 | 11.97 |
| ss | 204.85 | 222.72 | +13.19 | 433.04 | 48.42 | 47.10 / 46.67 | 9.79 |
| ff | 157.53 | 162.87 | +11.45 | 299.03 | 2.01 | 34.26 / 33.13 | 14.82 |

The timing inside the cells was read from copies of the same runs' decks that save the internal nodes (same cells and corners), and from the bench runs' own sel waveform. It is given below. The mux's sel is timed at VDD/2, and the driver's share is the bench's duty error less that of sel.

| Corner | pdn to pu, rising data (ps) | pdn to pu, falling data (ps) | sel high time less 625 ps | Driver's share of the duty error (ps) | Falling pad when leg D starts (% of swing) |
|---|---|---|---|---|---|
| tt | 186 | 299 | -49.0 | +62.7 | 40 |
| ss | 190 | 335 | -72.6 | +85.8 | 47 |
| ff | 168 | 252 | -36.1 | +47.6 | 33 |

The rising step thus spreads x1.13 from ff to ss and the falling one x1.33. The mux now shortens every 1 by about as much as the driver lengthens it, so the duty row is met at the three corners only while VDD and VDDQ track (section 20). The step's switch kicks the mirror gate up by about 60 mV, so the step current over the ramp (about 260 uA at tt) is well above its 165 uA copy, and the step follows the bias cell's own copy error. With an ideal 50 uA sink on ibias instead of stelpa_bias the falling edge at tt was 183.2 ps against 191.6 ps, and the ss edges moved by at most 8 ps (runs made while designing, schematic). The repair costs 3% more energy at tt (11.58 pJ/bit before) and raises the crowbar figure at ss from 1.64 to 48.42 uA, within its 100 uA row (section 20). The txclk and vrefdac benches, which now feed the bias cell's new outputs, still run and meet every row at tt on the same commit (schematic). The txclk bench gives a duty error of -3.6 ps, a serializer margin of 248.3 ps and 0 errors in 48 bits, and the vrefdac bench a step of 4.97 mV and bias currents of 48.66 uA.

## 20. Crowbar and duty at the crossed corners

The driver bench was run at the six crossings of the "Crossed corners" document on commit e6927b8 (make crossed, schematic, runs under build/work/crossed/runs/driver). The edges and the resistance hold at every crossing. The misses are listed below.

| Row | Crossing, figure |
|---|---|
| driver_crowbar (at most 100 uA) | ff_hot_low 232.5 uA |
| driver_duty (within 20 ps) | ss_cold +51.5 ps, tt_vddq_low +45.8 ps, ss_rc_low +22.7 ps |
| driver_pu_on (at most 450 ps) | ss_cold 450.11 ps |

Cause. The pull-up gate NAND waits for the leg A gate and pdb, but not for leg B, which lets go on its own delay through the weak 8 um PMOS, the poly resistor and the NOR. Its gate falls slowly, because the NOR's PMOS stack still conducts while lb2 ramps. At ff with 105 C and 1.71 V the leg B gate is still at 0.6 V when the pull-up gate has fallen to 1.23 V, and leg B carries 252 uA together with the pull-up (a copy of the crossing's deck with the internal nodes saved). The 80 um NAND of section 19 lets the pull-up gate fall sooner, and the same overlap gives the 48.42 uA at ss. With the cells of section 18 the figure at this crossing was 13.4 uA.

The duty misses come from the split between the supplies. The mux's offset of section 19 lives in VDD, while the driver's share lives in VDDQ, where a falling pad crosses its middle through four stages (pdb, gpu, gpub and gpdb through the leg B PMOS stack) and a rising pad through two (lb1 through the weak PMOS and poly, then gpdb through its NMOS). Wherever VDDQ is 1.71 V on a tt or ss transistor the driver's share grows, and the mux's offset does not follow it, as the split below shows (same runs, measured as in section 19).

| Crossing | VDD (V) | VDDQ (V) | sel high time less 625 ps | Driver's share (ps) | Duty error (ps) |
|---|---|---|---|---|---|
| ss_cold | 1.71 | 1.71 | -55.7 | +107.2 | +51.5 |
| tt_vddq_low | 1.89 | 1.71 | -46.1 | +91.9 | +45.8 |
| ss_rc_low | 1.71 | 1.71 | -72.6 | +95.3 | +22.7 |
| ff_hot_low | 1.71 | 1.71 | -53.3 | +65.3 | +12.0 |
| tt_vdd_low | 1.71 | 1.89 | -52.2 | +35.5 | -16.7 |
| ff_rc_high | 1.89 | 1.89 | -36.1 | +46.3 | +10.2 |

The pull-up at ss with -20 C waits for the same VDDQ chain and misses by 0.11 ps.

Fix. None yet, because the device sizes are held while the lane runs use them. The proposed fix is to add the leg B gate to the pull-up gate NAND, so that the pull-up waits for both legs, checked against the pull-up turn-on at ss (433.0 ps, 17 ps of margin). The duty correction should move from the mux into the VDDQ domain, for example by giving both pad edges the same number and kind of VDDQ stages, so that it tracks VDDQ instead of VDD.

## 21. Planted fault: pull-up gate on the early tap

The fault pullup_interlock_early is a patch applied to a copy of the project. It wires the leg A input of the pull-up gate NAND (xmgun1) and the small hold-off PMOS (xmgup2) to pdb, so the NAND sees pdb on both inputs and the pull-up follows the early tap alone. The pull-up then turns on shortly after pdn falls, while leg A is still held on by the late tap. This is the same kind of slip as the interlock of section 5, made on the present cell, and it is caught by the driver_crowbar row.

The crowbar figures below come from the driver bench on a copy of commit be4dbfa, with and without the patch (schematic).

| Corner | Without the fault (uA) | With the fault (uA) | Limit (uA) |
|---|---|---|---|
| tt | 2.30 | 12284 | 100 |
| ss | 48.42 | 8388 | 100 |
| ff | 2.01 | 14928 | 100 |

The fault also fails the rising edge (126.1, 138.8 and 89.3 ps at tt, ss and ff against at least 150) and the duty row (+49.0, +52.7 and +39.3 ps), because the pull-up now pulls the pad up during the release. The patched bench costs 30, 33 and 38 CPU s at tt, ss and ff (signoff sim with one core a corner), about 1.7 CPU minutes for the three corners. The faults check reruns the row alone on the patched copy, where it gave the same three values (8388 to 14928 uA, working tree on top of be4dbfa). Run alone (signoff run --only faults), the check also starts a clean reference run of the whole specification with one job. In the whole clean-clone run of ce94890 it started no such reference run, and it passed both faults in 92 s of wall time.

## 22. Legs A and B on one command (withdrawn)

Cause. Legs A and B together hold the pad at about 0.65 VDDQ (1.17 V at tt, against a middle of 1.26 V), so a rising pad crosses its middle as leg B lets go and a falling pad as legs A and B turn on. In the cells of section 19 leg B let go on its own delay (the weak PMOS, the poly resistor and the NOR) and turned on through four VDDQ stages (pdb, gpu, gpub, then gpdb through a PMOS stack). The two delays follow VDDQ and temperature differently (from ss to ss with -20 C the rising pad's middle crossing came 19 ps sooner after sel and the falling one 3 ps later), so the driver's share of the duty error ran from +35.5 to +107.2 ps over the crossings (section 20). The same split decided the crowbar current. Copies of the driver bench deck with the internal nodes saved (cells of e6927b8, schematic) show that at ss with -20 C the leg B gate fell 292 ps after the data edge at sel and the leg A gate 346 ps after it, and the rising pad crossed its middle at 306 ps, while at ff with 105 C and 1.71 V leg B let go after the pull-up gate had started to fall.

Attempt. In commit 3eae6b2 the leg B gate driver took lga, the command of leg A, through an inverter of twice leg A's size, so both legs let go on the late tap and turned on once the pull-up was off, and the pull-up gate, which waits for lga, waited for both. The leg B delay (lb1, the poly resistor, the NOR and the gpub inverter) was removed. Both pad edges then crossed the middle on the same stage, lga through the leg gate drivers. The falling-edge path before it was made faster, so the mux no longer needed to shorten every 1 from the VDD side. The device changes are listed below.

| Device | Section 19 | 3eae6b2 | Purpose |
|---|---|---|---|
| AOI22 PMOS (xmpa1 to xmpb2) | 24 um | 12 um | sel high time within -15.2 to +2.5 ps of a UI |
| pdn inverter (xmnd, xmpd) | 20 / 40 um | 23 / 33 um | weak PMOS centres the pad high time, NMOS releases leg D early |
| rising step mirror (xmns) | x3.3 | x4.05 | pull-up on within 450 ps at ss with -20 C |
| falling step mirror (xmps) | x2 | x2.2 | falling edge within 250 ps |
| pdb inverter NMOS (xmnpi) | 16 um | 40 um | pull-up off sooner on a falling pad |
| pull-up off PMOS (xmgup1) | 160 um | 200 um | as above |
| legs A and B enable stack (xmlan1, xmlan2) | 40 um | 80 um | legs on within 100 ps of the pull-up off at ss |
| lga holder (xmlap2) | 100 um | 10 um | holds lga only, takes 90 um of gate off gpu |
| leg A gate driver (xmnga, xmpga) | 24 / 24 um | 30 / 36 um | release ahead of the pull-up, faster turn-on |
| leg B gate driver (xmngb, xmpgb) | NOR on lb2 and gpub | inverter on lga, 60 / 72 um | as above |

The planted fault of section 21 was moved to the new gate in the same commit. It wires the NAND's lga input and the hold-off PMOS to pdb, and gave a crowbar current of 12,380 uA at tt and 7,314 uA at ss in copies of the bench deck (schematic).

The driver bench gave the figures below on the cells of commit 3eae6b2 (schematic, one run per corner). The locked corners were run with `signoff sim` on the working tree holding those cells, and the crossings with `tools/crossed.py run --bench driver` on a clean copy of 3eae6b2 (records under build/work/crossed/runs/driver). Every driver row was met at all nine corners.

| Corner | Rising edge (ps) | Falling edge (ps) | Duty error (ps) | Pull-up on (ps) | Crowbar (uA) | Pull-up / pull-down (ohm) | Energy (pJ/bit) |
|---|---|---|---|---|---|---|---|
| tt | 185.87 | 198.20 | -5.26 | 365.60 | 2.43 | 40.80 / 39.44 | 11.98 |
| ss | 212.72 | 233.03 | +11.97 | 436.22 | 9.94 | 47.10 / 46.67 | 9.72 |
| ff | 153.89 | 163.66 | -17.22 | 287.43 | 2.18 | 34.26 / 33.13 | 14.91 |
| ss_cold | 248.07 | 242.89 | -2.77 | 448.39 | 0.03 | 46.71 / 43.77 | 9.93 |
| ff_hot_low | 159.13 | 187.06 | +4.85 | 360.44 | 71.50 | 36.03 / 36.82 | 11.59 |
| tt_vdd_low | 169.31 | 189.61 | -14.00 | 356.17 | 3.72 | 39.31 / 39.32 | 13.32 |
| tt_vddq_low | 207.37 | 208.94 | +3.93 | 383.49 | 1.67 | 41.68 / 39.58 | 10.70 |
| ss_rc_low | 198.86 | 210.33 | +5.28 | 436.54 | 8.70 | 38.23 / 36.53 | 11.52 |
| ff_rc_high | 158.22 | 172.05 | -13.06 | 287.24 | 0.84 | 42.55 / 42.85 | 12.48 |

The energy at tt was 0.1% above that of section 19. The margins were small at three places: the rising edge at ss with -20 C (1.9 ps below 250), the pull-up turn-on there (1.6 ps below 450) and the duty error at ff (2.8 ps inside -20). The rising step sets both of the first two in opposite directions, and a rising edge above 150 ps at ff leaves the step no more room.

The lane bench at ss on these cells (working tree on top of 3eae6b2, schematic) checked 272 bits without an error but opened the pad eye only 182.8 mV and 0.406 UI, against 240.6 mV and 0.516 UI for the cells of e6927b8 in the same tree, so the pad_eye_width row (at least 0.45 UI at ss) failed. The cells were therefore taken back to those of e6927b8 in commit 0064f65, and the misses of section 20 stand. Section 23 shows that most of the difference comes from where the lane bench places its neighbours, and that the cells of 3eae6b2 open a wider eye than those of e6927b8 under one placement and a narrower one under the other.

The design of 3eae6b2 was reached through the attempts below, each run in copies of the bench deck at the corners named (schematic).

| Attempt | Result |
|---|---|
| Leg B on lga, cells of section 19 otherwise | driver's share +28 ps at ss with -20 C, but pull-up on 474 ps and rising edge 280 ps there, crowbar 96.5 uA at ff_hot_low, duty -27.7 to +14.5 ps over the nine corners |
| As above with a wider lga stack and a 120 um NAND | crowbar 313 uA at ff_hot_low |
| Rising step mirror x4.4 | rising edge 123 ps at ff |
| Third NAND input from an inverter on the leg B gate | crowbar 4.2 uA at ff_hot_low, pull-up on 528 ps at ss with -20 C |
| Mux PMOS 8 um | sel high time +40 ps at ss with -20 C, duty spread 42 ps |
| Mux PMOS 12 um with the pdn PMOS at 40 um | duty -42.1 to -20.4 ps, which the weaker pdn PMOS centres |

## 23. The driver's share of the eye at ss

The lane at ss opened 239.9 mV at its receive pad with the cells of section 19, against 343.7 mV with an ideal 40 ohm victim source (lane notes, section 22). To rank the causes, the driver bench's deck at ss was copied with the victim's mux and driver replaced by an ideal source behind a resistor, with linear edges, and the eye at the far-end pad was read over the bench pattern at its best sampling phase (quiet neighbours, about 100 bits, schematic). This is not the lane's eye, which has crosstalk and its own pattern, but the same deck holds every source. The figures are given below.

| Victim source at ss | Far-end eye (mV) | Far-end duty error (ps) |
|---|---|---|
| ideal, 40 ohm, 150 ps from end to end | 489.1 | +13.6 |
| ideal, 40 ohm, 350 ps from end to end | 412.7 | +15.6 |
| ideal, 47 ohm, 350 ps from end to end | 366.4 | +18.7 |
| driver, cells of e6927b8 | 295.6 | +143.6 |
| driver, cells of 3eae6b2 | 325.7 | +154.1 |

The driver's edges of 205 and 223 ps (20-80%, 213 and 233 ps with the cells of 3eae6b2) take about 340 to 390 ps from end to end, which costs about 76 mV against a 150 ps edge, and its 47 ohm at ss costs about 46 mV against 40 ohm. The remaining 41 mV (71 mV with the cells of e6927b8) come from the shape of its edges. Both are staircases: a rising pad jumps as leg D lets go on the early tap and finishes only after the late tap, and a falling pad waits at about 0.65 VDDQ until leg D turns on after the falling step. The line integrates them, so in the 1010 run the far end's 1s come out 143.6 ps longer than a UI (154.1 ps with the cells of 3eae6b2), against 15.6 to 18.7 ps for the ideal sources, while the pad's own duty error at its middle is 13.2 ps (12.0 ps). Two diagnostic copies of the 3eae6b2 cells show the cost at ss. A falling step shortened to give a 169 ps falling edge raised the far-end eye to 344.9 mV (far-end duty +99.5 ps), and a leg D release delayed to give a 151 ps rising edge raised it to 358.9 mV (+119.9 ps). Neither can be kept, because the edges at ff are already within 4 and 14 ps of their 150 ps floor (8 and 13 ps with the cells of e6927b8).

The gap at ss therefore lies in how far the edges and the resistance spread over the corners, not in one stage. With the cells of e6927b8 the rising edge spans 157.5 ps at ff and 204.9 ps at ss, the falling edge 162.9 and 222.7 ps, and the resistance 33.1 to 47.1 ohm, which the rows allow. A smaller gap needs edges whose plateaus are shorter at ss than at ff, or a pull-down whose last leg turns on earlier in a falling edge without the edge at ff falling below 150 ps.

The lane bench at ss was then run four times in the same tree, with the other cells of commit d30d1b8 (schematic, 272 bits compared in each run, none in error). The bench launches its two neighbours from the victim's rising pad crossing in its pre-simulation, taken at the middle of the nominal levels (1.197 V at ss). With the cells of e6927b8 the pre-simulation's 1010 pad falls through that level at 803 ps into the clock period and rises back through it at 907 ps on its falling plateau, and the bench takes that crossing, 704 ps after the real rise at 203 ps. Its neighbours are thus launched 79 ps late within the UI. With the cells of 3eae6b2 the plateau stays below the level, and the bench finds the real rise at 109 ps. Two further runs, from copies of the tree whose lane script takes the launch phase from the environment, compare the two driver cells under the same placement. The four runs are given below.

| Victim cells | Neighbour placement | Pad eye (mV, UI) | Model's pad eye (mV), error | Energy (pJ/bit) |
|---|---|---|---|---|
| e6927b8 | bench, from the crossing at 907 ps | 240.6, 0.516 | 224.9, 6.5% | 43.06 |
| e6927b8 | on the real rise, 203 ps | 198.2, 0.422 | 172.4, 13.0% | 43.11 |
| 3eae6b2 | bench, on the real rise, 109 ps | 182.8, 0.406 | 214.2, 17.2% | 41.33 |
| 3eae6b2 | 704 ps after the real rise, as in the first row | 264.2, 0.500 | 246.7, 6.6% | 41.28 |

Under the same placement the cells of 3eae6b2 open 23.6 mV more in one case and 15.4 mV less in the other, and their eye is 0.016 UI (one step of the 64-phase scan) narrower in both, in line with their far-end duty error, 10.5 ps larger on the driver bench. The sign-off figure of the cells of e6927b8 at ss rests on neighbours placed from a crossing of the falling plateau. Placed on the real rise, the same cells give 0.422 UI, below the 0.45 UI row. The lane script should take its launch phase from a crossing that a plateau cannot produce, for example the first rise after each fall below the low quarter of the swing, before the driver is held against the ideal source again.
