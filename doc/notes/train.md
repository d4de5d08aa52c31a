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
calibration, delay sweep, vref sweep and alignment (as the logic bench's full_bring_up case); for
ctrl "cal" calibration alone, which gives the driver's codes before the training runs. rck runs
throughout, and the divider's reset by seq does not stop it. The link object is called as in the
table below.

| call | when | returns |
|---|---|---|
| `decision(sel_mid, sel_pd, pu_code, pd_code, vref_code)` | every clk800 falling edge while cal_en_o is high | the comparator's decision, 0 or 1, driven onto cmp_i |
| `word(tx_word, dly_code, vref_code)` | every rck rising edge, with tx_word_o at that edge | the raw 16-bit received word, driven onto rx_word_i |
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
| dly_first, dly_last, vref_first, vref_last | passing windows from DLY_WINDOW and VREF_WINDOW |
| cal_us | simulated time in calibration (seq state CAL) |
| train_us | simulated time from the entry into the delay sweep to the exit from the vref sweep |
| align_us | simulated time in alignment |
| lock, err_words | STATUS lock and ERR_WORDS after three mission counts (ctrl "all" only) |
| trace | every sweep measurement in order as (phase "dly" or "vref", code, pass, time in us) |
| states | every seq state change as (time in us, state) |
| corner, rck_phase_ps, sim_us | the corner named by the caller, rck's phase, the simulated time |
| cpu_s, wall_s, workdir | simulator CPU seconds, wall seconds and run folder (returned only) |

The command `python3 -m ambl.train --factory M:F [--arg PATH] [--ctrl all|cal] [--workdir D]
[--corner C]` prints these fields as `name = value` lines (for ctrl "cal" only the calibration
lines). Without --workdir it makes a new run folder. `python3 benches/plot_train.py
RUN_FOLDER/train.json --out FILE.png` draws the delay and vref sweeps, pass or fail against the
code, with the chosen code marked and the corner and training time in the title.

A run raises TrainError, and the command exits with 1, when the build fails, the results file is
missing or garbled or reports a failure, the cocotb test did not pass, the link object returns
anything but 0 or 1 from decision() or a 16-bit word from word() or raises, its rck phase lies
outside 0 to 1250 ps, or seq reaches neither mission nor error within 44 000 cycles (9000 for
calibration). These bounds lie above the sum of seq's own time-outs, so a stall in the logic is
reported by seq first. An error code also raises: a calibration, window or marker error (ZQ_NULL,
ZQ_PULL_UP, ZQ_PULL_DOWN, DLY_WINDOW, VREF_WINDOW, ALIGN_MARKER) is returned instead with
`allow_error=True`, and a time-out error of seq always raises. The partial results ride on the
exception (TrainError.result), and the command prints them before the error.

## 3. Time taken

Each measured code of a sweep takes 92 cycles: 4 for the step, 1 to see the target, 16 to settle,
64 words, and 7 for the request and acknowledge across the two clocks. A sweep of n codes that
starts at code s and ends at centre c therefore takes 4 s + 92 n + 4 (n - 1 - c) cycles, and a
calibration 2 + 32 (null + 1 + 64 - pu + pd + 1) cycles. The figures below come from the window
link of tests/test_train.py (delay window 20 to 70, vref window 24 to 41, offset 7, comparator
offset and hysteresis 9 mV), run by `python3 -m ambl.train --factory tests.test_train:window_link
--arg LINK.json`, and they equal the logic bench's full_bring_up case.

| stage | cycles | simulated time |
|---|---|---|
| calibration (codes 35, 42, 45) | 3330 | 4.1625 us |
| delay sweep (centre 45) and vref sweep (from 32, centre 32) | 12 104 + 6140 = 18 244 | 22.805 us |
| alignment (shift 8) | 783 | 0.97875 us |

The windows change the training time only through the two centres, so a bring-up from reset
that finds both windows trains in 17 792 to 18 552 cycles (22.24 to 23.19 us), within the
specification's 40 us. These counts hold for any rck phase strictly between 0 and 1250 ps. At a
phase of 0 (both clocks rising together) each handshake takes one cycle more, and the same link
trained in 23.045 us.

A whole run with this link took 10.1 and 12.4 CPU seconds in two runs (`/usr/bin/time` over the
command, 8.8 and 11.3 CPU s of it in the simulator), and a calibration alone 5.2 and 5.4, at a
machine load of 5 to 6. tests/test_train.py took 41 to 47 s wall and 48 to 52 CPU s in three
serial runs (`python3 -m pytest tests/test_train.py -p no:xdist`): 33 tests, of which seven
simulate, the longest 12 s. Most of a run is cocotb's own work at each rck edge, and a link object adds its own
cost over about 22 600 word() calls a bring-up.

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
