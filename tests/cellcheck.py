"""Reading of the project's SPICE leaf cells: ports, devices and nets of one subcircuit.

Used by the project test that checks what signoff's kind models does not: that every listed
leaf holds transistors and that every net of it carries a wire load.
"""
import re

SUPPLIES = {"vdd", "vss", "0"}
WIRE_LOAD = "0.15f*cfac*wlf"
NODE_COUNT = {"n": 4, "r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "s": 4, "e": 4, "g": 4,
              "d": 2}


def logical_lines(text):
    """Lines with comments removed and '+' continuations joined."""
    out = []
    for raw in text.splitlines():
        line = re.split(r"\s;|\s\$|^;", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.strip())
    return out


def subckt(text, name):
    """(ports, element lines) of the subcircuit called name."""
    lines = logical_lines(text)
    for i, line in enumerate(lines):
        tok = line.split()
        if tok[0].lower() == ".subckt" and tok[1] == name:
            ports = [t for t in tok[2:] if "=" not in t and t.lower() != "params:"]
            body = []
            for inner in lines[i + 1:]:
                if inner.lower().startswith(".ends"):
                    return ports, body
                body.append(inner)
    raise KeyError(f"no .subckt {name}")


def element_nodes(line):
    """The nodes an element line connects (first letter gives the kind)."""
    tok = line.split()
    kind = tok[0][0].lower()
    if kind == "x":
        return [t for t in tok[1:-1] if "=" not in t]
    if kind in NODE_COUNT:
        return tok[1:1 + NODE_COUNT[kind]]
    return []


def nets(ports, body):
    found = set(ports)
    for line in body:
        if line.startswith("."):
            continue
        found.update(element_nodes(line))
    return {n for n in found if n.lower() not in SUPPLIES}


def wire_load_values(body):
    """Values that mean a wire load: the literal, or a local .param set to it ({cw})."""
    values = {"{" + WIRE_LOAD + "}"}
    for line in body:
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[6:]):
                if value.replace(" ", "").strip("{}") == WIRE_LOAD:
                    values.add("{" + name + "}")
    return values


def wire_loaded(body):
    """Nets that carry a wire load capacitor (value 0.15f*cfac*wlf) to vss."""
    values = wire_load_values(body)
    loaded = set()
    for line in body:
        tok = line.split()
        if tok[0][0].lower() == "c" and len(tok) > 3 and tok[3].replace(" ", "") in values:
            a, b = tok[1], tok[2]
            if b.lower() in SUPPLIES:
                loaded.add(a)
            elif a.lower() in SUPPLIES:
                loaded.add(b)
    return loaded


def transistors(body):
    """Transistor cards (N...) and instances of the kit's transistor cells."""
    count = 0
    for line in body:
        tok = line.split()
        if tok[0][0] in "nN" and len(tok) > 5 and tok[5].lower() in ("nmos_lvt", "pmos_lvt"):
            count += 1
        elif tok[0][0] in "xX" and tok[-1].endswith("_ASAP7_75t_L"):
            count += 1
    return count
