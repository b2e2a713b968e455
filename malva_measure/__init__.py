# MALVA measurement package

from .comparators import Comparator, PinSine, fit_comparator, fit_pin_sine, model_enob
from .gray import code_from_gray, gray_from_thermometer, read_gray_record
from .linearity import (Linearity, Transition, extract_thresholds, linearity_report, ramp_thresholds, ramp_transition,
                        sweep_linearity, threshold_linearity)
from .sampling import eye_phase, sample_bits
from .sine import EnobSpread, SineFit, code_error, enob, enob_spread, fit_sine, max_residual, sinad_db
from .wrdata import read_wrdata

__all__ = [
    "Comparator",
    "EnobSpread",
    "PinSine",
    "Linearity",
    "SineFit",
    "Transition",
    "code_error",
    "code_from_gray",
    "enob",
    "enob_spread",
    "extract_thresholds",
    "eye_phase",
    "fit_comparator",
    "fit_pin_sine",
    "fit_sine",
    "gray_from_thermometer",
    "linearity_report",
    "max_residual",
    "model_enob",
    "read_gray_record",
    "ramp_thresholds",
    "ramp_transition",
    "read_wrdata",
    "sample_bits",
    "sinad_db",
    "sweep_linearity",
    "threshold_linearity",
]
