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
       and the reset swept over 1.25 ns (capture_errors), and the logic bench's
       fifo_code_walks case with random bit-clock phases and 63-code walks.
   * - DR-3
     - A 1 UI deskew range at ff cuts one of the clk0 and clk90 windows at a range end.
     - serious
     - 7-bit deskew for 1.1 ns at ff and 25 ps steps at ss. Windows that touch an end are
       never centred.
     - deskew bench at every corner (range_ps, step_ps, nonmonotonic_steps), and the
       logic bench's deskew_range_ends case, where windows touching code 0 or 127 are
       never centred.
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
       between corners. The model bench measures the clock receiver's delay, the deskew
       delay of every code, the slicer's sampling instant and the TX and RX framing at
       its own corner (stelpa/blocks.py), and the lane runs on the codes trained on that
       model.
   * - DR-5
     - A stagger change with running clocks leaves runt clocks and stale codes.
     - serious
     - Glitch-free clock select, dividers released again, VREF, DESKEW and SLIP
       invalidated and retrained.
     - txclk bench with the select switched at 50 ps and 900 ps (runt_min_ps), and the
       logic bench's stagger_change case, off to pair-wise to off.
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
     - The model's margin is twice the smaller distance from the trained instant
       to the estimated 1e-12 contour, with unit tests on known bathtubs off centre
       in both directions (tests/test_model.py).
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
       4-bit slip. The training logic compares every DQ with its generator at one
       common word delay of 8 words, and the logic bench's word_boundary case spreads
       the slips over 0 to 20 bits, across a word.
   * - SR-2
     - With one PRBS seed for every DQ, pair mates always switch together, so
       training centres on even-mode edges and the model never sees the 70 ps of
       mate jitter.
     - Every DQ's generator gets its own seed, mates and neighbours far apart in
       the sequence, and the margin is computed with independent data.
     - Every DQ's PRBS7 generator starts 30 bits further into the sequence than the
       one before it (rtl/stelpa_pkg.sv), so mates and neighbours sit at least 30 bits
       apart. The model's margin is a statistical eye over every bit pattern of every
       line, so it assumes independent data. In the transistor lane the victim runs
       PRBS7 and the two neighbours PRBS9 and PRBS11.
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
     - The logic bench's deskew_write_traffic case writes DESKEW of one DQ during
       traffic: the code is walked one code a word clock, only that DQ drops data
       valid, its slip is found again and the others stay error-free.
   * - SR-5
     - A TX divider release from the word clock's domain can land on either of
       two clk0 edges between corners, so ck200 has two phases 1.25 ns apart.
     - The release is launched inside stelpa_txclk from a fixed count of the free
       clk0 divider, midway between the clk0 and clk90 sampling edges.
     - Fixed. The txclk bench prints release_margin_ps for clk0 and clk90 at
       every corner and ck200_phase_spread_ps over releases swept across one
       800 MHz period.

3. Findings on the first lane
=============================

The first transistor lane was read as a design review of its cells, benches,
measurement code and results. Each finding below is entered with its fix and the
bench, row or run that covers it. RV-8, RV-9 and RV-16 sit in the slicer pair,
which was finished before it was drawn (section 4, RV-22, RV-23 and RV-33).

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1
     - At ss the pull-up gate fell 889 ps after the mux output, so in a 1010 run the
       pull-up never turned on and the driver worked as an open drain.
     - serious
     - The predriver gives an early and a late tap. Leg A is on while either tap is high
       and leg D only while both are, both pad edges cross their middle on leg B, and
       the pull-up is last on and first off.
     - driver bench at every corner on the project's channel (driver_pu_on,
       driver_edge_rise, driver_duty) and the lane's ss pad eye. On commit e6927b8
       the pull-up is on 371, 433 and 299 ps after the data edge at tt, ss and ff
       (schematic, driver notes, section 19). At ss with -20 C it takes 450.1 ps,
       listed with the crossed corners in signoff/pending.
   * - RV-2
     - Generic poly gave the termination 74.6 ohm at ss against 60.0 at tt.
     - moderate
     - stelpa_term in res_high_po (71.0 ohm at ss, 50.5 at ff).
     - channel bench (term_ohm at every corner) and vrefdac bench (termination row
       at tt).
   * - RV-3
     - The transistor pad eye lay far below the channel's linear bound.
     - serious
     - Driver repaired (RV-1, RV-13), and the lane run with ideal sources to separate
       the driver from the channel.
     - The lane script's --pads-only and --ideal-victim diagnostic runs, outside CI,
       recorded in the lane notes (sections 16 and 22: after the repair the ideal
       victim source opens 346.5 and 343.7 mV at tt and ss against 307.8 and
       162.5 mV on transistors), and the lane's pad eye at every corner. With the
       neighbours launched on the victim's real rise (lane notes, section 28) the
       driver of e6927b8 opens 198.2 mV and 0.422 UI at ss against the ideal
       source's 343.7 mV (driver notes, section 23, schematic), so the driver's
       spread over the corners still costs the ss eye; pad_eye_width at ss stands
       in signoff/pending with its three attempts.
   * - RV-4
     - The lag search spanned 0 to 143 bits, so a free-running PRBS7 stream locked with
       no error.
     - serious
     - The lag is searched only around the pipeline's known word delay, and own rows
       hold the lock and the word delay.
     - lane rows for the lock and the word delay at every corner, and unit tests with
       a free-running PRBS7 stream, a stuck output and rotated and shifted streams.
   * - RV-5
     - The lane's codes were read from the runs that judged them.
     - serious
     - The lane bench trains the real logic on the link model at its own corner and
       runs the transistor lane on the codes found.
     - bench lane (codes.json in its run folder). The codes file of fixed codes is
       gone.
   * - RV-6
     - The neighbours ended in ideal resistors, and the reference settled only after
       the first compared bits.
     - moderate
     - stelpa_pad and stelpa_term on the neighbours' far ends. The reference node starts
       at its code's level, and a row holds the reference over the compared words.
     - lane bench (reference_error_mv row).
   * - RV-7
     - VDD and VDDQ never moved apart, so the predriver's crossing from VDD to VDDQ was
       untested.
     - moderate
     - Crossed corners with the supplies split both ways. No level shifter was needed.
     - driver bench at VDD 1.71 V with VDDQ 1.89 V and the reverse (driver notes), and
       make crossed (doc/crossed_corners.md).
   * - RV-8
     - The DFE tap is mostly reset-phase IR drop and spreads from 60 to 129 mV.
     - serious
     - The tap is a second NMOS pair on the slicers' own clocked tail, so its current
       flows only during evaluation and the reset devices carry none of it. Its gates
       switch between the tap DAC's two ratio-metric levels.
     - dfe bench at every corner: dfe_tap at ss and the own rows dfe_tap_train and
       dfe_tap_train_high at training code 14 (RV-22).
   * - RV-9
     - A residual tap of about 35 mV at tap code 0.
     - serious
     - The tap pair hangs the same device on both integration nodes whatever the other
       slicer decided, and at code 0 its two gate levels are equal. Input pair W 8,
       L 0.3, mismatch run at tt and ss.
     - slicer bench: slicer_residual_tap at every corner, slicer_offset (30 samples at
       tt) and the own row slicer_offset_ss (30 samples at ss) (RV-23).
   * - RV-10
     - The lane took 35 to 50 CPU minutes a corner, which puts CI over 120 minutes on a
       two-core machine.
     - serious
     - KLU, kit buffers only where the logic meets a transistor block, bench sources
       without breakpoints, and shorter block benches (slicer, dfe, txclk, deskew,
       des2to8, vrefdac and the block runs).
     - The CPU minutes of each bench in the README (99.8 in all, sampled every
       second, in the clean-clone run of 083337b, whose CI took 1,449 s on 8
       cores). The lane bench still stands at 19 to 23 CPU minutes a corner
       against the 12 aimed at, listed in signoff/pending.
   * - RV-11
     - The driver bench measured into an ideal lossless line.
     - moderate
     - The driver bench drives the project's channel and prints the far-end edges and
       duty as results.
     - driver bench at every corner.
   * - RV-12
     - Vref steps of 0.4 squares of generic poly, whose model has no contact heads.
     - moderate
     - Every ladder element is one res_high_po stripe with its heads, 24 in parallel
       a step.
     - vrefdac bench (step_max_mv over all 128 codes, vref_monotonic).
   * - RV-13
     - Break-before-make in turn lengthened every 1 by a tap spacing.
     - serious
     - Both pad edges on one leg (leg B), the pull-up last on and first off.
     - driver bench duty row at every corner.
   * - RV-14
     - A 150 to 250 ps edge window against a 2.4 corner ratio of the first cut.
     - serious
     - The predriver's delay step is a node charged and discharged by mirrors of
       the 50 uA bias (new bias port on stelpa_mux2pdrv), so it moves x1.13 to
       x1.33 over the corners instead of with the kit MOS.
     - driver bench at every corner (edges 157.5 to 222.7 ps at tt, ss and ff on
       commit e6927b8, schematic, driver notes, section 19) and make crossed
       (driver notes, section 20). The duty misses where VDDQ is low and the
       crowbar at ff with 105 C and 1.71 V stand in signoff/pending. A design
       that met every driver row at the nine corners narrowed the ss lane's eye
       and was withdrawn (driver notes, section 22).
   * - RV-15
     - A single-edge linear source cannot agree with the transistor eye, and a
       percentage of a small or negative eye means nothing.
     - serious
     - The model takes the driver's rising and falling responses with the break
       interval, and the comparison is made only where the transistor eye is open.
     - lane.model_eye_error_pct at every corner, and the model's unit tests of the
       closed-eye case.
   * - RV-16
     - A tap injected only during evaluation loses most of its strength.
     - serious
     - The tap pair shares the input pair's tail and common mode, so its gm follows
       the input pair's and the input-referred tap is the DAC's level difference times
       the width ratio at every corner.
     - dfe bench at every corner: dfe_tap at ss at code 31 and dfe_loop_slack with the
       30 ps duty error against the loop (RV-33).
   * - RV-17
     - The energy budget left out the clock terminations' own share.
     - moderate
     - Budget restated in the plan.
     - lane energy_pj_per_bit at tt.
   * - RV-18
     - The model and lane benches repeat block simulations.
     - moderate
     - The model's block measurements are short runs of their own (stelpa/blocks.py),
       131, 124 and 137 CPU s at tt, ss and ff with the deskew table composed
       from six codes (lane bench on 94341d4, schematic).
     - The CPU minutes of the model and lane benches in the README.
   * - RV-19
     - The deskew range was judged on stand-in loads.
     - moderate
     - The code sweep runs on the kit stand-in (30 codes run, the others composed,
       every code in make deskew-sweep), and a second run with the lane's slicer and
       deserializer load at eight codes corrects it and bounds the error.
     - deskew bench at every corner (load_error_spread_ps row, at most 1 ps).
   * - RV-20
     - The deserializer row named deskew codes that its bench did not use.
     - moderate
     - The row's text says what the bench does: sources shifted by the deskew cell's
       measured delays at codes 0 and 127. Driving the deserializer through the cell
       cost 18 to 27 CPU minutes a corner more.
     - des2to8 bench at every corner (capture_errors).

4. Findings on the trained lane
===============================

The landing of the training logic, the link model and the corners was read as a
design review of its netlists, one driver run at ss, the lane and model benches'
data flow and comparison, the pending list, the generated files, a clean-clone CI
run and a fresh clone's main command. The findings below are entered with their
fix and the bench, row or run that covers them. RV-21, RV-31, RV-32 and RV-34 wait
for the driver's redesign, and RV-27 to RV-30 for the logic's flow and the
datasheet. Each of these stands in signoff/pending until its work lands.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-21
     - Pull-down legs switched on steps of 185 to 335 ps make staircase pad edges,
       the far end's 1s come out 144 ps long at ss, and the ss pad eye is 0.422 UI.
     - serious
     - Seven graded pull-down slices on equal tracked steps, the pull-up as one block,
       every predriver stage on VDDQ, a far-end duty row.
     - Waits for the driver's redesign. pad_eye_width and crossed_driver stand in
       signoff/pending.
   * - RV-22
     - The tap followed the reset devices and a fixed current, 134.8, 101.6 and
       64.5 mV at ss, tt and ff for one code.
     - serious
     - A tap pair on the slicers' own clocked tail, its gates switched between two
       levels of a ratio-metric R-2R tap DAC (VDDQ times code/192). Training writes
       code 14.
     - dfe bench at every corner: dfe_tap_train (72 to 98 mV, weaker slicer) and
       dfe_tap_train_high (at most 98 mV, stronger slicer) at code 14. On the
       schematic the weaker slicer gives 83.98, 82.03 and 84.47 mV at tt, ss and ff
       (slicer notes, section 16).
   * - RV-23
     - Half of the offset was systematic, and the input pair was W 6, L 0.15.
     - serious
     - The tap pair balances the integration nodes, the input pair is W 8, L 0.3, and
       the mismatch runs at tt and ss.
     - slicer bench: slicer_offset (30 samples at tt), slicer_offset_ss (30 samples
       at ss) and slicer_residual_tap at every corner. The worst offset is about
       33 mV against the 20 mV designed for, set by the regeneration NMOS (slicer
       notes, section 13). The model keeps +40 and -40 mV.
   * - RV-24
     - The reference was decoupled to VSS alone while the POD signal is referred to
       VDDQ.
     - moderate
     - The capacitance at the slicers and at the DAC's output is split 70% to VDDQ
       and 30% to VSS, the ladder's ratio at the trained reference.
     - vrefdac bench at every corner: vddq_step_move_mv, the reference's move 0.9 ns
       after a 50 mV VDDQ step, against vddq_step_move_dc_mv, the ladder's settled
       move, printed without a row.
   * - RV-25
     - The lane sampled 82 to 106 ps from its pad eye's centre, and no row compared
       the lane's timing with the model's.
     - serious
     - The lane and the model print the sampling instant (clock edge at the slicer
       plus the slicer's own sampling delay) against the pad eye's centre on the same
       bits. The model's deskew table is measured on a 2 ps step.
     - lane row lane_sample_offset_agreement, model less lane within 30 ps, at every
       corner (+22.0 ps at tt on the schematic, lane notes, section 30).
   * - RV-26
     - A rotation of a few bits passed every lane row, and a unit test asserted that
       a rotation of 10 passes.
     - serious
     - The rotation against the trained slip is its own figure.
     - lane row lane_word_rotation (0 bits) at every corner, and tests/test_lane.py,
       where streams rotated early and late give a non-zero rotation.
   * - RV-27
     - Training centres on one cut of the pass region.
     - moderate
     - A second Vref pass at the centred phase and a last phase pass.
     - Waits for the logic's centring work.
   * - RV-28
     - The logic bench runs on parameter sets that name no source.
     - moderate
     - Each set names its generator and a digest of the cells it measured.
     - Waits for the logic's centring work.
   * - RV-29
     - The README's results are typed between a generator's markers, and a plot is
       stale.
     - moderate
     - The block is written by its generator from the run's logs, or the markers go.
     - Waits for the datasheet's completion.
   * - RV-30
     - The strips' thickness was chosen to fit an estimate.
     - moderate
     - The datasheet states the assumption and prints the 35 um channel as a
       sensitivity.
     - Waits for the datasheet's completion.
   * - RV-31
     - Driver legs, termination and receiver gates lack current-density and CDM
       checks, and the driver pad reaches 2.30 V at ff.
     - moderate
     - Legs and termination to the kit's current-density rules, a secondary
       protection before the receiver gates, the pad's peak held to the devices'
       rating.
     - Waits for the driver's redesign.
   * - RV-32
     - Equal pull-down slices make a fall and a rise that are not the same ramp.
     - serious
     - Graded slices, released last-on first-off, on tracked steps.
     - Waits for the driver's redesign.
   * - RV-33
     - A replica biased from a fixed current still spreads the tap by x1.6.
     - serious
     - The tap pair shares the input pair's clocked tail and common mode, so no
       fixed current enters the tap.
     - dfe bench's window rows at every corner, as RV-22.
   * - RV-34
     - The timing budget started from a pad eye and a crosstalk picture that the
       design does not have.
     - serious
     - The budget starts from the channel's 1e-12 margin with ideal sources on a cut
       of five lines at ss, with no slack.
     - Waits for the driver's redesign; timing_margin stands in signoff/pending.
