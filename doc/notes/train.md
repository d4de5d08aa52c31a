# Training on a link: design notes

Code: ambl/train.py (the cocotb side, run() and the command line) and ambl/train_cocotb.py (the
one cocotb test that it runs). Plot: benches/plot_train.py. Tests: tests/test_train.py. The logic
is the real rtl/ (zq_cal, eye_train, seq and the rest of ambl_core) in Icarus, and the slice
around it is a link object, so the same run serves the link model at a corner and the simple
behavioural links of the tests.

## 1. Operation

`run(factory, factory_arg, workdir, ctrl="all")` builds rtl/ with cocotb's runner on Icarus, from
the source list of the logic bench (benches/logic.py), and starts one simulation whose test calls
`factory(factory_arg)` to make the link object. The factory is named "module:function" and is
imported once in the calling process first, so a name that does not resolve fails before
anything is built. The request goes to the simulator in a JSON file named by an environment
variable, and the results come back in train.json, both in the run folder.

The test drives clk800 at 1250 ps and rck at the link object's own phase after it, holds reset
for four cycles, and writes CTRL with start and the stage enables. For ctrl "all" these are
calibration, delay stage, vref stage and alignment (as the logic bench's full_bring_up case); for
ctrl "cal" calibration alone, which gives the driver's codes before the training runs. rck runs
throughout, and the divider's reset by seq does not stop it. The link object is called as in the
table below.

| call | when | returns |
|---|---|---|
| `decision(sel_mid, sel_pd, pu_code, pd_code, vref_code)` | every clk800 falling edge while cal_en_o is high | the comparator's decision, 0 or 1, driven onto cmp_i |
| `word(tx_word, dly_code, vref_code, cko_code)` | every rck rising edge, with tx_word_o and the codes at that edge | the raw 16-bit received word, driven onto rx_word_i; its odd bits are ck_e's sampler's, its even bits ck_o's |
| `rck_phase_ps` (attribute) | once | rck's rising edge after clk800's, 0 to 1250 ps |

After the bring-up reaches mission (or error) the test waits for three mission counts, reads the
registers, and writes the results. Every seq state change and every measurement of the sweeps is
recorded with its simulated time.

## 2. Results

run() returns the results as a dict, and train.json holds the same fields. They are listed below.

| field | meaning |
|---|---|
| err_code, state | ERR_CODE by name (NONE, ZQ_NULL, ...) and seq's state at the end (MISSION, ERROR, ...) |
| vref_null, pu_code, pd_code | calibration codes from VREF_NULL, PU_CODE, PD_CODE |
| dly_code, vref_code, shift | trained strobe delay and vref codes, word shift |
| dly_first_coarse, dly_last_coarse | the coarse sweep's window at one vref level, ck_e's checker (DLY_COARSE) |
| vref_coarse, guard | the height sweep's centre c and the guard G, the two levels being c + G and c - G (GUARD); the sweep judges both checkers, or ck_e's alone when both never pass together |
| dly_first, dly_last | the guarded window, ck_e's checker at both levels; its centre is dly_code (DLY_WINDOW) |
| vref_first, vref_last | the vref stage's window, both checkers (VREF_WINDOW) |
| cko_trim | trained ck_o trim code (CKO_TRIM) |
| cko_first, cko_last | the trim codes found at the guarded window's first and last edge, or the end code where a search stopped (CKO_EDGES) |
| cal_us | simulated time in calibration (seq state CAL) |
| train_us | simulated time from the entry into the delay stage to the exit from the vref stage |
| align_us | simulated time in alignment |
| lock, err_words | STATUS lock and ERR_WORDS after three mission counts (ctrl "all" only) |
| trace | every training measurement in order as (phase, code, pass, time in us): "dly" (the coarse sweep's delay code) on ck_e's checker, "height" (the vref code) on both, "guard" ([delay code, vref code]) on ck_e's, "cko" ([trim code, vref code]) on ck_o's, and "vref" (the vref stage) on both |
| states | every seq state change as (time in us, state) |
| corner, rck_phase_ps, sim_us | the corner named by the caller, rck's phase, the simulated time |
| cpu_s, wall_s, workdir | simulator CPU seconds, wall seconds and run folder (returned only) |

The command `python3 -m ambl.train --factory M:F [--arg PATH] [--ctrl all|cal] [--workdir D]
[--corner C]` prints these fields as `name = value` lines (for ctrl "cal" only the calibration
lines). Without --workdir it makes a new run folder. `python3 benches/plot_train.py
RUN_FOLDER/train.json --out FILE.png` draws the coarse delay sweep and the vref stage's sweep,
pass or fail against the code, with the trained codes marked (the delay code is the guarded
window's centre) and the corner and training time in the title.

A run raises TrainError, and the command exits with 1, when the build fails, the results file is
missing or garbled or reports a failure, the cocotb test did not pass, the link object returns
anything but 0 or 1 from decision() or a 16-bit word from word() or raises, its rck phase lies
outside 0 to 1250 ps, or seq reaches neither mission nor error within 118 000 cycles (9000 for
calibration). These bounds lie above the sum of seq's own time-outs, so a stall in the logic is
reported by seq first. An error code also raises: a calibration, window, trim range or marker
error (ZQ_NULL, ZQ_PULL_UP, ZQ_PULL_DOWN, DLY_WINDOW, VREF_WINDOW, GUARD_WINDOW, CKO_RANGE,
ALIGN_MARKER) is returned instead with `allow_error=True`, and a time-out error of seq always
raises. The partial results ride on the
exception (TrainError.result), and the command prints them before the error.

## 3. Time taken

Each measurement of training takes 88 cycles: 1 to see the target, 16 to settle, 64 words, and
7 for the request and acknowledge across the two clocks. Each single code step walked before it
adds 4, so a measured code of a sweep takes 92. A training stage of M measurements and S steps
therefore takes 4 + 88 M + 4 S cycles, and a calibration 2 + 32 (null + 1 + 64 - pu + pd + 1)
cycles. The figures below come from the window link of tests/test_train.py (delay window 20 to
70, vref window 24 to 41, offset 7, comparator offset and hysteresis 9 mV, no skew and no sampler
offset), run by `python3 -m pytest tests/test_train.py`.

| stage | measurements, steps | cycles | simulated time |
|---|---|---|---|
| calibration (codes 35, 42, 45) | | 3330 | 4.1625 us |
| delay stage: coarse sweep, height sweep at code 45 (guard 4 around 32), guarded window 20 to 70, ck_o trim searches at codes 20 and 70, centre 45 | 202, 571 | 20 064 | 25.08 us |
| vref stage: sweep from 32, centre 32 | 64, 126 | 6140 | 7.675 us |
| alignment (shift 8) | | 783 | 0.97875 us |

Training (train_us) took 26 204 cycles, 32.755 us, against 24.415 us with the first build's
offset trims and 22.805 us before the trims. The coarse sweep (128 codes) and the two vref sweeps
(64 codes each) take 29.4 us of it on any link. Each code of the guarded sweep that passes at the
first level is measured again at the second, and vref walks 2G steps between them, so such a code
takes 2 x 88 + 8 G + 4 cycles (0.37 us at G = 15). A trim search measures at one level and crosses
to the other once, at the code where it turned, so a skew adds one code of 92 cycles (0.115 us)
for each trim code between 32 and its edge, and each edge one crossing of 8 G cycles and one
measurement. The logic bench's full_bring_up case (ck_o 16.7 ps late, offsets +12 and -9 mV,
11 trim codes) trained in 33.98 us, against 35.67 us when every passing trim code was measured
at both levels. These counts hold for any rck phase strictly between 0 and 1250 ps. At a phase
of 0 (both clocks rising together) each handshake takes one cycle more.

On the link model, training was run through ambl.train.run as `python3 -m ambl.train --factory
ambl.model:training_link --arg MODEL --corner C` runs it, where MODEL is the model.json that CI's
run of main saved at the corner (the model bench of that run) with a ck_o trim table added,
linear at 0.6 ps a code (0.6 (code - 32) ps) at every corner, and the strobe's skew_ps set to 0.
Those models carry no trim table of their own, and on them the trim has no effect, so the
searches run into ERR_CKO_RANGE. The margin is that of the model's tables (ambl.budgets.tables)
at the trained codes. The model bench itself was not run. The results are given below. Each run
took 59 to 66 CPU s in the simulator.

| corner | coarse window (centre) | level, guard | guarded window (delay code) | trim, edges | vref window | train_us | margin_ui |
|---|---|---|---|---|---|---|---|
| tt | 40 to 81 (60) | 31, 15 | 47 to 78 (62) | 30, 31 / 29 | 0 to 63 | 35.15 us | 0.3795 |
| ss | 6 to 28 (17) | 32, 12 | 10 to 26 (18) | 33, 33 / 33 | 5 to 59 | 33.37 us | 0.2019 |
| ss_cold | 26 to 49 (37) | 32, 12 | 31 to 46 (38) | 26, 25 / 27 | 6 to 57 | 35.11 us | 0.1866 |
| ff | 18 to 96 (57) | 31, 15 | 27 to 90 (58) | 31, 30 / 31 | 0 to 63 | 36.75 us | 0.4715 |
| ff_hot | 0 to 60 (30) | 31, 15 | 0 to 55 (27) | 32, 31 / 32 | 0 to 63 | 35.37 us | 0.4697 |

Every run reached mission with lock and no word in error. At ff_hot the coarse window begins at
code 0, so its first edge is the delay line's and not the eye's.

At ss with ck_o 15.25 ps late (the first build's worst seed there, saved in the model as its
cko_skew_ps) and the table of 0.80 ps a code used before, training took 35.30 us, against
39.46 us when every passing trim code was measured at both levels (the same run on a copy of the
tree with the previous rtl/eye_train.sv). ck_o, 15 ps late at the coarse centre, failed the
lowest codes there (both checkers passed at vref codes 11 to 57, ck_e's alone at 6 to 57), so the
level and guard became 34 and 11 (31 and 12 before) and the trim 13 with edges 14 and 12 (14, 15
and 13 before). The guarded window was 10 to 27 with the delay code 18, and margin_ui 0.1878
(0.2083 before), the one trim code less costing ck_o's early side 0.8 ps. With
the table of 0.6 ps a code the same skew trained in 35.88 us to trim 8 (edges 9 and 7), level
34, guard 11, margin_ui 0.2106.

A whole run with this link took 10.1 and 12.4 CPU seconds in two runs (`/usr/bin/time` over the
command, 8.8 and 11.3 CPU s of it in the simulator), and a calibration alone 5.2 and 5.4, at a
machine load of 5 to 6, before the trims. tests/test_train.py took 119 s wall with the guarded
window (`python3 -m pytest -q -p no:xdist tests/test_train.py`, 47 tests). With the levels of
both checkers, `python3 -m pytest -q -p no:xdist tests/test_train.py tests/test_offsets.py
tests/test_train_twice.py tests/test_trims.py` passed its 67 tests in 632 s wall. Most of a run is
cocotb's own work at each rck edge, and a link object adds its own cost over about 35 000
word() calls a bring-up.

The model bench trains twice: with the aggressors at the lane's phase, and again at the worst
phase that the sweep at the first training's codes finds (doc/notes/model.md, "What training
sees"). tests/test_train_twice.py runs both on a 120 mV eye with 60 ps edges and 12 mV of
crosstalk from each aggressor, with the second training's two signs once with a seed 10 ps off
and once 50 ps off; `python3 -m pytest -q -n 2 tests/test_train_twice.py` passed its 6 tests in
528 s wall on a shared machine (eight trainings).

## 4. Failures met

No design failure was met: every run of the logic on a window link gave the codes and cycle
counts solved by hand. Two failures of the harness were seen and mended.

- **A failed cocotb test left run() without a reason.** Seen: three garbled-link cases of
  `python3 -m pytest tests/test_train.py` failed with SystemExit. Cause: cocotb's runner exits
  with SystemExit, not an Exception, when its test fails under pytest. Fix: run() catches both
  and takes the reason from the results file.
- **A falling clock edge at time 0 with rck at phase 0.** Seen: `python3 -m ambl.train` on a link
  with rck_phase_ps = 0 wrote no results, because seq's state was still unknown when recorded.
  Cause: the zero written to clk800_i was applied after the simulator's own clock had set it
  high in the same time step. Fix: the clock inputs are left to the clocks, and the recorders
  start after four cycles of reset.
