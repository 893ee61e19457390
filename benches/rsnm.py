"""Read static noise margin from the butterfly that benches/rsnm.sp writes.

The deck sweeps the input of two half cells and writes v(vin), v(outa) and
v(outb). Half A maps Q to QB, so its curve is (vin, outa). Half B maps QB to
Q, so its curve is (outb, vin) on the same Q-QB axes. Each lobe's largest
square has its diagonal along (1, 1), so in axes turned by 45 degrees its side
is the vertical gap between the curves over the square root of two.
"""

import bisect
import math
import os
import sys

DATA_FILE = "butterfly.txt"
COLUMNS = ("v(vin)", "v(outa)", "v(outb)")


class ButterflyError(Exception):
    pass


def read_butterfly(path):
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise ButterflyError(f"cannot read {path}: {error.strerror}")

    if not lines:
        raise ButterflyError(f"{path} is empty")
    names = [name.lower() for name in lines[0]]
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise ButterflyError(f"{path} has no column {', '.join(missing)}")

    rows = lines[1:]
    if len(rows) < 10 or any(len(row) != len(names) for row in rows):
        raise ButterflyError(f"{path} is not a table of at least 10 rows of {len(names)} values")
    try:
        table = [[float(value) for value in row] for row in rows]
    except ValueError:
        raise ButterflyError(f"{path} holds a value that is not a number")
    if not all(math.isfinite(value) for row in table for value in row):
        raise ButterflyError(f"{path} holds a value that is not finite")

    return tuple([row[names.index(name)] for row in table] for name in COLUMNS)


def turned(x, y):
    points = sorted(((a - b) / math.sqrt(2), (a + b) / math.sqrt(2)) for a, b in zip(x, y))
    u = [point[0] for point in points]
    v = [point[1] for point in points]
    if any(later <= earlier for earlier, later in zip(u, u[1:])):
        raise ButterflyError("a transfer curve is not strictly falling")
    return u, v


def interpolate(at, u, v):
    index = min(max(bisect.bisect_right(u, at), 1), len(u) - 1)
    u0, u1, v0, v1 = u[index - 1], u[index], v[index - 1], v[index]
    return v0 + (v1 - v0) * (at - u0) / (u1 - u0)


def square_lobes(xa, ya, xb, yb):
    """Largest squares of the lobe with Q low and of the lobe with Q high.

    Curve A is ya against xa, curve B is xb against yb, both on Q (x) and
    QB (y) axes. A negative side means that the lobe has closed.
    """
    if len(xa) != len(ya) or len(xb) != len(yb) or min(len(xa), len(xb)) < 2:
        raise ButterflyError("a transfer curve has too few points")
    ua, va = turned(xa, ya)
    ub, vb = turned(xb, yb)

    low, high = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    if not low < high:
        raise ButterflyError("the two transfer curves do not overlap")

    # both curves are straight between their own points, so every corner of the gap is a point of one of them
    grid = sorted({at for at in ua + ub if low <= at <= high})
    gap = [interpolate(at, ua, va) - interpolate(at, ub, vb) for at in grid]

    # curve A runs above curve B where Q is low
    q_low = max(gap) / math.sqrt(2)
    q_high = max(-value for value in gap) / math.sqrt(2)
    return q_low, q_high


def main(argv):
    # the hold margin is read from the same butterfly, so the printed name is an option
    args = list(argv[1:])
    figure = "rsnm_mv"
    if args and args[0] == "--figure":
        if len(args) < 2:
            print("rsnm: --figure needs a name", file=sys.stderr)
            return 1
        figure = args[1]
        args = args[2:]
    path = args[0] if args else os.path.join(os.environ.get("SIGNOFF_DIR", "."), DATA_FILE)

    try:
        vin, outa, outb = read_butterfly(path)
        q_low, q_high = square_lobes(vin, outa, outb, vin)
    except ButterflyError as error:
        print(f"rsnm: {error}", file=sys.stderr)
        return 1

    print(f"* lobes {q_low * 1e3:.1f} mV (Q low) and {q_high * 1e3:.1f} mV (Q high)")
    print(f"{figure} = {min(q_low, q_high) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
