import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hagstone.butterfly import CurveError, hold_limit, hold_margin, lobes
from hagstone.table import TableError, read_table

ROOT = Path(__file__).resolve().parent.parent
X = np.arange(-0.2, 1.2001, 0.0005)


def step(x, threshold):
    """Nearly ideal inverter on a 1 V supply."""
    return 0.5 - 0.5 * np.tanh((x - threshold) / 0.001)


# known answers

def test_ideal_inverters_give_half_the_supply():
    high, low = lobes(X, step(X, 0.5), step(X, 0.5))
    assert high == pytest.approx(0.5, abs=0.01)
    assert low == pytest.approx(0.5, abs=0.01)


def test_straight_lines_of_gain_one_half_have_no_lobe():
    line = np.clip(0.75 - 0.5 * X, 0, 1)
    assert hold_margin(X, line, line) == 0


# unequal lobes

def test_weak_q_half_closes_the_high_lobe():
    high, low = lobes(X, step(X, 0.3), step(X, 0.5))
    assert high == pytest.approx(0.3, abs=0.01)
    assert low == pytest.approx(0.5, abs=0.01)
    assert hold_margin(X, step(X, 0.3), step(X, 0.5)) == pytest.approx(0.3, abs=0.01)


def test_weak_qb_half_closes_the_low_lobe():
    high, low = lobes(X, step(X, 0.5), step(X, 0.3))
    assert high == pytest.approx(0.5, abs=0.01)
    assert low == pytest.approx(0.3, abs=0.01)
    assert hold_margin(X, step(X, 0.5), step(X, 0.3)) == pytest.approx(0.3, abs=0.01)


# hold limit

def test_limit_from_a_straight_margin():
    levels = np.array([0.25, 0.3, 0.35, 0.4, 0.45])
    margins = np.clip(0.6 * (levels - 0.32), 0, None)
    assert hold_limit(levels, margins) == pytest.approx(0.32, abs=1e-6)


def test_limit_below_the_lowest_level_is_extended():
    levels = np.array([0.3, 0.35, 0.4])
    assert hold_limit(levels, 0.5 * (levels - 0.1)) == pytest.approx(0.1, abs=1e-6)


def test_limit_of_a_cell_that_never_holds_is_nan():
    assert np.isnan(hold_limit([0.3, 0.4], [0.0, 0.0]))


# bad input

def test_curve_with_nan_fails():
    curve = step(X, 0.5)
    curve[100] = np.nan
    with pytest.raises(CurveError):
        lobes(X, curve, step(X, 0.5))


def test_curves_of_unequal_length_fail():
    with pytest.raises(CurveError):
        lobes(X, step(X, 0.5)[:-1], step(X, 0.5))


def test_falling_sweep_fails():
    with pytest.raises(CurveError):
        lobes(X[::-1], step(X, 0.5), step(X, 0.5))


def test_garbled_sweep_file_fails(cases):
    path = cases / "butterfly_garbled.txt"
    path.write_text("0.0 0.5 0.0 0.4\n0.1 0.5 0.1 abc\n")
    with pytest.raises(TableError):
        read_table(path, ["a", "b"])


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "hold_margin_post.py"), str(folder)],
                          capture_output=True, text=True)


def test_post_script_fails_without_its_files(cases):
    folder = cases / "hold_margin_missing"
    folder.mkdir(exist_ok=True)
    for stale in folder.iterdir():
        stale.unlink()
    result = run_post(folder)
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout


def test_post_script_fails_on_a_garbled_sweep(cases):
    folder = cases / "hold_margin_garbled"
    folder.mkdir(exist_ok=True)
    for stale in folder.iterdir():
        stale.unlink()
    (folder / "sweep_0").write_text("0 0.7 0 0.7\n1e-3 0.7 nonsense\n")
    result = run_post(folder)
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout
