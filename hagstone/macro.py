"""Decks of the whole macro driven through kit inverters."""
import re
from pathlib import Path

import numpy as np

from . import calibration, stimulus
from .measure import MeasureError, average, value_at
from .table import read_table

ROWS = 16
COLUMNS = 16
PERIOD = 100e-9
HIGH = 50e-9
START = 300e-9
LEAD = 50e-9
SAMPLE = 90e-9
DOUT_FF = 15
MAX_STEP = 20e-9
LOW_SHARE = 0.2
HIGH_SHARE = 0.8


def ports():
    return ("clk cen we canary cal ret " + " ".join(f"a{b}" for b in range(4)) + " "
            + " ".join(f"din{c}" for c in range(COLUMNS)) + " "
            + " ".join(f"dout{c}" for c in range(COLUMNS)) + " "
            + " ".join(f"code{b}" for b in range(4)) + " vref vddh 0")


def row_names():
    return [f"xrow{r}" for r in range(ROWS)] + ["xcanary"]


def subcircuit(netlist, name):
    """Body of the first definition of a subcircuit in a netlist file."""
    text = Path(netlist).read_text(errors="replace")
    match = re.search(rf"^\.subckt {name}\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if match is None:
        raise ValueError(f"{netlist} defines no {name}")
    return match.group(1)


def drawn_row(netlist):
    """True when the netlist's sram_row is a flat extraction, whose cell nodes read xcell0_q."""
    return re.search(r"\bxcell\d+_qb?\b", subcircuit(netlist, "sram_row")) is not None


def _headers(body, gate):
    """Names and models of the pfets in body driven by gate with a terminal on vcell."""
    found = []
    for line in body.splitlines():
        words = line.lower().split()
        if len(words) < 6 or not words[0].startswith("x") or "pfet" not in words[5]:
            continue
        if words[2] == gate and "vcell" in (words[1], words[3]):
            found.append(f"{words[0]}.m{words[5]}")
    return found


def row_headers(netlist, row="sram_row"):
    """Paths of the header devices inside one row, schematic or extracted, whatever their pfet."""
    if row == "sram_row" and drawn_row(netlist):
        found = _headers(subcircuit(netlist, row), "xfront_hg")
    else:
        subcircuit(netlist, row)
        found = [f"xfront.{path}" for path in _headers(subcircuit(netlist, "row_front"), "hg")]
    if not found:
        raise ValueError(f"{netlist}: {row} has no header device")
    return found


def cell_node(row_path, column, side, drawn):
    """Node of a stored bit; the extraction flattens xcell0/q into xcell0_q."""
    separator = "_" if drawn else "."
    return f"{row_path}.xcell{column}{separator}{side}"


def deck(environment, code, cycles, title, initial=None, extra_nodes=(), gmin=None,
         reltol=None, bypass=False, stop=None, pins=None, max_step=MAX_STEP, nodesets=None,
         last_point=None, operating_points=(), transient=True, settings=()):
    """Deck of the macro at a VDDL code running cycles, a list of input dicts.

    Each dict has cen, we, canary, a and din for one clock cycle. initial maps
    (row, column) to the bit a cell holds at the start.
    Without it no cell is preset, and every cell starts balanced until its row
    is written. stop ends the run early, in seconds.

    pins maps clk, ret or an input to PWL points at the pin, which replace
    its clock pulses, its tie to VSS or its levels from cycles. nodesets maps
    a node to its level for the operating point that starts the run.
    operating_points lists option settings, one operating point each,
    solved after the run from the same start and written to point0.txt,
    point1.txt and so on; transient=False leaves the run out. last_point
    names a binary raw file that gets every node and source current of the
    run, or of the first operating point without a run, for runs and
    operating points started from its last point. settings are further
    options.
    """
    pins = pins or {}
    vdd = environment.vdd
    count = len(cycles)
    if stop is None:
        stop = START + count * PERIOD
    options = ["klu"]
    if reltol is not None:
        options.append(f"reltol={reltol:g}")
    if bypass:
        options.append("bypass=1")
    options += list(settings)
    lines = [f"{title}\n", environment.includes("sram_macro.spice"),
             f".option {' '.join(options)}\n"]
    if gmin is not None:
        lines.append(f".option gmin={gmin:g} abstol={gmin:g}\n")
    lines.append(f"Vvddh vddh 0 {vdd}\n")
    lines.append(f"Vdrive drive 0 {vdd}\n")
    lines.append("Vvref vref_source 0 1.2\nRvref vref_source vref 1k\n")

    lines.append("\n* calibration finished, canary aid off\n")
    lines.append("Rcal 0 cal 10k\n")
    if "ret" not in pins:
        lines.append("\n* retention not requested\n")
        lines.append("Rret 0 ret 10k\n")

    lines.append("\n* code, held through 10 kOhm\n")
    for bit in range(4):
        rail = "drive" if (code >> bit) & 1 else "0"
        lines.append(f"Rcode{bit} {rail} code{bit} 10k\n")

    lines.append("\n* inputs through kit inverters, sources inverted\n")
    inputs = {"cen": [c["cen"] for c in cycles], "we": [c["we"] for c in cycles],
              "canary": [c["canary"] for c in cycles]}
    for bit in range(4):
        inputs[f"a{bit}"] = [(c["a"] >> bit) & 1 for c in cycles]
    for bit in range(COLUMNS):
        inputs[f"din{bit}"] = [(c["din"] >> bit) & 1 for c in cycles]
    clock_points = pins.get("clk") or stimulus.clock(PERIOD, HIGH, START, count, vdd)
    lines.append(stimulus.pwl("clk", "clk_in", [(t, vdd - v) for t, v in clock_points]))
    lines.append("Xclk clk_in 0 0 drive drive clk sky130_fd_sc_hd__inv_4\n")
    unknown = set(pins) - set(inputs) - {"clk", "ret"}
    if unknown:
        raise ValueError(f"no macro input named {', '.join(sorted(unknown))}")
    if "ret" in pins:
        inputs["ret"] = None
    for name, values in inputs.items():
        if name in pins:
            points = [(t, vdd - v) for t, v in pins[name]]
        else:
            points = stimulus.levels([1 - v for v in values], PERIOD, START, vdd, LEAD)
        lines.append(stimulus.pwl(name, f"{name}_in", points))
        lines.append(f"X{name} {name}_in 0 0 drive drive {name} sky130_fd_sc_hd__inv_2\n")

    lines.append("\nXmacro " + ports() + " sram_macro\n")
    for bit in range(COLUMNS):
        lines.append(f"Cdout{bit} dout{bit} 0 {DOUT_FF}f\n")

    if initial:
        # A symmetric cell is metastable at DC, and a .nodeset let every cell
        # fall back to it. Each .ic slows every operating-point iteration, so
        # only q is held; the caller checks the data after the operating point.
        lines.append("\n* stored data\n")
        low = calibration.code_volts(code)
        drawn = drawn_row(environment.netlist)
        for (r, c), bit in sorted(initial.items()):
            if r == ROWS:
                node = cell_node("xmacro.xcanary", c, "q", drawn=False)
            else:
                node = cell_node(f"xmacro.xrow{r}", c, "q", drawn)
            lines.append(f".ic v({node})={low * bit:.3f}\n")

    if nodesets:
        lines.append("\n* starting levels\n")
        lines += [f".nodeset v({node})={level:.10g}\n" for node, level in sorted(nodesets.items())]

    vectors = " ".join(node for _, node in nodes(extra_nodes))
    lines.append(f"\n.save {'all ' if last_point else ''}{vectors}\n")
    lines.append(f".tran 50p {stop:.6g} 0 {max_step:g}\n")
    lines.append(".control\n")
    if transient:
        lines.append(f"run\nwrdata waves.txt {vectors}\n")
        if last_point:
            lines.append(f"set filetype=binary\nwrite {last_point}\n")
    for k, setting in enumerate(operating_points):
        lines.append(f"option {setting}\nop\nwrdata point{k}.txt {vectors}\n")
        if last_point and not transient and k == 0:
            lines.append(f"set filetype=binary\nwrite {last_point}\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def last_levels(path):
    """Every vector's value at the last point of an ngspice binary raw file.

    The header must name as many vectors as it counts, the data must hold
    exactly its points of real values, and every last value must be finite.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    marker = b"Binary:\n"
    with open(path, "rb") as stream:
        head = b""
        while marker not in head:
            chunk = stream.read(1 << 20)
            if not chunk:
                raise MeasureError(f"{path}: no binary data")
            head += chunk
        header = head[:head.index(marker)].decode(errors="replace").splitlines()
        data_start = head.index(marker) + len(marker)
        fields = {}
        for number, line in enumerate(header):
            if line.startswith("Variables:"):
                names = [words.split()[1] for words in header[number + 1:] if words.strip()]
                break
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
        else:
            raise MeasureError(f"{path}: no Variables section")
        if fields.get("Flags") != "real":
            raise MeasureError(f"{path}: flags {fields.get('Flags')!r}, expected real")
        try:
            count = int(fields["No. Variables"])
            points = int(fields["No. Points"])
        except (KeyError, ValueError):
            raise MeasureError(f"{path}: no count of variables or points") from None
        if count != len(names) or points < 1:
            raise MeasureError(f"{path}: {len(names)} variables named, {count} counted, {points} points")
        size = path.stat().st_size
        if size != data_start + 8 * count * points:
            raise MeasureError(f"{path}: {size - data_start} bytes of data, expected {8 * count * points}")
        stream.seek(size - 8 * count)
        values = np.frombuffer(stream.read(8 * count), dtype="<f8")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: value that is not finite at the last point")
    return dict(zip(names, values.tolist()))


def starting_levels(levels):
    """Node voltages of a last point, by node name, for .nodeset lines.

    A device's internal node is named after it with a suffix, as in
    m.xmacro.x1.msky130_fd_pr__nfet_01v8#body, and is left out. The kit
    cells' own nets end in a bare #, as in a_891_413#, and hold the
    registers' state, so they stay. A point without a node voltage is an
    error.
    """
    found = {name[2:-1]: value for name, value in levels.items()
             if name.startswith("v(") and name.endswith(")") and not re.search(r"#\w+\)$", name)}
    if not found:
        raise MeasureError("the point holds no node voltage")
    return found


def wrong_cells(reads):
    """(row, column) of every bit read wrong or between levels.

    Each read is (edge, row, expected, word, undecided).
    """
    cells = set()
    for _, row, expected, word, undecided in reads:
        for column in range(COLUMNS):
            if ((expected ^ word) | undecided) >> column & 1:
                cells.add((row, column))
    return cells


def first_right(reads, wake):
    """Time from wake to the clock edge of the first read that returned its word, or None.

    Each read is (edge, row, expected, word, undecided), in the order of the
    edges; a read whose edge comes before wake is an error.
    """
    for edge, _, expected, word, undecided in reads:
        if edge < wake:
            raise MeasureError(f"read at {edge:g} s before the wake at {wake:g} s")
        if word == expected and not undecided:
            return edge - wake
    return None


def highest(table, names, after, before):
    """Highest value of the named waveforms between after and before."""
    time = table["time"]
    mask = (time >= after) & (time <= before)
    if not np.any(mask):
        raise MeasureError("empty window")
    return max(float(np.max(table[name][mask])) for name in names)


def nodes(extra=()):
    """(name, ngspice vector) pairs saved by every macro deck."""
    pairs = [("clk", "v(clk)"), ("vddl", "v(xmacro.vddl)"),
             ("idd", "i(vvddh)"), ("iref", "i(vvref)")]
    pairs += [(f"dout{c}", f"v(dout{c})") for c in range(COLUMNS)]
    for row in row_names():
        pairs += [(f"{row}.wl", f"v(xmacro.{row}.wl)"), (f"{row}.vcell", f"v(xmacro.{row}.vcell)")]
    pairs += list(extra)
    return pairs


def waves(folder, extra=()):
    return read_table(folder / "waves.txt", [name for name, _ in nodes(extra)])


def rise_time(cycle):
    return START + cycle * PERIOD


def word_at(table, instant, vdd):
    """DOUT at an instant as (word, undecided).

    A bit is one above 80% of VDDH and zero below 20%. A bit between the two
    levels sets its place in undecided and reads as zero in word.
    """
    time = table["time"]
    word = 0
    undecided = 0
    for c in range(COLUMNS):
        level = value_at(time, table[f"dout{c}"], instant)
        if level >= HIGH_SHARE * vdd:
            word |= 1 << c
        elif level > LOW_SHARE * vdd:
            undecided |= 1 << c
    return word, undecided


def wordline_lead(table, after):
    """Worst wordline minus VCELL at the far ends over every row, in volts."""
    time = table["time"]
    mask = time >= after
    lead = {}
    for row in row_names():
        difference = table[f"{row}.wl"][mask] - table[f"{row}.vcell"][mask]
        lead[row] = float(np.max(difference))
    return lead


def excursion(table, row, after, before):
    """Far-end VCELL of a row less VDDL, its value furthest from zero, in volts."""
    time = table["time"]
    mask = (time >= after) & (time <= before)
    if not np.any(mask):
        raise MeasureError("empty window")
    difference = table[f"{row}.vcell"][mask] - table["vddl"][mask]
    return float(difference[np.argmax(np.abs(difference))])


def settled_lead(pattern_worst, pattern_same, settled_same):
    """Worst lead of a pattern run at a loose tolerance, corrected by a tight rerun.

    The rerun repeats some of the pattern's accesses. Its lead less the
    pattern's lead over the same accesses is the shift that the tolerance
    causes, and it is added to the pattern's worst when it raises it. The
    result is never below the rerun's own lead.
    """
    shift = max(settled_same - pattern_same, 0.0)
    return max(settled_same, pattern_worst + shift), shift


def vddl_deviation(table, reference_before, after, before):
    """Mean and peak of VDDL less its idle value, time-weighted, in volts."""
    time = table["time"]
    idle = time < reference_before
    reference = float(np.mean(table["vddl"][idle]))
    mean = average(time, table["vddl"], after, before) - reference
    mask = (time >= after) & (time <= before)
    deviation = table["vddl"][mask] - reference
    peak = float(deviation[np.argmax(np.abs(deviation))])
    return reference, mean, peak
