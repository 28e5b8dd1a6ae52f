"""Static noise margin of the bit cell from the butterfly curves that benches/snm.sp writes."""

import math
import os
import sys
from pathlib import Path

import numpy as np

CONDITIONS = {"hold": "hold_snm_mv", "read": "read_snm_mv", "hs": "hs_snm_mv"}

# A gap between the curves smaller than this takes no side, so noise near a touch is no crossing
TOLERANCE = 2e-3


class CurveError(ValueError):
    pass


def read_curve(path):
    """The forced and read columns of one wrdata file, checked for a whole sweep from 0 to the supply."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: no such curve file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise CurveError(f"{path}: empty curve file")
    names = [name.lower() for name in lines[0]]
    if "forced" not in names or "read" not in names:
        raise CurveError(f"{path}: the header names no 'forced' and 'read' columns: {' '.join(lines[0])}")

    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise CurveError(f"{path}:{number}: {len(words)} columns where the header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise CurveError(f"{path}:{number}: not a number in '{' '.join(words)}'") from None
    if len(rows) < 10:
        raise CurveError(f"{path}: only {len(rows)} points")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise CurveError(f"{path}: a point is not finite")
    forced, read = table[:, names.index("forced")], table[:, names.index("read")]

    # A sweep that stops early or runs backwards is a cut or mixed file
    if np.any(np.diff(forced) < -1e-9):
        raise CurveError(f"{path}: the forced node does not rise monotonically")
    supply = max(forced.max(), read.max())
    if forced[0] > 0.05 * supply or forced[-1] < 0.95 * supply:
        raise CurveError(f"{path}: the sweep runs from {forced[0]:.3g} to {forced[-1]:.3g} V only, short of 0 to {supply:.3g} V")
    return forced, read


def _rotated(x, y):
    u = (x - y) / math.sqrt(2)
    v = (x + y) / math.sqrt(2)
    order = np.argsort(u, kind="stable")
    return u[order], v[order]


def butterfly_snm(curve_q, curve_qb):
    """Side of the largest square in the smaller lobe, in volts, or 0 unless the curves cross three times or more.

    curve_q is (q forced, qb read) and curve_qb is (qb forced, q read). Both go into the q-qb plane, each is
    extended flat beyond the ends of its sweep so that a stable point at a rail still counts as a crossing,
    and the plane is turned by 45 degrees. There the diagonal of the largest square is the largest vertical
    gap between the curves, so each lobe's square is its largest gap over root 2.
    """
    q_forced, qb_read = (np.asarray(part, dtype=float) for part in curve_q)
    qb_forced, q_read = (np.asarray(part, dtype=float) for part in curve_qb)
    supply = max(q_forced.max(), qb_forced.max(), qb_read.max(), q_read.max())
    reach = 0.25 * supply

    xa = np.concatenate([[q_forced[0] - reach], q_forced, [q_forced[-1] + reach]])
    ya = np.concatenate([[qb_read[0]], qb_read, [qb_read[-1]]])
    xb = np.concatenate([[q_read[0]], q_read, [q_read[-1]]])
    yb = np.concatenate([[qb_forced[0] - reach], qb_forced, [qb_forced[-1] + reach]])
    ua, va = _rotated(xa, ya)
    ub, vb = _rotated(xb, yb)

    low, high = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    if low >= high:
        return 0.0
    grid = np.unique(np.concatenate([ua, ub, np.linspace(low, high, 2001)]))
    grid = grid[(grid >= low) & (grid <= high)]
    gap = np.interp(grid, ua, va) - np.interp(grid, ub, vb)

    # runs of one sign, each with its largest gap
    runs = []
    for value in gap:
        if abs(value) < TOLERANCE:
            continue
        sign = value > 0
        if runs and runs[-1][0] == sign:
            runs[-1][1] = max(runs[-1][1], abs(value))
        else:
            runs.append([sign, abs(value)])
    if len(runs) < 4:
        return 0.0

    # Each stable state is guarded by the lobe next to it. Where both inverters have a gain near 1 about
    # the trip point, the curves can touch more than once in the middle and leave tiny inner lobes there.
    return min(runs[1][1], runs[-2][1]) / math.sqrt(2)


def condition_snm(folder, condition):
    curve_q = read_curve(Path(folder) / f"snm_{condition}_q.txt")
    curve_qb = read_curve(Path(folder) / f"snm_{condition}_qb.txt")
    return butterfly_snm(curve_q, curve_qb)


def main(folder=None):
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    try:
        margins = {name: condition_snm(folder, condition) for condition, name in CONDITIONS.items()}
    except CurveError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    for name, margin in margins.items():
        print(f"{name} = {1000 * margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
