# ---------------------------------------------------------------------------
# __init__.py  Labsweet measurement package
# ---------------------------------------------------------------------------

from .noise import (
    noise_factor,
    noise_factor_from_input,
    noise_factor_from_source,
    noise_figure_db,
)
from .sparams import (
    mu_factor,
    mu_min,
    s11_from_impedance,
    s11_from_voltages,
    s11_max_db,
    two_port,
    y_to_s,
    z_to_s,
)
from .twotone import (
    ToneAmplitudes,
    TonePower,
    TwoToneResult,
    analyze_two_tone,
    available_power_dbm,
    delivered_tone_power,
    tone_amplitudes,
)
from .waveform import Waveform, read_wrdata

__all__ = [
    "ToneAmplitudes",
    "TonePower",
    "TwoToneResult",
    "Waveform",
    "analyze_two_tone",
    "available_power_dbm",
    "delivered_tone_power",
    "mu_factor",
    "mu_min",
    "noise_factor",
    "noise_factor_from_input",
    "noise_factor_from_source",
    "noise_figure_db",
    "read_wrdata",
    "s11_from_impedance",
    "s11_from_voltages",
    "s11_max_db",
    "tone_amplitudes",
    "two_port",
    "y_to_s",
    "z_to_s",
]
