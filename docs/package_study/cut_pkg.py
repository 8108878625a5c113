# The package sweep (kobias.package, the spec's sweep) on the full extraction of the N=1 layout
# with CD cut (tests/faults/gds_decap_cut.py on a copy, then kobias.signoff.pex) and of the intact one.
import sys
from pathlib import Path
from kobias import package as pk, benches as b
from kobias.spec import load_spec
from kobias.figures import corner_of
spec=load_spec("spec/driver.yaml"); pts=pk.sweep_points(spec.package)
for net,tag in ((Path("/tmp/lead/cut/pex/driver_n1.pex.spice"),"cut"),(Path("build/n1/pex/driver_n1.pex.spice"),"intact")):
    for c in ("wcs",):
        f,s=pk.sweep_sparams(Path(f"/tmp/lead/cut/run_{tag}_{c}"), net, "driver_n1", corner_of(spec,c,27.0), pts)
        st=pk.point_stability(s)
        k=[x["kmin"] for x in st]; mu=[x["mu_min"] for x in st]
        i=pk.worst_over_sweep(k); j=pk.worst_over_sweep(mu)
        print(tag, c, "worst K", round(k[i],4), pts[i].name, "worst mu", round(mu[j],4), pts[j].name, "ideal K", round(k[0],3), flush=True)
