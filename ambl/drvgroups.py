# ---------------------------------------------------------------------------------------------
# drvgroups.py    The driver with identical segments simulated once
# ---------------------------------------------------------------------------------------------
import argparse
import collections
import os
import pathlib
import re
import resource
import sys
import tempfile

import numpy as np

from . import corners, drvcodes, prbs, spice

ROOT = corners.ROOT
NSEG = drvcodes.NSEG
PARENT = drvcodes.PARENT
CHANNEL = ROOT / "spice" / "chan" / "channel.sp"
SEGMENT_CELLS = ("predrv", "drv_seg")

UI_PS = 78.125
EDGE_PS = 15.0
RSRC_OHM = 50.0
LEAD_PS = 300.0
TAIL_PS = 300.0
TMAX_PS = 1.0

Group = collections.namedtuple("Group", "first size pu pd bst")


class CollapseError(ValueError):
    """A parent or a code that the grouping cannot represent exactly."""


# ---------------------------------------------------------------------------------------------
# groups

def _check_code(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise CollapseError(f"{name} must be an integer count, got {value!r}")
    if not 0 <= value <= NSEG:
        raise CollapseError(f"{name} = {value} is outside 0..{NSEG}")


def groups(n_pu, n_pd, bst):
    """Segments grouped by their (pull-up, pull-down, boost) enables under thermometer codes."""
    for name, value in (("n_pu", n_pu), ("n_pd", n_pd), ("bst", bst)):
        _check_code(name, value)
    members = {}
    for k in range(NSEG):
        members.setdefault((k < n_pu, k < n_pd, k < bst), []).append(k)
    out = [Group(ks[0], len(ks), *key) for key, ks in members.items()]
    return sorted(out, key=lambda g: g.first)


# ---------------------------------------------------------------------------------------------
# parent text

def _logical_lines(text):
    """Lines with '+' continuations joined; each is (joined text, raw lines)."""
    out = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] = (out[-1][0] + " " + raw[1:].split(";")[0].strip(), out[-1][1] + [raw])
        else:
            out.append((raw.split(";")[0].strip(), [raw]))
    return out


def _subckt_span(lines, name, source):
    """(index of the .subckt line, index of its .ends) of the one definition of name."""
    heads = [i for i, (t, _) in enumerate(lines)
             if t.lower().startswith(".subckt ") and t.split()[1:2] == [name]]
    if len(heads) != 1:
        raise CollapseError(f"{source}: {len(heads)} '.subckt {name}' lines, expected one")
    i = heads[0]
    ends = [j for j in range(i + 1, len(lines)) if lines[j][0].lower().startswith(".ends")]
    if not ends:
        raise CollapseError(f"{source}: '.subckt {name}' has no .ends")
    return i, ends[0]


def _parent_parts(text, source):
    """(header raw lines, ports, body logical lines) of the parent's .subckt drv."""
    lines = _logical_lines(text)
    i, end = _subckt_span(lines, "drv", source)
    ports = lines[i][0].split()[2:]
    return lines[i][1], ports, lines[i + 1:end], lines[end][1]


def _index_free(tokens, k):
    """The tokens with segment index k taken off every name that ends in it."""
    return [re.sub(rf"(?<=\D){k}$", "#", tok) for tok in tokens]


def _instance_model(tokens):
    words = [t for t in tokens[1:] if "=" not in t]
    return words[-1].lower() if words else ""


def _segment_of(tokens, source):
    """The one segment index that the per-segment nets of a cell instance end in."""
    nets = [t for t in tokens[1:-1] if "=" not in t]
    found = {int(m.group(1)) for t in nets for m in [re.search(r"_(\d+)$", t)] if m}
    if len(found) != 1 or not 0 <= min(found) < NSEG:
        raise CollapseError(f"{source}: '{' '.join(tokens)}' names segments {sorted(found)}, "
                            "expected exactly one")
    return found.pop()


def collapsed_text(n_pu, n_pd, bst, parent=PARENT):
    """(text, ports, groups) of the collapsed drv, built from the parent's text as it stands."""
    parent = pathlib.Path(parent)
    if not parent.exists():
        raise CollapseError(f"parent {parent} is missing")
    text = parent.read_text()
    head, ports, body, tail = _parent_parts(text, parent)
    segs = groups(n_pu, n_pd, bst)
    owner = {}
    for g in segs:
        for k in range(g.first, g.first + g.size):
            owner[k] = g

    # the segments' own nets, from their cell instances
    cells = {}
    for n, (line, _) in enumerate(body):
        tokens = line.split()
        if tokens and tokens[0][0] in "xX" and _instance_model(tokens) in SEGMENT_CELLS:
            if any(t.lower().startswith("mult=") for t in tokens):
                raise CollapseError(f"{parent}: '{line}' already sets mult")
            k = _segment_of(tokens, parent)
            model = _instance_model(tokens)
            if (model, k) in cells:
                raise CollapseError(f"{parent}: segment {k} has two {model} instances")
            cells[(model, k)] = n
    missing = [(m, k) for m in SEGMENT_CELLS for k in range(NSEG) if (m, k) not in cells]
    if missing:
        raise CollapseError(f"{parent}: no instance for {missing[:4]} (of {len(missing)})")
    segment_net = {}
    for (_, k), n in cells.items():
        for t in body[n][0].split()[1:-1]:
            if re.search(rf"_{k}$", t):
                segment_net[t] = k

    # every line of a segment must match its group's first segment, but for the index
    plan = []
    for line, raw in body:
        tokens = line.split()
        touched = {segment_net[t] for t in tokens[1:] if t in segment_net}
        if not tokens or tokens[0].startswith("*") or not touched:
            plan.append(("\n".join(raw), None, None))
            continue
        if len(touched) > 1:
            raise CollapseError(f"{parent}: '{line}' joins segments {sorted(touched)}")
        k = touched.pop()
        is_cell = _instance_model(tokens) in SEGMENT_CELLS and tokens[0][0] in "xX"
        if not is_cell and tokens[0][0].upper() not in "RCL":
            raise CollapseError(f"{parent}: '{line}' on segment {k} cannot take a multiplier")
        if not is_cell and any(t.lower().startswith("m=") for t in tokens):
            raise CollapseError(f"{parent}: '{line}' already sets m")
        plan.append((line, k, is_cell))
    reference = set()
    for line, k, is_cell in plan:
        if k is not None and owner[k].first == k:
            reference.add((tuple(_index_free(line.split(), k)), owner[k]))
    keep = []
    for line, k, is_cell in plan:
        if k is None:
            keep.append(line)
            continue
        g = owner[k]
        if k == g.first:
            keep.append(f"{line} " + (f"mult={g.size}" if is_cell else f"m={g.size}"))
        elif (tuple(_index_free(line.split(), k)), g) not in reference:
            raise CollapseError(f"{parent}: '{line}' differs from segment {g.first}'s "
                                "line of its group")

    try:
        shown = parent.relative_to(ROOT)
    except ValueError:
        shown = parent
    table = " ".join(f"{g.first}+{g.size}({int(g.pu)}{int(g.pd)}{int(g.bst)})" for g in segs)
    lines = [f"* generated by ambl/drvgroups.py from {shown} at n_pu {n_pu}, n_pd {n_pd}, "
             f"bst {bst}; do not edit",
             f"* groups, first segment + size (pull-up, pull-down, boost enables): {table}"]
    lines += head + keep + tail
    return "\n".join(lines) + "\n", ports, segs


def write_collapsed(path, n_pu, n_pd, bst, parent=PARENT):
    """Write the collapsed drv for the codes to path; returns path."""
    text, _, _ = collapsed_text(n_pu, n_pd, bst, parent)
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------------------------
# pad comparison: the full parent against the collapsed one

def data_bits(n_words):
    return prbs.bits_from_words(prbs.prbs7_words(n_words))


def source_pwl(bits, t_first_ps):
    """Bit j from t_first + j UI, edges of EDGE_PS centred on the boundaries, 0 before."""
    pts, level = [(0.0, 0)], 0
    for j, b in enumerate(bits):
        t = t_first_ps + j * UI_PS
        if b != level:
            pts += [(t - EDGE_PS / 2, level), (t + EDGE_PS / 2, b)]
            level = b
    return "PWL(" + " ".join(f"{t:.3f}p {'{vdd}' if b else 0}" for t, b in pts) + ")"


def cell_lines():
    env = os.environ.get("SIGNOFF_NETLIST")
    if env:
        return [f".include {env}"]
    return [f".include {ROOT / 'spice' / 'cells' / (c + '.sp')}" for c in drvcodes.CELLS]


def pad_deck(drv_path, corner_name, n_pu, n_pd, bst, bdly, bits):
    """The driver from a bench data source into chan_dq, aggressors quiet, far pad open."""
    tstop = LEAD_PS + len(bits) * UI_PS + TAIL_PS
    b0, b1 = ("{vdd}" if s else "0" for s in bdly)
    L = [f"* drv into chan_dq, {pathlib.Path(drv_path).name}, n_pu {n_pu} n_pd {n_pd} bst {bst} "
         f"bdly {bdly[0]}{bdly[1]}, corner {corner_name}",
         spice.header_text(corner_name).rstrip()]
    L += cell_lines()
    L += [f".include {drv_path}", f".include {CHANNEL}"]
    L += [f"Vdd {drvcodes.SUPPLY} 0 {{vdd}}", f"Vb0 bdly_0 0 {b0}", f"Vb1 bdly_1 0 {b1}"]

    # bench data source
    L += [f"Vd d_src 0 {source_pwl(bits, LEAD_PS)}", f"Rd d_src d {RSRC_OHM:g}"]

    L.append(drvcodes.count_enables("pu_en_{k}", n_pu).rstrip())
    L.append(drvcodes.count_enables("pd_en_{k}", n_pd).rstrip())
    L.append(drvcodes.count_enables("bst_en_{k}", bst).rstrip())
    L.append(drvcodes.drv_instance().rstrip())

    # quiet aggressors behind the bench impedance
    L += ["Xch pad dq agg_a agg_b chan_dq", f"Raa agg_a 0 {RSRC_OHM:g}", f"Rab agg_b 0 {RSRC_OHM:g}"]

    L += [f".tran 0.1p {tstop:.1f}p 0 {TMAX_PS}p uic", ".save v(pad) v(dq)",
          ".control", "run", "wrdata pad.dat v(pad) v(dq)", ".endc", ".end"]
    return "\n".join(L) + "\n"


def child_cpu_s():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def pad_run(workdir, drv_path, corner_name, n_pu, n_pd, bst, bdly, bits):
    """One run; returns (t_ps, v_pad, v_far, CPU seconds of the ngspice child)."""
    deck = pad_deck(drv_path, corner_name, n_pu, n_pd, bst, bdly, bits)
    start = child_cpu_s()
    spice.run(deck, workdir, outputs=["pad.dat"], name="pad")
    cpu = child_cpu_s() - start
    t, cols = spice.read_wrdata(pathlib.Path(workdir) / "pad.dat")
    if len(cols) != 2 or len(t) < 100:
        raise spice.SimError(f"{workdir}/pad.dat: {len(cols)} columns, {len(t)} points")
    return t * 1e12, cols[0], cols[1], cpu


def max_difference(run_a, run_b):
    """Largest |a - b| of pad and far pad (V) on the union of both runs' time points."""
    t = np.union1d(run_a[0], run_b[0])
    t = t[(t >= max(run_a[0][0], run_b[0][0])) & (t <= min(run_a[0][-1], run_b[0][-1]))]
    out = []
    for i in (1, 2):
        a = np.interp(t, run_a[0], run_a[i])
        b = np.interp(t, run_b[0], run_b[i])
        out.append(float(np.max(np.abs(a - b))))
    return out


def compare(workdir, corner_name="tt", n_pu=43, n_pd=42, bst=3, bdly=(0, 0), n_words=2):
    """The full parent and the collapsed drv in the same deck; figures as a dict."""
    workdir = pathlib.Path(workdir)
    bits = data_bits(n_words)
    collapsed = write_collapsed(workdir / "drv_collapsed.sp", n_pu, n_pd, bst)
    full = pad_run(workdir / "full", PARENT, corner_name, n_pu, n_pd, bst, bdly, bits)
    grouped = pad_run(workdir / "collapsed", collapsed, corner_name, n_pu, n_pd, bst, bdly, bits)
    d_pad, d_far = max_difference(full, grouped)
    return {"bits": len(bits), "groups": len(groups(n_pu, n_pd, bst)),
            "max_diff_pad_mv": 1e3 * d_pad, "max_diff_far_mv": 1e3 * d_far,
            "cpu_full_s": full[3], "cpu_collapsed_s": grouped[3],
            "runs": (full, grouped), "collapsed_path": collapsed}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m ambl.drvgroups")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--codes", type=int, nargs=3, default=(43, 42, 3), metavar=("N_PU", "N_PD", "BST"))
    ap.add_argument("--bdly", type=int, nargs=2, default=(0, 0))
    ap.add_argument("--words", type=int, default=2)
    ap.add_argument("--workdir", default=None)
    args = ap.parse_args(argv)
    corners.corner(args.corner)
    wd = pathlib.Path(args.workdir or tempfile.mkdtemp(prefix=f"drvgroups_{args.corner}_"))
    res = compare(wd, args.corner, *args.codes, tuple(args.bdly), args.words)
    for key in ("bits", "groups", "max_diff_pad_mv", "max_diff_far_mv", "cpu_full_s",
                "cpu_collapsed_s"):
        print(f"{key} = {res[key]:.6g}")
    print(f"cpu_ratio = {res['cpu_full_s'] / res['cpu_collapsed_s']:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())


# ---------------------------------------------------------------------------------------------
# the calibration replica, off in the lane: one instance a group of equal segments

REPLICA = ROOT / "spice" / "parents" / "zq_replica.sp"
REPLICA_CELLS = ("zq_gate", "drv_seg")


def replica_collapsed_text(n_pu, n_pd, parent=REPLICA):
    """(text, groups) of zq_replica with the segments of equal enables run as one instance each.

    Segment k's lines are those whose nets end in _k; a group of equal (pull-up, pull-down)
    enables under thermometer counts keeps its first segment's lines, with mult (cells) or m
    (wire loads) set to the group's size. Exact while no mismatch is applied.
    """
    for name, value in (("n_pu", n_pu), ("n_pd", n_pd)):
        _check_code(name, value)
    parent = pathlib.Path(parent)
    if not parent.exists():
        raise CollapseError(f"parent {parent} is missing")
    lines = _logical_lines(parent.read_text())
    start, end = _subckt_span(lines, "zq_replica", parent)
    body = lines[start + 1:end]

    segs = [g for g in groups(n_pu, n_pd, 0)]
    owner = {k: g for g in segs for k in range(g.first, g.first + g.size)}
    found, keep, reference = collections.Counter(), [], {}
    plan = []
    for line, raw in body:
        tokens = line.split()
        idx = {int(m.group(1)) for t in tokens[1:] for m in [re.search(r"_(\d+)$", t)] if m}
        if not tokens or tokens[0].startswith("*") or not idx:
            plan.append(("\n".join(raw), None))
            continue
        if len(idx) != 1 or not 0 <= min(idx) < NSEG:
            raise CollapseError(f"{parent}: '{line}' names segments {sorted(idx)}")
        k = idx.pop()
        kind = tokens[0][0].upper()
        if kind == "X" and _instance_model(tokens) not in REPLICA_CELLS:
            raise CollapseError(f"{parent}: '{line}' calls a cell without a multiplier")
        if kind not in "XC" or any(t.lower().startswith(("m=", "mult=")) for t in tokens):
            raise CollapseError(f"{parent}: '{line}' on segment {k} cannot take a multiplier")
        found[k] += 1
        plan.append((line, k))
    counts = set(found.values())
    if sorted(found) != list(range(NSEG)) or len(counts) != 1:
        raise CollapseError(f"{parent}: segments hold unequal line counts {sorted(counts)}")
    for line, k in plan:
        if k is not None and owner[k].first == k:
            reference.setdefault(owner[k], set()).add(tuple(_index_free(line.split(), k)))
    for line, k in plan:
        if k is None:
            keep.append(line)
            continue
        g = owner[k]
        if k == g.first:
            multiplier = "mult" if line.split()[0][0].upper() == "X" else "m"
            keep.append(f"{line} {multiplier}={g.size}")
        elif tuple(_index_free(line.split(), k)) not in reference[g]:
            raise CollapseError(f"{parent}: '{line}' differs from segment {g.first}'s lines")

    try:
        shown = parent.relative_to(ROOT)
    except ValueError:
        shown = parent
    table = " ".join(f"{g.first}+{g.size}({int(g.pu)}{int(g.pd)})" for g in segs)
    out = [f"* generated by ambl/drvgroups.py from {shown} at n_pu {n_pu}, n_pd {n_pd}; "
           "do not edit",
           f"* groups, first segment + size (pull-up, pull-down enables): {table}"]
    out += lines[start][1] + keep + lines[end][1]
    return "\n".join(out) + "\n", segs


def write_collapsed_replica(path, n_pu, n_pd, parent=REPLICA):
    """Write the collapsed zq_replica for the counts to path; returns path."""
    text, _ = replica_collapsed_text(n_pu, n_pd, parent)
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
