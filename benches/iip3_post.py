"""Two-tone figures from benches/iip3.sp."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import post, spectra  # noqa: E402
from benches.notch_post import SAMPLES_PER_PERIOD, bench_fs, deck_value  # noqa: E402


def figures(run, fs, low_offset=60e6, high_offset=80e6):
    """IIP3 from the tones at fs + low_offset and fs + high_offset and the product 2 f2 - f1,
    over the longest window of whole periods that the run holds."""
    run = spectra.regrid(run, 1 / (SAMPLES_PER_PERIOD * fs))
    time = run["time"]
    if not 0 < low_offset < high_offset:
        raise ValueError(f"tone offsets {low_offset:g} and {high_offset:g} Hz are not increasing and positive")
    low, high = fs + low_offset, fs + high_offset
    product = 2 * high - low
    start, stop = spectra.window([fs, low, high, product, SAMPLES_PER_PERIOD * fs], time[0], time[-1])

    def tone(node, frequency):
        return spectra.phasor(time, run[node], frequency, start, stop)

    # input power of one tone, output power of each tone and of the product
    p_in = (spectra.available_power_dbm(abs(tone("v(src)", low))) + spectra.available_power_dbm(abs(tone("v(src)", high)))) / 2
    p_low = spectra.output_power_dbm(abs(tone("v(out)", low)))
    p_high = spectra.output_power_dbm(abs(tone("v(out)", high)))
    p_product = spectra.output_power_dbm(abs(tone("v(out)", product)))
    return {
        "iip3_dbm": spectra.iip3_dbm(p_in, (p_low + p_high) / 2, p_product),
        "tone_in_dbm": p_in,
        "product_out_dbm": p_product,
        "gain_db": (p_low + p_high) / 2 - p_in,
    }


def measure(folder):
    post.corner_supply()
    run = spectra.read_wrdata(folder / "iip3.txt", ("v(src)", "v(out)"))
    return figures(run, bench_fs(folder), deck_value(folder, "low_offset_hz"), deck_value(folder, "high_offset_hz"))


if __name__ == "__main__":
    sys.exit(post.main("iip3_post", measure))
