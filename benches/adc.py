#!/usr/bin/env python3
"""Whole-circuit bench: calibrate with VIN held, then convert a ramp with the codes that calibration left."""
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
VVP = ROOT / "build" / "cosim" / "latchtree_cosim.vvp"

HOLD_VIN = 1.01            # calibration input, inside code 16
RAMP_SAMPLES = 64
RAMP_LOW, RAMP_HIGH = 0.70, 1.30
POST_CAL_CYCLES = 4
RESET_CYCLES = 2.3         # release between two edges
RAMP_START_CYCLE = 6       # run 2 lets the bias, the taps and the first decisions settle first
WHOLE_CIRCUIT_SLOTS = 4    # 2.5 GB each; with the delay bench's two runs, six whole circuits fit in 24 GB
SAVED = ["v(clk)", "v(rst_n)", "v(cal_done)", "v(d0)", "v(d1)", "v(d2)", "v(d3)", "v(d4)",
         "v(supply)", "i(vvdd)", "v(refh_src)", "i(vvrefh)", "v(refl_src)", "i(vvrefl)"]
NAMES = ["clk", "rst_n", "cal_done", "d0", "d1", "d2", "d3", "d4",
         "vdd", "ivdd", "vrefh", "ivrefh", "vrefl", "ivrefl"]


def deck(env, title, vin_source, rst_source, stop, output):
    period = env["period"]
    high = period / 2 - 100e-12
    return f"""* {title}
.include {env['header']}
.include {env['netlist']}
.include {ROOT / 'cells' / 'latchtree.sp'}
.include {ROOT / 'benches' / 'cosim' / 'logic.sp'}
.model logic_rtl d_cosim simulation="ivlng" sim_args=["{VVP}"] delay=300p

* SUPPLIES AND REFERENCES
* No node is named after a parameter (vdd, vrefh, vrefl): on an instance line with many
* nodes, ngspice replaces such a node name by the parameter's value.
Vvdd supply 0 {{vdd}}
Vvrefh refh_src 0 {{vrefh}}
Rvrefh refh_src refh 10
Vvrefl refl_src 0 {{vrefl}}
Rvrefl refl_src refl 10

* INPUT AND CLOCK
{vin_source}
Rvin vin_src vin 100
Vclk clk_src 0 pulse(0 {{vdd}} 0 100p 100p {high:.4e} {period:.4e})
Rclk clk_src clk 50
{rst_source}

* MACRO
Xcore vin refh refl clk ckl cal
+ {continued(trim_nodes())}
+ {continued(f'q{k}' for k in range(1, 32))} b0 b1 b2 b3 b4 supply 0 latchtree
Xlogic ckl rst_n {continued(f'q{k}' for k in range(1, 32))} b0 b1 b2 b3 b4
+ d0 d1 d2 d3 d4 cal cal_done
+ {continued(trim_nodes())} latchtree_logic_cosim

* LOADS
* estimated logic input and wire load on Q and B
{chr(10).join(f'Cq{k} q{k} 0 5f' for k in range(1, 32))}
{chr(10).join(f'Cb{j} b{j} 0 5f' for j in range(5))}
{chr(10).join(f'Cd{j} d{j} 0 20f' for j in range(5))}
Ccal_done cal_done 0 20f

* KLU halves the run time of the whole circuit against the default sparse solver. Bypass with a
* 100 ps step cap took 40 % more off and kept the codes at tt, but changed codes at ss, ff and
* 500 MS/s, so neither is set.
.options klu

* The logic's XSPICE devices make ngspice cut trtol from 7 to 1, which nearly doubles the
* run with the same codes; xtrtol keeps the analog default.
.control
set xtrtol=7
save {' '.join(SAVED)}
tran 50p {stop:.4e}
wrdata {output} {' '.join(SAVED)}
.endc
.end
"""


def continued(words, per_line=16):
    """Node names on SPICE continuation lines, a few to a line."""
    words = list(words)
    return "\n+ ".join(" ".join(words[k:k + per_line]) for k in range(0, len(words), per_line))


def trim_nodes():
    return [f"{word}{k}_{j}" for word in ("tp", "tn") for k in range(1, 32) for j in (3, 2, 1, 0)]


def calibrate(env):
    period = env["period"]
    release = RESET_CYCLES * period
    # room for CAL_DONE at the row's limit of 48 cycles and the conversions after it
    stop = release + (48 + POST_CAL_CYCLES + 0.5) * period
    folder = env["dir"] / "calibrate"
    text = deck(env, "latchtree calibration with the input held",
                f"Vvin vin_src 0 {HOLD_VIN}",
                f"Vrst rst_n 0 pwl(0 0 {release:.4e} 0 {release + 100e-12:.4e} {{vdd}})",
                stop, "waves.txt")
    spice.run(folder, "calibrate", text, slots=WHOLE_CIRCUIT_SLOTS, cycles=stop / period)
    time, wave = measure.read_wrdata(folder / "waves.txt", NAMES)
    vdd = env["vdd"]
    done = measure.first_rise(time, wave["cal_done"], vdd, after=release)
    cycles = measure.edges_between(time, wave["clk"], vdd, release, done)

    # D of cycle n is read just before edge n + 1
    edges = measure.crossings(time, wave["clk"], vdd / 2, rising=True)
    after = edges[edges >= done - 0.25 * period][:POST_CAL_CYCLES + 1]
    if after.size < POST_CAL_CYCLES + 1:
        sys.exit("adc: the run ends before the post-calibration conversions")
    instants = after[1:] - 0.1 * period
    codes = measure.codes_at(time, [wave[f"d{j}"] for j in range(5)], instants, vdd)
    expected = measure.ideal_code(HOLD_VIN, env["vrefl"], env["vrefh"])
    errors = sum(1 for code in codes if code != expected)
    trims = folder / "trim_codes.txt"
    if not trims.exists():
        sys.exit("adc: calibration left no trim codes")
    print(f"post_cal_codes = {' '.join(map(str, codes))}", file=sys.stderr)
    return cycles, errors, trims


def convert(env, trims):
    period = env["period"]
    start = RAMP_START_CYCLE * period
    ramp_end = start + (RAMP_SAMPLES - 1) * period
    stop = ramp_end + 2.5 * period
    folder = env["dir"] / "convert"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(trims, folder / "preload_codes.txt")
    text = deck(env, "latchtree ramp conversion from calibrated trims",
                f"Vvin vin_src 0 pwl(0 {RAMP_LOW} {start:.4e} {RAMP_LOW} {ramp_end:.4e} {RAMP_HIGH})",
                "Vrst rst_n 0 {vdd}", stop, "waves.txt")
    spice.run(folder, "convert", text, slots=WHOLE_CIRCUIT_SLOTS, cycles=stop / period)
    time, wave = measure.read_wrdata(folder / "waves.txt", NAMES)
    vdd = env["vdd"]
    _, codes = ramp_codes(time, wave, vdd, period)
    window = (start, ramp_end + period)
    power = sum(measure.average_power(time, wave[v], wave[i], *window)
                for v, i in (("vdd", "ivdd"), ("vrefh", "ivrefh"), ("vrefl", "ivrefl")))
    print(f"ramp_codes = {' '.join(map(str, codes))}", file=sys.stderr)
    return codes, power


def ramp_period(time, clock, vdd):
    edges = measure.crossings(time, clock, vdd / 2, rising=True)
    if edges.size < 2:
        raise measure.MeasureError("fewer than two clock edges")
    return float(np.median(np.diff(edges)))


def ramp_codes(time, wave, vdd, period):
    """Sampling edges of the ramp and the codes that D gives for them."""
    start = RAMP_START_CYCLE * period
    ramp_end = start + (RAMP_SAMPLES - 1) * period
    edges = measure.crossings(time, wave["clk"], vdd / 2, rising=True)

    # sample n (edge n) reaches D at edge n + 1 and is read before edge n + 2
    sampled = edges[(edges > start - 0.5 * period) & (edges < ramp_end + 0.5 * period)]
    if sampled.size != RAMP_SAMPLES:
        raise measure.MeasureError(f"{sampled.size} ramp samples, expected {RAMP_SAMPLES}")
    instants = sampled + 2 * period - 0.1 * period
    return sampled, measure.codes_at(time, [wave[f"d{j}"] for j in range(5)], instants, vdd)


def main():
    env = spice.environment("adc")
    if not VVP.exists():
        sys.exit(f"adc: {VVP} is missing; run make first")
    cycles, errors, trims = calibrate(env)
    print(f"cal_cycles = {cycles}")
    print(f"post_cal_errors = {errors}")
    codes, power = convert(env, trims)
    print(f"missing_codes = {measure.missing_codes(codes)}")
    print(f"code_reversals = {measure.code_reversals(codes)}")
    print(f"power_mw = {power * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError) as error:
        sys.exit(f"adc: {error}")
