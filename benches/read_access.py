#!/usr/bin/env python3
"""read_access bench: the whole macro at codes 0 and 15, worst data on every column."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hagstone import macro, ngspice  # noqa: E402
from hagstone.measure import crossing, lost_cells, value_at, worst  # noqa: E402

ROW = 7
OTHER = 8
WORD = 0x5555
IDLE = 1
RELTOL = 1e-4
TAIL = 20e-9


def stored():
    """The word in ROW and its complement in every other row."""
    initial = {}
    for row in range(macro.ROWS):
        for column in range(macro.COLUMNS):
            bit = (WORD >> column) & 1
            initial[(row, column)] = bit if row == ROW else 1 - bit
    return initial


def cell_nodes(drawn):
    nodes = []
    for row in range(macro.ROWS):
        for column in range(macro.COLUMNS):
            for side in ("q", "qb"):
                nodes.append((f"xrow{row}.{side}{column}",
                              f"v({macro.cell_node(f'xmacro.xrow{row}', column, side, drawn)})"))
    return nodes


def levels_at(table, initial, instant):
    time = table["time"]
    return {(row, column): (value_at(time, table[f"xrow{row}.q{column}"], instant),
                            value_at(time, table[f"xrow{row}.qb{column}"], instant))
            for row, column in initial}


def access_time(environment, code):
    """Clock edge to the last DOUT bit at half swing, reading ROW after OTHER."""
    initial = stored()
    cycles = [dict(cen=1, we=0, canary=0, a=0, din=0)] * IDLE
    cycles += [dict(cen=0, we=0, canary=0, a=OTHER, din=0), dict(cen=0, we=0, canary=0, a=ROW, din=0)]
    edge = macro.rise_time(IDLE + 1)
    folder = environment.folder / f"code{code}"
    nodes = cell_nodes(macro.drawn_row(environment.netlist))
    text = macro.deck(environment, code, cycles, f"read access at code {code}", initial=initial,
                      extra_nodes=nodes, reltol=RELTOL, stop=edge + TAIL)
    ngspice.run(text, "read", folder)
    table = macro.waves(folder, nodes)

    lost = lost_cells(initial, levels_at(table, initial, macro.START - 10e-9))
    if lost:
        raise ngspice.SimulationError(f"code {code}: {len(lost)} preset cells lost their data, "
                                      f"first at row {lost[0][0]}, column {lost[0][1]}")

    time = table["time"]
    half = environment.vdd / 2
    clock = crossing(time, table["clk"], half, "rise", after=edge - 5e-9)
    arrivals = {}
    for column in range(macro.COLUMNS):
        sense = "rise" if (WORD >> column) & 1 else "fall"
        arrivals[column] = crossing(time, table[f"dout{column}"], half, sense, after=clock) - clock
    column, last = worst(arrivals, "max")
    return last, column


def main():
    environment = ngspice.Environment()
    times = {}
    for code in (0, 15):
        last, column = access_time(environment, code)
        times[code] = last
        print(f"t_access_code{code}_ns = {last * 1e9:.4f}")
        print(f"slowest_column_code{code} = {column}")
    code, slowest = worst(times, "max")
    print(f"slowest_code = {code}")
    print(f"t_access_ns = {slowest * 1e9:.4f}")


if __name__ == "__main__":
    main()
