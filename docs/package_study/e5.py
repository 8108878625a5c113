from e2 import *
import re, sys
nH=1e-9
def cs2(gl, pins=(0.5,1,2,3)):
    cs=[(0,)*6]
    for i in range(5):
        for L in pins:
            c=[0]*6; c[i]=L*nH; cs.append(tuple(c))
    for Lg in gl:
        c=[0]*6; c[5]=Lg*nH; cs.append(tuple(c))
    for L in pins:
        for Lg in (0,)+gl:
            cs.append((L*nH,)*5+(Lg*nH,))
    return cs
def ros(k):
    l=round(12.045*k,3)
    for src,pat,rep in (("sch8","XROS rfout vcc vss rppd w=8e-6 l=12.045e-6","XROS rfout vcc vss rppd w=8e-6 l=%se-6"%l),("red8","rppd l=12.045u w=8u","rppd l=%su w=8u"%l)):
        t=open(f"{src}.spice").read(); assert pat in t; open(f"{src}_ros{k}.spice","w").write(t.replace(pat,rep))
    return (f"sch8_ros{k}",f"red8_ros{k}")
RG=['XRG vcas_p vcas vss rppd w=0.5e-6 l=2e-6 m=1 b=0','XCD vcas vss cap_cmim w=40e-6 l=40e-6 m=1']
def OS(rl,c,w=4): return [f"XRO rfout ro vss rppd w={w}e-6 l={rl}e-6 m=1 b=0",f"XCO ro vss cap_cmim w={c}e-6 l={c}e-6 m=1"]
if __name__=="__main__": exec(sys.argv[1])
