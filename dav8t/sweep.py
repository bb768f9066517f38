"""Tabulates the clock sweep from its run logs, failures and runs without a figure too."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

FOLDER = re.compile(r"^(?P<corner>[a-z]+)_high_(?P<high>\d+(\.\d+)?)_low_(?P<low>\d+(\.\d+)?)$")
FIGURES = re.compile(r"^clock_sweep (?P<corner>[a-z]+)\S*: bits_correct=(?P<correct>\d+), "
                     r"bits_checked=(?P<checked>\d+), q_errors=(?P<errors>\d+)"
                     r"(, stray_wordline_mv=(?P<stray>[-+0-9.eE]+))?\s*$")


class SweepError(Exception):
    pass


@dataclass
class Point:
    corner: str
    high_ns: float
    low_ns: float
    correct: int = None
    checked: int = None
    stray_mv: float = None
    note: str = ""

    @property
    def passed(self):
        return self.checked is not None and self.checked > 0 and self.correct == self.checked


def read_point(log):
    name = FOLDER.match(log.stem)
    if not name:
        raise SweepError(f"{log}: name is not CORNER_high_H_low_L")
    point = Point(name["corner"], float(name["high"]), float(name["low"]))
    lines = log.read_text().splitlines()
    found = [FIGURES.match(line) for line in lines]
    found = [match for match in found if match]
    if len(found) > 1:
        raise SweepError(f"{log}: more than one result line")
    if found:
        if found[0]["corner"] != point.corner:
            raise SweepError(f"{log}: result of corner {found[0]['corner']}, folder of {point.corner}")
        point.correct, point.checked = int(found[0]["correct"]), int(found[0]["checked"])
        if found[0]["stray"] is not None:
            point.stray_mv = float(found[0]["stray"])
        if point.correct + int(found[0]["errors"]) != point.checked:
            raise SweepError(f"{log}: bits right and errors do not add up to the bits checked")
    else:
        reason = [line for line in lines if line.startswith("clock_sweep ")]
        point.note = reason[0] if reason else "no result line"
    return point


def minimum(points, phase):
    # The least phase at which that run and every longer one of the same
    # sweep pass. None when the longest fails.
    other = "low_ns" if phase == "high_ns" else "high_ns"
    nominal = max(getattr(point, other) for point in points)
    sweep = sorted((point for point in points if getattr(point, other) == nominal), key=lambda p: getattr(p, phase))
    best = None
    for point in reversed(sweep):
        if not point.passed:
            break
        best = getattr(point, phase)
    return best


def table(points):
    rows = ["   * - Corner\n     - High (ns)\n     - Low (ns)\n     - Clock (MHz)\n     - Bits right\n"
            "     - Stray wordline (mV)\n     - Result"]
    for point in sorted(points, key=lambda p: (p.corner, -p.high_ns, -p.low_ns)):
        clock = 1000.0 / (point.high_ns + point.low_ns)
        right = f"{point.correct} of {point.checked}" if point.checked is not None else "none"
        result = "pass" if point.passed else ("fail" if point.checked is not None else f"no figure: {point.note}")
        stray = "not measured" if point.stray_mv is None else f"{point.stray_mv:.0f}"
        rows.append(f"   * - {point.corner}\n     - {point.high_ns:g}\n     - {point.low_ns:g}\n     - {clock:.0f}\n"
                    f"     - {right}\n     - {stray}\n     - {result}")
    return ".. list-table::\n   :header-rows: 1\n\n" + "\n".join(rows) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m dav8t.sweep")
    parser.add_argument("folder", type=Path, help="folder of CORNER_high_H_low_L.log files")
    options = parser.parse_args(arguments)
    logs = sorted(options.folder.glob("*_high_*_low_*.log"))
    if not logs:
        print(f"no sweep logs in {options.folder}", file=sys.stderr)
        return 1
    try:
        points = [read_point(log) for log in logs]
    except SweepError as error:
        print(error, file=sys.stderr)
        return 1
    print(table(points))
    for corner in sorted({point.corner for point in points}):
        mine = [point for point in points if point.corner == corner]
        for phase in ("high_ns", "low_ns"):
            least = minimum(mine, phase)
            print(f"{corner} minimum {phase[:-3]} phase: {'not found' if least is None else f'{least:g} ns'}")
        passed = [point for point in mine if point.passed]
        even = [point for point in passed if point.high_ns == point.low_ns]
        if even:
            fastest = min(even, key=lambda p: p.high_ns)
            print(f"{corner} fastest passing 50% clock: {500.0 / fastest.high_ns:.0f} MHz "
                  f"(stray wordline {'not measured' if fastest.stray_mv is None else f'{fastest.stray_mv:.0f} mV'})")
        if passed:
            fastest = min(passed, key=lambda p: p.high_ns + p.low_ns)
            print(f"{corner} fastest passing run: high {fastest.high_ns:g} ns, low {fastest.low_ns:g} ns, "
                  f"{1000.0 / (fastest.high_ns + fastest.low_ns):.0f} MHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
