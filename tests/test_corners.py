import math

import pytest

from caebuf.corners import worst


@pytest.mark.parametrize("values, sense, expected", [
    ({"tt": 2.1, "ss_hot": 3.4}, "max", ("ss_hot", 3.4)),
    ({"ss_hot": 3.4, "tt": 2.1}, "max", ("ss_hot", 3.4)),
    ({"tt": 58.0, "ff_cold": 56.5}, "min", ("ff_cold", 56.5)),
    ({"ff_cold": 56.5, "tt": 58.0}, "min", ("ff_cold", 56.5)),
])
def test_worst(values, sense, expected):
    assert worst(values, sense) == expected


@pytest.mark.parametrize("values, sense", [
    ({}, "max"),
    ({"tt": 2.1, "ss_hot": math.nan}, "max"),
    ({"tt": math.nan, "ss_hot": 3.4}, "min"),
    ({"tt": 2.1, "ss_hot": math.inf}, "max"),
    ({"tt": 2.1}, "largest"),
])
def test_worst_fails(values, sense):
    with pytest.raises(ValueError):
        worst(values, sense)
