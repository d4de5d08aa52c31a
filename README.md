# AMBL: one DQ slice of an HBM-style DRAM interface on ASAP7

AMBL is the write-direction DQ slice of a memory controller's DRAM interface, in the style of HBM
over a silicon interposer: one single-ended data bit at 12.8 Gb/s (UI 78.125 ps) with a forwarded
differential 6.4 GHz strobe, on ASAP7 low-threshold FinFETs (nmos_lvt, pmos_lvt; kit cells _L),
0.7 V +-5 %, 0 to 105 C, pre-layout on predictive models. The transmitter is a synthesised 2:1 stage,
an 8:1 tree of CMOS 2:1 muxes and a source-series-terminated driver of 64 segments with edge
pre-emphasis; the far end is the slice's own receiver: a differential strobe receiver, a 128-code
switched-load delay line, two StrongARM samplers against a reference DAC, one resettable divider
and two 1:8 demultiplexers. Every block is hand-written SPICE on the kit under $PDK_ROOT, sized
from the project's own gm/ID and delay tables (sizing/).

This state of the slice is the first end-to-end build (issue 2 of the plan): every data-path block
in transistors at first cut, PRBS7 through the interposer at every corner. The calibration logic,
the Python model, training and the other make targets come next; what is not met or not built
yet stands in signoff/pending, which CI prints.

## Block diagram

```
 words d16 @ 800 MHz (bench PRBS7, bit 0 first)
   |
 ser2 (rtl/ser2.sv, yosys -> kit _L cells) --8 @ 1.6 GHz--> ser8 (4+2+1 ser_mux2, clocks via clk_buf)
   --12.8 Gb/s--> drv [boost_dly -> 64 x predrv -> 64 x drv_seg] --pad--+
                                                                        | chan_dq: 4 mm coupled RLGC
 aggressors A, B (bench SST sources, PRBS9) ============================| ladder, bumps, 200 fF pads
                                                                        v
 dq (far pad, open) --> sampler (on ck_o) --> demux8_o --+
                    \-> sampler (on ck_e) --> demux8_e --+--> received word rx_0..15 on rck
 vref_dac --> both samplers;  div8 (one, resettable, on ck_e) --> rck to both demuxes
 bench DQS+/- --chan_dqs--> dqs_rx --> dly_line (128 codes) --> spine_drv --> spine (16 slices)
   --> strb_buf --> ck_e, ck_o                               [strobe path on vdd_dqs, shared]
```

Supplies: vdd_tx (ser2, ser8, drv), vdd_rx (strb_buf, samplers, vref_dac, div8, demux8), vdd_dqs
(the strobe path shared by 16 slices, counted at a sixteenth in energy).

## Results

Every figure names the run that made it. "Own run" is a designer's run of the repository's
script while designing (run folders outside the repository); "signoff" is `signoff run
signoff/ambl.toml` in CI. Pre-layout, wlf = 1, no mismatch applied anywhere yet.

| what | figure | limit | run |
|---|---|---|---|
| lane, transistors, tt | not run to its end: the whole deck is estimated at 1.2 CPU hours a corner at the 1 ps step | 0 errors in >= 254 bits | all-transistor runs stopped at 90 and 60 minutes (doc/design-notes.md, "Lane integration") |
| lane, every leaf behavioural, tt | 0 errors in 320 bits compared; eye 394 mV, 0.875 UI at the sampler input; 0.18 pJ/bit | - | own run: `python3 benches/lane.py --corner tt --beh all` |
| lane swaps, tt (one group in transistors, the rest behavioural) | 0 errors in 320 bits each: sampler alone and vref_dac alone (0.5 ps step); the strobe path (dqs_rx, dly_cell, spine_drv, strb_buf: eye 389 mV, 0.882 UI) and the serializer (ser2, ser_mux2, clk_buf: 395 mV, 0.837 UI) at 1 ps. The receiver-flop and driver groups had not finished (doc/design-notes.md, swap log) | 0 errors | own runs: `python3 benches/lane.py --corner tt --beh <the rest>` |
| lane cost | behavioural lane 2.3 CPU s a bit at a 0.5 ps step (729 s, 320 bits); with vref_dac in transistors 3.8; all transistors about 13 CPU s a bit at 1 ps (estimated from a 300 ps slice and the stopped runs) | plan: about 1 | the runs above; /tmp/ambl/lead/klu (`.option acct`) |
| channel loss, trace alone in 50 ohm, 6.4 GHz, tt | 2.55 dB | 2.5 to 2.6 dB | signoff (channel bench); own run `python3 benches/channel.py --corner tt` |
| crosstalk a neighbour at the open far end | 33.9 mV at tt, 30.9 mV at ss (Cm/C 0.130, k 0.132) | - (DR8 estimate 50 mV) | own runs `python3 benches/channel.py --corner tt` and `--corner ss` |
| sampler, 20 mV resolved | 31.3 ps at ss, 31.4 ps at ss_cold, 24.1 ps at tt | at most 60 ps | signoff (sampler bench); own runs `python3 benches/blocks/sampler.py --corner ss` and `--corner ss_cold` |
| sampler kickback (vref, dq) at ss | 0.26 mV, 0.24 mV | 5 mV, 10 mV (architecture) | own run, as above |
| strobe delay line: step, range, monotonic | tt 1.11 to 1.76 ps, 177.5 ps; ss at most 2.82 ps, 294.4 ps; ff at most 1.08 ps, 107.5 ps; monotonic at all three | 4 ps, 94 ps, 1 (every seed: not yet) | own runs `python3 benches/blocks/dly.py --corner tt` (ss, ff) |
| strobe duty-cycle distortion | 4.69 ps tt, 2.24 ps ss, 3.60 ps ff | 3 ps (stretch) | as above |
| driver: segments on for 50 ohm (pull-up / pull-down) | 43/42 tt, 52/52 ss, 52/51 ss_cold, 35/34 ff, 35/35 ff_hot; one code at most 3.03 % (ff) | 44 to 56 ohm after calibration (calibration: next issue) | own runs `python3 benches/blocks/drv.py --corner C` |
| driver and route at the pad, high / low | 116 to 121 fF / 96 to 98 fF (tt, ss, ss_cold, ff) | at most 170 fF (DR6) | as above |
| driver eye at the far pad, quiet aggressors, bst 31, bdly 4 | 684 mV, 0.94 UI at tt; 569 mV, 0.90 UI at ss | - | own runs of the driver bench into chan_dq (doc/notes/drv.md) |
| vref DAC step | 5.47 mV at tt (5.20 ss, 5.74 ff), INL under 0.001 LSB; settles in 15.6 ns full scale at ss | about 5.5 mV; 20 ns | own runs `python3 benches/blocks/vref.py --corner C` |
| sampler-to-demux setup / hold slack (DR9) | 119.8 / 10.6 ps at ss, 133.9 / 5.3 ps at ff | >= 0 | own runs `python3 benches/blocks/demux.py --corner ss` (ff) |
| serializer alone (ser2 + ser8), bits in order | 0 errors in 64 bits at all five corners; 0.004 pJ/bit each for ser2 and ser8 at tt | - | own runs `python3 benches/blocks/ser.py --corner C` |
| energy, tt | not measured in transistors (behavioural lane 0.18 pJ/bit; driver into the channel 0.174 pJ/bit) | 0.8 pJ/bit | as above |

The sign-off verdict of this state is SIGNOFF OPEN: channel_loss and sampler_resolve are met;
every other row, bench, cell and fault stands in signoff/pending with its reason.

## Set-up and use

The project needs the `signoff` command of this machine (`signoff help`): it is the project's
sign-off. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
failing item stands on the pending list (signoff/pending), which is not a sign-off.

    make lane CORNER=tt     # PRBS7 through the transistor slice and interposer: bits sent, compared, errors
    make test               # the test command: pytest, then signoff run signoff/ambl.toml, then the pending list

Corners: tt, ss, ss_cold, ff, ff_hot (read from signoff/ambl.limits.toml; an unknown corner is an
error that lists them). Other targets: `make channel CORNER=tt` (the interposer bench),
`make ser2` (resynthesise rtl/ser2.sv and regenerate spice/gen/ser2.sp), `make sizing` (regenerate
the tables). `make budget`, `make train` and `make wireload` are not built yet and say so.

Tools used where they lie on this machine: ngspice 45 with the OSDI BSIM-CMG model, yosys,
Icarus Verilog, the ASAP7 kit ($PDK_ROOT/asap7) and the OpenROAD-flow-scripts' ASAP7 Liberty
($FLOW_HOME). Python packages: requirements.txt. `.ci/run` installs what is missing and runs
`make test` with an empty HOME.

## Layout of the repository

| folder | what |
|---|---|
| spice/cells/ | the leaf blocks, one subcircuit a file, reason for each size beside its device |
| spice/gen/ser2.sp | ser2 synthesised to kit cells (generated by `make ser2`) |
| spice/parents/ | ser8, drv, dly_line, strobe_path, div8, demux8, slice (wiring of leaves) |
| spice/beh/ | behavioural stand-ins with the same ports, used to close the lane before each swap |
| spice/chan/ | the bench's interposer (not part of the IP) |
| sizing/ | gm/ID and inverter-delay tables at tt, ss, ff, with their generator |
| benches/ | lane.py and channel.py (signoff benches); blocks/ (block benches) |
| ambl/ | corners, ngspice runs, PRBS, comparison, eye, channel equations, bench sources |
| rtl/ | ser2.sv and its yosys script |
| signoff/ | ambl.toml (configuration), ambl.limits.toml (locked copy), pending |
| doc/ | design-notes.md (design failures), review.md (review table), notes/ (one page an area: choices and figures), plots/ |
