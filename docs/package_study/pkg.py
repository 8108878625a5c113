# Package study (issue 24): the package bench of the study, one ngspice deck per netlist
# and corner, `alter` of each lead inductor, `sp` per sweep point. See docs/package_study.md.
import sys, os, subprocess, shutil, numpy as np, itertools, json
sys.path.insert(0, __import__("os").path.join(__import__("os").path.dirname(__import__("os").path.abspath(__file__)), "..", ".."))
from kobias import benches as b
PORTS=("rfin","rfout","vcc","vcas","vbias","vss")
CORN={"typ":("hbt_typ","mos_tt","res_typ","cap_typ"),"wcs":("hbt_wcs","mos_ss","res_wcs","cap_wcs"),"bcs":("hbt_bcs","mos_ff","res_bcs","cap_bcs")}
def run(netlist, combos, corner="typ", top="driver_n8", rd="run", npts=197, extra=""):
    rd=os.path.abspath(rd); shutil.rmtree(rd, ignore_errors=True); os.makedirs(rd)
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), rd)
    h,m,r,c=CORN[corner]
    lines=[f"* pkg", f".lib cornerHBT.lib {h}", f".lib cornerMOShv.lib {m}", f".lib cornerRES.lib {r}", f".lib cornerCAP.lib {c}",
      f".include {os.path.abspath(netlist)}", ".temp 27", ".option rshunt=1e12", ".option noopiter", extra,
      "VCC vccb 0 1.5","VCAS vcasb 0 1.8","VBIAS vbiasb 0 2.5",
      "LCH vccb chk 1","VICQ chk outb 0",
      "LPRFIN inb n_rfin 1e-12","LPRFOUT outb n_rfout 1e-12","LPVCC vccb n_vcc 1e-12","LPVCAS vcasb n_vcas 1e-12","LPVBIAS vbiasb n_vbias 1e-12","LPVSS n_vss 0 1e-12",
      "CBI p1 inb 1","CBO p2 outb 1","V1 p1 0 dc 0 ac 1 portnum 1 z0 50","V2 p2 0 dc 0 ac 0 portnum 2 z0 50",
      f"XDUT n_rfin n_rfout n_vcc n_vcas n_vbias n_vss {top}",
      ".control","set num_threads=1"]
    for k,cb in enumerate(combos):
        for p,l in zip(PORTS,cb):
            lines.append(f"alter LP{p.upper()} = {max(l,1e-15):.4e}")
        lines.append(f"sp lin {npts} 100e6 5e9")
        lines.append(f"wrdata s{k}.txt S_1_1 S_2_1 S_1_2 S_2_2")
        lines.append("destroy all")
    lines+= [".endc",".end"]
    open(f"{rd}/d.sp","w").write("\n".join(lines)+"\n")
    p=subprocess.run(["ngspice","-b","d.sp"],cwd=rd,capture_output=True,text=True)
    open(f"{rd}/log","w").write(p.stdout+p.stderr)
    out=[]
    for k,cb in enumerate(combos):
        a=np.loadtxt(f"{rd}/s{k}.txt",ndmin=2); f=a[:,0]
        s=np.empty((len(f),2,2),complex)
        for j,(i,jj) in enumerate([(0,0),(1,0),(0,1),(1,1)]): s[:,i,jj]=a[:,3*j+1]+1j*a[:,3*j+2]
        K=b.rollett_k(s); mu,mup=b.edwards_sinsky_mu(s)
        ik=np.argmin(K); mm=np.minimum(mu,mup); im=np.argmin(mm)
        g=20*np.log10(abs(s[:,1,0]))
        i9=int(np.argmin(abs(f-0.9e9)))
        try:
            gt=b.design_match(s[i9],0.9e9,9.6e-3).gt_db
        except Exception: gt=float("nan")
        out.append(dict(combo=cb,kmin=K[ik],fk=f[ik]/1e9,mumin=mm[im],fm=f[im]/1e9,gt=gt))
    return out
if __name__=="__main__":
    pass
