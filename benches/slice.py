#!/usr/bin/env python3
"""Slice bench: three mismatched slices at T1, T16 and T31 calibrated by the real search, then their thresholds."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
VVP = ROOT / "build" / "cosim" / "latchtree_cosim.vvp"

SLICES = {"a": 1, "m": 16, "b": 31}  # bench name and ladder tap
VIN_SHARE = ("3.1k", "16f")         # one slice's share of a 100 ohm source and its pad
CAL_SWITCH_GATES = {"en_cal", "en_cal_b"}   # gate nets of the switch that feeds the tap in calibration

# IDLE LOADS
# The 28 slices that are not simulated, from one schematic slice at tt, 1.8 V, 27 C in short
# decks: 23 fF of charge over VDD drawn from CK on a rising edge, and the bias lines'
# capacitance at 30 MHz with VIN and VTAP at 1.0 V, 95 fF on VBN, 22 fF (CK low) and 23 fF
# (CK high) on VBS, 12 fF on VCAS.
IDLE_CK_LOAD = 23e-15
IDLE_VBN_LOAD = 95e-15
IDLE_VBS_LOAD = 23e-15
IDLE_VCAS_LOAD = 12e-15

# CYCLES
SETTLE_CYCLES = 2
READ_FRACTION = 0.02                # decisions are read and sources moved this far after a clock edge
STEP_CYCLES = 2
MOVE_MARGIN = 0.1e-9                # a step at VIN follows CK's rising edge at the slices by this
STEP_SIZE = 0.3                     # V, the step at VIN that the threshold must settle after
HOLD_CYCLES = 1                     # cycles that VIN is held away before the step
GAIN_PROBE = 0.005                  # V either side of the tap for the preamplifier's gain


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

    In calibration both preamplifier inputs sit on the tap, so the calibration-mode threshold
    can only be moved by a source in that path. It carries a DC shift for the bisection and,
    during the search, the comparator's input-referred noise: an estimate from .noise, because
    ngspice's devices are silent in transient. The noise value changes a quarter period after
    each clock edge, after CK has risen, so each decision sees one settled value.
    Both slices take the same noise sequence.
    """
    text = Path(env["netlist"]).read_text()
    body = re.search(r"^\.subckt slice .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise measure.MeasureError("no slice subcircuit in the netlist")
    slice_text = body.group(0)
    # Devices are found by their nets, because an extracted slice renames and splits them
    lines, count, inner = [], 0, set()
    for line in slice_text.splitlines():
        fields = line.split()
        if (len(fields) > 5 and fields[0][0] in "Xx" and fields[2] in CAL_SWITCH_GATES
                and "VTAP" in (fields[1], fields[3])):
            inner.add(fields[3] if fields[1] == "VTAP" else fields[1])
            fields[1:4:2] = ["vtap_probe" if node == "VTAP" else node for node in fields[1:4:2]]
            line, count = " ".join(fields), count + 1
        lines.append(line)
    if count < 2:
        raise measure.MeasureError(f"expected the devices of the calibration switch, found {count}")
    if len(inner) != 1:
        raise measure.MeasureError(f"the calibration switch reaches {len(inner)} nets: {', '.join(sorted(inner))}")
    patched = "\n".join(lines)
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
    values = figures(log, ["noise_mv", "preamp_mv", "strongarm_mv"])
    print(f"noise estimate: preamplifier {values['preamp_mv']:.3f} mV, StrongARM at VIN "
          f"{values['strongarm_mv']:.3f} mV", file=sys.stderr)
    return values["noise_mv"]


# COMMON CIRCUIT
def analog(env, netlist, slices=SLICES, ramp=False):
    period = env["period"]
    high = period / 2 - 100e-12
    idle = 31 - len(slices)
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
        "Xbias vbn vbs vcas vdd 0 bias",
        f"* estimated gate load of the {idle} idle slices",
        f"Cvbn_idle vbn 0 {idle * IDLE_VBN_LOAD:.3e}",
        f"Cvbs_idle vbs 0 {idle * IDLE_VBS_LOAD:.3e}",
        f"Cvcas_idle vcas 0 {idle * IDLE_VCAS_LOAD:.3e}",
        "",
        "* CLOCK",
        f"Vclk clk_src 0 pulse(0 {{vdd}} 0 100p 100p {high:.4e} {period:.4e})",
        "Rclk clk_src clk 50",
        "Xclkbuf clk ck ckl vdd 0 clkbuf",
        f"Cck_idle ck 0 {idle * IDLE_CK_LOAD:.3e}",
        "Cckl ckl 0 50f",
        "",
        "* VIN SOURCE",
        "* The switch bypasses each slice's share of the source, so VIN can also be driven directly.",
        "Vdirect direct 0 dc 0",
        ".model direct_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1e12",
    ]
    if ramp:
        lines += triangle_sources(period)
    for name, tap in slices.items():
        tp = " ".join(f"tp{name}{j}" for j in (3, 2, 1, 0))
        tn = " ".join(f"tn{name}{j}" for j in (3, 2, 1, 0))
        level = [f"Vvin{name} vin{name}_dc 0 dc 1", f"Bramp{name} vin{name}_src vin{name}_dc v = {TRIANGLE}"]
        lines += [
            "",
            f"* SLICE AT T{tap}",
            *(level if ramp else [f"Vvin{name} vin{name}_src 0 dc 1"]),
            f"Rvin{name} vin{name}_src vin{name} {VIN_SHARE[0]}",
            f"Svin{name} vin{name}_src vin{name} direct 0 direct_switch",
            f"Cvin{name} vin{name} 0 {VIN_SHARE[1]}",
            f"X{name} vin{name} t{tap} vbn vbs vcas ck cal {tp} {tn} q{name} qb{name} vdd 0 slice",
            f"Cq{name} q{name} 0 10f",
            f"Cqb{name} qb{name} 0 10f",
        ]
    return "\n".join(lines) + "\n"


# TRIANGLE AT VIN
# A triangle of RAMP_SLOPE that passes its level at every CLK edge, rising at one edge and
# falling at the next, with its turns midway between the edges. Each decision sees VIN
# slewing as a full-scale sine does at its zero crossing, and nothing jumps while the
# comparators decide. The nodes carry ns and V/ns, because seconds as volts fall under the
# solver's tolerances.
RAMP_SLOPE = 0.055                  # V/ns, 31.07 MHz at -0.5 dBFS
TRIANGLE = "v(ramp_slope) * (v(ramp_half) - abs(v(ramp_phase) - 2 * v(ramp_half)))"


def triangle_sources(period):
    cycle = period * 1e9
    return [
        "",
        "* TRIANGLE: slope in V/ns, rising crossing and phase in ns",
        "Vramp_slope ramp_slope 0 dc 0",
        "Vramp_origin ramp_origin 0 dc 0",
        f"Vramp_half ramp_half 0 dc {cycle / 2:.6g}",
        f"Bramp_phase ramp_phase 0 v = (time * 1e9 - v(ramp_origin) + {cycle / 2:.6g}) - {2 * cycle:.6g} * "
        f"floor((time * 1e9 - v(ramp_origin) + {cycle / 2:.6g}) / {2 * cycle:.6g})",
    ]


# CALIBRATION
def calibrate(env, netlist, sigma):
    period = env["period"]
    release = 2.3 * period
    stop = release + 46 * period         # the search ends 44 cycles after release
    channels = {tap: name for name, tap in SLICES.items()}
    q = " ".join(f"q{channels[k]}" if k in channels else "qidle" for k in range(1, 32))
    trims = []
    for word in ("tp", "tn"):
        for k in range(1, 32):
            name = channels.get(k)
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
    """Signed trim of the bench's channels from the logic's dump: positive raises the threshold."""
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
def steady_state(env, netlist, phases, gain=False, slices=SLICES, run=None):
    """Bisect each phase's swept source for every slice at once, in one continuous transient.

    The run stops just after a clock edge, before CK rises at the slices, and reads each
    slice's decision of the sample before that edge, as the logic does in conversion. A plain
    phase then moves the swept sources and resumes. The sample at the next edge follows a cut
    settling time and is not read, so each step takes two cycles and no decision read follows
    an operating point. A step phase instead holds VIN a step away from the tap, moves it to
    the trial level just after CK rises and reads the decision at the next edge, so the
    threshold it finds is the one a cycle after the step. A phase may centre its window on an
    earlier phase's threshold.
    """
    period = env["period"]
    vdd = env["vdd"]
    read = READ_FRACTION * period
    at = [read]
    cycles = {}
    # ngspice keeps a vector in the plot that was current when it was first made, so every
    # loop variable is made before the first analysis to live in the constant plot
    control = []
    for name in slices:
        control += [f"let {variable}{name} = 0" for variable in ("lo", "hi", "mid", "dec", "first", "last")]
        control += [f"let {phase['label']}{name} = 0" for phase in phases]
    saved = [f"v(q{name})" for name in slices] + [f"v(t{tap})" for tap in slices.values()]
    saved += ["v(clk)", "v(ck)"]

    def goto(time):
        at[0] = time
        return [f"stop when time = {at[0]:.6e}", "resume"]

    # preamplifier gain from operating points with CK low and CAL low, VIN either side of its tap
    if gain:
        for name in slices:
            control += [f"let above{name} = 0", f"let below{name} = 0"]
        control.append("op")
        for name, tap in slices.items():
            control += [f"let above{name} = v(t{tap}) + {GAIN_PROBE}", f"let below{name} = v(t{tap}) - {GAIN_PROBE}"]
        for label in ("above", "below"):
            control += [f"alter vvin{name} dc = $&{label}{name}" for name in slices]
            control.append("op")
            for name, tap in slices.items():
                control += [f"let g{label}{name} = v(x{name}.pre_p) - v(x{name}.pre_n)",
                            f"let i{label}{name} = v(vin{name}) - v(t{tap})",
                            f"echo gain_out_{label}{name} = $&g{label}{name}",
                            f"echo gain_in_{label}{name} = $&i{label}{name}"]
        control += [f"alter vvin{name} dc = 1" for name in slices]

    at[0] += SETTLE_CYCLES * period
    control += ["save " + " ".join(saved), f"stop when time = {at[0]:.6e}", "TRAN_PLACEHOLDER"]
    control += [f"let tap{name} = v(t{tap})[length(v(t{tap})) - 1]" for name, tap in slices.items()]
    control += [f"echo bisect_tap{name} = $&tap{name}" for name in slices]
    control += [f"meas tran ck_delay trig v(clk) val={vdd / 2} rise=1 targ v(ck) val={vdd / 2} rise=1",
                "echo clock_to_ck = $&ck_delay",
                f"let move_after = ck_delay + {MOVE_MARGIN}"]
    ramp = any("ramp" in phase for phase in phases)

    def midpoint(phase):
        lines = []
        for name in slices:
            lines += [f"let mid{name} = (lo{name} + hi{name}) / 2",
                      f"alter {phase['swept'](name)} dc = $&mid{name}"]
        return lines

    def decide():
        # q high means the comparator saw its input above threshold, so the bound above moves down
        lines = []
        for name in slices:
            lines += [f"let dec{name} = v(q{name})[length(v(q{name})) - 1]",
                      f"if dec{name} > {vdd / 2}",
                      f"  let hi{name} = mid{name}",
                      "else",
                      f"  let lo{name} = mid{name}",
                      "end"]
        return lines

    for phase in phases:
        label = phase["label"]
        start = at[0]
        control.append(f"alter vcal dc = {vdd if phase['cal'] else 0}")
        control.append(f"alter vdirect dc = {1 if phase.get('direct') else 0}")
        if ramp:
            # the decision read in each step is the sample at the edge after the one the step
            # starts at, so the triangle crosses rising or falling there
            settle = phase.get("settle", SETTLE_CYCLES)
            edge = start + (settle + 1) * period - read + 0.05e-9 - (period if phase.get("ramp", 0) < 0 else 0)
            control.append(f"alter vramp_slope dc = {abs(phase.get('ramp', 0)) * RAMP_SLOPE}")
            control.append(f"alter vramp_origin dc = {edge * 1e9:.6f}")
        for name in slices:
            trim = phase["trim"][name]
            for j in range(4):
                up = vdd if trim > 0 and (trim >> j) & 1 else 0
                down = vdd if trim < 0 and ((-trim) >> j) & 1 else 0
                control.append(f"alter vtp{name}{j} dc = {up}")
                control.append(f"alter vtn{name}{j} dc = {down}")
            control.append(f"alter {phase['fixed'](name)} dc = {phase['fixed_value'](name)}")
            control.append(f"let lo{name} = {phase['centre'](name)} - {phase['width']:.6f}")
            control.append(f"let hi{name} = {phase['centre'](name)} + {phase['width']:.6f}")
            control += [f"let first{name} = lo{name}", f"let last{name} = hi{name}"]
            if "away" not in phase:
                control.append(f"alter {phase['swept'](name)} dc = $&lo{name}")
        # A new trim alone needs these cycles too: without them the threshold at T16 moved by
        # one bisection step and the residual rose from 1.8 to 4.8 mV.
        if phase.get("settle", SETTLE_CYCLES):
            control += goto(at[0] + phase.get("settle", SETTLE_CYCLES) * period)
        for _ in range(phase["steps"]):
            if "away" in phase:
                for name in slices:
                    control.append(f"alter {phase['swept'](name)} dc = {phase['away'](name):.6f}")
                edge = at[0] - read + HOLD_CYCLES * period
                control += [f"let move_at = {edge:.6e} + move_after", "stop when time = $&move_at", "resume"]
                control += midpoint(phase)
                control += goto(edge + 2 * period + read)
            else:
                control += midpoint(phase)
                control += goto(at[0] + STEP_CYCLES * period)
            control += decide()
        for name in slices:
            control += [f"let {label}{name} = (lo{name} + hi{name}) / 2",
                        f"echo bisect_{label}{name} = $&{label}{name}",
                        f"echo window_{label}{name} = $&first{name} $&last{name}"]
        cycles[label] = (at[0] - start) / period

    # The step stays capped at the print step: a 200 ps cap moved the threshold at T31 by 2.5 mV,
    # and bypass moved a trim range by one bisection step without saving time.
    stop = at[0] + 0.1 * period
    control[control.index("TRAN_PLACEHOLDER")] = f"tran 50p {stop:.6e}"
    sources = []
    for name in slices:
        for j in range(4):
            sources += [f"Vtp{name}{j} tp{name}{j} 0 dc 0", f"Vtn{name}{j} tn{name}{j} 0 dc 0"]
    deck = ("* slice thresholds in the clocked steady state\n" + analog(env, netlist, slices, ramp)
            + "\n* TRIMS AND MODE\n" + "\n".join(sources) + "\nVcal cal 0 dc 0\n"
            + noise_source(env, 0.0)
            + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")
    run = run or ("thresholds" if gain else "trimmed")
    print(f"{run}: cycles a phase " + ", ".join(f"{label} {count:.0f}" for label, count in cycles.items()),
          file=sys.stderr)
    log = spice.run(env["dir"] / run, run, deck, cycles=stop / period)

    names = [f"tap{name}" for name in slices] + [f"{phase['label']}{name}" for phase in phases for name in slices]
    values = figures(log, [f"bisect_{name}" for name in names])
    result = {name: values[f"bisect_{name}"] for name in names}
    for phase in phases:
        for name, tap in slices.items():
            where = f"sample {env.get('sample', 'unknown')}, T{tap}"
            on_edge(phase, log, f"{phase['label']}{name}", result[f"{phase['label']}{name}"], where)
    delay = figures(log, ["clock_to_ck"])["clock_to_ck"]
    result["clock_to_ck"] = delay
    print(f"{run}: CK rises {delay * 1e9:.3f} ns after the clock edge", file=sys.stderr)
    if not read < delay < 0.25 * period - MOVE_MARGIN:
        raise measure.MeasureError(f"CK rises {delay * 1e9:.3f} ns after the clock edge, outside the "
                                   "quarter period that the reads and steps assume")
    if gain:
        keys = [f"gain_{side}_{label}{name}" for side in ("out", "in") for label in ("above", "below")
                for name in slices]
        result.update(figures(log, keys))
    return result


def on_edge(phase, log, key, value, where=""):
    """A bisection that ends at either end of its window has not found the threshold."""
    place = f"{where}, {key}" if where else key
    found = re.findall(rf"^window_{key}\s*=\s*(\S+)\s+(\S+)", log, re.MULTILINE)
    if len(found) != 1:
        raise measure.MeasureError(f"{place}: expected one window, found {len(found)}")
    low, high = (float(bound) for bound in found[0])
    resolution = (high - low) / 2 ** phase["steps"]
    if min(value - low, high - value) < 1.5 * resolution:
        raise measure.MeasureError(f"{place}: the threshold {value:.6f} V lies at the end of its window "
                                   f"{low:.6f} to {high:.6f} V")


def conversion_phase(label, trim, centre, width, steps, direct=False):
    return {"label": label, "cal": False, "trim": trim, "width": width, "steps": steps, "centre": centre,
            "direct": direct, "swept": lambda name: f"vvin{name}", "fixed": lambda name: f"v.x{name}.vprobe",
            "fixed_value": lambda name: 0}


def step_phase(label, centre, width, steps, away, slices=SLICES):
    # the hold away from the tap settles the circuit, so the phase starts without idle cycles
    phase = conversion_phase(label, {name: 0 for name in slices}, centre, width, steps)
    phase.update({"away": away, "settle": 0})
    return phase


def calibration_phase(label, trim, width, steps):
    # the probe raises the positive input, which acts as VIN does in conversion
    return {"label": label, "cal": True, "trim": trim, "width": width, "steps": steps,
            "centre": lambda name: "0", "swept": lambda name: f"v.x{name}.vprobe",
            "fixed": lambda name: f"vvin{name}", "fixed_value": lambda name: 1.0}


# FIGURES
def preamp_gains(first):
    """Differential gain of each slice's preamplifier from its two operating points."""
    gains = {}
    for name, tap in SLICES.items():
        keys = [f"gain_{side}_{label}{name}" for side in ("out", "in") for label in ("above", "below")]
        missing = [key for key in keys if key not in first]
        if missing:
            raise measure.MeasureError(f"no gain reading {', '.join(missing)}")
        swing = first[f"gain_in_above{name}"] - first[f"gain_in_below{name}"]
        if swing <= 0:
            raise measure.MeasureError(f"T{tap}: VIN did not move across the tap for the gain")
        gains[tap] = (first[f"gain_out_above{name}"] - first[f"gain_out_below{name}"]) / swing
    return gains


def settle_errors(first):
    """Threshold one cycle after a step against the steady one, in mV, for each slice and side."""
    errors = {}
    for name, tap in SLICES.items():
        steady = first.get(f"untrimmed{name}")
        if steady is None:
            raise measure.MeasureError(f"T{tap}: no steady threshold")
        for side in ("fromabove", "frombelow"):
            key = f"{side}{name}"
            if key not in first:
                raise measure.MeasureError(f"T{tap}: no threshold after the step {side}")
            errors[(tap, side)] = (first[key] - steady) * 1e3
    return errors


def slice_figures(first, second, codes):
    """The bench's figures from the thresholds of every slice, in mV.

    The trim moves the threshold by a compressing law, so the largest single step is the one
    from code 0 to code +1 or -1, and the range on each side is the threshold at code +15 or
    -15. An offset is judged against the range on the side that corrects it. The calibrated
    threshold in conversion is taken behind the source's share and behind 0 ohm, and the one
    further from the threshold in calibration counts.
    """
    labels = {"first": ("tap", "untrimmed", "plus1", "minus1", "plus15", "minus15", "fromabove", "frombelow"),
              "second": ("trimmed", "direct", "calmode")}
    for table, keys in ((first, labels["first"]), (second, labels["second"])):
        missing = [f"{key}{name}" for key in keys for name in SLICES if f"{key}{name}" not in table]
        if missing:
            raise measure.MeasureError(f"no threshold for {', '.join(missing)}")
    result = {"offset": {}, "steps": [], "ranges": [], "ratio": {}, "residual": 0.0, "shift": 0.0}
    for name, tap in SLICES.items():
        vtap = first[f"tap{name}"]
        zero = first[f"untrimmed{name}"]
        offset = (zero - vtap) * 1e3
        up = (first[f"plus15{name}"] - zero) * 1e3
        down = (zero - first[f"minus15{name}"]) * 1e3
        result["offset"][tap] = offset
        result["steps"] += [(first[f"plus1{name}"] - zero) * 1e3, (zero - first[f"minus1{name}"]) * 1e3]
        result["ranges"].append(min(up, down))
        result["ratio"][tap] = offset / (down if offset > 0 else up)
        residual = (second[f"trimmed{name}"] - vtap) * 1e3
        direct = (second[f"direct{name}"] - vtap) * 1e3
        calibrated = second[f"calmode{name}"] * 1e3
        result["residual"] = max(result["residual"], abs(residual))
        result["shift"] = max(result["shift"], abs(residual - calibrated), abs(direct - calibrated))
        print(f"T{tap}: trim code {codes[name]:+d}, residual {residual:.3f} mV, driven directly "
              f"{direct:.3f} mV, calibration-mode threshold {calibrated:.3f} mV", file=sys.stderr)
    errors = settle_errors(first)
    result["settle"] = max(abs(error) for error in errors.values())
    for (tap, side), error in errors.items():
        print(f"T{tap}: threshold a cycle after the step {side[4:]} {error:+.3f} mV", file=sys.stderr)
    gains = preamp_gains(first)
    result["gain"] = min(gains.values())
    for tap, value in gains.items():
        print(f"T{tap}: preamplifier gain {value:.3f}", file=sys.stderr)
    return result


def main():
    env = spice.environment("slice")
    env["sample"] = os.environ.get("SIGNOFF_SEED") or "without mismatch"
    if not VVP.exists():
        sys.exit(f"slice: {VVP} is missing; run make first")
    taps = {name: 0.7 + tap * 0.01875 for name, tap in SLICES.items()}
    def every(code):
        return {name: code for name in SLICES}
    zero = every(0)
    probed = probed_netlist(env)

    # untrimmed thresholds, the threshold after a step, the trim law and the gain
    def near(label, shift=0.0):
        return lambda name: f"{label}{name} + {shift}"
    first = steady_state(env, probed, [
        conversion_phase("untrimmed", zero, lambda name: f"{taps[name]:.6f}", 0.04, 9),
        step_phase("fromabove", near("untrimmed"), 0.01, 7, lambda name: taps[name] + STEP_SIZE),
        step_phase("frombelow", near("untrimmed"), 0.01, 7, lambda name: taps[name] - STEP_SIZE),
        conversion_phase("plus1", every(1), near("untrimmed", 0.004), 0.008, 7),
        conversion_phase("minus1", every(-1), near("untrimmed", -0.004), 0.008, 7),
        conversion_phase("plus15", every(15), near("untrimmed", 0.04), 0.036, 6),
        conversion_phase("minus15", every(-15), near("untrimmed", -0.04), 0.036, 6),
    ], gain=True)

    # the search, with the noise estimate on the comparator input
    noise = noise_mv(env)
    codes = calibrate(env, probed, noise * 1e-3)

    # the calibrated thresholds in conversion, behind the source's share and direct, and in calibration
    second = steady_state(env, probed, [
        conversion_phase("trimmed", codes, lambda name: f"{taps[name]:.6f}", 0.012, 8),
        conversion_phase("direct", codes, near("trimmed"), 0.006, 7, direct=True),
        calibration_phase("calmode", codes, 0.012, 8),
    ])

    result = slice_figures(first, second, codes)
    for tap, offset in result["offset"].items():
        print(f"offset_t{tap}_mv = {offset:.4f}")
    for step in result["steps"]:
        print(f"trim_step_mv = {step:.4f}")
    for width in result["ranges"]:
        print(f"trim_range_mv = {width:.4f}")
    # A statistic takes one value a sample, so offset_mv and offset_over_range take the tap
    # furthest out, which can only widen the spread.
    print(f"offset_mv = {max(result['offset'].values(), key=abs):.4f}")
    print(f"offset_over_range = {max(result['ratio'].values(), key=abs):.4f}")
    print(f"noise_estimate_mv = {noise:.4f}")
    print(f"residual_mv = {result['residual']:.4f}")
    print(f"cal_to_conversion_mv = {result['shift']:.4f}")
    print(f"settle_error_mv = {result['settle']:.4f}")
    print(f"preamp_gain = {result['gain']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError) as error:
        sys.exit(f"slice: {error}")
