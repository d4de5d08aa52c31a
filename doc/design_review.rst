.. ---------------------------------------------------------------------------------------------
.. design_review.rst    Review findings, fixes and the runs that cover them
.. ---------------------------------------------------------------------------------------------

=============
Design review
=============

1 Review of the plan
====================

The plan was reviewed before any circuit existed. Each finding below gives the failing case, its
severity, the fix (or the reason for none) and the test or run that covers it. Severity is *high*
where the case fails a binding row, *medium* where it erodes a margin or a figure's truth, and
*low* where it affects cost or reporting only. A run is named by its command, and a figure by the
run that made it: "CI's run of commit X" where CI printed it, "by hand, recorded in commit X"
where a run by hand made it and commit X first wrote its figures into the project's files.
"Pending" names the row of ``signoff/pending`` that holds what is not yet built.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 30 29

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Two word-clock dividers that nothing lines up: in 7 of 8 start-ups the odd byte lands 2 to
       14 bits from the even byte.
     - high
     - One div8 of resettable flip-flops on ck_e feeds rck to both demuxes. Training moves the
       delay code one step at a time.
     - Receive-chain bench at all five corners (``python3 benches/blocks/demux.py --corner C``).
       The logic bench's delay_walk_relocks_every_code walks the delay code from 0 to 127 and
       back one step at a time with the checker locked again at every code, and
       restart_during_training checks that a new start walks the code back without a jump
       (``python3 benches/logic.py``). The lane run that restarts div8 mid-run is pending
       (``dr1_restart``).
   * - DR2
     - The pull-down search could not settle with one replica node.
     - high
     - Two nodes (zq, zq_int), vmid from two equal resistors, replica off in mission mode.
     - The zq bench at every corner and 8 mismatch seeds (``python3 benches/blocks/zq.py
       --corner C``; rows zq_pull_up and zq_pull_down). The lane holds the replica off and
       prints the energy by supply (``make lane CORNER=tt``). The logic bench's
       calibration_pull_down_open and calibration_rzq_open end at a stop and report it.
   * - DR3
     - No absolute data-to-strobe timing, so the trained code could land tens of ps off the eye.
     - high
     - Block runs record the bench ck6g4 edge to the data crossing at the sampler input and the
       bench DQS edge to ck_e and ck_o, and the model samples at those instants. The lane uses
       the same source phases and releases div8's reset at the strobe phase the model assumes.
     - The lane at every corner in CI prints the model's ck_e instant at the trained code
       (model_instant_ps) beside the transistor lane's (sample_instant_ps), their difference
       (instant_error_ps) and the mean delay step (instant_step_ps), and the correlation shift
       beside the model's (shift_model). CI's run of commit a8dc595: 0.04 to 0.78 ps at five
       trained codes (27 to 58) against mean steps of 0.83 to 2.30 ps, and the model's whole
       shift (latency and bits) equal to the lane's at every corner. ``tests/test_model.py`` checks the instants and the word
       plan at two codes a UI of delay apart, ``tests/test_sims.py`` the strobe run's reader.
   * - DR4
     - A dead link read as error-free: a stuck input seeds a self-seeding checker with zeros.
     - high
     - The lane compares received bits with the bits it sent, aligned once, counting only bits
       matched to a sent bit. Generator, checker and seq rules are in the architecture.
     - ``python3 -m pytest tests/test_lane.py`` (dead streams of all zeros and all ones give
       errors). The logic bench (``python3 benches/logic.py``): prbs_stuck_low_loses_lock,
       prbs_stuck_high_loses_lock, prbs_dead_link_never_locks and
       calibration_comparator_never_flips.
   * - DR5
     - The boost lasted 4 to 7 delays, and settings 2 and 4 had the wrong sign.
     - high
     - boost_dly gives a matched true output and builds its delay from non-inverting units plus
       one fixed inverter.
     - ``python3 benches/blocks/drv.py --corner ss`` (and ff): boost window and sign at each
       setting; ``python3 -m pytest tests/test_drv.py``.
   * - DR6
     - The return-loss allowance was worked at nominal; at ss 230 fF of pad leaves 170 fF for the
       driver.
     - high
     - The driver and its route get at most 170 fF in both output states at wlf = 2.
     - ``python3 benches/blocks/drv.py --corner ss`` prints the pad capacitance. The zq bench's
       return loss at ss and ss_cold (row return_loss) was met in CI's run of commit a8dc595,
       with 9.69 dB at ss and 9.60 dB at ss_cold (``python3 benches/blocks/zq.py --corner C``).
   * - DR7
     - Calibration too coarse, and swapped searches ran off the range.
     - high
     - 64 segments of about 2 kohm with 6-bit codes; offset nulled against vmid first; vref =
       (0.25 + code/128) vdd.
     - The zq bench with 8 mismatch seeds at every corner (``python3 benches/blocks/zq.py
       --corner C``) and the logic bench's calibration_succeeds (an offset and a hysteresis in
       the comparator model; codes within one step of the ideal ones).
   * - DR8
     - Crosstalk into an open far end budgeted 2.5 times too low.
     - high
     - Coupling from a stated cross-section by closed forms, never tuned; budgets take crosstalk
       from the ladder's aggressor pulses.
     - ``python3 benches/channel.py --corner tt`` prints the crosstalk a neighbour. The model
       takes both aggressors' crosstalk steps from its transmit run and prints their cost in
       the budgets (``make budget CORNER=ss``, run before the lone-bit correction of the model: 9.0 ps
       and 103 mV at ss, by hand, recorded in commit 1ab6335; not run again since).
   * - DR9
     - The demux had half a strobe period to capture the decision.
     - high
     - Capture on the next same-polarity edge, 156 ps later; hold checked at ff and ff_hot.
     - Receive-chain bench at all five corners prints setup and hold slack.
   * - DR10
     - Delay step and range barely fitted together with 64 codes.
     - high
     - 128 codes of about 1.3 ps at tt.
     - The dly bench in sign-off at every corner and 4 mismatch seeds (rows dly_step, dly_range,
       dly_monotonic; ``python3 benches/blocks/dly.py --corner C``).
   * - DR11
     - Energy accounting divided the slice's own strobe buffer by 16 and left the replica on.
     - medium
     - vdd_dqs holds only the shared strobe path and counts a sixteenth; the replica is off.
     - The lane prints energy by supply and the driver's share (row energy).

2 Second review of the plan
===========================

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 30 29

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Nothing aligns the received word, and a check that accepts any shift hides it.
     - high
     - After training, seq sends a marker word and sets a 16-position bit shifter on rck; the lane
       compares at the shift that seq found.
     - The logic bench's word_alignment_every_offset aligns from each of the 16 shifts and
       word_alignment_no_marker ends in its own error (``python3 benches/logic.py``). The lane
       compares at seq's shift found on the model (seq_shift_bits) and prints the correlation's
       shift beside it (word_shift_bits, shift_agrees): equal at every corner in CI (commit
       a8dc595), 0 errors in 272 bits compared;
       ``tests/test_lane.py::test_compare_at_the_logic_shift_searches_whole_words_only``.
   * - 2
     - A timing margin summed left plus right can pass with one side closed.
     - high
     - margin_ui is twice the smaller of the left and right margins at the trained code.
     - ``tests/test_model.py::test_margin_ui_is_twice_the_smaller_side_not_the_sum``; the model
       bench's margin_ui (row timing_margin) at every corner in CI.

3 Review of the first lane
==========================

The first landing was read as a designer would, with short block runs at one corner each. The
lane figures quoted in this section come from ``make lane CORNER=C``, recorded in the README's
table of results.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 30 29

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The lane cost 21 CPU s a bit and never ran to its end in CI.
     - high
     - Each group of identical enabled segments runs as one predrv and one drv_seg with mult on
       every element line (``ambl/drvgroups.py``). The demux flop went from 24 to 16 devices.
       The deck steps at 2 ps with the default solver and sends 17 words. The lane's own runs
       are block runs.
     - ``tests/test_collapse.py::test_collapsed_pad_matches_the_full_driver`` (pad within 1 mV
       over two words at tt). The lane prints cpu_s_bit and cpu_s.
   * - R2
     - No hand-written device had junction capacitance, so an off 19-fin nmos showed 0.214 fF on
       its drain.
     - high
     - Junction geometry a fin on every device, stated once in ``spice/junction.sp`` (27 nm by
       30 nm a fin). The driver segment was resized (R 1400 ohm, 21 and 14 fins) for 170 fF at
       wlf = 2.
     - ``tests/test_junction.py`` (0.0239 fF a drain fin against the kit's extracted inverters,
       and geometry on every device line). ``python3 benches/blocks/drv.py --corner ss``: pad
       135.0 / 113.3 fF at wlf = 1, 155.7 / 134.0 fF at wlf = 2 (by hand, recorded in commit
       35bbe2e).
   * - R3
     - Bench clocks, word bits and reset were ideal sources on slice ports, and clk800 and
       clk1600 reached ser2 unbuffered.
     - medium
     - Every bench source of a clock, word bit, reset, strobe or aggressor drives through 50 ohm
       with 15 ps edges. clk800 and clk1600 pass through clk_buf on vdd_tx. Static codes stay DC
       sources, as the benches state.
     - ``tests/test_lane.py::test_lane_deck_drives_every_bench_source_through_its_impedance``.
       The block decks as their scripts write them.
   * - R4
     - strb_buf's keepers made a latch, 126 mV of hysteresis at ss_cold and 115.5 mV at ff.
     - high
     - The keepers are removed. One-fin keepers still showed 35.5 mV.
     - ``python3 benches/blocks/dly.py --corner C`` prints hysteresis_mv, 0.0 at all five
       corners (by hand, recorded in commit 35bbe2e, before the ck_o trim).
       ``tests/test_strobe.py::test_strb_buf_has_no_hysteresis_at_ss_cold``.
   * - R5
     - Blocks were loaded by capacitors at 3.5 times the real load.
     - medium
     - strb_buf drives two samplers, two demux8 and div8 in the strobe bench. The sampler drives
       a dff. The demux outputs drive a one-fin inverter as the checker's input.
     - ``python3 benches/blocks/dly.py --corner C``: dcd_ps 1.28 (tt), 1.43 (ss), 1.90
       (ss_cold), 1.05 (ff), 0.28 (ff_hot), without mismatch, by hand, recorded in commit
       35bbe2e, before the ck_o trim.
   * - R6
     - The receive chain never ran at ss_cold, and its hold at ff was measured at 150 mV.
     - high
     - The chain bench starts from initial conditions and drives dq with 330 mV of overdrive.
     - ``python3 benches/blocks/demux.py --corner C``: 0 errors in 96 bits at all five corners.
       Sampler-to-demux hold slack 14.9 ps at ff, 15.9 ps at ff_hot, 24.6 ps at ss. Both by
       hand, recorded in commit 35bbe2e, before the ck_o trim.
   * - R7
     - Sign-off runs could overwrite or under-report each other, a truncated transient passed,
       four pending reasons were untrue, closed-form figures stood unlabelled, and strb_buf's
       input capacitance was stale.
     - medium
     - Every bench works in ``$SIGNOFF_DIR``. The lane checks every transient's last time point
       against its stop time. Pending reasons were rewritten. The channel bench prints closed
       forms as ``calc_*``. strobe_path takes the tap capacitance that the dly bench measures.
     - ``tests/test_lane.py::test_truncated_output_fails``,
       ``tests/test_rx.py::test_sampler_runs_never_share_a_folder``,
       ``tests/test_channel.py::test_closed_form_figures_are_named_as_calculated``,
       ``tests/test_strobe.py::test_tap_capacitance_default_is_the_measured_one``.
   * - R8
     - Tests could not catch a factor of two, and the lane's codes and energy sum had no test.
     - medium
     - The sampler test holds 22 to 34 ps (rising) and 24 to 36 ps (falling) at tt. Unit tests
       cover the vref level, the delay code's phase and the energy sum with unequal values. The
       lane now takes its vref and delay codes from training on the model, so the model's tests
       cover them.
     - ``tests/test_rx.py::test_sampler_decides_plus_and_minus_20mv_at_tt``,
       ``tests/test_model.py::test_vref_volts``,
       ``tests/test_model.py::test_clock_phase_follows_the_code_modulo_the_period``,
       ``tests/test_lane.py::test_energy_total_counts_the_strobe_path_at_a_sixteenth``.
   * - R9
     - With rx[2i] from the even demux every pair of the word was swapped.
     - high
     - div8 stays on ck_e and the word is taken in time order, rx[2i] = demux8_o q[i] and
       rx[2i+1] = demux8_e q[i].
     - ``python3 benches/blocks/demux.py --corner C`` word check at all five corners.
       ``tests/test_rx.py::test_word_is_taken_in_time_order``. The lane at every corner in CI.

4 Review of the changed plan
============================

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 30 29

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - With the word in time order the raw word starts on an odd line bit, so a lane that
       accepts only whole-word latency without seq's shifter compares a shifted copy.
     - high
     - The lane compares at the shift that seq found on the model and releases the reset half a
       strobe period after a ck_e edge, as the model's word plan assumes, printing the
       correlation shift as a cross-check.
     - As the second review's case 1.
   * - P2
     - CI budgeted only the lane, about 980 CPU minutes against 720.
     - high
     - A CI budget table over every bench run. The dly bench's calibration and scan runs take
       a largest step of 2 ps on the strobe path and its load (STEP_PS in
       ``benches/blocks/dly.py``). The lane runs at the five corners only.
     - ``doc/ci-budget.md``, from measured runs.
   * - P3
     - A met row could slip back to pending and SIGNOFF OPEN would keep CI green.
     - high
     - A row once met stays binding. Nothing met is listed in ``signoff/pending``, so a miss
       fails CI.
     - ``signoff run signoff/ambl.toml`` in CI.
   * - P4
     - The segment collapse alone cannot reach the cost budget.
     - medium
     - The leaner demux flop, the 2 ps step and fewer words close the rest. The zq replica's off
       legs collapse too when it is built.
     - The lane's cpu_s_bit at tt (README, table of results).
   * - P5
     - The return-loss allowance held only at the specified wire load.
     - high
     - The segment is sized for 170 fF at wlf = 2.
     - ``python3 benches/blocks/drv.py --corner ss`` and ``--corner ss_cold``: 155.7 / 134.0 fF
       and 160.6 / 136.8 fF at wlf = 2 (by hand, recorded in commit ec317a7).

5 Review of the model and training
==================================

The review held on the landing of the link model and training found the model optimistic and the
transmit chain slow to launch out of a settled level. Each finding below gives the failing case,
its severity, the fix and the test or run that covers it. R14 and Q1 to Q4 concern the receiver's
own trims, built with the second build of the trims; the sampler offset trim of Q5 is not built.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 30 29

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - At ss the segment's pull-up is 34 % over its vdd/2 value at 0.2 vdd and the pull-down
       41 % at 0.8 vdd, so an edge after a long run launches slowly. The transmit chain spread
       its edges at dq over 24.6 ps on PRBS7 against 7.6 ps behind an ideal 50 ohm source.
     - high
     - Not mended. The middle device saturates whenever the pad is below its threshold, at any
       resistor share. A sweep of one segment at ss over five points of resistor and middle fins
       (1 ohm with 8/5 fins, 1400 ohm with 21/14 as built, 1600 ohm with 26/17, 2000 ohm with
       56/38 and with 400/280), each near the same vdd/2 impedance, read +33.6 to +14.3 % at 0.2
       vdd and +44.1 to +20.7 % at 0.8 vdd, so halving the excess takes about twenty times the
       fins. One attempt was built: R 1600 ohm, middle 26/17 and outer 10/7 fins, the widest
       middle pair inside 170 fF at wlf = 1. It read +33.1 / +39.7 % at ss and +40.8 / +44.7 %
       at ss_cold, 181.8 fF at the pad at wlf = 2 (past P5's 170 fF), lone bits 0.5 to 0.9 ps
       narrower, and the model's margin at ss fell from 0.1815 to 0.1559 UI, so it was
       withdrawn (design notes, "Driver linearity and lone bits"). R10 stays unmet with one
       recorded attempt. Pending: ``r10_segment_linearity``. The spread at dq is taken down by
       R11 and R12 instead.
     - ``python3 benches/blocks/drv.py --corner C lin`` at all five corners and ``segsweep`` at
       ss (doc/notes/drv.md, section 2), by hand, recorded in commits ec317a7 (ss) and b86ca73
       (the other corners, the sweep and the attempt, ``--seg R,P,N segsweep`` and
       ``units lin cpad``). ``tests/test_drv.py::test_linearity_against_the_middle_value``.
       The transmit jitter bench, ``make tx CORNER=ss`` and ``make tx CORNER=ss_cold``: with the
       repairs of R11 and R12 the spread at dq reads 18.76 ps at ss and 18.58 ps at ss_cold
       against 7.61 and 7.66 ps for the ideal-source bound (doc/notes/tx.md), by hand, recorded
       in commit 51dd67f. ``tests/test_txjitter.py``.
   * - R11
     - At ss the clock to ser8's y took 23.5 to 25.0 ps after a run and 19.5 to 20.3 ps after a
       lone bit, so every lone bit's trailing edge left 4 to 5 ps early.
     - high
     - The clock devices of each ser_mux2 stack sit on the rails and the data devices next to m.
       Branch p fins 4 against 3 n and an output of 5 p against 4 n fins rebalance rise and fall.
     - ``python3 benches/blocks/ser.py --corner ss``: ser_tck_run_ps 45.74 and ser_tck_lone_ps
       45.76, rise and fall 0.16 ps apart, 0 errors in 64 bits (by hand, recorded in commit
       cb98e44). The same bench at the other four corners.
       ``tests/test_ser.py::test_history_delays_known_answer`` and its neighbours.
       ``make tx CORNER=ss`` with R11 and R12 mended: a lone one 63.08 ps and a lone zero
       60.78 ps wide at dq, against 53.58 and 60.47 ps before (by hand, recorded in commit
       51dd67f).
   * - R12
     - At ss a lone one at boost_dly's y was 5.3 ps narrower than a lone zero (75.42 against
       80.73 ps), y rose in 21.4 ps against a 14.1 ps fall, and predrv added 3.4 ps (gp_mid)
       and 2.8 ps (gn_mid) of its own at the middle gates.
     - medium
     - y's last stage takes 142 p and 114 n fins and yb's t3b stage 77 p and 51 n, the fin totals
       unchanged. predrv's NAND2 takes 5 p against 6 n fins and its NOR2 6 n against 8 p, the
       load on d unchanged. The boost window and sign stay right at every setting. The middle
       gates are left 1.79 and 1.41 ps apart, over the 1 ps asked: pending
       ``r12_middle_gates``.
     - ``python3 benches/blocks/boost.py --corner ss``: 0.38 ps between a lone one and a lone
       zero at y, 1.79 ps at gp_mid and 1.41 ps at gn_mid (by hand, recorded in commit
       51dd67f). ``python3 benches/blocks/drv.py --corner ss --n-pu 53 --n-pd 53 lone`` and
       ``boost`` (boost_sign_ok 1).
       ``tests/test_ser.py::test_lone_figures_both_orders``,
       ``tests/test_drv.py::test_pulse_width_of_a_known_wave``.
   * - R13
     - The model took its offset sigma from 16 draws of one seed (10.4 to 10.9 mV), below the
       14.1 mV of the input pair alone, and its hysteresis from runs behind ideal sources.
     - high
     - 32 draws, 16 instances under each of seeds 3101 and 3102, the same at every corner, each
       behind the line's 50 ohm and the far-end pad on inp and vref_dac's output impedance at
       the corner on inn, with the trips read in inp - vref at the edge. offset_draws and
       hysteresis_draws are printed beside the figures: 12.86 mV and 8.57 mV at tt, 13.04 mV
       and 6.99 mV at ss (``python3 -m ambl.samplerfig --corner C``, by hand, recorded in
       commit 5160fc4).
     - ``tests/test_samplerfig.py::test_input_pair_spread_of_the_draws_is_that_of_10_mv_a_device``
       and ``test_draws_come_from_named_seeds_sixteen_a_deck``;
       ``python3 -m ambl.samplerfig --corner C`` at tt and ss (doc/notes/samplerfig.md).
   * - R15
     - Training saw no sampler offset, while the margin charged 3 sigma of the whole offset
       around the codes found. The shared vref absorbs the mean of the two samplers' offsets.
     - medium
     - The band's offset term is 3 sigma / sqrt(2), the residual (o_e - o_o) / 2 of each
       sampler. A model saved with a drawn pair of offsets moves each sampler's threshold in
       training and in the margin, and the pair then replaces the band's offset term.
     - ``tests/test_offsets.py::test_common_offset_moves_vref_and_keeps_the_margin`` (+20/+20
       mV move vref by 4 codes, margin within 0.035 UI of the offset-free one),
       ``test_opposite_offsets_cost_the_slope_times_the_offset`` (+20/-20 mV cost 20 ps, 0.256
       UI, at 0.5 ps/mV an edge), ``tests/test_model.py::test_voltage_band_adds_its_terms``.
   * - R16
     - The aggressors sat at the lane's phase only, and their crosstalk record ended 290 ps after
       the step while it still moved 3.4 mV a UI.
     - high
     - margin_ui is taken at the worst of 32 aggressor phases over one UI, both aggressors moved
       together. Each crosstalk record runs 700 ps and the transmit run stops if its last UI moves
       0.2 mV or more. The model bench prints the worst phase and the margin at the lane's phase.
     - ``tests/test_model.py::test_phase_sweep_finds_crosstalk_that_reaches_the_edge_at_another_phase``,
       ``tests/test_sims.py::test_read_transmit_refuses_crosstalk_still_moving_at_its_end``.
       ``python3 benches/lane.py --corner ss --stop-before-deck``: margin_ui 0.1529 at 70.80 ps,
       0.2250 at the lane's 24.18 ps, records moving 0.044 and 0.056 mV in their last UI (by
       hand, recorded in commit ecd0870).
   * - R17
     - The crossed-corner sweep judged the specification's limits with its own script, parser and
       second corner file, and its records disagreed (37 runs in the README, 36 in the notes, no
       commit named).
     - medium
     - The script, its corner file and its tests are removed, and corners are read from the
       limits file alone. ``make crossed`` runs the channel, sampler, dly and zq benches at five
       crossings through ``signoff sim`` with ``--corner`` and ``--at`` and keeps what signoff
       prints, with the commit of each run. The zq bench took vdd and rfac from the corner's
       name and now reads them from the header, so that ``--at`` reaches it.
     - ``make crossed``. doc/notes/crossed.md gives every run of the four benches at the five
       crossings with its command, commit and signoff's verdict lines, and
       doc/notes/crossed-BENCH.txt keeps what signoff printed. ``tests/test_corners.py`` checks
       that the corners are the limits file's and that an unknown name fails.
   * - R18
     - The printed margin_ui came from ambl.budgets, while the tests checked a second copy of the
       arithmetic in ambl.model.
     - medium
     - One function, ``ambl.model.margin_ui``, over the sides of ``ambl.model.sides_ps``, gives
       the printed figure, the model's own margin and the budget tables. The eye's edges are
       interpolated between the points of the 0.5 ps grid.
     - ``tests/test_model.py::test_printed_margin_is_twice_the_smaller_side`` through
       ``ambl.budgets.tables`` on a hand-solved eye, left side smaller and right side smaller,
       to 0.002 UI.
   * - R19
     - The review table named two lane tests that were deleted, a return-loss pending row that
       does not exist (the row is met) and a 1 ps scan step where the dly bench uses 2 ps. The
       README called every figure a schematic figure above a table of model figures, and its
       lane table named no run.
     - medium
     - DR6, R8 and P2 are corrected. The README and the area notes say of each table whether
       its figures come from the schematic, the link model or the RTL, and which run made them.
     - ``tests/test_review_table.py`` parses this table and fails when a test, file, script,
       make target or pending row that it names is missing, or when it names no test at all.
   * - R20
     - spice/gen/ser2.sp was committed and judged, and nothing in ``make test`` rebuilt it from
       rtl/ser2.sv.
     - medium
     - ``make test`` builds ser2 into build/ser2/ser2.sp (``make ser2-build``) before the
       sign-off run, and a [[rebuilt]] entry of signoff/ambl.toml compares the committed
       netlist with it. Two builds gave the committed file byte for byte, so the generator
       needed no change. ``make ser2`` still regenerates the committed file.
     - ``signoff run signoff/ambl.toml --only rebuilt -v`` after ``make ser2-build`` printed
       "PASS rebuilt 1 of 1 items passed" at commit 89ea7c1. On a scratch copy of that commit
       (``git archive``) with one wire load of the committed netlist changed from 0.15 fF to 0.25 fF it printed
       "FAIL rebuilt ... spice/gen/ser2.sp: differs from build/ser2/ser2.sp", and with the built
       file missing "ERROR rebuilt ... there is no file build/ser2/ser2.sp".
   * - R21
     - The lane's eye height at the sampling instant had no test, and model_agreement cannot
       expose an error in the instant, which the model adds in the same way.
     - medium
     - The read is one function, ambl.eye.sampler_eye, which folds the eye over the sent bits
       and reads it at each clock's rising crossings plus the sampler's instant. The lane also
       prints the height weighted over the sampler's window (eye_height_weighted_mv, the
       quantiles of W that the model takes) beside the row's figure, which is unchanged.
     - ``tests/test_lane.py::test_eye_at_each_sampling_instant_solved_by_hand`` (a wrong sign,
       twice or half the instant and falling crossings each fail it),
       ``test_weighted_height_over_a_window_across_the_edge_solved_by_hand``,
       ``test_weighted_window_past_the_ui_stays_with_its_bit`` and
       ``test_eye_read_with_missing_or_garbled_input_fails``. The lane at ss reads 268.9 mV at
       the sampling instant, 265.3 mV weighted over the window and 195.0 mV at the crossing,
       with 0 errors in 272 bits and the model's eye 4.6 % off (``python3 benches/lane.py
       --corner ss --jobs 1``; 268.9 and 195.0 mV read from the lane data of CI's run of commit
       a8dc595, 265.3 mV by hand, recorded in commit b7456a6).
   * - Q5
     - The timing budget's target missed ss_cold by its own figures, and halving R10's excess by
       width alone needs about 80 fF more at the pad, past the return-loss row.
     - medium
     - The budget is kept at ss and ss_cold alike. R10's target became what the return-loss row
       at wlf = 1 allows, and the widest segment inside it was tried and withdrawn. The sampler
       offset trim is planned work (pending ``sampler_offset_trim``).
     - The model's budget at ss and ss_cold before and after each transmit repair, recorded as
       attempts (``python3 -m ambl.budgets --corner ss`` and ``--corner ss_cold``; design notes,
       "The transmit repairs together leave the margin to the trained instant" and "Driver
       linearity and lone bits"). ``python3 benches/blocks/drv.py --corner C lin cpad``.
   * - R14
     - ck_o sat 1.68 to 16.68 ps off its half period at ss over the dly bench's four seeds, while
       the model took both phases from a run without mismatch.
     - high
     - strb_buf delays ck_o's rising edge by a six-bit trim at its output stage (pmos switched
       loads on the output pmos's gate, code 32 nominal, a matching fixed load on ck_e). The dly
       bench prints, at every corner and seed, the skew before the trim and the skew left at the
       best code. The model takes the trim's table at every corner, and its second training
       carries the worst seed's skew (pending ``model_second_training``).
     - ``python3 benches/blocks/dly.py --corner C`` at the five corners (doc/notes/strobe.md, "The
       ck_o trim"), by hand, four runs at a time on a shared machine, recorded in commit
       d862b59. ``tests/test_strobe.py::test_every_trim_bit_weighs_its_binary_share_and_ck_e_is_loaded_as_at_32``,
       ``test_trim_figures_take_the_worst_delay_code_and_the_nearest_trim_code``,
       ``tests/test_trims.py::test_cko_trim_and_skew_move_ck_o_alone``.
   * - Q1
     - One checker passed a delay code only where the whole word was clean, so the window was the
       overlap of both samplers' windows and ck_e could not be centred on its own bits.
     - high
     - One PRBS7 checker a sampler, each seeded from and predicting its own 8 bits a word. The
       delay sweeps judge ck_e's, the trim searches ck_o's, the vref sweeps both. The delay
       window is taken at the middle half of the eye's height (the guard), searched inward from
       the coarse window's ends.
     - The logic bench, ``python3 benches/logic.py``: 36 of 36 cases in CI's run of commit
       3dc577b, among them
       ``ck_o_late_delay_on_ck_e_centre`` (ck_o 20 ps off, the delay code on ck_e's centre within
       one code), ``guard_centres_an_asymmetric_eye`` and ``guard_closes_the_window``.
       ``tests/test_train.py``.
   * - Q2
     - A trim swept for the centre of ck_o's passing run is cut short by its own range.
     - high
     - The trim is set from the window's edges: at ck_e's first guarded code it steps to where
       ck_o's bits begin to pass, at the last to where they stop, and goes midway. A search that
       reaches either end of the range stops training with CKO_RANGE. Under dly seed 2102's skew
       and the drawn offset pair the search still reaches the range's end at ss and ss_cold
       (design notes, "The second training stops on the trim's range").
     - The logic bench's ``cko_trim_known_skews``, ``cko_trim_past_its_range``,
       ``opposite_offsets_on_a_narrow_eye`` and the restarts during each edge search.
       ``python3 benches/lane.py --corner ss --stop-before-deck --second-training``.
   * - Q3
     - Training the model with a seed's skew would hand the lane a trim for a skew its transistors
       do not have.
     - high
     - The model trains as the lane runs (no mismatch), and the lane takes those codes. The second
       training, with the worst seed's skew of either sign from the model's own strobe run under
       that seed's draws and the corner's largest and smallest offset draw, runs on request and
       does not yet give the printed margin (pending ``model_second_training``).
     - ``tests/test_train_twice.py::test_the_first_training_runs_as_the_lane_without_mismatch``,
       ``test_the_second_training_moves_the_ck_o_trim_by_the_skew_over_the_step``,
       ``test_the_margin_counts_the_worse_sign_and_lines_name_both``.
       ``tests/test_lane.py::test_lane_deck_ties_the_trim_to_the_trained_code``.
   * - Q4
     - Under the trim the model's fault became a crash, which counts as no catch.
     - medium
     - A training that stops on a window or range error returns its codes and error name, and the
       model bench prints the margin there with train_error and exits 0. A time-out or a garbled
       result still fails the run.
     - ``tests/test_train_twice.py::test_a_ck_o_fifty_ps_late_ends_with_a_margin_and_the_error_name``,
       ``tests/test_train.py::test_garbled_results_file_fails``. The fault stays pending while its
       row fails without it (pending ``ambl:faults:strb_buf_ck_o_stage``). With the patch on the
       trimmed strb_buf the model bench prints -1.0 UI at ff and ff_hot and stops before training,
       in ck_o's trim table, at tt, ss and ss_cold (CI, commit 3dc577b; design notes, "The
       patched model bench stops in the trim table").

6 Review of the receiver trims
==============================

The review held on the landing of ck_o's trim and the model's two trainings found a strobe that
stops under mismatch, a receive chain that no longer ran and a printed margin that left terms
out. The margin's findings are mended in this tree. The trim stage and the receive chain were
built and run at ss and ss_cold but are not in this tree yet, so their findings stay open under
the pending rows named.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 30 29

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - At ss under dly seed 2102 ck_o's low level stays at 0.24 to 0.26 V and the odd sampler
       starts each decision unreset.
     - high
     - A trim stage of its own ahead of the output taper moving both edges, ck_e through an
       identical stage at code 32, the output stage driven from one gate. Built, not in this
       tree (pending ``strb_buf_trim_stage``).
     - Design notes, "ck_o trim, attempt 3, and the receive chain on the strobe path": both
       clocks within 0.012 V of both rails at codes 0, 32 and 63 under every seed at ss and
       ss_cold. Pending ``dly_clock_levels``.
   * - R23
     - At wlf = 2 the strobe stops at the nominal code, and a 20 mV drop on vdd_rx moves ck_o by
       2.5 to 3.6 ps.
     - high
     - As R22, every trimmed node settling within a quarter period at wlf = 2. The dly bench at
       wlf = 2 at ss stopped at the spine tap, cause not found (pending ``strb_buf_trim_stage``),
       and make wireload found the same stop on this tree's strb_buf (pending
       ``wireload_strobe``).
     - Design notes, "ck_o trim, attempt 3, and the receive chain on the strobe path" and "The
       strobe at doubled wire load".
   * - R24
     - No bench runs the samplers and demuxes on the clocks of the trimmed strb_buf.
     - high
     - The receive chain on the strobe path at three trim codes, the nominal netlist and two
       seeds. Built, not in this tree: it found R22's stopped ck_o at ss and a hold race of the
       odd demux's load at trim code 0 at ss and ss_cold (pending ``rxchain``).
     - Design notes, "ck_o trim, attempt 3, and the receive chain on the strobe path".
   * - R25
     - The offset is trimmed inside the StrongARM, where three attempts failed.
     - high
     - A vref a sampler, planned after the rest of the specification is built (pending
       ``sampler_offset_trim``).
     - Pending ``sampler_offset_trim``.
   * - R26
     - The model's fault stops in the trim table at three corners, which counts as no catch.
     - medium
     - The fault stays pending with what its patched bench did, to be rebuilt as a slip that
       keeps every clock crossing (pending ``ambl:faults:strb_buf_ck_o_stage``).
     - Pending ``ambl:faults:strb_buf_ck_o_stage``.
   * - R27
     - The printed margin carries no strobe skew.
     - high
     - A budget row of one step of the worst seed's trim table at the worse sign, the table from
       the model bench's own strobe run under that seed's draws.
     - ``tests/test_model.py::test_the_step_left_after_the_trim_counts_at_the_sign_that_costs_ck_o_most``,
       ``tests/test_trims.py::test_the_seed_step_is_taken_either_side_of_the_code_that_seed_trains_to``,
       ``tests/test_train_twice.py::test_the_seed_step_on_ck_o_is_one_table_step_at_the_trained_code``.
   * - R28
     - The trim's reach is the worst of four seeds, about 1.8 sigma.
     - high
     - Sigma of the skew from 16 seeds in a short strobe-path run, the reach sized for 3 sigma,
       the fraction past the reach printed. Built with the trim stage, not in this tree (pending
       ``dly_clock_levels``). The model bench prints the worst seed's reach against its skew and
       half the windows' difference.
     - ``tests/test_trims.py::test_the_reach_needed_is_the_seed_skew_and_the_half_difference``.
   * - R29
     - The offset sigma is the lower of two measured figures.
     - high
     - 64 draws behind the lane's source at the lane's corner. They disagree with the sampler
       bench at tt (pending ``offset_sigma_agreement``).
     - ``tests/test_samplerfig.py::test_the_sampler_bench_and_the_model_draws_agree_at_tt``, a
       listed miss.
   * - R30
     - Noise and random jitter are each taken at their own tail.
     - low
     - One Q on the root sum of squares of jitter and of noise over the eye's slope at each edge.
     - ``tests/test_model.py::test_edge_sigma_adds_noise_through_the_slope_in_quadrature``,
       ``test_noise_on_a_shallow_edge_widens_the_random_term_by_hand``.
   * - R31
     - The margin's tests cannot see ck_o.
     - high
     - Hand-solved cases with ck_o alone skewed and with a known offset and hysteresis; eleven
       mutations on a copy each failed them.
     - ``tests/test_model.py::test_ck_o_alone_skewed_moves_its_own_margins_by_exactly_the_skew``,
       ``test_a_known_offset_pair_and_hysteresis_narrow_each_eye_by_hand``. Design notes, "The
       timing margin as it stands".
   * - R32
     - The review table's own test cannot fail on most names.
     - medium
     - Every cited name checked where it lives, with one wrong name of each kind on a copy.
     - ``tests/test_review_table.py::test_a_wrong_name_is_reported``,
       ``test_every_cited_name_lives_where_the_table_says``.
   * - R33
     - CI's budget is one figure from a busy machine, with no room for the flow.
     - medium
     - The wire-load work: CI within 75 minutes on a quiet machine. pytest runs in eight
       processes, tests that share a module fixture on one worker, the logic bench's cases in two
       processes, ck_o's trim tables first in the block runs, and the model bench at the
       specified wire load only. CI of commit ddc7824 took 41.3 minutes and about 260 CPU
       minutes on a quiet machine; the lane deck's cost was measured part by part and not cut.
     - doc/ci-budget.md, sections 1 and 2; design notes, "The lane deck's cost by part";
       ``tests/test_logic.py::test_every_case_runs_once_in_at_most_two_processes``.
   * - R34
     - Records claim more than was done.
     - medium
     - A run named for every figure, run folders under the system's temporary folder, R10's row
       as what was tried.
     - ``tests/test_review_table.py::test_table_is_read_whole``. README.md, doc/ci-budget.md.
   * - R35
     - Training and the margin see different aggressors.
     - high
     - A second training at the worst phase the sweep finds, and the margin read there.
     - ``tests/test_train_twice.py::test_the_training_at_the_worst_phase_moves_the_instant_by_its_codes``,
       ``tests/test_trims.py::test_training_link_puts_the_aggressors_at_the_saved_phase``.
   * - R36
     - The return loss names no pad bias, and nothing says that trained codes hold only at the
       temperature of training.
     - medium
     - Both stated where a user reads them.
     - README.md, sections 2 and 3; doc/notes/zq.md, section 2. Pending
       ``return_loss_mid_swing``.
   * - S1
     - The receive chain and the skew seeds as first written do not fit CI.
     - medium
     - One transient a netlist stepping three codes, the 16-seed skew a short run in the dly
       bench. Both measured on their branches (pending ``rxchain``).
     - Design notes, "ck_o trim, attempt 3, and the receive chain on the strobe path".
   * - S2
     - The budget table did not add up, and the release came before the mend.
     - medium
     - The budget is printed by one function of the model.
     - ``python3 -m ambl.budgets --corner ss``.
   * - S3
     - The trim is searched at one reference, so a reach sized on the skew alone is short.
     - high
     - The reach covers 3 sigma of the skew and half the windows' difference at the extreme
       offset pair.
     - ``tests/test_trims.py::test_the_window_half_difference_of_an_offset_pair_by_hand``.
   * - S4
     - A model fault aimed at train_time cannot come from strb_buf.
     - medium
     - As R26.
     - Pending ``ambl:faults:strb_buf_ck_o_stage``.
   * - S5
     - A pooled offset sigma mixes corners.
     - medium
     - Draws at the lane's own corner, the sampler bench's tt seeds a test of agreement.
     - ``tests/test_samplerfig.py::test_the_sampler_bench_and_the_model_draws_agree_at_tt``.
