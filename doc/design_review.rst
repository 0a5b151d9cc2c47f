==============================
Stelpa design review record
==============================

1. Findings on the plan
=======================

The plan was reviewed before design work by reviewers who had no part in it, and each
finding below was fixed in the plan. The table gives the failing case, its severity, the
fix and the run that covers it. A finding whose run waits for a part that is not built
yet says so, and that part stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A reset released on the word clock holds the /8 forever, and a free /8 releases the
       /2 and /4 on a corner-dependent clk0 or clk90 edge, so ck200 moves by 1.25 ns.
     - serious
     - The /8 has only an asynchronous clear from the power-on reset. The /2 and /4 are
       released from a fixed count of the free clk0 divider through a two-flop synchroniser
       on the selected clock.
     - txclk bench at every corner: reset release swept over one 800 MHz period with clk0
       and with clk90 selected (ck200_phase_spread_ps, release_margin_ps).
   * - DR-2
     - A bit's /4 starts on any deskewed edge after reset and training moves the bit clock
       by up to 1.9 ns, so the hand-off to a common clock has no bounded phase.
     - serious
     - A 4-entry FIFO for each DQ in the RX gearbox, written on the bit's divided clock,
       pointers reset two apart. Deskew codes walked one code per word clock.
     - des2to8 bench at every corner with the bit clock at the delays of codes 0 and 127
       and the reset swept over 1.25 ns (capture_errors). The code walk waits for the
       training logic.
   * - DR-3
     - A 1 UI deskew range at ff cuts one of the clk0 and clk90 windows at a range end.
     - serious
     - 7-bit deskew for 1.1 ns at ff and 25 ps steps at ss. Windows that touch an end are
       never centred.
     - deskew bench at every corner (range_ps, step_ps, nonmonotonic_steps). The window
       rule waits for the training logic.
   * - DR-4
     - Codes trained on a model that lacks the clock path's absolute delay and the framing
       swap even and odd and rotate every word.
     - serious
     - The model takes the ckrx delay, the deskew delay of every code and the framing from
       block benches. The lane prints its sample offset and word rotation.
     - ckrx and deskew benches' delay tables, and the lane's sample_offset_ps and
       word_rotation_bits at every corner. Lane runs on the schematic (250 ns, the lane
       bench run directly on commit f2392cb's codes) printed -20.7, -11.2 and +16.9 ps
       and rotations of 10, 7 and 11 bits at tt, ss and ff, so the framing does move
       between corners. The model side waits for the link model.
   * - DR-5
     - A stagger change with running clocks leaves runt clocks and stale codes.
     - serious
     - Glitch-free clock select, dividers released again, VREF, DESKEW and SLIP
       invalidated and retrained.
     - txclk bench with the select switched at 50 ps and 900 ps (runt_min_ps). The logic
       case waits for the training logic.
   * - DR-6
     - A 2.5 mV/ps far-end edge gives an 88 mV glitch of either polarity and closes the ss
       pad eye.
     - serious
     - Predriver slew control for a 150 to 250 ps pad edge, neighbours copying the
       driver's edge, budget recomputed.
     - channel bench (modal_spread_ps, glitch_mv, main_cursor_mv), driver bench
       (edge_rise_ps, edge_fall_ps) and the lane's eye height at ss.
   * - DR-7
     - The DFE loop left out the SR latch and the duty error and needed 665 ps of 595 ps.
     - serious
     - StrongARM 200 ps, latch 200 ps, tap 100 ps, duty 30 ps.
     - dfe bench at every corner with 30 ps of duty error against the loop
       (loop_slack_ps).
   * - DR-8
     - A total opening can pass while a trained point off centre fails on one side.
     - moderate
     - Margin as twice the smaller distance from the trained instant to the contour.
     - Waits for the link model and its margin unit test.
   * - DR-9
     - Offsets counted once, a 10.5 mV Vref step at ff, a 24% termination spread.
     - moderate
     - Offsets counted twice, 7-bit Vref, termination tolerance from the kit.
     - vrefdac bench (step_max_mv, term_ohm) at every corner.
   * - DR-10
     - Faults that rerun long rows cost too much CPU.
     - moderate
     - Model and lane are separate benches of one script, the layout fault aims at LVS.
     - The CI time recorded in the README. The faults are not built yet.

2. Cases from a second review
=============================

A second reading of the plan raised five cases. Each is entered below with the
run that shows it or the part that it waits for.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Status and run
   * - SR-1
     - A slip of 0 to 15 bits cannot line up DQ whose paths differ by more than a
       word, and PRBS7 repeats every 127 bits, so 8 words of extra delay pass for
       a slip of one bit. Two DQ can then return words of different cycles with no
       checker error.
     - Every DQ is compared at one common word delay, and SLIP is 5 bits (0 to 31)
       so that it spans two words.
     - The RX gearbox carries the 5-bit slip and the common word delay. A 16-DQ
       Icarus case with path delays of 0 to 8 bits and random bit-clock phases
       lines every DQ up at one word delay (tests/test_cosim.py), and fails with a
       4-bit slip. The training search over one common delay waits for the
       training logic.
   * - SR-2
     - With one PRBS seed for every DQ, pair mates always switch together, so
       training centres on even-mode edges and the model never sees the 70 ps of
       mate jitter.
     - Every DQ's generator gets its own seed, mates and neighbours far apart in
       the sequence, and the margin is computed with independent data.
     - Waits for the training logic and the link model. In the transistor lane
       the victim runs PRBS7 and the two neighbours PRBS9 and PRBS11, so the mate
       switches independently.
   * - SR-3
     - The common RX ck200 had no source and no defined phase against the word
       clock, so bytes could change at the word clock's edge after some resets.
     - RX ck200 is the /4 stage of the free clk0 divider that makes the word
       clock (stelpa_txclk port ckr200).
     - Fixed in stelpa_txclk, where ckr200 and ckw come from one synchronous
       counter on clk0 that only the power-on reset clears. The lane runs its RX
       gearbox on it. The txclk bench does not print the ckr200 phase yet, and
       timing the crossing in the flow waits for the flow.
   * - SR-4
     - A software write to DESKEW can drop the delay by more than a clock period
       on one edge, so the bit's /4 loses a count while SLIP stays marked valid.
     - Every DESKEW change, software writes included, is walked one code per word
       clock, and data valid drops and SLIP is found again after each write.
     - Waits for the training logic, where the rule is part of its description.
   * - SR-5
     - A TX divider release from the word clock's domain can land on either of
       two clk0 edges between corners, so ck200 has two phases 1.25 ns apart.
     - The release is launched inside stelpa_txclk from a fixed count of the free
       clk0 divider, midway between the clk0 and clk90 sampling edges.
     - Fixed. The txclk bench prints release_margin_ps for clk0 and clk90 at
       every corner and ck200_phase_spread_ps over releases swept across one
       800 MHz period.
