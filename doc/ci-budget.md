# CI budget

CI runs `make test` on a machine of 8 cores: pytest in eight processes (`python3 -m pytest -n 8`),
the ser2 build, then `signoff run signoff/ambl.toml`, which gives every command-bench run one core
and runs the faults last on two cores each. CPU minutes are the ngspice and simulator children's
user and system time, read from each run's cpu_s or cpu_min in its command log. They rise when
other runs share the machine's cores, so each figure below names its run and the load on the
machine during it.

## 1 Runs and their cost

The table gives every run that CI makes, the CPU minutes measured for one run, the `minutes`
limit set in signoff/ambl.toml and the run that measured it.

| bench or step | runs in CI | CPU minutes a run (measured) | limit a run | CPU minutes in all | run that measured it |
|---|---|---|---|---|---|
| pytest | 1 (8 processes) | not measured in CPU; 6.6 minutes of wall time (525 passed) | none | not measured | `python3 -m pytest -n 8`, by hand on a clone of commit 33a3cd2, nothing else running |
| ser2 build | 1 | 0.1 | none | 0.1 | `make ser2-build`, run not recorded |
| channel | 1 (tt) | 1.9 | 10 | 1.9 | `python3 benches/channel.py --corner tt`, by hand, recorded in commit 35bbe2e, other runs sharing the machine |
| sampler | 3 (tt, ss, ss_cold) | 4.0 at ss; 10.2 at tt with the 30 offset seeds | 20 | 18 | `python3 benches/blocks/sampler.py --corner C`, by hand, recorded in commits 35bbe2e (ss, other runs sharing the machine) and 8a4d6ff (tt, load not recorded) |
| dly | 5 (every corner, 4 mismatch seeds each) | 15.5 to 18.5 with the ck_o trim's scan and loaded codes | 35 | 86 | CI of commit 3dc577b |
| zq | 5 (every corner, 8 mismatch seeds each) | 7.5 to 10.7 | 20 | 44 | CI of commit 3dc577b |
| model | 5 (every corner at wlf = 1) | 12.0 to 14.6 | 30 | 67 | CI of commit 3dc577b |
| logic | 1 (no corner) | 6.2 (36 cases) | 20 | 6.2 | CI of commit 3dc577b |
| lane | 5 (every corner) | 54.5 to 60.6 | 80 | 291 | CI of commit 3dc577b |
| fault strb_buf_ck_o_stage | the model bench at 5 corners | 10.6 to 11.1 at ff and ff_hot; stops in ck_o's trim table at tt, ss and ss_cold | 30 | about 40 (estimated from ff and ff_hot) | CI of commit 3dc577b |
| fault zq_vmid_divider | the zq bench at 5 corners | 7.5 to 10.7 (taken as the zq bench's) | 20 | 44 | CI of commit 3dc577b, the zq bench's figures |
| fault logic_mission_timeout | the logic bench once | about 6 (taken as the logic bench's) | 20 | 6 | CI of commit 3dc577b, the logic bench's figure |

In all CI needs about 605 CPU minutes besides pytest, whose CPU time has not been measured. The
sign-off run starts the lane runs first and the other benches in the order of the specification's
rows (zq, sampler, dly, model, channel, logic), and the model's five runs fill the cores as the
lanes end. The three faults follow on the free cores.

## 2 Load during the measured runs

CI's run of commit 3dc577b (`bash .ci/run` on a clean clone) took 108.4 minutes from the start of
.ci/run to its end, exit 0, SIGNOFF OPEN: pytest 9.9 minutes in four processes (525 passed), the
specification's rows 77.8 minutes and the faults 20.5 minutes. The sampler bench runs of the
offset trim's attempt 3 (branch ofs3, recorded in its commits of 00:05 and 00:19 UTC) were made
between commit 3dc577b (23:37 UTC) and the commit that recorded CI's run (01:58 UTC), so the
machine was not quiet during all of it and its CPU minutes may read high. The model bench then
ran ten times, each corner at wlf = 1 and 2, where CI now runs five at wlf = 1; its range of 12.0
to 14.6 CPU minutes is over all ten. Against the run of commit d90638a the receiver's trims added
about 70 CPU minutes: the model bench 3 to 4 CPU minutes a run (ck_o's trim table, read at a 2 ps
step, and the longer training), the dly bench about 2 a corner, the logic bench 4 and pytest 4
minutes of wall time.

pytest in eight processes took 6.6 minutes of wall time (525 passed), 3.3 minutes less than in
four, by hand on a clone of commit 33a3cd2 with nothing else running on the machine. The Makefile
runs it in eight since commit 2db89d0, and no CI run with eight has been recorded yet.

The channel and sampler rows come from runs by hand, since CI's logs of those benches print no
CPU total. On the cell of this tree the sampler bench took 11.4 CPU minutes at tt and 2.9 at ss
in the runs of the offset trim's attempt 3, by hand on branch ofs3 (doc/design-notes.md,
"Sampler offset trim, attempt 3").

## 3 Earlier CI runs

The table below gives the wall time of each earlier CI run (`bash .ci/run` on a clean clone) and
the load on the machine during it, as recorded.

| commit | minutes in all | pytest | specification's rows | faults | load on the machine |
|---|---|---|---|---|---|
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
