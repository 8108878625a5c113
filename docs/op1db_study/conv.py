"""OP1dB by kobias.largesignal at given points and step counts: python conv.py NETLIST CORNER VIEW PINS PPCS [JOBS]."""
import sys, json
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from kobias import benches as b, largesignal as ls, survey as sv
net, cn, view = Path(sys.argv[1]), sys.argv[2], sys.argv[3]
pins = [float(x) for x in sys.argv[4].split(",")]; ppcs = [int(x) for x in sys.argv[5].split(",")]
C = {"typ": b.Corner(), "wcs": b.Corner("wcs", "hbt_wcs", "mos_ss", "res_wcs", "cap_wcs"), "bcs": b.Corner("bcs", "hbt_bcs", "mos_ff", "res_bcs", "cap_bcs")}[cn]
run = Path(f"/tmp/op1db_study/runs/conv_{net.stem}_{cn}")
d = sv.design(run, net, "driver_n8", C); nets = b.networks(d["match"])
pr = ls.SCHEMATIC_PROBES if view == "schematic" else ls.extracted_probes(net, 2)
from concurrent.futures import ThreadPoolExecutor
with ThreadPoolExecutor(int(sys.argv[6]) if len(sys.argv) > 6 else 3) as ex:
    fut = {(q, p): ex.submit(ls.run_point, run / f"q{q}_p{p}", net, "driver_n8", C, nets, pr, p, q) for q in ppcs for p in [-30.0] + pins}
    res = {k: f.result() for k, f in fut.items()}
for q in ppcs:
    ref = res[q, -30.0]; pts = [res[q, p] for p in pins]
    lo, hi = ls.bracket(ref, pts); a = ls.at_p1db(ref, lo, hi)
    print(cn, view, q, "OP1dB", round(a["op1db_dbm"], 4), "gains", [round(p.gain_db - ref.gain_db, 4) for p in pts], "cycles", [p.cycles for p in pts], flush=True)
