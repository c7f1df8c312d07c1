# ============================================================================
# snm.py    largest-square static noise margin of a butterfly
# ============================================================================

import os
import sys

import numpy as np


class CurveError(Exception):
    pass


def read_curve(path):
    if not os.path.isfile(path):
        raise CurveError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise CurveError(f"{path}: not a table of numbers ({error})")
    if data.shape[0] < 3 or data.shape[1] < 2:
        raise CurveError(f"{path}: expected at least 3 rows of (sweep, output)")
    if not np.all(np.isfinite(data[:, :2])):
        raise CurveError(f"{path}: holds a value that is not finite")
    sweep, output = data[:, 0], data[:, 1]
    if np.any(np.diff(sweep) <= 0):
        raise CurveError(f"{path}: sweep does not rise monotonically")
    return sweep, output


def diagonal_walk(curve_a, curve_b, step=1e-4):
    """Offsets c of the lines y - x = c that meet both curves, and the x at
    which each line meets curve A and curve B."""
    b_sweep, a_out = curve_a
    a_sweep, b_out = curve_b

    diagonal_a = a_out - b_sweep
    diagonal_b = a_sweep - b_out
    order_a = np.argsort(diagonal_a)
    order_b = np.argsort(diagonal_b)

    low = max(diagonal_a.min(), diagonal_b.min())
    high = min(diagonal_a.max(), diagonal_b.max())
    if high <= low:
        raise CurveError("the two curves share no diagonal")
    offsets = np.arange(low, high + step / 2, step)

    x_a = np.interp(offsets, diagonal_a[order_a], b_sweep[order_a])
    x_b = np.interp(offsets, diagonal_b[order_b], b_out[order_b])
    return offsets, x_a, x_b


def lobes(curve_a, curve_b, step=1e-4):
    """Largest squares of both lobes, in the plane x = V(B), y = V(A).

    curve_a is inverter A, A = fA(B); curve_b is inverter B, B = fB(A).
    Each line y - x = c meets either curve once, because both curves fall.
    The square with its lower-left corner on one curve and its upper-right
    corner on the other has the side of the x distance along that line.
    Returns (lobe_a, lobe_b): lobe_a holds A high, lobe_b holds A low.
    A lobe that has closed comes back negative.
    """
    offsets, x_a, x_b = diagonal_walk(curve_a, curve_b, step)
    side = x_a - x_b

    # Split the lobes at the metastable crossing, where the side turns from
    # negative (lobe b) to positive (lobe a). A cell with a closed lobe has
    # no such crossing and is split at A = B instead.
    split = 0.0
    threshold = 1e-3
    negative = np.flatnonzero(side < -threshold)
    positive = np.flatnonzero(side > threshold)
    if negative.size and positive.size:
        after = positive[positive > negative.min()]
        if after.size:
            first = after.min()
            last_negative = negative[negative < first].max()
            split = offsets[(last_negative + first) // 2]

    upper = offsets >= split
    lower = offsets <= split
    if not upper.any() or not lower.any():
        raise CurveError("the curves do not reach both sides of the split")
    return float(np.max(side[upper])), float(np.max(-side[lower]))


def main(directory):
    curve_a = read_curve(os.path.join(directory, "snm_inverter_a.dat"))
    curve_b = read_curve(os.path.join(directory, "snm_inverter_b.dat"))
    lobe_a, lobe_b = lobes(curve_a, curve_b)
    print(f"read_snm_lobe_a_mv = {lobe_a * 1e3:.2f}")
    print(f"read_snm_lobe_b_mv = {lobe_b * 1e3:.2f}")
    print(f"read_snm_mv = {min(lobe_a, lobe_b) * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except CurveError as error:
        print(f"snm.py: {error}", file=sys.stderr)
        sys.exit(1)
