"""Read access of a whole-macro run, with the delay of each stage and the read-0 margin of the bitlines."""

import argparse
import sys

import numpy as np

from dav8t import stimulus
from dav8t.rawfile import RawFileError, read_raw


def crossings(time, values, level):
    """Times at which values cross level, linearly interpolated, with +1 for rising and -1 for falling."""
    above = values >= level
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        fraction = (level - values[index]) / (values[index + 1] - values[index])
        found.append((time[index] + fraction * (time[index + 1] - time[index]), 1 if above[index + 1] else -1))
    return found


def settle_time(time, values, level, start, stop, rising):
    """The last crossing of level between start and stop, which must leave the signal on the expected side."""
    inside = [(when, sense) for when, sense in crossings(time, values, level) if start <= when <= stop]
    if not inside or inside[-1][1] != (1 if rising else -1):
        return None
    return inside[-1][0]


def first_crossing(time, values, level, start, rising):
    for when, sense in crossings(time, values, level):
        if when >= start and sense == (1 if rising else -1):
            return when
    return None


def trip_point(vectors):
    """The sense's DC trip point, from its input ramp: where its skewed inverter's output equals its input."""
    ramp, output = vectors.get("v(rbl_ramp)"), vectors.get("v(xtrip.s)")
    if ramp is None or output is None:
        raise ValueError("the raw file needs v(rbl_ramp) and v(xtrip.s) for the trip point")
    found = crossings(vectors["time"], output - ramp, 0.0)
    if len(found) != 1:
        raise ValueError(f"the trip ramp crosses the sense output {len(found)} times, once is expected")
    return float(np.interp(found[0][0], vectors["time"], ramp))


def lowest_read0(vectors, cycles, vdd, bits=stimulus.BITS):
    """(volts, where) of the lowest read bitline of a column reading 0, from each read's edge to its last strobe."""
    if "time" not in vectors:
        raise ValueError("the raw file has no time vector")
    time, lowest = vectors["time"] * 1e9, (np.inf, "")
    for edge, strobes, address, word in stimulus.expected_reads(cycles):
        inside = (time >= edge) & (time <= strobes[-1])
        if not np.any(inside):
            raise ValueError(f"no time point in the read of word {address} at {edge:.2f} ns")
        for bit in range(bits):
            if word >> bit & 1:
                continue
            name = f"v(xdut.xcore.rbl{bit})"
            if name not in vectors:
                raise ValueError(f"the raw file has no {name}")
            volts = float(np.min(vectors[name][inside]))
            if volts < lowest[0]:
                lowest = (volts, f"rbl{bit} in the read of word {address} at {edge:.2f} ns")
    if not np.isfinite(lowest[0]):
        raise ValueError("the sequence reads no 0")
    return lowest


def measure(vectors, cycles, vdd, bits=stimulus.BITS, start=None):
    """Figures in ns and V from a raw file of one run of the access sequence.

    start holds every word as preloaded by the deck; the deck's v(preload)
    must then rise through 0.5 before the first measured read, which it does
    only if every storage node was within 5% of VDD of its preloaded rail.
    """
    needed = ["time", "v(clk)", "v(xdut.ren)"] + [f"v(q{bit})" for bit in range(bits)] + [f"v(xdut.xcore.rbl{bit})" for bit in range(bits)]
    for name in needed + (["v(preload)"] if start is not None else []):
        if name not in vectors:
            raise ValueError(f"the raw file has no {name}")
    time, half = vectors["time"] * 1e9, vdd / 2
    trip = trip_point(vectors)
    edges = stimulus.edges(cycles)
    reads = {edge: (strobes, address, word) for edge, strobes, address, word in stimulus.expected_reads(cycles, start)}
    if start is not None:
        first = min(edges[index] for index, cycle in enumerate(cycles) if cycle.measured)
        checked = first_crossing(time, vectors["v(preload)"], 0.5, 0.0, True)
        if checked is None or checked > first:
            raise ValueError(f"the preloaded words were not all at their rails by the first measured read at {first:.2f} ns")

    worst, low_zero = None, None
    for index, cycle in enumerate(cycles):
        if not (cycle.measured and cycle.en and not cycle.we):
            continue
        strobes, address, word = reads[edges[index]]
        if strobes[-1] > time[-1]:
            raise ValueError(f"the run ends at {time[-1]:.1f} ns, before the read at {edges[index]:.2f} ns is strobed")
        clock = first_crossing(time, vectors["v(clk)"], half, edges[index] - 0.2, True)
        if clock is None:
            raise ValueError(f"no rising clock at {edges[index]:.2f} ns")
        for bit in range(bits):
            one = bool(word >> bit & 1)
            settled = settle_time(time, vectors[f"v(q{bit})"], half, clock, strobes[-1], one)
            if settled is None:
                raise ValueError(f"q{bit} never settles at {int(one)} for the read of word {address} at {edges[index]:.2f} ns")
            if worst is None or settled - clock > worst[0]:
                worst = (settled - clock, index, bit, clock)
            if not one:
                # The wordline closes after the falling edge, and the precharge
                # then restores the line, so the window runs to the last strobe.
                inside = (time >= clock) & (time <= strobes[-1])
                lowest = float(np.min(vectors[f"v(xdut.xcore.rbl{bit})"][inside]))
                low_zero = lowest if low_zero is None else min(low_zero, lowest)
    if worst is None:
        raise ValueError("the sequence has no measured read")

    figures = {"access_ns": worst[0], "sense_trip_v": trip}
    if low_zero is not None:
        figures |= {"rbl_read0_min_v": low_zero, "read0_margin_mv": (low_zero - trip) * 1e3}

    # STAGES OF THE SLOWEST READ
    _, index, bit, clock = worst
    row = cycles[index].address
    if f"v(xdut.xcore.rwl{row})" in vectors:
        ren = first_crossing(time, vectors["v(xdut.ren)"], half, clock, True)
        wordline = first_crossing(time, vectors[f"v(xdut.xcore.rwl{row})"], half, clock, True)
        if ren is not None and wordline is not None:
            figures |= {"clk_to_ren_ns": ren - clock, "ren_to_rwl_ns": wordline - ren}
            if reads[edges[index]][2] >> bit & 1:
                tripped = first_crossing(time, vectors[f"v(xdut.xcore.rbl{bit})"], trip, wordline, False)
                if tripped is not None:
                    figures |= {"rwl_to_trip_ns": tripped - wordline, "trip_to_q_ns": clock + worst[0] - tripped}
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args()
    try:
        figures = measure(read_raw(args.raw), stimulus.sequence("access"), args.vdd, start=stimulus.preloaded("access"))
    except (RawFileError, ValueError) as error:
        sys.exit(f"access: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
