# CI budget

CI runs `make test` on a machine of 8 cores: pytest in eight processes (`python3 -m pytest -n 8`,
tests that share a module fixture kept on one worker), the ser2 build, then `signoff run
signoff/ambl.toml`, which gives every command-bench run one core and runs the faults last on two
cores each. The lane and model benches start up to three ngspice runs at once for their block
runs, and the logic bench two simulator processes. CPU minutes are the ngspice and simulator
children's user and system time, read from each run's cpu_s or cpu_min in its command log. They
rise when other runs share the machine, so each figure names its run and the load on the machine.

## 1 Runs and their cost

CI's run of commit ddc7824 (`bash .ci/run` on a clean clone, nothing else on the machine) took
41.3 minutes from the start of .ci/run to its end, exit 0, SIGNOFF OPEN: pytest 2.3 minutes of
wall time (529 passed, 1 xfailed), the specification's rows 30.0 minutes and the faults 8.9
minutes. The table gives every run that CI makes, the CPU minutes that run measured, and the
`minutes` limit set in signoff/ambl.toml.

| bench or step | runs in CI | CPU minutes a run | limit a run | CPU minutes in all | run that measured it |
|---|---|---|---|---|---|
| pytest | 1 (8 processes) | not measured in CPU; 2.3 minutes of wall time | none | not measured | CI of commit ddc7824 |
| ser2 build | 1 | 0.1 | none | 0.1 | `make ser2-build`, run not recorded |
| lane | 5 (every corner) | 23.9 to 27.3 (deck 4.05 to 4.56 CPU s a bit) | 80 | 127.2 | CI of commit ddc7824 |
| model | 5 (every corner at wlf = 1) | 6.0 to 7.3 | 30 | 32.9 | CI of commit ddc7824 |
| dly | 5 (every corner, 4 mismatch seeds each) | 7.2 to 8.2 | 35 | 38.2 | CI of commit ddc7824 |
| zq | 5 (every corner, 8 mismatch seeds each) | 2.5 to 3.4 | 20 | 14.5 | CI of commit ddc7824 |
| sampler | 3 (tt, ss, ss_cold) | 1.7 at ss_cold, 5.1 at tt with the 30 offset seeds | 20 | about 9 | by hand on commit c0b0ec0 (load 2.5 to 8); CI's log prints no CPU |
| logic | 1 (no corner) | 2.7 (36 cases, two processes, 1.5 minutes of wall time) | 20 | 2.7 | CI of commit ddc7824 |
| channel | 1 (tt) | about 0.6 | 10 | 0.6 | `signoff sim signoff/ambl.toml channel --corner tt --at wlf=1,2 -j 2` by hand on commit 4607499, half of its 1.3 |
| fault strb_buf_ck_o_stage | the model bench at 5 corners | 7.6 at ff and 6.2 at ff_hot; tt, ss and ss_cold stop in ck_o's trim tables, about 0.9 at ss | 30 | about 16 | CI of commit ddc7824 (ff, ff_hot); ss by hand on branch commit c9b5a42 (51.3 CPU s) |
| fault zq_vmid_divider | the zq bench at 5 corners | about 3 (taken as the zq bench's) | 20 | about 15 | CI of commit ddc7824, the zq bench's figures |
| fault logic_mission_timeout | the logic bench once | about 2.7 (taken as the logic bench's) | 20 | 2.7 | CI of commit ddc7824, the logic bench's figure |

In all CI needs about 260 CPU minutes besides pytest, against the wire-load work's aim of 250
before the flow. The lane bench is about half of it.

## 2 What changed against the run of commit 56d6349

The run of commit 56d6349 took 106.8 minutes: pytest 8.3, the rows 68.0 and the faults 30.3. The
changes between the two runs, and what each was measured to save, are below. The rest of the
difference is the machine's load, which was not recorded for the earlier runs beyond what
section 4 says: the lane bench took 54.5 to 60.6 CPU minutes a run in CI of commit 3dc577b, with
other runs sharing the machine, against 23.9 to 27.3 here with the same deck.

| change | commit | measured saving | how it was measured |
|---|---|---|---|
| tests that share a module fixture run on one worker (`--dist loadgroup`) | 3dae5e7 | the two trainings of tests/test_train_twice.py run once: 206.4 against 134.4 CPU s on that file with two workers | by hand, main against the branch side by side |
| the logic bench's cases in two simulator processes | 7b0acc2 | 208.5 to 96.6 s of wall time, CPU unchanged | by hand, load 2.5 to 8 |
| ck_o's trim tables run first and alone in the block runs | c9b5a42 | the model's fault at ss: 365.8 to 51.3 CPU s, the same error and exit 1 | by hand at ss, main against the branch side by side |
| training's received words from a fixed history array | c9b5a42 | each training about 6 CPU s of 19 | by hand at ss, same model files side by side, identical result files |
| the sampler's resolve run and zq's offset search end after their last reading | 93b3b9e | 4.6 % and 1.2 % fewer timepoints, within the load's noise | by hand at ss_cold and tt, every printed figure equal |

The lane deck's own cost was measured part by part and not cut (doc/design-notes.md, "The lane
deck's cost by part"): no step, method or solver change left the strobe edges where the present
deck puts them, and the remaining cost lies in the leaf devices of ser2, the receiver's flops
and vref_dac.

## 3 Room for the flow

A trial of the kit's stock flow on ambl_core took 4.5 minutes and 16 CPU minutes on a quiet
machine (design review, R33), so with the flow and a fourth fault CI would stand near 50
minutes on a quiet machine, inside the 75 minutes that the wire-load work sets. A busy machine
doubles a run's CPU seconds, which would take such a CI near 100 minutes, under the 120 at which
a landing fails.

## 4 Earlier CI runs

The table below gives the wall time of each earlier CI run (`bash .ci/run` on a clean clone) and
the load on the machine during it, as recorded.

| commit | minutes in all | pytest | specification's rows | faults | load on the machine |
|---|---|---|---|---|---|
| 77d00d2 | 42.1 | 2.5 (531 passed, 1 xfailed) | 30.5 | 9.0 | nothing else on the machine; the commits after ddc7824 changed records, comments and tests only |
| 56d6349 | 106.8 | 8.3 (516 passed, 1 xfailed) | 68.0 | 30.3 | two short test runs by hand |
| 3dc577b | 108.4 | 9.9 (525 passed, four processes) | 77.8 | 20.5 | sampler bench runs of the offset trim's attempt 3 for part of it |
| 70d75dd | 114.0 | 5.9 (472 passed) | 76.1 | 31.8 | dly bench runs by hand, two to four ngspice processes, for about its first 30 minutes |
| d90638a | 93.7 | 6.1 (472 passed) | 65.7 | 21.3 | not recorded |
| 51dd67f | 104.0 | 6.2 | 73.4 | 24.1 | a lane at ss by hand for its first 27 minutes |
| a8dc595 | 73.2 | 4.8 | 51.4 | 18.2 | not recorded |
| 8a4d6ff | 90.5 | not recorded | not recorded | not recorded | not recorded |
| 35bbe2e | 58 | 4.9 | 48.5 (the whole sign-off run) | not recorded | not recorded |

The run of commit 70d75dd had the circuits and benches of d90638a, with a design note and pending
rows changed, and met the same items. In the run of 51dd67f the lanes took 54.2 to 61.4 CPU
minutes a run, the model part included, and the deck read 9.3 to 10.5 CPU s a bit against 7.0
to 7.8 in the run of commit a8dc595, and the model bench took 9.6 to 11.5 CPU minutes a run. In the run of d90638a the lanes took 51.0 to 56.6 CPU
minutes a run and the model bench 8.2 to 10.5. In the run of 8a4d6ff, before the model, the dly
bench took 26.6 to 28.9 CPU minutes a corner; its scan now runs without the interposer pair at a
2 ps step and takes 12.1 to 13.3. The run of 35bbe2e came before the logic, the calibration and
mismatch.
