# Channel: the lane bench's interposer (notes of the channel area)

The channel is the bench's, not the slice's IP. It is a 4 mm trace in a silicon interposer,
a ladder of 40 sections of 0.1 mm, with microbumps and 200 fF of pad and ESD at each end
(architecture, section Channel; design-review finding DR8).

## Files

| file | what |
|---|---|
| ambl/channel.py | the equations: the cross-section's closed forms, the matrices, the skin and dielectric fits, the ladder's element values, S21 from ac, the pulse from an FFT; it also generates the ladder's netlists (`python3 -m ambl.channel`) |
| spice/chan/channel.sp | include this once; it includes the rest (hand-written) |
| spice/chan/chan_ends.sp | chan_pad (200 fF) and chan_bump (0.05 ohm, 15 pH, 15 fF) (hand-written) |
| spice/chan/chan_sections.sp | one 0.1 mm section of 1, 3 or 2 lines (generated) |
| spice/chan/trace_alone.sp, chan_dq.sp, chan_dqs.sp | 40 sections in a row, with ends (generated) |
| benches/channel.py | the channel bench (command bench) |
| benches/plot_channel.py | draws doc/plots/channel_loss.png from the bench's ac.dat |
| tests/test_channel.py | closed forms against hand-solved cases; the files against their generator; transient against the inverse FFT of ac |

Subcircuits (ground is node 0 inside; the deck must define `.param rfac` and `cfac`, as the
corner's header does):

- `chan_dq tx rx agg_a agg_b`: tx is the driver pad (pad and ESD inside), then the bump, the
  victim line, the far bump and the far pad at rx (the samplers' node). agg_a and agg_b are the
  aggressors' near pads; their far ends are open behind a bump and a pad.
- `chan_dqs txp txn rxp rxn`: the strobe's coupled pair, pads and bumps at both ends.
- `trace_alone a b`: one strip of the cross-section with no neighbours, no bumps, no pads.

## Cross-section (stated; not tuned to any crosstalk figure)

A stripline: strips centred between two ground planes in a homogeneous oxide.

| quantity | value | why |
|---|---|---|
| dielectric constant | 4.0 | PECVD oxide |
| loss tangent | 0.005 | stated material figure |
| plane to plane, b | 14 um (6.5 um of oxide either side of the strip) | the single strip's Z0 of 50 ohm (50.6) |
| strip width, w | 5 um | with t and rho: 4 ohm/mm |
| spacing, s (edge to edge) | 5 um (10 um pitch) | routing pitch |
| thickness, t | 1 um | |
| copper film resistivity | 2.0e-8 ohm m | barrier and grain scattering included |

Closed forms, per line and per metre (e = e0 er; K is the complete elliptic integral of the
first kind):

- Zero-thickness strips, exact: C1_0 = 4 e K(k1)/K(k1'), k1 = tanh(pi w/2b) ("Characteristic
  Impedance of the Shielded-Strip Transmission Line", S. B. Cohn, 1954); C_even,0 and C_odd,0
  with ke = tanh(pi w/2b) tanh(pi (w+s)/2b) and ko = tanh(pi w/2b) coth(pi (w+s)/2b)
  ("Shielded Coupled-Strip Transmission Line", S. B. Cohn, 1955, equations (2), (3), (5), (6)).
- Thickness: the edge fringing capacitance Cf(t) of the 1954 paper (Cf(0) = (e/pi) 2 ln 2, the
  1955 paper's equation (13)); C1_t = 4 e w/(b - t) + 4 Cf(t) (w/(b - t) >= 0.35; here 0.385);
  the pair by the 1955 paper's equations (18) and (20), written for capacitance:
  C_even = C1_t - (Cf(t)/Cf(0)) (C1_0 - C_even,0), C_odd = C1_t + (Cf(t)/Cf(0)) (C_odd,0 - C1_0)
  (t/b <= 0.1, here 0.071; s >= 5 t, here equal). Cf(t)/Cf(0) = 1.237.
- The equation numbers of the 1955 paper are as quoted by the notes of the wcalc
  transmission-line calculator; the paper itself was not at hand. The hand-solved cases in
  tests/test_channel.py check the formulas as written here, not the citation.
- Matrices: Cm = (C_odd - C_even)/2. For the victim between two aggressors each neighbour is
  taken pairwise (each shields its side): the victim's ground capacitance is 2 C_even - C1_t.
  The medium is homogeneous, so L = (er/c^2) C^-1 exactly and G = w tan(delta) C.

Per mm (calculated from the closed forms by `python3 -m ambl.channel`): single strip L 0.3376 nH, C 0.1318 pF, Z0 50.6 ohm,
6.67 ps; victim between two aggressors C 0.1378 pF (0.0179 pF to each neighbour), Z0 49.3 ohm.
**Cm/C = 0.1297, k = 0.1323** to each neighbour (0.0175 between the two aggressors, across the
victim). The strobe pair: Cm/C = k = 0.1326, odd-mode Z0 43.7 ohm (87.4 ohm differential).
In one dielectric the two couplings are equal (TEM), so the forward crosstalk nearly cancels
and what remains is the backward wave, Kb = (Cm/C + k)/4 = 0.0655.

## Loss: the fit

Each line: R_dc = 0.4 ohm a section (4 ohm/mm), then 7 parallel R-L pairs in series (corners
3 MHz to 300 GHz) that follow R_s sqrt(f) (1 + j) within 3.6 % from 10 MHz to 100 GHz (the
skin term is causal, so its reactance equals its resistance), then the self inductance. Each
capacitor of the Maxwell matrix (to ground and mutual) carries 7 series R-C pairs (corners
10 MHz to 300 GHz) whose conductance follows w C tan(delta) within 3.7 %; the main capacitor
is trimmed so that the capacitance at 6.4 GHz is the cross-section's. tan(delta) is stated;
R_s is the one fitted term: **R_s = 5.57e-5 ohm/mm/sqrt(Hz)** (4.45 ohm/mm at 6.4 GHz) puts the
trace alone in 50 ohm at 2.55 dB at 6.4 GHz, tt. The dielectric gives only 0.03 dB of it. The
fitted R_s is larger than the strip's own skin resistance: it stands for the planes' return
path, roughness and everything else the 2.5 dB of the specification holds.

## Results (command bench)

`python3 benches/channel.py --corner tt` (and `--corner ss`, `--corner ff`), by hand, recorded in
commit c2009f6. The raw data stay in the run folder. The figures come from ngspice runs of the ladder netlists, except z0_hf_ohm,
tof_ps, cm_over_c and k_l, which are closed forms of the cross-section (printed as calc_*). ss_cold and ff_hot were not run: the channel has no temperature
term, and their vdd, rfac and cfac equal those of ss and ff, so they are the same.

| figure | tt | ss | ff |
|---|---|---|---|
| loss_db (trace alone, 6.4 GHz, 50 ohm) | 2.550 | 2.853 | 2.292 |
| z0_ohm (abs sqrt(Zopen Zshort) at 6.4 GHz) | 60.2 | 57.6 | 64.0 |
| z0_hf_ohm (sqrt(L/C), lossless limit) | 50.6 | 47.2 | 54.9 |
| delay_ps (phase delay at 6.4 GHz) | 30.75 | 33.61 | 27.85 |
| tof_ps (sqrt(LC) x 4 mm) | 26.69 | 28.62 | 24.60 |
| cm_over_c, k_l | 0.1297, 0.1323 | same | same |
| xtalk_a_mv, xtalk_b_mv (peak at the victim's open far pad) | 33.9, 33.9 | 30.9, 30.9 | 37.3, 37.3 |
| agg_far_max_mv (aggressor's open far end) | 703 | 668 | 739 |
| pulse_peak_err_pct, pulse_rms_err_pct (trace, tran against FFT of ac) | 0.61, 0.078 | 0.52, 0.068 | 0.71, 0.089 |
| xtalk_fft_peak_err_pct, xtalk_fft_rms_err_pct (chan_dq, tran against FFT of ac) | 0.020, 0.008 | 0.011, 0.006 | 0.016, 0.007 |
| dqs_sdd21_db (strobe pair, pads and bumps, 2 x 50 ohm, 6.4 GHz) | -3.52 | -4.15 | -2.94 |

- z0: the line's impedance at 6.4 GHz is 60 ohm, not 50: at 6.4 GHz the resistance is still
  0.6 of w L, and the skin term's internal inductance adds a third to L. Its lossless limit is
  50.6 ohm. The delay is 7.69 ps/mm at 6.4 GHz (6.67 ps/mm lossless) for the same reason.
- Crosstalk, DR8: DR8 estimated about 50 mV a neighbour (Cm/C = 0.1, k = 0.2, so Kb = 0.075).
  This cross-section gives Kb = 0.0655, whose saturated figure would be 2 Kb x 0.35 V = 46 mV;
  the ladder gives 33.9 mV at tt and 30.9 mV at ss, about two thirds of DR8's estimate, because
  the loss and the pads slow the reflected edge below saturation. It is the mechanism DR8
  described: the spike starts when the aggressor's wave reaches its open far end (108 ps after
  the aggressor's source edge starts at 50 ps, 50 % point), peaks at 156 ps and lasts about 80 ps
  at half height; a falling aggressor gives the same with the sign reversed. Two neighbours
  switching together add: about 68 mV at tt one way.
- Pulse against FFT: one UI (78.125 ps between 50 % points, 15 ps edges, 1 V behind 50 ohm),
  transient at 0.25 ps steps against the inverse FFT of the ac S21 on a 50 MHz grid to 100 GHz
  (DC from .op, zero above 100 GHz): the tolerance in tests/test_channel.py is 3 % on the peak
  and 1 % of the peak rms over 2 ns; both hold with room (0.6 % and 0.08 % at tt).
- Cost in transient, at 0.25 ps steps, one ngspice thread (hand-made decks, not in the
  repository): chan_dq alone took 5.6 s for 2 ns
  (a 6.4 GHz pattern on the victim, aggressors quiet), chan_dqs alone 3.5 s for 2 ns (a 6.4 GHz
  differential clock), and the xtalk deck (two copies of chan_dq) 25 s for 2 ns. Over a 26.5 ns
  lane run that is of the order of 75 s for chan_dq and 45 s for chan_dqs (scaled, not run).

## What the model leaves out (not run, not checked)

- The three-line matrix is pairwise (each neighbour from the two-strip closed form); no field
  solver was run to check it. Coupling between the DQ lines and the strobe pair, and to further
  DQ lines, is not modelled.
- The thick-strip forms sit at the edges of their stated ranges (s = 5 t; t/b = 0.071).
- No proximity effect (no mutual resistance); the planes are ideal conductors (their loss is
  inside the fitted R_s). The bump is lumped (R, L in series, 15 fF on its interposer side).
- R_s is fitted at tt only; the other corners scale every R and C by rfac and cfac (the
  inductors are not scaled), so loss_db moves with them (2.29 to 2.85 dB); the channel_loss row
  is judged at tt only.

Design failures of this area: doc/design-notes.md, section "Channel (the bench's interposer)".
