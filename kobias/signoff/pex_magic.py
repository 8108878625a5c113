"""The Magic runs of the extraction (pex.tcl): extract (R+C, else C only) and netlist.

Flat extraction: Magic reads the flat copy of the drawn GDS (pex_flat) and extracts
that one cell: extract, then (R+C) pex_ext.place_npn on the .ext and extresist, then
ext2spice. On the hierarchical GDS Magic's extresist only builds networks for the
top cell's nets, while every device sits in a PCell two levels down, so no device
terminal was on a network node and no parasitic R was in series with any device
(measured: Icq of the extracted netlist equal to the schematic's to 6 digits).
Flattening in Magic loses a Via1-on-contact connection (tool-chain notes); a GDS
flattened by KLayout and read by Magic does not (checked by check_extracted against
the schematic and by the KLayout LVS of the flat copy).
"""
from __future__ import annotations

import re
from pathlib import Path

from . import kit
from .pex_ext import place_npn
from .pex_flat import HbtMark
from .pex_geom import PexError

TCL = Path(__file__).with_name("pex.tcl")
PROBES = "probes.txt"  # 'name x_um y_um' per line; Magic writes the node under each to probes.txt.out


# a pin name pex.tcl takes (a plain label: safe inside Tcl braces, one list element)
PIN_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


def run_magic(work: Path, gds: Path, top: str, stage: str, rc: bool, out: Path | None, log: Path,
              probes: Path | None = None, pins: list[str] | tuple[str, ...] = ()) -> int:
    """One Magic run of pex.tcl in `work`; returns Magic's exit code. `pins`: the
    top's pin names (stage extract: see pex.tcl; a name of another form is left out,
    which costs time only)."""
    magic = kit.need_tool("magic")
    run_tcl = work / f"run_{stage}.tcl"
    tcl_str = lambda s: "{" + str(s) + "}"  # noqa: E731  (Tcl braces: no $ substitution)
    pin_list = " ".join(p for p in dict.fromkeys(pins) if PIN_NAME.match(p))
    run_tcl.write_text(
        f"set gds {tcl_str(gds)}\nset top {tcl_str(top)}\nset stage {stage}\nset rc {int(rc)}\n"
        f"set out {tcl_str(out or '')}\nset probes {tcl_str(probes or '')}\nset pins {tcl_str(pin_list)}\n"
        f"source {tcl_str(TCL)}\n")
    return kit.run([magic, "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), str(run_tcl)],
                   cwd=work, log=log)


def write_probes(work: Path, marks: list[HbtMark]) -> Path:
    """One probe per npn13G2 terminal mark, named 'hbt<i>_<c|b|e>'."""
    path = work / PROBES
    path.write_text("".join(f"hbt{i}_{t} {getattr(m, t)[0]:.4f} {getattr(m, t)[1]:.4f}\n"
                            for i, m in enumerate(marks) for t in ("c", "b", "e")))
    return path


def read_probes(work: Path) -> dict[str, list[str]]:
    out = work / (PROBES + ".out")
    if not out.is_file():
        raise PexError(f"Magic wrote no {out.name} (node probes of the npn13G2 terminals)")
    res = {}
    for ln in out.read_text().splitlines():
        toks = ln.split()
        if toks:
            res[toks[0]] = toks[1:]
    return res


def extract(gds: Path, work: Path, top: str, probes: Path | None = None,
            marks: list[HbtMark] | None = None, pins: list[str] | tuple[str, ...] = ()) -> tuple[str, str]:
    """Stage 1 in `work`: R+C if extresist survives, else C only. Returns (mode, reason).

    R+C is two Magic runs: 'extract' (the .ext files, node probes; `pins`: the
    top's pin names, see pex.tcl), then, after pex_ext.place_npn has put each
    npn13G2 device line's position inside its device (with `marks`), 'resist'
    (extresist, <top>.res.ext)."""
    for old in (list(work.glob("*.ext")) + list(work.glob("*.ext.orig")) + list(work.glob(PROBES + ".out"))
                + [work / "magic_resist.log"]):
        if old.exists():
            old.unlink()  # an earlier run's (or repaired) .ext must not be netlisted again
    rc = run_magic(work, gds, top, "extract", True, None, work / "magic_extract_rc.log", probes, pins)
    if rc == 0 and (work / f"{top}.ext").is_file():
        if marks:
            place_npn(work / f"{top}.ext", marks)
        # the extract stage's own extresist pass wrote one (pex.tcl): only this stage's counts
        (work / f"{top}.res.ext").unlink(missing_ok=True)
        rc = run_magic(work, gds, top, "resist", True, None, work / "magic_resist.log")
        if rc == 0 and (work / f"{top}.res.ext").is_file():
            return "RC", "extresist completed"
    # extresist crashes on some devices (dantenna: segfault, measured); C-only still works
    reason = f"R+C extraction failed (magic exit {rc}, see magic_extract_rc.log, magic_resist.log); C only"
    for old in list(work.glob("*.ext")) + list(work.glob("*.res.ext")):
        old.unlink()
    rc = run_magic(work, gds, top, "extract", False, None, work / "magic_extract_c.log", probes, pins)
    if rc != 0 or not (work / f"{top}.ext").is_file():
        raise PexError(f"Magic extraction of {top} failed (exit {rc}); see {work / 'magic_extract_c.log'}")
    return "C-only", reason


# extresist's word for a device it did not find where the .ext puts it: it then takes
# whatever lies there on the device's plane for the device (resis/ResMain.c,
# resMakeDevFunc), e.g. the substrate, and builds the nets' networks on it
BAD_DEVICE = re.compile(r"^Bad Device Location at (-?\d+),(-?\d+)", re.M)


# extresist's last words on a finished run, its statistics (the end of the log of every
# finished run seen): 'Total Nets: k', 'Nets extracted: ...', 'Nets output: ...'. A log
# without them was cut, or extresist did not finish: what it said cannot be read from it.
RESIST_DONE = (re.compile(r"^Total Nets: \d+", re.M), re.compile(r"^Nets output: \d+", re.M))


def resist_problems(work: Path) -> list[str]:
    """What extresist said (magic_resist.log) that makes its networks untrustworthy.
    A log that is missing, or that ends before extresist's statistics (cut, or
    extresist stopped), is a PexError: what extresist said cannot be read, which is
    never "no problems"."""
    log = work / "magic_resist.log"
    if not log.is_file():
        raise PexError(f"no {log.name} in {work}: whether extresist found every device where the .ext puts it "
                       "cannot be told")
    text = log.read_text(errors="replace")
    if not all(p.search(text) for p in RESIST_DONE):
        raise PexError(f"{log.name} ends before extresist's statistics ('Total Nets', 'Nets output'): the log "
                       "was cut or extresist did not finish, so whether it found every device cannot be told")
    where = sorted({m.groups() for m in BAD_DEVICE.finditer(text)})
    if not where:
        return []
    return [f"extresist found no device where the .ext puts {len(where)} device(s) "
            f"({', '.join(f'({x}, {y})' for x, y in where[:5])} in Magic units; magic_resist.log): it takes "
            "what lies there for the device and builds the networks of its nets on that"]


def netlist(work: Path, gds: Path, top: str, rc: bool, out: Path) -> None:
    """Stage 2 in `work`: ext2spice of the (repaired) .ext files to `out`."""
    if out.exists():
        out.unlink()
    code = run_magic(work, gds, top, "netlist", rc, out, work / "magic_netlist.log")
    if code != 0 or not out.is_file():
        raise PexError(f"ext2spice failed (exit {code}); see {work / 'magic_netlist.log'}")
