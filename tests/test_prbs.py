import numpy as np
import pytest

from lane import prbs


def test_prbs7_period_and_balance():
    bits = prbs.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert np.count_nonzero(bits[:127]) == 64
    # no shorter period
    assert all(not np.array_equal(bits[:127], np.roll(bits[:127], shift)) for shift in range(1, 127))


def test_prbs7_known_start():
    # x^7 + x^6 + 1 from all ones gives six zeros after the seed's ones run out
    assert prbs.prbs7(12).tolist() == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0]


def test_prbs15_period():
    bits = prbs.prbs15(2 * 32767)
    assert np.array_equal(bits[:32767], bits[32767:])


def test_compare_finds_offset_and_errors():
    pattern = prbs.prbs7(127)
    received = np.resize(np.roll(pattern, -40), 300).copy()
    received[[10, 200, 201]] ^= 1
    errors, bits, offset = prbs.compare(received, pattern)
    assert (errors, bits, offset) == (3, 300, 40)


def test_compare_inverted_stream_fails_everywhere():
    pattern = prbs.prbs7(127)
    errors, _, _ = prbs.compare(1 - np.resize(pattern, 254), pattern)
    assert errors >= 100


@pytest.mark.parametrize("received", [[], [0, 1, 2, 1] * 20, [0.5] * 50, [0, 1] * 3])
def test_compare_refuses_garbled_or_short(received):
    with pytest.raises(ValueError):
        prbs.compare(received, prbs.prbs7(127))
