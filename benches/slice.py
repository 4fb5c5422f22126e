#!/usr/bin/env python3
"""Slice bench: two mismatched slices at T1 and T31 calibrated by the real search, then their thresholds."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
VVP = ROOT / "build" / "cosim" / "latchtree_cosim.vvp"

SLICES = {"a": 1, "b": 31}          # bench name and ladder tap
VIN_SHARE = ("3.1k", "16f")         # one slice's share of a 100 ohm source and its pad
IDLE_SLICES = 29
IDLE_CK_LOAD = 10e-15               # estimated gate load of one idle slice on CK
IDLE_CKS_LOAD = 4e-15
IDLE_VBN_LOAD = 50e-15              # tail source gate of one idle slice
CYCLES_PER_DECISION = 2
STEPS = 9
WINDOW = 0.04                       # bisection half-width around the expected threshold, V
STEP_CODE = 15


def figures(log, names):
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
        if len(found) != 1:
            raise measure.MeasureError(f"{name}: expected one value, found {len(found)}")
        try:
            values[name] = float(found[0])
        except ValueError as error:
            raise measure.MeasureError(f"{name}: {error}") from error
    return values


# PROBE
def probed_netlist(env):
    """A copy of the netlist with a probe in series with the slice's calibration gate.

    In calibration both gate nodes sample the tap, so the calibration-mode threshold can only
    be moved by a source in that path. It carries a DC shift for the bisection and, during the
    search, the comparator's input-referred noise: an estimate from .noise, because ngspice's
    devices are silent in transient. The noise value changes while CK is high, when the gate
    nodes are isolated, so each decision samples one value. Both slices take the same noise
    sequence.
    """
    text = Path(env["netlist"]).read_text()
    body = re.search(r"^\.subckt slice .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise measure.MeasureError("no slice subcircuit in the netlist")
    slice_text = body.group(0)
    patched, count = re.subn(r"^(Xtg_cal_[np] \S+ \S+) VTAP ", r"\1 vtap_probe ", slice_text, flags=re.MULTILINE)
    if count != 2:
        raise measure.MeasureError(f"expected the two devices of the calibration gate, found {count}")
    probe = ("Vprobe vtap_shift VTAP dc 0\n"
             "Eprobe_noise vtap_probe vtap_shift slice_noise 0 1\n")
    patched = re.sub(r"^\.ends", probe + ".ends", patched, flags=re.MULTILINE)
    path = env["dir"] / "probed.spice"
    path.write_text(".global slice_noise\n" + text.replace(slice_text, patched))
    return path


def noise_source(env, sigma):
    # The random source stands last in every deck: placed inside the slice it shifted the
    # mismatch draws of the devices after it, so the calibration and the bisection decks
    # simulated different samples.
    period = env["period"]
    return ("\n* NOISE ESTIMATE\n"
            f"Vslice_noise slice_noise 0 dc 0 trrandom(2 {period:.4e} {period / 4:.4e} {sigma:.4e} 0)\n")


# NOISE
def noise_mv(env):
    """Input-referred noise of the comparator from the .noise estimate deck, at this corner."""
    text = (ROOT / "benches" / "slice_noise.sp").read_text()
    lines = [line for line in text.splitlines() if not line.lower().startswith(".include")]
    deck = "\n".join([lines[0], f".include {env['header']}", f".include {env['netlist']}"] + lines[1:]) + "\n"
    log = spice.run(env["dir"] / "noise", "noise", deck)
    return figures(log, ["noise_mv"])["noise_mv"]


# COMMON CIRCUIT
def analog(env, netlist):
    period = env["period"]
    high = period / 2 - 100e-12
    lines = [
        f".include {env['header']}",
        f".include {netlist}",
        "",
        "* SUPPLIES, REFERENCES, BIAS",
        "Vvdd vdd 0 {vdd}",
        "Vvrefh vrefh_src 0 {vrefh}",
        "Rvrefh vrefh_src vrefh 10",
        "Vvrefl vrefl_src 0 {vrefl}",
        "Rvrefl vrefl_src vrefl 10",
        "Xladder vrefh vrefl " + " ".join(f"t{k}" for k in range(1, 32)) + " 0 ladder",
        "Xbias vbn vdd 0 bias",
        f"* estimated gate load of the {IDLE_SLICES} idle tail sources",
        f"Cvbn_idle vbn 0 {IDLE_SLICES * IDLE_VBN_LOAD:.3e}",
        "",
        "* CLOCK",
        f"Vclk clk_src 0 pulse(0 {{vdd}} 0 100p 100p {high:.4e} {period:.4e})",
        "Rclk clk_src clk 50",
        "Xclkbuf clk cks ck ckl vdd 0 clkbuf",
        f"* estimated gate load of the {IDLE_SLICES} idle slices",
        f"Cck_idle ck 0 {IDLE_SLICES * IDLE_CK_LOAD:.3e}",
        f"Ccks_idle cks 0 {IDLE_SLICES * IDLE_CKS_LOAD:.3e}",
        "Cckl ckl 0 50f",
    ]
    for name, tap in SLICES.items():
        tp = " ".join(f"tp{name}{j}" for j in (3, 2, 1, 0))
        tn = " ".join(f"tn{name}{j}" for j in (3, 2, 1, 0))
        lines += [
            "",
            f"* SLICE AT T{tap}",
            f"Vvin{name} vin{name}_src 0 dc 1",
            f"Rvin{name} vin{name}_src vin{name} {VIN_SHARE[0]}",
            f"Cvin{name} vin{name} 0 {VIN_SHARE[1]}",
            f"X{name} vin{name} t{tap} vbn cks ck cal {tp} {tn} q{name} qb{name} vdd 0 slice",
            f"Cq{name} q{name} 0 10f",
            f"Cqb{name} qb{name} 0 10f",
        ]
    return "\n".join(lines) + "\n"


# CALIBRATION
def calibrate(env, netlist, sigma):
    period = env["period"]
    release = 2.3 * period
    stop = release + 46 * period         # the search ends 44 cycles after release
    q = " ".join({1: "qa", 31: "qb"}.get(k, "qidle") for k in range(1, 32))
    trims = []
    for word in ("tp", "tn"):
        for k in range(1, 32):
            name = {1: "a", 31: "b"}.get(k)
            trims += [f"{word}{name}{j}" if name else f"{word}idle{k}_{j}" for j in (3, 2, 1, 0)]
    deck = ("* slice calibration by the real search\n"
            + analog(env, netlist)
            + noise_source(env, sigma)
            + f"""
* LOGIC
.include {ROOT / 'benches' / 'cosim' / 'logic.sp'}
.model logic_rtl d_cosim simulation="ivlng" sim_args=["{VVP}"] delay=300p
Vqidle qidle 0 0
Vbzero bzero 0 0
Vrst rst_n 0 pwl(0 0 {release:.4e} 0 {release + 100e-12:.4e} {{vdd}})
Xlogic ckl rst_n {q} bzero bzero bzero bzero bzero
+ d0 d1 d2 d3 d4 cal cal_done {' '.join(trims)} latchtree_logic_cosim
Ccal_done cal_done 0 20f

* XSPICE devices cut trtol to 1; keep the analog default, as the adc bench does
.control
set xtrtol=7
save v(cal_done)
tran 50p {stop:.4e}
meas tran done when v(cal_done)={env['vdd'] / 2} rise=1
.endc
.end
""")
    folder = env["dir"] / "calibrate"
    spice.run(folder, "calibrate", deck, cycles=stop / period)
    codes = folder / "trim_codes.txt"
    if not codes.exists():
        raise measure.MeasureError("calibration left no trim codes")
    return trim_codes(codes.read_text())


def trim_codes(text):
    """Signed trim of the T1 and T31 channels from the logic's dump: positive raises the threshold."""
    fields = text.split()
    if len(fields) != 2:
        raise measure.MeasureError("trim code file: expected two hex words")
    tp, tn = (int(field, 16) for field in fields)
    codes = {}
    for name, tap in SLICES.items():
        shift = 4 * (tap - 1)
        up, down = (tp >> shift) & 15, (tn >> shift) & 15
        if up and down:
            raise measure.MeasureError(f"channel {tap}: both trim words set")
        codes[name] = up - down
    return codes


# THRESHOLDS
def thresholds(env, netlist, phases):
    """Bisect each phase's swept source for both slices at once; one ngspice run for all phases."""
    period = env["period"]
    stop = CYCLES_PER_DECISION * period
    read = stop - 0.1 * period
    vdd = env["vdd"]
    # ngspice keeps a vector in the plot that was current when it was first made, so every
    # loop variable is made before the first transient to live in the constant plot
    control = ["let step = 0"]
    for name in SLICES:
        control += [f"let {variable}{name} = 0" for variable in ("lo", "hi", "mid")]
        control += [f"let {phase['label']}{name} = 0" for phase in phases]
    control += ["save " + " ".join(f"v(q{name})" for name in SLICES) + " " +
               " ".join(f"v(t{tap})" for tap in SLICES.values()),
               "tran 10p 1n",
               *(f"meas tran tap{name} find v(t{tap}) at=0.9n" for name, tap in SLICES.items()),
               *(f"echo bisect_tap{name} = $&tap{name}" for name in SLICES)]
    for phase in phases:
        label = phase["label"]
        control.append(f"alter vcal dc = {vdd if phase['cal'] else 0}")
        for name in SLICES:
            trim = phase["trim"][name]
            for j in range(4):
                up = vdd if trim > 0 and (trim >> j) & 1 else 0
                down = vdd if trim < 0 and ((-trim) >> j) & 1 else 0
                control.append(f"alter vtp{name}{j} dc = {up}")
                control.append(f"alter vtn{name}{j} dc = {down}")
            control.append(f"alter {phase['fixed'](name)} dc = {phase['fixed_value'](name)}")
            centre = phase["centre"](name)
            control.append(f"let lo{name} = {centre - phase['width']:.6f}")
            control.append(f"let hi{name} = {centre + phase['width']:.6f}")
        control.append("let step = 0")
        control.append(f"while step < {STEPS}")
        for name in SLICES:
            control.append(f"  let mid{name} = (lo{name} + hi{name}) / 2")
            control.append(f"  alter {phase['swept'](name)} dc = $&mid{name}")
        control.append(f"  tran 50p {stop:.4e}")
        for name in SLICES:
            # q high means the comparator saw its input above threshold
            control += [f"  meas tran dec{name} find v(q{name}) at={read:.4e}",
                        f"  if dec{name} > {vdd / 2}",
                        f"    let {phase['high_moves']}{name} = mid{name}",
                        "  else",
                        f"    let {phase['low_moves']}{name} = mid{name}",
                        "  end"]
        control += ["  let step = step + 1", "end"]
        for name in SLICES:
            control += [f"let {label}{name} = (lo{name} + hi{name}) / 2",
                        f"echo bisect_{label}{name} = $&{label}{name}"]
    sources = []
    for name in SLICES:
        for j in range(4):
            sources += [f"Vtp{name}{j} tp{name}{j} 0 dc 0", f"Vtn{name}{j} tn{name}{j} 0 dc 0"]
    deck = ("* slice thresholds by bisection\n" + analog(env, netlist)
            + "\n* TRIMS AND MODE\n" + "\n".join(sources) + "\nVcal cal 0 dc 0\n"
            + noise_source(env, 0.0)
            + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")
    cycles = len(phases) * STEPS * CYCLES_PER_DECISION + 1e-9 / period
    log = spice.run(env["dir"] / "thresholds", "thresholds", deck, cycles=cycles)
    names = [f"tap{name}" for name in SLICES] + [f"{phase['label']}{name}" for phase in phases for name in SLICES]
    values = figures(log, [f"bisect_{name}" for name in names])
    return {name: values[f"bisect_{name}"] for name in names}


def conversion_phase(label, trim, centre):
    # VIN above threshold gives q high, so a high decision moves the upper bound down
    return {"label": label, "cal": False, "trim": trim, "width": WINDOW, "centre": centre,
            "swept": lambda name: f"vvin{name}", "fixed": lambda name: f"v.x{name}.vprobe",
            "fixed_value": lambda name: 0, "high_moves": "hi", "low_moves": "lo"}


def calibration_phase(label, trim):
    # the probe raises the positive gate node, so a high decision moves the upper bound down
    return {"label": label, "cal": True, "trim": trim, "width": WINDOW, "centre": lambda name: 0.0,
            "swept": lambda name: f"v.x{name}.vprobe", "fixed": lambda name: f"vvin{name}",
            "fixed_value": lambda name: 1.0, "high_moves": "hi", "low_moves": "lo"}


def main():
    env = spice.environment("slice")
    if not VVP.exists():
        sys.exit(f"slice: {VVP} is missing; run make first")
    taps = {name: 0.7 + tap * 0.01875 for name, tap in SLICES.items()}
    zero = {name: 0 for name in SLICES}
    probed = probed_netlist(env)

    # untrimmed thresholds and the trim law
    first = thresholds(env, probed, [
        conversion_phase("untrimmed", zero, lambda name: taps[name]),
        conversion_phase("up", {name: STEP_CODE for name in SLICES}, lambda name: taps[name] + 0.035),
        conversion_phase("down", {name: -STEP_CODE for name in SLICES}, lambda name: taps[name] - 0.035),
    ])

    # the search, with the noise estimate on the comparator input
    noise = noise_mv(env)
    codes = calibrate(env, probed, noise * 1e-3)

    # the calibrated thresholds in conversion and in calibration
    second = thresholds(env, probed, [
        conversion_phase("trimmed", codes, lambda name: taps[name]),
        calibration_phase("calmode", codes),
    ])

    worst_residual = 0.0
    worst_shift = 0.0
    offsets, ratios = {}, {}
    for name, tap in SLICES.items():
        vtap = first[f"tap{name}"]
        step = (first[f"up{name}"] - first[f"down{name}"]) / (2 * STEP_CODE) * 1e3
        offset = (first[f"untrimmed{name}"] - vtap) * 1e3
        residual = (second[f"trimmed{name}"] - vtap) * 1e3
        calibrated = second[f"calmode{name}"] * 1e3
        offsets[name] = offset
        ratios[name] = offset / (STEP_CODE * step)
        print(f"offset_t{tap}_mv = {offset:.4f}")
        print(f"trim_step_mv = {step:.4f}")
        print(f"T{tap}: trim code {codes[name]:+d}, residual {residual:.3f} mV, "
              f"calibration-mode threshold {calibrated:.3f} mV", file=sys.stderr)
        worst_residual = max(worst_residual, abs(residual))
        worst_shift = max(worst_shift, abs(residual - calibrated))
    # A statistic takes one value a sample: the sigma comes from the T1 slice alone, and the
    # range check takes the larger of the two ratios, which can only widen the spread.
    print(f"offset_mv = {offsets['a']:.4f}")
    print(f"offset_over_range = {max(ratios.values(), key=abs):.4f}")
    print(f"noise_estimate_mv = {noise:.4f}")
    print(f"residual_mv = {worst_residual:.4f}")
    print(f"cal_to_conversion_mv = {worst_shift:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError) as error:
        sys.exit(f"slice: {error}")
