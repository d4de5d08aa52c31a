"""The forwarded-strobe path: thermometer codes, its parent netlists, and its delay of every code.

The path (architecture, "Driver, calibration, receiver" and "Absolute timing (DR3)"):

    bench DQS pair -> dqs_rx -> dly_line (32 dly_cell, 127 switched loads) -> spine_drv
        -> spine (400 um, 15 other slices' branches) -> this slice's branch -> strb_buf -> ck_e, ck_o

Codes. Code c (0..127) sets code_th_0..code_th_(c-1) high (code_bits). Bit k switches load
k mod 4 of cell k div 4, so every code adds one load to the one before it.

Delays, for every code c (ps), from the bench DQS differential crossing at the dqs_rx pins:

    t_ck_e(c) = t(ck_e rises through vdd/2) - t(v(inp) - v(inn) rises through 0)
    t_ck_o(c) = t(ck_o rises through vdd/2) - t(v(inp) - v(inn) falls through 0)

and the delay line's own t_line(c) (dly_line input rising to its output rising, at vdd/2). The odd
bits' sampling instant is the even one's plus half a strobe period plus t_ck_o(c) - t_ck_e(c).

The bench DQS is a rail pulse pair behind 50 ohm a side through chan_dqs, and strb_buf drives its
load as in slice (load_lines). Two ways to step the code in one transient:

    scan       the code moves every n_per strobe periods, after both edges of the previous code
               have left the line (n_per_for); with the whole load, for a few codes (the lane)
    scan_fast  one code a strobe period, each switch placed while the node it loads is quiet
               (calibrate, fast_switch_times), timed at the spine tap; the dly bench's scan

strb_buf's ck_o trim (cko_trim_0..5, binary, code 32 nominal) is held at 32 in every deck but
two: scan_fast with trim=True steps it through its 64 codes alongside the delay codes, and
cko_trim_table measures a few codes with the whole load behind a short path for the model, and
ck_o's skew from the whole path.

scan and scan_unloaded match edges by count: the k-th rising crossing at the input gives the k-th
rising edge downstream (the path starts quiet with ck_e low). calibrate and scan_fast follow each
read edge from its input crossing node by node (PathEdges), so a pulse lost at the start leaves
them right. In both, a delay that jumps by more than half a period between two codes is an extra
or a missing edge, and fails the run.
"""
import math
import pathlib
import re

import numpy as np

from . import corners, mismatch, spice

ROOT = corners.ROOT
NCODE = 128                      # delay codes 0..127
NBITS = NCODE - 1                # thermometer levels code_th_0..code_th_126
NCELL = 32                       # dly_cell sections
LOADS_PER_CELL = 4               # two a node (x, y): four a node left the nodes unsettled at ss
UI_PS = 78.125
T_PS = 2 * UI_PS                 # strobe period, 6.4 GHz
F_HZ = 1e12 / T_PS

CELLS = ("dqs_rx", "dly_cell", "spine_drv", "strb_buf")
PARENTS = ("dly_line", "strobe_path")
# strb_buf's own load, as in slice: two samplers, two demux8 and div8
LOAD_CELLS = ("sampler", "dff", "dffr")
LOAD_PARENTS = ("demux8", "div8")

# Planned routes and loads (architecture, "Corners, mismatch, wire loads").
ROUTE_FF_PER_UM = 0.2
SPINE_UM = 400.0
SPINE_OHM_PER_UM = 0.25          # stated here: a wide upper-metal track, pre-layout; x rfac
SPINE_SECTIONS = 4
BRANCH_UM = 20.0                 # each slice's branch from the spine to its strb_buf
OTHER_SLICES = 15
# The 15 other slices' strb_buf inputs on the spine: the strobe_path parameter cin_tap. The dly
# bench measures the input at its corner (strb_buf_cin) and passes that value; the default below
# serves decks that do not (the lane), and tests/test_strobe.py fails when it is more than 10 %
# off the value measured at tt.
STRB_BUF_CIN_FF = 1.16
LINE_ROUTE_UM = 2.0              # between abutting cells, and dqs_rx/dly_line/spine_drv

# Bench strobe source (not a design value), as the lane drives it: a rail pulse pair, 15 ps edges,
# 50 ohm a side, through chan_dqs to the dqs_rx pins.
EDGE_PS = 15.0
RSRC_OHM = 50.0
CHAN_DQS = ROOT / "spice" / "chan" / "channel.sp"
CHAN_DELAY_PS = 51.0             # source to dqs_rx pins at tt: sets only where the edges fall
QUIET_PS = 300.0                 # inputs held (inp low) before the strobe starts
RAMP_PS = 10.0                   # a code bit's edge
SETTLE_PERIODS = 1               # strobe periods after a code switch before its edges are read

# ck_o trim of strb_buf: six binary bits, code 32 nominal (ck_e's side is loaded as at 32)
NTRIM = 64
TRIM_MID = 32
TRIM_BITS = 6
# strb_buf's inner nodes in the order an edge passes them: ck_e rises after p falls, e1 rises, ...
BUF_CHAIN = {"e": ("p", "e1", "e2p", "e3p", "e4p"), "o": ("q", "o1", "o2p", "o3p", "o4p")}
# the output stages' nmos gates, in phase with the last node of each chain
BUF_SIDE_NODES = {"e2n": "e4p", "o2n": "o4p"}
# codes measured by cko_trim_table; the rest interpolated
TABLE_CODES = (0, 16, 32, 48, 63)
TABLE_DLY_CODE = 64


def code_bits(code):
    """The 127 thermometer levels of a delay code: bit k is 1 when k < code (numpy int array)."""
    code = int(code)
    if not 0 <= code < NCODE:
        raise ValueError(f"delay code {code} outside 0..{NCODE - 1}")
    return (np.arange(NBITS) < code).astype(int)


def trim_bits(code):
    """The six levels of a ck_o trim code, bit 0 first."""
    code = int(code)
    if not 0 <= code < NTRIM:
        raise ValueError(f"trim code {code} outside 0..{NTRIM - 1}")
    return [(code >> k) & 1 for k in range(TRIM_BITS)]


def trim_ports(prefix="cko_trim"):
    return [f"{prefix}_{k}" for k in range(TRIM_BITS)]


def buf_line(a="spine", ck_e="ck_e", ck_o="ck_o", supply="vdd_rx", inst="Xsb", prefix="cko_trim"):
    """This slice's strb_buf, its trim pins on the nets trim_lines drives."""
    return " ".join([inst, a] + trim_ports(prefix) + [ck_e, ck_o, supply, "0", "strb_buf"])


def trim_lines(code=TRIM_MID, switches=(), prefix="cko_trim"):
    """Sources of the trim bits on vdd_rx levels: code held from the start, then each
    (time ps, code) of switches with a RAMP_PS edge."""
    out = []
    for k in range(TRIM_BITS):
        level = trim_bits(code)[k]
        if not switches:
            out.append(f"Vtr{k} {prefix}_{k} 0 {'{vdd}' if level else 0}")
            continue
        pts = ["0", "{vdd}" if level else "0"]
        for t, c in switches:
            new = trim_bits(c)[k]
            if new != level:
                a, b = ("0", "{vdd}") if new else ("{vdd}", "0")
                pts += [f"{t:.3f}p", a, f"{t + RAMP_PS:.3f}p", b]
                level = new
        out.append(f"Vtr{k} {prefix}_{k} 0 PWL({' '.join(pts)})")
    return out


def buf_chain_vectors(buf="xsb"):
    return [f"v({buf}.{n})" for side in ("e", "o") for n in BUF_CHAIN[side]]


def load_of_bit(k):
    """(cell, load, node) switched by code_th_k: load k mod 4 of cell k div 4, on x or y."""
    cell, j = divmod(int(k), LOADS_PER_CELL)
    return cell, j, "x" if j % 2 == 0 else "y"


# ---------------------------------------------------------------------------------------------
# parents (generated: a regular structure of leaves)

def _wrap(words, width=100, keep_tail=3):
    """Words as SPICE lines with '+' continuations. The last keep_tail words (the supplies and the
    subcircuit's name of an X line) stay on one line: ngspice's parameter pass read a supply left
    at the end of a physical line, before a continuation holding the name, as a parameter
    ({vdd}: doc/notes/strobe.md)."""
    words = list(words)
    tail = " ".join(words[-keep_tail:]) if keep_tail else None
    if keep_tail:
        words = words[:-keep_tail] + [tail]
    out, line = [], ""
    for w in words:
        if line and len(line) + len(w) + 1 > width:
            out.append(line)
            line = "+ " + w
        else:
            line = (line + " " + w) if line else w
    out.append(line)
    return out


CODE_PORTS = [f"code_th_{k}" for k in range(NBITS)]
# The supply port of the two parents (the place of 'vdd' in the shared port lists) is named
# vdd_dqs: ngspice-45's parameter pass handles 99 formal nodes of a subcircuit; a formal from the
# 100th on that is named like a .param (vdd) was replaced by {vdd}, a floating node
# (doc/notes/strobe.md).
SUPPLY = "vdd_dqs"
GEN_LINE = "* Generated by `python3 -m ambl.strobe --write-parents` (ambl/strobe.py): do not edit."


def dly_line_text():
    n, m = NCELL, LOADS_PER_CELL
    L = [GEN_LINE,
         f"* dly_line: the strobe delay line (parent; vdd_dqs): {n} dly_cell in series, {NBITS} switched",
         f"* loads, {NCODE} codes. Code c sets code_th_0..code_th_(c-1) high; bit k switches load k mod {m} of",
         f"* cell k div {m}, so loads are added one at a time, first in cell 0 and last in cell {n - 1}, and",
         "* each code adds one capacitor and removes none: the line is monotonic by construction, and a",
         "* one-code move changes one load, which can stretch an edge in flight by one step but never",
         f"* splits it (no runt: DR1, DR10). Cell {n - 1}'s last load (ctl_{m - 1}) is tied to vss: there is no",
         f"* {NCODE}th bit ({NBITS} = {n} x {m} - 1); it stays an off load so that cell {n - 1} is loaded as the",
         "* others.",
         "* Ports: a (in, rail strobe from dqs_rx), y (out, rail strobe in phase with a, to spine_drv),",
         "*   code_th_0..code_th_126 (in, static rail levels, thermometer), vdd_dqs vss (supply: the",
         "*   place of vdd, named vdd_dqs because ngspice's parameter pass reads a formal node past the",
         "*   99th named like a parameter, such as vdd, as that parameter).",
         f"* Leaves: dly_cell. The cells abut: each of the {n - 1} nets between them carries the two cells'",
         "*   own wire loads (0.15 fF x cfac x wlf at each end) and no route. A 2 um route (0.4 fF) on",
         "*   these nets alone loaded y more than x in every cell and stretched the falling delay by",
         "*   8.6 ps over the line at tt (doc/notes/strobe.md)."]
    L += _wrap([".subckt", "dly_line", "a", "y"] + CODE_PORTS + [SUPPLY, "vss"], keep_tail=2)
    for c in range(NCELL):
        a = "a" if c == 0 else f"n{c}"
        y = "y" if c == NCELL - 1 else f"n{c + 1}"
        ctl = [f"code_th_{LOADS_PER_CELL * c + j}" if LOADS_PER_CELL * c + j < NBITS else "vss"
               for j in range(LOADS_PER_CELL)]
        L += _wrap([f"X{c}", a, y] + ctl + [SUPPLY, "vss", "dly_cell"])
    L.append(".ends dly_line")
    return "\n".join(L) + "\n"


def strobe_path_text():
    r_sec = SPINE_OHM_PER_UM * SPINE_UM / SPINE_SECTIONS
    c_sec = ROUTE_FF_PER_UM * SPINE_UM / SPINE_SECTIONS
    c_branch = ROUTE_FF_PER_UM * BRANCH_UM
    # other slices' taps: spread along the spine, 4, 4, 4 and 3 at the ends of sections 1..4
    per = [4, 4, 4, 3]
    L = [GEN_LINE,
         "* strobe_path: the strobe path shared by 16 slices (parent; vdd_dqs, counted at a sixteenth:",
         "* DR11). dqs_rx -> dly_line -> spine_drv -> the planned spine route to 16 slices.",
         f"* Spine: {SPINE_UM:g} um at {ROUTE_FF_PER_UM:g} fF/um ({ROUTE_FF_PER_UM * SPINE_UM:g} fF x cfac x"
         f" wlf) and {SPINE_OHM_PER_UM:g} ohm/um",
         f"*   ({SPINE_OHM_PER_UM * SPINE_UM:g} ohm x rfac, stated for a wide upper-metal track, pre-layout),"
         f" as {SPINE_SECTIONS} RC sections",
         f"*   of {r_sec:g} ohm and {c_sec:g} fF. The 15 other slices hang on it as lumped loads: each its",
         f"*   {BRANCH_UM:g} um branch ({c_branch:g} fF x cfac x wlf) and its strb_buf input, the parameter",
         "*   cin_tap, 4, 4, 4 and 3 of them at the ends of sections 1 to 4. The dly bench passes cin_tap",
         "*   as measured at its corner (`python3 benches/blocks/dly.py`, cin_ff); the default is the value",
         "*   measured at tt.",
         "* spine is the far end of the spine, where this slice's branch (in slice) connects: the latest",
         "*   of the 16 taps.",
         "* Ports: inp inn (in, the strobe pair from the interposer), code_th_0..code_th_126 (in, static",
         "*   rail levels, thermometer delay code), spine (out, rail strobe at this slice's tap), vdd_dqs",
         "*   vss (supply; the place of vdd, named vdd_dqs as in dly_line). Parameter: cin_tap (one other",
         "*   slice's strb_buf input capacitance).",
         "* Leaves: dqs_rx, dly_cell (in dly_line), spine_drv. Routes this parent adds: 2 um from dqs_rx",
         "*   to dly_line and from dly_line to spine_drv; yb of dqs_rx is not used (its wire only)."]
    L += _wrap([".subckt", "strobe_path", "inp", "inn"] + CODE_PORTS
               + ["spine", SUPPLY, "vss", f"cin_tap={STRB_BUF_CIN_FF:g}f"], keep_tail=3)
    L.append(f"Xrx inp inn ry ryb {SUPPLY} vss dqs_rx")
    L += _wrap(["Xdl", "ry", "dl"] + CODE_PORTS + [SUPPLY, "vss", "dly_line"])
    L.append(f"Xsd dl sp0 {SUPPLY} vss spine_drv")
    L.append("* spine route: RC sections, the other slices' taps at the section ends")
    nodes = ["sp0", "sp1", "sp2", "sp3", "spine"]
    cr = ROUTE_FF_PER_UM * LINE_ROUTE_UM
    for s in range(SPINE_SECTIONS):
        L.append(f"Rs{s + 1} {nodes[s]} {nodes[s + 1]} {{{r_sec:g}*rfac}}")
        L.append(f"Cs{s + 1} {nodes[s + 1]} vss {{{c_sec:g}f*cfac*wlf}}")
        L.append(f"Cb{s + 1} {nodes[s + 1]} vss {{{per[s] * c_branch:g}f*cfac*wlf}}"
                 f"    ; {per[s]} other slices' branches, {BRANCH_UM:g} um each")
        L.append(f"Ci{s + 1} {nodes[s + 1]} vss {{{per[s]}*cin_tap}}"
                 f"    ; {per[s]} other slices' strb_buf inputs")
    L.append("* routes of the other nets this parent adds, one a net")
    L.append(f"Cr_ry ry vss {{{cr:g}f*cfac*wlf}}")
    L.append(f"Cr_ryb ryb vss {{{cr:g}f*cfac*wlf}}")
    L.append(f"Cr_dl dl vss {{{cr:g}f*cfac*wlf}}")
    L.append("Cw_sp0 sp0 vss {0.15f*cfac*wlf}")
    L.append(".ends strobe_path")
    return "\n".join(L) + "\n"


def write_parents():
    (ROOT / "spice/parents/dly_line.sp").write_text(dly_line_text())
    (ROOT / "spice/parents/strobe_path.sp").write_text(strobe_path_text())


# ---------------------------------------------------------------------------------------------
# the bench deck

def header(corner, wlf=None):
    """The corner's lines: by name, or (corner None) $SIGNOFF_HEADER as signoff writes it."""
    return spice.header_text(corner, wlf=wlf) if corner else spice.header_text(None, wlf=wlf)


def vdd_of(corner, wlf=None):
    """The corner's vdd (V), read from its header lines."""
    m = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header(corner, wlf), re.M)
    if not m:
        raise StrobeError("no '.param vdd=' in the corner's header")
    return float(m.group(1))


def cells_text():
    """The leaf cells of the strobe path, read from spice/cells/ (by hand, not under signoff)."""
    return "\n".join((ROOT / "spice/cells" / f"{c}.sp").read_text() for c in CELLS + LOAD_CELLS)


def parents_text():
    return "\n".join((ROOT / "spice/parents" / f"{p}.sp").read_text()
                     for p in PARENTS + LOAD_PARENTS)


def load_lines(ck_e="ck_e", ck_o="ck_o", supply="vdd_rx", tag=""):
    """strb_buf's load as in slice: the samplers, div8 on ck_e and the two demux8, with the
    static data and reference levels and the divider's reset that the load needs."""
    return [
        f"Vdq{tag} dq{tag} 0 {{vdd/2+0.05}}",
        f"Vref{tag} vref{tag} 0 {{vdd/2}}",
        f"Vrn{tag} rn{tag} 0 PWL(0 0 {QUIET_PS / 2:g}p 0 {QUIET_PS / 2 + EDGE_PS:g}p {{vdd}})",
        f"Xse{tag} dq{tag} vref{tag} {ck_e} {supply} {supply} {supply} {supply} {supply} {supply} {supply} {supply} {supply} {supply} {supply} se{tag} seb{tag} {supply} 0 sampler",
        f"Xso{tag} dq{tag} vref{tag} {ck_o} {supply} {supply} {supply} {supply} {supply} {supply} {supply} {supply} {supply} {supply} {supply} so{tag} sob{tag} {supply} 0 sampler",
        f"Xdiv{tag} {ck_e} rn{tag} rck{tag} {supply} 0 div8",
        f"Xde{tag} se{tag} {ck_e} rck{tag} " + " ".join(f"rxe{tag}_{k}" for k in range(8))
        + f" {supply} 0 demux8",
        f"Xdo{tag} so{tag} {ck_o} rck{tag} " + " ".join(f"rxo{tag}_{k}" for k in range(8))
        + f" {supply} 0 demux8",
        f"Cw_ck_e{tag} {ck_e} 0 {{0.15f*cfac*wlf}}",
        f"Cw_ck_o{tag} {ck_o} 0 {{0.15f*cfac*wlf}}"]


def n_per_for(corner, workdir, netlist_text=None, wlf=None):
    """Strobe periods per code, from a short run at code 127 (the longest line).

    Code c's edges are read at the first rising input crossing one settling period after its
    switch and at the falling crossing half a period later; that falling edge must leave the line
    (its last load) before the next switch, 25 ps to spare:
        n_per T >= T/8 + RAMP + SETTLE T + T/2 + t_exit_fall(127) + 25 ps
    """
    res = scan(corner, workdir, codes=[NCODE - 1], n_per=8, netlist_text=netlist_text, wlf=wlf,
               name="nper")
    need = T_PS / 8 + RAMP_PS + SETTLE_PERIODS * T_PS + T_PS / 2 + res["exit_fall_ps"][0] + 25.0
    return int(math.ceil(need / T_PS))


def deck(corner, codes, n_per, netlist_text=None, wlf=None, tmax_ps=1.0, save_energy=False,
         outfile="dly.dat", parents=None, cin_tap_ff=None, t_sw=None, load=True, extra_vecs=(),
         tail_periods=None, lean=False):
    """One transient: code codes[i] from switch i on; switch i at t_switch(i).

    Sources: the bench DQS pair (rail pulses, EDGE_PS edges, RSRC_OHM a side) through chan_dqs,
    held with inp low for QUIET_PS; the code bits as PWL rail levels on vdd_dqs; vdd_dqs and
    vdd_rx ideal. Load: this slice's 20 um branch between spine and strb_buf, and strb_buf's own
    load as in slice (load_lines). cin_tap_ff: the other slices' strb_buf input (fF) on the
    spine; None keeps strobe_path's default. t_sw: switch times (ps) in place of switch_time_ps,
    with n_per strobe periods after the last. load False leaves strb_buf's outputs on their own
    wires (a run measured at the spine tap). extra_vecs: further vectors written after the five.
    tail_periods: strobe periods after the last switch (default n_per + 5). lean: keep only the
    written vectors and solve with KLU, which cut a scan's CPU time by about a fifth.
    """
    return _deck(corner, codes, n_per, netlist_text, wlf, tmax_ps, save_energy, outfile, parents,
                 cin_tap_ff, t_sw, load, extra_vecs, tail_periods, lean, pins=False)


def _deck(corner, codes, n_per, netlist_text, wlf, tmax_ps, save_energy, outfile, parents,
          cin_tap_ff, t_sw, load, extra_vecs, tail_periods, lean, pins, options=(), trim=TRIM_MID,
          trim_switches=(), chain=False):
    """deck's text; pins True drives the dqs_rx pins from pins_source_lines, without chan_dqs.
    options: further .options lines. trim, trim_switches: the ck_o trim code (trim_lines).
    chain True writes strb_buf's inner nodes after the other vectors (buf_chain_vectors)."""
    codes = [int(c) for c in codes]
    hdr = header(corner, wlf)
    cells = netlist_text if netlist_text is not None else cells_text()
    if t_sw is None:
        t_sw = [switch_time_ps(i, n_per) for i in range(len(codes))]
    t_stop = t_sw[-1] + (n_per + 5 if tail_periods is None else tail_periods) * T_PS
    # the pair crosses at the dqs_rx pins at QUIET_PS + T/4 + k T, as switch_time_ps assumes
    td = QUIET_PS + T_PS / 4 - CHAN_DELAY_PS - EDGE_PS / 2
    pw = T_PS / 2 - EDGE_PS
    L = [f"* dly bench: strobe path, codes {codes[0]}..{codes[-1]} ({len(codes)} steps),"
         f" {n_per} strobe periods a code", hdr, cells, parents or parents_text()]
    if pins:
        L += ["Vdqs vdd_dqs 0 {vdd}", "Vrx vdd_rx 0 {vdd}"] + pins_source_lines()
    else:
        L += [f".include {CHAN_DQS}", "Vdqs vdd_dqs 0 {vdd}", "Vrx vdd_rx 0 {vdd}",
              f"Vsp dqsp_s 0 PULSE(0 {{vdd}} {td:.3f}p {EDGE_PS:g}p {EDGE_PS:g}p {pw:.3f}p {T_PS:.3f}p)",
              f"Vsn dqsn_s 0 PULSE({{vdd}} 0 {td:.3f}p {EDGE_PS:g}p {EDGE_PS:g}p {pw:.3f}p {T_PS:.3f}p)",
              f"Rsp dqsp_s dqsp {RSRC_OHM:g}",
              f"Rsn dqsn_s dqsn {RSRC_OHM:g}",
              "Xchs dqsp dqsn inp inn chan_dqs"]
    # code bits: bit k is high from the first switch whose code exceeds k
    for k in range(NBITS):
        pts = ["0", "0" if codes[0] <= k else "{vdd}"]
        level = codes[0] > k
        for i in range(1, len(codes)):
            new = codes[i] > k
            if new != level:
                t = t_sw[i]
                a, b = ("0", "{vdd}") if new else ("{vdd}", "0")
                pts += [f"{t:.3f}p", a, f"{t + RAMP_PS:.3f}p", b]
                level = new
        L.append(f"Vc{k} code_th_{k} 0 PWL({' '.join(pts)})")
    tap = [f"cin_tap={cin_tap_ff:.4g}f"] if cin_tap_ff is not None else []
    L += _wrap(["Xstb", "inp", "inn"] + CODE_PORTS + ["spine", "vdd_dqs", "0", "strobe_path"] + tap,
               keep_tail=3 + len(tap))
    L += initial_lines()
    L += ["* this slice: its 20 um branch (as in slice), strb_buf and its load",
          f"Cbr spine 0 {{{ROUTE_FF_PER_UM * BRANCH_UM:g}f*cfac*wlf}}",
          buf_line()]
    L += trim_lines(trim, trim_switches)
    if load:
        L += load_lines()
    vecs = "v(inp)-v(inn) v(ck_e) v(ck_o) v(xstb.ry) v(xstb.dl)"
    if extra_vecs:
        vecs += " " + " ".join(extra_vecs)
    if chain:
        vecs += " " + " ".join(buf_chain_vectors())
    if save_energy:
        vecs += " i(vdqs) i(vrx)"
    if lean:
        saved = dict.fromkeys(vecs.replace("v(inp)-v(inn)", "v(inp) v(inn)").split())
        L += _wrap([".save"] + list(saved), keep_tail=0)
        L.append(".options klu")
    L += list(options)
    L += [f".tran {tmax_ps:g}p {t_stop:.3f}p 0 {tmax_ps:g}p uic",
          ".control", "run", f"wrdata {outfile} {vecs}", ".endc", ".end"]
    return "\n".join(L) + "\n", t_sw, t_stop


# Scan source at the dqs_rx pins, in place of chan_dqs: a pulse pair about vdd/2, close to what
# the channel delivers (a differential amplitude of 0.79 vdd and 30 ps from 20 to 80 % at tt,
# 0.72 vdd and 32 ps at ss), 50 ohm a side. dqs_rx squares it; its own delay with the channel
# comes from strb_buf_delays.
PINS_SWING = 0.8                 # differential amplitude / vdd
PINS_EDGE_PS = 50.0              # 0 to 100 %, so about 30 ps from 20 to 80 %


def pins_source_lines():
    """The pulse pair at the dqs_rx pins: crossings at QUIET_PS + T/4 + k T, as through chan_dqs."""
    td = QUIET_PS + T_PS / 4 - PINS_EDGE_PS / 2
    pw = T_PS / 2 - PINS_EDGE_PS
    lo, hi = f"{{vdd*{(1 - PINS_SWING) / 2:g}}}", f"{{vdd*{(1 + PINS_SWING) / 2:g}}}"
    e = f"{PINS_EDGE_PS:g}p"
    return [f"Vsp dqsp_s 0 PULSE({lo} {hi} {td:.3f}p {e} {e} {pw:.3f}p {T_PS:.3f}p)",
            f"Vsn dqsn_s 0 PULSE({hi} {lo} {td:.3f}p {e} {e} {pw:.3f}p {T_PS:.3f}p)",
            f"Rsp dqsp_s inp {RSRC_OHM:g}",
            f"Rsn dqsn_s inn {RSRC_OHM:g}"]


def initial_lines(stb="xstb", buf="xsb", spine="spine", ck_e="ck_e", ck_o="ck_o", card=".ic"):
    """.ic (or .nodeset) lines for the path's quiet start (inp below inn: ck_e low, ck_o high).

    stb: the strobe_path instance, buf: this slice's strb_buf instance (None leaves it out).
    The operating point of the path needed gmin and then source stepping (with or without
    .nodeset), so the dly bench skips it: .tran ... uic from these levels, the rest at 0 V, and
    QUIET_PS of settling before the strobe starts (doc/notes/strobe.md).
    """
    lv = {}
    lv[f"{stb}.ry"] = 0
    lv[f"{stb}.ryb"] = "H"
    for a, b in (("oa", 0), ("na", "H"), ("ob", "H"), ("nb", 0)):
        lv[f"{stb}.xrx.{a}"] = b
    for c in range(NCELL):
        lv[f"{stb}.xdl.x{c}.x"] = "H"
        lv[f"{stb}.xdl.{'y' if c == NCELL - 1 else f'n{c + 1}'}"] = 0
        for j in range(LOADS_PER_CELL):
            lv[f"{stb}.xdl.x{c}.m{j}"] = 0
    lv.pop(f"{stb}.xdl.y")
    lv[f"{stb}.dl"] = 0
    for a, b in (("d1", "H"), ("d2", 0), ("d3", "H")):
        lv[f"{stb}.xsd.{a}"] = b
    for n in ("sp0", "sp1", "sp2", "sp3"):
        lv[f"{stb}.{n}"] = 0
    lv[spine] = 0
    if buf:
        for a, b in buf_levels().items():
            lv[f"{buf}.{a}"] = b
        lv[ck_e] = 0
        lv[ck_o] = "H"
    out, line = [], card
    for n, b in lv.items():
        item = f" v({n})={{vdd}}" if b == "H" else f" v({n})=0"
        if len(line) + len(item) > 100:
            out.append(line)
            line = "+"
        line += item
    out.append(line)
    return out


def switch_time_ps(i, n_per):
    """Switch i: its bit's ramp ends an eighth of a period before a rising input crossing."""
    # rising differential crossings at QUIET_PS + T/4 + k T (sine with phase -90 degrees)
    return round(QUIET_PS + T_PS / 4 + (1 + i * n_per) * T_PS - T_PS / 8 - RAMP_PS)   # whole ps


def run_deck(text, workdir, seed=None, **kwargs):
    """spice.run on the deck, or on its copy with the mismatch draws of a seed (ambl.mismatch,
    every included netlist inlined first)."""
    if seed is not None:
        text = mismatch.apply(mismatch.inline(text), seed)
    return spice.run(text, workdir, **kwargs)


# ---------------------------------------------------------------------------------------------
# reading the run

def crossings(t, v, level, rising):
    s = v - level
    if rising:
        idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])


class StrobeError(RuntimeError):
    """A strobe run whose edges cannot be matched or were disturbed by a code switch."""


def read_run(path, corner, codes, t_sw, n_per, vdd=None):
    """Delays (ps) of every code from the run's waveforms; energies per strobe period (fJ)."""
    t, cols = spice.read_wrdata(path)
    t = t * 1e12
    vdd = vdd if vdd is not None else vdd_of(corner)
    vd, cke, cko, ry, dl = cols[:5]
    tin_r = crossings(t, vd, 0.0, True)
    tin_f = crossings(t, vd, 0.0, False)
    te_r = crossings(t, cke, vdd / 2, True)
    to_r = crossings(t, cko, vdd / 2, True)
    ta_r = crossings(t, ry, vdd / 2, True)
    ta_f = crossings(t, ry, vdd / 2, False)
    tl_r = crossings(t, dl, vdd / 2, True)
    tl_f = crossings(t, dl, vdd / 2, False)
    tin_r = tin_r[tin_r > QUIET_PS]
    tin_f = tin_f[tin_f > QUIET_PS]
    # edges before the strobe starts are the start-up settling (uic), not strobe edges
    te_r, to_r, ta_r, ta_f, tl_r, tl_f = (x[x > tin_r[0]] for x in (te_r, to_r, ta_r, ta_f, tl_r, tl_f))
    # count matching: the k-th rising input crossing launches the k-th rising edge of ck_e,
    # of the line's input and of the line's output; the k-th falling crossing the k-th ck_o rise
    n = min(len(tin_r), len(te_r), len(ta_r), len(tl_r))
    m = min(len(tin_f), len(to_r), len(ta_f), len(tl_f))
    out = {k: np.full(len(codes), np.nan)
           for k in ("ck_e_ps", "ck_o_ps", "line_ps", "line_fall_ps", "exit_fall_ps")}
    for i, t0 in enumerate(t_sw):
        # one strobe period to settle after the ramp, then the next rising and falling crossings
        kr = int(np.searchsorted(tin_r, t0 + RAMP_PS + SETTLE_PERIODS * T_PS))
        kf = int(np.searchsorted(tin_f, t0 + RAMP_PS + SETTLE_PERIODS * T_PS))
        if kr >= n or kf >= m:
            raise StrobeError(f"code step {i}: the run ended before its edges came out")
        nxt = t_sw[i + 1] if i + 1 < len(t_sw) else math.inf
        if tl_r[kr] >= nxt or tl_f[kf] >= nxt:
            raise StrobeError(f"code step {i}: its edges were still in the line at the next switch "
                              f"({tl_f[kf]:.1f} ps against {nxt:.1f} ps): raise n_per")
        out["ck_e_ps"][i] = te_r[kr] - tin_r[kr]
        out["ck_o_ps"][i] = to_r[kf] - tin_f[kf]
        out["line_ps"][i] = tl_r[kr] - ta_r[kr]
        out["line_fall_ps"][i] = tl_f[kf] - ta_f[kf]
        out["exit_fall_ps"][i] = tl_f[kf] - tin_f[kf]
    one = np.abs(np.diff(codes)) <= 1          # only one-code moves are held to continuity
    for key in ("ck_e_ps", "ck_o_ps"):
        jump = np.where(one, np.abs(np.diff(out[key])), 0.0)
        if np.any(jump > T_PS / 2):
            i = int(np.argmax(jump))
            raise StrobeError(f"{key}: delay jumps by {jump[i]:.1f} ps between steps {i} and {i + 1}:"
                              " an extra or missing strobe edge")
    return out


def scan(corner, workdir, codes=None, n_per=None, netlist_text=None, wlf=None, name="dly",
         parents=None, cin_tap_ff=None):
    """Run the path over the given codes (default 0..127 upwards) and return delays by code."""
    codes = list(range(NCODE)) if codes is None else [int(c) for c in codes]
    n_per = n_per or n_per_for(corner, workdir, netlist_text=netlist_text, wlf=wlf)
    text, t_sw, _ = deck(corner, codes, n_per, netlist_text=netlist_text, wlf=wlf,
                         outfile=f"{name}.dat", parents=parents, cin_tap_ff=cin_tap_ff)
    spice.run(text, workdir, outputs=[f"{name}.dat"], name=name)
    vdd = vdd_of(corner, wlf)
    res = read_run(pathlib.Path(workdir) / f"{name}.dat", corner, codes, t_sw, n_per, vdd=vdd)
    res["code"] = np.array(codes)
    res["n_per"] = n_per
    return res


def scan_unloaded(corner, workdir, codes, netlist_text=None, wlf=None, name="shape"):
    """Delays of the given codes with strb_buf's outputs on their own wires (deck's load=False).

    strb_buf's own delay does not depend on the code, so the shape d(c) - d(0) is that of the
    loaded path at about a quarter of the cost. n_per follows n_per_for's rule from an unloaded
    code-127 run: the line's exit does not see strb_buf's load.
    """
    codes = [int(c) for c in codes]
    vdd = vdd_of(corner, wlf)

    def run(run_codes, n_per, run_name):
        text, t_sw, _ = deck(corner, run_codes, n_per, netlist_text=netlist_text, wlf=wlf,
                             outfile=f"{run_name}.dat", load=False)
        spice.run(text, workdir, outputs=[f"{run_name}.dat"], name=run_name)
        return read_run(pathlib.Path(workdir) / f"{run_name}.dat", corner, run_codes, t_sw,
                        n_per, vdd=vdd)

    first = run([NCODE - 1], 8, f"{name}_nper")
    need = T_PS / 8 + RAMP_PS + SETTLE_PERIODS * T_PS + T_PS / 2 + first["exit_fall_ps"][0] + 25.0
    n_per = int(math.ceil(need / T_PS))
    res = run(codes, n_per, name)
    res["code"] = np.array(codes)
    res["n_per"] = n_per
    return res


def energy_per_period(corner, workdir, code, netlist_text=None, n_per=14, n_avg=8, name="energy"):
    """Energy (fJ) a strobe period at a fixed code: vdd_dqs (strobe path) and vdd_rx (strb_buf).

    The code is held from t = 0; the average is taken over the run's last n_avg whole periods,
    when the line has long filled. Integral of each supply's current times vdd.
    """
    text, t_sw, t_stop = deck(corner, [code], n_per, netlist_text=netlist_text, save_energy=True,
                              outfile=f"{name}.dat")
    spice.run(text, workdir, outputs=[f"{name}.dat"], name=name)
    t, cols = spice.read_wrdata(pathlib.Path(workdir) / f"{name}.dat")
    vdd = vdd_of(corner)
    # window: n_avg periods ending at the last rising input crossing before the stop
    k_last = math.floor((t_stop - QUIET_PS - T_PS / 4) / T_PS)
    b = (QUIET_PS + T_PS / 4 + k_last * T_PS) * 1e-12
    a = b - n_avg * T_PS * 1e-12
    out = {}
    for key, col in (("e_dqs_fj", cols[5]), ("e_rx_fj", cols[6])):
        sel = (t >= a) & (t <= b)
        out[key] = float(-np.trapezoid(col[sel], t[sel]) * vdd / n_avg * 1e15)
    return out


# ---------------------------------------------------------------------------------------------
# one code a strobe period (the dly bench's scan)

def bit_node(b, stb="xstb"):
    """The line node that code bit b loads, as named in the bench deck."""
    cell, j, node = load_of_bit(b)
    if node == "x":
        return f"{stb}.xdl.x{cell}.x"
    return f"{stb}.dl" if cell == NCELL - 1 else f"{stb}.xdl.n{cell + 1}"


def calibrate(corner, workdir, netlist_text=None, wlf=None, cin_tap_ff=None, n_per=7,
              name="cal", seed=None, codes=(0, NCODE - 1), tail_periods=None, load=True,
              tmax_ps=1.0, pins=False, options=()):
    """Codes 0 and 127 (or code 127 alone) with strb_buf's whole load, n_per periods each.

    Gives the absolute delays of the codes, strb_buf's own delays (spine tap to ck_e rising and
    to ck_o rising) and, at code 127, the time each loaded line node is crossed after the input
    crossing that launched the edge (rising and falling), which places the scan's switches.
    Code 0's edges must leave the line within n_per periods (the reading fails otherwise), and
    code 127's reach ck_o within n_per + 5 periods (tail_periods). Code 127 alone is held from
    the start, read from the fourth strobe period, and the run ends n_per + 3 periods after the
    third. load False leaves strb_buf's outputs on their wires, as in scan_fast: its buf_e_ps and
    buf_o_ps are then not the slice's (strb_buf_delays gives those).
    """
    codes = [int(c) for c in codes]
    if codes[-1] != NCODE - 1 or len(codes) > 2:
        raise ValueError(f"calibrate takes codes 0 and {NCODE - 1}, or {NCODE - 1} alone")
    # code 127 alone is read from the fourth period: while the path settled from rest, the
    # first two periods' delays at ss were up to 4.5 ps (ck_e) and 8.8 ps (ck_o) off, the third 0.1 ps
    t_sw = None if len(codes) == 2 else [switch_time_ps(0, n_per) + T_PS]
    if len(codes) == 1 and tail_periods is None:
        tail_periods = n_per + 3
    bits = [bit_node(b) for b in range(NBITS)]
    text, t_sw, _ = _deck(corner, codes, n_per, netlist_text, wlf, tmax_ps, False, f"{name}.dat",
                          None, cin_tap_ff, t_sw, load, ["v(spine)"] + [f"v({n})" for n in bits],
                          tail_periods, True, pins, options)
    run_deck(text, workdir, seed, outputs=[f"{name}.dat"], name=name)
    return read_calibration(pathlib.Path(workdir) / f"{name}.dat", t_sw, n_per,
                            vdd_of(corner, wlf), codes)


def _input_and_spine_edges(t, cols, vdd):
    """Rising and falling crossings of the differential input (column 0, after the quiet start)
    and of the spine (column 5)."""
    tin_r = crossings(t, cols[0], 0.0, True)
    tin_f = crossings(t, cols[0], 0.0, False)
    tin_r, tin_f = tin_r[tin_r > QUIET_PS], tin_f[tin_f > QUIET_PS]
    sp_r = crossings(t, cols[5], vdd / 2, True)
    sp_f = crossings(t, cols[5], vdd / 2, False)
    return tin_r, tin_f, sp_r, sp_f


class PathEdges:
    """Crossings of every saved vector of a dly run (columns as deck writes them with the bit
    nodes as extra vectors), and the walk of one strobe edge along the path.

    An edge is followed from the input crossing that launched it: at each node in path order the
    first crossing of the right polarity after the one before (dqs_rx and every cell's second
    inverter keep the polarity, each cell's x node inverts it), then the spine tap, then the
    first rising ck_e (rising edge) or ck_o (falling edge). A pulse lost on the way, such as a
    runt first pulse from rest, leaves later edges as they are, which counting edges from the
    start did not (a run at ss with one seed read every delay a period long).
    """

    def __init__(self, t, cols, vdd):
        self.cols = len(cols)
        levels = [0.0] + [vdd / 2] * (len(cols) - 1)
        self.rise = [crossings(t, c, lv, True) for c, lv in zip(cols, levels)]
        self.fall = [crossings(t, c, lv, False) for c, lv in zip(cols, levels)]
        bits = [bit_node(b) for b in range(NBITS)]
        self.order = list(dict.fromkeys(bits))
        self.column = {n: 6 + bits.index(n) for n in self.order}
        first = 6 + NBITS
        self.chain = (BufChain(t, cols[first:], vdd, cols[1], cols[2]) if len(cols) > first
                      else None)

    def _next(self, col, rising, after):
        x = self.rise[col] if rising else self.fall[col]
        k = int(np.searchsorted(x, after, side="right"))
        if k >= len(x):
            raise StrobeError(f"an edge launched before {after:.1f} ps never reached column {col}")
        return float(x[k])

    def walk(self, t0, rising):
        """Times (ps) at which the edge launched at t0 crosses ry, each line node, dl, the spine
        tap and the strb_buf output of its phase."""
        out = {"ry": self._next(3, rising, t0)}
        t = out["ry"]
        nodes = {}
        for n in self.order:
            t = self._next(self.column[n], rising != n.endswith(".x"), t)
            nodes[n] = t
        out["nodes"], out["dl"] = nodes, t
        out["spine"] = self._next(5, rising, t)
        if self.chain is not None:
            # a trim scan can stop ck_o at its top codes (read_trim); the caller checks
            try:
                out["ck"] = self.chain.walk(out["spine"], "e" if rising else "o",
                                            f"strb_buf output of the edge launched at {t0:.1f} ps")
            except StrobeError:
                out["ck"] = math.nan
        else:
            out["ck"] = self._next(1 if rising else 2, True, out["spine"])
        return out


def read_calibration(path, t_sw, n_per, vdd, codes=(0, NCODE - 1)):
    """The figures of calibrate from its waveform file."""
    bits = [bit_node(b) for b in range(NBITS)]
    t, cols = spice.read_wrdata(path)
    t = t * 1e12
    tin_r, tin_f, _, _ = _input_and_spine_edges(t, cols, vdd)
    edges = PathEdges(t, cols, vdd)
    keys = ("ck_e_ps", "ck_o_ps", "line_ps", "exit_fall_ps", "tap_r_ps", "tap_f_ps")
    out = {k: [] for k in keys}
    for i, t0 in enumerate(t_sw):
        kr = int(np.searchsorted(tin_r, t0 + RAMP_PS + SETTLE_PERIODS * T_PS))
        kf = int(np.searchsorted(tin_f, t0 + RAMP_PS + SETTLE_PERIODS * T_PS))
        if kr >= len(tin_r) or kf >= len(tin_f):
            raise StrobeError(f"code step {i}: the run ended before its edges came out")
        wr, wf = edges.walk(tin_r[kr], True), edges.walk(tin_f[kf], False)
        nxt = t_sw[i + 1] if i + 1 < len(t_sw) else math.inf
        if max(wr["dl"], wf["dl"]) >= nxt:
            raise StrobeError(f"code step {i}: its edges were still in the line at the next switch "
                              f"({max(wr['dl'], wf['dl']):.1f} ps against {nxt:.1f} ps): raise n_per")
        for key, value in (("ck_e_ps", wr["ck"] - tin_r[kr]), ("ck_o_ps", wf["ck"] - tin_f[kf]),
                           ("line_ps", wr["dl"] - wr["ry"]), ("exit_fall_ps", wf["dl"] - tin_f[kf]),
                           ("tap_r_ps", wr["spine"] - tin_r[kr]), ("tap_f_ps", wf["spine"] - tin_f[kf])):
            out[key].append(value)
    out = {k: np.array(v) for k, v in out.items()}
    if not np.all(np.isfinite(out["ck_e_ps"])) or not np.all(np.isfinite(out["ck_o_ps"])):
        raise StrobeError("calibrate: a read edge never came out of strb_buf")
    out["tin_r0_ps"] = float(tin_r[0])
    out["buf_e_ps"] = out["ck_e_ps"] - out["tap_r_ps"]
    out["buf_o_ps"] = out["ck_o_ps"] - out["tap_f_ps"]
    # every loaded node's crossing by the last code's read edges
    out["pass_r_ps"] = np.array([wr["nodes"][n] - tin_r[kr] for n in bits])
    out["pass_f_ps"] = np.array([wf["nodes"][n] - tin_f[kf] for n in bits])
    return out


def fast_switch_times(cal, m0=4, at=0.5):
    """Switch times (ps) for codes 0..127, one code a strobe period.

    Switch b turns bit b on (code b + 1) midway between the falling edge of one period and the
    rising edge of the next at the node it loads, so that every node is quiet while its load
    moves. Code c is then read from the edges launched by input period m0 + c - 1 (the first
    period, from rest, is 5 ps short at the pins, so m0 leaves it out): they cross the
    node of bit c - 1 after its switch and the node of bit c before the next one. Entry 0 is a
    dummy one period before the first switch (code 0 holds from the start).
    """
    pr, pf = cal["pass_r_ps"], cal["pass_f_ps"]
    # whole ps: a switch at a fraction of a ps once ended a run with 'timestep too small'
    t = [round(cal["tin_r0_ps"] + (m0 + b) * T_PS + pf[b] - T_PS / 2
               + at * (pr[b] - pf[b] + T_PS / 2) - RAMP_PS / 2) for b in range(NBITS)]
    return [t[0] - T_PS] + t


def scan_fast(corner, workdir, cal, netlist_text=None, wlf=None, cin_tap_ff=None, m0=4,
              name="scan", seed=None, tmax_ps=1.0, buf=None, pins=False, options=(), at=0.5,
              trim=False):
    """Every code 0..127 in one transient, one code a strobe period, timed at the spine tap.

    strb_buf's outputs carry only their wires here (its input loads the tap as in the slice);
    its own delays with its whole load come from calibrate, or from buf (strb_buf_delays), and
    are added. Every read edge is checked to cross the switched nodes on the right side of their
    switches. tmax_ps: the largest time step. trim True also steps the ck_o trim through every
    code, two delay codes each (trim_switch_times), and reads its table (read_scan, "trim").
    """
    codes = list(range(NCODE))
    t_sw = fast_switch_times(cal, m0, at)
    # the last code's edges cross its node within a period of the last switch, then reach the
    # spine tap, half a period later the falling one, and both pass strb_buf (up to 160 ps at ss
    # with the trim at 63); a period to spare
    b = NBITS - 1
    rest = max(cal["tap_r_ps"].max() - cal["pass_r_ps"][b], cal["tap_f_ps"].max() - cal["pass_f_ps"][b])
    tail = int(math.ceil((3.0 * T_PS + rest) / T_PS))
    bits = [bit_node(b) for b in range(NBITS)]
    trim_sw = trim_switch_times(cal, m0) if trim else ()
    text, _, _ = _deck(corner, codes, tail, netlist_text, wlf, tmax_ps, False, f"{name}.dat", None,
                       cin_tap_ff, t_sw, False, ["v(spine)"] + [f"v({n})" for n in bits], tail,
                       True, pins, options, trim=0 if trim else TRIM_MID, trim_switches=trim_sw,
                       chain=True)
    run_deck(text, workdir, seed, outputs=[f"{name}.dat"], name=name)
    return read_scan(pathlib.Path(workdir) / f"{name}.dat", cal, vdd_of(corner, wlf), m0, buf, at,
                     trim_sw)


def trim_switch_times(cal, m0=4):
    """(time ps, trim code) of the scan's trim steps: code i from a switch every two strobe
    periods, the first two periods after code 127's falling edge of the first read period would
    reach the tap. Each window then holds two edges at strb_buf, and read_trim takes the first
    one that met a settled load."""
    first = cal["tin_r0_ps"] + (m0 - 1) * T_PS + T_PS / 2 + float(cal["tap_f_ps"][-1]) + 2 * T_PS
    return [(float(round(first + 2 * T_PS * (i - 1))), i) for i in range(1, NTRIM)]


def tap_delays(walks, tin_r, tin_f, reads, buf=None):
    """Pins to spine tap (ps) of each walked (rising, falling) pair. When buf holds dqs_rx's own
    delays (rx_r_ps, rx_f_ps: a scan without chan_dqs), they replace the scan's pins to ry."""
    if buf is not None and "rx_r_ps" in buf:
        return (np.array([buf["rx_r_ps"] + wr["spine"] - wr["ry"] for wr, _ in walks]),
                np.array([buf["rx_f_ps"] + wf["spine"] - wf["ry"] for _, wf in walks]))
    return (np.array([wr["spine"] - tin_r[m] for (wr, _), m in zip(walks, reads)]),
            np.array([wf["spine"] - tin_f[m] for (_, wf), m in zip(walks, reads)]))


def read_scan(path, cal, vdd, m0=4, buf=None, at=0.5, trim_sw=()):
    """The figures of scan_fast from its waveform file; strb_buf's delays from buf when given,
    else from cal. With trim_sw (trim_switch_times) also the trim's table: "trim_ps", ck_o's delay
    from the tap at each trim code less at code 32, strb_buf on its wires."""
    codes = list(range(NCODE))
    t_sw = fast_switch_times(cal, m0, at)
    bits = [bit_node(b) for b in range(NBITS)]
    t, cols = spice.read_wrdata(path)
    t = t * 1e12
    tin_r, tin_f, _, _ = _input_and_spine_edges(t, cols, vdd)
    if abs(tin_r[0] - cal["tin_r0_ps"]) > 1.0:
        raise StrobeError(f"input phase {tin_r[0]:.1f} ps against {cal['tin_r0_ps']:.1f} in calibration")
    reads = [m0 - 1 + c for c in codes]
    if min(len(tin_r), len(tin_f)) <= reads[-1]:
        raise StrobeError("the scan ended before the last code's edges came out")
    edges = PathEdges(t, cols, vdd)
    walks = [(edges.walk(tin_r[m], True), edges.walk(tin_f[m], False)) for m in reads]
    margin = np.inf
    for c, (wr, wf) in zip(codes, walks):
        for b in (c - 1, c):
            if not 0 <= b < NBITS:
                continue
            for w in (wr, wf):
                x = w["nodes"][bits[b]]
                # after the switch that made code c, before the one that ends it
                gap = x - (t_sw[b + 1] + RAMP_PS) if b == c - 1 else t_sw[b + 1] - x
                margin = min(margin, gap)
                if not gap > 0:
                    raise StrobeError(f"code {c}: its edge crossed the node of bit {b} on the wrong"
                                      f" side of a switch ({gap:.1f} ps)")
    tap_pins = np.array([wr["spine"] - tin_r[m] for (wr, _), m in zip(walks, reads)])
    tap_r, tap_f = tap_delays(walks, tin_r, tin_f, reads, buf)
    line = np.array([wr["dl"] - wr["ry"] for wr, _ in walks])
    own = buf if buf is not None else cal
    buf_e, buf_o = float(np.mean(own["buf_e_ps"])), float(np.mean(own["buf_o_ps"]))
    for key, d in (("tap_r_ps", tap_r), ("tap_f_ps", tap_f)):
        if np.any(np.abs(np.diff(d)) > T_PS / 2):
            raise StrobeError(f"{key}: a jump of more than half a period: an extra or missing edge")
    out = {"code": np.array(codes), "tap_r_ps": tap_r, "tap_f_ps": tap_f, "line_ps": line,
           "ck_e_ps": tap_r + buf_e, "ck_o_ps": tap_f + buf_o, "buf_e_ps": buf_e,
           "buf_o_ps": buf_o, "switch_margin_ps": float(margin), "tap_pins_r_ps": tap_pins}
    if trim_sw:
        out.update(read_trim(edges, walks, trim_sw))
    return out


def read_trim(edges, walks, trim_sw, settle_ps=30.0):
    """The trim's table from the scan's falling walks (spine tap to ck_o rising, strb_buf on its
    wires). Code i is read from the last edge that reaches q settle_ps after its switch's ramp
    and leaves o4p before the next switch: the first one after a switch can still see the loads'
    private nets settling.

    A code at which ck_o stops reads nan, and "trim_dead_code" is the first one (-1 when ck_o runs
    at every code; the first build's trim stopped at ss with a seed whose strobe reached strb_buf
    with a short high phase). A code read from no edge at all is an error."""
    times = []
    for c, (_, wf) in enumerate(walks):
        try:
            times.append(edges.chain.walk(wf["spine"], "o", f"the falling edge of delay code {c}",
                                          nodes=True))
        except StrobeError:
            times.append(None)
    bounds = [-math.inf] + [t for t, _ in trim_sw] + [math.inf]
    buf_o, margin, dead = [], math.inf, -1
    for i in range(NTRIM):
        start, end = bounds[i] + RAMP_PS + settle_ps, bounds[i + 1]
        inside = [c for c, (_, wf) in enumerate(walks) if start <= wf["spine"] < end]
        clean = [c for c, x in enumerate(times)
                 if x is not None and x[0] >= start and x[-2] < end]
        if not clean:
            if not inside:
                raise StrobeError(f"trim code {i}: no edge reached strb_buf between its switches")
            dead = i if dead < 0 else dead
            buf_o.append(math.nan)
            continue
        c = clean[-1]
        x = times[c]
        margin = min(margin, x[0] - (bounds[i] + RAMP_PS), end - x[-2])
        buf_o.append(x[-1] - walks[c][1]["spine"])
    buf_o = np.array(buf_o)
    buf_e = np.array([wr["ck"] - wr["spine"] for wr, _ in walks])
    if not np.all(np.isfinite(buf_e)):
        raise StrobeError("the trim scan lost a ck_e edge")
    return {"trim_ps": buf_o - buf_o[TRIM_MID], "trim_buf_o_ps": buf_o,
            "trim_buf_e_spread_ps": float(buf_e.max() - buf_e.min()),
            "trim_switch_margin_ps": float(margin), "trim_dead_code": dead}


# ---------------------------------------------------------------------------------------------
# strb_buf alone: input capacitance and hysteresis

def buf_levels():
    """strb_buf's inner nodes with its input low: "H" high, 0 low (the chains alternate)."""
    lv = {}
    for side, first in (("e", "H"), ("o", 0)):
        level = first
        for n in BUF_CHAIN[side]:
            lv[n] = level
            level = 0 if level == "H" else "H"
    for n, twin in BUF_SIDE_NODES.items():
        lv[n] = lv[twin]
    return lv


def buf_initial_lines(buf="xsb"):
    """strb_buf's levels with its input low; the load starts at 0 V and settles in QUIET_PS.
    The operating point of the load fails at ss_cold (the samplers' tails float with ck low)."""
    items = [f"v({buf}.{n})={{vdd}}" if v == "H" else f"v({buf}.{n})=0" for n, v in buf_levels().items()]
    return _wrap([".ic"] + items + ["v(ck_e)=0", "v(ck_o)={vdd}"], keep_tail=0)


def strb_buf_cin(corner, workdir, netlist_text=None, wlf=None, name="cin", seed=None):
    """strb_buf's input capacitance (fF) with its whole load: the charge drawn from a rail pulse
    source over one rising edge, divided by vdd."""
    cells = netlist_text if netlist_text is not None else cells_text()
    L = [f"* strb_buf input capacitance", header(corner, wlf), cells, parents_text(),
         "Vrx vdd_rx 0 {vdd}",
         f"Vin a 0 PULSE(0 {{vdd}} {QUIET_PS:g}p {EDGE_PS:g}p {EDGE_PS:g}p {T_PS / 2 - EDGE_PS:g}p {T_PS:g}p)",
         buf_line("a")]
    L += trim_lines()
    L += load_lines()
    L += buf_initial_lines()
    t0 = QUIET_PS + 2 * T_PS
    L += [f".tran 1p {t0 + T_PS:g}p 0 1p uic",
          f".meas tran q integ i(Vin) from={t0 - 10:g}p to={t0 + T_PS / 2 - 10:g}p",
          ".meas tran cin param='-q/vdd'", ".end"]
    m = run_deck("\n".join(L) + "\n", workdir, seed, expect=["cin"], name=name)
    return m["cin"] * 1e15


def trip_points(t, vin, vout, level):
    """Input levels at which vout crosses level: (while vin rises, while vin falls).

    vin is one slow ramp up then down; each output crossing is taken in the half where it falls,
    in either direction (an inverting or a following output). Missing crossings raise StrobeError.
    """
    top = int(np.argmax(vin))
    out = []
    for sel in (slice(0, top + 1), slice(top, len(t))):
        tt, vi, vo = t[sel], vin[sel], vout[sel]
        x = np.concatenate([crossings(tt, vo, level, True), crossings(tt, vo, level, False)])
        if len(x) != 1:
            raise StrobeError(f"{len(x)} output crossings on one ramp, expected 1")
        out.append(float(np.interp(x[0], tt, vi)))
    return tuple(out)


def hysteresis_mv(t, vin, vout, level):
    """Trip level while rising less trip level while falling (mV): 0 for a buffer, positive for
    a latch that holds its state."""
    up, down = trip_points(t, vin, vout, level)
    return (up - down) * 1e3


DC_KEEP = ("nip", "nin", "ntn", "ntp", "ne1p", "ne1n", "no1p", "no1n")


def dc_view(cells):
    """The cells with strb_buf cut after its first inverter of each side (e1, o1), for the DC
    sweep of its trip levels. The sweep of the whole cell found no solution at the trip level at
    ss_cold with a seed's draws (seven stages of gain after q), while the cut view keeps
    everything a latch between p and q would need; the stages after e1 and o1 only amplify."""
    out, inside = [], False
    for line in cells.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower().startswith("strb_buf"):
            inside = True
        elif inside and head == ".ends":
            inside = False
        elif inside and head and head[0] in "nc+" and head not in DC_KEEP:
            continue
        out.append(line)
    return "\n".join(out) + "\n"


def strb_buf_hysteresis(corner, workdir, netlist_text=None, wlf=None, step_mv=0.5, name="hyst",
                        seed=None):
    """strb_buf's trip levels from two DC sweeps of its input, 0 to vdd and back, each point
    started from the one before, so a latch keeps its state past the other one's trip level.
    Returns the trip levels and the hysteresis of ck_e and ck_o (mV).

    DC, so strb_buf alone: its load is gates only and draws no current, and an operating point
    with the samplers fails at ss_cold. A transient ramp would add the chain's delay times the
    slope to each trip level (about 15 mV on a 10 ns ramp at tt) and hide a small latch.
    The trip levels are read at e1 and o1 of a cut view of strb_buf (dc_view).
    """
    cells = dc_view(netlist_text if netlist_text is not None else cells_text())
    step = step_mv * 1e-3
    vdd = vdd_of(corner, wlf)
    L = ["* strb_buf hysteresis", header(corner, wlf), cells,
         "Vrx vdd_rx 0 {vdd}", "Vin a 0 0", buf_line("a")] + trim_lines() + [
         ".control",
         f"dc vin 0 {vdd:g} {step:g}",
         "wrdata up.dat v(a) v(xsb.e1) v(xsb.o1)",
         f"dc vin {vdd:g} 0 {-step:g}",
         "wrdata down.dat v(a) v(xsb.e1) v(xsb.o1)", ".endc", ".end"]
    run_deck("\n".join(L) + "\n", workdir, seed, outputs=["up.dat", "down.dat"], name=name)
    up = spice.read_wrdata(pathlib.Path(workdir) / "up.dat")
    down = spice.read_wrdata(pathlib.Path(workdir) / "down.dat")
    a = np.concatenate([up[1][0], down[1][0]])
    x = np.arange(len(a), dtype=float)
    out = {}
    for key, k in (("ck_e", 1), ("ck_o", 2)):
        v = np.concatenate([up[1][k], down[1][k]])
        trip_up, trip_down = trip_points(x, a, v, vdd / 2)
        out[f"{key}_trip_up_mv"], out[f"{key}_trip_down_mv"] = trip_up * 1e3, trip_down * 1e3
        out[f"{key}_hysteresis_mv"] = (trip_up - trip_down) * 1e3
    out["hysteresis_mv"] = max(out["ck_e_hysteresis_mv"], out["ck_o_hysteresis_mv"]) + 0.0
    return out


def short_path_text():
    """strobe_short: strobe_path with one dly_cell at code 127 in place of dly_line, for the deck
    of dqs_rx's and strb_buf's own delays (instance Xstb, so that the draws of a seed fall on the
    same dqs_rx and spine_drv as in the bench deck)."""
    keep = [ln for ln in strobe_path_text().splitlines()
            if re.match(r"^(Rs|Cs|Cb|Ci)\d|^Cw_sp0 |^Cr_(ry|ryb|dl) ", ln)]
    if len(keep) != 4 * SPINE_SECTIONS + 4:
        raise StrobeError("strobe_path's route lines were not found")
    return "\n".join([
        f".subckt strobe_short inp inn spine {SUPPLY} vss cin_tap={STRB_BUF_CIN_FF:g}f",
        f"Xrx inp inn ry ryb {SUPPLY} vss dqs_rx",
        f"Xd0 ry dl {SUPPLY} {SUPPLY} {SUPPLY} vss {SUPPLY} vss dly_cell",
        f"Xsd dl sp0 {SUPPLY} vss spine_drv"] + keep + [".ends strobe_short"]) + "\n"


def buf_deck(corner, netlist_text=None, wlf=None, cin_tap_ff=None, read=3, tmax_ps=1.0,
             outfile="buf.dat", trim_switches=(), tail_periods=3):
    """The bench DQS pair through chan_dqs into strobe_short, and strb_buf with its whole load as
    in the bench deck, the trim at code 32 and then at each (time ps, code) of trim_switches.
    tail_periods: strobe periods after period read (after the last switch when there are any).
    Returns the text and the stop time."""
    cells = netlist_text if netlist_text is not None else cells_text()
    td = QUIET_PS + T_PS / 4 - CHAN_DELAY_PS - EDGE_PS / 2
    pw = T_PS / 2 - EDGE_PS
    t_stop = QUIET_PS + T_PS / 4 + (read + tail_periods) * T_PS
    if trim_switches:
        t_stop = max(t_stop, trim_switches[-1][0] + tail_periods * T_PS)
    tap = f" cin_tap={cin_tap_ff:.4g}f" if cin_tap_ff is not None else ""
    L = ["* dly bench: dqs_rx and strb_buf delays, strb_buf with its whole load", header(corner, wlf),
         cells, parents_text(), short_path_text(), f".include {CHAN_DQS}",
         "Vdqs vdd_dqs 0 {vdd}", "Vrx vdd_rx 0 {vdd}",
         f"Vsp dqsp_s 0 PULSE(0 {{vdd}} {td:.3f}p {EDGE_PS:g}p {EDGE_PS:g}p {pw:.3f}p {T_PS:.3f}p)",
         f"Vsn dqsn_s 0 PULSE({{vdd}} 0 {td:.3f}p {EDGE_PS:g}p {EDGE_PS:g}p {pw:.3f}p {T_PS:.3f}p)",
         f"Rsp dqsp_s dqsp {RSRC_OHM:g}",
         f"Rsn dqsn_s dqsn {RSRC_OHM:g}",
         "Xchs dqsp dqsn inp inn chan_dqs",
         f"Xstb inp inn spine vdd_dqs 0 strobe_short{tap}",
         f"Cbr spine 0 {{{ROUTE_FF_PER_UM * BRANCH_UM:g}f*cfac*wlf}}",
         buf_line()]
    L += trim_lines(TRIM_MID, trim_switches)
    L += load_lines()
    lv = {"xstb.ry": 0, "xstb.ryb": "H", "xstb.xrx.oa": 0, "xstb.xrx.na": "H", "xstb.xrx.ob": "H",
          "xstb.xrx.nb": 0, "xstb.xd0.x": "H", "xstb.dl": 0, "xstb.xsd.d1": "H", "xstb.xsd.d2": 0,
          "xstb.xsd.d3": "H", "xstb.sp0": 0, "xstb.sp1": 0, "xstb.sp2": 0, "xstb.sp3": 0, "spine": 0}
    items = [f"v({n})={{vdd}}" if v == "H" else f"v({n})=0" for n, v in lv.items()]
    L += _wrap([".ic"] + items, keep_tail=0)
    L += buf_initial_lines()
    chain = " ".join(buf_chain_vectors())
    vecs = f"v(inp)-v(inn) v(xstb.ry) v(xstb.dl) v(spine) v(ck_e) v(ck_o) {chain}"
    L += [f".save v(inp) v(inn) v(xstb.ry) v(xstb.dl) v(spine) v(ck_e) v(ck_o) {chain}", ".options klu",
          f".tran {tmax_ps:g}p {t_stop:.3f}p 0 {tmax_ps:g}p uic",
          ".control", "run", f"wrdata {outfile} {vecs}", ".endc", ".end"]
    return "\n".join(L) + "\n", t_stop


def read_buf(path, vdd, read=3):
    """dqs_rx's delays (pins crossing to ry, rx_r_ps and rx_f_ps) and strb_buf's (spine tap to
    ck_e rising, buf_e_ps, and to ck_o rising, buf_o_ps) of the edges launched by the input
    crossings of strobe period read (from 0); every period's in *_by_period_ps."""
    t, cols = spice.read_wrdata(path)
    t = t * 1e12
    vin, ry, dl, sp, cke, cko = cols[:6]
    inner = BufChain(t, cols[6:], vdd) if len(cols) > 6 else None
    tin_r = crossings(t, vin, 0.0, True)
    tin_f = crossings(t, vin, 0.0, False)
    tin_r, tin_f = tin_r[tin_r > QUIET_PS], tin_f[tin_f > QUIET_PS]
    nodes = [(ry, vdd / 2), (dl, vdd / 2), (sp, vdd / 2)]
    ck_r = {True: crossings(t, cke, vdd / 2, True), False: crossings(t, cko, vdd / 2, True)}
    out = {"rx_r_ps": [], "rx_f_ps": [], "buf_e_ps": [], "buf_o_ps": []}
    for rising, tin, rx, bf in ((True, tin_r, "rx_r_ps", "buf_e_ps"), (False, tin_f, "rx_f_ps", "buf_o_ps")):
        if len(tin) <= read:
            raise StrobeError(f"{len(tin)} input crossings, expected more than {read}")
        for k in range(read + 1):
            try:
                times = [tin[k]]
                for v, level in nodes:
                    x = crossings(t, v, level, rising)
                    times.append(_first_after(x, times[-1], f"node {len(times)} of input edge {k}"))
                if inner is not None:
                    times.append(inner.walk(times[-1], "e" if rising else "o",
                                            f"strb_buf output of input edge {k}", out=ck_r[rising]))
                else:
                    times.append(_first_after(ck_r[rising], times[-1],
                                              f"strb_buf output of input edge {k}"))
            except StrobeError:
                # the first pulse from rest can be a runt that strb_buf does not pass in full
                # (seen at ss with a seed); only the read period must come through
                if k == read:
                    raise
                out[rx].append(math.nan)
                out[bf].append(math.nan)
                continue
            out[rx].append(times[1] - times[0])
            out[bf].append(times[4] - times[3])
    res = {}
    for key, v in out.items():
        res[key] = float(v[read])
        res[key.replace("_ps", "_by_period_ps")] = np.array(v)
    return res


class BufChain:
    """strb_buf's inner nodes as saved by buf_chain_vectors (ck_e's chain, then ck_o's) and the
    outputs: the walk of one edge from the spine tap to ck_e or ck_o rising, node by node, since
    the whole buffer can take more than half a period at ss with the trim's loads."""

    def __init__(self, t, cols, vdd, ck_e=None, ck_o=None):
        n = len(BUF_CHAIN["e"])
        if len(cols) < 2 * n:
            raise StrobeError(f"{len(cols)} strb_buf node vectors, expected {2 * n}")
        self.rise, self.fall = {}, {}
        for side, part in (("e", cols[:n]), ("o", cols[n:2 * n])):
            self.rise[side] = [crossings(t, c, vdd / 2, True) for c in part]
            self.fall[side] = [crossings(t, c, vdd / 2, False) for c in part]
        self.out = {}
        if ck_e is not None:
            self.out = {"e": crossings(t, ck_e, vdd / 2, True), "o": crossings(t, ck_o, vdd / 2, True)}

    def walk(self, t0, side, what, out=None, nodes=False):
        """The output's rising crossing of the edge that leaves the tap at t0; each inner node
        falls and rises in turn (the first falls). nodes True: every node's crossing, the
        output's last."""
        t, rising, times = t0, False, []
        for x_r, x_f in zip(self.rise[side], self.fall[side]):
            t = _first_after(x_r if rising else x_f, t, what)
            times.append(t)
            rising = not rising
        x = out if out is not None else self.out.get(side)
        if x is None:
            raise StrobeError(f"{what}: no output vector to end the walk")
        # the output is sought from the node before the last: an unloaded output stage on a slow
        # gate crosses vdd/2 before its gate does (seen at ss, about 2 ps ahead)
        times.append(_first_after(x, times[-2] if len(times) > 1 else t, what))
        return times if nodes else times[-1]


def _first_after(x, t0, what):
    k = int(np.searchsorted(x, t0, side="right"))
    if k >= len(x) or x[k] - t0 > T_PS / 2:
        raise StrobeError(f"{what}: no crossing within half a period after {t0:.1f} ps")
    return float(x[k])


def table_switches(codes, read=3):
    """(time ps, code) of the trim steps of a short run: code 32 until four periods after input
    period read, when its edge has left strb_buf at every corner (the short path and strb_buf
    take about 300 ps at ss), then each further code of codes for two periods."""
    t_first = QUIET_PS + T_PS / 4 + (read + 4) * T_PS
    run = [int(c) for c in codes if int(c) != TRIM_MID]
    return [(float(round(t_first + 2 * T_PS * i)), c) for i, c in enumerate(run)]


def strb_buf_delays(corner, workdir, netlist_text=None, wlf=None, cin_tap_ff=None, seed=None,
                    read=3, tmax_ps=1.0, name="buf", trim_codes=()):
    """dqs_rx's delays behind chan_dqs and strb_buf's with its whole load, from a short deck,
    read from the fourth strobe period as calibrate reads them. With trim_codes the same run
    goes on through those ck_o trim codes (table_switches), and "trim" holds read_trim_table's
    figures of them."""
    trim_sw = table_switches(trim_codes, read) if trim_codes else ()
    text, _ = buf_deck(corner, netlist_text, wlf, cin_tap_ff, read, tmax_ps, f"{name}.dat", trim_sw)
    run_deck(text, workdir, seed, outputs=[f"{name}.dat"], name=name)
    path = pathlib.Path(workdir) / f"{name}.dat"
    out = read_buf(path, vdd_of(corner, wlf), read)
    if trim_codes:
        out["trim"] = read_trim_table(path, vdd_of(corner, wlf), [TRIM_MID] + [c for _, c in trim_sw],
                                      trim_sw, read=read)
    return out


def strobe_delays(corner, workdir, netlist_text=None, wlf=None, cin_tap_ff=None):
    """Absolute delays (ps) of every code 0..127 at the corner, from simulation (DR3).

    Returns a dict of numpy arrays indexed by code: rise_ps and ck_e_ps (bench DQS differential
    rising crossing at the dqs_rx pins to ck_e rising through vdd/2), ck_o_ps (falling crossing
    to ck_o rising), line_ps (dly_line alone, rising), dcd_ps (ck_o_ps - ck_e_ps), and the strobe
    path's (vdd_dqs) and strb_buf's (vdd_rx) energy per strobe period in fJ.
    netlist_text: the leaf cells (as $SIGNOFF_NETLIST); None reads spice/cells/.
    """
    n_per = n_per_for(corner, workdir, netlist_text=netlist_text, wlf=wlf)
    res = scan(corner, workdir, n_per=n_per, netlist_text=netlist_text, wlf=wlf,
               cin_tap_ff=cin_tap_ff)
    res["rise_ps"] = res["ck_e_ps"]
    res["dcd_ps"] = res["ck_o_ps"] - res["ck_e_ps"]
    return res


def path_tap_delays(corner, workdir, netlist_text=None, wlf=None, cin_tap_ff=None, seed=None,
                    code=TABLE_DLY_CODE, read=4, tmax_ps=2.0, name="path"):
    """The whole path's delays from ry to the spine tap at one delay code, rising and falling
    (tap_r_ps, tap_f_ps), strb_buf on its wires and the dqs_rx pins driven as in the scan, read
    from input period read as calibrate reads code 127."""
    t_sw = [switch_time_ps(0, 1) + T_PS]
    bits = [bit_node(b) for b in range(NBITS)]
    # the read edges reach the tap within 1100 ps of the pins at every corner (about 900 at ss)
    tail = int(math.ceil((QUIET_PS + T_PS / 4 + (read + 0.5) * T_PS + 1100.0 - t_sw[0]) / T_PS))
    text, t_sw, _ = _deck(corner, [code], 1, netlist_text, wlf, tmax_ps, False, f"{name}.dat", None,
                          cin_tap_ff, t_sw, False, ["v(spine)"] + [f"v({n})" for n in bits], tail,
                          True, True)
    run_deck(text, workdir, seed, outputs=[f"{name}.dat"], name=name)
    t, cols = spice.read_wrdata(pathlib.Path(workdir) / f"{name}.dat")
    t = t * 1e12
    tin_r, tin_f, _, _ = _input_and_spine_edges(t, cols, vdd_of(corner, wlf))
    if min(len(tin_r), len(tin_f)) <= read:
        raise StrobeError(f"{name}: the run ended before input period {read}")
    edges = PathEdges(t, cols, vdd_of(corner, wlf))
    wr, wf = edges.walk(tin_r[read], True), edges.walk(tin_f[read], False)
    return {"tap_r_ps": wr["spine"] - wr["ry"], "tap_f_ps": wf["spine"] - wf["ry"]}


def cko_trim_table(corner, workdir, netlist_text=None, wlf=None, seed=None, codes=TABLE_CODES,
                   tmax_ps=1.0, name="trim"):
    """ck_o's trim with strb_buf's whole load, and ck_o's skew at code 32, from two short runs.

    Returns {"cko_trim_ps": 64 floats, ck_o's rising edge at each trim code less at code 32 (ps),
    "skew_ps": ck_o's rising edge less ck_e's less half a strobe period at code 32 (ps),
    "codes_run": the trim codes simulated, "interpolation": how the others were found,
    "cko_high_ps": ck_o's high phase at each code of codes_run}.

    The table comes from the deck of strb_buf_delays (the bench DQS through chan_dqs, dqs_rx, one
    dly_cell, spine_drv and the spine into strb_buf with its whole load). Code 32 is held from the
    start and read from the fourth strobe period; each further code of codes is held two periods
    and read from the first edge that reaches strb_buf after its switch has settled. The codes in
    between come from a monotone cubic (PCHIP) through the measured ones. The trim moves one
    node's capacitance in binary steps, so its delay is close to linear in the code, and the
    interpolation stays within 0.14 ps of every code measured one by one at tt, about a third of a
    step (the dly bench's --trim-sweep, figures in the strobe notes).

    The skew is the dly bench's: dqs_rx's and strb_buf's own delays from the same run, and the
    whole path from ry to the spine tap at delay code 64 from a second run (path_tap_delays). With
    seed both runs carry the dly bench's draws of that seed, on the same devices by instance name,
    so the skew is that of the seed's whole strobe path.
    """
    buf = strb_buf_delays(corner, workdir, netlist_text, wlf, seed=seed, tmax_ps=tmax_ps, name=name,
                          trim_codes=codes)
    out = buf["trim"]
    path = path_tap_delays(corner, workdir, netlist_text, wlf, seed=seed, name=f"{name}_path")
    out["skew_ps"] = float(out.pop("own_skew_ps") + path["tap_f_ps"] - path["tap_r_ps"])
    return out


def read_trim_table(path, vdd, run, trim_sw, settle_ps=30.0, read=3):
    """The table's figures from the short run: ck_o's rising edge by code less at code 32, and
    dqs_rx's and strb_buf's own part of the skew at code 32 ("own_skew_ps")."""
    from scipy.interpolate import PchipInterpolator
    t, cols = spice.read_wrdata(path)
    t = t * 1e12
    vin, ry, dl, sp = cols[:4]
    chain = BufChain(t, cols[6:], vdd, cols[4], cols[5])
    tin_r = crossings(t, vin, 0.0, True)
    tin_f = crossings(t, vin, 0.0, False)
    tin_r, tin_f = tin_r[tin_r > QUIET_PS], tin_f[tin_f > QUIET_PS]
    ry_r, ry_f = crossings(t, ry, vdd / 2, True), crossings(t, ry, vdd / 2, False)
    dl_r, dl_f = crossings(t, dl, vdd / 2, True), crossings(t, dl, vdd / 2, False)
    sp_r, sp_f = crossings(t, sp, vdd / 2, True), crossings(t, sp, vdd / 2, False)

    def to_tap(t0, rising):
        ry_t = _first_after(ry_r if rising else ry_f, t0, "ry")
        dl_t = _first_after(dl_r if rising else dl_f, ry_t, "dl")
        return ry_t, _first_after(sp_r if rising else sp_f, dl_t, "the spine tap")
    # every code is held two periods, the last one too
    bounds = [-math.inf] + [x for x, _ in trim_sw] + [trim_sw[-1][0] + 2 * T_PS if trim_sw else math.inf]
    seen = {}
    k = read
    for i, code in enumerate(run):
        start, end = bounds[i] + RAMP_PS + settle_ps, bounds[i + 1]
        while True:
            if k >= len(tin_f):
                raise StrobeError(f"trim code {code}: the run ended before an edge met its load")
            _, tap = to_tap(tin_f[k], False)
            x = chain.walk(tap, "o", f"trim code {code}", nodes=True)
            if x[0] >= start and x[-2] < end:
                break
            if x[0] >= end:
                raise StrobeError(f"trim code {code}: no edge met a settled load between its switches")
            k += 1
        # the last such edge: the first after a switch read code 63 up to 3.2 ps early at ss
        while k + 1 < len(tin_f):
            try:
                _, tap2 = to_tap(tin_f[k + 1], False)
                x2 = chain.walk(tap2, "o", f"trim code {code}", nodes=True)
            except StrobeError:
                break
            if not x2[-2] < end:
                break
            k, tap, x = k + 1, tap2, x2
        seen[code] = (k, tap, x[-1])
        k += 1
    o_fall = crossings(t, cols[5], vdd / 2, False)
    high = {}
    for c, v in seen.items():
        later = o_fall[o_fall > v[2]]
        if not len(later) or later[0] - v[2] > T_PS:
            raise StrobeError(f"trim code {c}: ck_o did not fall within a period of its rise")
        high[c] = float(later[0] - v[2])
    k, tap_f, o_mid = seen[TRIM_MID]
    ry_up, tap_r = to_tap(tin_r[k], True)
    e_mid = chain.walk(tap_r, "e", "ck_e at code 32")
    ry_down, _ = to_tap(tin_f[k], False)
    own = (ry_down - tin_f[k]) - (ry_up - tin_r[k]) + (o_mid - tap_f) - (e_mid - tap_r)
    trim = {c: (v[2] - v[1]) - (o_mid - tap_f) for c, v in seen.items()}
    measured = sorted(trim)
    fit = PchipInterpolator(measured, [trim[c] for c in measured])
    table = [float(fit(c)) for c in range(NTRIM)]
    for c in measured:
        table[c] = float(trim[c])
    return {"cko_trim_ps": table, "own_skew_ps": float(own), "codes_run": measured,
            "interpolation": "monotone cubic (PCHIP) through codes_run",
            "cko_high_ps": [float(high[c]) for c in measured]}


def figures(d):
    """The dly bench's figures from delays by code (ck_e rising, as the samplers use it)."""
    e = np.asarray(d["ck_e_ps"])
    o = np.asarray(d["ck_o_ps"])
    se, so = np.diff(e), np.diff(o)
    return {
        "step_max_ps": float(max(se.max(), so.max())),
        "step_min_ps": float(min(se.min(), so.min())),
        "range_ps": float(min(e[-1] - e[0], o[-1] - o[0])),
        "monotonic": int(bool(np.all(se > 0) and np.all(so > 0))),
        "dcd_ps": float(np.max(np.abs(o - e))),
        "t_ck_e_code0_ps": float(e[0]),
        "t_ck_e_code127_ps": float(e[-1]),
    }


if __name__ == "__main__":
    import sys
    if "--write-parents" in sys.argv:
        write_parents()
        print("wrote spice/parents/dly_line.sp and spice/parents/strobe_path.sp")
    else:
        print("usage: python3 -m ambl.strobe --write-parents", file=sys.stderr)
        sys.exit(2)
