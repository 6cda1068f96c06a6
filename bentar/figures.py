# ======================================================================
# figures.py  Converter constants and the figure reader
# ======================================================================
"""Converter constants, checked numbers and the reader of ``name = number`` lines."""

import math
import re
from collections import defaultdict

# ----------------------------------------------------------------------
# Converter
# ----------------------------------------------------------------------

BITS         = 10
CODES        = 2 ** BITS
TOP_CODE     = CODES - 1
FULL_SCALE_V = 2.4                       # differential, peak to peak
LSB_V        = FULL_SCALE_V / CODES

# ----------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------

NUMBER      = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(.*)$")


class BadInput(ValueError):
    pass


def number(name, value):
    if value is None:
        raise BadInput(f"{name} is missing")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise BadInput(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise BadInput(f"{name} is not finite: {value}")
    return value


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def every_value(text):
    """Every word printed as 'name = word' alone on its line, in order, by lower-case name.

    Words are kept as printed and checked only by number() where a caller
    needs one. Lines with more after the word (ngspice's measure lines with
    their targ= and trig=) are left out.
    """
    values = defaultdict(list)
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and not match[3].strip():
            values[match[1].lower()].append(match[2])
    return values


def last_values(text, strict=None):
    """{name: value} of the 'name = number' lines of a log, the last value of a name counting.

    The first word after '=' is read, whatever follows it. A word that is no
    number is skipped, unless its name fully matches the pattern strict, in
    which case BadInput is raised.
    """
    values = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, word = match[1].lower(), match[2]
        if not re.fullmatch(NUMBER, word):
            if strict and re.fullmatch(strict, name):
                raise BadInput(f"{name} reads {word!r}, not a number")
            continue
        values[name] = float(word)
    return values
