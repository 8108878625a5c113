"""Small layouts that the sign-off tests are run on (tests only: no module of kobias/
imports this file).

They are built at run time from the kit's SG13_dev PCells, so no GDS is ever
committed; their schematics are small CDL files under tests/cases/. Each one is
either clean or carries exactly one planted fault, so a checker that does not
see the fault is shown to be blind.

Pins are drawn the way the project's layouts draw them: a box on the metal pin
datatype (x/2, Magic makes it a port) with the net name as text both there and on
the text datatype (x/25, which the KLayout LVS deck reads as the net label).
"""
from __future__ import annotations

from pathlib import Path

from kobias.signoff import kit

# (layer, datatype) of the SG13G2 layers used here
ACTIV, PSD, CONT, M1, M1_PIN, M1_TXT = (1, 0), (14, 0), (6, 0), (8, 0), (8, 2), (8, 25)
M2, M2_PIN, M2_TXT, VIA1 = (10, 0), (10, 2), (10, 25), (19, 0)
UM = 1000  # database units per micron (dbu = 1 nm)


def _new_layout():
    import klayout.db as kdb

    kit.load_sg13_dev()
    ly = kdb.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    return ly


def _pcell(ly, name: str, params: dict):
    c = ly.create_cell(name, "SG13_dev", params)
    if c is None:  # KLayout returns None (no exception) for an unknown PCell
        raise kit.KitMissing(f"nokit: SG13_dev has no PCell {name}")
    return c


def _box(cell, ly, layer: tuple[int, int], x1: float, y1: float, x2: float, y2: float):
    import klayout.db as kdb

    cell.shapes(ly.layer(*layer)).insert(kdb.Box(round(x1 * UM), round(y1 * UM), round(x2 * UM), round(y2 * UM)))


def _pin(cell, ly, name: str, box: tuple[float, float, float, float], metal: int = 1) -> None:
    """A pin: box on the pin datatype, name on the pin and the text datatype."""
    import klayout.db as kdb

    pin, txt = (M1_PIN, M1_TXT) if metal == 1 else (M2_PIN, M2_TXT)
    _box(cell, ly, pin, *box)
    cx, cy = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
    for layer in (pin, txt):
        cell.shapes(ly.layer(*layer)).insert(kdb.Text(name, round(cx * UM), round(cy * UM)))


def _ptap(cell, ly, x: float, y: float, n: int = 2) -> tuple[float, float, float, float]:
    """A substrate tie at (x, y): Activ + pSD with n contacts under Metal1.
    Returns the Metal1 box, for a pin."""
    w = 0.16 * n + 0.18 * (n - 1) + 2 * 0.07  # contacts, their spacing, Activ enclosure
    _box(cell, ly, ACTIV, x, y, x + w, y + 0.5)
    _box(cell, ly, PSD, x - 0.18, y - 0.18, x + w + 0.18, y + 0.5 + 0.18)
    for i in range(n):
        cx = x + 0.07 + i * 0.34
        _box(cell, ly, CONT, cx, y + 0.17, cx + 0.16, y + 0.33)
    m1 = (x, y + 0.1, x + w, y + 0.4)
    _box(cell, ly, M1, *m1)
    return m1


def _write(ly, path: str | Path) -> Path:
    """Write without timestamps: one layout always gives the same bytes."""
    import klayout.db as kdb

    opt = kdb.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    ly.write(str(path), opt)
    return Path(path)


def spacing_violation(path: str | Path, gap: float) -> Path:
    """Two 1 um Metal1 squares `gap` um apart side by side (M1.b asks for 0.18 um):
    one DRC error when gap < 0.18, none from 0.18 on. Their parallel run is 1 um,
    not more, so the wide-line rule M1.e (0.22 um beyond a 1 um run) stays out."""
    g = round(gap * UM)
    if g <= 0 or g % 5:
        raise ValueError(f"spacing_violation: gap {gap} um is not a positive multiple of the 5 nm grid")
    ly = _new_layout()
    top = ly.create_cell("m1_space")
    _box(top, ly, M1, 0, 0, 1, 1)
    _box(top, ly, M1, 1 + g / UM, 0, 2 + g / UM, 1)
    return _write(ly, path)


METAL_LAYERS = {1: M1, 2: M2, 3: (30, 0), 4: (50, 0), 5: (67, 0)}


def wide_lines(path: str | Path, gap: float, width: float = 0.6, width2: float | None = None,
               length: float = 10.0, metal: int = 4) -> Path:
    """Cell 'lines': two parallel lines on Metal`metal`, `width` and `width2` (default:
    the same) um wide, `length` um long, `gap` um apart: the wide-line spacing rules
    (M1.e/f, Mn.e/f) at their limits of space, width and parallel run."""
    w1, w2, g, ln = (round(v * UM) for v in (width, width if width2 is None else width2, gap, length))
    if min(w1, w2, g, ln) <= 0 or any(v % 5 for v in (w1, w2, g, ln)):
        raise ValueError("wide_lines: sizes must be positive multiples of the 5 nm grid")
    ly = _new_layout()
    top = ly.create_cell("lines")
    _box(top, ly, METAL_LAYERS[metal], 0, 0, ln / UM, w1 / UM)
    _box(top, ly, METAL_LAYERS[metal], 0, (w1 + g) / UM, ln / UM, (w1 + g + w2) / UM)
    return _write(ly, path)


def rchain(path: str | Path, l2: str = "2u", cut: bool = False, pin_m: bool = False) -> Path:
    """Cell 'rchain': rppd R1 (0.5u x 2u) from A to M, rppd R2 (0.5u x l2) from M to B,
    a substrate tie on pin SUB. cut=True leaves out the Metal1 strap on M (a net open);
    pin_m=True draws a pin M on the strap (a pin the schematic rchain.cdl lacks)."""
    import klayout.db as kdb

    ly = _new_layout()
    top = ly.create_cell("rchain")
    r1 = _pcell(ly, "rppd", {"w": "0.5u", "l": "2u"})
    r2 = _pcell(ly, "rppd", {"w": "0.5u", "l": l2})
    l2_um = float(l2.rstrip("u"))
    if l2_um < 2.0:
        raise ValueError("rchain: l2 must be >= 2u (the strap runs up to R2's head)")
    # rppd PCell: contact heads on Metal1 at y -0.43..-0.13 and l+0.13..l+0.43, x 0.02..0.48
    top.insert(kdb.CellInstArray(r1.cell_index(), kdb.Trans(0, 0)))
    x2 = 3.0
    top.insert(kdb.CellInstArray(r2.cell_index(), kdb.Trans(round(x2 * UM), 0)))
    _pin(top, ly, "A", (0.02, -0.43, 0.48, -0.13))
    _pin(top, ly, "B", (x2 + 0.02, -0.43, x2 + 0.48, -0.13))
    if not cut:  # the strap M joins R1's upper head to R2's upper head
        _box(top, ly, M1, 0.02, 2.13, x2 + 0.48, 2.43)
        _box(top, ly, M1, x2 + 0.02, 2.13, x2 + 0.48, l2_um + 0.43)
    if pin_m:  # on the strap between the two heads
        _pin(top, ly, "M", (1.4, 2.13, 1.6, 2.43))
    _pin(top, ly, "SUB", _ptap(top, ly, 1.2, -2.0))
    return _write(ly, path)


def hbt_cell(path: str | Path, nx: int = 2, c_strap: tuple[float, float] | None = None) -> Path:
    """Cell 'hbt_cell': npn13G2 (Nx=nx) with its emitter through an rppd ballast to
    GND, collector C, base B. The PCell's own Activ+pSD ring is contacted on Metal1
    (substrate tie = GND), without which the substrate floats and LVS fails.

    c_strap=(length, width) um: the collector pin is not on the PCell's collector
    bar but at the end of a straight Metal1 strap of that size going up from the
    bar's centre (so that the terminal branch resistance can be held against the
    strap's sheet resistance times its squares)."""
    import klayout.db as kdb

    ly = _new_layout()
    top = ly.create_cell("hbt_cell")
    q = _pcell(ly, "npn13G2", {"Nx": nx})
    top.insert(kdb.CellInstArray(q.cell_index(), kdb.Trans(0, 0)))
    qb = q.bbox()
    # The ring: Activ (-3.15,-3.13)..(x2,3.58) for Nx=2, 0.5 um wide; contact its lower edge.
    ring_x1, ring_y1 = qb.left / UM + 0.2, qb.bottom / UM + 0.2
    ring_x2 = qb.right / UM - 0.2
    nc = int((ring_x2 - ring_x1 - 0.14) / 0.34)
    for i in range(nc):
        cx = ring_x1 + 0.07 + i * 0.34
        _box(top, ly, CONT, cx, ring_y1 + 0.17, cx + 0.16, ring_y1 + 0.33)
    _box(top, ly, M1, ring_x1, ring_y1 + 0.1, ring_x2, ring_y1 + 0.4)
    _pin(top, ly, "GND", (ring_x1, ring_y1 + 0.1, ring_x1 + 1.0, ring_y1 + 0.4))
    # Collector: upper Metal1 bar; base: lower Metal1 bar; emitter: Metal2 over the fingers.
    if c_strap is None:
        _pin(top, ly, "C", (-0.9, 1.05, 0.0, 1.43))
    else:
        length, width = c_strap
        c_top = max(b.top for b in _cell_boxes(q, ly, M1)) / UM  # the collector bar's top edge
        xc = (qb.left + qb.right) / 2 / UM
        _box(top, ly, M1, xc - width / 2, c_top - 0.05, xc + width / 2, c_top + length)
        _pin(top, ly, "C", (xc - width / 2, c_top + length - 0.3, xc + width / 2, c_top + length))
    _pin(top, ly, "B", (-0.95, -1.25, 0.0, -1.03))
    # Ballast: rppd to the right of the ring, its top head tied to the emitter on Metal2.
    rx, ry = qb.right / UM + 1.0, -1.0
    r = _pcell(ly, "rppd", {"w": "0.5u", "l": "2u"})
    top.insert(kdb.CellInstArray(r.cell_index(), kdb.Trans(round(rx * UM), round(ry * UM))))
    e_right = qb.right / UM - 2.4  # right end of the emitter Metal2 of the PCell
    _box(top, ly, M2, e_right - 0.5, 0.0, rx + 0.48, 0.4)
    _box(top, ly, M2, rx + 0.02, 0.0, rx + 0.48, ry + 2.43)
    for vy in (ry + 2.18,):
        _box(top, ly, VIA1, rx + 0.155, vy, rx + 0.345, vy + 0.19)
    # bottom head of the ballast to the ring's Metal1 (GND)
    _box(top, ly, M1, rx + 0.02, ring_y1 + 0.1, rx + 0.48, ry - 0.13)
    _box(top, ly, M1, ring_x2 - 0.5, ring_y1 + 0.1, rx + 0.48, ring_y1 + 0.4)
    return _write(ly, path)


def _cell_boxes(cell, ly, layer: tuple[int, int]) -> list:
    import klayout.db as kdb

    return [p.bbox() for p in kdb.Region(cell.begin_shapes_rec(ly.layer(*layer))).merged().each()]


def antenna_cell(path: str | Path) -> Path:
    """Cell 'ant': one dantenna PCell with pin A. Magic's extresist segfaults on it
    (measured: exit -11); pex then falls back to a C-only extraction, which sign-off
    refuses (no series R)."""
    import klayout.db as kdb

    ly = _new_layout()
    top = ly.create_cell("ant")
    d = _pcell(ly, "dantenna", {})
    top.insert(kdb.CellInstArray(d.cell_index(), kdb.Trans(0, 0)))
    _pin(top, ly, "A", (0.0, 0.0, 0.1, 0.1))
    return _write(ly, path)


def relabel_pins(src: str | Path, dst: str | Path, names: dict[str, str | None]) -> Path:
    """A copy of the GDS `src` whose top cell's pin labels are renamed by `names`
    (old name -> new name, None: the label removed), on every layer; the drawn
    metal is left as it is. Swapping two names plants two pins swapped."""
    import klayout.db as kdb

    ly = kdb.Layout()
    ly.read(str(src))
    top = ly.top_cell()
    seen = set()
    for li in ly.layer_indexes():
        shapes = top.shapes(li)
        for s in list(shapes.each(kdb.Shapes.STexts)):
            name = s.text_string
            if name not in names:
                continue
            seen.add(name)
            if names[name] is None:
                shapes.erase(s)
            else:
                s.text_string = names[name]
    missing = set(names) - seen
    if missing:
        raise ValueError(f"relabel_pins: {sorted(missing)} not a label of {top.name} in {src}")
    return _write(ly, dst)
