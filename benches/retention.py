#!/usr/bin/env python3
"""retention bench: the whole macro into retention after a write, held there, and out by CEN and by RET."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hagstone import calibration, canary, macro, ngspice, stimulus  # noqa: E402
from hagstone.measure import crossing, lost_cells, value_at  # noqa: E402
from hagstone.table import read_point  # noqa: E402

HELD = 2
WRITTEN = 5
READS = {"cen": (WRITTEN, 12), "ret": (9, 0)}
IDLE = dict(cen=1, we=0, canary=0, a=0, din=0)

# A reltol of 1e-4 or 1e-5 ran the operating point at ss into 400 Newton
# iterations that ended with every cell at its metastable point, so the
# settled point tightens gmin and abstol alone, a hundredfold.
GMIN = 1e-15
POINTS = (f"gmin={GMIN:g} abstol={GMIN:g}", f"gmin={GMIN / 100:g} abstol={GMIN / 100:g}")
CURRENT_AGREEMENT = 0.01
SHIFT_AGREEMENT = 0.1e-3

# The decks integrate by gear: with the trapezoidal rule the stopped clock's
# long steps rang, 0.4 mA on VDDH and 70 mV on the clock delay, and the
# entry's last point carried the ringing. With it and ngspice's 100 Newton
# iterations the operating point that started from that point fell to gmin
# stepping at tt.
SETTINGS = ("itl1=400", "method=gear")
MAX_STEP = 200e-9

HOLD = 1e-6
RET_AFTER_WRITE = 2e-9
# Leaving retention lifts VDDL by up to about 70 mV for a few microseconds while
# the tail returns to its active bias. An operating point started before VDDL
# is back can flip the weakest cells on its way there.
ACTIVE_HOLD = 5e-6
VDDL_FLOOR = -10e-3
RECOVERED = 0.95
WORDLINES = [f"{row}.wl" for row in macro.row_names()]

# Leaving by RET: RET falls LEAD before the first read's edge and CEN falls
# for that read half of LEAD later, so VDDR comes back on RET alone.
CEN_AFTER_RET = macro.LEAD / 2


def stored(row):
    """Checkerboard with the row's number in bits 8 to 11, so that no two rows hold the same word."""
    return (0x5555 if row % 2 == 0 else 0xAAAA) ^ (row << 8)


def initial():
    return {(row, column): (stored(row) >> column) & 1
            for row in range(macro.ROWS) for column in range(macro.COLUMNS)}


def expected():
    """Every bit once the write before retention has inverted the written row."""
    bits = initial()
    for column in range(macro.COLUMNS):
        bits[(WRITTEN, column)] ^= 1
    return bits


def word(bits, row):
    return sum(bits[(row, column)] << column for column in range(macro.COLUMNS))


def probes(drawn):
    pairs = [("vddr", "v(xmacro.vddr)"), ("rm", "v(xmacro.rm)"), ("rbias", "v(xmacro.rbias)"),
             ("cen", "v(cen)"), ("ret", "v(ret)")]
    for row in range(macro.ROWS):
        for column in range(macro.COLUMNS):
            for side in ("q", "qb"):
                pairs.append((f"xrow{row}.{side}{column}",
                              f"v({macro.cell_node(f'xmacro.xrow{row}', column, side, drawn)})"))
    return pairs


def cell_levels(values, index=None):
    """(q, qb) of every stored bit, at one sample of a table or at an operating point."""
    def level(name):
        return values[name] if index is None else values[name][index]
    return {(row, column): (level(f"xrow{row}.q{column}"), level(f"xrow{row}.qb{column}"))
            for row in range(macro.ROWS) for column in range(macro.COLUMNS)}


def pin(first, *changes):
    """A pin's points from its first level (0 or 1) and its (time, level) changes."""
    def points(vdd):
        found = [(0.0, vdd * first)]
        for when, level in changes:
            found += [(when, found[-1][1]), (when + stimulus.EDGE, vdd * level)]
        return found
    return points


def clock_from(cycle, count):
    """Clock pulses at cycles cycle to count - 1 only."""
    return lambda vdd: stimulus.clock(macro.PERIOD, macro.HIGH, macro.rise_time(cycle), count - cycle, vdd)


def run(environment, code, name, cycles, pins, stop, extra, **options):
    """One deck of the whole macro; returns its folder."""
    folder = environment.folder / name
    points = {key: make(environment.vdd) for key, make in pins.items()}
    text = macro.deck(environment, code, cycles, f"retention, {name}", extra_nodes=extra, gmin=GMIN,
                      stop=stop, pins=points, max_step=MAX_STEP, settings=SETTINGS, **options)
    ngspice.run(text, name, folder)
    return folder


def operating_points(folder, extra):
    names = [name for name, _ in macro.nodes(extra)]
    return [read_point(folder / f"point{k}.txt", names) for k in range(len(POINTS))]


def drawn_current(values):
    """VDDH and VREF together, into the macro's pins."""
    return -(values["idd"] + values["iref"])


def reads(table, cycles, first, bits, vdd):
    """(edge, row, expected, word, undecided) of every read from cycle first on."""
    found = []
    for cycle in range(first, len(cycles)):
        if cycles[cycle]["cen"] or cycles[cycle]["we"]:
            continue
        row = cycles[cycle]["a"]
        edge = crossing(table["time"], table["clk"], vdd / 2, "rise", after=macro.rise_time(cycle) - 5e-9)
        read, undecided = macro.word_at(table, macro.rise_time(cycle) + macro.SAMPLE, vdd)
        found.append((edge, row, word(bits, row), read, undecided))
    return found


def dout_changes(table, instant, vdd):
    """Bits of DOUT that no longer hold HELD's word."""
    read, undecided = macro.word_at(table, instant, vdd)
    return bin((read ^ stored(HELD)) | undecided).count("1")


def retained(rm, vdd, where):
    if rm < 0.9 * vdd:
        raise ngspice.SimulationError(f"{where}: RM is low, so the macro is not in retention")


def entry(environment, code, extra):
    """Read HELD, write WRITTEN, and raise CEN and RET just after the write's edge; the clock then stops.

    Only the registered CEN keeps the macro out of retention until the write's
    window has closed, and the next edge lets it in.
    """
    vdd = environment.vdd
    cycles = [dict(IDLE, cen=0, a=HELD), dict(IDLE, cen=0, we=1, a=WRITTEN, din=word(expected(), WRITTEN)),
              IDLE]
    rise = macro.rise_time(1) + RET_AFTER_WRITE
    stop = macro.rise_time(2) + HOLD
    folder = run(environment, code, "entry", cycles, {"ret": pin(0, (rise, 1)), "cen": pin(0, (rise, 1))},
                 stop, extra, initial=initial(), last_point="entry.raw")
    table = macro.waves(folder, extra)

    # data at the start, RM at the end
    preset = lost_cells(initial(), cell_levels(table, 0))
    if preset:
        raise ngspice.SimulationError(f"entry: {len(preset)} preset cells lost at the start, first {preset[0]}")
    retained(table["rm"][-1], vdd, "entry, at its end")
    if value_at(table["time"], table["rm"], macro.rise_time(2) - 1e-9) > 0.1 * vdd:
        raise ngspice.SimulationError("entry: RM rose before the clock edge after the write")
    found = reads(table, cycles, 0, initial(), vdd)
    return {
        "table": table,
        "lost": set(lost_cells(expected(), cell_levels(table, -1))) | macro.wrong_cells(found),
        "start": macro.starting_levels(macro.last_levels(folder / "entry.raw")),
        "wordline": macro.highest(table, WORDLINES, macro.rise_time(2), stop),
        "dout": dout_changes(table, stop, vdd),
    }


def hold(environment, code, extra, start):
    """Operating points of retention from the entry's last point; the first one's every level as well."""
    folder = run(environment, code, "retention", [IDLE, IDLE], {"ret": pin(1), "clk": clock_from(1, 2)},
                 macro.rise_time(1), extra, nodesets=start, operating_points=POINTS, transient=False,
                 last_point="retention.raw")
    points = operating_points(folder, extra)
    for k, point in enumerate(points):
        retained(point["rm"], environment.vdd, f"retention operating point {k}")
    return points, macro.starting_levels(macro.last_levels(folder / "retention.raw"))


def leave(environment, code, extra, start, by):
    """From retention, leave by CEN or by RET LEAD before the first read's edge, then read READS[by].

    Leaving by RET ends in the active idle state, and its last point starts
    that state's operating points.
    """
    vdd = environment.vdd
    cycles = [IDLE] + [dict(IDLE, cen=0, a=row) for row in READS[by]]
    wake = macro.rise_time(1) - macro.LEAD
    options = {"nodesets": start}
    if by == "cen":
        pins = {"ret": pin(1)}
        stop = macro.rise_time(len(cycles))
    else:
        pins = {"ret": pin(1, (wake, 0)),
                "cen": pin(1, (wake + CEN_AFTER_RET, 0), (macro.rise_time(len(cycles)) - macro.LEAD, 1))}
        cycles.append(IDLE)
        stop = macro.rise_time(len(cycles) - 1) + ACTIVE_HOLD
        options["last_point"] = "active.raw"
    pins["clk"] = clock_from(1, len(cycles))
    name = f"out_by_{by}"
    folder = run(environment, code, name, cycles, pins, stop, extra, **options)
    table = macro.waves(folder, extra)
    time = table["time"]

    # the pin that ends retention, and RM after it
    retained(table["rm"][0], vdd, f"{name}, at its start")
    pin_time = crossing(time, table[by], vdd / 2, "fall", after=wake - 5e-9)
    rm_low = crossing(time, table["rm"], vdd / 2, "fall", after=pin_time - 5e-9)
    if by == "ret" and rm_low > wake + CEN_AFTER_RET:
        raise ngspice.SimulationError(f"{name}: RM fell {(rm_low - pin_time) * 1e9:.2f} ns after RET, after CEN")

    # reads, supplies at the first edge, cells at both ends
    found = reads(table, cycles, 1, expected(), vdd)
    first_edge = found[0][0]
    lost = set(lost_cells(expected(), cell_levels(table, 0))) | set(lost_cells(expected(), cell_levels(table, -1)))
    result = {
        "table": table,
        "lost": lost | macro.wrong_cells(found),
        "wake": macro.first_right(found, pin_time),
        "vddr_wake": crossing(time, table["vddr"], RECOVERED * vdd, "rise", after=pin_time) - pin_time,
        "vddl_at_edge": value_at(time, table["vddl"], first_edge),
        "rm_delay": rm_low - pin_time,
        "wordline": macro.highest(table, WORDLINES, 0.0, first_edge),
        "dout": dout_changes(table, first_edge, vdd),
    }
    if by == "ret":
        result["start"] = macro.starting_levels(macro.last_levels(folder / "active.raw"))
    return result


def active(environment, code, extra, start):
    """Operating points of the active idle state (RET low, CEN high, clock stopped) from a last point."""
    folder = run(environment, code, "active", [IDLE, IDLE], {"ret": pin(0), "clk": clock_from(1, 2)},
                 macro.rise_time(1), extra, nodesets=start, operating_points=POINTS, transient=False)
    points = operating_points(folder, extra)
    for k, point in enumerate(points):
        if point["rm"] > 0.1 * environment.vdd:
            raise ngspice.SimulationError(f"active operating point {k}: RM is high")
    return points


def rounded(value, scale, digits):
    """A figure rounded to its digits, so that a value that rounds to zero prints without a sign."""
    return f"{round(value * scale, digits) + 0.0:.{digits}f}"


def main():
    environment = ngspice.Environment()
    found = canary.search(environment, environment.folder / "search")
    code = found["locked_code"]
    extra = probes(macro.drawn_row(environment.netlist))

    # into retention, held, and out both ways
    entered = entry(environment, code, extra)
    retention, start = hold(environment, code, extra, entered["start"])
    by_cen = leave(environment, code, extra, start, "cen")
    by_ret = leave(environment, code, extra, start, "ret")
    idle = active(environment, code, extra, by_ret["start"])

    # data, current and VDDL over every run
    cases = (entered, by_cen, by_ret)
    lost = set().union(*(case["lost"] for case in cases))
    for point in retention + idle:
        lost |= set(lost_cells(expected(), cell_levels(point)))
    current = [drawn_current(point) for point in retention]
    shift = [r["vddl"] - a["vddl"] for r, a in zip(retention, idle)]
    target = calibration.code_volts(code)
    lowest = min([float(case["table"]["vddl"].min()) for case in cases]
                 + [point["vddl"] for point in retention + idle]) - target
    wakes = {by: case["wake"] for by, case in zip(READS, cases[1:])}
    at_edge = max((case["vddl_at_edge"] - idle[0]["vddl"] for case in cases[1:]), key=abs)
    changed = sum(case["dout"] for case in cases)

    for name, value in found.items():
        print(f"{name} = {value:g}")
    print(f"idd_ua = {current[0] * 1e6:.4f}")
    print(f"idd_settled_ua = {current[1] * 1e6:.4f}")
    print(f"idd_active_ua = {drawn_current(idle[0]) * 1e6:.4f}")
    print(f"vddr_retention_mv = {retention[0]['vddr'] * 1e3:.3f}")
    print(f"vddl_retention_v = {retention[0]['vddl']:.5f}")
    print(f"vddl_active_v = {idle[0]['vddl']:.5f}")
    print(f"vddl_shift_mv = {rounded(shift[0], 1e3, 3)}")
    print(f"vddl_shift_mag_mv = {abs(shift[0]) * 1e3:.3f}")
    print(f"vddl_shift_settled_mv = {rounded(shift[1], 1e3, 3)}")
    print(f"bits_lost = {len(lost)}")
    print(f"dout_bits_changed = {changed}")
    for by, wake in wakes.items():
        if wake is None:
            print(f"no read after leaving by {by.upper()} returned its word")
        else:
            print(f"wake_by_{by}_ns = {wake * 1e9:.3f}")
    if None not in wakes.values():
        print(f"wake_ns = {max(wakes.values()) * 1e9:.3f}")
    print(f"vddr_wake_ns = {max(case['vddr_wake'] for case in cases[1:]) * 1e9:.3f}")
    print(f"rm_fall_ns = {max(case['rm_delay'] for case in cases[1:]) * 1e9:.3f}")
    print(f"vddl_wake_mv = {rounded(at_edge, 1e3, 3)}")
    print(f"vddl_low_mv = {rounded(lowest, 1e3, 3)}")
    print(f"wl_max_mv = {rounded(max(case['wordline'] for case in cases), 1e3, 3)}")
    if lost:
        print(f"bits lost or changed, the first of {len(lost)}: "
              + ", ".join(f"row {r} column {c}" for r, c in sorted(lost)[:16]))

    # runs that void every figure
    failures = []
    if abs(current[1] - current[0]) > CURRENT_AGREEMENT * abs(current[0]):
        failures.append(f"idd_ua moves from {current[0] * 1e6:.4f} to {current[1] * 1e6:.4f} at {POINTS[1]}")
    if abs(shift[1] - shift[0]) > SHIFT_AGREEMENT:
        failures.append(f"vddl_shift_mv moves from {shift[0] * 1e3:.3f} to {shift[1] * 1e3:.3f} at {POINTS[1]}")
    if changed:
        failures.append(f"DOUT changed {changed} bits of the word it holds through retention")
    if lowest < VDDL_FLOOR:
        failures.append(f"VDDL falls {-lowest * 1e3:.1f} mV below code {code}'s {target:.4f} V")
    if failures:
        sys.exit("; ".join(failures))


if __name__ == "__main__":
    main()
