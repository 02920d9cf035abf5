#!/usr/bin/env python3
"""calibration bench: the controller in d_cosim from power-up, checked against its own canary search."""
import re
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hagstone import calibration, canary, ngspice, stimulus  # noqa: E402
from hagstone.table import read_table  # noqa: E402

FIGURES = ("lock_cycles", "locked", "cal_error", "locked_code", "flip_code", "vddl_locked", "vddl_lowest")
PERIOD = 1e-6
FIRST_EDGE = 0.5e-6
CYCLES = 204


def read_figures(log):
    """Measured values of the deck's figures; a missing one is an error."""
    found = {}
    for name in FIGURES:
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
        if match is None:
            raise ngspice.SimulationError(f"calibration: {name} was not measured")
        found[name] = float(match.group(1))
    return found


def clock_source(vdd):
    """PWL of the clock inverter's input, so the macro's clock rises at 0.5 us plus whole periods."""
    points = [(t, vdd - v) for t, v in stimulus.clock(PERIOD, PERIOD / 2, FIRST_EDGE, CYCLES, vdd)]
    return stimulus.pwl("clk", "clk_source", points)


def rising(time, values, level):
    """Times at which values rise through level, interpolated."""
    above = values > level
    index = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def access_counts(table, vdd):
    """Accesses requested (cen low at a rising clock edge) and access windows the macro opened."""
    time = table["time"]
    edges = rising(time, table["clk"], vdd / 2)
    if edges.size == 0:
        raise ngspice.SimulationError("calibration: the clock never rises")
    requests = int(np.sum(np.interp(edges, time, table["cen"]) < vdd / 2))
    windows = rising(time, table["en"], vdd / 2).size
    return requests, windows


def stop_time(search_flip_code):
    """End of the run: four cycles after a lock two codes below the search's, or after the no-failure lock.

    The controller locks 14 + 11 * (16 - F) cycles after reset for a first failure at code F, and
    after 190 cycles when no code fails. Reset is released at 2 us.
    """
    lowest = search_flip_code - 2
    cycles = 190 if lowest <= 0 else 14 + 11 * (16 - lowest)
    return min(2e-6 + (cycles + 4) * PERIOD, CYCLES * PERIOD)


def install_controller(vvp, folder):
    """Copies the compiled controller into the run folder, where the deck names it.

    ngspice lowercases the d_cosim model's sim_args, so an absolute path with a capital
    letter names no file, and the controller would run with no ports.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(vvp, folder / "cal_bench.vvp")


def main():
    environment = ngspice.Environment()
    vvp = environment.root / "build" / "rtl" / "cal_bench.vvp"
    if not vvp.is_file():
        raise ngspice.SimulationError(f"{vvp} is missing; run make rtl")
    search = canary.search(environment, environment.folder / "search")

    deck = (environment.root / "benches" / "calibration.sp").read_text()
    title, body = deck.split("\n", 1)
    body = body.replace("$CLOCK\n", clock_source(environment.vdd))
    body = body.replace("$STOP", f"{stop_time(search['flip_code']) * 1e6:.1f}u")
    text = f"{title}\n{environment.includes()}{body}"
    folder = environment.folder / "controller"
    install_controller(vvp, folder)
    log = ngspice.run(text, "calibration", folder)
    figures = read_figures(log)
    requests, windows = access_counts(read_table(folder / "access", ["clk", "cen", "en", "cal"]),
                                      environment.vdd)
    for name in ("lock_cycles", "locked", "cal_error", "locked_code", "flip_code"):
        print(f"{name} = {int(round(figures[name]))}")
    print(f"vddl_locked_v = {figures['vddl_locked']:.4f}")
    code = int(round(figures["locked_code"]))
    level = calibration.code_volts(code) * environment.vref / 1.2
    print(f"vddl_low_mv = {(figures['vddl_lowest'] - level) * 1e3:.2f}")
    print(f"access_requests = {requests}")
    print(f"access_windows = {windows}")
    if requests != windows:
        raise ngspice.SimulationError(f"calibration: {windows} access windows against {requests} requests")

    print(f"search_locked_code = {search['locked_code']}")
    print(f"search_flip_code = {search['flip_code']}")
    print(f"code_mismatch = {abs(code - search['locked_code'])}")


if __name__ == "__main__":
    try:
        main()
    except ngspice.SimulationError as error:
        sys.exit(str(error))
