"""The drawn column: the blocks of plan.BLOCKS stacked from the bottom up, the Metal4 supply lines over them and
the port labels in the top cell. The periphery's VDD pads land on VDDP, the array's on VDD.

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
         + ["PRE_N", "SPRE_N", "WRP", "SNS_N", "STB", "D", "DOUT", "VDD", "VDDP", "VSSA", "VSS"])
SUPPLIES = ("VDD", "VSS", "VSSA")
VIA3 = 0.19
SPLIT = 0.15          # half the gap between the VDDP and VDD lines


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
                # the label's position as a point, because a transformed vector loses the displacement
                disp = shape.dtext.trans.disp
                yield shape.dtext.string, metal, shapes.dtrans() * db.DPoint(disp.x, disp.y)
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
        if name in plan.MIRRORED:
            place = db.DCplxTrans(1, 0, True, 0, y + height)
        else:
            place = db.DCplxTrans(1, 0, False, 0, y)
        top.insert(db.DCellInstArray(cell.cell_index(), place))
        for text, metal, point in block_labels(layout, cell):
            at = place * point
            if text in SUPPLIES and metal == layers.METAL3:
                # one Via3 to the supply line above each pad
                half = VIA3 / 2
                rect(layers.VIA3, db.DBox(at.x - half, at.y - half, at.x + half, at.y + half))
            elif text in PORTS and text not in labelled:
                labelled.add(text)
                label(metal, text, at, db.DBox(at.x - 0.05, at.y - 0.05, at.x + 0.05, at.y + 0.05))
        y += height
        if name == plan.PERIPHERY[-1]:
            periphery_top = y

    # supply lines: VDDP over the periphery, VDD and VSSA over the array, VSS over the whole column
    half = plan.SUPPLY_WIDTH / 2
    lines = [("VDDP", plan.X_VDD, half, 0.0, periphery_top - SPLIT),
             ("VDD", plan.X_VDD, half, periphery_top + SPLIT, y),
             ("VSSA", plan.X_VSSA, plan.VSSA_WIDTH / 2, periphery_top, y),
             ("VSS", plan.X_VSS, half, 0.0, y)]
    for text, x, half, bottom, end in lines:
        rect(layers.METAL4, db.DBox(x - half, bottom, x + half, end))
        if text == "VDDP":
            pin = db.DBox(x - half, bottom, x + half, bottom + 2 * half)
        else:
            pin = db.DBox(x - half, end - 2 * half, x + half, end)
        label(layers.METAL4, text, pin.center(), pin)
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
