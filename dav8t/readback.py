"""Counts the read bits that a whole-macro run got right, against the sequence that drove it."""

import argparse
import sys

import numpy as np

from dav8t import stimulus
from dav8t.rawfile import RawFileError, read_raw

TOLERANCE = 0.1  # a bit is right within this share of VDD of its rail


def check(vectors, reads, vdd, bits=stimulus.BITS):
    """(right, checked, first wrong bits) for every bit of every read, each taken at both strobes."""
    if "time" not in vectors:
        raise ValueError("the raw file has no time vector")
    time = vectors["time"] * 1e9
    right, wrong = 0, []
    for edge, strobes, address, word in reads:
        if strobes[-1] > time[-1] or strobes[0] < time[0]:
            raise ValueError(f"the read at {edge:.2f} ns is strobed outside the run ({time[0]:.1f} to {time[-1]:.1f} ns)")
        for bit in range(bits):
            name = f"v(q{bit})"
            if name not in vectors:
                raise ValueError(f"the raw file has no {name}")
            level = vdd if word >> bit & 1 else 0.0
            seen = np.interp(strobes, time, vectors[name])
            if np.all(np.abs(seen - level) <= TOLERANCE * vdd):
                right += 1
            else:
                wrong.append(f"word {address} bit {bit} at {edge:.1f} ns: {', '.join(f'{volts:.3f}' for volts in seen)} V, expected {level:.2f} V")
    return right, len(reads) * bits, wrong


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help=", ".join(stimulus.SEQUENCES))
    parser.add_argument("raw")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args()
    try:
        reads = stimulus.expected_reads(stimulus.sequence(args.bench))
        right, checked, wrong = check(read_raw(args.raw), reads, args.vdd)
    except (RawFileError, ValueError) as error:
        sys.exit(f"readback: {error}")
    for line in wrong[:8]:
        print(f"wrong: {line}", file=sys.stderr)
    print(f"bits_correct = {right}")
    print(f"bits_checked = {checked}")
    print(f"q_errors = {checked - right}")


if __name__ == "__main__":
    main()
