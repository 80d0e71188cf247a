import dataclasses
import math

import numpy as np
import pytest

from caebuf.fit import FitError, fit_large_signal, fit_noise, fit_open_loop, segments, slew_rates
from caebuf.measure import step_figures
from caebuf.model import (Application, Buffer, Circuit, ModelError, frame_error_lsb, frame_levels,
                          output_noise_uvrms, replay, settling_error_pct, two_pole)
from caebuf.rawfile import Raw

TWO_PI = 2 * math.pi
LSB = 1 / 1024


def buffer(**changes):
    nominal = Buffer(a0=1e5, p1=TWO_PI * 20, p2=TWO_PI * 10e6, zero=-TWO_PI * 15e6, slew_rise=1.3e6,
                     slew_fall=1.4e6, offset=0.0, noise_white=50e-9, flicker_corner=150e3,
                     flicker_slope=0.86, mirror_time=25e-9)
    return dataclasses.replace(nominal, **changes)


def step_record(source_points, stop=12e-6):
    time = np.linspace(0, stop, 6001)
    source = np.interp(time, *zip(*source_points))
    vectors = {"time": time, "v(out)": np.zeros_like(time), "v(vsrc)": source,
               "v(vref)": np.full_like(time, 0.9)}
    return Raw("case", "case", "Transient Analysis", list(vectors), vectors)


STEP = step_record([(0, 0.65), (1e-6, 0.65), (1.01e-6, 1.15), (6.5e-6, 1.15), (6.51e-6, 0.65), (12e-6, 0.65)])


def settling(model):
    figures = dict(step_figures(replay(Circuit(model, Application(27)), STEP), 12e-6))
    return {"rising": figures["settle_rise_us"], "falling": figures["settle_fall_us"]}


# open-loop fit

@pytest.mark.parametrize("zero_hz", [-15e6, 25e6])
def test_two_pole_fit(zero_hz):
    frequency = np.logspace(0, 9, 181)
    known = (1.2e5, TWO_PI * 16, TWO_PI * 6e6, TWO_PI * zero_hz)
    fitted = fit_open_loop(frequency, two_pole(frequency, *known))
    for value, expected in zip((fitted.a0, fitted.p1, fitted.p2, fitted.zero), known):
        assert value == pytest.approx(expected, rel=0.02)
    assert not fitted.p2_bounded


def test_two_pole_fit_flags_a_second_pole_beyond_its_range():
    frequency = np.logspace(0, 9, 181)
    fitted = fit_open_loop(frequency, two_pole(frequency, 1.2e5, TWO_PI * 16, TWO_PI * 2e9, -TWO_PI * 12e6))
    assert fitted.p2_bounded


def test_two_pole_fit_rejects_a_response_it_cannot_follow():
    frequency = np.logspace(0, 9, 181)
    gain = two_pole(frequency, 1e5, TWO_PI * 20, TWO_PI * 5e6, math.inf)
    gain *= np.exp(-2j * math.pi * frequency * 200e-9)
    with pytest.raises(FitError, match="misfit"):
        fit_open_loop(frequency, gain)


@pytest.mark.parametrize("cut", [lambda f, g: (f[:5], g[:5]), lambda f, g: (f, g * np.nan),
                                 lambda f, g: (f[:60], g[:60])])
def test_two_pole_fit_fails_on_bad_data(cut):
    frequency = np.logspace(0, 9, 181)
    with pytest.raises(FitError):
        fit_open_loop(*cut(frequency, two_pole(frequency, 1e5, TWO_PI * 20, TWO_PI * 5e6, math.inf)))


# slew and noise

def test_slew_rates_from_a_trapezoid():
    time = np.linspace(0, 8e-6, 8001)
    # falls at 2 V/us from 1 us, rises at 1 V/us from 4 us, 1 V each way
    output = np.interp(time, [0, 1e-6, 1.5e-6, 4e-6, 5e-6, 8e-6], [1.4, 1.4, 0.4, 0.4, 1.4, 1.4])
    rise, fall = slew_rates(time, output, [(1e-6, 4e-6), (4e-6, 8e-6)])
    assert rise == pytest.approx(1e6, rel=1e-3)
    assert fall == pytest.approx(2e6, rel=1e-3)


def test_slew_rates_skip_small_steps_and_need_both_edges():
    time = np.linspace(0, 8e-6, 8001)
    with pytest.raises(FitError, match="both"):
        slew_rates(time, np.interp(time, [0, 1e-6, 1.5e-6, 8e-6], [1.4, 1.4, 0.4, 0.4]), [(1e-6, 8e-6)])


def test_noise_fit():
    frequency = np.logspace(0, 7, 71)
    density = 48e-9 * np.sqrt(1 + (190e3 / frequency) ** 0.86)
    white, corner, slope = fit_noise(frequency, density, 300e3)
    assert white == pytest.approx(48e-9, rel=0.01)
    assert corner == pytest.approx(190e3, rel=0.02)
    assert slope == pytest.approx(0.86, rel=0.01)


@pytest.mark.parametrize("spoil", [lambda d: d * np.nan, lambda d: -d, lambda d: d[:3]])
def test_noise_fit_fails_on_bad_data(spoil):
    frequency = np.logspace(0, 7, 71)
    density = spoil(48e-9 * np.sqrt(1 + 190e3 / frequency))
    with pytest.raises(FitError):
        fit_noise(frequency[:len(density)], density, 300e3)


# agreement with the transistors

def test_settling_error_is_a_magnitude_over_both_edges():
    transistor = {"rising": 1.0, "falling": 0.8}
    assert settling_error_pct({"rising": 1.0, "falling": 0.8}, transistor) == pytest.approx(0)
    assert settling_error_pct({"rising": 1.0, "falling": 0.6}, transistor) == pytest.approx(25)
    assert settling_error_pct({"rising": 1.2, "falling": 0.8}, transistor) == pytest.approx(20)
    with pytest.raises(ModelError):
        settling_error_pct({"rising": math.nan, "falling": 0.8}, transistor)


@pytest.mark.parametrize("scale", [1.5, 0.6])
def test_model_faster_or_slower_than_the_transistors_fails(scale):
    # the transistors' record is stood in for by the nominal model; a model with its
    # bandwidth and slew scaled moves the settling time well past 15% either way
    transistor = settling(buffer())
    nominal = buffer()
    changed = dataclasses.replace(nominal, p1=nominal.p1 * scale, slew_rise=nominal.slew_rise * scale,
                                  slew_fall=nominal.slew_fall * scale)
    model = settling(changed)
    faster = model["rising"] < transistor["rising"]
    assert faster == (scale > 1)
    assert settling_error_pct(model, transistor) > 15


def test_summing_mirror_speeds_the_falling_edge_most():
    # a falling slew empties the mirror, so its late return shortens that edge most
    instant = settling(buffer(mirror_time=0.0))
    lagging = settling(buffer())
    assert instant["falling"] - lagging["falling"] > 2 * (instant["rising"] - lagging["rising"]) > 0


# long records

def test_frame_record_against_a_hand_worked_case():
    # a first-order loop: tau = 1 / (beta GBW) = 1 us, no slewing, an instant mirror.
    # Over a window T after a 10 ns ramp of height h the error left is
    # h (tau / e) (exp(e / tau) - 1) exp(-T / tau); the second window's 0.1 V step
    # leaves the worst of the three
    application = Application(27)
    tau, window, edge = 1e-6, 5e-6, 10e-9
    gbw = 1 / (application.beta * tau)
    single = Buffer(a0=1e9, p1=gbw / 1e9, p2=1e10, zero=math.inf, slew_rise=1e12, slew_fall=1e12,
                    offset=0.0, noise_white=1e-9, flicker_corner=0.0)
    expected = 0.1 * (tau / edge) * math.expm1(edge / tau) * math.exp(-window / tau) / LSB
    found = frame_error_lsb(Circuit(single, application), [0.9, 1.0, 0.9], window=window, edge=edge)
    assert found == pytest.approx(expected, rel=0.01)


def test_frame_levels_are_fixed_and_span_the_range():
    levels = frame_levels()
    assert len(levels) == 1024
    assert np.array_equal(levels, frame_levels())
    assert 0.4 <= levels.min() < 0.45 and 1.35 < levels.max() <= 1.4


def test_output_noise_of_the_resistors_alone():
    # with a silent buffer, the three resistors give 4kT (R2 + R1 + Rs (R2 / (R1 + Rs))^2 + Rref / beta^2)
    # at the output, flat over the band because the loop is fast
    application = Application(27)
    silent = buffer(noise_white=1e-15, flicker_corner=0.0)
    beta = application.beta
    thermal = 4 * 1.380649e-23 * 300.15
    density = thermal * (100e3 + 101e3 * (100e3 / 101e3) ** 2 + 1e3 / beta ** 2)
    expected = 1e6 * math.sqrt(density * (100e3 - 1))
    assert output_noise_uvrms(silent, application) == pytest.approx(expected, rel=0.01)


def test_model_refuses_bad_parameters():
    with pytest.raises(ModelError):
        Circuit(buffer(p2=-1.0), Application(27))
    with pytest.raises(ModelError):
        Circuit(buffer(mirror_time=math.nan), Application(27))


# known answers of the first stage and the rest point

def test_first_stage_saturates_at_each_slew_and_keeps_its_transconductance():
    model = buffer(slew_rise=1e6, slew_fall=2e6)
    assert model.first_stage(1.0) == pytest.approx(1e6, rel=1e-5)
    assert model.first_stage(-1.0) == pytest.approx(-2e6, rel=1e-5)
    # an emptied summing mirror gives the whole falling slew
    assert model.first_stage(-1.0, mirror=0.0) == pytest.approx(-2e6, rel=1e-5)
    small = 1e-7
    slope = (model.first_stage(small) - model.first_stage(-small)) / (2 * small)
    assert slope == pytest.approx(model.gbw, rel=1e-6)


def test_rest_level_of_an_inverting_stage_with_offset():
    # with ve = OUT / A0 at rest, OUT = A0 (VREF + Vos - (1 - beta) vsrc) / (1 + A0 beta)
    application = Application(27)
    model = buffer(offset=2e-3, a0=1e4, p1=TWO_PI * 200)
    beta = application.beta
    expected = 1e4 * (0.9 + 2e-3 - (1 - beta) * 0.65) / (1 + 1e4 * beta)
    assert Circuit(model, application).settled(0.65) == pytest.approx(expected, rel=1e-7)


def test_output_noise_of_the_buffer_alone():
    # at 0 K only the buffer's white noise is left, and the noise gain is 1 / beta = 2
    application = Application(-273.15, r_source=0.0, r_reference=0.0)
    white = buffer(noise_white=50e-9, flicker_corner=0.0)
    expected = 1e6 * 50e-9 / application.beta * math.sqrt(100e3 - 1)
    assert output_noise_uvrms(white, application) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("first, second", [(1e6, 2e6), (2e6, 1e6)])
def test_slew_rates_take_the_slowest_edge_of_each_direction(first, second):
    # two rising edges of unequal slope, in both orders, and one falling edge at 3 V/us
    corners = [0, 1e-6, 1e-6 + 1 / first, 3e-6, 3e-6 + 1 / 3e6, 5e-6, 5e-6 + 1 / second, 8e-6]
    levels = [0.4, 0.4, 1.4, 1.4, 0.4, 0.4, 1.4, 1.4]
    time = np.linspace(0, 8e-6, 16001)
    rise, fall = slew_rates(time, np.interp(time, corners, levels), [(1e-6, 3e-6), (3e-6, 5e-6), (5e-6, 8e-6)])
    assert rise == pytest.approx(1e6, rel=2e-3)
    assert fall == pytest.approx(3e6, rel=2e-3)


# the large-signal fit

LARGE_STEP = step_record([(0, 0.4), (0.5e-6, 0.4), (0.51e-6, 1.4), (3e-6, 1.4), (3.01e-6, 0.4), (5.5e-6, 0.4)],
                         stop=5.5e-6)


def recorded(model, tail=0.0):
    replayed = replay(Circuit(model, Application(27)), LARGE_STEP)
    output = replayed["v(out)"].copy()
    time = replayed.time
    for start in (0.5e-6, 3e-6):
        after = time > start
        output[after] += tail * np.exp(-(time[after] - start) / 1.5e-6)
    vectors = dict(replayed.vectors, **{"v(out)": output})
    return Raw("case", "case", "Transient Analysis", list(vectors), vectors)


def test_large_signal_fit_recovers_a_known_model():
    known = buffer()
    start = dataclasses.replace(known, slew_rise=1.0, slew_fall=1.0, mirror_time=0.0)
    rise, fall, mirror = fit_large_signal(start, Application(27), recorded(known))
    assert rise == pytest.approx(known.slew_rise, rel=0.02)
    assert fall == pytest.approx(known.slew_fall, rel=0.02)
    assert mirror == pytest.approx(known.mirror_time, rel=0.05)


def test_large_signal_fit_fails_on_a_record_it_cannot_follow():
    known = buffer()
    start = dataclasses.replace(known, slew_rise=1.0, slew_fall=1.0, mirror_time=0.0)
    with pytest.raises(FitError):
        fit_large_signal(start, Application(27), recorded(known, tail=0.03))


@pytest.mark.parametrize("window", [1.25e-6, 1.5e-6, 5e-6])
def test_frame_record_takes_any_window(window):
    # 1.25 and 1.5 us once left a segment of 1e-22 s from summed chunks
    found = frame_error_lsb(Circuit(buffer(), Application(27)), [0.9, 1.2, 0.6], window=window)
    assert math.isfinite(found) and found >= 0


def test_steps_of_a_record_come_from_its_source():
    record = step_record([(0, 1.4), (1e-6, 1.4), (1.01e-6, 0.9), (4e-6, 0.9), (4.01e-6, 0.4), (7e-6, 0.4)],
                         stop=7e-6)
    # the record's samples fall 1.2 ns apart, so a step starts within one of them
    found = segments(record)
    assert len(found) == 2
    for (start, end), expected in zip(found, [(1e-6, 4e-6), (4e-6, 7e-6)]):
        assert start == pytest.approx(expected[0], abs=1.2e-9)
        assert end == pytest.approx(expected[1], abs=1.2e-9)
