"""The size tolerance the LVS set-up applies to each device kind the project draws.

LVS compares a device's primary parameters; how closely is the set-up's to say: the
kit's deck may give a device class its own comparer (RBA::EqualDeviceParameters, or
the LVS DSL's tolerance()), and a class without one is compared by KLayout's default.
Read from the set-up itself, never from a copy of its numbers:
  - the deck's classes for the project's kinds (KIND_CLASS: the class the deck's
    schematic reader creates for the element, custom_reader.lvs create_device_class;
    each must still be named there, and a custom one defined in the rule decks);
  - the primary parameters of each class (DeviceParameterDefinition.new(..., primary),
    add_parameters, enable_parameter in the class body; a KLayout class's own from
    klayout.db);
  - every tolerance statement of the deck (EqualDeviceParameters::new in a class body,
    tolerance() in the DSL); a comparer set outside a class body cannot be read here:
    an error, never "none";
  - KLayout's default comparer, probed on the installed klayout.db (two one-device
    netlists that differ by a relative x, bisected on x): |a - b| <= r (|a| + |b|) / 2.
`size_tolerance(kind)` gives {parameter: (absolute, relative)} for every compared
parameter. Measured with KLayout 0.30 and this deck: the inductor class 5 %, the diode
class 1 %, every class of the project's four kinds the default relative 1e-6.
"""
from __future__ import annotations

import functools
import re
from dataclasses import dataclass
from pathlib import Path

from . import kit

# kind -> the deck's device class (custom_reader.lvs create_device_class: M -> create_mos,
# C -> create_capacitor (not a varicap), R -> create_resistor (rppd is in RES_DEV),
# Q -> create_bjt (not isolbox, not pnp)); the extraction registers the same classes
# (mos4, MIMCAPExtractor, GeneralNTerminalExtractor, CustomBJTExtractor).
KIND_CLASS = {
    "npn13G2": "CustomBJT4",
    "rppd": "DeviceCustomRes",
    "cap_cmim": "DeviceCustomMIM",
    "sg13_hv_nmos": "RBA::DeviceClassMOS4Transistor",
}

_CLASS = re.compile(r"^class\s+(\w+)\s*<\s*([\w:]+)", re.M)
_EQUAL = re.compile(r"EqualDeviceParameters(?:::|\.)new\(\s*parameter_id\(\s*['\"](\w+)['\"]\s*\)\s*,"
                    r"\s*([-+.\deE]+)\s*,\s*([-+.\deE]+)\s*\)")
_DEFN = re.compile(r"DeviceParameterDefinition(?:::|\.)new\(\s*['\"](\w+)['\"]([^)]*)\)")
_ADD = re.compile(r"add_parameters\(([^)]*)\)")
_ENABLE = re.compile(r"enable_parameter\(\s*['\"](\w+)['\"]\s*,\s*(true|false)\s*\)")
_DSL_TOL = re.compile(r"^\s*tolerance\s*\(\s*['\"](\w+)['\"]\s*,\s*['\"](\w+)['\"]\s*(.*)\)\s*$", re.M)
_SET_OUTSIDE = re.compile(r"\.equal_parameters\s*=")


@dataclass(frozen=True)
class DeckClass:
    name: str
    base: str
    body: str


def deck_dir() -> Path:
    return kit.klayout_tech() / "tech" / "lvs"


def _deck_files() -> list[Path]:
    d = deck_dir()
    files = sorted((d / "rule_decks").glob("*.lvs")) + [d / "sg13g2.lvs"]
    missing = [f for f in files if not f.is_file()]
    if not files or missing:
        raise kit.KitMissing(f"nokit: no LVS deck at {d}")
    return files


def deck_classes() -> dict[str, DeckClass]:
    """Every Ruby class of the rule decks, with its body (to the next top-level class)."""
    out: dict[str, DeckClass] = {}
    for f in _deck_files():
        text = f.read_text(errors="replace")
        heads = list(_CLASS.finditer(text))
        for i, m in enumerate(heads):
            end = heads[i + 1].start() if i + 1 < len(heads) else len(text)
            out[m.group(1)] = DeckClass(m.group(1), m.group(2), text[m.start():end])
    return out


def deck_tolerances() -> dict[str, dict[str, tuple[float, float]]]:
    """class -> {parameter: (absolute, relative)} of every tolerance the deck states:
    EqualDeviceParameters in a class body, tolerance() in the DSL. A comparer set
    outside a class body (netlist.device_class_by_name(...).equal_parameters = ...)
    is not read here: SignoffError."""
    out: dict[str, dict[str, tuple[float, float]]] = {}
    classes = deck_classes()
    for c in classes.values():
        for p, a, r in _EQUAL.findall(c.body):
            out.setdefault(c.name, {})[p] = (float(a), float(r))
    for f in _deck_files():
        text = f.read_text(errors="replace")
        outside = text
        for c in classes.values():
            outside = outside.replace(c.body, "")
        for line in outside.splitlines():
            if _SET_OUTSIDE.search(line):
                raise kit.SignoffError(f"{f.name}: a comparer set outside a device class: {line.strip()}")
        for cls, par, rest in _DSL_TOL.findall(text):
            out.setdefault(cls, {})[par] = _dsl_tolerance(rest)
    return out


_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _dsl_tolerance(rest: str) -> tuple[float, float]:
    """(absolute, relative) of the DSL's tolerance(class, parameter, ...) arguments after
    the two names: `abs [, rel]` by position, or `:absolute => a, :relative => r`."""
    named = dict(re.findall(rf":(absolute|relative)\s*=>\s*({_NUM})", rest))
    if named:
        return float(named.get("absolute", 0.0)), float(named.get("relative", 0.0))
    nums = [float(x) for x in re.findall(_NUM, rest)]
    if not nums:
        raise kit.SignoffError(f"a tolerance() without a value: {rest!r}")
    return nums[0], (nums[1] if len(nums) > 1 else 0.0)


def _primary_of_custom(c: DeckClass) -> list[str]:
    """The primary parameters a deck class defines (it clears its base's first)."""
    if "clear_parameters" not in c.body:
        raise kit.SignoffError(f"{c.name}: keeps its base class's parameters; not read here")
    prim: dict[str, bool] = {}
    # what follows a conditional return belongs to other models (cap_cmim's class adds
    # rfcmim's wfeed after `return unless ... 'rfcmim'`)
    body = re.split(r"^\s*return\s+(?:unless|if)\b", c.body, maxsplit=1, flags=re.M)[0]
    for m in re.finditer(r"DeviceParameterDefinition(?:::|\.)new\([^)]*\)|add_parameters\([^)]*\)|"
                         r"enable_parameter\([^)]*\)", body):
        t = m.group(0)
        if t.startswith("add_parameters"):
            for name in re.findall(r"['\"](\w+)['\"]", t):
                prim[name] = True  # DeviceParameterDefinition.new(name): primary by default
        elif t.startswith("enable_parameter"):
            e = _ENABLE.match(t)
            if e:
                prim[e.group(1)] = e.group(2) == "true"
        else:
            d = _DEFN.match(t)
            args = [x.strip() for x in d.group(2).split(",")]
            prim[d.group(1)] = not (len(args) >= 4 and args[3] == "false")
    return [p for p, on in prim.items() if on]


def _primary_of_klayout(cls: str) -> list[str]:
    import klayout.db as kdb

    dc = getattr(kdb, cls.split("::")[-1])()
    return [p.name for p in dc.parameter_definitions() if p.is_primary]


@functools.lru_cache(maxsize=1)
def klayout_default_relative() -> float:
    """KLayout's default comparer, probed: the largest relative difference x of two
    one-resistor netlists that NetlistComparer still matches, as r in
    |a - b| <= r (|a| + |b|) / 2 (x = r (1 + x / 2))."""
    import klayout.db as kdb

    def matches(x: float) -> bool:
        nls = []
        for v in (1.0, 1.0 + x):
            nl = kdb.Netlist()
            dc = kdb.DeviceClassResistor()
            dc.name = "RES"
            nl.add(dc)
            c = kdb.Circuit()
            c.name = "PROBE"
            nl.add(c)
            nets = [c.create_net(n) for n in ("A", "B")]
            for n in nets:
                c.connect_pin(c.create_pin(n.name), n)
            d = c.create_device(dc, "R1")
            d.set_parameter("R", v)
            d.connect_terminal("A", nets[0])
            d.connect_terminal("B", nets[1])
            nls.append(nl)
        return kdb.NetlistComparer().compare(nls[0], nls[1])

    lo, hi = 0.0, 1e-2
    if not matches(lo) or matches(hi):
        raise kit.SignoffError("KLayout's netlist comparer did not behave as a tolerance comparer in the probe")
    for _ in range(80):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if matches(mid) else (lo, mid)
    return lo / (1 + lo / 2)


def size_tolerance(kind: str) -> dict[str, tuple[float, float]]:
    """{compared parameter: (absolute, relative)} that LVS applies to this kind."""
    if kind not in KIND_CLASS:
        raise kit.SignoffError(f"no LVS class known for device kind {kind!r}")
    cls = KIND_CLASS[kind]
    _deck_files()  # no deck: nokit
    reader = (deck_dir() / "rule_decks" / "custom_reader.lvs").read_text(errors="replace")
    if f"{cls}.new" not in reader:
        raise kit.SignoffError(f"the deck's schematic reader no longer creates {cls} (for {kind})")
    if cls.startswith("RBA::"):
        primary = _primary_of_klayout(cls)
        name = cls.split("::")[-1]
    else:
        classes = deck_classes()
        if cls not in classes:
            raise kit.SignoffError(f"the deck defines no class {cls} (for {kind})")
        primary = _primary_of_custom(classes[cls])
        name = cls
    if not primary:
        raise kit.SignoffError(f"{cls}: no primary parameter found (for {kind})")
    stated = deck_tolerances()
    stated = stated.get(name, {}) | stated.get(kind, {})
    default = (0.0, klayout_default_relative())
    return {p: stated.get(p, default) for p in primary}


def all_size_tolerances() -> dict[str, dict[str, tuple[float, float]]]:
    """size_tolerance of every kind the project draws (recorded in lvs.json)."""
    return {k: size_tolerance(k) for k in KIND_CLASS}
