# Transmit serializer (ser2, ser8): notes

Blocks: `rtl/ser2.sv` (synthesised to `spice/gen/ser2.sp`), `spice/cells/ser_mux2.sp`,
`spice/cells/clk_buf.sp`, `spice/parents/ser8.sp`; sources in `ambl/txclk.py`; bench
`benches/blocks/ser.py`; quick tests `tests/test_ser.py`.

## Clock phases

All times are 50 % crossings; t0 is the clk800 rising edge that captures word 0 (word n at
t0 + 1250 n ps). Every clock has 50 % duty and 15 ps edges, 0 to vdd. `ambl/txclk.py` writes
these sources (`clock_sources(t0_ps)`, `word_sources(words, t0_ps)`); the lane uses them unchanged.

| clock | period ps | first rising edge after t0 (ps) | why |
|---|---|---|---|
| clk800 | 1250 | t0 | word n captured at t0 + 1250 n |
| clk1600 | 625 | t0 + 312.5 | a quarter of clk800 late: the edge inside clk800 high loads bits 7:0, the next (inside clk800 low) bits 15:8; each is 312.5 ps from every clk800 edge |
| ck1g6 | 625 | t0 + 312.5 + 156.25 + t_cq - t_cb = t0 + 501.75 | q_k (clk1600 + t_cq) changes in the middle of ck1g6's low phase (at its buffered y) |
| ck3g2 | 312.5 | ck1g6 + 78.125 + t_m = t0 + 595.88 | the 1.6 GHz outputs change in the middle of ck3g2's low phase |
| ck6g4 | 156.25 | ck3g2 + 39.06 + t_m = t0 + 650.94 | the 3.2 GHz outputs change in the middle of ck6g4's low phase |

t_cq = 45 ps (ser2, clk1600 to q), t_cb = 12 ps (clk_buf), t_m = 16 ps (ser_mux2), all at tt
(`python3 benches/blocks/ser.py --corner tt`: ser_t_cq_ps 44.9, ser_t_cb_ps 11.7, ser_t_m_ps
16.0). Against ck6g4: ck3g2 rises 55.06 ps (= 39.06 + t_m) before a ck6g4 rising edge, ck1g6
149.19 ps (= 117.19 + 2 t_m) before it; clk1600 rises 338.44 ps before it (mod 625) and clk800
650.94 ps before it (mod 1250). Word n's bit 0 leaves y after the ck6g4 rising edge
t6(n) = t0 + 1250 n + 650.94 ps, at t6(n) + ser_tck_ps (27.7 ps at tt); bit k a further k UI
later (`txclk.bit_time_ps(n, k, corner)`).

The delays move over the corners, but the phases do not: each level's inputs change in the
middle of a half period of its clock (UI/2 = 39 ps at the last mux on either side), and the
clock-to-output delays change by a few ps between corners.

## ser2

- RTL: 16 flip-flops take the word on clk800 rising; `q_d = clk800 ? word[7:0] : word[15:8]`
  (the level of clk800 is the half select, read at clk1600 edges 312.5 ps away from any clk800
  edge); 8 output flip-flops on clk1600 rising. No reset: every state is a copy of the inputs.
  `verilator --lint-only -Wall rtl/ser2.sv` is clean.
- Synthesis: yosys 0.69 (`read_slang`), the slow-corner (SS) LVT Liberty of
  $FLOW_HOME/platforms/asap7/lib/NLDM (SEQ, SIMPLE, INVBUF, AO, OA), DFFHQx4 left out:
  24 DFFHQNx1, 16 INVx1, 8 NOR2xp33, 8 AO21x1 (`_L` cells), 74 nets with wire loads.
- Make target `ser2` (from the repository root):

      mkdir -p build/ser2 && ln -sfn $(FLOW_HOME)/platforms/asap7/lib/NLDM build/ser2/lib
      yosys -q -l build/ser2/yosys.log -s rtl/ser2.ys
      python3 scripts/gen_ser2.py build/ser2/ser2.spice build/ser2/cells.v -o spice/gen/ser2.sp

- Kit netlist load time: ngspice 45 reads $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_L.sp (7.4 MB,
  1853 subcircuits) in 0.4 to 0.5 s wall: a deck with the tt model card, that file, one
  resistor and `.op` took 0.39, 0.53 and 0.53 s in three runs, the same deck without the kit
  file 0.01 s (machine load about 5 of 8 cores). The file cannot be instantiated as it is (see
  Design failures). The run-time copy that the benches include (`txclk.kit_include`: the 4
  cells of ser2, capacitance only, 121 lines) takes 0.16 s of Python to make.

## Figures

`python3 benches/blocks/ser.py --corner <c>`: 5 PRBS7 words (seed 0b1011001), the last 4
compared (64 bits), ser2 + ser8 into 2 fF, clocks of `ambl/txclk.py` (t0 = 1250 ps). One
ngspice run a corner, about 8 to 9 CPU minutes.

| figure | tt | ss | ss_cold | ff | ff_hot |
|---|---|---|---|---|---|
| ser_errors / ser_bits | 0 / 64 | 0 / 64 | 0 / 64 | 0 / 64 | 0 / 64 |
| ser_tck_ps, ck6g4 edge to y (min, max) | 30.2 (28.5, 32.2) | 41.9 (39.3, 44.8) | 39.0 (36.7, 41.4) | 23.2 (21.9, 24.7) | 24.9 (23.6, 26.7) |
| ser_tr_ps, 20-80 % of y into 2 fF | 9.7 | 14.3 | 12.3 | 7.2 | 8.3 |
| ser_vmargin_mv, y from vdd/2 at the bit centres | 350 | 330 | 332 | 368 | 367 |
| ser2_pj_bit (with the clock buffers of clk800 and clk1600) | 0.0052 | 0.0047 | 0.0044 | 0.0061 | 0.0067 |
| ser8_pj_bit (7 ser_mux2, 3 clk_buf) | 0.0046 | 0.0043 | 0.0041 | 0.0051 | 0.0054 |
| ser_t_cq_ps, bench clk1600 to q_0 | 58.9 | 80.2 | 74.9 | 45.8 | 49.5 |
| ser_t_cb_ps, ck6g4 to its clk_buf's y | 12.4 | 16.5 | 15.5 | 9.8 | 10.3 |
| ser_t_m_ps, that y to ser8's y | 17.8 | 25.5 | 23.5 | 13.4 | 14.6 |

Energy budget (architecture, Budgets): ser8 and clocks 0.08 pJ/bit, ser2 0.03 pJ/bit; both
are met at tt with room (0.0046 and 0.0052 pJ/bit).

Named sweeps:

| sweep | tt | ss | ff | command |
|---|---|---|---|---|
| clk_buf skew y/yb (rise, fall), 2-fin pass gate, four ser_mux2 | 0.55 / -0.71 ps | 0.27 / -0.72 ps | 0.65 / -0.76 ps | `--clkbuf-sweep --corner <c>` |
| same, one ser_mux2 and the 10 um route | 0.13 / -0.17 ps | 0.01 / -0.44 ps | 0.20 / -0.08 ps | same |
| clk_buf a to y (rise/fall), four ser_mux2 | 10.6 / 10.6 ps | 13.4 / 13.4 ps | 8.9 / 8.8 ps | same |
| ser_mux2 at 6.4 GHz, 2 fF: clock to y, 3-fin branches | | 21.9 ps (19.7 to 24.2), y 20-80 % 14.5 ps, 0 errors in 60 bits | | `--mux-sweep --corner ss` |
| same, 2-fin / 4-fin branches | | 25.4 / 20.1 ps | | same |

Timing windows these figures leave at ss, the slowest corner (offsets from the middle of the
low phase in which a level's inputs may change; the phases were placed with the tt delays):
q_k at the 1.6 GHz muxes (t_cq - 45) - (t_cb of ck1g6's buffer, 13.4, - 12) = +14 ps of +-156 ps;
the 1.6 GHz outputs at the 3.2 GHz muxes (t_m - 16) + 13.4 - 14 = about +6 ps of +-78 ps; the
3.2 GHz outputs at the last mux (t_m - 16) + 14 - 15.2 = about +6 ps of +-39 ps (clk_buf delays
from the clkbuf sweep at ss; the two-mux load of ck3g2's buffer taken as 14 ps, between its
four-mux and route figures).
The clk800 to clk1600 phase (312.5 ps) may move by about +-200 ps before a flip-flop of ser2
sees a changing input (estimate from the ss delays: clk800 to word 60 ps, mux 25 ps, setup
20 ps; not simulated).

## Not done, or open

- The lane cost: ser2's 56 kit cells (680 transistors) cost about 0.056 CPU s a simulated ps
  with KLU at tt (about 4 s a line bit), against about 0.01 s a ps for ser8. A 340-bit lane with
  transistor ser2 costs about 25 CPU minutes for ser2 alone.
- clk800 and clk1600 now reach ser2 through a clk_buf each on ser2's supply, in slice_tx
  (spice/parents/slice.sp) and in the ser bench, and every bench source drives its node through
  50 ohm (ambl/txclk.py, RSRC_OHM). ser2_clkpin_pj_bit is no longer printed, since the buffers'
  energy is now in ser2_pj_bit. The table above was measured before that change and before the
  junction geometry; at tt, `python3 benches/blocks/ser.py --corner tt` now gives 0 errors in 64
  bits, ser_tck_ps 30.2 (28.49 to 32.25), ser_t_cq_ps 58.88, ser_t_cb_ps 12.36, ser_t_m_ps 17.84,
  ser_tr_ps 9.71, ser_vmargin_mv 349.9, ser2_pj_bit 0.0052 and ser8_pj_bit 0.0046. ambl/txclk.py
  takes t_cq 59, t_m 18 and ser_tck 30.2 at tt from that run; the other corners are due again.
- Mismatch not applied (no row of this block asks for it); wlf = 2 not run; the driver's real
  input load (2 fF assumed) not yet known.

Design failures of this area: doc/design-notes.md, section "Serializer: ser2, ser_mux2, clk_buf, ser8".
