#!/usr/bin/env python3
"""function bench: canary search on the small deck, then the pattern on the whole macro."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hagstone import canary, macro, ngspice, pattern  # noqa: E402
from hagstone.measure import average, worst  # noqa: E402

IDLE = 2
SETTLED_RELTOL = 1e-4

# Standby window, before the first clock edge with CEN high
STANDBY_FROM = 150e-9
STANDBY_TO = macro.START - 10e-9

# The pattern's last four accesses, repeated at the tight tolerance. The
# all-ones and all-zeros words kick the dormant rows hardest.
SETTLED_ACCESSES = pattern.accesses()[-4:]


def cycles_of(accesses):
    cycles = [dict(cen=1, we=0, canary=0, a=0, din=0)] * IDLE
    cycles += [dict(cen=0, we=int(write), canary=0, a=row, din=data if write else 0)
               for write, row, data in accesses]
    return cycles


def reads(table, accesses, vdd):
    """(cycle, row, expected, word, undecided) of every read."""
    found = []
    for index, (write, row, data) in enumerate(accesses):
        if write:
            continue
        cycle = IDLE + index
        word, undecided = macro.word_at(table, macro.rise_time(cycle) + macro.SAMPLE, vdd)
        found.append((cycle, row, data, word, undecided))
    return found


def run(environment, code, accesses, name, **options):
    """Runs accesses on the whole macro; returns bits, first wrong read, leads and VDDL figures."""
    folder = environment.folder / name
    cycles = cycles_of(accesses)
    text = macro.deck(environment, code, cycles, f"function {name} on the whole macro", **options)
    ngspice.run(text, name, folder)
    table = macro.waves(folder)
    bits, first = pattern.score(reads(table, accesses, environment.vdd))
    start = macro.rise_time(IDLE)
    stop = macro.rise_time(len(cycles))
    leads = macro.wordline_lead(table, start - 10e-9)
    tail = macro.wordline_lead(table, macro.rise_time(len(cycles) - len(SETTLED_ACCESSES)) - 10e-9)
    excursion = macro.excursion(table, "xcanary", start, stop)
    deviation = macro.vddl_deviation(table, start, start, stop)
    standby = average(table["time"], -(table["idd"] + table["iref"]), STANDBY_FROM, STANDBY_TO)
    return bits, first, leads, tail, excursion, deviation, standby


def main():
    environment = ngspice.Environment()
    found = canary.search(environment, environment.folder / "search")
    code = found["locked_code"]

    accesses = pattern.accesses()
    bits, first, leads, tail, excursion, (reference, mean, peak), _ = run(
        environment, code, accesses, "pattern", bypass=True)
    settled_bits, settled_first, settled_leads, _, settled_excursion, _, standby = run(
        environment, code, SETTLED_ACCESSES, "settled", reltol=SETTLED_RELTOL)

    row, lead = worst(leads, "max")
    _, lead_same = worst(tail, "max")
    settled_row, settled_lead = worst(settled_leads, "max")
    worst_lead, shift = macro.settled_lead(lead, lead_same, settled_lead)
    worst_excursion = max(excursion, settled_excursion, key=abs)
    reads_total = sum(1 for write, _, _ in accesses if not write) * pattern.COLUMNS
    settled_total = sum(1 for write, _, _ in SETTLED_ACCESSES if not write) * pattern.COLUMNS

    for name, value in found.items():
        print(f"{name} = {value:g}")
    print(f"bits_ok = {bits}")
    print(f"bits_read = {reads_total}")
    print(f"bits_wrong = {reads_total - bits + settled_total - settled_bits}")
    if first is not None:
        cycle, row_read, expected, word, undecided = first
        print(f"first wrong read: cycle {cycle}, row {row_read}, expected {expected:04x}, "
              f"read {word:04x}, between levels {undecided:04x}")
    if settled_first is not None:
        cycle, row_read, expected, word, undecided = settled_first
        print(f"first wrong read at reltol {SETTLED_RELTOL:g}: cycle {cycle}, row {row_read}, "
              f"expected {expected:04x}, read {word:04x}, between levels {undecided:04x}")
    print(f"wl_lead_pattern_mv = {lead * 1e3:.3f}")
    print(f"wl_lead_pattern_row = {macro.row_names().index(row)}")
    print(f"wl_lead_pattern_last_mv = {lead_same * 1e3:.3f}")
    print(f"wl_lead_settled_mv = {settled_lead * 1e3:.3f}")
    print(f"wl_lead_settled_row = {macro.row_names().index(settled_row)}")
    print(f"wl_lead_tolerance_shift_mv = {shift * 1e3:.3f}")
    print(f"wl_lead_mv = {worst_lead * 1e3:.3f}")
    print(f"canary_vcell_excursion_mv = {worst_excursion * 1e3:.3f}")
    print(f"vddl_idle_v = {reference:.4f}")
    print(f"vddl_deviation_mean_mv = {mean * 1e3:.3f}")
    print(f"vddl_deviation_peak_mv = {peak * 1e3:.3f}")
    print(f"standby_ua = {standby * 1e6:.3f}")


if __name__ == "__main__":
    main()
