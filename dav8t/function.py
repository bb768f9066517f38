"""Every figure of the function run: bits read back, hold of Q, stray wordlines, write timing, wordline close, precharge order and read-0 margin."""

import argparse
import sys

from dav8t import access, close, readback, stimulus, wordlines, writes
from dav8t.rawfile import RawFileError, read_raw


def figures(vectors, cycles, vdd):
    """(figures, notes) of one run of a sequence."""
    reads = stimulus.expected_reads(cycles)
    timed = {edge for edge, cycle in zip(stimulus.edges(cycles), cycles) if cycle.edge_timed}
    right, checked, wrong = readback.check(vectors, reads, vdd)
    edge_right, edge_checked, _ = readback.check(vectors, [read for read in reads if read[0] in timed], vdd)
    if edge_checked == 0:
        raise ValueError("the sequence has no read at a setup or hold limit")
    values = {"bits_correct": right, "bits_checked": checked, "q_errors": checked - right,
              "edge_bits_correct": edge_right, "edge_bits_checked": edge_checked,
              "q_hold_ns": readback.output_hold(vectors, cycles, vdd)}
    notes = [f"wrong: {line}" for line in wrong[:8]]

    stray, where = wordlines.stray(vectors, cycles)
    values["stray_wordline_mv"] = stray * 1e3
    notes.append(f"highest stray wordline: {where}")

    lead, where = writes.data_lead(vectors, cycles, vdd)
    extracted = f"v({stimulus.storage_node(0, 0, extracted=False)})" not in vectors
    passing = writes.passing_cells(vectors, cycles, vdd,
                                   lambda column, row: stimulus.storage_node(column, row, extracted=extracted))
    values |= {"data_lead_ns": lead, "passing_cells": len(passing)}
    notes += [f"smallest data lead: {where}"] + [f"passing: {line}" for line in passing[:8]]

    for kind, (ns, where) in close.wordline_close(vectors, cycles, vdd).items():
        values[f"{kind}_close_ns"] = ns
        notes.append(f"slowest {kind} close: {where}")
    (opening, open_where), (closing, close_where) = close.precharge_order(vectors, cycles, vdd)
    values |= {"precharge_open_lead_ns": opening, "precharge_close_lead_ns": closing}
    notes += [f"smallest open lead: {open_where}", f"smallest close lead: {close_where}"]

    trip = access.trip_point(vectors)
    lowest, where = access.lowest_read0(vectors, cycles, vdd)
    values |= {"sense_trip_v": trip, "rbl_read0_min_v": lowest, "read0_margin_mv": (lowest - trip) * 1e3}
    notes.append(f"lowest read-0 bitline: {where}")
    return values, notes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help=", ".join(stimulus.SEQUENCES))
    parser.add_argument("raw")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args()
    try:
        values, notes = figures(read_raw(args.raw), stimulus.sequence(args.bench), args.vdd)
    except (RawFileError, ValueError) as error:
        sys.exit(f"function: {error}")
    for line in notes:
        print(line, file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
