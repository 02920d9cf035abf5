"""Model of array leakage against VDDL and of hold margin under mismatch."""
import json
import math
from dataclasses import dataclass
from pathlib import Path
from statistics import NormalDist

from . import calibration

FORMAT = "hagstone model parameters 1"
ROWS = 16
COLUMNS = 16
CELLS = ROWS * COLUMNS
CANARIES = COLUMNS

# Controller timing, as rtl/cal_ctrl.sv counts it
SETTLE_CYCLES = 12
WRITE_CYCLES = 2
WAIT_CYCLES = 8
STEP_CYCLES = 1 + WAIT_CYCLES + 2

# Blom's plotting position for the expected smallest of N normal samples
BLOM = 0.375


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Leakage:
    """Block currents in amperes at each VDDL point, rising in VDDL."""
    vddl: tuple
    cell_supply: tuple
    cell_bitlines: tuple
    header: tuple
    canary_supply: tuple
    canary_bitlines: tuple
    canary_header: tuple
    flat_cell: float
    flat_canary: float


@dataclass(frozen=True)
class Spread:
    """Mean and sigma of a hold margin at two or more VDDL points, in volts."""
    vddl: tuple
    mean: tuple
    sigma: tuple
    samples: int


@dataclass(frozen=True)
class Parameters:
    corner: str
    temp: float
    vdd: float
    vref: float
    gmin: float
    leakage: Leakage
    cells: Spread
    canaries: Spread


def code_vddl(code, vref=1.2):
    """VDDL of a code; the DAC string divides VREF, so the taps scale with it."""
    return calibration.code_volts(code) * vref / 1.2


# Parameter file

def _number(data, key, where, positive=False):
    if key not in data:
        raise ParameterError(f"{where}: no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where}.{key}: {value!r} is not a finite number")
    if positive and value <= 0:
        raise ParameterError(f"{where}.{key}: {value!r} must be positive")
    return float(value)


def _numbers(data, key, where, length=None, positive=False):
    if key not in data:
        raise ParameterError(f"{where}: no {key}")
    values = data[key]
    if not isinstance(values, list) or len(values) < 2:
        raise ParameterError(f"{where}.{key}: needs a list of two values or more")
    if length is not None and len(values) != length:
        raise ParameterError(f"{where}.{key}: {len(values)} values against {length}")
    return tuple(_number({key: value}, key, where, positive) for value in values)


def _section(data, key, where):
    if not isinstance(data, dict) or not isinstance(data.get(key), dict):
        raise ParameterError(f"{where}: no section {key}")
    return data[key]


def _sorted(vddl, *columns):
    """Points sorted by VDDL, which must not repeat."""
    order = sorted(range(len(vddl)), key=lambda k: vddl[k])
    vddl = tuple(vddl[k] for k in order)
    if any(high <= low for low, high in zip(vddl, vddl[1:])):
        raise ParameterError("two points share one VDDL")
    return (vddl,) + tuple(tuple(column[k] for k in order) for column in columns)


def _leakage(data):
    section = _section(data, "leakage", "parameters")
    vddl = _numbers(section, "vddl_v", "leakage", positive=True)
    names = ("cell_supply_a", "cell_bitlines_a", "header_a",
             "canary_supply_a", "canary_bitlines_a", "canary_header_a")
    columns = [_numbers(section, name, "leakage", len(vddl), positive=True) for name in names]
    vddl, *columns = _sorted(vddl, *columns)
    return Leakage(vddl, *columns,
                   flat_cell=_number(section, "flat_cell_a", "leakage", positive=True),
                   flat_canary=_number(section, "flat_canary_a", "leakage", positive=True))


def _spread(data, key):
    section = _section(_section(data, "hold", "parameters"), key, "hold")
    where = f"hold.{key}"
    vddl = _numbers(section, "vddl_v", where, positive=True)
    mean = _numbers(section, "mean_v", where, len(vddl))
    sigma = _numbers(section, "sigma_v", where, len(vddl))
    if min(sigma) < 0:
        raise ParameterError(f"{where}.sigma_v: a sigma below zero")
    samples = _number(section, "samples", where, positive=True)
    if samples != int(samples) or samples < 2:
        raise ParameterError(f"{where}.samples: {samples:g} is not a count of two or more")
    vddl, mean, sigma = _sorted(vddl, mean, sigma)
    return Spread(vddl, mean, sigma, int(samples))


def read(data):
    """Parameters from the parsed file; anything missing or malformed raises ParameterError."""
    if not isinstance(data, dict):
        raise ParameterError("parameters: not a table")
    if data.get("format") != FORMAT:
        raise ParameterError(f"parameters: format {data.get('format')!r}, expected {FORMAT!r}")
    corner = data.get("corner")
    if not isinstance(corner, str) or not corner:
        raise ParameterError("parameters: no corner")
    return Parameters(corner=corner,
                      temp=_number(data, "temp", "parameters"),
                      vdd=_number(data, "vdd", "parameters", positive=True),
                      vref=_number(data, "vref", "parameters", positive=True),
                      gmin=_number(data, "gmin", "parameters", positive=True),
                      leakage=_leakage(data),
                      cells=_spread(data, "cells"),
                      canaries=_spread(data, "canaries"))


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror or error}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    try:
        return read(data)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


# Leakage

def exponential(points, currents, vddl):
    """Current at vddl, straight in log(current) between block points and beyond the end ones."""
    return math.exp(straight(points, [math.log(current) for current in currents], vddl))


def array_leakage(parameters, vddl):
    """What the array and headers draw from VDDH and VDDL, with bitlines precharged.

    Dormant rows at vddl, the canary row among them, against the flat array
    with every cell supply at VDDH. Current that the headers push into VDDL
    and the cells take straight back is counted once, at the headers.
    Returns amperes, and the cut in percent.
    """
    block = parameters.leakage

    def at(currents):
        return exponential(block.vddl, currents, vddl)

    cells = CELLS * at(block.cell_supply) + at(block.canary_supply)
    bitlines = CELLS * at(block.cell_bitlines) + at(block.canary_bitlines)
    headers = ROWS * at(block.header) + at(block.canary_header)
    from_vddl = cells - headers
    total = headers + bitlines + max(from_vddl, 0.0)
    flat = CELLS * block.flat_cell + CANARIES * block.flat_canary
    return {"cells": cells, "bitlines": bitlines, "headers": headers, "from_vddl": from_vddl,
            "total": total, "flat": flat, "cut_pct": 100.0 * (1.0 - total / flat)}


# Hold margin

def worst_quantile(count):
    """Standard deviations from the mean to the expected worst of count samples."""
    if count < 1:
        raise ValueError(f"no worst of {count} samples")
    return -NormalDist().inv_cdf((1.0 - BLOM) / (count + 1.0 - 2.0 * BLOM))


def straight(points, values, x):
    """Value at x, straight between neighbouring points and along the end segments beyond them."""
    k = 1
    while k < len(points) - 1 and x > points[k]:
        k += 1
    low, high = points[k - 1], points[k]
    return values[k - 1] + (values[k] - values[k - 1]) * (x - low) / (high - low)


def margin(spread, vddl, count):
    """Expected worst hold margin of count cells at vddl, in volts.

    Mean and sigma run straight between the butterfly points and along the
    end segments beyond them; sigma is kept at zero or above.
    """
    sigma = max(straight(spread.vddl, spread.sigma, vddl), 0.0)
    return straight(spread.vddl, spread.mean, vddl) - worst_quantile(count) * sigma


# Steps of one segment's width tried below the first point, and bisections
LIMIT_STEPS = 20
BISECTIONS = 60


def limit(spread, count):
    """Lowest VDDL at which the worst of count cells still holds: where its margin reaches zero.

    The crossing is bracketed below the lowest butterfly point at which the
    worst cell holds, by the point beneath it or, when every point holds, by
    steps of the first segment's width down from the first point, and then
    bisected. Bisection also serves where sigma is clipped at zero.
    """
    points = spread.vddl
    worst = [margin(spread, v, count) for v in points]
    if worst[-1] <= 0:
        raise ParameterError("the worst cell holds at no butterfly point")
    k = 0
    while worst[k] <= 0:
        k += 1
    high = points[k]
    if k > 0:
        low = points[k - 1]
    else:
        step = points[1] - points[0]
        low = points[0] - step
        for _ in range(LIMIT_STEPS):
            if margin(spread, low, count) <= 0:
                break
            low -= step
        else:
            raise ParameterError("the worst margin does not close below the first butterfly point")
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        if margin(spread, middle, count) > 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def first_failure(canary_limit, vref=1.2):
    """First code, stepping down from 15, whose VDDL is under the canary's limit, or None."""
    for code in range(calibration.TOP_CODE, -1, -1):
        if code_vddl(code, vref) < canary_limit:
            return code
    return None


def lock_cycles(failure):
    """Cycles from reset to the lock for a first failure at a code, or None for no failure."""
    reads = calibration.TOP_CODE + 1 - (0 if failure is None else failure)
    return SETTLE_CYCLES + WRITE_CYCLES + reads * STEP_CYCLES


def calibrate(parameters, canary_limit=None, cells=CELLS, canaries=CANARIES):
    """The search as the controller runs it, with its lock and the worst cell's margin there.

    canary_limit stands in for the canaries' own when given, in volts.
    """
    cell_limit = limit(parameters.cells, cells)
    if canary_limit is None:
        canary_limit = limit(parameters.canaries, canaries)
    failure = first_failure(canary_limit, parameters.vref)
    code, error = calibration.lock_code(failure)
    vddl = code_vddl(code, parameters.vref)
    return {"cell_limit": cell_limit, "canary_limit": canary_limit, "gap": canary_limit - cell_limit,
            "flip_code": -1 if failure is None else failure, "locked_code": code, "cal_error": int(error),
            "vddl_locked": vddl, "margin": margin(parameters.cells, vddl, cells),
            "lock_cycles": lock_cycles(failure)}
