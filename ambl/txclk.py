# -----------------------------------------------------------------------------------------------
# txclk.py    Bench clocks and words of the serializer
# -----------------------------------------------------------------------------------------------
"""Bench clocks, word sources and ser2's kit cells for the transmit benches and the lane.

Each level's inputs change in the middle of its clock's low phase. The phases are placed once
from the tt delays below and kept at every corner (doc/notes/ser.md, Clock phases).
"""
import os
import pathlib
import re

UI_PS = 78.125
T800_PS = 1250.0
T1600_PS = 625.0
EDGE_PS = 15.0
# Every bench source of a clock, a word bit, the reset, the strobe or an aggressor drives its node
# through this resistance (the lane's block runs and deck, the ser bench).
RSRC_OHM = 50.0

# Delays at tt that place the phases (benches/blocks/ser.py --corner tt; doc/notes/ser.md).
T_CQ_PS = 59.0       # ser2: bench clk1600 through its clk_buf to q_0 at vdd/2 (DFFHQNx1 + INVx1 into ser_mux2): 58.88 ps
T_CB_PS = 12.0       # clk_buf: ck6g4 to its y at vdd/2 (one ser_mux2 and the 10 um route): 11.7 ps
T_M_PS = 18.0        # ser_mux2: clock edge at its pins to y at vdd/2 (2 fF load): 17.84 ps
# The phases keep the 17.84 ps of the mux before its stacks were turned. The turned mux takes
# 20.46 ps at tt, which moves each input change 2.6 ps off the middle of its low phase.

# ck6g4 rising edge to the crossing of y that starts a bit (ser_tck_ps of
# `python3 benches/blocks/ser.py --corner C`, clk_buf + last mux), by corner; None until measured.
# Every corner is from the bench with the turned ser_mux2.
T_CK_Y_PS = {"tt": 32.98, "ss": 45.73, "ss_cold": 42.24, "ff": 25.39, "ff_hot": 27.47}

CLOCK_NODES = ("clk800", "clk1600", "ck1g6", "ck3g2", "ck6g4")
PERIOD_PS = {"clk800": T800_PS, "clk1600": T1600_PS, "ck1g6": T1600_PS,
             "ck3g2": T1600_PS / 2, "ck6g4": T1600_PS / 4}


def rise_times_ps(t0_ps=0.0):
    """The reference rising edge (50 % crossing) of each bench clock, at or after t0_ps, ps.

    Each clock repeats it every period. With the tt delays above: clk800 t0, clk1600
    t0 + 312.5, ck1g6 t0 + 515.75, ck3g2 t0 + 611.875, ck6g4 t0 + 668.9375.
    """
    r16 = t0_ps + T800_PS / 4
    r1g6 = r16 + T1600_PS / 4 + T_CQ_PS - T_CB_PS
    r3g2 = r1g6 + UI_PS + T_M_PS
    r6g4 = r3g2 + UI_PS / 2 + T_M_PS
    return {"clk800": t0_ps, "clk1600": r16, "ck1g6": r1g6, "ck3g2": r3g2, "ck6g4": r6g4}


def t6_ps(n, t0_ps=0.0):
    """The ck6g4 rising edge (50 % crossing) after which word n's bit 0 leaves y, ps."""
    return rise_times_ps(t0_ps)["ck6g4"] + n * T800_PS


def _behind(name, node, ref, wave, rsrc):
    """A source line, straight onto node or through rsrc from node_s."""
    if rsrc is None:
        return [f"{name} {node} {ref} {wave}"]
    return [f"{name} {node}_s {ref} {wave}", f"R{name[1:]} {node}_s {node} {rsrc:g}"]


def clock_sources(t0_ps=0.0, vdd="{vdd}", nodes=CLOCK_NODES, ref="0", rsrc=None):
    """SPICE lines of the bench clocks: V<node> <node> <ref> PULSE(...), 50 % duty, 15 ps edges.

    A source's first rising crossing is moved by whole periods to the first one after the
    start of the simulation (no source has a negative delay), so every clock runs from the
    start. t0_ps must leave room for clk800's first edge (t0_ps >= 7.5 ps); the benches use
    t0_ps = 1250 so that the flip-flops see one clk800 period before word 0 is captured.
    """
    if t0_ps < EDGE_PS / 2:
        raise ValueError(f"t0_ps = {t0_ps}: clk800's first rising edge needs t0_ps >= {EDGE_PS / 2}")
    lines = []
    for node in nodes:
        wave = pulse(rise_times_ps(t0_ps)[node], PERIOD_PS[node], "0", vdd)
        lines += _behind(f"V{node}", node, ref, wave, rsrc)
    return lines


def pulse(t_rise_ps, period_ps, v_first="0", v_second="{vdd}"):
    """PULSE of 50 % duty and EDGE_PS edges whose first edge is centred on t_rise_ps, moved by
    whole periods to the first one after the start of the simulation."""
    t_r = t_rise_ps
    while t_r - EDGE_PS / 2 > period_ps:
        t_r -= period_ps
    while t_r - EDGE_PS / 2 < 0:
        t_r += period_ps
    td = t_r - EDGE_PS / 2
    pw = period_ps / 2 - EDGE_PS
    return (f"PULSE({v_first} {v_second} {td:.3f}p {EDGE_PS:g}p {EDGE_PS:g}p {pw:.3f}p "
            f"{period_ps:.3f}p)")


def word_sources(words, t0_ps=0.0, vdd="{vdd}", prefix="d16", ref="0", rsrc=None):
    """PWL sources for d16_0..d16_15 from a list of 16-bit words (bit 0 = d16_0 = first on the line).

    Word n is driven from the clk800 falling edge before its capture edge (t0 + n T800 - T800/2)
    to the next falling edge, with 15 ps edges: half a period of setup and of hold at clk800.
    """
    lines = []
    for k in range(16):
        pts = []
        level = None
        for n, w in enumerate(words):
            if not 0 <= int(w) < 1 << 16:
                raise ValueError(f"word {n} = {w} is not a 16-bit word")
            bit = (int(w) >> k) & 1
            t_ch = t0_ps + n * T800_PS - T800_PS / 2
            if level is None:
                pts.append((0.0, bit))
            elif bit != level:
                pts.append((t_ch - EDGE_PS / 2, level))
                pts.append((t_ch + EDGE_PS / 2, bit))
            level = bit
        body = " ".join(f"{t:.3f}p {vdd if b else 0}" for t, b in pts)
        lines += _behind(f"V{prefix}_{k}", f"{prefix}_{k}", ref, f"PWL({body})", rsrc)
    return lines


def bit_time_ps(n, k=0, corner="tt", t0_ps=0.0):
    """Nominal time at which word n's bit k starts to leave ser8's y (the crossing of y), ps.

    t = t6(n) + t_ck_y(corner) + k UI, with t_ck_y the ck6g4-to-y delay measured at that corner
    (T_CK_Y_PS); at a corner not measured yet it is taken from the clock phases and the tt
    delays, t_cb + t_m.
    """
    t_ck_y = T_CK_Y_PS.get(corner)
    if t_ck_y is None:
        t_ck_y = T_CB_PS + T_M_PS
    return t6_ps(n, t0_ps) + t_ck_y + k * UI_PS


# ---- kit cells of the synthesised ser2 ----------------------------------------------------------

KIT_NETLIST = "asap7/netlist/asap7sc7p5t_28_L.sp"
SER2_NETLIST = pathlib.Path(__file__).resolve().parents[1] / "spice" / "gen" / "ser2.sp"


def kit_cells_used(netlist=SER2_NETLIST):
    """Kit cell names instantiated by the generated ser2 netlist."""
    cells = []
    for line in pathlib.Path(netlist).read_text().splitlines():
        if line[:1] in "Xx":
            cell = line.split()[-1]
            if cell not in cells:
                cells.append(cell)
    return cells


def _logical(lines):
    """Kit netlist lines with '+' continuations joined and '$' annotations removed."""
    out = []
    for line in lines:
        line = line.split(" $", 1)[0].rstrip()
        if line.startswith("+"):
            if out:
                out[-1] += " " + line[1:].strip()
            continue
        if line.strip() and not line.lstrip().startswith("*"):
            out.append(line.strip())
    return out


def _farad(value):
    """A kit capacitor value ('0.0887847f', '9.89305e-20') in farads."""
    scale = {"f": 1e-15, "a": 1e-18, "p": 1e-12}
    v = value.lower()
    if v[-1] in scale:
        return float(v[:-1]) * scale[v[-1]]
    return float(v)


def _kit_blocks(kit):
    """Subcircuit name -> (ports, logical body lines) of the kit's transistor netlist."""
    blocks, body, name, ports, head = {}, [], None, None, False
    with open(kit) as f:
        for line in f:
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
                    blocks[name] = (ports, _logical(body))
                    name = None
                else:
                    body.append(line)
    return blocks


def _c_only(cell, blocks):
    """One kit cell, flattened, with its parasitic resistors shorted (capacitance only).

    Each PM_ parasitic subcircuit is inlined; every resistor of the cell joins its two nodes
    (the wire pieces of one net, a few ohms to tens of ohms); the devices and capacitors are
    kept on the joined nodes, and a capacitor whose ends join is dropped.
    """
    ports, body = blocks[cell]
    devices, caps, res = [], [], []

    def walk(lines, rename):
        for k, line in enumerate(lines):
            tok = line.split()
            kind = tok[0][0].lower()
            if kind == "x":
                sub = tok[-1]
                sub_ports, sub_body = blocks[sub]
                conns = [rename(n) for n in tok[1:-1]]
                if len(conns) != len(sub_ports):
                    raise ValueError(f"{cell}: {tok[0]} has {len(conns)} nets for {sub}")
                local = dict(zip((p.lower() for p in sub_ports), conns))
                walk(sub_body, lambda n, local=local, pre=f"{tok[0]}.": local.get(n.lower(), pre + n))
            elif kind == "m":
                d, g, s, b, model = (rename(tok[1]), rename(tok[2]), rename(tok[3]),
                                     rename(tok[4]), tok[5])
                params = [w for w in tok[6:] if w.split("=")[0].lower() != "w"]
                devices.append((tok[0], [d, g, s, b], model, params))
            elif kind == "c":
                caps.append((rename(tok[1]), rename(tok[2]), tok[3]))
            elif kind == "r":
                res.append((rename(tok[1]), rename(tok[2])))
            else:
                raise ValueError(f"{cell}: unexpected kit line '{line}'")

    walk(body, lambda n: n.lower())
    parent = {}

    def find(n):
        parent.setdefault(n, n)
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    port_set = {p.lower() for p in ports}
    for a, b in res:
        ra, rb = find(a), find(b)
        if ra == rb:
            continue
        if ra in port_set and rb in port_set:
            raise ValueError(f"{cell}: resistors join ports {ra} and {rb}")
        if rb in port_set:
            ra, rb = rb, ra
        parent[rb] = ra
    names = {}

    def node(n):
        r = find(n)
        if r in port_set:
            return r
        return names.setdefault(r, f"i{len(names)}")

    out = [f".subckt {cell} {' '.join(p.lower() for p in ports)}\n"]
    for name, nodes, model, params in devices:
        out.append(f"N{name} {' '.join(node(n) for n in nodes)} {model} {' '.join(params)}\n")
    total = {}
    for a, b, value in caps:
        na, nb = sorted((node(a), node(b)))
        if na != nb:
            total[(na, nb)] = total.get((na, nb), 0.0) + _farad(value)
    for k, ((na, nb), c) in enumerate(total.items()):
        out.append(f"C{k} {na} {nb} {c:.6e}\n")
    out.append(f".ends {cell}\n")
    return out


def kit_include(workdir, cells=None, kit=None):
    """Write the kit cells that ser2 uses into workdir and return the .include line.

    The kit's transistor netlist (a layout extraction of each cell) names its transistors M...
    with W=; the OSDI BSIM-CMG of this ngspice takes only N... instances and has no W parameter
    (ngspice: 'incorrect model type', then 'unknown parameter (w)'). Its parasitic resistor
    networks also stall ngspice's default solver and run at about 0.1 s a simulated ps with KLU
    (doc/notes/ser.md). The copy made here, in the run folder and never in the repository,
    keeps each needed cell's transistors (renamed N<name>, W= dropped: nfin= and L= carry the
    geometry) and its extracted capacitors, with the parasitic resistors shorted: the
    capacitance-only view of the same extraction, as the project extracts its own nets.
    Pins keep the kit's order.
    """
    kit = pathlib.Path(kit or pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_NETLIST)
    cells = list(cells or kit_cells_used())
    blocks = _kit_blocks(kit)
    missing = [c for c in cells if c not in blocks]
    if missing:
        raise ValueError(f"cells {missing} are not in {kit}")
    out = [f"* kit cells of ser2, made at run time from {kit}: transistors M -> N (W= dropped),\n"
           f"* parasitic resistors shorted, extracted capacitors kept (ambl/txclk.py kit_include)\n"]
    for cell in cells:
        out += _c_only(cell, blocks)
    path = pathlib.Path(workdir) / "kit_cells_L.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(out))
    return f".include {path}"
