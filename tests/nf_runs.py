"""The NF bench against the spec, read from a build folder the same way by tests/test_nf.py
and the N=8 flow (build/n8): the (corner, temperature, view) combinations the spec's NF
rows name against the runs of benches/noise.sp (provenance.json: the netlist by sha256,
the corner's library sections and temperature; the deck: its .noise and .ac frequency),
neither more nor fewer, and figures.json's nf_db at exactly those combinations, each
with its second measure within 0.1 dB and its five largest contributions."""
from __future__ import annotations

import hashlib
import json
import re
from pathlib import Path

from kobias.spec import Spec, check, load_figures


def _spice_num(x: str) -> float:
    """A SPICE number as the decks write them (plain or with one scale letter)."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", x)
    return float(m.group(1)) * (scale[m.group(2).lower()] if m.group(2) else 1.0)


def assert_nf_ran_where_the_spec_names_it(build: Path, netlists: dict[str, Path], spec: Spec, n: int) -> None:
    """`netlists`: view -> the netlist that view must have run (schematic, extracted)."""
    sha = {v: hashlib.sha256(Path(p).read_bytes()).hexdigest() for v, p in netlists.items()}
    rows = [r for r in spec.rows_for(n) if r.measure == "nf_db"]
    assert rows, f"the spec names no NF row for N={n}"
    (freq,) = {r.frequency_hz for r in rows}
    want = set()
    for r in rows:
        ax = r.axes()
        want |= {(c, float(t), v) for c in ax["corner"] for t in ax["temp_c"] for v in ax["view"]}
    ran = set()
    for prov in sorted(Path(build).glob("benches/**/provenance.json")):
        rec = json.loads(prov.read_text())
        if rec["deck"] != "noise.sp":
            continue
        deck = (prov.parent / "noise.sp").read_text()
        views = [v for v, h in sha.items() if h == rec["netlist"]["sha256"]]
        assert len(views) == 1, (prov, rec["netlist"])
        c = rec["corner"]
        names = [k for k, libs in spec.corners.items()
                 if (libs["hbt"], libs["mos"], libs["res"], libs["cap"]) == (c["hbt"], c["mos"], c["res"], c["cap"])]
        assert names == [c["name"]], (prov, c)
        key = (c["name"], float(c["temp"]), views[0])
        assert key not in ran, f"the NF bench ran twice at {key}"
        ran.add(key)
        (f_n,) = re.findall(r"^noise v\(q\) VS lin 1 (\S+) (\S+) 1$", deck, re.M)
        (f_a,) = re.findall(r"^ac lin 1 (\S+) (\S+)$", deck, re.M)
        assert {_spice_num(x) for x in (*f_n, *f_a)} == {freq}, (prov, f_n, f_a)
    assert ran == want, f"ran but not in spec: {ran - want}; in spec but not run: {want - ran}"
    figs = json.loads((Path(build) / "figures.json").read_text())
    got = {(m["conditions"]["corner"], m["conditions"]["temp_c"], m["conditions"]["view"]): m for m in figs["nf_db"]}
    assert set(got) == want and len(figs["nf_db"]) == len(want), sorted(got)
    for m in got.values():
        c = m["conditions"]
        assert abs(c["check"]["sp_noise_parameters_db"] - m["value"]) <= 0.1, m
        assert c["f_hz"] == freq and c["t_source_k"] == 290.0 and len(c["top_noise_pct"]) == 5, c
    rep = check(spec, load_figures(Path(build) / "figures.json", n), n)
    for r in rep.results:
        if r.row.measure == "nf_db":
            assert r.complete, "\n".join(rep.lines())
