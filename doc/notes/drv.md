# Driver (drv): design notes

## 1. Figures with junction geometry

Every device carries the junction geometry a fin of spice/junction.sp. The segment was resized
for the pad capacitance budget (R 1400, middle and outer PMOS 21 fins, middle and outer NMOS 14
fins; doc/design-notes.md, "Junctions and the driver's pad capacitance"), and boost_dly's fixed
inverter became 3/2 fins. The data reaches d from a source of 50 ohm and 15 ps edges through two
inverters (2 and 4 fins, ser8's output inverter), on their own supply; enables, bst and bdly are
ideal DC levels. The table below gives the figures per corner.

Commands: `python3 benches/blocks/drv.py --corner C` (zsweep lin cpad steady boost) at ss and ff;
`zsweep cpad` at tt, ss_cold and ff_hot; the boost runs at ss and ff and the steady run at ss
were repeated at the chosen counts (`--n-pu N --n-pd N boost`, `steady`) after the last change,
and the boost run was made at tt too. Every run was made by hand, and commit ec317a7 recorded the
figures.

| figure | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| n_pu / n_pd for 50 ohm (of 64) | 43 / 43 | 53 / 53 | 34 / 34 | 52 / 52 | 35 / 36 |
| pu_ohm / pd_ohm at that count | 49.74 / 49.53 | 50.38 / 50.03 | 50.48 / 50.60 | 50.15 / 49.93 | 50.30 / 49.33 |
| one code, larger neighbour step | 2.38 % | 1.93 % | 3.03 % | 1.96 % | 2.94 % |
| pad capacitance high / low, wlf = 1 (6.4 GHz) | 135.0 / 111.7 fF | 135.0 / 113.3 fF | 131.8 / 108.6 fF | 139.5 / 115.8 fF | 129.7 / 108.2 fF |
| pad capacitance high / low, wlf = 2 | 152.6 / 129.2 fF | 155.7 / 134.0 fF | 146.3 / 122.9 fF | 160.6 / 136.8 fF | 144.0 / 122.5 fF |
| pull-up at 0.2 / 0.8 vdd against vdd/2 | not run | +34.0 / -15.7 % | +37.2 / -13.0 % | not run | not run |
| pull-down at 0.2 / 0.8 vdd | not run | -15.9 / +40.8 % | -11.2 / +38.7 % | not run | not run |
| steady impedance, bst 31 against 0 | not run | 0.0003 % | 0.0007 % | not run | not run |
| unit (boost_dly step) | 6.09 ps | 8.53 ps | 4.67 ps | not run | not run |
| boost window, settings 1..4, units | 1.06 1.84 3.19 4.03 | 0.89 1.70 3.01 3.87 | 1.25 2.02 3.39 4.22 | not run | not run |
| longest window (pull-up/pull-down) | 23.8 / 25.3 ps | 30.7 / 35.3 ps (0.45 UI) | 19.5 / 19.9 ps | not run | not run |
| sign (DR5) | 1 | 1 | 1 | not run | not run |

The budget of DR6 is 170 fF at ss in both states with every wire load doubled. The driver reads
155.7 fF there, and 160.6 fF at ss_cold, the highest of the five corners. Before the resize, with
the junctions in, it read 181.8 / 152.0 fF at wlf = 1 and 203.1 / 173.5 fF at wlf = 2 at ss
(52/52 segments). The boost window misses its nominal ends by 0.11 unit at ss (setting 1) and
0.22 unit at ff (setting 4), because the offset of the first unit moves by about 0.35 unit
between the two corners.
The boost and unit rows were run before the predrv resize of section 3. After it, at ss
(`python3 benches/blocks/drv.py --corner ss --n-pu 53 --n-pd 53 boost`), the unit is 8.53 ps,
the windows are 0.90, 1.70, 3.02 and 3.87 units, the longest 32.4 / 33.7 ps (pull-up /
pull-down), and the sign is right at every setting.

The eye at the far pad was estimated again by the superposition scan only
(`python3 benches/blocks/drv.py --corner C --n-pu N --n-pd N --prbs none eye`); the transistor
PRBS7 runs and the energy were not rerun. The table below gives the scan's eyes, by hand,
recorded in commit ec317a7.

| corner | setting | scan eye |
|---|---|---|
| tt | bst 0 | 611 mV, 0.94 UI |
| tt | bst 31, bdly 4 (best of the scan) | 683 mV, 0.96 UI |
| ss | bst 0 | 481 mV, 0.88 UI |
| ss | bst 31, bdly 4 (best of the scan) | 559 mV, 0.91 UI |

## 2. Linearity at every corner

Each half's impedance is read with the pad held at 0.2, 0.5 and 0.8 vdd, the driver at its
segment count for 50 ohm (unit table) and bst = 0. The table below gives the excess at 0.2 and
0.8 vdd against the vdd/2 value, from `python3 benches/blocks/drv.py --corner C lin` at each
corner, by hand, recorded in commits ec317a7 (ss) and b86ca73 (the other corners). One segment alone gives the same figures to 0.2 points
(`python3 benches/blocks/drv.py --corner C segsweep`).

| corner | segments pu / pd | pull-up at vdd/2 | pull-up at 0.2 / 0.8 vdd | pull-down at vdd/2 | pull-down at 0.2 / 0.8 vdd |
|---|---|---|---|---|---|
| tt | 43 / 43 | 49.74 ohm | +37.4 / -15.0 % | 49.52 ohm | -13.8 / +41.0 % |
| ss | 53 / 53 | 50.38 ohm | +34.0 / -15.7 % | 49.98 ohm | -15.9 / +40.8 % |
| ss_cold | 52 / 52 | 50.15 ohm | +40.8 / -17.8 % | 49.91 ohm | -17.4 / +45.2 % |
| ff | 34 / 34 | 50.48 ohm | +37.2 / -13.0 % | 50.60 ohm | -11.2 / +38.7 % |
| ff_hot | 35 / 36 | 50.30 ohm | +31.1 / -12.2 % | 49.33 ohm | -10.9 / +34.6 % |

The weak end is the pull-up near ground and the pull-down near vdd, where the middle device
saturates because the pad is below its threshold. A wider middle pair inside the return-loss
row gains about one point at ss and none at ss_cold (doc/design-notes.md, "Driver linearity and
lone bits"), so the segment is unchanged. That entry also gives the sweep of the cell and the
candidate that was withdrawn (R 1600, middle 26/17 fins, outer 10/7 fins). The candidate read
160.1 / 132.4 fF at the pad at ss and 164.3 / 135.9 fF at ss_cold, wlf = 1, and 181.8 /
186.3 fF with the pad high at wlf = 2, past P5's 170 fF.

## 3. Lone bits at ss

A lone one inside six zeros and a lone zero inside six ones are sent through boost_dly, predrv
and the segments into the channel, with the driver at 53/53 segments and the lane's boost of
3 segments at setting 1. Each node's width is read at the middle of its own settled levels. The
run uses the collapsed parent, which keeps segment 0 whole. The table below gives the widths
from `python3 benches/blocks/drv.py --corner ss --n-pu 53 --n-pd 53 lone` before and after the
predrv resize (NAND2 pmos 6 to 5 fins, NOR2 nmos 5 to 6 fins, outer gates alike), by hand,
recorded in commit b86ca73.

| node | lone one / lone zero, before | difference | lone one / lone zero, after | difference |
|---|---|---|---|---|
| y | 75.4 / 80.7 ps | -5.3 ps | 75.7 / 80.4 ps | -4.7 ps |
| gp_mid | 73.3 / 81.9 ps | -8.7 ps | 74.9 / 80.1 ps | -5.2 ps |
| gn_mid | 73.6 / 81.6 ps | -8.1 ps | 75.2 / 80.1 ps | -4.9 ps |
| pad | 39.7 / 47.1 ps | -7.4 ps | 41.1 / 45.5 ps | -4.4 ps |
| dq | 57.3 / 66.1 ps | -8.8 ps | 58.8 / 64.5 ps | -5.7 ps |

predrv now adds 0.5 ps (gp_mid) and 0.3 ps (gn_mid) to the gap at y. The gap at y is boost_dly's
own, so the middle gates stay about 5 ps apart, not within 1 ps, until boost_dly's last stages
are balanced.

## 4. Figures without junctions (runs of 19 December, superseded)

The transistor eye and energy figures below were not rerun after the junctions and the resize.
Every other row of this section is replaced by sections 1 to 3.

The tt zsweep, lin, cpad, boost and the first two tt PRBS runs were made before the change to
Gear integration (trapezoidal); every other figure with Gear. The tt steady figure was rerun with
Gear (`drv.py --n-pu 43 --n-pd 42 steady`); at tt the trapezoidal run had read 1.3 % there.

Commands: `python3 benches/blocks/drv.py --corner C` (zsweep lin cpad steady boost);
`python3 benches/blocks/drv.py --corner C --n-pu N --n-pd M eye` (edge runs, superposition scan,
transistor PRBS7); ss_cold: `zsweep cpad steady`; ff_hot: `zsweep`. Channel: spice/chan/channel.sp
(chan_dq, aggressors' near ends to 0 through 50 ohm, far end open), not the ideal line. Every
run of this section was made by hand, and commit c2009f6 recorded its figures.

| figure | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| n_pu / n_pd for 50 ohm (of 64) | 43 / 42 | 52 / 52 | 35 / 34 | 52 / 51 | 35 / 35 |
| pu_ohm / pd_ohm at that count | 49.61 / 50.11 | 50.28 / 49.58 | 49.49 / 50.53 | 49.59 / 49.86 | 50.35 / 50.27 |
| one code, larger neighbour step | 2.44 % | 1.96 % | 3.03 % | 2.00 % | 2.94 % |
| pull-up at 0.2 / 0.8 vdd against vdd/2 | +36.9 / -12.5 % | +33.0 / -13.3 % | +36.8 / -10.7 % | not run | not run |
| pull-down at 0.2 / 0.8 vdd | -7.4 / +39.7 % | -12.3 / +39.4 % | -8.8 / +37.3 % | not run | not run |
| pad capacitance, high / low (6.4 GHz) | 119.0 / 95.8 fF | 115.7 / 95.7 fF | 120.9 / 96.3 fF | 120.6 / 98.0 fF | not run |
| steady impedance, bst 31 against 0 | 0.0004 % | 0.007 % | 0.0002 % | 0.0001 % | not run |
| unit (boost_dly step) | 5.66 ps | 7.96 ps | 4.36 ps | not run | not run |
| boost window, settings 1..4, units | 0.98 1.94 2.97 3.95 | 0.75 1.72 2.72 3.72 | 1.21 2.12 3.23 4.18 | not run | not run |
| longest window (pull-up/pull-down) | 21.1 / 23.6 ps | 26.5 / 32.6 ps (0.42 UI) | 17.6 / 18.8 ps | not run | not run |
| sign (DR5) | 1 | 1 | 1 | not run | not run |
| d to pad, 50 % (into 50 ohm) rise/fall | 55.5 / 54.3 ps | 74.0 / 71.5 ps | 45.1 / 44.6 ps | not run | not run |

The boost window is the gate overlap of the outer and middle device (vdd/2 crossings), the mean
of pull-up and pull-down; at ss setting 1 the pull-up window alone is 3.4 ps (0.43 unit; the outer
current's width at half peak 6.7 ps, 0.84 unit).

Eye at the far pad, 12.8 Gb/s PRBS7, quiet aggressors. Transistor: one PRBS7 period (130 UIs
labelled by correlation, all decided right), the inner eye folded at the UI: height at the best
phase, width where the eye is open at the middle level there. Scan: superposition of the
transistor rising and falling edge responses at bst 0 and 31 (bst in between by linear
interpolation), two PRBS7 periods; a ranking tool (at tt it gave 603 mV / 0.92 UI at bst 0 where
the transistor run gave 594 mV / 0.84 UI).

| corner | setting | transistor eye | scan eye | energy from vdd_tx |
|---|---|---|---|---|
| tt | bst 0 | 594 mV, 0.84 UI | 603 mV, 0.92 UI | 0.145 pJ/bit |
| tt | bst 31, bdly 3 | 673 mV, 0.93 UI | 670 mV, 0.95 UI | 0.171 pJ/bit |
| tt | bst 31, bdly 4 | 684 mV, 0.94 UI | 683 mV, 0.95 UI | 0.174 pJ/bit |
| ss | bst 0 | not run | 494 mV, 0.88 UI | |
| ss | bst 31, bdly 4 | 569 mV, 0.90 UI | 585 mV, 0.92 UI | 0.160 pJ/bit |

Design failures of this area: doc/design-notes.md, section "Driver: boost_dly, predrv, drv_seg, drv".
