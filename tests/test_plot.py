# ---------------------------------------------------------------------------
# test_plot.py: the mismatch reader behind the threshold plot
# ---------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parents[1] / "benches"))
import plot  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def test_falling_threshold_is_rise_less_hysteresis():
    points = plot.read_mismatch(CASES / "mismatch_values.csv")
    assert sorted(points) == ["0", "70"]
    cold = sorted(points["0"])
    assert cold[0] == pytest.approx((0.980, 0.850))
    assert cold[1] == pytest.approx((1.020, 0.920))
    assert points["70"] == [pytest.approx((0.960, 0.840))]


def test_corner_row_is_not_a_seed():
    points = plot.read_mismatch(CASES / "mismatch_values.csv")
    assert sum(len(seeds) for seeds in points.values()) == 3


def test_seed_without_hysteresis_fails():
    with pytest.raises(SystemExit, match="lacks matching"):
        plot.read_mismatch(CASES / "mismatch_unpaired.csv")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plot.read_mismatch(tmp_path / "values.csv")
