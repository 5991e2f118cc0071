"""Notch bench figures from benches/notch.sp."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import post, spectra  # noqa: E402

OFFSET = 60e6
SAMPLES_PER_PERIOD = 256
# the deck's step limit
MAX_STEP = 50e-12


def deck_value(folder, name):
    """Read one 'name = value' line that the deck echoed into its log."""
    log = Path(folder, "run.log")
    if not log.is_file():
        raise ValueError(f"{log}: no deck log")
    found = re.findall(rf"(?m)^{name} = (\S+)", log.read_text(errors="replace"))
    if not found:
        raise ValueError(f"{log}: the deck printed no {name}")
    return float(found[-1])


def bench_fs(folder):
    return deck_value(folder, "fs_hz")


def figures(run, fs, tone_start, settle, vdd):
    """Rejection, loss, match and power, with the feedthrough at fs taken out of the notch tone.

    The feedthrough is read with every tone off, from the first sample to tone_start, and the
    tones from tone_start + settle to the end.
    """
    grid = SAMPLES_PER_PERIOD * fs
    run = spectra.regrid(run, 1 / grid)
    time = run["time"]
    end = time[-1]
    # Allow half a sample of rounding, since the feedthrough span holds exactly two periods at 100 MHz
    slack = 0.5 / grid
    if tone_start - time[0] < 2 / fs - slack or end - tone_start < settle + 1 / fs - slack:
        raise ValueError("the run does not cover the feedthrough and settling windows")

    # feedthrough at fs, whole fs periods before the tones start
    leak_start, _ = spectra.window([fs, grid], time[0], tone_start)
    leak = spectra.phasor(time, run["v(out)"], fs, leak_start, tone_start)
    leak_in = spectra.phasor(time, run["v(pin)"], fs, leak_start, tone_start)

    # tones, whole periods of each after settling
    start, stop = spectra.window([fs - OFFSET, fs, fs + OFFSET, grid], tone_start + settle, end)

    def tone(node, frequency):
        return spectra.phasor(time, run[node], frequency, start, stop)

    points = {}
    for frequency in (fs - OFFSET, fs + OFFSET):
        source = tone("v(src)", frequency)
        points[frequency] = (spectra.s21(tone("v(out)", frequency), source), spectra.s11(tone("v(pin)", frequency), source))
    source = tone("v(src)", fs)
    notch_out = tone("v(out)", fs) - leak
    notch = spectra.s21(notch_out, source)

    s21_low, s11_low = points[fs - OFFSET]
    s21_high, s11_high = points[fs + OFFSET]
    results = {
        "rejection_db": spectra.rejection_db(notch, s21_high),
        "il_db": spectra.insertion_loss_db(s21_low, s21_high),
        "s11_db": spectra.worst_s11_db(s11_low, s11_high),
        "notch_s21_db": spectra.db(notch),
        "s21_low_db": spectra.db(s21_low),
        "s21_high_db": spectra.db(s21_high),
        "notch_s11_db": spectra.db(spectra.s11(tone("v(pin)", fs) - leak_in, source)),
        "feedthrough_to_notch_db": spectra.db(leak) - spectra.db(notch_out),
        "power_mw": spectra.power_mw(time, run["i(vdd)"], vdd, start, stop),
    }

    # clock lines with every tone off
    # RFIN is read at the board side of its coupling capacitor, across the 50 Ohm source, and
    # RFOUT across the load, so each line is the power delivered into that 50 Ohm.
    for port, node in (("rfin", "v(pin)"), ("rfout", "v(out)")):
        below, above = spectra.worst_lines_dbm(time, run[node], fs, leak_start, tone_start)
        results[f"{port}_line_below_1ghz_dbm"], results[f"{port}_line_below_1ghz_hz"] = below
        results[f"{port}_line_above_1ghz_dbm"], results[f"{port}_line_above_1ghz_hz"] = above
    return results


def supply_bounce_mv(path, start):
    """Peak-to-peak on-die supply, v(vdd_die) - v(vss_die), from start to the end of the run."""
    supply = spectra.read_wrdata(path, ("v(vdd_die)", "v(vss_die)"), uniform=False)
    time = supply["time"]

    # ngspice saves from its first time point after the start, which lies within one step of it
    if time[0] - start > MAX_STEP:
        raise ValueError(f"{path}: the record starts at {time[0]:g} s, after {start:g} s")
    return 1e3 * spectra.peak_to_peak(time, supply["v(vdd_die)"] - supply["v(vss_die)"], max(start, time[0]), time[-1])


# Columns that the deck writes
COLUMNS = ("v(src)", "v(pin)", "v(out)", "i(vdd)")


def measure(folder):
    vdd = post.corner_supply()
    run = spectra.read_wrdata(folder / "notch.txt", COLUMNS)
    results = figures(run, bench_fs(folder), deck_value(folder, "tone_start_s"), deck_value(folder, "settle_s"), vdd)

    # Take the bounce over the whole saved span, from 70 ns after the clock starts to the end,
    # so the tone-off window and the tone window both count.
    results["supply_bounce_mv"] = supply_bounce_mv(folder / "notch_supply.txt", deck_value(folder, "feedthrough_start_s"))
    return results


if __name__ == "__main__":
    sys.exit(post.main("notch_post", measure))
