"""Switch channel capacitance and conductance profiles in the harmonic model."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest
import scipy.linalg

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import FilterParameters, notch_figures  # noqa: E402
from model import harmonic  # noqa: E402

BASE = dict(fs_hz=400e6, paths=4, switch_ohm=6.0, path_farad=20e-12, plate_farad=0.1e-12,
            port_in_farad=1.0e-12, port_out_farad=1.1e-12)


def brute_s21(params, frequency, substeps=1000):
    """S21 by stepping each interval in small expm steps, with node charge kept across edges."""
    network = harmonic.Network(params)
    size = network.size
    omega = 2 * math.pi * frequency
    drive = np.zeros(size)
    drive[harmonic.IN] = 1.0 / params.source_ohm
    maps, weights = [], []
    for _, length, on in network.intervals:
        capacitance = network.interval_capacitance(on) if network.varying else network.capacitance
        inverse = np.linalg.inv(capacitance)
        system = np.zeros((size + 1, size + 1), dtype=complex)
        system[:size, :size] = -inverse @ network.conductance(on) - 1j * omega * np.eye(size)
        system[:size, size] = inverse @ drive
        step = scipy.linalg.expm(system * length / substeps)
        maps.append((capacitance, step))
        weights.append(length / substeps)
    # periodic charge: iterate the period map to its fixed point by a linear solve
    def period(charge):
        outputs = 0
        for (capacitance, step), weight in zip(maps, weights):
            volts = np.linalg.solve(capacitance, charge)
            state = np.append(volts, 1.0)
            for _ in range(substeps):
                before = state[harmonic.OUT]
                state = step @ state
                outputs += 0.5 * (before + state[harmonic.OUT]) * weight
            charge = capacitance @ state[:size]
        return charge, outputs
    zero, _ = period(np.zeros(size, dtype=complex))
    basis = np.eye(size)
    columns = [period(basis[:, k].astype(complex))[0] - zero for k in range(size)]
    charge = np.linalg.solve(np.eye(size) - np.array(columns).T, zero)
    _, integral = period(charge)
    return 2 * integral * params.fs_hz


def test_tiny_channel_leaves_the_notch_alone():
    fixed = notch_figures(FilterParameters(**BASE))
    varying = notch_figures(FilterParameters(**BASE, channel_farad=1e-20))
    for name in ("depth_db", "rejection_db", "il_db", "s11_db"):
        assert varying[name] == pytest.approx(fixed[name], abs=1e-6), name


def test_channel_matches_stepped_reference():
    params = FilterParameters(**BASE, channel_farad=0.3e-12)
    for frequency in (400e6, 460e6):
        model = harmonic.s21(params, [frequency])[0]
        reference = brute_s21(params, frequency)
        assert abs(model - reference) < 1e-4 * abs(reference), frequency


def test_channel_needs_grounded_nodes():
    with pytest.raises(ValueError, match="channel_farad"):
        harmonic.Network(FilterParameters(**{**BASE, "plate_farad": 0.0}, channel_farad=0.1e-12))


def test_profile_of_full_shares_equals_windows():
    period = 1 / BASE["fs_hz"]
    slot = period / 4
    profile = tuple((k * slot, slot, tuple(1.0 if j == k else 0.0 for j in range(4))) for k in range(4))
    windowed = notch_figures(FilterParameters(**BASE))
    profiled = notch_figures(FilterParameters(**BASE, profile=profile))
    assert profiled["depth_db"] == pytest.approx(windowed["depth_db"], abs=1e-6)


def test_profile_must_tile_one_period():
    period = 1 / BASE["fs_hz"]
    with pytest.raises(ValueError, match="one period"):
        FilterParameters(**BASE, profile=((0.0, period / 2, (1, 0, 0, 0)),))
    with pytest.raises(ValueError, match="shares"):
        FilterParameters(**BASE, profile=((0.0, period, (1, 0, 0)),))


def test_plate_leakage_lowers_the_notch():
    eight = {**BASE, "paths": 8}
    dry = notch_figures(FilterParameters(**eight))
    leaky = notch_figures(FilterParameters(**eight, plate_leak_in_siemens=1e-4, plate_leak_out_siemens=1e-4))
    assert leaky["depth_db"] < dry["depth_db"] - 1
    assert leaky["il_db"] > dry["il_db"]
