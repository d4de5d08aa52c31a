# Driver (drv): design notes

## Figures (helper runs of 19 December; run folders under /tmp/ambl/drv/bench_<corner>)

The tt zsweep, lin, cpad, boost and the first two tt PRBS runs were made before the change to
Gear integration (trapezoidal); every other figure with Gear. The tt steady figure was rerun with
Gear (`drv.py --n-pu 43 --n-pd 42 steady`); at tt the trapezoidal run had read 1.3 % there.

Commands: `python3 benches/blocks/drv.py --corner C` (zsweep lin cpad steady boost);
`python3 benches/blocks/drv.py --corner C --n-pu N --n-pd M eye` (edge runs, superposition scan,
transistor PRBS7); ss_cold: `zsweep cpad steady`; ff_hot: `zsweep`. Channel: spice/chan/channel.sp
(chan_dq, aggressors' near ends to 0 through 50 ohm, far end open), not the ideal line.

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
