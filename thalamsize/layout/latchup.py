"""The farthest part of an n+ Activ box from the substrate ties (LU.b), in nm."""
from __future__ import annotations

import heapq
import math

LU_B = 20000      # n+ Activ outside the n-wells: each part of it within this of a ptap (LU.b)
TOL = 1.0         # the farthest distance is found to within this


def beyond(lo: float, hi: float, limit: float) -> str:
    """How far a part past `limit` lies, for a finding: lo..hi from farthest()."""
    if lo > limit:
        return f"lies {lo / 1000:.3f} um"
    return f"may lie up to {hi / 1000:.4f} um (not shown within {TOL:g} nm)"


def _to_box(px: float, py: float, t) -> float:
    dx = max(t[0] - px, 0, px - t[2])
    dy = max(t[1] - py, 0, py - t[3])
    return math.hypot(dx, dy)


def farthest(area, ties, tol: float = TOL) -> tuple[float, float, tuple[float, float]]:
    """(lo, hi, point): the largest distance from a point of the box `area` (x0, y0, x1, y1) to the
    nearest box of `ties` lies in lo..hi, hi - lo <= tol, and lo is reached at point."""
    x0, y0, x1, y1 = area
    if x1 < x0 or y1 < y0:
        raise ValueError(f"box {area} has its corners swapped")
    ties = list(ties)
    if not ties:
        raise ValueError("no substrate tie to measure from")

    def f(x, y):
        return min(_to_box(x, y, t) for t in ties)

    best, at = max((f(x, y), (x, y)) for x in (x0, x1) for y in (y0, y1))
    # the distance changes no faster than the point moves: a box's centre value plus its half-diagonal bounds it
    heap = []

    def push(b):
        cx, cy = (b[0] + b[2]) / 2, (b[1] + b[3]) / 2
        v = f(cx, cy)
        heapq.heappush(heap, (-(v + math.hypot(b[2] - b[0], b[3] - b[1]) / 2), v, (cx, cy), b))

    push(area)
    while heap:
        neg_ub, v, c, b = heapq.heappop(heap)
        if v > best:
            best, at = v, c
        if -neg_ub <= best + tol:
            return best, max(best, -neg_ub), at
        if b[2] - b[0] >= b[3] - b[1]:
            m = (b[0] + b[2]) / 2
            push((b[0], b[1], m, b[3]))
            push((m, b[1], b[2], b[3]))
        else:
            m = (b[1] + b[3]) / 2
            push((b[0], b[1], b[2], m))
            push((b[0], m, b[2], b[3]))
    return best, best, at
