import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import hold_margin_post as post  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hagstone import canary  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
X = np.arange(-0.2, 1.2001, 0.002)


def step(x, threshold):
    return 0.5 - 0.5 * np.tanh((x - threshold) / 0.001)


def level(code):
    return 0.30 + code * 0.40 / 15


def write_sweep(path, vddl, curves):
    """A wrdata table: a sweep and a value column for VDDL and each curve."""
    columns = [np.full(X.size, vddl)] + curves
    rows = [" ".join(f"{x:.6g} {column[k]:.6g}" for column in columns) for k, x in enumerate(X)]
    path.write_text("\n".join(rows) + "\n")


def write_canaries(folder, limits):
    """Canary halves whose high lobe is the supply above each canary's limit."""
    folder.mkdir(parents=True, exist_ok=True)
    for code in range(post.CODES):
        margins = [max(level(code) - limit, -0.1) for limit in limits]
        curves = [step(X, m) for m in margins] + [step(X, 0.5) for _ in limits]
        write_sweep(folder / f"sweep_{code}", level(code), curves)


def write_cells(folder, limits, codes):
    folder.mkdir(parents=True, exist_ok=True)
    for code in codes:
        margins = [level(code) - limit for limit in limits]
        curves = [step(X, m) for m in margins] * 2
        write_sweep(folder / f"sweep_{code}", level(code), curves)


def canary_limits(worst_first):
    limits = [0.400 + 0.001 * i for i in range(post.CANARIES)]
    return limits[::-1] if worst_first else limits


def cell_limits(worst_first):
    limits = [0.200 + 0.0005 * i for i in range(post.CELLS)]
    return limits[::-1] if worst_first else limits


@pytest.mark.parametrize("worst_first", [False, True])
def test_canary_search_known_answer(cases, worst_first):
    folder = cases / f"hold_canary_{int(worst_first)}"
    write_canaries(folder, canary_limits(worst_first))
    figures = post.canary_figures(folder)
    assert figures["flip_code"] == 4
    assert figures["locked_code"] == 6
    assert figures["no_flip"] == 0 and figures["cal_error"] == 0
    assert figures["limit"] == pytest.approx(0.415, abs=0.002)
    assert figures["limit_low"] == pytest.approx(0.400, abs=0.002)


@pytest.mark.parametrize("worst_first", [False, True])
def test_cells_at_three_codes_known_answer(cases, worst_first):
    folder = cases / f"hold_cells_{int(worst_first)}"
    write_cells(folder, cell_limits(worst_first), [0, 1, 5, 6])
    figures = post.cell_figures(folder, [0, 1, 5, 6], 6)
    assert figures["limit"] == pytest.approx(0.2635, abs=0.002)
    assert figures["snm"] == pytest.approx(level(6) - 0.2635, abs=0.003)
    assert figures["snm_code0"] == pytest.approx(level(0) - 0.2635, abs=0.003)
    assert figures["vddl_locked"] == pytest.approx(level(6), abs=1e-6)


def test_lock_code_not_simulated_fails(cases):
    folder = cases / "hold_cells_short"
    write_cells(folder, cell_limits(False), [0, 1])
    with pytest.raises(ValueError):
        post.cell_figures(folder, [0, 1], 6)


def write_search(folder, flip):
    """A transient search table in which every canary holds its 1 until the step of code flip."""
    folder.mkdir(parents=True, exist_ok=True)
    times = np.arange(0.0, canary.step_start(16), 0.5e-6)
    columns = [np.full(times.size, level(0))]
    for _ in range(canary.COLUMNS):
        failed = np.zeros(times.size, dtype=bool) if flip is None else times > canary.step_start(15 - flip)
        columns += [np.where(failed, 0.0, 1.8), np.where(failed, 1.8, 0.0)]
    rows = [" ".join(f"{t:.9g} {column[k]:.6g}" for column in columns) for k, t in enumerate(times)]
    (folder / "search.txt").write_text("\n".join(rows) + "\n")


def run_post(folder):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "hold_margin_post.py"), str(folder)],
                            capture_output=True, text=True)
    return result


def test_whole_folder_prints_the_gap(cases):
    folder = cases / "hold_whole"
    write_search(folder / "search", 4)
    write_canaries(folder / "canary", canary_limits(False))
    write_cells(folder / "cells", cell_limits(True), [0, 1, 5, 6])
    result = run_post(folder)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["canary_gap_mv"]) == pytest.approx(151.5, abs=2)
    assert int(figures["locked_code"]) == 6
    assert int(figures["static_locked_code"]) == 6


def test_lock_is_the_transient_search_not_the_static_one(cases):
    folder = cases / "hold_transient"
    write_search(folder / "search", None)
    write_canaries(folder / "canary", canary_limits(False))
    write_cells(folder / "cells", cell_limits(True), [0, 1])
    result = run_post(folder)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert int(figures["locked_code"]) == 0 and int(figures["no_flip"]) == 1
    assert int(figures["static_locked_code"]) == 6 and int(figures["static_no_flip"]) == 0
    assert float(figures["snm_mv"]) == pytest.approx(1000 * (level(0) - 0.2635), abs=3)


def test_missing_search_fails(cases):
    folder = cases / "hold_no_search"
    write_canaries(folder / "canary", canary_limits(False))
    write_cells(folder / "cells", cell_limits(True), [0, 1, 5, 6])
    result = run_post(folder)
    assert result.returncode != 0
    assert "search" in result.stderr


def test_canary_that_never_fails_locks_at_code_zero(cases):
    folder = cases / "hold_canary_never"
    write_canaries(folder, [0.10] * post.CANARIES)
    figures = post.canary_figures(folder)
    assert figures["flip_code"] == -1 and figures["no_flip"] == 1 and figures["locked_code"] == 0


def test_cell_codes_hold_the_lock_and_the_code_below():
    assert post.cell_codes(6) == [0, 1, 5, 6]
    assert post.cell_codes(1) == [0, 1]
    assert post.cell_codes(0) == [0, 1]


def test_cell_closed_at_the_low_codes_gets_a_limit_between_codes(cases):
    folder = cases / "hold_cells_high"
    limits = [0.200] * (post.CELLS - 1) + [0.400]
    write_cells(folder, limits, [0, 1, 5, 6])
    assert post.cell_figures(folder, [0, 1, 5, 6], 6)["limit"] == pytest.approx(0.400, abs=0.003)


def test_sweep_ends_just_above_vddl():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import hold_margin

    for code in range(16):
        for vref in (1.17, 1.2, 1.23):
            vddl = (0.30 + code * 0.40 / 15) * vref / 1.2
            end = hold_margin.sweep_end(code, vref)
            assert vddl + 0.16 - 1e-9 <= end < vddl + 0.18
            assert end / 0.02 == pytest.approx(round(end / 0.02))
    assert hold_margin.sweep_end(15, 1.23) > hold_margin.sweep_end(15, 1.17)
