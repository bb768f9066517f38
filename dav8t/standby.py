import argparse
import math
import re
import sys

import numpy as np

from .rawfile import read_raw_with_types

RAIL_BAND = 0.05  # of VDD, the guard band around each rail


class GuardError(ValueError):
    pass


def parse_window(text):
    parts = text.split(":")
    if len(parts) != 3 or not re.fullmatch(r"[a-z0-9_]+", parts[0]):
        raise ValueError(f"window {text!r} is not NAME:T0:T1 with a lower-case name")
    try:
        start, end = float(parts[1]), float(parts[2])
    except ValueError:
        raise ValueError(f"window {text!r}: times must be numbers in seconds") from None
    if not (math.isfinite(start) and math.isfinite(end) and start < end):
        raise ValueError(f"window {text!r}: T0 must be before T1")
    return parts[0], start, end


def _mean(time, values, start, end):
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    area = np.sum(np.diff(points) * (samples[1:] + samples[:-1])) / 2
    return area / (end - start)


def measure(vectors, types, vdd, supply, bits, windows):
    """Leakage per bit in nA for each (name, T0, T1) window and the worst of them.

    Raises GuardError when a saved node sits more than RAIL_BAND of VDD from
    both rails at the end of a window, since the cell or Q is then not at a
    logic level and the current is not a standby current.
    """
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"VDD must be a positive voltage, got {vdd}")
    if bits < 1:
        raise ValueError(f"the bit count must be at least 1, got {bits}")
    if not windows:
        raise ValueError("no window given")
    names = [name for name, _, _ in windows]
    if len(set(names)) != len(names):
        raise ValueError(f"window names repeat: {', '.join(names)}")

    supply = supply.lower()
    if "time" not in vectors:
        raise ValueError("the raw file has no time vector, it is not a transient")
    if supply not in vectors:
        raise ValueError(f"supply current {supply} is not in the raw file")
    if types[supply] != "current":
        raise ValueError(f"{supply} is a {types[supply]} vector, a branch current is needed")
    nodes = [name for name in vectors if types[name] == "voltage"]
    if not nodes:
        raise ValueError("the raw file saves no voltage, so nothing can be guarded")

    time = vectors["time"]
    if np.any(np.diff(time) < 0):
        raise ValueError("time runs backwards in the raw file")

    # CURRENT PER WINDOW
    figures = {}
    worst = None
    for name, start, end in windows:
        if start < time[0] or end > time[-1]:
            raise ValueError(
                f"window {name} ({start:g} s to {end:g} s) lies outside the run "
                f"({time[0]:g} s to {time[-1]:g} s)")
        count = np.count_nonzero((time >= start) & (time <= end))
        if count < 2:
            raise ValueError(f"window {name} holds {count} time point(s), at least 2 are needed")

        # A source that delivers current shows a negative branch current.
        drawn = -_mean(time, vectors[supply], start, end)
        if drawn <= 0:
            raise ValueError(
                f"window {name}: the drawn current is {drawn:g} A, so {supply} is not the macro supply "
                f"or its sign is reversed (check the source)")
        figures[f"leakage_{name}_na"] = drawn / bits * 1e9

        # RAIL GUARD
        for node in nodes:
            level = float(np.interp(end, time, vectors[node]))
            distance = min(abs(level), abs(vdd - level))
            if RAIL_BAND * vdd <= level <= (1 - RAIL_BAND) * vdd and (worst is None or distance > worst[0]):
                worst = (distance, node, level, name)

    if worst is not None:
        _, node, level, name = worst
        raise GuardError(
            f"{node} is at {level:.4f} V at the end of window {name}, more than "
            f"{RAIL_BAND:.0%} of VDD = {vdd:g} V from a rail, so no standby figure")

    figures["leakage_per_bit_na"] = max(figures.values())
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m dav8t.standby")
    parser.add_argument("raw", help="ASCII raw file of the standby transient")
    parser.add_argument("--vdd", type=float, required=True, help="supply in volts")
    parser.add_argument("--supply", required=True, help="branch current of the macro supply, e.g. 'i(vdd_macro)'")
    parser.add_argument("--bits", type=int, required=True, help="number of bits sharing the supply")
    parser.add_argument("--window", action="append", required=True, help="NAME:T0:T1 in seconds, repeatable")
    options = parser.parse_args(arguments)

    try:
        windows = [parse_window(text) for text in options.window]
        vectors, types = read_raw_with_types(options.raw)
        figures = measure(vectors, types, options.vdd, options.supply, options.bits, windows)
    except ValueError as error:
        print(f"standby: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
