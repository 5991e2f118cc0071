#!/usr/bin/env python3
# Finger merge of an extracted netlist

import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)$")


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def parse_mos(line):
    """(name, nodes, model, params) of a MOS instance line, or None for any other line."""
    tokens = line.split()
    if len(tokens) < 6 or not tokens[0][0] in "Xx" or tokens[5] not in MOS_MODELS:
        return None
    params = {}
    for token in tokens[6:]:
        if "=" not in token:
            raise NetlistError(f"{tokens[0]}: parameter {token!r} has no value")
        key, text = token.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in params:
            raise NetlistError(f"{tokens[0]}: no {key}")
        value(params[key])
    if value(params.get("m", "1")) != 1:
        raise NetlistError(f"{tokens[0]}: m is not 1")
    return tokens[0], tokens[1:5], tokens[5], params


def merge(text):
    """The netlist with parallel fingers of each transistor joined, and a count of (before, after)."""
    lines = logical_lines(text)
    groups, order, output = {}, [], []
    for line in lines:
        device = parse_mos(line)
        if device is None:
            output.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = device
        if drain == source:
            output.append(line)
            continue
        others = tuple(sorted((k, v) for k, v in params.items() if k not in ("w", "ad", "as", "pd", "ps", "ng")))
        key = (model, gate, bulk, frozenset((drain, source)), others)
        if key not in groups:
            groups[key] = []
            order.append(key)
            output.append(key)
        groups[key].append(device)

    merged = []
    for item in output:
        if isinstance(item, str):
            merged.append(item)
            continue
        members = groups[item]
        name, (drain, gate, source, bulk), model, params = members[0]
        totals = dict.fromkeys(("w", "ad", "as", "pd", "ps"), 0.0)
        fingers = 0
        for _, (member_drain, _, _, _), _, member in members:
            same = member_drain == drain
            totals["w"] += value(member["w"])
            totals["ad"] += value(member["ad" if same else "as"])
            totals["as"] += value(member["as" if same else "ad"])
            totals["pd"] += value(member["pd" if same else "ps"])
            totals["ps"] += value(member["ps" if same else "pd"])
            fingers += int(value(member.get("ng", "1")))
        rest = " ".join(f"{k}={v}" for k, v in params.items() if k not in ("w", "l", "ng", "ad", "as", "pd", "ps"))
        merged.append(f"{name} {drain} {gate} {source} {bulk} {model} w={totals['w'] * 1e6:.6g}u l={params['l']} "
                      f"ng={fingers} ad={totals['ad'] * 1e12:.6g}p as={totals['as'] * 1e12:.6g}p "
                      f"pd={totals['pd'] * 1e6:.6g}u ps={totals['ps'] * 1e6:.6g}u {rest}".rstrip())
    before = sum(len(members) for members in groups.values())
    return "\n".join(merged) + "\n", before, len(groups)


def capacitance(text):
    """Sum of every capacitor's value in farads."""
    total = 0.0
    for line in logical_lines(text):
        tokens = line.split()
        if tokens and tokens[0][0] in "Cc":
            if len(tokens) < 4:
                raise NetlistError(f"{tokens[0]}: no value")
            total += value(tokens[3])
    return total


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.is_file():
        sys.exit(f"merge_fingers: {source}: no such file")
    text = source.read_text()
    if ".subckt" not in text.lower() or ".ends" not in text.lower():
        sys.exit(f"merge_fingers: {source}: no subcircuit")
    try:
        result, before, after = merge(text)
        kept, found = capacitance(result), capacitance(text)
    except NetlistError as error:
        sys.exit(f"merge_fingers: {source}: {error}")
    if before == 0:
        sys.exit(f"merge_fingers: {source}: no transistor found")
    header = f"* {source.name} with the fingers of each transistor merged by layout/merge_fingers.py\n"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(header + result)
    print(f"merge_fingers: {before} transistors became {after}; capacitance {kept * 1e12:.4f} pF of "
          f"{found * 1e12:.4f} pF kept; wrote {target}")


if __name__ == "__main__":
    main()
