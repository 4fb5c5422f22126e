import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import delay_post  # noqa: E402
import measure  # noqa: E402
import slice as slice_bench  # noqa: E402

VDD = 1.8


def square(time, toggles, start_high=False):
    """0/VDD wave that changes level at each toggle time."""
    flips = np.searchsorted(np.sort(toggles), time, side="right") % 2
    high = flips.astype(bool) ^ start_high
    return np.where(high, VDD, 0.0)


# CODES
def test_codes_read_least_significant_bit_first():
    time = np.linspace(0, 1e-9, 11)
    bits = [np.full_like(time, VDD)] + [np.zeros_like(time)] * 4
    assert measure.codes_at(time, bits, [0.5e-9], VDD) == [1]
    bits = [np.zeros_like(time)] * 4 + [np.full_like(time, VDD)]
    assert measure.codes_at(time, bits, [0.5e-9], VDD) == [16]


def test_undecided_level_fails():
    time = np.linspace(0, 1e-9, 11)
    bits = [np.full_like(time, 0.9)] + [np.zeros_like(time)] * 4
    with pytest.raises(measure.MeasureError):
        measure.codes_at(time, bits, [0.5e-9], VDD)


def test_reading_outside_the_run_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.codes_at(time, [np.zeros_like(time)], [2e-9], VDD)


def test_missing_codes():
    assert measure.missing_codes(list(range(32))) == 0
    assert measure.missing_codes([code for code in range(32) if code != 7]) == 1
    assert measure.missing_codes([0, 0, 31]) == 30
    with pytest.raises(measure.MeasureError):
        measure.missing_codes([])


def test_reversals_count_falls_only():
    assert measure.code_reversals([0, 1, 1, 2, 3]) == 0
    assert measure.code_reversals([0, 2, 1, 3]) == 1
    assert measure.code_reversals([3, 2]) == 1
    assert measure.code_reversals([2, 3]) == 0
    with pytest.raises(measure.MeasureError):
        measure.code_reversals([5])


def test_ideal_code():
    assert measure.ideal_code(1.01, 0.7, 1.3) == 16
    assert measure.ideal_code(0.7, 0.7, 1.3) == 0
    assert measure.ideal_code(0.72, 0.7, 1.3) == 1
    assert measure.ideal_code(1.35, 0.7, 1.3) == 31


# EDGES AND POWER
def test_crossings_find_each_edge_and_its_direction():
    time = np.linspace(0, 4e-9, 4001)
    wave = square(time, [1e-9, 3e-9])
    rising = measure.crossings(time, wave, VDD / 2, rising=True)
    falling = measure.crossings(time, wave, VDD / 2, rising=False)
    assert rising.size == 1 and abs(rising[0] - 1e-9) < 2e-12
    assert falling.size == 1 and abs(falling[0] - 3e-9) < 2e-12


def test_edges_between_counts_rising_edges_in_the_window():
    time = np.linspace(0, 40e-9, 40001)
    clock = square(time, [k * 2e-9 for k in range(1, 20)])   # rises at 2, 6, 10 ... ns
    assert measure.edges_between(time, clock, VDD, 0.0, 40e-9) == 10
    assert measure.edges_between(time, clock, VDD, 5e-9, 14e-9) == 2
    assert measure.edges_between(time, clock, VDD, 6.5e-9, 10e-9) == 1


def test_first_rise_fails_without_an_edge():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.first_rise(time, np.zeros_like(time), VDD)


def test_average_power_sign_and_scale():
    time = np.linspace(0, 10e-9, 101)
    voltage = np.full_like(time, 1.8)
    current = np.full_like(time, -1e-3)       # ngspice: current leaving the positive node
    assert measure.average_power(time, voltage, current, 0, 10e-9) == pytest.approx(1.8e-3, rel=1e-6)
    current = np.where(time < 5e-9, -2e-3, 0.0)
    assert measure.average_power(time, voltage, current, 0, 10e-9) == pytest.approx(1.8e-3, rel=2e-2)
    assert measure.average_power(time, voltage, -current, 0, 10e-9) == pytest.approx(-1.8e-3, rel=2e-2)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, voltage, current, 0, 20e-9)


# FILES
def test_read_wrdata(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 1 0 2\n1e-9 1.5 1e-9 2.5\n")
    time, wave = measure.read_wrdata(path, ["a", "b"])
    assert list(time) == [0, 1e-9]
    assert list(wave["b"]) == [2, 2.5]


def test_read_wrdata_rejects_garbled_or_missing(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 2\n1e-9 nonsense 1e-9 2.5\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(garbled, ["a", "b"])
    short = tmp_path / "short.txt"
    short.write_text("0 1\n1e-9 1.5\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(short, ["a", "b"])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", ["a"])


# DELAY BENCH
def delay_waves(settle, codes):
    """Clock with 4 ns period and bits that settle at the given times after each edge."""
    time = np.linspace(0, 4e-9 * len(codes) + 1e-9, 20001)
    clock = square(time, [t for k in range(len(codes) + 1) for t in (k * 4e-9 + 1e-12, k * 4e-9 + 2e-9)])
    wave = {"clk": clock}
    for bit in range(5):
        toggles, level = [], 0
        for index, code in enumerate(codes):
            value = (code >> bit) & 1
            if value != level:
                toggles.append(index * 4e-9 + settle[bit])
                level = value
        wave[f"b{bit}"] = square(time, toggles)
    return time, wave


def test_delay_figures_take_the_last_bit():
    settle = [2.0e-9, 2.1e-9, 2.2e-9, 2.3e-9, 2.5e-9]
    time, wave = delay_waves(settle, [15, 16, 15])
    results = delay_post.cycle_figures(time, wave, VDD, [15, 16, 15])
    assert results[1]["code"] == 16
    assert results[1]["valid"] == pytest.approx(2.5e-9, abs=5e-12)
    assert results[1]["spread"] == pytest.approx(0.5e-9, abs=5e-12)


def test_delay_figures_flag_a_wrong_code():
    settle = [2.0e-9] * 5
    time, wave = delay_waves(settle, [15, 16, 15])
    results = delay_post.cycle_figures(time, wave, VDD, [15, 17, 15])
    assert results[1]["code"] != results[1]["expected"]


def test_delay_figures_count_an_undecided_bit_as_a_wrong_code():
    settle = [2.0e-9] * 5
    time, wave = delay_waves(settle, [15, 16, 15])
    read = 8e-9 - 0.02 * 4e-9
    wave["b2"] = np.where(np.abs(time - read) < 0.1e-9, 0.5 * VDD, wave["b2"])
    results = delay_post.cycle_figures(time, wave, VDD, [15, 16, 15])
    assert results[1]["code"] is None
    assert results[0]["code"] == 15 and results[2]["code"] == 15


def comparator_waves(decisions, delays, ck_lag=0.4e-9):
    """CK of 4 ns and the Q/QB pairs of the three delay-bench slices; slice k's Q settles at
    delays[k] after CK rises in each cycle where its decision changes, and QB 50 ps later."""
    cycles = len(decisions)
    time = np.linspace(0, 4e-9 * cycles + 2e-9, 40001)
    ck = [t for n in range(cycles + 1) for t in (n * 4e-9 + ck_lag, n * 4e-9 + ck_lag + 2e-9)]
    wave = {"ck": square(time, ck)}
    for k in delay_post.SLICES:
        toggles, level = [], 0
        for n, decision in enumerate(decisions):
            if decision[k] != level:
                toggles.append(n * 4e-9 + ck_lag + delays[k])
                level = decision[k]
        wave[f"q{k}"] = square(time, toggles)
        wave[f"qb{k}"] = square(time, [t + 50e-12 for t in toggles], start_high=True)
    return time, wave


def test_comparator_delay_from_ck_to_the_first_sr_output():
    decisions = [{1: 0, 16: 1, 31: 0}, {1: 1, 16: 0, 31: 0}, {1: 1, 16: 1, 31: 1}]
    time, wave = comparator_waves(decisions, {1: 1.1e-9, 16: 0.9e-9, 31: 1.3e-9})
    delays = delay_post.comparator_delays(time, wave, VDD, 3)
    assert delays[0] == pytest.approx([0.9e-9], abs=5e-12)
    assert sorted(delays[1]) == pytest.approx([0.9e-9, 1.1e-9], abs=5e-12)
    assert sorted(delays[2]) == pytest.approx([0.9e-9, 1.3e-9], abs=5e-12)


def test_comparator_delay_needs_every_ck_edge():
    decisions = [{1: 0, 16: 1, 31: 0}]
    time, wave = comparator_waves(decisions, {1: 1e-9, 16: 1e-9, 31: 1e-9})
    with pytest.raises(measure.MeasureError):
        delay_post.comparator_delays(time, wave, VDD, 3)


# SLICE BENCH
def test_trim_codes_sign_and_channels():
    tp = 5 << 0            # channel 1 raised by 5
    tn = 9 << (4 * 30)     # channel 31 lowered by 9
    codes = slice_bench.trim_codes(f"{tp:031x} {tn:031x}")
    assert codes == {"a": 5, "m": 0, "b": -9}


def test_trim_codes_reject_both_words_or_garbage():
    with pytest.raises(measure.MeasureError):
        slice_bench.trim_codes(f"{3:031x} {3:031x}")
    with pytest.raises(measure.MeasureError):
        slice_bench.trim_codes("123")


# ADC BENCH
def ramp_waves(codes, period=4e-9, latency=1):
    """Clock and D bits where the code of the sample at edge n appears after edge n + latency."""
    import adc
    edges = [n * period for n in range(adc.RAMP_START_CYCLE + len(codes) + 4)]
    time = np.linspace(0, edges[-1], 40001)
    wave = {"clk": square(time, [t for e in edges[1:] for t in (e, e + period / 2)])}
    for bit in range(5):
        toggles, level = [], 0
        for index, code in enumerate(codes):
            value = (code >> bit) & 1
            if value != level:
                toggles.append((adc.RAMP_START_CYCLE + index + latency) * period + 0.6e-9)
                level = value
        wave[f"d{bit}"] = square(time, toggles)
    return time, wave


def test_ramp_codes_align_each_sample_with_its_code():
    import adc
    codes = [min(31, n // 2) for n in range(adc.RAMP_SAMPLES)]
    time, wave = ramp_waves(codes)
    sampled, read = adc.ramp_codes(time, wave, VDD, 4e-9)
    assert read == codes
    assert len(sampled) == adc.RAMP_SAMPLES


def test_ramp_codes_see_a_late_register():
    import adc
    codes = [min(31, n // 2) for n in range(adc.RAMP_SAMPLES)]
    time, wave = ramp_waves(codes, latency=2)
    _, read = adc.ramp_codes(time, wave, VDD, 4e-9)
    assert read != codes


def test_slice_figures_take_exactly_one_value():
    log = "bisect_tapa = 0.72\nbisect_tapb = 1.28\n"
    assert slice_bench.figures(log, ["bisect_tapa", "bisect_tapb"]) == {"bisect_tapa": 0.72, "bisect_tapb": 1.28}
    with pytest.raises(measure.MeasureError):
        slice_bench.figures(log + "bisect_tapa = 0.73\n", ["bisect_tapa"])
    with pytest.raises(measure.MeasureError):
        slice_bench.figures(log, ["bisect_untrimmeda"])
    with pytest.raises(measure.MeasureError):
        slice_bench.figures("bisect_tapa = nonsense\n", ["bisect_tapa"])


def slice_thresholds(offsets_mv, residuals_mv, calmode_mv, settle_mv, direct_mv=None, gains=(4.0, 4.0, 4.0)):
    """Thresholds of the three bench slices with known offsets, a law of +1.5/-1.2 mV a first step
    and +16/-15 mV at full code, thresholds after the step (above, below) settle_mv from the
    untrimmed one, and operating points with the given preamplifier gains, in V as the decks echo them."""
    first, second = {}, {}
    direct_mv = residuals_mv if direct_mv is None else direct_mv
    for (name, tap), offset, (above, below), gain in zip(slice_bench.SLICES.items(), offsets_mv, settle_mv, gains):
        vtap = 0.7 + tap * 0.01875
        zero = vtap + offset * 1e-3
        first.update({f"tap{name}": vtap, f"untrimmed{name}": zero, f"plus1{name}": zero + 1.5e-3,
                      f"minus1{name}": zero - 1.2e-3, f"plus15{name}": zero + 16e-3, f"minus15{name}": zero - 15e-3,
                      f"fromabove{name}": zero + above * 1e-3, f"frombelow{name}": zero + below * 1e-3,
                      f"gain_in_above{name}": 0.0049, f"gain_in_below{name}": -0.0051,
                      f"gain_out_above{name}": 0.0049 * gain + 0.002, f"gain_out_below{name}": -0.0051 * gain + 0.002})
    for (name, tap), residual, direct, calmode in zip(slice_bench.SLICES.items(), residuals_mv, direct_mv, calmode_mv):
        second[f"trimmed{name}"] = 0.7 + tap * 0.01875 + residual * 1e-3
        second[f"direct{name}"] = 0.7 + tap * 0.01875 + direct * 1e-3
        second[f"calmode{name}"] = calmode * 1e-3
    return first, second


QUIET = [(0.0, 0.0)] * 3
ZERO = {"a": 0, "m": 0, "b": 0}


def test_slice_figures_known_answer():
    first, second = slice_thresholds([3.0, -4.0, 1.0], [0.5, -2.5, 1.0], [0.2, -2.0, 1.0],
                                     [(-0.4, 0.3), (-1.3, 0.9), (0.2, 0.6)], gains=(3.6, 4.1, 3.9))
    result = slice_bench.slice_figures(first, second, {"a": -2, "m": 3, "b": 0})
    assert result["offset"] == pytest.approx({1: 3.0, 16: -4.0, 31: 1.0}, abs=1e-6)
    assert result["steps"] == pytest.approx([1.5, 1.2] * 3, abs=1e-6)
    assert result["ranges"] == pytest.approx([15.0] * 3, abs=1e-6)
    # a positive offset is corrected downwards, so it is judged against the lower range
    assert result["ratio"][1] == pytest.approx(3.0 / 15.0, abs=1e-6)
    assert result["ratio"][16] == pytest.approx(-4.0 / 16.0, abs=1e-6)
    assert result["residual"] == pytest.approx(2.5, abs=1e-6)
    assert result["shift"] == pytest.approx(0.5, abs=1e-6)
    assert result["settle"] == pytest.approx(1.3, abs=1e-6)
    assert result["gain"] == pytest.approx(3.6, abs=1e-6)


def test_cal_to_conversion_takes_the_worse_source():
    # behind the source's share the shift is 0.3 mV, driven directly 0.9 mV, and the other way round
    first, second = slice_thresholds([0, 0, 0], [0.3, 0, 0], [0, 0, 0], QUIET, direct_mv=[0.9, 0, 0])
    assert slice_bench.slice_figures(first, second, ZERO)["shift"] == pytest.approx(0.9, abs=1e-6)
    first, second = slice_thresholds([0, 0, 0], [0.9, 0, 0], [0, 0, 0], QUIET, direct_mv=[0.3, 0, 0])
    assert slice_bench.slice_figures(first, second, ZERO)["shift"] == pytest.approx(0.9, abs=1e-6)
    first, second = slice_thresholds([0, 0, 0], [0, 0, 0], [0, 0, 0.4], QUIET, direct_mv=[0, 0, -0.8])
    assert slice_bench.slice_figures(first, second, ZERO)["shift"] == pytest.approx(1.2, abs=1e-6)


def test_slice_figures_pick_the_worst_in_either_order():
    forward = slice_bench.slice_figures(
        *slice_thresholds([0, 0, 0], [3.0, -1.0, 0.0], [0, 0, 0], [(-1.0, 0), (0, 0.4), (0, 0)], gains=(3.0, 4.0, 5.0)),
        ZERO)
    backward = slice_bench.slice_figures(
        *slice_thresholds([0, 0, 0], [0.0, -1.0, 3.0], [0, 0, 0], [(0, 0), (0.4, 0), (0, 1.0)], gains=(5.0, 4.0, 3.0)),
        ZERO)
    assert forward["residual"] == pytest.approx(3.0) and backward["residual"] == pytest.approx(3.0)
    assert forward["settle"] == pytest.approx(1.0) and backward["settle"] == pytest.approx(1.0)
    assert forward["gain"] == pytest.approx(3.0) and backward["gain"] == pytest.approx(3.0)


def test_slice_figures_refuse_missing_thresholds():
    for table, key in ((0, "plus15m"), (0, "fromabovea"), (0, "frombelowb"), (0, "gain_out_belowm"),
                       (1, "directb"), (1, "calmodea")):
        tables = slice_thresholds([0, 0, 0], [0, 0, 0], [0, 0, 0], QUIET)
        del tables[table][key]
        with pytest.raises(measure.MeasureError):
            slice_bench.slice_figures(*tables, ZERO)


# SETTLING AND GAIN
def test_settle_errors_are_signed_against_the_steady_threshold():
    first, _ = slice_thresholds([2.0, -3.0, 0.5], [0, 0, 0], [0, 0, 0], [(-0.8, 0.5), (0.25, -1.5), (0, 1.7)])
    errors = slice_bench.settle_errors(first)
    assert errors[(1, "fromabove")] == pytest.approx(-0.8, abs=1e-6)
    assert errors[(1, "frombelow")] == pytest.approx(0.5, abs=1e-6)
    assert errors[(16, "fromabove")] == pytest.approx(0.25, abs=1e-6)
    assert errors[(16, "frombelow")] == pytest.approx(-1.5, abs=1e-6)
    assert errors[(31, "frombelow")] == pytest.approx(1.7, abs=1e-6)
    assert len(errors) == 6


def test_settle_error_takes_the_largest_of_either_side_and_sign():
    for steps in ([(-1.9, 0.2), (0, 0), (0, 0)], [(0, 0), (0, 0), (0.2, 1.9)], [(0, 0), (0.3, -1.9), (0, 0)]):
        first, second = slice_thresholds([0, 0, 0], [0, 0, 0], [0, 0, 0], steps)
        assert slice_bench.slice_figures(first, second, ZERO)["settle"] == pytest.approx(1.9, abs=1e-6)


def test_settle_error_needs_the_steady_threshold_and_both_sides():
    for key in ("untrimmedm", "fromaboveb", "frombelowa"):
        first, _ = slice_thresholds([0, 0, 0], [0, 0, 0], [0, 0, 0], QUIET)
        del first[key]
        with pytest.raises(measure.MeasureError):
            slice_bench.settle_errors(first)


def test_preamp_gain_from_two_operating_points():
    first, _ = slice_thresholds([0, 0, 0], [0, 0, 0], [0, 0, 0], QUIET, gains=(3.7, 4.2, 2.0))
    gains = slice_bench.preamp_gains(first)
    assert gains == pytest.approx({1: 3.7, 16: 4.2, 31: 2.0}, abs=1e-6)


def test_preamp_gain_refuses_a_missing_or_reversed_input():
    first, _ = slice_thresholds([0, 0, 0], [0, 0, 0], [0, 0, 0], QUIET)
    del first["gain_in_abovem"]
    with pytest.raises(measure.MeasureError):
        slice_bench.preamp_gains(first)
    first, _ = slice_thresholds([0, 0, 0], [0, 0, 0], [0, 0, 0], QUIET)
    first["gain_in_aboveb"], first["gain_in_belowb"] = first["gain_in_belowb"], first["gain_in_aboveb"]
    with pytest.raises(measure.MeasureError):
        slice_bench.preamp_gains(first)


def test_bisection_at_the_end_of_its_window_fails():
    phase = {"steps": 8}
    log = "window_untrimmeda = 0.70 0.74\n"
    slice_bench.on_edge(phase, log, "untrimmeda", 0.7213)
    for value in (0.70008, 0.73992):
        with pytest.raises(measure.MeasureError):
            slice_bench.on_edge(phase, log, "untrimmeda", value)
    with pytest.raises(measure.MeasureError):
        slice_bench.on_edge(phase, "", "untrimmeda", 0.7213)


def test_bisection_failure_names_the_sample_and_tap():
    phase = {"steps": 8}
    with pytest.raises(measure.MeasureError, match="sample 7, T31"):
        slice_bench.on_edge(phase, "window_fromaboveb = 1.27 1.29\n", "fromaboveb", 1.27001, "sample 7, T31")


def test_probe_finds_the_calibration_switch_by_its_nets(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt slice VIN VTAP CAL VDD VSS\n"
                       "Xtg_cal_n gate_p en_cal VTAP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15\n"
                       "X59 VTAP en_cal_b gate_p VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35\n"
                       "Xtg_ref_n gate_n VDD VTAP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15\n"
                       "Xtg_vin_n gate_p en_vin VIN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15\n"
                       ".ends\n")
    text = slice_bench.probed_netlist({"netlist": netlist, "dir": tmp_path}).read_text()
    assert "Xtg_cal_n gate_p en_cal vtap_probe VSS" in text
    assert "X59 vtap_probe en_cal_b gate_p VDD" in text
    assert "Xtg_ref_n gate_n VDD VTAP VSS" in text
    assert "Xtg_vin_n gate_p en_vin VIN VSS" in text
    assert "Vprobe vtap_shift VTAP dc 0" in text


def test_probe_refuses_a_slice_without_a_calibration_switch(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt slice VIN VTAP VDD VSS\nXa gate_n VDD VTAP VSS nfet w=1 l=0.15\n.ends\n")
    with pytest.raises(measure.MeasureError):
        slice_bench.probed_netlist({"netlist": netlist, "dir": tmp_path})
    netlist.write_text("* no slice here\n")
    with pytest.raises(measure.MeasureError):
        slice_bench.probed_netlist({"netlist": netlist, "dir": tmp_path})


def test_probe_refuses_a_switch_that_reaches_two_nets(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt slice VIN VTAP VDD VSS\n"
                       "Xtg_cal_n gate_p en_cal VTAP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15\n"
                       "Xtg_cal_p gate_n en_cal_b VTAP VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35\n"
                       ".ends\n")
    with pytest.raises(measure.MeasureError):
        slice_bench.probed_netlist({"netlist": netlist, "dir": tmp_path})


# NOISE DECK
def test_noise_deck_strongarm_matches_the_slice():
    """The noise deck copies the StrongARM's pair and tail, which must keep the slice's sizes."""
    root = Path(__file__).resolve().parent.parent

    def devices(path):
        found = {}
        for line in (root / path).read_text().splitlines():
            fields = line.split(";")[0].split()
            if fields and fields[0] in ("Xsa_in_p", "Xsa_in_n", "Xsa_switch", "Xsa_tail"):
                found[fields[0]] = fields[5:]
        return found

    copied, slice_devices = devices("benches/slice_noise.sp"), devices("cells/slice.sp")
    assert len(slice_devices) == 4
    assert copied == slice_devices
