import numpy as np
import pytest

from model import extract, params, threshold

LOG = "threshold_up_mv = 80.5\nthreshold_down_mv = 78.25\nthreshold_up_half_mv = 60.5\nthreshold_down_half_mv = 59\n"


def test_thresholds_are_read_from_the_log():
    assert threshold.deck_thresholds(LOG) == (80.5, 78.25, 60.5, 59.0)


@pytest.mark.parametrize("log", [LOG.replace("threshold_down_mv = 78.25\n", ""), LOG.replace("78.25", "many"),
                                 LOG.replace("78.25", "-78.25"), LOG + "threshold_up_mv = 80.5\n", ""])
def test_a_missing_or_garbled_threshold_fails(log):
    with pytest.raises(extract.ExtractionError):
        threshold.deck_thresholds(log)


def test_model_thresholds_follow_the_trim_of_each_mode():
    values = {"dac_mv": np.linspace(0.0, 77.5, 32), "dac_mv_half": np.linspace(0.0, 62.0, 32)}
    assert threshold.model_thresholds(values) == pytest.approx((77.5, 77.5, 62.0, 62.0))
    assert params.trim_mv(values, 31, True) == pytest.approx(-77.5)
    assert params.trim_mv(values, 30, False) == pytest.approx(75.0)
    assert params.trim_mv(values, 2, True, half=True) == pytest.approx(-4.0)


@pytest.mark.parametrize("transistors", [(75.0, 80.0, 60.0, 60.0), (80.0, 75.0, 60.0, 60.0),
                                         (77.5, 77.5, 62.0, 64.0)])
def test_the_worst_threshold_counts(transistors):
    model = (77.5, 77.5, 62.0, 62.0)
    worst = max(100 * abs(a - b) / b for a, b in zip(transistors, model))
    assert threshold.difference_pct(transistors, model) == pytest.approx(worst)
    assert threshold.difference_pct(model, model) == 0.0


def test_a_model_threshold_that_is_not_positive_fails():
    with pytest.raises(extract.ExtractionError):
        threshold.difference_pct((80.0, 80.0, 60.0, 60.0), (80.0, 0.0, 60.0, 60.0))
