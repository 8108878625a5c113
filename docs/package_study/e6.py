from e5 import *
import re
def capmove(src, dst, pred):
    out=[]
    for ln in open(src).read().splitlines():
        p=ln.split()
        if ln.startswith("C") and len(p)>=4:
            a,b_=p[1],p[2]; na,nb=a.split(".")[0],b_.split(".")[0]
            if pred(na,nb):
                if na=="vss": a="0"
                if nb=="vss": b_="0"
                ln=" ".join([p[0],a,b_]+p[3:])
        out.append(ln)
    open(dst,"w").write("\n".join(out)+"\n")
def nojunc(src,dst):
    t=open(src).read()
    t=re.sub(r"\b(ad|as)=[0-9.]+p", r"\1=0", t); t=re.sub(r"\b(pd|ps)=[0-9.]+u", r"\1=0", t)
    open(dst,"w").write(t)
GC=[(0,)*6,(0,0,0,0,0,1e-10),(0,0,0,0,0,2e-10),(0,0,0,0,0,3e-10),(3e-9,)*5+(3e-10,)]
if __name__=="__main__": exec(sys.argv[1])
