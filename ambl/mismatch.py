# ---------------------------------------------------------------------------------------------
# mismatch.py    Threshold mismatch on a copy of a netlist
# ---------------------------------------------------------------------------------------------
import hashlib
import pathlib
import re

import numpy as np

# one delvtrand draw a transistor instance, normal, 10 mV sigma (architecture, "Corners,
# mismatch, wire loads"); under BSIM-CMG a positive draw lowers the threshold of either type
SIGMA_V = 0.010

SEEDS = {
    "zq": (1101, 1102, 1103, 1104, 1105, 1106, 1107, 1108),
    "dly": (2101, 2102, 2103, 2104),
    "sampler": tuple(range(3101, 3131)),
}

MAX_DEPTH = 32


class MismatchError(ValueError):
    """A netlist that cannot carry one draw a transistor instance."""


# ---------------------------------------------------------------------------------------------
# reading the text

def _tokens(text):
    """Words of one physical line, braces and quotes kept whole, 'k = v' joined; the inline
    comment (';', or '$' after a blank) is dropped."""
    words, word, depth, quote = [], "", 0, False
    for k, ch in enumerate(text):
        if quote:
            word += ch
            quote = ch != "'"
            continue
        if depth == 0 and (ch == ";" or (ch == "$" and (k == 0 or text[k - 1] in " \t"))):
            break
        if ch == "'":
            quote = True
        elif ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
            if depth < 0:
                raise MismatchError(f"unbalanced '}}' in '{text.strip()}'")
        if ch in " \t" and depth == 0:
            if word:
                words.append(word)
            word = ""
        else:
            word += ch
    if depth or quote:
        raise MismatchError(f"unbalanced brace or quote in '{text.strip()}'")
    if word:
        words.append(word)
    joined = []
    for w in words:
        if joined and (w.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += w
        else:
            joined.append(w)
    return joined


class Card:
    """One logical line: its physical lines, and its words when asked for."""

    def __init__(self, first):
        self.lines = [first]
        self._words = None

    @property
    def head(self):
        w = self.lines[0].split()
        return w[0].lower() if w else ""

    @property
    def kind(self):
        return self.head[:1]

    @property
    def words(self):
        """(physical line, word) pairs."""
        if self._words is None:
            self._words = []
            for k, line in enumerate(self.lines):
                body = line.lstrip()[1:] if k else line
                self._words += [(k, w) for w in _tokens(body)]
        return self._words

    @property
    def text(self):
        return [w for _, w in self.words]


def _cards(text):
    """The deck as cards: the title line first, then one card a logical line. A continuation
    joins the last card that is not a comment, as in ngspice."""
    lines = text.splitlines()
    if not lines:
        raise MismatchError("empty netlist")
    cards = [Card(lines[0])]
    last = None
    for line in lines[1:]:
        if line.lstrip().startswith("+"):
            if last is None:
                raise MismatchError(f"continuation '{line.strip()}' with no card before it")
            last.lines.append(line)
            continue
        c = Card(line)
        cards.append(c)
        if c.kind not in ("*", ""):
            last = c
    return cards


def _is_param(word):
    return "=" in word and not word.startswith("=")


def _number(value, scope):
    """A parameter's value as a number: a literal, or a name of the scope, braces allowed."""
    v = value.strip()
    if v.startswith("{") and v.endswith("}"):
        v = v[1:-1].strip()
    try:
        return float(v)
    except ValueError:
        pass
    return scope.get(v.lower())


class Subckt:
    def __init__(self, name, ports, params, start, end):
        self.name, self.ports, self.params = name, ports, params
        self.start, self.end = start, end          # card indices of .subckt and .ends


def _structure(cards):
    """Subcircuit definitions by lower-case name, and the indices of the top-level cards
    (.control blocks left out)."""
    subckts, top, open_def, control = {}, [], None, False
    for i, c in enumerate(cards[1:], start=1):
        head = c.head
        if control:
            control = head != ".endc"
            continue
        if head == ".control":
            control = True
            continue
        if head == ".subckt":
            words = c.text
            if open_def is not None:
                raise MismatchError(f"nested .subckt {words[1:2]} inside {open_def[0]}")
            if len(words) < 2:
                raise MismatchError("a .subckt with no name")
            ports, params = [], {}
            for w in words[2:]:
                if w.lower() == "params:":
                    continue
                if _is_param(w):
                    k, v = w.split("=", 1)
                    params[k.lower()] = v
                elif params:
                    raise MismatchError(f".subckt {words[1]}: port '{w}' after a parameter")
                else:
                    ports.append(w.lower())
            open_def = (words[1], ports, params, i)
        elif head == ".ends":
            if open_def is None:
                raise MismatchError(".ends with no .subckt")
            name, ports, params, start = open_def
            if name.lower() in subckts:
                raise MismatchError(f"subcircuit {name} defined twice")
            subckts[name.lower()] = Subckt(name, ports, params, start, i)
            open_def = None
        elif open_def is None:
            top.append(i)
    if open_def is not None:
        raise MismatchError(f".subckt {open_def[0]} has no .ends")
    if control:
        raise MismatchError(".control with no .endc")
    return subckts, top


def _call(card):
    """An X card as (instance, nodes, subcircuit, parameter words)."""
    words = card.text
    n = next((k for k, w in enumerate(words) if k and (_is_param(w) or w.lower() == "params:")),
             len(words))
    if n < 2:
        raise MismatchError(f"'{card.lines[0].strip()}' names no subcircuit")
    return words[0], words[1:n - 1], words[n - 1], [w for w in words[n:] if _is_param(w)]


def _rename_call(card, old, new):
    """The X card's physical lines with its subcircuit name replaced, line breaks kept."""
    k, _ = [kw for kw in card.words if not _is_param(kw[1]) and kw[1].lower() != "params:"][-1]
    line = card.lines[k]
    hits = list(re.finditer(rf"(?<![^\s+]){re.escape(old)}(?![^\s;$])", line, flags=re.I))
    if not hits:
        raise MismatchError(f"cannot find {old} in '{line.strip()}'")
    m = hits[-1]
    lines = list(card.lines)
    lines[k] = line[:m.start()] + new + line[m.end():]
    return lines


# ---------------------------------------------------------------------------------------------
# the draw

def draw(seed, path):
    """A unit normal number that depends on the seed and the instance path alone, so a block
    added elsewhere leaves every other draw as it was."""
    h = hashlib.sha256(path.lower().encode()).digest()
    key = [int(seed)] + [int.from_bytes(h[k:k + 4], "little") for k in range(0, 16, 4)]
    return float(np.random.default_rng(key).normal(0.0, 1.0))


# ---------------------------------------------------------------------------------------------
# apply

def apply(text, seed, sigma=SIGMA_V):
    """A copy of a whole deck in which every transistor instance has its own delvtrand draw.

    Every N card, at the top level or reached through any chain of subcircuit calls, gets
    delvtrand = sigma x draw(seed, instance path). Each call of a subcircuit that holds
    transistors is pointed at its own copy of the definition, named after the path, so
    parameters (mult, cw, rfac) keep working. The first line is the title, as in ngspice.
    .include'd files are not read: every subcircuit that a card calls must be defined in the
    text (inline the cells, the parents and the kit's capacitance-only views, for example with
    inline), and a call of an unknown one raises. Model cards and .param files may stay
    included. A call or card with mult or m above 1 raises, since one draw would then stand
    for several devices, as does an M card (convert kit cells to N cards first) or a card that
    already carries delvtrand.
    """
    cards = _cards(text)
    subckts, top = _structure(cards)
    scope_top = {}
    for i in top:
        if cards[i].head == ".param":
            for w in cards[i].text[1:]:
                if _is_param(w):
                    k, v = w.split("=", 1)
                    scope_top[k.lower()] = _number(v, scope_top)

    holds = {}

    def has_devices(name, depth=0):
        key = name.lower()
        if key in holds:
            return holds[key]
        if depth > MAX_DEPTH:
            raise MismatchError(f"subcircuit {name} calls itself")
        s = subckts.get(key)
        if s is None:
            raise MismatchError(f"call of an unknown subcircuit {name}")
        found = False
        for i in range(s.start + 1, s.end):
            c = cards[i]
            if c.kind in ("n", "m"):
                found = True
            elif c.kind == "x":
                found = has_devices(_call(c)[2], depth + 1) or found
        holds[key] = found
        return found

    copies, names = [], set()

    def device(card, path, scope):
        words = card.text
        where = f"{path} ('{card.lines[0].strip()}')"
        if card.kind == "m":
            raise MismatchError(f"{where}: an M card; only N cards (OSDI BSIM-CMG) take a draw")
        if any(w.lower().startswith("delvtrand=") for w in words):
            raise MismatchError(f"{where}: already carries delvtrand")
        check_multiplier(words[1:], ("m",), scope, where)
        return [" ".join(words) + f" delvtrand={sigma * draw(seed, path):.6e}"]

    def check_multiplier(words, keys, scope, where):
        for w in words:
            k, v = w.split("=", 1) if _is_param(w) else (w, None)
            if v is None or k.lower() not in keys:
                continue
            x = _number(v, scope)
            if x is None:
                raise MismatchError(f"{where}: {k}={v} is not a number here")
            if x > 1:
                raise MismatchError(f"{where}: {k}={x:g} collapses devices that need a draw each")

    def call(card, path, scope, depth):
        inst, nodes, name, params = _call(card)
        where = f"{path} ('{card.lines[0].strip()}')"
        s = subckts.get(name.lower())
        if s is None:
            raise MismatchError(f"{where}: call of an unknown subcircuit {name}")
        if len(nodes) != len(s.ports):
            raise MismatchError(f"{where}: {len(nodes)} nodes for the {len(s.ports)} ports of {name}")
        if not has_devices(name):
            return card.lines
        if depth >= MAX_DEPTH:
            raise MismatchError(f"{where}: calls nested deeper than {MAX_DEPTH}")
        check_multiplier(params, ("m", "mult"), scope, where)
        inner = dict(scope_top)
        for k, v in s.params.items():
            inner[k] = _number(v, scope_top)
        for w in params:
            k, v = w.split("=", 1)
            inner[k.lower()] = _number(v, scope)
        check_multiplier([f"{k}={v}" for k, v in s.params.items()
                          if not any(w.split("=", 1)[0].lower() == k for w in params)],
                         ("m", "mult"), scope_top, f"{where}, default of {name}")
        new = f"{s.name}_mm{hashlib.sha256(path.encode()).hexdigest()[:10]}"
        if new.lower() in names or new.lower() in subckts:
            raise MismatchError(f"{where}: copy name {new} taken")
        names.add(new.lower())
        head = cards[s.start]
        first = re.sub(r"^(\s*\.subckt\s+)\S+", lambda m: m.group(1) + new, head.lines[0],
                       count=1, flags=re.I)
        lines = [first] + head.lines[1:]
        lines += body(range(s.start + 1, s.end), path, inner, depth + 1)
        lines.append(f".ends {new}")
        copies.append(lines)
        return _rename_call(card, name, new)

    def body(indices, path, scope, depth):
        out = []
        for i in indices:
            c = cards[i]
            if c.kind in ("n", "m", "x"):
                sub = f"{path}.{c.text[0]}".lower() if path else c.text[0].lower()
                out += call(c, sub, scope, depth) if c.kind == "x" else device(c, sub, scope)
            else:
                out += c.lines
        return out

    for s in list(subckts.values()):
        has_devices(s.name)

    # the top level rewritten in place, the copies placed before .end
    top_set = set(top)
    out, end_at = [], None
    for i, c in enumerate(cards):
        if i in top_set and c.kind in ("n", "m", "x"):
            out += body([i], "", scope_top, 0)
            continue
        if i in top_set and c.head == ".end":
            end_at = len(out)
        out += c.lines
    block = [f"* subcircuit copies with delvtrand draws: ambl.mismatch, seed {seed},"
             f" sigma {sigma * 1e3:g} mV"]
    for lines in copies:
        block += lines
    if end_at is None:
        out += block
    else:
        out[end_at:end_at] = block
    return "\n".join(out) + "\n"


def draws_of(text):
    """delvtrand (V, None where missing) by instance path, through every call of a deck."""
    cards = _cards(text)
    subckts, top = _structure(cards)
    out = {}

    def walk(indices, path, depth):
        if depth > MAX_DEPTH:
            raise MismatchError(f"{path}: calls nested deeper than {MAX_DEPTH}")
        for i in indices:
            c = cards[i]
            if c.kind not in ("n", "x"):
                continue
            sub = f"{path}.{c.text[0]}".lower() if path else c.text[0].lower()
            if c.kind == "n":
                vals = [w.split("=", 1)[1] for w in c.text if w.lower().startswith("delvtrand=")]
                out[sub] = float(vals[0]) if vals else None
            else:
                s = subckts.get(_call(c)[2].lower())
                if s is None:
                    raise MismatchError(f"{sub}: call of an unknown subcircuit")
                walk(range(s.start + 1, s.end), sub, depth + 1)

    walk(top, "", 0)
    return out


def inline(text, skip=(".pm",), base=None):
    """The text with each .include'd netlist put in its place (model cards, by suffix, stay
    included), so that apply sees every subcircuit. A relative path is taken from base, the
    folder of the including file."""
    out = []
    for line in text.splitlines():
        m = re.match(r"^\s*\.include\s+['\"]?([^'\"\s]+)", line, flags=re.I)
        if m and not m.group(1).endswith(tuple(skip)):
            path = pathlib.Path(m.group(1))
            if not path.is_absolute():
                path = pathlib.Path(base or ".") / path
            if not path.exists():
                raise MismatchError(f"{line.strip()}: no such file")
            out.append(f"* inlined: {path.name}")
            out.append(inline(path.read_text(), skip, path.parent).rstrip("\n"))
        else:
            out.append(line)
    return "\n".join(out) + "\n"
