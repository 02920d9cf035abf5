#!/usr/bin/env python3
"""leakage bench: dormant array at the locked VDDL against a flat array at VDDH."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hagstone import calibration, canary, macro, ngspice  # noqa: E402
from hagstone.measure import lost_cells  # noqa: E402
from hagstone.table import read_table  # noqa: E402

ROWS = 16
COLUMNS = 16
GMIN = 1e-17
SETTLE = 2e-6
AGREEMENT = 0.01

# The rows carry no mismatch, so the array is simulated as one even row, one
# odd row and the canary row, each on its own bitlines, and the ordinary rows'
# currents are scaled by ROWS / 2. This keeps the .ic lines to 48.
GROUPS = {"even": 0, "odd": 1, "canary": ROWS}
WEIGHTS = {"even": ROWS // 2, "odd": ROWS // 2, "canary": 1}


def stored_bit(row, column):
    """Checkerboard in the ordinary rows, ones in the canary row (row ROWS)."""
    return 1 if row == ROWS else (row + column) % 2


def bitlines(group):
    return " ".join(f"bl{c}_{group} blb{c}_{group}" for c in range(COLUMNS))


def supplies(group, dormant):
    """Zero-volt sources that measure what a group draws, and its precharge."""
    lines = f"Varray_{group} vddh vddh_{group} 0\nVbitlines_{group} vddh vddh_bitlines_{group} 0\n"
    if dormant:
        lines += f"Vvddl_{group} vddl vddl_{group} 0\n"
    for c in range(COLUMNS):
        lines += f"Xprecharge{c}_{group} bl{c}_{group} blb{c}_{group} pre_b vddh_bitlines_{group} precharge\n"
    return lines


def cell_node(group, column, side, drawn):
    """A stored bit's node; drawn is None in the flat deck of bare bitcells."""
    if drawn is None:
        return f"xcell_{group}_{column}.{side}"
    return macro.cell_node(f"x{group}", column, side, drawn and group != "canary")


def cell_vectors(drawn):
    return [f"v({cell_node(g, c, side, drawn)})"
            for g in GROUPS for c in range(COLUMNS) for side in ("q", "qb")]


def cell_names():
    return [f"{side}_{g}_{c}" for g in GROUPS for c in range(COLUMNS) for side in ("q", "qb")]


TERMINALS = ("id", "ibd", "ibs")


def kinds(dormant):
    return ("array", "bitlines", "vddl") if dormant else ("array", "bitlines")


def headers(netlist):
    """Header device paths of each group; the canary row is never drawn."""
    ordinary = macro.row_headers(netlist)
    canary = macro.row_headers(netlist, "canary_row")
    return {g: canary if g == "canary" else ordinary for g in GROUPS}


def current_vectors(dormant, devices):
    vectors = [f"i(v{kind}_{g})" for g in GROUPS for kind in kinds(dormant)]
    if dormant:
        vectors += [f"@m.x{g}.{path}[{terminal}]" for g in GROUPS
                    for path in devices[g] for terminal in TERMINALS]
    return vectors


def current_names(dormant, devices):
    names = [f"{kind}_{g}" for g in GROUPS for kind in kinds(dormant)]
    if dormant:
        names += [f"header_{terminal}_{g}_{k}" for g in GROUPS
                  for k in range(len(devices[g])) for terminal in TERMINALS]
    return names


def initial(high, drawn):
    # A .nodeset let every dormant cell fall to its metastable point, so q is
    # held with an .ic and lost_cells checks the data after the run.
    lines = []
    for g, row in GROUPS.items():
        for c in range(COLUMNS):
            lines.append(f".ic v({cell_node(g, c, 'q', drawn)})={high * stored_bit(row, c):.3f}\n")
    return "".join(lines)


def ending(currents, drawn, name):
    vectors = " ".join(currents + cell_vectors(drawn))
    return (f".save {vectors}\n.tran 20n {SETTLE:g} 0 100n\n.control\nrun\n"
            f"wrdata {name}.txt {vectors}\n.endc\n.end\n")


def dormant_deck(environment, code, gmin):
    text = ["dormant rows at the locked VDDL\n", environment.includes(),
            f".option klu gmin={gmin:g} abstol={gmin:g}\n",
            f"Vvddh vddh 0 {environment.vdd}\n",
            "Vvref vref_source 0 1.2\nRvref vref_source vref 1k\n"]
    for bit in range(4):
        rail = "vddh" if (code >> bit) & 1 else "0"
        text.append(f"Rcode{bit} {rail} code{bit} 10k\n")
    text.append("Vgenerator vddh vddh_generator 0\n")
    text.append("Xgenerator vref code0 code1 code2 code3 0 vddl vddh_generator 0 vddl_gen\n")
    text.append("Rdeselect vddh dec_b 10k\nRprecharge 0 pre_b 10k\nRwla vddh wla 100k\n")
    for g in ("even", "odd"):
        text.append(f"\n* {g} row\n")
        text.append(f"X{g} dec_b {bitlines(g)} wla vddh_{g} vddh_{g} vddl_{g} 0 sram_row\n")
        text.append(supplies(g, True))
    text.append("\n* canary row, calibration finished\n")
    text.append(f"Xcanary dec_b cal {bitlines('canary')} wla vddh_canary vddh_canary vddl_canary 0 canary_row\n")
    text.append("Rcal 0 cal 10k\n")
    text.append(supplies("canary", True))
    drawn = macro.drawn_row(environment.netlist)
    text.append(initial(calibration.code_volts(code), drawn))
    generator = ["v(vddl)", "i(vgenerator)", "i(vvref)"]
    text.append(ending(current_vectors(True, headers(environment.netlist)) + generator, drawn, "dormant"))
    return "".join(text)


def flat_deck(environment, gmin):
    vdd = environment.vdd
    text = ["flat rows with every cell supply at VDDH\n", environment.includes(),
            f".option klu gmin={gmin:g} abstol={gmin:g}\n",
            f"Vvddh vddh 0 {vdd}\n", "Rprecharge 0 pre_b 10k\n"]
    for g in GROUPS:
        # the canary's aid input is held low, as after the lock
        cell, aid = ("canary_cell", " 0") if g == "canary" else ("bitcell", "")
        text.append(f"\n* {g} row\n")
        for c in range(COLUMNS):
            text.append(f"Xcell_{g}_{c} bl{c}_{g} blb{c}_{g} 0 vddh_{g} vddh_{g} 0{aid} {cell}\n")
        text.append(supplies(g, False))
    text.append(initial(vdd, None))
    text.append(ending(current_vectors(False, None), None, "flat"))
    return "".join(text)


def final_levels(table):
    return {(row, c): (table[f"q_{g}_{c}"][-1], table[f"qb_{g}_{c}"][-1])
            for g, row in GROUPS.items() for c in range(COLUMNS)}


def stored():
    return {(row, c): stored_bit(row, c) for row in GROUPS.values() for c in range(COLUMNS)}


def settled(table, name):
    """Mean over the last quarter of the run, in amperes drawn."""
    time = table["time"]
    mask = time >= 0.75 * time[-1]
    return float(np.mean(table[name][mask]))


def checked(folder, name, currents):
    table = read_table(folder / f"{name}.txt", currents + cell_names())
    lost = lost_cells(stored(), final_levels(table))
    if lost:
        raise ngspice.SimulationError(f"{folder / name}: {len(lost)} cells lost their data, "
                                      f"first at row {lost[0][0]}, column {lost[0][1]}")
    return table


def array_total(table, kind):
    return sum(WEIGHTS[g] * settled(table, f"{kind}_{g}") for g in GROUPS)


def cut(environment, code, gmin, folder):
    """Leakage cut in percent, with the currents behind it."""
    ngspice.run(dormant_deck(environment, code, gmin), "dormant", folder)
    ngspice.run(flat_deck(environment, gmin), "flat", folder)
    devices = headers(environment.netlist)
    dormant = checked(folder, "dormant", current_names(True, devices)
                      + ["vddl_volts", "generator_vddh", "generator_vref"])
    flat = checked(folder, "flat", current_names(False, devices))

    # An off header passes its channel current and its junction currents
    # from the n-well, all from VDDH into VCELL. The rest of what a row draws
    # from VDDH is its front and back logic, which is periphery.
    header = sum(WEIGHTS[g] * abs(settled(dormant, f"header_{terminal}_{g}_{k}"))
                 for g in GROUPS for k in range(len(devices[g])) for terminal in TERMINALS)
    periphery = array_total(dormant, "array") - header

    # Current that the rows push into VDDL came through the headers and is
    # counted there. Current that they draw from VDDL is added.
    from_vddl = array_total(dormant, "vddl")
    drawn = header + array_total(dormant, "bitlines") + max(from_vddl, 0.0)
    reference = array_total(flat, "array") + array_total(flat, "bitlines")
    # The generator draws from VDDH into its OTA and bias, and from VREF into its string
    generator = settled(dormant, "generator_vddh") - settled(dormant, "generator_vref")
    figures = {"generator": generator, "header": header, "periphery": periphery, "from_vddl": from_vddl,
               "bitlines": array_total(dormant, "bitlines"), "drawn": drawn, "reference": reference}
    return 100.0 * (1.0 - drawn / reference), figures


def main():
    environment = ngspice.Environment()
    found = canary.search(environment, environment.folder / "search")
    code = found["locked_code"]
    figure, currents = cut(environment, code, GMIN, environment.folder / "gmin")
    check = cut(environment, code, 10 * GMIN, environment.folder / "gmin10")[0]
    for name, value in found.items():
        print(f"{name} = {value:g}")
    print(f"array_flat_na = {currents['reference'] * 1e9:.4f}")
    print(f"array_dormant_na = {currents['drawn'] * 1e9:.4f}")
    print(f"header_leakage_na = {currents['header'] * 1e9:.4f}")
    print(f"bitlines_dormant_na = {currents['bitlines'] * 1e9:.4f}")
    print(f"rows_from_vddl_na = {currents['from_vddl'] * 1e9:.4f}")
    print(f"row_periphery_na = {currents['periphery'] * 1e9:.4f}")
    print(f"generator_ua = {currents['generator'] * 1e6:.4f}")
    print(f"cut_pct = {figure:.3f}")
    print(f"cut_pct_gmin10 = {check:.3f}")
    if abs(check - figure) > AGREEMENT * abs(figure):
        sys.exit(f"cut_pct moves from {figure:.3f} to {check:.3f} at ten times gmin")


if __name__ == "__main__":
    main()
