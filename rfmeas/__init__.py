from rfmeas.corners import worst
from rfmeas.errors import MeasurementError
from rfmeas.rf import (
    noise_figure_db,
    notch_rejection_db,
    reflection,
    rejection_db,
    s11_db,
    value_at,
    worst_s11_db,
)
from rfmeas.stability import mu, mu_min, s_from_y, s_from_z
from rfmeas.tone import tone_amplitude, tone_phasor
from rfmeas.wrdata import Vectors, need, read_wrdata

__all__ = [
    "MeasurementError",
    "Vectors",
    "mu",
    "mu_min",
    "need",
    "noise_figure_db",
    "notch_rejection_db",
    "read_wrdata",
    "reflection",
    "rejection_db",
    "s11_db",
    "s_from_y",
    "s_from_z",
    "tone_amplitude",
    "tone_phasor",
    "value_at",
    "worst",
    "worst_s11_db",
]
