import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from hagstone import ngspice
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


# the controller in d_cosim, from a run folder whose path has capital letters

ROOT = Path(__file__).resolve().parent.parent
VVP = ROOT / "build" / "rtl" / "cal_bench.vvp"


def controller_deck():
    """The bench's bridges and controller alone, reset released at 1 us, DOUT low.

    The controller holds the code at 15 for 12 cycles after reset, so CODE[3] is high at 4 us.
    """
    template = (ROOT / "benches" / "calibration.sp").read_text()
    start = template.index("Aclkin ")
    end = template.index("\n", template.index(".model cal_logic"))
    douts = "\n".join(f"Vdout{i} dout{i} 0 0" for i in range(16))
    return f"""controller alone
{template[start:end]}
Vclk clk 0 pulse(0 1.8 0.5u 1n 1n 0.5u 1u)
Vrst rst_source 0 pwl(0 0 1u 0 1.001u 1.8)
{douts}
Acode [dcode3] [s_code3] code_bridge
.model code_bridge dac_bridge out_low=0 out_high=1.8 out_undef=0.9
Rcode s_code3 0 1meg
.tran 10n 5u
.meas tran code3 find v(s_code3) at=4u
.end
"""


def test_controller_runs_from_a_folder_with_capitals(cases):
    assert VVP.is_file(), f"{VVP} is missing; run make rtl"
    folder = cases / "Controller_CoSim"
    calibration_bench.install_controller(VVP, folder)
    log = ngspice.run(controller_deck(), "controller", folder)
    code3 = float(re.search(r"^code3\s*=\s*(\S+)", log, re.MULTILINE).group(1))
    assert code3 == pytest.approx(1.8, abs=0.01)


CONTROLLER_NOT_LOADED = """cal_bench.vvp: Unable to open input file.
Instance: acontroller   Message: Warning: mismatched XSPICE/co-simulator input counts: 18/0.
Instance: acontroller   Message: Warning: mismatched XSPICE/co-simulator output counts: 35/0.
"""


def test_controller_that_does_not_load_fails():
    """Log lines of a run whose vvp file was not found: each one alone voids the run."""
    for line in CONTROLLER_NOT_LOADED.splitlines():
        with pytest.raises(SimulationError):
            ngspice.check_log(line + "\n" + LOG, "calibration", "calibration.log")


def test_log_of_a_loaded_controller_passes():
    ngspice.check_log(LOG, "calibration", "calibration.log")
