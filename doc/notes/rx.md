# Receiver data blocks: design notes

Blocks: sampler, vref_dac, dff, dffr (spice/cells/), div8 and demux8 (spice/parents/). Benches:
benches/blocks/sampler.py, vref.py, demux.py. Every figure below comes from the
schematic and names the command that made it. All runs are pre-layout, wlf = 1, one ngspice
thread.

The dff is a clocked-CMOS flip-flop of 16 devices: a clock inverter, a master that is open while
ck is low and holds its node dynamically while ck is high, and a slave that is open while ck is
high and kept static by a clocked keeper while ck is low. The demux's 32 flops hold 512 devices.

## Figures

Every figure below carries the junction geometry of spice/junction.sp. Runs by hand take a new
run folder each, and $SIGNOFF_DIR under signoff.

Sampler, `python3 benches/blocks/sampler.py --corner <c>`. The input is 20 mV about the DAC's level
at the code nearest 0.35 V, through 50 ohm into a 200 fF pad; inn is vref_dac's output; the clock
has 15 ps edges behind 100 ohm; q drives a dff on the same clock behind 1 fF of route. The row
sampler_resolve is judged at ss and ss_cold, at most 60 ps.

| corner | resolve +20 mV, ps | resolve -20 mV, ps | resolve_ps | held q moves, mV | kickback vref, mV | kickback dq, mV | cin ck low / high, fF |
|---|---|---|---|---|---|---|---|
| ss | 35.76 | 36.95 | 36.95 | 14.0 | 0.23 | 0.19 | 0.49 / 0.94 |
| ss_cold | 35.10 | 38.52 | 38.52 | 11.7 | 0.23 | 0.17 | 0.49 / 0.96 |
| tt | 26.94 | 28.94 | 28.94 | 12.4 | 0.29 | 0.23 | 0.49 / 1.05 |

Before the junctions, with a 1 fF load, an ideal vref and an
ideal clock, the same bench read 31.30 ps at ss, 31.41 ps at ss_cold and 24.09 ps at tt.

vref_dac, `python3 benches/blocks/vref.py --corner <c>` (all 64 codes by operating point, settling
by transient to half a step):

| corner | step, mV (min to max) | INL, LSB | DNL, LSB | code 32, V | settle full scale, ns | settle one code, ns |
|---|---|---|---|---|---|---|
| ss | 5.195 (5.194 to 5.195) | 0.0003 | 0.0002 | 0.3325 | 15.7 | 1.7 |
| ss_cold | 5.195 (5.195 to 5.196) | 0.0001 | 0.00004 | 0.3325 | 15.0 | 2.4 |
| tt | 5.469 (5.469 to 5.469) | 0.0001 | 0.00003 | 0.3500 | 9.9 | 1.7 |

ff was not rerun with the junctions (before them: 5.742 mV, 6.3 ns full scale).

Flops, from `python3 benches/blocks/demux.py --corner <c>` (6.4 GHz clock, q into 1.5 fF; setup
and hold where clk-q grows by 10 %, bisection to 0.5 ps). Every row is the bench's own output.

| corner | dff clk-q rise / fall, ps | dff setup / hold, ps | dffr clk-q rise / fall, ps | dffr setup / hold, ps | dffr rn to q, ck high / low, ps |
|---|---|---|---|---|---|
| ss | 24.0 / 18.6 | 26.3 / -2.9 | 21.7 / 23.5 | 10.8 / 8.4 | 43.5 / 52.3 |
| ss_cold | 22.1 / 18.0 | 23.8 / -2.5 | 21.0 / 22.6 | 9.4 / 8.4 | 39.8 / 46.4 |
| ff | 11.6 / 9.8 | 15.0 / -2.5 | 14.7 / 14.5 | 5.5 / 6.1 | 24.1 / 28.9 |
| ff_hot | 12.5 / 10.1 | 15.7 / -2.5 | 15.4 / 15.2 | 6.6 / 6.5 | 26.5 / 32.0 |

Receive chain, the same command: strb_buf makes ck_e and ck_o from one strobe source, div8 on
ck_e, the word in time order (bit 2i = demux8_o.q_i, bit 2i+1 = demux8_e.q_i), dq at vref +-
330 mV, started from initial conditions, 6 words after reset compared bit by bit:

| corner | word bit errors | ck_e after the bit centre, ps | sampler ck to q, ps | sampler-to-demux setup / hold slack, ps (DR9) | rck after ck_e, ps | even load setup / hold slack, ps | odd load setup / hold slack, ps | held output moves, mV |
|---|---|---|---|---|---|---|---|---|
| ss | 0 of 96 | 5.7 to 6.1 | 21.7 to 32.6 | 93.0 / 24.6 | 89.2 to 90.3 | 35.0 / 90.5 | 113.7 / 11.6 | 39 |
| ss_cold | 0 of 96 | 3.0 to 3.3 | 20.3 to 35.3 | not run | 82.5 to 83.4 | not run | not run | 43 |
| tt | 0 of 96 | -2.9 to -2.5 | 15.9 to 26.5 | not run | 66.6 to 67.4 | not run | not run | 45 |
| ff | 0 of 96 | -8.0 to -7.7 | 12.4 to 21.5 | 118.0 / 14.9 | 53.7 to 54.5 | 25.2 / 114.8 | 103.6 / 36.6 | 55 |
| ff_hot | 0 of 96 | -6.1 to -5.8 | 13.3 to 74.9 | 65.7 / 15.8 | 58.5 to 59.5 | 27.9 / 110.6 | 108.0 / 30.7 | 64 |

ss_cold and tt ran with `--chain-only` (no slack figures). The ff_hot run came before two changes to the
bench and one to strb_buf: it stepped at 0.5 ps, its vref decap started from 0 V, its timing
figures included the decisions before reset (the 74.9 ps sampler figure, and with it the setup
slack, comes from those), and strb_buf still had its keepers. Its word check stands.

rck lands between the even shift and the odd shift's output: at ss it comes 12 ps after ck_o, and
the odd load holds by the odd shift's clk-q (21.5 ps) less that and the flop's hold, 11.6 ps. That
is the thinnest margin of the chain, and it shrinks as div8 slows.

## Input pair sweep

`python3 benches/blocks/sampler.py --pair-sweep` (ss, 20 mV, clock edge to q at vdd/2, worst of both
signs; the p-input StrongARM has its tail to vdd, a clock inverter and a NOR SR latch):

| input pair | tail / pair / latch fins | +20 mV, ps | -20 mV, ps | worst, ps |
|---|---|---|---|---|
| n | 8 / 8 / 4 | 37.70 | 40.84 | 40.84 |
| p | 8 / 8 / 4 | 63.35 | 39.73 | 63.35 |
| n | 12 / 12 / 4 | 31.99 | 34.39 | 34.39 |
| p | 12 / 12 / 4 | 57.77 | 35.41 | 57.77 |
| n | 16 / 16 / 6 | 29.23 | 31.59 | 31.59 |
| p | 16 / 16 / 6 | 57.19 | 34.93 | 57.19 |
| n (the cell) | 16 / 16 / 4 | 29.25 | 31.30 | 31.30 |
| p | 16 / 16 / 4 | 55.42 | 33.64 | 55.42 |

The SR latch variants (resolve() of benches/blocks/sampler.py at ss on edited copies of the cell at
16 / 16 / 6 fins; the copies and the loop that made them were not kept): plain NAND2 latch 27.9 /
47.8 ps; direct pull-downs of 3 fins 29.2 / 32.8 ps, of 4 fins 29.2 / 31.6 ps (feedback pull-up
1 fin, inverter 2 fins); 4-fin pull-downs with 2-fin feedback 29.7 / 32.1 ps. The plain latch's
figure was also the bench's own output (`python3 benches/blocks/sampler.py --corner ss`, first
cell).

The n-input pair is the faster at every size: at 0.35 V common mode the nmos has vgs 0.35 V
(gmid_nmos_lvt_ss.csv: 4.99 uA/fin, ft 233 GHz), the pmos |vgs| 0.315 V (gmid_pmos_lvt_ss.csv:
about 2.9 uA/fin, ft 129 GHz). The latch pair was cut from 6 to 4 fins at no cost in speed, so the
input pair is four times the latch pair and the latch's own offset is divided by about four.

## Offset under mismatch

`python3 benches/blocks/sampler.py --corner tt` (or `--offset-only`) measures the input-referred
offset over the 30 seeds of SEEDS["sampler"], with 10 mV of delvtrand sigma on every device of the
deck (sampler, vref_dac and the dff load: ambl/mismatch.py). The input and vref are those of the
resolve run: the DAC at the code nearest 0.35 V and 50 ohm into the 200 fF pad. The decision held
in the SR latch moves the next trip, so each seed's trip is found twice, on a staircase rising
after a 0 and on one falling after a 1 (16 mV steps to bracket, then 4 mV steps, one decision a
6.4 GHz cycle, inp - vref read at each edge). The offset is the mean of the two trips and the
hysteresis their difference. The figures are given below.

| figure | value | limit |
|---|---|---|
| offset_sigma_mv (about the mean, 30 seeds) | 16.47 | at most 15 (stretch row sampler_offset) |
| offset_max_mv (largest \|offset\|, seed 3119) | 40.07 | none |
| offset_mean_mv | 1.35 | none |
| hysteresis, mean / largest | 8.16 / 12.18 mV | none |
| CPU time of the 30 seeds | 376 s (60 runs, machine shared with five other runs) | budget 6 CPU minutes |

The same measurement on the cell as drawn reads an offset of -0.12 mV and a hysteresis of
12.2 mV, and with +20 mV of delvtrand planted on the inp device alone an offset of -20.13 mV
(tests/test_rx.py, which holds both).

The stretch row is missed. The input pair alone gives 10 x sqrt(2) = 14.1 mV, since the 10 mV
sigma is taken a device whatever its fin count, so the rest of the cell adds about 8.5 mV in
quadrature, more than the 5 mV planned. Each trip is resolved to 4 mV, so a seed's offset is
good to about 2 mV and the hysteresis comes out in steps of 4 mV. The trip points at 0.5 ps and
5 ps of largest step agreed within 0.02 mV (seed 3101).

The offset of each seed (mV) and its hysteresis (mV) are listed below.

| seed | offset | hysteresis | seed | offset | hysteresis | seed | offset | hysteresis |
|---|---|---|---|---|---|---|---|---|
| 3101 | -2.14 | 8.17 | 3111 | +13.84 | 8.17 | 3121 | -8.12 | 12.14 |
| 3102 | +21.89 | 8.18 | 3112 | -10.11 | 8.16 | 3122 | +9.89 | 8.10 |
| 3103 | -10.09 | 8.16 | 3113 | +13.85 | 8.18 | 3123 | +1.88 | 8.19 |
| 3104 | +13.84 | 8.17 | 3114 | +13.86 | 8.16 | 3124 | +13.85 | 8.17 |
| 3105 | -6.09 | 8.12 | 3115 | +29.84 | 8.15 | 3125 | +9.89 | 8.10 |
| 3106 | -14.11 | 8.17 | 3116 | -2.14 | 8.18 | 3126 | +1.90 | 8.18 |
| 3107 | +11.84 | 12.18 | 3117 | -22.08 | 8.13 | 3127 | -6.11 | 8.12 |
| 3108 | -14.11 | 8.18 | 3118 | +17.88 | 8.19 | 3128 | +25.87 | 8.08 |
| 3109 | -18.12 | 8.19 | 3119 | -40.07 | 4.13 | 3129 | -28.08 | 4.15 |
| 3110 | -2.13 | 8.17 | 3120 | +9.88 | 8.10 | 3130 | +13.85 | 8.17 |

The hysteresis of 4 to 12 mV is a property of the cell (mismatch design notes, section 4): a decision
of one sign makes the next decision of that sign easier by half the hysteresis, which the eye budget of
the model has to take as data-dependent offset.

## Offset trim

The offset trim pulls one integrating node of the StrongARM up towards vdd during evaluation.
Pulling xp up lowers the trip and pulling xn up raises it. Each side holds five binary branches,
a pmos switch of 2^k fins from vdd in series with unit/2^k to the node, so the switch is the
same share of every branch. The upper half also holds a base branch of one unit, so code 31 is
one unit from code 32. Every port is active low and static, and every branch is off at code 32,
so the parents tie all eleven ports to vdd_rx. The units are 150 kohm on xp and 110 kohm on xn
(python3 sizing/ofs_trim_sweep.py at tt).

The ports are listed below.

| port | set by training | effect |
|---|---|---|
| trd_0..trd_4 | magnitude m of codes 32 + m | m units on xp, trip lower |
| tru_0..tru_4 | magnitude m of codes 31 - m | m units on xn, trip higher |
| trus | low for codes 0 to 31 | one more unit on xn |

The logic's code c maps to the ports as follows (a port is low when its bit is 1).

| code | trd | tru | trus |
|---|---|---|---|
| 32 to 63 | c - 32 | 0 | 0 |
| 0 to 31 | 0 | 31 - c | 1 |

The table below holds the trim at the nominal draw, `python3 benches/blocks/sampler.py --corner
tt` (codes 1, 15, 16, 31, 32, 33, 47 and 48; the bench stopped at code 62). Offsets are trips
in inp - vref.

| code | 1 | 15 | 16 | 31 | 32 | 33 | 47 | 48 |
|---|---|---|---|---|---|---|---|---|
| offset, mV | +62.16 | +37.66 | +30.72 | +6.52 | +4.98 | +3.78 | -15.77 | -22.76 |

Over the 30 seeds at tt the offset left at the nearest code is 0.71 mV sigma and 2.08 mV at
most (seed 3118, code 47), against 16.74 mV untrimmed. The codes found lie between 14 and 54,
inside the part of the table that works. The aperture at tt is 16.25 ps against 9.75 ps before
(`python3 -m ambl.samplerfig --corner tt --draws 2`).

The trim fails its requirements. The range about code 32 is +57.2 mV at code 1 and -27.7 mV at
code 48, and at code 62 the trip after a 1 lies below -170 mV, so the lower half holds its last
decision. The step at the carry into bit 4 is 6.94 mV (codes 15 and 16) and 6.99 mV (47 and
48) against 1.2 to 1.5 mV elsewhere. Code 32 reads +4.98 mV, since the upper half loads xn more
than the lower half loads xp. The resolve time grew by about 10 ps at every corner, and at code
0 it is 67.1 ps at ss and 74.1 ps at ss_cold. The causes and the next attempt are in the design
notes, section "Sampler offset trim, attempt 3".

## For the lane

- Clocks: ck_e and ck_o rail to rail at 6.4 GHz, ck_o = not ck_e. sampler_e, demux8_e on ck_e;
  sampler_o, demux8_o on ck_o; one rck to both demuxes. div8 runs on ck_e and the word is taken
  in time order, bit 2i = demux8_o.q_i and bit 2i+1 = demux8_e.q_i.
- Word: q_0 oldest; the outputs change one dff clk-q after rck rises (24.0 / 11.6 ps at ss / ff
  into 1.5 fF) and hold for 1.25 ns.
- rn: asynchronous, active low. Hold it low at least 60 ps (rn to q 43.5 / 52.3 ps at ss with ck high /
  low). Release it away from the rising edge of div8's clock (10.8 ps before to 8.4 ps after at ss,
  the dffr setup and hold). A release inside that window can only move the word boundary by one
  strobe period, since every count is legal; the first clock edge after release takes the count
  from 0 to 7 and rck rises then. Clearing makes q fall only, so it never clocks the next stage.
- Sampler input: inp 0.49 fF with ck low, 0.94 fF with ck high (ac at 1 GHz, ss); dq carries two
  samplers, vref two. Kickback at ss with a 200 fF pad and 50 ohm on dq and the vref_dac on vref:
  0.19 mV on dq, 0.23 mV on vref.
- vref_dac: codes are static rail levels; after a one-code step the DAC is within half a step in
  1.7 ns, after a full-scale jump in 15.7 ns (ss; 15.0 ns at ss_cold). The string draws vdd / 12.8 kohm
  (about 52 uA at ss, 38 uW at tt).
- Loads assumed inside the parents: demux8 routes ck and rck 10 um each (2 fF), each stage's
  output 5 um (1 fF); div8 routes rck 20 um to the two demuxes (4 fF). The sampler bench loads q
  with a dff on its own clock, as in the chain.
- Every deck that holds these cells needs `.option rshunt=1e12` (entry 7) or an operating point
  may print "singular matrix" before it recovers.

Design failures of this area: doc/design-notes.md, sections "Receiver: sampler, vref_dac, dff, dffr,
div8, demux8" and "Receive chain, second pass".
