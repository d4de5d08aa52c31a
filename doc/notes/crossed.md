# Crossed corners: block benches

The five locked corners pair the slow process with the low supply and the fast process with the
high supply, and each process with its own passive spread. The specification's ranges allow the
other pairings too, so the shortest sign-off bench of each block is run outside CI at five
crossings. signoff runs every bench and judges its rows, and the project adds no judge, parser or
corner file of its own. Every run is pre-layout at wlf = 1, one ngspice thread, with the bench's
own mismatch seeds.

## 1. Crossings

The crossings are listed in the Makefile (CROSSINGS) as the process corner and the values given
to `--at`. The table below gives them. rfac and cfac move together. RZQ is off the slice and keeps
its 50 ohm in the zq bench.

| crossing | --corner | vdd (V) | temp (C) | rfac = cfac |
|---|---|---|---|---|
| 1 | ss | 0.735 | 0 | 1.15 |
| 2 | ff | 0.665 | 105 | 0.85 |
| 3 | ff | 0.665 | 0 | 0.85 |
| 4 | ss | 0.665 | 105 | 0.85 |
| 5 | ff | 0.735 | 0 | 1.15 |

## 2. Runs

`make crossed` runs, for each bench and crossing,

    signoff sim signoff/ambl.toml BENCH -j 1 --corner C --at vdd=V --at temp=T --at rfac=R --at cfac=R

and writes everything signoff prints to doc/notes/crossed-BENCH.txt, with the commit and start
time of each run and its exit code. The run folder is written there as CROSSED_DIR. `CROSSED_BENCHES`, `CROSSINGS` and `CROSSED_DIR` select the
benches, the crossings and the run folders. The benches are channel, sampler, dly and zq. The
logic, model and lane benches are not block benches and are not run here.

Each bench takes vdd, temp, rfac and cfac from the header that signoff writes
($SIGNOFF_HEADER), so `--at` reaches every deck. This was checked by reading the benches and the
header of the first dly run (`.temp 0.0`, `.param vdd=0.735`, `.param rfac=1.15`, `.param
cfac=1.15` on the ss model card). The zq bench took vdd and rfac from the corner's name for its
arithmetic and was mended before its runs (design notes, section "Impedance calibration").

The runs were made two at a time in two checkouts of the same branch. The commit printed beside
each run is the checkout's at its start. Between the commits named below, the circuits, the
channel, the sampler and dly benches and the modules they use did not change. What changed is the
zq bench (vdd and rfac from the header), the [[rebuilt]] entry of signoff/ambl.toml, the removal
of the earlier crossed-corner script with its corner file, and documents.

## 3. Results

The verdicts below are signoff's own lines, shortened to the row, the verdict and the figure.
Every run ended with "Not a sign-off", as `signoff sim` always does.

Channel (`make crossed CROSSED_BENCHES=channel`, doc/notes/crossed-channel.txt):

| crossing | commit | verdict | loss (dB) | z0 (ohm) | delay (ps) | crosstalk A / B (mV) | exit |
|---|---|---|---|---|---|---|---|
| 1 | b2ace3e | channel_loss missed, 2.8528 dB | 2.853 | 57.6 | 33.6 | 34.14 / 34.14 | 1 |
| 2 | 9bee81b | channel_loss missed, 2.292 dB | 2.292 | 64.0 | 27.8 | 33.75 / 33.75 | 1 |
| 3 | 89ea7c1 | channel_loss missed, 2.292 dB | 2.292 | 64.0 | 27.8 | 33.75 / 33.75 | 1 |
| 4 | 89ea7c1 | channel_loss missed, 2.292 dB | 2.292 | 64.0 | 27.8 | 33.75 / 33.75 | 1 |
| 5 | 89ea7c1 | channel_loss missed, 2.8528 dB | 2.853 | 57.6 | 33.6 | 34.14 / 34.14 | 1 |

Sampler (`make crossed CROSSED_BENCHES=sampler`, doc/notes/crossed-sampler.txt), all at commit
89ea7c1:

| crossing | verdict | resolve +20 / -20 mV (ps) | hold glitch (mV) | kickback vref / dq (mV) | exit |
|---|---|---|---|---|---|
| 1 | sampler_resolve met, 36.54 ps; sampler_offset not measured | 33.04 / 36.54 | 11.57 | 0.23 / 0.18 | 0 |
| 2 | sampler_resolve met, 24.53 ps; sampler_offset not measured | 23.78 / 24.53 | 13.14 | 0.38 / 0.29 | 0 |
| 3 | sampler_resolve met, 24.59 ps; sampler_offset not measured | 22.80 / 24.59 | 12.49 | 0.37 / 0.28 | 0 |
| 4 | sampler_resolve met, 34.30 ps; sampler_offset not measured | 32.87 / 34.30 | 14.12 | 0.31 / 0.23 | 0 |
| 5 | sampler_resolve met, 24.86 ps; sampler_offset not measured | 22.91 / 24.86 | 11.74 | 0.28 / 0.24 | 0 |

Strobe path (`make crossed CROSSED_BENCHES=dly`, doc/notes/crossed-dly.txt), four mismatch
seeds a run. Each figure is the worst over the seeds, as signoff judges it, and the CPU time is
the sum of the bench's cpu_s and cin_cpu_s lines in the run folder's command.log:

| crossing | commit | verdict | step max (ps) | range min (ps) | monotonic | dcd max (ps) | switch margin (ps) | CPU min | exit |
|---|---|---|---|---|---|---|---|---|---|
| 1 | b2ace3e | dly_step, dly_range, dly_monotonic met; strobe_dcd missed, 3 of 4 seeds over 3 ps | 2.316 | 233.03 | 1 | 7.069 | 18.04 | 17.3 | 0 |
| 2 | b2ace3e | dly_step, dly_range, dly_monotonic met; strobe_dcd missed, 1 of 4 seeds over 3 ps | 1.346 | 130.32 | 1 | 5.857 | 17.71 | 17.9 | 0 |
| 3 | b2ace3e | dly_step, dly_range, dly_monotonic met; strobe_dcd missed, 1 of 4 seeds over 3 ps | 1.424 | 123.72 | 1 | 4.558 | 17.82 | 16.4 | 0 |
| 4 | b2ace3e | dly_step, dly_range, dly_monotonic met; strobe_dcd missed, 2 of 4 seeds over 3 ps | 2.024 | 216.45 | 1 | 9.595 | 18.14 | 14.5 | 0 |
| 5 | 89ea7c1 | dly_step, dly_range, dly_monotonic met; strobe_dcd missed, 2 of 4 seeds over 3 ps | 1.467 | 140.26 | 1 | 4.391 | 18.00 | 16.6 | 0 |

Crossings 1 to 4 ran in one checkout and crossing 5 in the other, and their two logs were joined
in crossing order. The first checkout's loop was stopped as its crossing 5 started, so that run
was not made twice.

Calibration (`make crossed CROSSED_BENCHES=zq`, doc/notes/crossed-zq.txt), eight mismatch seeds
a run, all at commit 8f1e2fb, after the transmit repairs (the turned final mux, boost_dly and the
resized predrv). The impedances and codes are the range over the seeds. zq_err was 0 and
rtl_agrees 1 at every seed. The return-loss decks run only when the corner is ss or ss_cold, so
they ran at crossings 1 and 4. The CPU time is the bench's cpu_s:

| crossing | verdict | pull-up / pull-down (ohm) | pu / pd code | return loss (dB) | pad high / low (fF) | CPU min | exit |
|---|---|---|---|---|---|---|---|
| 1 | zq_pull_up, zq_pull_down, return_loss met; return_loss_stretch missed | 48.74 to 51.07 / 49.77 to 51.02 | 47 to 49 / 47 to 48 | 9.66 | 136.5 / 113.2 | 5.8 | 0 |
| 2 | zq_pull_up, zq_pull_down met; return_loss not measured | 49.71 to 50.18 / 48.73 to 50.35 | 36 / 36 to 37 | not run | not run | 3.9 | 1 |
| 3 | zq_pull_up, zq_pull_down met; return_loss not measured | 48.95 to 50.92 / 48.87 to 50.43 | 35 to 36 / 35 to 36 | not run | not run | 4.9 | 1 |
| 4 | zq_pull_up, zq_pull_down, return_loss met; return_loss_stretch missed | 49.02 to 50.40 / 48.99 to 50.24 | 43 to 44 / 43 to 44 | 11.33 | 112.5 / 96.2 | 4.3 | 0 |
| 5 | zq_pull_up, zq_pull_down met; return_loss not measured | 49.03 to 50.37 / 48.94 to 50.09 | 42 to 43 / 42 to 43 | not run | not run | 4.9 | 1 |

The five runs were made in three checkouts of the same commit at once, and their three logs were
joined in crossing order. Every printed figure equals that of the first runs at commit d044710,
before the transmit repairs, to the digits printed: the repairs did not touch drv_seg, and the
resized predrv does not enter the segment's impedance.

## 4. Failures and misses

- channel_loss is specified at tt, for the trace alone in 50 ohm. `--corner` puts every row of
  the bench at the given corner, so signoff judges it at each crossing and prints it missed. The
  loss follows rfac and cfac alone (2.853 dB at 1.15 and 2.292 dB at 0.85, as at the locked ss
  and ff), and temperature and vdd do not enter it. No row of the specification is missed here.
- sampler_offset is not measured at the crossings, because the sampler bench runs its 30 offset
  seeds at tt only. signoff names the missing figure and still exits 0.
- strobe_dcd is a stretch row and is missed at every crossing under mismatch, as at the locked
  corners (signoff/pending).
- return_loss is specified at ss and ss_cold, and the zq bench runs its return-loss decks only at
  those two corner names. At the ff crossings signoff finds no figure for the row, prints "not
  measured" and exits 1. The row was met at both ss crossings (9.66 and 11.33 dB against 8 dB).
- return_loss_stretch (12 dB) is missed at both ss crossings, as at the locked corners
  (signoff/pending).

No bench crashed, and no row with a figure missed its limit at a crossing other than
channel_loss, which is not judged there by the specification, and the two stretch rows.

## 5. Not run

The table below gives what was left out and why.

| what | reason |
|---|---|
| the sampler's offset seeds | the bench runs them at tt only |
| the zq return loss at the ff crossings | the bench runs it at ss and ss_cold only, where the row is specified |
| the vref, driver, receive-chain and serializer benches | not sign-off benches, so `signoff sim` cannot run them |
| the logic, model and lane benches | not block benches. The logic has no corner, and the model and lane cost 8 to 54 CPU minutes a run |
| wlf = 2 | the crossings keep each corner's own wire-load factor of 1 |
