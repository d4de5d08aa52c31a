# Sizing tables: notes

The tables and how they are made: sizing/README.md. They come from ngspice sweeps of single
devices and inverters on the kit's models (schematic). The design failures met while making them are
in doc/design-notes.md, section "Sizing tables".

## 1. Junction geometry in the tables

Every device of the sweep now carries the junction geometry a fin of spice/junction.sp, as the
cells do. The gm/ID tables did not move (the junctions add drain capacitance and a little
leakage, which shows only in the last digit of a few weak-inversion rows at ss). The inverter
delays moved by 3 to 13 %, the small fanouts the most, because each inverter now drives its own
drain junctions as well as its load. The table below gives a few rows before and after
(`python3 sizing/sweep.py`, or `make sizing`, by hand, recorded in commit ec317a7).

| table, row | tpd before | tpd after |
|---|---|---|
| delay_inv_tt, nfin=4 fo=4 | 6.19 ps | 6.52 ps |
| delay_inv_tt, nfin=2 fo=4 | 6.69 ps | 7.03 ps |
| delay_inv_tt, nfin=4 fo=1 | 3.23 ps | 3.61 ps |
| delay_inv_ss, nfin=4 fo=4 | 7.92 ps | 8.40 ps |
| delay_inv_ss, nfin=3 fo=1 | 4.52 ps | 5.04 ps |
| delay_inv_ff, nfin=4 fo=4 | 5.31 ps | 5.54 ps |

A device comment that cites a delay row gives the figure of the table it was sized from. Comments
in the driver's cells were brought up to date where the driver was rerun; the other blocks still
cite the figures without junctions, and their benches must be rerun to confirm their sizes.
