"""The forwarded-strobe path: thermometer codes, its parent netlists, and its delay of every code.

The path (architecture, "Driver, calibration, receiver" and "Absolute timing (DR3)"):

    bench DQS pair -> dqs_rx -> dly_line (32 dly_cell, 127 switched loads) -> spine_drv
        -> spine (400 um, 15 other slices' branches) -> this slice's branch -> strb_buf -> ck_e, ck_o

Codes. Code c (0..127) sets code_th_0..code_th_(c-1) high (code_bits). Bit k switches load
k mod 4 of cell k div 4, so every code adds one load to the one before it.

Delays. strobe_delays(corner, workdir) simulates the path at the corner and returns, for every
code c, the absolute delays (ps)

    t_ck_e(c) = t(ck_e rises through vdd/2) - t(v(inp) - v(inn) rises through 0)
    t_ck_o(c) = t(ck_o rises through vdd/2) - t(v(inp) - v(inn) falls through 0)

measured at the dqs_rx input pins, and the delay line's own t_line(c) (dly_line input rising to
its output rising, at vdd/2). The odd bits' sampling instant is the even one's plus half a
strobe period plus dcd(c) = t_ck_o(c) - t_ck_e(c); the step is t(c + 1) - t(c).

One transient steps the code while the strobe runs (efficiency): the code moves by one every
n_per strobe periods, just after a rising crossing of the input pair, and code c is read from the
first rising and falling input crossings after its switch. n_per is chosen so that both edges
have left the delay line before the next switch (checked on the run's own waveforms; a run that
breaks it fails): the measured edges never meet a load switching under them. Edges are matched
by count: the k-th rising crossing at the input gives the k-th rising edge of ck_e (the path
starts quiet with ck_e low); a delay that jumps by more than half a period between two codes is
an extra or a missing edge, and fails the run.
"""
import math
import pathlib
import re

import numpy as np

from . import corners, spice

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

# Planned routes and loads (architecture, "Corners, mismatch, wire loads").
ROUTE_FF_PER_UM = 0.2
SPINE_UM = 400.0
SPINE_OHM_PER_UM = 0.25          # stated here: a wide upper-metal track, pre-layout; x rfac
SPINE_SECTIONS = 4
BRANCH_UM = 20.0                 # each slice's branch from the spine to its strb_buf
OTHER_SLICES = 15
# strb_buf input capacitance: `python3 benches/blocks/dly.py --cin` (charge into a, one rising
# edge, both outputs loaded by 30 fF x cfac): 1.53 fF at tt, 1.39 at ss, 1.72 at ff for the first
# strb_buf (one-fin keepers); the present one measures 2.03, 1.77 and 2.36 fF. Stale: the corner
# runs of doc/notes/strobe.md used 1.5 fF; raising it to 2.0 (7.5 fF more spine load) is pending.
STRB_BUF_CIN_FF = 1.5
CK_LOAD_FF = 30.0                # each of ck_e, ck_o: one sampler, one demux8, div8 (on ck_e)
LINE_ROUTE_UM = 2.0              # between abutting cells, and dqs_rx/dly_line/spine_drv

# Bench source (not a design value): a sine pair at the dqs_rx pins, the 6.4 GHz strobe after
# the 4 mm pair has taken its harmonics; amplitude per side, common mode vdd/2.
SINE_AMP_V = 0.125               # 250 mV a side peak to peak: 500 mV peak-to-peak differential
QUIET_PS = 300.0                 # inputs held (inp low) before the strobe starts
RAMP_PS = 10.0                   # a code bit's edge
SETTLE_PERIODS = 1               # strobe periods after a code switch before its edges are read


def code_bits(code):
    """The 127 thermometer levels of a delay code: bit k is 1 when k < code (numpy int array)."""
    code = int(code)
    if not 0 <= code < NCODE:
        raise ValueError(f"delay code {code} outside 0..{NCODE - 1}")
    return (np.arange(NBITS) < code).astype(int)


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
         f"*   {BRANCH_UM:g} um branch ({c_branch:g} fF x cfac x wlf) and its strb_buf input, taken as the measured",
         f"*   input capacitance {STRB_BUF_CIN_FF:g} fF x cfac (benches/blocks/dly.py --cin: 1.53 fF at tt for",
         "*   the first strb_buf; the present one measures 2.03 fF at tt, 1.77 at ss, 2.36 at ff, so this",
         "*   value is low by 0.5 fF a slice: pending), 4, 4, 4 and 3 of them at the ends of sections 1 to 4.",
         "* spine is the far end of the spine, where this slice's branch (in slice) connects: the latest",
         "*   of the 16 taps.",
         "* Ports: inp inn (in, the strobe pair from the interposer), code_th_0..code_th_126 (in, static",
         "*   rail levels, thermometer delay code), spine (out, rail strobe at this slice's tap), vdd_dqs",
         "*   vss (supply; the place of vdd, named vdd_dqs as in dly_line).",
         "* Leaves: dqs_rx, dly_cell (in dly_line), spine_drv. Routes this parent adds: 2 um from dqs_rx",
         "*   to dly_line and from dly_line to spine_drv; yb of dqs_rx is not used (its wire only)."]
    L += _wrap([".subckt", "strobe_path", "inp", "inn"] + CODE_PORTS + ["spine", SUPPLY, "vss"],
               keep_tail=2)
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
        L.append(f"Ci{s + 1} {nodes[s + 1]} vss {{{per[s] * STRB_BUF_CIN_FF:g}f*cfac}}"
                 f"    ; {per[s]} other slices' strb_buf inputs, {STRB_BUF_CIN_FF:g} fF each (measured)")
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
    return "\n".join((ROOT / "spice/cells" / f"{c}.sp").read_text() for c in CELLS)


def parents_text():
    return "\n".join((ROOT / "spice/parents" / f"{p}.sp").read_text() for p in PARENTS)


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


def deck(corner, codes, n_per, netlist_text=None, wlf=None, tmax_ps=0.5, save_energy=False,
         outfile="dly.dat", parents=None):
    """One transient: code codes[i] from switch i on; switch i at t_switch(i).

    Sources: a sine pair at the dqs_rx pins (bench DQS, SINE_AMP_V a side, common mode vdd/2),
    held with inp low for QUIET_PS; the code bits as PWL rail levels on vdd_dqs; vdd_dqs and
    vdd_rx ideal. Loads: 30 fF x cfac on each of ck_e, ck_o; this slice's 20 um branch between
    spine and strb_buf (as in slice).
    """
    codes = [int(c) for c in codes]
    hdr = header(corner, wlf)
    cells = netlist_text if netlist_text is not None else cells_text()
    t_sw = [switch_time_ps(i, n_per) for i in range(len(codes))]
    t_stop = t_sw[-1] + (n_per + 5) * T_PS      # the last code's edges leave the whole path
    L = [f"* dly bench: strobe path, codes {codes[0]}..{codes[-1]} ({len(codes)} steps),"
         f" {n_per} strobe periods a code", hdr, cells, parents or parents_text()]
    L += ["Vdqs vdd_dqs 0 {vdd}", "Vrx vdd_rx 0 {vdd}",
          f"Vp inp 0 SIN({{vdd/2}} {SINE_AMP_V:g} {F_HZ:.6g} {QUIET_PS:g}p 0 -90)",
          f"Vn inn 0 SIN({{vdd/2}} {SINE_AMP_V:g} {F_HZ:.6g} {QUIET_PS:g}p 0 90)"]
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
    L += _wrap(["Xstb", "inp", "inn"] + CODE_PORTS + ["spine", "vdd_dqs", "0", "strobe_path"])
    L += initial_lines()
    L += ["* this slice: its 20 um branch (as in slice) and strb_buf with its clock loads",
          f"Cbr spine 0 {{{ROUTE_FF_PER_UM * BRANCH_UM:g}f*cfac*wlf}}",
          "Xsb spine ck_e ck_o vdd_rx 0 strb_buf",
          f"Cle ck_e 0 {{{CK_LOAD_FF:g}f*cfac}}",
          f"Clo ck_o 0 {{{CK_LOAD_FF:g}f*cfac}}"]
    vecs = "v(inp)-v(inn) v(ck_e) v(ck_o) v(xstb.ry) v(xstb.dl)"
    if save_energy:
        vecs += " i(vdqs) i(vrx)"
    L += [f".tran {tmax_ps:g}p {t_stop:.3f}p 0 {tmax_ps:g}p uic",
          ".control", "run", f"wrdata {outfile} {vecs}", ".endc", ".end"]
    return "\n".join(L) + "\n", t_sw, t_stop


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
        for a, b in (("p", "H"), ("q", 0), ("e1", 0), ("e2", "H"), ("o1", "H"), ("o2", 0)):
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
         parents=None):
    """Run the path over the given codes (default 0..127 upwards) and return delays by code."""
    codes = list(range(NCODE)) if codes is None else [int(c) for c in codes]
    n_per = n_per or n_per_for(corner, workdir, netlist_text=netlist_text, wlf=wlf)
    text, t_sw, _ = deck(corner, codes, n_per, netlist_text=netlist_text, wlf=wlf,
                         outfile=f"{name}.dat", parents=parents)
    spice.run(text, workdir, outputs=[f"{name}.dat"], name=name)
    vdd = vdd_of(corner, wlf)
    res = read_run(pathlib.Path(workdir) / f"{name}.dat", corner, codes, t_sw, n_per, vdd=vdd)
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


def strobe_delays(corner, workdir, netlist_text=None, wlf=None):
    """Absolute delays (ps) of every code 0..127 at the corner, from simulation (DR3).

    Returns a dict of numpy arrays indexed by code: rise_ps and ck_e_ps (bench DQS differential
    rising crossing at the dqs_rx pins to ck_e rising through vdd/2), ck_o_ps (falling crossing
    to ck_o rising), line_ps (dly_line alone, rising), dcd_ps (ck_o_ps - ck_e_ps), and the strobe
    path's (vdd_dqs) and strb_buf's (vdd_rx) energy per strobe period in fJ.
    netlist_text: the leaf cells (as $SIGNOFF_NETLIST); None reads spice/cells/.
    """
    res = scan(corner, workdir, netlist_text=netlist_text, wlf=wlf)
    res["rise_ps"] = res["ck_e_ps"]
    res["dcd_ps"] = res["ck_o_ps"] - res["ck_e_ps"]
    return res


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
