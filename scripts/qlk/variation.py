"""Threshold mismatch for ASAP7 cells, which come with no mismatch models.

Each transistor gets BSIM-CMG's instance parameter DELVTRAND, drawn from a normal law of
sigma_2fin at 2 fins, scaled by sqrt(2 / fins) (fins = nfin * m).  A positive DELVTRAND
lowers |Vth| for both device types (more current): checked on the kit's osdi model,
+20 mV moves an nmos_lvt's Vth from 287.7 to 267.7 mV at tt.
"""
import re

import numpy as np

SIGMA_2FIN = 0.020
SEEDS = tuple(range(1, 31))

_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
_ENDS = re.compile(r"^\s*\.ends\b", re.I)
_PARAM = re.compile(r"\b(nfin|m|delvtrand)\s*=\s*(\S+)", re.I)


def sigma(nfin, sigma_2fin=SIGMA_2FIN):
    """Threshold sigma (V) of a device of `nfin` fins."""
    fins = np.asarray(nfin, dtype=float)
    if np.any(~np.isfinite(fins)) or np.any(fins <= 0):
        raise ValueError(f"fin counts must be positive: {nfin}")
    return sigma_2fin * np.sqrt(2.0 / fins)


def delvtrand(seed, nfin, sigma_2fin=SIGMA_2FIN):
    """DELVTRAND values (V) for devices of these fin counts, in this order, from default_rng(seed)."""
    s = sigma(nfin, sigma_2fin)
    return np.random.default_rng(seed).standard_normal(np.shape(s)) * s


def _statements(lines):
    """Group physical lines into statements: a line and the '+' lines that continue it."""
    out = []
    for ln in lines:
        if ln.lstrip().startswith("+") and out:
            out[-1].append(ln)
        else:
            out.append([ln])
    return out


def subcircuits(text):
    """name (lower case) -> list of statements (each a list of lines), .subckt to .ends."""
    cells, name, body = {}, None, None
    for st in _statements(text.splitlines()):
        head = st[0]
        m = _SUBCKT.match(head)
        if m:
            if name is not None:
                raise ValueError(f"nested .subckt {m.group(1)} inside {name}")
            name, body = m.group(1).lower(), [st]
        elif _ENDS.match(head) and name is not None:
            body.append(st)
            if name in cells:
                raise ValueError(f"subcircuit {name} defined twice")
            cells[name] = body
            name = None
        elif name is not None:
            body.append(st)
    if name is not None:
        raise ValueError(f"subcircuit {name} has no .ends")
    return cells


def _code(st):
    """A statement's text without its inline comment ('$' or ';')."""
    return " ".join(re.split(r"\s[$;]", " " + ln.lstrip().lstrip("+"))[0] for ln in st)


def devices(text, cell):
    """[(device name, fins)] of one subcircuit's transistor lines, in netlist order."""
    cells = subcircuits(text)
    if cell.lower() not in cells:
        raise ValueError(f"subcircuit {cell} not in the netlist")
    out = []
    for st in cells[cell.lower()][1:-1]:
        code = _code(st).strip()
        if not code or code.startswith("*") or code[0] not in "nN":
            continue
        params = {k.lower(): v for k, v in _PARAM.findall(code)}
        if "delvtrand" in params:
            raise ValueError(f"{cell}: {code.split()[0]} already sets delvtrand")
        try:
            fins = float(params["nfin"]) * float(params.get("m", "1"))
        except (KeyError, ValueError):
            raise ValueError(f"{cell}: no plain nfin (and m) on '{code}'") from None
        out.append((code.split()[0], fins))
    return out


def draws(text, cells, seed, sigma_2fin=SIGMA_2FIN):
    """cell -> [(device, fins, delvtrand)], drawn over `cells` in the order given, then device order."""
    listing = [(c, d, f) for c in cells for d, f in devices(text, c)]
    if not listing:
        raise ValueError(f"no transistors in {cells}")
    values = delvtrand(seed, [f for _, _, f in listing], sigma_2fin)
    out = {c: [] for c in cells}
    for (c, d, f), v in zip(listing, values):
        out[c].append((d, f, float(v)))
    return out


def vary(text, cells, seed, suffix, sigma_2fin=SIGMA_2FIN, only=None):
    """Copies of the named subcircuits, each renamed name + suffix, with delvtrand on every transistor.

    Returns the copies alone (the deck includes the netlist itself once).  The draws run over
    all of `cells` in order, so a cell's values for a seed stay the same whatever `only` (the
    cells actually copied) holds.  Inside a copy, an instance of another copied cell calls
    that cell's copy.
    """
    only = [c.lower() for c in (cells if only is None else only)]
    names = [c.lower() for c in cells]
    if any(c not in names for c in only):
        raise ValueError(f"'only' {only} must be among the cells {names}")
    values = draws(text, names, seed, sigma_2fin)
    source = subcircuits(text)
    out = []
    for cell in only:
        offsets = iter(values[cell])
        for st in source[cell]:
            head = st[0]
            if _SUBCKT.match(head):
                st = [re.sub(r"(\.subckt\s+)\S+", lambda m: m.group(1) + cell + suffix, head, count=1,
                             flags=re.I)] + st[1:]
            elif _ENDS.match(head):
                st = [f".ends {cell}{suffix}"]
            else:
                code = _code(st).strip()
                if code and code[0] in "nN":
                    name, _, dv = next(offsets)
                    if name != code.split()[0]:
                        raise ValueError(f"{cell}: device order changed at {name}")
                    st = _append(st, f"delvtrand={dv:.6e}")
                elif code and code[0] in "xX":
                    st = _recall(st, only, suffix)
            out.extend(st)
        out.append("")
    return "\n".join(out) + "\n"


def _append(st, word):
    """Put a parameter at the end of a statement's code, before an inline comment."""
    last = st[-1]
    m = re.search(r"\s[$;]", last)
    if m:
        return st[:-1] + [last[:m.start()] + " " + word + last[m.start():]]
    return st[:-1] + [last.rstrip() + " " + word]


def _recall(st, copied, suffix):
    """An instance line calling a copied cell calls the copy instead (its comment dropped)."""
    words = _code(st).split()
    at = max((i for i, w in enumerate(words) if i > 0 and "=" not in w), default=None)
    if at is None or words[at].lower() not in copied:
        return st
    words[at] = words[at].lower() + suffix
    return [" ".join(words)]


def perturb(text, cell, index, value, suffix):
    """A copy of one cell, renamed cell + suffix, with delvtrand=value on its index-th transistor only."""
    devs = devices(text, cell)
    if not 0 <= index < len(devs):
        raise ValueError(f"{cell} has {len(devs)} transistors, no index {index}")
    out, k = [], 0
    for st in subcircuits(text)[cell.lower()]:
        head = st[0]
        if _SUBCKT.match(head):
            st = [re.sub(r"(\.subckt\s+)\S+", lambda m: m.group(1) + cell.lower() + suffix, head, count=1,
                         flags=re.I)] + st[1:]
        elif _ENDS.match(head):
            st = [f".ends {cell.lower()}{suffix}"]
        else:
            code = _code(st).strip()
            if code and code[0] in "nN":
                if k == index:
                    st = _append(st, f"delvtrand={value:.6e}")
                k += 1
        out.extend(st)
    return "\n".join(out) + "\n"
