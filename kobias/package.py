"""The block in a package (issue 24): K and mu over 0.1-5 GHz with a lead at every pin.

The small-signal rows hold K and mu with ideal supplies at the block's pins. On a board
each pin reaches its supply, its port or the ground through a bond wire or package lead.
The package bench puts a series inductance between each pin and its board node (rfin,
rfout to the 50 ohm ports through the bench's ideal DC blocks, the ideal choke on the
board side of rfout's lead; vcc, vcas, vbias to their ideal supplies) and one between
the ground port (kobias.interface.GROUND, vss) and node 0, the board's ground, and sweeps
them over the points the spec's `package` section names (sweep_points):

  - the ideal point, every lead 0;
  - each pin alone at each pin value (every other lead 0);
  - the ground alone at each ground value;
  - all pins together at each pin value, with the ground at 0 and at each ground value.

Measured twice, sharing no design step (kobias.figures holds the two together):

  first   sweep_sparams: benches/package_sp.sp, one ngspice run per (corner, view): a
          .control loop alters every lead to the point's value, runs `sp` on the
          S-parameter grid (benches.sparams': 197 points, 0.1-5 GHz, the K row's band)
          and writes S to one file per point, and each lead's inductance as ngspice
          holds it (checked against the point: an `alter` that did not take is a failure).
  second  block_admittance: benches/package_y.sp, the block's 6-terminal admittance
          matrix Y(f) from .ac runs (each terminal driven in turn through its supply or
          its port's DC block, the pins' voltages and currents read: Y = I V^-1), on the
          same grid; embed() then puts the package round it in numpy for every point
          (series j w L from each pin to its board node; the supplies' and the ground's
          board nodes at AC ground; the choke at rfout's board node; the DC blocks; 50 ohm
          ports), giving S, K and mu.

A run that reports an error, leaves a point's file missing, garbled (other columns, a
non-finite value, another grid) or a lead at another value than the point's, is a
BenchError: never a figure.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import benches as b
from .interface import GROUND, PORTS, instance_line

# The S-parameter grid of the package sweep: benches.sparams' own (a linear 25 MHz grid
# from 0.1 to 5 GHz, the K row's band; tests/test_package.py holds the two equal).
FSTART_HZ, FSTOP_HZ, NPTS = 100e6, 5e9, 197
# The bench's ideal elements as the decks draw them (benches/sp.sp, common.inc): the
# DC blocks CBI, CBO and the choke LCH. The embedding reads them from here.
C_BLOCK_F = 1.0
L_CHOKE_H = 1.0
Z0 = 50.0
# The admittance deck's drive network: its DC blocks and choke drop out of Y (measured
# at the pins), so they are sized for the solver (benches/package_y.sp says why).
DRIVE_C_F = 1e-6
DRIVE_L_H = 1e-3

# Each port's board node in the package deck: the ports' DC blocks meet rfin and `out`
# (rfout's board node, where the choke lands), the supplies' nodes are their own names,
# the ground's lead ends on node 0.
BOARD_NODE = {"rfin": "rfin", "rfout": "out", "vcc": "vcc", "vcas": "vcas", "vbias": "vbias", GROUND: "0"}
# The two ports of the S-parameters, by port name (S index 0 and 1).
RF_PORTS = ("rfin", "rfout")
# Each port's drive in the admittance deck: its DC supply (V), or 'port' (behind a DC block).
DRIVE_DC = {"rfin": "port", "rfout": "port", "vcc": b.VCC, "vcas": b.VCAS, "vbias": b.VBIAS, GROUND: 0.0}
if not set(BOARD_NODE) == set(PORTS) == set(DRIVE_DC):
    raise ImportError(f"kobias.package: BOARD_NODE and DRIVE_DC must name exactly the interface's ports {PORTS}")


def lead_name(port: str) -> str:
    """The lead inductor of a port in the package deck."""
    return f"lpk_{port}"


@dataclass(frozen=True)
class SweepPoint:
    """One point of the package sweep: a name and every port's lead inductance (nH), in
    the interface's port order (the ground's too)."""
    name: str
    leads_nh: tuple[float, ...]

    def lead_nh(self, port: str) -> float:
        return self.leads_nh[PORTS.index(port)]

    def as_dict(self) -> dict[str, float]:
        return dict(zip(PORTS, self.leads_nh))


def _point(name: str, values: dict[str, float]) -> SweepPoint:
    return SweepPoint(name, tuple(float(values.get(p, 0.0)) for p in PORTS))


def sweep_points(sweep) -> list[SweepPoint]:
    """The package sweep's points from the spec's `package` section (spec.PackageSweep):
    the ideal point; each pin alone at each pin value; the ground alone at each ground
    value; all pins together at each pin value with the ground at 0 and at each ground
    value. 1 + P V + G + V (1 + G) points for P pins, V pin values and G ground values."""
    g = sweep.ground
    pts = [_point("ideal", {})]
    for pin in sweep.pins:
        pts += [_point(f"{pin} {v:g} nH", {pin: v}) for v in sweep.pin_nh]
    pts += [_point(f"{g} {v:g} nH", {g: v}) for v in sweep.ground_nh]
    for v in sweep.pin_nh:
        pts.append(_point(f"pins {v:g} nH", dict.fromkeys(sweep.pins, v)))
        pts += [_point(f"pins {v:g} nH, {g} {gv:g} nH", {**dict.fromkeys(sweep.pins, v), g: gv})
                for gv in sweep.ground_nh]
    names = [p.name for p in pts]
    if len(set(names)) != len(names):
        raise ValueError(f"the package sweep names a point twice: {names}")
    return pts


# ------------------------------------------------------------------ reading the runs
def grid() -> np.ndarray:
    return np.linspace(FSTART_HZ, FSTOP_HZ, NPTS)


def read_columns(path: Path, ncols: int, what: str) -> np.ndarray:
    """A wrdata file of complex vectors: `ncols` columns (each vector: the frequency, then
    its real and imaginary part), NPTS rows, every value finite, every frequency column
    the grid. BenchError otherwise: a missing, truncated or garbled file is never read."""
    path = Path(path)
    if not path.is_file():
        raise b.BenchError(f"{what}: ngspice wrote no {path.name} ({path})")
    try:
        a = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise b.BenchError(f"{what}: {path.name} is garbled: {e}") from None
    if a.shape != (NPTS, ncols):
        raise b.BenchError(f"{what}: {path.name} holds {a.shape[0]} rows of {a.shape[1] if a.ndim == 2 else 0} "
                           f"columns, expected {NPTS} rows of {ncols}")
    if not np.all(np.isfinite(a)):
        raise b.BenchError(f"{what}: {path.name} holds a non-finite value")
    for k in range(0, ncols, 3):
        if not np.allclose(a[:, k], grid(), rtol=1e-9, atol=0):
            raise b.BenchError(f"{what}: {path.name} column {k + 1} is not the grid {FSTART_HZ:g}-{FSTOP_HZ:g} Hz, "
                               f"{NPTS} points")
    return a


def complex_columns(a: np.ndarray) -> list[np.ndarray]:
    """The complex vectors of a wrdata array read by read_columns."""
    return [a[:, k + 1] + 1j * a[:, k + 2] for k in range(0, a.shape[1], 3)]


# ------------------------------------------------------------------ first measure
def sweep_sparams(run_dir: Path, netlist: Path, top: str, corner: b.Corner,
                  points: list[SweepPoint]) -> tuple[np.ndarray, np.ndarray]:
    """(f, S[point, f, 2, 2]) of the block in the package at every sweep point, from one
    ngspice run of benches/package_sp.sp. BenchError on an error of ngspice, a missing
    or garbled file, or a lead ngspice holds at another value than the point's."""
    if not points:
        raise b.BenchError("package sweep: no points")
    run_dir = Path(run_dir)
    first = points[0]
    leads = "\n".join(f"{lead_name(p).upper()} pk_{p} {BOARD_NODE[p]} {first.lead_nh(p) * 1e-9:.9e}"
                      for p in PORTS)
    dut = instance_line("XDUT", top, {p: f"pk_{p}" for p in PORTS})
    # one vector per lead, a value per point; ngspice cannot index a one-value vector (a
    # scalar), so each ends with an unused 0
    vectors = "\n".join(f"compose lv_{p} values " + " ".join(f"{pt.lead_nh(p) * 1e-9:.9e}" for pt in points)
                        + " 0" for p in PORTS)
    alters = "\n".join(f"  alter {lead_name(p)} = lv_{p}[ipt]" for p in PORTS)
    leads_out = "leads.txt"
    echoes = "\n".join(f'  echo "kobias" $&ipt {p} $&@{lead_name(p)}[inductance] >> {leads_out}' for p in PORTS)
    b.run_deck("package_sp.sp", run_dir, netlist, top, corner, leads=leads, pkg_dut=dut, vectors=vectors,
               alters=alters, echoes=echoes, leads_out=leads_out, n_points=len(points), npts=NPTS,
               fstart=FSTART_HZ, fstop=FSTOP_HZ)
    check_leads(run_dir / leads_out, points)
    s = np.empty((len(points), NPTS, 2, 2), complex)
    for i in range(len(points)):
        a = read_columns(run_dir / f"pkg_{i}.txt", 12, f"package sweep point {i} ({points[i].name})")
        for k, (r, c) in enumerate([(0, 0), (1, 0), (0, 1), (1, 1)]):
            s[i, :, r, c] = complex_columns(a)[k]
    return grid(), s


def check_leads(path: Path, points: list[SweepPoint]) -> None:
    """Every lead of every point at the point's value, as ngspice reported it after the
    point's S-parameter run (leads.txt: 'kobias <point> <port> <henry>'; ngspice's echo
    prints six digits, so 1e-5 relative)."""
    if not Path(path).is_file():
        raise b.BenchError(f"package sweep: ngspice wrote no {Path(path).name}")
    seen: dict[tuple[int, str], float] = {}
    lines = Path(path).read_text().split("\n")
    head = lines[0].split()
    if head[:2] != ["kobias", "points"] or len(head) != 3 or float(head[2]) != len(points):
        raise b.BenchError(f"package sweep: {Path(path).name} does not open with the {len(points)} points")
    for ln in lines[1:]:
        tok = ln.split()
        if not tok:
            continue
        try:
            if len(tok) != 4 or tok[0] != "kobias" or tok[2] not in PORTS:
                raise ValueError(ln)
            seen[(int(float(tok[1])), tok[2])] = float(tok[3])
        except ValueError:
            raise b.BenchError(f"package sweep: garbled line in {Path(path).name}: {ln!r}") from None
    for i, pt in enumerate(points):
        for p in PORTS:
            got = seen.get((i, p))
            want = pt.lead_nh(p) * 1e-9
            if got is None or not math.isfinite(got) or abs(got - want) > 1e-5 * want + 1e-21:
                raise b.BenchError(f"package sweep point {i} ({pt.name}): lead {lead_name(p)} is {got} H in "
                                   f"ngspice, the point's is {want:.4g} H")


# ------------------------------------------------------------------ second measure
def block_admittance(run_dir: Path, netlist: Path, top: str, corner: b.Corner) -> tuple[np.ndarray, np.ndarray]:
    """(f, Y[f, 6, 6]) of the block at its pins (PORTS order; current into the block),
    from six .ac drives of benches/package_y.sp: Y = I V^-1 with V[i, j], I[i, j] pin
    i's voltage and current in drive j (the drives' own impedances then drop out)."""
    run_dir = Path(run_dir)
    drives = []
    for p in PORTS:
        dc = DRIVE_DC[p]
        if dc == "port":  # an AC source behind the port's DC block
            drives += [f"VD_{p.upper()} d_{p} 0 dc 0 ac 0", f"CD_{p.upper()} d_{p} n_{p} {DRIVE_C_F:g}"]
        elif p == GROUND:  # the ground port: an AC source to node 0
            drives.append(f"VD_{p.upper()} n_{p} 0 dc 0 ac 0")
        else:  # the supply (named as the benches name it, on node <port>), an AC source in series
            drives += [f"{p.upper()} {p} 0 {dc:g}", f"VD_{p.upper()} n_{p} {p} dc 0 ac 0"]
        drives.append(f"VA_{p.upper()} n_{p} p_{p} 0")
    names = [f"vd_{p}" for p in PORTS]
    vectors = " ".join([f"v(p_{p})" for p in PORTS] + [f"i(va_{p})" for p in PORTS])
    b.run_deck("package_y.sp", run_dir, netlist, top, corner, drives="\n".join(drives),
               pkg_dut=instance_line("XDUT", top, {p: f"p_{p}" for p in PORTS}),
               drive_names=" ".join(names), zero_all="\n".join(f"  alter {d} acmag = 0" for d in names),
               y_vectors=vectors, drive_c=f"{DRIVE_C_F:g}", drive_l=f"{DRIVE_L_H:g}", npts=NPTS,
               fstart=FSTART_HZ, fstop=FSTOP_HZ)
    n = len(PORTS)
    v = np.empty((NPTS, n, n), complex)
    i = np.empty((NPTS, n, n), complex)
    for j, d in enumerate(names):
        cols = complex_columns(read_columns(run_dir / f"y_{d}.txt", 6 * n, f"package admittance, drive {d}"))
        for k in range(n):
            v[:, k, j], i[:, k, j] = cols[k], cols[n + k]
    cond = np.linalg.cond(v)
    if not np.all(cond < 1e6):
        raise b.BenchError(f"package admittance: the six drives are not independent (cond(V) up to {cond.max():.3g})")
    return grid(), i @ np.linalg.inv(v)


def embed(f: np.ndarray, y: np.ndarray, leads_nh: dict[str, float]) -> np.ndarray:
    """S[f, 2, 2] (50 ohm, rfin port 1, rfout port 2) of the block Y[f, 6, 6] in the
    package: a series j w L from each pin to its board node, the board nodes of the
    supplies and the ground at AC ground, the ideal choke from rfout's board node to AC
    ground, the ideal DC blocks in series with the two ports."""
    w = 2 * np.pi * np.asarray(f, float)
    n = len(PORTS)
    eye = np.eye(n)
    z = np.zeros((len(w), n, n), complex)
    for k, p in enumerate(PORTS):
        z[:, k, k] = 1j * w * leads_nh[p] * 1e-9
    # pin voltages V = U - Z I (U the board nodes'), I = Y V: I = (1 + Y Z)^-1 Y U
    yb = np.linalg.solve(eye + y @ z, y)
    rf = [PORTS.index(p) for p in RF_PORTS]
    y2 = yb[:, rf][:, :, rf].copy()  # every other board node at AC ground
    y2[:, 1, 1] += 1 / (1j * w * L_CHOKE_H)
    zb = np.zeros((len(w), 2, 2), complex)
    zb[:, 0, 0] = zb[:, 1, 1] = 1 / (1j * w * C_BLOCK_F)
    y2 = np.linalg.solve(np.eye(2) + y2 @ zb, y2)
    return np.linalg.solve((np.eye(2) + Z0 * y2).swapaxes(-1, -2), (np.eye(2) - Z0 * y2).swapaxes(-1, -2)
                           ).swapaxes(-1, -2)


def embedded_sweep(f: np.ndarray, y: np.ndarray, points: list[SweepPoint]) -> np.ndarray:
    """S[point, f, 2, 2] of the embedding at every sweep point."""
    return np.stack([embed(f, y, pt.as_dict()) for pt in points])


# ------------------------------------------------------------------ over the sweep
def point_stability(s: np.ndarray) -> list[dict]:
    """Per point of S[point, f, 2, 2]: K's minimum over the grid and its index, and the
    lower of mu and mu' at their minima and its index."""
    out = []
    for sp_ in s:
        k = b.rollett_k(sp_)
        mu = np.minimum(*b.edwards_sinsky_mu(sp_))
        if not (np.all(np.isfinite(k)) and np.all(np.isfinite(mu))):
            raise b.BenchError("package sweep: K or mu is not finite on the grid")
        ik, im = int(np.argmin(k)), int(np.argmin(mu))
        out.append({"kmin": float(k[ik]), "k_index": ik, "mu_min": float(mu[im]), "mu_index": im})
    return out


def worst_over_sweep(values: list[float]) -> int:
    """The index of the worst (lowest) of a figure over the sweep's points: K and mu must
    stay above their limit at every point, so the lowest decides. The first of equals."""
    if not values:
        raise ValueError("no sweep points")
    worst = 0
    for i, v in enumerate(values):
        if not math.isfinite(v):
            raise ValueError(f"sweep point {i}: {v} is not a figure")
        if v < values[worst]:
            worst = i
    return worst


def worst_of_array(x: np.ndarray) -> tuple[int, int]:
    """(point, frequency index) of the lowest value of x[point, f]: the second measure's
    own reading of the worst over the sweep (numpy's argmin, not worst_over_sweep)."""
    p, k = np.unravel_index(int(np.argmin(x)), x.shape)
    return int(p), int(k)
