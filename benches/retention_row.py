#!/usr/bin/env python3
"""retention_row bench: an ordinary row, the canary row and the decoder in retention, codes 15 and 0."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hagstone import ngspice  # noqa: E402
from hagstone.measure import worst  # noqa: E402
from hagstone.table import TableError, read_point  # noqa: E402

CODES = (15, 0)
COLUMNS = 16
ROWS = ("xrow", "xcanary")
GMIN = 1e-15


def probes():
    """(name, vector) pairs read at each operating point."""
    pairs = [("vddl", "v(vddl)"), ("vddr", "v(vddr)")]
    for row in ROWS:
        pairs += [(f"{row}.wl", f"v({row}.wl)"), (f"{row}.vcell", f"v({row}.vcell)")]
    pairs += [(f"dec_b{r}", f"v(dec_b{r})") for r in range(16)] + [("dec_bc", "v(dec_bc)")]
    return pairs


def deck(environment, code):
    vdd = environment.vdd
    bitlines = " ".join(f"bl{c} blb{c}" for c in range(COLUMNS))
    selects = " ".join(f"dec_b{r}" for r in range(16))
    lines = [f"retention_row at code {code}\n", environment.includes(),
             f".option klu gmin={GMIN:g} abstol={GMIN:g}\n",
             f"Vvddh vddh 0 {vdd}\n",
             f"Vvref vref_source 0 {environment.vref:g}\nRvref vref_source vref 1k\n"]

    lines.append("\n* generator at its retention bias, power switch off\n")
    for bit in range(4):
        lines.append(f"Rcode{bit} {'vddh' if (code >> bit) & 1 else '0'} code{bit} 1k\n")
    lines.append("Rbias vddh rbias 10k\nRrm vddh rm 10k\n")
    lines.append("Xgenerator vref code0 code1 code2 code3 rbias vddl vddh 0 vddl_gen\n")
    lines.append("Xswitch rm vddr vddh 0 power_switch\n")

    lines.append("\n* decoder with the access window closed and row 5 addressed\n")
    lines.append("Xwindow_driver vddh 0 0 vddh vddh en sky130_fd_sc_hd__inv_2\n")
    lines.append("Xcanary_driver vddh 0 0 vddh vddh canary_select sky130_fd_sc_hd__inv_2\n")
    for bit, level in enumerate(("vddh", "0", "vddh", "0")):
        lines.append(f"Raddress{bit} {level} a{bit} 10k\n")
    lines.append(f"Xdecoder a0 a1 a2 a3 canary_select en {selects} dec_bc vddh vddr 0 decoder\n")

    lines.append("\n* rows on precharged bitlines, calibration finished\n")
    lines.append(f"Xrow dec_b5 {bitlines} wla vddh vddr vddl 0 sram_row\n")
    lines.append(f"Xcanary dec_bc cal {bitlines} wla vddh vddr vddl 0 canary_row\n")
    lines.append("Rcal 0 cal 10k\nRwla vddh wla 100k\n")
    lines.append("Xprecharge_driver vddh 0 0 vddh vddh pre_b sky130_fd_sc_hd__inv_4\n")
    for c in range(COLUMNS):
        lines.append(f"Xprecharge{c} bl{c} blb{c} pre_b vddh precharge\n")

    vectors = " ".join(vector for _, vector in probes())
    lines.append(f".save {vectors}\n.control\nop\nwrdata point.txt {vectors}\n.endc\n.end\n")
    return "".join(lines)


def main():
    environment = ngspice.Environment()
    names = [name for name, _ in probes()]
    wordlines, raised, selects = {}, {}, {}
    for code in CODES:
        folder = environment.folder / f"code{code}"
        ngspice.run(deck(environment, code), "retention", folder)
        point = read_point(folder / "point.txt", names)
        for row in ROWS:
            wordlines[f"{row} code {code}"] = point[f"{row}.wl"]
            raised[f"{row} code {code}"] = point[f"{row}.vcell"] - point["vddl"]
        for name in names:
            if name.startswith("dec_b"):
                selects[f"{name} code {code}"] = point[name]
        print(f"vddl_code{code}_v = {point['vddl']:.4f}")
        print(f"vddr_code{code}_mv = {point['vddr'] * 1e3:.2f}")

    where, wordline = worst(wordlines, "max")
    print(f"wl_retention_mv = {wordline * 1e3:.3f}")
    print(f"highest wordline: {where}")
    _, vcell = worst(raised, "max")
    print(f"vcell_above_vddl_mv = {vcell * 1e3:.3f}")
    _, select = worst(selects, "min")
    print(f"dec_b_low_v = {select:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, TableError) as error:
        sys.exit(f"retention_row: {error}")
