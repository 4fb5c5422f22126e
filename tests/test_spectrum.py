import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spectrum  # noqa: E402


def quantised_sine(samples, tone_bin, bits, dbfs=-0.5, offset=0.0):
    levels = 2 ** bits
    amplitude = levels / 2 * 10 ** (dbfs / 20)
    n = np.arange(samples)
    analog = levels / 2 + offset + amplitude * np.sin(2 * np.pi * tone_bin * n / samples + 0.1)
    return [int(min(levels - 1, max(0, math.floor(x)))) for x in analog]


def test_ideal_quantiser_gives_textbook_sndr():
    # 6.02 N + 1.76 dB, less the 0.5 dB of back-off
    for bits in (5, 8):
        value = spectrum.sndr_db(quantised_sine(4096, 509, bits), 509)
        assert value == pytest.approx(6.02 * bits + 1.76 - 0.5, abs=0.6)


def test_known_tone_and_noise():
    n = np.arange(4096)
    tone = 2 * np.sin(2 * np.pi * 509 * n / 4096)           # power 2
    noise = np.random.default_rng(7).normal(0, 0.2, 4096)    # power 0.04
    assert spectrum.sndr_db(list(tone + noise), 509) == pytest.approx(10 * math.log10(2 / 0.04), abs=0.3)


def test_wrong_bin_reads_low():
    codes = quantised_sine(4096, 509, 5)
    assert spectrum.sndr_db(codes, 507) < 0


def test_halved_record_fails_coherence():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(quantised_sine(4096, 509, 5)[:3000], 509)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(quantised_sine(4096, 512, 5), 512)


def test_read_codes_and_garbled_records():
    assert spectrum.read_codes("cal_cycles 44\ncode 3\n\ncode 31\n") == [3, 31]
    for text in ("code\n", "code x\n", "code 32\n", "cod 3\n", "code -1\n"):
        with pytest.raises(spectrum.SpectrumError):
            spectrum.read_codes(text)


def test_ramp_transitions_dnl_inl():
    lsb = 1.0
    edges_true = [k * lsb for k in range(1, 32)]
    edges_true[9] += 0.3          # transition to code 10 late by 0.3 LSB
    levels = [x / 100 for x in range(0, 3300)]
    codes = [sum(1 for e in edges_true if level >= e) for level in levels]
    edges = spectrum.transitions(levels, codes)
    assert edges[0] == pytest.approx(1.0, abs=0.011)
    dnl, inl, scale = spectrum.dnl_inl(edges, lsb)
    assert scale == pytest.approx(1.0, abs=0.001)
    assert dnl[8] == pytest.approx(0.3, abs=0.02)     # code 9 widened
    assert dnl[9] == pytest.approx(-0.3, abs=0.02)    # code 10 narrowed
    assert inl[9] == pytest.approx(0.3, abs=0.02)
    assert max(abs(x) for x in inl) == pytest.approx(0.3, abs=0.02)


def test_missing_code_fails_linearity():
    levels = [x / 10 for x in range(330)]
    codes = [min(31, int(level)) for level in levels]
    codes = [c if c != 12 else 13 for c in codes]   # code 12 never appears, 13 comes at 12's edge
    edges = spectrum.transitions(levels, codes)
    dnl, _, _ = spectrum.dnl_inl(edges, 1.0)
    assert dnl[11] == pytest.approx(-1.0, abs=0.05)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.dnl_inl(spectrum.transitions(levels, [min(c, 20) for c in codes]), 1.0)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.transitions(levels[::-1], codes)


def test_code_density_known_widths():
    widths = [100] * 30
    widths[9] = 130        # code 10 is 0.3 LSB wide too much
    widths[20] = 70        # code 21 0.3 LSB narrow
    codes = [0] * 57
    for code, width in enumerate(widths, 1):
        codes += [code] * width
    codes += [31] * 43
    dnl, inl = spectrum.code_density(codes)
    assert len(dnl) == 30
    assert dnl[9] == pytest.approx(0.3, abs=1e-9)
    assert dnl[20] == pytest.approx(-0.3, abs=1e-9)
    assert inl[9] == pytest.approx(0.3, abs=1e-9)
    assert inl[19] == pytest.approx(0.3, abs=1e-9)
    assert inl[20] == pytest.approx(0.0, abs=1e-9)
    assert min(inl) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.code_density([1, 2, 3])


def test_code_density_missing_code():
    codes = [k // 50 for k in range(32 * 50)]
    codes = [c if c != 12 else 13 for c in codes]
    dnl, _ = spectrum.code_density(codes)
    assert dnl[11] == pytest.approx(-1.0)
    assert dnl[12] > 0.9


def test_sparkles_counted_both_ways():
    assert spectrum.sparkles([3, 3, 4, 4, 5, 5]) == 0
    assert spectrum.sparkles([3, 3, 4, 3, 4, 5]) == 0
    assert spectrum.sparkles([3, 3, 19, 4, 4, 5]) == 2
    assert spectrum.sparkles([5, 4, 2, 2]) == 1
