# Sampler window and offset for the link model: design notes

## 1 Method

The link model takes the sampler's timing, offset and hysteresis at a corner from
`ambl.samplerfig.figures(header_text, cells_text, workdir, vdd)`, which runs the sampler cell at
the corner of the header it is given. W(tau) is the share of the sampler's sensitivity that lies
before tau, the time of an input change after the clock's vdd/2 crossing at the sampler's ck pin.
An input that steps at tau from c - a to c + b, with c the trip level, decides 1 while
b (1 - W(tau)) > a W(tau), so the decision flips where W(tau_flip) = b / (a + b). Each level p of
W is found with a + b = 30 mV and b = 30p mV. The aperture is tau(0.9) - tau(0.1) and the
sampling instant is tau(0.5).

The sampler keeps its last decision over several mV of input (the hysteresis on the pending
list), a large share of a 30 mV step. Each step is therefore centred on the trip that holds for
the decision before it. Rising steps are centred on the trip after a 0 and follow a cycle that
decided 0, and falling steps (c + a to c - b) are centred on the trip after a 1 and follow a 1.
The two flip times are averaged, which also cancels an error common to both trips. Falling steps
centred on the trip after a 0 would flip early by the hysteresis over 2(a + b) of the window, as
the linear-sampler cases of tests/test_samplerfig.py show.

The searches are chains of one decision a 6.4 GHz cycle. A flip time is first bracketed by steps
6 ps apart from +36 to -36 ps, latest first, and then by steps 0.5 ps apart inside that bracket.
A trial counts only when the cycle before it decided as its search requires. The trips come from
staircases rising after a 0 and falling after a 1, first in 16 mV steps from -80 to +80 mV, then
in 4 mV and 1 mV steps, and in 0.25 mV steps for the nominal trips that centre the steps. A trip
is the midpoint of its closest 0 and 1, read by the sampler bench's own trip_mv.

The offset and the hysteresis come from 64 mismatch draws. Each draw is one sampler instance,
16 instances a deck, under the sampler seeds 3101 to 3104 in turn, so every device of every
instance (its next stage included) has its own delvtrand draw of 10 mV sigma. The same draws are
taken at every corner, so the corners differ by the corner alone. The offset of a draw is the
mean of its two trips and its hysteresis is their difference.

The draws see the lane's source and load, while the window runs do not. In a draw, inp is driven
through the line's 50 ohm (x rfac) into the far-end pad of 200 fF (x cfac), and inn is held at
vdd/2 behind vref_dac's output impedance at code 32. That impedance is read at the corner by one
ac run of the vref_dac cell at 100 MHz as a parallel R and C (9.21 kohm and 214 fF at tt). Each
instance gets its own copy, because one DAC shared by all instances would pass every instance's
kickback to the others. The trips of a draw are read in inp - vref at each clock edge, measured
as ck starts to rise, as the sampler bench reads them. The window runs keep ideal sources behind
50 ohm on both inputs, so that a step keeps its 1 ps edge.

The function returns the figures in the table below.

| key | meaning |
|---|---|
| aperture_ps | tau(0.9) - tau(0.1) |
| instant_ps | tau(0.5), after the clock's vdd/2 crossing (negative if before it) |
| w_tau_ps, w_value | W sampled at 0.1, 0.25, 0.5, 0.75 and 0.9: tau and W |
| tau_rise_ps, tau_fall_ps | flip times of the rising and the falling steps, whose mean is w_tau_ps |
| tau_resolution_ps | widest bracket of a flip time |
| trip_up_mv, trip_down_mv | nominal trips after a 0 and after a 1 (inp - vref), ideal sources |
| vref_r_ohm, vref_c_ff | vref_dac's output at code 32, as a parallel R and C |
| offsets_mv | offset of each draw |
| offset_sigma_mv, offset_mean_mv | standard deviation (about the mean) and mean of offsets_mv |
| offset_draws | number of draws behind offset_sigma_mv |
| hysteresis_mean_mv, hysteresis_min_mv, hysteresis_max_mv | mean, smallest and largest hysteresis over the draws |
| hysteresis_draws | number of draws behind the hysteresis figures |
| offset_seeds | mismatch seeds of the draws |
| retries | runs repeated after a time step too small |
| cpu_s, cpu_offset_s | ngspice CPU seconds of every run, and of the vref_dac run and the draws |

A missing, unresolved or out-of-order decision, a missing or non-finite input reading, a search
whose flip or trip lies outside its range, a clock crossing that drifts between edges or runs,
a vref_dac output outside 10 ohm to 100 kohm or 1 fF to 10 pF, and a W that is not monotonic
raise ValueError. An ngspice run that fails or lacks a measure raises spice.SimError.

## 2 Test conditions

Every run uses the conditions listed below.

| item | condition |
|---|---|
| cell | sampler (spice/cells/sampler.sp), one instance a search or a draw, sharing only the supply and ideal sources |
| next stage | dff on the same clock behind 1 fF x cfac (5 um of route) on q, 0.15 fF x cfac on qb |
| clock | 6.4 GHz, 15 ps edges, 100 ohm x rfac, and 2 fF x cfac x wlf of route (10 um at 0.2 fF/um) |
| inp, window runs | ideal source behind 50 ohm x rfac into the sampler's input; steps with 1 ps linear edges; levels between cycles change halfway between edges |
| inn, window runs | vdd/2 from an ideal source behind 50 ohm x rfac, one a sampler |
| inp, draws | the same source behind 50 ohm x rfac into a 200 fF x cfac pad |
| inn, draws | vdd/2 behind vref_r_ohm in parallel with vref_c_ff, one a sampler |
| tau | the step's midpoint at the source, after ck's vdd/2 crossing at the pin, which is measured in every run (0.39 ps after the source's at ff to 0.50 ps at ss) |
| decision | q 20 ps before the next edge; q between 0.25 and 0.75 vdd is an error |
| analysis | trapezoidal rule, 5 ps largest step; a run that stops on a time step too small is repeated at 2 ps, then under Gear at 2 ps |

## 3 Figures

Each row below was made by `python3 -m ambl.samplerfig --corner C`, one
run a corner, with one ngspice thread at wlf = 1 and the cells from spice/cells/.

| corner | aperture, ps | instant, ps | tau at W = 0.1 / 0.25 / 0.5 / 0.75 / 0.9, ps | nominal trips after a 0 / a 1, mV | vref_dac output, kohm / fF | offset sigma / mean, mV (32 draws) | hysteresis mean / smallest / largest, mV (32 draws) | CPU s | retries |
|---|---|---|---|---|---|---|---|---|---|
| tt | 9.75 | 6.32 | 1.82 / 4.07 / 6.32 / 9.07 / 11.57 | 4.375 / -4.125 | 9.21 / 214.1 | 12.86 / 0.55 | 8.57 / 7.17 / 10.00 | 193.4 | 0 |
| ss | 11.75 | 8.25 | 2.75 / 5.25 / 8.25 / 11.75 / 14.50 | 3.625 / -3.625 | 12.40 / 240.9 | 13.04 / 0.63 | 6.99 / 5.74 / 8.24 | 169.9 | 0 |
| ss_cold | 14.75 | 10.76 | 4.01 / 6.51 / 10.76 / 14.76 / 18.76 | 2.625 / -2.625 | 12.85 / 240.4 | 12.71 / 0.60 | 5.14 / 3.88 / 6.27 | 197.2 | 0 |
| ff | 7.50 | 4.86 | 0.86 / 2.36 / 4.86 / 6.61 / 8.36 | 6.125 / -5.875 | 6.86 / 188.4 | 12.88 / 0.65 | 11.90 / 10.18 / 14.06 | 280.5 | 2 |
| ff_hot | 6.75 | 4.10 | 0.85 / 1.85 / 4.10 / 5.85 / 7.60 | 7.875 / -7.375 | 7.09 / 187.6 | 13.52 / 0.54 | 15.52 / 13.37 / 18.16 | 198.5 | 0 |

The model bench at ss takes these figures and reads margin_ui = 0.1431 UI (left and right
margins 5.59 and 8.84 ps at ck_e, 6.09 and 8.34 ps at ck_o) at the codes it found before
(53/53, delay 50, vref 30, shift 4), against 0.18 UI with 16 draws behind ideal sources. It was
run as the first part of `python3 benches/lane.py --corner ss --jobs 1`, whose block runs took 744.1 CPU s. At tt the model bench reads 0.3095 UI
against 0.34 UI before, also at its earlier codes (43/43, delay 58, vref 30, shift 3), in
663.4 CPU s (`python3 benches/lane.py --corner tt --stop-before-deck --jobs 1`).

The window opens after the clock's vdd/2 crossing at every corner and is widest at ss_cold. The
rising and the falling flip times of one level differ by at most 0.5 ps at tt and ff_hot, 1.0 ps
at ss_cold and ff and 1.5 ps at ss (W = 0.9), which their mean takes out. The offsets of the 32
draws at tt, in mV, are given below in instance order (seed 3101, then seed 3102).

| draws 1 to 8 | 3.03 | -0.53 | 19.96 | -12.95 | -7.05 | -4.56 | 7.44 | -9.59 |
|---|---|---|---|---|---|---|---|---|
| draws 9 to 16 | -6.56 | 20.84 | 5.86 | 11.89 | -12.95 | 7.43 | -0.51 | 0.98 |
| draws 17 to 24 | -11.63 | 22.85 | 14.91 | -5.52 | -24.53 | 9.42 | -2.12 | -15.49 |
| draws 25 to 32 | 9.42 | 15.43 | 12.87 | 8.43 | 11.88 | -12.52 | -16.50 | -22.00 |

With 64 draws (seeds 3101 to 3104) the same command at tt read an offset sigma of 12.61 mV and a
mean of 1.27 mV, and a hysteresis of 8.48 mV mean, 7.02 smallest and 10.00 largest, in 263 CPU s
(237 of them the draws), by hand on commit f0c5539. The model bench at ss and ss_cold read
12.76 and 12.44 mV over the same 64 draws (doc/notes/model.md). The table above is of the
32 draws made before.

## 4 Accuracy

Every flip time is bracketed to 0.5 ps, each nominal trip to 0.25 mV and each draw's trip to
1 mV. The figures hold the following checks.

- Linearity over the step: at tt, a + b of 20 mV and of 40 mV gave the same brackets as 30 mV at
  every level (ambl.samplerfig's trips and flips with SPAN_MV set to 20 and to 40).
- Time step: at tt a 2 ps largest step moved the nominal trip after a 0 by 0.25 mV, tau at
  W = 0.1 and 0.9 by one bracket (0.5 ps) each, the aperture from 9.75 to 9.25 ps and the
  instant by 0.005 ps (the same functions with the 2 ps step alone). The tails of W are good to
  about 0.5 ps.
- Offsets: the input-pair draws (Nin1 - Nin2) of the 32 instances have a sample sigma of
  12.25 mV against the 14.14 mV expected at 10 mV a device. One standard error of a sigma from
  32 draws is sigma / sqrt(2 (n - 1)), 1.8 mV, so the draws lie about one standard error low.
  tests/test_samplerfig.py holds that spread within three standard errors and fails it at 5 and
  at 20 mV a device. Seed 3101's 16 instances alone spread 10.55 mV and seed 3102's 14.10 mV,
  and the offsets follow them (10.45 and 15.19 mV at tt). The sampler bench reads 16.47 mV over
  its 30 seeds at tt, 1.3 combined standard errors above 12.86 mV.
- Agreement with the sampler bench: the variance ratio of the bench's 30 seeds (16.47 mV) to the
  64 draws at tt (12.61 mV) is F = 1.71, against 1.65 for the larger at 5 % with 29 and 63
  degrees of freedom, so the two disagree at that level. With 32 draws it was 1.64 against 1.83.
  tests/test_samplerfig.py holds the test as a listed miss. The draws see the lane's source and
  vref_dac's nominal output, while the bench draws vref_dac's devices as well and drives inp
  from the resolve run's source; which of these, if any, makes the difference has not been
  found, and a chance difference is not ruled out at this level.
- Source and load: at tt the first two draws behind ideal 50 ohm sources read offsets of 3.5 and
  -0.5 mV and hysteresis of 8 and 8 mV, and behind the lane's source and load 3.03 and -0.53 mV
  and 8.94 and 7.91 mV. vref drifts by less than 0.4 mV over a staircase, and reading the trips
  in inp - vref at the edge takes that drift out.

## 5 CPU time

The draws cost more with 32 instances than with 16. At ss the run with 16 draws behind ideal
sources took 108.8 CPU s (`python3 -m ambl.samplerfig --corner ss` on the previous commit, 66.4 s
of it in the draws), and the run with 32 draws behind the lane's source took 169.9 CPU s, split
as listed below. Both ran on a machine shared with other ngspice runs.

| runs | what | CPU s |
|---|---|---|
| trip_0 to trip_3 | nominal trips, one instance | 2.6 |
| window_0, window_1 | flip times, 10 instances (5 levels, rising and falling) | 33.4 |
| vref_dac | vref_dac's output impedance (ac) | 0.5 |
| offset_3101_0 to offset_3101_2 | trips of the 16 draws of seed 3101 | 68.9 |
| offset_3102_0 to offset_3102_2 | trips of the 16 draws of seed 3102 | 64.5 |

`python3 -m pytest tests/test_samplerfig.py` runs 32 tests, including one simulation at tt (the
nominal trips, the flip times at W = 0.1, 0.5 and 0.9, vref_dac's output and the first two draws,
against the tt row above).

## 6 Design failures

### Runs at ff stopped on a time step too small
- Seen: `python3 -m ambl.samplerfig --corner ff` stopped in a nominal trip run and in the first
  two mismatch runs ("Timestep too small", trouble with node ck0 or x0.tail), at the first clock
  crossing or 20 to 30 ps after an edge. Gear at a 5 ps largest step stopped in all three.
- Cause: not found. The stop moved with any change to the deck (the clock 1 ps later, trapezoidal
  damping xmu of 0.4), and the same draws in one instance alone ran through.
- Fix: each ck carries its 10 um route (2 fF x cfac x wlf, planned in the architecture's section
  "Corners, mismatch, wire loads"), which ended the stop of the nominal run, and a stopped run is
  repeated at a 2 ps largest step, then under Gear at 2 ps. Behind the lane's source and load
  the ff run repeats two draw runs (offset_3101_1 and offset_3102_2, 43 CPU s of stopped runs),
  and no other corner repeats any.
