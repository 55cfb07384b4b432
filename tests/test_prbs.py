"""PRBS7: period, balance, the known start from the all-ones seed, and refused inputs."""

import numpy as np
import pytest

from ospod import prbs


def test_period_and_balance():
    bits = prbs.prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert bits[:127].sum() == 64            # a maximal-length sequence has 64 ones and 63 zeros
    assert not np.array_equal(bits[:127], np.roll(bits[:127], 1))


def test_known_start_and_seeds_differ():
    # From the all-ones seed the register shifts out seven ones, then the x^7 + x^6 + 1 feedback gives six zeros.
    assert list(prbs.prbs7(14, 0x7F)) == [1] * 7 + [0] * 6 + [1]
    assert not np.array_equal(prbs.prbs7(127, 0x7F), prbs.prbs7(127, 0x35))


def test_refused():
    with pytest.raises(ValueError):
        prbs.prbs7(10, 0)
    with pytest.raises(ValueError):
        prbs.nibbles([1, 0, 1])
    assert prbs.nibbles(prbs.prbs7(8)).shape == (2, 4)
