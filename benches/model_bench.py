"""Model bench: block runs, the model built from them, and one whole-filter notch run."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from measure import blocks, post, spectra  # noqa: E402
import notch_post  # noqa: E402
from model import FilterParameters, figures, noise  # noqa: E402

DECKS = ROOT / "benches" / "model"
# board coupling capacitor at each port, as in the notch bench
BOARD_FARAD = 1e-9
ERRORS = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|"
    r"no such command|Unable to open input file|can not be reused|Message: .*(failed to|cannot open|mismatched)|"
    r"^Too (few|many) parameters for subcircuit|no such vector|Can't evaluate", re.M)


def subcircuits(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def flatten(path, cells):
    """A deck's text with its includes written out, less the files that define a sign-off cell."""
    lines = []
    for line in Path(path).read_text().splitlines():
        include = re.match(r"(?i)^\s*\.inc(?:lude)?\s+(\S+)", line)
        if not include:
            lines.append(line.replace("$ROOT", str(ROOT)))
            continue
        child = (Path(path).parent / include.group(1).strip("'\"")).resolve()
        if subcircuits(child.read_text()) & cells:
            lines.append(f"* {child.name} comes from the sign-off netlist")
        else:
            lines.append(flatten(child, cells))
    return "\n".join(lines)


def simulate(name, deck, folder, header, netlist, parameters):
    """Run one deck in its own folder under the bench's, and return its log."""
    cells = subcircuits(Path(netlist).read_text())
    title, body = flatten(deck, cells).split("\n", 1)
    for key, value in parameters.items():
        body, count = re.subn(rf"(?im)^\.param\s+{key}\s*=.*$", f".param {key}={value}", body)
        if count != 1:
            raise RuntimeError(f"{deck.name}: expected one .param {key}, found {count}")
    run = folder / name
    shutil.rmtree(run, ignore_errors=True)
    run.mkdir(parents=True)
    (run / "run.sp").write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}\n")
    print(f"model_bench: running {name}", file=sys.stderr)
    with open(run / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    text = (run / "run.log").read_text(errors="replace")
    found = ERRORS.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit status {done.returncode}"
        raise RuntimeError(f"{name} failed ({reason}); see {run / 'run.log'}")
    return run, text


def block_parameters(folder, header, netlist, fs, vdd):
    """Run the three block decks, then read the model's parameters from them."""
    simulate("switch", DECKS / "switch.sp", folder, header, netlist, {})
    simulate("capacitance", DECKS / "capacitance.sp", folder, header, netlist, {"fs": fs})
    simulate("phases", DECKS / "phases.sp", folder, header, netlist, {"fs": fs})
    return read_blocks(folder, fs, vdd)


def read_blocks(folder, fs, vdd):
    """Switch resistance, capacitances and the switches' conductance profile from block runs."""
    folder = Path(folder)
    switch_log = (folder / "switch" / "run.log").read_text(errors="replace")
    resistance = blocks.switch_resistance(switch_log)
    channel = blocks.channel_capacitance(switch_log)
    capacitance = blocks.capacitances((folder / "capacitance" / "run.log").read_text(errors="replace"))
    probe = blocks.read_columns(folder / "switch" / "switch_conductance.txt")
    record = blocks.read_columns(folder / "phases" / "phases.txt")
    phases = [record[f"phase{k}"] for k in range(8)]
    windows = blocks.phase_windows(record["time"], phases, probe["v-sweep"], probe["conductance"], vdd, fs)
    timing = blocks.window_figures(windows, fs)
    profile = blocks.conductance_profile(record["time"], phases, probe["v-sweep"], probe["conductance"], vdd, fs)

    # Leakage of the idle plates, where the switches' charge injection leaves them
    leakage = blocks.plate_leakage(switch_log)
    full_on = float(np.interp(vdd, probe["v-sweep"], probe["conductance"]))
    share = np.interp(phases[0], probe["v-sweep"], probe["conductance"]) / full_on
    idle_volts, leak_siemens = [], []
    for side, node in ((0, "v(xdut.xfilter.xcore.a0)"), (1, "v(xdut.xfilter.xcore.b0)")):
        if node not in record:
            raise ValueError(f"the phase record has no {node}")
        idle_volts.append(blocks.off_plate_volts(record["time"], share, record[node]))
        leak_siemens.append(blocks.leak_conductance(*leakage[side], idle_volts[-1]))
    params = FilterParameters(
        fs_hz=fs,
        switch_ohm=resistance["switch_ohm"],
        off_ohm=resistance["off_ohm"],
        path_farad=capacitance["path_farad"],
        plate_in_farad=capacitance["plate_in_farad"] - channel,
        plate_out_farad=capacitance["plate_out_farad"] - channel,
        channel_farad=channel,
        plate_leak_in_siemens=leak_siemens[0],
        plate_leak_out_siemens=leak_siemens[1],
        port_in_farad=capacitance["port_in_farad"],
        port_out_farad=capacitance["port_out_farad"],
        bridge_farad=max(capacitance["bridge_farad"], 0.0),
        profile=profile,
        board_farad=BOARD_FARAD,
        feed_ohm=capacitance["feed_ohm"],
    )
    printed = {
        "switch_ohm": resistance["switch_ohm"],
        "switch_worst_ohm": resistance["switch_worst_ohm"],
        "off_mohm": resistance["off_ohm"] / 1e6,
        "ac_switch_ohm": capacitance["ac_switch_ohm"],
        "path_pf": capacitance["path_farad"] * 1e12,
        "plate_in_pf": params.plate_in_farad * 1e12,
        "plate_out_pf": params.plate_out_farad * 1e12,
        "port_in_pf": capacitance["port_in_farad"] * 1e12,
        "port_out_pf": capacitance["port_out_farad"] * 1e12,
        "bridge_ff": capacitance["bridge_farad"] * 1e15,
        "feed_kohm": capacitance["feed_ohm"] / 1e3,
        "channel_pf": channel * 1e12,
        "idle_plate_in_v": idle_volts[0],
        "idle_plate_out_v": idle_volts[1],
        "plate_leak_in_us": leak_siemens[0] * 1e6,
        "plate_leak_out_us": leak_siemens[1] * 1e6,
        "window_ps": timing["window_s"] * 1e12,
        "skew_ps": timing["skew_s"] * 1e12,
        "largest_gap_ps": timing["largest_gap_s"] * 1e12,
        "smallest_gap_ps": timing["smallest_gap_s"] * 1e12,
    }
    return params, printed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks", action="store_true", help="build the model from the block runs only")
    options = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model_bench"))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise RuntimeError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and netlist")
    vdd = post.corner_supply()
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "nan")) + 273.15
    if not kelvin > 200:
        raise RuntimeError("SIGNOFF_TEMP must give the corner's temperature in C")
    fs = float(os.environ.get("SIGNOFF_FS", "4e8"))
    folder.mkdir(parents=True, exist_ok=True)
    controller = ROOT / "build" / "rtl" / "controller.vvp"
    if not controller.is_file():
        raise RuntimeError(f"{controller} is missing; run make rtl")

    params, printed = block_parameters(folder, header, netlist, fs, vdd)
    for name, value in printed.items():
        print(f"{name} = {value:.4f}")

    # Model figures at fs, and the noise estimate in the passband
    model = figures.notch_figures(params)
    for name, value in model.items():
        print(f"model_{name} = {value:.4f}")
    # Switch noise at the corner's temperature; the source stays at 290 K by definition of F.
    estimate = noise.passband_noise_estimate(params, switch_kelvin=kelvin)
    print(f"nf_db = {estimate['nf_estimate_db']:.4f}")
    if options.blocks:
        return

    # Whole filter on transistors, the notch bench's own deck
    run, text = simulate("filter", ROOT / "benches" / "notch.sp", folder, header, netlist, {"fs": fs})
    measured = notch_post.figures(spectra.read_wrdata(run / "notch.txt", notch_post.COLUMNS), notch_post.bench_fs(run),
                                  notch_post.deck_value(run, "tone_start_s"), notch_post.deck_value(run, "settle_s"), vdd)
    depth = -measured["notch_s21_db"]
    print(f"filter_depth_db = {depth:.4f}")
    print(f"filter_rejection_db = {measured['rejection_db']:.4f}")
    print(f"filter_il_db = {measured['il_db']:.4f}")
    print(f"rejection_error_db = {abs(model['rejection_db'] - measured['rejection_db']):.4f}")
    print(f"notch_error_db = {abs(model['depth_db'] - depth):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        sys.exit(f"model_bench: {error}")
