"""OP1dB study: python study.py NETLIST TOP CORNER [--vcas V] [--ppc 64,256] [--pins a,b,c] [--rl-scale x]"""
import argparse, json, math, sys, time
from pathlib import Path
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
import numpy as np
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))
from kobias import benches as b
from kobias import survey as sv
# the project's decks with the study's own probe deck beside them (a copy, in a run folder)
STUDY_BENCHES = Path("/tmp/op1db_study/benches")
STUDY_BENCHES.mkdir(parents=True, exist_ok=True)
for deck in (HERE.parents[1] / "benches").iterdir():
    (STUDY_BENCHES / deck.name).write_text(deck.read_text())
(STUDY_BENCHES / "pin_probe.sp").write_text((HERE / "benches" / "pin_probe.sp").read_text())
b.BENCH_DIR = STUDY_BENCHES
CORN = {"typ": b.Corner(), "wcs": b.Corner("wcs", "hbt_wcs", "mos_ss", "res_wcs", "cap_wcs"),
        "bcs": b.Corner("bcs", "hbt_bcs", "mos_ff", "res_bcs", "cap_bcs")}
F0 = b.F0

def window(a, end, ppc, W=10):
    t = a[:, 0]; eps = 1e-3 / (F0 * ppc)
    sel = (t >= (end - W) / F0 - eps) & (t < end / F0 - eps)
    n = sel.sum(); assert n == W * ppc, n
    x = a[sel]
    v1 = 2 / n * np.sum(x[:, 1] * np.exp(-2j * math.pi * F0 * t[sel]))
    vs1 = 2 / n * np.sum(x[:, 17] * np.exp(-2j * math.pi * F0 * t[sel]))
    m = x.mean(axis=0)
    vce = x[:, 7] - x[:, 9]
    return dict(v1=v1, vs1=vs1, vb=m[3], vout=m[5], vce_min=vce.min(), vce_max=vce.max(), vce_mean=vce.mean(),
                ivcc=-m[11], ivbias=-m[13], ivcas=-m[15], vcol_min=x[:, 7].min(), vout_min=x[:, 5].min())

def point(run, net, top, corner, nets, pin, ppc, cycles, probe):
    vamp = math.sqrt(8 * 50 * 1e-3 * 10 ** (pin / 10))
    b.run_deck("pin_probe.sp", run, net, top, corner, f0=F0, vamp=f"{vamp:.9e}", step=f"{1/(F0*ppc):.9e}",
               tstop=f"{cycles/F0:.9e}", pbase=probe[0], pcol=probe[1], pemit=probe[2], **nets)
    a = np.loadtxt(run / "result.txt", ndmin=2)[:, :]
    w0, w1 = window(a, cycles - 10, ppc), window(a, cycles, ppc)
    g = 10 * math.log10(4 * abs(w1["v1"]) ** 2 / vamp ** 2)
    g0 = 10 * math.log10(4 * abs(w0["v1"]) ** 2 / vamp ** 2)
    return dict(pin=pin, ppc=ppc, gain=g, pout=pin + g, dg=g - g0, dvb=w1["vb"] - w0["vb"], ph=math.degrees(np.angle(w1["v1"])),
                **{k: v for k, v in w1.items() if k not in ("v1", "vs1")})

def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("netlist"); ap.add_argument("top"); ap.add_argument("corner")
    ap.add_argument("--vcas", type=float, default=1.8); ap.add_argument("--ppc", default="64")
    ap.add_argument("--pins", default="-30,-2,0,1,2,3,4"); ap.add_argument("--cycles", type=int, default=60)
    ap.add_argument("--rl", type=float, default=0.0, help="override load resistance ohm")
    ap.add_argument("--probe", default="base,xu0.col,xu0.emit"); ap.add_argument("--tag", default="x"); ap.add_argument("--jobs", type=int, default=3)
    a = ap.parse_args()
    b.VCAS = a.vcas
    corner = CORN[a.corner]
    run = Path(f"/tmp/op1db_study/runs/{a.tag}_{a.corner}")
    d = sv.design(run, Path(a.netlist), a.top, corner)
    m = d["match"]
    f_, s_ = b.sparams(run / "spm", Path(a.netlist), a.top, corner)
    mu1, mu2 = b.edwards_sinsky_mu(s_)
    import numpy as _np
    mumin = float(min(_np.min(mu1), _np.min(mu2)))
    if a.rl:
        from dataclasses import replace
        m0 = m
        # redesign input conjugate for the new load
        f, s = b.sparams(run / "sp2", Path(a.netlist), a.top, corner)
        m = b.design_match(b.interp_s(f, s, F0), F0, (b.VCC - b.V_KNEE) / a.rl)
    nets = b.networks(m)
    print(f"{a.tag} {a.corner} vcas {a.vcas} icq {d['op']['icq_a']*1e3:.3f} mA rl {m.r_load:.1f} GT {m.gt_db:.2f} kmin {d['kmin']:.2f} mu {mumin:.3f}", flush=True)
    pins = [float(x) for x in a.pins.split(",")]; ppcs = [int(x) for x in a.ppc.split(",")]
    res = {}
    with ThreadPoolExecutor(a.jobs) as pool:
        futs = {(p, q): pool.submit(point, run / f"p{p:+g}_{q}", Path(a.netlist), a.top, corner, nets, p, q, a.cycles, a.probe.split(",")) for q in ppcs for p in pins}
        for k, f in futs.items():
            res[k] = f.result()
    for q in ppcs:
        pts = [res[p, q] for p in pins]
        g0 = pts[0]["gain"]
        op = None
        for lo, hi in zip(pts, pts[1:]):
            if hi["gain"] - g0 <= -1:
                c0, c1 = lo["gain"] - g0, hi["gain"] - g0
                op = lo["pin"] + (-1 - c0) / (c1 - c0) * (hi["pin"] - lo["pin"]) + g0 - 1
                break
        for p in pts:
            print(f"  ppc {q:5d} pin {p['pin']:+6.1f} G {p['gain']:7.3f} dG {p['gain']-g0:+6.3f} ph {p['ph']:+7.2f} set {p['dg']:+.4f}/{p['dvb']*1e3:+.3f}mV vce {p['vce_min']:.3f}..{p['vce_max']:.3f} vout_min {p['vout_min']:.3f} vb {p['vb']:.4f} ivcc {p['ivcc']*1e3:.2f} ivb {p['ivbias']*1e3:.3f} icas {p['ivcas']*1e6:.2f}u", flush=True)
        print(f"  ==> {a.tag} {a.corner} ppc {q} OP1dB {op}", flush=True)
main()
