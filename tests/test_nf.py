"""The NF bench of the figures pipeline on the N=8 schematic (issue 16), by real runs:

- the pipeline (kobias.figures.figures, as `make` runs it) runs the NF bench at exactly
  the corners, temperatures and views the spec's NF rows name, at their frequency, on
  each view's own netlist, and nowhere else: read back from the run folders'
  provenance.json and decks, against the spec;
- the reported NF at typ is recomputed here by a route that shares no design step with
  it: its own deck, the source resistor itself at 290 K (ngspice's dtemp, no
  temperature correction), the source impedance realised by an L-C T network (not the
  pipeline's L section), the load a noiseless R_load || L_out with no output network.

The 'extracted' view here is the schematic with a 0.5 ohm, 1 fF stub on the input (a
parasitic R and C, so that the pipeline takes it for an extraction; the layout is not
under test), the GDS one box (the area is not under test either).
"""
from __future__ import annotations

import dataclasses
import json
import math
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from kobias import benches as b
from kobias import figures as fg
from kobias.netlist import write_hierarchy
from kobias.spec import load_spec
from kobias.tiler import driver
from tests.nf_runs import assert_nf_ran_where_the_spec_names_it

TOP = "driver_n8"
K_B = 1.380649e-23  # J/K, written here apart from the module's


@pytest.fixture(scope="module")
def run(tmp_path_factory) -> dict:
    d = tmp_path_factory.mktemp("nf8")
    sch = d / f"{TOP}.spice"
    sch.write_text(write_hierarchy(driver(8), "sim"))
    ext = d / f"{TOP}.pex.spice"
    ext.write_text(sch.read_text().replace(f".ends {TOP}", f"R1 rfin rfin_1 0.5\nC1 rfin_1 0 1f\n.ends {TOP}"))
    assert ext.read_text() != sch.read_text()
    ly = kdb.Layout()
    ly.create_cell(TOP).shapes(ly.layer(8, 0)).insert(kdb.Box(0, 0, 1000, 1000))
    gds = d / f"{TOP}.gds"
    ly.write(str(gds))
    build = d / "build"
    build.mkdir()
    # the spec without the Pin sweep's rows (issue 25): this file holds the NF bench, and the
    # sweep's .tran points on every corner and view would be most of its time (the N=8
    # flow runs them, tests/test_flow_n8.py)
    spec = load_spec()
    spec = dataclasses.replace(spec, rows=tuple(r for r in spec.rows
                                                if r.measure not in fg.LARGE_MEASURES + fg.VBE_MEASURES))
    figs = fg.figures(8, build, {"schematic": sch, "extracted": ext}, spec, gds)
    (build / "figures.json").write_text(json.dumps(figs))
    return {"build": build, "figs": figs, "netlists": {"schematic": sch, "extracted": ext}}


def test_the_nf_bench_ran_where_the_spec_names_it(run):
    """Each NF row's (corner, temperature, view) combinations against the NF bench runs:
    the same set, each run on its view's netlist (sha256) with the corner's four library
    sections and temperature, its .noise and .ac at the row's frequency; figures.json
    holds one nf_db per combination, with its second measure within 0.1 dB
    (tests/nf_runs.py, which the N=8 flow's build is held to as well)."""
    spec = load_spec()
    assert_nf_ran_where_the_spec_names_it(run["build"], run["netlists"], spec, 8)


def _reactance(name: str, a: str, c: str, x: float, w: float) -> str:
    """A series element of reactance x between a and c."""
    return f"L{name} {a} {c} {x / w:.12e}" if x > 0 else f"C{name} {a} {c} {-1 / (w * x):.12e}"


def _susceptance(name: str, a: str, bsh: float, w: float) -> str:
    """A shunt element of susceptance bsh from a to ground."""
    return f"C{name} {a} 0 {bsh / w:.12e}" if bsh > 0 else f"L{name} {a} 0 {-1 / (w * bsh):.12e}"


def t_network(zs: complex, w: float, r0: float = 50.0) -> list[str]:
    """A T of ideal L and C from the r0 source (node s0) to node s9 so that s9 looks
    back into zs: series X1 = 2 sqrt(r0 Re zs) at the source, a shunt B, series X2."""
    x1 = 2 * math.sqrt(r0 * zs.real)
    y1 = 1 / complex(r0, x1)
    bsh = -y1.imag + math.sqrt(y1.real / zs.real - y1.real ** 2)
    z_mid = 1 / complex(y1.real, y1.imag + bsh)
    x2 = zs.imag - z_mid.imag
    assert abs(z_mid.real - zs.real) <= 1e-9 * zs.real  # the T's own check
    return [_reactance("T1", "s0", "s1", x1, w), _susceptance("T2", "s1", bsh, w), _reactance("T3", "s1", "s9", x2, w)]


DECK = """* test_nf: NF with the source resistor at 290 K (dtemp), a T network, a bare load
.include %{frame}
VS src 0 dc 0 ac 1
RS src s0 50 dtemp=%{dtemp}
%{net_in}
CBI s9 rfin 1
CBO out o1 1
LOUT o1 0 %{l_out}
RL o1 0 %{r_load} noisy=0
.control
set num_threads=1
ac lin 1 %{f0} %{f0}
let vr = real(v(o1))
let vi = imag(v(o1))
noise v(o1) VS lin 1 %{f0} %{f0} 1
setplot noise1
let on = onoise_spectrum
let ors = onoise_rs
echo "kobias onoise" $&on > %{out}
echo "kobias onoise_rs" $&ors >> %{out}
echo "kobias v_re" $&ac1.vr >> %{out}
echo "kobias v_im" $&ac1.vi >> %{out}
.endc
.end
"""


def test_nf_at_typ_again_from_a_290_k_source_through_a_t_network(run, tmp_path, monkeypatch):
    """The reported NF (schematic, typ) against this test's own: the source impedance
    the figure states, realised by a T network; the source resistor at 290 K itself
    (dtemp = 290 K - the circuit's; its noise read back as 290 K from 4 k T R |H|^2);
    the load the match's R_load || L_out, noiseless; F = output noise over the source's
    share, no correction. Within 0.02 dB: a 300 K source instead of 290 K moves NF by
    0.09 dB at 3.8 dB, a factor of 2 in F by 3 dB."""
    (fig,) = [m for m in run["figs"]["nf_db"] if (m["conditions"]["corner"], m["conditions"]["view"])
              == ("typ", "schematic")]
    (gain,) = [m for m in run["figs"]["gain_db"] if (m["conditions"]["corner"], m["conditions"]["view"])
               == ("typ", "schematic")]
    match = gain["conditions"]["match"]
    zs = complex(*fig["conditions"]["z_source"])
    assert zs == complex(*match["z_source"])
    f0 = fig["conditions"]["f_hz"]
    w = 2 * math.pi * f0
    t_c = 27 + 273.15
    benches = tmp_path / "benches"
    benches.mkdir()
    for inc in ("models.inc", "common.inc"):
        shutil.copy(b.BENCH_DIR / inc, benches / inc)
    (benches / "nf_t.sp").write_text(DECK)
    monkeypatch.setattr(b, "BENCH_DIR", benches)
    v = b.run_deck("nf_t.sp", tmp_path / "run", run["netlists"]["schematic"], TOP,
                   fg.corner_of(load_spec(), "typ", 27.0), dtemp=f"{290.0 - t_c:.6f}",
                   net_in="\n".join(t_network(zs, w)), l_out=f"{match['l_out']:.12e}",
                   r_load=f"{match['r_load']:.12e}", f0=f0)
    h2 = v["v_re"] ** 2 + v["v_im"] ** 2  # |v(o1)|^2 of the 1 V source
    t_rs = v["onoise_rs"] ** 2 / (4 * K_B * 50.0 * h2)
    assert abs(t_rs - 290.0) <= 0.3, t_rs  # the source is noisy at 290 K
    nf = 10 * math.log10((v["onoise"] / v["onoise_rs"]) ** 2)
    print(f"NF typ schematic: figure {fig['value']:.4f} dB, here {nf:.4f} dB")
    assert abs(nf - fig["value"]) <= 0.02, (nf, fig["value"])


def test_extracted_contributions_are_named_by_kind_and_size(tmp_path):
    """Magic's flat names (X111, R34871) get the device's subcircuit and size, or a
    parasitic resistor's value and net; names not at the top level stay as they are."""
    net = tmp_path / "x.pex.spice"
    net.write_text(".subckt driver_n8 rfin rfout vcc vcas vbias vss\n"
                   "X111 a_380_23666.t0 w_n30678_512.t0 vss rppd l=0.7u w=0.5u m=1 b=0 postsim=1\n"
                   "X22 vcc.h0 w_1.h1 a_5.h0 vss npn13G2 we=0.07u le=0.9u Nx=8\n"
                   "R34871 a_380_23666.t0 a_380_23666.n0 52.9433\n.ends\n")
    got = fg.device_labels(net, ["x111.nr1", "x22.qnpn13g2", "r34871", "xb.xrfb.nr1"])
    assert got == {"x111.nr1": "x111.nr1 (rppd l=0.7u w=0.5u)",
                   "x22.qnpn13g2": "x22.qnpn13g2 (npn13G2 we=0.07u le=0.9u Nx=8)",
                   "r34871": "r34871 (52.9433 ohm on a_380_23666)"}
