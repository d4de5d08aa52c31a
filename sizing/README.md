# Sizing tables

The tables every block of the slice is sized from. A device's comment cites the table and row it
used, e.g. `; delay_inv_ss.csv nfin=4 fo=4: 7.92 ps`. All CSVs are generated; do not edit them.

Regenerate (from the repository root, about 15 s, at most two ngspice runs at once, run folders
in a new folder under the system's temporary folder):

    python3 sizing/sweep.py

Check them (no simulation): `python3 -m pytest -q tests/test_sizing.py`.

The corners are tt, ss and ff of signoff/ambl.limits.toml, read through `ambl.corners` (model
card, vdd, temperature, cfac); every simulation goes through `ambl.spice.run`, so any failed run,
error line or missing measure stops the generator with an error and writes no table.

| corner | model card | vdd | temperature | cfac |
|---|---|---|---|---|
| tt | 7nm_TT | 0.70 V | 25 C | 1.00 |
| ss | 7nm_SS | 0.665 V | 105 C | 1.15 |
| ff | 7nm_FF | 0.735 V | 0 C | 0.85 |

## gm/ID tables: `gmid_nmos_lvt_<p>.csv`, `gmid_pmos_lvt_<p>.csv`

One device of **nfin=1** (gate length fixed by the kit), source and bulk at 0, |vds| = vdd/2.
The pmos is biased in magnitudes (gate and drain below its source); all columns are magnitudes.
Rows every 10 mV of |vgs| from 0 to vdd, with vdd itself as the last row.

| column | meaning |
|---|---|
| vgs_v | \|vgs\|, V |
| id_ua_per_fin | drain-terminal current, uA per fin (leakage at the drain included) |
| gm_id_per_v | gm/ID = d ln(id)/d vgs, central difference of +-5 mV on a 1 mV DC sweep |
| ft_ghz | gm / (2 pi Cgg), GHz, with gm = (gm/ID) x id |
| gds_us_per_fin | (id(vds + 5 mV) - id(vds - 5 mV)) / 10 mV from two more DC sweeps, uS per fin |

Why the log derivative and +-5 mV: the DC drain current has an absolute resolution of about
6e-14 A in this model, so differences over +-1 mV were noisy by several per cent below 1 nA (and
gave gds of the wrong sign at ff). The log derivative carries no bias for an exponential, and the
generator checks the numerical gm against the model's own gm (`@n1[gm]`): within 2 % wherever
id > 1 nA, or the run fails (the last run: at most 0.21 %). The DC decks use
`.options reltol=1e-6 vntol=1e-9` and the default abstol (1e-12 A): an abstol of 1e-15 A lies below
that resolution and drove most sweep points into gmin and source stepping.

Every device of every deck carries the junction geometry of the cells (spice/junction.sp:
asej, adej, psej, pdej of nfin times afin or pfin), so the delays hold the same drain
capacitance as the blocks sized from them.

Every deck must reach its operating points by plain Newton iteration: the generator fails if the
log shows gmin stepping, source stepping or a transient operating point. The inverter benches
start from a .nodeset of every net at its logic level (input low).

**Cgg**: ngspice exposes the OSDI BSIM-CMG operating-point capacitances; the table uses the
device's `cgg` (intrinsic plus the extrinsic gate-source and gate-drain overlap and fringe),
saved along the DC sweep. The generator checks it against an ac run at vgs = vdd
(Cgg = |Im Ig| / (2 pi 1 GHz), drain and source ac-grounded) and fails on a difference above 1 %;
in the last run they agreed to 1e-6.

## Inverter delay tables: `delay_inv_<p>.csv`

A static CMOS inverter of nfin fins on both the nmos_lvt and the pmos_lvt (nfin 1 2 3 4 6 8 12
16), driven by an equal inverter from an ideal rail-to-rail pulse of 15 ps edges (so its input
slew is a real one), driving fanout copies of itself (1 2 4 8). Every net of the bench carries
the wire load of the cell convention, 0.15 fF x cfac x wlf (wlf = 1): the input net, the output
net and each load's output. Transient step 0.25 ps, all 32 benches of a corner in one deck.

| column | meaning |
|---|---|
| nfin | fins on each device of the inverter |
| fanout | copies of itself on its output |
| tpd_ps | mean of the rising and falling 50 % delays, its input to its output |
| tr_ps | mean of the 20-80 % rise and 80-20 % fall times of its output |

## Anchor figures (command `python3 sizing/sweep.py`, run 2026-12-20)

| corner | id at vgs=vdd, n / p (uA per fin) | gm/ID at 10 uA/fin, n / p (1/V) | ft peak, n / p (GHz) | FO4 tpd nfin=2 / 4 (ps) |
|---|---|---|---|---|
| tt | 37.3 / 29.6 | 9.04 / 7.57 | 311 / 244 | 7.03 / 6.52 |
| ss | 25.7 / 18.9 | 6.79 / 4.95 | 257 / 172 | 9.27 / 8.40 |
| ff | 51.8 / 43.3 | 11.08 / 9.71 | 345 / 292 | 5.85 / 5.54 |

100 uA per fin is not reached at any corner with |vds| = vdd/2: size for a current by fins.
ft peaks near |vgs| = 0.41 to 0.48 V (about 9 to 17 uA per fin).

Not in these tables: the ss_cold and ff_hot corners. A one-off run of the same delay bench
(`delay_table('ss_cold')` and `delay_table('ff_hot')` of sizing/sweep.py) gave FO4 tpd at nfin=4
of 7.50 ps and 6.15 ps (with junctions), so ss (hot) is the slowest of the ss pair and ff (cold) the fastest
of the ff pair for these inverters.
