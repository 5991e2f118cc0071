# Noise-figure estimate

import math

import numpy as np

from . import rlc
from .harmonic import Network

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0


def noise_figure_estimate(params, band_hz, harmonics=1024, switch_kelvin=REFERENCE_KELVIN, network=None):
    """Noise-figure estimate at one output frequency, from the harmonic model.

    The sources are the thermal noise of the source resistance and of every switch,
    taken from its resistance in each interval (switch_ohm on, off_ohm off). They are
    not taken from ngspice .noise runs, and flicker noise, clock noise and the noise of
    the driver are not in it. Each source's white density is converted to the output
    at band_hz from every input frequency band_hz - m fs, |m| <= harmonics, and the
    power gains are summed. F is the whole output density over the part that the
    source gives at band_hz itself. The load's own noise is not counted.

    Plate capacitance samples the switch noise (kT/C) with a bandwidth near
    1/(2 pi Ron C_plate), so the sum converges slowly once plates carry capacitance. With
    9 Ohm and 0.1 pF plates at fs = 400 MHz the estimate still rose by 0.02 dB from 1024
    to 2048 harmonics, so the default of 1024 reads slightly low there.

    Returns a dict; every figure in it is an estimate and is named so.
    """
    if not band_hz > 0 or not math.isfinite(band_hz):
        raise ValueError(f"band_hz: {band_hz!r} is not a positive frequency")
    if isinstance(harmonics, bool) or not isinstance(harmonics, int) or harmonics < 1:
        raise ValueError(f"harmonics: {harmonics!r} is not a positive integer")
    network = network or Network(params)

    # input frequencies that land on band_hz
    order = np.arange(-harmonics, harmonics + 1)
    inputs = band_hz - order * params.fs_hz
    keep = np.abs(inputs) > 1e-9 * params.fs_hz
    order, inputs = order[keep], inputs[keep]
    flip = inputs < 0
    rows = np.where(flip, -order, order)[:, None]
    gains = network.response(np.abs(inputs), rows, network.noise_drive(), nodes=(network.load_node,))[:, 0, 0, :]
    power = np.abs(gains) ** 2

    # densities, 4kT per column
    source_density = 4 * BOLTZMANN * REFERENCE_KELVIN * power[:, 0]
    switch_density = 4 * BOLTZMANN * switch_kelvin * power[:, 1:]
    direct = float(source_density[order == 0][0])
    folded = float(source_density.sum() - direct)
    switches = float(switch_density.sum())
    factor = (direct + folded + switches) / direct
    return {
        "nf_estimate_db": 10 * math.log10(factor),
        "noise_factor_estimate": factor,
        "source_folded_share_estimate": folded / direct,
        "switch_share_estimate": switches / direct,
        "eq11_nf_estimate_db": 10 * math.log10(eq11_noise_factor(params, band_hz)),
    }


def eq11_noise_factor(params, band_hz):
    """Noise factor after "High-Linearity Bottom-Plate Mixing Technique With Switch Sharing
    for N-path Filters/Mixers", Section IV-D, eq. (11), an estimate for comparison.

    F ~ 1 + (R_VI + Rsw)/Re(Zs) + Re(R_VI + Zs + Rsw)^2 / (Re(Zs) Rp(w_LO)), taken here
    with R_VI = 0 (no V-I resistor in the notch), Rsw = 2 Ron (two switches in series),
    Zs = Rs || 1/(j w Cin) at band_hz and Rp from the eight-path form of eq. (9).
    """
    omega = 2 * math.pi * band_hz
    source = 1.0 / (1.0 / params.source_ohm + 1j * omega * params.port_in_farad)
    series = 2 * params.switch_ohm
    real_source = source.real
    return 1 + series / real_source + (series + real_source) ** 2 / (real_source * rlc.tank_resistance(params))


def passband_noise_estimate(params, offset_hz=60e6, **options):
    """Worse of the noise-figure estimates at fs - offset and fs + offset."""
    network = Network(params)
    below = noise_figure_estimate(params, params.fs_hz - offset_hz, network=network, **options)
    above = noise_figure_estimate(params, params.fs_hz + offset_hz, network=network, **options)
    return {
        "nf_estimate_db": max(below["nf_estimate_db"], above["nf_estimate_db"]),
        "nf_estimate_below_db": below["nf_estimate_db"],
        "nf_estimate_above_db": above["nf_estimate_db"],
    }
