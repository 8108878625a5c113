import re
def modify(src, dst, extra_lines=(), pin_renames=()):
    """pin_renames: ports whose subckt port becomes <p>_p (the inside keeps <p>); extra lines
    join them (e.g. a series R from vcas_p to vcas)."""
    t=open(src).read()
    i=t.index(".ends")
    head,tail=t[:i],t[i:]
    for p in pin_renames:
        head=re.sub(r"^(\.subckt driver_n\d+ .*)\b"+p+r"\b", r"\1"+p+"_p", head, count=1, flags=re.M)
    open(dst,"w").write(head+"\n".join(extra_lines)+"\n"+tail)
