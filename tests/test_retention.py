import struct

import numpy as np
import pytest

from hagstone import macro
from hagstone.measure import MeasureError

VDD = 1.8
IDLE = dict(cen=1, we=0, canary=0, a=0, din=0)


class Environment:
    vdd = VDD

    def includes(self, *cells):
        return "* includes\n"


def raw(path, names, rows, flags="real", count=None, points=None, tail=b""):
    """A binary raw file of rows, one list of values a point, time first."""
    header = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names) if count is None else count}",
              f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    data = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data + tail)
    return path


NAMES = ["time", "v(a)", "v(b)", "i(v1)"]
ROWS = [[0.0, 0.1, 1.8, -1e-6], [1e-9, 0.2, 1.7, -2e-6], [2e-9, 0.3, 1.6, -3e-6]]


def test_last_levels_known_answer(tmp_path):
    levels = macro.last_levels(raw(tmp_path / "a.raw", NAMES, ROWS))
    assert levels == {"time": 2e-9, "v(a)": 0.3, "v(b)": 1.6, "i(v1)": -3e-6}


def test_last_levels_one_point(tmp_path):
    levels = macro.last_levels(raw(tmp_path / "a.raw", NAMES, ROWS[:1]))
    assert levels["v(b)"] == 1.8


@pytest.mark.parametrize("garble", [
    dict(tail=b"\0" * 8),
    dict(points=4),
    dict(count=5),
    dict(flags="complex"),
])
def test_last_levels_garbled_fails(tmp_path, garble):
    with pytest.raises(MeasureError):
        macro.last_levels(raw(tmp_path / "a.raw", NAMES, ROWS, **garble))


def test_last_levels_truncated_or_missing_fails(tmp_path):
    path = raw(tmp_path / "a.raw", NAMES, ROWS)
    path.write_bytes(path.read_bytes()[:-3])
    with pytest.raises(MeasureError):
        macro.last_levels(path)
    path.write_bytes(path.read_bytes().replace(b"Binary:", b"Values:"))
    with pytest.raises(MeasureError):
        macro.last_levels(path)
    with pytest.raises(MeasureError):
        macro.last_levels(tmp_path / "absent.raw")


def test_last_levels_not_finite_fails(tmp_path):
    with pytest.raises(MeasureError):
        macro.last_levels(raw(tmp_path / "a.raw", NAMES, ROWS[:2] + [[3e-9, np.nan, 1.5, 0.0]]))


def test_starting_levels_keep_nets_and_drop_device_nodes():
    levels = {"time": 1e-6, "v(xmacro.vddr)": 0.01, "i(vvddh)": -1e-6,
              "v(xmacro.xcontrol.xregcen.a_891_413#)": 1.79,
              "v(m.xmacro.xcontrol.xregcen.x0.msky130_fd_pr__pfet_01v8_hvt#body)": 1.8,
              "v(m.xmacro.x1.msky130_fd_pr__nfet_01v8#dbody)": 0.0}
    assert macro.starting_levels(levels) == {"xmacro.vddr": 0.01, "xmacro.xcontrol.xregcen.a_891_413#": 1.79}


def test_starting_levels_without_a_node_fail():
    with pytest.raises(MeasureError):
        macro.starting_levels({"time": 1e-6, "i(vvddh)": -1e-6, "v(m.x1.mn#body)": 0.0})


def read(edge, row, expected, word, undecided=0):
    return (edge, row, expected, word, undecided)


def test_wrong_cells_known_answer():
    reads = [read(1e-7, 5, 0x00FF, 0x00FF), read(2e-7, 9, 0xA3AA, 0xA3AA ^ 0x0101, 0x8000)]
    assert macro.wrong_cells(reads) == {(9, 0), (9, 8), (9, 15)}
    assert macro.wrong_cells(reads[:1]) == set()


def test_first_right_skips_a_wrong_read():
    wake = 350e-9
    reads = [read(400e-9, 5, 0x1234, 0x1234)]
    assert macro.first_right(reads, wake) == pytest.approx(50e-9)
    reads = [read(400e-9, 5, 0x1234, 0x1235), read(500e-9, 12, 0x0F0F, 0x0F0F)]
    assert macro.first_right(reads, wake) == pytest.approx(150e-9)
    reads = [read(400e-9, 5, 0x1234, 0x1234, 0x0001), read(500e-9, 12, 0x0F0F, 0x0F00)]
    assert macro.first_right(reads, wake) is None


def test_first_right_refuses_a_read_before_the_wake():
    with pytest.raises(MeasureError):
        macro.first_right([read(300e-9, 5, 0x1234, 0x1234)], 350e-9)


def test_highest_in_window():
    time = np.array([0, 1, 2, 3, 4]) * 1e-9
    table = {"time": time, "a": np.array([0.0, 0.01, 0.0, 0.5, 0.0]), "b": np.array([0.0, 0.0, 0.03, 0.0, 0.0])}
    assert macro.highest(table, ["a", "b"], 0, 2.5e-9) == pytest.approx(0.03)
    assert macro.highest(table, ["a", "b"], 0, 4e-9) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        macro.highest(table, ["a"], 5e-9, 6e-9)


def control(text):
    return text.split(".control\n")[1].split(".endc")[0].splitlines()


def test_deck_pins_replace_the_tie_and_the_levels():
    text = macro.deck(Environment(), 0, [IDLE] * 2, "deck",
                      pins={"ret": [(0.0, 0.0), (1e-7, 0.0), (1.001e-7, VDD)], "clk": [(0.0, 0.0)]})
    assert "Rret" not in text
    assert "Vret ret_in 0 pwl(0 1.8 1e-07 1.8 1.001e-07 0)" in text
    assert "Xret ret_in 0 0 drive drive ret sky130_fd_sc_hd__inv_2" in text
    assert "Vclk clk_in 0 pwl(0 1.8)" in text
    assert "Rret 0 ret 10k" in macro.deck(Environment(), 0, [IDLE] * 2, "deck")
    with pytest.raises(ValueError):
        macro.deck(Environment(), 0, [IDLE], "deck", pins={"rte": [(0.0, 0.0)]})


def test_deck_starts_from_levels_and_solves_points():
    text = macro.deck(Environment(), 0, [IDLE], "deck", nodesets={"xmacro.vddr": 0.0125},
                      operating_points=("gmin=1e-15", "gmin=1e-17"), max_step=2e-7, settings=("method=gear",))
    assert ".nodeset v(xmacro.vddr)=0.0125" in text
    assert "method=gear" in text.split("\n.option ")[1].splitlines()[0]
    assert text.split(".tran ")[1].splitlines()[0].split()[-1] == "2e-07"
    lines = control(text)
    assert lines[:2] == ["run", lines[1]] and lines[1].startswith("wrdata waves.txt")
    assert lines[2:4] == ["option gmin=1e-15", "op"] and lines[4].startswith("wrdata point0.txt")
    assert lines[5:7] == ["option gmin=1e-17", "op"] and lines[7].startswith("wrdata point1.txt")


def test_deck_without_a_transient_runs_points_only():
    lines = control(macro.deck(Environment(), 0, [IDLE], "deck", operating_points=("gmin=1e-15",),
                               transient=False))
    assert "run" not in lines and lines[:2] == ["option gmin=1e-15", "op"]


def test_deck_last_point_saves_every_vector():
    text = macro.deck(Environment(), 0, [IDLE], "deck", last_point="entry.raw")
    saved = next(line for line in text.splitlines() if line.startswith(".save"))
    assert saved.split()[1] == "all"
    assert control(text)[2:] == ["set filetype=binary", "write entry.raw"]
    saved = next(line for line in macro.deck(Environment(), 0, [IDLE], "deck").splitlines()
                 if line.startswith(".save"))
    assert "all" not in saved.split()
