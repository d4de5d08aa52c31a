# CI budget

CI runs `make test` on a machine of 8 cores: pytest with four workers, then `signoff run
signoff/ambl.toml`, which gives every command-bench run one core and runs faults last on two cores
each. The table gives every run that CI makes, with the CPU minutes measured for one run and the
`minutes` limit set in signoff/ambl.toml. CPU minutes are the ngspice children's user and system
time, measured on this machine while other runs shared its cores, so they read high.

| bench or step | runs in CI | CPU minutes a run (measured) | limit a run | CPU minutes in all | command that measured it |
|---|---|---|---|---|---|
| pytest | 1 (4 workers) | 12.5 in one process before the logic, zq and mismatch tests (which add about 0.3); its longest test 5.9 | none | 13 | `python3 -m pytest --durations=25` |
| channel | 1 (tt) | 1.9 | 10 | 1.9 | `python3 benches/channel.py --corner tt` |
| sampler | 3 (tt, ss, ss_cold) | 4.0 at ss; 10.2 at tt with the 30 offset seeds | 20 | 18 | `python3 benches/blocks/sampler.py --corner C` |
| dly | 5 (every corner, 4 mismatch seeds each) | 26.0 to 36.0 | 45 | 151 | `python3 benches/blocks/dly.py --corner C` |
| zq | 5 (every corner, 8 mismatch seeds each) | 6.2 to 9.6 | 20 | 38 | `python3 benches/blocks/zq.py --corner C` |
| logic | 1 (no corner) | 1.9 | 10 | 1.9 | `python3 benches/logic.py` |
| lane | 5 (every corner) | 48 to 54 | 80 | 257 | `make lane CORNER=C` |
| fault zq_vmid_divider | the zq bench at 5 corners | 6.2 to 9.6 | 20 | 38 | as zq, on a patched copy |
| fault logic_mission_timeout | the logic bench once | 1.8 | 10 | 1.8 | as logic, on a patched copy |

In all CI needs about 520 CPU minutes. The five lane runs are the longest, so they hold five
cores for about 50 minutes while the dly, zq, sampler, channel and logic runs (about 210 CPU
minutes) share the other three. Those end about 70 minutes in, and the two faults follow on two
cores each for about 10 minutes. With pytest's about 6 minutes before it, CI should take about 85
minutes against its 90. The dly bench is the run to cut next: device evaluation is 84 % of its
scan, so only a smaller deck can shorten it.

Measured on a clean clone (`bash .ci/run`, commit 35bbe2e, before the logic, the calibration and
mismatch): pytest took 4.9 minutes with four workers and the sign-off run 48.5 minutes, 58
minutes in all. The five lane runs took 44.7 to 49.0 CPU minutes each there.
