# ==========================================================================
# linearity.py: code-density DNL, INL and code comparison
# ==========================================================================

import math

from .codes import HIGHEST, LOWEST, AnalysisError, worst

MIDSCALE = 128

# Fewer hits than this per inner code leave DNL coarser than 1/4 LSB.
MIN_HITS_PER_CODE = 4

# A sine just over full scale hits the centre codes least, about 3/4 of
# the mean. Eight hits on average leave them six, so sine DNL is no finer
# than about 1/6 LSB.
MIN_SINE_HITS_PER_CODE = 8


def histogram(codes):
    """Hits per code, a list of 256 counts."""
    counts = [0] * (HIGHEST + 1)
    for index, code in enumerate(codes):
        if not (isinstance(code, int) and LOWEST <= code <= HIGHEST):
            raise AnalysisError(f"sample {index} is not a code in {LOWEST}..{HIGHEST}: {code!r}")
        counts[code] += 1
    return counts


def linearity(codes):
    """DNL and INL from the histogram of a ramp that overdrives both ends.

    Returns a dict: codes (1..254), dnl, inl (lists, LSB), dnl_lsb and
    inl_lsb (worst magnitudes), dnl_code, inl_code, missing_codes.
    """
    counts = histogram(codes)

    # Codes 0 and 255 collect the overdrive, so they are left out. Without
    # any overdrive the widths of codes 1 and 254 are cut short and wrong.
    if counts[LOWEST] == 0 or counts[HIGHEST] == 0:
        raise AnalysisError(f"ramp does not reach both codes {LOWEST} and {HIGHEST}")
    inner = counts[LOWEST + 1:HIGHEST]
    mean = sum(inner) / len(inner)
    if mean < MIN_HITS_PER_CODE:
        raise AnalysisError(f"{mean:.2f} hits per code, at least {MIN_HITS_PER_CODE} needed")

    # INL of code k is the error of its upper transition against the line
    # through the first and last transitions (end-point INL). Because 1 LSB
    # is the mean inner width, both end points are exactly zero and the
    # running sum of DNL needs no further correction.
    dnl = [hits / mean - 1 for hits in inner]
    inl, total = [], 0.0
    for step in dnl:
        total += step
        inl.append(total)

    dnl_index, dnl_worst = worst(dnl)
    inl_index, inl_worst = worst(inl)
    return {
        "codes": list(range(LOWEST + 1, HIGHEST)),
        "dnl": dnl,
        "inl": inl,
        "dnl_lsb": abs(dnl_worst),
        "dnl_code": LOWEST + 1 + dnl_index,
        "inl_lsb": abs(inl_worst),
        "inl_code": LOWEST + 1 + inl_index,
        "missing_codes": sum(1 for hits in inner if hits == 0),
    }


def sine_linearity(codes):
    """DNL and INL from the histogram of a sine that overdrives both ends.

    This is the sine-wave histogram test of IEEE Std 1241. The sine phase
    must be spread evenly over the record, so its frequency must not be a
    simple fraction of the sample rate. Returns the keys of linearity() and
    the sine's amplitude_lsb and offset_lsb, both in nominal LSB about the
    transition into code 128.
    """
    counts = histogram(codes)
    if counts[LOWEST] == 0 or counts[HIGHEST] == 0:
        raise AnalysisError(f"sine does not reach both codes {LOWEST} and {HIGHEST}")
    inner = counts[LOWEST + 1:HIGHEST]
    mean = sum(inner) / len(inner)
    if mean < MIN_SINE_HITS_PER_CODE:
        raise AnalysisError(f"{mean:.2f} hits per code, at least {MIN_SINE_HITS_PER_CODE} needed")

    # cumulative counts below each transition
    total = len(codes)
    below, running = [], 0
    for hits in counts[:HIGHEST]:
        running += hits
        below.append(running)
    cosines = [math.cos(math.pi * hits / total) for hits in below]

    # amplitude and offset from the end codes
    # The end transitions are taken at their nominal levels, 1 LSB inside
    # the ends of the range, so both figures are end-point referred. DNL
    # and INL do not depend on them.
    first, last = LOWEST + 1 - MIDSCALE, HIGHEST - MIDSCALE
    amplitude = (last - first) / (cosines[0] - cosines[-1])
    offset = first + amplitude * cosines[0]

    # transition levels T_k = C - A cos(pi H_k / N), k = 1..255
    levels = [offset - amplitude * cosine for cosine in cosines]
    width = (levels[-1] - levels[0]) / (HIGHEST - LOWEST - 1)

    # INL of code k is the error of its upper transition T_(k+1) against the
    # line through T_1 and T_255, in units of the mean inner width W, as in
    # linearity(). Both end points are zero by construction.
    dnl = [(upper - lower) / width - 1 for lower, upper in zip(levels, levels[1:])]
    inl = [(upper - levels[0]) / width - step
           for step, upper in enumerate(levels[1:], 1)]

    dnl_index, dnl_worst = worst(dnl)
    inl_index, inl_worst = worst(inl)
    return {
        "codes": list(range(LOWEST + 1, HIGHEST)),
        "dnl": dnl,
        "inl": inl,
        "dnl_lsb": abs(dnl_worst),
        "dnl_code": LOWEST + 1 + dnl_index,
        "inl_lsb": abs(inl_worst),
        "inl_code": LOWEST + 1 + inl_index,
        "missing_codes": sum(1 for hits in inner if hits == 0),
        "amplitude_lsb": amplitude,
        "offset_lsb": offset,
    }


def ramp_fit(codes, ideals):
    """Offset and gain error of a ramp, fitted over the samples that do not clip.

    code - 127.5 = (1 + gain_error) (ideal - 127.5) + offset, by least squares.
    A sample reading 0 or 255 is left out, because its error is the clip's.
    The residual is the largest |code - fit| over the samples used.
    """
    if len(codes) != len(ideals):
        raise AnalysisError(f"{len(codes)} codes for {len(ideals)} ideal values")
    pairs = [(ideal - 127.5, code - 127.5) for code, ideal in zip(codes, ideals)
             if LOWEST < code < HIGHEST]
    if len(pairs) < 3:
        raise AnalysisError(f"only {len(pairs)} unclipped samples to fit")
    count = len(pairs)
    mean_x = sum(x for x, _ in pairs) / count
    mean_y = sum(y for _, y in pairs) / count
    spread = sum((x - mean_x) ** 2 for x, _ in pairs)
    if spread == 0:
        raise AnalysisError("the unclipped samples share one ideal value")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in pairs) / spread
    offset = mean_y - slope * mean_x
    residual = max(abs(y - (offset + slope * x)) for x, y in pairs)
    return {"offset_codes": offset, "gain_error_pct": (slope - 1) * 100,
            "residual_codes": residual, "used": count}


def transition_fit(levels, codes):
    """Offset and gain error from a slow static ramp, levels in LSB.

    The transition to code n lies halfway between the last level that reads
    under n and the first that reads n or more; its ideal place is n - 128.
    A straight line through every transition found gives the offset at
    mid-scale (in codes, positive when codes read high) and the gain error.
    """
    if len(levels) != len(codes):
        raise AnalysisError(f"{len(levels)} levels for {len(codes)} codes")
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise AnalysisError("levels do not rise")
    points = []
    for code in range(LOWEST + 1, HIGHEST + 1):
        first = next((index for index, read in enumerate(codes) if read >= code), None)
        if first:
            points.append((code - MIDSCALE, (levels[first - 1] + levels[first]) / 2))
    if len(points) < 3:
        raise AnalysisError(f"only {len(points)} transitions inside the ramp")
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / \
        sum((x - mean_x) ** 2 for x, _ in points)
    return {"offset_codes": -(mean_y - slope * mean_x) / slope,
            "gain_error_pct": (1 / slope - 1) * 100, "transitions": count}


def largest_error(codes, reference):
    """Largest |code - reference| over two streams of equal length."""
    if len(codes) != len(reference):
        raise AnalysisError(f"streams of {len(codes)} and {len(reference)} samples")
    if not codes:
        raise AnalysisError("empty streams")
    return abs(worst([code - ideal for code, ideal in zip(codes, reference)])[1])
