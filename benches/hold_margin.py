#!/usr/bin/env python3
"""hold_margin bench: the canary search, the canaries' static limits, then the ordinary cells at the lock."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hagstone import canary, ngspice  # noqa: E402
from hagstone.calibration import code_volts  # noqa: E402
from hagstone.table import TableError  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

import hold_margin_post as post  # noqa: E402

CANARIES = post.CANARIES
CELLS = post.CELLS


def sweep_end(code, vref=1.2):
    """Input sweep end, 0.16 V past the code's VDDL, on the 20 mV grid.

    Points above VDDL only repeat the rails, and they cost a third of the run.
    """
    return math.ceil(round((code_volts(code) * vref / 1.2 + 0.16) / 0.02, 6)) * 0.02


def deck(environment, halves, codes, title, gmin=1e-15, preamble="", retention=True):
    """Open-loop halves swept at each code, VDDL from the generator.

    preamble goes after the includes, for a bench that sets its own parameters.
    The generator runs at its retention bias unless retention is False.
    """
    vdd = environment.vdd
    lines = [f"{title}\n", environment.includes(), preamble,
             f".option klu gmin={gmin:g} abstol={gmin:g}\n",
             f"Vvddh vddh 0 {vdd}\n",
             f"Vvref vref_source 0 {environment.vref:g}\nRvref vref_source vref 1k\n"]

    lines.append("\n* code bits through 1 kOhm\n")
    for bit in range(4):
        lines.append(f"Vcode{bit} code{bit}_source 0 0\nRcode{bit} code{bit}_source code{bit} 1k\n")
    bias = "vddh" if retention else "0"
    lines.append(f"Xgenerator vref code0 code1 code2 code3 {bias} vddl vddh 0 vddl_gen\n")

    lines.append("\n* halves with a common swept input, bitlines precharged, canary aid on\n")
    lines.append("Vx x_source 0 0\nRx x_source x 1k\n")
    outputs = []
    for name, cell in halves:
        aid = " vddh" if cell.startswith("canary") else ""
        lines.append(f"X{name} x {name} vddh 0 vddl vddl 0{aid} {cell}\n")
        outputs.append(f"v({name})")
    lines.append(f".save v(vddl) {' '.join(outputs)}\n")

    lines.append(".control\n")
    for code in codes:
        for bit in range(4):
            level = vdd if (code >> bit) & 1 else 0.0
            lines.append(f"alter vcode{bit} dc = {level}\n")
        lines.append(f"dc vx -0.1 {sweep_end(code, environment.vref):.2f} 0.02\n")
        lines.append(f"wrdata sweep_{code} v(vddl) {' '.join(outputs)}\n")
        lines.append("destroy all\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def canary_halves():
    return [(f"ka{i}", "canary_half") for i in range(CANARIES)] + \
           [(f"kb{i}", "canary_mate") for i in range(CANARIES)]


def cell_halves():
    return [(f"a{i}", "half_cell") for i in range(CELLS)] + [(f"b{i}", "half_cell") for i in range(CELLS)]


def main():
    environment = ngspice.Environment()
    folder = environment.folder
    search = canary.search(environment, folder / "search")
    ngspice.run(deck(environment, canary_halves(), range(post.CODES), "hold margin, canary cells at every code"),
                "canary", folder / "canary")
    static = post.canary_figures(folder / "canary")
    codes = post.cell_codes(search["locked_code"])
    ngspice.run(deck(environment, cell_halves(), codes, "hold margin, ordinary cells at codes 0, 1 and the lock"),
                "cells", folder / "cells")
    post.report(search, static, post.cell_figures(folder / "cells", codes, search["locked_code"]))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, TableError, ValueError, KeyError) as error:
        sys.exit(f"hold_margin: {error}")
