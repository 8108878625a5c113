"""variant2.py SRC DST ros=k rbal_w=10 [hp=R,side]: the extracted netlist with ROS scaled, the
ballasts widened (R1 and RB as sizing gives them for that ballast), and a series R-C from rfout
to vcc (no parasitics of its own)."""
import re, sys
src, dst, *kv = sys.argv[1:]
o = dict(x.split("=", 1) for x in kv)
t = open(src).read()
rk = float(o.get("ros", 1))
t = re.sub(r"^(X\d+ rfout\S* vcc\S* vss rppd) l=([\d.]+)u w=4u", lambda m: f"{m.group(1)} l={float(m.group(2))*rk:.4f}u w=4u", t, flags=re.M)
if "rbal_w" in o:
    w = o["rbal_w"]
    t = re.sub(r"(rppd l=0\.6u) w=6u", rf"\1 w={w}u", t)
    t = re.sub(r"(X\d+ \S+ w_12607_26058r\.h3 vss rppd )l=3\.27u", r"\1l=" + o["r1_l"] + "u", t)
    t = re.sub(r"(X\d+ a_380_17952\.t0 vss\.t5 vss rppd) l=9\.02u", r"\1 l=" + o["rb_l"] + "u", t)
if "hp" in o:
    r, side = o["hp"].split(",")
    l = (float(r) - 35) * 2 / 260
    # nodes: an rfout node and a vcc node of the extraction
    t = t.replace("\n.ends", f"\nXROH rfout.t42 hpn vss rppd w=2u l={l:.3f}u m=1 b=0\nXCOH hpn vcc.t1 cap_cmim w={side}u l={side}u m=1\n.ends", 1)
open(dst, "w").write(t)
