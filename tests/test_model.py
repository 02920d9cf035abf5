"""Known answers of the leakage and hold-margin model, and parameter files that must fail."""
import json
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from hagstone import model  # noqa: E402

import model_blocks  # noqa: E402


def leakage_section(**change):
    section = {
        "vddl_v": [0.3, 0.5],
        "cell_supply_a": [1e-12, 4e-12],
        "cell_bitlines_a": [1e-13, 1e-13],
        "header_a": [1e-12, 1e-12],
        "canary_supply_a": [2e-12, 2e-12],
        "canary_bitlines_a": [1e-12, 1e-12],
        "canary_header_a": [1e-12, 1e-12],
        "flat_cell_a": 1e-11,
        "flat_canary_a": 1e-11,
    }
    section.update(change)
    return section


def spread(vddl, mean, sigma, samples=32):
    return {"vddl_v": vddl, "mean_v": mean, "sigma_v": sigma, "samples": samples}


def parameters(**change):
    data = {
        "format": model.FORMAT, "corner": "tt", "temp": 27, "vdd": 1.8, "vref": 1.2, "gmin": 1e-17,
        "leakage": leakage_section(),
        # cells: mean margin = VDDL - 0.2 V with no spread, so they lose it at 0.2 V
        "hold": {"cells": spread([0.3, 0.6], [0.1, 0.4], [0.0, 0.0]),
                 "canaries": spread([0.4, 0.6], [0.0, 0.2], [0.0, 0.0], 16)},
    }
    data.update(change)
    return data


def write(cases, name, data):
    path = cases / name
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def test_exponential_is_geometric_between_points():
    # half way between 1 pA and 4 pA in VDDL is 2 pA, not the 2.5 pA of a straight line
    assert model.exponential((0.3, 0.5), (1e-12, 4e-12), 0.4) == pytest.approx(2e-12, rel=1e-9)
    # beyond the end points the end segment carries on: a factor of 4 a 0.2 V
    assert model.exponential((0.3, 0.5), (1e-12, 4e-12), 0.7) == pytest.approx(16e-12, rel=1e-9)
    assert model.exponential((0.3, 0.5), (1e-12, 4e-12), 0.1) == pytest.approx(0.25e-12, rel=1e-9)


def test_array_leakage_known_answer():
    p = model.read(parameters())
    at = model.array_leakage(p, 0.5)
    # 256 cells at 4 pA and the canary row's 2 pA
    assert at["cells"] == pytest.approx(256 * 4e-12 + 2e-12)
    # 16 headers at 1 pA and the canary row's
    assert at["headers"] == pytest.approx(17e-12)
    assert at["bitlines"] == pytest.approx(256 * 1e-13 + 1e-12)
    assert at["from_vddl"] == pytest.approx(at["cells"] - 17e-12)
    assert at["total"] == pytest.approx(17e-12 + at["bitlines"] + at["from_vddl"])
    assert at["flat"] == pytest.approx(256 * 1e-11 + 16 * 1e-11)
    assert at["cut_pct"] == pytest.approx(100 * (1 - at["total"] / at["flat"]))


def test_headers_that_push_into_vddl_are_counted_once():
    # headers leak more than the cells take: the surplus flows into VDDL and is not added again
    p = model.read(parameters(leakage=leakage_section(header_a=[1e-9, 1e-9])))
    at = model.array_leakage(p, 0.4)
    assert at["from_vddl"] < 0
    assert at["total"] == pytest.approx(at["headers"] + at["bitlines"])


def test_worst_quantile():
    assert model.worst_quantile(1) == pytest.approx(0.0, abs=1e-12)
    # Blom's position for the smallest of 256 normal samples, about 2.8 sigma
    assert model.worst_quantile(256) == pytest.approx(-model.NormalDist().inv_cdf(0.625 / 256.25))
    assert 2.6 < model.worst_quantile(256) < 2.9
    assert model.worst_quantile(16) < model.worst_quantile(256)
    with pytest.raises(ValueError):
        model.worst_quantile(0)


def test_margin_and_limit_known_answer():
    p = model.read(parameters())
    assert model.margin(p.cells, 0.45, 256) == pytest.approx(0.25)
    assert model.limit(p.cells, 256) == pytest.approx(0.2)
    # a sigma of 10 mV moves the worst of 256 down by its quantile
    wide = model.Spread((0.3, 0.6), (0.1, 0.4), (0.01, 0.01), 32)
    q = model.worst_quantile(256)
    assert model.margin(wide, 0.45, 256) == pytest.approx(0.25 - 0.01 * q)
    assert model.limit(wide, 256) == pytest.approx(0.2 + 0.01 * q)


def test_limit_in_the_segment_where_the_margin_closes():
    # holds at 0.5 and 0.6 but not at 0.4: the crossing lies in the lowest segment that changes sign
    s = model.Spread((0.4, 0.5, 0.6), (-0.05, 0.05, 0.1), (0.0, 0.0, 0.0), 16)
    assert model.limit(s, 16) == pytest.approx(0.45)


def test_points_in_either_order_give_the_same_model():
    forward = model.read(parameters())
    data = parameters()
    data["hold"]["cells"] = spread([0.6, 0.3], [0.4, 0.1], [0.0, 0.0])
    data["leakage"] = leakage_section(vddl_v=[0.5, 0.3], cell_supply_a=[4e-12, 1e-12])
    backward = model.read(data)
    assert model.limit(backward.cells, 256) == pytest.approx(model.limit(forward.cells, 256))
    assert model.array_leakage(backward, 0.4)["total"] == pytest.approx(model.array_leakage(forward, 0.4)["total"])


def test_search_lock_and_cycles():
    p = model.read(parameters())
    # canaries: mean = VDDL - 0.4 V with no spread, so the first code under 0.4 V fails
    result = model.calibrate(p)
    assert result["canary_limit"] == pytest.approx(0.4)
    assert result["flip_code"] == 3          # 0.380 V; code 4 is 0.4067 V
    assert result["locked_code"] == 5
    assert result["cal_error"] == 0
    assert result["gap"] == pytest.approx(0.2)
    assert result["lock_cycles"] == 12 + 2 + 13 * 11
    # the bench's cycle counts: no failure 190, a failure at 5 135, at 8 102
    assert model.lock_cycles(None) == 190
    assert model.lock_cycles(5) == 135
    assert model.lock_cycles(8) == 102
    # a canary that fails at the top leaves no back-off
    top = model.calibrate(p, canary_limit=0.9)
    assert (top["flip_code"], top["locked_code"], top["cal_error"]) == (15, 15, 1)
    none = model.calibrate(p, canary_limit=0.1)
    assert (none["flip_code"], none["locked_code"], none["lock_cycles"]) == (-1, 0, 190)


def test_worst_canary_picked_in_either_order():
    levels = [0.4, 0.5]
    weak_first = [[0.01, 0.05], [0.03, 0.08], [0.04, 0.09]]
    weak_last = list(reversed(weak_first))
    s = model_blocks.spread(levels, weak_first)
    r = model_blocks.spread(levels, weak_last)
    assert r["mean_v"] == pytest.approx(s["mean_v"]) and r["sigma_v"] == pytest.approx(s["sigma_v"])
    # the worst canary of the spread sets the row's limit, above the mean canary's
    rows = model.Spread(tuple(levels), tuple(s["mean_v"]), tuple(s["sigma_v"]), 3)
    assert model.limit(rows, 3) > model.limit(rows, 1)
    assert s["mean_v"][0] == pytest.approx(0.08 / 3)
    assert s["sigma_v"][0] == pytest.approx(math.sqrt(((0.01 - 0.08 / 3) ** 2 + (0.03 - 0.08 / 3) ** 2
                                                        + (0.04 - 0.08 / 3) ** 2) / 2))


def test_spread_refuses_a_cell_without_margin():
    with pytest.raises(ValueError):
        model_blocks.spread([0.4, 0.5], [[0.0, 0.05], [0.03, 0.08]])


def test_parameter_file_round_trip(cases):
    p = model.load(write(cases, "model_good.json", parameters()))
    assert p.corner == "tt" and p.leakage.vddl == (0.3, 0.5) and p.canaries.samples == 16


@pytest.mark.parametrize("name, data", [
    ("model_not_json.json", "{ not json"),
    ("model_format.json", parameters(format="hagstone model parameters 0")),
    ("model_no_leakage.json", {k: v for k, v in parameters().items() if k != "leakage"}),
    ("model_nan.json", parameters(leakage=leakage_section(header_a=[1e-12, "nan"]))),
    ("model_nan_number.json", parameters(temp=float("nan"))),
    ("model_text.json", parameters(vdd="1.8")),
    ("model_short.json", parameters(leakage=leakage_section(cell_supply_a=[1e-12]))),
    ("model_ragged.json", parameters(leakage=leakage_section(cell_supply_a=[1e-12, 2e-12, 3e-12]))),
    ("model_negative.json", parameters(leakage=leakage_section(cell_supply_a=[1e-12, -2e-12]))),
    ("model_repeat.json", parameters(leakage=leakage_section(vddl_v=[0.3, 0.3]))),
    ("model_samples.json", parameters(hold={"cells": spread([0.3, 0.6], [0.1, 0.4], [0.0, 0.0], 1.5),
                                            "canaries": spread([0.4, 0.6], [0.0, 0.2], [0.0, 0.0])})),
])
def test_garbled_parameter_file_fails(cases, name, data):
    with pytest.raises(model.ParameterError):
        model.load(write(cases, name, data))


def test_missing_parameter_file_fails(cases):
    with pytest.raises(model.ParameterError):
        model.load(cases / "model_absent.json")


def test_worst_margin_that_never_holds_fails():
    s = model.Spread((0.3, 0.6), (-0.1, -0.05), (0.0, 0.0), 32)
    with pytest.raises(model.ParameterError):
        model.limit(s, 256)


def test_spread_keeps_only_the_codes_where_all_hold():
    levels = [0.3, 0.4, 0.5]
    margins = [[0.0, 0.04, 0.08], [0.02, 0.05, 0.09]]
    s = model_blocks.held_spread(levels, margins, "cells")
    assert s["vddl_v"] == [0.4, 0.5]
    assert s["mean_v"] == pytest.approx([0.045, 0.085])
    with pytest.raises(ValueError):
        model_blocks.held_spread(levels, [[0.0, 0.0, 0.08], [0.02, 0.05, 0.09]], "cells")


def test_margin_that_grows_downwards_has_no_limit():
    s = model.Spread((0.3, 0.6), (0.2, 0.1), (0.0, 0.0), 32)
    with pytest.raises(model.ParameterError):
        model.limit(s, 256)


def test_limit_where_sigma_is_clipped_below_the_first_point():
    # sigma falls to zero below 0.3 V, so the mean alone closes, at 0.2 V
    s = model.Spread((0.3, 0.6), (0.1, 0.4), (0.0, 0.03), 32)
    assert model.limit(s, 256) == pytest.approx(0.2, abs=1e-9)
