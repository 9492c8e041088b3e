"""Hold static noise margin from a butterfly."""

import math
import os
import sys

import numpy as np

from yarrow.wrdata import MeasurementError, load


def read_butterfly(path):
    """Read the wrdata file of the snm bench: sweep, qb(q), sweep, q(qb)."""
    sweep, curves = load(path, 2, least_rows=20)
    if np.any(np.diff(sweep) <= 0):
        raise MeasurementError(f"{path}: the sweep does not rise")
    return sweep, curves[:, 0], curves[:, 1]


def hold_snm(sweep, qb_of_q, q_of_qb):
    """Side of the largest square in the smaller lobe (Seevinck), in volts.

    The first curve is (q, qb) = (sweep, qb_of_q), the second (q, qb) = (q_of_qb, sweep). In axes turned by
    45 degrees each curve is a single-valued v(u); the diagonal of the largest square is the largest gap in v.
    """
    root2 = math.sqrt(2.0)
    u_first, v_first = (sweep - qb_of_q) / root2, (sweep + qb_of_q) / root2
    u_second, v_second = (q_of_qb - sweep) / root2, (q_of_qb + sweep) / root2
    for u in (u_first, -u_second):
        if np.any(np.diff(u) < -1e-9):
            raise MeasurementError("a transfer curve is not falling, so the butterfly has no lobes")
    order = np.argsort(u_second)
    u_second, v_second = u_second[order], v_second[order]
    low, high = max(u_first[0], u_second[0]), min(u_first[-1], u_second[-1])
    if high <= low:
        raise MeasurementError("the two curves do not overlap")
    grid = np.linspace(low, high, 4001)
    gap = np.interp(grid, u_first, v_first) - np.interp(grid, u_second, v_second)
    upper, lower = gap.max(), -gap.min()
    if upper <= 0 or lower <= 0:
        return 0.0
    return min(upper, lower) / root2


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "snm.dat")
    snm = hold_snm(*read_butterfly(path))
    print(f"hold_snm_mv = {snm * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
