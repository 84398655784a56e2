import numpy as np
import pytest

from model import coarse, extract, params

LOG = "coarse_up_mv = 80.5\ncoarse_down_mv = 78.25\n"


def test_thresholds_are_read_from_the_log():
    assert coarse.deck_thresholds(LOG) == (80.5, 78.25)


@pytest.mark.parametrize("log", ["coarse_up_mv = 80.5\n", "coarse_up_mv = 80.5\ncoarse_down_mv = many\n",
                                 "coarse_up_mv = 80.5\ncoarse_down_mv = -78.25\n", ""])
def test_a_missing_or_garbled_threshold_fails(log):
    with pytest.raises(extract.ExtractionError):
        coarse.deck_thresholds(log)


def test_model_thresholds_follow_the_coarse_trim():
    values = {"dac_mv": np.linspace(0.0, 77.5, 32)}
    assert coarse.model_thresholds(values) == pytest.approx((310.0, 310.0))
    assert params.trim_mv(values, 31, True) == pytest.approx(-77.5)
    assert params.trim_mv(values, 31, False, coarse=True) == pytest.approx(310.0)


@pytest.mark.parametrize("transistors", [(300.0, 320.0), (320.0, 300.0)])
def test_the_worse_sign_counts(transistors):
    model = (310.0, 320.0) if transistors[1] == 320.0 else (320.0, 310.0)
    assert coarse.difference_pct(transistors, model) == pytest.approx(100 * 10 / 310)


def test_a_model_threshold_that_is_not_positive_fails():
    with pytest.raises(extract.ExtractionError):
        coarse.difference_pct((80.0, 80.0), (80.0, 0.0))
