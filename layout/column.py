"""The drawn column: the blocks of plan.BLOCKS stacked from the bottom up, the Metal4 supply lines over them and
the port labels in the top cell.

    python layout/column.py OUT.gds
"""
import importlib
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402

import layers  # noqa: E402
import plan  # noqa: E402

NAME = "column"
MODULES = {"array": "cell_array"}
PORTS = ([f"WL{row}" for row in range(plan.ROWS)]
         + ["PRE_N", "SPRE_N", "WRP", "SNS_N", "STB", "D", "DOUT", "VDD", "VSS"])
VIA3 = 0.19


def block_labels(layout, cell):
    """Labels on the metal text layers anywhere in a block: (text, metal, point in the block's frame)."""
    for metal, text_layer in layers.TEXT.items():
        index = layout.find_layer(*text_layer)
        if index is None:
            continue
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                point = shapes.dtrans() * shape.dtext.trans.disp
                yield shape.dtext.string, metal, db.DPoint(point.x, point.y)
            shapes.next()


def draw(layout):
    top = layout.create_cell(NAME)

    def rect(spec, box):
        top.shapes(layout.layer(*spec)).insert(box)

    def label(spec, text, point, box):
        top.shapes(layout.layer(*layers.TEXT[spec])).insert(db.DText(text, db.DTrans(db.DVector(point.x, point.y))))
        rect(layers.PIN[spec], box)

    y = 0.0
    labelled = set()
    for name in plan.BLOCKS:
        module = importlib.import_module(MODULES.get(name, name))
        cell, height = module.draw(layout)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(0, y))))
        for text, metal, point in block_labels(layout, cell):
            at = db.DPoint(point.x, point.y + y)
            if text in ("VDD", "VSS") and metal == layers.METAL3:
                # one Via3 to the supply line above each pad
                half = VIA3 / 2
                rect(layers.VIA3, db.DBox(at.x - half, at.y - half, at.x + half, at.y + half))
            elif text in PORTS and text not in labelled:
                labelled.add(text)
                label(metal, text, at, db.DBox(at.x - 0.05, at.y - 0.05, at.x + 0.05, at.y + 0.05))
        y += height

    # supply lines over the whole column, labelled at the top
    half = plan.SUPPLY_WIDTH / 2
    for text, x in (("VDD", plan.X_VDD), ("VSS", plan.X_VSS)):
        box = db.DBox(x - half, 0.0, x + half, y)
        rect(layers.METAL4, box)
        label(layers.METAL4, text, db.DPoint(x, y - half), db.DBox(x - half, y - 2 * half, x + half, y))
    return top, y


def main(arguments):
    if len(arguments) != 1:
        print("usage: column.py OUT.gds", file=sys.stderr)
        return 2
    layout = db.Layout()
    layout.dbu = 0.001
    top, height = draw(layout)
    missing = sorted(set(PORTS) - {text for text, _, _ in block_labels(layout, top)})
    if missing:
        print(f"column: no label for {', '.join(missing)}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(arguments[0])), exist_ok=True)
    layout.write(arguments[0])
    print(f"column: {plan.PITCH} x {height:.3f} um, {plan.PITCH * height:.1f} um2, written to {arguments[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
