#!/usr/bin/env python3
"""Progress of the whole-circuit runs of a signoff sim, until the given process ends."""
import os
import re
import sys
import time
from pathlib import Path

TRAN = re.compile(r"^\s*tran\s+\S+\s+(\S+)", re.MULTILINE | re.IGNORECASE)
UNITS = {"": 1.0, "s": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def stop_time(deck):
    """Stop time of a deck's transient in seconds, or None where the deck has none."""
    found = TRAN.findall(deck)
    if len(found) != 1:
        return None
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([a-z]?)s?", found[0].lower())
    if not match or match.group(2) not in UNITS:
        return None
    return float(match.group(1)) * UNITS[match.group(2)]


def report(root):
    lines = []
    for progress in sorted(Path(root).glob("*/*/progress.txt")):
        folder = progress.parent
        decks = list(folder.glob("*.sp"))
        stop = stop_time(decks[0].read_text()) if len(decks) == 1 else None
        try:
            reached = float(progress.read_text().split()[0]) * 1e-9
        except (IndexError, ValueError):
            continue
        run = f"{folder.parent.name} {folder.name}"
        done = " (finished)" if (folder / f"{folder.name}.log").exists() else ""
        if stop:
            lines.append(f"{run}: {reached * 1e9:.0f} of {stop * 1e9:.0f} ns simulated{done}")
        else:
            lines.append(f"{run}: {reached * 1e9:.0f} ns simulated{done}")
    return lines


def alive(pid):
    try:
        os.kill(pid, 0)
    except OSError:
        return False
    return True


def main():
    pid, root = int(sys.argv[1]), sys.argv[2]
    interval = float(sys.argv[3]) if len(sys.argv) > 3 else 30.0
    start = time.monotonic()
    last = None
    while alive(pid):
        time.sleep(interval)
        lines = report(root)
        if lines and lines != last:
            minutes = (time.monotonic() - start) / 60
            print(f"-- {minutes:.1f} min: " + "; ".join(lines), flush=True)
            last = lines


if __name__ == "__main__":
    main()
