"""Wordline close after its enable falls, and the order of the precharge gate and the read wordline on both edges."""

import numpy as np

from dav8t import stimulus
from dav8t.access import first_crossing

GATE_LEVEL = 0.9      # the precharge gate is off above this share of VDD
WORDLINE_LEVEL = 0.1  # a wordline is closed below this share of VDD


def _vector(vectors, name):
    if name not in vectors:
        raise ValueError(f"the raw file has no {name}")
    return vectors[name]


def _accesses(cycles):
    times = stimulus.edges(cycles) + [stimulus.stop_ns(cycles)]
    for index, cycle in enumerate(cycles):
        if cycle.en and not cycle.reset:
            yield index, cycle, times[index], times[index + 1]


def wordline_close(vectors, cycles, vdd):
    """{'rwl' or 'wwl': (ns, where)}, the slowest fall of an addressed wordline after its enable, both at VDD/2."""
    time, half = _vector(vectors, "time") * 1e9, vdd / 2
    worst = {}
    for index, cycle, edge, following in _accesses(cycles):
        kind, enable = ("wwl", "wen") if cycle.we else ("rwl", "ren")
        enable_values = _vector(vectors, f"v(xdut.{enable})")
        wordline = _vector(vectors, f"v(xdut.xcore.{kind}{cycle.address})")
        opened = first_crossing(time, wordline, half, edge, True)
        if opened is None or opened > following:
            raise ValueError(f"{kind}{cycle.address} does not open in cycle {index} at {edge:.2f} ns")
        fallen = first_crossing(time, enable_values, half, opened, False)
        closed = first_crossing(time, wordline, half, opened, False)
        if fallen is None or closed is None or closed > following:
            raise ValueError(f"{kind}{cycle.address} does not close in cycle {index} at {edge:.2f} ns")
        close = closed - fallen
        if kind not in worst or close > worst[kind][0]:
            worst[kind] = (close, f"{kind}{cycle.address} in cycle {index} at {edge:.2f} ns")
    return worst


def precharge_order(vectors, cycles, vdd):
    """((open lead, where), (close lead, where)) in ns, the smallest over every read.

    Opening: the read wordline reaches 10% of VDD after the precharge gate
    has passed 90% of VDD on its way up. Closing: the gate falls through 90%
    of VDD after the read wordline has fallen through 10% of VDD. A negative
    lead is a read port and a precharge device on at once.
    """
    time = _vector(vectors, "time") * 1e9
    gate = _vector(vectors, "v(xdut.xcore.xpre.pre)")
    opening, closing = (np.inf, ""), (np.inf, "")
    for index, cycle, edge, following in _accesses(cycles):
        if cycle.we:
            continue
        wordline = _vector(vectors, f"v(xdut.xcore.rwl{cycle.address})")
        where = f"read of word {cycle.address} in cycle {index} at {edge:.2f} ns"
        gate_off = first_crossing(time, gate, GATE_LEVEL * vdd, edge, True)
        line_open = first_crossing(time, wordline, WORDLINE_LEVEL * vdd, edge, True)
        if gate_off is None or line_open is None or line_open > following:
            raise ValueError(f"the precharge gate or the wordline does not rise in the {where}")
        line_closed = first_crossing(time, wordline, WORDLINE_LEVEL * vdd, line_open, False)
        gate_on = first_crossing(time, gate, GATE_LEVEL * vdd, gate_off, False)
        if line_closed is None or gate_on is None or max(line_closed, gate_on) > following:
            raise ValueError(f"the precharge gate or the wordline does not fall in the {where}")
        if line_open - gate_off < opening[0]:
            opening = (line_open - gate_off, where)
        if gate_on - line_closed < closing[0]:
            closing = (gate_on - line_closed, where)
    if not np.isfinite(opening[0]):
        raise ValueError("the sequence has no read")
    return opening, closing
