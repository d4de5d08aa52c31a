# CI budget

CI runs `make test` on a machine of 8 cores: pytest with four workers, then `signoff run
signoff/ambl.toml`, which gives every command-bench run one core and runs faults last on two cores
each. The table gives every run that CI makes, with the CPU minutes measured for one run and the
`minutes` limit set in signoff/ambl.toml. CPU minutes are the ngspice children's user and system
time, measured on this machine while other runs shared its cores.

| bench or step | runs in CI | CPU minutes a run (measured) | limit a run | CPU minutes in all | command that measured it |
|---|---|---|---|---|---|
| pytest | 1 (4 workers) | 12.5 in one process; its longest test 5.9 | none | 12.5 | `python3 -m pytest --durations=25` |
| channel | 1 (tt) | 1.9 | 10 | 1.9 | `python3 benches/channel.py --corner tt` |
| sampler | 3 (tt, ss, ss_cold) | 4.0 at ss | 20 | 12 | `python3 benches/blocks/sampler.py --corner ss` |
| dly | 5 (every corner) | 9.2 to 10.4 | 30 | 49 | `python3 benches/blocks/dly.py --corner C` |
| lane | 5 (every corner) | 48 to 54 | 80 | 257 | `make lane CORNER=C` |
| faults | none yet | | | | |

In all CI needs about 332 CPU minutes. The five lane runs are the longest, so the sign-off run
lasts about as long as the slowest lane (54 CPU minutes), while the other nine runs share
the three cores left. With pytest's about 6 minutes of wall time before it, CI should take
about 65 minutes against its 90.

Measured on a clean clone (`bash .ci/run`, commit 35bbe2e): pytest took 4.9 minutes with four
workers and the sign-off run 48.5 minutes, 58 minutes in all. The five lane runs took 44.7 to
49.0 CPU minutes each there.
