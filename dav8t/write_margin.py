import numpy as np


def write_margin(wbl, q, qb, vdd):
    """WBL voltage in volts at which q first falls below qb, in a sweep from VDD down.

    The other side is measured with WBLB, qb and q in place of WBL, q and qb.
    The sweep may run below ground, so the result can be negative.
    """
    if not vdd > 0:
        raise ValueError(f"VDD must be positive, got {vdd}")
    wbl, q, qb = (np.asarray(vector, dtype=float) for vector in (wbl, q, qb))
    if wbl.ndim != 1 or wbl.size < 2 or not wbl.shape == q.shape == qb.shape:
        raise ValueError("write sweep: wbl, q and qb must be vectors of one length, at least 2 points")
    if not all(np.all(np.isfinite(vector)) for vector in (wbl, q, qb)):
        raise ValueError("write sweep: holds a value that is not finite")
    if not np.all(np.diff(wbl) < 0):
        raise ValueError("write sweep: WBL does not fall at every step")
    if abs(wbl[0] - vdd) > 0.01 * vdd:
        raise ValueError(f"write sweep: WBL starts at {wbl[0]:.4f} V, not at VDD = {vdd:g} V")

    difference = q - qb
    if difference[0] <= 0.5 * vdd:
        raise ValueError(
            f"write sweep: the cell does not start at q high "
            f"(q = {q[0]:.4f} V, qb = {qb[0]:.4f} V at WBL = {wbl[0]:.4f} V)")

    flipped = np.flatnonzero(difference <= 0)
    if not flipped.size:
        raise ValueError(f"write sweep: q stays above qb down to WBL = {wbl[-1]:.4f} V, the cell never flips")

    # LINEAR CROSSING
    after = flipped[0]
    before = after - 1
    fraction = difference[before] / (difference[before] - difference[after])
    return float(wbl[before] + fraction * (wbl[after] - wbl[before]))
