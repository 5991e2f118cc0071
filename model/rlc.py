# RLC equivalent of the notch

import math

import numpy as np

# Single-ended topology. Averaging each capacitor's charge over one period (the
# capacitors hold their voltage across a window) gives a baseband time constant of
# N (Rs + RL + 2 Ron) C, and matching the tank's bandwidth to it gives m = 2 below.
# The tests check the result against the harmonic model.
SINGLE_ENDED_M = 2


def tank_ratio(paths):
    """Rp / (Rs + RL) of the ideal tank, after "High-Linearity Bottom-Plate Mixing
    Technique With Switch Sharing for N-path Filters/Mixers", Section IV-A, eq. (3).

    For N = 8 this is 18.86, the Rp ~ 19 (Rs + RL) and 26 dB at fs of "8-Path Tunable RF
    Notch Filters for Blocker Suppression" (text to Figure 4.2.1).
    """
    folded = paths**2 * math.sin(math.pi / paths) ** 2
    return folded / (math.pi**2 - folded)


def tank_capacitance(params, m=SINGLE_ENDED_M):
    """Cp, Section IV-A, eq. (4): pi^2 C / (m N sin^2(pi/N))."""
    paths = params.paths
    return math.pi**2 * params.path_farad / (m * paths * math.sin(math.pi / paths) ** 2)


def tank_inductance(params, m=SINGLE_ENDED_M):
    """Lp, Section IV-A, eq. (5): resonance with Cp at fs."""
    return 1.0 / ((2 * math.pi * params.fs_hz) ** 2 * tank_capacitance(params, m))


def port_farad(params):
    """Capacitance to ground at each port.

    Plate capacitance is left out. A plate returns to its port one period later at
    nearly the voltage it left with, so near fs it draws little current, and the
    harmonic model shows it deepening the notch while adding passband loss, which a
    shunt capacitor cannot represent. Use the harmonic model where plates matter.
    """
    return params.port_in_farad, params.port_out_farad


def tank_resistance(params):
    """Rp with switch resistance and port capacitance.

    Section IV-D, eq. (9) gives Rp(w_LO) ~ 4.3 (Rsw + 1/(4 w_LO Cs + 1/Rs)) for four
    paths, where 4.3 is the eq. (3) ratio at N = 4 and the folded currents near the
    harmonics (N -/+ 1) fs see Cs at about N w_LO. Written for N paths and two ports
    (each with its own termination and capacitance, both switches in the loop):

        Rp = k_N (2 Ron + 1/(1/Rs + N ws Cin) + 1/(1/RL + N ws Cout))

    With no port capacitance this is k_N (Rs + RL + 2 Ron), eq. (3) with the switches
    in the loop.
    """
    omega_s = 2 * math.pi * params.fs_hz
    farad_in, farad_out = port_farad(params)
    loop = (
        2 * params.switch_ohm
        + 1.0 / (1.0 / params.source_ohm + params.paths * omega_s * farad_in)
        + 1.0 / (1.0 / params.load_ohm + params.paths * omega_s * farad_out)
    )
    return tank_ratio(params.paths) * loop


def tank_impedance(params, frequencies):
    """Parallel Rp, Lp, Cp, with the leakage of the off paths across it."""
    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
    admittance = (
        1.0 / tank_resistance(params)
        + 1j * omega * tank_capacitance(params)
        + 1.0 / (1j * omega * tank_inductance(params))
    )
    # the N - 1 off paths, two off switches each, bypass the tank
    if not math.isinf(params.off_ohm):
        admittance = admittance + (params.paths - 1) / (2 * params.off_ohm)
    return 1.0 / admittance


def s_parameters(params, frequencies):
    """S (F, 2, 2) of shunt Cin, series 2 Ron plus tank, shunt Cout, referred to Rs and RL.

    The tank carries fs alone, so the model holds near fs and ignores window skew.
    """
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    omega = 2 * np.pi * frequencies
    farad_in, farad_out = port_farad(params)
    series = 2 * params.switch_ohm + tank_impedance(params, frequencies)
    shunt_in = 1j * omega * farad_in
    shunt_out = 1j * omega * farad_out

    # cascade: shunt, series, shunt
    a = 1 + series * shunt_out
    b = series
    c = shunt_in + shunt_out + shunt_in * series * shunt_out
    d = 1 + series * shunt_in

    # ABCD to S with real references
    z1, z2 = params.source_ohm, params.load_ohm
    denominator = a * z2 + b + c * z1 * z2 + d * z1
    s = np.empty((frequencies.size, 2, 2), dtype=complex)
    s[:, 0, 0] = (a * z2 + b - c * z1 * z2 - d * z1) / denominator
    s[:, 0, 1] = 2 * (a * d - b * c) * math.sqrt(z1 * z2) / denominator
    s[:, 1, 0] = 2 * math.sqrt(z1 * z2) / denominator
    s[:, 1, 1] = (-a * z2 + b - c * z1 * z2 + d * z1) / denominator
    return s


def s21(params, frequencies):
    return s_parameters(params, frequencies)[:, 1, 0]


def s11(params, frequencies):
    return s_parameters(params, frequencies)[:, 0, 0]
