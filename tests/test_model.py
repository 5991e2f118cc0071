# Filter model tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import (  # noqa: E402
    FilterParameters,
    Network,
    folding_figures,
    fs_ranges_to_avoid,
    harmonic_notch_figures,
    noise_figure_estimate,
    notch_figures,
    passband_noise_estimate,
    write_touchstone,
)
from model import harmonic, rlc  # noqa: E402
from model.harmonic import s21  # noqa: E402

FS = 400e6
SLOT = 1 / FS / 8
IDEAL = FilterParameters(fs_hz=FS, switch_ohm=1e-3)
PORTS = FilterParameters(fs_hz=FS, switch_ohm=9.0, port_in_farad=1.2e-12, port_out_farad=1.2e-12)

# N^2 sin^2(pi/N) / pi^2 for N = 8, the square of the window-average gain at fs
FUNDAMENTAL = 64 * math.sin(math.pi / 8) ** 2 / math.pi**2


def loss_db(gain):
    return -20 * np.log10(np.abs(gain))


def test_ideal_eight_path_depth():
    figures = notch_figures(IDEAL)
    print(f"ideal depth: harmonic {figures['depth_db']:.3f} dB, RLC {figures['rlc_depth_db']:.3f} dB")
    assert figures["depth_db"] == pytest.approx(26.0, abs=0.1)
    assert figures["rlc_depth_db"] == pytest.approx(26.0, abs=0.1)
    assert rlc.tank_ratio(8) == pytest.approx(18.86, abs=0.01)
    assert rlc.tank_capacitance(IDEAL) / IDEAL.path_farad == pytest.approx(4.21, abs=0.01)


def test_modal_maps_match_expm():
    params = FilterParameters(fs_hz=FS, switch_ohm=6.0, off_ohm=1e5, plate_farad=0.1e-12, port_in_farad=1e-12, port_out_farad=1.1e-12)
    network = Network(params)
    for (transition, forced), (reference, reference_forced) in zip(network.interval_maps(433e6), network.interval_maps_expm(433e6)):
        assert np.abs(transition - reference).max() < 1e-9
        assert np.abs(forced - reference_forced).max() < 1e-9


@pytest.mark.parametrize("params, tolerance", [(IDEAL, 0.1), (FilterParameters(fs_hz=FS, switch_ohm=6.0), 0.1), (PORTS, 0.15)])
def test_rlc_agrees_with_harmonic_near_fs(params, tolerance):
    frequencies = FS + np.array([-60, -30, -10, -5, 0, 5, 10, 30, 60]) * 1e6
    error = loss_db(harmonic.s21(params, frequencies)) - loss_db(rlc.s21(params, frequencies))
    print(f"RLC against harmonic S21, fs -/+ 60 MHz: worst {np.abs(error).max():.3f} dB")
    assert np.abs(error).max() < tolerance


def notch_bandwidth(params):
    frequencies = np.linspace(params.fs_hz - 100e6, params.fs_hz + 100e6, 4001)
    gain = np.abs(harmonic.s21(params, frequencies))
    inside = frequencies[gain < gain.max() / math.sqrt(2)]
    return inside.max() - inside.min()


def test_capacitor_sets_notch_bandwidth():
    # the tank bandwidth is 1/(2 pi Cp (R || Rp)), so it scales with 1/C
    narrow = notch_bandwidth(FilterParameters(fs_hz=FS, switch_ohm=6.0, path_farad=40e-12))
    wide = notch_bandwidth(FilterParameters(fs_hz=FS, switch_ohm=6.0, path_farad=20e-12))
    print(f"-3 dB bandwidth {wide / 1e6:.2f} MHz at 20 pF, {narrow / 1e6:.2f} MHz at 40 pF")
    assert wide / narrow == pytest.approx(2.0, abs=0.05)


def test_switch_resistance_sets_passband_loss():
    # two switches in series with Rs + RL: 20 log((100 + 4 Ron) / (100 + 2 Ron))
    frequencies = [FS - 60e6, FS + 60e6]
    single = loss_db(harmonic.s21(FilterParameters(fs_hz=FS, switch_ohm=6.0), frequencies))
    double = loss_db(harmonic.s21(FilterParameters(fs_hz=FS, switch_ohm=12.0), frequencies))
    expected = 20 * math.log10(124 / 112)
    print(f"loss step for 6 to 12 Ohm: {double - single} dB, derived {expected:.3f} dB")
    assert double - single == pytest.approx([expected, expected], abs=0.03)


def test_port_capacitance_lowers_depth_and_worsens_match():
    bare = notch_figures(FilterParameters(fs_hz=FS, switch_ohm=9.0))
    loaded = notch_figures(PORTS)
    print(f"depth {bare['depth_db']:.2f} -> {loaded['depth_db']:.2f} dB, s11 {bare['s11_db']:.2f} -> {loaded['s11_db']:.2f} dB")
    assert loaded["depth_db"] < bare["depth_db"] - 3.0
    assert loaded["s11_db"] > bare["s11_db"] + 3.0
    assert loaded["rlc_depth_db"] < bare["rlc_depth_db"] - 3.0


def test_window_overlap_lowers_depth():
    base = notch_figures(FilterParameters(fs_hz=FS, switch_ohm=6.0))
    windows = [(k * SLOT, (k + 1) * SLOT) for k in range(8)]
    windows[0] = (0.0, SLOT + 30e-12)
    overlapped = notch_figures(FilterParameters(fs_hz=FS, switch_ohm=6.0, windows=windows))
    print(f"depth {base['depth_db']:.2f} dB ideal, {overlapped['depth_db']:.2f} dB with 30 ps overlap")
    assert overlapped["depth_db"] < base["depth_db"] - 1.0


def test_ideal_folding_from_7fs_and_9fs():
    # window average of e^{j n ws t} is sin(pi/8)/(n pi/8), and the staircase takes the
    # fundamental back out, so 2|H| = 64 sin^2(pi/8) / (n pi^2) with n = 7 and 9
    figures = folding_figures(IDEAL)
    for order in (7, 9):
        expected = 20 * math.log10(FUNDAMENTAL / order)
        print(f"folding from {order} fs: {figures[f'fold_{order}fs_db']:.3f} dB, derived {expected:.3f} dB")
        assert figures[f"fold_{order}fs_db"] == pytest.approx(expected, abs=0.05)
    assert figures["fold_7fs_below_db"] < figures["fold_7fs_db"] - 6


def test_harmonic_notches_at_2fs_and_3fs():
    # as at fs, with the window-average gain sin(h pi/8)/(h pi/8) at h fs
    figures = harmonic_notch_figures(IDEAL)
    for order in (2, 3):
        average = math.sin(order * math.pi / 8) / (order * math.pi / 8)
        expected = -20 * math.log10(1 - average**2)
        print(f"ideal depth at {order} fs: {figures[f'depth_{order}fs_db']:.3f} dB, derived {expected:.3f} dB")
        assert figures[f"depth_{order}fs_db"] == pytest.approx(expected, abs=0.1)
    between = harmonic.s21(IDEAL, [2.5 * FS])
    assert loss_db(between)[0] < 1.0


def test_worst_side_is_picked_in_both_orders():
    # port capacitance makes fs + 60 MHz worse, plate capacitance makes fs - 60 MHz worse
    for params in (PORTS, FilterParameters(fs_hz=FS, switch_ohm=6.0, plate_farad=1e-12)):
        figures = notch_figures(params)
        s = harmonic.s_parameters(params, [FS - 60e6, FS + 60e6])
        losses = loss_db(s[:, 1, 0])
        matches = 20 * np.log10(np.abs(s[:, 0, 0]))
        assert figures["il_db"] == pytest.approx(losses.max())
        assert figures["s11_db"] == pytest.approx(matches.max())
    assert loss_db(harmonic.s21(PORTS, [FS + 60e6]))[0] > loss_db(harmonic.s21(PORTS, [FS - 60e6]))[0]
    plates = FilterParameters(fs_hz=FS, switch_ohm=6.0, plate_farad=1e-12)
    assert loss_db(harmonic.s21(plates, [FS - 60e6]))[0] > loss_db(harmonic.s21(plates, [FS + 60e6]))[0]
    assert notch_figures(PORTS)["rejection_db"] > 0


def test_reciprocal_and_symmetric():
    s = harmonic.s_parameters(PORTS, [350e6, 433e6])
    assert np.allclose(s[:, 1, 0], s[:, 0, 1], rtol=1e-9)
    assert np.allclose(s[:, 0, 0], s[:, 1, 1], rtol=1e-9)


def test_noise_estimate():
    ideal = noise_figure_estimate(IDEAL, FS - 60e6, harmonics=256)
    typical = noise_figure_estimate(FilterParameters(fs_hz=FS, switch_ohm=6.0), FS - 60e6, harmonics=256)
    print(f"NF estimate: ideal {ideal['nf_estimate_db']:.3f} dB, 6 Ohm {typical['nf_estimate_db']:.3f} dB, eq. (11) {typical['eq11_nf_estimate_db']:.3f} dB")
    assert ideal["nf_estimate_db"] < 0.1
    # two switches in series add 2 Ron / Rs in the passband
    assert typical["switch_share_estimate"] == pytest.approx(12.0 / 50.0, rel=0.05)
    assert all("estimate" in name for name in typical)
    assert set(passband_noise_estimate(FilterParameters(fs_hz=FS), harmonics=64)) == {"nf_estimate_db", "nf_estimate_below_db", "nf_estimate_above_db"}


def test_fs_ranges_to_avoid():
    models = [FilterParameters(fs_hz=fs, switch_ohm=6.0) for fs in (134.5e6, 201.75e6)]
    ranges = fs_ranges_to_avoid(models, fs_range_hz=(120e6, 220e6))
    for entry in ranges:
        print(f"avoid {entry['low_hz'] / 1e6:.1f} to {entry['high_hz'] / 1e6:.1f} MHz: {entry['reason']}")

    def covers(order, fs, kind):
        return any(entry["harmonic"] == order and kind in entry["reason"] and entry["low_hz"] <= fs <= entry["high_hz"] for entry in ranges)

    assert covers(2, 201.75e6, "costs") and covers(2, 201.75e6, "spur")
    assert covers(3, 134.5e6, "costs") and covers(3, 134.5e6, "spur")
    assert not any(entry["low_hz"] <= 170e6 <= entry["high_hz"] for entry in ranges)
    # the notch near 2 fs is wider than the spur range, which is the band over 2
    notch = [entry for entry in ranges if entry["harmonic"] == 2 and "costs" in entry["reason"]][0]
    assert notch["low_hz"] < 201e6 and notch["high_hz"] > 202.5e6
    assert fs_ranges_to_avoid(models, fs_range_hz=(250e6, 300e6)) == []


def test_fs_ranges_without_a_near_model():
    ranges = fs_ranges_to_avoid([FilterParameters(fs_hz=400e6, switch_ohm=6.0)], fs_range_hz=(120e6, 220e6))
    uncovered = [entry for entry in ranges if "not covered" in entry["reason"]]
    assert {entry["harmonic"] for entry in uncovered} == {2, 3}


def test_scaled_model_is_refused():
    built = FilterParameters(fs_hz=400e6, switch_ohm=6.0)
    scaled = built.at_fs(450e6)
    assert scaled.scaled_from_hz == 400e6 and built.scaled_from_hz is None
    # scaling back to the built fs gives the built model again
    assert scaled.at_fs(400e6).scaled_from_hz is None
    with pytest.raises(ValueError, match="scaled from block runs at 400 MHz"):
        fs_ranges_to_avoid([scaled])
    with pytest.raises(ValueError, match="scaled"):
        scaled.require_built_here("a plot")
    built.require_built_here("a plot")


def _all_on(paths=8):
    """A profile with every path on for the whole period, which makes the network time-invariant."""
    return ((0.0, 1 / 400e6, (1.0,) * paths),)


def _all_off(paths=8):
    return ((0.0, 1 / 400e6, (0.0,) * paths),)


def _ladder_s21(frequency, series_ohm, board_farad, feed_ohm):
    """2 V(load)/Vs of 50 Ohm, board capacitor, feed to ground, series impedance, feed, board capacitor, 50 Ohm."""
    omega = 2 * np.pi * frequency
    admittance = np.zeros((4, 4), dtype=complex)
    elements = [(0, None, 1 / 50), (3, None, 1 / 50), (0, 1, 1j * omega * board_farad), (2, 3, 1j * omega * board_farad),
                (1, None, 1 / feed_ohm), (2, None, 1 / feed_ohm), (1, 2, 1 / series_ohm)]
    for i, j, y in elements:
        admittance[i, i] += y
        if j is not None:
            admittance[j, j] += y
            admittance[i, j] -= y
            admittance[j, i] -= y
    volts = np.linalg.solve(admittance, np.array([1 / 50, 0, 0, 0]))
    return 2 * volts[3]


def test_board_capacitors_and_feeds():
    frequency = 30e6
    omega = 2 * np.pi * frequency
    params = FilterParameters(fs_hz=400e6, switch_ohm=6.0, path_farad=20e-12, profile=_all_on(),
                              board_farad=100e-12, feed_ohm=200.0)
    series = (2 * 6.0 + 1 / (1j * omega * 20e-12)) / 8
    expected = _ladder_s21(frequency, series, 100e-12, 200.0)
    got = s21(params, [frequency])[0]
    print(f"S21 at 30 MHz with board parts: model {abs(got):.5f}, ladder {abs(expected):.5f}")
    assert got == pytest.approx(expected, rel=1e-6)
    # without the board parts the loss is smaller, by more than a factor of 2 in power here
    plain = s21(FilterParameters(fs_hz=400e6, switch_ohm=6.0, path_farad=20e-12, profile=_all_on()), [frequency])[0]
    assert abs(plain) ** 2 > 2 * abs(got) ** 2


def test_plate_leakage_runs_from_plate_to_port():
    frequency = 30e6
    omega = 2 * np.pi * frequency
    leak = 1e-3
    params = FilterParameters(fs_hz=400e6, switch_ohm=6.0, path_farad=20e-12, profile=_all_off(),
                              plate_leak_in_siemens=leak, plate_leak_out_siemens=leak)
    # every path off: each is leak, capacitor, leak in series between the ports
    series = (2 / leak + 1 / (1j * omega * 20e-12)) / 8
    expected = _ladder_s21(frequency, series, 1.0, 1e18)
    got = s21(params, [frequency])[0]
    print(f"S21 through the idle plates' leakage: model {abs(got):.3e}, expected {abs(expected):.3e}")
    assert got == pytest.approx(expected, rel=1e-4)


def test_touchstone_round_trip(tmp_path):
    import skrf

    frequencies = np.linspace(300e6, 500e6, 21)
    written = write_touchstone(PORTS, tmp_path / "notch.s2p", frequencies)
    read = skrf.Network(str(tmp_path / "notch.s2p"))
    assert np.allclose(read.f, frequencies)
    assert np.allclose(read.s, written.s, rtol=1e-6, atol=1e-9)
    assert np.allclose(read.s[:, 1, 0], harmonic.s21(PORTS, frequencies), rtol=1e-6, atol=1e-9)
    with pytest.raises(ValueError):
        write_touchstone(PORTS, tmp_path / "notch.txt", frequencies)


GOOD = {"fs_hz": 400e6, "switch_ohm": "6.2", "path_pf": 20, "plate_pf": 0.1, "port_in_pf": 1.2, "port_out_pf": 1.1}


def test_figures_build_parameters():
    params = FilterParameters.from_figures(GOOD)
    assert params.switch_ohm == 6.2 and params.path_farad == pytest.approx(20e-12)
    assert params.port_out_farad == pytest.approx(1.1e-12) and math.isinf(params.off_ohm)
    phases = {f"phase_start_ps_{k}": 312.5 * k for k in range(8)} | {f"phase_stop_ps_{k}": 312.5 * (k + 1) + 5 for k in range(8)}
    skewed = FilterParameters.from_figures(GOOD | phases)
    assert skewed.phase_windows[7] == pytest.approx((2187.5e-12, 2505e-12))
    assert skewed.at_fs(200e6).phase_windows[7] == pytest.approx((4375e-12, 5010e-12))


@pytest.mark.parametrize(
    "change",
    [
        {"switch_ohm": None},
        {"switch_ohm": "6.2 Ohm"},
        {"switch_ohm": "nan"},
        {"switch_ohm": 0},
        {"path_pf": -20},
        {"plate_pf": "inf"},
        {"port_in_pf": None},
        {"off_ohm": 3.0},
        {"phase_start_ps_0": 0.0},
    ],
)
def test_bad_figures_raise(change):
    figures = dict(GOOD)
    for name, value in change.items():
        if value is None:
            del figures[name]
        else:
            figures[name] = value
    with pytest.raises(ValueError):
        FilterParameters.from_figures(figures)


@pytest.mark.parametrize(
    "options",
    [
        {"paths": 1},
        {"switch_ohm": -1.0},
        {"fs_hz": math.nan},
        {"windows": [(k * SLOT, (k + 1) * SLOT) for k in range(7)]},
        {"windows": [(0.0, 9 * SLOT)] + [(k * SLOT, (k + 1) * SLOT) for k in range(1, 8)]},
        {"windows": [(SLOT, SLOT)] + [(k * SLOT, (k + 1) * SLOT) for k in range(1, 8)]},
        {"windows": [(20 * SLOT, 21 * SLOT)] + [(k * SLOT, (k + 1) * SLOT) for k in range(1, 8)]},
    ],
)
def test_bad_parameters_raise(options):
    with pytest.raises(ValueError):
        FilterParameters(**options)


def test_bad_frequencies_raise():
    with pytest.raises(ValueError):
        harmonic.s21(IDEAL, [0.0])
    with pytest.raises(ValueError):
        noise_figure_estimate(IDEAL, -1.0)


def test_window_shift_leaves_s21_unchanged():
    # a common delay of every phase, wrapping the last window past the period end
    delay = 100e-12
    windows = [(k * SLOT + delay - 2 * SLOT, (k + 1) * SLOT + delay - 2 * SLOT) for k in range(8)]
    shifted = FilterParameters(fs_hz=FS, switch_ohm=6.0, port_in_farad=1e-12, windows=windows)
    plain = FilterParameters(fs_hz=FS, switch_ohm=6.0, port_in_farad=1e-12)
    frequencies = [340e6, 400e6, 433e6]
    assert np.allclose(harmonic.s21(shifted, frequencies), harmonic.s21(plain, frequencies), rtol=1e-9, atol=1e-12)


def test_plots_refuse_a_scaled_model(tmp_path, monkeypatch):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
    import plots

    scaled = FilterParameters(fs_hz=400e6, switch_ohm=6.0).at_fs(100e6)
    monkeypatch.setattr(plots.model_bench, "read_blocks", lambda folder, fs, vdd: (scaled, {}))
    monkeypatch.setattr(plots, "supply", lambda folder: 1.2)
    (tmp_path / "tt_fs_100000000.0").mkdir()
    with pytest.raises(ValueError, match="scaled from block runs"):
        plots.built_models(tmp_path)
