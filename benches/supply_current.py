#!/usr/bin/env python3
"""supply_current bench: the whole macro at code 0, 10 MHz, reads and writes in turn."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hagstone import macro, ngspice  # noqa: E402
from hagstone.measure import average  # noqa: E402

IDLE = 2
PAIRS = 4
CODE = 0


def main():
    environment = ngspice.Environment()
    cycles = [dict(cen=1, we=0, canary=0, a=0, din=0)] * IDLE
    for pair in range(PAIRS):
        row = 2 * pair
        word = 0x5555 if pair % 2 else 0xAAAA
        cycles += [dict(cen=0, we=1, canary=0, a=row, din=word),
                   dict(cen=0, we=0, canary=0, a=row + 1, din=0)]
    text = macro.deck(environment, CODE, cycles, "supply current at 10 MHz", bypass=True)
    ngspice.run(text, "supply", environment.folder)
    table = macro.waves(environment.folder)

    # Average over whole cycles after the first pair, which still carries the
    # start-up of the input registers and the first precharge.
    start = macro.rise_time(IDLE + 2)
    stop = macro.rise_time(IDLE + 2 * PAIRS)
    drawn = -(table["idd"] + table["iref"])
    mean = average(table["time"], drawn, start, stop)
    reference, deviation, peak = macro.vddl_deviation(table, macro.rise_time(IDLE), start, stop)
    print(f"idd_ua = {mean * 1e6:.3f}")
    print(f"vddl_idle_v = {reference:.4f}")
    print(f"vddl_deviation_mean_mv = {deviation * 1e3:.3f}")
    print(f"vddl_deviation_peak_mv = {peak * 1e3:.3f}")


if __name__ == "__main__":
    main()
