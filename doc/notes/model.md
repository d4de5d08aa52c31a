# Link model and training

The link model (ambl/model.py) stands for the slice at one corner. It is built from block runs
made at that corner (ambl/sims.py, ambl/samplerfig.py, ambl/drvcodes.py) and is what the logic
trains against in cocotb (ambl/train.py). `make budget CORNER=C` prints its eye and budgets,
`make train CORNER=C` runs the calibration and training on it, and the sign-off bench `model`
(`python3 benches/lane.py --stop-before-deck`) prints margin_ui and train_us. The lane bench makes
the same runs and then the whole deck at the codes the logic found.

## 1 Block runs of a corner

The runs below are made by `ambl.sims.run_blocks` in this order. The sampler, the strobe shape
and the driver's chain run side by side, then the strobe run.

| run | what it holds | figures taken |
|---|---|---|
| unit conductances | one driver segment on and one off, pad held at vdd/2 (ambl.drvcodes) | impedance of n segments, pull-up and pull-down |
| calibration | zq_cal in cocotb against the replica of those impedances and the comparator's hysteresis | pull-up and pull-down codes (n + 1 segments) |
| sampler | ambl.samplerfig: flip times of small steps, then 64 mismatch draws behind the lane's source and load | aperture, sampling instant, W(tau), offset sigma with its count of draws, hysteresis, each draw's offset |
| strobe shape | the strobe path at codes 0, 64 and 127, strb_buf unloaded (ambl.strobe) | d(c) - d(0), interpolated between the codes |
| transmit run | slice_tx at the calibrated codes and 3 boost segments into chan_dq, both samplers' inputs at dq with their clocks held | rise and fall step responses of an even and an odd bit, the responses of a lone one and a lone zero, levels, flight, launch, crosstalk of each aggressor's step over 700 ps (A before the victim's first bit, B after its last) |
| ck_o's trim tables | ambl.strobe.cko_trim_table on the nominal netlist and under the draws of the dly bench's worst seed at the corner (ambl.sims.WORST_DLY_SEED) | ck_o's edge at each trim code less at code 32, and ck_o's skew at code 32, of each |
| strobe run | bench DQS, chan_dqs, strobe_path and slice_rx at code 0, div8's reset released half a strobe period after a ck_e edge | ck_e and ck_o phases, the release phase met, ck_e edges to the first rck, rck's delay |

## 2 Equations

The waveform at the sampler input superposes the measured steps, one a transition, each of its own
direction and bit parity, a correction for every pair of transitions one UI apart, and the
aggressors' crosstalk steps:

    v(t) = v_low + sum_m [b_m > b_(m-1)] s_rise,p(m)(t - T_m) - [b_m < b_(m-1)] s_fall,p(m)(t - T_m)
                 + sum over lone bits m, c_one or c_zero (t - T_m)
                 + sum over aggressors, sum_k (a_k - a_(k-1)) x(t - t_k)

A lone bit m (b_(m-1) = b_(m+1) differing from b_m) takes c_one = p_one - (s_rise,even -
s_fall,odd shifted one UI), with p_one the measured response of a lone one, and c_zero likewise.
The transmit chain does not superpose without it: at ss a lone one's response at dq lies 171 mV
under the sum of its two steps at its middle.

A sampler clocked at t_ck decides on v averaged over its weight W at eleven quantiles. ck_e at code
c rises at t_ck_e(0) + d(c) and ck_o at t_ck_o(0) + d(c), modulo 156.25 ps. The word read at the
r-th rck edge holds the ck_o and ck_e samples of the eight strobe periods before the edge E_r that
made it, E_0 being the first ck_e edge after div8's reset release.

The peak-distortion eye takes the lowest one and the highest zero at each phase over every pattern
of the 12 bits before the sampled one and the 3 after it, by a search over the last two bits, and
every aggressor pattern.

The timing margin at 1e-12 is measured from the trained instant of each sampler to the eye's
edges where the lowest one clears vref + o + dv and the highest zero stays under vref + o - dv.
The edges are interpolated between the points of a 0.5 ps grid. The band is

    dv = 3 sigma_offset / sqrt(2) + hysteresis / 2 + half a vref step.

Training sets one vref for both samplers, so it absorbs the mean of their offsets o_e and o_o and
leaves (o_e - o_o) / 2 to each, whose sigma is sigma_offset / sqrt(2). The offset o of each
sampler is 0 unless a pair is drawn. A drawn pair moves each sampler's threshold in training and
in the margin, and then takes the place of the offset term in dv. sigma_offset comes from the 64
draws of the sampler run at the same corner, and the bench prints it with its count
(offset_sigma_mv, offset_draws).

Random jitter and input noise are one Gaussian term at each edge. The noise is turned into time
through the slope k of the eye's boundary where it crosses the band at that edge, and each edge
moves inward by

    Q sigma_edge,  sigma_edge = sqrt(sigma_rj^2 + (sigma_noise / k)^2),  Q(1e-12) = 7.034,

with sigma_rj = 1 ps and sigma_noise = 1 mV, both assumed. At ss the slopes lie between about 6
and 13 mV/ps, so the noise adds 0.003 to 0.013 ps to each edge's sigma. Counting the noise in the
band at 7 sigma as well as the jitter at 7 sigma described an event far below 1e-12.

ck_o keeps up to one step of its trim table after training. The step is read from the table of
the dly bench's worst seed at the corner, made by the model's own strobe run under that seed's
draws: that seed's part trains to the code k whose table value puts its ck_o where the nominal
part's sits at the trained code (its skew less the nominal skew taken off), and ck_o is moved
T[k + 1] - T[k] late or T[k] - T[k - 1] early, whichever leaves the smaller side. ck_e carries no
such term. margin_ui is twice the smallest of the four margins (left and right of ck_e and ck_o),
in UI, and is computed by one function (`ambl.model.margin_ui`) that the model bench, `make
budget` and the tests share. The random jitter and the noise are assumed, so the margin is an
estimate.

The aggressors' phase is swept over one UI in 32 steps of 2.44 ps, both aggressors together, at
the first training's codes. A and B are not swept apart, because they stand for neighbouring
lanes launched from the same clock. The logic then trains again with the aggressors at the
phase with the smallest margin_ui, and the printed margin is read at that phase from that
training, because a link trains with its neighbours wherever they sit. The first training's
margin at the worst phase and at the lane's own phase are printed beside it
(margin_ui_first_training, margin_ui_lane_phase). Only the crosstalk moves with the phase, so
the intersymbol part of the eye is found once a sampler.

Each crosstalk record runs 700 ps from its aggressor's step and must move less than 0.2 mV in its
last UI, or the transmit run stops with an error. The model holds a record's last value, so a
record cut short drops the tail of every aggressor bit. At ss a record of 290 ps still moved 3.4
mV in its last UI, one of 400 ps 0.45 mV, and one of 700 ps 0.05 mV (`ngspice -b` on a copy of the
model bench's transmit deck at ss, with A's step at 1500 ps, B's at 8500 ps and the run to
10.1 ns).

## 3 What training sees

`ambl.model.training_link` gives the cocotb harness a comparator on the replica (impedances of
the unit run, the sampler's hysteresis) and, at each rck edge, the word the samplers would decide
at the current delay, vref and trim codes from the bits the logic sent and two PRBS9 aggressors.
The aggressors' edges fall at the lane's phase unless the saved model names another
(`ambl.model.save(blocks, path, agg_phase_ps=...)`). There is no noise in training, and each
sampler keeps its last decision over its hysteresis. A model saved with a pair of drawn offsets
(`offsets_mv={"e": ..., "o": ...}`) moves each sampler's threshold by its own offset, and one
saved with a skew (`cko_skew_ps`) moves ck_o.

The model bench trains twice, both times without mismatch; the lane bench trains once, as the
first below, and makes no run of the worst seed, since it takes the first training's codes
alone. The table below lists the trainings.

| training | aggressors | printed as | used for |
|---|---|---|---|
| first | the lane's phase | first_* | the lane's codes, margin_ui_first_training, margin_ui_lane_phase |
| at the worst phase | the worst phase at the first one's codes | phase_* | margin_ui |
| second, late and early (on request, `--second-training`) | the same worst phase | second_late_*, second_early_* | margin_ui becomes the worst of the three |

Each training prints its codes, its error, its time, the centring row of each sampler
(first_centring_e_ps and so on), the worst seed's code and steps, and its margin. train_us is the
longer of the first two trainings. The second training takes the worst seed's skew less the
nominal part's, once late and once early, with that seed's trim table, and the corner's largest
and smallest offset draws on ck_e's and ck_o's samplers. It carries no skew row, because its skew
is drawn.

The worst seed's reach is printed against what that seed needs (cko_reach_*): the reach is the
seed's table at code 0 or code 63, on the side that takes its skew out, and the need is its skew
at code 32 plus half the difference of the two samplers' windows (the eye open at one vref with
half the hysteresis either side) at the corner's extreme offset pair, which the trim's search at
the window's edges must also cover. The fraction of parts whose skew lies past the reach cannot
come from one seed; the dly bench prints it from its own run of many seeds.

`python3 -m pytest -q tests/test_offsets.py` trains the logic on a synthetic eye 120 mV high on
60 ps linear edges, where 1 mV off the middle (vref code 32) moves each edge 0.5 ps. Offsets of
+20 mV on both samplers must move vref down by 3 or 4 codes (20 mV is 3.66 steps) and leave the
margin within 0.035 UI of the offset-free one, which is what half a vref step can cost. Offsets of
+20 and -20 mV must leave vref within a code of the middle and cost 20 ps (0.256 UI) within
0.02 UI. `tests/test_train_twice.py` trains on the same eye with 12 mV of crosstalk from each aggressor
that falls on the eye's rising edge at the worst phase (68.36 ps): the first training sets delay
code 65 and the one at the worst phase code 68, 4.5 ps later, which takes the centring row from
14.62 to 5.62 ps and the margin from 0.2706 to 0.3858 UI. With the seed 10 ps off either way
and offsets of +20 and -20 mV the second training sets ck_o's trim to 24 (late) and 42 (early),
8 and 10 codes from 32, since the opposite offsets narrow ck_o's window at one vref; with the
seed 50 ps off both signs stop on CKO_RANGE and print -1.0 UI. The tests assert those codes and
figures.

## 4 Figures

The model bench, `python3 benches/lane.py --corner C --stop-before-deck --jobs 1` (wlf = 1), was
run by hand on commit f0c5539 at the corners below, on a shared machine. The phases are in ps
after the victim's launches, and the codes are delay, vref and ck_o's trim.

| corner | first training's codes | margin at the lane's phase | worst phase | first training there | codes at the worst phase | margin_ui | train_us, first / at worst phase | offset sigma, 64 draws | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| tt | 94, 31, 24 | 0.4200 at 63.95 | 31.74 | 0.3928 | 40, 31, 17 | 0.3913 | 35.50 / 36.84 | 12.61 mV | 1011 |
| ss | 32, 31, 27 | 0.2916 at 20.52 | 68.36 | 0.2662 | 67, 32, 26 | 0.2525 | 36.09 / 34.89 | 12.76 mV | 958 |
| ss_cold | 18, 32, 22 | 0.2913 at 10.92 | 58.59 | 0.2277 | 19, 31, 21 | 0.2865 | 35.55 / 35.32 | 12.44 mV | 1120 |
| ff | 29, 31, 15 | 0.5215 at 43.72 | 9.77 | 0.4755 | 29, 31, 20 | 0.4984 | 38.12 / 35.32 | 12.61 mV | 1146 |
| ff_hot | 82, 31, 21 | 0.5114 at 50.24 | 68.36 | 0.4827 | 80, 31, 24 | 0.5191 | 37.87 / 37.86 | 13.13 mV | 946 |

On commit f5eb24e the model bench at ss and `python3 -m ambl.budgets --corner ss_cold --jobs 1`
gave the same codes, tables and margins.

The budgets at the counted training's codes and the worst phase are given below, from the same
runs, beside those of `python3 -m ambl.budgets --corner C --jobs 1` (the command behind `make
budget CORNER=C`) on commit 273ca5f, before the changes. Before them the noise stood in the band
at 7 sigma and the random row held the jitter alone, and no skew row was counted.

| term, ps | ss before, ck_e / ck_o | ss, ck_e / ck_o | ss_cold before, ck_e / ck_o | ss_cold, ck_e / ck_o |
|---|---|---|---|---|
| unit interval | 78.12 / 78.12 | 78.12 / 78.12 | 78.12 / 78.12 | 78.12 / 78.12 |
| intersymbol interference | -21.70 / -19.81 | -19.74 / -21.27 | -22.07 / -23.75 | -20.47 / -21.83 |
| crosstalk | -10.42 / -10.02 | -10.75 / -11.24 | -10.64 / -10.70 | -10.23 / -10.58 |
| sampler aperture | -0.03 / -0.04 | -0.03 / 0.01 | -0.03 / 0.01 | 0.05 / 0.04 |
| offset, hysteresis, vref step (before: and noise) | -9.86 / -9.77 | -8.08 / -8.21 | -9.45 / -9.61 | -7.26 / -7.29 |
| random jitter and noise (before: jitter alone) | -14.07 / -14.07 | -14.20 / -14.20 | -14.07 / -14.07 | -14.18 / -14.18 |
| centring of the trained instant | -3.19 / -4.60 | -1.06 / -2.20 | -7.26 / -1.23 | -1.19 / -0.80 |
| ck_o skew left after the trim | not counted | 0.00 / -1.29 | not counted | 0.00 / -1.11 |
| margin, twice the smaller side | 18.85 / 19.82 | 24.26 / 19.72 | 14.60 / 18.78 | 24.85 / 22.38 |
| margin_ui | 0.2412 | 0.2525 | 0.1869 | 0.2865 |

The worst seed (2102 at both corners, ambl.sims.WORST_DLY_SEED) read a skew of -15.80 ps at ss
and -6.11 ps at ss_cold from the model's own strobe run. Its table's steps at the code it trains
to were 0.645 ps at ss and 0.555 ps at ss_cold, and its reach on the late side 19.89 and 17.34 ps
against 16.69 and 7.85 ps needed, of which 0.90 and 1.73 ps are half the difference of the two
samplers' windows at the extreme offset pair. The calibration codes at ss_cold moved from 51 / 50
to 52 / 51 with the 64 draws' hysteresis (5.03 mV against 5.14), which changed the transmit eye
and the first training's codes (18, 30, 26 before).

At ss the model's waveform over the lane's own bit streams lies 12 mV rms from the transistor
lane's dq, and its eye there is 269.9 mV against the lane's 259.5 mV (a script kept in a run
folder, on a by-hand lane at ss, eyes read at the clocks' crossings). The lane has not been run
on this commit.

## 5 Known limits

- The offset sigma comes from 64 draws behind the lane's source at the same corner. At tt those
  draws read 12.61 mV against the sampler bench's 16.47 mV over 30 seeds, which an F test at 5 %
  finds to differ (doc/notes/samplerfig.md). Scaled by that ratio the offset term would take the
  margin at ss from 0.2525 to 0.2150 UI and at ss_cold from 0.2865 to 0.2530 UI (the saved models
  of the runs above, with the tables of ambl.budgets at the same codes and phase).
- Step responses are held at their value 8 UI after launch; at tt they are within 0.7 mV of the
  swing there.
- The band's offset term of 3 sigma / sqrt(2) assumes that both samplers share one trained vref
  and have no offset trim.
- Training runs at the lane's phase and at the worst phase that the sweep at the first one's
  codes finds. The other phases are read at the first one's codes.
- The skew row takes one seed's table and skew. How many parts lie past the trim's reach is the
  dly bench's figure.
- The strobe shape is interpolated between three codes, off by at most 1.09 ps (ss_cold) against
  the dly bench's scan of every code at seed 2101, where the mean step is 2.18 ps.

## 6 The model's fault

The sign-off fault of the model (tests/faults/strb_buf_ck_o_stage.patch) gives strb_buf's ck_o
output pull-up two fins instead of twenty: ck_o rises 50.7 ps late at tt, training finds a delay
window of three codes (39 to 41, against 39 to 78), and the model's margin reads -1.0 UI at tt and
-0.06 UI at ff_hot (`python3 benches/lane.py --corner C --stop-before-deck` on a patched copy). Two
slips were tried first and left out, because a fault must turn a passing item into a failing one:
predrv's gp_mid pull-up at one fin (0.34 to 0.27 UI at tt, 0.38 to 0.37 UI at ff_hot: the row
still passes there, and fails only at ss and ss_cold, where it fails as built) and boost_dly's
last y stage at 24 fins instead of 128 (0.30 UI at ff; at tt the transmit run stopped on a lone
zero that did not settle back, and a stop is no catch).
