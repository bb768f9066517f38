"""Write timing of a whole-macro run: the lead of the write data over the write wordline, and cells that pass through other data."""

import argparse
import sys

import numpy as np

from dav8t import stimulus
from dav8t.access import crossings
from dav8t.rawfile import RawFileError, read_raw


def _vector(vectors, name):
    if name not in vectors:
        raise ValueError(f"the raw file has no {name}")
    return vectors[name]


def _writes(cycles):
    times = stimulus.edges(cycles) + [stimulus.stop_ns(cycles)]
    for index, cycle in enumerate(cycles):
        if cycle.en and cycle.we and not cycle.reset:
            yield index, cycle, times[index - 1] if index else 0.0, times[index], times[index + 1]


def data_lead(vectors, cycles, vdd, bits=stimulus.BITS):
    """(ns, where) of the smallest lead of a settled write bitline over its write wordline's opening.

    A line that moves for a write is settled at its last crossing of VDD/2
    between the previous edge and the wordline's closing. A line that does not
    move must already hold the new data.
    """
    time, half = _vector(vectors, "time") * 1e9, vdd / 2
    worst = (np.inf, "")
    for index, cycle, previous, edge, _ in _writes(cycles):
        wordline = _vector(vectors, f"v(xdut.xcore.wwl{cycle.address})")
        opened = [when for when, sense in crossings(time, wordline, half) if when >= edge and sense > 0]
        closed = [when for when, sense in crossings(time, wordline, half) if when >= edge and sense < 0]
        if not opened or not closed:
            raise ValueError(f"the write wordline of word {cycle.address} does not open and close after {edge:.2f} ns")
        for bit in range(bits):
            one = bool(cycle.data >> bit & 1)
            for line, high in ((f"wbl{bit}", one), (f"wblb{bit}", not one)):
                values = _vector(vectors, f"v(xdut.xcore.{line})")
                moves = [(when, sense) for when, sense in crossings(time, values, half) if previous <= when <= closed[0]]
                if not moves:
                    if (np.interp(previous, time, values) > half) != high:
                        raise ValueError(f"{line} never reaches the data of the write at {edge:.2f} ns")
                    continue
                if (moves[-1][1] > 0) != high:
                    raise ValueError(f"{line} ends the write at {edge:.2f} ns on the wrong data")
                lead = opened[0] - moves[-1][0]
                if lead < worst[0]:
                    worst = (lead, f"{line} in the write of word {cycle.address} at {edge:.2f} ns")
    if not np.isfinite(worst[0]):
        raise ValueError("no write of the sequence moves a write bitline")
    return worst


def passing_cells(vectors, cycles, vdd, node, bits=stimulus.BITS):
    """Cells of written rows that cross VDD/2 in any cycle other than once when that cycle writes them a new value.

    Each row is watched from its first write on, so a cell that passes
    through the old data, and a cell of another row that a closing wordline
    or moving write bitline disturbs, are both found.
    """
    time, half = _vector(vectors, "time") * 1e9, vdd / 2
    times = stimulus.edges(cycles) + [stimulus.stop_ns(cycles)]
    first = {}
    for index, cycle, *_ in _writes(cycles):
        first.setdefault(cycle.address, index)
    found = []
    for row, start in sorted(first.items()):
        for bit in range(bits):
            values = _vector(vectors, f"v({node(bit, row)})")
            moves = [when for when, _ in crossings(time, values, half)]
            for index in range(start, len(cycles)):
                cycle, edge, following = cycles[index], times[index], times[index + 1]
                expected = 0
                if cycle.en and cycle.we and not cycle.reset and cycle.address == row:
                    expected = int((np.interp(edge, time, values) > half) != bool(cycle.data >> bit & 1))
                count = sum(1 for when in moves if edge <= when < following)
                if count != expected:
                    found.append(f"word {row} bit {bit} in cycle {index} at {edge:.2f} ns crosses {count} times, "
                                 f"{expected} expected")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help=", ".join(stimulus.SEQUENCES))
    parser.add_argument("raw")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args()
    try:
        cycles = stimulus.sequence(args.bench)
        vectors = read_raw(args.raw)
        lead, where = data_lead(vectors, cycles, args.vdd)
        # A run with signoff sim --schematic keeps the array's hierarchy.
        row = next(cycle.address for cycle in cycles if cycle.en and cycle.we)
        extracted = f"v({stimulus.storage_node(0, row, extracted=False)})" not in vectors
        passing = passing_cells(vectors, cycles, args.vdd,
                                lambda column, row: stimulus.storage_node(column, row, extracted=extracted))
    except (RawFileError, ValueError) as error:
        sys.exit(f"writes: {error}")
    print(f"smallest data lead: {where}", file=sys.stderr)
    for line in passing[:8]:
        print(f"passing: {line}", file=sys.stderr)
    print(f"data_lead_ns = {lead:.4g}")
    print(f"passing_cells = {len(passing)}")


if __name__ == "__main__":
    main()
