# ==========================================================================
# __init__.py: measurement of converter code streams
# ==========================================================================

from .codes import AnalysisError, read_codes, worst
from .linearity import histogram, largest_error, linearity, sine_linearity
from .spectrum import fft, spectrum

__all__ = [
    "AnalysisError", "read_codes", "worst",
    "histogram", "largest_error", "linearity", "sine_linearity",
    "fft", "spectrum",
]
