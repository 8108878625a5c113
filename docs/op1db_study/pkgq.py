"""Package sweep of a netlist (the spec's sweep, kobias.package): python pkgq.py NETLIST TAG CORNER VCAS."""
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from kobias import benches as b, package as pk
from kobias.spec import load_spec
net, tag, corner, vcas = sys.argv[1], sys.argv[2], sys.argv[3], float(sys.argv[4])
b.VCAS = vcas
C = {"typ": b.Corner(), "wcs": b.Corner("wcs", "hbt_wcs", "mos_ss", "res_wcs", "cap_wcs"), "bcs": b.Corner("bcs", "hbt_bcs", "mos_ff", "res_bcs", "cap_bcs")}[corner]
spec = load_spec(str(Path(__file__).resolve().parents[2] / "spec" / "driver.yaml"))
pts = pk.sweep_points(spec.package)
f, s = pk.sweep_sparams(Path(f"/tmp/op1db_study/runs/pkg_{tag}_{corner}"), Path(net), "driver_n8", C, pts)
st = pk.point_stability(s)
ik = min(range(len(st)), key=lambda i: st[i]["kmin"]); im = min(range(len(st)), key=lambda i: st[i]["mu_min"])
ideal = st[0]
print(f"{tag} {corner}: ideal K {ideal['kmin']:.3f} mu {ideal['mu_min']:.3f}; worst K {st[ik]['kmin']:.3f} at {pts[ik].name}; worst mu {st[im]['mu_min']:.3f} at {pts[im].name}")
for i, p in enumerate(pts):
    if p.name.startswith("vss"): print("   ", p.name, f"{st[i]['kmin']:.3f} {st[i]['mu_min']:.3f}")
