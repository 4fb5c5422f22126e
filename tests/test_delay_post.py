import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import delay_post  # noqa: E402
import measure  # noqa: E402

VDD = 1.8
PERIOD = 4e-9
CK_LAG = 0.4e-9


def clock(time):
    """CK of 4 ns, high for half the period, rising CK_LAG after each period starts."""
    phase = (time - CK_LAG) % PERIOD
    return np.where((time >= CK_LAG) & (phase < PERIOD / 2), VDD, 0.0)


def bumps(time, heights, start=50e-12, width=40e-12, level=1.0):
    """Steady level with a square bump of heights[n] starting `start` after CK edge n."""
    wave = np.full_like(time, level)
    for n, height in enumerate(heights):
        edge = n * PERIOD + CK_LAG
        wave[(time >= edge + start) & (time < edge + start + width)] += height
    return wave


def grid(cycles):
    return np.linspace(0, cycles * PERIOD + 2e-9, 200001)


# HEADROOM
def headroom_waves(drops, after=0.2e-9):
    """Slice 1's preamplifier tail at 0.6 V, held at drops[n] from 0.1 to 0.3 ns after CK edge n."""
    time = grid(len(drops))
    tail = np.full_like(time, 0.6)
    for n, drop in enumerate(drops):
        rise = n * PERIOD + CK_LAG
        tail[(time > rise + after - 0.1e-9) & (time < rise + after + 0.1e-9)] = drop
    return time, {"ck": clock(time), "ptail1": tail}


def test_tail_headroom_takes_the_smallest_drop_of_the_chosen_cycles():
    time, wave = headroom_waves([0.30, 0.18, 0.25, 0.05])
    assert delay_post.tail_headroom(time, wave, VDD, [1, 2], 0.2e-9) == pytest.approx(0.18, abs=1e-3)
    time, wave = headroom_waves([0.30, 0.25, 0.18, 0.05])
    assert delay_post.tail_headroom(time, wave, VDD, [1, 2], 0.2e-9) == pytest.approx(0.18, abs=1e-3)


def test_tail_headroom_reads_after_the_rising_edge():
    time, wave = headroom_waves([0.30, 0.18])
    assert delay_post.tail_headroom(time, wave, VDD, [0, 1], 0.2e-9) == pytest.approx(0.18, abs=1e-3)
    assert delay_post.tail_headroom(time, wave, VDD, [0, 1], 2.2e-9) == pytest.approx(0.6, abs=1e-3)


def test_tail_headroom_reads_the_drain_against_ground():
    time, wave = headroom_waves([0.30, 0.12])
    wave["ptail1"] = wave["ptail1"] + 0.05
    assert delay_post.tail_headroom(time, wave, VDD, [0, 1], 0.2e-9) == pytest.approx(0.17, abs=1e-3)


def test_tail_headroom_needs_the_cycle():
    time, wave = headroom_waves([0.30, 0.18])
    with pytest.raises(measure.MeasureError):
        delay_post.tail_headroom(time, wave, VDD, [1, 4], 0.2e-9)


# KICK
def test_kick_known_answer():
    time = grid(3)
    nodes = {"vin": bumps(time, [0, 0.8e-3, 0]), "t16": bumps(time, [0, 0, 0], level=0.99)}
    assert delay_post.kick(time, clock(time), nodes, VDD, [1, 2]) == pytest.approx(0.8e-3, rel=1e-3)


def test_kick_takes_the_worst_node_and_edge_in_either_order():
    time = grid(3)
    ck = clock(time)
    small = bumps(time, [0, 0.2e-3, 0.5e-3])
    large = bumps(time, [0, -0.9e-3, 0.1e-3])
    assert delay_post.kick(time, ck, {"vin": small, "t16": large}, VDD, [1, 2]) == pytest.approx(0.9e-3, rel=1e-3)
    assert delay_post.kick(time, ck, {"vin": large, "t16": small}, VDD, [1, 2]) == pytest.approx(0.9e-3, rel=1e-3)
    late = bumps(time, [0, 0.2e-3, 0.9e-3])
    early = bumps(time, [0, 0.9e-3, 0.2e-3])
    assert delay_post.kick(time, ck, {"vin": late}, VDD, [1, 2]) == pytest.approx(0.9e-3, rel=1e-3)
    assert delay_post.kick(time, ck, {"vin": early}, VDD, [1, 2]) == pytest.approx(0.9e-3, rel=1e-3)


def test_kick_counts_only_the_judged_edges():
    time = grid(3)
    nodes = {"vin": bumps(time, [5e-3, 0.1e-3, 0.3e-3])}
    assert delay_post.kick(time, clock(time), nodes, VDD, [1, 2]) == pytest.approx(0.3e-3, rel=1e-3)


def test_kick_reads_from_the_rising_edge_not_the_falling_one():
    time = grid(2)
    ck = clock(time)
    at_fall = bumps(time, [0, 0.7e-3], start=PERIOD / 2 + 50e-12)
    assert delay_post.kick(time, ck, {"vin": at_fall}, VDD, [1]) == pytest.approx(0.0, abs=1e-9)


def test_kick_window_ends_0p3_ns_after_the_edge():
    time = grid(2)
    ck = clock(time)
    inside = bumps(time, [0, 0.6e-3], start=0.25e-9)
    outside = bumps(time, [0, 0.6e-3], start=0.35e-9)
    assert delay_post.kick(time, ck, {"vin": inside}, VDD, [1]) == pytest.approx(0.6e-3, rel=1e-3)
    assert delay_post.kick(time, ck, {"vin": outside}, VDD, [1]) == pytest.approx(0.0, abs=1e-9)


def test_kick_is_measured_from_the_value_before_the_edge():
    time = grid(2)
    ck = clock(time)
    edge = PERIOD + CK_LAG
    # a step 10 ps before the edge comes after the reference point, so it counts in full
    stepped = np.where(time >= edge - 10e-12, 1.0005, 1.0)
    assert delay_post.kick(time, ck, {"vin": stepped}, VDD, [1]) == pytest.approx(0.5e-3, rel=1e-3)
    # an offset held since long before the edge is no kick
    assert delay_post.kick(time, ck, {"vin": np.full_like(time, 1.2)}, VDD, [1]) == pytest.approx(0.0, abs=1e-9)


def test_kick_needs_every_edge_and_the_whole_window():
    time = grid(2)
    ck = clock(time)
    nodes = {"vin": bumps(time, [0, 0.1e-3])}
    with pytest.raises(measure.MeasureError):
        delay_post.kick(time, ck, nodes, VDD, [1, 3])
    edge = PERIOD + CK_LAG
    short = time < edge + 0.2e-9
    with pytest.raises(measure.MeasureError):
        delay_post.kick(time[short], ck[short], {"vin": nodes["vin"][short]}, VDD, [1])
    with pytest.raises(measure.MeasureError):
        delay_post.kick(time, ck, {"vin": nodes["vin"][:1000]}, VDD, [1])


def test_kick_refuses_no_nodes_or_no_edges():
    time = grid(2)
    ck = clock(time)
    with pytest.raises(measure.MeasureError):
        delay_post.kick(time, ck, {}, VDD, [1])
    with pytest.raises(measure.MeasureError):
        delay_post.kick(time, ck, {"vin": np.ones_like(time)}, VDD, [])


def test_kick_fails_on_a_missing_node_in_the_record(tmp_path):
    names = list(delay_post.NAMES)
    path = tmp_path / "delay_zero.txt"
    time = np.linspace(0, 1e-9, 11)
    columns = [column for _ in names[:-1] for column in (time, np.zeros_like(time))]
    np.savetxt(path, np.column_stack(columns))
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, names)


def square_clock(time, period=4e-9, vdd=1.8):
    return np.where((time % period) < period / 2, vdd, 0.0)


def step_at(time, moments, vdd=1.8):
    """A logic wave that toggles at each moment."""
    return vdd * (np.searchsorted(np.sort(moments), time, side="right") % 2)


def test_output_window_earliest_and_latest_in_either_order():
    time = np.linspace(-0.5e-9, 16e-9, 16501)
    wave = {"clk": square_clock(time), "x": step_at(time, [4.9e-9, 9.2e-9]),
            "y": step_at(time, [5.3e-9, 13.7e-9])}
    # clock edges at 4, 8 and 12 ns (0 ns is the first, skipped); moves 0.9, 1.2, 1.3 and 1.7 ns after theirs
    early, late = delay_post.output_window(time, wave, ["x", "y"], 1.8, 1)
    assert early == pytest.approx(0.9e-9, abs=2e-12)
    assert late == pytest.approx(1.7e-9, abs=2e-12)
    assert delay_post.output_window(time, wave, ["y", "x"], 1.8, 1) == (early, late)


def test_output_window_skips_the_cycles_before_the_first_judged():
    time = np.linspace(-0.5e-9, 16e-9, 16501)
    wave = {"clk": square_clock(time), "x": step_at(time, [0.1e-9, 9.2e-9])}
    early, _ = delay_post.output_window(time, wave, ["x"], 1.8, 1)
    assert early == pytest.approx(1.2e-9, abs=2e-12)


def test_output_window_fails_when_nothing_moves():
    time = np.linspace(-0.5e-9, 16e-9, 16501)
    wave = {"clk": square_clock(time), "x": np.zeros_like(time)}
    with pytest.raises(measure.MeasureError):
        delay_post.output_window(time, wave, ["x"], 1.8, 1)
