"""Notch and two-tone figures on synthetic runs with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import iip3_post, notch_post  # noqa: E402

FS = 4e8
SOURCE = 0.0632


RING_START = 2e-9
FEEDTHROUGH_START = 70e-9
TONE_START = 90e-9
SETTLE = 160e-9
STOP = 300e-9


def notch_run(s21_low, s21_notch, s21_high, leak=1e-7, s11=(0.1, 0.2), current=-4e-3,
              tau=None, notch_start=None, fs=FS):
    """A run as benches/notch.sp writes it, with chosen responses and clock feedthrough at fs.

    With tau given, the feedthrough builds up from the ring start and the notch residue moves
    from notch_start to s21_notch, both with that envelope time constant.
    """
    time = FEEDTHROUGH_START + np.arange(round((STOP - FEEDTHROUGH_START) * 256 * fs) + 1) / (256 * fs)
    on = time >= TONE_START
    building = np.ones_like(time) if tau is None else 1 - np.exp(-(time - RING_START) / tau)
    source = np.zeros_like(time)
    out = leak * building * np.cos(2 * np.pi * fs * time + 1.0)
    pin = np.zeros_like(time)
    for frequency, s21, reflection in ((fs - 6e7, s21_low, s11[0]), (fs, s21_notch, 0.9), (fs + 6e7, s21_high, s11[1])):
        wave = SOURCE * np.cos(2 * np.pi * frequency * time)
        response = s21
        if frequency == fs and tau is not None:
            response = s21 + (notch_start - s21) * np.exp(-(time - TONE_START) / tau)
        source += np.where(on, wave, 0)
        out += np.where(on, response / 2 * wave, 0)
        pin += np.where(on, (1 + reflection) / 2 * wave, 0)
    return {"time": time, "v(src)": source, "v(pin)": pin, "v(out)": out, "i(vdd)": np.full_like(time, current)}, TONE_START


def figures(*responses, settle=SETTLE, fs=FS, **options):
    run, start = notch_run(*responses, fs=fs, **options)
    return notch_post.figures(run, fs, start, settle, 1.2)


def test_notch_known_answer():
    result = figures(10 ** (-1 / 20), 10 ** (-25 / 20), 10 ** (-2 / 20), s11=(0.1, 0.2))
    assert result["rejection_db"] == pytest.approx(23.0, abs=0.01)
    assert result["il_db"] == pytest.approx(2.0, abs=0.01)
    assert result["s11_db"] == pytest.approx(20 * np.log10(0.2), abs=0.01)
    assert result["power_mw"] == pytest.approx(4.8, rel=1e-6)


def test_notch_worst_side_either_order():
    low = figures(10 ** (-3 / 20), 0.05, 10 ** (-1 / 20), s11=(0.3, 0.1))
    high = figures(10 ** (-1 / 20), 0.05, 10 ** (-3 / 20), s11=(0.1, 0.3))
    for result in (low, high):
        assert result["il_db"] == pytest.approx(3.0, abs=0.01)
        assert result["s11_db"] == pytest.approx(20 * np.log10(0.3), abs=0.01)


def test_feedthrough_is_taken_out():
    # Feedthrough comparable to the residue would move the notch by several dB if it stayed in
    clean = figures(1, 0.056, 1)
    leaky = figures(1, 0.056, 1, leak=0.001)
    assert leaky["rejection_db"] == pytest.approx(clean["rejection_db"], abs=0.01)
    assert leaky["feedthrough_to_notch_db"] == pytest.approx(20 * np.log10(0.001 / (0.056 / 2 * SOURCE)), abs=0.01)


def test_decaying_notch_is_read_settled():
    # A residue that starts ten times deeper than it settles, tau = 24 ns as at the slowest corner
    settled = figures(1, 0.05, 1)
    decaying = figures(1, 0.05, 1, tau=24e-9, notch_start=0.5, leak=1e-9)
    assert decaying["rejection_db"] == pytest.approx(settled["rejection_db"], abs=0.2)
    early = figures(1, 0.05, 1, tau=24e-9, notch_start=0.5, leak=1e-9, settle=40e-9)
    assert early["rejection_db"] < settled["rejection_db"] - 0.5


def test_settling_feedthrough_is_taken_out():
    # Feedthrough as large as the residue, still building up when the ring has run 70 ns
    clean = figures(1, 0.05, 1, tau=24e-9, notch_start=0.05, leak=1e-9)
    leaky = figures(1, 0.05, 1, tau=24e-9, notch_start=0.05, leak=0.05 / 2 * SOURCE)
    assert leaky["rejection_db"] == pytest.approx(clean["rejection_db"], abs=0.2)
    assert leaky["feedthrough_to_notch_db"] == pytest.approx(0.0, abs=1.0)


def test_lowest_fs_known_answer():
    # At 100 MHz the feedthrough window holds exactly two fs periods
    result = figures(10 ** (-1 / 20), 10 ** (-25 / 20), 10 ** (-2 / 20), fs=1e8)
    assert result["rejection_db"] == pytest.approx(23.0, abs=0.01)
    assert result["il_db"] == pytest.approx(2.0, abs=0.01)


def test_short_run_fails():
    run, start = notch_run(1, 0.1, 1)
    short = {name: values[:20000] for name, values in run.items()}
    with pytest.raises(ValueError):
        notch_post.figures(short, FS, start, SETTLE, 1.2)


def test_missing_log_fails(tmp_path):
    with pytest.raises(ValueError):
        notch_post.bench_fs(tmp_path)
    (tmp_path / "run.log").write_text("no figures here\n")
    with pytest.raises(ValueError):
        notch_post.bench_fs(tmp_path)


def test_iip3_known_answer():
    # y = g (x - k x^3) on two equal tones: IIP3 amplitude at the input port is sqrt(4 / (3 k))
    gain, cubic = 0.8, 2.0
    time = 40e-9 + np.arange(int(100e-9 * 256 * FS) + 1) / (256 * FS)
    emf = 0.2
    port = emf / 2 * (np.cos(2 * np.pi * (FS + 6e7) * time) + np.cos(2 * np.pi * (FS + 8e7) * time))
    out = gain * (port - cubic * port ** 3)
    result = iip3_post.figures({"time": time, "v(src)": 2 * port, "v(out)": out}, FS)
    amplitude = np.sqrt(4 / (3 * cubic))
    expected = 10 * np.log10(amplitude ** 2 / (2 * 50) / 1e-3)
    assert result["iip3_dbm"] == pytest.approx(expected, abs=0.2)
