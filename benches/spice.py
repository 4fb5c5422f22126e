"""Running ngspice decks for the command benches."""
import os
import re
import shutil
import subprocess
from pathlib import Path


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


def run(folder, name, text):
    """Write the deck into its own folder, run ngspice there and return its log; any error fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    spiceinit = Path(os.environ.get("SIGNOFF_DIR", ".")) / ".spiceinit"
    if spiceinit.exists():
        shutil.copy(spiceinit, folder / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise SimulationError(f"ngspice failed in {folder / name}.sp, see {name}.log")
    return log
