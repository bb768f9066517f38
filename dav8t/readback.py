"""Counts the read bits that a whole-macro run got right, against the sequence that drove it."""

import argparse
import sys

import numpy as np

from dav8t import stimulus
from dav8t.rawfile import RawFileError, read_raw

TOLERANCE = 0.1  # a bit is right within this share of VDD of its rail
HOLD_LEVEL = 0.9  # Q of a 1 has changed once it leaves this share of VDD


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


def output_hold(vectors, cycles, vdd, bits=stimulus.BITS):
    """Earliest fall of a Q that held 1 through 90% of VDD, after a read's rising edge at the CLK pin, in ns."""
    for name in ["time", "v(clk)"] + [f"v(q{bit})" for bit in range(bits)]:
        if name not in vectors:
            raise ValueError(f"the raw file has no {name}")
    time, clock = vectors["time"] * 1e9, vectors["v(clk)"]
    earliest = None
    for edge, cycle in zip(stimulus.edges(cycles), cycles):
        if cycle.reset or not cycle.en or cycle.we or edge > time[-1]:
            continue
        rising = np.flatnonzero((clock[:-1] < vdd / 2) & (clock[1:] >= vdd / 2) & (time[1:] >= edge - 0.2))
        if rising.size == 0:
            raise ValueError(f"no rising clock at {edge:.2f} ns")
        index = rising[0]
        pin = time[index] + (vdd / 2 - clock[index]) / (clock[index + 1] - clock[index]) * (time[index + 1] - time[index])
        for bit in range(bits):
            q = vectors[f"v(q{bit})"]
            if np.interp(pin, time, q) < HOLD_LEVEL * vdd:
                continue
            after = np.flatnonzero((time[1:] > pin) & (q[:-1] >= HOLD_LEVEL * vdd) & (q[1:] < HOLD_LEVEL * vdd))
            if after.size == 0:
                continue
            step = after[0]
            left = time[step] + (HOLD_LEVEL * vdd - q[step]) / (q[step + 1] - q[step]) * (time[step + 1] - time[step])
            if earliest is None or left - pin < earliest:
                earliest = left - pin
    if earliest is None:
        raise ValueError("no Q held 1 at a read's rising edge")
    return earliest


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help=", ".join(stimulus.SEQUENCES))
    parser.add_argument("raw")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--hold", action="store_true", help="also print the hold of Q after a read's rising edge")
    args = parser.parse_args()
    try:
        cycles = stimulus.sequence(args.bench)
        vectors = read_raw(args.raw)
        right, checked, wrong = check(vectors, stimulus.expected_reads(cycles), args.vdd)
        hold = output_hold(vectors, cycles, args.vdd) if args.hold else None
    except (RawFileError, ValueError) as error:
        sys.exit(f"readback: {error}")
    for line in wrong[:8]:
        print(f"wrong: {line}", file=sys.stderr)
    print(f"bits_correct = {right}")
    print(f"bits_checked = {checked}")
    print(f"q_errors = {checked - right}")
    if hold is not None:
        print(f"q_hold_ns = {hold:.6g}")


if __name__ == "__main__":
    main()
