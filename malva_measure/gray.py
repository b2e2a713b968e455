# Gray code decoding

from pathlib import Path

import numpy as np

GRAY_BITS = 4
COMPARATORS = 15


def _bits(value, name):
    bits = np.asarray(value)
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"{name} holds a value other than 0 or 1")
    return bits.astype(int)


def code_from_gray(g3, g2, g1, g0):
    """Binary code 0..15 from the Gray bits (scalars or equal-length arrays)."""
    b3 = _bits(g3, "g3")
    b2 = b3 ^ _bits(g2, "g2")
    b1 = b2 ^ _bits(g1, "g1")
    b0 = b1 ^ _bits(g0, "g0")
    return 8 * b3 + 4 * b2 + 2 * b1 + b0


def gray_from_thermometer(thermometer):
    """Gray bits (g3, g2, g1, g0) from t1..t15 along the last axis.

    The tree's XOR equations are applied as they stand, so a bubble in the
    thermometer code decodes to what the hardware puts out.
    """
    t = _bits(thermometer, "thermometer code")
    if t.shape[-1] != COMPARATORS:
        raise ValueError(f"thermometer code has {t.shape[-1]} bits, expected {COMPARATORS}")

    def bit(k):
        return t[..., k - 1]

    g3 = bit(8)
    g2 = bit(4) ^ bit(12)
    g1 = (bit(2) ^ bit(6)) ^ (bit(10) ^ bit(14))
    g0 = ((bit(1) ^ bit(3)) ^ (bit(5) ^ bit(7))) ^ ((bit(9) ^ bit(11)) ^ (bit(13) ^ bit(15)))
    return g3, g2, g1, g0


def read_gray_record(path, count=128):
    """Codes from a record of Gray words, one 'g3 g2 g1 g0' line each.

    Blank lines and lines starting with '#' are skipped. The record must hold
    exactly count words.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read Gray record {path}: {error.strerror}") from error

    # Parse words
    words = []
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens or tokens[0].startswith("#"):
            continue
        if len(tokens) != GRAY_BITS:
            raise ValueError(
                f"{path.name} line {number}: {len(tokens)} bits, expected {GRAY_BITS} (g3 g2 g1 g0)"
            )
        if any(token not in ("0", "1") for token in tokens):
            raise ValueError(f"{path.name} line {number}: '{line.strip()}' is not a Gray word")
        words.append([int(token) for token in tokens])

    # Check length
    if len(words) != count:
        raise ValueError(f"{path.name} holds {len(words)} Gray words, expected {count}")

    bits = np.array(words)
    return code_from_gray(bits[:, 0], bits[:, 1], bits[:, 2], bits[:, 3])
