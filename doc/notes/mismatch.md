# Mismatch: design notes

## 1 The script

ambl/mismatch.py puts one delvtrand draw on every transistor instance of a copy of a deck. The
draws are normal with a sigma of 10 mV (SIGMA_V), as the architecture states for ASAP7, whose
model cards carry no mismatch. Under BSIM-CMG a positive delvtrand lowers the threshold of either
device type. A draw depends on the seed and the device's full instance path alone
(`draw(seed, path)`, a generator seeded from the seed and a SHA-256 of the path), so a block added
elsewhere in a deck leaves every other draw as it was.

The interface is given in the table below.

| name | what |
|---|---|
| SIGMA_V | 0.010 V |
| SEEDS | named fixed seeds: "zq" 8, "dly" 4, "sampler" 30 |
| apply(text, seed) | a copy of a whole deck with one draw on every N card |
| inline(text) | the deck with its included netlists put in place (model cards stay included) |
| draws_of(text) | delvtrand by instance path of a deck, through every call |

apply gives each call of a subcircuit that holds transistors its own copy of the definition,
named after the instance path, and appends `delvtrand=` to every N card in it. Calls and
parameters (mult, cw, rfac) are kept as written, and so are instance names, so node paths such
as v(xstb.xdl.x3.x) and .ic lines still reach the same nets. Subcircuits without transistors
(the channel sections) keep their one definition. Kit cells in their capacitance-only views
(ambl.spice.kit_c_only) are N cards and take draws like any other device.

Included files are not read. Every subcircuit that is called must be defined in the text, so a
caller inlines the cells, the parents and the channel (`inline` does it); model cards and
junction.sp may stay included. apply refuses, with MismatchError:
- a call or card with mult or m above 1, or one whose value it cannot tell, since one draw
  would stand for several devices (the collapsed driver of the lane is such a netlist);
- a call of an unknown subcircuit, or with the wrong number of nodes;
- an M card (kit cells must be converted to N cards first) and a card that already carries
  delvtrand;
- a garbled deck: an empty text, .subckt without .ends and the reverse, a nested or recursive
  definition, a continuation with no card before it, an unbalanced brace or .control block.

## 2 Tests

tests/test_mismatch.py runs in about a second. The table below lists what it checks.

| test | known answer |
|---|---|
| nested subcircuits | 8 devices in 2 x 2 calls plus one at the top: 9 distinct draws, each sigma x draw(seed, path); 4 copies of inv, 2 of pair, none of a passive cell |
| seeds | the same seed gives the same text; another seed changes every value |
| a block added elsewhere | every earlier draw unchanged, 4 new ones |
| sigma | 4000 devices: standard deviation within 5 % of 10 mV, mean within 3 standard errors of 0 |
| kit cells | two INVx1 of the kit, capacitance-only: a draw on each of their devices |
| multiplier of one | mult=1 and other parameters pass through |
| collapsed instances | mult=2 on a call, mult=3 as a default, mult from a .param of 4, m=2 on a call and on a card, mult from an unknown name: all raise |
| garbled decks | the eleven cases listed in section 1: all raise |
| one operating point | two calls of one nmos_lvt (nfin 4, vgs 0.35 V, tt), seed with draws of +10.9 and -20.7 mV: the current moves by exp(k v) with k between 8 and 16 /V for both (measured 12.4 and 14.0), up for the positive draw and down for the negative; sigma 0 gives the undrawn currents to 1e-9 |

## 3 Seed loops

Every figure of this page comes from the schematic with the seeds' draws applied. The dly bench
(`python3 benches/blocks/dly.py --corner C`) runs its four seeds at every corner and
prints step_max_ps, range_ps, monotonic and dcd_ps once a seed; the figures are in the strobe
path's notes, section "Figures". The sampler bench (`python3 benches/blocks/sampler.py --corner
tt`) runs the 30 seeds of SEEDS["sampler"] at tt and prints offset_sigma_mv and offset_max_mv; the
figures are in the receiver's notes, section "Offset under mismatch". The zq bench takes the eight
seeds of SEEDS["zq"].

The results of the seeds against the rows are summarized below, from the runs by hand that
commit 8a4d6ff recorded.

| row | limit | result over the seeds |
|---|---|---|
| dly_step | at most 4 ps | largest step 1.03 (ff) to 3.94 ps (ss, seed 2104): met at every seed |
| dly_range | at least 94 ps | 105.6 ps at least (ff, seed 2102) |
| dly_monotonic | 1 | 1 for every seed at every corner |
| strobe_dcd (stretch) | at most 3 ps | 1.29 to 16.68 ps: missed in 11 of the 20 runs |
| sampler_offset (stretch) | at most 15 mV | 16.47 mV over 30 seeds at tt: missed |

## 4 Design failures met

- **Counting edges from the start read a whole period too long under mismatch.** Seen: `python3
  benches/blocks/dly.py --corner ss --seed 2102` printed monotonic = 0 (a step of -0.068 ps
  at the last code), t_ck_e at code 0 of 915.6 ps against 749.5 ps without mismatch, and a
  scan check that agreed, since calibrate read the same way. Cause: the first strobe pulse from
  rest is short at the pins, and with this seed's duty-cycle distortion at ss it left the line
  as a 30 ps runt that spine_drv swallowed. Every later spine edge was then matched to the input
  edge one period before its own: each code was read from the next code's edge, and the last
  code from an edge of its own (a step of about 0).
  Fix: each read edge is followed from its input crossing through every line node to the spine
  and ck_e or ck_o (ambl.strobe.PathEdges); runs without mismatch read the same to 0.001 ps, and
  the seed reads monotonic = 1 with t_ck_e of 757.6 ps at code 0.
- **The strobe's duty cycle does not survive mismatch.** Seen: dcd_ps of 1.29 to 16.68 ps over the 20
  seed runs, against 0.2 to 1.9 ps without mismatch (the stretch row strobe_dcd allows 3 ps).
  Cause: each inverter's rising and falling delays differ by its own draws, and the 3:2 pairs
  that cancel the corner's systematic asymmetry do not cancel random differences, which add up
  over the about 70 stages of dqs_rx, the line, spine_drv and strb_buf. The error is largest at ss,
  where the stages are slowest. Fix: none in this work; it needs a change of the path (a duty
  cycle corrector after the spine tap, or a line built from fewer, larger stages).
- **The sampler's offset sigma is over the stretch row.** Seen: offset_sigma_mv = 16.47 over
  the 30 seeds at tt (`python3 benches/blocks/sampler.py --corner tt`), against 15 mV. Cause: the
  10 mV sigma is taken a device whatever its fin count, so the input pair alone gives 14.1 mV
  and the rest of the cell adds about 8.5 mV in quadrature. Fix: none in this work; the row is a
  stretch row and is printed as missed.
- **The sampler's trip depends on its last decision.** Seen: a rising staircase from -8 mV
  (seed 3101, tt, `sampler.offset_deck`) turned at +3.2 mV, the same staircase falling turned at
  -4.9 mV, and a first decision straight after the operating point went either way in that band.
  Cause: not isolated in this work; one candidate is the SR latch, whose load on on and op
  depends on the held q. Fix in the bench: every seed's trip is found both ways and the offset is their mean. The hysteresis of
  about 8 mV (4 to 12 over the seeds, 12.2 as drawn) is printed beside it. The cell itself is unchanged.
- **A code held from rest was read too early.** Seen: with code 127 read from the second strobe
  period, scan_check_ck_e_ps was 1.65 ps at ss (0.05 at tt). Cause: dqs_rx and the line settle
  over the first periods from rest; at ss the first two gave ck_e up to 4.5 ps and ck_o up to
  8.8 ps off the settled value, the third 0.1 ps. Fix: the read moved to the fourth period.
- **A largest step above 5 ps stopped the offset runs.** Seen: `timestep too small` at the clock
  edge with a largest step of 10 and 20 ps. Fix: 5 ps, which moved no trip against 0.5 ps by
  more than 0.02 mV (seed 3101, 0.25 mV steps about the rising trip).
