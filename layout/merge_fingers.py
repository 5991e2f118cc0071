#!/usr/bin/env python3
# Finger merge of an extracted netlist

import json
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


# Names of the nets that the wire resistors split
PHASE = re.compile(r"^phase(\d)$", re.I)
SELECT = re.compile(r"^(?:plate_sel(\d+)|xmux_plate_sel(\d+)_b)$", re.I)
PORTS = ("RFIN", "RFOUT")
METAL_TC1 = 0.00353


def wire_table(path):
    """Each path's port-to-port resistance and the phase line to each switch gate, from the layout script."""
    try:
        table = json.loads(Path(path).read_text())
        paths = [float(ohms) for ohms in table["path_ohm"]]
        phase = (float(table["phase_s1_ohm"]), float(table["phase_s2_ohm"]))
    except FileNotFoundError:
        raise NetlistError(f"{path}: no such file")
    except (ValueError, KeyError, TypeError) as error:
        raise NetlistError(f"{path}: not a wire table ({error})")
    if len(paths) != 8 or not all(0 < ohms < 100 for ohms in paths + list(phase)):
        raise NetlistError(f"{path}: needs eight path resistances and two phase lines, each above 0 and below 100 Ohm")
    return paths, phase


def insert_wires(text, paths, phase):
    """The view with each switch's port and gate moved to its own node behind a wire resistor.

    A switch's port-side sense tap moves with it, so the resistor stays outside the four-wire loop."""
    lines, switches, taps = [], {}, {}
    for line in text.splitlines():
        device = parse_mos(line)
        if device is None:
            lines.append(line)
            continue
        name, nodes, model, _ = device
        drain, gate, source = nodes[0], nodes[1], nodes[2]
        ends = {drain.upper(), source.upper()}
        port = next((node for node in PORTS if node in ends), None)
        phase_match, select_match = PHASE.match(gate), SELECT.match(gate)
        tokens = line.split()
        if port and phase_match and model == "sg13_lv_nmos":
            path = int(phase_match.group(1))
            side = PORTS.index(port)
            key = (side, path)
            if key in switches:
                raise NetlistError(f"{name}: a second switch on {port} with gate {gate}")
            switches[key] = name
            node = f"{port.lower()}_s{side + 1}_{path}"
            tokens[1:4] = [node if token.upper() == port else token for token in (drain, gate, source)]
            tokens[2] = f"phase{path}_s{side + 1}"
        elif port and select_match and "SENSE_N" in ends:
            index = int(select_match.group(1) or select_match.group(2))
            side, path = divmod(index, 8)
            if PORTS[side] != port:
                raise NetlistError(f"{name}: sense tap of switch {index} is on {port}")
            taps[(side, path)] = taps.get((side, path), 0) + 1
            node = f"{port.lower()}_s{side + 1}_{path}"
            tokens[1:4] = [node if token.upper() == port else token for token in (drain, gate, source)]
        lines.append(" ".join(tokens))

    wanted = {(side, path) for side in (0, 1) for path in range(8)}
    if set(switches) != wanted:
        raise NetlistError(f"found {len(switches)} of the 16 switches on the ports")
    missing = sorted(key for key in wanted if taps.get(key) != 2)
    if missing:
        raise NetlistError(f"switch S{missing[0][0] + 1} of path {missing[0][1]} has no sense gate pair on its port")

    # Add half of each path's resistance at each port, and the phase line to each gate
    # tc1 is the metal coefficient of the kit's Rparasitic model, so one view serves every corner.
    wires = ["* wire resistance from the layout script's table (typical sheet values)"]
    for path in range(8):
        for side, port in enumerate(PORTS):
            wires.append(f"RWPORT{side + 1}_{path} {port} {port.lower()}_s{side + 1}_{path} {paths[path] / 2:.5g} "
                         f"tc1={METAL_TC1}")
            wires.append(f"RWGATE{side + 1}_{path} PHASE{path} phase{path}_s{side + 1} {phase[side]:.5g} tc1={METAL_TC1}")
    end = max(number for number, line in enumerate(lines) if line.lower().startswith(".ends"))
    return "\n".join(lines[:end] + wires + lines[end:]) + "\n"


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
    arguments = sys.argv[1:]
    wires = None
    if len(arguments) == 4 and arguments[0] == "--wires":
        wires, arguments = arguments[1], arguments[2:]
    if len(arguments) != 2:
        sys.exit("usage: merge_fingers.py [--wires TABLE.json] EXTRACTED.spice MERGED.spice")
    source, target = Path(arguments[0]), Path(arguments[1])
    if not source.is_file():
        sys.exit(f"merge_fingers: {source}: no such file")
    text = source.read_text()
    if ".subckt" not in text.lower() or ".ends" not in text.lower():
        sys.exit(f"merge_fingers: {source}: no subcircuit")
    try:
        result, before, after = merge(text)
        kept, found = capacitance(result), capacitance(text)
        if wires:
            result = insert_wires(result, *wire_table(wires))
    except NetlistError as error:
        sys.exit(f"merge_fingers: {source}: {error}")
    if before == 0:
        sys.exit(f"merge_fingers: {source}: no transistor found")
    header = f"* {source.name} with the fingers of each transistor merged by layout/merge_fingers.py\n"
    if wires:
        header += f"* and the wire resistances of {Path(wires).name} at each switch's port and gate\n"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(header + result)
    print(f"merge_fingers: {before} transistors became {after}; capacitance {kept * 1e12:.4f} pF of "
          f"{found * 1e12:.4f} pF kept; {'32 wire resistors inserted; ' if wires else ''}wrote {target}")


if __name__ == "__main__":
    main()
