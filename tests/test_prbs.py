"""PRBS7 generator."""

import pytest

from dasher.prbs import prbs7


def test_prbs7_period_and_balance():
    bits = prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert all(bits[k:k + 127] != bits[:127] for k in range(1, 127))


def test_prbs7_longest_runs():
    text = "".join(map(str, prbs7(127) * 2))
    assert "1" * 7 in text and "1" * 8 not in text
    assert "0" * 6 in text and "0" * 7 not in text


def test_prbs7_rejects_zero_seed():
    with pytest.raises(ValueError):
        prbs7(8, seed=0)
