import numpy as np

ROOT_TWO = np.sqrt(2.0)
TOUCH = 1e-4  # of VDD, a gap this small counts as the curves meeting


class NotBistableError(ValueError):
    pass


def _transfer_curve(forced, response, vdd, label):
    forced = np.asarray(forced, dtype=float)
    response = np.asarray(response, dtype=float)
    if forced.ndim != 1 or forced.shape != response.shape or forced.size < 3:
        raise ValueError(f"{label}: needs two vectors of equal length, at least 3 points")
    if not (np.all(np.isfinite(forced)) and np.all(np.isfinite(response))):
        raise ValueError(f"{label}: holds a value that is not finite")

    steps = np.diff(forced)
    if np.all(steps < 0):
        forced, response = forced[::-1], response[::-1]
    elif not np.all(steps > 0):
        raise ValueError(f"{label}: the forced voltage is not a monotonic sweep")

    if abs(forced[0]) > 0.01 * vdd or abs(forced[-1] - vdd) > 0.01 * vdd:
        raise ValueError(
            f"{label}: the forced voltage runs {forced[0]:.4f} V to {forced[-1]:.4f} V, "
            f"not 0 to {vdd:g} V within 1%")
    if response[0] - response[-1] < 0.5 * vdd:
        raise ValueError(
            f"{label}: the response goes {response[0]:.4f} V to {response[-1]:.4f} V, "
            f"which is not an inverter")

    # A slope of 1 or more folds the curve over in rotated coordinates.
    rising = np.flatnonzero(np.diff(response) >= np.diff(forced))
    if rising.size:
        voltage = forced[rising[0]]
        raise ValueError(f"{label}: the response rises as fast as its input near {voltage:.4f} V, not a VTC")
    return forced, response


def _largest(values):
    return float(max(np.max(values), 0.0))


def static_noise_margin(q_forced, qb_response, qb_forced, q_response, vdd):
    """Seevinck SNM of one cell from its two VTCs (qb against forced q, q against forced qb).

    Returns a dict with the square side in volts of the lobe holding q high,
    of the lobe holding q low, and the smaller of the two as "snm".

    The lobes are found on either side of the metastable crossing. If the
    curves do not cross there, the cell has one state only and
    NotBistableError is raised, because a missing lobe has no square and a 0
    would hide the fault in a mean. The exception is a tangent, where the
    curves meet inside the plot within TOUCH of VDD and part again on the
    same side. That lobe is really 0 and is returned as 0.
    """
    if not vdd > 0:
        raise ValueError(f"VDD must be positive, got {vdd}")
    q1, qb1 = _transfer_curve(q_forced, qb_response, vdd, "qb against forced q")
    qb2, q2 = _transfer_curve(qb_forced, q_response, vdd, "q against forced qb")

    # ROTATE BY 45 DEGREES
    # v runs along the anti-diagonal and rises towards q low. Curve 1 runs
    # backwards in v, so it is flipped for interpolation.
    v1 = ((qb1 - q1) / ROOT_TWO)[::-1]
    u1 = ((qb1 + q1) / ROOT_TWO)[::-1]
    v2 = (qb2 - q2) / ROOT_TWO
    u2 = (qb2 + q2) / ROOT_TWO
    low = max(v1[0], v2[0])
    high = min(v1[-1], v2[-1])
    grid = np.union1d(v1, v2)
    grid = grid[(grid >= low) & (grid <= high)]
    if grid.size < 3:
        raise NotBistableError("the two curves barely overlap, no butterfly to measure")

    # Side of the square whose diagonal lies on each line of constant v.
    # Positive where curve 1 is above and right of curve 2 (q low lobe).
    gap = (np.interp(grid, v1, u1) - np.interp(grid, v2, u2)) / ROOT_TWO

    # SPLIT AT THE METASTABLE POINT
    sign = np.where(gap > TOUCH * vdd, 1, np.where(gap < -TOUCH * vdd, -1, 0))
    marked = np.flatnonzero(sign)
    if marked.size < 2:
        raise NotBistableError("the curves coincide, no lobe to measure")
    changes = np.flatnonzero(sign[marked][1:] != sign[marked][:-1])

    # Stretches of one sign, each starting at its first point outside the band
    bounds = np.concatenate(([0], marked[changes + 1], [grid.size]))

    crossings = [k for k in changes if sign[marked[k]] < 0]
    if len(crossings) > 1:
        raise NotBistableError("the curves cross more than three times")
    if crossings:
        k = crossings[0]
        stretch = int(np.searchsorted(bounds, marked[k + 1]))
        q_high = _largest(-gap[bounds[stretch - 1]:bounds[stretch]])
        q_low = _largest(gap[bounds[stretch]:bounds[stretch + 1]])
        return {"q_high": q_high, "q_low": q_low, "snm": min(q_high, q_low)}

    # TANGENT
    inner = np.flatnonzero(np.diff(marked) > 1)
    touches = [k for k in inner if sign[marked[k]] == sign[marked[k + 1]]]
    if len(touches) == 1:
        k = touches[0]
        if sign[marked[k]] < 0:
            q_high = _largest(-gap[:marked[k] + 1])
            return {"q_high": q_high, "q_low": 0.0, "snm": 0.0}
        q_low = _largest(gap[marked[k + 1]:])
        return {"q_high": 0.0, "q_low": q_low, "snm": 0.0}

    lost = "q high" if np.sum(gap) > 0 else "q low"
    raise NotBistableError(f"the curves do not cross between the lobes, the cell cannot hold {lost}")
