#!/usr/bin/env python3
"""Datasheet plots from the waveforms of a sign-off run, written by `make plots`."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hagstone.table import read_table  # noqa: E402

SEARCH = ["vddl", "q", "qb", "code3", "code2", "code1", "code0", "locked"]
EDGES = ["vddh", "wl", "vcell", "canary_wl", "canary_vcell"]


def calibration(runs, corner, png):
    """VDDL, the code and one canary cell through the controller's search."""
    table = read_table(runs / "calibration" / corner / "controller" / "search", SEARCH)
    time = table["time"] * 1e6
    code = sum((table[f"code{bit}"] > 0.5) * (1 << bit) for bit in range(4))
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2))
    upper.plot(time, table["q"], label="canary cell 0, q")
    upper.plot(time, table["qb"], label="canary cell 0, qb")
    upper.plot(time, table["vddl"], "k--", linewidth=1, label="VDDL")
    upper.set_ylabel("V")
    upper.legend(fontsize=8, loc="upper right")
    lower.step(time, code, where="post", color="black")
    lower.set_ylabel("code")
    lower.set_xlabel("time after power-up (us)")
    lower.set_ylim(-0.5, 15.5)
    lower.set_xlim(left=2)
    upper.set_title(f"Calibration search at {corner}, transistors with the controller RTL", fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    plt.close(figure)


def edges(runs, corner, png):
    """Far-end wordline and VCELL of the drawn row on select and deselect, codes 15 and 0."""
    figure, axes = plt.subplots(1, 2, sharey=True, figsize=(6.4, 3.2))
    for axis, code in zip(axes, (15, 0)):
        table = read_table(runs / "row_edges" / corner / f"edges_{code}", EDGES)
        time = table["time"] * 1e9
        axis.plot(time, table["vcell"], label="VCELL, far end")
        axis.plot(time, table["wl"], label="wordline, far end")
        axis.set_title(f"code {code}", fontsize=9)
        axis.set_xlabel("time (ns)")
        axis.set_xlim(18, 48)
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=8, loc="center right")
    figure.suptitle(f"Drawn row, extracted, at {corner}", fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    plt.close(figure)


def leakage(runs, png):
    """Array leakage against VDDL from the model at each corner, with the transistor run at the lock."""
    import json
    from hagstone import model
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    drawn = []
    for corner in ("ss", "fs", "tt", "sf", "ff"):
        try:
            parameters = model.load(runs / "model" / corner / "model_parameters.json")
            array = json.loads((runs / "model" / corner / "array.json").read_text())
        except (model.ParameterError, OSError, ValueError) as error:
            print(f"plots: no leakage curve at {corner}: {error}")
            continue
        drawn.append(corner)
        vddl = [0.29 + 0.005 * k for k in range(86)]
        line, = axis.semilogy([1000 * v for v in vddl],
                              [1e9 * model.array_leakage(parameters, v)["total"] for v in vddl],
                              label=f"{corner}, model")
        axis.semilogy([1000 * array["vddl_v"]], [1e9 * array["total_a"]], "o", color=line.get_color())
        axis.axhline(1e9 * model.array_leakage(parameters, 0.5)["flat"], color=line.get_color(),
                     linestyle=":", linewidth=1)
    if not drawn:
        sys.exit("plots: no corner of the model bench could be read")
    axis.set_xlabel("VDDL (mV)")
    axis.set_ylabel("array leakage (nA)")
    axis.set_title("Dormant array from the model (lines), whole array on transistors at the lock (dots),\n"
                   "flat array at VDDH (dotted)", fontsize=9)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    runs = Path("build/signoff/sram/spec")
    parser.add_argument("--calibration", type=Path, default=runs,
                        help="spec folder of the run that holds the calibration bench")
    parser.add_argument("--edges", type=Path, default=runs,
                        help="spec folder of the run that holds the row_edges bench")
    parser.add_argument("--model", type=Path, default=runs,
                        help="spec folder of the run that holds the model bench")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--plots", nargs="+", choices=("calibration", "edges", "leakage"),
                        default=("calibration", "edges", "leakage"))
    arguments = parser.parse_args()
    if "calibration" in arguments.plots:
        calibration(arguments.calibration, "ff", arguments.out / "calibration_search.png")
    if "edges" in arguments.plots:
        edges(arguments.edges, "tt", arguments.out / "row_edges.png")
    if "leakage" in arguments.plots:
        leakage(arguments.model, arguments.out / "leakage.png")


if __name__ == "__main__":
    main()
