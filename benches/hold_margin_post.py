"""Canary search and butterfly arithmetic of the hold_margin bench."""
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hagstone.butterfly import hold_limit, hold_margin, lobes  # noqa: E402
from hagstone.table import TableError, read_table  # noqa: E402

CANARIES = 16
CELLS = 128
CODES = 16


def first_failure(canary_margins):
    """Highest code, stepping down from 15, at which a canary has lost its 1 state, or -1."""
    for code in range(CODES - 1, -1, -1):
        if np.any(canary_margins[:, code] <= 0.0):
            return code
    return -1


def lock_for(flip):
    if flip < 0:
        return 0, 1, 0
    if flip >= 14:
        return 15, 0, 1
    return flip + 2, 0, 0


def main(folder):
    folder = Path(folder)
    curves = ["vddl"] + [f"{side}{i}" for i in range(CANARIES) for side in ("ka", "kb")]
    curves += [f"{side}{i}" for i in range(CELLS) for side in ("a", "b")]
    levels = np.zeros(CODES)
    canary_margins = np.zeros((CANARIES, CODES))
    cell_margins = np.zeros((CELLS, CODES))
    for code in range(CODES):
        sweep = read_table(folder / f"sweep_{code}", curves)
        x = sweep["time"]
        levels[code] = np.median(sweep["vddl"])
        for i in range(CANARIES):
            canary_margins[i, code] = lobes(x, sweep[f"ka{i}"], sweep[f"kb{i}"])[0]
        for i in range(CELLS):
            cell_margins[i, code] = hold_margin(x, sweep[f"a{i}"], sweep[f"b{i}"])
    if np.any(np.diff(levels) <= 0):
        raise TableError("VDDL does not rise with the code")

    flip = first_failure(canary_margins)
    locked, no_flip, cal_error = lock_for(flip)

    canary_limits = [hold_limit(levels, canary_margins[i]) for i in range(CANARIES)]
    cell_limits = [hold_limit(levels, cell_margins[i]) for i in range(CELLS)]
    if any(math.isnan(value) for value in cell_limits + canary_limits):
        raise TableError("a cell holds at no code")
    canary_limit = max(canary_limits)
    ordinary_limit = max(cell_limits)

    print(f"snm_mv = {1000 * cell_margins[:, locked].min():.1f}")
    print(f"locked_code = {locked}")
    print(f"flip_code = {flip}")
    print(f"no_flip = {no_flip}")
    print(f"cal_error = {cal_error}")
    print(f"vddl_locked_mv = {1000 * levels[locked]:.1f}")
    print(f"canary_limit_mv = {1000 * canary_limit:.1f}")
    print(f"canary_limit_low_mv = {1000 * min(canary_limits):.1f}")
    print(f"ordinary_limit_mv = {1000 * ordinary_limit:.1f}")
    print(f"canary_gap_mv = {1000 * (canary_limit - ordinary_limit):.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except (TableError, ValueError, KeyError) as error:
        sys.exit(f"hold_margin_post: {error}")
