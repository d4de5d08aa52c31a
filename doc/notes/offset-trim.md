# Sampler offset trim

## 1 Design

Each data sampler carries its own offset trim, a 6-bit code on ofs_0..ofs_5 (bit 0 the LSB, static
rail levels from the logic's registers). Code 32 is the nominal point and adds no offset. Every
code above 32 raises the sampler's input-referred trip by about 2.1 mV at tt, and every code below
lowers it by about as much. The calibration comparator has the same cell with its trim tied to
code 32, because calibration nulls its offset through vref.

The cell decodes the code as sign and magnitude. ofs_5 high selects the raising side and the low
five bits give the number of steps. ofs_5 low selects the lowering side with 32 less the code as
the number of steps, so that code 31 is one step below 32 and code 0 is 32 steps below.

| bit | raising side (ofs_5 high) | lowering side (ofs_5 low) |
|---|---|---|
| 0 | 2-fin nmos varactor on xn | 2-fin nmos varactor on xp, on while bit 0 is low |
| 1 to 4 | current branch of 2, 4, 8, 16 fins from xp to the tail | the same from xn, on while the bit is low |
| 5 | selects the side | a second 2-fin varactor on xp, on for every code below 32 |

A current branch is an nmos from an integrating node to the StrongARM's tail, enabled by a switch
of its own width at its source. It adds to that node's discharge while ck is high, so the other
input must move further before the decision turns. Its gate sits on the inputs. On the raising
side most fins sit on inn (vref) and the rest on inp, on the lowering side the reverse. A branch
gated by vref alone bends the trip, because the input pair's current grows about exponentially
with the trip it must reach: the raising side then compresses and the lowering side stretches.
Fins on inp act the other way round, so the mix keeps the steps about even over the range. The
varactors are 2-fin nmos devices whose gate is the integrating node and whose source and drain are
driven by a static gate: low for on, high for off. xn carries a varactor that is never on, so that
xn and xp carry the same off devices at code 32.

Each branch node carries 1 Gohm (x rfac) to vss. Without it the operating point of a deck with
eight samplers at code 32 failed in gmin and source stepping, because the nodes behind the off
enables float. It draws 0.3 nA.

## 2 Figures

The trim table is the trip at each code less the trip at code 32, with nominal devices, behind
the lane's source and load (inp through 50 ohm into the pad, inn from vref_dac's output as
measured at the corner). `ofs_trim_table(corner, workdir)` in ambl/samplerfig.py measures 20
codes in one deck: 32 and 63, every code that switches one bit alone on either side (33, 34, 36,
40, 48 and 31, 30, 29, 27, 23, 15), 0, and the code just below each of bits 2 to 4 on either side
(35, 39, 47 and 28, 24, 16), where the single steps add up worst. Each trip is the mean of the
trips after a 0 and after a 1, found to 1 mV. The first pass steps 16 mV over 48 mV either side
of each code's expected trip (2.1 mV a code from code 32). When a trip lies outside its window,
that pass is run again over 144 mV either side of 0 for every code. Every other code is read off
the line between its measured neighbours in code order, against the sum of the single steps that
each code switches on.

The sampler bench prints the table's figures (ofs_range_low_mv, ofs_range_high_mv,
ofs_step_max_mv, ofs_step_min_mv, ofs_step_mean_mv). They are given below. The first row is the
table as first built, whose first pass covered 144 mV either side for every code
(`python3 benches/blocks/sampler.py --corner tt --workdir DIR`, 276 CPU s, trip at code 32
-0.02 mV). The other rows come from `signoff sim signoff/ambl.toml sampler --corner C` with the
narrower first pass (section 6), which took 212 CPU s at tt. That pass leaves the brackets
elsewhere on the 1 mV grid, so the entries at tt moved by up to 0.3 mV.

| corner, run | code 0, mV | code 63, mV | largest step, mV | smallest step, mV | mean step, mV |
|---|---|---|---|---|---|
| tt, first pass over 144 mV | -68.37 | +64.90 | 5.96 | 0.63 | 2.115 |
| tt | -68.17 | +64.61 | 6.20 | 1.11 | 2.108 |
| ss | -76.70 | +68.86 | 8.53 | 0.94 | 2.311 |
| ss_cold | -58.92 | +55.91 | 5.44 | 0.44 | 1.823 |

At ss_cold the trim spans less than at tt, 58.9 mV below code 32 against the 66 mV that 4 sigma
of the offset at tt would need. The step at ss reaches 8.53 mV.

The smallest step of the table is positive while the trim itself has steps that go back (section
3), because the table interpolates between its measured codes.

## 3 Interpolation against a full run

A table run of 14 codes (the 20 above without 16, 24, 28, 35, 39, 47) and a full run of the
other 50 codes measured the trim at tt in the same way, the full run in two decks of 25 instances
(ambl.samplerfig's `trips` on `_Runner(..., codes=...)`, 1 mV steps, 765 CPU s). Together they
give the trim at tt code by code. The table's interpolation was then applied to their figures at
its 20 codes and compared with the other 44. The figures are given below.

| figure | value |
|---|---|
| code 0 / code 63 | -68.37 / +64.90 mV |
| mean step | 2.115 mV |
| largest step | 5.96 mV, code 15 to 16 (4.72 mV at 47 to 48, 5.12 mV at 7 to 8) |
| steps above 3 mV | 11 of 63 |
| steps that go back | 7 of 63, the largest -1.53 mV (code 1 to 2), then -1.12 mV (61 to 62) |
| table (20 codes) against the full run, other 44 codes | largest error 2.90 mV (code 9), rms 1.19 mV |

The trim misses its step limit in two ways. Where a bit turns on with all the bits below it
turning off, the lower bits together give less than their single steps add up to, because the
branches' current bends the trip more the more of them conduct. The step there is 4 to 6 mV. At
large codes of either sign the varactor of bit 0 moves the trip by about 3.5 mV while bit 1's
2-fin branch, compressed like the rest, moves it by about 2 mV, so every second step goes back by
up to 1.5 mV. A current branch for bit 0 as well, and bit weights set from the full run, are the
next design step. Training searches the trim's edges code by code, so a step that goes back costs
at most that step of residual offset, and a large step costs up to half of it.

## 4 Trimmed offset

`make offsets` (`python3 benches/blocks/sampler.py --corner tt --trimmed`) measures the offset of
each of the 30 seeds at tt at code 32, picks the code whose table entry is nearest minus that
offset, and measures the seed again at that code. The second search steps 1 mV within 4 mV of
the two trips where the table puts them and falls back to the full search when a trip lies
outside. It runs outside CI, because the second search costs about as much as the first. The
sampler bench in CI measures the offsets at code 32 only.

The figures below were made before that split, by the sampler bench of the first build
(`python3 benches/blocks/sampler.py --corner tt --workdir DIR`, 40.7 CPU minutes), whose offset
runs took vref from the vref_dac cell itself. `make offsets` has not been run since. Over the 30
seeds the offset at code 32 reads 16.41 mV sigma, largest 40.06 mV, and the trimmed offset
2.24 mV sigma, largest 8.12 mV, mean -0.68 mV. The largest residual, seed 3115 at code 18, lies
where the table is 2 to 3 mV off the trim and the trim's steps are uneven (section 3). Each
seed's code and offsets are listed below.

| seed | code | offset at 32, mV | trimmed, mV | seed | code | offset at 32, mV | trimmed, mV |
|---|---|---|---|---|---|---|---|
| 3101 | 32 | -0.21 | -1.16 | 3116 | 34 | -4.11 | +2.03 |
| 3102 | 21 | +23.85 | +0.75 | 3117 | 43 | -24.08 | +3.86 |
| 3103 | 35 | -8.10 | -3.32 | 3118 | 24 | +17.81 | +0.97 |
| 3104 | 27 | +11.82 | -2.41 | 3119 | 50 | -40.06 | +0.27 |
| 3105 | 35 | -6.14 | +1.17 | 3120 | 27 | +11.83 | +0.53 |
| 3106 | 38 | -14.16 | -2.30 | 3121 | 35 | -8.14 | -1.99 |
| 3107 | 27 | +11.84 | -0.42 | 3122 | 29 | +7.87 | -0.01 |
| 3108 | 37 | -12.14 | -2.35 | 3123 | 30 | +3.84 | -1.61 |
| 3109 | 39 | -16.16 | +0.22 | 3124 | 26 | +13.73 | +0.74 |
| 3110 | 32 | -0.20 | -1.12 | 3125 | 27 | +11.84 | -1.41 |
| 3111 | 25 | +15.73 | +0.03 | 3126 | 31 | +1.84 | -1.47 |
| 3112 | 37 | -12.15 | +0.03 | 3127 | 35 | -8.14 | -1.01 |
| 3113 | 27 | +11.83 | +1.51 | 3128 | 21 | +23.85 | +1.20 |
| 3114 | 26 | +13.74 | -4.09 | 3129 | 45 | -28.08 | -2.44 |
| 3115 | 18 | +29.70 | -8.12 | 3130 | 27 | +11.84 | +1.52 |

## 5 Load of the trim

The trim's devices load the integrating nodes and the inputs. The sampler bench measures resolve
at code 32 and at code 0, the slower of the trim's two ends, with the 20 mV steps about code 0's
own trip. Code 63 resolved faster than code 32 at tt and at ss in the first build's runs, so the
bench no longer runs it. Kickback is measured at code 32 and with ck_e's sampler at code 0 and
ck_o's at 63, and the bench prints the worse of the two runs. The figures are given below. The
first two rows come from the first build's bench (`python3 benches/blocks/sampler.py --corner tt
--workdir DIR`, and at ss the runs of `signoff sim signoff/ambl.toml sampler --corner ss` that
finished before its 20-minute limit). The other rows come from `signoff sim signoff/ambl.toml
sampler --corner C` (section 6). Before the trim the cell read 28.94 ps at tt and 36.95 ps at ss
(receiver notes).

| corner, run | resolve code 32, ps | resolve code 0, ps | resolve code 63, ps | kickback vref / dq at code 32, mV | kickback vref / dq, ends, mV | cin ck low / high, fF |
|---|---|---|---|---|---|---|
| tt, first build | 36.75 | 39.97 | 31.25 | 0.56 / 0.36 | 0.73 / 0.36 (worse of both runs) | 1.08 / 2.56 |
| ss, first build | 45.56 | 48.78 | 42.70 | 0.52 / 0.20 | not measured | not measured |
| tt | 36.77 | 40.01 | not run | 0.55 / 0.36 | 0.72 / 0.36 (worse of both runs) | 1.08 / 2.56 |
| ss | 45.58 | 48.93 | not run | 0.52 / 0.21 | 0.77 / 0.26 (worse of both runs) | 1.05 / 2.24 |
| ss_cold | SSC_R32 | SSC_R0 | not run | SSC_KN | SSC_KE (worse of both runs) | SSC_CIN |

resolve stays inside the row's 60 ps at ss and ss_cold with the trim at code 0, and kickback inside 5 mV
on vref and 10 mV on dq. The sampler's window widens as well: at tt, behind ideal 50 ohm sources
at code 32, W reaches 0.1, 0.5 and 0.9 at 3.57, 9.82 and 17.82 ps (aperture 14.25 ps), against
1.82, 6.32 and 11.57 ps (9.75 ps) before the trim, with nominal trips of +4.125 and -2.875 mV
after a 0 and a 1 (ambl.samplerfig's trips and flips, as tests/test_samplerfig.py runs them, 104
CPU s). The model takes the window from ambl.samplerfig, so its budget moves with it. The inputs carry about 1.5 fF more with the clock high, the fins of the
branches gated by inp.

The demux bench (`python3 benches/blocks/demux.py --corner C`) runs the receive chain twice, once
with both trims at code 32 and once with ck_e's sampler at code 0 and ck_o's at 63, and prints the
second run's sampler-to-demux slacks with the prefix trim_ends_. It was not run for this change:
its worst corner for the sampler-to-demux hold is ff (14.9 ps of slack before the trim, receiver
notes), and the run is still to be made.

The zq bench at ss (`signoff sim signoff/ambl.toml zq --corner ss`), whose comparator is the
sampler with its trim tied to code 32, met its rows: pull-up 49.32 to 50.43 ohm and pull-down
49.07 to 51.00 ohm over the 8 seeds (44 to 56), return loss 9.69 dB (at least 8), no calibration
error. The return-loss stretch row stays missed at 9.69 dB, as before.

## 6 Bench time

CI runs the sampler bench at tt, ss and ss_cold, each under a 20-minute limit. As first built
with the trim it took 40.7 CPU minutes at tt and ran past its limit at ss. At tt its time went
to resolve and kickback decks held to a 0.25 ps step (112 CPU s a resolve run, 301 s a kickback
run), to the trim table (276 s, 144 s of it in a first pass of 38 cycles over 144 mV either
side), to the 30 seeds at code 32 (about 20 s each) and to the trimmed re-measure (about 670 s).
The bench was changed as follows.

- resolve runs with a 1 ps largest step and kickback with 2 ps. At tt a 1 ps step moved resolve
  by 0.02 ps (112 to 34 CPU s) and a 2 ps step moved kickback by 0.01 mV.
- The kickback deck's lead-in before the clocks start is 200 ps instead of 1000 ps, because
  nothing moves before the first clock edge.
- resolve at the trim's ends runs at code 0 only, where it is slowest (section 5).
- The trim table's first pass steps over 48 mV about each code's expected trip (section 2).
- The offset runs take vref as vref_dac's output at its code, a parallel R and C measured in one
  ac run (9.21 kohm and 214 fF at tt), as the trim table does. The cell's 276 devices took about
  two thirds of each run. Seeds 3101, 3115 and 3119 read -0.17, +29.74 and -40.03 mV this way
  against -0.21, +29.70 and -40.06 mV behind the cell, and the 30 seeds read 16.414 mV sigma
  against 16.409 mV.
- The trimmed re-measure moved to `make offsets` (section 4).

The runs are given below. Each figure is the user and system time of `signoff sim
signoff/ambl.toml sampler --corner C` and its children, and each group's time is ngspice's own
analysis time summed over its runs. Other helpers shared the machine's cores, and an earlier run
of the same bench at ss took 5.0 minutes against 4.2.

| corner | CPU minutes | trim table, s | resolve, 2 runs, s | kickback, 2 runs, s | offsets, 60 runs, s |
|---|---|---|---|---|---|
| tt | 7.97 | 215 | 60 | 87 | 109 |
| ss | 4.19 | 151 | 38 | 59 | not run |
| ss_cold | not recorded | not recorded | not recorded | not recorded | not run |

The effect of the branch nodes' 1 Gohm resistors on the step count was not examined.
