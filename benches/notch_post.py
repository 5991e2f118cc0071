"""Notch bench figures from the two runs of benches/notch.sp."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import spectra  # noqa: E402

OFFSET = 60e6
WINDOW = 60e-9


def bench_fs(folder):
    """Read the fs that the deck ran at from its log."""
    log = Path(folder, "run.log")
    if not log.is_file():
        raise ValueError(f"{log}: no deck log")
    found = re.findall(r"(?m)^fs_hz = (\S+)", log.read_text(errors="replace"))
    if not found:
        raise ValueError(f"{log}: the deck printed no fs_hz")
    return float(found[-1])


def figures(plus, minus, fs, vdd):
    """Rejection, loss, match and power from the runs with the fs tone at +1 and -1."""
    time = plus["time"]
    if len(time) != len(minus["time"]) or abs(time[0] - minus["time"][0]) > 1e-15:
        raise ValueError("the two runs do not share a time grid")
    stop = time[-1] + spectra.step(time)
    start, stop = spectra.window([fs - OFFSET, fs, fs + OFFSET, 1 / spectra.step(time)], stop - WINDOW, stop)

    def tone(run, node, frequency):
        return spectra.phasor(run["time"], run[node], frequency, start, stop)

    # side tones from the first run
    side = {}
    for frequency in (fs - OFFSET, fs + OFFSET):
        source = tone(plus, "v(src)", frequency)
        side[frequency] = (spectra.s21(tone(plus, "v(out)", frequency), source),
                           spectra.s11(tone(plus, "v(pin)", frequency), source))

    # notch tone: half the difference of the two runs
    source = spectra.tone_response(tone(plus, "v(src)", fs), tone(minus, "v(src)", fs))
    out_plus, out_minus = tone(plus, "v(out)", fs), tone(minus, "v(out)", fs)
    notch = spectra.s21(spectra.tone_response(out_plus, out_minus), source)
    leak = (out_plus + out_minus) / 2

    s21_low, s11_low = side[fs - OFFSET]
    s21_high, s11_high = side[fs + OFFSET]
    return {
        "rejection_db": spectra.rejection_db(notch, s21_high),
        "il_db": spectra.insertion_loss_db(s21_low, s21_high),
        "s11_db": spectra.worst_s11_db(s11_low, s11_high),
        "notch_s21_db": spectra.db(notch),
        "feedthrough_to_notch_db": spectra.db(leak) - spectra.db(spectra.tone_response(out_plus, out_minus)),
        "power_mw": spectra.power_mw(time, plus["i(vdd)"], vdd, start, stop),
        "window_ns": (stop - start) * 1e9,
    }


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise ValueError("SIGNOFF_VDD is not set")
    print(f"notch_post: reading runs in {folder}", file=sys.stderr)
    plus = spectra.read_wrdata(folder / "notch_plus.txt")
    minus = spectra.read_wrdata(folder / "notch_minus.txt")
    for name, value in figures(plus, minus, bench_fs(folder), vdd).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"notch_post: {error}")
