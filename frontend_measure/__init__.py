from .errors import MeasurementError
from .noise import device_noise, dsb_noise_factor, noise_factor, noise_figure_db, selected_noise
from .tone import Tone, conversion_gain_db, fit_tone, quadrature_deg, quadrature_ok, wrap_deg
from .twoport import remove_shunt, rollett, s11_db, s_from_z, z_from_injection
from .worst import k_min, lower_gain_db, s11_max_db
from .wrdata import read_wrdata

__all__ = [
    "MeasurementError",
    "Tone",
    "conversion_gain_db",
    "device_noise",
    "dsb_noise_factor",
    "fit_tone",
    "k_min",
    "lower_gain_db",
    "noise_factor",
    "noise_figure_db",
    "quadrature_deg",
    "quadrature_ok",
    "read_wrdata",
    "remove_shunt",
    "rollett",
    "s11_db",
    "s11_max_db",
    "s_from_z",
    "selected_noise",
    "wrap_deg",
    "z_from_injection",
]
