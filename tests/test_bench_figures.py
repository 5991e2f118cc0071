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


# clock lines at both ports, {multiple of fs: (peak volts at RFIN, peak volts at RFOUT)}
LINES = {2: (1e-4, 2e-4), 8: (0.01, 0.008), 16: (0.005, 0.006)}


def notch_run(s21_low, s21_notch, s21_high, leak=1e-7, s11=(0.1, 0.2), current=-4e-3,
              tau=None, notch_start=None, fs=FS, lines=LINES):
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
    for multiple, (line_in, line_out) in lines.items():
        pin += line_in * np.cos(2 * np.pi * multiple * fs * time + 0.2 * multiple)
        out += line_out * np.cos(2 * np.pi * multiple * fs * time - 0.5 * multiple)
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


def dbm(volts):
    return 10 * np.log10(volts ** 2 / 100 / 1e-3)


def test_clock_lines_known_levels():
    # 10 mV peak into 50 Ohm is -30 dBm; at 400 MHz only fs and 2 fs lie below 1 GHz
    result = figures(10 ** (-1 / 20), 10 ** (-25 / 20), 10 ** (-2 / 20))
    assert result["rfin_line_above_1ghz_dbm"] == pytest.approx(-30.0, abs=0.01)
    assert result["rfin_line_above_1ghz_hz"] == pytest.approx(8 * FS)
    assert result["rfout_line_above_1ghz_dbm"] == pytest.approx(dbm(0.008), abs=0.01)
    assert result["rfin_line_below_1ghz_dbm"] == pytest.approx(dbm(1e-4), abs=0.01)
    assert result["rfout_line_below_1ghz_dbm"] == pytest.approx(dbm(2e-4), abs=0.01)
    assert result["rfout_line_below_1ghz_hz"] == pytest.approx(2 * FS)


def test_clock_lines_either_port_worse():
    # The same lines with the ports swapped must swap the figures
    swapped = {multiple: (line_out, line_in) for multiple, (line_in, line_out) in LINES.items()}
    straight = figures(1, 0.05, 1)
    crossed = figures(1, 0.05, 1, lines=swapped)
    for band in ("below", "above"):
        assert crossed[f"rfin_line_{band}_1ghz_dbm"] == pytest.approx(straight[f"rfout_line_{band}_1ghz_dbm"], abs=0.01)
        assert crossed[f"rfout_line_{band}_1ghz_dbm"] == pytest.approx(straight[f"rfin_line_{band}_1ghz_dbm"], abs=0.01)


def test_clock_lines_at_lowest_fs():
    # At 100 MHz, 8 fs = 800 MHz falls below 1 GHz and 16 fs above
    result = figures(1, 0.05, 1, fs=1e8)
    assert result["rfin_line_below_1ghz_hz"] == pytest.approx(8e8)
    assert result["rfin_line_below_1ghz_dbm"] == pytest.approx(-30.0, abs=0.01)
    assert result["rfout_line_above_1ghz_hz"] == pytest.approx(1.6e9)
    assert result["rfout_line_above_1ghz_dbm"] == pytest.approx(dbm(0.006), abs=0.01)


def test_silent_port_fails():
    # A port column of zeros means a wrong node or no run, never a quiet port
    run, start = notch_run(1, 0.05, 1, lines={})
    with pytest.raises(ValueError, match="zero everywhere"):
        notch_post.figures(run, FS, start, SETTLE, 1.2)


def test_supply_bounce_known_answer(tmp_path):
    # A 30 mV dip of VDD and a 10 mV rise of VSS at one instant read 40 mV; the ramp before start is left out
    path = tmp_path / "notch_supply.txt"
    rows = [(0.0, 1.0, 0.0), (69e-9, 1.2, 0.0), (70e-9, 1.2, 0.0), (80e-9, 1.17, 0.01), (80.02e-9, 1.2, 0.0), (90e-9, 1.2, 0.0)]
    path.write_text(" time v(vdd_die) v(vss_die)\n" + "".join(f" {a:.6e} {b} {c}\n" for a, b, c in rows))
    assert notch_post.supply_bounce_mv(path, 70e-9) == pytest.approx(40.0, abs=1e-6)


def test_supply_bounce_late_record(tmp_path):
    # ngspice saves from its first point after the start: within a step it counts, later it fails
    path = tmp_path / "notch_supply.txt"
    rows = [(70.03e-9, 1.2, 0.0), (80e-9, 1.17, 0.01), (90e-9, 1.2, 0.0)]
    path.write_text(" time v(vdd_die) v(vss_die)\n" + "".join(f" {a:.6e} {b} {c}\n" for a, b, c in rows))
    assert notch_post.supply_bounce_mv(path, 70e-9) == pytest.approx(40.0, abs=1e-6)
    with pytest.raises(ValueError, match="notch_supply.txt: the record starts"):
        notch_post.supply_bounce_mv(path, 69e-9)


def test_supply_bounce_missing_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        notch_post.supply_bounce_mv(tmp_path / "notch_supply.txt", 70e-9)
    path = tmp_path / "notch_supply.txt"
    path.write_text(" time v(vdd_die)\n 0 1.2\n 1e-9 1.2\n")
    with pytest.raises(ValueError, match="no column v\\(vss_die\\)"):
        notch_post.supply_bounce_mv(path, 0.0)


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


def write_run(folder, run, columns=None):
    """A notch run folder as the deck leaves it: the table, the supply record and the echoed values."""
    names = columns or list(run)
    table = np.column_stack([run[name] for name in names])
    np.savetxt(folder / "notch.txt", table, header=" ".join(names), comments="", fmt="%.10e")
    (folder / "notch_supply.txt").write_text(" time v(vdd_die) v(vss_die)\n 7e-08 1.2 0\n 3e-07 1.19 0.005\n")
    (folder / "run.log").write_text(f"fs_hz = {FS}\nfeedthrough_start_s = {FEEDTHROUGH_START}\n"
                                    f"tone_start_s = {TONE_START}\nsettle_s = {SETTLE}\n")


def test_notch_post_reads_a_run_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    run, _ = notch_run(10 ** (-1 / 20), 10 ** (-25 / 20), 10 ** (-2 / 20))
    write_run(tmp_path, run)
    assert notch_post.post.main("notch_post", notch_post.measure, [str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "rejection_db = 23.0000" in out and "supply_bounce_mv = 15.0000" in out


def test_notch_post_refuses_swapped_nodes(tmp_path, monkeypatch, capsys):
    # v(pin) and v(out) swapped: the filter would read as a gain
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    run, _ = notch_run(10 ** (-1 / 20), 10 ** (-25 / 20), 10 ** (-2 / 20), s11=(0.5, 0.6))
    run["v(pin)"], run["v(out)"] = run["v(out)"], run["v(pin)"]
    write_run(tmp_path, run)
    assert notch_post.post.main("notch_post", notch_post.measure, [str(tmp_path)]) == 1
    assert "above 1, which a passive filter cannot give" in capsys.readouterr().err


def test_notch_post_refuses_a_supply_outside_the_corners(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "12")
    run, _ = notch_run(10 ** (-1 / 20), 10 ** (-25 / 20), 10 ** (-2 / 20))
    write_run(tmp_path, run)
    assert notch_post.post.main("notch_post", notch_post.measure, [str(tmp_path)]) == 1
    assert "SIGNOFF_VDD = 12 V lies outside" in capsys.readouterr().err


@pytest.mark.parametrize("dropped", ["v(out)", "i(vdd)"])
def test_notch_post_names_a_missing_column(tmp_path, monkeypatch, capsys, dropped):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    run, _ = notch_run(10 ** (-1 / 20), 10 ** (-25 / 20), 10 ** (-2 / 20))
    write_run(tmp_path, run, [name for name in run if name != dropped])
    assert notch_post.post.main("notch_post", notch_post.measure, [str(tmp_path)]) == 1
    assert f"notch.txt: no column {dropped}" in capsys.readouterr().err


def test_notch_post_names_a_binary_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    run, _ = notch_run(10 ** (-1 / 20), 10 ** (-25 / 20), 10 ** (-2 / 20))
    write_run(tmp_path, run)
    (tmp_path / "notch.txt").write_bytes(bytes(range(256)) * 8)
    assert notch_post.post.main("notch_post", notch_post.measure, [str(tmp_path)]) == 1
    assert "notch.txt: not a text file" in capsys.readouterr().err


def test_iip3_with_other_offsets_reads_its_own_product():
    # tones at fs + 60 and fs + 70 MHz put the product at fs + 80 MHz, off the 2 fs notch at 100 MHz
    fs = 1e8
    gain, cubic = 0.8, 2.0
    time = 40e-9 + np.arange(int(200e-9 * 256 * fs) + 1) / (256 * fs)
    port = 0.1 * (np.cos(2 * np.pi * (fs + 6e7) * time) + np.cos(2 * np.pi * (fs + 7e7) * time))
    out = gain * (port - cubic * port ** 3)
    result = iip3_post.figures({"time": time, "v(src)": 2 * port, "v(out)": out}, fs, 6e7, 7e7)
    expected = 10 * np.log10(4 / (3 * cubic) / (2 * 50) / 1e-3)
    assert result["iip3_dbm"] == pytest.approx(expected, abs=0.2)
    with pytest.raises(ValueError, match="not increasing"):
        iip3_post.figures({"time": time, "v(src)": 2 * port, "v(out)": out}, fs, 7e7, 6e7)
