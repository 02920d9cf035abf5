#!/usr/bin/env python3
"""calibration bench: the controller in d_cosim from power-up, checked against its own canary search."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hagstone import canary, ngspice  # noqa: E402

FIGURES = ("lock_cycles", "locked", "cal_error", "locked_code", "flip_code", "vddl_locked")


def read_figures(log):
    """Measured values of the deck's figures; a missing one is an error."""
    found = {}
    for name in FIGURES:
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
        if match is None:
            raise ngspice.SimulationError(f"calibration: {name} was not measured")
        found[name] = float(match.group(1))
    return found


def main():
    environment = ngspice.Environment()
    vvp = environment.root / "build" / "rtl" / "cal_bench.vvp"
    if not vvp.is_file():
        raise ngspice.SimulationError(f"{vvp} is missing; run make rtl")
    deck = (environment.root / "benches" / "calibration.sp").read_text()
    title, body = deck.split("\n", 1)
    body = body.replace("$ROOT", str(environment.root))
    text = f"{title}\n{environment.includes()}{body}"
    log = ngspice.run(text, "calibration", environment.folder / "controller")
    figures = read_figures(log)
    search = canary.search(environment, environment.folder / "search")

    code = int(round(figures["locked_code"]))
    for name in ("lock_cycles", "locked", "cal_error", "locked_code", "flip_code"):
        print(f"{name} = {int(round(figures[name]))}")
    print(f"vddl_locked_v = {figures['vddl_locked']:.4f}")
    print(f"search_locked_code = {search['locked_code']}")
    print(f"search_flip_code = {search['flip_code']}")
    print(f"code_mismatch = {abs(code - search['locked_code'])}")


if __name__ == "__main__":
    main()
