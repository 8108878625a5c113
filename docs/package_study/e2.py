from pkg import *; from mod import modify
import sys, time
from concurrent.futures import ThreadPoolExecutor
nH=1e-9
def combos_std():
    cs=[(0,)*6]
    for i in range(5):
        for L in (0.5,1,2,3):
            c=[0]*6; c[i]=L*nH; cs.append(tuple(c))
    for Lg in (0.1,0.2,0.3):
        c=[0]*6; c[5]=Lg*nH; cs.append(tuple(c))
    for L in (0.5,1,2,3):
        for Lg in (0,0.1,0.2,0.3):
            cs.append((L*nH,)*5+(Lg*nH,))
    return cs
def study(name, extra, renames=(), nets=("sch8","red8"), corners=("typ","wcs","bcs"), combos=None, show=False):
    combos=combos or combos_std()
    jobs=[]
    for n in nets:
        modify(f"{n}.spice", f"{name}_{n}.spice", extra, renames)
        for c in corners: jobs.append((n,c))
    def f(j):
        n,c=j; return j, run(f"{name}_{n}.spice", combos, c, rd=f"r_{name}_{n}_{c}")
    with ThreadPoolExecutor(6) as ex: res=list(ex.map(f,jobs))
    out=[]
    for (n,c),rs in res:
        wk=min(rs,key=lambda r:r["kmin"]); wm=min(rs,key=lambda r:r["mumin"])
        base=rs[0]
        out.append(f"{name:10s} {n} {c}: GT {base['gt']:.2f} ideal K {base['kmin']:.2f} mu {base['mumin']:.3f} | worst K {wk['kmin']:.3f}@{wk['fk']:.2f} [{' '.join(f'{x*1e9:g}' for x in wk['combo'])}] mu {wm['mumin']:.3f}@{wm['fm']:.2f} [{' '.join(f'{x*1e9:g}' for x in wm['combo'])}]")
        if show:
            for r in rs: print(n,c," ".join(f"{x*1e9:g}" for x in r["combo"]), f"K {r['kmin']:.3f}@{r['fk']:.2f} mu {r['mumin']:.3f}@{r['fm']:.2f}")
    print("\n".join(out)); sys.stdout.flush()
