# ======================================================================
# linearity.py  INL and DNL from a code-density ramp
# ======================================================================
"""Static linearity from the histogram of a ramp driven slightly past both ends of full scale.

    python3 -m bentar.linearity CODES_FILE

Codes 0 and 1023 hold the overdrive and are dropped. Every other code's
width is its hits over the mean of the inner codes, so the figures are
end-point figures in code widths. INL is given at the upper transition of
each code.
"""

import sys
from dataclasses import dataclass

import numpy as np

from bentar.figures import CODES, TOP_CODE, BadInput
from bentar.spectrum import read_codes

MIN_HITS = 16                            # mean hits per inner code


@dataclass(frozen=True)
class Linearity:
    dnl: np.ndarray                       # by code, NaN at 0 and 1023
    inl: np.ndarray                       # by code, NaN at 0 and 1023
    dnl_lsb: float                        # largest |DNL|, with its sign
    inl_lsb: float                        # largest |INL|, with its sign
    hits_per_code: float


def signed_worst(values):
    """The value of largest magnitude, its sign kept. The first one wins a tie."""
    return float(values[np.argmax(np.abs(values))])


def code_density(codes):
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size == 0:
        raise BadInput("the ramp holds no code")
    if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
        raise BadInput("a code is not a whole number")
    if np.any(codes < 0) or np.any(codes > TOP_CODE):
        raise BadInput(f"a code is outside 0 to {TOP_CODE}")

    hits = np.bincount(codes.astype(int), minlength=CODES)
    if hits[0] == 0 or hits[TOP_CODE] == 0:
        raise BadInput(f"the ramp does not reach both code 0 and code {TOP_CODE}, so the end widths are unknown")
    inner = hits[1:TOP_CODE].astype(float)
    mean = inner.mean()
    if mean < MIN_HITS:
        raise BadInput(f"{mean:.1f} hits per code, fewer than {MIN_HITS}")

    inner_dnl = inner / mean - 1
    inner_inl = np.cumsum(inner_dnl)
    dnl = np.full(CODES, np.nan)
    inl = np.full(CODES, np.nan)
    dnl[1:TOP_CODE] = inner_dnl
    inl[1:TOP_CODE] = inner_inl
    return Linearity(dnl=dnl, inl=inl, dnl_lsb=signed_worst(inner_dnl), inl_lsb=signed_worst(inner_inl),
                     hits_per_code=float(mean))


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m bentar.linearity CODES_FILE", file=sys.stderr)
        return 2
    try:
        result = code_density(read_codes(arguments[0], minimum=MIN_HITS * (CODES - 2)))
    except BadInput as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"dnl_lsb = {result.dnl_lsb:.4f}")
    print(f"inl_lsb = {result.inl_lsb:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
