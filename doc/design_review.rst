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
       The restart run and the logic test that walks the delay code are pending (``dr1_restart``).
   * - DR2
     - The pull-down search could not settle with one replica node.
     - high
     - Two nodes (zq, zq_int), vmid from two equal resistors, replica off in mission mode.
     - Not built yet: ``zq_replica``, ``bench_zq``, ``ambl:spec:zq_pull_up``,
       ``ambl:spec:zq_pull_down``.
   * - DR3
     - No absolute data-to-strobe timing, so the trained code could land tens of ps off the eye.
     - high
     - Block runs record the bench ck6g4 edge to the data crossing at the sampler input and the
       bench DQS edge to ck_e. The lane uses the same source phases and prints the eye centre
       against the sampling instant.
     - ``make lane CORNER=C`` prints eye_centre_ps and sample_instant_ps. The model's sampling
       instant against the lane's comes with the model (``python_model``).
   * - DR4
     - A dead link read as error-free: a stuck input seeds a self-seeding checker with zeros.
     - high
     - The lane compares received bits with the bits it sent, aligned once, counting only bits
       matched to a sent bit. Generator, checker and seq rules are in the architecture.
     - ``python3 -m pytest tests/test_lane.py`` (dead streams of all zeros and all ones give
       errors). Logic tests pending (``rtl_core``, ``bench_logic``).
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
     - Driver counts at every corner (``python3 benches/blocks/drv.py --corner C``). The zq bench
       with 8 seeds is pending (``bench_zq``).
   * - DR8
     - Crosstalk into an open far end budgeted 2.5 times too low.
     - high
     - Coupling from a stated cross-section by closed forms, never tuned; budgets take crosstalk
       from the ladder's aggressor pulses.
     - ``python3 benches/channel.py --corner tt`` prints the crosstalk a neighbour. The model's
       term is pending (``python_model``).
   * - DR9
     - The demux had half a strobe period to capture the decision.
     - high
     - Capture on the next same-polarity edge, 156 ps later; hold checked at ff and ff_hot.
     - Receive-chain bench at all five corners prints setup and hold slack.
   * - DR10
     - Delay step and range barely fitted together with 64 codes.
     - high
     - 128 codes of about 1.3 ps at tt.
     - The dly bench in sign-off at every corner (rows dly_step, dly_range, dly_monotonic). The
       four mismatch seeds a corner come with mismatch (``mismatch``).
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
       compares at the shift that seq found. Comes with the logic and the model.
     - The lane prints word_shift_bits today. Pending: ``review2_case1``.
   * - 2
     - A timing margin summed left plus right can pass with one side closed.
     - high
     - margin_ui is twice the smaller of the left and right margins at the trained code.
     - Comes with the model. Pending: ``review2_case2``.
