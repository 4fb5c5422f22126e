#!/usr/bin/env python3
"""Logic bench: the calibration logic in Icarus, around the real-number model and on its own."""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["benches/logic/logic_tb.sv", "model/latchtree_model.sv",
           "rtl/latchtree_cal.sv", "rtl/latchtree_logic.sv"]
CORNERS = ["tt", "ss", "ff"]
RUN_SECONDS = 120

# The model's parameter files, one a corner; LATCHTREE_MODEL_PARAMS names another folder
# holding files of the same names.
PARAMS_DIR = Path(os.environ.get("LATCHTREE_MODEL_PARAMS", ROOT / "tests" / "cases"))

SUMMARY = re.compile(r"^summary failures (\d+) unknown_outputs (\d+)$")


class LogicBenchError(Exception):
    pass


def parse(text):
    """Failures, unknown outputs and the messages of one testbench run's output."""
    lines = text.splitlines()
    found = [SUMMARY.match(line.strip()) for line in lines if line.startswith("summary")]
    if len(found) != 1 or found[0] is None:
        raise LogicBenchError("no single readable summary line in the testbench output")
    messages = [line for line in lines if line.startswith(("FAIL ", "UNKNOWN "))]
    return int(found[0].group(1)), int(found[0].group(2)), messages


def quiet_copy(source, target):
    """The parameter file with the comparators' noise set to zero."""
    lines = source.read_text().splitlines()
    noise = [k for k, line in enumerate(lines) if line.split()[:1] == ["noise_mv"]]
    if len(noise) != 1:
        raise LogicBenchError(f"{source} has {len(noise)} noise_mv lines")
    lines[noise[0]] = "noise_mv 0"
    target.write_text("\n".join(lines) + "\n")


def runs(folder):
    """Name and plusargs of each testbench run."""
    found = {}
    for corner in CORNERS:
        path = PARAMS_DIR / f"model_params_{corner}.txt"
        if not path.is_file():
            raise LogicBenchError(f"{path} is missing")
        found[corner] = path
    plan = []
    for corner in CORNERS:
        plan.append((corner, ["+mode=macro", f"+latchtree_params={found[corner]}"]))
    for corner in CORNERS:
        quiet = folder / f"model_params_{corner}_quiet.txt"
        quiet_copy(found[corner], quiet)
        plan.append((f"{corner}_quiet", ["+mode=macro", "+exact", f"+latchtree_params={quiet}"]))
    plan.append(("directed", ["+mode=directed", f"+latchtree_params={found['tt']}"]))
    plan.append(("reset", ["+mode=reset", f"+latchtree_params={found['tt']}"]))
    return plan


def run(command, log, what):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=RUN_SECONDS)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LogicBenchError(f"{what}: {error}") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicBenchError(f"{what} exited with {result.returncode}, see {log}")
    return result.stdout


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    plan = runs(folder)

    vvp = folder / "logic_tb.vvp"
    run(["iverilog", "-g2012", "-Wall", "-o", str(vvp)] + SOURCES, folder / "compile.log", "iverilog")
    if not vvp.is_file():
        raise LogicBenchError(f"iverilog wrote no {vvp}")

    failures = unknowns = 0
    for name, plusargs in plan:
        start = cpu_seconds()
        text = run(["vvp", "-n", str(vvp)] + plusargs, folder / f"{name}.log", f"run {name}")
        try:
            run_failures, run_unknowns, messages = parse(text)
        except LogicBenchError as error:
            raise LogicBenchError(f"run {name}: {error}") from error
        for message in messages:
            print(f"{name}: {message}", file=sys.stderr)
        print(f"{name}: {run_failures} failures, {run_unknowns} unknown outputs, "
              f"{cpu_seconds() - start:.1f} CPU s", file=sys.stderr)
        failures += run_failures
        unknowns += run_unknowns

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except LogicBenchError as error:
        sys.exit(f"logic: {error}")
