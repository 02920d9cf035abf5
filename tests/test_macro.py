import numpy as np
import pytest

from hagstone import macro
from hagstone.measure import MeasureError
from hagstone.table import TableError

VDD = 1.8


def dout_table(levels):
    """DOUT held at levels[c] volts on column c, sampled at 0 and 10 ns."""
    table = {"time": np.array([0.0, 10e-9])}
    for column in range(macro.COLUMNS):
        table[f"dout{column}"] = np.full(2, levels[column])
    return table


def test_word_known_answer():
    levels = [VDD if (0xA5C3 >> c) & 1 else 0.0 for c in range(macro.COLUMNS)]
    assert macro.word_at(dout_table(levels), 5e-9, VDD) == (0xA5C3, 0)


def test_mid_rail_bit_is_undecided():
    levels = [VDD] * macro.COLUMNS
    levels[3] = 0.55 * VDD
    levels[9] = 0.25 * VDD
    word, undecided = macro.word_at(dout_table(levels), 5e-9, VDD)
    assert undecided == (1 << 3) | (1 << 9)
    assert word == 0xFFFF & ~undecided


def test_levels_sit_at_20_and_80_percent():
    levels = [0.79 * VDD] * 8 + [0.21 * VDD] * 8
    assert macro.word_at(dout_table(levels), 5e-9, VDD) == (0, 0xFFFF)
    levels = [0.81 * VDD] * 8 + [0.19 * VDD] * 8
    assert macro.word_at(dout_table(levels), 5e-9, VDD) == (0x00FF, 0)


def test_word_outside_waveform_fails():
    with pytest.raises(MeasureError):
        macro.word_at(dout_table([0.0] * macro.COLUMNS), 20e-9, VDD)


def excursion_table(low, high):
    # VCELL dips by low at 2 ns and rises by high at 4 ns against a flat VDDL
    time = np.array([0, 1, 2, 3, 4, 5, 6]) * 1e-9
    vddl = np.full(time.shape, 0.5)
    vcell = vddl + np.array([0, 0, -low, 0, high, 0, 0])
    return {"time": time, "vddl": vddl, "xcanary.vcell": vcell}


def test_excursion_picks_the_larger_in_both_orders():
    assert macro.excursion(excursion_table(0.03, 0.08), "xcanary", 0, 6e-9) == pytest.approx(0.08)
    assert macro.excursion(excursion_table(0.08, 0.03), "xcanary", 0, 6e-9) == pytest.approx(-0.08)


def test_excursion_window():
    assert macro.excursion(excursion_table(0.08, 0.03), "xcanary", 3e-9, 6e-9) == pytest.approx(0.03)
    with pytest.raises(MeasureError):
        macro.excursion(excursion_table(0.08, 0.03), "xcanary", 7e-9, 8e-9)


def test_wordline_lead_picks_worst_row_in_both_orders():
    time = np.array([0, 1, 2]) * 1e-9
    table = {"time": time}
    for row in macro.row_names():
        table[f"{row}.wl"] = np.zeros(3)
        table[f"{row}.vcell"] = np.zeros(3)
    table["xrow3.wl"] = np.array([0, 0.02, 0])
    table["xcanary.wl"] = np.array([0, 0.05, 0])
    leads = macro.wordline_lead(table, 0)
    assert max(leads, key=leads.get) == "xcanary"
    table["xrow3.wl"] = np.array([0, 0.07, 0])
    leads = macro.wordline_lead(table, 0)
    assert max(leads, key=leads.get) == "xrow3"
    assert leads["xrow3"] == pytest.approx(0.07)


def test_deck_saves_only_what_it_writes(monkeypatch):
    class Environment:
        vdd = VDD

        def includes(self, *cells):
            return "* includes\n"

    cycles = [dict(cen=1, we=0, canary=0, a=0, din=0)] * 2
    text = macro.deck(Environment(), 0, cycles, "deck", reltol=1e-4, bypass=True)
    saved = next(line for line in text.splitlines() if line.startswith(".save"))
    written = next(line for line in text.splitlines() if line.startswith("wrdata"))
    assert saved.split()[1:] == written.split()[2:]
    assert "reltol=0.0001" in text and "bypass=1" in text


def test_garbled_waves_fail(cases, tmp_path):
    (tmp_path / "waves.txt").write_text("0 1 0 x\n")
    with pytest.raises(TableError):
        macro.waves(tmp_path)


def test_settled_lead_adds_the_tolerance_shift():
    lead, shift = macro.settled_lead(0.020, 0.014, 0.030)
    assert shift == pytest.approx(0.016)
    assert lead == pytest.approx(0.036)


def test_settled_lead_keeps_the_rerun_when_it_is_worse():
    lead, shift = macro.settled_lead(0.490, 0.490, 0.552)
    assert lead == pytest.approx(0.552)
    lead, shift = macro.settled_lead(0.020, 0.025, 0.021)
    assert shift == 0.0
    assert lead == pytest.approx(0.021)


SCHEMATIC_ROW = """.subckt sram_row dec_b wla vddh vddl vss
Xfront dec_b vwf vsvf vsel vcell wl vddh vddl vss row_front
Xcell0 bl0 blb0 wl vcell vcell vss bitcell
.ends sram_row
.subckt row_front dec_b vwf vsvf vsel vcell wl vddh vddl vss
XMvsp vsel hg vddh vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMhdr vcell hg vddh vddh sky130_fd_pr__pfet_01v8_hvt w=14 l=0.15 $ header
XMwlp wl wlb vcell vddh sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends row_front
.subckt canary_row dec_b cal wla vddh vddl vss
Xfront dec_b vwf_near vsvf_near vsel_near vcell_near wl_near vddh vddl vss row_front
.ends canary_row
"""

EXTRACTED_ROW = """.subckt sram_row dec_b wla vddh vddl vss
X0 xcell0_qb wl blb0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
X20 vddh xfront_hg vcell vddh sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
X7 vddh xfront_sel xfront_wlb vddh sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X28 vddh xfront_hg vcell vddh sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
.ends
.subckt other a b
X99 a b a a sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
"""


def netlist(cases, name, text):
    path = cases / name
    path.write_text(text)
    return path


def test_schematic_row_keeps_hierarchical_names(cases):
    path = netlist(cases, "row_schematic.spice", SCHEMATIC_ROW)
    assert not macro.drawn_row(path)
    assert macro.cell_node("xmacro.xrow3", 5, "qb", False) == "xmacro.xrow3.xcell5.qb"
    assert macro.row_headers(path) == ["xfront.xmhdr.msky130_fd_pr__pfet_01v8_hvt"]
    assert macro.row_headers(path, "canary_row") == ["xfront.xmhdr.msky130_fd_pr__pfet_01v8_hvt"]


def test_standard_header_is_found_too(cases):
    path = netlist(cases, "row_standard.spice", SCHEMATIC_ROW.replace("01v8_hvt", "01v8"))
    assert macro.row_headers(path) == ["xfront.xmhdr.msky130_fd_pr__pfet_01v8"]
    path = netlist(cases, "row_extracted_standard.spice", EXTRACTED_ROW.replace("01v8_hvt", "01v8"))
    assert macro.row_headers(path) == ["x20.msky130_fd_pr__pfet_01v8", "x28.msky130_fd_pr__pfet_01v8"]


def test_row_without_header_fails(cases):
    path = netlist(cases, "row_headless.spice", SCHEMATIC_ROW.replace("XMhdr vcell hg", "XMhdr vcell hgb"))
    with pytest.raises(ValueError):
        macro.row_headers(path)


def test_extracted_row_names_and_headers(cases):
    path = netlist(cases, "row_extracted.spice", EXTRACTED_ROW)
    assert macro.drawn_row(path)
    assert macro.cell_node("xmacro.xrow3", 5, "q", True) == "xmacro.xrow3.xcell5_q"
    # only the header devices of sram_row, in netlist order, not those of another cell
    assert macro.row_headers(path) == ["x20.msky130_fd_pr__pfet_01v8_hvt",
                                       "x28.msky130_fd_pr__pfet_01v8_hvt"]


def test_netlist_without_row_fails(cases):
    path = netlist(cases, "no_row.spice", ".subckt other a b\n.ends\n")
    with pytest.raises(ValueError):
        macro.drawn_row(path)
    with pytest.raises(FileNotFoundError):
        macro.drawn_row(cases / "missing.spice")
