# Transmit serializer (ser2, ser8): notes

## 1 Design

ser2 (rtl/ser2.sv, synthesised to spice/gen/ser2.sp) takes a 16-bit word on clk800 and hands
eight bits at a time to ser8 on clk1600. ser8 (spice/parents/ser8.sp) is a tree of seven
ser_mux2: four at 1.6 GHz, two at 3.2 GHz and one at 6.4 GHz, each bench clock entering through
its own clk_buf. A ser_mux2 passes d0 while its clock is high and the latched d1 while it is
low, and each level's inputs change in the middle of its clock's low phase.

Every clocked stack of ser_mux2 has its clock device on the rail and its data device next to
the output node m. With the data device on the rail, the node inside the stack kept the last
data's level and the delay to y depended on how recently the selected input had changed
(section 5).

The bench sources come from ambl/txclk.py (`clock_sources`, `word_sources`), which the ser
bench, the lane and the model's block runs share. Every source drives its node through 50 ohm.

## 2 Clock phases

All times are 50 % crossings, and t0 is the clk800 rising edge that captures word 0 (word n at
t0 + 1250 n ps). Every clock has 50 % duty and 15 ps edges from 0 to vdd. The table below gives
the first rising edge of each clock after t0, placed with the tt delays of ambl/txclk.py
(t_cq 59 ps, t_cb 12 ps, t_m 18 ps).

| clock | period, ps | first rising edge | placement |
|---|---|---|---|
| clk800 | 1250 | t0 | word n captured at t0 + 1250 n |
| clk1600 | 625 | t0 + 312.5 | a quarter of clk800 late, so each edge is 312.5 ps from every clk800 edge |
| ck1g6 | 625 | t0 + 312.5 + 156.25 + t_cq - t_cb = t0 + 515.75 | q_k changes in the middle of ck1g6's low phase |
| ck3g2 | 312.5 | ck1g6 + 78.125 + t_m = t0 + 611.88 | the 1.6 GHz outputs change in the middle of ck3g2's low phase |
| ck6g4 | 156.25 | ck3g2 + 39.06 + t_m = t0 + 668.94 | the 3.2 GHz outputs change in the middle of ck6g4's low phase |

Word n's bit 0 leaves y after the ck6g4 rising edge t6(n) = t0 + 1250 n + 668.94 ps, at
t6(n) + ser_tck_ps, and bit k a further k UI later (`txclk.bit_time_ps(n, k, corner)`).

The phases were not moved for the turned mux. Its t_m is 20.46 ps at tt against 17.84 ps
before, which puts each level's input change about 2.6 ps after the middle of the low phase at
tt and up to 20 ps after it at ss (section 6), against half periods of 156, 78 and 39 ps.

## 3 ser2

The RTL takes the word into 16 flip-flops on clk800 rising, selects `q_d = clk800 ? word[7:0] :
word[15:8]` and loads 8 output flip-flops on clk1600 rising. Every state is a copy of the inputs,
so there is no reset. `verilator --lint-only -Wall rtl/ser2.sv` is clean.

yosys (`read_slang`) maps it onto the slow-corner LVT Liberty of $FLOW_HOME/platforms/asap7/lib/NLDM
without DFFHQx4: 24 DFFHQNx1, 16 INVx1, 8 NOR2xp33 and 8 AO21x1 (`_L` cells) and 74 nets with
wire loads. The make target `ser2` runs, from the repository root:

    mkdir -p build/ser2 && ln -sfn $(FLOW_HOME)/platforms/asap7/lib/NLDM build/ser2/lib
    yosys -q -l build/ser2/yosys.log -s rtl/ser2.ys
    python3 scripts/gen_ser2.py build/ser2/ser2.spice build/ser2/cells.v -o spice/gen/ser2.sp

The kit's transistor netlist cannot be instantiated as it is (doc/design-notes.md, "Serializer:
ser2, ser_mux2, clk_buf, ser8"). The benches include a run-time copy of the four cells that ser2
uses, capacitance only (`txclk.kit_include`).

## 4 Results

Each corner is `python3 benches/blocks/ser.py --corner C`: 5 PRBS7 words (seed 0b1011001), the
last 4 compared (64 bits), ser2 and ser8 into 2 fF with the clocks of ambl/txclk.py. Each run
took about 15 minutes on a machine shared with other runs, by hand, and commit 2588df2 recorded
the figures. The table below gives the figures with the turned mux. Clock to y is measured from ck6g4 at the bench source.

| figure | tt | ss | ss_cold | ff | ff_hot |
|---|---|---|---|---|---|
| errors / bits compared | 0 / 64 | 0 / 64 | 0 / 64 | 0 / 64 | 0 / 64 |
| ck6g4 to y, mean (min, max), ps | 32.98 (32.60, 33.28) | 45.73 (44.99, 46.08) | 42.24 (41.77, 42.66) | 25.39 (24.89, 25.73) | 27.47 (27.00, 27.82) |
| after a run / after a lone bit, ps | 33.01 / 32.96 | 45.74 / 45.76 | 42.23 / 42.28 | 25.43 / 25.35 | 27.53 / 27.43 |
| worst group difference, ps | 0.14 | 0.06 | 0.06 | 0.20 | 0.23 |
| rise less fall, ps | 0.16 | -0.16 | 0.17 | 0.33 | 0.18 |
| y 20-80 % into 2 fF, ps | 8.92 | 13.05 | 11.22 | 6.67 | 7.72 |
| y from vdd/2 at the bit centres, mV | 350 | 332 | 332 | 367 | 367 |
| ser_t_cq_ps, bench clk1600 to q_0 | 58.72 | 80.06 | 74.78 | 45.61 | 49.22 |
| ser_t_cb_ps, ck6g4 to its clk_buf's y | 12.52 | 16.66 | 15.67 | 9.95 | 10.51 |
| ser_t_m_ps, that y to ser8's y | 20.46 | 29.07 | 26.57 | 15.44 | 16.96 |
| ser2_pj_bit (with the clk800 and clk1600 buffers) | 0.0052 | 0.0047 | 0.0044 | 0.0061 | 0.0067 |
| ser8_pj_bit (7 ser_mux2, 3 clk_buf) | 0.0051 | 0.0047 | 0.0045 | 0.0057 | 0.0060 |

Before the mux was turned, ser_tck_ps read 30.2 (28.5 to 32.2) at tt, 41.9 (39.3 to 44.8) at
ss, 39.0 (36.7 to 41.4) at ss_cold, 23.2 (21.9 to 24.7) at ff and 24.9 (23.6 to 26.7) at ff_hot.
The budget for ser8 and its clocks is 0.08 pJ/bit and for ser2 0.03 pJ/bit.

## 5 Final mux and the data's history

The ser bench groups every edge of y by the two bits before it. An edge after a run follows two
equal bits, and an edge after a lone bit follows two different ones. The table below gives the
clock to y of both groups at ss (`python3 benches/blocks/ser.py --corner ss`, by hand, recorded in
commit cb98e44).

| figure | old mux (R11) | turned mux |
|---|---|---|
| clock to y after a run (ser_tck_run_ps) | 23.5 to 25.0 ps from c3 | 45.74 ps from ck6g4 |
| clock to y after a lone bit (ser_tck_lone_ps) | 19.5 to 20.3 ps from c3 | 45.76 ps from ck6g4 |
| worst group difference, rise or fall (ser_tck_history_worst_ps) | 4 to 5 ps | 0.06 ps |
| rise less fall (ser_tck_rise_fall_ps) | | -0.16 ps |
| spread of clock to y (ser_tck_min_ps to ser_tck_max_ps) | 39.3 to 44.8 ps | 44.99 to 46.08 ps |

The fins of the turned stacks came from the mux sweep (`python3 benches/blocks/ser.py
--mux-sweep --corner ss`), whose variants and figures are listed in doc/design-notes.md, "The
final mux's delay followed the data's history".

## 6 Timing windows

The offsets below are measured from the middle of the low phase in which a level's inputs may
change, at ss, with the clk_buf delays of the clkbuf sweep (13.4 ps into four muxes, about 14 ps
into two) and the bench's t_cq 80.1 ps, t_cb 16.7 ps and t_m 29.1 ps, by hand, recorded in
commit cb98e44.

| level | input change against the middle of the low phase | half period |
|---|---|---|
| 1.6 GHz muxes (q_k) | (t_cq - 59) - (13.4 - 12) = +19.7 ps | 156.25 ps |
| 3.2 GHz muxes | (t_m - 18) + (13.4 - 14) = +10.5 ps | 78.1 ps |
| 6.4 GHz mux | (t_m - 18) + (14 - 16.7) = +8.4 ps | 39.1 ps |

The last mux therefore sees its input settle about 30 ps before the clock edge that selects it
at ss. The clk800 to clk1600 phase (312.5 ps) may move by about 200 ps either way before a
flip-flop of ser2 sees a changing input (an estimate from the ss delays, not simulated).

## 7 Lone bits at boost_dly's outputs

`python3 benches/blocks/boost.py --corner ss` sends a lone one and a lone zero, each inside
five-bit runs, through boost_dly into the whole drv of benches/blocks/drv.py (53/53 segments,
boost 3 at one unit, pad into 50 ohm to vdd/2). The data reaches d through drv.py's feed. The
table below gives the widths at vdd/2, by hand, recorded in commit cb98e44.

| node | lone one, ps | lone zero, ps | before the rebalance (one / zero), ps |
|---|---|---|---|
| d | 77.86 | 78.35 | 77.86 / 78.35 |
| y | 77.96 | 78.20 | 75.42 / 80.73 |
| yb | 77.58 | 78.53 | 74.78 / 81.33 |
| segment 0, middle p gate | 77.20 | 78.97 | 73.75 / 82.42 |
| segment 0, middle n gate | 77.24 | 78.93 | 73.97 / 82.19 |

y rises in 18.8 ps and falls in 16.0 ps (20 to 80 %), against 21.4 and 14.1 ps before.
`python3 benches/blocks/drv.py --corner ss --n-pu 53 --n-pd 53 boost` gives boost_sign_ok 1,
boost windows of 6.76 / 8.96 ps at setting 1 and 31.19 / 35.28 ps at setting 4 (pull-up /
pull-down), 0.92 to 3.90 units of 8.53 ps, and y leading yb by 7.57 ps at the rise and 7.58 ps
at the fall at setting 1.

## 8 Named sweeps

The sweeps below sized the cells, each run by hand (`python3 benches/blocks/ser.py` with the
option given) and recorded in commit c2009f6 (clk_buf) or cb98e44 (ser_mux2). The clk_buf figures
were taken with the mux as it was before the stacks were turned.

| sweep | tt | ss | ff | command |
|---|---|---|---|---|
| clk_buf skew y/yb (rise, fall), 2-fin pass gate, four ser_mux2 | 0.55 / -0.71 ps | 0.27 / -0.72 ps | 0.65 / -0.76 ps | `--clkbuf-sweep --corner C` |
| same, one ser_mux2 and the 10 um route | 0.13 / -0.17 ps | 0.01 / -0.44 ps | 0.20 / -0.08 ps | same |
| clk_buf a to y (rise/fall), four ser_mux2 | 10.6 / 10.6 ps | 13.4 / 13.4 ps | 8.9 / 8.8 ps | same |
| ser_mux2 fins, stack order and history | | doc/design-notes.md | | `--mux-sweep --corner ss` |

## 9 Open

- ser2's 56 kit cells (680 transistors) cost about 0.056 CPU s a simulated ps with KLU at tt,
  about 4 s a line bit, against about 0.01 s a ps for ser8.
- No mismatch is applied, since no row of this block asks for it. wlf = 2 is not run.
- The clk_buf sweep was not run again with the turned mux, whose clock pins carry one p fin
  more on each phase.
