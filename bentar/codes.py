# ======================================================================
# codes.py  Code error, offset and code shift from bench logs
# ======================================================================
"""Figures of the whole-converter benches, computed from the codes that a deck printed.

Run as a bench's post: ``python3 -m bentar.codes FIGURE`` reads ``$SIGNOFF_DIR/run.log``.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from bentar.figures import BITS, LSB_V, TOP_CODE, BadInput, last_values

MIDSCALE = 2 ** (BITS - 1) - 0.5


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def read_figures(text):
    """{name: value} of the 'name = number' lines of a log. A name printed twice keeps its last value.

    A garbled code, input, quiet or ripple figure fails, other names are skipped."""
    return last_values(text, strict=r"(code|input|quiet|ripple)\w*")


def series(figures, prefix, count):
    """prefix1 .. prefixN, each of which must be present."""
    missing = [f"{prefix}{index}" for index in range(1, count + 1) if f"{prefix}{index}" not in figures]
    if missing:
        raise BadInput(f"missing from the log: {', '.join(missing)}")
    return np.array([figures[f"{prefix}{index}"] for index in range(1, count + 1)])


def checked_codes(codes):
    codes = np.asarray(codes, dtype=float)
    if not np.all(np.isfinite(codes)):
        raise BadInput("a code is not a number")
    if np.any(np.abs(codes - np.round(codes)) > 0.01):
        raise BadInput(f"a code is not a whole number: {codes}")
    if np.any(codes < 0) or np.any(codes > TOP_CODE):
        raise BadInput(f"a code is outside 0 to {TOP_CODE}: {codes}")
    return np.round(codes)


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def line_fit(inputs, codes):
    """Least-squares code = intercept + slope * input, with input in volts."""
    inputs = np.asarray(inputs, dtype=float)
    if len(inputs) != len(codes) or len(inputs) < 3 or np.ptp(inputs) == 0:
        raise BadInput("a line needs three or more distinct inputs, one code each")
    slope, intercept = np.polyfit(inputs, codes, 1)
    return intercept, slope


def code_error(inputs, codes):
    """Largest residue of the codes from their least-squares line, in LSB. A saturated code fails."""
    codes = checked_codes(codes)
    if np.any(codes == 0) or np.any(codes == TOP_CODE):
        raise BadInput(f"a code is saturated, so offset and gain cannot be removed: {codes.astype(int)}")
    intercept, slope = line_fit(inputs, codes)
    residue = codes - (intercept + slope * np.asarray(inputs))
    return float(np.max(np.abs(residue)))


def offset(inputs, codes):
    """Input-referred offset in LSB: the fitted line's code at 0 V, less mid-scale, over its gain.

    Codes must rise strictly with the input, since a missing step at mid-scale
    would hide an offset that differs between decisions."""
    codes = checked_codes(codes)
    order = np.argsort(inputs)
    if np.any(np.diff(codes[order]) <= 0):
        raise BadInput(f"codes are not monotonic in the input: {codes.astype(int)} at {np.asarray(inputs)}")
    intercept, slope = line_fit(inputs, codes)
    gain = slope * LSB_V
    if gain <= 0:
        raise BadInput("the fitted gain is not positive")
    return float((intercept - MIDSCALE) / gain)


def code_shift(quiet_codes, disturbed_codes):
    """Largest distance of each disturbed code from its undisturbed code, in LSB."""
    quiet_codes = checked_codes(quiet_codes)
    disturbed_codes = checked_codes(disturbed_codes)
    if quiet_codes.shape != disturbed_codes.shape or quiet_codes.ndim != 1 or disturbed_codes.size == 0:
        raise BadInput("each disturbed code needs its undisturbed code")
    return float(np.max(np.abs(disturbed_codes - quiet_codes)))


# ----------------------------------------------------------------------
# Bench posts
# ----------------------------------------------------------------------

def post(figure, text):
    figures = read_figures(text)
    if figure == "code_error":
        count = int(figures.get("inputs", 0)) or 8
        inputs, codes = series(figures, "input", count), series(figures, "code", count)
        return {"code_error_lsb": code_error(inputs, codes)}
    if figure == "offset":
        count = int(figures.get("inputs", 0)) or 3
        inputs, codes = series(figures, "input", count), series(figures, "code", count)
        return {"offset_lsb": offset(inputs, codes)}
    if figure == "code_shift":
        count = int(figures.get("inputs", 0))
        if count < 1:
            raise BadInput("the log gives no count of ripple cases (inputs = N)")
        return {"code_shift_lsb": code_shift(series(figures, "quiet", count), series(figures, "ripple", count))}
    raise BadInput(f"no figure {figure!r}; choose code_error, offset or code_shift")


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m bentar.codes code_error|offset|code_shift", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    log = Path(folder, "run.log")
    try:
        results = post(arguments[0], log.read_text(errors="replace"))
    except (OSError, BadInput) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        if not math.isfinite(value):
            print(f"error: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
