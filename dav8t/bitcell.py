import argparse
import math
import sys
from pathlib import Path

import numpy as np

from .butterfly import static_noise_margin
from .rawfile import RawFileError, read_raw
from .write_margin import write_margin

Q = "v(xcell.q)"
QB = "v(xcell.qb)"
WBL = "v(wbl)"
WBLB = "v(wblb)"


def _vectors(path, names):
    vectors = read_raw(path)
    missing = [name for name in names if name not in vectors]
    if missing:
        raise RawFileError(f"{path}: vector {', '.join(missing)} is missing")
    return vectors


def _forced(path, vectors, name, vdd):
    # The first vector of a DC raw file is the sweep itself. The node forced
    # through the small resistor must follow it, or the files are mixed up.
    sweep = next(iter(vectors))
    error = np.max(np.abs(vectors[name] - vectors[sweep]))
    if error > 0.01 * vdd:
        raise ValueError(f"{path}: {name} departs from the sweep {sweep} by {error:.4f} V, it is not the forced node")
    return vectors[name]


def _butterfly(directory, stem, vdd):
    forward = directory / f"{stem}_fwd.raw"
    reverse = directory / f"{stem}_rev.raw"
    forward_vectors = _vectors(forward, (Q, QB))
    reverse_vectors = _vectors(reverse, (Q, QB))
    q_forced = _forced(forward, forward_vectors, Q, vdd)
    qb_forced = _forced(reverse, reverse_vectors, QB, vdd)
    try:
        return static_noise_margin(q_forced, forward_vectors[QB], qb_forced, reverse_vectors[Q], vdd)["snm"]
    except ValueError as error:
        raise ValueError(f"{forward.name} and {reverse.name}: {error}") from None


def measure(directory, vdd):
    """Read SNM, hold SNM and write margin in mV from one bitcell run folder."""
    directory = Path(directory)
    figures = {
        "read_snm_mv": 1e3 * _butterfly(directory, "read", vdd),
        "hold_snm_mv": 1e3 * _butterfly(directory, "hold", vdd),
    }

    # WRITE MARGIN
    # Each side of the cell is written in its own sweep, and under mismatch
    # the weaker side sets the yield.
    sides = {}
    for side, name, line, falling, other in (("wbl", "write.raw", WBL, Q, QB), ("wblb", "write_b.raw", WBLB, QB, Q)):
        path = directory / name
        vectors = _vectors(path, (line, Q, QB))
        try:
            sides[side] = 1e3 * write_margin(vectors[line], vectors[falling], vectors[other], vdd)
        except ValueError as error:
            raise ValueError(f"{path.name}: {error}") from None
    figures["write_margin_mv"] = min(sides.values())
    figures |= {f"write_margin_{side}_mv": value for side, value in sides.items()}
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m dav8t.bitcell")
    parser.add_argument("directory", help="run folder holding the bitcell deck's raw files")
    parser.add_argument("--vdd", type=float, required=True, help="supply in volts")
    options = parser.parse_args(arguments)

    if not (math.isfinite(options.vdd) and options.vdd > 0):
        print(f"bitcell: --vdd must be a positive voltage, got {options.vdd}", file=sys.stderr)
        return 1
    try:
        figures = measure(options.directory, options.vdd)
    except ValueError as error:
        print(f"bitcell: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
