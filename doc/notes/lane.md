# Lane integration: notes

The lane bench (`benches/lane.py`) sends PRBS7 words through the transistor slice and the
interposer and compares the words read on rck with the words sent. Its codes come from block
runs at the same corner (DR3), and the whole deck runs once a corner. The lane's design failures
and its cost history are in doc/design-notes.md, sections "Lane integration" and "Lane, second
pass". The received word's order (rx_(2i) from the odd demux, rx_(2i+1) from the even demux,
with the one div8 on ck_e) is explained in the header of spice/parents/slice.sp.

## 1 Runs of the bench

The bench makes the runs below, in its run folder ($SIGNOFF_DIR under signoff, else
a folder of its own under the system's temporary folder). At most two ngspice runs go at once (`--jobs`).

| run | what it holds | what it gives |
|---|---|---|
| drvcodes | collapsed drv at count 1, one segment enabled beside 63 disabled, pad held at vdd/2 (ambl.drvcodes.unit_table) | n_pu, n_pd for 50 ohm |
| strobe | strobe path at codes 0, 32, 64, 96 and 127, strb_buf on its own wires (ambl.strobe.scan_unloaded) | ck_e delay against code, less code 0 |
| txrun | slice_tx with the collapsed driver, chan_dq, two samplers' inputs at dq | data phase at dq, high and low levels at dq, launch at the pad, aggressor source-to-pad delay |
| stbrun | bench DQS, chan_dqs, strobe_path at code 0, slice_rx as strb_buf's load | ck_e at code 0 from the bench DQS edge |
| lane | the slice with the collapsed driver, chan_dq, chan_dqs, strobe_path | errors, eye, energy, cost |

The slice is split into two halves in spice/parents/slice.sp so that the block runs instance
exactly what the slice holds: slice_tx (clk_buf on clk800 and clk1600, ser2, ser8, drv on its own
0 V meter) and slice_rx (strb_buf, samplers, vref_dac, div8, demux8). No block run simulates the
whole slice.

Every run that holds the driver at the lane's codes takes the collapsed driver
(`ambl.drvgroups.write_collapsed`, written into the run folder as drv_collapsed.sp): each group of
segments with the same enables is one predrv and one drv_seg with mult set to the group's size.
At n_pu 43, n_pd 42 and three boost segments that is four groups. With the pad held by an ideal
source the segments' currents add, so drvcodes runs the collapsed driver with segment 0 alone and
the other 63 as one group. Segment 0's enables step once, which gives one disabled and one enabled
segment, and the impedance of n enabled segments is 1 / (n G_on + (64 - n) G_off).
`python3 benches/lane.py --corner C --blocks-only` stops after the block runs and the codes.

## 2 Sources

Every bench source of a clock, a word bit, the reset, the strobe or an aggressor drives its node
through 50 ohm (`RSRC_OHM` in ambl/txclk.py) with 15 ps edges. The static codes (driver enables,
boost delay, vref code, strobe delay code) are DC sources on their nodes. clk800 and clk1600 reach
ser2 through their own clk_buf on vdd_tx, as ck1g6, ck3g2 and ck6g4 reach ser8.

## 3 Codes

The rules below are those of the bench whose figures section 5 gives (commit 35bbe2e). The lane now takes its driver, delay and vref codes and the word shift from the logic trained
on the link model in the same run (doc/notes/train.md).

| code | rule |
|---|---|
| vref | nearest (high + low)/2 at dq with vref = (0.25 + code/128) vdd, 0 to 63 |
| strobe delay | ck_e at code c is the stbrun edge plus the strobe scan's delay of c; the code nearest the even bits' eye centre (txrun phase + UI/2), modulo the strobe period; the DQS source is inverted when no code comes within 2 ps at the block-run phase |
| driver | n_pu, n_pd from drvcodes; 4 to 60 or the lane stops (DR7) |
| boost | 3 segments, delay code 00, stated in the bench until the model picks them |

## 4 The deck

The deck sends 17 PRBS7 words (272 bits), so that 254 bits are compared with the first word
lost, and stops one word period and a read (312.5 ps after rck) past the last sent bit's arrival
at dq. Every transient's output is checked to reach its stop time (ngspice on ASAP7 can abort
with exit code 0 after writing part of its output), and the deck has a time-out of three hours.
Energy is the integral of each supply's current over 14 whole words, vdd_dqs counted at a
sixteenth. The driver's share comes from the meter in slice_tx.

The bench prints, among others: bits_sent, bits_compared, errors, word_shift_bits,
eye_height_mv, eye_width_ui, energy_pj_bit, energy_tx_pj_bit, energy_rx_pj_bit,
energy_dqs_share_pj_bit, energy_drv_pj_bit, energy_drv_share, cpu_s_deck, cpu_s_bit (CPU seconds
of the deck a bit sent) and cpu_s (the whole bench).

## 5 Figures

The figures of this section come from the schematic. The whole lane at each corner comes from
`make lane CORNER=C` (`python3 benches/lane.py --corner C`), recorded with commit 35bbe2e before
the lane took its codes from training. The README (section 2, Results) gives the lane on trained
codes from CI's run of commit a8dc595. There was one run a corner, the five sharing the machine,
with the default solver, a 2 ps largest step, the collapsed driver, the 16-device demux flop and
the junction geometry of every cell.

| figure | tt | ss | ss_cold | ff | ff_hot |
|---|---|---|---|---|---|
| bits sent, compared, errors | 272, 272, 0 | 272, 272, 0 | 272, 272, 0 | 272, 272, 0 | 272, 272, 0 |
| word shift (correlation) | 11 | 7 | 7 | 11 | 11 |
| eye height, width at the sampler input | 380.1 mV, 0.751 UI | 288.7 mV, 0.575 UI | 288.2 mV, 0.588 UI | 482.6 mV, 0.827 UI | 493.1 mV, 0.821 UI |
| eye centre, sampling instant (after a ck6g4 edge, modulo the strobe period) | 26.0, 26.4 ps | 63.1, 68.5 ps | 54.6, 57.4 ps | 1.1, 1.6 ps | 6.8, 7.8 ps |
| energy, pJ/bit (tx, rx, dqs whole) | 0.192 (0.161, 0.026, 0.074) | 0.179 (0.151, 0.023, 0.072) | 0.174 (0.148, 0.022, 0.072) | 0.209 (0.174, 0.030, 0.077) | 0.218 (0.181, 0.032, 0.077) |
| driver's energy and share | 0.151, 79 % | 0.142, 79 % | 0.139, 80 % | 0.163, 78 % | 0.168, 77 % |
| n_pu, n_pd; delay code (miss); vref code | 43, 43; 64 (0.61 ps); 32 | 53, 53; 89 (0.96 ps); 32 | 52, 52; 113 (0.06 ps); 32 | 34, 34; 61 (0.24 ps); 32 | 35, 36; 27 (0.04 ps); 32 |
| CPU s: block runs, deck, a bit; whole bench | 674, 2477, 9.11; 3154 | 648, 2213, 8.13; 2864 | 688, 2333, 8.58; 3024 | 686, 2566, 9.43; 3255 | 645, 2474, 9.10; 3122 |

The block runs below come from an earlier `python3 benches/lane.py --corner tt --jobs 2`, with
17 strobe codes scanned and the driver counts from the whole driver's staircase, by hand,
recorded in commit 3e5a251.

| figure | tt |
|---|---|
| n_pu, n_pd for 50 ohm | 43, 43 |
| driver groups (three boost segments) | 3 |
| strobe step, largest of the scan; range of codes 0 to 127 | 1.443 ps, 175.0 ps |
| launch of word 1's first bit at the pad | 2627.8 ps |
| data edge of an even bit at dq (t_data_even_ps) | 2671.2 ps |
| high and low level at dq | 0.7003 V, 0.0000 V |
| aggressor source step to its pad | 5.09 ps |
| ck_e at code 0, modulo the strobe period; spread of its edges | 116.26 ps, 0.024 ps |
| vref code, delay code, its miss | 32, 69, 0.52 ps |

The block runs alone at ss come from `python3 benches/lane.py --corner ss --blocks-only
--jobs 1`, with the same solver and step, five strobe codes and the one-segment driver counts,
by hand, recorded in commit 3e5a251.
With one run at a time each run's CPU time is its own.

| figure | ss |
|---|---|
| n_pu, n_pd for 50 ohm | 53, 53 |
| driver groups (three boost segments) | 3 |
| strobe range of codes 0 to 127 (five codes scanned) | 291.8 ps |
| launch of word 1's first bit at the pad | 2681.3 ps |
| data edge of an even bit at dq (t_data_even_ps) | 2728.5 ps |
| high and low level at dq | 0.6651 V, 0.0001 V |
| aggressor source step to its pad | 5.66 ps |
| ck_e at code 0, modulo the strobe period; spread of its edges | 64.68 ps, 0.031 ps |
| vref code, delay code, its miss | 32, 89, 0.96 ps |
| CPU s: drvcodes, strobe scan, txrun, stbrun | 1.7, 147.0, 339.9, 117.4 |
| CPU s of the block runs together | 606.0 |

The solver and step were chosen by `python3 benches/lane.py --corner tt --solver-trial`, which
runs the first 2000 ps of the deck at fixed codes in each case, by hand, recorded in commit
3e5a251.

| case | CPU s | dq against default solver at 1 ps | sampler decisions that differ |
|---|---|---|---|
| default solver, 1 ps | 367.9 | reference | reference (20) |
| KLU, 1 ps | 625.7 | 0.21 mV at most | 0 |
| default solver, 2 ps | 220.6 | 5.5 mV at most, on an edge; 1.1 mV rms | 0 |

## 6 Not done

- The strobe scan (ambl.strobe, five codes at a 1 ps step) does not take the lane's solver
  settings.
- The comparison still takes the correlation shift it finds; the shift from the model's training
  (P1) does not exist yet, so word_shift_bits is printed as the cross-check to hold it to.
