# Lane logic and measurement failures

Each figure in these notes comes from an Icarus run of the RTL or from the lane bench (schematic, no layout extracted) while the logic and its measurement were built. The sign-off figures are those of the README's results table, with their run.

## 1. Co-simulation input vector wider than 32 bits

The first stelpa_lane_logic took all 35 inputs in one vector. In ngspice's Icarus shim every bit above bit 31 of a port stayed at 0, because the shim keeps one 32-bit value for each port. A 35-bit test module showed it, with bits 33 and 34 never reaching the output.

The inputs are now split into lane_in[29:0] and slip_in[4:0]. Icarus keeps the declared port order, and cosim.py refuses a port wider than 32 bits.

## 2. Word compare locked onto a PRBS7 alias

The first compare_words took the lag with the fewest bit errors. PRBS7 repeats every 127 bits, so a lag 127 bits longer fits as well, and it sees fewer received words and therefore fewer errors. A test with three flipped bits reported one error at the aliased lag.

The compare now takes the shortest lag whose error rate is within the lock rate (10%) and counts every error from there on.
