"""Measurements on ngspice results: codes from the output pins, missing codes, reversals, power, cycle counts."""
import math

import numpy as np


class MeasureError(Exception):
    pass


# WAVEFORMS
def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, one time column per vector, keyed by the names given."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns of data, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def value_at(time, wave, at):
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"time {at:g} outside the simulated {time[0]:g} to {time[-1]:g}")
    return float(np.interp(at, time, wave))


def crossings(time, wave, level, rising=True):
    """Times at which the wave crosses the level, linearly interpolated."""
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


# CODES
class UndecidedLevel(MeasureError):
    pass


def logic_level(value, vdd):
    """0 or 1 for a settled digital level; an undecided level between 20 and 80 % of the supply fails."""
    if value < 0.2 * vdd:
        return 0
    if value > 0.8 * vdd:
        return 1
    raise UndecidedLevel(f"undecided logic level {value:.3f} V at vdd {vdd:.3f} V")


def codes_at(time, bits, instants, vdd):
    """Binary codes read from the output bits (least significant first) at each instant."""
    if not bits:
        raise MeasureError("no output bits")
    codes = []
    for at in instants:
        code = 0
        for weight, wave in enumerate(bits):
            code |= logic_level(value_at(time, wave, at), vdd) << weight
        codes.append(code)
    return codes


def missing_codes(codes, full_scale=32):
    if not codes:
        raise MeasureError("no codes")
    return len(set(range(full_scale)) - set(codes))


def code_reversals(codes):
    """Steps at which the code of a rising ramp falls."""
    if len(codes) < 2:
        raise MeasureError("fewer than two codes")
    return sum(1 for previous, code in zip(codes, codes[1:]) if code < previous)


def ideal_code(vin, vrefl, vrefh, bits=5):
    lsb = (vrefh - vrefl) / 2 ** bits
    return int(min(max(math.floor((vin - vrefl) / lsb), 0), 2 ** bits - 1))


# CYCLES AND POWER
def edges_between(time, clock, vdd, start, stop):
    """Rising clock edges after start and up to stop."""
    edges = crossings(time, clock, vdd / 2, rising=True)
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def first_rise(time, wave, vdd, after=0.0):
    edges = crossings(time, wave, vdd / 2, rising=True)
    edges = edges[edges > after]
    if edges.size == 0:
        raise MeasureError("signal never rises")
    return float(edges[0])


def average_power(time, voltage, current, start, stop):
    """Mean power delivered by a source over the window; ngspice's source current flows into its positive node."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"power window {start:g} to {stop:g} outside the simulation")
    grid = np.linspace(start, stop, 4001)
    power = -np.interp(grid, time, voltage) * np.interp(grid, time, current)
    return float(np.trapezoid(power, grid) / (stop - start))
