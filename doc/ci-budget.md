# CI budget

CI runs `make test` on a machine of 8 cores: pytest with four workers, then `signoff run
signoff/ambl.toml`, which gives every command-bench run one core and runs faults last on two cores
each. The table gives every run that CI makes, with the CPU minutes measured for one run and the
`minutes` limit set in signoff/ambl.toml. CPU minutes are the ngspice children's user and system
time, measured on this machine while other runs shared its cores, so they read high.

| bench or step | runs in CI | CPU minutes a run (measured) | limit a run | CPU minutes in all | command that measured it |
|---|---|---|---|---|---|
| pytest | 1 (4 workers) | about 14 in one process; its longest test 5.9 | none | 14 | `python3 -m pytest --durations=25` |
| channel | 1 (tt) | 1.9 | 10 | 1.9 | `python3 benches/channel.py --corner tt` |
| sampler | 3 (tt, ss, ss_cold) | 4.0 at ss; 10.2 at tt with the 30 offset seeds | 20 | 18 | `python3 benches/blocks/sampler.py --corner C` |
| dly | 5 (every corner, 4 mismatch seeds each) | 12.1 to 13.3 | 25 | 63 | `python3 benches/blocks/dly.py --corner C` |
| zq | 5 (every corner, 8 mismatch seeds each) | 5.8 to 9.2 | 20 | 36 | `python3 benches/blocks/zq.py --corner C` |
| model | 10 (every corner at wlf = 1 and 2) | 7.8 to 10.3 | 20 | 90 | `python3 benches/lane.py --corner C --stop-before-deck` |
| logic | 1 (no corner) | 1.9 | 10 | 1.9 | `python3 benches/logic.py` |
| lane | 5 (every corner) | 47.6 to 53.1 before the model's runs were added | 80 | 270 | `make lane CORNER=C` |
| fault strb_buf_ck_o_stage | the model bench at 5 corners | 7.8 to 10.3 | 20 | 45 | as model, on a patched copy |
| fault zq_vmid_divider | the zq bench at 5 corners | 5.8 to 9.2 | 20 | 36 | as zq, on a patched copy |
| fault logic_mission_timeout | the logic bench once | 1.8 | 10 | 1.8 | as logic, on a patched copy |

In all CI needs about 580 CPU minutes. The sign-off run starts the lane runs first and the other
benches in the order of the specification's rows (zq, sampler, dly, model, channel, logic); the
model's ten runs fill the cores as the lanes end. The three faults follow on the free cores.

Measured on a clean clone (`bash .ci/run`, commit a8dc595): pytest took 4.8 minutes with four
workers, the specification's rows 51.4 minutes and the faults 18.2 minutes, 73.2 minutes in all.
The lanes took 39.6 to 43.9 CPU minutes a run, their model part included, and the model bench 7.4
to 8.6. That run ended SIGNOFF FAIL on the faults check alone: the model's fault was judged on a
row that is itself missed, which signoff counts as no catch, and it now stands on the pending
list as signoff asks. CI was not run again after that change.

The run before it (commit 8a4d6ff, before the model) took 90.5 minutes, with the dly bench at 26.6
to 28.9 CPU minutes a corner; its scan now runs without the interposer pair at a 2 ps step and
takes 12.1 to 13.3.

Before the logic, the calibration and mismatch (commit 35bbe2e), pytest took 4.9 minutes and the
sign-off run 48.5 minutes, 58 minutes in all.
