import importlib.util
from pathlib import Path

import pytest

from hagstone.ngspice import SimulationError

BENCH = Path(__file__).resolve().parent.parent / "benches" / "calibration.py"
spec = importlib.util.spec_from_file_location("calibration_bench", BENCH)
calibration_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(calibration_bench)

LOG = """lock_cycles         =  1.900000e+02
locked              =  1.000000e+00
cal_error           =  0.000000e+00
locked_code         =  1.000000e+01
flip_code           =  8.000000e+00
vddl_locked         =  5.670000e-01
"""


def test_reads_known_figures():
    figures = calibration_bench.read_figures(LOG)
    assert figures["lock_cycles"] == 190
    assert figures["locked_code"] == 10
    assert figures["flip_code"] == 8


def test_locked_is_not_read_from_locked_code():
    figures = calibration_bench.read_figures(LOG.replace("locked              =  1.000000e+00\n", "locked = 0\n"))
    assert figures["locked"] == 0
    assert figures["locked_code"] == 10


def test_missing_figure_fails():
    with pytest.raises(SimulationError):
        calibration_bench.read_figures(LOG.replace("cal_error", "cal_err"))


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        calibration_bench.read_figures(LOG.replace("1.900000e+02", "1.9e+0x2"))
