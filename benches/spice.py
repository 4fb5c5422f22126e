"""Running ngspice decks for the command benches."""
import fcntl
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from contextlib import contextmanager, nullcontext
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class SimulationError(Exception):
    pass


def environment(bench):
    """The corner as signoff hands it to a command bench."""
    try:
        return {
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vrefl": float(os.environ["SIGNOFF_VREFL"]),
            "vrefh": float(os.environ["SIGNOFF_VREFH"]),
            "period": 1e3 / float(os.environ["SIGNOFF_FS_MHZ"]) * 1e-9,
        }
    except (KeyError, ValueError) as error:
        raise SimulationError(f"{bench}: incomplete signoff environment: {error}") from error


@contextmanager
def slot(slots):
    """Hold one of a few lock files, so that at most that many such runs share the machine."""
    folder = ROOT / "build" / "locks"
    folder.mkdir(parents=True, exist_ok=True)
    while True:
        for index in range(slots):
            handle = open(folder / f"whole_circuit_{index}.lock", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(5)


def run(folder, name, text, slots=None, cycles=None):
    """Write the deck into its own folder, run ngspice there and return its log; any error fails.

    A whole-circuit run takes about 2.5 GB in ngspice with the kit's models, so such runs pass
    slots to wait for one of that many places instead of running out of memory together. The
    run's wall and CPU time go to standard error, per clock cycle where cycles is given.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    spiceinit = Path(os.environ.get("SIGNOFF_DIR", ".")) / ".spiceinit"
    if spiceinit.exists():
        shutil.copy(spiceinit, folder / ".spiceinit")
    with slot(slots) if slots else nullcontext():
        before, start = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic()
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
        wall, after = time.monotonic() - start, resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    cost = f"ngspice {name}: {wall:.0f} s wall, {cpu:.0f} s CPU"
    if cycles:
        cost += f", {cycles:.0f} cycles, {cpu / cycles:.1f} s CPU a cycle"
    print(cost, file=sys.stderr)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise SimulationError(f"ngspice failed in {folder / name}.sp, see {name}.log")
    return log
