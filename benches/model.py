#!/usr/bin/env python3
"""model bench: block runs, the model, and one transistor run of the array at the locked VDDL."""
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from hagstone import canary, model, ngspice  # noqa: E402
from hagstone.measure import MeasureError  # noqa: E402
from hagstone.table import TableError  # noqa: E402

import leakage  # noqa: E402
import model_blocks as blocks  # noqa: E402

GMIN = leakage.GMIN
AGREEMENT = 0.01
PARAMETERS = "model_parameters.json"

# The search and array decks run with VREF at 1.2 V
ARRAY_VREF = 1.2


def block_runs(environment, folder):
    """Writes the parameter file and returns it read back."""
    hold = blocks.hold_parameters(environment, folder / "butterflies")
    section = blocks.leakage_parameters(environment, GMIN, folder / "blocks")
    (folder / PARAMETERS).write_text(json.dumps(blocks.parameters(environment, GMIN, section, hold), indent=1) + "\n")
    return model.load(folder / PARAMETERS)


def own_figures(parameters):
    """The model's own search, lock and margin."""
    search = model.calibrate(parameters)
    at_lock = model.array_leakage(parameters, search["vddl_locked"])
    return {
        "model_flip_code": search["flip_code"],
        "model_locked_code": search["locked_code"],
        "model_cal_error": search["cal_error"],
        "model_lock_cycles": search["lock_cycles"],
        "model_snm_mv": 1000 * search["margin"],
        "cell_limit_mv": 1000 * search["cell_limit"],
        "canary_limit_mv": 1000 * search["canary_limit"],
        "canary_gap_mv": 1000 * search["gap"],
        "model_lock_cut_pct": at_lock["cut_pct"],
    }


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    environment = ngspice.Environment()
    folder = environment.folder
    if abs(environment.vref - ARRAY_VREF) > 1e-9:
        raise ngspice.SimulationError(f"the search and array decks hold VREF at {ARRAY_VREF} V, "
                                      f"so the model is compared at that VREF only, not {environment.vref:g} V")

    # search first, since a failed one ends the run
    found = canary.search(environment, folder / "search")
    parameters = block_runs(environment, folder)

    # model at the search's lock, against one transistor run of the whole array,
    # whose operating point is solved again with gmin cut tenfold to show that
    # the figure has settled. At 0 C gmin's share is about 0.2% of the array's
    # few picoamperes, so ten times gmin would move the figure by 2% however
    # well it had settled. Both points start from one settling run, since the
    # settling only gives the operating point its starting levels.
    code = found["locked_code"]
    vddl = model.code_vddl(code, ARRAY_VREF)
    predicted = model.array_leakage(parameters, vddl)
    measured, repeated = blocks.array_runs(environment, code, (GMIN, GMIN / 10), folder / "array")
    error = 100 * abs(predicted["total"] - measured["total"]) / measured["total"]
    (folder / "array.json").write_text(json.dumps({"code": code, "vddl_v": measured["vddl"],
                                                   "total_a": measured["total"]}) + "\n")

    report({
        "locked_code": code,
        "flip_code": found["flip_code"],
        "no_flip": found["no_flip"],
        "vddl_locked_mv": 1000 * found["vddl_locked_v"],
        "array_transistors_na": 1e9 * measured["total"],
        "array_transistors_gmin_cut_na": 1e9 * repeated["total"],
        "array_model_na": 1e9 * predicted["total"],
        "leak_error_pct": error,
        "cells_model_na": 1e9 * predicted["cells"],
        "headers_model_na": 1e9 * predicted["headers"],
        "headers_transistors_na": 1e9 * measured["header"],
        "bitlines_model_na": 1e9 * predicted["bitlines"],
        "bitlines_transistors_na": 1e9 * measured["bitlines"],
        "flat_model_na": 1e9 * predicted["flat"],
        "cut_pct": predicted["cut_pct"],
        "snm_mv": 1000 * model.margin(parameters.cells, vddl, model.CELLS),
        **own_figures(parameters),
    })
    if abs(repeated["total"] - measured["total"]) > AGREEMENT * measured["total"]:
        sys.exit(f"the array's transistor leakage moves from {1e9 * measured['total']:.4g} to "
                 f"{1e9 * repeated['total']:.4g} nA with gmin cut tenfold")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, model.ParameterError, TableError, MeasureError, ValueError, KeyError) as error:
        sys.exit(f"model: {error}")
