#!/usr/bin/env python3
"""Result tables of the README and the datasheet, from one signoff run of stopnotch.

Reads the run's spec/values.csv and its run logs, and writes the tables between the
'results' and 'cpu' markers of README.md and doc/datasheet.rst. The tables are generated
text; run `make results RUN=... NAME="..."` to write them again.
"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = [ROOT / "signoff" / "stopnotch.limits.toml", ROOT / "signoff" / "stopnotch.toml"]
SOURCE = "schematic (extracted core, counter and drivers from schematics)"


def rows(paths=CONFIGS):
    """Every [[spec]] row of the configuration, by name, with its bound."""
    found = {}
    for path in paths:
        for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
            found[spec["name"]] = spec
    return found


def read_values(path):
    """values.csv as a list of (row, where, value, unit, netlist); a garbled line fails naming the file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no values.csv; give the run folder of a finished signoff run")
    found = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: expected the columns row, where, value, unit, netlist")
        for line, entry in enumerate(reader, start=2):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}, line {line}: value {entry['value']!r} is not a number") from None
            found.append((entry["row"], entry["where"], value, entry["unit"], entry["netlist"]))
    if not found:
        raise ValueError(f"{path}: no values")
    return found


def worst(values, spec):
    """The worst (value, where) of one row: the least for a lower bound, the greatest for an upper one."""
    if not values:
        raise ValueError(f"row {spec['name']} has no values in the run")
    if "min" in spec:
        return min(values, key=lambda item: item[0])
    if "max" in spec:
        return max(values, key=lambda item: item[0])
    raise ValueError(f"row {spec['name']} has no bound")


def bound(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec:
        return f"≥ {spec['min']:g}{unit}"
    return f"≤ {spec['max']:g}{unit}"


def where_text(where):
    """'tt fs=400000000.0' as 'tt, 400 MHz'."""
    parts = []
    for word in where.split():
        if word.startswith("fs="):
            parts.append(f"{float(word[3:]) / 1e6:g} MHz")
        elif word.startswith("sample_"):
            parts.append(word.replace("_", " "))
        else:
            parts.append(word)
    return ", ".join(parts)


def result_table(values, specs, style):
    """The worst of every row in the run, as Markdown ('md') or reStructuredText ('rst') lines."""
    by_row = {}
    for row, where, value, unit, netlist in values:
        by_row.setdefault(row, []).append((value, where, unit, netlist))
    unknown = sorted(set(by_row) - set(specs))
    if unknown:
        raise ValueError(f"rows in the run that the configuration lacks: {', '.join(unknown)}")
    lines = []
    header = ["Row", "Limit", "Worst", "Where", "Kind"]
    if style == "md":
        lines += ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    else:
        lines += [".. list-table::", "   :header-rows: 1", ""]
        lines += ["   * - " + header[0]] + [f"     - {name}" for name in header[1:]]
    for name, spec in specs.items():
        if name not in by_row:
            continue
        value, where, unit, netlist = worst([(v, w) for v, w, _, _ in by_row[name]], spec) + (by_row[name][0][2], by_row[name][0][3])
        kind = ("stretch" if spec.get("stretch") else "limit") + f", {netlist}"
        cells = [spec.get("about", name), bound(spec), f"{value:.4g} {unit}".strip(), where_text(where), kind]
        if style == "md":
            lines.append("| " + " | ".join(cells) + " |")
        else:
            lines += ["   * - " + cells[0]] + [f"     - {cell}" for cell in cells[1:]]
    return lines


# Figures that the datasheet tabulates by corner and fs: (row, heading)
GRIDS = [
    ("power_every_corner", "Supply power (mW)"),
    ("supply_bounce", "Supply bounce at the drivers, peak to peak (mV)"),
    ("clock_lines_rfin_below_1ghz", "Worst clock line at RFIN below 1 GHz (dBm)"),
    ("clock_lines_rfin_above_1ghz", "Worst clock line at RFIN from 1 GHz to 16 fs (dBm)"),
    ("clock_lines_rfout_below_1ghz", "Worst clock line at RFOUT below 1 GHz (dBm)"),
    ("clock_lines_rfout_above_1ghz", "Worst clock line at RFOUT from 1 GHz to 16 fs (dBm)"),
]


def grid_table(values, row, heading):
    """One row's values as reStructuredText, corners down and fs across."""
    cells = {}
    for name, where, value, _, _ in values:
        if name != row:
            continue
        words = where.split()
        fs = [float(word[3:]) for word in words if word.startswith("fs=")]
        if len(fs) != 1:
            raise ValueError(f"row {row}: '{where}' names no single fs")
        cells[(words[0], fs[0])] = value
    if not cells:
        raise ValueError(f"row {row} has no values in the run")
    corners = list(dict.fromkeys(corner for corner, _ in cells))
    rates = sorted({fs for _, fs in cells})
    lines = [heading, "", ".. list-table::", "   :header-rows: 1", "", "   * - Corner"]
    lines += [f"     - {fs / 1e6:g} MHz" for fs in rates]
    for corner in corners:
        lines.append(f"   * - {corner}")
        lines += [f"     - {cells[(corner, fs)]:.2f}" if (corner, fs) in cells else "     - not run" for fs in rates]
    return lines + [""]


def cpu_table(run, style="md"):
    """Analysis CPU minutes of every simulation of the run, grouped by bench, from the ngspice logs."""
    run = Path(run)
    times = {}
    for log in sorted(run.glob("**/run.log")):
        text = log.read_text(errors="replace")
        found = re.findall(r"Total analysis time \(seconds\) = (\S+)", text)
        if not found:
            continue
        bench = log.relative_to(run).parts[1] if log.relative_to(run).parts[0] in ("spec", "fault") else log.relative_to(run).parts[0]
        group = "fault reruns" if log.relative_to(run).parts[0] == "fault" else bench
        times.setdefault(group, []).append(sum(float(value) for value in found) / 60)
    if not times:
        raise ValueError(f"{run}: no ngspice run.log with an analysis time")
    lines = ["| Bench | Runs | CPU minutes per run | CPU minutes in all |", "|---|---|---|---|"]
    total = 0.0
    for group, minutes in sorted(times.items()):
        total += sum(minutes)
        lines.append(f"| {group} | {len(minutes)} | {min(minutes):.2f} to {max(minutes):.2f} | {sum(minutes):.1f} |")
    lines.append(f"| all | {sum(len(m) for m in times.values())} | | {total:.1f} |")
    return lines, total


def replace_between(text, begin, end, lines, path):
    pattern = re.compile(rf"({re.escape(begin)}\n).*?({re.escape(end)})", re.S)
    if not pattern.search(text):
        raise ValueError(f"{path}: no {begin} ... {end} markers")
    return pattern.sub(lambda match: match.group(1) + "\n".join(lines) + "\n" + match.group(2), text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the run folder of signoff run signoff/stopnotch.toml")
    parser.add_argument("name", help="the run's name for the documents, such as 'the clean-clone CI run of commit abc1234'")
    options = parser.parse_args()
    run = Path(options.run)
    print(f"results: reading {run}", file=sys.stderr)
    values = read_values(run / "spec" / "values.csv")
    specs = rows()
    cpu, total = cpu_table(run)
    note = [f"From {options.name} (spec/values.csv), written by doc/results.py.", ""]

    readme = ROOT / "README.md"
    text = readme.read_text()
    text = replace_between(text, "<!-- results begin -->", "<!-- results end -->", note + result_table(values, specs, "md"), readme)
    text = replace_between(text, "<!-- cpu begin -->", "<!-- cpu end -->",
                           [f"From the ngspice logs of {options.name}, written by doc/results.py. "
                            f"ngspice analysis in all: {total:.1f} CPU minutes.", ""] + cpu, readme)
    readme.write_text(text)

    sheet = ROOT / "doc" / "datasheet.rst"
    text = sheet.read_text()
    text = replace_between(text, ".. results begin", ".. results end",
                           ["", f"From {options.name} (``spec/values.csv``), written by ``doc/results.py``.", ""]
                           + result_table(values, specs, "rst") + [""], sheet)
    grids = ["", f"From {options.name}, written by ``doc/results.py``. Each figure is the nominal run's, "
             "from the extracted core with the counter and drivers from schematics.", ""]
    for row, heading in GRIDS:
        grids += grid_table(values, row, heading)
    text = replace_between(text, ".. grids begin", ".. grids end", grids, sheet)
    sheet.write_text(text)
    print(f"results: wrote the tables of README.md and doc/datasheet.rst ({total:.1f} CPU minutes of analysis)", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"results: {error}")
