"""Spectrum and linearity of a record of output codes."""
import math

import numpy as np


class SpectrumError(Exception):
    pass


def read_codes(text, bits=5):
    """Codes from lines 'code N'; any other line that is not blank or a known record fails."""
    codes = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] in ("cal_cycles", "residual", "transition"):
            continue
        if words[0] != "code" or len(words) != 2 or not words[1].isdigit():
            raise SpectrumError(f"line {number}: unreadable code record: {line!r}")
        code = int(words[1])
        if code >= 2 ** bits:
            raise SpectrumError(f"line {number}: code {code} outside {bits} bits")
        codes.append(code)
    return codes


def sndr_db(codes, tone_bin):
    """SNDR of a coherent record: the tone's bin against every other bin but DC.

    The record must hold a whole number of the tone's periods, so no window is used and the
    tone's power sits in one bin.
    """
    samples = len(codes)
    if samples < 64 or samples & (samples - 1):
        raise SpectrumError(f"a coherent record needs a power of two of at least 64 codes, not {samples}")
    if not 0 < tone_bin < samples // 2 or math.gcd(tone_bin, samples) != 1:
        raise SpectrumError(f"bin {tone_bin} is not a coherent tone for {samples} samples")
    values = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    signal = power[tone_bin]
    rest = power[1:].sum() - signal
    if signal <= 0:
        raise SpectrumError("no power in the tone's bin")
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)


def spectrum_dbfs(codes, bits=5):
    """Power of each bin against a full-scale sine, in dB, DC first."""
    values = np.asarray(codes, dtype=float)
    full_scale = (2 ** bits - 1) / 2 * len(values) / 2
    magnitude = np.abs(np.fft.rfft(values - values.mean())) / full_scale
    return 20 * np.log10(np.maximum(magnitude, 1e-12))


def transitions(levels, codes, bits=5):
    """Input level of each code transition 1 to 2**bits - 1 on a rising ramp: the first level at
    which the code reaches it. A code that is never reached gives None."""
    if len(levels) != len(codes) or not levels:
        raise SpectrumError("a ramp needs one code for each level")
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise SpectrumError("the ramp's levels must rise")
    found = [None] * (2 ** bits)
    for level, code in zip(levels, codes):
        for k in range(1, code + 1):
            if found[k] is None:
                found[k] = level
    return found[1:]


def dnl_inl(edges, lsb):
    """DNL of each inner code and INL of each transition, in LSB, from the transition levels.

    The end-point line runs through the first and last transitions.
    """
    if any(edge is None for edge in edges):
        missing = [k + 1 for k, edge in enumerate(edges) if edge is None]
        raise SpectrumError(f"transitions to codes {missing} never happen")
    if len(edges) < 3:
        raise SpectrumError("too few transitions for a line")
    step = (edges[-1] - edges[0]) / (len(edges) - 1)
    if step <= 0:
        raise SpectrumError("the transitions do not rise")
    dnl = [(b - a) / step - 1 for a, b in zip(edges, edges[1:])]
    inl = [(edge - edges[0]) / step - k for k, edge in enumerate(edges)]
    scale = step / lsb
    return dnl, inl, scale


def code_density(codes, bits=5):
    """DNL of the inner codes 1 to 2**bits - 2 and INL at each one's upper transition, in LSB,
    from a slow ramp's histogram.

    The end codes take all of the ramp beyond the first and last transitions, so they are left
    out, and the inner codes' mean count is one LSB, which puts the INL on the end-point line.
    """
    top = 2 ** bits - 1
    counts = np.bincount(np.asarray(codes, dtype=int), minlength=top + 1)
    if counts.size != top + 1:
        raise SpectrumError(f"codes beyond {bits} bits")
    inner = counts[1:top].astype(float)
    if inner.sum() < 20 * inner.size:
        raise SpectrumError(f"{int(inner.sum())} samples on the inner codes are too few for a histogram")
    dnl = inner / inner.mean() - 1
    return list(dnl), list(np.cumsum(dnl))


def sparkles(codes):
    """Steps of more than one code between neighbouring samples of a slow ramp."""
    return sum(1 for a, b in zip(codes, codes[1:]) if abs(b - a) > 1)
