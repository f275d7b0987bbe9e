import math

import pytest

from dahchord.benches import delay_ends


def test_ends_range_takes_the_shorter_span_in_either_order():
    a = {"rise": [150e-12, 440e-12], "fall": [150e-12, 445e-12]}
    b = {"rise": a["fall"], "fall": a["rise"]}
    assert delay_ends.ends_range(a) == pytest.approx(290e-12)
    assert delay_ends.ends_range(b) == pytest.approx(290e-12)


def test_ends_range_fails_on_missing_or_garbled_delays():
    with pytest.raises(ValueError):
        delay_ends.ends_range({"rise": [150e-12], "fall": [150e-12, 400e-12]})
    with pytest.raises(ValueError):
        delay_ends.ends_range({"rise": [150e-12, math.nan], "fall": [150e-12, 400e-12]})
    with pytest.raises(KeyError):
        delay_ends.ends_range({"rise": [150e-12, 400e-12]})
