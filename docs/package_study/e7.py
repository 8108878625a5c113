from e6 import *
import re
def add_rd(src, dst, rd_total):
    t=open(src).read().splitlines(); out=[]; k=0
    caps=[l for l in t if re.match(r"^X\S*\s+vg(\.\S+)?\s+\S+\s+cap_cmim", l)]
    n=len(caps)
    for ln in t:
        m=re.match(r"^(X\S*)\s+(vg(?:\.\S+)?)\s+(.*cap_cmim.*)$", ln)
        if m:
            out.append(f"{m.group(1)} cdn{k} {m.group(3)}")
            out.append(f"RRD{k} {m.group(2)} cdn{k} {rd_total*n:g}")
            k+=1
        else: out.append(ln)
    open(dst,"w").write("\n".join(out)+"\n")
if __name__=="__main__": exec(sys.argv[1])
