# Crossed corners: block benches

The five locked corners pair the slow process with the low supply and the fast process with the
high supply, and each process with its own passive spread. The specification's ranges allow the
other pairings too, so each block's shortest bench was run once, outside CI, at five crossings.
Every run is pre-layout at wlf = 1, one ngspice thread, with no mismatch seed.

## 1. Crossed corners

The crossings are defined in benches/crossed.toml and read by ambl/corners.py, which gives them to
corners.corner() and corners.header() by name. corners.corners(), the list that every CI loop
walks, still returns the five locked corners alone, and a locked corner never reads the crossed
file. RZQ is off the slice and keeps its 50 ohm at every corner. The table below gives the
crossings.

| name | process | vdd (V) | temp (C) | rfac = cfac | wlf |
|---|---|---|---|---|---|
| x_ss_high_cold | ss | 0.735 | 0 | 1.15 | 1 |
| x_ff_low_hot | ff | 0.665 | 105 | 0.85 | 1 |
| x_ff_low_cold | ff | 0.665 | 0 | 0.85 | 1 |
| x_ss_fast_rc | ss | 0.665 | 105 | 0.85 | 1 |
| x_ff_slow_rc | ff | 0.735 | 0 | 1.15 | 1 |

tests/test_corners_crossed.py checks that the crossed names are read, that the locked list is
unchanged, that an unknown name still fails and that a crossed file with a missing key fails.

## 2. Runs

`python3 benches/crossed.py` runs the list below in a new run folder each, two benches at a
time, and writes the command, the figures, the CPU seconds (the bench and every ngspice run it
waited for) and the verdict to results.csv in its output folder. A run fails when its bench exits
non-zero, when a figure that its verdict needs is missing, or when a figure is outside its limit.
`--blocks` and `--corners` select a part of the list, and the runs of section 3 were made in parts
this way into one output folder. The table below gives each block's command (C is the crossing)
and what its verdict is judged against.

| block | command | judged against |
|---|---|---|
| calibration | `python3 benches/blocks/zq.py --corner C --seeds none --no-ac` (`--ac` at x_ss_fast_rc) | pull-up and pull-down 44 to 56 ohm, no code 0 or 63, no zq_cal error; return loss at least 8 dB |
| sampler | `python3 benches/blocks/sampler.py --corner C --no-kickback` | resolve_ps at most 60 ps |
| vref DAC | `python3 benches/blocks/vref.py --corner C` | step within 2 % of vdd/128, INL and DNL under 0.5 LSB, settling within 20 ns |
| driver | `python3 benches/blocks/drv.py --corner C zsweep boost` | impedance at the count nearest 50 ohm within 44 to 56 ohm with fewer than 64 segments, monotonic in the count, boost sign and windows (boost_sign_ok) |
| receive chain | `python3 benches/blocks/demux.py --corner C --chain-only` | 0 word bit errors in 96 bits |
| channel | `python3 benches/channel.py --corner C` (x_ss_fast_rc, x_ff_slow_rc) | the bench's own checks (its figures formed) |
| serializer | `python3 benches/blocks/ser.py --corner C` | 0 errors in 64 bits |
| strobe path | `python3 benches/blocks/dly.py --corner C --nominal` | step at most 4 ps, range at least 94 ps, monotonic |

The calibration runs without mismatch, so its impedance rows are judged at the netlist as drawn
and not over the eight seeds of CI. The channel's loss row is specified at tt only, so at the
crossings its figures are given and not judged.

## 3. Results

Every one of the 36 runs passed, in 195 CPU minutes in all. The tables below give the figures of
each block.

Calibration, `python3 benches/blocks/zq.py --corner C --seeds none --no-ac` (`--ac` at
x_ss_fast_rc):

| corner | pu_ohm | pd_ohm | pu / pd code | null code | hysteresis (mV) | return loss (dB) | pad C high / low (fF) | CPU s |
|---|---|---|---|---|---|---|---|---|
| x_ss_high_cold | 49.92 | 49.86 | 48 / 48 | 33 | 6.87 | not run | not run | 62 |
| x_ff_low_hot | 49.93 | 50.18 | 36 / 36 | 34 | 13.05 | not run | not run | 47 |
| x_ff_low_cold | 50.59 | 50.25 | 35 / 35 | 33 | 9.87 | not run | not run | 51 |
| x_ss_fast_rc | 50.31 | 50.11 | 43 / 43 | 33 | 8.10 | 11.33 | 112.6 / 96.2 | 144 |
| x_ff_slow_rc | 49.02 | 50.00 | 43 / 42 | 34 | 12.43 | not run | not run | 83 |

The codes stay inside the locked corners' span (33 at ff to 53 at ss). The return loss at
x_ss_fast_rc is 11.33 dB against 9.69 dB at ss, because the lower cfac takes 17 to 22 fF off the
pad.

Sampler, `python3 benches/blocks/sampler.py --corner C --no-kickback`:

| corner | resolve rising / falling (ps) | hold glitch (mV) | CPU s |
|---|---|---|---|
| x_ss_high_cold | 33.04 / 36.54 | 11.57 | 65 |
| x_ff_low_hot | 23.78 / 24.53 | 13.13 | 52 |
| x_ff_low_cold | 22.80 / 24.59 | 12.49 | 58 |
| x_ss_fast_rc | 32.87 / 34.30 | 14.12 | 64 |
| x_ff_slow_rc | 22.91 / 24.86 | 11.74 | 68 |

vref DAC, `python3 benches/blocks/vref.py --corner C`:

| corner | step (mV) | INL (LSB) | DNL (LSB) | settle full scale (ns) | settle one code (ns) | CPU s |
|---|---|---|---|---|---|---|
| x_ss_high_cold | 5.742 | 0.0001 | 0.00004 | 12.93 | 2.07 | 93 |
| x_ff_low_hot | 5.195 | 0.0003 | 0.0003 | 7.45 | 0.37 | 77 |
| x_ff_low_cold | 5.195 | 0.0001 | 0.00004 | 7.25 | 1.63 | 75 |
| x_ss_fast_rc | 5.195 | 0.0003 | 0.0002 | 11.05 | 0.03 | 72 |
| x_ff_slow_rc | 5.742 | 0.0002 | 0.00004 | 9.41 | 1.57 | 89 |

Driver, `python3 benches/blocks/drv.py --corner C zsweep boost`:

| corner | segments for 50 ohm, pull-up / pull-down | pu_ohm / pd_ohm | pad 20-80 % rise / fall, bst 0 (ps) | boost unit (ps) | boost sign | CPU s |
|---|---|---|---|---|---|---|
| x_ss_high_cold | 49 / 49 | 49.92 / 49.87 | 5.22 / 4.51 | 6.96 | 1 | 619 |
| x_ff_low_hot | 37 / 37 | 49.93 / 50.18 | 5.07 / 4.37 | 5.61 | 1 | 614 |
| x_ff_low_cold | 36 / 36 | 50.60 / 50.26 | 4.57 / 4.05 | 5.18 | 1 | 604 |
| x_ss_fast_rc | 44 / 44 | 50.31 / 50.15 | 6.28 / 5.14 | 7.88 | 1 | 651 |
| x_ff_slow_rc | 43 / 43 | 50.16 / 50.00 | 4.70 / 4.29 | 4.99 | 1 | 641 |

Receive chain, `python3 benches/blocks/demux.py --corner C --chain-only`:

| corner | bits compared | word bit errors | sampler ck to q (ps) | rck delay (ps) | loaded q droop (mV) | CPU s |
|---|---|---|---|---|---|---|
| x_ss_high_cold | 96 | 0 | 17.4 to 33.6 | 73.1 to 73.8 | 46.5 | 502 |
| x_ff_low_hot | 96 | 0 | 15.3 to 21.5 | 64.0 to 64.9 | 51.3 | 480 |
| x_ff_low_cold | 96 | 0 | 14.3 to 22.4 | 59.5 to 60.3 | 47.7 | 506 |
| x_ss_fast_rc | 96 | 0 | 20.9 to 30.7 | 83.4 to 84.3 | 43.3 | 512 |
| x_ff_slow_rc | 96 | 0 | 12.8 to 22.6 | 56.7 to 57.4 | 49.7 | 522 |

Channel, `python3 benches/channel.py --corner C`:

| corner | loss at 6.4 GHz (dB) | z0 at 6.4 GHz (ohm) | delay (ps) | crosstalk A / B (mV) | CPU s |
|---|---|---|---|---|---|
| x_ss_fast_rc | 2.292 | 64.0 | 27.8 | 33.75 / 33.75 | 107 |
| x_ff_slow_rc | 2.853 | 57.6 | 33.6 | 34.14 / 34.14 | 99 |

The channel's figures follow rfac and cfac alone: x_ff_slow_rc gives the loss and impedance of ss
and x_ss_fast_rc those of ff, and the crosstalk is that corner's figure scaled by the aggressor's
supply (30.9 mV x 0.735 / 0.665 = 34.15 mV, 37.3 mV x 0.665 / 0.735 = 33.75 mV).

Serializer, `python3 benches/blocks/ser.py --corner C` (5 PRBS7 words):

| corner | errors / bits | ck6g4 to y (ps) | smallest distance from vdd/2 (mV) | 20-80 % of y (ps) | ser2 / ser8 (pJ/bit) | CPU s |
|---|---|---|---|---|---|---|
| x_ss_high_cold | 0 / 64 | 34.48 | 367.2 | 11.22 | 0.0055 / 0.0051 | 907 |
| x_ff_low_hot | 0 / 64 | 27.53 | 332.4 | 9.06 | 0.0053 / 0.0043 | 904 |
| x_ff_low_cold | 0 / 64 | 25.91 | 332.5 | 7.82 | 0.0049 / 0.0040 | 898 |
| x_ss_fast_rc | 0 / 64 | 38.79 | 330.8 | 13.87 | 0.0047 / 0.0038 | 942 |
| x_ff_slow_rc | 0 / 64 | 24.78 | 367.5 | 7.42 | 0.0062 / 0.0057 | 790 |

The serializer at x_ff_slow_rc was run on its own afterwards (`python3 benches/crossed.py --blocks
ser --corners x_ff_slow_rc`).

Strobe path, `python3 benches/blocks/dly.py --corner C --nominal` (the netlist as drawn):

| corner | step max / min (ps) | range (ps) | monotonic | dcd (ps) | switch margin (ps) | DQS to ck_e, code 0 / 127 (ps) | CPU s |
|---|---|---|---|---|---|---|---|
| x_ss_high_cold | 2.23 / 1.47 | 233.3 | 1 | 1.72 | 19.56 | 617.1 / 850.5 | 194 |
| x_ff_low_hot | 1.26 / 0.76 | 130.4 | 1 | 0.50 | 18.82 | 452.6 / 583.2 | 198 |
| x_ff_low_cold | 1.34 / 0.68 | 123.9 | 1 | 1.40 | 18.67 | 421.0 / 545.0 | 253 |
| x_ss_fast_rc | 1.95 / 1.50 | 216.6 | 1 | 0.70 | 19.47 | 644.9 / 861.5 | 234 |
| x_ff_slow_rc | 1.44 / 0.84 | 140.4 | 1 | 1.74 | 18.91 | 433.9 / 574.3 | 202 |

The step stays under the 4 ps of the specification with a wide margin at every crossing, and the
range is above 94 ps. Every run is without mismatch. Over four mismatch seeds the dly bench reads a
largest step of 2.71 ps at ss and 2.81 ps at ss_cold (`python3 benches/blocks/dly.py --corner C`),
so these runs do not give the margin under mismatch at the crossings.

## 4. Failures

No run failed. No script or module stopped on a crossed name: the benches take their corner's
lines from corners.header(), and the only table keyed by corner name that a run could reach,
ambl/txclk.py's T_CK_Y_PS, is used by the lane alone, which was not run here. Its bit_time_ps()
takes the tt clock phases at a corner it does not list, as its docstring states.

The calibration bench ran its return-loss decks at ss and ss_cold only. It gained the option
`--ac`, which runs them at any corner; at the locked corners it runs exactly as before.

## 5. Not run

The table below gives what was left out and why.

| what | reason |
|---|---|
| the sampler's kickback and input capacitance, and the offset seeds | the short mode `--no-kickback` runs the resolve deck alone |
| the flops' setup and hold and the sampler-to-demux slack (DR9) | the short mode `--chain-only` runs the chain alone |
| the driver's linearity, pad capacitance and steady impedance | zsweep and boost judge the impedance and the edges |
| mismatch seeds | no row judged here is mismatch-only; the sampler's offset row is a sigma over 30 seeds, which one seed cannot give |
| the transistor lane | no block bench; its corner-keyed timing (T_CK_Y_PS) has no crossed entry |
