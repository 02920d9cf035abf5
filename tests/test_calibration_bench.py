import importlib.util
from pathlib import Path

import numpy as np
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
vddl_lowest         =  5.610000e-01
"""


def test_reads_known_figures():
    figures = calibration_bench.read_figures(LOG)
    assert figures["lock_cycles"] == 190
    assert figures["locked_code"] == 10
    assert figures["flip_code"] == 8
    assert figures["vddl_lowest"] == pytest.approx(0.561)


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


# clock and access count

def test_clock_rises_at_half_a_microsecond_plus_whole_periods():
    line = calibration_bench.clock_source(1.8)
    values = [float(v) for v in line.split("pwl(")[1].rstrip(")\n").split()]
    time, level = np.array(values[0::2]), np.array(values[1::2])
    assert level[0] == pytest.approx(1.8)
    falls = time[1:][(level[:-1] > 0.9) & (level[1:] < 0.9)]
    assert falls[0] == pytest.approx(0.5e-6 + 100e-12, abs=1e-12)
    assert np.diff(falls[:5]) == pytest.approx([1e-6] * 4, abs=1e-12)


def access_table(cen_low_cycles, window_cycles, cycles=8):
    """Clock, cen and access window sampled every 10 ns, one rising clock edge a microsecond."""
    time = np.arange(0, cycles * 1e-6, 10e-9)
    phase = (time % 1e-6) / 1e-6
    clk = np.where(phase < 0.5, 1.8, 0.0)
    cycle = np.floor(time / 1e-6).astype(int)
    late = np.floor((time - 0.1e-6) / 1e-6).astype(int)
    cen = np.where(np.isin(late, cen_low_cycles), 0.0, 1.8)
    en = np.where(np.isin(cycle, window_cycles) & (phase > 0.05) & (phase < 0.3), 1.8, 0.0)
    return {"time": time, "clk": clk, "cen": cen, "en": en, "cal": np.full(time.size, 1.8)}


def test_counts_requests_and_windows():
    # cen set low just after the edge of cycle n is sampled at the edge that starts cycle n + 1
    table = access_table([2, 5], [3, 6])
    assert calibration_bench.access_counts(table, 1.8) == (2, 2)


def test_window_nobody_asked_for_is_counted():
    table = access_table([2], [3, 6])
    assert calibration_bench.access_counts(table, 1.8) == (1, 2)


def test_clock_that_never_rises_fails():
    table = access_table([2], [3])
    table["clk"] = np.zeros(table["time"].size)
    with pytest.raises(SimulationError):
        calibration_bench.access_counts(table, 1.8)



# end of the run

def test_run_covers_a_lock_two_codes_below_the_search():
    # first failure at code 8 locks after 102 cycles; two codes lower, after 124
    assert calibration_bench.stop_time(8) == pytest.approx(2e-6 + 128e-6)


def test_run_without_a_flip_goes_the_whole_way():
    assert calibration_bench.stop_time(-1) == pytest.approx(196e-6)
    assert calibration_bench.stop_time(1) == pytest.approx(196e-6)
    assert calibration_bench.stop_time(2) == pytest.approx(196e-6)


def test_run_ends_after_the_slowest_lock_at_a_high_flip():
    assert calibration_bench.stop_time(15) < 60e-6
    assert calibration_bench.stop_time(15) > 2e-6 + (14 + 11 * 3) * 1e-6
