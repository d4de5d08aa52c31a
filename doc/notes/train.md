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
| `word(tx_word, dly_code, vref_code, cko_code, ofs_e_code, ofs_o_code)` | every rck rising edge, with tx_word_o and the codes at that edge | the raw 16-bit received word, driven onto rx_word_i; its odd bits are ck_e's sampler's, its even bits ck_o's |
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
| dly_first, dly_last, vref_first, vref_last | passing windows from DLY_WINDOW (ck_e's checker) and VREF_WINDOW (both checkers) |
| cko_trim, ofs_e, ofs_o | trained ck_o trim and offset trims of ck_e's and ck_o's samplers, from CKO_TRIM, OFS_E_TRIM, OFS_O_TRIM |
| cko_first, cko_last, ofs_e_first, ofs_e_last, ofs_o_first, ofs_o_last | the codes each trim search found at the first and the last edge of its window (CKO_EDGES, OFS_E_EDGES, OFS_O_EDGES), or the end code where a search stopped |
| cal_us | simulated time in calibration (seq state CAL) |
| train_us | simulated time from the entry into the delay sweep to the exit from the vref sweep |
| align_us | simulated time in alignment |
| lock, err_words | STATUS lock and ERR_WORDS after three mission counts (ctrl "all" only) |
| trace | every training measurement in order as (phase, code, pass, time in us): "dly" on ck_e's checker, "cko" (the ck_o trim code) on ck_o's, "vref" on both, and "ofs" with code and pass as pairs, ck_e's sampler first |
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
outside 0 to 1250 ps, or seq reaches neither mission nor error within 58 000 cycles (9000 for
calibration). These bounds lie above the sum of seq's own time-outs, so a stall in the logic is
reported by seq first. An error code also raises: a calibration, window, trim range or marker
error (ZQ_NULL, ZQ_PULL_UP, ZQ_PULL_DOWN, DLY_WINDOW, VREF_WINDOW, CKO_RANGE, OFS_RANGE,
ALIGN_MARKER) is returned instead with
`allow_error=True`, and a time-out error of seq always raises. The partial results ride on the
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
| delay stage: sweep, ck_o trim searches at codes 20 and 70, centre 45 | 132, 313 | 12 872 | 16.09 us |
| vref stage: sweep from 32, offset trim searches at codes 24 and 41, centre 32 | 68, 168 | 6660 | 8.325 us |
| alignment (shift 8) | | 783 | 0.97875 us |

Training (train_us) took 19 532 cycles, 24.415 us, against 22.805 us before the trims. Without
skew or offset each edge search measures two codes and walks four steps, so the windows alone set
the steps, and a bring-up from reset that finds both windows trains in 18 544 to 20 448 cycles
(23.18 to 25.56 us). A skew or an offset adds about one measurement and one step, 92 cycles, for
each trim code between 32 and its edge (both offset trims move at once), so trims 30 codes off
their middle add about 7 us, within the specification's 40 us. The logic bench's full_bring_up
case (ck_o 16.7 ps late, offsets +12 and -9 mV) trained in 28.51 us. These counts hold for any
rck phase strictly between 0 and 1250 ps. At a phase of 0 (both clocks rising together) each
handshake takes one cycle more.

A whole run with this link took 10.1 and 12.4 CPU seconds in two runs (`/usr/bin/time` over the
command, 8.8 and 11.3 CPU s of it in the simulator), and a calibration alone 5.2 and 5.4, at a
machine load of 5 to 6, before the trims. tests/test_train.py and tests/test_logic.py together
took 118 s wall and 120 CPU s after them (`python3 -m pytest -q -p no:xdist tests/test_train.py
tests/test_logic.py`, 48 tests). Most of a run is cocotb's own work at each rck edge, and a link
object adds its own cost over about 24 000 word() calls a bring-up.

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
