# ---------------------------------------------------------------------------------------------
# sims.py    Block runs of the slice at one corner
# ---------------------------------------------------------------------------------------------
"""Block runs of the slice at one corner, shared by the lane bench and the link model.

The runs (architecture, "Absolute timing (DR3)"): the driver's unit conductances
(ambl.drvcodes), the strobe path's shape over three codes (ambl.strobe), the transmit run
(slice_tx at the calibrated codes into chan_dq, two samplers' inputs at dq) with its step
responses, and the strobe run (bench DQS, chan_dqs, strobe_path and slice_rx, whose divider's
reset is released at a known strobe phase). Every run takes its corner from the header text and
its cells from the netlist of the caller.
"""
import concurrent.futures
import math
import os
import pathlib
import re
import resource

import numpy as np

from . import corners, drvcodes, drvgroups, eye, lanecheck, prbs, spice, txclk

ROOT = corners.ROOT

UI_PS = 78.125
T6_PS = 2 * UI_PS
T800_PS = 16 * UI_PS
EDGE_PS = txclk.EDGE_PS
RSRC_OHM = txclk.RSRC_OHM
NSEG = 64
NCODE = 128
T0_PS = 625.0                      # clk800 edge that captures word 0

LEAVES = ("ser2", "ser_mux2", "clk_buf", "boost_dly", "predrv", "drv_seg", "dqs_rx", "dly_cell",
          "spine_drv", "strb_buf", "sampler", "vref_dac", "dff", "dffr", "zq_gate", "zq_mid",
          "zq_sel", "zq_ckgate")
PARENTS = ("ser8", "drv", "zq_replica", "dly_line", "strobe_path", "div8", "demux8", "slice")
CHANNEL_FILES = ("spice/chan/interposer.sp", "spice/chan/channel.sp")

# The dly bench's worst seed at each corner by ck_o's distance from its half period (dcd_ps,
# worst code, python3 benches/blocks/dly.py --corner C, seeds 2101 to 2104):
#
#   corner    2101    2102    2103    2104   (ps)
#   tt        2.91    6.00    2.40    3.29
#   ss        1.35   16.06    8.17    3.36
#   ss_cold   4.18   10.31    4.77    5.51
#   ff        2.03    3.93    1.41    2.41
#   ff_hot    1.32    4.89    2.21    1.75
WORST_DLY_SEED = {"tt": 2102, "ss": 2102, "ss_cold": 2102, "ff": 2102, "ff_hot": 2102}

# The dly bench's seeds of the most negative and the most positive ck_o skew at each corner
# (negative: ck_o early of its half period). Until the skew run of at least 16 seeds is recorded,
# the pair of ss stands at every corner: 2102 at -18.00 ps and 2104 at +5.36 ps before the trim
# (python3 benches/blocks/dly.py --corner ss, commit 3dc577b).
DLY_SKEW_SEEDS = {c: (2102, 2104) for c in ("tt", "ss", "ss_cold", "ff", "ff_hot")}

# Driver boost: three segments, one unit of delay (the BOOST register's reset value)
BOOST_SEGMENTS = 3
BOOST_DELAY = (0, 0)

# Transmit run: settled low, aggressor A's step while the victim is quiet, then from word 1 a
# rising even bit, a falling odd one, a rising odd one and a falling even one, each held 8 or 9 UI
# (a step is within 0.7 mV of its end 8 UI after its launch at tt), then a lone one from an even
# bit and a lone zero from an odd bit, each after 9 UI of the level around it, and aggressor B's
# step once the victim is settled low again
TX_WORDS = (0x0000, 0x01FF, 0x03FE, 0xC010, 0xFF7F, 0x0001, 0x0000)
TX_EDGES = (("rise", 16), ("fall", 25), ("rise", 33), ("fall", 42))
TX_PULSES = (("one", 52, 62), ("zero", 71, 81))   # first edge, next edge after it
TX_QUIET_BIT = 90                  # line bit from which the victim is settled low

# Crosstalk records. The model holds a record's last value, so each must have settled: at ss a
# record cut at 290 ps still moved 3.4 mV in its last UI, one of 700 ps moves 0.05 mV.
AGG_A_STEP_PS = 1700.0             # after the start-up at 1300 ps
XT_FROM_PS = -10.0
XT_RECORD_PS = 700.0
XT_SETTLED_MV = 0.2                # in the record's last UI
TX_TMAX_PS = 3.0                   # at ss against 2 ps: edges 0.22 ps later, steps within 4.2 mV
CKO_TMAX_PS = 2.0                  # at ss against 1 ps, no draws: trim table within 0.01 ps, skew 0.04 ps, 31 % less CPU
STEP_FROM_UI = -0.5                # a step response starts half a UI before its bit's launch
STEP_GRID_PS = 0.25

# Solver and step of the lane's runs. The strobe path's edges move with the step where dq hardly
# does: against 1 ps, ck_e and ck_o land 2.3 ps late at 2 ps and 5.5 ps late at 3 ps at tt (1.4
# and 3.4 ps at ss), dq within 5.4 and 12.8 mV (benches/lane_parts.py). The step stays at 2 ps,
# that of the block runs.
TMAX_PS = 2.0                      # solver trial at tt: decisions equal, dq within 5.5 mV of 1 ps
SOLVER = "default"                 # KLU took 1.7 times the CPU time in the trial
DECK_LIMIT_S = 3 * 3600

# Strobe run: edges read after the path has settled; div8's reset released half a strobe period
# after the first ck_e edge past RN_AFTER_PS
STROBE_RUN_PS = 2200.0
STROBE_READ_FROM_PS = 1300.0
STROBE_SPREAD_LIMIT_PS = 5.0
RN_AFTER_PS = 1100.0
RN_PHASE_TOLERANCE_PS = T6_PS / 4
CHAN_DQS_GUESS_PS = 55.0           # bench DQS source to the loaded ck_e beyond the unloaded path, at tt

# Strobe codes measured by the scan; the codes between are interpolated linearly. On the dly
# bench's 128-code scans (benches/blocks/dly.py, seed 2101) that is off by at most 0.70 ps at tt,
# 1.00 ps at ss and 1.09 ps at ss_cold, against mean steps of 1.37, 2.29 and 2.18 ps (five codes:
# 0.57, 0.82 and 1.01 ps). The scan leaves strb_buf's load off, which costs four times the path,
# because only the shape d(code) - d(0) is used; the strobe run measures code 0 with the load.
STROBE_SCAN_CODES = (0, 64, 127)
STROBE_LEAVES = ("dqs_rx", "dly_cell", "spine_drv", "strb_buf")


class LaneError(RuntimeError):
    """A block run or lane step that cannot give its figure."""


def child_cpu_s():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def own_cpu_s():
    r = resource.getrusage(resource.RUSAGE_SELF)
    return r.ru_utime + r.ru_stime


# ---------------------------------------------------------------------------------------------
# netlist
# ---------------------------------------------------------------------------------------------

def leaf_path(leaf, beh, overrides=None):
    if overrides and leaf in overrides:
        return pathlib.Path(overrides[leaf])
    if leaf in beh:
        return ROOT / "spice" / "beh" / f"{leaf}.sp"
    if leaf == "ser2":
        return ROOT / "spice" / "gen" / "ser2.sp"
    return ROOT / "spice" / "cells" / f"{leaf}.sp"


def defined_subckts(text):
    return {m.group(1).lower() for m in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def build_netlist(wd, beh, signoff, overrides=None):
    """The leaf cells for this run, written to wd/cells.sp; returns (path, text, sources)."""
    parts, sources = [], {}
    if signoff:
        text = spice.cells_netlist()
        parts.append(text)
        have = defined_subckts(text)
        for leaf in LEAVES:
            sources[leaf] = "$SIGNOFF_NETLIST"
            if leaf not in have:
                p = leaf_path(leaf, ())
                if not p.exists():
                    raise LaneError(f"leaf {leaf} is not in $SIGNOFF_NETLIST and {p} is missing")
                parts.append(p.read_text())
                sources[leaf] = str(p.relative_to(ROOT))
    else:
        for leaf in LEAVES:
            p = leaf_path(leaf, beh, overrides)
            if not p.exists():
                hint = "" if leaf in beh else f" (take the behavioural one with --beh {leaf})"
                raise LaneError(f"leaf {leaf}: {p} is missing{hint}")
            parts.append(p.read_text())
            sources[leaf] = str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p)
    text = "\n".join(parts)
    have = defined_subckts(text)
    kit = sorted({c for c in re.findall(r"\b(\w+_ASAP7_75t_L)\b", text) if c.lower() not in have})
    if kit:
        # the synthesised ser2 instantiates kit cells: copied at run time (ambl/txclk.py)
        text = txclk.kit_include(wd, kit) + "\n" + text
    path = pathlib.Path(wd) / "cells.sp"
    path.write_text("* leaf cells of this lane run, written by benches/lane.py\n" + text + "\n")
    return path, text, sources


def subckts(text, names):
    """The .subckt ... .ends blocks of the named cells, from a netlist's text."""
    out = []
    for name in names:
        m = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s.*?^\s*\.ends\b.*?$", text,
                      re.M | re.S | re.I)
        if not m:
            raise LaneError(f"cell {name} is not in the netlist")
        out.append(m.group(0))
    return "\n".join(out) + "\n"


def parent_lines(overrides):
    lines = []
    for name in PARENTS:
        p = pathlib.Path(overrides.get(name, ROOT / "spice" / "parents" / f"{name}.sp"))
        if not p.exists():
            raise LaneError(f"parent {name}: {p} is missing")
        lines.append(f".include {p}")
    for rel in CHANNEL_FILES:
        if (ROOT / rel).exists():
            lines.append(f".include {ROOT / rel}")
            break
    else:
        raise LaneError(f"channel: none of {', '.join(CHANNEL_FILES)} exists")
    return "\n".join(lines) + "\n"


def collapsed_driver(wd, codes, overrides):
    """The drv of the lane's codes, one drv_seg and one predrv a group of equal segments."""
    parent = overrides.get("drv", drvcodes.PARENT)
    path = drvgroups.write_collapsed(pathlib.Path(wd) / "drv_collapsed.sp", codes["n_pu"],
                                     codes["n_pd"], codes["bst"], parent=parent)
    groups = drvgroups.groups(codes["n_pu"], codes["n_pd"], codes["bst"])
    # the calibration replica, off in mission mode, likewise
    replica = drvgroups.write_collapsed_replica(
        pathlib.Path(wd) / "zq_replica_collapsed.sp", codes["n_pu"], codes["n_pd"],
        parent=overrides.get("zq_replica", drvgroups.REPLICA))
    return dict(overrides, drv=str(path), zq_replica=str(replica)), len(groups)


# ---------------------------------------------------------------------------------------------
# bench sources
# ---------------------------------------------------------------------------------------------

def pwl_bits(name, node, bits, t_first_ps, vhi="{vdd}"):
    """PWL of bits behind RSRC_OHM, bit j from t_first + j UI, edges centred on the boundaries."""
    pts, level = [(0.0, bits[0])], bits[0]
    for j, b in enumerate(bits):
        t = t_first_ps + j * UI_PS
        if b != level and t - EDGE_PS / 2 > pts[-1][0]:
            pts.append((t - EDGE_PS / 2, level))
            pts.append((t + EDGE_PS / 2, b))
            level = b
    body = " ".join(f"{t:.3f}p {vhi if b else 0}" for t, b in pts)
    return [f"{name} {node}_s 0 PWL({body})", f"R{name[1:]} {node}_s {node} {RSRC_OHM:g}"]


def step_source(name, node, t_ps, rising=True):
    """One edge at t_ps behind RSRC_OHM."""
    a, b = ("0", "{vdd}") if rising else ("{vdd}", "0")
    return [f"{name} {node}_s 0 PWL(0 {a} {t_ps - EDGE_PS / 2:.3f}p {a} {t_ps + EDGE_PS / 2:.3f}p {b})",
            f"R{name[1:]} {node}_s {node} {RSRC_OHM:g}"]


def level_source(name, node, level):
    """A static level behind RSRC_OHM."""
    return [f"{name} {node}_s 0 {level}", f"R{name[1:]} {node}_s {node} {RSRC_OHM:g}"]


def static(name, node, high, supply="{vdd}"):
    return f"{name} {node} 0 {supply if high else 0}"


def ports(names):
    """Instance ports wrapped onto continuation lines."""
    out, line = [], ""
    for w in names:
        if line and len(line) + 1 + len(w) > 100:
            out.append(line)
            line = "+ " + w
        else:
            line = f"{line} {w}" if line else w
    return "\n".join(out + [line])


TX_PORTS = ([f"d16_{k}" for k in range(16)] + list(txclk.CLOCK_NODES)
            + [f"pu_en_{k}" for k in range(NSEG)] + [f"pd_en_{k}" for k in range(NSEG)]
            + [f"bst_en_{k}" for k in range(NSEG)] + ["bdly_0", "bdly_1", "pad"])
RX_PORTS = (["dq", "strb"] + [f"vref_code_{k}" for k in range(6)]
            + [f"cko_trim_{k}" for k in range(6)]
            + ["rn", "rck"] + [f"rx_{k}" for k in range(16)])


def code_th_levels(code):
    """code_th_0..code_th_126: thermometer, code c sets the first c high."""
    from ambl import strobe
    bits = list(strobe.code_bits(code))
    if len(bits) != NCODE - 1:
        raise LaneError(f"strobe.code_bits({code}) gave {len(bits)} levels, expected {NCODE - 1}")
    return bits


def transmit_sources(words, codes):
    L = ["* bench clocks and words behind the bench impedance (ambl/txclk.py phases)"]
    L += txclk.clock_sources(T0_PS, rsrc=RSRC_OHM)
    L += txclk.word_sources(words, T0_PS, rsrc=RSRC_OHM)
    L += ["* driver codes: static levels, DC sources"]
    for k in range(NSEG):
        L.append(static(f"Vpu{k}", f"pu_en_{k}", k < codes["n_pu"]))
        L.append(static(f"Vpd{k}", f"pd_en_{k}", k < codes["n_pd"]))
        L.append(static(f"Vbs{k}", f"bst_en_{k}", k < codes["bst"]))
    L.append(static("Vbd0", "bdly_0", codes["bdly"][0]))
    L.append(static("Vbd1", "bdly_1", codes["bdly"][1]))
    return L


def strobe_sources(codes):
    """Bench DQS pair behind RSRC_OHM a side, chan_dqs, strobe_path at a static code."""
    tr = codes["dqs_rise_ps"]
    L = ["* strobe: bench differential source into chan_dqs and strobe_path"]
    L += [f"Vdqsp dqsp_s 0 {txclk.pulse(tr, T6_PS, '0', '{vdd}')}",
          f"Vdqsn dqsn_s 0 {txclk.pulse(tr, T6_PS, '{vdd}', '0')}",
          f"Rdqsp dqsp_s dqsp {RSRC_OHM:g}", f"Rdqsn dqsn_s dqsn {RSRC_OHM:g}",
          "Xchs dqsp dqsn dqs_rp dqs_rn chan_dqs"]
    L += ["* strobe delay code: static levels on vdd_dqs, DC sources"]
    for k, b in enumerate(code_th_levels(codes["dly"])):
        L.append(static(f"Vct{k}", f"code_th_{k}", b))
    L.append(ports(["Xstb", "dqs_rp", "dqs_rn"] + [f"code_th_{k}" for k in range(NCODE - 1)]
                   + ["spine", "vdd_dqs", "0", "strobe_path"]))
    return L


def receive_codes(codes, rn_release_ps):
    L = ["* vref code: static levels, DC sources"]
    for k in range(6):
        L.append(static(f"Vvc{k}", f"vref_code_{k}", (codes["vref"] >> k) & 1))
    L += ["* ck_o trim code: static levels, DC sources (code 32 unless trained)"]
    for k in range(6):
        L.append(static(f"Vck{k}", f"cko_trim_{k}", (codes.get("cko", 32) >> k) & 1))
    L += ["* reset of div8, released at the word clock's capture edge"]
    L += step_source("Vrn", "rn", rn_release_ps + EDGE_PS / 2)
    return L


def tran_lines(tstop_ps, saves, outfile, tmax_ps, solver, acct=False):
    L = []
    if solver == "klu":
        L.append(".option klu")
    if acct:
        L.append(".option acct")
    L.append(f".tran 0.1p {tstop_ps:.1f}p 0 {tmax_ps:g}p uic")
    L.append(".save " + " ".join(saves))
    # .option acct alone prints nothing when a .control block runs the analysis
    report = ["rusage all"] if acct else []
    L += [".control", "run"] + report + [f"wrdata {outfile} " + " ".join(saves), ".endc", ".end"]
    return L


def vref_volts(codes):
    return (lanecheck.VREF_BASE + codes["vref"] / lanecheck.VREF_DIV) * float(codes["vdd"])


# ---------------------------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------------------------

def run_deck(deck, wd, name, outfile, saves, tstop_ps, timeout_s=DECK_LIMIT_S):
    """Run a deck; the output must hold every saved vector up to the stop time."""
    spice.run(deck, wd, outputs=[outfile], name=name, timeout_s=timeout_s)
    return lanecheck.read_transient(pathlib.Path(wd) / outfile, tstop_ps, len(saves))


def rising(t_ps, v, vth):
    return lanecheck.rising_edges(t_ps, v, vth)


def driver_codes(corner, wd, vdd):
    """(n_pu, n_pd) for 50 ohm at the corner, from ambl.drvcodes.codes_for_50ohm.

    A count outside 4..60 (DR7: at least 4 codes of margin at both ends) stops the lane: a
    pull-up or pull-down count of 0 or 64 is a driver that cannot be set (doc/notes/lane.md).
    """
    n_pu, n_pd = drvcodes.codes_for_50ohm(corner, wd)
    for half, n in (("pu", n_pu), ("pd", n_pd)):
        if not 4 <= n <= NSEG - 4:
            raise LaneError(f"driver count {half} = {n} for 50 ohm is outside 4..60 (DR7)")
    return n_pu, n_pd


def strobe_shape(corner, wd, cells_text, beh=()):
    """(d, d0): ck_e's delay for codes 0..127 less that of code 0, and code 0's own delay (ps).

    ambl.strobe.scan_unloaded gives the strobe path's delay of STROBE_SCAN_CODES (dqs_rx pins to
    ck_e, through this slice's branch and strb_buf on its own wires); only its shape is used here
    (d(code) - d(0)): the strobe run measures the absolute delay at code 0 with strb_buf's whole
    load, through the lane's own DQS source and pair.
    With any behavioural strobe leaf the same deck and reader (ambl.strobe.deck, read_run) are
    run without the strobe bench's initial conditions, which name transistor-internal nodes: the
    behavioural path starts from its operating point instead, and n_per follows the strobe
    bench's rule (ambl.strobe.n_per_for) from a code-127 run of the same kind.
    """
    from . import strobe
    if not set(beh) & set(STROBE_LEAVES):
        part = strobe.scan_unloaded(corner, wd, STROBE_SCAN_CODES, netlist_text=cells_text)
        measured = np.asarray(part["ck_e_ps"], dtype=float)
        if not np.all(np.diff(measured) > 0):
            raise LaneError(f"strobe delays at codes {STROBE_SCAN_CODES} are not increasing")
        out = {"rise_ps": np.interp(np.arange(NCODE), STROBE_SCAN_CODES, measured)}
        print(f"strobe_codes_measured = {len(STROBE_SCAN_CODES)}")
    else:
        def scan(codes, n_per, name):
            text, t_sw, _ = strobe.deck(corner, codes, n_per, netlist_text=cells_text,
                                        outfile=f"{name}.dat")
            text = re.sub(r"^\.ic .*\n(\+.*\n)*", "", text, flags=re.M)
            text = re.sub(r"^(\.tran .*) uic$", r"\1", text, flags=re.M)
            spice.run(text, wd, outputs=[f"{name}.dat"], name=name)
            return strobe.read_run(pathlib.Path(wd) / f"{name}.dat", corner, codes, t_sw, n_per)
        first = scan([NCODE - 1], 8, "nper")
        need = (strobe.T_PS / 8 + strobe.RAMP_PS + strobe.SETTLE_PERIODS * strobe.T_PS
                + strobe.T_PS / 2 + first["exit_fall_ps"][0] + 25.0)
        out = scan(list(range(NCODE)), int(np.ceil(need / strobe.T_PS)), "dly")
        out["rise_ps"] = out["ck_e_ps"]
    d = np.asarray(out["rise_ps"], dtype=float)
    if d.shape != (NCODE,):
        raise LaneError(f"strobe_delays gave {d.shape} delays, expected {NCODE}")
    if not np.all(np.isfinite(d)):
        raise LaneError("strobe_delays gave a non-finite delay")
    print(f"strobe_step_mean_max_ps = {np.max(np.diff(d)):.3f}")
    print(f"strobe_range_ps = {d[-1] - d[0]:.3f}")
    return d - d[0], float(d[0])


def strobe_delays(corner, wd, cells_text, beh=()):
    """Delay (ps) from the bench DQS rising edge to ck_e rising, for codes 0..127, less a constant."""
    return strobe_shape(corner, wd, cells_text, beh)[0]



# ---------------------------------------------------------------------------------------------
# transmit run
# ---------------------------------------------------------------------------------------------

def line_bit_time_ps(i):
    """Nominal launch of line bit i (word i // 16, bit i % 16) at ser8's y, on the tt clock phases."""
    return txclk.bit_time_ps(i // 16, i % 16, "tt", T0_PS)


def aggressor_steps_ps():
    """Source steps of aggressors A and B in the transmit run."""
    return AGG_A_STEP_PS, line_bit_time_ps(TX_QUIET_BIT)


def transmit_stop_ps():
    return aggressor_steps_ps()[1] + XT_FROM_PS + XT_RECORD_PS + 10.0


def _on_grid(t, v, t_from, t_to):
    grid = np.arange(t_from, t_to + STEP_GRID_PS / 2, STEP_GRID_PS)
    return np.interp(grid, t, v)


def transmit_run(wd, header, cells_path, parents, codes, vdd, step):
    """Transmit path alone: step responses at dq, launch, levels, aggressor crosstalk (DR3).

    slice_tx with the collapsed driver into chan_dq; at dq the two samplers' inputs, their clocks
    held, against a static vref at mid-rail. The vref source sits behind the bench
    impedance too: straight on the samplers' inputs it stopped the run at 85 ps (timestep too
    small at its branch). Each step response runs from half a UI before its bit's launch until
    the next edge can reach dq. Aggressor A steps before the first bit, B after the last.
    """
    words = list(TX_WORDS)
    t_agg_a, t_agg_b = aggressor_steps_ps()
    tstop = transmit_stop_ps()
    saves = ["v(dq)", "v(pad)", "v(agg_a)", "v(agg_b)"]
    L = ["* AMBL lane: transmit run (DR3)", header.rstrip(), f".include {cells_path}",
         parents.rstrip(), "Vtx vdd_tx 0 {vdd}", "Vrx vdd_rx 0 {vdd}"]
    L += transmit_sources(words, codes)
    L.append(ports(["Xtx"] + TX_PORTS + ["vdd_tx", "0", "slice_tx"]))
    L += ["* aggressors step while the victim is quiet, A before its first bit and B after"]
    L += step_source("Vaa", "agg_a", t_agg_a)
    L += step_source("Vab", "agg_b", t_agg_b)
    L.append("Xch pad dq agg_a agg_b chan_dq")
    # The samplers' kickback on dq is 0.2 mV (sampler bench), so their clocks are held, one in
    # each state as in mission: the input carries both input capacitances and no regeneration.
    L += ["* the samplers' inputs at dq: clocks held one low and one high, static vref"]
    L += ["Vcke ck_e_s 0 0", "Vcko ck_o_s 0 {vdd}",
          f"Rcke ck_e_s ck_e {RSRC_OHM:g}", f"Rcko ck_o_s ck_o {RSRC_OHM:g}",
          "Vvref vref_s 0 {vdd/2}", f"Rvref vref_s vref {RSRC_OHM:g}",
          "Xse dq vref ck_e se seb vdd_rx 0 sampler",
          "Xso dq vref ck_o so sob vdd_rx 0 sampler"]
    L += tran_lines(tstop, saves, "tx.dat", TX_TMAX_PS, step["solver"])
    t, (dq, pad, agga, aggb) = run_deck("\n".join(L) + "\n", wd, "txrun", "tx.dat", saves, tstop)
    return read_transmit(t, dq, pad, agga, aggb, vdd, t_agg_a, t_agg_b)


def read_transmit(t, dq, pad, agga, aggb, vdd, t_agg_a, t_agg_b):
    """The transmit run's figures and responses from its waveforms (times in ps)."""
    first = TX_EDGES[0][1]
    t_first = line_bit_time_ps(first)

    # Launch: the first rising bit at the pad, a quarter rail (half the step into the open line)
    pad_mid = 0.25 * vdd
    tl = rising(t, pad, pad_mid)
    tl = tl[(tl > t_first - 150) & (tl < t_first + 200)]
    if len(tl) == 0:
        raise LaneError("transmit run: no launch edge at the pad")

    # Levels at dq before the first rise and before the first fall
    t_fall = line_bit_time_ps(TX_EDGES[1][1])
    v_low = float(np.mean(dq[(t > t_first - 40) & (t <= t_first)]))
    v_high = float(np.mean(dq[(t > t_fall - 40) & (t <= t_fall)]))
    if not v_high - v_low > 0.1 * vdd:
        raise LaneError(f"transmit run: no data at dq (high {v_high:.3f} V, low {v_low:.3f} V)")
    vmid = 0.5 * (v_high + v_low)
    te = rising(t, dq, vmid)
    te = te[(te > t_first) & (te < t_first + 400)]
    if len(te) == 0:
        raise LaneError("transmit run: the first rising bit never reaches dq")
    flight = float(te[0] - t_first)

    # Step responses: from half a UI before the launch until the next edge starts to move dq
    # (the first rise's 1 % point less 5 ps), each scaled to end on the swing: a step left a
    # millivolt short adds up over the hundreds of edges that the model superposes
    tau0 = STEP_FROM_UI * UI_PS
    swing = v_high - v_low
    first_step = _on_grid(t, dq, t_first + tau0, t_first + 4 * UI_PS) - v_low
    moving = np.nonzero(first_step > 0.01 * swing)[0]
    if len(moving) == 0:
        raise LaneError("transmit run: the first rising bit never moves dq")
    onset = tau0 + moving[0] * STEP_GRID_PS
    ends = [b for _, b in TX_EDGES[1:]] + [TX_QUIET_BIT]
    span = min(e - b for (_, b), e in zip(TX_EDGES, ends)) * UI_PS + max(tau0, onset - 5.0)
    steps = {}
    for (direction, bit), end in zip(TX_EDGES, ends):
        tb = line_bit_time_ps(bit)
        v = _on_grid(t, dq, tb + tau0, tb + span)
        s = v - v[0] if direction == "rise" else v[0] - v
        name = f"{direction}_{'even' if bit % 2 == 0 else 'odd'}"
        if not abs(s[-1] - swing) < 0.05 * swing:
            raise LaneError(f"transmit run: the {name} step ends at {s[-1]:.3f} V of "
                            f"{swing:.3f} V")
        steps[name] = s * (swing / s[-1])

    # Lone bits: the whole response from the level around them, until the next edge
    pulses = {}
    for name, bit, after in TX_PULSES:
        tb = line_bit_time_ps(bit)
        v = _on_grid(t, dq, tb + tau0, tb + (after - bit) * UI_PS + max(tau0, onset - 5.0))
        pulses[name] = v - v[0]
        if not abs(pulses[name][-1]) < 0.05 * swing:
            raise LaneError(f"transmit run: the lone {name} does not settle back ({pulses[name][-1]:.3f} V)")
    # Aggressors: source step (50 %) to its pad at a quarter rail, and the crosstalk at dq
    ta = rising(t, agga, pad_mid)
    ta = ta[ta > t_agg_a - 50]
    tb_ = rising(t, aggb, pad_mid)
    tb_ = tb_[tb_ > t_agg_b - 50]
    if len(ta) == 0 or len(tb_) == 0:
        raise LaneError("transmit run: an aggressor step never reaches its pad")
    # Crosstalk: A's record must end before the first bit reaches dq, and each must settle
    if t_agg_a + XT_FROM_PS + XT_RECORD_PS > t_first + onset:
        raise LaneError(f"transmit run: aggressor A's record runs past the first bit at dq "
                        f"({t_first + onset:.1f} ps)")
    if t_agg_b + XT_FROM_PS + XT_RECORD_PS > t[-1]:
        raise LaneError(f"transmit run: the run ends at {t[-1]:.1f} ps, before aggressor B's "
                        "record")
    crosstalk, last_ui_mv = {}, {}
    for name, ts in (("a", t_agg_a), ("b", t_agg_b)):
        v = _on_grid(t, dq, ts + XT_FROM_PS, ts + XT_FROM_PS + XT_RECORD_PS)
        crosstalk[name] = v - v[0]
        last_ui_mv[name] = 1e3 * float(np.ptp(crosstalk[name][-int(UI_PS / STEP_GRID_PS):]))
        if not last_ui_mv[name] <= XT_SETTLED_MV:
            raise LaneError(f"transmit run: aggressor {name.upper()}'s crosstalk moves "
                            f"{last_ui_mv[name]:.2f} mV in the last UI of its "
                            f"{XT_RECORD_PS:g} ps record (limit {XT_SETTLED_MV:g} mV)")
    return {
        "t_data_even_ps": float(te[0]),
        "v_high": v_high, "v_low": v_low,
        "t_launch_ps": float(tl[0]),
        "agg_delay_ps": float(ta[0] - t_agg_a),
        "agg_b_delay_ps": float(tb_[0] - t_agg_b),
        "ck6g4_to_dq_ps": float(te[0] - txclk.t6_ps(first // 16, T0_PS)),
        "flight_ps": flight,
        "onset_ps": float(onset),
        "step_tau0_ps": tau0,
        "grid_ps": STEP_GRID_PS,
        "steps": steps,
        "pulses": pulses,
        "xt_tau0_ps": XT_FROM_PS,
        "crosstalk": crosstalk,
        "xt_last_ui_mv": last_ui_mv,
    }


# ---------------------------------------------------------------------------------------------
# strobe run
# ---------------------------------------------------------------------------------------------

def rn_release_ps(cke_phase_ps, rn_phase_ps=T6_PS / 2, after_ps=RN_AFTER_PS):
    """div8's reset release: rn_phase after the first ck_e edge at or past after_ps.

    cke_phase_ps is ck_e's rising edge modulo the strobe period, in bench time.
    """
    edge = after_ps + (cke_phase_ps - after_ps) % T6_PS
    return float(edge + rn_phase_ps)


def strobe_run(wd, header, cells_path, parents, codes, vdd, step, cke_guess_ps):
    """Strobe path alone: ck_e and ck_o at code 0, and div8's first rck after its reset (DR3).

    Bench DQS at the ck6g4 phase, chan_dqs and strobe_path into slice_rx, whose strb_buf sees its
    own load; dq is held at a static level and the vref code at mid-scale. The reset is released
    half a strobe period after a ck_e edge predicted from cke_guess_ps (modulo the strobe period);
    the phase actually met is read back and must lie within a quarter period of that.
    """
    c = dict(codes, vref=32, dly=0, dqs_rise_ps=txclk.t6_ps(0, T0_PS))
    t_rn = rn_release_ps(cke_guess_ps)
    saves = ["v(ck_e)", "v(ck_o)", "v(rck)"]
    L = ["* AMBL lane: strobe run (DR3)", header.rstrip(), f".include {cells_path}",
         parents.rstrip(), "Vrx vdd_rx 0 {vdd}", "Vdqs vdd_dqs 0 {vdd}"]
    L += strobe_sources(c)
    L += receive_codes(c, t_rn - EDGE_PS / 2)
    L += ["* dq at a static level above vref"]
    L += level_source("Vdq", "dq", "{0.75*vdd}")
    L.append(ports(["Xrx", "dq", "spine"] + RX_PORTS[2:]
                   + ["ck_e", "ck_o", "vref", "vdd_rx", "0", "slice_rx"]))
    L.append(f".ic v(vref)={vref_volts(c):.6f}")
    L += tran_lines(STROBE_RUN_PS, saves, "stb.dat", step["tmax_ps"], step["solver"])
    t, (cke, cko, rck) = run_deck("\n".join(L) + "\n", wd, "stbrun", "stb.dat", saves,
                                  STROBE_RUN_PS)
    return read_strobe(t, cke, cko, rck, vdd, t_rn)


def read_strobe(t, cke, cko, rck, vdd, t_rn):
    """The strobe run's figures from its waveforms (times in ps)."""
    out = {"dqs_ref_ps": float(txclk.t6_ps(0, T0_PS) % T6_PS), "rn_release_ps": float(t_rn)}
    for name, v in (("cke", cke), ("cko", cko)):
        tc = rising(t, v, vdd / 2)
        tc = tc[tc > STROBE_READ_FROM_PS]
        if len(tc) < 4:
            raise LaneError(f"strobe run: {name} does not toggle (strobe path or strb_buf)")
        ref = eye.circular_mean_ps(tc, T6_PS)
        spread = max(abs(eye.wrap_ps(x - ref, T6_PS)) for x in tc)
        if spread > STROBE_SPREAD_LIMIT_PS:
            raise LaneError(f"strobe run: {name} edges spread by {spread:.2f} ps: the path has "
                            "not settled")
        out[f"t_{name}_ref_ps"] = float(ref)
        out[f"{name}_spread_ps"] = float(spread)

    # div8: the phase of the release after the ck_e edge before it, and the edges to the first rck
    te = rising(t, cke, vdd / 2)
    before = te[te < t_rn]
    if len(before) == 0:
        raise LaneError("strobe run: no ck_e edge before div8's reset release")
    phase = float(t_rn - before[-1])
    if abs(phase - T6_PS / 2) > RN_PHASE_TOLERANCE_PS:
        raise LaneError(f"strobe run: div8's reset released {phase:.1f} ps after a ck_e edge, "
                        f"outside {T6_PS / 2:.1f} +- {RN_PHASE_TOLERANCE_PS:.1f} ps")
    tr = rising(t, rck, vdd / 2)
    tr = tr[tr > t_rn]
    if len(tr) == 0:
        raise LaneError("strobe run: rck never rises after the reset release")
    e0 = te[te <= tr[0]]
    if len(e0) == 0 or e0[-1] <= t_rn:
        raise LaneError("strobe run: rck rose before any ck_e edge after the reset release")
    n_edges = int(np.sum((te > t_rn) & (te <= e0[-1])))
    out.update({"rn_phase_ps": phase, "rn_edges": n_edges, "rck_delay_ps": float(tr[0] - e0[-1])})
    return out


# ---------------------------------------------------------------------------------------------
# all block runs of a corner
# ---------------------------------------------------------------------------------------------

def run_blocks(corner, wd, header, cells_path, cells_text, overrides, beh, step, calibrate,
               sampler_figures, boost=BOOST_SEGMENTS, jobs=3, bdly=BOOST_DELAY, seeded=True):
    """Every block run of the corner: ck_o's trim tables, then the sampler, the strobe shape and
    the strobe run beside the driver's chain (unit conductances, calibration on them, the
    transmit run at the calibrated counts). calibrate(z_pu, z_pd, sampler) returns the logic's
    codes; sampler_figures(wd) the sampler's. ck_o's trim table is taken as drawn and, when
    seeded, under the draws of the dly bench's worst seed. Returns a dict of everything the link
    model and the lane take, with the CPU seconds of each block run in cpu_s.
    """
    from . import strobe
    wd = pathlib.Path(wd)
    vdd = float(re.search(r"^\.param\s+vdd\s*=\s*(\S+)", header, re.M).group(1))
    cpu, out = {}, {}

    def timed(name, run, *args, **kwargs):
        start = child_cpu_s()
        try:
            return run(*args, **kwargs)
        finally:
            cpu[name] = child_cpu_s() - start

    def tx_chain(f_smp):
        _, z_pu, z_pd = timed("driver units", drvcodes.unit_table, corner, wd / "drvcodes")
        cal = timed("calibration", calibrate, z_pu, z_pd, f_smp.result())
        codes = {"n_pu": int(cal["pu_code"]) + 1, "n_pd": int(cal["pd_code"]) + 1,
                 "bst": int(boost), "bdly": tuple(bdly), "vdd": vdd}
        for half in ("n_pu", "n_pd"):
            if not 4 <= codes[half] <= NSEG - 4:
                raise LaneError(f"calibrated count {half} = {codes[half]} is outside 4..60 (DR7)")
        over, n_groups = collapsed_driver(wd, codes, overrides)
        parents = parent_lines(over)
        tx = timed("transmit run", transmit_run, wd / "txrun", header, cells_path, parents, codes,
                   vdd, step)
        out.update(z_pu=z_pu, z_pd=z_pd, cal=cal, codes=codes, n_groups=n_groups,
                   parents=parents, tx=tx)

    # ck_o's trim tables stand first and alone. A strb_buf whose ck_o cannot follow the trim
    # stops the bench here, before the long runs are spent.
    seed_name = f"ck_o trim table, seed {WORST_DLY_SEED[corner]}"
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        f_cko = pool.submit(timed, "ck_o trim table", strobe.cko_trim_table, corner, wd / "cko",
                            netlist_text=cells_text, tmax_ps=CKO_TMAX_PS)
        f_seed = seeded and pool.submit(timed, seed_name, strobe.cko_trim_table, corner,
                                        wd / "cko_seed", netlist_text=cells_text,
                                        seed=WORST_DLY_SEED[corner], tmax_ps=CKO_TMAX_PS)
        cko = trim_table(f_cko.result(), "cko_trim_ps")
        seed = f_seed and dict(trim_table(f_seed.result(), "cko_trim_ps"),
                               seed=WORST_DLY_SEED[corner])

    def strobe_chain(f_shape):
        _, d0 = f_shape.result()
        # ck_e at code 0 predicted from the unloaded shape run (DQS pins to ck_e) and the source
        guess = (txclk.t6_ps(0, T0_PS) + d0 + CHAN_DQS_GUESS_PS) % T6_PS
        # slice_rx holds neither drv nor zq_replica, so the strobe run takes the plain parents
        # and need not wait for the calibrated driver
        return timed("strobe run", strobe_run, wd / "stbrun", header, cells_path,
                     parent_lines(overrides), {"vdd": vdd}, vdd, step, guess)

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        f_smp = pool.submit(timed, "sampler", sampler_figures, wd / "sampler")
        f_shape = pool.submit(timed, "strobe shape", strobe_shape, corner, wd / "strobe",
                              cells_text, beh)
        f_tx = pool.submit(tx_chain, f_smp)
        f_ck = pool.submit(strobe_chain, f_shape)
        d_shape, d0 = f_shape.result()
        f_tx.result()
        smp = f_smp.result()
        ck = f_ck.result()

    out.update(corner=corner, vdd=vdd, strobe=dict(ck, **cko), strobe_seed=seed or None,
               dly_ps=d_shape, dly0_unloaded_ps=d0, sampler=smp, cpu_s=cpu)
    return out


def trim_table(result, name):
    """ck_o's trim table, checked: 64 finite values, 0 at code 32, with ck_o's skew (ps) at code
    32."""
    values = np.asarray(result.get(name, ()), float)
    if values.shape != (64,) or not np.all(np.isfinite(values)):
        raise LaneError(f"{name} holds {values.size} values, not 64 finite ones")
    if abs(values[32]) > 1e-6:
        raise LaneError(f"{name} reads {values[32]:g} at code 32, not 0")
    out = {name: [float(v) for v in values],
           f"{name.split('_')[0]}_codes_run": [int(c) for c in result.get("codes_run", ())]}
    if name == "cko_trim_ps":
        skew = float(result.get("skew_ps", float("nan")))
        if not math.isfinite(skew):
            raise LaneError("cko_trim_table gave no finite skew_ps")
        out["skew_ps"] = skew
    return out
