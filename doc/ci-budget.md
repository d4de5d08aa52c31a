# CI budget

CI runs `make test` on a machine of 8 cores: pytest with four workers, then `signoff run
signoff/ambl.toml`, which gives every command-bench run one core and runs faults last on two cores
each. The table gives every run that CI makes, with the CPU minutes measured for one run and the
`minutes` limit set in signoff/ambl.toml. CPU minutes are the ngspice children's user and system
time, measured on this machine while other runs shared its cores, so they read high.

| bench or step | runs in CI | CPU minutes a run (measured) | limit a run | CPU minutes in all | command that measured it |
|---|---|---|---|---|---|
| pytest | 1 (4 workers) | 9.9 minutes of wall time with four workers (525 tests) | none | about 35 | `python3 -m pytest -n 4` |
| ser2 build | 1 | 0.1 | none | 0.1 | `make ser2-build` |
| channel | 1 (tt) | 1.9 | 10 | 1.9 | `python3 benches/channel.py --corner tt` |
| sampler | 3 (tt, ss, ss_cold) | 4.0 at ss; 10.2 at tt with the 30 offset seeds | 20 | 18 | `python3 benches/blocks/sampler.py --corner C` |
| dly | 5 (every corner, 4 mismatch seeds each) | 15.5 to 18.5 with the ck_o trim's scan and loaded codes | 35 | 86 | `python3 benches/blocks/dly.py --corner C` |
| zq | 5 (every corner, 8 mismatch seeds each) | 7.5 to 10.7 | 20 | 44 | `python3 benches/blocks/zq.py --corner C` |
| model | 10 (every corner at wlf = 1 and 2) | 12.0 to 14.6; at wlf = 2 it stops at ss and ss_cold in ck_o's trim table | 30 | 120 | `python3 benches/lane.py --corner C --stop-before-deck` |
| logic | 1 (no corner) | 6.2 (36 cases) | 20 | 6.2 | `python3 benches/logic.py` |
| lane | 5 (every corner) | 54.5 to 60.6 | 80 | 291 | `make lane CORNER=C` |
| fault strb_buf_ck_o_stage | the model bench at 5 corners | 10.6 to 11.1 at ff and ff_hot; stops in ck_o's trim table at tt, ss and ss_cold | 30 | about 40 | as model, on a patched copy |
| fault zq_vmid_divider | the zq bench at 5 corners | 7.5 to 10.7 | 20 | 44 | as zq, on a patched copy |
| fault logic_mission_timeout | the logic bench once | about 6 | 20 | 6 | as logic, on a patched copy |

In all CI needs about 680 CPU minutes. The sign-off run starts the lane runs first and the other
benches in the order of the specification's rows (zq, sampler, dly, model, channel, logic); the
model's ten runs fill the cores as the lanes end. The three faults follow on the free cores.

The table's CPU minutes come from CI's run of commit 3dc577b (`bash .ci/run` on a clean clone,
with nothing else running on the machine but a few short reads of files), read from each run's
cpu_s or cpu_min in its command log. pytest took 9.9 minutes with four workers (525 passed), the
specification's rows 77.8 minutes and the faults 20.5 minutes, 108.4 minutes in all from the
start of .ci/run to its end (exit 0, SIGNOFF OPEN). That is over the 100 minutes aimed at and
under the 120 that a landing allows. The receiver's trims added about 70 CPU minutes: the model
bench grew by 3 to 4 CPU minutes a run (ck_o's trim table, already read at a 2 ps step, and the
longer training), the dly bench by about 2 a corner, the logic bench by 4, and pytest by 4
minutes of wall time. pytest keeps half the machine idle with four workers, and its new tests of
training run the RTL in cocotb. With eight workers it took 6.6 minutes (525 passed, `python3 -m
pytest -n 8` by hand on a clone of commit 33a3cd2, nothing else running), 3.3 minutes less; the
Makefile still runs four. The sampler and
channel rows are those of an earlier run; their logs print no CPU total.

The run before the trims, of commit d90638a (`bash .ci/run` on a clean clone), took 93.7
minutes: pytest 6.1 minutes (472 passed), the specification's rows 65.7 and the faults 21.3. The
lanes took 51.0 to 56.6 CPU minutes a run and the model bench 8.2 to 10.5.

CI's run of commit 70d75dd (`bash .ci/run` on a clean clone; the circuits and benches of
d90638a, with a design note and pending rows changed) took 114.0 minutes: pytest 5.9 minutes (472
passed), the specification's rows 76.1 minutes and the faults 31.8 minutes, exit 0, SIGNOFF OPEN
with the same items met and open. A helper's dly bench runs, two to four ngspice processes,
shared the machine for about the first 30 minutes of it, and the table above is not taken from
that run.

Measured before on a clean clone (`bash .ci/run`, commit 51dd67f, the same circuits and benches): pytest took
6.2 minutes with four workers, the specification's rows 73.4 minutes and the faults 24.1 minutes, 104.0 minutes in all
(exit 0, SIGNOFF OPEN). That is over the 100 minutes aimed at, under the 120 that a landing
allows. A lane at ss run by hand shared the machine for the first 27 minutes of the sign-off
run. The lanes took 54.2 to 61.4 CPU minutes a
run, their model part included (39.6 to 43.9 in the run of a8dc595): the deck itself read 9.3 to
10.5 CPU s a bit against 7.0 to 7.8, with every core busy, and the 32 offset draws and the longer
crosstalk records add about 2 CPU minutes of block runs. The model bench took 9.6 to 11.5 CPU
minutes a run.

The run of commit a8dc595 took 73.2 minutes: pytest 4.8, the specification's rows 51.4 and the
faults 18.2.

The run before it (commit 8a4d6ff, before the model) took 90.5 minutes, with the dly bench at 26.6
to 28.9 CPU minutes a corner; its scan now runs without the interposer pair at a 2 ps step and
takes 12.1 to 13.3.

Before the logic, the calibration and mismatch (commit 35bbe2e), pytest took 4.9 minutes and the
sign-off run 48.5 minutes, 58 minutes in all.
