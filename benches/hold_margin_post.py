"""Canary limits and butterfly arithmetic of the hold_margin bench.

The lock is the transient search's, the one the controller reaches. The
canaries' static limits give the static lock, printed beside it.
"""
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hagstone import canary as search_deck  # noqa: E402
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


def sweeps(folder, codes, names):
    """VDDL and the named curves of each code's sweep."""
    levels, tables = [], []
    for code in codes:
        table = read_table(Path(folder) / f"sweep_{code}", ["vddl"] + names)
        levels.append(float(np.median(table["vddl"])))
        tables.append(table)
    levels = np.array(levels)
    if np.any(np.diff(levels) <= 0):
        raise TableError("VDDL does not rise with the code")
    return levels, tables


def cell_codes(locked):
    """Codes at which the ordinary cells are swept: the two lowest, the lock and the code below it.

    The code below the lock gives each cell's margin slope there, so a cell that closes above
    code 1 still gets a limit between codes rather than at the lock.
    """
    return sorted({0, 1, max(locked - 1, 0), locked})


def canary_figures(folder):
    names = [f"{side}{i}" for side in ("ka", "kb") for i in range(CANARIES)]
    levels, tables = sweeps(folder, range(CODES), names)
    margins = np.zeros((CANARIES, CODES))
    for code, table in enumerate(tables):
        for i in range(CANARIES):
            margins[i, code] = lobes(table["time"], table[f"ka{i}"], table[f"kb{i}"])[0]
    flip = first_failure(margins)
    locked, no_flip, cal_error = lock_for(flip)
    limits = [hold_limit(levels, margins[i]) for i in range(CANARIES)]
    if any(math.isnan(value) for value in limits):
        raise TableError("a canary holds at no code")
    return {"levels": levels, "flip_code": flip, "locked_code": locked, "no_flip": no_flip,
            "cal_error": cal_error, "limit": max(limits), "limit_low": min(limits)}


def cell_figures(folder, codes, locked):
    """Worst margin at the locked code and the worst cell limit, from a few codes."""
    codes = sorted(codes)
    if locked not in codes:
        raise ValueError(f"locked code {locked} was not simulated")
    names = [f"{side}{i}" for side in ("a", "b") for i in range(CELLS)]
    levels, tables = sweeps(folder, codes, names)
    margins = np.zeros((CELLS, len(codes)))
    for k, table in enumerate(tables):
        for i in range(CELLS):
            margins[i, k] = hold_margin(table["time"], table[f"a{i}"], table[f"b{i}"])
    limits = [hold_limit(levels, margins[i]) for i in range(CELLS)]
    if any(math.isnan(value) for value in limits):
        raise TableError("a cell holds at no code")
    return {"snm": margins[:, codes.index(locked)].min(), "vddl_locked": levels[codes.index(locked)],
            "snm_code0": margins[:, codes.index(0)].min(), "limit": max(limits)}


def report(search, canary, cells):
    print(f"snm_mv = {1000 * cells['snm']:.1f}")
    print(f"snm_code0_mv = {1000 * cells['snm_code0']:.1f}")
    print(f"locked_code = {search['locked_code']}")
    print(f"flip_code = {search['flip_code']}")
    print(f"no_flip = {search['no_flip']}")
    print(f"cal_error = {search['cal_error']}")
    print(f"static_locked_code = {canary['locked_code']}")
    print(f"static_flip_code = {canary['flip_code']}")
    print(f"static_no_flip = {canary['no_flip']}")
    print(f"vddl_locked_mv = {1000 * cells['vddl_locked']:.1f}")
    print(f"canary_limit_mv = {1000 * canary['limit']:.1f}")
    print(f"canary_limit_low_mv = {1000 * canary['limit_low']:.1f}")
    print(f"ordinary_limit_mv = {1000 * cells['limit']:.1f}")
    print(f"canary_gap_mv = {1000 * (canary['limit'] - cells['limit']):.1f}")


def main(folder):
    """Figures from a finished run folder holding search/, canary/ and cells/."""
    folder = Path(folder)
    search = search_deck.figures(folder / "search")
    canary = canary_figures(folder / "canary")
    codes = cell_codes(search["locked_code"])
    report(search, canary, cell_figures(folder / "cells", codes, search["locked_code"]))


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except (TableError, ValueError, KeyError, OSError, RuntimeError) as error:
        sys.exit(f"hold_margin_post: {error}")
