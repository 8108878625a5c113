"""Magic's flat netlist -> the kobias form of the extracted netlist.

finish_netlist rewrites ext2spice's header (.subckt <top> <pins in the given
order>), completes the kit parameters (rppd m=1 b=0, cap_cmim m=1, MOS ng=1 m=1;
rppd postsim=1 in R+C, see RPPD_POSTSIM) and adds '.option rshunt' when
capacitor-only nodes remain (ngspice needs it). Magic's ext2spice writes every
resistor 0.5 milliohm above its .res.ext value (seen on every R; a zero-ohm join
comes out as 0.0005 ohm).
"""
from __future__ import annotations

from collections import Counter

from .pex_geom import PexError
from .spice import KIT_KINDS, is_number

KIT_DEFAULT_PARAMS = {"rppd": {"m": "1", "b": "0"}, "cap_cmim": {"m": "1"},
                "sg13_hv_nmos": {"ng": "1", "m": "1"}, "npn13G2": {}}


# rppd in a netlist with parasitic R: the kit's model (libs.tech/ngspice/models/
# resistors_mod.lib, subckt rppd) has an end resistance rz = rzspec/w per head,
# rzspec = 35 ohm um, of which postsim=1 takes out rqrc/w = 4.5 ohm um / w (and the
# model's own head capacitance area ax and perimeter px): the part an extraction
# supplies. Magic puts 'contact pc' = 15 ohm per Cont cut at each head, the rppd
# PCell's Cont bar counted as floor((w - 0.14 - 0.16) / 0.34) + 1 cuts (measured on
# a test layout: 17, 3, 1 cuts -> 0.88, 5.0, 15 ohm per head for w 6, 1, 0.5 um,
# against rqrc/w 0.75, 4.5, 9 ohm). So with Magic's contact R in the netlist the
# rppd gets postsim=1, or the head's contact R would be counted twice. Only an rppd
# with both terminals on resistor networks gets it (a head on a net that Magic made
# no network for has no contact R in the netlist).
RPPD_POSTSIM = "postsim=1"


def finish_netlist(raw: str, top: str, pins: list[str], header: list[str]) -> tuple[str, dict]:
    """Magic's flat netlist -> the kobias form (see module doc). Returns (text, stats)."""
    out_body: list[str] = []
    rppd_at: list[tuple[int, list[str]]] = []  # body index, terminal nodes
    ports: list[str] | None = None
    stats = {"devices": Counter(), "res": 0, "cap": 0}
    node_use: dict[str, set[str]] = {}

    def use(node: str, what: str) -> None:
        node_use.setdefault(node, set()).add(what)

    lines = []
    for raw_line in raw.splitlines():
        s = raw_line.strip()
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:].strip()
        else:
            lines.append(s)
    for s in lines:
        if not s or s.startswith("*"):
            continue
        toks = s.split()
        key = toks[0].lower()
        if key == ".subckt":
            if toks[1] != top:
                raise PexError(f"Magic netlist has .subckt {toks[1]}, expected {top}")
            ports = toks[2:]
            continue
        if key in (".ends", ".end"):
            continue
        if toks[-2:] == ["$", "**FLOATING"]:  # Magic's annotation of a capacitor-only node
            toks = toks[:-2]
        letter = key[0]
        if letter == "x":
            params = [t for t in toks if "=" in t]
            pos = [t for t in toks if "=" not in t]
            model = pos[-1]
            if model.lower() not in KIT_KINDS:
                raise PexError(f"unexpected subcircuit call in the flat netlist: {s}")
            kind, terms = KIT_KINDS[model.lower()]
            have = {p.split("=", 1)[0].lower() for p in params}
            if kind == "npn13G2" and not {"nx", "le", "we"} <= have:
                raise PexError(f"npn13G2 left unrepaired: {s}")
            extra = [f"{k}={v}" for k, v in KIT_DEFAULT_PARAMS[kind].items() if k not in have]
            for n in pos[1:-1]:
                use(n, "dev")
            stats["devices"][kind] += 1
            if kind == "rppd" and "postsim" not in have:
                rppd_at.append((len(out_body), pos[1:3]))
            out_body.append(" ".join(pos[:-1] + [kind] + params + extra))
        elif letter in "rc" and len(toks) == 4 and is_number(toks[3]):
            stats["res" if letter == "r" else "cap"] += 1
            for n in toks[1:3]:
                use(n, "r" if letter == "r" else "c")
            out_body.append(" ".join(toks))
        else:
            raise PexError(f"unexpected line in Magic's netlist: {s}")
    if ports is None:
        raise PexError("Magic's netlist has no .subckt line (subcircuit top off?)")
    stats["postsim"] = stats["postsim_bare"] = 0
    if stats["res"]:
        for i, nodes in rppd_at:
            if all("r" in node_use.get(n, ()) for n in nodes):
                out_body[i] += " " + RPPD_POSTSIM
                stats["postsim"] += 1
            else:
                stats["postsim_bare"] += 1
    missing = [p for p in pins if p not in ports]
    if missing:
        raise PexError(f"pins {missing} are not ports of Magic's {top} (ports: {ports}); "
                       "pins must be labels on a metal pin datatype")
    extra_ports = [p for p in ports if p not in pins]
    cap_only = sorted(n for n, u in node_use.items() if u == {"c"} and n not in pins and n != "0")
    text = ["* " + h for h in header]
    if stats["postsim"] or stats["postsim_bare"]:
        text.append(f"* rppd: {stats['postsim']} with postsim=1 (Magic's head contact R is in the netlist: "
                    "the model's rqrc/w comes out), "
                    f"{stats['postsim_bare']} without (a head on a net with no resistor network)")
    if extra_ports:
        text.append(f"* ports of the layout not in the pin list, left internal: {' '.join(extra_ports)}")
    if cap_only:
        # a node joined only through capacitors has no DC path: ngspice's matrix is
        # singular without a shunt. 1e12 ohm to ground changes no AC result.
        text.append(f"* {len(cap_only)} capacitor-only node(s), e.g. {cap_only[0]}: rshunt needed")
        text.append(".option rshunt=1e12")
    text.append(f".subckt {top} {' '.join(pins)}")
    text += out_body
    text.append(f".ends {top}")
    stats["cap_only"] = len(cap_only)
    return "\n".join(text) + "\n", stats
