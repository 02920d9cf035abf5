#!/usr/bin/env python3
"""leakage bench: dormant array at the locked VDDL against a flat array at VDDH."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hagstone import calibration, canary, ngspice  # noqa: E402
from hagstone.table import read_table  # noqa: E402

ROWS = 16
COLUMNS = 16
GMIN = 1e-17
SETTLE = 2e-6
AGREEMENT = 0.01


def bitlines():
    return " ".join(f"bl{c} blb{c}" for c in range(COLUMNS))


def stored_bit(row, column):
    """Checkerboard in the ordinary rows, ones in the canary row (row ROWS)."""
    return 1 if row == ROWS else (row + column) % 2


def precharge():
    lines = "Vbitlines vddh vddh_bitlines 0\nRprecharge 0 pre_b 10k\n"
    for c in range(COLUMNS):
        lines += f"Xprecharge{c} bl{c} blb{c} pre_b vddh_bitlines precharge\n"
    return lines


def cell_name(row, column, dormant):
    if dormant:
        return f"xcanary.xcell{column}" if row == ROWS else f"xrow{row}.xcell{column}"
    return f"xcell{row}_{column}"


def cell_vectors(dormant):
    return [f"v({cell_name(r, c, dormant)}.{side})"
            for r in range(ROWS + 1) for c in range(COLUMNS) for side in ("q", "qb")]


def nodesets(high, dormant):
    # A .nodeset only guides the operating point; an .ic on every cell kept it
    # from converging at this gmin. lost_cells checks the data afterwards.
    lines = []
    for r in range(ROWS + 1):
        for c in range(COLUMNS):
            bit = stored_bit(r, c)
            name = cell_name(r, c, dormant)
            lines.append(f".nodeset v({name}.q)={high * bit:.3f} v({name}.qb)={high * (1 - bit):.3f}\n")
    return "".join(lines)


def ending(currents, dormant, name):
    vectors = " ".join(currents + cell_vectors(dormant))
    return (f".save {vectors}\n.tran 20n {SETTLE:g} 0 100n\n.control\nrun\n"
            f"wrdata {name}.txt {vectors}\n.endc\n.end\n")


def dormant_deck(environment, code, gmin):
    text = ["dormant array at the locked VDDL\n", environment.includes(),
            f".option klu gmin={gmin:g} abstol={gmin:g}\n",
            f"Vvddh vddh 0 {environment.vdd}\n",
            "Varray vddh vddh_array 0\n",
            "Vvref vref_source 0 1.2\nRvref vref_source vref 1k\n"]
    for bit in range(4):
        rail = "vddh" if (code >> bit) & 1 else "0"
        text.append(f"Rcode{bit} {rail} code{bit} 10k\n")
    text.append("Xgenerator vref code0 code1 code2 code3 vddl_out vddh 0 vddl_gen\n")
    text.append("Vvddl vddl_out vddl 0\n")
    text.append("Rdeselect vddh dec_b 10k\n")
    for r in range(ROWS):
        text.append(f"Xrow{r} dec_b {bitlines()} wla vddh_array vddl 0 sram_row\n")
    text.append("\n* calibration finished, canary aid off\n")
    text.append(f"Xcanary dec_b cal {bitlines()} wla vddh_array vddl 0 canary_row\n")
    text.append("Rwla vddh wla 100k\nRcal 0 cal 10k\n")
    text.append(precharge())
    text.append(nodesets(calibration.code_volts(code), True))
    text.append(ending(["i(varray)", "i(vbitlines)", "i(vvddl)", "v(vddl)"], True, "dormant"))
    return "".join(text)


def flat_deck(environment, gmin):
    vdd = environment.vdd
    text = ["flat array with every cell supply at VDDH\n", environment.includes(),
            f".option klu gmin={gmin:g} abstol={gmin:g}\n",
            f"Vvddh vddh 0 {vdd}\n",
            "Varray vddh vddh_array 0\n"]
    for r in range(ROWS + 1):
        cell = "canary_cell" if r == ROWS else "bitcell"
        for c in range(COLUMNS):
            text.append(f"Xcell{r}_{c} bl{c} blb{c} 0 vddh_array vddh_array 0 {cell}\n")
    text.append(precharge())
    text.append(nodesets(vdd, False))
    text.append(ending(["i(varray)", "i(vbitlines)"], False, "flat"))
    return "".join(text)


def cell_names():
    return [f"{side}{r}_{c}" for r in range(ROWS + 1) for c in range(COLUMNS) for side in ("q", "qb")]


def lost_cells(table):
    """(row, column) of every cell that does not hold its stored bit at the end of the run."""
    lost = []
    for r in range(ROWS + 1):
        for c in range(COLUMNS):
            holds_one = table[f"q{r}_{c}"][-1] > table[f"qb{r}_{c}"][-1]
            if holds_one != bool(stored_bit(r, c)):
                lost.append((r, c))
    return lost


def settled(table, name):
    """Mean over the last quarter of the run, in amperes drawn."""
    time = table["time"]
    mask = time >= 0.75 * time[-1]
    return float(np.mean(table[name][mask]))


def checked(folder, name, currents):
    table = read_table(folder / f"{name}.txt", currents + cell_names())
    lost = lost_cells(table)
    if lost:
        raise ngspice.SimulationError(f"{folder / name}: {len(lost)} cells lost their data, "
                                      f"first at row {lost[0][0]}, column {lost[0][1]}")
    return table


def cut(environment, code, gmin, folder):
    """Leakage cut in percent, with the currents behind it."""
    ngspice.run(dormant_deck(environment, code, gmin), "dormant", folder)
    ngspice.run(flat_deck(environment, gmin), "flat", folder)
    dormant = checked(folder, "dormant", ["rows", "bitlines", "vddl", "vddl_volts"])
    flat = checked(folder, "flat", ["rows", "bitlines"])
    rows = settled(dormant, "rows")
    from_vddh = rows + settled(dormant, "bitlines")

    # Current that the rows push into VDDL came from VDDH and is counted there.
    # Current that they draw from VDDL is added.
    from_vddl = settled(dormant, "vddl")
    drawn = from_vddh + max(from_vddl, 0.0)
    reference = settled(flat, "rows") + settled(flat, "bitlines")
    return 100.0 * (1.0 - drawn / reference), drawn, reference, rows, from_vddl


def main():
    environment = ngspice.Environment()
    found = canary.search(environment, environment.folder / "search")
    code = found["locked_code"]
    figure, drawn, reference, rows, from_vddl = cut(environment, code, GMIN, environment.folder / "gmin")
    check = cut(environment, code, 10 * GMIN, environment.folder / "gmin10")[0]
    for name, value in found.items():
        print(f"{name} = {value:g}")
    print(f"array_flat_na = {reference * 1e9:.4f}")
    print(f"array_dormant_na = {drawn * 1e9:.4f}")
    print(f"header_leakage_na = {rows * 1e9:.4f}")
    print(f"rows_from_vddl_na = {from_vddl * 1e9:.4f}")
    print(f"cut_pct = {figure:.3f}")
    print(f"cut_pct_gmin10 = {check:.3f}")
    if abs(check - figure) > AGREEMENT * abs(figure):
        sys.exit(f"cut_pct moves from {figure:.3f} to {check:.3f} at ten times gmin")


if __name__ == "__main__":
    main()
