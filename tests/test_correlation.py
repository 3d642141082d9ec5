import numpy as np
import pytest

from ricbo import correlation


def test_exact_line():
    x = np.array([1.0, 2.0, 3.0, 4.0])
    fit = correlation.fit(x, 2 * x + 1)
    assert fit.r == pytest.approx(1.0, abs=1e-12)
    assert fit.slope == pytest.approx(2.0, abs=1e-12)
    assert fit.intercept == pytest.approx(1.0, abs=1e-12)


def test_falling_line():
    x = np.array([0.0, 1.0, 2.0])
    fit = correlation.fit(x, 5 - 0.5 * x)
    assert fit.r == pytest.approx(-1.0, abs=1e-12)
    assert fit.slope == pytest.approx(-0.5, abs=1e-12)
    assert fit.intercept == pytest.approx(5.0, abs=1e-12)


def test_known_r():
    # deviations (-2, -1, 0, 1, 2) and (-1, -2, 1, 0, 2): sum of products 8 over 10 and 10
    fit = correlation.fit([1, 2, 3, 4, 5], [2, 1, 4, 3, 5])
    assert fit.r == pytest.approx(0.8, abs=1e-12)
    assert fit.slope == pytest.approx(0.8, abs=1e-12)
    assert fit.intercept == pytest.approx(0.6, abs=1e-12)


def test_slope_is_y_on_x():
    # sums of squares 5 in x and 1 in y, sum of products 2
    x = [0.0, 1.0, 2.0, 3.0]
    y = [0.0, 0.0, 1.0, 1.0]
    forward = correlation.fit(x, y)
    backward = correlation.fit(y, x)
    assert forward.r == pytest.approx(2 / np.sqrt(5), abs=1e-12)
    assert backward.r == pytest.approx(forward.r, abs=1e-12)
    assert forward.slope == pytest.approx(0.4, abs=1e-12)
    assert backward.slope == pytest.approx(2.0, abs=1e-12)
    assert forward.intercept == pytest.approx(-0.1, abs=1e-12)


@pytest.mark.parametrize("x, y", [
    ([], []),
    ([1.0], [2.0]),
    ([1.0, 2.0, 3.0], [1.0, 2.0]),
    ([1.0, np.nan, 3.0], [1.0, 2.0, 3.0]),
    ([1.0, 2.0, 3.0], [1.0, np.inf, 3.0]),
    ([2.0, 2.0, 2.0], [1.0, 2.0, 3.0]),
    ([1.0, 2.0, 3.0], [4.0, 4.0, 4.0]),
    ([[1.0, 2.0], [3.0, 4.0]], [[1.0, 2.0], [3.0, 5.0]]),
])
def test_bad_input_raises(x, y):
    with pytest.raises(ValueError):
        correlation.fit(x, y)
