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
trips after a 0 and after a 1, found to 1 mV. Every other code is read off the line between its
measured neighbours in code order, against the sum of the single steps that each code switches
on.

The table's figures at each corner are given below (`signoff sim signoff/ambl.toml sampler
--corner C`, rows ofs_range_low_mv, ofs_range_high_mv, ofs_step_max_mv, ofs_step_min_mv).

| corner | code 0, mV | code 63, mV | largest step, mV | smallest step, mV | mean step, mV | trip at code 32, mV |
|---|---|---|---|---|---|---|
FIGURES_TABLE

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

The sampler bench measures the offset of each of its 30 seeds at tt at code 32, picks the code
whose table entry is nearest minus that offset, and measures the seed again at that code. The
second search steps 1 mV within 4 mV of the two trips where the table puts them and falls back to
the full search when a trip lies outside. TRIMMED

## 5 Load of the trim

RESOLVE_KICK

The demux bench at ff (`SIGNOFF_DIR=DIR python3 benches/blocks/demux.py --corner ff`) runs the
receive chain twice, once with both trims at code 32 and once with ck_e's sampler at code 0 and
ck_o's at 63. DEMUX

The zq bench at ss (`signoff sim signoff/ambl.toml zq --corner ss`), whose comparator is the
sampler with its trim tied to code 32, gave ZQ.
