"""The model's long records: known entries from made-up parameter files, and a missing corner."""
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

from hagstone import model  # noqa: E402

import model_records  # noqa: E402
from test_model import parameters  # noqa: E402


def runs(cases, corners):
    folder = cases / "model_records"
    for corner in corners:
        (folder / corner).mkdir(parents=True, exist_ok=True)
        (folder / corner / "model_parameters.json").write_text(json.dumps(parameters(corner=corner)))
    return folder


def test_records_known_entries(cases):
    folder = runs(cases, model_records.CORNERS)
    out = cases / "model_records.rst"
    model_records.write(folder, out)
    text = out.read_text()
    # cells lose their margin at 0.2 V, canaries at 0.4 V: a gap of 200 mV, first failure at code 3
    assert "tt: cells' limit 200.0 mV" in text
    assert "tt: canaries' limit 400.0 mV, lock at code 5 after 157 cycles, CAL_ERROR 0" in text
    # code 0 leakage at tt: the test file's currents at 0.3 V, geometric in between
    p = model.read(parameters())
    assert f"{1e9 * model.array_leakage(p, model.code_vddl(0))['total']:.4g}" in text
    # a gap of 0 puts the canary's limit on the cells' own, under code 0: no failure, lock at 0
    row = text.split("tt: cells' limit")[1].split("   * - 0\n")[1].split("   * -")[0]
    assert "- 200.0" in row and "- -1" in row


def test_records_name_a_missing_corner(cases):
    folder = runs(cases, ("tt", "ss", "ff", "sf"))
    (folder / "fs" / "model_parameters.json").unlink(missing_ok=True)
    out = cases / "model_records_short.rst"
    failures = model_records.write(folder, out)
    assert list(failures) == ["fs"]
    assert "No record at fs:" in out.read_text()


def test_records_refuse_a_file_of_another_corner(cases):
    folder = runs(cases, model_records.CORNERS)
    (folder / "ss" / "model_parameters.json").write_text(json.dumps(parameters(corner="ff")))
    failures = model_records.write(folder, cases / "model_records_swapped.rst")
    assert list(failures) == ["ss"] and "corner ff" in failures["ss"]


def test_records_fail_with_no_corner(cases):
    with pytest.raises(model.ParameterError):
        model_records.write(cases / "model_records_none", cases / "model_records_none.rst")


def test_records_mark_codes_beyond_the_block_points(cases):
    # the test file's block points are 0.3 and 0.5 V: code 0 lies on them, code 15 far above
    folder = cases / "model_records_beyond" / "runs"
    (folder / "tt").mkdir(parents=True, exist_ok=True)
    (folder / "tt" / "model_parameters.json").write_text(json.dumps(parameters()))
    out = cases / "model_records_beyond" / "records.rst"
    model_records.write(folder, out)
    rows = out.read_text().split("Array leakage against the code")[1].split("   * - ")
    code_0 = next(row for row in rows if row.startswith("0\n"))
    code_15 = next(row for row in rows if row.startswith("15\n"))
    assert "*" not in code_0
    assert code_15.count("*") == 2
    assert "Block points at tt: 300.0, 500.0 mV." in out.read_text()
