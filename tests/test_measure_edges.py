import numpy as np
import pytest

from measure import MeasureError, crossings, first_crossing, mean_value, transition_time


def test_crossings_by_direction():
    time = np.arange(11.0)
    signal = np.array([0, 0, 1, 2, 3, 2, 1, 0, 0, 1, 1.0])
    assert list(crossings(time, signal, 1.5)) == [2.5, 5.5]
    assert list(crossings(time, signal, 1.5, rising=True)) == [2.5]
    assert list(crossings(time, signal, 1.5, rising=False)) == [5.5]


def test_first_crossing_in_window():
    time = np.linspace(0, 4, 401)
    signal = np.sin(np.pi * time)
    assert first_crossing(time, signal, 0.5, 1.0, rising=False) == pytest.approx(2 + 5 / 6, abs=1e-3)
    assert first_crossing(time, signal, 0.5, 1.0, rising=True) == pytest.approx(2 + 1 / 6, abs=1e-3)
    assert first_crossing(time, signal, 0.5, 0.0, rising=False) == pytest.approx(5 / 6, abs=1e-3)
    with pytest.raises(MeasureError):
        first_crossing(time, signal, 0.5, 2.2, 2.7, rising=True)


def test_transition_time_of_both_edges():
    time = np.linspace(0, 20, 20001)
    # 0 to 1 in 2 s from t=5 and back in 4 s from t=12
    signal = np.interp(time, [0, 5, 7, 12, 16, 20], [0, 0, 1, 1, 0, 0])
    assert transition_time(time, signal, 0.1, 0.9, 6.0, 3.0) == pytest.approx(1.6, abs=1e-3)
    assert transition_time(time, signal, 0.1, 0.9, 14.0, 3.0) == pytest.approx(3.2, abs=1e-3)


def test_mean_value_interpolates_the_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 2.0, 2.0, 0.0])
    assert mean_value(time, signal, 0.5, 2.5) == pytest.approx(1.75)
    with pytest.raises(MeasureError):
        mean_value(time, signal, -1.0, 2.0)
