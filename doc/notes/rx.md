# Receiver data blocks: design notes

Blocks: sampler, vref_dac, dff, dffr (spice/cells/), div8 and demux8 (spice/parents/). Benches:
benches/blocks/sampler.py, vref.py, demux.py. Every figure below names the command that made it;
all runs are pre-layout, wlf = 1, one ngspice thread, run folders under /tmp/ambl/rx/.

## Figures

Sampler, `python3 benches/blocks/sampler.py --corner <c>` (20 mV about 0.35 V, q into 1 fF; the
row sampler_resolve is judged at ss and ss_cold, at most 60 ps):

| corner | resolve +20 mV, ps | resolve -20 mV, ps | resolve_ps | held q moves, mV | kickback vref, mV | kickback dq, mV | cin ck low / high, fF |
|---|---|---|---|---|---|---|---|
| ss | 29.25 | 31.30 | 31.30 | 15.1 | 0.26 | 0.24 | 0.47 / 0.94 |
| ss_cold | 28.02 | 31.41 | 31.41 | 13.9 | 0.25 | 0.22 | 0.47 / 0.96 |
| tt | 21.71 | 24.09 | 24.09 | 15.6 | 0.33 | 0.31 | 0.46 / 1.05 |

vref_dac, `python3 benches/blocks/vref.py --corner <c>` (all 64 codes by operating point; settling
by transient, half a step):

| corner | step, mV (min to max) | INL, LSB | DNL, LSB | code 32, V | settle full scale, ns | settle one code, ns |
|---|---|---|---|---|---|---|
| ss | 5.195 (5.194 to 5.195) | 0.0003 | 0.0002 | 0.3325 | 15.6 | 2.8 |
| ss_cold | 5.195 | 0.0001 | 0.00004 | 0.3325 | 14.8 | 3.4 |
| tt | 5.469 | 0.0001 | 0.00003 | 0.3500 | 9.8 | 2.5 |
| ff | 5.742 | 0.0001 | 0.00004 | 0.3675 | 6.3 | 1.9 |

Flops, from `python3 benches/blocks/demux.py --corner <c>` (6.4 GHz clock, q into 1.5 fF; setup
and hold where clk-q grows by 10 %, bisection to 0.5 ps):

| corner | dff clk-q rise / fall, ps | dff setup / hold, ps | dffr clk-q rise / fall, ps | dffr setup / hold, ps | dffr rn to q, ck high / low, ps |
|---|---|---|---|---|---|
| ss | 27.6 / 29.4 | 5.2 / 6.1 | 20.3 / 21.9 | 8.0 / 8.4 | 38.1 / 47.3 |
| tt | 19.0 / 20.5 | 3.8 / 5.3 | 16.4 / 16.8 | 5.5 / 6.9 | 26.9 / 34.0 |
| ff | 13.9 / 15.2 | 3.0 / 4.5 | 13.9 / 13.7 | 4.1 / 6.1 | 21.4 / 26.7 |

Receive chain, the same command (two samplers, div8 on ck_o, two demux8, ideal 12.8 Gb/s PRBS7 at
vref +- 150 mV, ideal ck_e and ck_o; 6 words after reset compared bit by bit):

| corner | word bit errors | sampler ck to q, ps | sampler-to-demux setup / hold slack, ps (DR9) | rck after ck_o, ps | even load setup / hold slack, ps | odd load setup / hold slack, ps |
|---|---|---|---|---|---|---|
| ss | 0 of 96 | 16.7 to 25.0 | 119.8 / 10.6 | 78.3 to 78.8 | 120.2 / 15.8 | 42.1 / 96.0 |
| tt | 0 of 96 | 12.6 to 20.4 | 128.4 / 7.3 | 59.6 to 59.9 | 111.9 / 30.2 | 33.8 / 108.3 |
| ff | 0 of 96 | 9.8 to 16.5 | 133.9 / 5.3 | 48.9 to 49.1 | 107.2 / 37.3 | 29.1 / 115.5 |
| ff_hot | 0 of 96 | 10.4 to 15.6 | 132.7 / 5.9 | 52.9 to 53.3 | 109.4 / 34.0 | 31.3 / 112.1 |

ss_cold was not run for the chain; ss_cold flops were not characterised.

The setup slack of the sampler-to-demux path takes the slower of the chain's own decisions and
the 20 mV resolve of the sampler bench at the same corner. At ss rck rises 0.3 ps before ck_e
(78.3 ps after ck_o): the even demux loads the state before its next shift, so its hold slack
(15.8 ps) is that shift's clk-q less the load flop's hold.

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

Offset (the sampler_offset row, a later issue) is not yet run. With 10 mV threshold sigma on each
instance and no splitting, the input pair alone gives 10 x sqrt(2) = 14.1 mV, so the 15 mV row has
about 5 mV for everything else; the 16/4 pair-to-latch ratio is sized for that, the seeds will say.

## For the lane

- Clocks: ck_e and ck_o rail to rail at 6.4 GHz, ck_o = not ck_e. sampler_e, demux8_e on ck_e;
  sampler_o, demux8_o on ck_o; one rck to both demuxes. Either div8 on ck_o with bit 2i =
  demux8_e.q_i, or div8 on ck_e with bit 2i = demux8_o.q_i (entry 5); never div8 on ck_e with
  the even-first map.
- Word: q_0 oldest; the outputs change one dff clk-q after rck rises (27.6 / 13.9 ps at ss / ff
  into 1.5 fF) and hold for 1.25 ns.
- rn: asynchronous, active low. Hold it low at least 50 ps (rn to q 38 / 47 ps at ss with ck high /
  low). Release it away from the rising edge of div8's clock (8 ps before to 8.4 ps after at ss,
  the dffr setup and hold). A release inside that window can only move the word boundary by one
  strobe period, since every count is legal; the first clock edge after release takes the count
  from 0 to 7 and rck rises then. Clearing makes q fall only, so it never clocks the next stage.
- Sampler input: inp 0.47 fF with ck low, 0.94 fF with ck high (ac at 1 GHz, ss; 0.46 / 1.05 fF at tt); dq carries two
  samplers, vref two. Kickback at ss with a 200 fF pad and 50 ohm on dq and the vref_dac on vref:
  0.24 mV on dq, 0.26 mV on vref (0.31 / 0.33 mV at tt).
- vref_dac: codes are static rail levels; after a one-code step the DAC is within half a step in
  2.8 ns, after a full-scale jump in 15.6 ns (ss; 14.8 ns at ss_cold). The string draws vdd / 12.8 kohm
  (about 52 uA at ss, 38 uW at tt).
- Loads assumed inside the parents: demux8 routes ck and rck 10 um each (2 fF), each stage's
  output 5 um (1 fF); div8 routes rck 20 um to the two demuxes (4 fF). The sampler bench loads q
  with 1 fF; in the chain q drives the first demux stage.
- Every deck that holds these cells needs `.option rshunt=1e12` (entry 7) or an operating point
  may print "singular matrix" before it recovers.

Design failures of this area: doc/design-notes.md, section "Receiver: sampler, vref_dac, dff, dffr, div8, demux8".
