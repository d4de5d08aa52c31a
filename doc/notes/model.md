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

The model bench trains twice, both times without mismatch. The table below lists the trainings.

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
14.62 to 5.62 ps and the margin from 0.2706 to 0.3858 UI. The test asserts those codes and
figures.

## 4 Figures

The model bench at each corner, `python3 benches/lane.py --corner C --stop-before-deck --jobs 1`
(wlf = 1), gave the figures below. margin_ui is at the aggressors' worst phase, and the margin at
the lane's own phase is given beside it. Both phases are in ps after the victim's launches.

| corner | codes pu / pd, delay, vref | train_us | margin_ui at worst phase | margin at lane's phase | left / right, ck_e and ck_o, ps | CPU s |
|---|---|---|---|---|---|---|
| tt | 42 / 42, 58, 30 | 22.75 | 0.291 at 31.74 | 0.375 at 66.77 | 11.4 / 19.5, 12.8 / 18.4 | 681 |
| ss | 52 / 52, 50, 30 | 22.79 | 0.153 at 70.80 | 0.225 at 24.18 | 6.0 / 12.1, 6.3 / 11.6 | 688 |
| ss_cold | 51 / 50, 35, 32 | 22.86 | 0.090 at 63.48 | 0.158 at 14.35 | 3.5 / 12.3, 4.9 / 11.2 | 768 |
| ff | 34 / 34, 53, 31 | 22.77 | 0.392 at 12.21 | 0.481 at 46.40 | 15.3 / 22.5, 16.6 / 20.7 | 696 |
| ff_hot | 34 / 34, 27, 31 | 22.90 | 0.383 at 68.36 | 0.403 at 52.68 | 23.8 / 15.9, 24.4 / 15.0 | 612 |

The crosstalk records moved 0.022 to 0.056 mV in their last UI at the five corners (limit 0.2).
Before the phase sweep, the offset credit and the longer records, the same bench read 0.1815 UI
at ss with 668 CPU s and 0.1175 UI at ss_cold with 700 CPU s (commit 7bcfb25), and the training's
codes and train_us were the same as above. The longer transmit run adds about 20 CPU s a run at
ss. The CPU time of these runs varies with the machine's load by more than that.

The timing budget at ss below was printed by `python3 -m ambl.budgets --corner ss --jobs 1` (the
command behind `make budget CORNER=ss`), with the aggressors at their worst phase of 70.80 ps. The
trained instant is set by training at the lane's phase, so the centring row grows at the worst one.

| term, ps | ck_e | ck_o |
|---|---|---|
| unit interval | 78.12 | 78.12 |
| intersymbol interference | -26.81 | -26.81 |
| crosstalk | -10.18 | -10.12 |
| sampler aperture | -0.03 | -0.07 |
| offset, hysteresis, noise, vref step | -8.96 | -9.10 |
| random jitter, 2 x 7.03 x 1 ps | -14.07 | -14.07 |
| centring of the trained instant | -6.14 | -5.28 |
| margin, twice the smaller side | 11.94 | 12.68 |

At ss the model's waveform over the lane's own bit streams lies 12 mV rms from the transistor
lane's dq, and its eye there is 269.9 mV against the lane's 259.5 mV (a script kept in a run
folder, on a by-hand lane at ss, eyes read at the clocks' crossings). In CI's run of commit
a8dc595 the lane prints model_error_pct of 1.0 to 4.6 % at the five corners. The lane has not
been run since the crosstalk records were lengthened.

## 5 Known limits

- The offset sigma comes from 16 draws of one seed, 10.4 to 10.9 mV over the corners, while the
  sampler bench's 30 seeds give 16.47 mV at tt (doc/notes/samplerfig.md). The margin takes the
  16-draw figure.
- Step responses are held at their value 8 UI after launch; at tt they are within 0.7 mV of the
  swing there.
- The band's offset term of 3 sigma / sqrt(2) assumes that both samplers share one trained vref
  and have no offset trim. The model bench trains once, without offsets. A second training with
  a drawn pair and the skew of the dly bench's worst seed is not built yet.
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
