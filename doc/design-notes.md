# Design notes

One entry a design failure met while building the slice: what was seen (with the run that
showed it), its cause, its fix. Grouped by area; each area's choices and figures are on its
area page in doc/notes/. The runs named here were made while designing, in run folders
outside the repository (/tmp/ambl/<area>/); the commands are the repository's own scripts.

## Sizing tables

- **Inverter delay deck stopped on 'singular matrix'.** Seen: the first `python3 sizing/sweep.py`
  run, delay_inv_tt (ngspice warned "singular matrix: check nodes a_16_1 and vin#branch" and then
  finished by dynamic gmin stepping; `ambl.spice.run` treats the warning as a failure). Cause: the
  operating point of 32 chained inverter benches started from all nodes at 0 V, where the OSDI
  BSIM-CMG devices give a singular first Newton step. Fix: a .nodeset of every net at its logic
  level with the input low; the operating point now converges without gmin stepping.
- **gds of the wrong sign and gm/ID above q/kT in weak inversion at ff.** Seen: the first gm/ID
  tables, gmid_nmos_lvt_ff.csv (gds -1.1e-4 uS at vgs = 0; gm/ID 42.9 /V at vgs = 20 mV, where
  q/kT is 42.5 /V at 0 C), caught by tests/test_sizing.py. Cause: central differences over
  +-1 mV of a drain current whose DC resolution is about 6e-14 A (tighter ngspice tolerances did
  not change it). Fix: gm/ID as the central difference of ln(id) and gds from vds +- 5 mV; the
  numerical gm stays within 0.05 % of the model's gm wherever id > 1 nA.
- **gm/ID sweeps converged only by gmin and source stepping.** Seen: the logs of the
  `python3 sizing/sweep.py` runs with `.options reltol=1e-6 abstol=1e-15 vntol=1e-9` (12 to 46
  stepping notes a deck, some "source stepping failed" then a transient op; the tables still
  came out). Cause: abstol 1e-15 A is below the model's drain-current resolution (about 6e-14 A),
  so Newton could not meet it. Fix: default abstol (reltol 1e-6, vntol 1e-9 kept), and the
  generator now fails on any gmin or source stepping or transient op in a log.

## Channel (the bench's interposer)

- **Zero-thickness cross-section.** Seen: the first cross-section (b = 10 um, Cohn's
  zero-thickness forms, the strip's 1 um used only for its resistance) gave Z0 50.2 ohm,
  Cm/C = 0.069, k = 0.069 and 17.8 mV a neighbour at tt (`python3 benches/channel.py --corner
  tt`, first version). Cause: with t/b = 0.1 the strip's thickness adds about a third to each
  edge's fringing capacitance (Cf(0.1)/Cf(0) = 1.31); the same strip with its thickness is 41.5 ohm, and its coupling was understated.
  Fix: Cohn's thick-strip forms (the 1955 paper's equations (18) and (20), the 1954 paper's
  fringing capacitance), and b raised to 14 um so that the single strip is 50 ohm again:
  Cm/C = 0.130, k = 0.132, 33.9 mV a neighbour at tt.
- **Elliptic ratio overflow.** Seen: the hand-case test for a wide strip (w/b = 20) returned
  infinity. Cause: k = tanh(pi w/2b) rounds to 1 and K(1) is infinite. Fix: the ratio is taken
  from the complementary parameter (sech^2, computed directly) with scipy's ellipkm1.
- **Bench cross-check off by 6 dB.** Seen: the first bench run stopped with "loss 2.55
  disagrees with the deck's measure" (8.57 dB). Cause: the deck measured |V(out)|, which is
  S21/2 behind a 50 ohm source. Fix: the check adds 20 log10 2.

## Serializer: ser2, ser_mux2, clk_buf, ser8

- **Kit netlist not usable by this ngspice as it is.** Seen: a deck including
  asap7sc7p5t_28_L.sp and one INVx1 stops with "incorrect model type" on `m.x1.m0`, then (M
  renamed N) "unknown parameter (w)". Cause: the kit's cells use M cards with W=, the OSDI
  BSIM-CMG needs N cards and has no W. Fix: `txclk.kit_include()` writes, in the run folder,
  the cells ser2 uses with M renamed N and W= dropped (nfin and L carry the geometry).
- **The kit cells' parasitic resistor networks stall the transient.** Seen: ser2 + ser8 at tt
  (`benches/blocks/ser.py`, first version) had reached 0.73 ps after 10 CPU minutes (steps of
  about 1 fs); with `.option klu` it ran, at 0.5 s a simulated ps. Cause: the layout extraction of
  each cell (about 560 resistors of 1 to 20 ohm between sub-fF capacitors) with the default
  sparse solver. Fix: capacitance-only view of the same extraction (every parasitic resistor
  shorted, its capacitors summed on the joined nodes; RC of those pieces is under 0.1 ps):
  0.07 s a ps with the sparse solver, 0.056 s a ps with KLU, which the bench uses. The
  capacitance of the kit's extraction is kept.
- **Saving every vector exhausted memory.** Seen: the first full run held 1.8 GB after 10
  minutes. Cause: ngspice keeps every node of the kit extraction unless told. Fix: the deck saves
  only what it writes and measures.
- **A cross-coupled pair on clk_buf's outputs did not help.** Seen: first clk_buf sweep (a 1-fin
  inverter pair between y and yb): skew -1.0 ps against -0.7 ps without it at ss, both outputs
  0.5 ps slower. Fix: left out; the pass gate's fins (2) set the skew.
- **yosys scripts expand no environment variables.** Seen: `read_liberty -lib $FLOW_HOME/...`
  in a .ys: "File `$FLOW_HOME/...' not found". Fix: the make target links build/ser2/lib to the
  Liberty folder and rtl/ser2.ys reads it from there.
- **Energy of a switching source from its mean current.** Seen: ser2_clkpin_pj_bit = -5.6e-6 at
  tt (first run). Cause: a clock source charges and discharges its load, so its mean current is
  near zero; its energy is the mean of -v i. Fix: the bench measures avg(-v(clk) i(Vclk)).

## Driver: boost_dly, predrv, drv_seg, drv

Blocks: boost_dly, predrv, drv_seg (spice/cells), drv (spice/parents, generated by
benches/blocks/drv.py netlist). Bench: benches/blocks/drv.py. Codes: ambl/drvcodes.py.
Each entry: what failed, the run that showed it, its cause, its fix.

### ngspice left the driver's supply floating (instances of 100 ports or more)
- Seen: `python3 benches/blocks/drv.py zsweep` (first version) ran over 10 minutes; a single
  operating point at 40 segments gave -0.23 uA of pull-up current, and every logic high inside drv
  sat at the pad's 0.35 V.
- Cause: with 100 or more nodes on an instance line, ngspice 45 replaces a node name that equals
  a `.param` name by the parameter in braces: the deck's supply node `vdd` (the corner header
  defines `.param vdd`) became a node named `{vdd}` inside drv, connected to nothing but the
  segments' resistors. A wrapper of 90 ports is expanded right, one of 100 wrongly (`listing e`).
- Fix: decks that instance drv name their supply node `vdd_tx` (ambl/drvcodes.py, SUPPLY), as
  the lane does. Any deck with an instance of 100 ports or more must not name a node like a
  parameter (lead: worth a line in known-here).

### The whole driver's operating point is slow, and a dc sweep of the count fails
- Seen: one operating point took 1650 to 1750 Newton iterations of dynamic gmin stepping (27 s,
  itl1 = 1000, rshunt, KLU and nodesets did not help); the dc sweep of the count failed at its
  second point ("Timestep too small", trouble at node xdrv.xbd.m0b).
- Cause: ASAP7's BSIM-CMG with about 2200 devices, pass-gate mux nodes and series stacks.
- Fix: the impedance sweep is a transient from the zero state (uic) with the enables as a PWL
  staircase, 40 ps a count, read at the end of each hold; steady figures likewise. At 40 segments
  the transient and the operating point agree to 1 ppm (5.728678 mA against 5.728674 mA). The ac
  run (pad capacitance) keeps its operating point (65 s).

### Sizing the middle devices from the full-gate triode resistance gave 61 ohm at 40 segments
- Seen: first drv_seg (Rup 1500, Pmid 16, Nmid 12, from 7.90 and 5.85 kohm a fin at |vgs| = vdd,
  |vds| = 0.1 V): 61.1 ohm pull-up, 58.6 ohm pull-down at 40 segments, tt; ss would need 62 of 64.
- Cause: the middle device's source sits one resistor drop (about 0.25 V) from its rail, so its
  |vgs| is about 0.45 V, not 0.7 V: its resistance is about twice the full-gate figure.
- Fix: the segment sweep (`drv.py segsweep`) on the real stack; Rup = Rdn = 1550, Pmid 28, Nmid
  19: 2133/2105 ohm a segment at tt, 34 to 53 segments for 50 ohm over the five corners.

### The boost lasted 2.5 to 6 units instead of 1 to 4
- Seen: first boost bench at tt (`drv.py boost`): gate windows 14.0/17.1 ps at setting 1 and
  30.5/33.8 ps at setting 4, unit 5.6 ps.
- Cause: three offsets on top of the selected units: a unit cell U1 always in the yb path; the
  fixed inverter against the y path's transmission gate (about 5 ps, and 2.5 ps more at the fall
  than at the rise with a 3/3-fin inverter); predrv's outer gates turning their pair off through
  a single device (NAND pull-up 4 fins, NOR pull-down 3 fins) 3.5 to 4.5 ps slower than the
  stacked edge that turns the middle pair on.
- Fix: U1 removed (the fixed inverter against the transmission gate is the first unit); NAND
  pull-up 6 fins, NOR pull-down 5 fins; the fixed inverter 4/3 fins (3/2 gave 1.3 units at
  setting 1, 5/3 gave 0.55 units at ss). Now tt 4.6/6.5 to 21.1/23.6 ps, ss 4.1/8.8 to 27.2/32.9.
  Left: the pull-down window is 2 to 5 ps longer than the pull-up one at ss.

### Linearity read the pull-down before the data had reached the pad
- Seen: `drv.py lin` with 60 ps holds: pull-down 60.8 ohm at 0.2 vdd against 50.1 at 0.5 vdd.
- Cause: d reaches the pad about 50 ps after its edge at tt (boost_dly's taper and predrv); the
  first pull-down sample came 58 ps after d fell.
- Fix: 100 ps holds.

### A sign check that counted an outer device's own node discharge as wrong-way current
- Seen: first boost bench: 25 uA in Nout after the rising edge (260 uA peak after the falling one).
- Cause: when Nout turns on with Nmid already off, it discharges its own node xn (left at the
  resistor drop); no current reaches the pad.
- Fix: the sign is read from the gate order (the outer device turns on only after its middle
  device has turned off: prime_pu, prime_pd > 0), from the steady current left in the outer
  device beside its on middle device (DR5's failure: a steady short), and from the charge the
  edge moves into the load against bst = 0.

### The held pad current rang by 1.5 % under the trapezoidal rule
- Seen: `drv.py steady` at tt: pull-down 50.84 ohm at bst = 0 against 50.17 at bst = 31 (1.3 %),
  while the sweep and the linearity run gave 50.11; the pad current at a held level wandered
  between -7.08 and -6.88 mA from one time step to the next.
- Cause: trapezoidal integration ringing (default method) on the driver's internal nodes.
- Fix: `.options method=gear` in every transient of the driver: the same deck then holds
  -6.98488 and -6.98485 mA at bst = 0 and 31 (0.0004 %).

## Strobe path: dqs_rx, dly_cell, dly_line, spine_drv, strb_buf

- **Switch on the node side loaded the rising edge four times as much as the falling one.**
  Seen: a one-cell bench written for the comparison (inverter of 2 fins, eight 0.5 fF loads behind
  one-fin nmos switches, tt; not kept): a load added 1.7 ps to the rising and 0.4 ps to the falling
  delay. Cause: an nmos switch passes only vdd - vt, so the capacitor stays charged near 0.45 V
  and takes part only in the lower half of a falling edge. Fix: capacitor on the node, switch at
  the vss end (0.8 to 1.4 ps a load on both edges at 0.3 fF, the same bench).
- **Transmission-gate loads (capacitor shorted when off) made the line slow and non-monotonic at
  ss.** Seen: the same one-cell bench with eight loads a node, each a capacitor whose far plate a
  transmission gate tied to the node when off: 45 ps a cell at code 0 at ss and a step of -0.84 ps.
  Cause: the shorted load still hung the m net's wire load and three drains on the node, and the
  node no longer reached the rails in half a period (0.11 to 0.57 V at ss). Fix: the vss-end
  switch, and four loads a node instead of eight.
- **Four loads a node: the duty cycle ran away at ss at high codes.** Seen: the first full
  bench at ss with 16 cells of 8 loads (`python3 benches/blocks/dly.py --corner ss`): t_ck_o -
  t_ck_e went from -1.9 ps at code 0 to -11.2 ps at code 127 (the line alone to -7.5 ps), while tt
  stayed at 1.3 to 1.6 ps; inside the line the error grew faster cell by cell (-0.2 ps a cell at
  the input, -0.65 at the output). Unit loads of 0.30, 0.33 and 0.35 fF gave -2.3, -4.0 and -6.1 ps
  at ss, but 0.33 fF left only 97.8 ps of range at ff. Cause: at 0.665 V, 105 C a node with four
  loads still moves at the end of a half period, so each inverter passes on the previous one's
  pulse-width error enlarged. Fix: 32 cells of 4 loads (two a node), unit 0.38 fF: +1.6/+1.9 ps at
  ss at codes 0/127 (a two-code run of the path; the full figures are above).
- **Eight loads a node did not settle at ss.** Seen: the one-cell bench, 16 loads a cell, 0.4 fF,
  ss: the cell's output swung 0.06 to 0.58 V and the falling-minus-rising delay moved by -3.4 ps over
  16 codes. Cause: 8 x 0.4 fF plus the off loads on a 2-fin inverter at 0.665 V, 105 C is too slow
  for a 78 ps half period. Fix: 8 loads a cell (4 a node), 16 cells.
- **Unequal inverters in a cell ate the strobe pulse.** Seen: `--line-sweep` variants with the
  two inverters of a cell sized differently (3:2 and 2:2) at code 127, tt: the line's output stopped
  toggling. Cause: the rising and falling delays of every cell differ the same way, so the high
  phase shrinks by that much at every cell until it vanishes. Fix: both inverters equal (3:2).
- **ngspice replaced the parents' supply port by a parameter.** Seen: the first full-path run at
  tt: the delay line's output never moved; `listing e` showed its transistors' sources on a node
  called {vdd}. Cause: ngspice-45's parameter pass handles 99 formal nodes of a subcircuit
  (tested: vdd as the 100th formal fails, as the 99th it passes); a formal from the 100th on that
  is named like a .param (vdd) is replaced by that parameter and becomes a floating node. Fix: dly_line's and strobe_path's
  supply formal is named vdd_dqs, and decks never pass a node named vdd beyond the 100th node of an
  X line. Any other parent with more than 100 ports and a formal called vdd has the same fault.
- **A 2 um route on the nets between cells stretched the falling delay by 8.6 ps.** Seen: the
  first full-path run at tt (line fall-minus-rise 8.6 ps at code 0) and `--line-sweep` (route 0.4
  fF: +8.7 ps; none: +2.1 ps). Cause: the route loaded each cell's y more than its x, which
  breaks the pairwise cancellation of the 3:2 inverters. Fix: the cells abut; the nets between
  them carry the two cells' own wire loads and no route.
- **The spine driver's last stage set the duty cycle.** Seen: `--spine-sweep`: with a 160-fin last
  stage at fan-out 16 the spine's falling delay exceeded its rising one by 4.1 ps at tt; other
  p:n ratios of the last stage moved it to -5.4 ps at ss. Cause: one heavily loaded stage has no
  partner to cancel its edge asymmetry, which changes sign over the corners. Fix: four stages of one
  ratio and one fan-out (about 5) with a 400-fin last stage, so the spine's linear RC sets most of
  the edge: 0.05 ps at tt, 0.44 at ss, -0.26 at ff.
- **ck_e and ck_o crossed 3 to 5 ps apart.** Seen: `--buf-sweep`, output stages p:n 48:32:
  ck_o fell 3.3 ps (tt) and 4.3 ps (ss) after ck_e rose. Cause: the output stages' pull-up was
  stronger than their pull-down. Fix: 40:32 (1.7/0.1 ps at tt, 1.7/0.8 ps at ss).
- **The path's operating point needed gmin and source stepping.** Seen: the first full-path runs
  ("Dynamic gmin stepping failed", "True gmin stepping failed", then source stepping), with or
  without .nodeset. Cause: the off loads' m nets have no DC path but the switches' leakage. Fix: the
  dly bench skips the operating point (`.tran ... uic`) from .ic levels of the quiet start
  (ambl.strobe.initial_lines) and lets the path settle for 300 ps before the strobe starts.
- **'Timestep too small' at a code switch.** Seen: the first full 128-code run at tt, at the fifth
  switch (4.372 ns). Cause: not found; the switch times were at fractions of a ps (the quarter and
  eighth periods of 156.25 ps). Fix: switch times on whole ps; every corner has run since.

## Receiver: sampler, vref_dac, dff, dffr, div8, demux8

Each entry: what failed, the run that showed it, its cause, its fix.

1. **Sampler: q fell 20 ps later than it rose.** `python3 benches/blocks/sampler.py --corner ss`
   with a plain NAND2 SR latch: resolve 27.8 ps for +20 mV, 47.8 ps for -20 mV. Cause: q falls
   only after op sets qb and qb then pulls q down through the second NAND2: two gates in turn.
   Fix: an inverter from op and a 4-fin pull-down straight on q (and the mirror on qb), with the
   NAND2 feedback pull-ups cut to 1 fin so they do not fight it: 29.2 / 31.6 ps. The held output
   moves 15 mV at most when the same decision repeats (hold_glitch_mv), so the inverters do not
   trip on the common-mode dip of the StrongARM outputs.
2. **vref_dac: the full-scale step did not settle in 30 ns.** First cell (tree of 1, 1, 2, 2, 4,
   4 fins from the leaves, 0.5 pF decap), `python3 benches/blocks/vref.py --corner ss`: code 63
   still 110 mV short 30 ns after a jump from code 0. Cause: a transmission gate at mid-rail at ss
   is 10 to 15 kohm a fin (own DC run: 9.1 kohm at 0.25 vdd, 14.7 kohm at 0.742 vdd, one fin each
   side; a throwaway DC deck, not kept), so the six gates in series made about 50 kohm. Fix: 8 fins on every level (about
   11 kohm for the six) and a 0.2 pF decap: full-scale settle 15.6 ns at ss; kickback on vref
   stays 0.26 mV.
3. **dff: clk-q 39 ps at ss.** Single-flop clk-q runs at ss (a throwaway deck, not kept: one dff
   driving another, 1.5 fF each): 39.3 ps. Cause: the
   slave gate's nmos and the slave keeper's pmos were on ckd, two inverters after ck, so the slave
   opened late and fought its keeper. Fix: both on ck itself (the master still closes on ckb and
   ckd, so there is no race at the falling edge): 29.8 ps in the same deck, 27.6 ps in
   `python3 benches/blocks/demux.py --corner ss`.
4. **div8: rck came 144 ps after its clock at ss.** `python3 benches/blocks/demux.py --corner ss`
   (first chain run): rck 144 to 148 ps after the clock edge. Cause: a 3-fin q driver on rck, which
   carries 16 flop clocks and 8 fF of route (about 17 fF at ss): 100 ps for the last stage alone,
   122 ps rise time (throwaway divider deck). Fix: the dffr's q driver 16 fins and its slave path
   4 fins: 78 ps in the chain at ss.
5. **div8 on ck_e with the shared word map pairs the bits the wrong way round.** Cause, by the
   timing: the even demux shifts on ck_e, the odd one 78 ps later on ck_o. A load between the even
   shift and the odd shift (where a counter on ck_e puts rck: tcq + tsu to 78 + tcq - th after
   ck_e) takes the even register after bit 2k arrived but the odd register before bit 2k+1
   arrived, so demux8_o.q_i holds the bit just before demux8_e.q_i; with the shared map (bit 2i =
   demux8_e.q_i, bit 2i+1 = demux8_o.q_i, as in the shared definitions of the lane) every pair
   of the word is swapped and PRBS7 fails. A load that suits that map must come after the odd
   shift and before the next even shift, 78 + tcq + tsu to 156 + tcq - th after ck_e: from a
   counter on ck_e that is a gate delay of 117 to 180 ps at ss and 95 to 165 ps at ff, and gate
   delays differ about two to one between those corners (dff clk-q 27.6 ps at ss, 13.9 ps at ff),
   so no one ripple fits both. The first chain run at ss passed only because its slow rck (144 ps,
   entry 4) happened to land in that window. Run that shows the swap:
   `python3 benches/blocks/demux.py --corner ff --div8-clock ck_e`: rck 49 to 52 ps after ck_e,
   23 bit errors in 96 (every pair whose two bits differ), exit 1.
   Two fixes, equal in timing (the same window, mirrored): (a) div8 on ck_o, shared map kept:
   rck 78 ps after ck_o at ss, 49 ps at ff, the bench's default; (b) div8 on ck_e (as in the
   architecture's data path and DR1) and the word map reversed, bit 2i = demux8_o.q_i and bit
   2i+1 = demux8_e.q_i, so ck_o samples the word's even bits: the slice parent as the lane helper
   wired it already does this (`--div8-clock ck_e --word-order o_first`; that run at ff was still going when these notes
   were written: see the final report). Either changes a shared
   definition; the lead picks one and writes it into the architecture.
6. **Sampler-to-demux hold at ff was 3.7 ps.** `python3 benches/blocks/demux.py --corner ff`:
   fastest sampler clock-to-q 9.8 ps against a dff hold of 6.1 ps. Cause: the master's input gate
   closes on ckb, one 2-fin inverter after ck. Fix: that inverter 4 fins: dff hold 4.5 ps at ff,
   slack 5.3 ps (the same command, rerun). Still the thinnest margin of the receiver: the
   fastest sampler decision (full-swing input, ff) against the first stage's hold.
7. **The runner took an operating-point warning for an error.** `python3 benches/blocks/demux.py
   --corner ss --flops-only`, dffr deck: "singular matrix: check node ..." in the first operating
   point; ngspice recovered by gmin stepping, but ambl/spice.py fails a run on that line. Cause:
   at the first Newton step every transistor of a stacked keeper is off and some nodes see no
   conductance. Fix: `.option rshunt=1e12` in every deck of the three benches (1 Tohm to ground a
   node: under 1 pA at 0.7 V).

## Lane integration

Design failures and integration faults met while closing the lane: what failed, the run that
showed it, its cause, its fix.

### ngspice: an instance node named like a global parameter is lost past the 99th port

- What: the driver's pull-up count for 50 ohm read 0 (`ambl.drvcodes.codes_for_50ohm`, tt, with
  the behavioural and with the transistor drv leaves): the pull-up never conducted; an
  operating point of the same deck showed the driver's internal supply at the pad voltage and
  no current from the top-level source Vdd.
- Cause: ngspice-45 (numparam) replaces an instance's node by `{name}` when the node is named
  like a global parameter (`vdd`, the corner header's `.param vdd`) and stands at port 100 or
  later of the subcircuit call. The drv instance has 198 ports, `vdd` at position 197, so the
  driver's supply became a new floating node `{vdd}`. Shown by a two-line subckt with a resistor
  between its ports: `vdd` at port 98 works, at port 99 and later it floats (`print all` lists a
  node `{vdd}`); a node of another name at the same position works.
- Fix: never name a node that reaches a long subckt call like a parameter (vdd, rfac, cfac, wlf).
  The lane deck uses vdd_tx, vdd_rx, vdd_dqs, and benches/lane.py stops when a driver count for
  50 ohm is outside 4..60 instead of running a lane on a dead half. ambl/drvcodes.py now names
  its supply vdd_tx, and the strobe parents name theirs vdd_dqs (the strobe helper met the same
  fault: doc/notes/strobe.md).

### The received word's pairs came out swapped (demux load before the odd shift)

- What: the first behavioural lane at tt (`python3 benches/lane.py --corner tt --beh all`, run
  folder /tmp/ambl/lane/scratch/beh2, with stand-ins of the same structure for div8 and demux8
  before the receiver's parents landed: a ripple divider of dffr and an 8-stage shift register
  loading on rck) read 76 errors in 320 bits with the word taken as the shared definition says
  (bit 2i = demux8_e q_i, bit 2i+1 = demux8_o q_i); rck lagged ck_e by 61 ps. The even demux
  alone matched the sent even bits (0 errors in 160) and the odd demux the odd bits (0 in 160);
  with each pair of the word swapped the stream had 0 errors in 320 bits.
- Cause: div8's rck rises three dffr delays after ck_e (57, 76 and 45 ps at tt, ss and ff: a
  deck of div8 alone with the transistor dffr and 10 fF on rck, `ngspice -b div_<corner>.sp` in
  /tmp/ambl/lane/scratch/ff, not committed), before ck_o's next rising edge (78 ps). At the
  load the even demux holds the decisions of ck_e edges up to 2 UI back and the odd demux those of ck_o edges
  up to 3 UI back, so each odd bit in the load is one UI older than its even partner: the 16
  loaded bits are contiguous in the order o_0 e_0 o_1 e_1 ... o_7 e_7, not e_0 o_0 ....
- Fix (spice/parents/slice.sp): the word is taken in time order, rx_(2i) = demux8_o q_i and
  rx_(2i+1) = demux8_e q_i; ck_o then samples the word's even bits and ck_e its odd bits (which
  line bits ck_e samples is fixed by the delay code, not by the wiring). This holds while rck
  stays between the even shift and the odd shift, as div8 is built (its header says so): with
  rck lagging ck_e by L, the even load has L - tcq(dff) - setup to spare and the odd load
  1 UI + tcq(dff) - L - hold. The alternative, rck moved after the odd shift with the shared mapping
  kept, is the receiver's to choose; the lead decides which one the architecture states.

### The strobe bench's start needs transistor-internal node names

- What: the lane's strobe-delay step (ambl.strobe.strobe_delays) stopped with '.ic syntax error'
  when any strobe leaf was behavioural (run /tmp/ambl/lane/scratch/beh3, tt).
- Cause: the strobe bench starts from `.ic` lines on internal nodes of the transistor dqs_rx,
  dly_cell, spine_drv and strb_buf (`uic`, no operating point); a behavioural leaf has other
  internal nodes.
- Fix (benches/lane.py, strobe_delays): with a behavioural strobe leaf the same deck and reader
  (ambl.strobe.deck, read_run) run without those lines, from the operating point, and n_per
  follows the strobe bench's own rule from a code-127 run. With all four strobe leaves in
  transistors the strobe bench's function runs as it is.

### The lane's operating point failed with the transistor sampler

- What: the transmit run with the transistor sampler (every other leaf behavioural, tt) ended in
  'gmin stepping failed, source stepping failed, transient op failed' after 3 minutes of Newton.
- Cause: at t = 0 ck_o is high (it is the complement of ck_e), so sampler_o evaluates: a
  regenerative latch with dq against vref has no well-conditioned operating point; alone it
  converges to its metastable point, inside the slice it did not.
- Fix (benches/lane.py): every lane deck starts without an operating point (`uic`), every node at
  0 V but vref at its code's level (`.ic`, its decap is the slowest node); the slice runs for
  t0 + 0.7 ns (about 1.3 ns) before the first sent bit reaches the receiver, and words received
  before it are not compared (DR4).

### Swap log (tt, one leaf or group to transistors on the behavioural lane)

Every run: `python3 benches/lane.py --corner tt --beh <the other leaves> --jobs 1 --workdir <dir>`
(run folders under /tmp/ambl/lane/scratch/), 20 PRBS7 words (320 bits), both aggressors
switching, 0.5 ps largest step.

| transistor leaves | run folder | errors / compared | eye height, width | cpu_s (lane deck) | result |
|---|---|---|---|---|---|
| none (all behavioural) | beh3 | 0 / 320 | 394 mV, 0.875 UI | 729 | closed (22:46 UTC) |
| sampler | sw_sampler | 0 / 320 | 394 mV, 0.875 UI | 682 | passed |
| vref_dac | sw_vref_dac | 0 / 320 | 394 mV, 0.875 UI | 1211 | passed |
| sampler, dff | sw_dff | - | - | - | stopped after 39 min of the lane deck to free a run for the all-transistor lane (deadline) |
| all 14 leaves (0.5 ps step) | sw_alltr | - | - | - | block runs done (strobe scan 21 min, transmit run 43 min); the lane deck was stopped by the run's own 90-minute limit after 36 min |
| all 14 leaves (1 ps step, 18 words) | sw_alltr/lane_tmax1 | - | - | - | the same run folder's block results, lane deck alone: stopped by ambl.spice.run's 3600 s limit (01:25 UTC); no transistor lane figure yet |

Group swaps (lead's runs, 1 ps largest step, 20 words, both aggressors switching; command
`python3 benches/lane.py --corner tt --beh <every other leaf> --workdir /tmp/ambl/lead/swap_<group>`):

| transistor leaves | run folder | errors / compared | eye height, width | cpu_s (lane deck) | result |
|---|---|---|---|---|---|
| dqs_rx, dly_cell, spine_drv, strb_buf | swap_strobe | 0 / 320 | 389 mV, 0.882 UI | 1166 | passed; delay code 79, eye centre 142.2 ps against the sampling instant 142.5 ps |
| ser2, ser_mux2, clk_buf | swap_ser | 0 / 320 | 395 mV, 0.837 UI | 1990 | passed; delay code 49, eye centre 139.7 ps against the sampling instant 142.2 ps |
| sampler, vref_dac, dff, dffr | swap_rx | - | - | - | its lane deck was still running when this state was committed (over 22 CPU minutes); no result |
| boost_dly, predrv, drv_seg | swap_drv | - | - | - | its lane deck was still running when this state was committed (over 31 CPU minutes); no result |

### Cost of the transistor lane (tt)

The all-transistor slice holds about 4460 transistors (predrv 1792, dff 768, ser2 704, vref_dac
276, drv_seg 256, dly_cell 256, the rest under 150). In sw_alltr the strobe bench's scan of 128
codes (121 ns of the strobe path) took 21 min, the 8.2 ns transmit run 43 min: about 5 CPU
minutes a simulated ns of the whole slice at a 0.5 ps step, so the 29 ns lane deck would take
about 2.5 hours, not the 6 CPU minutes planned (architecture, "Budgets": one CPU second a lane
bit). The lane bench of signoff/ambl.toml (60 minutes) cannot hold it as built.

## Integration and sign-off

### The kit cells of ser2 stalled the lane under signoff
- Seen: the kit's cell netlist (its .sp, a layout extraction) as signoff puts it into
  $SIGNOFF_NETLIST keeps every parasitic resistor of each cell; the serializer's own runs with
  those resistors simulated 0.73 ps in 10 CPU minutes (doc/notes/ser.md), and the lane bench
  under signoff would have taken them while the same bench by hand took the capacitance-only
  copy, so the two paths ran different netlists.
- Cause: sub-ohm to tens-of-ohm resistors between the wire pieces of each net make a stiff,
  large matrix; the lane bench's two netlist paths were built in two places.
- Fix: ambl.spice.kit_c_only makes the capacitance-only view (transistors and every extracted
  capacitor kept on the joined nets; known-here: extract capacitance only) from whatever netlist
  the run has: $SIGNOFF_NETLIST under signoff, the kit's file by hand. ambl.spice.cells_netlist
  applies it on both paths.

### The lane's block runs took the corner's wire-load factor from the limits file
- Seen: reading benches/lane.py against signoff's header: at the rows run with every wire load
  doubled (wlf = 2), the short runs that set the lane's codes (driver counts, strobe delays) built
  their header from the corner's name, with wlf = 1, while the whole deck used wlf = 2.
- Cause: ambl.spice.header_text returned $SIGNOFF_HEADER only when no corner name was given.
- Fix: under signoff a block run of the bench's own corner takes $SIGNOFF_HEADER too (its wlf and
  seed are the run's).

### The all-transistor lane costs far more than planned
- Seen: the architecture planned one CPU second a lane bit (6 CPU minutes a corner). The
  all-transistor lane at tt did not finish (docs above, swap log: sw_alltr stopped at 90 minutes;
  the 1 ps run stopped at the runner's 3600 s). A 300 ps slice of the transmit run
  (/tmp/ambl/lead/klu, `.option acct`) took 80.5 s at a 0.5 ps step: 1951 Newton iterations at
  37 ms each, of which the device load was 71.8 s (89 %); KLU in place of the default solver
  saved 13 % (7m56s against 6m56s for 1.5 ns); a 1 ps step halved the time (41.3 s), a 2 ps step
  gave 32.3 s.
- Cause: about 4460 transistors, each an OSDI BSIM-CMG evaluation of about 8 us an iteration;
  predrv alone holds 1792 of them (64 segments of 28), most in its static enable gating.
- Fix: not yet. The lane bench now steps at 1 ps (known-here: 1 ps or less), measures the strobe
  delay at every eighth code and interpolates (the dly bench keeps the full scan), and allows the
  whole deck 4 hours by hand; under signoff the lane bench stops at 30 minutes so that CI stays in
  its time, and every lane row is pending. Next: a lane deck that simulates the driver's identical
  enabled segments once each with a multiplicity (exact while no mismatch is applied), or a
  lighter predriver; then the lane at every corner.
