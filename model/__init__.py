# Notch filter model

"""Model of the stopnotch eight-path notch: an RLC equivalent near fs, the exact harmonic
transfer of the switched network, and a noise-figure estimate.

Example::

    from model import FilterParameters, notch_figures
    params = FilterParameters.from_figures({"fs_hz": 400e6, "switch_ohm": 6.2, "path_pf": 20,
                                            "plate_pf": 0.1, "port_in_pf": 1.2, "port_out_pf": 1.2})
    notch_figures(params)["depth_db"]
"""

from .figures import (
    fs_ranges_to_avoid,
    folding_figures,
    folding_gain,
    harmonic_notch_figures,
    notch_figures,
    write_touchstone,
)
from .harmonic import Network, conversion, s_parameters
from .noise import eq11_noise_factor, noise_figure_estimate, passband_noise_estimate
from .parameters import FilterParameters

__all__ = [
    "FilterParameters",
    "Network",
    "conversion",
    "eq11_noise_factor",
    "folding_figures",
    "folding_gain",
    "fs_ranges_to_avoid",
    "harmonic_notch_figures",
    "noise_figure_estimate",
    "notch_figures",
    "passband_noise_estimate",
    "s_parameters",
    "write_touchstone",
]
