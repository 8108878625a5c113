"""An N=8 schematic netlist with sizes replaced: python mk.py OUT.spice rbal_w=10e-6 ..."""
import sys
import dataclasses
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from kobias import sizing, tiler
from kobias.netlist import write_hierarchy
kv = dict(x.split("=") for x in sys.argv[2:])
orig = sizing.sizes_for
def patched(n):
    s = orig(n)
    return dataclasses.replace(s, **{k: float(v) for k, v in kv.items()})
tiler.sizes_for = patched
open(sys.argv[1], "w").write(write_hierarchy(tiler.driver(8), "sim"))
