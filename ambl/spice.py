"""ngspice runs for the slice's benches and sweeps.

A run is one deck in one folder, one thread (set num_threads=1), batch mode. A run fails
loudly: a non-zero exit, a missing log or output file, an ngspice error line or a missing
measure raises SimError. ngspice on ASAP7 can abort with exit code 0, so every expected
figure and file is checked, never assumed.

Under signoff, the corner's lines come from $SIGNOFF_HEADER and the cells from
$SIGNOFF_NETLIST. Run by hand (make lane, sizing sweeps), the same text is made here from
the limits file and the cell list of signoff/ambl.toml.
"""
import os
import pathlib
import re
import subprocess
import tomllib

from . import corners

ROOT = corners.ROOT
CONFIG = ROOT / "signoff" / "ambl.toml"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEAS_LINE = re.compile(rf"^\s*([a-z_][\w.]*)\s*=\s*({NUMBER})")
# A recovered warning (gmin stepping after a singular matrix) is not a failure; these are.
ERROR_LINE = re.compile(r"^\s*(Error|ERROR|Fatal|fatal)\b|simulation\(s\) aborted|"
                        r"[Tt]imestep too small", re.M)


class SimError(RuntimeError):
    """A simulation that did not run to its end, or whose output is incomplete."""


def spiceinit():
    return f"set num_threads=1\nset ng_nomodcheck\nosdi {corners.OSDI}\n"


def cell_files():
    """The leaf cells listed in signoff/ambl.toml, name -> schematic path."""
    with open(CONFIG, "rb") as f:
        cfg = tomllib.load(f)
    lib = cfg.get("library", {})
    pattern = lib.get("schematic", "spice/cells/{cell}.sp")
    own = {c["name"]: c.get("schematic") for c in cfg.get("cell", [])}
    out = {}
    for name in lib.get("cells", []):
        out[name] = ROOT / (own.get(name) or pattern.format(cell=name))
    return out


KIT_NETLIST = corners.PDK_ROOT / "asap7" / "netlist" / "asap7sc7p5t_28_L.sp"
KIT_CELL = re.compile(r"\b([A-Za-z0-9]+_ASAP7_75t_L)\b")


def _kit_subckts():
    """The kit's low-threshold cell netlist (its .sp, as signoff uses), name -> text."""
    blocks, name, lines = {}, None, []
    for line in KIT_NETLIST.read_text().splitlines():
        low = line.lower()
        if low.startswith(".subckt"):
            name, lines = line.split()[1], [line]
        elif name is not None:
            lines.append(line)
            if low.startswith(".ends"):
                blocks[name] = "\n".join(lines)
                name = None
    return blocks


def kit_cells_for(text):
    """The kit subcircuits (with their parasitic children) that a netlist instances.

    Read from $PDK_ROOT at run time, never copied into the repository; signoff adds the
    same cells to $SIGNOFF_NETLIST itself.
    """
    wanted = sorted(set(KIT_CELL.findall(text)))
    if not wanted:
        return ""
    blocks = _kit_subckts()
    out, seen = [], set()

    def add(name):
        if name in seen:
            return
        if name not in blocks:
            raise SimError(f"kit cell {name} is not in {KIT_NETLIST}")
        seen.add(name)
        joined = re.sub(r"\n\+", " ", blocks[name])
        # The kit's transistors are M cards; the OSDI BSIM-CMG model wants N cards, with
        # the width given by nfin alone (as signoff rewrites them too).
        joined = re.sub(r"^[Mm](\S*)(.*)$",
                        lambda m: "NM" + m.group(1) + re.sub(r"\s[Ww]=\S+", "", m.group(2)),
                        joined, flags=re.M)
        for line in joined.splitlines():
            if line[:1] in ("x", "X") and line.split()[-1] in blocks:
                add(line.split()[-1])
        out.append(joined)

    for name in wanted:
        add(name)
    return "* kit cells from " + str(KIT_NETLIST) + "\n" + "\n".join(out) + "\n"


def _blocks_of_text(text):
    """Subcircuit name -> (ports, logical body lines) of a netlist text (kit style)."""
    from . import txclk
    blocks, body, name, ports, head = {}, [], None, None, False
    for line in text.splitlines():
        if line[:8].lower() == ".subckt ":
            words = line.split()
            name, ports, body, head = words[1], words[2:], [], True
            continue
        if head and line.startswith("+"):
            ports += line[1:].split()
            continue
        head = False
        if name is not None:
            if line[:5].lower() == ".ends":
                # signoff writes the kit's transistors as N<M-name>: read them as M cards again
                lines = [re.sub(r"^[Nn]([Mm]\S*)", r"\1", ln) for ln in body]
                blocks[name] = (ports, txclk._logical(lines))
                name = None
            else:
                body.append(line)
    return blocks


def kit_c_only(text):
    """The netlist with every kit cell replaced by its capacitance-only view.

    The kit's cells are layout extractions whose parasitic resistor networks stall ngspice
    (doc/design-notes.md); the capacitance-only view of the same extraction keeps every
    transistor and every extracted capacitor on the joined nets (known-here: extract
    capacitance only). Applied alike to $SIGNOFF_NETLIST and to the kit file read by hand.
    """
    from . import txclk
    blocks = _blocks_of_text(text)
    tops = [n for n in blocks if n.endswith("_ASAP7_75t_L") and not n.startswith("PM_")]
    if not tops:
        return text
    kit_names = {n for n in blocks if n.endswith("_ASAP7_75t_L") or "_ASAP7_75t_L%" in n}
    kept, skip = [], False
    for line in text.splitlines():
        low = line.lower()
        if low.startswith(".subckt ") and line.split()[1] in kit_names:
            skip = True
            continue
        if skip:
            if low.startswith(".ends"):
                skip = False
            continue
        kept.append(line)
    views = []
    for cell in tops:
        views += txclk._c_only(cell, blocks)
    return ("* kit cells: capacitance-only views made at run time (ambl.spice.kit_c_only)\n"
            + "".join(views) + "\n".join(kept) + "\n")


def cells_netlist():
    """Text of every listed leaf cell: $SIGNOFF_NETLIST under signoff, else the files.

    By hand, the kit cells that a synthesised leaf (ser2) instances are added from the
    kit's netlist, as signoff does.
    """
    env = os.environ.get("SIGNOFF_NETLIST")
    if env:
        return kit_c_only(pathlib.Path(env).read_text())
    parts = []
    for name, path in cell_files().items():
        if not path.exists():
            raise SimError(f"cell {name}: schematic {path} is missing")
        parts.append(path.read_text())
    text = "\n".join(parts)
    return kit_c_only(kit_cells_for(text) + text)


def header_text(corner_name=None, wlf=None):
    """The corner's lines: $SIGNOFF_HEADER under signoff, else made from the limits file.

    Under signoff, a block run of the bench's own corner (a short run that sets the lane's
    codes) takes $SIGNOFF_HEADER too, so that its wire-load factor and seed are the run's.
    """
    env = os.environ.get("SIGNOFF_HEADER")
    own = corner_name is None or corner_name == os.environ.get("SIGNOFF_CORNER")
    if env and own and wlf is None:
        text = pathlib.Path(env).read_text()
        if "junction.sp" in text:
            return text
        return text.rstrip() + "\n" + corners.junction_include() + "\n"
    return corners.header(corner_name or os.environ.get("SIGNOFF_CORNER", "tt"), wlf=wlf)


def parse_measures(text):
    """Every 'name = number' line of an ngspice log, last value kept."""
    out = {}
    for line in text.splitlines():
        m = MEAS_LINE.match(line)
        if m:
            out[m.group(1).lower()] = float(m.group(2))
    return out


def run(deck, workdir, expect=(), outputs=(), timeout_s=3600, name="deck"):
    """Run one deck (text) in workdir; return its measures as a dict.

    expect: measure names that must appear; outputs: files (relative to workdir) that the
    deck must write. Anything missing raises SimError, as does an ngspice error.
    """
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(spiceinit())
    for out in outputs:
        p = workdir / out
        if p.exists():
            p.unlink()
    deck_path = workdir / f"{name}.sp"
    log_path = workdir / f"{name}.log"
    deck_path.write_text(deck)
    try:
        proc = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir,
                              capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired as exc:
        raise SimError(f"{name}: ngspice ran past {timeout_s} s in {workdir}") from exc
    log = proc.stdout + "\n" + proc.stderr
    log_path.write_text(log)
    if proc.returncode != 0:
        raise SimError(f"{name}: ngspice exit {proc.returncode}; see {log_path}")
    bad = ERROR_LINE.search(log)
    if bad:
        raise SimError(f"{name}: '{bad.group(0).strip()}' in {log_path}")
    meas = parse_measures(log)
    missing = [e for e in expect if e.lower() not in meas]
    if missing:
        raise SimError(f"{name}: measures {missing} missing (failed or not run); see {log_path}")
    for out in outputs:
        p = workdir / out
        if not p.exists() or p.stat().st_size == 0:
            raise SimError(f"{name}: output {p} missing or empty; see {log_path}")
    return meas


def read_wrdata(path):
    """Columns of an ngspice wrdata file (pairs of time and value): time, [values]."""
    import numpy as np
    data = np.loadtxt(path, ndmin=2)
    t = data[:, 0]
    return t, [data[:, 2 * k + 1] for k in range(data.shape[1] // 2)]
