# Sampler window and offset for the link model: design notes

## 1 Method

The link model takes the sampler's timing and offset at a corner from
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
is the midpoint of its closest 0 and 1, read by the sampler bench's own trip_mv. The offset of a
draw is the mean of its two trips and its hysteresis is their difference. The 16 draws are 16
sampler instances of one deck under seed 3101, the first of the sampler seeds, so every device
of every instance (its next stage included) has its own delvtrand draw.

The function returns the figures in the table below.

| key | meaning |
|---|---|
| aperture_ps | tau(0.9) - tau(0.1) |
| instant_ps | tau(0.5), after the clock's vdd/2 crossing (negative if before it) |
| w_tau_ps, w_value | W sampled at 0.1, 0.25, 0.5, 0.75 and 0.9: tau and W |
| tau_rise_ps, tau_fall_ps | flip times of the rising and the falling steps, whose mean is w_tau_ps |
| tau_resolution_ps | widest bracket of a flip time |
| trip_up_mv, trip_down_mv | nominal trips after a 0 and after a 1 (inp - vref) |
| offsets_mv | offset of each draw |
| offset_sigma_mv, offset_mean_mv | standard deviation (about the mean) and mean of offsets_mv |
| hysteresis_mean_mv, hysteresis_max_mv | mean and largest hysteresis over the draws |
| n_offset_samples, offset_seed | number of draws (16) and their seed |
| retries | runs repeated after a time step too small |
| cpu_s | ngspice CPU seconds of every run, repeated runs included |

A missing, unresolved or out-of-order decision, a search whose flip or trip lies outside its
range, a clock crossing that drifts between edges or runs, and a W that is not monotonic raise
ValueError; an ngspice run that fails or lacks a measure raises spice.SimError.

## 2 Test conditions

Every run uses the conditions listed below.

| item | condition |
|---|---|
| cell | sampler (spice/cells/sampler.sp), one instance a search or a draw, sharing only the supply and ideal sources |
| next stage | dff on the same clock behind 1 fF x cfac (5 um of route) on q, 0.15 fF x cfac on qb |
| clock | 6.4 GHz, 15 ps edges, 100 ohm x rfac, and 2 fF x cfac x wlf of route (10 um at 0.2 fF/um) |
| inp | ideal source behind 50 ohm x rfac into the sampler's input; steps with 1 ps linear edges; levels between cycles change halfway between edges |
| inn | vdd/2 (vref code 32) from an ideal source behind 50 ohm x rfac, one a sampler |
| tau | the step's midpoint at the source, after ck's vdd/2 crossing at the pin, which is measured in every run (0.39 ps after the source's at ff to 0.50 ps at ss) |
| decision | q 20 ps before the next edge; q between 0.25 and 0.75 vdd is an error |
| analysis | trapezoidal rule, 5 ps largest step; a run that stops on a time step too small is repeated at 2 ps, then under Gear at 2 ps |

inn is not taken from a vref_dac cell. One DAC feeding every instance would pass each instance's
kickback to all the others, so each sampler has its own source at the level of the DAC's code 32.

## 3 Figures

Each row below was made by `python3 -m ambl.samplerfig --corner C`, one run a corner, with one
ngspice thread at wlf = 1 and the cells from spice/cells/.

| corner | aperture, ps | instant, ps | tau at W = 0.1 / 0.25 / 0.5 / 0.75 / 0.9, ps | nominal trips after a 0 / a 1, mV | offset sigma / mean, mV | hysteresis mean / largest, mV | CPU s | retries |
|---|---|---|---|---|---|---|---|---|
| tt | 9.75 | 6.32 | 1.82 / 4.07 / 6.32 / 9.07 / 11.57 | 4.375 / -4.125 | 10.44 / 1.56 | 8.4 / 9 | 84.9 | 0 |
| ss | 11.75 | 8.25 | 2.75 / 5.25 / 8.25 / 11.75 / 14.50 | 3.625 / -3.625 | 10.61 / 1.66 | 7.3 / 8 | 82.0 | 0 |
| ss_cold | 14.75 | 10.76 | 4.01 / 6.51 / 10.76 / 14.76 / 18.76 | 2.625 / -2.625 | 10.46 / 1.50 | 5.4 / 6 | 105.2 | 0 |
| ff | 7.50 | 4.86 | 0.86 / 2.36 / 4.86 / 6.61 / 8.36 | 6.125 / -5.875 | 10.47 / 1.63 | 12.0 / 14 | 118.5 | 1 |
| ff_hot | 6.75 | 4.10 | 0.85 / 1.85 / 4.10 / 5.85 / 7.60 | 7.875 / -7.375 | 10.90 / 1.81 | 15.5 / 17 | 72.1 | 0 |

The window opens after the clock's vdd/2 crossing at every corner and is widest at ss_cold. The
rising and the falling flip times of one level differ by at most 0.5 ps at tt and ff_hot, 1.0 ps
at ss_cold and ff and 1.5 ps at ss (W = 0.9), which their mean takes out. The offsets of the 16
draws at tt, in mV, are given below in instance order.

| draws 1 to 8 | 3.5 | -0.5 | 20.0 | -13.0 | -7.0 | -4.5 | 7.5 | -9.5 |
|---|---|---|---|---|---|---|---|---|
| draws 9 to 16 | -6.5 | 21.0 | 6.0 | 12.0 | -12.5 | 7.5 | -0.5 | 1.5 |

## 4 Accuracy

Every flip time is bracketed to 0.5 ps, each nominal trip to 0.25 mV and each draw's trip to
1 mV. The figures hold the following checks.

- Linearity over the step: at tt, a + b of 20 mV and of 40 mV gave the same brackets as 30 mV at
  every level (ambl.samplerfig's trips and flips with SPAN_MV set to 20 and to 40).
- Time step: at tt a 2 ps largest step moved the nominal trip after a 0 by 0.25 mV, tau at
  W = 0.1 and 0.9 by one bracket (0.5 ps) each, the aperture from 9.75 to 9.25 ps and the
  instant by 0.005 ps (the same functions with the 2 ps step alone). The tails of W are good to
  about 0.5 ps.
- Offsets: the input-pair draws (Nin1 - Nin2) of the 16 instances have a sample sigma of 10.5 mV
  against the 14.1 mV expected at 10 mV a device, and the offsets follow them (correlation
  -0.94 at tt). offset_sigma_mv is therefore the sigma of these draws, 10.4 to 10.9 mV, below the
  16.47 mV that the sampler bench reads over 30 seeds at tt. With 32 draws,
  `python3 -m ambl.samplerfig --corner tt --draws 32` reads 13.31 mV (mean 0.66 mV, hysteresis
  8.4 mV mean and 10 mV largest) in 164.6 CPU s, and its first 16 offsets are those above.
- Hysteresis: the nominal cell reads 8.5 mV at tt here, with 50 ohm on both inputs, where the
  sampler bench read 12.2 mV in 4 mV steps with the 200 fF pad on inp and vref_dac on inn. The
  cause of the difference is not isolated.

## 5 CPU time

The budget is 120 CPU s at ss. The ss run took 82.0 CPU s on a machine shared with other ngspice
runs, split as listed below.

| runs | what | CPU s |
|---|---|---|
| trip_0 to trip_3 | nominal trips, one instance | 3.3 |
| window_0, window_1 | flip times, 10 instances (5 levels, rising and falling) | 23.8 |
| offset_0 to offset_2 | trips of the 16 draws | 55.0 |

`python3 -m pytest tests/test_samplerfig.py` runs 27 tests in 20.8 CPU s, including one
simulation at tt (the nominal trips, the flip times at W = 0.1, 0.5 and 0.9 and the first two
draws, against the tt row above).

## 6 Design failures

### Runs at ff stopped on a time step too small
- Seen: `python3 -m ambl.samplerfig --corner ff` stopped in a nominal trip run and in the first
  two mismatch runs ("Timestep too small", trouble with node ck0 or x0.tail), at the first clock
  crossing or 20 to 30 ps after an edge. Gear at a 5 ps largest step stopped in all three.
- Cause: not found. The stop moved with any change to the deck (the clock 1 ps later, trapezoidal
  damping xmu of 0.4), and the same draws in one instance alone ran through.
- Fix: each ck carries its 10 um route (2 fF x cfac x wlf, planned in the architecture's section
  "Corners, mismatch, wire loads"), which ended the stop of the nominal run, and a stopped run is
  repeated at a 2 ps largest step, then under Gear at 2 ps. The ff run now repeats one run
  (offset_1, 20.8 CPU s more), and no other corner repeats any.
