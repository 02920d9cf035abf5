"""Canary search on the small deck: the canary row, its columns and the generator."""
from pathlib import Path

from . import calibration, ngspice, stimulus
from .measure import value_at
from .table import read_table

COLUMNS = 16
SETTLE = 13e-6
STEP = 11e-6
WAIT = 9e-6
READ = 300e-9
READ_CYCLE = 1e-6


def step_start(step):
    return SETTLE + step * STEP


def check_time(step):
    """Instant just before the read of a step, when a flip is judged."""
    return step_start(step) + WAIT - 50e-9


def code_points(bit, vdd):
    """PWL of one code bit through the search, code 15 first and one code down a step."""
    points = [(0.0, vdd)]
    for step in range(16):
        code = 15 - step
        level = vdd if (code >> bit) & 1 else 0.0
        when = step_start(step)
        if level != points[-1][1]:
            points += [(when, points[-1][1]), (when + stimulus.EDGE, level)]
    return points


def access_points(vdd, starts, width):
    """PWL of an inverter input that pulses high for each access, so its output pulses low."""
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start, 0.0), (start + stimulus.EDGE, vdd),
                   (start + width, vdd), (start + width + stimulus.EDGE, 0.0)]
    return points


def bias_points(vdd, reads):
    """PWL of the generator's retention bias: on in the waits below code 15, off around each read.

    The macro's control raises it while CAL is high, the code is below 15 and
    the macro is idle, so a read cycle and its wordline run at the active bias.
    """
    points = [(0.0, 0.0)]
    high = step_start(1)
    for read in reads[1:]:
        points += [(high, 0.0), (high + stimulus.EDGE, vdd),
                   (read - 100e-9, vdd), (read - 100e-9 + stimulus.EDGE, 0.0)]
        high = read + READ_CYCLE
    return points


def deck(environment, gmin):
    vdd = environment.vdd
    bitlines = " ".join(f"bl{c} blb{c}" for c in range(COLUMNS))
    write_start = 12e-6
    reads = [step_start(step) + WAIT for step in range(16)]
    lines = ["canary search on the canary row, its columns and the generator\n",
             environment.includes(),
             f".option klu gmin={gmin:g} abstol={gmin:g}\n",
             f"Vvddh vddh 0 {vdd}\n",
             "Vvref vref_source 0 1.2\nRvref vref_source vref 1k\n"]

    lines.append("\n* code, stepped down from 15\n")
    for bit in range(4):
        lines.append(stimulus.pwl(f"code{bit}", f"code{bit}_source", code_points(bit, vdd)))
        lines.append(f"Rcode{bit} code{bit}_source code{bit} 1k\n")
    lines.append(stimulus.pwl("bias", "rbias", bias_points(vdd, reads)))
    lines.append("Xgenerator vref code0 code1 code2 code3 rbias vddl vddh 0 vddl_gen\n")

    lines.append("\n* canary row select, one write and then a read a step\n")
    selects = [write_start] + reads
    lines.append(stimulus.pwl("select", "select_in", access_points(vdd, selects, READ)))
    lines.append("Xselect select_in 0 0 vddh vddh dec_bc sky130_fd_sc_hd__inv_4\n")
    lines.append(stimulus.pwl("write", "write_in", access_points(vdd, [write_start - 50e-9], READ + 100e-9)))
    lines.append("Xwrite_driver write_in 0 0 vddh vddh write_b sky130_fd_sc_hd__inv_4\n")
    lines.append("Xwrite_buffer write_b 0 0 vddh vddh wen sky130_fd_sc_hd__inv_4\n")
    precharge_off = [s - 50e-9 for s in selects]
    lines.append(stimulus.pwl("precharge", "precharge_in", access_points(vdd, precharge_off, READ + 100e-9)))
    lines.append("Xprecharge_driver precharge_in 0 0 vddh vddh precharge_on sky130_fd_sc_hd__inv_4\n")
    lines.append("Xprecharge_buffer precharge_on 0 0 vddh vddh pre_b sky130_fd_sc_hd__inv_4\n")
    lines.append("Rdin vddh din 10k\n")
    lines.append("Rcal vddh cal 10k\n")

    lines.append(f"Xcanary dec_bc cal {bitlines} wla vddh vddh vddl 0 canary_row\n")
    lines.append("Rwla vddh wla 100k\nCwla wla 0 15f\n")
    for c in range(COLUMNS):
        lines.append(f"Xprecharge{c} bl{c} blb{c} pre_b vddh precharge\n")
        lines.append(f"Xwrite{c} bl{c} blb{c} din wen vddh 0 write_driver\n")
        lines.append(f"Cbl{c} bl{c} 0 10f\nCblb{c} blb{c} 0 10f\n")

    lines.append("\n* cells start holding zeros\n")
    for c in range(COLUMNS):
        lines.append(f".ic v(xcanary.xcell{c}.q)=0 v(xcanary.xcell{c}.qb)=0.7\n")

    stop = step_start(16)
    nodes = " ".join(f"v(xcanary.xcell{c}.q) v(xcanary.xcell{c}.qb)" for c in range(COLUMNS))
    lines.append(f".tran 20n {stop:.6g} 0 200n\n")
    lines.append(".control\nrun\n")
    lines.append(f"wrdata search.txt v(vddl) {nodes}\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def names():
    return ["vddl"] + [f"{side}{c}" for c in range(COLUMNS) for side in ("q", "qb")]


def first_failure(table):
    """First code at which any canary cell reads 0, or None."""
    time = table["time"]
    for step in range(16):
        instant = check_time(step)
        for c in range(COLUMNS):
            if value_at(time, table[f"q{c}"], instant) < value_at(time, table[f"qb{c}"], instant):
                return 15 - step
    return None


def written(table):
    """True when every canary cell holds a 1 after the write."""
    instant = step_start(0) - 100e-9
    time = table["time"]
    return all(value_at(time, table[f"q{c}"], instant) > value_at(time, table[f"qb{c}"], instant)
               for c in range(COLUMNS))


def search(environment, folder, gmin=1e-15):
    """Runs the search; returns the figures the benches print beside their own."""
    ngspice.run(deck(environment, gmin), "search", folder)
    return figures(folder)


def figures(folder):
    """Lock and flip of a finished search run in folder."""
    table = read_table(Path(folder) / "search.txt", names())
    if not written(table):
        raise ngspice.SimulationError("canary write failed in the search deck")
    failure = first_failure(table)
    code, error = calibration.lock_code(failure)
    vddl = value_at(table["time"], table["vddl"], check_time(15 - code))
    return {
        "flip_code": -1 if failure is None else failure,
        "locked_code": code,
        "cal_error": int(error),
        "no_flip": int(failure is None),
        "vddl_locked_v": vddl,
    }
