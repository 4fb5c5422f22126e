#!/usr/bin/env python3
"""Merge the fingers of Magic's extracted slice into the schematic's devices, for simulation."""
import argparse
import re
import sys
from collections import defaultdict

JUNCTIONS = ("ad", "as", "pd", "ps")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(ValueError):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)", text)
    if not match:
        raise NetlistError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any element")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt_ports(text, name):
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise NetlistError(f"no .subckt {name}")


def reduce(extracted, ports, lump_below=0.0, keep=(), keep_below=0.0, ground="VSS"):
    """Return the lines of one subcircuit with parallel fingers merged and dummies dropped.

    A coupling capacitor is moved to ground at both ends when it is smaller than lump_below,
    or smaller than keep_below where it touches a net of keep.
    """
    name = None
    mosfets = {}
    order = []
    mims = []
    caps = defaultdict(float)
    for line in logical_lines(extracted):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            name = words[1]
            if sorted(words[2:]) != sorted(ports):
                raise NetlistError(f"extracted ports {words[2:]} differ from the schematic's {ports}")
        elif head == ".ends":
            break
        elif head.startswith("x") and "cap_mim" in line:
            mims.append(words)
        elif head.startswith("x"):
            if len(words) < 6:
                raise NetlistError(f"short device line: {line}")
            drain, gate, source, bulk, model = words[1:6]
            params = {}
            for word in words[6:]:
                if "=" not in word:
                    raise NetlistError(f"unreadable parameter {word!r} in: {line}")
                key, text = word.split("=", 1)
                params[key.lower()] = value(text)
            if drain == gate == source == bulk:
                continue
            ends = tuple(sorted((drain, source)))
            key = (model, gate, bulk, ends, round(params["l"], 4))
            if key not in mosfets:
                mosfets[key] = {"w": 0.0, "nf": 0, **{j: 0.0 for j in JUNCTIONS}}
                order.append(key)
            merged = mosfets[key]
            merged["w"] += params["w"]
            merged["nf"] += int(params.get("nf", 1))
            for junction in JUNCTIONS:
                merged[junction] += params.get(junction, 0.0)
        elif head.startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"short capacitor line: {line}")
            first, second = sorted(words[1:3])
            if first != second:
                caps[(first, second)] += value(words[3])
        else:
            raise NetlistError(f"element that is neither a device nor a capacitor: {line}")
    if name is None:
        raise NetlistError("no .subckt in the extracted netlist")
    if not order:
        raise NetlistError("no transistor in the extracted netlist")

    lines = [f".subckt {name} {' '.join(ports)}"]
    for index, key in enumerate(order):
        model, gate, bulk, (drain, source), length = key
        merged = mosfets[key]
        junctions = " ".join(f"{j}={merged[j]:.6g}" for j in JUNCTIONS)
        lines.append(f"X{index} {drain} {gate} {source} {bulk} {model} w={merged['w']:.6g} l={length:.6g} "
                     f"nf={merged['nf']} {junctions}")
    for index, words in enumerate(mims):
        lines.append(f"Xmim{index} {' '.join(words[1:])}")
    lumped = defaultdict(float)
    for (first, second), farads in caps.items():
        limit = keep_below if first in keep or second in keep else lump_below
        if farads >= limit or ground in (first, second):
            lumped[(first, second)] += farads
        else:
            for net in (first, second):
                lumped[tuple(sorted((net, ground)))] += farads
    for index, ((first, second), farads) in enumerate(sorted(lumped.items())):
        lines.append(f"Cpar{index} {first} {second} {farads:.6g}")
    lines.append(".ends")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted")
    parser.add_argument("schematic")
    parser.add_argument("output")
    parser.add_argument("--cell", default="slice")
    parser.add_argument("--lump-below", type=float, default=0.0, help="farads")
    parser.add_argument("--keep", default="", help="nets judged by --keep-below, comma-separated")
    parser.add_argument("--keep-below", type=float, default=0.0, help="farads")
    args = parser.parse_args()
    try:
        with open(args.extracted) as handle:
            extracted = handle.read()
        with open(args.schematic) as handle:
            ports = subckt_ports(handle.read(), args.cell)
        keep = [net for net in args.keep.split(",") if net]
        lines = reduce(extracted, ports, args.lump_below, keep, args.keep_below)
    except (OSError, NetlistError) as error:
        sys.exit(f"reduce_extracted: {error}")
    header = (f"* Generated by layout/reduce_extracted.py from Magic's capacitance-only extraction of "
              f"build/layout/{args.cell}.mag: parallel fingers merged, shorted dummies dropped, small "
              f"couplings moved to ground")
    with open(args.output, "w") as handle:
        handle.write("\n".join([header, *lines]) + "\n")


if __name__ == "__main__":
    main()
