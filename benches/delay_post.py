#!/usr/bin/env python3
"""Figures of the delay bench: clock edge to the last output bit settled, bit spread, code check, comparator delay and kickback."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import numpy as np  # noqa: E402

SLICES = [1, 16, 31]
NAMES = (["clk", "b0", "b1", "b2", "b3", "b4", "ck"] + [f"{side}{k}" for k in SLICES for side in ("q", "qb")]
         + ["ptail1", "vin", "t16"])
RUNS = ["delay_zero.txt", "delay_heavy.txt"]
# expected code of the sample taken at each clock edge, from the deck's input schedule
EXPECTED = [15, 15, 16, 15, 0, 1, 0, 30, 31, 30]
FIRST_JUDGED = 1                    # the first sample follows the operating point
NEAR_T1 = [4, 5, 6]                 # samples 0.5 LSB either side of threshold 1
HEADROOM_AFTER = 0.2e-9             # into the decision, while the pair still integrates
KICK_NODES = ["vin", "t16"]
KICK_BEFORE = 20e-12                # reference, just ahead of the CK edge
KICK_WINDOW = 0.3e-9


def cycle_figures(time, wave, vdd, expected):
    """Valid time, bit spread and code of each sample; t_valid counts from the clock pin's edge."""
    edges = measure.crossings(time, wave["clk"], vdd / 2, rising=True)
    if edges.size < len(expected) + 1:
        raise measure.MeasureError(f"{edges.size} clock edges, expected {len(expected) + 1}")
    bits = [wave[f"b{j}"] for j in range(5)]
    results = []
    for index, code in enumerate(expected):
        start, stop = edges[index], edges[index + 1]
        read = stop - 0.02 * (stop - start)
        try:
            measured = measure.codes_at(time, bits, [read], vdd)[0]
        except measure.UndecidedLevel as error:
            # a bit still moving when the logic samples it is a wrong code
            print(f"delay: sample {index}: {error}", file=sys.stderr)
            measured = None
        settle = []
        for bit in bits:
            moves = [t for rising in (True, False) for t in measure.crossings(time, bit, vdd / 2, rising)
                     if start < t < stop]
            if moves:
                settle.append(max(moves) - start)
        valid = max(settle) if settle else None
        spread = max(settle) - min(settle) if len(settle) == 5 else None
        results.append({"code": measured, "expected": code, "valid": valid, "spread": spread})
    return results


def comparator_delays(time, wave, vdd, samples):
    """CK at the slices to the first SR output that moves, for each slice whose decision changed.

    The sample at clock edge n is decided while CK is high after that edge; a slice that keeps
    its decision moves neither output and gives no delay.
    """
    rises = measure.crossings(time, wave["ck"], vdd / 2, rising=True)
    if rises.size < samples + 1:
        raise measure.MeasureError(f"{rises.size} CK edges, expected {samples + 1}")
    delays = []
    for index in range(samples):
        start, stop = rises[index], rises[index + 1]
        sample = []
        for k in SLICES:
            moves = [t for side in ("q", "qb") for rising in (True, False)
                     for t in measure.crossings(time, wave[f"{side}{k}"], vdd / 2, rising) if start < t < stop]
            if moves:
                sample.append(min(moves) - start)
        delays.append(sample)
    return delays


def output_window(time, wave, names, vdd, first):
    """Earliest and latest move of the named outputs after the CLK edge that starts their
    cycle, over the cycles from the given one on. The logic's flow takes these as the
    outputs' input delays."""
    edges = measure.crossings(time, wave["clk"], vdd / 2, rising=True)
    moves = []
    for index in range(first, edges.size - 1):
        start, stop = edges[index], edges[index + 1]
        for name in names:
            moves += [t - start for rising in (True, False)
                      for t in measure.crossings(time, wave[name], vdd / 2, rising) if start < t < stop]
    if not moves:
        raise measure.MeasureError(f"none of {', '.join(names)} moved")
    return min(moves), max(moves)


def tail_headroom(time, wave, vdd, samples, after):
    """Smallest drain voltage of slice 1's preamplifier tail source, whose source is VSS, a fixed time after CK rises."""
    rises = measure.crossings(time, wave["ck"], vdd / 2, rising=True)
    if rises.size <= max(samples):
        raise measure.MeasureError(f"{rises.size} CK edges, expected {max(samples) + 1}")
    instants = rises[list(samples)] + after
    if instants.max() > time[-1]:
        raise measure.MeasureError("the record ends before the last headroom instant")
    drain = np.interp(instants, time, wave["ptail1"])
    return float(drain.min())


def kick(time, ck, nodes, vdd, edges, before=KICK_BEFORE, window=KICK_WINDOW):
    """Largest move of any node from its value just before a CK rising edge, within the window after it."""
    if not nodes:
        raise measure.MeasureError("no nodes to judge for kickback")
    rises = measure.crossings(time, ck, vdd / 2, rising=True)
    if len(edges) == 0 or rises.size <= max(edges):
        raise measure.MeasureError(f"{rises.size} CK edges, expected {max(edges, default=0) + 1}")
    worst = 0.0
    for index in edges:
        edge = rises[index]
        if edge - before < time[0] or edge + window > time[-1]:
            raise measure.MeasureError(f"the record does not cover the kick window of CK edge {index}")
        inside = (time > edge) & (time < edge + window)
        for name, wave in nodes.items():
            if len(wave) != len(time):
                raise measure.MeasureError(f"{name}: {len(wave)} values against {len(time)} time points")
            reference = np.interp(edge - before, time, wave)
            ends = np.interp([edge, edge + window], time, wave)
            worst = max(worst, float(np.max(np.abs(np.concatenate([ends, wave[inside]]) - reference))))
    return worst


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    worst_valid, spreads, errors, decisions, headroom, kicks = 0.0, [], 0, [], [], []
    judged = range(FIRST_JUDGED, len(EXPECTED))
    windows = {"q": [], "b": []}
    for run in RUNS:
        time, wave = measure.read_wrdata(folder / run, NAMES)
        windows["q"] += output_window(time, wave, [f"{side}{k}" for k in SLICES for side in ("q", "qb")], vdd,
                                      FIRST_JUDGED)
        windows["b"] += output_window(time, wave, [f"b{j}" for j in range(5)], vdd, FIRST_JUDGED)
        headroom.append(tail_headroom(time, wave, vdd, NEAR_T1, HEADROOM_AFTER))
        kicks.append(kick(time, wave["ck"], {name: wave[name] for name in KICK_NODES}, vdd, judged))
        for sample in comparator_delays(time, wave, vdd, len(EXPECTED))[FIRST_JUDGED:]:
            decisions += sample
        for result in cycle_figures(time, wave, vdd, EXPECTED)[FIRST_JUDGED:]:
            errors += result["code"] != result["expected"]
            if result["valid"] is not None:
                worst_valid = max(worst_valid, result["valid"])
            if result["spread"] is not None:
                spreads.append(result["spread"])
    if worst_valid == 0.0:
        raise measure.MeasureError("no output bit moved")
    if not decisions:
        raise measure.MeasureError("no comparator changed its decision")
    print(f"t_valid_ns = {worst_valid * 1e9:.4f}")
    # no cycle in which all five bits moved leaves bit_spread unmeasured, not zero
    if spreads:
        print(f"bit_spread_ps = {max(spreads) * 1e12:.2f}")
    else:
        print("delay: no cycle moved all five bits, so bit_spread_ps is not measured", file=sys.stderr)
    print(f"code_errors = {errors}")
    print(f"comparator_delay_ns = {max(decisions) * 1e9:.4f}")
    print(f"tail_headroom_mv = {min(headroom) * 1e3:.1f}")
    print(f"kick_mv = {max(kicks) * 1e3:.4f}")
    print(f"q_change_ns = {min(windows['q']) * 1e9:.4f}")
    print(f"q_valid_ns = {max(windows['q']) * 1e9:.4f}")
    print(f"b_change_ns = {min(windows['b']) * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"delay: {error}")
