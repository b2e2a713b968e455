# MALVA measurement package

from .comparators import Comparator, PinSine, fit_comparator, fit_pin_sine, model_enob
from .gray import code_from_gray, gray_from_thermometer, read_gray_record
from .linearity import Linearity, extract_thresholds, linearity_report, sweep_linearity, threshold_linearity
from .sampling import eye_phase, sample_bits
from .sine import SineFit, code_error, enob, fit_sine, max_residual, sinad_db
from .wrdata import read_wrdata

__all__ = [
    "Comparator",
    "PinSine",
    "Linearity",
    "SineFit",
    "code_error",
    "code_from_gray",
    "enob",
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
    "read_wrdata",
    "sample_bits",
    "sinad_db",
    "sweep_linearity",
    "threshold_linearity",
]
