import sys, numpy as np
sys.path.insert(0, __import__("os").path.join(__import__("os").path.dirname(__import__("os").path.abspath(__file__)), "..", ".."))
from pathlib import Path
from kobias import survey as sv, benches as b
from concurrent.futures import ThreadPoolExecutor
def op1(netlist, tag, corner=b.TYPICAL):
    run=Path(f"op_{tag}")
    nl=Path(netlist).resolve()
    d=sv.design(run, nl, "driver_n8", corner)
    net=sv.networks(d["match"])
    pins=[-30.0]+list(np.arange(-21,-9,1.0))
    def one(p):
        try: return sv.tran_point(run/f"p{p:+g}", nl, "driver_n8", corner, net, float(p))
        except b.BenchError as e: return {"pin_dbm":p,"settled":False,"gain_db":float("nan")}
    with ThreadPoolExecutor(6) as ex:
        pts=list(ex.map(one, pins))
    return round(d["match"].gt_db,2), round(sv.op1db(pts),3)
if __name__=="__main__":
    for a in sys.argv[1:]:
        print(a, op1(a, Path(a).stem), flush=True)
