# Blocker measurement tests

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import blocker, spectra  # noqa: E402

POST = ROOT / "benches" / "blocker_post.py"
FS = 433e6
OFFSET = 30e6
WANTED = FS - OFFSET
STEP = 1 / (64 * FS)


def emf(dbm):
    """Peak EMF of a 50 Ohm source with this available power."""
    return np.sqrt(0.4 * 10 ** (dbm / 10))


def clock_lines(time, amplitude=0.05):
    """Odd harmonics of a square wave at 8 fs, as the clock leaves at the output."""
    signal = np.zeros_like(time)
    for order in range(1, 8, 2):
        signal += amplitude / order * np.cos(2 * np.pi * order * 8 * FS * time + 0.2 * order)
    return signal


def two_tones(time, wanted, blocker_peak, wanted_phase=0.3, blocker_phase=-1.0):
    return (wanted * np.cos(2 * np.pi * WANTED * time + wanted_phase)
            + blocker_peak * np.cos(2 * np.pi * FS * time + blocker_phase))


# Tone grid

def test_grid_holds_tones_and_products():
    grid = blocker.tone_grid(FS, OFFSET)
    for frequency in (WANTED, FS, 2 * FS - WANTED, 2 * WANTED - FS, 3 * FS - 2 * WANTED, 2 * FS, 3 * FS, OFFSET):
        assert np.min(np.abs(grid - frequency)) < 1.0, frequency
    assert np.all(np.diff(grid) > 0)
    assert np.all(grid > 0)


def test_grid_refuses_wide_offset():
    with pytest.raises(blocker.BlockerError, match="too wide"):
        blocker.tone_grid(FS, 60e6)


# Tone fit

def test_weak_tone_beside_strong_one():
    # -40 dBm tone 30 MHz below a 0 dBm tone, with products, clock lines and a settling residue
    time = np.arange(95e-9, 185e-9, STEP)
    wanted, strong = emf(-40) / 2, emf(0) / 2
    signal = two_tones(time, wanted, strong)
    signal += 0.01 * np.cos(2 * np.pi * (FS + OFFSET) * time) + 0.004 * np.cos(2 * np.pi * (FS - 2 * OFFSET) * time)
    signal += clock_lines(time) + 0.12
    signal += 0.002 * np.exp(-(time - 5e-9) / 19e-9) * np.cos(2 * np.pi * 420e6 * time)

    print("fitting a -40 dBm tone 30 MHz from a 0 dBm tone")
    fit = blocker.fit_tones(time, signal, blocker.tone_grid(FS, OFFSET), 140e-9, 185e-9)
    read = blocker.tone(fit, WANTED)
    assert abs(spectra.db(read) - spectra.db(wanted)) < 0.1
    assert abs(np.angle(read) - 0.3) < 0.01
    assert abs(blocker.tone(fit, FS) - strong * np.exp(-1j)) < 1e-3 * strong
    assert blocker.tone(fit, 0.0) == pytest.approx(0.12, abs=1e-4)


def test_settling_blocker_envelope():
    # The notched blocker still decays at fs, 17 ns time constant, as the tank charges
    time = np.arange(95e-9, 185e-9, STEP)
    wanted = emf(-40) / 2
    signal = two_tones(time, wanted, 0.05 * emf(0))
    signal += 0.6 * np.exp(-(time - 5e-9) / 17e-9) * np.cos(2 * np.pi * FS * time + 0.7)
    grid = blocker.tone_grid(FS, OFFSET)
    plain = blocker.tone(blocker.fit_tones(time, signal, grid, 140e-9, 185e-9), WANTED)
    settled = blocker.tone(blocker.fit_tones(time, signal, grid, 140e-9, 185e-9, settling=[FS]), WANTED)
    print(f"plain fit off by {spectra.db(plain) - spectra.db(wanted):+.3f} dB, "
          f"with the envelope {spectra.db(settled) - spectra.db(wanted):+.4f} dB")
    assert abs(spectra.db(settled) - spectra.db(wanted)) < 0.01


def test_settling_tone_must_be_fitted():
    time = np.arange(0, 45e-9, STEP)
    with pytest.raises(blocker.BlockerError, match="not among the tones"):
        blocker.fit_tones(time, two_tones(time, 0.01, 0.5), [WANTED, FS], 0, 45e-9, settling=[2 * FS])


def test_tone_order_does_not_matter():
    # The weak tone above the strong one reads as well
    time = np.arange(0, 45e-9, STEP)
    signal = emf(-40) / 2 * np.cos(2 * np.pi * (FS + OFFSET) * time) + emf(0) / 2 * np.cos(2 * np.pi * FS * time)
    fit = blocker.fit_tones(time, signal, blocker.tone_grid(FS, OFFSET), 0, 45e-9)
    assert abs(spectra.db(blocker.tone(fit, FS + OFFSET)) - spectra.db(emf(-40) / 2)) < 0.01


def test_half_amplitude_reads_6_db_down():
    time = np.arange(0, 45e-9, STEP)
    grid = blocker.tone_grid(FS, OFFSET)
    full = blocker.tone(blocker.fit_tones(time, two_tones(time, 0.01, 0.5), grid, 0, 45e-9), WANTED)
    half = blocker.tone(blocker.fit_tones(time, two_tones(time, 0.005, 0.5), grid, 0, 45e-9), WANTED)
    assert spectra.db(full) - spectra.db(half) == pytest.approx(6.0206, abs=0.01)


@pytest.mark.parametrize("change, message", [
    pytest.param({"start": 0, "stop": 200e-9}, "outside the data", id="window_outside"),
    pytest.param({"start": 50e-9, "stop": 50e-9}, "empty", id="window_empty"),
    pytest.param({"start": 0, "stop": 0.5e-9}, "too few for", id="window_short"),
    pytest.param({"frequencies": [WANTED, WANTED + 1e6]}, "not resolved", id="unresolved"),
    pytest.param({"frequencies": [WANTED, WANTED]}, "distinct", id="repeated"),
    pytest.param({"frequencies": [-WANTED]}, "positive", id="negative"),
    pytest.param({"frequencies": []}, "no tones", id="no_tones"),
    pytest.param({"frequencies": [40 * FS]}, "half the sample rate", id="above_nyquist"),
    pytest.param({"signal": "nan"}, "not finite", id="nan"),
    pytest.param({"signal": "short"}, "not on the time column", id="short_signal"),
    pytest.param({"time": "uneven"}, "uniform step", id="uneven_time"),
])
def test_bad_fit_input_fails(change, message):
    time = np.arange(0, 45e-9, STEP)
    signal = two_tones(time, 0.01, 0.5)
    arguments = {"time": time, "signal": signal, "frequencies": [WANTED, FS], "start": 0, "stop": 45e-9}
    arguments.update(change)
    if change.get("signal") == "nan":
        arguments["signal"] = signal.copy()
        arguments["signal"][100] = np.nan
    if change.get("signal") == "short":
        arguments["signal"] = signal[:-1]
    if change.get("time") == "uneven":
        arguments["time"] = time.copy()
        arguments["time"][100:] += 0.3 * STEP
    with pytest.raises(blocker.BlockerError, match=message):
        blocker.fit_tones(**arguments)


def test_missing_tone_fails():
    with pytest.raises(blocker.BlockerError, match="no tone"):
        blocker.tone({FS: 1.0}, WANTED)


# Wanted tone figures

def synthetic_run(wanted_dbm, blocker_dbm, gain, start=95e-9, stop=185e-9, step=STEP):
    time = np.arange(start, stop, step)
    source = two_tones(time, emf(wanted_dbm), emf(blocker_dbm))
    output = (gain * emf(wanted_dbm) / 2 * np.cos(2 * np.pi * WANTED * time + 0.3 + 2.0)
              + 0.05 * emf(blocker_dbm) * np.cos(2 * np.pi * FS * time - 1.0) + clock_lines(time))
    # RFIN draws 10 uA and RFOUT gives 4 uA, each through its 50 Ohm end
    return {"time": time, "v(src)": source, "v(pin)": source / 2 - 0.5e-3, "v(out)": output + 0.2e-3}


def test_wanted_figures_known_answer():
    figures = blocker.wanted_figures(synthetic_run(-40, -10, 0.8), FS, OFFSET, 140e-9, 185e-9)
    assert figures["wanted_dbm"] == pytest.approx(-40, abs=0.01)
    assert figures["blocker_dbm"] == pytest.approx(-10, abs=0.01)
    assert figures["wanted_s21_db"] == pytest.approx(20 * np.log10(0.8), abs=0.01)
    assert figures["blocker_s21_db"] == pytest.approx(20 * np.log10(0.1), abs=0.01)
    assert figures["wanted_out_dbm"] == pytest.approx(-40 + 20 * np.log10(0.8), abs=0.01)
    assert figures["rfin_dc_ua"] == pytest.approx(10.0, abs=0.01)
    assert figures["rfout_dc_ua"] == pytest.approx(-4.0, abs=0.01)


def test_wanted_figures_need_columns():
    run = synthetic_run(-40, -10, 0.8)
    del run["v(pin)"]
    with pytest.raises(blocker.BlockerError, match="no column v\\(pin\\)"):
        blocker.wanted_figures(run, FS, OFFSET, 140e-9, 185e-9)


def test_settle_windows():
    check, reading = blocker.settle_windows(5e-9, 185e-9)
    assert reading == pytest.approx((140e-9, 185e-9))
    assert check == pytest.approx((95e-9, 140e-9))
    with pytest.raises(blocker.BlockerError, match="too soon"):
        blocker.settle_windows(5e-9, 155e-9)


# Compression level

LEVELS = [-20, -10, -6, -3, 0]
# No loss up to -10 dBm, then 0.2 dB for every dB, so 1 dB is lost at -5 dBm
GAINS = [-2.0 - max(0.0, 0.2 * (level + 10)) for level in LEVELS]


def test_compression_known_answer():
    assert blocker.compression_point(LEVELS, GAINS) == pytest.approx(-5.0, abs=1e-9)


def test_compression_in_any_order():
    order = [3, 0, 4, 1, 2]
    levels = [LEVELS[index] for index in order]
    gains = [GAINS[index] for index in order]
    assert blocker.compression_point(levels, gains) == pytest.approx(-5.0, abs=1e-9)


def test_rising_gain_is_no_loss():
    gains = [-2.0 + max(0.0, 0.2 * (level + 10)) for level in LEVELS]
    assert blocker.compression_point(LEVELS, gains) is None


def test_small_loss_is_not_reached():
    gains = [-2.0 - 0.04 * (level + 20) for level in LEVELS]
    assert blocker.compression_point(LEVELS, gains) is None


@pytest.mark.parametrize("levels, gains, message", [
    pytest.param([-20], [-2.0], "at least two", id="one_level"),
    pytest.param([-20, -20, 0], [-2.0, -2.0, -4.0], "within 0.1 dB", id="repeated_level"),
    pytest.param([-20, -10, 0], [-2.0, np.nan, -4.0], "not finite", id="nan_gain"),
    pytest.param([-20, -10, 0], [-2.0, -4.0], "one length", id="ragged"),
])
def test_bad_sweep_fails(levels, gains, message):
    with pytest.raises(blocker.BlockerError, match=message):
        blocker.compression_point(levels, gains)


def test_worst_corner_in_both_orders():
    assert blocker.worst_corner({"slow_cold": -7.0, "fast_hot": -5.0}) == ("slow_cold", -7.0)
    assert blocker.worst_corner({"fast_hot": -5.0, "slow_cold": -7.0}) == ("slow_cold", -7.0)
    assert blocker.worst_corner({"slow_cold": None, "fast_hot": -5.0}) == ("fast_hot", -5.0)
    assert blocker.worst_corner({"slow_cold": None}) == (None, None)
    with pytest.raises(blocker.BlockerError, match="no corners"):
        blocker.worst_corner({})


# Post script

def write_run(folder, wanted_dbm, blocker_dbm, gain):
    folder.mkdir(parents=True)
    run = synthetic_run(wanted_dbm, blocker_dbm, gain, step=1 / (32 * FS))
    names = ["time", "v(src)", "v(pin)", "v(out)"]
    rows = np.column_stack([run[name] for name in names])
    np.savetxt(folder / "blocker.txt", rows, fmt="%.9e", header=" ".join(names), comments=" ")
    (folder / "run.log").write_text(
        f"fs_hz = {FS:g}\noffset_hz = {OFFSET:g}\ntone_start_s = 5e-09\nTotal analysis time (seconds) = 412.5\n")


def post(*arguments):
    return subprocess.run([sys.executable, str(POST), *arguments], capture_output=True, text=True)


def test_post_sweep(tmp_path):
    print("writing two corners of three levels each")
    for corner, gains in (("slow_cold", [0.8, 0.78, 0.6]), ("fast_hot", [0.8, 0.8, 0.75])):
        for level, gain in zip([-20, -10, 0], gains):
            write_run(tmp_path / f"{corner}_blocker_dbm_{float(level)}", -40, level, gain)
    result = post("--sweep", str(tmp_path))
    assert result.returncode == 0, result.stderr

    # slow_cold loses 0.22 dB at -10 and 2.5 dB at 0 dBm
    loss_10 = 20 * np.log10(0.8 / 0.78)
    loss_0 = 20 * np.log10(0.8 / 0.6)
    expected = -10 + 10 * (1 - loss_10) / (loss_0 - loss_10)
    assert f"slow_cold: blocker_1db_dbm = {expected:.2f}" in result.stdout
    assert "fast_hot: the wanted tone lost less than 1 dB up to 0.00 dBm" in result.stdout
    assert f"worst: blocker_1db_dbm = {expected:.2f} at slow_cold" in result.stdout


def test_post_single(tmp_path):
    write_run(tmp_path / "run", -40, -10, 0.8)
    result = post(str(tmp_path / "run"))
    assert result.returncode == 0, result.stderr
    assert "blocker_dbm = -10.00" in result.stdout
    gain = float(re.search(r"wanted_s21_db = (\S+)", result.stdout).group(1))
    assert gain == pytest.approx(20 * np.log10(0.8), abs=0.01)


def test_post_fails_without_data(tmp_path):
    write_run(tmp_path / "run", -40, -10, 0.8)
    (tmp_path / "run" / "blocker.txt").unlink()
    result = post(str(tmp_path / "run"))
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_post_fails_on_garbled_data(tmp_path):
    write_run(tmp_path / "run", -40, -10, 0.8)
    path = tmp_path / "run" / "blocker.txt"
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert post(str(tmp_path / "run")).returncode != 0


def test_post_fails_without_deck_values(tmp_path):
    write_run(tmp_path / "run", -40, -10, 0.8)
    (tmp_path / "run" / "run.log").write_text("fs_hz = 433e6\n")
    result = post(str(tmp_path / "run"))
    assert result.returncode != 0
    assert "offset_hz" in result.stderr


def test_post_sweep_fails_on_empty_folder(tmp_path):
    result = post("--sweep", str(tmp_path))
    assert result.returncode != 0
    assert "no run folders" in result.stderr
