"""Rejection against settling time, from a long run of benches/notch.sp."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches import notch_post  # noqa: E402
from measure import spectra  # noqa: E402

STEP = 10e-9


def sweep(folder, vdd):
    """Figures for notch windows that start 40 ns after the tones and later, in 10 ns steps."""
    folder = Path(folder)
    run = spectra.read_wrdata(folder / "notch.txt")
    fs = notch_post.bench_fs(folder)
    tone_start = notch_post.deck_value(folder, "tone_start_s")
    offset = notch_post.OFFSET
    tones = [round(fs - offset), round(fs), round(fs + offset), round(notch_post.SAMPLES_PER_PERIOD * fs)]
    length = 1 / math.gcd(*tones)
    rows = []
    settle = 40e-9
    while tone_start + settle + length <= run["time"][-1] + 1e-12:
        end = tone_start + settle + length
        keep = run["time"] <= end + 0.5 / (notch_post.SAMPLES_PER_PERIOD * fs)
        part = {name: values[keep] for name, values in run.items()}
        result = notch_post.figures(part, fs, tone_start, settle, vdd)
        rows.append((settle, result["rejection_db"], result["il_db"], result["s11_db"]))
        settle += STEP
    return rows


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: notch_settling.py RUN_FOLDER VDD")
    print("settle_ns rejection_db il_db s11_db")
    for settle, rejection, loss, match in sweep(sys.argv[1], float(sys.argv[2])):
        print(f"{settle * 1e9:9.0f} {rejection:11.2f} {loss:5.2f} {match:6.2f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"notch_settling: {error}")
