import numpy as np
import pytest

from model.prbs import prbs


def longest_run(bits, value):
    best = current = 0
    for bit in np.concatenate([bits, bits]):
        current = current + 1 if bit == value else 0
        best = max(best, current)
    return min(best, len(bits))


def test_prbs7_period_and_balance():
    bits = prbs(7, 254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64


def test_prbs7_recurrence():
    bits = prbs(7, 300).astype(int)
    assert all(bits[n] == bits[n - 7] ^ bits[n - 6] for n in range(7, 300))


def test_prbs7_runs():
    # a correct PRBS7 holds one run of seven ones and no run of seven zeros
    period = prbs(7, 127)
    assert longest_run(period, 1) == 7
    assert longest_run(period, 0) == 6


def test_prbs9_period():
    bits = prbs(9, 1022)
    assert np.array_equal(bits[:511], bits[511:])
    assert bits[:511].sum() == 256


def test_bad_arguments():
    with pytest.raises(ValueError):
        prbs(8, 10)
    with pytest.raises(ValueError):
        prbs(7, 10, seed=0)
