# ======================================================================
# spectrum.py  SNDR, SFDR and ENOB of a coherent record
# ======================================================================
"""Dynamic figures of a coherently sampled sine, from the converter's codes.

    python3 -m bentar.spectrum CODES_FILE

No window is applied, so the record must hold a whole number of periods
with the sine in one bin. Noise and distortion are every bin but DC and
the signal's own. A transistor record comes in shards, one run log each.
"""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bentar import codes as bench_codes
from bentar.figures import CODES, TOP_CODE, BadInput

MIN_CODES   = 64
SHARD_CODES = 16
FULL_SCALE  = (CODES / 2) ** 2 / 2       # power of a full-scale sine, codes^2


@dataclass(frozen=True)
class Spectrum:
    sndr_db: float
    sfdr_db: float
    enob: float
    signal_bin: int
    power_dbfs: np.ndarray                # one-sided, bins 0 .. N/2


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def read_codes(path, count=None, minimum=MIN_CODES):
    """Integer codes, one a line. Blank lines are skipped.

    With count given the record must hold exactly that many codes."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BadInput(f"cannot read {path}: {error}") from None

    codes = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        word = line.strip()
        if not word:
            continue
        if not re.fullmatch(r"[-+]?\d+", word):
            raise BadInput(f"{path}, line {line_number}: {word!r} is not a code")
        code = int(word)
        if not 0 <= code <= TOP_CODE:
            raise BadInput(f"{path}, line {line_number}: code {code} is outside 0 to {TOP_CODE}")
        codes.append(code)

    if count is not None and len(codes) != count:
        raise BadInput(f"{path} holds {len(codes)} codes, not {count}")
    if len(codes) < minimum:
        raise BadInput(f"{path} holds {len(codes)} codes, fewer than {minimum}")
    return np.array(codes, dtype=float)


def shard_codes(log, shard, count=SHARD_CODES):
    """Codes code1 .. codeN of one shard's run log, which must name the shard as shard_index."""
    values = bench_codes.read_figures(log)
    if values.get("shard_index") != shard:
        raise BadInput(f"the log of shard {shard} names shard {values.get('shard_index', 'none')}")
    return bench_codes.checked_codes(bench_codes.series(values, "code", count))


def record_from_shards(logs, count=SHARD_CODES):
    """The record of every shard's codes, shard 0 first, from their run logs in that order."""
    if not logs:
        raise BadInput("a record needs at least one shard")
    return np.concatenate([shard_codes(log, shard, count) for shard, log in enumerate(logs)])


# ----------------------------------------------------------------------
# Analysis
# ----------------------------------------------------------------------

def one_sided_power(codes):
    """Power of each bin from DC to N/2, in codes^2, adding up to the record's mean square."""
    count = len(codes)
    power = np.abs(np.fft.rfft(codes)) ** 2 / count ** 2
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2
    return power


def analyse(codes):
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < MIN_CODES:
        raise BadInput(f"a spectrum needs a record of at least {MIN_CODES} codes")
    if not np.all(np.isfinite(codes)):
        raise BadInput("a code is not finite")

    power = one_sided_power(codes)
    signal_bin = int(np.argmax(power[1:])) + 1
    signal = power[signal_bin]
    rest = np.delete(power, [0, signal_bin])
    if signal <= 0 or len(rest) == 0:
        raise BadInput("the record holds no signal")

    noise_and_distortion = rest.sum()
    spur = rest.max()
    if noise_and_distortion <= 0 or spur <= 0:
        raise BadInput("the record holds no noise, so it cannot be a converter's")

    sndr = 10 * math.log10(signal / noise_and_distortion)
    with np.errstate(divide="ignore"):
        dbfs = 10 * np.log10(power / FULL_SCALE)
    return Spectrum(sndr_db=sndr,
                    sfdr_db=10 * math.log10(signal / spur),
                    enob=(sndr - 1.76) / 6.02,
                    signal_bin=signal_bin,
                    power_dbfs=dbfs)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m bentar.spectrum CODES_FILE", file=sys.stderr)
        return 2
    try:
        result = analyse(read_codes(arguments[0]))
    except BadInput as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {result.sndr_db:.4f}")
    print(f"sfdr_db = {result.sfdr_db:.4f}")
    print(f"enob = {result.enob:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
