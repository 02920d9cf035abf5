"""Block runs of the model bench, its array run, and the parameters that they give."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from hagstone import macro, model, ngspice  # noqa: E402
from hagstone.butterfly import hold_margin, lobes  # noqa: E402
from hagstone.measure import lost_cells  # noqa: E402
from hagstone.table import read_point, read_raw_last  # noqa: E402

import hold_margin as hold_bench  # noqa: E402
import hold_margin_post as hold_post  # noqa: E402

ROWS = model.ROWS
COLUMNS = model.COLUMNS
LEAKAGE_CODES = (0, 5, 10, 15)
# Every half is swept at six codes across the range. The spreads of the
# cells and of the canaries each come from the codes at which all of them
# hold: the canaries lose theirs at the low codes, and at fs a mismatched
# cell can lose its own at code 0.
BUTTERFLY_CODES = (0, 3, 6, 9, 12, 15)
CELLS = 32
TERMINALS = ("id", "ibd", "ibs")

# The butterflies count no current, but a dormant cell's off devices carry
# a few femtoamperes at 0 C, so their gmin is kept 1000 times below that.
BUTTERFLY_GMIN = 1e-18

# Settling time of the dormant rows before their operating point: from
# their .ic, what a dormant row draws decays with a time constant of about
# 0.3 us at tt code 0, so after 4 us every node lies near its DC level. Flat
# rows at VDDH settle within 10 ns to four digits, so their run is short. At
# 0 C a cell's node carries femtoamperes and takes milliseconds to settle, so
# the currents are never read from the transient: an operating point started
# from its last point gives them without the charging currents.
SETTLE = 4e-6
FLAT_SETTLE = 100e-9


class Deck:
    """Lines of a deck, its stored bits and the named vectors of its operating point."""

    def __init__(self, title, environment, gmin, settle=SETTLE):
        self.settle = settle
        self.gmin = gmin
        self.lines = [f"{title}\n", environment.includes(), f"Vvddh vddh 0 {environment.vdd}\n"]
        self.initial = []
        self.names = []
        self.vectors = []
        self.cells = []

    def add(self, *lines):
        self.lines += [line + "\n" for line in lines]

    def save(self, name, vector):
        self.names.append(name)
        self.vectors.append(vector)

    def cell(self, label, q, qb, bit, level):
        """A stored bit, held at the start of the settling run and checked at the operating point."""
        self.initial.append(f".ic v({q})={level * bit:.4f} v({qb})={level * (1 - bit):.4f}\n")
        self.save(f"q_{label}", f"v({q})")
        self.save(f"qb_{label}", f"v({qb})")
        self.cells.append((label, bit))

    @staticmethod
    def options(gmin):
        # With ngspice's 100 Newton iterations the operating point of a
        # dormant row at tt code 0 fell to gmin, source and transient
        # stepping; with 400 it converges directly. The trapezoidal rule
        # rang at 100 ns steps, the bitlines' current swinging by +-2 pA
        # about its 0.05 pA at fs, so the decks integrate by gear.
        return f".option klu gmin={gmin:g} abstol={gmin:g} itl1=400 method=gear\n"

    def settling_text(self, raw):
        """The settling run, which writes every vector of its last points to raw.

        An operating point from scratch at this gmin fails its Newton
        iterations, and the gmin, source and transient stepping that ngspice
        falls back on let the cells settle where they will. So each q starts
        from an .ic, as in the leakage bench, and settles in a transient.
        """
        step = min(100e-9, self.settle / 10)
        return ("".join(self.lines + [self.options(self.gmin)] + self.initial) + ".save all\n"
                f".tran {step / 5:g} {self.settle:g} {0.9 * self.settle:g} {step:g}\n"
                f".control\nrun\nset filetype=ascii\nwrite {raw}\n.endc\n.end\n")

    def point_text(self, levels, table, gmin=None):
        """The operating point from the settling run's last levels, a .nodeset on every node."""
        nodesets = [f".nodeset {name}={value:.10g}\n" for name, value in sorted(levels.items())
                    if name.startswith("v(") and "#" not in name]
        if not nodesets:
            raise ngspice.SimulationError("the settling run wrote no node voltage")
        vectors = " ".join(self.vectors)
        # op from the control section, since a .op card in batch mode lists
        # every node and device of the array in the log
        options = self.options(self.gmin if gmin is None else gmin)
        return ("".join(self.lines + [options] + nodesets) + f".save {vectors}\n"
                f".control\nop\nwrdata {table} {vectors}\n.endc\n.end\n")

    def solve(self, name, folder, gmins=None):
        """Settles the deck, solves its operating point and checks every stored bit there.

        With gmins, one operating point is solved at each gmin from the same
        settling run, and their values are returned in that order.
        """
        folder = Path(folder)
        ngspice.run(self.settling_text(f"{name}_settling.raw"), f"{name}_settling", folder)
        levels = read_raw_last(folder / f"{name}_settling.raw")
        found = []
        for index, gmin in enumerate([self.gmin] if gmins is None else gmins):
            point = name if index == 0 else f"{name}_gmin{gmin:g}"
            ngspice.run(self.point_text(levels, f"{point}.txt", gmin), point, folder)
            values = read_point(folder / f"{point}.txt", self.names)
            checked(values, self.cells)
            found.append(values)
        return found[0] if gmins is None else found


def drivers(deck, **levels):
    """Static control inputs, each from a kit inverter as in the macro.

    Through a 10 kOhm resistor to a rail, the precharge gates stopped the
    transient at its first step at ss (time step too small at pre_b).
    """
    for net, high in levels.items():
        deck.add(f"X{net}_driver {'0' if high else 'vddh'} 0 0 vddh vddh {net} sky130_fd_sc_hd__inv_4")


def generator(deck, tag, code, vref):
    deck.add(f"Vvref{tag} vref_source{tag} 0 {vref:g}", f"Rvref{tag} vref_source{tag} vref{tag} 1k")
    for bit in range(4):
        deck.add(f"Rcode{bit}{tag} {'vddh' if (code >> bit) & 1 else '0'} code{bit}{tag} 10k")
    deck.add(f"Xgenerator{tag} vref{tag} code0{tag} code1{tag} code2{tag} code3{tag} 0 vddl{tag} vddh 0 vddl_gen")


def bitlines(tag):
    return " ".join(f"bl{c}{tag} blb{c}{tag} " for c in range(COLUMNS)).strip()


def precharged(deck, tag):
    """Bitlines of one set precharged from their own zero-volt source."""
    deck.add(f"Vbitlines{tag} vddh vddh_bitlines{tag} 0")
    for c in range(COLUMNS):
        deck.add(f"Xprecharge{c}{tag} bl{c}{tag} blb{c}{tag} pre_b vddh_bitlines{tag} precharge")
    deck.save(f"bitlines{tag}", f"i(vbitlines{tag})")


def cell_nodes(deck, row_path, drawn, bits, level):
    """Cells of a row holding bits at level."""
    for c, bit in enumerate(bits):
        deck.cell(f"{row_path}_{c}", macro.cell_node(row_path, c, "q", drawn),
                  macro.cell_node(row_path, c, "qb", drawn), bit, level)


def headers(deck, row_path, devices):
    for k, path in enumerate(devices):
        for terminal in TERMINALS:
            deck.save(f"header{row_path}_{k}_{terminal}", f"@m.{row_path}.{path}[{terminal}]")


def header_current(values, row_path, devices):
    """An off header passes its channel and its junction currents, all from VDDH into VCELL."""
    return sum(abs(values[f"header{row_path}_{k}_{terminal}"])
               for k in range(len(devices)) for terminal in TERMINALS)


class LostData(ngspice.SimulationError):
    pass


def checked(final, cells):
    """Fails when a cell, given as (label, bit), has lost its data at the operating point."""
    stored = dict(cells)
    lost = lost_cells(stored, {label: (final[f"q_{label}"], final[f"qb_{label}"]) for label in stored})
    if lost:
        raise LostData(f"{len(lost)} cells lost their data at the operating point, first {lost[0]}")


def checkerboard(row):
    return [(row + c) % 2 for c in range(COLUMNS)]


ONES = [1] * COLUMNS


# Block runs of the leakage model

def block_deck(environment, code, gmin):
    """A dormant row and the canary row at one code, each on its own bitlines, with their generator."""
    drawn = macro.drawn_row(environment.netlist)
    devices = {"row": macro.row_headers(environment.netlist),
               "canary": macro.row_headers(environment.netlist, "canary_row")}
    deck = Deck(f"model block run, dormant rows at code {code}, calibration finished", environment, gmin)
    drivers(deck, dec_b=True, pre_b=False, cal=False)
    tag = f"_c{code}"
    level = model.code_vddl(code, environment.vref)
    generator(deck, tag, code, environment.vref)
    deck.save(f"vddl{tag}", f"v(vddl{tag})")
    deck.add(f"Rwla{tag} vddh wla{tag} 100k")
    deck.add(f"Xrow{tag} dec_b {bitlines('_r' + tag)} wla{tag} vddh vddh vddl_row{tag} 0 sram_row",
             f"Vvddl_row{tag} vddl{tag} vddl_row{tag} 0")
    deck.save(f"vddl_row{tag}", f"i(vvddl_row{tag})")
    precharged(deck, "_r" + tag)
    headers(deck, f"xrow{tag}", devices["row"])
    cell_nodes(deck, f"xrow{tag}", drawn, checkerboard(0), level)
    # The canary row shares its bitlines with a second ordinary row, as in the
    # array: on bitlines of its own, the transient stopped on their source's
    # current (time step too small) at ss and fs. Its share is the
    # difference from the first row's bitlines.
    deck.add(f"Xcanary{tag} dec_b cal {bitlines('_k' + tag)} wla{tag} vddh vddh vddl_canary{tag} 0 canary_row",
             f"Vvddl_canary{tag} vddl{tag} vddl_canary{tag} 0")
    deck.save(f"vddl_canary{tag}", f"i(vvddl_canary{tag})")
    deck.add(f"Xmate{tag} dec_b {bitlines('_k' + tag)} wla{tag} vddh vddh vddl{tag} 0 sram_row")
    precharged(deck, "_k" + tag)
    headers(deck, f"xcanary{tag}", devices["canary"])
    cell_nodes(deck, f"xcanary{tag}", False, ONES, level)
    cell_nodes(deck, f"xmate{tag}", drawn, checkerboard(0), level)
    return deck, devices


def flat_deck(environment, gmin):
    """A flat row of each kind with its cell supply at VDDH."""
    deck = Deck("model block run, flat rows", environment, gmin, settle=FLAT_SETTLE)
    drivers(deck, pre_b=False)
    # the canary's aid input is held low, as after the lock
    for kind, cell, aid in (("cell", "bitcell", ""), ("canary", "canary_cell", " 0")):
        deck.add(f"Vflat_{kind} vddh vcell_{kind} 0")
        deck.save(f"flat_{kind}", f"i(vflat_{kind})")
        for c in range(COLUMNS):
            deck.add(f"Xflat_{kind}_{c} bl{c}_f{kind} blb{c}_f{kind} 0 vcell_{kind} vcell_{kind} 0{aid} {cell}")
        precharged(deck, f"_f{kind}")
        for c, bit in enumerate(ONES if kind == "canary" else checkerboard(0)):
            node = f"xflat_{kind}_{c}"
            deck.cell(node, f"{node}.q", f"{node}.qb", bit, environment.vdd)
    return deck


def block_leakage(values, flat, devices, codes=LEAKAGE_CODES):
    """The leakage section of a parameter file from the block run's values."""
    # What a row takes from its VCELL is what comes in through its header
    # and its VDDL switch, so a header that pushes into VDDL leaves the
    # cells' share as it is.
    section = {name: [] for name in ("vddl_v", "cell_supply_a", "cell_bitlines_a", "header_a",
                                     "canary_supply_a", "canary_bitlines_a", "canary_header_a")}
    for code in codes:
        tag = f"_c{code}"
        row_header = header_current(values, f"xrow{tag}", devices["row"])
        canary_header = header_current(values, f"xcanary{tag}", devices["canary"])
        section["vddl_v"].append(values[f"vddl{tag}"])
        section["cell_supply_a"].append((values[f"vddl_row{tag}"] + row_header) / COLUMNS)
        section["cell_bitlines_a"].append(values[f"bitlines_r{tag}"] / COLUMNS)
        section["header_a"].append(row_header)
        section["canary_supply_a"].append(values[f"vddl_canary{tag}"] + canary_header)
        section["canary_bitlines_a"].append(values[f"bitlines_k{tag}"] - values[f"bitlines_r{tag}"])
        section["canary_header_a"].append(canary_header)
    section["flat_cell_a"] = (flat["flat_cell"] + flat["bitlines_fcell"]) / COLUMNS
    section["flat_canary_a"] = (flat["flat_canary"] + flat["bitlines_fcanary"]) / COLUMNS
    return section


def leakage_parameters(environment, gmin, folder):
    """Runs the leakage blocks at one gmin, one deck a code; returns the leakage section."""
    values = {}
    held = []
    for code in LEAKAGE_CODES:
        deck, devices = block_deck(environment, code, gmin)
        name = f"blocks_c{code}"
        try:
            values.update(deck.solve(name, folder))
        except LostData as error:
            # At fs code 0 the cells' low nodes sit 54 mV below their high
            # ones at DC and the canaries have flipped, so the code is at the
            # cells' own limit and below the canary's: it gives no point.
            print(f"block code {code} left out: {error}")
            continue
        held.append(code)
    if len(held) < 2:
        raise ngspice.SimulationError(f"the block rows hold their data at {len(held)} of the codes, not two")
    flat = flat_deck(environment, gmin).solve("flat", folder)
    return block_leakage(values, flat, devices, held)


# Transistor run of the whole array

def array_deck(environment, code, gmin):
    """The 16 rows and the canary row dormant at a code, on shared bitlines precharged to VDDH."""
    drawn = macro.drawn_row(environment.netlist)
    devices = {"row": macro.row_headers(environment.netlist),
               "canary": macro.row_headers(environment.netlist, "canary_row")}
    level = model.code_vddl(code, environment.vref)
    deck = Deck(f"whole array dormant at code {code}", environment, gmin)
    drivers(deck, dec_b=True, pre_b=False, cal=False)
    deck.add("Rwla vddh wla 100k")
    generator(deck, "", code, environment.vref)
    deck.save("vddl", "v(vddl)")
    deck.add("Vvddl vddl vddl_array 0")
    deck.save("from_vddl", "i(vvddl)")
    precharged(deck, "")
    for row in range(ROWS):
        deck.add(f"Xrow{row} dec_b {bitlines('')} wla vddh vddh vddl_array 0 sram_row")
        headers(deck, f"xrow{row}", devices["row"])
        cell_nodes(deck, f"xrow{row}", drawn, checkerboard(row), level)
    deck.add(f"Xcanary dec_b cal {bitlines('')} wla vddh vddh vddl_array 0 canary_row")
    headers(deck, "xcanary", devices["canary"])
    cell_nodes(deck, "xcanary", False, ONES, level)
    return deck, devices


def array_leakage(values, devices):
    """What the array and headers draw, counted as the leakage bench counts it, in amperes."""
    header = sum(header_current(values, f"xrow{row}", devices["row"]) for row in range(ROWS))
    header += header_current(values, "xcanary", devices["canary"])
    from_vddl = values["from_vddl"]
    return {"vddl": values["vddl"], "header": header, "bitlines": values["bitlines"], "from_vddl": from_vddl,
            "total": header + values["bitlines"] + max(from_vddl, 0.0)}


def array_runs(environment, code, gmins, folder):
    """The array's leakage at each gmin, every operating point started from one settling run at the first."""
    deck, devices = array_deck(environment, code, gmins[0])
    return [array_leakage(values, devices) for values in deck.solve("array", folder, gmins)]


# Butterflies of the hold model

def butterfly_deck(environment, halves, codes, title):
    """The hold bench's open-loop halves at each code, with the kit's mismatch on."""
    preamble = ("* The bench runs no mismatch sample, so its butterflies turn the kit's\n"
                "* mismatch on themselves, drawn from the run's fixed seed.\n"
                ".param MC_MM_SWITCH=1\n")
    return hold_bench.deck(environment, halves, codes, title, BUTTERFLY_GMIN, preamble)


def halves():
    cells = [(f"a{i}", "half_cell") for i in range(CELLS)] + [(f"b{i}", "half_cell") for i in range(CELLS)]
    return cells + hold_bench.canary_halves()


def spread(levels, margins):
    """Mean and sigma of margins[cell][point] at each VDDL level; every cell must hold."""
    margins = np.asarray(margins, dtype=float)
    if margins.ndim != 2 or margins.shape[0] < 2 or margins.shape[1] != len(levels):
        raise ValueError("margins need two cells or more at every level")
    if np.any(margins <= 0):
        cell, point = np.argwhere(margins <= 0)[0]
        raise ValueError(f"cell {cell} holds no margin at {1000 * levels[point]:.1f} mV, "
                         "so a straight line through the butterfly codes would not describe it")
    return {"vddl_v": [float(level) for level in levels],
            "mean_v": [float(value) for value in margins.mean(axis=0)],
            "sigma_v": [float(value) for value in margins.std(axis=0, ddof=1)],
            "samples": int(margins.shape[0])}


def held_spread(levels, margins, what):
    """Spread over the codes at which every one of margins[sample][code] holds, two or more.

    Below the lowest such code some sample has lost its lobe, and a lost
    lobe's zero would bend the straight segments that the model draws.
    """
    margins = np.asarray(margins, dtype=float)
    held = [k for k in range(len(levels)) if np.all(margins[:, k] > 0)]
    if len(held) < 2:
        raise ValueError(f"the {what} all hold at {len(held)} of the butterfly codes, not two")
    return spread(np.asarray(levels)[held], margins[:, held])


def cell_spread(folder, codes):
    names = [name for name, _ in halves()]
    levels, tables = hold_post.sweeps(folder, codes, names)
    margins = [[hold_margin(table["time"], table[f"a{i}"], table[f"b{i}"]) for table in tables]
               for i in range(CELLS)]
    return held_spread(levels, margins, "cells")


def canary_spread(folder, codes):
    """A canary's margin is the lobe in which it holds the one that it loses first."""
    names = [name for name, _ in halves()]
    levels, tables = hold_post.sweeps(folder, codes, names)
    margins = [[lobes(table["time"], table[f"ka{i}"], table[f"kb{i}"])[0] for table in tables]
               for i in range(hold_post.CANARIES)]
    return held_spread(levels, margins, "canaries")


def hold_parameters(environment, folder):
    """Runs the butterflies; returns the hold section."""
    codes = BUTTERFLY_CODES
    ngspice.run(butterfly_deck(environment, halves(), codes, "model block run, mismatched cells and canaries"),
                "butterflies", folder)
    return {"cells": cell_spread(folder, codes), "canaries": canary_spread(folder, codes)}


def parameters(environment, gmin, leakage_part, hold_part):
    if environment.temp is None:
        raise ngspice.SimulationError("SIGNOFF_TEMP is not set, so the block runs' temperature is unknown")
    return {"format": model.FORMAT, "corner": environment.corner, "temp": environment.temp,
            "vdd": environment.vdd, "vref": environment.vref, "gmin": gmin,
            "leakage": leakage_part, "hold": hold_part}
