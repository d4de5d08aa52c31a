# Design notes

One entry a design failure met while building the slice: what was seen (with the run that
showed it), its cause, its fix. Grouped by area; each area's choices and figures are on its
area page in doc/notes/. Every run named here is a command of the repository that can be run
again, and its run folder is not kept. A run named "by hand, recorded in commit X" was made
outside CI, and commit X first wrote its figures into the project's files. CPU times are the
ngspice and simulator children's user and system time. They rise when other runs share the
machine, and where an entry does not state the load on the machine, it was not recorded.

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
  parameter.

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
   2i+1 = demux8_e.q_i, so ck_o samples the word's even bits: the slice parent as wired for the lane
   already does this (`--div8-clock ck_e --word-order o_first`; that run at ff had not ended when this entry
   was written). Either changes a shared definition. The architecture states (b), and the slice
   is wired so.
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
  its supply vdd_tx, and the strobe parents name theirs vdd_dqs (the strobe path met the same
  fault: doc/notes/strobe.md).

### The received word's pairs came out swapped (demux load before the odd shift)

- What: the first behavioural lane at tt (`python3 benches/lane.py --corner tt --beh all`, run
  folder of its own, with stand-ins of the same structure for div8 and demux8
  before the receiver's parents landed: a ripple divider of dffr and an 8-stage shift register
  loading on rck) read 76 errors in 320 bits with the word taken as the shared definition says
  (bit 2i = demux8_e q_i, bit 2i+1 = demux8_o q_i); rck lagged ck_e by 61 ps. The even demux
  alone matched the sent even bits (0 errors in 160) and the odd demux the odd bits (0 in 160);
  with each pair of the word swapped the stream had 0 errors in 320 bits.
- Cause: div8's rck rises three dffr delays after ck_e (57, 76 and 45 ps at tt, ss and ff: a
  deck of div8 alone with the transistor dffr and 10 fF on rck, `ngspice -b div_<corner>.sp` in
  a run folder of its own, not committed), before ck_o's next rising edge (78 ps). At the
  load the even demux holds the decisions of ck_e edges up to 2 UI back and the odd demux those of ck_o edges
  up to 3 UI back, so each odd bit in the load is one UI older than its even partner: the 16
  loaded bits are contiguous in the order o_0 e_0 o_1 e_1 ... o_7 e_7, not e_0 o_0 ....
- Fix (spice/parents/slice.sp): the word is taken in time order, rx_(2i) = demux8_o q_i and
  rx_(2i+1) = demux8_e q_i; ck_o then samples the word's even bits and ck_e its odd bits (which
  line bits ck_e samples is fixed by the delay code, not by the wiring). This holds while rck
  stays between the even shift and the odd shift, as div8 is built (its header says so): with
  rck lagging ck_e by L, the even load has L - tcq(dff) - setup to spare and the odd load
  1 UI + tcq(dff) - L - hold. The alternative, rck moved after the odd shift with the shared mapping
  kept, was the other choice; the architecture states the load between the two shifts.

### The strobe bench's start needs transistor-internal node names

- What: the lane's strobe-delay step (ambl.strobe.strobe_delays) stopped with '.ic syntax error'
  when any strobe leaf was behavioural (a run of its own at tt).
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
(each in a run folder of its own), 20 PRBS7 words (320 bits), both aggressors
switching, 0.5 ps largest step, by hand, recorded in commit c2009f6.

| transistor leaves | run folder | errors / compared | eye height, width | cpu_s (lane deck) | result |
|---|---|---|---|---|---|
| none (all behavioural) | beh3 | 0 / 320 | 394 mV, 0.875 UI | 729 | closed (22:46 UTC) |
| sampler | sw_sampler | 0 / 320 | 394 mV, 0.875 UI | 682 | passed |
| vref_dac | sw_vref_dac | 0 / 320 | 394 mV, 0.875 UI | 1211 | passed |
| sampler, dff | sw_dff | - | - | - | stopped after 39 min of the lane deck to free a run for the all-transistor lane (deadline) |
| all 14 leaves (0.5 ps step) | sw_alltr | - | - | - | block runs done (strobe scan 21 min, transmit run 43 min); the lane deck was stopped by the run's own 90-minute limit after 36 min |
| all 14 leaves (1 ps step, 18 words) | sw_alltr/lane_tmax1 | - | - | - | the same run folder's block results, lane deck alone: stopped by ambl.spice.run's 3600 s limit (01:25 UTC); no transistor lane figure yet |

Group swaps (runs made by hand while designing, 1 ps largest step, 20 words, both aggressors
switching; command `python3 benches/lane.py --corner tt --beh <every other leaf>`, recorded in
commit 53ce270):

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
  (`.option acct`) took 80.5 s at a 0.5 ps step: 1951 Newton iterations at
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

## The collapsed driver

At a static code the driver's 64 segments fall into at most four groups whose members have the
same pull-up, pull-down and boost enables and the same inputs, so they carry identical waveforms.
ambl/drvgroups.py writes a drv subcircuit with exactly the ports of spice/parents/drv.sp in which
each group is one predrv and one drv_seg instance with mult set to the group's size. The group's
enable inputs are wired to the enable ports of its first segment, so the deck's own static sources
still set them, and the ports of the other segments are left unconnected inside. The parent's text
is read at run time: boost_dly, the pad route and the y and yb spines are kept as they stand, and
a parent line that cannot be multiplied exactly (a segment wired unlike its group, an element that
joins two segments) is refused.

Wire loads follow the multiplicity. Every per-segment net of the full driver carries its own wire
load inside predrv and drv_seg, and those capacitors carry m={mult}, so a group of k segments
carries k of them. The parent has no per-segment capacitor of its own (only Cr_pad, Cr_y and Cr_yb,
which are shared), and any per-segment R, C or L line added to it later is kept once with m set to
the group's size. The first segment's static enable nets carry the group's k wire loads, which
only moves their settling at start-up.

The collapse is exact only while every segment is the same circuit. A run with mismatch
(delvtrand on each transistor instance) must use the full parent, because a collapsed instance
gives one draw to k devices.

### Agreement and cost at tt

The full and the collapsed driver were run in the same deck: two PRBS7 words (32 bits at
12.8 Gb/s, after 300 ps at zero) from a bench source of 50 ohm with 15 ps edges, codes n_pu 43,
n_pd 42, bst 3 and one boost delay unit (bdly 0 0), into chan_dq with both aggressors behind 50 ohm
and the far pad open, with a 1 ps largest step as in the lane (drv_seg at R 1400, Pmid 21,
Nmid 14). The table gives the figures of
`python3 -m ambl.drvgroups`, by hand, recorded in commit ec317a7. CPU seconds are the ngspice child's user and system time.

| figure | full (64 segments) | collapsed (4 groups) |
|---|---|---|
| transistors | 2108 | 188 |
| CPU seconds, 3.1 ns simulated | 296.0 | 38.2 |
| largest pad difference, every time point of both runs | - | 0.011 mV |
| largest far-pad difference | - | 0.007 mV |

The collapsed driver is 7.8 times cheaper here. The rest of its run is the channel and boost_dly,
so the saving on the lane deck is set by how much of the lane the driver was (2048 of about 4460
transistors). tests/test_collapse.py repeats this run at tt (about 370 CPU seconds, most of it the
full driver) and checks the 1 mV agreement, that the far pad carries the sent bits, and that a
collapsed netlist with one segment too many in its largest group differs by more than 2 mV (it
differed by 8.2 mV at the pad and 9.1 mV at the far pad in that test's own run, where the correct
one differed by 0.011 mV). Other corners were not run.

## Strobe path, second pass

- **strb_buf's keepers made a latch.** Seen: the hysteresis step of the dly bench (two DC sweeps
  of strb_buf's input, ambl.strobe.strb_buf_hysteresis) with the cross-coupled keepers between p
  and q: two fins switched ck_e at 394.7 mV rising and 268.7 mV falling at ss_cold (126.0 mV of
  hysteresis; 115.5 mV at ff), and one fin still gave 35.5 mV at ss_cold and 26.5 mV at ff. Cause:
  the pair is positive feedback, and even one fin holds p and q against the 3:2 inverter and the
  two-fin transmission gate over tens of millivolts. Fix: no keeper. `python3
  benches/blocks/dly.py --hysteresis` now gives 0.0 mV at all five corners (trip levels 335.7 mV
  at ss_cold to 375.3 mV at ff_hot, ck_e and ck_o within 0.1 mV of each other).
- **The delay line stretched the high phase by 4.85 ps at tt.** Seen: the codes-0-and-127 run of
  `python3 benches/blocks/dly.py --corner tt` with strb_buf on its real load: the line's falling
  delay exceeded its rising one by 4.85 ps at code 0 and 4.69 ps at code 127, and ck_o rose
  4.1 ps late at both codes. Cause: the net between two cells carries this cell's output wire and
  the next cell's input wire, while the inner node x carries one, so the 3:2 inverters no longer
  cancel in pairs. Fix: a balancing capacitor on x (Cb_x in dly_cell). At 0.15 fF x cfac x wlf,
  equal to the wire, the same run gave -0.70 ps at tt and -1.90 ps at ss, so it is 0.10 fF:
  +1.15 and +1.04 ps at tt, -0.26 and -0.02 ps at ss (codes 0 and 127).
- **ck_o rose 2.9 ps early at ss on the real load.** Seen: the same runs at codes 0 and 127 with
  strb_buf sized for its real load: strb_buf's delay from the spine tap to ck_o rising was 2.9 ps
  (ss) and 1.3 ps (tt) shorter than to ck_e rising, and with the spine tap's -0.9 ps the path's
  ck_o - ck_e reached -5.7 ps at ss (limit 3 ps, stretch). Cause: the two-fin transmission gate
  pulls q down faster than the inverter pulls p down, and div8 loads ck_e alone. Fix: a one-fin
  transmission gate. ck_o - ck_e at codes 0 and 127 became +1.69 and +1.93 ps at tt, -1.03 and
  -0.51 ps at ss, and the bench's dcd_ps over every code 2.00 ps at tt and 0.62 ps at ss.
- **The odd edge is 3.04 ps late at ss_cold.** Seen: `python3 benches/blocks/dly.py --corner
  ss_cold`: dcd_ps 3.04 (limit 3 ps, stretch), ck_o - ck_e +2.49 to +3.04 ps over the codes, of
  which the spine tap gives +1.25 to +1.51 ps and strb_buf +1.5 ps; tt gives +1.67 to +2.00 ps, ss
  -0.62 to +0.54, ff +1.37 to +1.62. Cause: at 0 C the one-fin transmission gate is slower than
  the inverter beside it, and the line keeps a small positive residue at the low-voltage corners.
  Fix: not applied yet. The two Cb_x runs above move the line by about -0.35 ps for each 0.01 fF
  at tt and ss, so 0.12 fF should centre the corners. A check run at ss_cold only (`python3
  benches/blocks/dly.py --corner ss_cold --netlist` on a copy of the cells with Cb_x at 0.12 fF)
  gave ck_o - ck_e of +1.28 and +1.54 ps at codes 0 and 127, against +2.37 and +2.69 ps in the
  same run with 0.10 fF, and dcd_ps 1.90 over every code (step_max_ps 2.57, range_ps 276.7,
  monotonic). With Cb_x at 0.12 fF, `python3 benches/blocks/dly.py --corner C` at all five
  corners gave dcd_ps 1.28 (tt), 1.43 (ss), 1.90 (ss_cold), 1.05 (ff) and 0.28 ps (ff_hot), with
  step_max_ps 1.61, 3.20, 2.57, 1.02 and 1.07 ps, range_ps 175.5, 291.1, 276.7, 105.6 and
  113.7 ps, and every corner monotonic, so 0.12 fF is the value in dly_cell.

## Junctions and the driver's pad capacitance

### The driver's pad capacitance passed its budget once the junctions were in
- Seen: with the junction geometry of spice/junction.sp on every device, the driver at ss
  (`python3 benches/blocks/drv.py --corner ss zsweep cpad`, 52/52 segments on) read 181.8 fF with
  the pad held high and 152.0 fF held low, and 203.1 / 173.5 fF with every wire load doubled
  (wlf = 2). The budget is 170 fF in both states at wlf = 2 (DR6, P5). Without junctions the same
  driver had read 115.7 / 95.7 fF.
- Cause: the 3008 drain fins on the pad (28 + 19 a segment) and, through each on middle device,
  its source node (outer drain, middle source and the wire load): one segment at ss carried
  3.17 fF with its middle PMOS on, 2.57 fF with its middle NMOS on and 1.26 fF off
  (`python3 benches/blocks/drv.py --corner ss --seg 1550,28,19 segcap`). Shrinking the outer pair
  alone (28/19 to 14/10 fins) saved only 12 fF at wlf = 2.
- Fix: fewer fins in all four devices and a smaller resistor for the same segment impedance:
  R 1400, Pmid = Pout 21, Nmid = Nout 14 (the outer pair stays equal to the middle pair for the
  matched boost timing). One segment now carries 2.28 / 1.86 / 0.98 fF. The driver at ss reads
  135.0 / 113.3 fF at wlf = 1 and 155.7 / 134.0 fF at wlf = 2 with 53/53 segments on
  (`python3 benches/blocks/drv.py --corner ss`), and 160.6 / 136.8 fF at ss_cold, wlf = 2. The
  counts stay inside the range with margin (ss 53, ff 34 of 64, one code 3.03 % at ff).

### The steady impedance read 4 % apart at bst 0 and 31 at ss after the data feed was added
- Seen: `python3 benches/blocks/drv.py --corner ss` gave the pull-down at bst 0 as 52.11 ohm
  against 49.98 ohm at bst 31 and in the linearity run.
- Cause: the data now comes through its own source resistance and two inverters (R3, R5), about
  15 ps more, and at ss the 120 ps hold ended before the pad had settled after d fell.
- Fix: holds of 200 ps in the steady run (and 150 ps in the linearity run).

### The boost window shrank below one unit at setting 1 once the junctions were in
- Seen: `python3 benches/blocks/drv.py --corner ss` gave windows of 0.45, 1.39, 2.46 and 3.43
  units for settings 1 to 4 (unit 9.09 ps), and 0.78 to 3.74 units at ff (without junctions:
  0.75 to 3.72 at ss, 1.21 to 4.18 at ff).
- Cause: the junctions slowed every unit cell (the unit grew from 7.96 to 9.09 ps at ss) more
  than the fixed inverter against the always-on transmission gate, so the first unit was about
  0.4 of the others.
- Fix: the fixed inverter 3/2 fins in place of 4/3. At the chosen counts
  (`python3 benches/blocks/drv.py --corner ss --n-pu 53 --n-pd 53 boost`, and ff at 34/34) the
  windows are 0.89 to 3.87 units at ss (unit 8.53 ps, longest 35.3 ps) and 1.25 to 4.22 units at
  ff (unit 4.67 ps), with the right sign at every setting. The first unit's offset still moves by
  about 0.35 unit between ss and ff, so the ends miss 1 and 4 units by 0.11 and 0.22 unit.

## Receive chain, second pass

Runs of this pass carry the junction geometry of spice/junction.sp on every device.

1. **The demux flip-flops were the largest block left in the lane.** The two demux8 held 32 dff of
   24 devices each, 768 BSIM-CMG devices, with the flop's own clock buffers (ckb, ckd) and a
   clocked keeper in both latches. Cause: a fully static master-slave flop was used where only the
   load stage holds a state longer than a strobe period. Fix: a clocked-CMOS flop of 16 devices
   (one clock inverter, a dynamic master, a slave kept static by a clocked keeper), 512 devices in
   the two demuxes. The master holds its node on gate capacitance while ck is high, which is
   625 ps in the load flops on rck, so every chain run prints the largest move of a held output
   (load_q_droop_mv): 39 mV at ss, 43 mV at ss_cold, 64 mV at ff_hot, all of it feedthrough at
   rck's edges, not leakage. Figures before (24 devices, no junctions) and after (16 devices,
   junctions), from `python3 benches/blocks/demux.py --corner C`, by hand, recorded in commit
   ec317a7:

   | corner | clk-q rise / fall, ps | setup / hold, ps |
   |---|---|---|
   | ss, before | 27.6 / 29.4 | 5.2 / 6.1 |
   | ss, after | 24.0 / 18.6 | 26.3 / -2.9 |
   | ss_cold, after | 22.1 / 18.0 | 23.8 / -2.5 |
   | ff, before | 13.9 / 15.2 | 3.0 / 4.5 |
   | ff, after | 11.6 / 9.8 | 15.0 / -2.5 |
   | ff_hot, after | 12.5 / 10.1 | 15.7 / -2.5 |

   The setup grows because the master must drive m into seven fins of slave gate before the edge
   (setup is judged where clk-q grows by 10 %). Every path keeps slack: sampler to demux 93.0 ps
   setup and 24.6 ps hold at ss, 118.0 and 14.9 ps at ff; the chain reads 0 errors in 96 bits at
   all five corners. The master's devices went from 2 to 3 fins (setup 31.5 to
   26.3 ps at ss) and the slave pmos from 3 to 4 fins with a 4-fin clock inverter (clk-q rise 31.3
   to 24.0 ps at ss), both in flop runs of the same bench on copies of the cell.
2. **The receive chain read 5 errors in 96 bits at ss_cold.** `python3 benches/blocks/demux.py
   --corner ss_cold`, first version of the start from initial conditions. Cause: the bench's vref
   decap (0.2 pF behind 3.2 kohm) started from 0 V, so for the first 1.4 ns both sampler inputs sat
   near 0 V and every 0 was read as 1. Fix: the decap starts at its settled level, as the DAC's does
   long before data arrive; the same command then read 0 errors in 96 bits (`--chain-only`).
3. **The sampler's resolve time moved from 31.3 to 37.0 ps at ss.** `python3
   benches/blocks/sampler.py --corner ss` (38.5 ps at ss_cold, was 31.4; 28.9 ps at tt, was 24.1).
   Cause: junction capacitance on every node, and a real next stage (the dff's 6 fins of gate in
   place of 1 fF), vref from the DAC and a clock behind 100 ohm. No resize: the limit is 60 ps.

## Lane, second pass

### The lane's transmit run simulated the whole slice
- Seen: the first all-transistor `python3 benches/lane.py --corner tt` spent about 35 of its
  160 CPU minutes in the transmit run, a whole-slice deck of 8 ns that only measured the data
  phase and levels at dq, the launch, the aggressor delay and ck_e at one code.
- Cause: one deck measured the transmit and the strobe timing together.
- Fix: spice/parents/slice.sp is split into slice_tx and slice_rx, and the bench makes two block
  runs from them: txrun (slice_tx with the collapsed driver, chan_dq, two samplers' inputs at
  dq) and stbrun (bench DQS, chan_dqs, strobe_path, slice_rx as strb_buf's load). No lane run
  but the deck holds the whole slice.

### Bench sources had no source impedance
- Seen: in the lane deck as written by benches/lane.py, the five clocks, the 16 word bits, the
  reset and the vref of the old transmit run were ideal sources on slice ports, and clk800 and
  clk1600 reached ser2's flip-flops with no buffer.
- Cause: the sources were written for the block benches' first cut.
- Fix: every bench source of a clock, a word bit, the reset, the strobe or an aggressor drives its
  node through 50 ohm with 15 ps edges (ambl/txclk.py, RSRC_OHM); static codes stay DC sources.
  slice_tx and the ser bench put a clk_buf on clk800 and on clk1600. tests/test_lane.py checks
  the deck as written.

### The transmit block run stopped at 85 ps with an ideal vref
- Seen: `python3 benches/lane.py --corner tt --solver klu --tmax-ps 1` stopped in txrun with
  "Timestep too small; time = 8.45276e-11 ... trouble with node vvref#branch" (exit 1).
- Cause: the two samplers' vref inputs were tied to an ideal DC source while the run starts from
  0 V (uic) with the samplers clocked.
- Fix: vref is driven through the bench impedance like every other source.

### A transient that stops short was not caught
- Seen: ngspice on ASAP7 can abort with exit code 0 after writing part of its output; the lane
  read whatever it found, so a short run would shrink the eye and energy windows silently.
- Cause: only the file's presence was checked.
- Fix: ambl.lanecheck.read_transient fails on a missing, garbled or misshapen output and on one
  whose last time point is more than 1 ps short of the stop time. Every run of the lane reads its
  output through it. tests/test_lane.py runs it on tests/cases/lane_truncated.dat.

### Cost: collapse, solver and step
- Seen: 21.2 CPU s a bit for the first all-transistor lane at tt (the review's figure).
- Fix, step by step, each at tt:
  the collapsed driver (ambl.drvgroups) puts the 64 segments at n_pu 43, n_pd 42 and three
  boost segments into four groups;
  the solver trial `python3 benches/lane.py --corner tt --solver-trial` ran the first 2000 ps
  of the deck (collapsed driver, fixed codes) four ways, by hand, recorded in commit ec317a7:

  | case | CPU s | time points | dq against default, 1 ps | sampler decisions differing |
  |---|---|---|---|---|
  | default solver, 1 ps | 367.9 | 2432 | reference | reference (20) |
  | KLU, 1 ps | 625.7 | 2460 | 0.21 mV at most | 0 of 20 |
  | default solver, 2 ps | 220.6 | 1497 | 5.5 mV at most (on an edge at 1946 ps), 1.1 mV rms after 1.3 ns; crossings 0.1 to 0.23 ps apart | 0 of 20 |
  | KLU, 2 ps | not run: KLU already lost at 1 ps | | | |

  The lane now runs with the default solver and a 2 ps largest step. `.option acct` prints
  nothing when a .control block runs the analysis, so the time points above are the rows of
  each output, and the CPU seconds are the ngspice child's own.
  17 words (272 bits) are sent in place of 20, and the deck stops one word period and a read
  after the last bit's arrival at dq. With the 16-device demux flop as well (receive chain,
  second pass), `make lane CORNER=C` at the five corners, one run each with the others sharing
  the machine, took 8.13 (ss) to 9.43 (ff) CPU s a bit in the deck, 9.11 at tt, and 47.7 to
  54.2 CPU minutes for the whole bench, block runs included, with 0 errors in 272 bits at every
  corner (README, table of results).

### The serializer's clock phases moved with ser2's clock buffers
- Seen: `python3 benches/blocks/ser.py --corner tt` with a clk_buf on clk800 and clk1600 and
  50 ohm sources: ser_t_cq_ps 58.88 against 44.9 before, ser_t_m_ps 17.84 against 16.0,
  ser_tck_ps 30.2 against 27.7 (0 errors in 64 bits).
- Cause: the buffer's delay into ser2's flip-flop clock pins, and the junction capacitance of
  every cell.
- Fix: ambl/txclk.py takes t_cq 59, t_m 18 and ser_tck 30.2 at tt. The lane run at tt that was
  started before this change used the old phases (q moved about 14 ps off the middle of ck1g6's
  low phase, inside its 156 ps half window). The other corners' ser_tck are due again.

## Lane block runs

### The driver counts cost four CPU minutes a corner
- Seen: `python3 -m ambl.drvcodes --corner tt --check 43` ran the two count staircases of the
  whole 64-segment driver in 235.2 CPU s at tt.
- Cause: the staircase steps every enable while it runs, so the driver cannot be collapsed, and
  each of its 65 counts is held for 40 ps of a 2620 ps transient with all 2048 driver devices.
- Fix: with the pad held at vdd/2 by an ideal source the segments' currents add. ambl.drvcodes
  now runs the collapsed driver with segment 0 alone and the other 63 segments as one group, and
  steps segment 0's enables once (unit_table). The two pad currents give one enabled and one
  disabled segment, and Z(n) = 1 / (n G_on + (64 - n) G_off). G_off can be negative, because a
  disabled pull-down can leak more than a disabled pull-up. The same command gives both ways
  side by side. At tt both ways found 43 and 43 segments. Z_pu(43) read 49.7417 against
  49.7403 ohm (+0.003 %) and Z_pd(43) 49.5246 against 49.5281 ohm (-0.007 %), in 1.9 against
  235.2 CPU s. At ss (`--corner ss --check 43`) both found 53 and 53, Z_pu(43) agreed within
  +0.012 % and Z_pd(43) within -0.097 %, in 1.9 against 306.4 CPU s. The staircase stays as
  impedance_table for this check only.

### The lane's strobe scan carried strb_buf's whole load
- Seen: the lane's scan of 17 codes (ambl.strobe.scan) holds the slice's samplers, demux8 and
  div8 as strb_buf's load (ambl.strobe.deck), about four times the path's own cost. At
  ss the scan rule (n_per_for) asks for 8 strobe periods a code, 22.5 ns for 17 codes.
- Cause: the lane uses only the shape d(code) - d(0), and strb_buf's own delay does not depend on
  the code. The stbrun block run already measures ck_e at code 0 with the whole load.
- Fix: ambl.strobe.scan_unloaded runs the same deck with strb_buf on its own wires, and the lane
  scans codes 0, 32, 64, 96 and 127 only. Linear interpolation between them is off by at most
  0.40 ps at tt and 0.96 ps at ss on the 128-code scans of `python3 benches/blocks/dly.py
  --corner C`, against mean steps of 1.38 and 2.29 ps (ss_cold 0.43, ff 0.30, ff_hot 0.30 ps).
  At ss the unloaded shape at codes 32, 64 and 96 was within 0.23 ps of that scan's, and at
  code 127 within 0.71 ps. `python3 benches/lane.py --corner ss --blocks-only --jobs 1` then
  took 147.0 CPU s for the strobe scan (n_per 8), and the block runs together took 606.0 CPU s,
  of which the transmit run took 339.9 and the strobe run 117.4.

### The behavioural driver cells had no multiplier
- Seen: the collapsed driver calls predrv and drv_seg with mult=N, while spice/beh/predrv.sp and
  spice/beh/drv_seg.sp took no parameter, so the behavioural lane (`--beh all`) could not use it.
- Cause: the multiplier was added to the transistor cells only.
- Fix: both behavioural cells take mult=1 with m={mult} on every resistor and capacitor. ngspice
  refuses m= on a switch ("unknown parameter (m)"), so each switch model divides its ron and
  roff by mult instead. tests/test_lane.py checks that a drv_seg with mult=3 carries three
  times the pad current of one segment.

### The serializer's clock-to-output delay was stale away from tt
- Seen: ambl/txclk.py held ser_tck at ss, ss_cold, ff and ff_hot from before ser2's clock buffers
  and the junction geometry. `python3 benches/blocks/ser.py --corner C`, by hand, recorded in
  commit 3e5a251, reads:

  | corner | ser_tck_ps | ser_t_cq_ps | ser_t_cb_ps | ser_t_m_ps | errors in 64 bits | CPU s |
  |---|---|---|---|---|---|---|
  | ss | 41.94 (38.3 before) | 80.23 | 16.48 | 25.46 | 0 | 962 |
  | ff | 23.17 (21.4 before) | 45.79 | 9.80 | 13.37 | 0 | 1081 |
  | ff_hot | 24.90 (23.0 before) | 49.45 | 10.34 | 14.56 | 0 | 1120 |

- Cause: the buffers and the junctions add delay at every corner, and only tt had been run again.
- Fix: T_CK_Y_PS takes the ss, ff and ff_hot figures. The clock phases stay those of tt. At ss q moves
  16.7 ps later against ck1g6 (t_cq - t_cb) and each mux 7.6 ps later, inside their half-period
  windows of 156 and 39 ps, and the bench reads no error. ss_cold has not been run again.

## Logic

The logic's own page (doc/notes/logic.md, section 10) lists the slips met while the bench was
first brought up. Two of them change what the logic does.

### Mission counts would have skipped the words between two requests
- Seen: not in a run. The first rx_monitor cleared its counts and reseeded the checker at every
  request from clk800, so about 8 words in 72 would have gone unchecked in mission mode.
- Cause: one request type served both training (a fresh count at each code) and mission.
- Fix: a keep line on the request: mission counts every word. A copy of the tree with the first
  rx_monitor put back fails prbs_lock_and_bit_flags (`python3 benches/logic.py`: failures = 1).

### A flipped bit counted as lost lock
- Seen: prbs_lock_and_bit_flags counted 148 errors for 150 words with bit 7 inverted.
- Cause: an inverted 1 beside a run of zeros made a run of seven, which the checker takes as loss
  of lock by design, and the word that reseeds it is not compared.
- Fix: the test sets a 0 to 1, so that a flip never makes a zero run. The checker is unchanged.

## Mismatch

ambl/mismatch.py gives every transistor instance its own delvtrand draw (10 mV sigma) by giving
each subcircuit instance its own copy of the definition. The zq, dly and sampler benches use it.

### Counting strobe edges from the start read a whole period too long
- Seen: `python3 benches/blocks/dly.py --corner ss --seed 2102` printed monotonic = 0 and
  t_ck_e at code 0 of 915.6 ps against 749.5 ps without mismatch.
- Cause: the first strobe pulse from rest left the line as a 30 ps runt that spine_drv swallowed,
  so every later edge was matched to the input edge one period before its own.
- Fix: each edge is followed from its input crossing through every line node (ambl.strobe.
  PathEdges). Runs without mismatch read the same to 0.001 ps; the seed reads monotonic = 1.
  The lane's strobe readers (ambl.strobe.read_run, scan_unloaded) still count from the start,
  which is exact while the lane runs without mismatch.

### The strobe's duty cycle does not survive mismatch
- Seen: dcd_ps of 1.29 to 16.68 ps over the 20 seed runs of the dly bench, against 0.19 to
  1.57 ps without mismatch (stretch row strobe_dcd, 3 ps).
- Cause: each stage's rising and falling delays differ by its own draws, and the 3:2 pairs that
  cancel the corner's asymmetry do not cancel random differences over about 70 stages.
- Fix: none yet. A duty-cycle corrector after the spine tap, or a line of fewer and larger
  stages, would be needed. The row is listed on the pending list.

### The sampler's offset is over its stretch row, and its trip depends on its last decision
- Seen: offset_sigma_mv = 16.47 over 30 seeds at tt (`python3 benches/blocks/sampler.py
  --corner tt`), and trips 4 to 12 mV apart after a 0 and after a 1 (12.2 mV as drawn).
- Cause: the 10 mV sigma is taken a device, so the input pair alone gives 14.1 mV. The
  hysteresis is the cell's and its cause is not isolated (the SR latch's load on the held side
  is one candidate).
- Fix: the bench finds each trip both ways and takes the mean. The cell is unchanged; the
  hysteresis stands on the pending list, and the model must take it as data-dependent offset.

### The dly bench cost too much for four seeds a corner
- Seen: 496 CPU s a corner at tt before any seed (cin 15.5, calibrate 168.6, scan 311.2 s).
- Cause: device evaluation is 84 % of the scan, so tolerances saved at most 3 %.
- Fix: strb_buf's input capacitance once a corner without mismatch, code 127 alone in the
  calibration run, saved vectors only and KLU. A seed now costs 378 to 548 CPU s, and the
  seed-free figures read the same to 0.001 ps (step and range).

## Impedance calibration

The replica (spice/parents/zq_replica.sp) is built from the driver's own segments, and the real
zq_cal searches on its transistor figures in the zq bench. Its page is doc/notes/zq.md.

### The pull-up search tripped one comparator hysteresis above vmid
- Seen: `python3 benches/blocks/zq.py --corner ff_hot` read pu_ohm 44.09 to 45.36 ohm over the
  8 seeds against the 44 ohm limit, and 46.35 to 47.50 ohm at tt, with the pull-down following.
- Cause: the comparator (a sampler) holds its last decision over 4.5 to 19 mV. The null and the
  pull-down search ended on a 1 to 0 change of the decision, the pull-up search counting up on a
  0 to 1 change, so the null's trip point did not hold for the pull-up.
- Fix: zq_cal counts the pull-up search down from code 63, so every search ends on a 1 to 0 change
  and the null takes out offset and hysteresis together. pu_ohm and pd_ohm now read 48.8 to
  50.9 ohm at every corner and seed. The logic bench's calibration_succeeds runs its comparator
  model with 15 mV of hysteresis and failed on a copy with the old search (pull-up code 47
  against 42).

### Kickback on the bare comparator input
- Seen: the first offset transient at tt (seed 1101): cmp_in fell 35 mV at each clock edge behind
  2-fin select gates with no decap, and the decision stayed 0 with cmp_in 30 mV above vref.
- Cause: the select gate isolates cmp_in's 2 fF from the replica node while the input pair's
  gate-drain capacitance pulls it.
- Fix: 4-fin select gates and 0.1 pF on cmp_in, as vref_dac holds inn.

### The comparator transient stopped on a time step too small at ff
- Seen: the offset runs of seeds 1102 to 1105 at ff stopped just after a clock edge close to the
  trip point.
- Fix: the trapezoidal rule first, then Gear, then a 2 ps largest step, each run only when the one
  before it stopped. The bench prints offset_retries.

### The zq bench took vdd and rfac from the corner's name
- Seen: by reading benches/blocks/zq.py before the crossed runs (`make crossed`). Its decks take
  signoff's header, but the impedance's voltage drop, the legs' sweep range and the bump's
  resistance took vdd and rfac from the named corner. Under `signoff sim signoff/ambl.toml zq
  --corner ss --at vdd=0.735` the drop would have been worked at 0.665 V against a pad at
  0.735/2 V, so pu_ohm and pd_ohm would have read about 10 % low (and 10 % high at ff with
  vdd 0.665).
- Cause: the bench looked its corner up by $SIGNOFF_CORNER, which --at does not change.
- Fix: vdd and rfac are read from the header's .param lines. At the five locked corners they equal
  the named values, so CI's runs are unchanged.

## Link model and training

The model (ambl/model.py) is built at each corner from the block runs of ambl/sims.py and the
sampler's window and offset (ambl/samplerfig.py, doc/notes/samplerfig.md). The real zq_cal,
eye_train and seq train against it in cocotb (ambl/train.py, doc/notes/train.md).

### The aggressors' steps sat inside the last step response
- Seen: the first transmit run at tt (aggressor A stepping at the launch of the bit after the
  victim's last window) gave a falling even step ending at 0.671 V of a 0.700 V swing.
- Cause: a step response runs until the next edge can reach dq, flight included, and the
  aggressor's crosstalk arrived about 50 ps after its step, inside that window.
- Fix: both aggressors step while the victim is quiet, after the start-up (1300 ps) and before its
  first bit reaches dq. All four steps now end within 0.7 mV of the swing.

### div8's reset was released 22 ps after a strobe edge
- Seen: the first strobe run at tt stopped with the reset released 22.2 ps after a ck_e edge,
  outside the quarter period around half a period that the run accepts.
- Cause: the release is placed from a guess of ck_e's phase, the unloaded shape run's delay from
  the dqs_rx pins, which leaves out chan_dqs and strb_buf's load (55.7 ps at tt).
- Fix: the guess adds 55 ps. The phase met is read back (71.0 ps at ss, 77.2 ps at tt) and the
  lane releases its reset at the same phase after its own trained ck_e edge.

### The model required whole words of consecutive bits at every code
- Seen: training against the model at tt stopped at delay code 36: the ck_o and ck_e samples of
  a word fell on bits 19 and 20 apart.
- Cause: near the eye's edge the two samplers sit on either side of a bit boundary.
- Fix: each word bit carries its own line offset; only the lane's cross-check asks for one shift,
  at the trained code.

### Training took 421 CPU s against the model
- Seen: the first bring-up against the model at tt took 421 CPU s, 20 ms a received word.
- Cause: the model summed each sample's responses one transition at a time in Python.
- Fix: per delay code the aperture-averaged rise, fall and crosstalk responses of the bits around
  each word bit are tabulated once, and a word is one array sum: 33 CPU s a bring-up.

### The sampler's mismatch runs refused the lane's netlist
- Seen: the first model bench stopped with "call of an unknown subcircuit INVx1_ASAP7_75t_L".
- Cause: the mismatch copy (ambl/mismatch.py) walks every subcircuit of the deck, and ser2 calls
  kit cells that sit in an included file.
- Fix: the sampler's decks take the sampler, dff and vref_dac subcircuits alone (sims.subckts).

### The transmit run cost 182 CPU s at ss
- Seen: `python3 benches/lane.py --corner ss --stop-before-deck` took 534.5 CPU s, the transmit run
  182 s of it, on a machine shared with six other runs.
- Cause: the run holds ser2's 56 kit cells, the serializer and the driver for 5.5 ns at a 2 ps
  largest step, mostly over settled stretches.
- Fix: a 3 ps largest step for this run. At ss its edges moved by 0.22 ps and its step responses by
  4.2 mV at most, against 0.74 ps and 10.5 mV at 5 ps. The strobe run reads its settled edges
  from 1300 ps and stops at 2200 ps, after the first rck.

### Superposed edges missed the lone bits' intersymbol interference
- Seen: the lane at ss (`python3 benches/lane.py --corner ss`, 0 errors in 272 bits) crossed vref
  11 to 18 ps earlier than the model after every lone bit, and within 2 ps of it after runs of
  three or more. The model's waveform over the lane's own bit streams was 54 mV rms from the
  lane's dq.
- Cause: the transmit chain does not superpose. A lone one leaves the pad about 15 ps narrower
  than its two edges would make it (0.40 V for 55 to 60 ps at ss), and at dq it stays 171 mV under
  the sum of its two measured steps at its middle.
- Fix: the transmit run measures a lone one and a lone zero, and every pair of edges one UI
  apart adds the measured difference to the superposed steps, in the waveform, the
  peak-distortion search (now over the last two bits) and the training link. At ss the model's
  waveform is now 12 mV rms from the lane's and in step with it, and its eye over the lane's
  streams is 269.9 mV against the lane's 259.5 mV (both read at the clocks' crossings, by a script
  kept in a run folder, on the by-hand lane at ss before the codes of CI's run). The model's margin at ss fell from 0.30 to
  0.18 UI.

### timing_margin is missed at ss and ss_cold
- Seen: with the lone-bit correction the model bench gives 0.18 UI at ss and 0.12 UI at ss_cold
  against 0.25 (`python3 benches/lane.py --corner C --stop-before-deck`, boost 3 segments at one
  unit of delay, as built). Intersymbol interference takes 30 ps of the 78 ps UI at ss.
- Attempt 1: boost 6 segments, `python3 -m ambl.budgets --corner ss --boost 6`: 0.143 UI.
- Attempt 2: boost 12 segments, `--boost 12`: 0.118 UI.
- Attempt 3: boost 6 segments held two units, `--boost 6 --boost-delay 1`: 0.118 UI.
- Every attempt lost margin against boost 3, so the shortfall is not the driver's emphasis but
  the pulse that reaches the driver: the lone bit is already narrow at the pad. The mend belongs to
  the serializer's last stage and the driver's data fan-out (boost_dly's taper into about 90 fF),
  and stays open with its best figures (signoff/pending).
- Attempts 4 to 6, on the transmit chain itself, are recorded under "Transmit chain, intersymbol
  interference" and "Driver linearity and lone bits": the turned final mux with boost_dly's
  balanced last stages (0.1815 UI at ss, 0.1175 at ss_cold on the old model), a wider segment
  (0.1559 UI at ss, withdrawn) and the resized predrv. With all three repairs and the model's
  own changes the margin reads 0.128 UI at ss and 0.189 UI at ss_cold ("The transmit repairs
  together leave the margin to the trained instant").

### The lane's eye height was read at the clock's crossing, ahead of the sampling instant
- Seen: CI's lane at ss_cold on the trained codes (0 errors in 272 bits, eye width 0.591 UI) read
  eye_height 162.6 mV against 180, and 195.0 mV at ss, where the bench's own codes had read
  288 mV. The trained instants sat 6 to 11 ps ahead of the eye's middle at every corner.
- Cause: the lane read the eye at ck_e's and ck_o's vdd/2 crossings, while a sampler decides at
  the middle of its weight, 4.1 (ff_hot) to 10.8 ps (ss_cold) after its clock's crossing
  (ambl.samplerfig). Training centres that sampling instant in the eye, as it should.
- Fix: the lane reads the eye at each sampler's sampling instant, its clock's crossing plus the
  sampler's instant measured in the same run, and prints the height at the crossing beside it
  (eye_height_at_clock_mv). On CI's lane data of that run the height is 268.9 mV at ss and
  260.3 mV at ss_cold (195.0 and 162.6 at the crossings), and the model's eye at the same
  instants is within 1.0 to 4.6 % of it at every corner.

### The model's fault can catch nothing while its row is missed
- Seen: CI's run of commit a8dc595 ended SIGNOFF FAIL on the faults check alone:
  "strb_buf_ck_o_stage: spec:timing_margin fails without the fault too, so it can catch nothing".
- Cause: signoff judges a fault on its whole row, and timing_margin is missed at ss and ss_cold as
  built. On a patched copy the row reads -1.0 UI at tt and -0.06 UI at ff_hot (0.34 and 0.38 UI
  without the patch).
- Fix: none in the design. The fault stands on the pending list (ambl:faults:strb_buf_ck_o_stage)
  until timing_margin passes at every corner.

### The model's offset came from 16 draws of one seed
- Seen: offset_sigma_mv read 10.4 to 10.9 mV at the five corners from 16 instances under seed
  3101 (`python3 -m ambl.samplerfig --corner C`), against the 14.1 mV that the input pair alone
  gives at 10 mV a device and the 16.47 mV of the sampler bench's 30 seeds at tt.
- Cause: a low sample. The 16 instances' input pairs (Nin1 - Nin2) spread 10.5 mV, and a sigma
  from 16 draws has a standard error of 18 %. The same 16 draws served every corner.
- Fix: 32 draws, 16 instances under each of seeds 3101 and 3102, whose input pairs spread
  12.25 mV (one standard error below 14.14 mV). offset_sigma_mv reads 12.86 mV at tt and
  13.04 mV at ss with offset_draws = 32 printed beside it (`python3 -m ambl.samplerfig --corner C
 `). The run at ss costs 169.9 CPU s against 108.8 s before.
  With them the model's margin_ui at ss falls from 0.18 to 0.1431 UI at unchanged codes (the
  first part of `python3 benches/lane.py --corner ss --jobs 1`),
  and at tt from 0.34 to 0.3095 UI (`python3 benches/lane.py --corner tt --stop-before-deck
  --jobs 1`).

### The sampler's hysteresis was taken behind ideal sources
- Seen: the model's hysteresis came from the draws behind 50 ohm ideal sources on both inputs
  (7.3 mV mean at ss), while the sampler bench, with the 200 fF pad on inp and vref_dac on inn,
  read 12.2 mV in 4 mV steps.
- Cause: 12.2 mV is a single reading whose two trips are each bracketed to 4 mV, so their
  difference carries up to 4 mV of its own error. The bench's mean over its 30 seeds at tt is
  8.2 mV. The source and load change the hysteresis little (below).
- Fix: the draws now run behind the line's 50 ohm into the 200 fF pad on inp and behind
  vref_dac's output at code 32 on inn (9.21 kohm and 214 fF at tt, read by an ac run of the cell
  at the corner), with trips to 1 mV in inp - vref at the edge. The hysteresis reads 8.57 mV mean
  (7.17 to 10.00) at tt and 6.99 mV (5.74 to 8.24) at ss over 32 draws, printed with
  hysteresis_draws. On the first two draws at tt the source and load moved it from 8 and 8 mV to
  8.94 and 7.91 mV.
### margin_ui now reads the aggressors' worst phase and the offset left after training
- Seen: the model bench at ss printed margin_ui 0.1815 with the aggressors at the lane's phase
  alone (24.18 ps after the victim's launches), a crosstalk record cut 290 ps after each step
  while it still moved 3.4 mV a UI, and 3 sigma of the whole sampler offset in the band
  (`python3 benches/lane.py --corner ss --stop-before-deck` at commit 7bcfb25).
- Cause: the phase of the neighbouring lanes is not the lane bench's to choose, and the shared
  vref is trained on both samplers, so only (o_e - o_o) / 2 of the offset is left to each.
- Fix: the band takes 3 sigma / sqrt(2) of the offset, each crosstalk record runs 700 ps and must
  move under 0.2 mV in its last UI, and margin_ui is the worst of 32 phases of both aggressors
  over one UI. The same command now gives 0.1529 UI at ss (worst phase 70.80 ps, 0.2250 at the
  lane's phase) and 0.0903 UI at ss_cold (63.48 ps, 0.1581 at the lane's 14.35 ps). At ss the
  offset credit and the longer record together moved the margin at the lane's phase from 0.1815
  to 0.2250 UI, and the worst phase takes 0.072 UI of that. tt, ff and ff_hot read 0.291, 0.392
  and 0.383 UI. Earlier figures of margin_ui are not comparable with these.
## Transmit jitter bench

- **The bench stopped on its own output at a 1.5 ps step.** Seen: `python3
  benches/blocks/tx.py --corner ss --tmax-ps 1.5` ended with "time does not increase" in the
  ideal-source run, whose output holds 17 repeated time points. Cause: ngspice writes a time
  point twice at some breakpoints of the PWL source, and the crossing finder refused any time
  step that was not positive. Fix: a repeated time point is taken as it is, and only time
  running backwards is refused.

## Transmit chain, intersymbol interference

### The final mux's delay followed the data's history
- Seen: at ss the 6.4 GHz clock to ser8's y took 23.5 to 25.0 ps when the selected input had
  changed about 43 ps before the edge and 19.5 to 20.3 ps when it had been steady, so every lone
  bit's trailing edge left 4 to 5 ps early. The mux sweep reproduces it with the old stack order
  (`python3 benches/blocks/ser.py --mux-sweep --corner ss`, variant data_on_rails).
- Cause: each clocked stack had its data device on the rail and its clock device next to m. The
  node between them keeps the last data's level while the clock is off and dumps it on m at the
  next edge.
- Fix: the clock devices sit on the rails and the data devices next to m, in every ser_mux2 of
  the tree. The internal node then follows m through the on data device and holds the same charge
  at every edge. Turning the stacks made the pull-up 3.3 ps slower than the pull-down at ss, which
  the branch and output fins were swept to mend (table below).
- Result: `python3 benches/blocks/ser.py --corner ss` gives clock to y 45.74 ps after a run and
  45.76 ps after a lone bit (worst edge 0.06 ps apart), rise 0.16 ps faster than fall, and no error
  in 64 bits. ser_tck_ps is 45.73 ps (44.99 to 46.08) against 41.9 ps (39.3 to 44.8) before.

The fins tried in the turned stacks are listed below, from `python3 benches/blocks/ser.py
--mux-sweep --corner ss` (one ser_mux2 behind its clk_buf and the route, bench clock at clk_buf's
input to y, 2 fF load), by hand, recorded in commit 3b8f601. The worst difference is taken over rising and falling edges.

| variant: branch p / n, output p / n fins | after a run, ps | after a lone bit, ps | worst difference, ps | rise less fall, ps | y 20-80 % rise / fall, ps |
|---|---|---|---|---|---|
| data_on_rails: 3 / 3, 4 / 4 (as built before) | 43.56 | 39.61 | 4.43 | -1.22 | 15.58 / 13.02 |
| p3_n3_out4 | 46.98 | 47.02 | 0.10 | -3.30 | 15.77 / 13.22 |
| p4_n3_out4 | 45.84 | 45.89 | 0.12 | 2.14 | 15.96 / 12.49 |
| p5_n4_out4 | 44.30 | 44.37 | 0.14 | 1.23 | 15.57 / 12.20 |
| p4_n4_out5 | 44.52 | 44.59 | 0.13 | -5.08 | 13.02 / 12.91 |
| p4_n3_out5 (chosen) | 45.38 | 45.43 | 0.11 | -0.31 | 13.64 / 12.69 |

### boost_dly's lone one at y was 5.3 ps narrower than its lone zero
- Seen: `python3 benches/blocks/boost.py --corner ss` (a lone one and a lone zero in five-bit
  runs, into the whole drv at 53/53 segments, boost 3 at one unit) gave a lone one of 75.42 ps
  and a lone zero of 80.73 ps at y, 74.78 and 81.33 ps at yb, and 73.75 against 82.42 ps at
  segment 0's middle p gate. d itself differed by 0.48 ps. y rose in 21.4 ps and fell in 14.1 ps.
- Cause: equal p and n fins in the taper, with the p device weaker at ss. y's rising edge passes
  three p pull-ups, the last one into about 90 fF.
- Attempt 1: p fins raised against n in the last stage of both paths (160/112).
  y came to +3.0 ps but yb went to -13.6 ps, since yb has one inversion more and its last stage
  speeds the edge that follows a falling d. The y to yb skew split to 10.8 ps at the rise and 2.5
  ps at the fall.
- Attempt 2: the same ratio in t3 and t4 of both paths (154/102 and 77/51): y -1.4 ps, yb
  -9.1 ps. Spreading it over every taper stage gave y -3.9 ps, yb -6.6 ps.
- Fix: each path is tuned on the stage whose pull-up follows a rising d. y's last stage takes
  142 p and 114 n fins, yb's t3b 77 p and 51 n, with the fin totals unchanged so both paths keep
  one load. The lone one and lone zero then read 77.96 and 78.20 ps at y, 77.58 and 78.53 ps at yb
  and 77.20 and 78.97 ps at the middle p gate. y rises in 18.8 ps and falls in 16.0 ps.
  The remaining 1.7 ps at the middle gates comes from predrv.
- Check: `python3 benches/blocks/drv.py --corner ss --n-pu 53 --n-pd 53 boost` gives
  boost_sign_ok 1, windows of 6.76 and 8.96 ps at setting 1 and 31.19 and 35.28 ps at setting
  4, 0.92 to 3.90 units, and y leads yb by 7.57 ps at the rise and 7.58 ps at the fall at setting 1.
  The attempts ran the same pattern on the lane's collapsed driver from a run folder script, which
  read the same widths as the full drv for the committed cell.

### The transistor lane at ss with both changes
`python3 benches/lane.py --corner ss --jobs 1` gave 0 errors in 272
bits, an eye of 273.2 mV at the sampling instant (200.8 mV at the clock crossing) and 0.681 UI
wide, against 268.9 mV (195.0) and 0.604 UI in CI's run of commit a8dc595. The model's eye read
288.7 mV, 5.7 % from the lane's. Energy read 0.181 pJ/bit, 0.154 of it from vdd_tx. The run took
52.0 CPU minutes (41.2 for the deck, 9.09 CPU s a bit) on a machine shared by six such runs,
against 39.6 in CI.

The model's margin in the same run stayed at 0.1815 UI. Its eye at ck_o is 7.09 ps to the left of
the trained instant and 14.84 ps to the right, 21.9 ps in all against 16.4 ps before, so the
wider eye is lost to the trained instant sitting 3.9 ps off its centre.

The model's budget at ss_cold with both changes
(`python3 -m ambl.budgets --corner ss_cold`, run with one job) charges 23.62 ps (ck_e) and 23.12 ps
(ck_o) of intersymbol interference against 29.12 ps before, yet margin_ui stays at 0.1175. The
centring of the trained instant costs 10.75 ps at ck_e against 4.75 ps before, because the
delay code trained on the model (72) leaves ck_e well off the middle of the wider eye. The budget
at ss was not run again. Its margin is the model's figure from the lane run above (0.1815, as
before), and its table of terms was not printed.

### The transmit repairs together leave the margin to the trained instant
- Seen: with the turned final mux, boost_dly's balanced last stages and the resized predrv in one
  design, `make tx CORNER=ss` gives an edge spread at dq of 18.76 ps over PRBS7 and 17.86 ps over
  the lone-bit pattern, and a lone one 63.08 ps wide against a lone zero of 60.78 ps. Before the
  repairs the same bench read 24.55 ps, 24.56 ps, 53.58 ps and 60.47 ps, and the channel behind an
  ideal 50 ohm source reads 7.61 ps. At ss_cold the spread fell from 23.50 to 18.58 ps
  (`make tx CORNER=ss_cold`). `python3 benches/blocks/drv.py --corner ss --n-pu 53 --n-pd 53
  lone` reads 0.40 ps between a lone one and a lone zero at y, 1.68 ps at gp_mid and 1.52 ps at
  gn_mid (1.79 and 1.41 ps from `python3 benches/blocks/boost.py --corner ss`).
- Model's budget (`python3 -m ambl.budgets --corner C --jobs 1`, by hand, recorded in commit
  51dd67f). The last two rows carry every
  change of the model made with them (32 offset draws, the band's sigma / sqrt(2), the
  aggressors' worst phase):

  | design | ss: margin | ss: ISI e / o | ss: centring e / o | ss_cold: margin | ss_cold: ISI e / o | ss_cold: centring e / o |
  |---|---|---|---|---|---|---|
  | before the repairs, old model | 0.1815 UI | 27.1 / 27.6 ps | 2.3 / 1.3 ps | 0.1175 UI | 29.1 / 29.1 ps | 4.8 / 2.8 ps |
  | before the repairs, phase sweep and sigma / sqrt(2) on 16 draws | 0.1529 UI | as above | | 0.0903 UI | as above | |
  | the three repairs | 0.1280 UI | 19.7 / 21.3 ps | 10.3 / 11.5 ps | 0.1890 UI | 20.9 / 22.2 ps | 8.7 / 4.8 ps |
  | attempt: predrv NAND2 n 5 / 6, NOR2 p 9 / 9 | 0.1371 UI | 21.4 / 19.9 ps | 11.2 / 11.1 ps | 0.0541 UI | 23.7 / 23.5 ps | 15.7 / 8.9 ps |

- Cause: the repairs take 6 to 8 ps of intersymbol interference off both slow corners, but the
  margin is twice the smaller side around the trained instant, and training centres the window
  of delay codes where the whole word passes. That window is the overlap of both samplers' own
  windows with the aggressors at the lane's phase, so its centre lands 5 to 12 ps from the middle
  of either sampler's eye at the worst phase. The per-sampler checkers and the ck_o trim
  (two_checkers, cko_trim) are the mend, so timing_margin stays pending.
- Attempt at the middle gates: predrv's NAND2 stack at 5 fins on d and 6 on the enable, and the
  NOR2's pmos stack at 9 and 9, with the load on d unchanged at 25 fins, brings the middle gates
  to -0.92 ps (gp_mid) and -0.69 ps (gn_mid) and the spread at dq at ss to 17.36 ps. Training on
  it then placed ss_cold's strobe a UI later (delay code 72 against 37), at 15.7 ps from the eye's
  centre, and the margin there fell to 0.054 UI. A stack with 5 and 5 fins overshot to -1.90 ps
  at gp_mid, since one fin moves that gate's gap by about 3.5 ps. The resized predrv of the fix
  stays, and the middle gates' 1 ps stands open (r12_middle_gates).

## Driver linearity and lone bits

### The segment's impedance rises near the far rail
- Seen: at ss one segment's pull-up reads +34.0 % over its vdd/2 value with the pad at 0.2 vdd
  and the pull-down +40.8 % at 0.8 vdd (`python3 benches/blocks/drv.py --corner ss segsweep`,
  the same figures as the whole driver's `lin` run). At ss_cold they are +40.8 % and +45.2 %.
- Cause: the middle device sits between its resistor and the pad. For the pull-up, |vgs| is vdd
  less the resistor's drop and |vds| is vdd less the pad and the same drop, so the device stays in
  triode only while the pad is above its threshold. At 0.2 vdd (133 mV at ss) the pad is below
  it, and the device saturates at any resistor share. A wider device only pushes its |vgs| down
  into weak inversion, which costs a decade of width for each step of about 80 mV.
- Analysis: the segment sweep at ss over the resistor and the middle fins, each point set near
  the same vdd/2 impedance, gave the excess at 0.2 vdd (pull-up) and 0.8 vdd (pull-down) below
  (`python3 benches/blocks/drv.py --corner ss --seg R,P,N segsweep`, pad capacitance of one
  segment from `segcap`, the driver's estimated from the segments that make 50 ohm), by hand,
  recorded in commit b86ca73.

  | R (ohm) | Pmid / Nmid fins | pull-up at 0.2 vdd | pull-down at 0.8 vdd | driver pad, high (est.) |
  |---|---|---|---|---|
  | 1 | 8 / 5 | +33.6 % | +44.1 % | 39.5 fF |
  | 1400 | 21 / 14 (as built) | +34.0 % | +40.8 % | 136.7 fF |
  | 1600 | 26 / 17, outer 10 / 7 | +33.1 % | +39.7 % | 161.4 fF |
  | 2000 | 56 / 38 | +28.4 % | +34.6 % | 397.8 fF |
  | 2000 | 400 / 280 | +14.3 % | +20.7 % | 2634 fF |

  Halving the excess takes about twenty times the fins, far past the 170 fF that the return-loss
  row allows at wlf = 1. The kit's slvt devices in the same cell read +27.4 % and +32.9 %, but
  the specification builds the slice on low-threshold devices.
- Attempt 1: R 1600, middle 26/17 fins, outer 10/7 fins (the widest middle pair inside 170 fF
  at ss_cold), predrv scaled to the new gates. `python3 benches/blocks/drv.py --corner C units lin cpad`
  gave 55/54 segments and 8 codes left at the top at ss, +33.1 % and +39.7 % at ss,
  +40.8 % and +44.7 % at ss_cold, and 160.1 / 132.4 fF (ss) and 164.3 / 135.9 fF (ss_cold) at
  the pad, high / low, at wlf = 1. At wlf = 2 it read 181.8 and 186.3 fF, past P5's 170 fF. The
  lone bits at ss (`drv.py --corner ss --n-pu 55 --n-pd 54 lone`) came out narrower than on the
  built segment: a lone one 38.8 ps wide at the pad and 56.8 ps at dq, against 39.7 and 57.3 ps
  (`--n-pu 53 --n-pd 53 lone` on the built design). The model's margin at ss fell from 0.1815 to
  0.1559 UI, intersymbol interference from 27.1 / 27.6 to 28.6 / 28.1 ps
  (`python3 -m ambl.budgets --corner ss`). The likely cause: the 25 fF more at the pad slows every edge by
  about as much as one point of linearity speeds the launch from a rail.
- Outcome: the segment stays at R 1400 and 21/14 fins, with P5's 170 fF at wlf = 2 kept. R10
  stays unmet after the sweep and this one attempt (r10_segment_linearity).

### predrv narrowed a lone one at the middle gates
- Seen: at ss, with the driver at 53/53 segments, boost 3 at setting 1 and the pad on the
  channel, a lone one at y was 75.4 ps wide and a lone zero 80.7 ps (-5.3 ps), and at the middle
  gates -8.7 ps (gp_mid) and -8.1 ps (gn_mid), so predrv added 3.4 and 2.8 ps of its own
  (`python3 benches/blocks/drv.py --corner ss --n-pu 53 --n-pd 53 lone`, on the collapsed
  parent). At dq the two bits were 57.3 and 66.1 ps wide.
- Cause: both gates drive their middle device's gate faster one way than the other. A lone one
  reaches gp_mid and gn_mid as a low pulse, and its width is the input's plus the rise delay less
  the fall delay, so a gate that rises 1.5 ps early takes 3 ps off every lone one.
- Attempt 1: NAND2 pmos 5 / nmos 7 fins, NOR2 nmos 7 / pmos 7 (outer gates alike). y read
  -4.1 ps (its load had changed), gp_mid -2.2 and gn_mid -2.5 ps, and dq -1.1 ps. predrv then
  cancelled part of boost_dly's own error (+1.9 and +1.6 ps of its own), which would turn into an
  error of the other sign once boost_dly is balanced.
- Fix: NAND2 pmos 5 / nmos 6, NOR2 nmos 6 / pmos 8, the outer gates alike, with the load on d
  and db unchanged at 25 fins. y reads -4.7 ps, gp_mid -5.2 ps and gn_mid -4.9 ps, so predrv
  adds -0.5 and -0.3 ps. What is left at the middle gates is y's own gap, which belongs to
  boost_dly's last stages. With boost_dly as it stands the middle gates are 5 ps apart, not
  within 1 ps.
- Model's budget: `python3 -m ambl.budgets --corner C` with boost 3 at setting 1 (block runs one
  at a time), before and after, by hand, recorded in commit 6e8d9e7, gave the figures below. The two predrv sizings move intersymbol interference by about
  1 to 2 ps, but training then places the strobe differently (delay code 83 against 50 at ss),
  and the centring of the trained instant decides the margin.

  | design | ss: margin | ss: ISI e / o | ss: centring e / o | ss_cold: margin | ss_cold: ISI e / o |
  |---|---|---|---|---|---|
  | before | 0.1815 UI | 27.1 / 27.6 ps | 2.3 / 1.3 ps | 0.1175 UI | 29.1 / 29.1 ps |
  | attempt 1 (NAND2 5/7, NOR2 7/7) | 0.2071 UI | 25.6 / 25.1 ps | 0.3 / 2.3 ps | 0.1175 UI | 27.1 / 26.6 ps |
  | fix (NAND2 5/6, NOR2 6/8) | 0.1047 UI | 26.6 / 26.1 ps | 6.8 / 9.3 ps | 0.1175 UI | 28.1 / 28.1 ps |

  Attempt 1 balances the bits at dq with boost_dly as it stands, and it is the better design
  until boost_dly's last stages are balanced. Once they are, the fix is the one that keeps dq
  balanced, and attempt 1 would leave about 2 ps of the other sign at the middle gates.
- Lane at ss on the fix (`python3 benches/lane.py --corner ss --jobs 1 --workdir DIR`): 0 errors in 272 bits, an eye of 245.5 mV at the sampling instant
  (170.3 mV at the clock crossing) and 0.604 UI, the model's eye within 5.5 %, and 0.179 pJ/bit
  at ss. The eye is lower than the 268.9 mV before because the trained instant sits 9.3 ps
  before the eye's centre, as in the model's budget. The run took 52 CPU minutes on a loaded
  machine (3121 CPU s, 8.97 CPU s a bit in the deck).

### The boost stays at 3 segments on the resized predrv
- Seen: with the resized predrv, `python3 -m ambl.budgets --corner ss --boost 4` and `--boost 2`
  both gave 0.1047 UI, the same as boost 3, with the same intersymbol interference (26.6 / 26.1 ps) and the trained
  instant again 6.3 / 9.3 ps from the centre. Boost 6 and 12 had lost margin against 3 before
  (timing_margin is missed at ss and ss_cold).
- Cause: more boost speeds every edge alike and does not mend the gap between a lone one and a
  lone zero, which is what moves the trained instant.
- Outcome: BOOST_SEGMENTS stays 3 at delay setting 1 (ambl/sims.py). At ss_cold it gives
  0.1175 UI (`--corner ss_cold`).

## Receiver trims, first build (recorded, not applied)

The receiver's own trims (the two checkers, ck_o's trim in strb_buf, an offset trim on each data
sampler, and the model's two trainings) were built once on a branch. That work stands in the
history as the second parent of the merge commit "Receiver trims, first build, recorded without
applying it". The tree on main does not hold it, because its model bench did not finish at ss
and ss_cold and its CI would have run past the 120 minutes a landing allows. The figures below
come from the runs named, made on that branch.

### What was built
- Logic: one PRBS7 checker a sampler (ck_e's on the odd word bits, ck_o's on the even), the ck_o
  trim set from the edges of ck_e's delay window, the offset trims set at the edges of the vref
  window, both samplers at once, and the errors CKO_RANGE and OFS_RANGE. `signoff sim
  signoff/ambl.toml logic --corner tt` passed 34 of 34 cases, and the mission time-out patch
  failed one of them. train_us read 24.4 us with no skew or offset (22.8 us before) and 28.5 us
  with ck_o 16.7 ps late and offsets of +12 and -9 mV on the bench's link.
- ck_o trim: four 6:4 trim inverters on each side of strb_buf, with six binary switched loads of
  0.3 fF units on ck_o's side and the same loads tied at code 32 on ck_e's. `signoff sim
  signoff/ambl.toml dly --corner C`, by hand on that build, recorded in commit a080514, gave the
  figures below.

  | corner | worst skew before | worst skew left | largest step | reach early / late | CPU min |
  |---|---|---|---|---|---|
  | tt | 4.77 ps | 0.18 ps | 0.97 ps | 16.8 / 17.3 ps | 19.7 |
  | ss | 15.25 ps | 7.16 ps | 1.05 ps | 25.7 / 8.1 ps | 18.7 |
  | ss_cold | 8.37 ps | 0.42 ps | 1.02 ps | 25.9 / 21.6 ps | 19.4 |
  | ff | 3.23 ps | 0.20 ps | 0.50 ps | 10.3 / 10.6 ps | 20.3 |
  | ff_hot | 3.98 ps | 0.14 ps | 0.52 ps | 11.0 / 11.4 ps | 19.7 |

- Sampler offset trim: sign and magnitude, current branches of 2 to 16 fins from an integrating
  node to the tail for bits 1 to 4 and a 2-fin varactor for bit 0. At tt it spans -68.37 to
  +64.90 mV with a mean step of 2.12 mV, and trimmed at the table's codes the 30 seeds read
  2.24 mV sigma, largest 8.12 mV, against 16.41 mV untrimmed (`python3
  benches/blocks/sampler.py --corner tt`).
- Model: the trim tables in the link, a first training without mismatch for the lane and a
  second one for the margin with the skew of dly seed 2102 of either sign and a drawn offset
  pair, and a training that stops on a window error printed as a result with its name.

### What failed
- ck_o trim, attempt 1. The late reach at ss under seed 2102 is 8.1 ps against 15.25 ps of skew,
  so 7.16 ps is left. ck_o arrives early there, so the strobe's high phase at strb_buf is about
  64 ps, and above code 47 the loads squeeze that phase in the trim nodes until ck_o stops at
  code 62. strb_buf's delay also grew from 29 to 83 ps at tt and from 41 to 124 ps at ss. A trim
  that slows only ck_o's rising edge, placed at ck_o's own output stage, is the next attempt.
- Sampler offset trim, attempt 1. Switched capacitance on the integrating nodes reached only
  about 30 to 36 mV of either sign, because the off devices load both nodes.
- Sampler offset trim, attempt 2 (the current branches above). Its largest step is 5.96 mV
  against 3 mV, and 7 of 63 steps go back by up to 1.53 mV. The aperture grew from 9.75 to
  14.25 ps at tt, resolve from 28.94 to 36.75 ps at tt, and the input capacitance from 1.05 to
  2.56 fF. The cell also simulates slowly: the 32 offset draws of the model's block runs took
  420 CPU s at ss against about 80 before, and the sampler bench took 40.7 CPU minutes at tt
  against its 20-minute limit. ambl.samplerfig's trim table found no decision at ss_cold.
- Model. The ck_o table under seed 2102 could not be read at ss, because ck_o stops at code 63,
  and the offset table stopped at ss_cold, so no margin with the trims was measured at either
  corner. One model run took 25 to 30 CPU minutes against about 10.
- CI. The sign-off run reruns the model bench at every corner for the model's fault, two corners
  at a time, after every row. At 25 CPU minutes a run, the fault's five runs alone take about 60
  minutes. Summed from the run times above (no CI run was made), the whole CI comes to about 140
  minutes against the 120 that a landing allows.

### Next steps
The model's block runs must become cheaper before the trims can land, since the model bench runs
ten times in the rows and five more times in the fault. Then ck_o's trim moves to the rising edge
at its output stage, and the offset trim gets a bit 0 branch of its own and weights set from a
code-by-code run. A sampler cell that costs no more to simulate than the present one is required.

## ck_o trim, attempt 2

The second build moves ck_o's trim to the rising edge at the output stage (doc/notes/strobe.md,
"The ck_o trim"). Each side of strb_buf has two predrivers, one for each device of the output
stage. The gate of the output pmos comes from a trimmed node (o2p) with pmos node-side switched
loads, and two restoring inverters follow it. The attempts below failed on the way. Every figure
is from `python3 sizing/cko_trim_sweep.py` (strb_buf with its whole load behind two inverters, no
mismatch), from ambl.strobe.cko_trim_table, or from the dly bench as named.

### A shared predriver with pmos switches never reached vdd
- Seen: the sweep at tt, code 63, with the loads on the one predriver node (8:4 fins, 0.2 fF
  units): the node rose only to 0.45 V and ck_e's predriver to 0.57 V.
- Cause: a pmos switch passes the rising edge too once the node is above its threshold, and the
  4-fin pull-up could not charge the loads within a half period.
- Fix: two predrivers, the trimmed one with a pull-up of about five times its pull-down.

### vss-end switches on the output pmos's gate cost delay and late reach
- Seen: with 12:6 fins and 0.3 fF units the sweep gave -13.16 / +10.47 ps at ss and ck_e
  80.4 ps from strb_buf's input; 0.45 fF gave -18.97 / +15.43 ps and a 39.7 ps high phase of ck_o
  at code 63.
- Cause: an off load leaves its capacitor in series with the private net on the node, about
  half the on load, so the node is slow at code 0 and the top codes run out of the half period.
- Fix: pmos switches on the node side, which leave only a drain when off.

### The trimmed gate did not return to vdd within a short high phase
- Seen: ambl.strobe.cko_trim_table at ss, seed 2102, with a 16:6 predriver and 0.1 fF units:
  -19.53, -10.11, 0, +2.18 and +9.74 ps at codes 0, 16, 32, 48 and 63.
- Cause: the strobe's high phase at strb_buf is about 64 ps under that seed, and the pull-up could
  not recharge the loads within it, so each fall started lower.
- Fix: 24 fins of pull-up against 5 of pull-down gave -22.86 / +19.34 ps in the same run.

### ck_o stopped at code 63 with the output pmos on the trimmed node
- Seen: the dly bench's delays run at ss, seed 2101 (`python3 benches/blocks/dly.py --corner ss`):
  at code 63 ck_o rose only to 0.39 V before the trimmed gate was pulled back up.
- Cause: the trimmed node had to swing the output pmos's gate far enough for ck_o to rise within
  o1's phase, and at code 63 its slow edge ran out of it.
- Fix: two restoring inverters (3:2 and 6:4) between the trimmed node and the output pmos, so the
  node need only cross their trip level, and 28:6 fins with 0.035 fF units (sweep at ss: -19.29 /
  +19.88 ps, ck_o high 54.7 ps at code 63).

### The late reach at ss under seed 2102 stayed short of the skew
- Seen: with 28:6 fins the dly bench at ss (`python3 benches/blocks/dly.py --corner ss`) read
  -17.24 ps of skew at seed 2102 against 16.46 ps of late reach, so the best code was 63 and left
  0.78 ps. ck_o ran at every code and seed of the four corners run (tt, ss, ss_cold, ff).
- Cause: the strobe's high phase under that seed is short, so the trimmed node starts each fall
  from below vdd at the top codes, and strb_buf's own draws add to the path's skew (the first
  build read -15.25 ps there).
- Fix, attempt 1: 44 fins of pull-up and 0.05 fF units gave +20.05 ps in ambl.strobe.cko_trim_table
  under seed 2102, but the bench's scan at ss stopped ck_o at code 63 under seed 2101, where the
  trimmed node reached only 0.25 V before o1 turned. A restoring inverter of 4:1 with 0.06 fF units,
  for a trip level above that tail, gave +18.88 ps and stopped ck_o in the sweep with a 70 ps low
  phase, as the 28:6 cell did there.
- Fix, attempt 2: 40 fins of pull-up with the 0.035 fF units of the 28:6 cell (+18.63 ps in
  ambl.strobe.cko_trim_table under seed 2102), the cell as it stands.

### The bench read a code early and lost an edge
- Seen: the first bench runs read code 32 0.36 ps earlier than code 31 at tt (seed 2101), and at
  ss stopped with "the trim scan lost a ck_e edge".
- Cause: most likely the trim bit's one-fin inverter, which drives bit 5's 32 switch fins, had not
  finished when the read edge passed 20 ps after the bit's ramp. The unloaded output stage crossed
  vdd/2 about 2 ps before its slow gate did, so the walk found no output edge after the gate's.
- Fix: the inverters take about a fin for eight switch fins, the reading waits 30 ps after a
  switch, and an output is sought from the node before its gate.

### Figures
`python3 benches/blocks/dly.py --corner C` gave the figures below over the four seeds of each
corner (doc/notes/strobe.md, "The ck_o trim", section 5), by hand, four runs at a time on a shared
machine, recorded in commit d862b59.

| corner | worst skew before | worst skew left | largest step | reach early / late | CPU min |
|---|---|---|---|---|---|
| tt | 6.01 ps | 0.11 ps | 0.89 ps | 13.31 / 12.46 ps | 22.7 |
| ss | 18.00 ps | 0.15 ps | 1.65 ps | 19.98 / 19.31 ps | 21.2 |
| ss_cold | 8.85 ps | 0.20 ps | 1.31 ps | 17.99 / 17.12 ps | 22.4 |
| ff | 4.42 ps | 0.11 ps | 0.58 ps | 9.71 / 8.99 ps | 22.8 |
| ff_hot | 3.71 ps | 0.13 ps | 0.53 ps | 10.08 / 9.48 ps | 22.7 |

ck_o ran at every code, corner and seed, every skew was left within one step, and ck_o's high
phase with the whole load was at least 62.3 ps. Three aims are missed. At ss the late reach
exceeds the worst skew (seed 2102) by 1.31 ps, not 2 ps. strb_buf takes about 64 / 67 ps at tt
and 89 ps at ss from the spine tap, against 29 / 30 and 41 ps before the trim. The bench takes 21
to 23 CPU minutes a corner on a shared machine, against about 18, and one call of
ambl.strobe.cko_trim_table took 109 CPU s at ss, against about 90. The harsher source of the
sizing sweep stops ck_o at code 63 at ss, which the whole path did not. ck_o also leaves strb_buf
about 4 ps after ck_e at tt without mismatch, which the trim takes up.

## Receiver trims, second build

The second build takes back the first build's two checkers, ck_o's trim and the model's two
trainings, with ck_o's trim rebuilt at its output stage (above, "ck_o trim, attempt 2"), the
training's delay window centred at the middle half of the eye's height, and the sampler's offset
trim left out. The sampler keeps its cell, so the offset is still left to the shared vref and the
band takes 3 sigma / sqrt(2) of it. The build was made on branch trims2 and lands from its
commit 6cf4472 with the changes of "Landing" below.

### What was built
- Logic: one PRBS7 checker a sampler; the coarse delay sweep on ck_e's checker; a height sweep at
  the coarse centre on both checkers, whose window gives the level c and the guard G, a quarter
  of its width; the guarded delay window, searched inward from each end of the coarse one, where
  ck_e's bits pass at c + G and at c - G; ck_o's trim searched at that window's two edges and set
  midway; the final vref sweep on both checkers. Errors CKO_RANGE and GUARD_WINDOW. The logic
  bench passed 36 of 36 cases (`python3 benches/logic.py`), and the mission time-out patch failed
  one of them (doc/notes/logic.md).
- Model: ck_o's trim table from ambl.strobe.cko_trim_table at every corner; the first training as
  the lane runs it (no mismatch) gives the lane's codes and the printed margin. The second
  training (dly seed 2102's skew from the block runs' own strobe run under that seed's draws, of
  either sign, and the corner's largest and smallest offset draw on ck_e's and ck_o's samplers) is
  built and runs on request (`python3 benches/lane.py --corner C --stop-before-deck
  --second-training`, or `python3 -m ambl.budgets --corner C --second-training`). A training that
  stops on a window or range error prints the margin at its codes with the error's name and exits
  0.

### Budget at ss and ss_cold
The first training's figures below come from `python3 benches/lane.py --corner C
--stop-before-deck --second-training --jobs 2` on commit 93f8c36 (strb_buf of 3ab731e), the
second training's from the same runs. The figures before the build (CI of commit d90638a) are
beside them. The landed tree gave the same first training at both corners (below, "Landing").

| corner | margin_ui before | first training | delay code, trim | train_us | second training, late / early |
|---|---|---|---|---|---|
| ss | 0.128 | 0.241 | 32, 27 | 36.09 | CKO_RANGE, -0.127 / CKO_RANGE, 0.027 |
| ss_cold | 0.189 | 0.187 | 18, 26 | 34.23 | CKO_RANGE, -0.169 / 0.265 |

### timing_margin, attempt 7: the receiver's trims with the eye centred at half height
- Seen: at ss the trained instant sat 4 to 5 ps early of each sampler's inner centre on CI's
  saved model of d90638a (margin 0.128 UI at delay code 17, 0.246 at code 19). The eye at one
  vref level is wide on its slow side and closes fast there as the level moves, so the window's
  middle at one level is early of the middle at the decision band.
- Fix tried: the guarded delay window (above) and ck_o's trim. At ss the margin rose from 0.128
  to 0.241 UI. At ss_cold it stayed at 0.187 UI, since the trim lands on ck_o's own guarded
  centre, 3 to 4 ps from where the worst aggressor phase leaves it the most room.
- What is left: the band at ss is 40.7 mV, of which 27.7 mV is 3 sigma / sqrt(2) of the
  samplers' offset. The ceiling with the delay code and ck_o's trim both free is 0.246 UI at ss
  and 0.238 UI at ss_cold (a scan of delay codes and even trim codes on CI's saved model of
  d90638a, with the strb_buf before the trim, and a 0.6 ps trim), so no training rule reaches
  0.25 with that band. The sampler offset trim, which takes the band's offset term to about one
  trim step, is the mend.

### The second training stops on the trim's range
- Seen: with dly seed 2102's skew (16.53 ps at ss, 11.33 ps at ss_cold from the model's own
  strobe runs) and the largest and smallest of the 32 offset draws (about +-24 mV), the second
  training ended on CKO_RANGE for both signs at ss and for the late sign at ss_cold.
- Cause: the trim is found at the guarded window's edges, so each search must reach the skew plus
  half the difference between the two samplers' guarded windows. Offsets of opposite sign at a
  shared vref narrow one sampler's window, and the search ran past the trim's 19 ps.
- Fix: none in this build. The printed margin comes from the first training, and the second runs
  only on request, until the offset trim takes the drawn offsets out of the windows.

### The cell checker read no wire load on the trim's nets
- Seen: pytest on branch commit 93f8c36 failed three tests of strb_buf. tests/test_cells.py read
  no wire load on the twelve nets between the trim's switches and its capacitors.
- Cause: each bit's wire stood as one capacitor of 2^k x 0.15 fF, and the checker reads the value
  0.15f*cfac*wlf alone.
- Fix: each is split into the net's wire load and the route of the bit's other units, the same
  capacitance (branch commit 6cf4472). Two tests of tests/test_strobe.py were set to the new
  cell's delay and device names (branch commit 721f09b). `python3 -m pytest -n 4` then passed
  whole on 6cf4472 (525 tests).

### The patched model bench stops in the trim table
- Seen: with the fault patch strb_buf_ck_o_stage (ck_o's output pull-up at 2 fins instead of 20)
  on a copy of the landed tree, `python3 benches/lane.py --corner tt --stop-before-deck` stopped
  with "trim code 48: no crossing within half a period" and exit 1. In CI's run of commit 3dc577b
  the patched model bench stopped the same way at tt, and at ss and ss_cold on strb_buf's output
  at code 32, while at ff and ff_hot it ran through and printed a margin of -1.0 UI.
- Cause: at the three slower corners ck_o rises so slowly that the table's read finds no edge,
  so the model is never built and training never runs.
- Fix: none yet. At ff and ff_hot the slip is a failed margin, so the fault can be caught there
  once timing_margin passes at every corner. It stays pending while its row is missed at ss and
  ss_cold.

### strb_buf's trim stops the strobe at doubled wire loads
- Seen: in CI's run of commit 3dc577b the model bench at wlf = 2 stopped at ss ("strb_buf output
  of input edge 3: no crossing within half a period") and at ss_cold ("trim code 63: no crossing
  within half a period"), both in ck_o's trim table, so timing_margin_wl2 has no figure there.
  Before the trim it read 0.065 and 0.017 UI (CI, commit 51dd67f).
- Cause: a trim unit is 0.035 fF of its own and one wire load of 0.15 fF x wlf, and the route
  of the bit's other units counts a wire load a unit as well. The load on each trimmed node is
  about four fifths wire, so doubling the wire loads nearly doubles it. ck_e's side, tied at code
  32, carries the same loads, and at ss the trimmed gates can no longer swing within the strobe's
  high phase.
- Fix: none in this landing. The mend at doubled wire loads must give each bit one route rather
  than one a unit, so that the trim's own capacitance dominates and its reach moves little with
  wlf, and must check ck_o at every code at wlf = 2.

### Landing
- The model reads ck_o's trim table at a 2 ps largest step instead of 1 ps
  (ambl.sims.CKO_TMAX_PS). At ss without draws the table moved by at most 0.008 ps and the skew
  by 0.04 ps, and the call took 69.9 CPU s against 101.5 (ambl.strobe.cko_trim_table, by hand on
  a shared machine). The dly bench keeps 1 ps for its loaded run, since there seed 2102's own
  skew moved by 0.15 ps at 2 ps.
- rtl/ambl_pkg.sv's phase word is the first half of the whole word's function, so the PRBS7 loop
  stands once. The logic bench passed 36 of 36 cases after it (435.5 CPU s with every core busy,
  so its time-out in signoff/ambl.toml goes from 10 to 20 minutes).
- The figures below come from the landed tree or the branch's commit 6cf4472 (the same circuits
  and logic, the trim table at 1 ps), each by hand on a shared machine.

| corner | run | margin_ui | delay code, trim | train_us | lane |
|---|---|---|---|---|---|
| tt | lane, 6cf4472 | 0.370 | 94, 24 | 35.50 | 272 bits, 0 errors, eye 393.3 mV and 0.764 UI, 0.201 pJ/bit, model 3.2 % off, 62.8 CPU min |
| ss | lane, 6cf4472 | 0.241 | 32, 27 | 36.09 | 272 bits, 0 errors, eye 291.3 mV and 0.645 UI, 0.188 pJ/bit, model 5.6 % off, 57.4 CPU min |
| ss_cold | model, 6cf4472 | 0.187 | 18, 26 | 34.23 | not run by hand |
| ff | model, landed | 0.466 | 29, 15 | 38.12 | not run by hand |
| ff_hot | model, landed | 0.473 | 82, 21 | 37.87 | not run by hand |

`python3 benches/lane.py --corner C` gave the lane rows and `--stop-before-deck` the model rows.
At ff and ff_hot training takes 38 us of its 40, because the wide eyes make every sweep long.
CI's run of commit 3dc577b (`bash .ci/run` on a clean clone, 108.4 minutes, exit 0, SIGNOFF
OPEN) gave the same codes, margins and training times at every corner and the same lanes at tt
and ss, and met the same 18 of 22 rows as before the build. Its pytest passed 525 tests. The run
took 15 minutes more than that of commit d90638a (doc/ci-budget.md), over the 100 aimed at.

## Sampler offset trim, attempt 3 (recorded, not applied)

The third attempt stands on branch ofs3 (head 638042c) and is not in this tree. Each side of the
StrongARM holds five binary pull-up branches onto its integrating node (a pmos of 2^k fins from
vdd in series with unit/2^k, 150 kohm on xp and 110 kohm on xn) and the upper half one base
unit. The eleven ports are active low and static, and code 32 leaves every branch off. The
figures below come from `python3 benches/blocks/sampler.py` at the corner named, by hand on that
branch (its commits 21c4ef4 and 638042c), beside the cell of this tree, recorded in commit
6b6fa4e.

| figure | cell of this tree | attempt 3 |
|---|---|---|
| range about code 32, tt | none | +57.2 mV (code 1) and -27.7 mV (code 48) |
| largest and smallest step read, tt | none | 6.99 and 1.20 mV |
| offset over 30 seeds, sigma and largest, tt | 16.47 and 40.07 mV | 0.71 and 2.08 mV left after trimming |
| resolve at code 32, tt, ss and ss_cold | 28.94, 36.95, 38.52 ps | 38.83, 47.06, 53.17 ps |
| resolve at code 0, ss and ss_cold | none | 67.11 and 74.07 ps |
| aperture, tt (`python3 -m ambl.samplerfig --corner tt --draws 2`) | 9.75 ps | 16.25 ps |
| sampler bench CPU, tt and ss | 11.4 and 2.9 min | about 33 and 5.0 min |

- Seen: the lower half ends near -28 mV, and above code 50 the trip after a 1 lies below -170 mV
  at tt, so the sampler holds its last decision. At code 63 no trip was found at ss or ss_cold.
  The steps at the carry into bit 4 are 7 mV, code 32 reads +5 mV, resolve at code 0 exceeds
  60 ps at ss and ss_cold, and the bench takes about 33 CPU minutes at tt against its 20.
- Cause: inn stays at vref, so a current added to one integrating node moves the trip by about
  k ln(1 + dI/I). A constant current into xn at tt gave -2.6, -11.2 and -54.8 mV for 2, 8 and
  32 uA and no trip within 170 mV for 64 uA, which puts k near 91 mV and I near 70 uA. Equal
  current steps therefore cannot give equal voltage steps, and no binary current trim reaches
  +-66 mV with steps of 3 mV. Each branch also brings a node that xn or xp sees through its
  resistor in one switch state and not in the other. That capacitance does not scale with the
  bit's weight, so the first unit and the carries step by about 7 mV, and the same nodes slow the
  cell by about 10 ps.
- Fix, for a fourth attempt: a trim that acts on the pair as a threshold shift does, so the trip
  moves linearly in the code. Two candidates are steering a binary share of each input device's
  drain current between xn and xp, and an auxiliary pair on the main pair's source with static
  gate levels about vref. Every switched element must load its node equally in both states, with
  sign and magnitude and a unit of its own on each side.

With this attempt the offset trim has three recorded attempts (the two of "Receiver trims, first
build" and this one), and it stays pending until the rest of the specification is built. Without
it the band keeps 3 sigma / sqrt(2) of the offset, and timing_margin at ss and ss_cold stays
below the ceiling of 0.246 and 0.238 UI found in attempt 7.

### The logic's offset trims (recorded, not applied)
The logic for the trims was built on branch trims2-ofs (head 5fc7ea0) against a linear stand-in
table of 2.1 mV a code, and is not in this tree, since no cell gives it a table. After the final
vref sweep both trims are searched at once, each on its own checker: at the vref window's first
passing code f, and at the mirror code 2v - f about its centre v rather than at its last passing
code, which left each trip half a vref step off (32 against an ideal 33.30 on a window of 19 to 46
in a Python model of the search). Each trim goes midway between its two edges, and a search past
code 0 or 63 ends on OFS_RANGE (16). `python3 benches/logic.py` on that branch passed 40 of 40
cases, the longest training 39.29 us against 34.47 us before. On the model's narrow eye with
offsets of +20 and -20 mV training took 41.68 to 42.83 us (`python3 -m pytest
tests/test_train_twice.py tests/test_offsets.py` on that branch), past the 40 us of train_time,
and the wide eyes at ff and ff_hot already take 38 us without the trims, so the sweeps must
become shorter before the trims can land.

## The timing margin as it stands

The model's margin now counts what the receiver leaves as built: ck_o's skew after its trim, the
offset sigma from 64 draws at the lane's corner, random jitter and noise as one term at each edge,
and a training at the aggressors' worst phase, where the margin is read. The figures below come
from the model bench by hand on commit f0c5539 (today's strb_buf, wlf = 1), against `python3 -m
ambl.budgets --corner C --jobs 1` by hand on commit 273ca5f, which reproduced CI's 0.2412 and
0.1869 UI of commit 9525d41.

### What was built
- Skew row (R27): ck_o moves by one step of the worst dly seed's trim table (ambl.sims
  .WORST_DLY_SEED, read, not copied), made by the model bench's own strobe run under that seed's
  draws, at the code that seed's part trains to, early and late; the sign that leaves ck_o less
  room counts. The model bench now always makes that strobe run.
- Offset sigma (R29, S5): 64 draws (seeds 3101 to 3104) behind the lane's source at the bench's
  corner, printed as offset_sigma_mv with offset_draws. The sampler bench's 30 seeds at tt are
  checked against the model's 64 at tt by an F test (below).
- Random term (R30): the band holds the offset, half the hysteresis and half a vref step; jitter
  and noise are one sigma at each edge, sqrt(1 ps^2 + (1 mV / k)^2) with k the eye's slope there,
  taken once at Q = 7.034.
- Trainings (R35): the first at the lane's phase gives the lane its codes; a second at the worst
  phase of the sweep at those codes gives margin_ui, read at that phase. Both print their codes,
  centring, error and margin; train_us is the longer of the two. The second training of Q3
  (`--second-training`) runs at the same phase, and the worse margin counts when it runs.
- Reach (R28, S3): the worst seed's reach against its skew plus half the difference of the two
  samplers' windows at the extreme offset pair, printed as cko_reach_*. The fraction of parts past
  the reach is the dly bench's, named in the output.
- Tests (R31): hand-solved cases with ck_o alone skewed, with the step at its worse sign, with a
  known offset pair and hysteresis, with the offset sigma and hysteresis in the band, and with
  noise on a shallow edge; both trainings' codes, centring and margins asserted.
- Run folders: the lane's script and ambl.budgets make a new folder under the system's temporary
  folder unless given one, and the lane's script prints it.
- Cost: the model bench's run rose from 11.6 to 16.0 CPU minutes at ss and from 12.7 to 18.7 at
  ss_cold (the runs named below, on a machine shared with other runs at a load of 5 to 7). About
  70 CPU s of it is the worst seed's strobe run (the landing's figure for the trim table at ss),
  about 120 CPU s the 32 draws more (237 CPU s for 64 at tt) and the rest the second training.
  The lane bench keeps one training and no worst-seed run, so it gains only the 32 draws.

### Figures before and after
The table below gives margin_ui before and after, with the margin of the first training at the
worst phase and at the lane's phase, from the runs named above.

| corner | before | after | first training at the worst phase | first training at the lane's phase | worst phase, ps | CPU s before / after |
|---|---|---|---|---|---|---|
| tt | not run | 0.3913 | 0.3928 | 0.4200 | 31.74 | not run / 1011 |
| ss | 0.2412 | 0.2525 | 0.2662 | 0.2916 | 68.36 | 697 / 958 |
| ss_cold | 0.1869 | 0.2865 | 0.2277 | 0.2913 | 58.59 | 763 / 1120 |
| ff | not run | 0.4984 | 0.4755 | 0.5215 | 9.77 | not run / 1146 |
| ff_hot | not run | 0.5191 | 0.4827 | 0.5114 | 68.36 | not run / 946 |

Each change was taken in turn on the saved models of the runs after (ambl.budgets.tables at the
same codes and phase, the terms switched back by hand in a script), as the next table shows.

| step | ss | ss_cold |
|---|---|---|
| before (commit 273ca5f) | 0.2412 | 0.1869 |
| the 64 draws' sampler figures, counted as before, first training | 0.2446 | 0.2142 |
| jitter and noise as one term at each edge | 0.2721 | 0.2419 |
| ck_o's skew row | 0.2663 | 0.2277 |
| training at the worst phase | 0.2525 | 0.2865 |

At ss the training at the worst phase lands a UI later (delay code 67 and shift 3 against 32 and
4) and leaves ck_o's left side the smaller, where the skew row costs its whole step (1.29 ps).
At ss_cold the first training left ck_e 7 ps off centre at the worst phase, and the training there
centres both samplers within 1.2 ps. The 64 draws' hysteresis at ss_cold (5.03 mV against 5.14)
moved the calibration from 51 / 50 to 52 / 51, which changed the eye and the first training's
codes. The step of the worst seed's table is 0.65 ps at ss and 0.56 ps at ss_cold on today's
strb_buf, so the skew row is smaller than the 1.65 ps step that the review took.

On commit f5eb24e, where the lane bench's path and the tests changed and the model bench's did
not, the model bench at ss gave the same codes and 0.2525 UI (930 CPU s), and `python3 -m
ambl.budgets --corner ss_cold --jobs 1` gave the same budget table and 0.2865 UI (1027 CPU s).

train_us, the longer of the two trainings, read 36.84, 36.09, 35.55, 38.12 and 37.87 us at tt,
ss, ss_cold, ff and ff_hot (limit 40). timing_margin is met at every corner by these runs, so
its pending row is removed. The lane bench, and with it model_agreement, was not run on this
commit; its codes at ss_cold move with the calibration (below).

### The model's offset draws and the sampler bench disagree at tt
- Seen: the 64 draws at tt read 12.61 mV (`python3 -m ambl.samplerfig --corner tt`, by hand on
  commit f0c5539, 263 CPU s) against 16.47 mV over the sampler bench's 30 seeds. The ratio of
  the variances is F = 1.71, over the 1.65 at which the larger is significant at 5 % with 29 and
  63 degrees of freedom.
- Cause: not found. The draws take vref_dac as its nominal output and the bench draws its
  devices as well, and a chance difference is not ruled out at this level.
- Fix: none. The margin takes the model's own draws at its corner, as planned, and the test that
  the two agree (tests/test_samplerfig.py) stands as a listed miss. With the offset term scaled by
  16.47 / 12.61 the margin would read 0.2150 UI at ss and 0.2530 UI at ss_cold.

### The margin's tests could not see ck_o
- Seen: swapping the even and odd bits in sampling_points, or reading ck_e alone in margin_ui,
  left every test of the model passing (the review's R31).
- Fix: the hand-solved cases of tests/test_model.py and tests/test_trims.py above. Each mutation
  below was applied to ambl/model.py on a copy of the tree, and `python3 -m pytest
  tests/test_model.py tests/test_trims.py` failed on every one.

| mutation on the copy | tests failed of 49 |
|---|---|
| even and odd bits swapped in sampling_points | 4 |
| margin_ui reads ck_e alone | 5 |
| ck_o's drawn skew doubled | 5 |
| the skew step doubled at the early sign | 1 |
| the late step taken early | 1 |
| the hysteresis counted whole, not half | 3 |
| the offset term doubled | 2 |
| a drawn offset doubled | 3 |
| the vref step counted whole | 3 |
| the noise doubled | 7 |
| the random jitter doubled | 9 |

### The second training at the worst phase
`python3 benches/lane.py --corner ss --stop-before-deck --second-training --jobs 1`, by hand on
commit f0c5539 (1083 CPU s), trained with seed 2102's skew less the nominal part's (16.66 ps) of
each sign and the extreme pair of the 64 draws (+32.12 mV on ck_e's sampler, -24.77 mV on
ck_o's), at the worst phase of 68.36 ps. The early sign trained to delay code 33 and trim code 50
with 0.2621 UI. The late sign stopped on CKO_RANGE and reads -1.0 UI at the codes where it
stopped. That sign is the seed's skew mirrored: it needs the skew, the nominal part's own trim of
about 3.6 ps early (code 27) and half the windows' difference, past the table's 19.99 ps at
code 0. The seed's own sign needs 16.69 ps of a 19.89 ps reach (cko_reach_*). The second
training stays on request (pending row model_second_training).

## ck_o trim, attempt 3, and the receive chain on the strobe path (recorded, not applied)
Both were built on branches and are not in this tree, because neither had run at every corner
when this tree's CI run was started. Their figures are from runs by hand on a shared machine
(load 5 to 8). Both branches were lost with the session that made them: neither they nor the
commits named below are in the repository, so both are to be rebuilt from this record.

### strb_buf with a trim stage of its own (branch rx-strb, commit d7a7e10)
- Built: each clock has its own trim stage of 14 inverters (6:4 fins), every output a trimmed
  node carrying 0.42 fF units switched by a one-fin nmos at the vss end, bit k as 2^k units spread
  over rising and falling nodes alike. A 6:4 and a 9:6 inverter then drive the 20:16 output stage
  from one gate. ck_e passes the same stage with its switches tied at code 32. The cell holds 158
  transistors against 52, its input 1.34 fF against 1.16 at tt, and its latency is about 180 ps at
  ss against 89.
- Met at ss and ss_cold (`python3 benches/blocks/dly.py --corner C --jobs 3`, commit 88ea539): the
  trim step 1.88 and 1.78 ps, the reach -37.29 / +42.69 and -35.37 / +40.91 ps against the
  27.85 / 34.28 and 25.97 / 24.65 ps needed (3 sigma of 16 seeds and the architecture's 4.4 ps
  estimate of S3's half difference), the slowest trimmed node settled in 33.1 and 29.8 ps, both
  clocks within 0.012 V of both rails at codes 0, 32 and 63 under every seed, the shortest phase
  65.4 ps. Skew over 16 seeds: mean -3.21 and +0.66 ps, sigma 8.89 and 6.97 ps, none past the
  reach (normal estimate 6.4e-5 and 6.9e-6). The dly rows held (step 2.72 and 2.83 ps, range
  above 275 ps, monotonic).
- Not met: at wlf = 2 at ss the bench stopped in a seed's delays run, "node 3 of input edge 3:
  no crossing within half a period" at the spine tap, before strb_buf (22.7 CPU minutes, cause
  not found); ss_cold at wlf = 2 and the whole bench at tt, ff and ff_hot were not run. The bench
  took 41.6 CPU minutes at ss against 15.5 to 18.5 before, 22.6 CPU s a skew seed.

### The receive chain on the strobe path (branch rx-chain, commit 5cf5b21)
- Built: benches/blocks/rxchain.py, the strobe path, strb_buf, both samplers, div8 and both
  demux8 on PRBS7, one transient a netlist stepping trim codes 0, 32 and 63 through 1 kohm with
  10 ps edges, each dq bit boundary midway between the sampling edges that a clock-only run of
  the same deck gives, on the nominal netlist and the corner's two skew seeds.
- On the strb_buf of this tree (`python3 benches/blocks/rxchain.py --corner C`, commits c34540f
  to 829da3f): tt, ff and ff_hot 0 errors of 108 with setup slack 25.4 to 29.3 ps and hold slack
  12.2 to 16.2 ps. At ss ck_o never switches under seed 2102 (its low level 337 to 387 mV, above
  vdd/2), 5 of 108 bits wrong; this is R22's fault, which the trim stage above mends. At ss and
  ss_cold the odd demux's load on rck fails hold at trim code 0 (-6.94 ps nominal, -7.91 ps
  under seed 2104 at ss, -9.17 ps under 2102 at ss_cold): code 0 moves ck_o about 20 ps early and
  rck rises after the odd shift's output has begun to move. The full loop at ss (`--all-seeds`,
  seeds 2101 to 2104) found seed 2103 worse still, -20.31 ps and 3 errors, and 2103 is not one of
  the pair CI would run.
- Cost: 13.5 to 16.3 CPU minutes a corner on the shared machine.
- Next: rck's timing in div8 and demux8 against the trim's reach, the chain rerun on the trim
  stage, and the seed pair taken from the 16-seed skew run.

## The lane deck's cost by part
The lane deck costs 4.27 CPU s a bit at ss (`signoff sim signoff/ambl.toml lane --corner ss`
inside make wireload on commit bb1a7e3, load 3 to 8) and 5.32 at tt (`python3 benches/lane.py
--corner tt --jobs 1` on commit c0b0ec0, beside other runs), against the aim of 2.
`python3 benches/lane_parts.py --corner C` runs the first 2000 ps of the deck at the solver
trial's fixed codes with one part taken out or replaced by an ideal source (commit 0346315, two
runs at a time, load 3 to 9). The same deck read 98 and 127 CPU s in two runs, so differences
under about 10 s are noise; the timepoint counts are exact.

| case | CPU s at tt | timepoints at tt | CPU s at ss | timepoints at ss |
|---|---|---|---|---|
| whole deck | 98.3 | 1461 | 97.8 | 1441 |
| no interposer on dq | 96.7 | 1423 | 99.7 | 1420 |
| no interposer on the strobe | 99.8 | 1457 | 91.6 | 1447 |
| ideal spine in place of the strobe path | 93.6 | 1660 | 98.6 | 1653 |
| ideal pad in place of the transmitter | 59.9 | 1478 | 49.5 | 1473 |
| no div8 or demux8 | 85.5 | 1459 | 75.2 | 1444 |
| no vref_dac | 106.8 | 1468 | 84.7 | 1441 |

- Seen: device evaluation takes 83 % of the deck's time and the matrix 12 %. The transmitter
  holds 40 to 50 % of it (ser2 alone is 704 devices of kit flops clocked every cycle), the
  receiver's flops 13 to 23 %, and the interposer ladders, 45 % of the equations, cost nothing
  measurable. Idle blocks still cost their devices: vref_dac's 276 took about 9 s of 100.
- Tried: a 3 ps largest step (21 % fewer timepoints) kept every decision and dq within 7.7 mV,
  but moved ck_e and ck_o 2.9 ps later at tt and 2.0 ps at ss; 4 ps moved them 7.8 ps; gear
  integration gave no fewer timepoints and moved them 5.7 ps; KLU took 2.6 times the CPU. None
  is equal, so the deck is unchanged. Fewer interposer sections were not tried, since taking
  the whole ladder out saves nothing.
- Found: the 2 ps step itself leaves the strobe edges 2.3 ps late at tt and 1.4 ps at ss against
  a 1 ps run. The block runs take the same step, so the model and the deck agree with each other
  (instant_error_ps 0.82) and share that error. The solver trial now prints each case's strobe
  edge shift (clock_shift_ps).
- Next: the deck's cost is in leaf devices, so halving it needs fewer devices in ser2, the
  receiver's flops or vref_dac, a design change outside this measurement.

## The strobe at doubled wire load
- Seen: `python3 benches/wireload.py --corner ss` (commit bb1a7e3) and `--corner ss_cold`
  (commit e1d9a0b), by hand on three cores beside other runs. At ss the dly bench at wlf = 2
  stopped under seed 2101 with "node 3 of input edge 3: no crossing within half a period after
  901.7 ps", the spine tap, before strb_buf; the lane and model benches stopped at "strb_buf
  output of input edge 3". At ss_cold all three stopped in ck_o's trim with "trim code 63: no
  crossing within half a period". The zq bench held (49.07 to 50.43 ohm, return loss 9.31 and
  9.22 dB), the pad grew by 20.7 and 21.1 fF (155.7 and 160.6 fF high, inside 170), and the
  sampler resolved in 46.95 and 48.90 ps against 60.
- Cause: not isolated. The spine carries 400 um of route at 0.2 fF/um to 16 slices, 160 fF at
  wlf = 2 before the strb_buf inputs, and strb_buf's trim loads are mostly wire, as the earlier
  note "strb_buf's trim stops the strobe at doubled wire loads" found.
- Fix: not made. The trim stage of its own (section "ck_o trim, attempt 3") stopped at the same
  spine tap at wlf = 2, so spine_drv must be sized against the doubled spine as well.

## The route check at doubled wire load
- Seen: every wire load and planned route in spice/cells and spice/parents carries wlf
  (tests/test_wireload.py::test_every_wire_load_and_route_scales_with_wlf). The one load on a
  route that does not follow the corner or wlf is strobe_path's cin_tap, the 15 other slices'
  strb_buf inputs on the spine: the lane and model decks take 1.16 fF everywhere, while the dly
  bench measures strb_buf's input at its corner and wire load (1.09 to 1.27 fF at wlf = 1 in CI
  of commit ddc7824, 1.43 and 1.44 fF at wlf = 2 at ss_cold and ss in make wireload's runs).
- Tried: the model bench with the measured value at wlf = 1 (`python3 benches/lane.py --corner C
  --stop-before-deck`, STRB_BUF_CIN_FF set to 1.103 at ss and 1.087 at ss_cold on a copy of
  commit d215f2e) read 0.2525 and 0.2863 UI against 0.2525 and 0.2865, the same codes at ss.
- Fix: not made. Each strobe deck of the block runs and the lane deck must take strb_buf_cin at
  its corner and wlf, as the dly bench does (pending row wireload_cin_tap).
