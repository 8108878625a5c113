"""A small SPICE/CDL reader for the sign-off checks: flat device lists with nets.

It reads what kobias writes (CDL with Q/R/C/M element letters), what Magic's
ext2spice writes (X calls of the kit subcircuits plus parasitic R and C) and the
KLayout LVS extracted netlist (.cir). Only the four kit device kinds kobias uses
are devices; any other subcircuit call is expanded from its .subckt.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

# kit model name (any case) -> (kind, terminal names)
KIT_KINDS: dict[str, tuple[str, tuple[str, ...]]] = {
    "npn13g2": ("npn13G2", ("c", "b", "e", "s")),
    "rppd": ("rppd", ("a", "b", "s")),
    "cap_cmim": ("cap_cmim", ("p", "m")),
    "sg13_hv_nmos": ("sg13_hv_nmos", ("d", "g", "s", "b")),
}

_NUM = re.compile(r"^([+-]?)(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?([a-zA-Z]*)$")
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class SpiceError(ValueError):
    pass


def number(tok: str) -> float:
    """SPICE number with scale suffix ('0.9u', '70n', '2', '1meg')."""
    m = _NUM.match(tok.strip())
    if not m:
        raise SpiceError(f"not a number: {tok!r}")
    value = float(m.group(1) + m.group(2) + (m.group(3) or ""))  # the sign too
    suf = m.group(4).lower()
    for key in ("meg", "t", "g", "k", "m", "u", "n", "p", "f", "a"):
        if suf.startswith(key):
            return value * _SCALE[key]
    return value  # no scale letter (a bare unit such as 'ohm' is ignored)


def is_number(tok: str) -> bool:
    return bool(_NUM.match(tok))


@dataclass
class Dev:
    name: str  # hierarchical, e.g. 'XU0/Q1'
    kind: str
    nets: dict[str, str]  # terminal -> net
    params: dict[str, str] = field(default_factory=dict)


@dataclass
class Flat:
    devices: list[Dev] = field(default_factory=list)
    res: list[tuple[str, str, float]] = field(default_factory=list)  # parasitic R
    caps: list[tuple[str, str, float]] = field(default_factory=list)  # parasitic C
    pins: tuple[str, ...] = ()
    top: str = ""


def logical_lines(text: str) -> list[str]:
    """Join '+' continuations, drop comments (full-line '*', inline ' $ ' and ';')."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        line = re.split(r"\s\$\s|\s\$$|;", line, maxsplit=1)[0].rstrip()
        if line.lstrip().startswith("+"):
            if not out:
                raise SpiceError(f"continuation without a line: {raw!r}")
            out[-1] += " " + line.lstrip()[1:].strip()
        else:
            out.append(line.strip())
    return out


def _unescape(net: str) -> str:
    return net.replace("\\", "")


def parse(text: str) -> tuple[dict[str, tuple[list[str], list[list[str]]]], list[list[str]]]:
    """Return ({subckt name(lower): (pins, element token lists)}, top-level elements)."""
    subckts: dict[str, tuple[list[str], list[list[str]]]] = {}
    top_level: list[list[str]] = []
    cur: list[list[str]] | None = None
    for line in logical_lines(text):
        toks = line.split()
        key = toks[0].lower()
        if key == ".subckt":
            pins = [_unescape(t) for t in toks[2:] if "=" not in t]
            cur = []
            subckts[toks[1].lower()] = (pins, cur)
            subckts[toks[1].lower() + "#name"] = ([toks[1]], [])
        elif key == ".ends":
            cur = None
        elif key.startswith("."):
            continue
        else:
            (cur if cur is not None else top_level).append(toks)
    return subckts, top_level


def _element(toks: list[str]) -> tuple[str, list[str], str | None, dict[str, str]]:
    """(name, positional nets, model or None for a plain R/C value, params)."""
    name = toks[0]
    params = {}
    pos = []
    for t in toks[1:]:
        if "=" in t:
            k, v = t.split("=", 1)
            params[k.lower()] = v
        else:
            pos.append(_unescape(t))
    letter = name[0].upper()
    if letter in "RC" and len(pos) == 3 and is_number(pos[2]):
        return name, pos[:2], None, {"value": pos[2]}
    if letter in "RC" and len(pos) == 2 and ("value" in params or "r" in params or "c" in params):
        return name, pos, None, {"value": params.get("value", params.get("r", params.get("c")))}
    if len(pos) < 2:
        raise SpiceError(f"cannot read element {' '.join(toks)!r}")
    return name, pos[:-1], pos[-1], params


def flatten(text: str, top: str | None = None) -> Flat:
    """Flatten the netlist from `top` (default: the subckt no other one calls)."""
    subckts, top_level = parse(text)
    real = {k: v for k, v in subckts.items() if not k.endswith("#name")}
    if top is None:
        called = {_element(t)[2].lower() for _, els in real.values() for t in els
                  if t[0][0].upper() == "X" and _element(t)[2]}
        roots = [k for k in real if k not in called]
        if len(roots) != 1:
            raise SpiceError(f"cannot tell the top subckt among {sorted(roots)}; name it")
        top = roots[0]
    tkey = top.lower()
    if tkey not in real:
        raise SpiceError(f"no .subckt {top} in the netlist")
    flat = Flat(pins=tuple(real[tkey][0]), top=subckts[tkey + "#name"][0][0])

    def walk(key: str, prefix: str, netmap: dict[str, str], depth: int) -> None:
        if depth > 20:
            raise SpiceError("subckt recursion deeper than 20")
        pins, els = real[key]
        for toks in els:
            name, nets, model, params = _element(toks)

            def m(n: str) -> str:
                return netmap.get(n, f"{prefix}{n}") if n not in ("0",) else "0"

            full = prefix + name
            if model is None:
                val = number(params["value"])
                (flat.res if name[0].upper() == "R" else flat.caps).append((m(nets[0]), m(nets[1]), val))
                continue
            mk = model.lower()
            if mk in KIT_KINDS:
                kind, terms = KIT_KINDS[mk]
                if len(nets) != len(terms):
                    raise SpiceError(f"{full}: {kind} needs {len(terms)} nets, got {nets}")
                flat.devices.append(Dev(full, kind, {t: m(n) for t, n in zip(terms, nets)}, params))
            elif name[0].upper() == "X" and mk in real:
                sub_pins = real[mk][0]
                if len(sub_pins) != len(nets):
                    raise SpiceError(f"{full}: {model} has {len(sub_pins)} pins, got {len(nets)}")
                walk(mk, full + "/", {p: m(n) for p, n in zip(sub_pins, nets)}, depth + 1)
            else:
                raise SpiceError(f"{full}: unknown model or subckt {model!r}")

    walk(tkey, "", {p: p for p in flat.pins}, 0)
    return flat
