"""The estimate study's statistic of the 40-sample settle bench"""

import numpy as np
import pytest

import settling_estimate as se
from sweep_sizer import study


def test_mean_plus_three_sigma_against_a_hand_calculation():
    print("four samples' slowest settling, 900 to 960 ns", flush=True)
    values = [900.0, 920.0, 940.0, 960.0]
    # Mean 930, sample sigma sqrt((900 + 100 + 100 + 900) / 3) = 25.820 ns
    statistic, mean, sigma = se.slowest_statistic(values, 4)
    assert mean == pytest.approx(930.0)
    assert sigma == pytest.approx(np.sqrt(2000.0 / 3))
    assert statistic == pytest.approx(930.0 + 3 * np.sqrt(2000.0 / 3))
    assert se.slowest_statistic(list(reversed(values)), 4) == pytest.approx((statistic, mean, sigma))


@pytest.mark.parametrize("values", [[900.0, 920.0, 940.0], [900.0, 920.0, None, 960.0],
                                    [900.0, 920.0, float("nan"), 960.0]])
def test_a_missing_or_garbled_sample_fails(values):
    print(f"samples {values}", flush=True)
    with pytest.raises(study.StudyError):
        se.slowest_statistic(values, 4)
