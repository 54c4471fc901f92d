# ==========================================================================
# __init__.py: measurement of converter code streams
# ==========================================================================

from .codes import AnalysisError, read_codes, worst
from .linearity import histogram, largest_error, linearity, ramp_fit, sine_linearity, transition_fit
from .spectrum import fft, spectrum

__all__ = [
    "AnalysisError", "read_codes", "worst",
    "histogram", "largest_error", "linearity", "ramp_fit", "sine_linearity", "transition_fit",
    "fft", "spectrum",
]
