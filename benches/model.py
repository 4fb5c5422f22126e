#!/usr/bin/env python3
"""Model bench: the slice, ladder and clock buffer characterised at this corner and sample, then the real-number model."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import slice as bench  # noqa: E402
import spectrum  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
VVP = ROOT / "build" / "model" / "model_tb.vvp"

SLICES = {"a": 1, "m": 16, "b": 31}     # bench name and ladder tap, as in the slice bench
TIMING_SLICES = {**SLICES, "c": 8, "d": 24}
FIT_CODES = (1, 8, 15)               # on each side
CHECK_CODES = (5, -9)                # transitions that the fit does not use
OVERDRIVES = (1e-3, 3e-3, 10e-3, 30e-3)   # the smallest well above the threshold's resolution
TOGGLES = 4                          # cycles at each overdrive, alternating in sign
SNDR_SAMPLES = 4096
SNDR_BIN = 509                       # 31.07 MHz at 250 MS/s
SNDR_DBFS = -0.5
ENCODER_NS = 1.0                     # the encoder's delay budget at the slow corner


class ModelError(Exception):
    pass


# FITS
def trim_shift(code, up, down):
    """Threshold shift at a signed code from each side's (step, compression, excess).

    The shift is step X / (1 + compression X) in units X = c + excess c0, because the switched
    capacitance compresses the integrating nodes' response and bit 0 carries more than its unit
    of switch and wiring.
    """
    step, compression, excess = up if code > 0 else down
    units = abs(code) + excess * (abs(code) % 2)
    shift = step * units / (1 + compression * units)
    return shift if code > 0 else -shift


def trim_law(shifts):
    """(step, compression, excess) of one side through its shifts at the codes 1, 8 and 15."""
    codes = FIT_CODES
    values = np.array([shifts[code] for code in codes], dtype=float)
    if np.any(values <= 0) or np.any(np.diff(values) <= 0):
        raise ModelError("the trim does not move the threshold further at each larger code: "
                         + ", ".join(f"{code}: {value * 1e3:.3f} mV" for code, value in zip(codes, values)))
    guess = np.array([values[0], 0.02, 0.0])
    for _ in range(60):
        residual = np.array([trim_shift(code, guess, guess) for code in codes]) - values
        jacobian = np.empty((3, 3))
        for j in range(3):
            delta = np.zeros(3)
            delta[j] = 1e-7 * max(1e-3, abs(guess[j]))
            moved = np.array([trim_shift(code, guess + delta, guess + delta) for code in codes])
            jacobian[:, j] = (moved - residual - values) / delta[j]
        try:
            guess = guess - np.linalg.solve(jacobian, residual)
        except np.linalg.LinAlgError as error:
            raise ModelError(f"the trim law does not fit: {error}") from error
    residual = np.array([trim_shift(code, guess, guess) for code in codes]) - values
    step, compression, excess = guess
    if np.max(np.abs(residual)) > 1e-6 * values[-1] or step <= 0 or compression < -1 / 15 or excess <= -1:
        raise ModelError(f"the trim law does not fit the shifts {values * 1e3} mV")
    return float(step), float(compression), float(excess)


def memory_shares(after_above, after_below, steady, step):
    """Share of the previous sample that the input keeps, from the thresholds one cycle after a
    step from above and from below. A kept share m moves the threshold by -m step after a step
    down from above, and by +m step after a step up from below."""
    return (steady - after_above) / step, (after_below - steady) / step


def sampling_instant(level_rising, level_falling, slope):
    """Effective sampling instant after the CLK edge, from the bisected levels of a rising and
    a falling triangle of the given slope that pass their level at the CLK edge.

    The rising one samples L + slope t and the falling one L - slope t, so the difference of
    the two levels is free of the threshold. A negative instant lies before the CLK edge, where
    the front end's delay exceeds the clock's.
    """
    return (level_falling - level_rising) / (2 * slope)


def decision_fit(overdrives, delays):
    """Delay at 1 mV and per e-fold of 1/overdrive, least squares over every edge."""
    x = np.log(1e-3 / np.asarray(overdrives, dtype=float))
    y = np.asarray(delays, dtype=float)
    if x.size < 3 or np.ptp(x) <= 0:
        raise ModelError("too few overdrives for the decision time")
    slope, intercept = np.polyfit(x, y, 1)
    if slope <= 0:
        raise ModelError(f"the decision did not slow at small overdrive (tau {slope * 1e9:.3f} ns)")
    return intercept, slope


def channel_table(measured, sampled, taps=range(1, 32)):
    """Parameters for every channel: the nearest characterised slice's, with the sampling instant
    interpolated along the ladder, because it follows the tap's common mode."""
    known = sorted(measured)
    timed = sorted(sampled)
    if not known or not timed:
        raise ModelError("no characterised slice")
    table = {}
    for tap in taps:
        nearest = min(known, key=lambda k: (abs(k - tap), k))
        row = dict(measured[nearest])
        row["sample_ns"] = float(np.interp(tap, timed, [sampled[k] for k in timed]))
        table[tap] = row
    return table


def delays_from_waves(time, ck, q, vdd, judged):
    """CK's rising edge to Q's next edge at each judged cycle (index of CK's rising edges)."""
    edges = measure.crossings(time, ck, vdd / 2, rising=True)
    toggles = np.sort(np.concatenate([measure.crossings(time, q, vdd / 2, rising=True),
                                      measure.crossings(time, q, vdd / 2, rising=False)]))
    delays = []
    for index in judged:
        if index + 1 >= edges.size:
            raise ModelError(f"CK edge {index} is missing")
        after = toggles[(toggles > edges[index]) & (toggles < edges[index + 1])]
        if after.size != 1:
            raise ModelError(f"Q moved {after.size} times after CK edge {index}")
        delays.append(after[0] - edges[index])
    return delays


# TRANSISTOR RUNS
def design_taps(env, slices):
    """Each slice's tap as the ladder is designed, where the bisection windows start."""
    return {name: env["vrefl"] + tap * (env["vrefh"] - env["vrefl"]) / 32 for name, tap in slices.items()}


def characterise(env, probed):
    """Offset, trim law and kept share of the slices at T1, T16 and T31, in one run."""
    taps = design_taps(env, SLICES)
    zero = {name: 0 for name in SLICES}

    def every(code):
        return {name: code for name in SLICES}

    def near(label, shift=0.0):
        return lambda name: f"{label}{name} + {shift}"

    def between(first, second):
        return lambda name: f"({first}{name} + {second}{name}) / 2"

    phases = [
        bench.conversion_phase("untrimmed", zero, lambda name: f"{taps[name]:.6f}", 0.04, 8),
        bench.conversion_phase("plus1", every(1), near("untrimmed", 0.004), 0.008, 6),
        bench.conversion_phase("minus1", every(-1), near("untrimmed", -0.004), 0.008, 6),
        bench.conversion_phase("plus15", every(15), near("untrimmed", 0.04), 0.036, 7),
        bench.conversion_phase("minus15", every(-15), near("untrimmed", -0.04), 0.036, 7),
        bench.conversion_phase("plus8", every(8), between("plus1", "plus15"), 0.02, 7),
        bench.conversion_phase("minus8", every(-8), between("minus1", "minus15"), 0.02, 7),
        bench.conversion_phase("plus5", every(5), between("plus1", "plus8"), 0.012, 7),
        bench.conversion_phase("minus9", every(-9), between("minus8", "minus15"), 0.012, 7),
        bench.step_phase("fromabove", near("untrimmed"), 0.004, 5, lambda name: taps[name] + bench.STEP_SIZE, SLICES),
        bench.step_phase("frombelow", near("untrimmed"), 0.004, 5, lambda name: taps[name] - bench.STEP_SIZE, SLICES),
    ]
    return bench.steady_state(env, probed, phases, slices=SLICES, run="characterise")


def instants(env, probed):
    """Levels of a rising and a falling triangle at VIN that the slices at T1, T8, T16, T24 and
    T31 decide on, from which each effective sampling instant follows.

    The slices of T1, T16 and T31 come first in the deck, as in the characterisation, so they
    draw the same mismatch. The preamplifier leaves saturation late on a slewing input, which
    puts the instant up to about a nanosecond before the CLK edge, so the windows lean that way.
    """
    zero = {name: 0 for name in TIMING_SLICES}
    taps = design_taps(env, TIMING_SLICES)
    phases = []
    for label, direction in (("rising", 1), ("falling", -1)):
        phase = bench.conversion_phase(label, zero, lambda name, d=direction: f"{taps[name] + d * 0.02:.6f}", 0.05, 8)
        phase["ramp"] = direction
        phases.append(phase)
    return bench.steady_state(env, probed, phases, slices=TIMING_SLICES, run="instants")


def decisions(env, probed, thresholds, ck_delay):
    """CK to Q at each overdrive, alternating in sign every cycle so that Q toggles."""
    period = env["period"]
    vdd = env["vdd"]
    move = ck_delay + bench.MOVE_MARGIN
    first = bench.SETTLE_CYCLES
    levels = [sign * drive for drive in OVERDRIVES for sign in (1, -1) * (TOGGLES // 2)]
    deck = bench.analog(env, probed, SLICES, ramp=True)
    for name in SLICES:
        points = [(0.0, thresholds[name] + levels[0])]
        for k, level in enumerate(levels[1:], 1):
            at = (first + k - 1) * period + move
            points += [(at, points[-1][1]), (at + 20e-12, thresholds[name] + level)]
        pwl = " ".join(f"{t:.6e} {v:.6f}" for t, v in points)
        line = f"Vvin{name} vin{name}_dc 0 dc 1"
        if line not in deck:
            raise ModelError(f"no source line for slice {name}")
        deck = deck.replace(line, f"Vvin{name} vin{name}_dc 0 pwl({pwl})")
    stop = (first + len(levels) + 0.5) * period
    names = ["clk", "ck", "ckl"] + [f"q{name}" for name in SLICES]
    trims = "\n".join(f"Vtp{name}{j} tp{name}{j} 0 dc 0\nVtn{name}{j} tn{name}{j} 0 dc 0"
                      for name in SLICES for j in range(4))
    deck = ("* decision time against overdrive\n" + deck + "\n* TRIMS AND MODE\n" + trims + "\nVcal cal 0 dc 0\n"
            + bench.noise_source(env, 0.0)
            + ".control\nsave " + " ".join(f"v({n})" for n in names)
            + f"\ntran 50p {stop:.6e}\nwrdata decisions.txt " + " ".join(f"v({n})" for n in names)
            + "\n.endc\n.end\n")
    folder = env["dir"] / "decisions"
    spice.run(folder, "decisions", deck, cycles=stop / period)
    time, wave = measure.read_wrdata(folder / "decisions.txt", names)

    # level k is sampled at CK edge first + k; the first of each overdrive follows a change of size
    judged = [k for k in range(len(levels)) if k % TOGGLES]
    overdrives, delays = [], []
    for name in SLICES:
        found = delays_from_waves(time, wave["ck"], wave[f"q{name}"], vdd, [first + k for k in judged])
        overdrives += [abs(levels[k]) for k in judged]
        delays += found
    clk_edges = measure.crossings(time, wave["clk"], vdd / 2, rising=True)
    ckl_edges = measure.crossings(time, wave["ckl"], vdd / 2, rising=True)
    ck_edges = measure.crossings(time, wave["ck"], vdd / 2, rising=True)
    count = min(clk_edges.size, ckl_edges.size, ck_edges.size)
    if count < 3:
        raise ModelError("too few clock edges in the decision run")
    ckl = float(np.mean(ckl_edges[1:count] - clk_edges[1:count]))
    ck = float(np.mean(ck_edges[1:count] - clk_edges[1:count]))
    return decision_fit(overdrives, delays), ck, ckl


def ladder_taps(env):
    """The 31 taps at DC with the references behind their sources' 10 ohm."""
    taps = " ".join(f"t{k}" for k in range(1, 32))
    lines = ["* ladder taps at DC", f".include {env['header']}", f".include {env['netlist']}",
             "Vvrefh vrefh_src 0 {vrefh}", "Rvrefh vrefh_src vrefh 10",
             "Vvrefl vrefl_src 0 {vrefl}", "Rvrefl vrefl_src vrefl 10",
             f"Xladder vrefh vrefl {taps} 0 ladder", ".control", "op"]
    lines += [f"let tap{k} = v(t{k})\necho ladder_t{k} = $&tap{k}" for k in range(1, 32)]
    lines += [".endc", ".end"]
    log = spice.run(env["dir"] / "ladder", "ladder", "\n".join(lines) + "\n")
    values = bench.figures(log, [f"ladder_t{k}" for k in range(1, 32)])
    return {k: values[f"ladder_t{k}"] for k in range(1, 32)}


def tap_step_error(fractions):
    """Largest departure of a tap step from the mean step, in LSB."""
    places = [fractions[k] for k in range(1, 32)]
    steps = np.diff(places)
    mean = (places[-1] - places[0]) / (len(places) - 1)
    return float(np.max(np.abs(steps / mean - 1)))


# MODEL RUNS
def parameter_file(path, env, fractions, table, globals_, note):
    lines = [f"# Written by benches/model.py: {note}",
             f"# corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}, sample {env['sample']}"]
    lines += [f"{key} {value:.6g}" for key, value in globals_.items()]
    lines.append("# channel tap_fraction offset_mv up_step_mv up_compression up_excess down_step_mv "
                 "down_compression down_excess memory_above memory_below sample_ns seed")
    for tap, row in table.items():
        law = " ".join(f"{row[side][0]:.5f} {row[side][1]:.6f} {row[side][2]:.5f}" for side in ("up", "down"))
        lines.append(f"channel {tap} {fractions[tap]:.7f} {row['offset_mv']:.4f} {law} {row['memory_above']:.5f} "
                     f"{row['memory_below']:.5f} {row['sample_ns']:.4f} {row['seed']}")
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(env, params, name, *arguments):
    out = env["dir"] / f"{name}.txt"
    command = ["vvp", "-n", str(VVP), f"+latchtree_params={params}", f"+out={out}", *arguments]
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    (env["dir"] / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr or not out.exists():
        raise ModelError(f"the model run {name} failed, see {name}.log")
    return out.read_text()


def records(text, kind, count):
    rows = [line.split()[1:] for line in text.splitlines() if line.startswith(kind + " ")]
    if any(len(row) != count for row in rows):
        raise ModelError(f"garbled {kind} record")
    return rows


def main():
    env = spice.environment("model")
    env["sample"] = os.environ.get("SIGNOFF_SEED") or "without mismatch"
    fractions = ladder_fractions(env, ladder_taps(env))
    print(f"tap_step_error_lsb = {tap_step_error(fractions):.4f}")
    if sys.argv[1:] == ["--ladder"]:
        return
    for needed in (VVP, bench.VVP):
        if not needed.exists():
            sys.exit(f"model: {needed} is missing; run make first")
    lsb = (env["vrefh"] - env["vrefl"]) / 32
    probed = bench.probed_netlist(env)

    # slice, ladder and clock buffer
    result = characterise(env, probed)
    thresholds = {name: result[f"untrimmed{name}"] for name in SLICES}
    (decision_ns, decision_tau), ck, ckl = decisions(env, probed, thresholds, result["clock_to_ck"])
    noise = bench.noise_mv(env)

    timing = instants(env, probed)
    sampled = {tap: sampling_instant(timing[f"rising{name}"], timing[f"falling{name}"], bench.RAMP_SLOPE * 1e9) * 1e9
               for name, tap in TIMING_SLICES.items()}

    measured = {}
    for name, tap in SLICES.items():
        zero = result[f"untrimmed{name}"]
        above, below = memory_shares(result[f"fromabove{name}"], result[f"frombelow{name}"], zero, bench.STEP_SIZE)
        up = trim_law({code: result[f"plus{code}{name}"] - zero for code in FIT_CODES})
        down = trim_law({code: zero - result[f"minus{code}{name}"] for code in FIT_CODES})
        measured[tap] = {"offset_mv": (zero - result[f"tap{name}"]) * 1e3,
                         "up": (up[0] * 1e3, up[1], up[2]), "down": (down[0] * 1e3, down[1], down[2]),
                         "memory_above": above, "memory_below": below}
        print(f"T{tap}: offset {measured[tap]['offset_mv']:+.3f} mV, trim up {up[0] * 1e3:.3f} mV a unit, "
              f"compression {up[1]:.4f}, bit 0 {1 + up[2]:.3f} units, down {down[0] * 1e3:.3f} mV, {down[1]:.4f}, "
              f"{1 + down[2]:.3f} units, kept {above:.4f} above {below:.4f} below", file=sys.stderr)
    for tap, instant in sorted(sampled.items()):
        print(f"T{tap}: sampled {instant:+.3f} ns after the CLK edge", file=sys.stderr)
    print(f"CLK to CK {ck * 1e9:.3f} ns, to CKL {ckl * 1e9:.3f} ns, decision {decision_ns * 1e9:.3f} ns at 1 mV "
          f"and {decision_tau * 1e9:.3f} ns an e-fold, noise {noise:.3f} mV", file=sys.stderr)

    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    table = channel_table(measured, sampled)
    for tap, row in table.items():
        row["seed"] = 1000 * seed + tap
    globals_ = {"ckl_ns": ckl * 1e9, "encoder_ns": ENCODER_NS, "ck_ns": ck * 1e9,
                "decision_ns": decision_ns * 1e9, "decision_tau_ns": decision_tau * 1e9,
                "decision_limit_ns": (env["period"] / 2 - 100e-12) * 1e9, "noise_mv": noise}
    params = env["dir"] / "model_params.txt"
    parameter_file(params, env, fractions, table, globals_, "the transistor slice, ladder and clock buffer")

    # transitions at the codes that the fit did not use, noise off as in the bisection
    quiet = env["dir"] / "model_params_quiet.txt"
    parameter_file(quiet, env, fractions, table, {**globals_, "noise_mv": 0.0}, "as model_params.txt, noise off")
    text = run_model(env, quiet, "transitions", "+mode=transitions",
                     "+codes=" + ",".join(str(code) for code in CHECK_CODES))
    worst = 0.0
    found = {(int(tap), int(code)): float(level) for tap, code, level in records(text, "transition", 3)}
    for name, tap in SLICES.items():
        for code in CHECK_CODES:
            if (tap, code) not in found:
                raise ModelError(f"the model gave no transition for T{tap} at code {code:+d}")
            label = f"plus{code}" if code > 0 else f"minus{-code}"
            error = (found[(tap, code)] - result[f"{label}{name}"]) / lsb
            print(f"T{tap} code {code:+d}: model {found[(tap, code)]:.5f} V, transistors "
                  f"{result[f'{label}{name}']:.5f} V, {error:+.3f} LSB", file=sys.stderr)
            worst = max(worst, abs(error))

    # the model's own search, then the SNDR with its worst residual alternating along the ladder
    sine = [f"+samples={SNDR_SAMPLES}", f"+bin={SNDR_BIN}", f"+dbfs={SNDR_DBFS}"]
    text = run_model(env, params, "calibrated", "+mode=convert", *sine)
    residuals = {int(tap): float(value) for tap, value in records(text, "residual", 2)}
    if not set(SLICES.values()) <= set(residuals):
        raise ModelError("the model gave no residual for every characterised slice")
    cycles = records(text, "cal_cycles", 1)
    calibrated_sndr = spectrum.sndr_db(spectrum.read_codes(text), SNDR_BIN)
    residual = max(abs(residuals[tap]) for tap in SLICES.values())
    alternating = {tap: {**row, "offset_mv": (-1) ** tap * residual * 1e3} for tap, row in table.items()}
    worst_params = env["dir"] / "model_params_residual.txt"
    parameter_file(worst_params, env, fractions, alternating, globals_,
                   "model_params.txt with the worst residual alternating in sign as every offset")
    text = run_model(env, worst_params, "sndr", "+mode=convert", *sine)
    sndr = spectrum.sndr_db(spectrum.read_codes(text), SNDR_BIN)

    print(f"model_cal_cycles = {cycles[0][0]}")
    print(f"model_residual_mv = {residual * 1e3:.4f}")
    print(f"sndr_calibrated_db = {calibrated_sndr:.3f}")
    print(f"transition_err_lsb = {worst:.4f}")
    print(f"sndr_db = {sndr:.3f}")


def ladder_fractions(env, taps):
    """Each tap's place between the reference sources, so the model's taps include the drop in
    the sources' 10 ohm as the bench's do."""
    span = env["vrefh"] - env["vrefl"]
    fractions = {k: (taps[k] - env["vrefl"]) / span for k in range(1, 32)}
    places = [fractions[k] for k in range(1, 32)]
    if not 0 < places[0] < 2 / 32 or any(not 0 < b - a < 2 / 32 for a, b in zip(places, places[1:])):
        raise ModelError("the ladder's taps do not rise in steps near one LSB")
    return fractions


if __name__ == "__main__":
    try:
        main()
    except (ModelError, measure.MeasureError, spice.SimulationError, spectrum.SpectrumError) as error:
        sys.exit(f"model: {error}")
