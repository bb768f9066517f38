import argparse
from pathlib import Path

import klayout.db as db

import draw_array
import draw_decoder
import draw_precharge
import draw_sense
import draw_write_driver
from floorplan import COLUMN_PITCH, COLUMNS, PRECHARGE_Y, ROWS, SENSE_Y, WRITE_DRIVER_Y
from tech import PIN

TOP = "dav8t_core"
BITS = COLUMNS * ROWS
DECODER_PORTS = ["A0", "A1", "A2", "A3", "REN", "WEN", "REN_FAR", "WEN_FAR", "VDD", "VSS"]

# AREA BUDGETS
# Width and height of one copy, and the copies in the core.
BUDGETS = {
    "dav8t_array": (68.44, 21.88, 1),
    "dav8t_decoder": (30.0, 22.0, 1),
    "dav8t_precharge": (70.0, 3.0, 1),
    "dav8t_sense": (COLUMN_PITCH, 7.0, COLUMNS),
    "dav8t_write_driver": (COLUMN_PITCH, 5.0, COLUMNS),
}
CORE_BUDGET = 3200.0


def mirrored(column, y):
    # Odd columns are mirrored about their centre, as in the array.
    if column % 2:
        return db.DTrans(2, True, (column + 1) * COLUMN_PITCH, y)
    return db.DTrans(column * COLUMN_PITCH, y)


def labels(layout, cell, name):
    """Texts called name on the label layers of cell, as (label layer, text)."""
    found = []
    for layer in PIN.values():
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.text_string == name:
                found.append((layer, shape.dtext))
    return found


def draw(layout):
    top = layout.create_cell(TOP)
    blocks = {cell.name: cell for cell in (draw_array.draw(layout), draw_decoder.draw(layout),
                                           draw_precharge.draw(layout), draw_sense.draw(layout),
                                           draw_write_driver.draw(layout))}

    # PLACEMENT
    placed = {
        "dav8t_array": [db.DTrans()],
        "dav8t_decoder": [db.DTrans()],
        "dav8t_precharge": [db.DTrans(0, PRECHARGE_Y)],
        "dav8t_sense": [db.DTrans(column * COLUMN_PITCH, SENSE_Y) for column in range(COLUMNS)],
        "dav8t_write_driver": [mirrored(column, WRITE_DRIVER_Y) for column in range(COLUMNS)],
    }
    for name, transforms in placed.items():
        for transform in transforms:
            top.insert(db.DCellInstArray(blocks[name].cell_index(), transform))

    # PORT LABELS
    # The decoder's own pins on its left edge, WD of each write driver and Q
    # of each sense cell.
    ports = []
    for name in DECODER_PORTS:
        pins = labels(layout, blocks["dav8t_decoder"], name)
        if not pins:
            raise SystemExit(f"draw_core: the decoder labels no {name}")
        layer, text = min(pins, key=lambda pin: pin[1].x)
        ports.append((name, layer, db.DPoint(text.x, text.y)))
    for block, name in (("dav8t_write_driver", "WD"), ("dav8t_sense", "Q")):
        (layer, text), = labels(layout, blocks[block], name)
        for column, transform in enumerate(placed[block]):
            ports.append((f"{name}{column}", layer, transform * db.DPoint(text.x, text.y)))

    # Sixteen sense cells labelled Q would give sixteen nets one name in the
    # flattened extraction, so the blocks' own labels are dropped in the core.
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index():
            for layer in PIN.values():
                index = layout.find_layer(*layer)
                if index is not None:
                    cell.shapes(index).clear()
    for name, layer, point in ports:
        top.shapes(layout.layer(*layer)).insert(db.DText(name, point.x, point.y))
    return top


def report(layout, top):
    boxes = {}
    for instance in top.each_inst():
        boxes.setdefault(instance.cell.name, []).append(instance.dbbox())
    print(f"{'block':<19} {'box (um)':<38} {'each (um)':<18} {'budget (um)':<15} {'um2':>7} {'budget':>7}")
    for name, (width, height, copies) in BUDGETS.items():
        found = boxes[name]
        box = found[0]
        for other in found[1:]:
            box = box + other
        area = sum(one.width() * one.height() for one in found)
        span = f"({box.left:.2f}, {box.bottom:.2f}) to ({box.right:.2f}, {box.top:.2f})"
        each = f"{found[0].width():.2f} by {found[0].height():.2f}"
        plan = f"{width:.2f} by {height:.2f}"
        print(f"{name:<19} {span:<38} {each:<18} {plan:<15} {area:7.1f} {width * height * copies:7.1f}")
    box = top.dbbox()
    area = box.width() * box.height()
    print(f"{TOP}: ({box.left:.2f}, {box.bottom:.2f}) to ({box.right:.2f}, {box.top:.2f}), "
          f"{box.width():.2f} by {box.height():.2f} um, {area:.1f} um2 against {CORE_BUDGET:.0f} "
          f"({area / CORE_BUDGET - 1:+.1%}), {area / BITS:.2f} um2 a bit against {CORE_BUDGET / BITS:.2f}")


def main():
    parser = argparse.ArgumentParser(description="Places the dav8t blocks into the core.")
    parser.add_argument("gds", nargs="?", type=Path, default=Path("build/layout/dav8t_core.gds"))
    parser.add_argument("--png", type=Path, metavar="DIR", help="also write core_layout.png here")
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    top = draw(layout)
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(args.gds))
    report(layout, top)

    if args.png:
        args.png.mkdir(parents=True, exist_ok=True)
        draw_array.snapshot(args.gds, TOP, args.png / "core_layout.png", 900, 360)


if __name__ == "__main__":
    main()
