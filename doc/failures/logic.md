# Lane logic and measurement failures

Each figure in these notes comes from an Icarus run of the RTL or from the lane bench (schematic, no layout extracted) while the logic and its measurement were built. The sign-off figures are those of the README's results table, with their run.

## 1. Co-simulation input vector wider than 32 bits

The first stelpa_lane_logic took all 35 inputs in one vector. In ngspice's Icarus shim every bit above bit 31 of a port stayed at 0, because the shim keeps one 32-bit value for each port. A 35-bit test module showed it, with bits 33 and 34 never reaching the output.

The inputs are now split into lane_in[29:0] and slip_in[4:0]. Icarus keeps the declared port order, and cosim.py refuses a port wider than 32 bits.

## 2. Word compare locked onto a PRBS7 alias

The first compare_words took the lag with the fewest bit errors. PRBS7 repeats every 127 bits, so a lag 127 bits longer fits as well, and it sees fewer received words and therefore fewer errors. A test with three flipped bits reported one error at the aliased lag.

The compare now takes the shortest lag whose error rate is within the lock rate (10%) and counts every error from there on.

## 3. Common word delay too short for the receive path

The first training runs (Icarus, RTL, hand-placed eyes at a 4-bit line delay) searched every slip from 0 to 31 and found none on any DQ, so each DQ was masked at the slip step. The reference generators were started 5 words after the transmit generators, while the path from generator to checker at slip 0 measured 109 to 122 bits (gearboxes, deserializer queue and FIFO, with the bit-clock phases drawn at random). No slip of 0 to 31 bits can add to that and reach 80 bits.

The common word delay is now 8 words (128 bits), which puts the slips at 6 to 19 bits for that line and leaves room for longer lines on both sides.

## 4. First dwell word inside the FIFO reset transient

With the FIFO reset asserted in the first two of the 8 settling words, every DQ reported errors at every coarse code (Icarus, RTL, open eyes). The read side restarts about 7 words after the reset is asserted and the word history then holds repeated bytes for another word, so the first word of the 32-word dwell still carried the transient.

The 8 settling words now start after the two FIFO reset words. The transient ends one word before the dwell.

## 5. Step results taken one code early

On the link model (development set, tt) one DQ out of 16 was masked although it had found its slip (18) on the last code the search tried. The step's results were taken in the same clock in which the window trackers and the slip flags recorded that code, so the last code of every step was left out. A window closed by the last code, or a slip found on it, was lost.

The sequencer now takes the results in a separate state one clock after the last record.

## 6. PRBS generator slow in Icarus

Written as a chain of sixteen continuous assignments on one vector, each generator was woken once for every bit of the vector, and the 32 generators took half the simulation time of the 16-DQ logic. A procedural loop was slower still. The recurrence is now unrolled 6, 6 and 4 bits at a time, which halves the Icarus time of the logic with no change in its output.

## 7. A DESKEW write disturbed the other DQ

In the first DESKEW-write case (Icarus, RTL, hand-placed eyes, core words running) every DQ took about 4,900 bit errors in 64 words. While the slip search of the written DQ ran, the sequencer was busy and the transmit mux sent PRBS on all 16 DQ, so the other DQ carried no core words although their data valid stayed high. The written DQ also took 67 errors, because its data valid rose as soon as its slip was found, while the PRBS words of the search were still on their way back.

PRBS is now selected for each DQ on its own: every DQ during a training or a stagger change, and only the searched DQ during a slip search. Data valid rises only once the words that return at the common word delay were sent as core words.

## 8. Planted fault: window ending on the last code taken as complete

The fault window_last_code is a patch applied to a copy of the project. In stelpa_train_window it drops the test on the last code from closing_complete, so a passing run that ends on the last code is counted as a complete window and may be centred. Only a run that starts on the first code is still kept out. The logic bench catches it through the logic_bench row (logic.failures).

The case results below come from the logic bench on a copy of commit be4dbfa, with and without the patch (Icarus, RTL).

| Case | Without the fault | With the fault |
|---|---|---|
| closed_eye | passed | failed, mask 0x0200 against 0x1200 (DQ 12 not masked) |
| deskew_range_ends | passed | failed, DQ 1 centred at 103 against 25, DQ 12 not masked |
| fifo_code_walks | passed | failed, mask 0x0200 after both walks |
| stagger_change | passed | failed, mask and data valid (0xfdff against 0xedff) after both changes |
| other six cases | passed | passed |

logic.failures is 0 without the fault and 4 with it. logic.cases stays at 10 and logic.reset_unknown_outputs at 0. The bench costs 158 CPU s with the fault and 153 CPU s without it, simulators included. The faults check reruns the row alone on the patched copy, where it gave 4 cases (working tree on top of be4dbfa). Run alone (signoff run --only faults), the check also starts a clean reference run of the whole specification with one job. In the whole clean-clone run of ce94890 it started no such reference run, and it passed both faults in 92 s of wall time.

## 9. Training run from another tree

Cause. A model bench run from an exported copy of the tree was once seen to train the logic with the stelpa package of the working tree. The cocotb runner hands the calling process's Python path to the simulator, and the training added its own tree to that path only where the tree was missing, so a second tree already placed ahead of it on the path would win inside the simulator. The run that showed it was not kept, and the path of that run could not be rebuilt.

Fix. The training now moves its own tree and the logic bench's folder to the front of the path before it starts the simulator, and the training test inside the simulator fails at once when the stelpa package that it imported is not the one of the tree that started it. Unit tests check both. The training was run once from an exported copy of the working tree on top of 122e722 with the working tree on PYTHONPATH and as the current folder, on the tt parameters of make model-params. It imported and trained with the copy's package, and gave done 1 with the same Vref codes as a run from the working tree.
