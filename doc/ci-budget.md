# CI budget

CI runs `make test` on a machine of 8 cores: pytest with four workers, then `signoff run
signoff/ambl.toml`, which gives every command-bench run one core and runs faults last on two cores
each. The table gives every run that CI makes, with the CPU minutes measured for one run and the
`minutes` limit set in signoff/ambl.toml. CPU minutes are the ngspice children's user and system
time, measured on this machine while other runs shared its cores, so they read high.

| bench or step | runs in CI | CPU minutes a run (measured) | limit a run | CPU minutes in all | command that measured it |
|---|---|---|---|---|---|
| pytest | 1 (4 workers) | 6.2 minutes of wall time with four workers | none | about 20 | `python3 -m pytest -n 4` |
| ser2 build | 1 | 0.1 | none | 0.1 | `make ser2-build` |
| channel | 1 (tt) | 1.9 | 10 | 1.9 | `python3 benches/channel.py --corner tt` |
| sampler | 3 (tt, ss, ss_cold) | 7.97 at tt with the 30 offset seeds, 4.19 at ss, ss_cold not recorded | 20 | not summed | `signoff sim signoff/ambl.toml sampler --corner C` |
| dly | 5 (every corner, 4 mismatch seeds each) | 14.3 to 17.2 (four seed runs of 3.5 to 4.6 each) | 25 | 78 | `python3 benches/blocks/dly.py --corner C` |
| zq | 5 (every corner, 8 mismatch seeds each) | 7.0 to 9.3 | 20 | 40 | `python3 benches/blocks/zq.py --corner C` |
| model | 10 (every corner at wlf = 1 and 2) | 9.6 to 11.5 | 30 | 105 | `python3 benches/lane.py --corner C --stop-before-deck` |
| logic | 1 (no corner) | 1.9 | 10 | 1.9 | `python3 benches/logic.py` |
| lane | 5 (every corner) | 54.2 to 61.4 | 80 | 291 | `make lane CORNER=C` |
| fault strb_buf_ck_o_stage | the model bench at 5 corners | 9.6 to 11.5 | 30 | 53 | as model, on a patched copy |
| fault zq_vmid_divider | the zq bench at 5 corners | 7.0 to 9.3 | 20 | 40 | as zq, on a patched copy |
| fault logic_mission_timeout | the logic bench once | 1.8 | 10 | 1.8 | as logic, on a patched copy |

In all CI needs about 650 CPU minutes. The sign-off run starts the lane runs first and the other
benches in the order of the specification's rows (zq, sampler, dly, model, channel, logic); the
model's ten runs fill the cores as the lanes end. The three faults follow on the free cores.

Measured on a clean clone (`bash .ci/run`, commit 51dd67f): pytest took 6.2 minutes with four
workers, the specification's rows 73.4 minutes and the faults 24.1 minutes, 104.0 minutes in all
(exit 0, SIGNOFF OPEN). That is over the 100 minutes aimed at, under the 120 that a landing
allows, and it stands on the pending list as ci_budget. A lane at ss run by hand shared the
machine for the first 27 minutes of the sign-off run. The lanes took 54.2 to 61.4 CPU minutes a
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
