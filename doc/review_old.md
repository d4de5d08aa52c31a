# Review table

The project's own review table: one row for each finding of the design review of the plan
(DR1 to DR11), then one for each case of the second review of the plan (issue 4), with the test or
run that shows it fixed, or the issue still to come and why. A run is named by its command; a
figure quoted here names the run that made it. "Block run" means a helper's run of that block
bench while designing (run folders outside the repository); "CI run" means the sign-off run of
`make test` on a clean clone (build/signoff/ambl/report.json).

## Design review of the plan

| finding | status | shown by |
|---|---|---|
| DR1 two word-clock dividers that nothing lines up | built: one div8 of dffr (every state legal, asynchronous reset) on ck_e feeds rck to both demux8 (spice/parents/div8.sp, slice.sp); the delay line changes one load a code (dly_cell). Open: the lane run that restarts the divider mid-run, and the logic test that walks the delay code with the checker locked (the logic is the next issue) | `python3 benches/blocks/demux.py --corner ss` (and ff, ff_hot, tt): 0 of 96 word bits wrong after reset; the behavioural lane and its swaps at tt (doc/design-notes.md, swap log). The transistor lane, the restart run and the logic test are pending (ambl:spec:lane_tt, dr1_restart) |
| DR2 the pull-down search could not settle | not built yet: zq_replica, zq_cal and the zq bench come in the next issue; until then the lane sets the driver's counts from an impedance sweep (ambl/drvcodes.py) | pending: zq_replica, bench_zq, ambl:spec:zq_pull_up, ambl:spec:zq_pull_down |
| DR3 no absolute data-to-strobe timing | lane side built: benches/lane.py measures at each corner the bench ck6g4 edge to the data crossing at the sampler input (a short transmit run) and the strobe delay against the code (a short strobe run), then computes the delay and vref codes; it prints the eye centre against the sampling instant. Open: the model's sampling instant against the lane's (no model yet) | the block steps of the all-transistor lane at tt (run sw_alltr, doc/design-notes.md): driver counts 43/42, strobe range 178 ps, data crossing 2661.5 ps, delay code 102 with a predicted miss of 0.17 ps, vref code 32; the behavioural lane at tt: eye centre 142.2 ps against the sampling instant 143.5 ps. The transistor lane's figure and the model are pending (ambl:spec:lane_tt, python_model) |
| DR4 a dead link read as error-free | lane side fixed: the lane compares received bits with the bits it sent, aligned once by correlation, counting only bits matched to a sent bit (ambl/lanecheck.py); a dead stream gives errors. Open: the generator, checker, zq_cal and seq tests (logic, next issue) | `python3 -m pytest tests/test_lane.py` (dead streams of all zeros and all ones give errors). Pending: rtl_core, bench_logic |
| DR5 the boost delay had the wrong length and sign | built: boost_dly's y through the matched mux path at a fixed select, yb through one fixed inverter and s0 + 2 s1 non-inverting units; predrv holds every outer device off in steady state | `python3 benches/blocks/drv.py --corner tt` (ss, ff): boost windows 0.98/1.94/2.97/3.95 units at tt, sign right at every setting at tt, ss and ff; steady impedance at bst 31 against 0 within 0.007 % (ss), also `pytest tests/test_drv.py`. Short of it: at ss, setting 1, the pull-up window is 0.43 unit (doc/notes/drv.md) |
| DR6 return-loss allowance worked at nominal | driver side built: the driver and its route present 116 to 121 fF (high) and 96 to 98 fF (low) at the pad, under the 170 fF allowance; the zq bench's ac return loss comes with calibration | `python3 benches/blocks/drv.py --corner ss` (tt, ss_cold, ff): cpad_ff. Pending: ambl:spec:return_loss |
| DR7 calibration too coarse, offset cancellation ran off range | driver side built: 64 segments of about 2.1 kohm, 43/42 on at tt, 52/52 at ss, 35/34 at ff, one code at most 3.03 % (ff), at least 12 codes free at the top at every corner; vref = (0.25 + code/128) vdd with code 32 at vdd/2. The searches come with zq_cal | `python3 benches/blocks/drv.py --corner C` for the five corners; `python3 benches/blocks/vref.py --corner tt`: code 32 is 0.3500 V. Pending: bench_zq |
| DR8 crosstalk into an open far end under-budgeted | channel built: coupling from a stated stripline cross-section by Cohn's closed forms (Cm/C 0.130, k 0.132); the channel bench prints the crosstalk a neighbour at the open far end: 33.9 mV at tt, 30.9 mV at ss, about two thirds of the review's 50 mV. The model's crosstalk term comes with the model | `python3 benches/channel.py --corner tt` (and ss, ff). Pending: python_model |
| DR9 the demux had half a period to capture | built: demux8's first stage captures on the next same-polarity edge, 156 ps after the decision | `python3 benches/blocks/demux.py --corner ss` (and ff, ff_hot, tt): sampler-to-demux setup/hold slack 119.8/10.6 ps at ss, 133.9/5.3 ps at ff |
| DR10 delay step and range barely fitted | built: 128 codes, 32 cells of two inverters with 4 switched loads each, thermometer, one load a code | `python3 benches/blocks/dly.py --corner tt` (ss, ff): step 1.11 to 1.76 ps and range 177.5 ps at tt, step at most 2.82 ps at ss, range 107.5 ps at ff, monotonic at all three. Open: 4 mismatch seeds a corner and ss_cold, ff_hot (pending: ambl:spec:dly_step, dly_range, dly_monotonic) |
| DR11 energy accounting | built: vdd_tx and vdd_rx whole, vdd_dqs (dqs_rx, dly_line, spine) divided by 16; no replica in the lane | the lane prints energy_tx_pj_bit, energy_rx_pj_bit, energy_dqs_pj_bit and energy_pj_bit: behavioural lane at tt (`python3 benches/lane.py --corner tt --beh all`) 0.153, 0.023 and 0.057 (before the sixteenth), 0.18 in all; the transistor figure is pending (ambl:spec:energy) |

## Second review of the plan (issue 4)

| case | status | shown by, or where the rule stands |
|---|---|---|
| 1 nothing aligns the received word; every check hides the shift | still open (listed): the lane bench finds the alignment by correlation over all 16 bit offsets and prints it (word_shift_bits), so a shift is seen, not hidden; but it still counts a shifted stream as error-free, and nothing in the slice sets word alignment. The rule for the next issue: after training seq sends a known marker word and sets a 16-position bit shifter on rck until it matches; the lane bench then allows only whole-word latency | the lane bench prints word_shift_bits (benches/lane.py, ambl/lanecheck.py; `pytest tests/test_lane.py` checks a shifted stream). Pending: review2_case1 |
| 2 timing margin summed left plus right | not built yet (the model is the next issue). The rule for the model: margin_ui is twice the smaller of the left and right margins, measured from the strobe instant at the code training actually chose; the 0.25 UI limit stays | Pending: review2_case2, ambl:spec:timing_margin |
