import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

from tech import ACTIV, NWELL, PSD, TIE_REACH, WIDE_SPACING

CIRCLE_SIDES = 128  # inscribed, so up to 6 nm of the reach is lost between vertices


class RuleError(Exception):
    pass


def load(path, top_name):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    top = layout.cell(top_name)
    if top is None:
        raise RuleError(f"no cell {top_name} in {path}")
    return layout, top


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def to_dbu(layout, value):
    steps = value / layout.dbu
    if abs(steps - round(steps)) > 1e-6:
        raise RuleError(f"{value} um is not on the database grid of {layout.dbu} um")
    return round(steps)


def latchup(layout, top):
    activ = shapes(layout, top, ACTIV)
    psd = shapes(layout, top, PSD)
    nwell = shapes(layout, top, NWELL)

    # An array with no NMOS means the wrong cell or layer map, so it fails.
    nplus = activ - psd - nwell
    if nplus.is_empty():
        raise RuleError(f"no N+ Activ outside NWell under {top.name}, so LU.b has nothing to judge")
    ties = (activ & psd) - nwell

    # Grow the ties by a circle rather than sizing them, since sizing reaches 28 um on the diagonal.
    radius = to_dbu(layout, TIE_REACH)
    circle = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
        for k in range(CIRCLE_SIDES)
    ])
    return nplus - ties.minkowski_sum(circle)


def wide_spacing(layout, top, layer, width, run, space):
    metal = shapes(layout, top, layer)

    # An opening by half the width removes every part that is not strictly wider.
    if to_dbu(layout, width) % 2:
        raise RuleError(f"half of {width} um is not on the database grid of {layout.dbu} um")
    half = to_dbu(layout, width) // 2
    wide = metal.sized(-half).sized(half)

    # Shielding stays off because each wide edge lies on a metal edge, which would
    # shield it and hide two wide lines that face each other.
    pairs = metal.separation_check(wide, to_dbu(layout, space), min_projection=to_dbu(layout, run) + 1,
                                   shielded=False)
    return pairs.polygons().merged()


def check(layout, top):
    found = [("LU.b", "Activ", latchup(layout, top))]
    for name, layer_name, layer, width, run, space in WIDE_SPACING:
        found.append((name, layer_name, wide_spacing(layout, top, layer, width, run, space)))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of a drawn layout")
    parser.add_argument("gds")
    parser.add_argument("--top", required=True, help="top cell")
    args = parser.parse_args(argv)

    try:
        layout, top = load(args.gds, args.top)
        found = check(layout, top)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    # VIOLATIONS
    for name, layer_name, markers in found:
        for box in sorted(marker.bbox() for marker in markers.each()):
            place = box.to_dtype(layout.dbu)
            print(f"{name} {layer_name} ({place.left:.3f}, {place.bottom:.3f}) "
                  f"to ({place.right:.3f}, {place.top:.3f}) um")

    # COUNTS
    total = 0
    for name, _, markers in found:
        print(f"{name} violations: {markers.count()}")
        total += markers.count()
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
