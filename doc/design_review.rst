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
*low* where it affects cost or reporting only. A run is named by its command. "Pending" names the
row of ``signoff/pending`` that holds what is not yet built.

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
       return loss is pending (``ambl:spec:return_loss``).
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
       and 103 mV at ss; not run again since).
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
       135.0 / 113.3 fF at wlf = 1, 155.7 / 134.0 fF at wlf = 2.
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
       corners. ``tests/test_strobe.py::test_strb_buf_has_no_hysteresis_at_ss_cold``.
   * - R5
     - Blocks were loaded by capacitors at 3.5 times the real load.
     - medium
     - strb_buf drives two samplers, two demux8 and div8 in the strobe bench. The sampler drives
       a dff. The demux outputs drive a one-fin inverter as the checker's input.
     - ``python3 benches/blocks/dly.py --corner C``: dcd_ps 1.28 (tt), 1.43 (ss), 1.90
       (ss_cold), 1.05 (ff), 0.28 (ff_hot).
   * - R6
     - The receive chain never ran at ss_cold, and its hold at ff was measured at 150 mV.
     - high
     - The chain bench starts from initial conditions and drives dq with 330 mV of overdrive.
     - ``python3 benches/blocks/demux.py --corner C``: 0 errors in 96 bits at all five corners.
       Sampler-to-demux hold slack 14.9 ps at ff, 15.9 ps at ff_hot, 24.6 ps at ss.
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
       cover the vref code, delay code and energy sum with unequal values in both orders.
     - ``tests/test_rx.py::test_sampler_decides_plus_and_minus_20mv_at_tt``,
       ``tests/test_lane.py::test_vref_code_nearest_mid_level``,
       ``test_delay_code_wraps_at_the_strobe_period``,
       ``test_energy_total_counts_the_strobe_path_at_a_sixteenth``.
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
     - A CI budget table over every bench run. The dly scan steps at 1 ps on the strobe path and
       its load. The lane runs at the five corners only.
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
       and 160.6 / 136.8 fF at wlf = 2.

5 Review of the model and training
==================================

The rows below come from the review held on the landing of the link model, training and the lane
on trained codes.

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
       41 % at 0.8 vdd, so an edge after a long run launches slowly.
     - high
     - None within the unit cell. The middle device saturates whenever the pad is below its
       threshold, at any resistor share, and halving the excess takes about twenty times the
       fins. The widest middle pair inside 170 fF at wlf = 1 gained one point at ss, none at
       ss_cold, and made the lone bits narrower, so it was withdrawn (design notes, "Driver
       linearity and lone bits").
     - ``python3 benches/blocks/drv.py --corner C lin`` at all five corners and ``segsweep`` at
       ss (doc/notes/drv.md, section 2).
       ``tests/test_drv.py::test_segment_sweep_is_the_cell``.
   * - R12 (middle gates)
     - predrv added 3.4 ps (gp_mid) and 2.8 ps (gn_mid) to the gap between a lone one and a
       lone zero at ss.
     - medium
     - NAND2 and NOR2 of the middle and outer gates resized at the same input load, so predrv
       adds 0.5 and 0.3 ps. The gates stay 5.2 and 4.9 ps apart until boost_dly's own 4.7 ps
       at y is mended, so the 1 ps is not met yet.
     - ``python3 benches/blocks/drv.py --corner ss --n-pu 53 --n-pd 53 lone`` (doc/notes/drv.md,
       section 3). ``tests/test_drv.py::test_pulse_width_of_a_known_wave``. The boost window
       and sign at ss (``--n-pu 53 --n-pd 53 boost``).
