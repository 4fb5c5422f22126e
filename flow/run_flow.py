#!/usr/bin/env python3
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
THREADS = 1

# EXTRACTION, TIMING AND POWER
TIMING_TCL = """
define_corners slow fast typical
foreach lib {{{slow}}} {{ read_liberty -corner slow $lib }}
foreach lib {{{fast}}} {{ read_liberty -corner fast $lib }}
foreach lib {{{typical}}} {{ read_liberty -corner typical $lib }}
read_db {results}/5_route.odb
read_sdc {sdc}
set_propagated_clock [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rcx}
write_spef {work}/latchtree_logic.spef
read_spef {work}/latchtree_logic.spef

foreach corner {{slow fast}} {{
  puts "slack $corner setup [worst_slack -corner $corner -max]"
  puts "slack $corner hold [worst_slack -corner $corner -min]"
  report_checks -corner $corner -path_delay min_max -group_path_count 3 -format full_clock_expanded \
    -fields {{slew cap}} -digits 3 >> {work}/timing.rpt
}}
foreach corner {{slow fast}} {{
  foreach delay {{max min}} {{
    puts "outputs $corner $delay"
    report_checks -corner $corner -path_delay $delay -to [get_ports {{d[*] cal_done}}] -format end -digits 3
  }}
}}
report_check_types -max_slew -max_capacitance -violators
report_cell_usage
report_power -corner typical
puts "die [ord::get_die_area]"
"""


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, cwd):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"{' '.join(command[:2])} exited with {result.returncode}, see {log}")
    return log.read_text()


def parse_timing(timing):
    """Worst slacks by corner and check, and the output times, from the timing step's log.

    The latest D or CAL_DONE after the CLK pin's edge is read at slow, and the earliest at fast.
    """
    slacks = {}
    for corner, check, value in re.findall(r"^slack (slow|fast) (setup|hold) (\S+)$", timing, re.M):
        slacks[corner, check] = float(value)
    if len(slacks) != 4 or not all(math.isfinite(slack) for slack in slacks.values()):
        raise ValueError(f"expected four finite slacks, found {slacks}")
    outputs = {}
    for corner, delay, arrival in re.findall(r"^outputs (slow|fast) (max|min)\n(?:.*\n)*?\S+ \(output\)\s+\S+\s+(\S+)\s",
                                            timing, re.M):
        outputs[corner, delay] = float(arrival)
    if ("slow", "max") not in outputs or ("fast", "min") not in outputs:
        raise ValueError("no output times")
    return slacks, outputs


def main():
    if "FLOW_HOME" not in os.environ:
        fail("FLOW_HOME is not set")
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")).resolve() / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    start = time.time()

    # SYNTHESIS TO ROUTING
    # The flow's own LVS target (make lvs) does not work as installed, so it is never called.
    make = ["make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={THREADS}"]
    run(make + ["route"], work / "orfs.log", work)
    variables = {}
    printed = run(make + ["-s"] + [f"print-{name}" for name in
                                   ("SLOW_LIB_FILES", "FAST_LIB_FILES", "LIB_FILES", "RCX_RULES",
                                    "RESULTS_DIR", "LOG_DIR")], work / "variables.log", work)
    for line in printed.splitlines():
        name, _, value = line.partition(":")
        variables[name.strip()] = value.strip()

    # TIMING
    tcl = work / "timing.tcl"
    tcl.write_text(TIMING_TCL.format(
        slow=variables["SLOW_LIB_FILES"], fast=variables["FAST_LIB_FILES"],
        typical=variables["LIB_FILES"], results=variables["RESULTS_DIR"], sdc=SDC,
        rcx=variables["RCX_RULES"], work=work))
    timing = run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(THREADS), str(tcl)],
                 work / "timing.log", work)
    if re.search(r"^\[ERROR", timing, re.M):
        fail(f"errors in {work / 'timing.log'}")
    try:
        slacks, outputs = parse_timing(timing)
    except ValueError as error:
        fail(f"{error} in {work / 'timing.log'}")

    # ROUTING VIOLATIONS
    metrics = json.loads((Path(variables["LOG_DIR"]) / "5_2_route.json").read_text())
    violations = (int(metrics["detailedroute__route__drc_errors"])
                  + int(metrics["detailedroute__antenna__violating__nets"]))

    # SUMMARY
    cells = {name.strip(): (int(count), float(area)) for name, count, area in
             re.findall(r"^  (\S.*?)\s+(\d+)\s+([\d.]+)$", timing, re.M)}
    power = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", timing, re.M)
    die = re.search(r"^die (\S+) (\S+) (\S+) (\S+)$", timing, re.M)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if "Total" in cells:
        count, area = (cells["Total"][i] - sum(cells.get(kind, (0, 0))[i] for kind in
                       ("Fill cell", "Tap cell")) for i in (0, 1))
        print(f"flow: {count} cells, {area:.0f} um2 without fill and taps", file=sys.stderr)
    if power and die:
        print(f"flow: {float(power.group(1)) * 1e3:.2f} mW at typical (default activity), "
              f"die {float(die.group(3)):.1f} x {float(die.group(4)):.1f} um", file=sys.stderr)
    print(f"flow: wall {time.time() - start:.0f} s, CPU {usage.ru_utime + usage.ru_stime:.0f} s",
          file=sys.stderr)

    print(f"setup_slack_ns = {min(slacks['slow', 'setup'], slacks['fast', 'setup']):.4f}")
    print(f"hold_slack_ns = {min(slacks['slow', 'hold'], slacks['fast', 'hold']):.4f}")
    print(f"route_violations = {violations}")
    print(f"output_valid_slow_ns = {outputs['slow', 'max']:.3f}")
    print(f"output_change_fast_ns = {outputs['fast', 'min']:.3f}")


if __name__ == "__main__":
    main()
