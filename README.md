# AMBL: one DQ slice of an HBM-style DRAM interface on ASAP7

AMBL is the write-direction DQ slice of a memory controller's DRAM interface, in the style of HBM
over a silicon interposer. It carries one single-ended data bit at 12.8 Gb/s (UI 78.125 ps) with a
forwarded differential 6.4 GHz strobe, on ASAP7 low-threshold FinFETs (nmos_lvt, pmos_lvt, kit
cells _L) at 0.7 V +-5 % and 0 to 105 C, pre-layout on predictive models. The transmitter is a
synthesised 2:1 stage, an 8:1 tree of CMOS 2:1 muxes and a source-series-terminated driver of 64
segments with edge pre-emphasis. The far end is the slice's own receiver: a differential strobe
receiver, a 128-code switched-load delay line, two StrongARM samplers against a reference DAC, one
resettable divider and two 1:8 demultiplexers. Every block is hand-written SPICE on the kit under
$PDK_ROOT, sized from the project's own gm/ID and delay tables (sizing/), and every device carries
source and drain junction geometry for its fins (spice/junction.sp).

The transistor lane runs PRBS7 through the slice and the interposer at all five corners in CI. The
impedance is calibrated by a replica of the driver's own segments and a sampler used as comparator,
searched by the synthesisable SystemVerilog logic (rtl/), which also trains the strobe delay, the
ck_o trim in strb_buf and the reference voltage, with one checker a sampler, and aligns the
received word. The link model (ambl/) is built at each corner
from block runs made at that corner, the logic trains against it in cocotb, and the lane runs at
the codes that training found. The wire-load sweep and the logic's layout flow come next. What is
not met or not built yet stands in signoff/pending, which CI prints.

## 1 Block diagram

```
 words d16 @ 800 MHz (bench PRBS7, bit 0 first; bench clocks through clk_buf on vdd_tx)
   |
 ser2 (rtl/ser2.sv, yosys -> kit _L cells) --8 @ 1.6 GHz--> ser8 (4+2+1 ser_mux2, clocks via clk_buf)
   --12.8 Gb/s--> drv [boost_dly -> 64 x predrv -> 64 x drv_seg] --pad--+
                                                                        | chan_dq: 4 mm coupled RLGC
 aggressors A, B (bench SST sources, PRBS9) ============================| ladder, bumps, 200 fF pads
                                                                        v
 dq (far pad, open) --> sampler (on ck_o) --> demux8_o --+
                    \-> sampler (on ck_e) --> demux8_e --+--> received word rx_0..15 on rck
 vref_dac --> both samplers;  div8 (one, resettable, on ck_e) --> rck to both demuxes
 bench DQS+/- --chan_dqs--> dqs_rx --> dly_line (128 codes) --> spine_drv --> spine (16 slices)
   --> strb_buf --> ck_e, ck_o                               [strobe path on vdd_dqs, shared]
```

The supplies are vdd_tx (ser2 with its clock buffers, ser8, drv), vdd_rx (strb_buf, samplers,
vref_dac, div8, demux8) and vdd_dqs (the strobe path shared by 16 slices, counted at a sixteenth
in energy). The received word is taken in time order, rx[2i] from demux8_o and rx[2i+1] from
demux8_e.

## 2 Results

The tables below give every figure with the command that made it and the run behind it. "CI of
commit X" marks a figure that CI's sign-off run (`signoff run signoff/ambl.toml` in `make test`)
printed for that commit. CI's logs are not kept, and what they printed is quoted here, in
doc/ci-budget.md and in the design notes. "By hand, recorded in commit X" marks a run made by
hand whose figures first entered the project's files in commit X, and "run not recorded" a figure
whose run is not known. Each table states where its figures come from: the schematic
(ngspice on the transistor netlists, pre-layout, wlf = 1 unless stated), the link model (built
from block runs of the schematic at the same corner) or the logic's RTL in simulation.
Mismatch (10 mV threshold sigma a transistor, ambl/mismatch.py) is applied in the zq, dly and
sampler-offset runs only, over named fixed seeds; the lane runs without it.

The transistor lane at each corner is given first, from the schematic. The figures come from CI's
run of commit ddc7824, whose sign-off bench lane makes the same run as `make lane CORNER=C` (equal
to `python3 benches/lane.py --corner C`). A short run proves no low error rate: the bit counts
below are all that was simulated. Each run is made with the collapsed driver, a 2 ps largest
step and 17 words sent. The driver, delay, ck_o trim and vref codes and the word's bit shift are
those that the logic found on the model in the same run. div8's reset is released half a strobe
period after a ck_e edge, as the model assumes, and the words are compared at seq's shift. The eye
height is read at each sampler's sampling instant, its clock's crossing plus the sampler's instant
measured in the same run, and the height weighted over the sampler's window is given in brackets.
The last column alone comes from the link model: its eye at the same instants and the model's
difference from the lane (row model_agreement).

| corner | bits sent / compared | errors | eye height at the sampling instant (weighted over the window) | eye width | energy | CPU s a bit (deck) | CPU min (whole bench) | codes from the logic: pu/pd, delay, ck_o trim, vref, shift | model's difference |
|---|---|---|---|---|---|---|---|---|---|
| tt | 272 / 272 | 0 | 393.3 mV (394.2) | 0.764 UI | 0.201 pJ/bit | 4.36 | 25.4 | 42/42, 94, 24, 31, 2 | 3.2 % |
| ss | 272 / 272 | 0 | 291.3 mV (288.0) | 0.645 UI | 0.188 pJ/bit | 4.05 | 23.9 | 52/52, 32, 27, 31, 4 | 5.6 % |
| ss_cold | 272 / 272 | 0 | 295.6 mV (290.0) | 0.661 UI | 0.182 pJ/bit | 4.26 | 25.3 | 52/51, 18, 22, 32, 3 | 6.0 % |
| ff | 272 / 272 | 0 | 509.9 mV (506.4) | 0.834 UI | 0.221 pJ/bit | 4.56 | 27.3 | 34/34, 29, 15, 31, 3 | 2.3 % |
| ff_hot | 272 / 272 | 0 | 492.0 mV (490.2) | 0.824 UI | 0.229 pJ/bit | 4.37 | 25.3 | 34/34, 82, 21, 31, 2 | 1.9 % |

The limits are 0 errors in at least 254 bits at every corner, an eye of at least 180 mV and
0.5 UI at ss and ss_cold, at most 0.8 pJ/bit at tt (0.5 stretch) and the model's eye within 20 %
of the lane's at every corner. The budget is 10 CPU s a bit at tt and 60 CPU minutes for the
whole bench at any corner. In this run the deck took 4.05 to 4.56 CPU s a bit and the whole
bench 23.9 to 27.3 CPU minutes, against the aim of 2 CPU s a bit; doc/ci-budget.md gives the
machine's load. Both aggressors switch (PRBS9) in every run. The boost is 3 segments at one unit
of delay (ambl/sims.py). Against CI's run of commit 3dc577b only ss_cold moved, because its
calibration codes went from 51 / 50 to 52 / 51 with the 64 offset draws' hysteresis: its eye grew
from 283.6 to 295.6 mV and its width from 0.613 to 0.661 UI.

The link model and training at each corner follow, from the sign-off bench model in CI's run of
commit ddc7824 (`python3 benches/lane.py --corner C --stop-before-deck`, wlf = 1), which printed
the same codes, phases, margins, training times and offset sigmas as the runs by hand on commit
f0c5539 (doc/notes/model.md, section 4). The margins come from the model, and the codes and
training time from the logic's RTL trained against it. The bench makes the block runs of the
corner, builds the model from them, and runs calibration and eye training of the real logic in
cocotb against it, without mismatch, first with the aggressors at the lane's phase. It then finds
the aggressors' worst phase across one UI at those codes, trains again with the aggressors there
and reads margin_ui there. The margin is an estimate at 1e-12 that assumes 1 ps rms random jitter
and 1 mV rms input noise, one term at each edge (doc/notes/model.md). It counts the sampler
offset that the shared vref leaves (3 sigma / sqrt(2), sigma from 64 mismatch draws at the
corner) and the ck_o skew left after the trim, one step of the worst dly seed's trim table at the
worse sign. The codes are delay, vref and ck_o's trim.

| corner | codes, first training | margin at the lane's phase | worst phase | codes at the worst phase | margin_ui | train_us, first / at worst phase | offset sigma, 64 draws |
|---|---|---|---|---|---|---|---|
| tt | 94, 31, 24 | 0.4200 UI at 63.95 ps | 31.74 ps | 40, 31, 17 | 0.3913 UI | 35.50 / 36.84 us | 12.61 mV |
| ss | 32, 31, 27 | 0.2916 UI at 20.52 ps | 68.36 ps | 67, 32, 26 | 0.2525 UI | 36.09 / 34.89 us | 12.76 mV |
| ss_cold | 18, 32, 22 | 0.2913 UI at 10.92 ps | 58.59 ps | 19, 31, 21 | 0.2865 UI | 35.55 / 35.32 us | 12.44 mV |
| ff | 29, 31, 15 | 0.5215 UI at 43.72 ps | 9.77 ps | 29, 31, 20 | 0.4984 UI | 38.12 / 35.32 us | 12.61 mV |
| ff_hot | 82, 31, 21 | 0.5114 UI at 50.24 ps | 68.36 ps | 80, 31, 24 | 0.5191 UI | 37.87 / 37.86 us | 13.13 mV |

The limits are 40 us and 0.25 UI at every corner, and both are met at every corner in this run.
The ss margin stands 0.0025 UI over its limit and rests on the model's offset sigma: at tt the 64
draws read 12.61 mV against the sampler bench's 16.47 mV over 30 seeds, a difference an F test
at 5 % finds (a listed miss, pending row offset_sigma_agreement), and with the bench's sigma the
margin at ss would read 0.2150 UI. The calibration codes at ss_cold moved from 51 / 50 to 52 / 51
with the 64 draws' hysteresis, and the lane table above was made before that. A second training
with the worst dly seed's skew and the extreme offset pair runs on request (`--second-training`)
and is not counted (pending row model_second_training). The margin at doubled wire load is make
wireload's, given below.
`make budget CORNER=ss` prints the timing and voltage budgets behind the margin.

Every wire load doubled (wlf = 2) is this kit's layout step, since nothing analog is drawn.
`make wireload CORNER=C` (benches/wireload.py) runs the sign-off benches lane, model, zq, dly and
sampler through `signoff sim signoff/ambl.toml ... --corner C --at wlf=1,2` and the driver's pad
capacitance through `python3 benches/blocks/drv.py --corner C cpad`, and prints each figure at
both loads. The tables below come from runs by hand at ss (commit bb1a7e3) and ss_cold (commit
e1d9a0b), three cores each beside other runs. A figure given as none was not printed, because its
bench stopped at wlf = 2: at ss the dly bench stopped at the spine tap ("node 3 of input edge 3:
no crossing within half a period") and the lane and model benches at strb_buf's output, and at
ss_cold all three stopped in ck_o's trim at code 63. So the strobe does not yet survive doubled
wire loads, and the lane rows, timing_margin and the dly rows are unmet there (doc/design-notes.md,
"The strobe at doubled wire load"). The margin at wlf = 2 is a stretch figure and gates nothing.

| figure at ss | wlf = 1 | wlf = 2 | change | unit | from | run |
|---|---|---|---|---|---|---|
| lane errors | 0 | none | none | bits | schematic | signoff sim, bb1a7e3 |
| lane bits compared | 272 | none | none | bits | schematic | signoff sim, bb1a7e3 |
| eye height at the sampling instant | 291.3 | none | none | mV | schematic | signoff sim, bb1a7e3 |
| eye width | 0.6454 | none | none | UI | schematic | signoff sim, bb1a7e3 |
| energy | 0.1879 | none | none | pJ/bit | schematic | signoff sim, bb1a7e3 |
| lane deck cost | 4.274 | none | none | CPU s/bit | schematic | signoff sim, bb1a7e3 |
| timing margin at 1e-12 | 0.2525 | none | none | UI | model | signoff sim, bb1a7e3 |
| training time | 36.09 | none | none | us | model and the logic's RTL | signoff sim, bb1a7e3 |
| driver at the pad, high | 135 | 155.7 | +20.66 | fF | schematic | drv bench, bb1a7e3 |
| driver at the pad, low | 113.3 | 134 | +20.73 | fF | schematic | drv bench, bb1a7e3 |
| return loss | 9.691 | 9.313 | -0.3788 | dB | schematic | signoff sim, bb1a7e3 |
| strobe delay range, every seed | 288.1 | none | none | ps | schematic | signoff sim, bb1a7e3 |
| strobe largest step, every seed | 2.723 | none | none | ps | schematic | signoff sim, bb1a7e3 |
| ck_o trim, largest step | 1.651 | none | none | ps | schematic | signoff sim, bb1a7e3 |
| ck_o high phase, shortest | 62.33 | none | none | ps | schematic | signoff sim, bb1a7e3 |
| sampler resolve, 20 mV | 36.95 | 46.95 | +9.993 | ps | schematic | signoff sim, bb1a7e3 |
| each clock's low and high levels | not built | not built | none | | | pending row dly_clock_levels |
| receive chain setup and hold slack | not built | not built | none | | | pending row rxchain |

| figure at ss_cold | wlf = 1 | wlf = 2 | change | unit | from | run |
|---|---|---|---|---|---|---|
| lane errors | 0 | none | none | bits | schematic | signoff sim, e1d9a0b |
| lane bits compared | 272 | none | none | bits | schematic | signoff sim, e1d9a0b |
| eye height at the sampling instant | 295.6 | none | none | mV | schematic | signoff sim, e1d9a0b |
| eye width | 0.6613 | none | none | UI | schematic | signoff sim, e1d9a0b |
| energy | 0.1823 | none | none | pJ/bit | schematic | signoff sim, e1d9a0b |
| lane deck cost | 4.504 | none | none | CPU s/bit | schematic | signoff sim, e1d9a0b |
| timing margin at 1e-12 | 0.2865 | none | none | UI | model | signoff sim, e1d9a0b |
| training time | 35.55 | none | none | us | model and the logic's RTL | signoff sim, e1d9a0b |
| driver at the pad, high | 139.5 | 160.6 | +21.09 | fF | schematic | drv bench, e1d9a0b |
| driver at the pad, low | 115.8 | 136.8 | +21.03 | fF | schematic | drv bench, e1d9a0b |
| return loss | 9.596 | 9.223 | -0.3727 | dB | schematic | signoff sim, e1d9a0b |
| strobe delay range, every seed | 275.5 | none | none | ps | schematic | signoff sim, e1d9a0b |
| strobe largest step, every seed | 2.828 | none | none | ps | schematic | signoff sim, e1d9a0b |
| ck_o trim, largest step | 1.308 | none | none | ps | schematic | signoff sim, e1d9a0b |
| ck_o high phase, shortest | 64.78 | none | none | ps | schematic | signoff sim, e1d9a0b |
| sampler resolve, 20 mV | 38.52 | 48.9 | +10.37 | ps | schematic | signoff sim, e1d9a0b |
| each clock's low and high levels | not built | not built | none | | | pending row dly_clock_levels |
| receive chain setup and hold slack | not built | not built | none | | | pending row rxchain |

The block figures follow. They come from the schematic unless the column "from" says
otherwise, and "calculated" marks a closed form.

| what | figure | limit | from | command | run |
|---|---|---|---|---|---|
| channel loss, trace alone in 50 ohm, 6.4 GHz, tt | 2.55 dB | 2.5 to 2.6 dB | schematic (interposer ladder) | `python3 benches/channel.py --corner tt` | by hand, recorded in commit c2009f6 (doc/notes/channel.md); CI of commit ddc7824 met channel_loss |
| crosstalk a neighbour at the open far end | 33.9 mV at tt, 30.9 mV at ss (calculated Cm/C 0.130, k 0.132) | none (DR8 estimate 50 mV) | schematic; Cm/C and k calculated | `python3 benches/channel.py --corner tt` and `--corner ss` | by hand, recorded in commit c2009f6 (doc/notes/channel.md) |
| sampler, 20 mV resolved (rising / falling) | 35.8 / 37.0 ps at ss, 35.1 / 38.5 ps at ss_cold, 26.9 / 28.9 ps at tt | at most 60 ps | schematic | `python3 benches/blocks/sampler.py --corner C` | by hand, recorded in commit 35bbe2e; CI of commit ddc7824 met sampler_resolve |
| sampler kickback (vref, dq) at ss | 0.23 mV, 0.19 mV | 5 mV, 10 mV (architecture) | schematic | as above | by hand, recorded in commit 35bbe2e |
| sampler window (10 to 90 %), sampling instant after the clock's crossing | 9.75 / 6.32 ps tt, 11.75 / 8.25 ss, 14.75 / 10.76 ss_cold, 7.50 / 4.86 ff, 6.75 / 4.10 ff_hot | none (the model's input) | schematic (the model's input) | `python3 -m ambl.samplerfig --corner C` (in the model bench) | by hand, recorded in commit 1ab6335 (doc/notes/samplerfig.md) |
| sampler offset, 30 mismatch seeds at tt (sigma, worst) | 16.47 mV, 40.07 mV; hysteresis 4 to 12 mV | 15 mV (stretch, missed) | schematic | `python3 benches/blocks/sampler.py --corner tt` | by hand, recorded in commit 8a4d6ff (doc/notes/rx.md) |
| calibrated impedance, pull-up / pull-down at vdd/2, 8 mismatch seeds | 49.58 to 50.90 / 49.51 to 50.81 ohm tt, 49.36 to 50.43 / 49.86 to 50.15 ss, 49.09 to 50.24 / 48.83 to 50.09 ss_cold, 48.92 to 50.71 / 49.28 to 50.78 ff, 50.13 to 50.50 / 49.27 to 50.87 ff_hot | 44 to 56 ohm | schematic | `python3 benches/blocks/zq.py --corner C` | by hand, recorded in commit 8a4d6ff (doc/notes/zq.md); CI of commit ddc7824 met zq_pull_up and zq_pull_down |
| codes found by zq_cal (pull-up, pull-down, offset null) | 41 to 42, 41 to 42, 28 to 36 at tt; 52 to 53, 52, 28 to 37 at ss; 33 to 34, 33 to 34, 29 to 37 at ff | a code 0 or 63 is an error | schematic, searched by the RTL | as above | by hand, recorded in commit 8a4d6ff (doc/notes/zq.md) |
| return loss at the pad, 0.1 to 6.4 GHz, calibrated, worst of both states, each level held with no DC current at the pad (the pad at its rail, as the open far end leaves it). With the pad near vdd/2 and the line current flowing (50 ohm to the opposite rail) the return loss misses 8 dB at ss and ss_cold. | 9.69 dB ss, 9.60 dB ss_cold (driver 135.0 / 113.3 fF and 139.5 / 115.8 fF high / low) | at least 8 dB (12 stretch, missed) | schematic | as above, at ss and ss_cold | CI of commit a8dc595 (9.69 and 9.60 dB); pad capacitance by hand, recorded in commit 8a4d6ff; CI of commit ddc7824 met return_loss; the miss near vdd/2 by hand outside the bench, recorded in commit 9a01c64 (pending row return_loss_mid_swing) |
| logic bench (cocotb on Icarus) | 0 failed of 36 | 0 failed of at least 5 | RTL | `python3 benches/logic.py` | CI of commit ddc7824 |
| strobe delay step (largest over 4 mismatch seeds) | 1.77 ps tt, 2.72 ss, 2.83 ss_cold, 1.23 ff, 1.20 ff_hot | at most 4 ps | schematic | `python3 benches/blocks/dly.py --corner C` | by hand, four runs at a time on a shared machine, recorded in commit d862b59 (doc/notes/strobe.md, section 5); CI of commit ddc7824 met dly_step |
| strobe delay range (smallest over 4 seeds) | 174.4 ps tt, 288.1 ss, 275.5 ss_cold, 104.2 ff, 112.5 ff_hot | at least 94 ps | schematic | as above | as above; CI of commit ddc7824 met dly_range |
| strobe delay monotonic | 1 at every corner and seed | 1 | schematic | as above | as above; CI of commit ddc7824 met dly_monotonic |
| strobe duty-cycle distortion at trim code 32 (largest over 4 seeds; without mismatch, before the trim) | 6.01 ps tt, 18.00 ss, 8.85 ss_cold, 4.42 ff, 3.71 ff_hot; 0.19 to 1.57 ps | 3 ps (stretch, missed) | schematic | as above, and `--nominal` (run before the trim) | as above; without mismatch by hand, recorded in commit 8a4d6ff |
| ck_o trim: largest skew before it, largest left at the best code, largest step, reach early / late | 6.01 / 0.11 / 0.89 ps, 13.31 / 12.46 ps tt; 18.00 / 0.15 / 1.65 ps, 19.98 / 19.31 ps ss; 8.85 / 0.20 / 1.31 ps, 17.99 / 17.12 ps ss_cold; 4.42 / 0.11 / 0.58 ps, 9.71 / 8.99 ps ff; 3.71 / 0.13 / 0.53 ps, 10.08 / 9.48 ps ff_hot; ck_o's high phase at least 62.3 ps | skew left within one step, step at most 2 ps (architecture) | schematic | as above | as above |
| strb_buf hysteresis | 0.0 mV at every corner | none (R4) | schematic | as above | by hand, recorded in commit 35bbe2e, before the ck_o trim |
| driver, segments on for 50 ohm (pull-up / pull-down) | 43/43 tt, 53/53 ss, 52/52 ss_cold, 34/34 ff, 35/36 ff_hot; one code at most 3.03 % (ff) | 44 to 56 ohm after calibration | schematic | `python3 benches/blocks/drv.py --corner C` | by hand, recorded in commit ec317a7 (doc/notes/drv.md, section 1) |
| driver and route at the pad, high / low, ss | 135.0 / 113.3 fF at wlf = 1, 155.7 / 134.0 fF at wlf = 2 (ss_cold 160.6 / 136.8 fF) | at most 170 fF at wlf = 2 (DR6, P5) | schematic | `python3 benches/blocks/drv.py --corner ss` (and ss_cold) | by hand, recorded in commit ec317a7 (doc/notes/drv.md, section 1) |
| junction capacitance, off device, drain, a fin | 0.0239 fF at tt | inside the kit's extracted inverters, 0.016 to 0.032 fF | schematic | `python3 -m pytest tests/test_junction.py` | by hand, recorded in commit 35bbe2e; the test passed in CI's pytest of commit ddc7824 |
| collapsed driver against the 64-segment driver, pad, two words at tt | 0.011 mV at most | 1 mV | schematic | `python3 -m pytest tests/test_collapse.py` | by hand, recorded in commit ec317a7; the test passed in CI's pytest of commit ddc7824 |
| vref DAC step | 5.47 mV at tt, 5.20 mV at ss and ss_cold, INL under 0.001 LSB, settles in 15.7 ns full scale at ss | about 5.5 mV, 20 ns | schematic | `python3 benches/blocks/vref.py --corner C` | by hand, recorded in commits c2009f6 (tt) and 35bbe2e (ss, ss_cold, settling) |
| receive chain from initial conditions, word check | 0 errors in 96 bits at every corner | 0 | schematic | `python3 benches/blocks/demux.py --corner C` | by hand, recorded in commit 35bbe2e, before the ck_o trim |
| sampler-to-demux setup / hold slack (DR9), 330 mV overdrive | 93.0 / 24.6 ps at ss, 118.0 / 14.9 ps at ff, 117.5 / 15.9 ps at ff_hot | at least 0 | schematic | as above | by hand, recorded in commit ec317a7, before the ck_o trim |
| serializer alone (ser2 + ser8), bits in order | 0 errors in 64 bits at every corner; 0.0052 and 0.0051 pJ/bit for ser2 and ser8 at tt | none | schematic | `python3 benches/blocks/ser.py --corner C` | by hand, recorded in commits 35bbe2e (energy) and 2588df2 (doc/notes/ser.md, section 3) |
| final mux, 6.4 GHz clock to y after a run and after a lone bit (R11) | 45.74 / 45.76 ps at ss, at most 0.23 ps apart at every corner, rise and fall within 0.33 ps | 0.5 ps (R11) | schematic | `python3 benches/blocks/ser.py --corner C` | by hand, recorded in commits cb98e44 (ss) and 2588df2 (doc/notes/ser.md) |
| lone one against lone zero at boost_dly's y and at the middle gates, ss (R12) | 0.38 ps at y, 1.79 ps at gp_mid, 1.41 ps at gn_mid | 1 ps (R12; missed at the middle gates) | schematic | `python3 benches/blocks/boost.py --corner ss` | by hand, recorded in commit 51dd67f (doc/notes/ser.md) |
| driver segment at 0.2 / 0.8 vdd against vdd/2, pull-up and pull-down (R10) | +34.0 / -15.7 % and -15.9 / +40.8 % at ss, +40.8 / -17.8 % and -17.4 / +45.2 % at ss_cold | as near as the pad budget allows (missed after one recorded attempt) | schematic | `python3 benches/blocks/drv.py --corner C lin` | by hand, recorded in commits ec317a7 (ss) and b86ca73 (ss_cold, doc/notes/drv.md, section 2) |
| transmit chain alone, edge spread at dq over PRBS7 (ideal 50 ohm source behind the same channel) | 18.8 ps at ss (7.6), 18.6 ps at ss_cold (7.7); lone one / zero 63.1 / 60.8 ps at ss (70.6 / 70.6) | none (the timing budget's target 15 ps at ss) | schematic | `make tx CORNER=ss` and `CORNER=ss_cold` | by hand, recorded in commit 51dd67f (doc/notes/tx.md, section 1) |
| sampler offset and hysteresis for the model, 32 draws behind the lane's source and load | 12.71 to 13.52 mV sigma, hysteresis 5.14 to 15.52 mV mean over the corners | none (the model's input) | schematic | `python3 -m ambl.samplerfig --corner C` (in the model bench) | by hand, recorded in commit c71a907 (doc/notes/samplerfig.md) |

The shortest sign-off bench of each block (channel, sampler, dly, zq) was also run outside CI at
five crossings that the locked corners do not pair, slow process at the high supply and fast at
the low, with the passives at either end of their spread (`make crossed`, through `signoff sim`
with `--corner` and `--at`). These figures come from the schematic. signoff judged
sampler_resolve, dly_step, dly_range, dly_monotonic, zq_pull_up and zq_pull_down met at every
crossing, and return_loss met at both ss crossings. channel_loss, specified at tt, reads 2.29 or
2.85 dB there as at ff and ss, and the stretch rows strobe_dcd and return_loss_stretch are
missed as at the locked corners. doc/notes/crossed.md gives every run with its command and
commit, and doc/notes/crossed-BENCH.txt keeps what signoff printed.

The sign-off run of commit ddc7824 (`bash .ci/run` on a clean clone, 41.3 minutes, nothing else
on the machine) met 19 of the 22 rows: the lane rows at the trained codes (lane_tt, lane_errors,
lane_bits, eye_height, eye_width, energy), model_agreement, timing_margin and train_time at every
corner, channel_loss, sampler_resolve, dly_step, dly_range, dly_monotonic, zq_pull_up and
zq_pull_down (every seed), return_loss, logic_failures and logic_tests. Its rebuilt check passed,
and the flow rows are not built. Two of the three faults were caught. Under the model's fault
(strb_buf_ck_o_stage) the patched bench stopped in ck_o's trim tables at tt, ss and ss_cold and
printed -1.0 UI at ff and ff_hot, so signoff counts no catch and the fault stands on the pending
list. It ended SIGNOFF OPEN, exit 0. Every other row, bench, cell and fault not met or not built
stands in signoff/pending with its reason. CI's run of commit 77d00d2, which adds the route
check, records and comments, took 42.1 minutes with the same rows, faults and verdict.

The CI budget of that run is given below by bench, from CI's own logs unless the row says
otherwise (doc/ci-budget.md has every run). The aim before the flow is 250 CPU minutes and 75
minutes of wall time on a quiet machine, and a landing fails past 120 minutes.

| bench | runs | CPU minutes in all | target |
|---|---|---|---|
| lane | 5 | 127.2 (4.05 to 4.56 CPU s a bit) | 2 CPU s a bit (aim), 10 at tt (the bench's budget) |
| dly | 5 | 38.2 | none of its own |
| model | 5 | 32.9 | none of its own |
| zq | 5 | 14.5 | none of its own |
| sampler, logic, channel | 5 | about 12 (sampler by hand on commit c0b0ec0) | none of its own |
| faults | 3 | about 34 (estimated in part, doc/ci-budget.md) | none of its own |
| in all, besides pytest | | about 260 | 250 |

## 3 Set-up and use

The project needs the `signoff` command of this machine (`signoff help`), which is its sign-off.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item stands on the pending list (signoff/pending), which is not a sign-off.

    make lane CORNER=ss     # PRBS7 through the transistor slice and interposer: bits sent, compared, errors
    make budget CORNER=ss   # the model's eye, its timing and voltage budgets and margin at 1e-12
    make train CORNER=tt    # calibration and eye training in cocotb against the model: codes, time
    make test               # the test command: pytest in eight processes, ser2 built from source, signoff run signoff/ambl.toml, the pending list
    make crossed            # the block benches at the crossed corners through signoff sim (outside CI, hours)

The codes that training finds hold at the temperature at which it ran. Codes trained at ss_cold
and held at ss, and the reverse, put the samplers on the bit edge, so training must be run again
(a CTRL start) after the die's temperature moves. How far it may move is not measured.

The corners are tt, ss, ss_cold, ff and ff_hot, read from signoff/ambl.limits.toml. An unknown
corner is an error that lists them. Other targets are `make channel CORNER=tt` (the interposer
bench), `make tx CORNER=ss` (the transmit chain's edge spread and lone-bit widths at dq, beside an
ideal 50 ohm source), `make ser2` (resynthesise rtl/ser2.sv and regenerate spice/gen/ser2.sp) and `make sizing`
(regenerate the tables). `make wireload CORNER=ss` (ss when no corner is given) prints every margin at wlf = 1 and 2, a sweep of about an hour on three cores outside CI. `make lane`, `make budget`,
`make train` and `make test` install the Python packages of requirements.txt first where one is
missing. `ambl.budget(corner="ss", boost=3)` returns what `make budget` prints, as tables.

`make test` builds ser2 from rtl/ser2.sv into build/ser2/ser2.sp (`make ser2-build`, yosys and
scripts/gen_ser2.py) before the sign-off run, and signoff's rebuilt check fails when the committed
spice/gen/ser2.sp differs from it. After a change to rtl/ser2.sv, rtl/ser2.ys or the generator,
`make ser2` regenerates the committed netlist.

`make crossed` runs the shortest sign-off bench of each block (channel, sampler, dly, zq) at five
crossings that the locked corners do not pair, through `signoff sim signoff/ambl.toml BENCH
--corner C --at vdd=... --at temp=... --at rfac=... --at cfac=...`. The crossings are listed in
the Makefile (CROSSINGS), and `CROSSED_BENCHES` and `CROSSED_DIR` select the benches and the run
folder, by default a new folder under the system's temporary folder for each `make crossed`.
Everything signoff prints, its verdict lines and "Not a sign-off" included, is kept in
doc/notes/crossed-BENCH.txt with the commit of each run. signoff judges the rows there, and the
project adds no judge of its own.

The tools are used where they lie on this machine: ngspice 45 with the OSDI BSIM-CMG model, yosys,
Icarus Verilog, the ASAP7 kit ($PDK_ROOT/asap7) and the OpenROAD-flow-scripts' ASAP7 Liberty
($FLOW_HOME). `.ci/run` installs what is missing and runs `make test` with an empty HOME. The CI
budget of every sign-off bench is in doc/ci-budget.md.

## 4 Layout of the repository

| folder | what |
|---|---|
| spice/cells/ | the leaf blocks, one subcircuit a file, reason for each size beside its device |
| spice/junction.sp | junction geometry a fin, included by every deck |
| spice/gen/ser2.sp | ser2 synthesised to kit cells (generated by `make ser2`) |
| spice/parents/ | ser8, drv, zq_replica, dly_line, strobe_path, div8, demux8, slice (wiring of leaves) |
| spice/beh/ | behavioural stand-ins with the same ports, used to close the lane before each swap |
| spice/chan/ | the bench's interposer (not part of the IP) |
| sizing/ | gm/ID and inverter-delay tables at tt, ss, ff, with their generator |
| benches/ | lane.py (the lane and model sign-off benches), channel.py and logic.py (sign-off benches), blocks/ (block benches; dly, sampler and zq also sign-off benches), plots |
| ambl/ | corners, ngspice runs, PRBS, comparison, eye, channel equations, bench sources, the collapsed driver, mismatch, block runs (sims), sampler window (samplerfig), link model (model), budgets (budgets), training in cocotb (train), transmit jitter at dq (txjitter) |
| rtl/ | ambl_pkg, prbs7_gen, prbs7_chk, regs, zq_cal, eye_train, seq, word_align, rx_monitor, meas_req, sync2, rst_sync, ambl_core; ser2.sv and its yosys script |
| signoff/ | ambl.toml (configuration), ambl.limits.toml (locked copy), pending |
| tests/ | pytest, with the inputs the project writes for its tests in tests/cases/; logic/ (the cocotb tests); faults/ (the planted bugs of the sign-off faults) |
| doc/ | design-notes.md (design failures), design_review.rst (review table), ci-budget.md, notes/ (one page an area), plots/ |
