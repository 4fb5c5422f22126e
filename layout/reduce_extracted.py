#!/usr/bin/env python3
"""Merge the fingers and resistor segments of Magic's extracted slice into the schematic's devices."""
import argparse
import re
import sys
from collections import defaultdict

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(ValueError):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)", text)
    if not match:
        raise NetlistError(f"unreadable value {text!r}")
    try:
        return float(match.group(1)) * SCALE[match.group(2)]
    except ValueError:
        raise NetlistError(f"unreadable value {text!r}") from None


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


def parameters(words, line):
    params = {}
    for word in words:
        if "=" not in word:
            raise NetlistError(f"unreadable parameter {word!r} in: {line}")
        key, text = word.split("=", 1)
        params[key.lower()] = value(text)
    return params


def polarity(model):
    return "p" if "pfet" in model else "n"


def resistor_model(model, params):
    """Magic names a fixed-width poly resistor by its width (res_high_po_1p41); the schematic
    uses the plain model with w."""
    match = re.fullmatch(r"(sky130_fd_pr__res_\w+?)_(\d+)p(\d+)", model)
    if match and "w" not in params:
        return match.group(1), float(f"{match.group(2)}.{match.group(3)}")
    if "w" not in params:
        raise NetlistError(f"resistor {model} has no width")
    return model, params["w"]


def join_series(resistors, fixed):
    """Join chains of resistors through nodes that touch nothing else.

    Returns the joined resistors and, for each inner node, its chain's two ends and its place
    along the chain (0 at the first end, 1 at the second) by length.
    """
    touches = defaultdict(list)
    for index, resistor in enumerate(resistors):
        for end in resistor["ends"]:
            touches[end].append(index)
    inner = set()
    for net, indices in touches.items():
        if net in fixed or len(indices) != 2:
            continue
        first, second = (resistors[k] for k in indices)
        if indices[0] != indices[1] and all(first[key] == second[key] for key in ("model", "w", "body")):
            inner.add(net)

    joined = []
    places = {}
    used = set()
    for start, resistor in enumerate(resistors):
        if start in used:
            continue
        # walk to one end of the chain, then collect it from there
        index, net = start, resistor["ends"][0]
        while net in inner:
            index = next(k for k in touches[net] if k != index)
            if index == start:
                raise NetlistError(f"resistors in a ring through {net}")
            other = resistors[index]["ends"]
            net = other[1] if other[0] == net else other[0]
        head = net
        chain = []
        while True:
            used.add(index)
            ends = resistors[index]["ends"]
            far = ends[1] if ends[0] == net else ends[0]
            chain.append((net, resistors[index]["l"]))
            net = far
            if net not in inner:
                break
            index = next(k for k in touches[net] if k != index)
        length = sum(l for _, l in chain)
        along = 0.0
        for node, l in chain:
            if node in inner:
                places[node] = (head, net, along / length)
            along += l
        joined.append({**resistor, "ends": (head, net), "l": length})
    return joined, places


def reduce(extracted, ports, lump_below=0.0, keep=(), keep_below=0.0, ground="VSS"):
    """Return the lines of one subcircuit with parallel fingers and series resistor segments
    merged, and shorted dummies dropped.

    Junction areas follow their nets, because Magic puts a whole net's diffusion on one finger.
    The capacitance of a node inside a resistor chain goes to the chain's ends by its place
    along the chain. A coupling capacitor is then moved to ground at both ends when it is
    smaller than lump_below, or smaller than keep_below where it touches a net of keep.
    """
    name = None
    mosfets = []
    resistors = []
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
        elif head.startswith("x") and "__res_" in line:
            at = next((k for k, word in enumerate(words) if "__res_" in word), None)
            if at not in (3, 4):
                raise NetlistError(f"unreadable resistor: {line}")
            params = parameters(words[at + 1:], line)
            if "l" not in params:
                raise NetlistError(f"resistor without length: {line}")
            model, width = resistor_model(words[at], params)
            resistors.append({"ends": tuple(words[1:3]), "body": words[3] if at == 4 else None,
                              "model": model, "w": width, "l": params["l"]})
        elif head.startswith("x"):
            if len(words) < 6:
                raise NetlistError(f"short device line: {line}")
            params = parameters(words[6:], line)
            for key in ("w", "l"):
                if key not in params:
                    raise NetlistError(f"device without {key}: {line}")
            mosfets.append((words[5], *words[1:5], params))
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
    if not mosfets:
        raise NetlistError("no transistor in the extracted netlist")

    # transistors: fingers merged, junctions kept on their nets
    merged = {}
    order = []
    spare = defaultdict(lambda: [0.0, 0.0])
    wholes = {}
    for model, drain, gate, source, bulk, params in mosfets:
        junctions = ((drain, params.get("ad", 0.0), params.get("pd", 0.0)),
                     (source, params.get("as", 0.0), params.get("ps", 0.0)))
        # Magic gives a device whose two sides are one net a single terminal, which carries one
        # side's share; the other side reads 0 or, the first time the net is met, the net's
        # whole diffusion, most of which its other devices already carry. The whole becomes
        # the net's total below, so it is not counted twice.
        if drain == source and drain != bulk:
            share, whole = sorted(junctions[k][1:] for k in (0, 1))
            if share[0] > 0 and whole[0] > share[0]:
                wholes[(drain, polarity(model), bulk)] = (*whole, model)
                junctions = ((drain, *share), (source, 0.0, 0.0))
        if drain == gate == source:
            for net, area, perimeter in junctions:
                spare[(net, model, bulk)][0] += area
                spare[(net, model, bulk)][1] += perimeter
            continue
        ends = tuple(sorted((drain, source)))
        key = (model, gate, bulk, ends, round(params["l"], 4))
        if key not in merged:
            merged[key] = {"w": 0.0, "nf": 0, "area": defaultdict(float), "perimeter": defaultdict(float)}
            order.append(key)
        device = merged[key]
        device["w"] += params["w"]
        device["nf"] += int(params.get("nf", 1))
        for net, area, perimeter in junctions:
            device["area"][net] += area
            device["perimeter"][net] += perimeter
    for (net, kind, bulk), (area, perimeter, model) in wholes.items():
        shares = [merged[key] for key in order if polarity(key[0]) == kind and key[2] == bulk]
        shares += [{"area": {net: junction[0]}, "perimeter": {net: junction[1]}}
                   for (other, dummy, body), junction in spare.items()
                   if other == net and polarity(dummy) == kind and body == bulk]
        missing = (area - sum(share["area"].get(net, 0.0) for share in shares),
                   perimeter - sum(share["perimeter"].get(net, 0.0) for share in shares))
        if min(missing) < -1e-9:
            raise NetlistError(f"the whole diffusion of {net} is less than its devices' shares")
        spare[(net, model, bulk)][0] += missing[0]
        spare[(net, model, bulk)][1] += missing[1]
    # a dummy's junction goes to the widest device of its own model on the net, so that twin
    # nets, whose devices Magic lists in different orders, get the same host
    for (net, model, bulk), (area, perimeter) in spare.items():
        if net == bulk or area == perimeter == 0:
            continue
        hosts = [key for key in order if polarity(key[0]) == polarity(model) and key[2] == bulk and net in key[3]]
        if not hosts:
            raise NetlistError(f"a shorted dummy's junction on {net} has no device to go to")
        host = min(hosts, key=lambda key: (key[0] != model, -merged[key]["w"]))
        merged[host]["area"][net] += area
        merged[host]["perimeter"][net] += perimeter

    # resistors: shorted dummies dropped, segments joined
    resistors = [r for r in resistors if r["ends"][0] != r["ends"][1]]
    fixed = set(ports)
    for _, drain, gate, source, bulk, _ in mosfets:
        fixed.update((drain, gate, source, bulk))
    for words in mims:
        fixed.update(words[1:3])
    resistors, places = join_series(resistors, fixed)
    resistors = [r for r in resistors if r["ends"][0] != r["ends"][1]]

    lines = [f".subckt {name} {' '.join(ports)}"]
    for index, key in enumerate(order):
        model, gate, bulk, (drain, source), length = key
        device = merged[key]
        if drain == source:
            ad = asrc = device["area"][drain] / 2
            pd = ps = device["perimeter"][drain] / 2
        else:
            ad, asrc = device["area"][drain], device["area"][source]
            pd, ps = device["perimeter"][drain], device["perimeter"][source]
        lines.append(f"X{index} {drain} {gate} {source} {bulk} {model} w={device['w']:.6g} l={length:.6g} "
                     f"nf={device['nf']} ad={ad:.6g} as={asrc:.6g} pd={pd:.6g} ps={ps:.6g}")
    for index, resistor in enumerate(resistors):
        nodes = " ".join(n for n in (*resistor["ends"], resistor["body"]) if n is not None)
        lines.append(f"XR{index} {nodes} {resistor['model']} w={resistor['w']:.6g} l={resistor['l']:.6g}")
    for index, words in enumerate(mims):
        lines.append(f"Xmim{index} {' '.join(words[1:])}")

    # capacitance of inner resistor nodes to the chain ends, then small couplings to ground
    def spread(net):
        if net not in places:
            return [(net, 1.0)]
        first, second, place = places[net]
        return [(first, 1.0 - place), (second, place)]

    moved = defaultdict(float)
    for (first, second), farads in caps.items():
        for a, wa in spread(first):
            for b, wb in spread(second):
                if a != b and wa * wb > 0:
                    moved[tuple(sorted((a, b)))] += farads * wa * wb
    lumped = defaultdict(float)
    for (first, second), farads in moved.items():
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
              f"build/layout/{args.cell}.mag: parallel fingers and resistor segments merged, shorted "
              f"dummies dropped, small couplings moved to ground")
    with open(args.output, "w") as handle:
        handle.write("\n".join([header, *lines]) + "\n")


if __name__ == "__main__":
    main()
