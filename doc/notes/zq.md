# Impedance calibration: design notes

Blocks: zq_gate, zq_mid, zq_sel, zq_ckgate (spice/cells/), zq_replica (spice/parents/, generated
by `python3 benches/blocks/zq.py --netlist`), the comparator and its clock gate in slice
(spice/parents/slice.sp). Bench: benches/blocks/zq.py with benches/blocks/zq_harness.sv around
the logic's rtl/zq_cal.sv. Tests: tests/test_zq.py. Every figure comes from the schematic,
pre-layout at wlf = 1 with one ngspice thread, and the codes from zq_cal's RTL in the bench's
harness.

## 1. Replica

The replica's legs are the driver's own segment cell. Leg A is 64 drv_seg with the pull-down half
held off, on the node zq, so at pull-up code n it is the driver driving high with n + 1 segments.
Leg B is 64 drv_seg on the internal node zq_int, the pull-up half at the same code as leg A and the
pull-down half at the pull-down code. One NAND2 a segment (zq_gate) drives both legs' Pmid gates
from pu_en_k and cal_en, so the Pmid of a calibrating leg sees the driver's full gate drive. The
pull-down half of leg B takes pd_en_k directly: with cal_en low its pull-up is off, so zq_int sits
at vss and no current flows. The table below gives the replica's own cells.

| cell | job | sizes and reasons |
|---|---|---|
| zq_gate | gp = not(pu_en and cal_en), one a segment | 2 fins throughout, a static level into two 21-fin Pmid gates |
| zq_mid | vmid = vdd/2 from two 20 kohm (x rfac) resistors, switched | pmos 27 fins and nmos 20 fins, about 290 ohm each at tt, so vmid is within 0.5 mV of vdd/2; 0.1 pF decap |
| zq_sel | zq, zq_int or vmid onto cmp_in, cmp_in held low when cal_en is low | 4-fin transmission gates, 0.1 pF decap on cmp_in, 1-fin decode |
| zq_ckgate | the comparator's clock, clk800 and cal_en | NAND2 of 2 fins, output inverter 4/3 fins |

The comparator is a sampler instance in slice (inp = cmp_in, inn = vref of slice_rx's vref_dac)
on vdd_rx, clocked by clk800 through zq_ckgate. The replica sits on vdd_tx with the driver. RZQ is
the bench's off-slice 50 ohm, reached through a microbump of the channel's end model (0.05 ohm x
rfac, 15 pH, 15 fF). In the lane the replica is off, and ambl/drvgroups.py writes it with the legs
of equal enables run as one instance each (write_collapsed_replica). At codes 43/43 that is two
groups, and the calibration adds 94 devices to the slice (24 in the legs and gates, 4 in zq_mid,
35 in zq_sel, 6 in zq_ckgate, 25 in the comparator).

## 2. Bench

At its corner the bench runs every one of the 8 zq seeds of ambl.mismatch through the same steps,
each deck with the seed applied to the whole netlist.

1. Leg currents. The replica, with a 0 V meter on every leg, has zq and zq_int forced by one
   source swept from 0 to vdd/2 + 0.15 V in 10 mV steps, in three states of the enables (pull-up
   on, pull-down on, both off). With the node held the legs share no changing node, so their
   currents add, and the node of every code follows from the legs' own currents: zq solves
   sum I_A = v / (RZQ + bump), zq_int solves sum I_B = 0, a segment with both halves on taking
   I(1, 0) + I(0, 1) - I(0, 0). Nodes above the sweep are held at its end, because the search
   only asks on which side of vref they lie. The same sweep reads vmid at cmp_in.
2. vref. One operating point of vref_dac at code 32 reads its output and the 64 taps of its
   string. Every code passes its own tap, and the tree's drop measured at code 32 (under 1 uV) is
   added to each.
3. Comparator. A transient on clk800 (800 MHz, 15 ps edges behind 50 ohm) with the sampler, its
   clock gate, the real zq_sel, a dff as the synchroniser's first flop, cmp_in fed through 25 ohm
   and 150 fF (RZQ in parallel with leg A, and the leg pads) and inn through vref_dac's 3.2 kohm and
   0.2 pF. The comparator keeps its last decision over 4.5 to 19 mV of input (section 4), so two
   trip points are searched, each test edge preceded by a forcing edge: offset0 after a 0 and
   offset1 after a 1, 9 steps each, each 0.6 of the one before, bracketed to under 2 mV.
4. zq_cal. The real rtl/zq_cal.sv runs in Icarus (with rtl/sync2.sv as the synchroniser) against
   a comparator model that decides cmp_in - vref - offset > 0, with offset0 or offset1 after its
   last decision. The null and the pull-down search count up from code 0 and the pull-up search
   counts down from code 63, each to the first code decided 0. Every search thus ends on a 1 to 0
   change, and offset1 alone sets the codes. A Python copy of the search checks the RTL's codes
   (rtl_agrees).
5. Driver. The full 64-segment drv at n_pu = pu_code + 1 and n_pd = pd_code + 1, with the same
   seed, pad held at vdd/2, d high then low (200 ps holds), gives pu_ohm and pd_ohm. The first
   seed adds holds at 0.2 and 0.8 vdd for the linearity.
6. Return loss (ss and ss_cold). An ac run of the driver at the first seed's codes with that
   seed's draws, 64 points from 0.1 to 6.4 GHz, held high and held low, each level with no DC
   current at the pad (the pad at its rail, as the open far end leaves it), the pad's own 200 fF
   (chan_pad) on the pad, seen from 50 ohm. rl_db is the worst of both states, and the driver's
   own pad capacitance at 6.4 GHz is printed as cpad_high_ff and cpad_low_ff. With the pad near
   vdd/2 and the line current flowing (50 ohm to the opposite rail) the return loss misses 8 dB
   at ss and ss_cold (ac runs by hand outside the bench, recorded in commit 9a01c64; pending row
   return_loss_mid_swing).

The node from the leg currents was checked against a direct operating point of the replica at
tt with no mismatch. At pull-up code 10 the operating point gave zq = 105.709 mV and the leg
currents 105.715 mV.

## 3. Figures

The table below gives the figures per corner, from `python3 benches/blocks/zq.py --corner C`
(8 seeds each), by hand, recorded in commit 8a4d6ff. Codes are zq_cal's (code n enables n + 1 segments), with the pull-up search
counted down from code 63. rtl_agrees was 1 and zq_err 0 for every seed. The rows zq_pull_up and
zq_pull_down allow 44 to 56 ohm, return_loss at least 8 dB at ss and ss_cold (12 dB stretch).

| corner | pu_ohm | pd_ohm | pu_code | pd_code | null code | offset0 - offset1, mV | rl_db | cpad high / low, fF | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| tt | 49.58 to 50.90 | 49.51 to 50.81 | 41 to 42 | 41 to 42 | 28 to 36 | 7.8 to 10.0 | not run | not run | 369 |
| ss | 49.36 to 50.43 | 49.86 to 50.15 | 52 to 53 | 52 | 28 to 37 | 6.6 to 8.2 | 9.69 | 135.0 / 113.3 | 393 |
| ss_cold | 49.09 to 50.24 | 48.83 to 50.09 | 51 to 52 | 51 to 52 | 28 to 36 | 4.5 to 5.8 | 9.60 | 139.5 / 115.8 | 522 |
| ff | 48.92 to 50.71 | 49.28 to 50.78 | 33 to 34 | 33 to 34 | 29 to 37 | 11.0 to 13.5 | not run | not run | 495 |
| ff_hot | 50.13 to 50.50 | 49.27 to 50.87 | 34 | 34 to 35 | 29 to 37 | 16.2 to 19.2 | not run | not run | 381 |

The return loss is the first seed's (1101), at its codes and with its draws. Its worst point is
6.4 GHz in the high state. The comparator's offsets spread from -27 to +37 mV over the seeds and
corners, which the null takes out. vmid stays within 0.4 mV of vdd/2 at every seed and corner.
The codes lie within one code of those that the lane takes from the driver's own impedance runs
(42 at tt, 52 at ss, 51 at ss_cold, 33 at ff, 34 and 35 at ff_hot).

The table below gives the first seed's impedance at 0.2 and 0.8 vdd against that at vdd/2, from
the same runs.

| corner | pull-up at 0.2 / 0.8 vdd | pull-down at 0.2 / 0.8 vdd |
|---|---|---|
| tt | +37.4 / -15.0 % | -13.9 / +41.0 % |
| ss | +34.0 / -15.7 % | -16.0 / +40.9 % |
| ss_cold | +40.9 / -17.9 % | -17.5 / +45.3 % |
| ff | +37.2 / -13.1 % | -11.3 / +38.6 % |
| ff_hot | +31.1 / -12.2 % | -11.0 / +34.6 % |

The CPU times are of the whole command. The five corners ran three at a time beside other work, with
the machine at a load of 4 to 8, which raises CPU time. No corner was run on an otherwise idle
machine. A second ss_cold run beside one other zq run (load about 4) gave the same figures in 573
CPU s, and `signoff sim signoff/ambl.toml zq --corner ss` on a copy of the tree gave the ss row in
415 CPU s. About half of each corner's time is the comparator transient, about 25 s a seed. At
ss_cold the transient of seed 1108 takes 75 to 89 s, and at ff three seeds needed a second or third
attempt of it (section 4, five attempts in all), which costs up to 60 s each. These make ss_cold and
ff the longest corners, at 8.3 to 9.6 CPU minutes. The bench is listed at 20 minutes.

Both rows hold at every corner and seed. The least margin is 4.8 ohm, on pd_ohm at ss_cold
(48.83 ohm), and the largest reading is 50.90 ohm.

## 4. Design failures

- **Kickback on the bare comparator input.** Seen: the first offset transient at tt, seed 1101
  (2-fin transmission gates, no decap on cmp_in, cmp_in fed from a 10 kohm source): cmp_in fell
  35 mV at each clock edge while vref moved 1 mV, and the decision stayed 0 with cmp_in 30 mV
  above vref. Cause: the transmission gate isolates cmp_in's 2 fF from the node's capacitance
  while the input pair's gate-drain coupling pulls it. Fix: 4-fin gates and 0.1 pF on cmp_in, as
  vref_dac holds inn.
- **The comparator's trip point follows its last decision.** Seen: the offset searches at tt
  (`python3 benches/blocks/zq.py --corner tt`): offset0 - offset1 is 8.3 to 10.5 mV over the 8
  seeds, and 8.8 mV with no mismatch (7.4 mV at ss). A static input of 15.1 mV held for five cycles
  kept a 0 after a forced 0 and a 1 after a forced 1 (seed 1101, trips 20.1 and 10.5 mV). With both
  inputs driven straight from low-impedance sources (no select, no decaps) the comparator held its
  decision in the same way at ff_hot (seed 1101, 14.6 mV held for five cycles), so it is the
  sampler's own. Cause: the sampler's SR latch. Effect: with the pull-up search counted up from code
  0, the null and the pull-down search ended on a 1 to 0 change and the pull-up search on a 0 to 1
  change, so the pull-up tripped about one hysteresis above vmid. pu_ohm read 46.35 to 47.50 ohm at
  tt (about 2.5 ohm strong), and the pull-down followed it. The hysteresis grows to 16 to 19 mV at
  ff_hot, where pu_ohm came to 44.09 to 45.36 ohm against the 44 ohm limit. Fix: zq_cal counts the
  pull-up search down from code 63 until the decision falls to 0, so all three searches end on a 1
  to 0 change and take the same trip point, and the null takes out offset and hysteresis together.
  With it pu_ohm reads 49.58 to 50.90 ohm at tt and 50.13 to 50.50 ohm at ff_hot, and pu_ohm and
  pd_ohm lie within 48.8 to 50.9 ohm at every corner and seed (section 3,
  `python3 benches/blocks/zq.py --corner C`). The logic bench's calibration_succeeds runs its
  comparator model with 15 mV of hysteresis and checks both codes against the codes nearest 50 ohm.
  On a copy of the tree with the up-counting search it failed (pull-up code 47 against 42), as did
  full_bring_up.
- **The replica's operating point fell back to source stepping.** Seen: the leg sweeps of some
  seeds took 50 s instead of 10 s (the log showed gmin stepping failing, then source stepping).
  Cause: in the metered copy zq_int was left on the off select alone, floating. Fix: the
  metered copy ties zq_int to the forced node. Sweeps started at 0.2 V needed source stepping
  too, so each sweep starts at 0 V.
- **The comparator transient stopped on a time step too small at ff.** Seen: the offset runs of
  seeds 1102 to 1105 at ff (`python3 benches/blocks/zq.py --corner ff`), "trouble with node
  clk800" just after the clock edge that follows a test close to the trip point, under Gear for
  some seeds and under the trapezoidal rule for others. Fix: the trapezoidal rule first, then
  Gear, then the trapezoidal rule at a 2 ps largest step, each run only when the one before it
  stopped so; the bench prints offset_retries.
- **The driver's operating point for the ac run took 57 CPU s.** Seen: the first return-loss run
  at ss. Fix: KLU for the ac decks, 21 CPU s, identical admittances.

## 5. Fault

tests/faults/zq_vmid_divider.patch gives the lower vmid resistor 10 kohm instead of 20 kohm. On a
patched copy at tt (`python3 benches/blocks/zq.py --corner tt`) vmid sat 114.6 mV below vdd/2, the
null codes fell to 7 to 16, the pull-up search stopped at code 24 or 25 and pu_ohm read 81.72 to
85.40 ohm, while pd_ohm read 54.55 to 56.07 ohm (56.07 on seed 1101). The clean tree reads 49.58 to
50.90 ohm there, so the fault fails zq_pull_up on every seed, and zq_pull_down on one. It was run at
tt only.

## 6. Not run

The transistor lane with the replica in the slice was not run. Its whole deck needs the slice's new
ports (cal_en, sel_pd, sel_mid, zq, cmp) and the collapsed replica among its parents. The lane's
block runs (`python3 benches/lane.py --corner tt --blocks-only`) instance slice_tx and slice_rx
alone and passed unchanged (n_pu 43, n_pd 43, delay code 64, vref code 32, 622 CPU s), so the
replica adds nothing to them. In the whole deck it adds 94 devices to about 2600. The bench was run
at each corner once (ss_cold twice), at wlf = 1, and return loss at ss and ss_cold only.
