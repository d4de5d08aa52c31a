# Transmit chain jitter at dq

## 1 Bench

The transmit chain is run alone, as the lane holds it: ser2 and ser8 on the bench clocks of
ambl/txclk.py, the collapsed driver at the 50 ohm segment counts with the lane's boost
(ambl/sims.py, BOOST_SEGMENTS and BOOST_DELAY), chan_dq, and both samplers' inputs at dq with
their clocks held. Both aggressors are held low through their 50 ohm bench sources. The same
bits are then sent from an ideal source into the same channel and far end, which bounds what any
driver can reach there. That source is a bench reference only. It is the project's bench source
(15 ps linear 0 to 100 % edges, 9 ps 20 to 80 %) behind 50 ohm, with a capacitor at the pad that
equals the mean of the driver's pad capacitance held high and held low. That capacitance is
measured in the same run at the same counts (the cpad run of benches/blocks/drv.py, at 6.4 GHz).

The line carries 288 bits. Word 0 is low. Then come lone zeros between runs of 8 and of 16 ones,
lone ones between runs of 8 and of 16 zeros, and 16 bits of 1010. PRBS7 follows, of which one
whole period (127 bits, 64 edges) is measured after 16 bits of settling.

Every edge is read where dq crosses vdd/2. Its offset is that crossing less the edge's ideal bit
boundary, so the chain's delay drops out. The edge spread is the largest offset less the smallest,
over rising and falling edges together, and it is also given for each direction alone. A lone
bit's width is the time between its two crossings, for lone bits with at least 8 equal bits on
each side. The narrowest is given. A crossing count that differs from the edges sent, an edge of
the wrong direction or one more than half a UI from the others stops the bench with an error.

Command: `make tx CORNER=C` (equal to `python3 benches/blocks/tx.py --corner C`). Every figure
below comes from the schematic at the transmit run's largest step of 3 ps.

## 2 Results

The design as it stands has the turned final mux (ser_mux2), boost_dly's balanced last stages and
the resized predrv. The table below gives its figures at dq at the slow corners, from `make tx
CORNER=ss` and `make tx CORNER=ss_cold` on the tree of this landing, each beside the ideal source,
by hand, recorded in commit 51dd67f.
The spreads by direction are given in brackets (rising, falling).

| corner | source | edge spread, PRBS7 | edge spread, lone-bit pattern | lone one | lone zero | delay to dq | CPU, whole bench |
|---|---|---|---|---|---|---|---|
| ss | transmit chain | 18.8 ps (17.0, 16.9) | 17.9 ps (16.1, 16.8) | 63.1 ps | 60.8 ps | 159.5 ps | 893 s |
| ss | ideal 50 ohm | 7.6 ps (7.6, 7.6) | 7.5 ps (7.5, 7.5) | 70.6 ps | 70.6 ps | 61.2 ps | |
| ss_cold | transmit chain | 18.6 ps (17.4, 16.9) | 17.7 ps (16.5, 16.7) | 62.6 ps | 60.7 ps | 150.3 ps | 1024 s |
| ss_cold | ideal 50 ohm | 7.7 ps (7.6, 7.7) | 7.6 ps (7.5, 7.6) | 70.6 ps | 70.5 ps | 61.3 ps | |

The driver ran at 53 / 53 segments at ss and 52 / 52 at ss_cold, with 135.0 / 113.3 fF and
139.5 / 115.8 fF at the pad. The repairs took about 6 ps off the spread at both corners and
brought the lone one from 9 ps narrower than the lone zero to 2 ps wider. What is left over the
bound is mostly the segment's rise in impedance near the far rail (R10, doc/notes/drv.md).

## 3 Results before the repairs

The runs below were made by hand on the design of commit 7bcfb25, before the transmit repairs,
and commit 6204163 recorded them. The first
table gives the figures at dq. Each corner has one row for the transmit chain and one
for the ideal source behind it. The spreads by direction are given in brackets (rising, falling).

| corner | source | edge spread, PRBS7 | edge spread, lone-bit pattern | lone one | lone zero | delay to dq |
|---|---|---|---|---|---|---|
| ss | transmit chain | 24.6 ps (20.2, 22.3) | 24.6 ps (20.0, 22.3) | 53.6 ps | 60.5 ps | 163.2 ps |
| ss | ideal 50 ohm | 7.6 ps (7.6, 7.6) | 7.5 ps (7.5, 7.5) | 70.6 ps | 70.6 ps | 61.2 ps |
| ss_cold | transmit chain | 23.5 ps (20.2, 21.5) | 23.5 ps (19.9, 21.4) | 54.7 ps | 60.4 ps | 153.5 ps |
| ss_cold | ideal 50 ohm | 7.7 ps (7.6, 7.7) | 7.6 ps (7.6, 7.6) | 70.6 ps | 70.5 ps | 61.3 ps |
| tt | transmit chain | 15.3 ps (13.5, 14.4) | 15.3 ps (13.3, 14.4) | 62.8 ps | 66.0 ps | 120.3 ps |
| tt | ideal 50 ohm | 4.8 ps (4.8, 4.8) | 4.7 ps (4.7, 4.7) | 73.5 ps | 73.4 ps | 54.3 ps |

The lone bits of each kind agree within 0.2 ps between the runs of 8 and of 16. The delay runs
from the first edge's ideal boundary at ser8's y to its crossing at dq, so the ideal source's
figure is the channel's alone.

The second table gives the settings of each run and its cost. The driver's counts are those
nearest 50 ohm at the corner (ambl.sims.driver_codes). A run's CPU time is that of ngspice, and
the whole bench's adds the driver code and pad capacitance runs and Python's own time.

| corner | n_pu / n_pd | driver pad capacitance, high / low | bound's capacitor | CPU, transmit chain | CPU, ideal source | CPU, whole bench |
|---|---|---|---|---|---|---|
| ss | 53 / 53 | 135.0 / 113.3 fF | 124.1 fF | 765 s | 37 s | 868 s |
| ss_cold | 52 / 52 | 139.5 / 115.8 fF | 127.7 fF | 841 s | 42 s | 1061 s |
| tt | 43 / 43 | 135.0 / 111.7 fF | 123.4 fF | 773 s | 32 s | 898 s |

At ss the lane's trained counts are 52 / 52 rather than 53 / 53. With those counts
(`python3 benches/blocks/tx.py --corner ss --n-pu 52 --n-pd 52`, 857 CPU s) the chain's edges
spread over 25.4 ps on PRBS7 (21.0 rising, 23.2 falling) and 25.4 ps on the lone-bit pattern,
and a lone one is 52.8 ps and a lone zero 59.6 ps wide. The ideal source behind 123.1 fF gives
7.6 ps, 70.7 ps and 70.6 ps.

## 4 Time step

The transmit run's largest step of 3 ps moves no figure by more than 0.2 ps. The table compares
the runs at ss with `python3 benches/blocks/tx.py --corner ss` and with `--tmax-ps 1.5` added, by
hand, recorded in commit 95b5bb6.

| figure at ss | step 3 ps | step 1.5 ps |
|---|---|---|
| edge spread, PRBS7, transmit chain | 24.55 ps | 24.66 ps |
| edge spread, lone-bit pattern, transmit chain | 24.56 ps | 24.75 ps |
| lone one / lone zero, transmit chain | 53.58 / 60.47 ps | 53.43 / 60.45 ps |
| edge spread, PRBS7, ideal source | 7.61 ps | 7.61 ps |
| lone one / lone zero, ideal source | 70.64 / 70.58 ps | 70.66 / 70.59 ps |
| CPU, transmit chain run (whole bench) | 765 s (868 s) | 1040 s (1164 s) |
