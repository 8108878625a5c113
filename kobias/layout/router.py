"""Track router: horizontal Metal4 tracks, one per net, above a row of stubs.

Each stub is extended straight up (or down, from a row above) on its own layer to its net's track and joined
to it with vias there only (Via3 from Metal3, Via4 from Metal5, TopVia1 + a Metal5
island + Via4 from TopMetal1). Stubs cross the tracks of other nets on another
layer, so no track is touched by a foreign net.
"""
from __future__ import annotations

from dataclasses import dataclass

from .devices import Stub, net_width
from .geom import snap, via_array
from .kit import TRACK_GAP, TV1_TM1_ENC, Canvas, LayoutError

TM1_TRACK_MIN = 1.4  # a TopVia1 (0.42) with the TopMetal1 enclosure 0.42 each side fits


@dataclass
class Track:
    net: str
    x0: float
    x1: float
    y0: float
    y1: float


def plan_tracks(stubs: list[Stub], y_base: float, order: list[str] | None = None,
                widths: dict[str, float] | None = None,
                gaps: dict[str, tuple[float, float]] | None = None) -> dict[str, Track]:
    """Stack one track per net from y_base up; x span covers the net's stubs. gaps: net
    -> (space below, space above) its track where wider than TRACK_GAP."""
    nets = list(order) if order else []
    for s in stubs:
        if s.net not in nets:
            nets.append(s.net)
    tracks: dict[str, Track] = {}
    y = y_base
    gaps = gaps or {}
    for n in nets:
        ns = [s for s in stubs if s.net == n]
        if not ns:
            continue
        w = (widths or {}).get(n, net_width(n))
        if any(s.layer == "TopMetal1" for s in ns):
            w = max(w, TM1_TRACK_MIN)
        w = snap(w)
        if tracks:  # a wider space below this net's, or above the one under it
            y = y - TRACK_GAP + max(TRACK_GAP, gaps.get(n, (0.0, 0.0))[0], gaps.get(list(tracks)[-1], (0.0, 0.0))[1])
        tracks[n] = Track(n, min(s.x0 for s in ns), max(s.x1 for s in ns), snap(y), snap(y + w))
        y = y + w + TRACK_GAP
    return tracks


def bank_top(tracks: dict[str, Track], y_base: float) -> float:
    return max((t.y1 for t in tracks.values()), default=y_base)


def connect_stub(cv: Canvas, s: Stub, t: Track, y_from: float | None = None, down: bool = False) -> None:
    """Strap from the stub's start (or y_from) to the track's far edge, and the vias
    at the track; down: the stub hangs from a row above the tracks."""
    y0 = s.y0 if y_from is None else y_from
    if down:
        if y0 <= t.y0:
            raise LayoutError(f"stub of {s.net} from above starts below its track")
        cv.box(s.layer, s.x0, t.y0, s.x1, y0)
    else:
        if y0 >= t.y1:
            raise LayoutError(f"stub of {s.net} starts above its track")
        cv.box(s.layer, s.x0, y0, s.x1, t.y1)
    if s.layer == "Metal3":
        via_array(cv, "Via3", s.x0, t.y0, s.x1, t.y1)
    elif s.layer == "Metal5":
        via_array(cv, "Via4", s.x0, t.y0, s.x1, t.y1)
    elif s.layer == "TopMetal1":
        cv.box("Metal5", s.x0, t.y0, s.x1, t.y1)  # island under the top plate's stub
        via_array(cv, "TopVia1", s.x0, t.y0, s.x1, t.y1, TV1_TM1_ENC, TV1_TM1_ENC)
        via_array(cv, "Via4", s.x0, t.y0, s.x1, t.y1)
    else:
        raise LayoutError(f"no route from stub layer {s.layer}")


def draw_tracks(cv: Canvas, tracks: dict[str, Track]) -> None:
    for t in tracks.values():
        cv.box("Metal4", t.x0, t.y0, t.x1, t.y1)
