# Design failures of the TX clocking and serializer

Each figure in these notes comes from an ngspice simulation of the schematic (no layout is extracted yet) made while the cell was designed, on the block's own bench or the lane bench as named, at the corner named with it; a figure called an estimate comes from a calculation, not from a simulation of the circuit. The sign-off figures are those of the README's results table, with their run.

## 1. ck400 and ck200 inverted

The first output buffers of the /2 and /4 had three inverters, so ck400 and ck200 sat high through reset and the serializer loaded on the wrong ck200 edge. Each buffer now has two inverters.

## 2. Release held back after a short reset

The select synchroniser has no clear, because it must carry the select through reset. A reset of 2 ns left it unflushed, its first flush after the release looked like a stagger change, and the release came one word late. A reset must last at least three clk0 periods (3.75 ns), and the bench holds its first reset and the one at the select change that long.

## 3. Release launch too close to the clk90 edge

The release was first launched straight from a flop on clk0 falling, 215 ps after that edge. The path from clk0 to ck800 then took about 380 ps at tt, so with clk90 selected the synchroniser sampled only 140 ps after the launch. Two inverters of L 0.25 now delay the launch, which puts it near the middle between the clk90 and the next clk0 sampling edge (more than 400 ps from both at every corner in a short run).

## 4. ck800 duty error

The first clock path (input inverter, AOI22, then the output inverters) gave a high time of 605 ps at tt. Widening the input PMOS fixed clk0, but clk90 then came out 28 ps shorter than clk0. The idle phase, a quarter period away, shared charge with the AOI output through its stack and changed the strength of the pull-up, each on one edge of the active phase only. The gating is now two NAND2s with the enable next to the output, followed by a NAND2 whose pull-down is split into two stacks of opposite order, and both selections agree within 1 ps. Taking clk0 and clk90 straight from the pins makes every ck800 edge pass two pull-ups and two pull-downs. With five stages the error spread from 0 ps at tt to +16 ps at ss, and with four it stays within 3 ps at every corner.

## 5. Pad cell in the bench

With the kit pad cell on the driver output the transient stopped with a time step too small at the ESD diodes. The bench loads the mux and driver with the termination alone, because the pad loads only the driver and not the cells under test.

## 6. Two-strobe hold-off

A first version of the release control waited for two word clocks of unchanged select, clocked by ckw. It delayed the release after every reset by two words and made the reset sweep twice as long. One dirty flag on clk0 and one strobe now suffice, because the mux switches over within five periods and the next strobe is at least eight periods after the change.
