"""PRBS generators and the bit compare with its alignment search."""
import numpy as np


def prbs7(count, seed=0x7F):
    """Bits of x^7 + x^6 + 1, the first bit first."""
    return _lfsr(count, seed, 7, 6)


def prbs15(count, seed=0x7FFF):
    """Bits of x^15 + x^14 + 1, the first bit first."""
    return _lfsr(count, seed, 15, 14)


def _lfsr(count, seed, length, tap):
    state = seed & ((1 << length) - 1)
    if state == 0:
        raise ValueError("an all-zero seed never leaves zero")
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> (length - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | new) & ((1 << length) - 1)
        bits[index] = new
    return bits


def as_bits(values):
    """An array of 0 and 1, or ValueError for anything else."""
    bits = np.asarray(values)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("no bits to compare")
    if not np.isin(bits, (0, 1)).all():
        raise ValueError("the received stream holds values other than 0 and 1")
    return bits.astype(np.int8)


def compare(received, period_bits, least=None):
    """Errors of a received stream against a periodic pattern, at the best alignment.

    Every start within one period is tried. Returns (errors, bits, offset), where bit i of the
    stream is compared with bit (offset + i) mod period of the pattern.
    """
    received, pattern = as_bits(received), as_bits(period_bits)
    period = pattern.size
    if received.size < (least or 2 * _order(period)):
        raise ValueError(f"{received.size} bits are too few to align on a pattern of period {period}")
    tiled = np.resize(pattern, period + received.size)
    errors = [int(np.count_nonzero(tiled[offset:offset + received.size] != received)) for offset in range(period)]
    offset = int(np.argmin(errors))
    return errors[offset], int(received.size), offset


def _order(period):
    return max(1, int(period).bit_length())
