"""Seed statistics tests."""

import math

import pytest

from gulrx_measure import seed_statistics

# Mean 5, sample sigma sqrt(32 / 7), population sigma 2
KNOWN = [2.0, 4.0, 4.0, 4.0, 5.0, 5.0, 7.0, 9.0]


def test_known_mean_and_sample_sigma():
    result = seed_statistics(dict(enumerate(KNOWN, 1)), minimum=0.0, maximum=10.0)
    sigma = math.sqrt(32 / 7)
    assert result.count == 8
    assert result.mean == pytest.approx(5.0)
    assert result.sigma == pytest.approx(sigma)
    assert result.low == pytest.approx(5.0 - 3 * sigma)
    assert result.high == pytest.approx(5.0 + 3 * sigma)
    assert result.off_target == ()
    assert not result.met


def test_one_ended_targets_give_one_end():
    low = seed_statistics(dict(enumerate(KNOWN, 1)), minimum=-2.0)
    high = seed_statistics(dict(enumerate(KNOWN, 1)), maximum=12.0)
    assert low.high is None and low.low == pytest.approx(5.0 - 3 * math.sqrt(32 / 7))
    assert high.low is None and high.high == pytest.approx(5.0 + 3 * math.sqrt(32 / 7))
    assert low.met and high.met


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_seed_in_either_order(reverse):
    def ordered(pairs):
        return list(reversed(pairs)) if reverse else pairs

    eyes = ordered([(1, 72.0), (2, 48.5), (3, 80.1), (4, 61.0)])
    spans = ordered([(1, 1.2), (2, 0.4), (3, 3.4), (4, 2.9)])
    result = seed_statistics(eyes, minimum=50.0)
    assert (result.worst_seed, result.worst_value) == (2, 48.5)
    assert result.off_target == (2,)
    result = seed_statistics(spans, maximum=3.0)
    assert (result.worst_seed, result.worst_value) == (3, 3.4)
    assert result.off_target == (3,)

    # Pick the nearer edge of a band, and the lower seed on a tie
    drops = ordered([(5, 29.0), (6, 32.5), (7, 27.8), (8, 30.0)])
    assert seed_statistics(drops, minimum=27.0, maximum=33.0).worst_seed == 6
    ties = ordered([(9, 1.0), (3, 4.0), (12, 1.0)])
    assert seed_statistics(ties, minimum=0.0).worst_seed == 9


def test_missing_or_garbled_input_fails():
    with pytest.raises(ValueError, match="at least two"):
        seed_statistics([], minimum=50.0)
    with pytest.raises(ValueError, match="at least two"):
        seed_statistics({1: 60.0}, minimum=50.0)
    with pytest.raises(ValueError, match="nan"):
        seed_statistics({1: 60.0, 2: math.nan}, minimum=50.0)
    with pytest.raises(ValueError, match="inf"):
        seed_statistics({1: 60.0, 2: math.inf}, maximum=3.0)
    with pytest.raises(ValueError, match="not a number"):
        seed_statistics({1: 60.0, 2: "61.0"}, minimum=50.0)
    with pytest.raises(ValueError, match="not a number"):
        seed_statistics({1: 60.0, 2: None}, minimum=50.0)
    with pytest.raises(ValueError, match="not a number"):
        seed_statistics({1: 60.0, 2: True}, minimum=50.0)
    with pytest.raises(ValueError, match="pair"):
        seed_statistics([60.0, 61.0], minimum=50.0)
    with pytest.raises(ValueError, match="twice"):
        seed_statistics([(1, 60.0), (1, 61.0)], minimum=50.0)
    with pytest.raises(ValueError, match="target"):
        seed_statistics({1: 60.0, 2: 61.0})
    with pytest.raises(ValueError, match="above"):
        seed_statistics({1: 60.0, 2: 61.0}, minimum=8.0, maximum=-8.0)
