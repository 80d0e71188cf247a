import math

import numpy as np
import pytest

from caebuf.settling import SettlingError, settling_time

TAU = 1e-6
T_EDGE = 2e-6
T_STOP = 14e-6
EXPECTED = TAU * math.log(1000)


def first_order(y_start, y_ideal, t_stop=T_STOP, tau=TAU):
    time = np.linspace(0, t_stop, int(round(t_stop / 1e-9)) + 1)
    y = np.where(time < T_EDGE, y_start,
                 y_ideal + (y_start - y_ideal) * np.exp(-(time - T_EDGE) / tau))
    return time, y


@pytest.mark.parametrize("y_start, y_ideal", [(0.65, 1.15), (1.15, 0.65)])
def test_first_order_step(y_start, y_ideal):
    time, y = first_order(y_start, y_ideal)
    result = settling_time(time, y, T_EDGE, y_start, y_ideal, T_STOP)
    assert result == pytest.approx(EXPECTED, rel=0.01)


def test_late_edge_fails():
    time, y = first_order(0.65, 1.15)
    with pytest.raises(SettlingError, match="past the middle"):
        settling_time(time, y, T_EDGE + TAU, 0.65, 1.15, T_STOP, t_before=T_EDGE / 2)


def test_early_edge_differs():
    time, y = first_order(0.65, 1.15)
    result = settling_time(time, y, T_EDGE - 2 * TAU, 0.65, 1.15, T_STOP)
    assert abs(result - EXPECTED) > 0.2 * EXPECTED


def test_swapped_levels_fail():
    time, y = first_order(0.65, 1.15)
    with pytest.raises(SettlingError):
        settling_time(time, y, T_EDGE, 1.15, 0.65, T_STOP)


def test_flat_record_fails():
    time = np.linspace(0, T_STOP, 1401)
    y = np.full_like(time, 0.65)
    with pytest.raises(SettlingError, match="ideal step"):
        settling_time(time, y, T_EDGE, 0.65, 1.15, T_STOP)


def test_half_size_step_fails():
    time, y = first_order(0.65, 0.9)
    with pytest.raises(SettlingError):
        settling_time(time, y, T_EDGE, 0.65, 1.15, T_STOP)


@pytest.mark.parametrize("y_start, y_ideal", [(0.65, 1.15), (1.15, 0.65)])
def test_offset_output_settles(y_start, y_ideal):
    offset = 0.03
    time, y = first_order(y_start + offset, y_ideal + offset)
    result = settling_time(time, y, T_EDGE, y_start, y_ideal, T_STOP, t_before=T_EDGE / 2)
    assert result == pytest.approx(EXPECTED, rel=0.01)


def test_half_size_step_with_offset_fails():
    time, y = first_order(0.66, 0.91)
    with pytest.raises(SettlingError, match="ideal step"):
        settling_time(time, y, T_EDGE, 0.65, 1.15, T_STOP, t_before=T_EDGE / 2)


def test_level_before_after_edge_fails():
    time, y = first_order(0.65, 1.15)
    with pytest.raises(SettlingError, match="level before the edge"):
        settling_time(time, y, T_EDGE, 0.65, 1.15, T_STOP, t_before=T_EDGE + TAU)


def test_short_final_value_fails():
    time, y = first_order(0.65, 1.10)
    with pytest.raises(SettlingError, match="final value"):
        settling_time(time, y, T_EDGE, 0.65, 1.15, T_STOP)


def test_early_end_fails():
    time, y = first_order(0.65, 1.15, t_stop=10e-6)
    with pytest.raises(SettlingError, match="record ends"):
        settling_time(time, y, T_EDGE, 0.65, 1.15, T_STOP)


def test_still_moving_fails():
    t_stop = T_EDGE + EXPECTED + 0.3e-6
    time, y = first_order(0.65, 1.15, t_stop=t_stop)
    with pytest.raises(SettlingError, match="still moving"):
        settling_time(time, y, T_EDGE, 0.65, 1.15, t_stop)


@pytest.mark.parametrize("time, y", [
    ([], []),
    ([0.0, 1e-5], [0.65]),
    ([0.0, 5e-6, 1.4e-5], [0.65, math.nan, 1.15]),
])
def test_bad_record_fails(time, y):
    with pytest.raises(SettlingError):
        settling_time(time, y, T_EDGE, 0.65, 1.15, T_STOP)
