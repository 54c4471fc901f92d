# ==========================================================================
# codes.py: code stream reading and worst-value pick
# ==========================================================================

import math
import re

LOWEST, HIGHEST = 0, 255

_INTEGER = re.compile(r"-?[0-9]+")


class AnalysisError(ValueError):
    """Bad input: no figure may be derived from it."""


def read_codes(path):
    """Codes of a text file, one integer per line, '#' lines skipped."""
    try:
        with open(path, encoding="ascii") as stream:
            lines = stream.read().splitlines()
    except FileNotFoundError:
        raise AnalysisError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise AnalysisError(f"{path}: cannot be read ({error})") from None

    codes = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if text.startswith("#"):
            continue
        # A blank line is taken as a lost sample rather than skipped.
        if not _INTEGER.fullmatch(text):
            raise AnalysisError(f"{path}:{number}: not an integer code: {text!r}")
        code = int(text)
        if not LOWEST <= code <= HIGHEST:
            raise AnalysisError(f"{path}:{number}: code {code} outside {LOWEST}..{HIGHEST}")
        codes.append(code)

    if not codes:
        raise AnalysisError(f"{path}: no codes")
    return codes


def worst(values):
    """(index, value) of the value largest in magnitude; ties keep the first."""
    index, chosen = None, None
    for position, value in enumerate(values):
        if not math.isfinite(value):
            raise AnalysisError(f"value {position} is not finite ({value})")
        if index is None or abs(value) > abs(chosen):
            index, chosen = position, value
    if index is None:
        raise AnalysisError("no values to pick the worst from")
    return index, chosen
