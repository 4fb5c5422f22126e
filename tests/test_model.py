import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402


def test_trim_law_recovers_its_parameters():
    law = (2.5e-3, 0.03, 0.4)
    shifts = {code: model.trim_shift(code, law, law) for code in (1, 8, 15)}
    found = model.trim_law(shifts)
    assert found == pytest.approx(law, rel=1e-6)
    # bit 0 counts in odd codes only
    assert model.trim_shift(5, found, (1, 0, 0)) == pytest.approx(2.5e-3 * 5.4 / (1 + 0.03 * 5.4))
    assert model.trim_shift(-9, (1, 0, 0), found) == pytest.approx(-2.5e-3 * 9.4 / (1 + 0.03 * 9.4))
    assert model.trim_shift(8, found, (1, 0, 0)) == pytest.approx(2.5e-3 * 8 / (1 + 0.03 * 8))


def test_trim_law_linear_and_wrong_way():
    linear = model.trim_law({1: 1e-3, 8: 8e-3, 15: 15e-3})
    assert linear == pytest.approx((1e-3, 0, 0), abs=1e-9)
    with pytest.raises(model.ModelError):
        model.trim_law({1: -1e-3, 8: 5e-3, 15: 10e-3})
    with pytest.raises(model.ModelError):
        model.trim_law({1: 2e-3, 8: 9e-3, 15: 8e-3})
    with pytest.raises(KeyError):
        model.trim_law({1: 2e-3, 15: 8e-3})


def test_memory_shares_signs():
    # threshold 1 mV low after the step from above, 2 mV high after the step from below
    above, below = model.memory_shares(0.999, 1.002, 1.000, 0.3)
    assert above == pytest.approx(1 / 300)
    assert below == pytest.approx(2 / 300)
    swapped = model.memory_shares(1.002, 0.999, 1.000, 0.3)
    assert swapped[0] < 0 and swapped[1] < 0


def test_sampling_instant_known_answer():
    slope, instant, threshold = 0.055e9, 0.2e-9, 1.0
    rising = threshold - slope * instant
    falling = threshold + slope * instant
    assert model.sampling_instant(rising, falling, slope) == pytest.approx(instant)
    assert model.sampling_instant(falling, rising, slope) == pytest.approx(-instant)


def test_decision_fit_known_answer():
    overdrives = [0.3e-3, 1e-3, 3e-3, 10e-3, 30e-3]
    delays = [0.6e-9 + 0.05e-9 * math.log(1e-3 / od) for od in overdrives]
    t0, tau = model.decision_fit(overdrives, delays)
    assert t0 == pytest.approx(0.6e-9)
    assert tau == pytest.approx(0.05e-9)
    with pytest.raises(model.ModelError):
        model.decision_fit(overdrives, delays[::-1])
    with pytest.raises(model.ModelError):
        model.decision_fit([1e-3, 1e-3, 1e-3], [1e-9, 1e-9, 1e-9])


def test_channel_table_nearest_and_interpolated():
    measured = {1: {"offset_mv": 1.0}, 16: {"offset_mv": -2.0}, 31: {"offset_mv": 3.0}}
    sampled = {1: -0.40, 8: -0.44, 16: -0.46, 24: -0.45, 31: -0.30}
    table = model.channel_table(measured, sampled)
    assert table[8]["offset_mv"] == 1.0 and table[9]["offset_mv"] == -2.0
    assert table[24]["offset_mv"] == 3.0 and table[23]["offset_mv"] == -2.0
    assert table[4]["sample_ns"] == pytest.approx(-0.40 - 3 / 7 * 0.04)
    assert table[28]["sample_ns"] == pytest.approx(-0.45 + 4 / 7 * 0.15)
    assert table[31]["sample_ns"] == pytest.approx(-0.30)
    assert "sample_ns" not in measured[16]
    with pytest.raises(model.ModelError):
        model.channel_table({}, sampled)


def test_delays_from_waves():
    time = np.linspace(0, 16e-9, 16001)
    ck = np.where((time % 4e-9) > 0.5e-9, 1.8, 0.0)
    ck = np.where((time % 4e-9) > 2.5e-9, 0.0, ck)
    # Q toggles 0.7 ns after the first CK edge and 0.9 ns after the second
    q = np.where(time > 1.2e-9, 1.8, 0.0)
    q = np.where(time > 5.4e-9, 0.0, q)
    delays = model.delays_from_waves(time, ck, q, 1.8, [0, 1])
    assert delays[0] == pytest.approx(0.7e-9, abs=2e-12)
    assert delays[1] == pytest.approx(0.9e-9, abs=2e-12)
    with pytest.raises(model.ModelError):
        model.delays_from_waves(time, ck, q, 1.8, [2])
    with pytest.raises(model.ModelError):
        model.delays_from_waves(time, ck, q, 1.8, [3])


def test_ladder_fractions():
    env = {"vrefl": 0.7, "vrefh": 1.3}
    taps = {k: 0.7 + k * 0.6 / 32 + 0.001 for k in range(1, 32)}
    fractions = model.ladder_fractions(env, taps)
    assert fractions[16] == pytest.approx(16 / 32 + 0.001 / 0.6)
    taps[20], taps[21] = taps[21], taps[20]
    with pytest.raises(model.ModelError):
        model.ladder_fractions(env, taps)


def test_records_garbled():
    assert model.records("residual 1 0.001\nresidual 8 -0.002\n", "residual", 2) == [["1", "0.001"], ["8", "-0.002"]]
    with pytest.raises(model.ModelError):
        model.records("residual 1\n", "residual", 2)


def test_tap_step_error():
    fractions = {k: k / 32 for k in range(1, 32)}
    assert model.tap_step_error(fractions) == pytest.approx(0, abs=1e-12)
    # segment 16 drawn 25 % long: the step to T16 grows, the others shrink a little
    weights = [1.0] * 32
    weights[15] = 1.25
    total = sum(weights)
    fractions = {k: sum(weights[:k]) / total for k in range(1, 32)}
    assert model.tap_step_error(fractions) == pytest.approx(1.25 / ((sum(weights[1:31])) / 30) - 1, rel=1e-9)
    assert model.tap_step_error(fractions) > 0.2
