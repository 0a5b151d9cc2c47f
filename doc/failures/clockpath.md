# Design failures of the clock receiver and deskew line

Each figure in these notes comes from an ngspice simulation of the schematic (no layout is extracted yet) made while the cell was designed, on the block's own bench or the lane bench as named, at the corner named with it; a figure called an estimate comes from a calculation, not from a simulation of the circuit. The sign-off figures are those of the README's results table, with their run.

## 1. Deskew steps set by the neighbouring stage

In the first cut the loaded inverters followed each other directly, with the coarse elements on stages 1 to 14 and the fine bits on stages 15 and 16. A unit then added more delay when the stage in front of it was loaded as well, because its driver saw a slower input edge. Coarse element 2 weighed 19.7 ps a unit at ss against 18.5 ps for element 1, and the step from code 31 to 32 was 36 ps. An unloaded inverter was put after every loaded stage.

## 2. Heavier last stage

The buffer after the last loaded stage first drove the output inverter directly, which has four times the gate of a stage. Its delay grew faster with the slower input edge, so the 8 units of c3 were 13% heavier than the coarse units and the step from code 7 to 8 was 33 ps at ss. The last stage now drives a stage-sized inverter ahead of the output taper.

## 3. Unit load too large for the step row

The first unit capacitor (1.45 um square) gave a range of 1.34 ns at ff and 3.5 ns at ss, that is 27.6 ps a code at ss on average with no room for the carry steps. The delay ratio between ss and ff is 2.6 here, because the MIM capacitance moves by about 25% between the corners as well as the inverters. The unit was cut to 1.24 um and set to 1.5 um once the steps were even.

## 4. Floating bottom plates remember the start

With only the NMOS switch, an open unit's bottom plate floats. A plate whose line node starts high is pulled below ground on the first falling edge and is clamped by the switch junction, while one whose node starts low never reaches the clamp and keeps its charge for microseconds. At code 0 the two lines then differed by 30 ps at ss. A PMOS that is on whenever the switch is off now ties each bottom plate to its line node, so the plate has a defined level and carries no charge.

## 5. Fine bits on stages of their own

With c0, c1, c2 and c3 on four stages, each stage held 1, 2, 4 or 8 units while a coarse stage holds 8. The delay of a stage grows slightly faster than its load, so the lone unit of c0 weighed 15.9 ps at ss against 19.1 ps for a coarse unit, and the carries stepped by 28 to 32 ps at ss. Sizing the fine capacitors to match at ss made tt and ff non-monotonic at the carries (-4 ps and -8 ps from code 63 to 64), because the trim did not track the corners. The bits c0 to c2 now share one stage with a dummy unit, so that stage fills like a coarse one.

## 6. One isolating inverter was not enough

With a single inverter after each loaded stage, the last loaded stage was still 7% lighter per unit than a coarse pair and the step from code 15 to 16 was 39 ps at ss. Two inverters now follow every loaded stage. A stage is then three inversions, so neighbouring stages see opposite edges. With c3 on one stage its units weighed 7.0 ps at ff against 8.9 ps on the stage of c0 to c2, and the step from code 7 to 8 was -6.6 ps. c3 is split over two neighbouring stages, as a coarse element is. The carries now stay positive at every corner, but only by 0.6 ps at ff, where they are the smallest steps of the table.

## 7. Deskew bench paired the wrong edges

The first bench counted rises from the start of the clock and paired the n-th input rise with the n-th output rise. At ss the first pulse into a cold line was sometimes lost, which shifted the pairing by a whole period and made the delay table jump by 1250 ps. The clock is now a burst that stops, the last rises are paired from the end, and each run lasts long enough after the last rise for the expected delay plus 1 ns.

## 8. Code walk on a running clock

To save run time the bench first walked all 128 codes on a running clock, four cycles a code. The line holds an edge for up to 3.4 ns at tt, so the last edges of each code were still inside it when the next code arrived, and at the carries their delays moved by up to 200 ps. A clean walk needs about a word clock per code and saves little over one burst per code, so the sweep stays with bursts, and a separate run with the clock running jumps across the large carries and counts edges.

## 9. Duty error of the self-biased converter

The first CMOS converter biased each AC-coupled inverter with a resistor from its own output. That holds the input's average at the output's average, so an inverter whose trip point is not at VDD/2 settles at a duty cycle away from 50%. At ss the duty error of rck was 11 ps at 0.5 V and 12.6 ps at 1.2 V, and a stronger cross-coupled pair made it worse (15 ps). The inputs are now held at the trip point of a replica inverter through 15 kohm, and the duty error is below 6 ps in every case and corner.

## 10. Differential termination behind POD drivers

Cause. The forwarded-clock pair was first terminated differentially, two 50 ohm resistors with the centre tap on a MIM capacitor, so that it drew no current to VDDQ. In the lane, both lines then fell towards ground within about 10 ns of the clock starting (schematic, lane deck at tt and ss, 12 ns runs): the POD driver's pull-up turns on only after its last pull-down leg is off, about 500 ps after its input at tt, so with an 800 MHz pattern the pull-up conducted for a small part of each half period and the pull-downs set the common mode. The centre-tap capacitor discharged, the receive pads sat near 0.1 V, and the clock receiver's NMOS input pair stopped. The ckrx bench had driven the receiver from sources at a fixed 0.9 V common mode and could not show it.

Fix. Each clock pad is terminated by stelpa_term, 60 ohm to VDDQ, as the DQ is, and stelpa_ckrx no longer holds a termination. The receive pads then swing from 0.91 to 1.50 V at tt (schematic, forwarded-clock path alone, 20 ns at tt) and the receiver toggles on every edge. The ckrx bench now loads its pair with the same termination and drives it through 40 ohm at the lane's levels. The termination costs about 9 pJ/bit more than the differential one, an estimate from 18 mA in each low line half the time.

## 11. Both deskew lines driven the same way

Cause. To shorten each code's run, the sweep was first driven by one rising step into cki and ckib at once. At code 0 both lines then came out 34 ps faster than with complementary inputs (2118 against 2152 ps on cke, schematic, deskew sweep deck at tt), while code 127 moved by less than 0.2 ps. The error grows with the number of open units, so it most likely comes through the gates of the switch and hold devices into the code nets, whose long-channel drivers are weak. Edges of one direction in both lines add there, and complementary edges cancel.

Fix. The sweep keeps cki and ckib complementary, as the clock receiver drives them in the lane.

## 12. First rises after rest

Cause. With one complementary pulse per code from its own operating point, the first cke rise came out up to 5.6 ps later than the settled delay of the code-jump run (code 111: 3539.4 against 3533.8 ps, schematic, tt), while the cko rise, which follows a fall of its own line, matched within 0.1 ps. A burst of two cki rises, taking the second cke rise and the first cko rise, settled within 0.21 ps at tt, but the deskew bench then failed its settling check at ss by 311 ps. At ss code 127 the line holds more than four periods, and it needs three cycles from rest to settle: the cke rises of one burst read 5297, 5199, 5165 and 5162 ps, and the cko rises 4862, 5149 and 5160 ps, so the first low pulse at cko shrank to 177 ps (schematic, kit stand-in load, end codes run alone).

Fix. Each code runs a burst of four cki rises, and the table takes the fourth cke rise and the third cko rise. The end codes run six rises, and the bench fails when the measured rise differs from the last one by more than 1 ps. At ss the end codes then settle within 0.31 ps. Because the lane clock runs without a break, the settled delay is the one that the lane and the model need, but a line that starts from rest (after power-up or a clock stop) delivers its first two or three edges early or late at ss.

## 13. Sweep run time and the lane's load

Cause. The sweep ran a five-cycle burst of about 10 ns for each code and took about 15 s a code at tt on the shared machine, so the bench would have needed about 35 CPU minutes a corner (an estimate from that rate, schematic, deskew bench at tt, stopped after the first codes). Loading the line with the slicer pair and the deserializer instead of kit inverters makes each simulated nanosecond about 3.5 times dearer (about 2.2 against 0.6 CPU s at tt), because those cells add 458 transistors to the 416 of the cell. A larger time step does not help. With a 20 ps limit the steps between adjacent codes moved by up to 1.2 ps and the four rises of one burst spread by up to 5 ps, against 0.2 ps with the 10 ps limit (schematic, tt).

Fix. Each code now runs only as long as its burst needs, from a stop that ngspice interpolates between the delays of the two end codes. The 128 codes and the code jumps share one ngspice run, so the set-up of the cell is paid once, and idle devices are bypassed (delays within 0.2 ps of a run without bypass). The 128 codes run on kit inverters of the lane's charge. A second run loads the line with the slicer pair and the deserializer as the lane connects them, at codes 0, 15, 16, 63, 64, 111, 112 and 127. Its mean offset from the stand-in corrects the table (-0.66 ps on cke and -0.75 ps on cko at tt), and its spread over those codes (0.14 ps at tt) is held to 1 ps by its own row. The code jumps run six cycles each instead of eight, and every edge sent is still counted at the output. With bursts of two rises the bench took 19.1 CPU minutes at tt on the shared machine (load average 8 on 8 cores): about 12.5 for the 128 codes, 3 for the code jumps and 3.4 for the run on the lane's load (schematic). The four-rise bursts of section 12 add 2.5 ns to every code, and the bench then took 36.0 CPU minutes at ss on the same machine (schematic). That is still over the 3 minutes planned, because every code needs its own line delay and burst at a 10 ps step.

## 14. Cost floor of the code sweep

Cause. The deskew bench took 23.4 CPU minutes at tt on the shared machine at a load average of 8 (schematic, deskew bench at tt): about 20 minutes for the 128 codes and the code jumps on the kit stand-in and 3.7 minutes for the eight codes on the lane's load. Run alone at tt, the code-jump run took 85 CPU s and delay_table() took 111 CPU s (schematic, kit stand-in). Each code of the sweep holds 757 accepted time points and about 3,000 Newton iterations at tt (code 64), because the 10 ps limit sets nearly every step, and about 70% of the analysis goes to loading the devices. A code therefore costs 5.4 to 6.7 CPU s of analysis in a deck of its own, and the bench's sweep wrote one code every 7 to 11 s. The code jumps and the lane's load alone exceed the 3 CPU minutes a corner of the plan, before any code of the sweep is run.

The time step was varied on code 64 at tt (kit stand-in, deck alone), and the results are given in the table below. The error is that of the fourth cke rise against a run with a 2 ps limit (2937.1 ps), and the spread is that of the second to fourth rises of the burst, which the settled line should repeat.

| Step control | Time points | Analysis (CPU s) | cke error (ps) | Spread of rises (ps) |
|---|---|---|---|---|---|
| 2 ps limit | 3,595 | 30.1 | reference | 0.01 |
| 10 ps limit, as run by the bench | 757 | 5.4 | +8.1 | 0.47 |
| 20 ps limit | 403 | 2.8 | +29.5 | 2.6 |
| 40 ps limit | 257 | 2.8 | +98.8 | 44.9 |
| 50 ps limit, trtol=1 | 627 | 5.7 | +8.2 | 1.3 |
| 50 ps limit, trtol=0.3 | 992 | 10.4 | +3.8 | 0.22 |
| 50 ps limit, Gear, trtol=1 | 885 | 7.5 | +13.5 | 1.1 |
| 10 ps limit with KLU | 757 | 6.5 | +8.1 | 0.47 |

The error grows with the square of the step, so the delays of the table are about 0.3% long at the 10 ps limit, and no step control gave a cheaper run of equal accuracy. Bypass saves about a quarter of the analysis (7.4 s without it), and a looser abstol and vntol saved nothing.

Eight copies of the line in one deck, each with its own clock buffers, code buffers, supply and kit stand-in, at codes 60 to 67 in one 7.1 ns transient, took 397 CPU s against about 55 s estimated for the same codes run one after another (schematic, tt). The subcircuit and parameter expansion of ngspice grew from 7.4 s for one copy to 310 s for eight and the parsing from 2.2 s to 90 s. Loading the devices alone took 49.7 s against 4.7 s for one copy, so no solver can bring several copies below the same codes in sequence. Code 64 came out within 0.01 ps of the lone line.

Walking codes 0 to 15 on a running clock, three periods a code, took 61 CPU s (schematic, tt, kit stand-in), but three periods leave no edge that is both clear of one code change and free of the next. The last cke rise before each change differed from the bursts from rest by up to 1.06 ps, and by 4.9 ps at code 7, whose change to code 8 switches c3 and the fine bits of stage 15 together. The last cko rise differed by up to 0.64 ps, and by 2.0 ps at code 8.

A burst from rest for every code at the 10 ps limit therefore costs 11.5 to 14 CPU minutes at tt for the sweep alone (128 codes at 5.4 to 6.7 s of analysis), and the sweep is unchanged. Composing the codes inside each coarse element from codes 0 to 15, with every code 16k and 16k - 1 run so that each carry step is still simulated, would have differed from the full tt sweep by at most 0.36 ps on cke and 0.54 ps on cko, and the steps inside the elements by at most 0.57 ps, but the monotonicity and step rows are judged on a simulation of every code.

## 15. Composed code table

Cause. Section 14 left the bench at 23.4 CPU minutes at tt, and the clean-clone run of c5cbb10 spent 114 CPU minutes on it over three corners. Beside the 128 bursts, the two end codes ran to a fixed 14 ns stop (1,469 time points each, twice a regular code), the run on the lane's load repeated those long end bursts on a deck that costs about 3.5 times as much per time point and about 37 s to set up, and the code jumps spent six cycles on every code. The deskew bench before the change made 97,492 time points in the sweep, 8,641 in the code jumps and 7,440 on the lane's load (schematic, deskew bench at tt).

Fix. The bench now simulates 30 codes in one ngspice run: codes 0 to 15, both codes of every carry (16k - 1 and 16k) and code 127. Every other code 16k + f is composed as delay(16k) + delay(f) - delay(0), so every carry step is still simulated and only the steps inside the coarse elements above the first are composed. The bench prints the number of codes simulated as composition_codes. The lowest code of a run now stops 5 ns after its burst and the highest code at twice the lowest code's delay, against ratios of 1.74 at tt and 1.81 at ss. The code jumps keep six cycles on the first visits of codes 0 and 127, where the supply power is taken, and four cycles on each carry. On the lane's load, each code runs the burst of its kit-load run but stops once the second rise of both lines is out, and the load offset is taken at that rise. Run with whole four-rise bursts at tt, those offsets matched the ones at the measured rise within 0.04 ps on cke and 0.01 ps on cko at the six codes whose bursts were alike on both loads. A lost first edge would shift the pairing by a period, so every rise on the lane's load must lie within 20 ps of its kit-load rise.

The bench still takes 7 to 9 CPU minutes a corner, above the 3 planned. The 30 bursts hold 20,000 to 25,000 time points at the 10 ps limit, and the run on the lane's load spends about 37 s on set-up and about 10 s on each code. At tt the second rise of the end codes lay within 0.3 ps of the last, so a burst length chosen at each corner from the end codes would save about a third of the sweep at such a corner, but the table would then be taken at a different rise at each corner, and it was not done.

The model's short table (delay_table) runs codes 0, 7, 8, 15, 64 and 112 in one ngspice run. A fine code that is not run is interpolated between those that are, because the c0 to c2 stage makes the fine steps bend at code 8 and the bits do not add exactly, and a coarse code that is not run lies on a parabola through codes 0, 64 and 112, because the coarse steps shrink from 291.6 to 287.9 ps with the code at ss. Against the composed bench tables of the same corners, the six codes give errors of at most 0.67 ps at tt, 2.3 ps at ss and 1.47 ps at ff on the kit stand-in. The previous 13 codes with bitwise fine steps gave 1.0 ps at tt and 4.3 ps at ss on the same tables. The table took 39 CPU s at tt against 111 s before (kit stand-in, load average about 5).

The time points and CPU of each bench run are given in the table below. Every run is of the schematic on the shared machine at a load average of 5 to 8, so the CPU minutes vary by about a third between runs of the same work (9.7 CPU minutes for the tt run below at a load average of 8), and the time points measure the work itself.

| Run | Sweep time points | Jump time points | Lane-load time points | CPU minutes |
|---|---|---|---|---|---|
| deskew bench at tt, before the change | 97,492 | 8,641 | 7,440 | 23.4 |
| deskew bench at tt | 22,384 | 6,466 | 4,517 | 7.4 |
| deskew bench at ss | 25,280 | 6,466 | 5,429 | 9.1 |
| deskew bench at ff | 20,475 | 6,466 | 3,882 | 8.1 |

The figures of the bench before and after the change are compared in the table below (schematic, deskew bench). The simulated codes repeat the full sweep within 0.02 ps, and the composed codes lie within 0.36 ps on cke and 0.54 ps on cko of it at tt, which moves step_ps and phase_mismatch_ps, whose worst codes are composed.

| Figure | tt before | tt after | ss after | ff after |
|---|---|---|---|---|---|
| range_ps | 1581 | 1581 | 2312 | 1004 |
| step_ps | 13.8 | 13.63 | 20.07 | 9.674 |
| nonmonotonic_steps | 0 | 0 | 0 | 0 |
| delay0_ps | 2151 | 2151 | 2864 | 1685 |
| phase_mismatch_ps | 1.737 | 1.531 | 2.025 | 1.49 |
| composition_codes | not printed (128 run) | 30 | 30 | 30 |
| settle_spread_ps | 0.199 | 0.199 | 0.543 | 0.526 |
| load_offset_cke_ps | -0.66 | -0.661 | -0.563 | -0.918 |
| load_offset_cko_ps | -0.753 | -0.769 | -0.691 | -0.955 |
| load_error_spread_ps | 0.145 | 0.143 | 0.112 | 0.0786 |
| model_table_error_ps | 1.57 | 1.38 | 2.99 | 2.36 |
| lost_edges | 0 | 0 | 0 | 0 |
| shortest_pulse_ps | 347.1 | 347.1 | 335.1 | 393.7 |
| power_code0_uw | 3414 | 3414 | 3195 | 3674 |
| power_code127_uw | 4768 | 4768 | 5391 | 5828 |

The ss and ff runs were made before the short table moved to its final codes, and printed model_table_error_ps of 7.29 and 4.95 ps with codes 0, 1, 2, 4, 8 and 112. The values above are recomputed from the tables of those runs with the final codes. The other figures do not depend on those codes. The clean-clone run of c5cbb10 gave range_ps, step_ps and load_error_spread_ps of 2312, 20.1 and 0.117 at ss and 1004, 9.7 and 0.078 at ff.

## 16. Composed table against the full sweep

`make deskew-sweep` runs the deskew bench with every code simulated, one corner at a time, and adds the largest differences between the composed table and the full one to its figures. The results are given in the table below (schematic, kit stand-in with the lane's load offset added). The tt column comes from the deskew bench at tt before the change of section 15, which ran the same full sweep, the ss column from `make deskew-sweep` at ss on commit d9fb63d (about 25 minutes of wall time while other simulations shared the machine), and the ff column from the same command at ff (15.4 CPU minutes at a load average of about 5).

| Figure | tt | ss | ff |
|---|---|---|---|
| largest difference, cke (ps) | 0.36 | 1.04 | 1.28 |
| largest difference, cko (ps) | 0.54 | 1.35 | 1.39 |
| largest step difference, cke (ps) | 0.41 | 0.72 | 0.71 |
| largest step difference, cko (ps) | 0.57 | 1.14 | 1.17 |
| range_ps, full table | 1581 | 2312 | 1004 |
| step_ps, full table | 13.8 | 20.12 | 9.674 |
| nonmonotonic_steps, full table | 0 | 0 | 0 |
| phase_mismatch_ps, full table | 1.737 | 2.052 | 1.822 |
| smallest step, full table (ps) | 5.34 | 3.78 | 0.77 |

The largest differences at ff lie inside the coarse elements (codes 50, 51, 100 and 101), while every carry, where the smallest steps are, is simulated in both tables. The composed table gave step_ps within 0.2 ps and phase_mismatch_ps up to 0.33 ps below the full one, against margins of about 10 ps and 8 ps to their limits at the corners run. At ss the composed table lies within 1.35 ps of the full sweep, as at ff.

## 17. Falling carries at ss with -20 C, and the settling check on a middle rise

Cause. At the crossed corner ss_cold (ss, VDD and VDDQ 1.71 V, -20 C, resistors and capacitors high) the deskew bench counted 14 falling steps. The full sweep there (deskew bench with every code simulated, working tree on top of 122e722, schematic) counts the same 14, and the composed table lies within 0.92 ps on cke and 1.12 ps on cko of it (steps within 0.67 and 0.96 ps), so the falls are in the cell and not in the composition. Every carry from code 16k - 1 to 16k falls, by 3.6 to 4.9 ps on cke and by 4.0 to 5.1 ps on cko, and the steps from code 16k + 7 to 16k + 8 are 7.1 to 7.8 ps against about 24 ps for one fine unit. A unit of the c0 to c2 stage weighs 24.2 ps there, one of c3 22.1 ps and one of a coarse element 21.4 ps, so the 15 fine units outweigh the 16 units of an element. At ss with 105 C the units of both fine stages weigh about 17 ps and the carries rise by 3.3 ps or more (table below), so the excess of the c0 to c2 stage grows as the line gets colder. That stage is the only loaded stage whose units all see one edge direction, because the coarse elements and c3 are split over two neighbouring stages (section 6), which most likely explains why it follows temperature differently.

At the crossed corner ff_rc_high (ff, 1.89 V, -20 C, resistors and capacitors high) the bench stopped on its settling check, because the fourth cke rise of the six-rise burst at code 127 lay 1.16 ps from the last one. The rises of that burst read 3325.49, 3319.33, 3319.33, 3319.37, 3319.92 and 3320.53 ps (schematic, kit stand-in, the bench's own deck). The line has settled after its first rise, and the last two rises move because the clock stops behind them. An edge at code 127 stays in the line for 2.7 periods there, and on a running clock the edges that follow it are in the line with it. The check compared a rise in the middle of the long burst with its last rise, which differ by that stop even in a settled line. The table also took the end codes from that middle rise, while every other code is taken at the last rise of a four-rise burst.

Fix. The unit capacitors of the c0 to c2 stage and of its dummy are trimmed from 1.5 to 1.45 um on both lines, and the coarse units and c3 are unchanged. The trim was chosen from short runs of codes 0, 1, 7, 8, 15, 16, 111 and 112 in the bench's four-rise bursts on the kit stand-in (schematic), whose ss_cold figures at 1.5 um repeat the full sweep within 0.01 ps. The smaller of the cke and cko steps is given in the table below, with the worse of the carries from code 15 to 16 and from 111 to 112.

| Corner | 7 to 8, 1.5 um (ps) | Carry, 1.5 um (ps) | 7 to 8, 1.45 um (ps) | Carry, 1.45 um (ps) |
|---|---|---|---|---|
| ss_cold | 7.38 | -5.05 | 17.03 | 4.57 |
| ss | 16.85 | 3.29 | 24.03 | 10.17 |
| tt | 6.85 | 5.39 | 12.68 | 11.03 |
| ff | 1.69 | 0.77 | 5.48 | 5.03 |
| ff_hot_low | 1.69 | 1.89 | 6.51 | 6.65 |
| ff_rc_high | not run | not run | 8.68 | 7.86 |

A side of 1.44 um gave carries of at least 6.44 ps at ss_cold, but it moves the step from code 7 to 8 at ss, already the largest step of that table at 1.45 um, closer to the 30 ps row.

Both end codes now run a four-rise burst like every other code, after the six-rise burst that sets the stops, and the table takes them from it. The settling check compares the last rise of the four-rise burst with the last rise of the six-rise burst. The clock then stops behind both in the same way, so only the cycles from rest differ, and the 1 ps limit is unchanged. The last rises are given in the table below (schematic, kit stand-in, bursts from rest on the old cell).

| Burst | ff_rc_high, code 127, cke (ps) | ff_rc_high, code 0, cko (ps) | ss_cold, code 127, cke (ps) | ss_cold, code 127, cko (ps) |
|---|---|---|---|---|
| four rises | 3320.53 | 1693.37 | 5488.77 | 5487.37 |
| six rises | 3320.53 | 1693.37 | 5488.78 | 5487.40 |
| eight rises | 3320.53 | 1693.37 | 5488.78 | 5487.41 |

Every code of the table is thus taken on a last rise, which lies up to 1.2 ps from a rise with the clock running on (code 127 at ff_rc_high, cke). The two extra bursts add about 5% to the simulated time of the kit-load run (an estimate from the burst lengths).

The deskew bench with both changes gives the figures in the table below (schematic, working tree on top of 122e722, whose deskew files are those of 4cefe71). The ss_cold column is the full sweep and the others are the bench as CI runs it. The CPU minutes are those of the signoff command with one ngspice thread at a load average of about 5.

| Figure | tt | ss | ff | ss_cold, full sweep | ff_rc_high |
|---|---|---|---|---|---|
| range_ps | 1575 | 2306 | 999.2 | 2731 | 1619 |
| step_ps | 12.88 | 24.27 | 8.694 | 23.8 | 14.24 |
| nonmonotonic_steps | 0 | 0 | 0 | 0 | 0 |
| smallest step (ps) | 11.03 | 10.17 | 5.03 | 4.57 | 7.81 |
| phase_mismatch_ps | 1.583 | 1.903 | 2.041 | 1.918 | 4.37 |
| settle_spread_ps | 0.0002 | 0.511 | 0.0002 | 0.0301 | 0.0009 |
| load_error_spread_ps | 0.153 | 0.0965 | 0.0841 | 0.149 | 0.0662 |
| model_table_error_ps | 1.4 | 2.86 | 1.84 | 1.29 | 1.89 |
| largest difference from the full sweep, cke and cko (ps) | not run | not run | not run | 1.03 and 1.08 | 1.61 and 1.36 |
| CPU minutes | 2.6 | 3.0 | 2.8 | 8.1 | 2.8 |

The bench of 122e722 took 2.7 CPU minutes at tt in the same conditions (range_ps 1581, step_ps 13.63). The full sweep at ff_rc_high (7.1 CPU minutes) has no falling step either and a smallest step of 7.81 ps, and there its phase_mismatch_ps is 2.913 against 4.37 for the composed table. The step of 24.27 ps at ss is the step from code 7 to 8, which the trim raised from 17 ps. The des2to8 bench, which runs the trimmed cell at codes 0 and 127, still meets every row at tt, ss and ff with no capture error (setup margins of 2566, 2592 and 2538 ps, same working tree). The lane and model benches were not run on the trimmed cell.

## 18. Block run measured during the coupling's start-up

Cause. The model's clock path run started its clock from an operating point with the pair held apart, ran 8.5 cycles and took the median of rck's delay and high time from the third input edge on. At that operating point the amplifier sits fully to one side, so each coupling capacitor of the converter holds the charge of that state. When the clock starts, each converter input begins away from its running average and returns to it through 15 kohm with a time constant of about 2.5 ns at ss. The run therefore measured the start-up. The ckrx bench takes its single edge on the 9th input rise, 10.3 ns after the start, and was closer to the end of it. The two decks agree edge by edge: on the 9th edge the block deck gave 0.57 ps of duty error at ss, against 0.6 ps from the ckrx bench.

The table below follows the receiver's delay and duty error over a 40 ns run of the block deck (schematic, the model bench's clock path deck of 122e722 run to 40 ns).

| Input edge | Delay at ss (ps) | Duty error at ss (ps) | Delay at tt (ps) | Duty error at tt (ps) |
|---|---|---|---|---|
| 3 | 237.1 | 79.2 | 195.4 | 43.8 |
| 5 | 258.4 | 27.4 | 210.6 | 12.4 |
| 8 | 270.4 | 3.4 | 216.5 | 1.4 |
| 9 | 271.9 | 0.6 | 217.0 | 0.4 |
| 17 | 274.4 | -4.0 | 217.6 | -0.6 |
| 32 | 274.4 | -4.1 | 217.6 | -0.6 |
| median of edges 3 to 8, as the model used | 261.3 | 21.5 | 212.2 | 9.4 |

The lane runs its forwarded clock without a break, and training and the eye are taken hundreds of nanoseconds after it starts, so the settled edges stand for the lane. Neither deck measured them, and at ss the ckrx bench's duty figure lay 4.6 ps from the settled value of the block deck. Once settled, the two decks agree although the block deck adds the pads and the bias cell (table below).

Starting the block deck from both pins at the common mode, with the first edge a half step, was tried as well. The amplifier's balanced outputs are not the average of its switching outputs, so at ss the third edge still came out 6.6 ps late and its high time 11.7 ps short against the settled edges (281.0 ps and -15.8 ps).

Fix. The clock path run now lets the clock run for 16 cycles (20 ns, eight time constants at ss), measures the next four edges, and fails if their delays spread by more than 1 ps. The ckrx bench takes every case on the 17th input rise. The clock path deck then costs about 10 CPU s a corner against 5 s before.

The settled figures of both decks are given in the table below (schematic, model bench block runs and ckrx bench of 967dda6, with the bias change of section 19).

| Figure | ss | tt | ff |
|---|---|---|---|
| block run delay, input edge 3 (ps) | 231.7 | 192.7 | 152.9 |
| block run delay, median of input edges 17 to 20 (ps) | 265.73 | 214.45 | 163.66 |
| block run delay spread over edges 17 to 20 (ps) | 0.04 | 0.004 | below 0.001 |
| block run duty error (ps) | -4.07 | -0.54 | 3.66 |
| ckrx bench delay_ps | 266.65 | 215.29 | 164.63 |
| ckrx bench duty_err_ps | -4.1 | -0.55 | 3.32 |

The model's timing margin with these figures is given in the model notes, section 9.

At ss with -20 C and 1.71 V the settled duty error is larger. The ckrx bench gives -13.09 ps on the 17th rise (crossed-corner run of 967dda6, schematic), where the 9th rise had given -5.19 ps (crossed corners, section 2.2), and a 50 ns run of the same deck gives -13.23 ps from the 25th rise on. That is within the row's 15 ps but leaves little margin, and the cause of the larger error in the cold corner has not been looked at.

## 19. Bias diode too narrow for ss at -20 C

Cause. At ss, -20 C and 1.71 V the receiver's PMOS bias diode (W 2 um, L 0.5 um) drops about 1.61 V, so it left the bias cell's ickrx output at 0.10 V, below the 0.15 V that the cell's self-cascode mirror needs to copy within 5%. The 1:1 PMOS copy into the NMOS diode ran short of headroom as well. The vrefdac bench loaded the output with a W 4 um, L 1 um diode of the same aspect ratio and showed 44.75 uA against the bias_ckrx row's 45 uA (crossed corners, section 4.2).

Fix. The diode and its 1:1 copy are W 8 um at the same length, which leaves the output at 0.37 V there. Both grow together, so the current that reaches the tails is unchanged in design. The vrefdac bench now loads the receiver's output with a copy of this diode and the tap DAC's output with a copy of the tap DAC's own diode (25 units of W 1 um, L 0.5 um) instead of the common W 4, L 1 diode.

Operating points of the bias cell and the receiver, with the clock inputs held at 1.2 V, are given in the table below (schematic, operating points of the cells of 122e722 and 967dda6 with the kit models of each corner).

| Corner | Diode | ickrx (V) | NMOS diode (uA) | First tail (uA) | Second tail (uA) |
|---|---|---|---|---|---|
| ss, -20 C, 1.71 V | W 2 | 0.102 | 42.6 | 154.3 | 161.3 |
| ss, -20 C, 1.71 V | W 8 | 0.367 | 46.4 | 167.1 | 174.9 |
| ss, 105 C, 1.71 V | W 2 | 0.187 | 43.5 | 153.6 | 163.3 |
| ss, 105 C, 1.71 V | W 8 | 0.529 | 47.1 | 164.0 | 175.4 |
| tt, 25 C, 1.8 V | W 2 | 0.236 | 45.9 | 168.8 | 177.0 |
| tt, 25 C, 1.8 V | W 8 | 0.532 | 47.6 | 174.7 | 183.2 |

The receiver's NMOS diode still takes 4 to 7% less than the bias cell delivers, because the PMOS copy's drain sits at the NMOS diode's 1.1 V, and the tails draw 3.5 to 3.9 times the diode's current instead of 4. Both come from the receiver's own mirror and tails, which were not changed. The larger tail currents shorten the receiver's settled delay by 8.6 ps at ss and 3.1 ps at tt, and move its duty error by less than 0.1 ps (block deck of section 18 before and after).

The bias figures of the vrefdac bench are given in the table below (schematic, 967dda6, the ss_cold figures from its crossed-corner run).

| Figure | tt | ss | ff | ss_cold |
|---|---|---|---|---|
| bias_ckrx_ua | 49.70 | 49.77 | 49.75 | 49.22 |
| bias_tap_ua | 50.07 | 50.11 | 50.15 | 49.64 |
