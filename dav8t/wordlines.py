"""The highest voltage that any wordline reaches in a cycle that does not address it."""

import argparse
import sys

import numpy as np

from dav8t import stimulus
from dav8t.rawfile import RawFileError, read_raw


def stray(vectors, cycles, words=stimulus.WORDS):
    """(volts, where) of the worst wordline that rose outside its own cycle."""
    if "time" not in vectors:
        raise ValueError("the raw file has no time vector")
    time = vectors["time"] * 1e9
    lines = {}
    for kind in ("rwl", "wwl"):
        for row in range(words):
            name = f"v(xdut.xcore.{kind}{row})"
            if name not in vectors:
                raise ValueError(f"the raw file has no {name}")
            lines[(kind, row)] = vectors[name]
    times = stimulus.edges(cycles) + [stimulus.stop_ns(cycles)]
    if times[-1] > time[-1] + 1e-3:
        raise ValueError(f"the run ends at {time[-1]:.1f} ns, before the sequence at {times[-1]:.1f} ns")

    worst = (-np.inf, "")
    for index, cycle in enumerate(cycles):
        own = None
        if cycle.en and not cycle.reset:
            own = ("wwl" if cycle.we else "rwl", cycle.address)
        inside = (time >= times[index]) & (time < times[index + 1])
        if not np.any(inside):
            raise ValueError(f"no time point in cycle {index}")
        for key, values in lines.items():
            if key == own:
                continue
            peak = float(np.max(values[inside]))
            if peak > worst[0]:
                worst = (peak, f"{key[0]}{key[1]} in cycle {index} at {times[index]:.1f} ns")
    return worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help=", ".join(stimulus.SEQUENCES))
    parser.add_argument("raw")
    args = parser.parse_args()
    try:
        volts, where = stray(read_raw(args.raw), stimulus.sequence(args.bench))
    except (RawFileError, ValueError) as error:
        sys.exit(f"wordlines: {error}")
    print(f"highest stray wordline: {where}", file=sys.stderr)
    print(f"stray_wordline_mv = {volts * 1e3:.4g}")


if __name__ == "__main__":
    main()
