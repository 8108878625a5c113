"""variant.py SRC DST [ros=k] [mosw=k]: scale ROS's length (its value) and the units' cascode width."""
import re, sys
src, dst, *kv = sys.argv[1:]
o = dict(x.split("=") for x in kv)
t = open(src).read()
rk = float(o.get("ros", 1)); mk = float(o.get("mosw", 1))
def ros(m):
    l = float(m.group(1)); return m.group(0).replace(f"l={m.group(1)}u", f"l={l*rk:.4f}u")
# schematic ROS line / extracted ROS line (rfout to vcc rppd)
t = re.sub(r"^XROS rfout vcc vss rppd w=4u l=([\d.]+)u.*$", lambda m: f"XROS rfout vcc vss rppd w=4u l={float(m.group(1))*rk:.4f}u m=1 b=0", t, flags=re.M)
t = re.sub(r"^(X\d+ rfout\S* vcc\S* vss rppd) l=([\d.]+)u w=4u", lambda m: f"{m.group(1)} l={float(m.group(2))*rk:.4f}u w=4u", t, flags=re.M)
if mk != 1:
    t = re.sub(r"^XM1 out vcas col vss sg13_hv_nmos w=60u", f"XM1 out vcas col vss sg13_hv_nmos w={60*mk:.4f}u", t, flags=re.M)
    def fin(m):
        line = m.group(0)
        if " vg." not in line: return line
        line = line.replace("w=5u", f"w={5*mk:.4f}u")
        return re.sub(r"\b(ad|as)=([\d.]+)p", lambda q: f"{q.group(1)}={float(q.group(2))*mk:.4f}p", line)
    t = re.sub(r"^X\d+ .* sg13_hv_nmos .*$", fin, t, flags=re.M)
open(dst, "w").write(t)
