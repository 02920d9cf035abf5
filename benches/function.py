#!/usr/bin/env python3
"""function bench: canary search on the small deck, then the pattern on the whole macro."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hagstone import canary, macro, ngspice, pattern  # noqa: E402
from hagstone.measure import worst  # noqa: E402

IDLE = 2


def main():
    environment = ngspice.Environment()
    folder = environment.folder
    found = canary.search(environment, folder / "search")
    code = found["locked_code"]

    accesses = pattern.accesses()
    cycles = [dict(cen=1, we=0, canary=0, a=0, din=0)] * IDLE
    cycles += [dict(cen=0, we=int(write), canary=0, a=row, din=data if write else 0)
               for write, row, data in accesses]
    text = macro.deck(environment, code, cycles, "function pattern on the whole macro")
    ngspice.run(text, "pattern", folder)
    table = macro.waves(folder)

    bits = 0
    for index, (write, row, data) in enumerate(accesses):
        if write:
            continue
        instant = macro.rise_time(IDLE + index) + macro.SAMPLE
        bits += pattern.bits_right(data, macro.word_at(table, instant, environment.vdd))
    start = macro.rise_time(IDLE)
    stop = macro.rise_time(len(cycles))
    row, lead = worst(macro.wordline_lead(table, start - 10e-9), "max")
    reference, mean, peak = macro.vddl_deviation(table, start, start, stop)

    for name, value in found.items():
        print(f"{name} = {value:g}")
    print(f"bits_ok = {bits}")
    print(f"wl_lead_mv = {lead * 1e3:.3f}")
    print(f"vddl_idle_v = {reference:.4f}")
    print(f"vddl_deviation_mean_mv = {mean * 1e3:.3f}")
    print(f"vddl_deviation_peak_mv = {peak * 1e3:.3f}")


if __name__ == "__main__":
    main()
