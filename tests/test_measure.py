import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from caebuf.rawfile import write_raw

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
RC_SETTLE_US = 0.4 * math.log(1000)


def run_deck(deck, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(CASES / deck, folder)
    subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, check=True, timeout=120)


def measure(*arguments):
    result = subprocess.run([sys.executable, "-m", "caebuf.measure", *map(str, arguments)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"stray output line {line!r}"
        figures[name] = float(value)
    return result, figures


def failed(result, figures):
    return result.returncode != 0 and not figures and len(result.stderr.strip().splitlines()) == 1


@pytest.fixture(scope="module")
def ngspice_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    run_deck("rc_step.sp", folder)
    run_deck("rc_wake.sp", folder)
    return folder


@pytest.mark.parametrize("name", ["rc_step.raw", "rc_step_ascii.raw"])
def test_step_on_ngspice_raw(ngspice_runs, name):
    result, figures = measure("step", ngspice_runs / name, "--tstop", 15e-6)
    assert result.returncode == 0, result.stderr
    assert list(figures) == ["settle_rise_us", "settle_fall_us", "settle_us"]
    for value in figures.values():
        assert value == pytest.approx(RC_SETTLE_US, rel=0.01)


def test_wake_on_ngspice_raw(ngspice_runs):
    result, figures = measure("wake", ngspice_runs / "rc_wake.raw", "--tstop", 8e-6)
    assert result.returncode == 0, result.stderr
    assert list(figures) == ["wake_us", "wrong_way_mv", "overshoot_mv"]
    assert figures["wake_us"] == pytest.approx(RC_SETTLE_US, rel=0.01)
    assert figures["wrong_way_mv"] == pytest.approx(0, abs=0.01)
    assert figures["overshoot_mv"] == pytest.approx(0, abs=0.01)


def test_truncated_ngspice_raw_fails(ngspice_runs, tmp_path):
    content = (ngspice_runs / "rc_step.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(content[:len(content) - 1000])
    assert failed(*measure("step", cut, "--tstop", 15e-6))


def test_missing_raw_fails(tmp_path):
    assert failed(*measure("step", tmp_path / "absent.raw", "--tstop", 15e-6))


def step_record(path, edges, t_stop=15e-6):
    time = np.linspace(0, t_stop, 15001)
    source = np.full_like(time, 0.65)
    out = np.full_like(time, 1.15)
    for t_start, tau in edges:
        level = source[-1]
        source = np.where(time <= t_start, source,
                          np.interp(time, [t_start, t_start + 10e-9], [level, 1.8 - level]))
        after = time >= t_start + 5e-9
        out[after] = level + (out[after][0] - level) * np.exp(-(time[after] - t_start - 5e-9) / tau)
    write_raw(path, {"time": time, "v(out)": out, "v(vsrc)": source,
                     "v(vref)": np.full_like(time, 0.9)})
    return path


def test_step_directions(tmp_path):
    path = step_record(tmp_path / "step.raw", [(1e-6, 0.5e-6), (8e-6, 0.25e-6)])
    result, figures = measure("step", path, "--tstop", 15e-6)
    assert result.returncode == 0, result.stderr
    assert figures["settle_rise_us"] == pytest.approx(0.25 * math.log(1000), rel=0.01)
    assert figures["settle_fall_us"] == pytest.approx(0.5 * math.log(1000), rel=0.01)
    assert figures["settle_us"] == figures["settle_fall_us"]


@pytest.mark.parametrize("edges", [[(1e-6, 0.5e-6)], [(1e-6, 0.5e-6), (5e-6, 0.25e-6), (10e-6, 0.5e-6)]],
                         ids=["single edge", "segment too short"])
def test_step_fails(tmp_path, edges):
    path = step_record(tmp_path / "step.raw", edges)
    assert failed(*measure("step", path, "--tstop", 15e-6))


def wake_record(path, enable_high, out_moves):
    time = np.linspace(0, 8e-6, 8001)
    enable = np.interp(time, [0, 2e-6, 2.01e-6, 8e-6], [0, 0, enable_high, enable_high])
    out = np.full_like(time, 0.65)
    if out_moves:
        after = time >= 2.005e-6
        out[after] = 1.15 - 0.5 * np.exp(-(time[after] - 2.005e-6) / 0.4e-6)
    write_raw(path, {"time": time, "v(out)": out, "v(en)": enable,
                     "v(vsrc)": np.full_like(time, 0.65), "v(vref)": np.full_like(time, 0.9)})
    return path


def test_wake_synthetic(tmp_path):
    result, figures = measure("wake", wake_record(tmp_path / "wake.raw", 1.8, True), "--tstop", 8e-6)
    assert result.returncode == 0, result.stderr
    assert figures["wake_us"] == pytest.approx(RC_SETTLE_US, rel=0.01)


# a 30 mV dip before the rise and a 20 mV bump over the final level, rising or mirrored
# about the reference so that the output falls; both directions must give the same figures
@pytest.mark.parametrize("falling", [False, True], ids=["rising", "falling"])
def test_wake_excursions(tmp_path, falling):
    time = np.linspace(0, 8e-6, 16001)
    enable = np.interp(time, [0, 2e-6, 2.01e-6, 8e-6], [0, 0, 1.8, 1.8])
    out = np.full_like(time, 0.65)
    after = time >= 2.2e-6
    out[after] = 1.15 - 0.5 * np.exp(-(time[after] - 2.2e-6) / 0.4e-6)
    out -= 0.03 * np.exp(-((time - 2.1e-6) / 20e-9) ** 2)
    out += 0.02 * np.exp(-((time - 5e-6) / 0.1e-6) ** 2)
    expected_overshoot = 1e3 * (out - out[-1]).max()
    source = np.full_like(time, 0.65)
    if falling:
        out, source = 1.8 - out, 1.8 - source
    path = tmp_path / "wake.raw"
    write_raw(path, {"time": time, "v(out)": out, "v(en)": enable,
                     "v(vsrc)": source, "v(vref)": np.full_like(time, 0.9)})
    result, figures = measure("wake", path, "--tstop", 8e-6)
    assert result.returncode == 0, result.stderr
    assert figures["wrong_way_mv"] == pytest.approx(30, rel=0.01)
    assert figures["overshoot_mv"] == pytest.approx(expected_overshoot, rel=0.01)
    assert 19 < expected_overshoot < 20


@pytest.mark.parametrize("enable_high, out_moves", [(0.0, True), (1.8, False)])
def test_wake_fails(tmp_path, enable_high, out_moves):
    path = wake_record(tmp_path / "wake.raw", enable_high, out_moves)
    assert failed(*measure("wake", path, "--tstop", 8e-6))


def test_early_end_fails(ngspice_runs):
    assert failed(*measure("wake", ngspice_runs / "rc_wake.raw", "--tstop", 9e-6))


# OUT holds 1.15 V, steps 3 mV up in the fast mode, and decays from a 20 mV bump after FAST
# rises and a 10 mV dip after it falls, each with a 0.2 us time constant
def mode_record(path, edges=((5e-6, 1.8), (15e-6, 0.0)), shift=3e-3, t_stop=25e-6, tau=0.2e-6):
    time = np.linspace(0, t_stop, 25001)
    fast = np.zeros_like(time)
    out = np.full_like(time, 1.15)
    for (t_edge, level), bump in zip(edges, (0.02, -0.01, 0.02)):
        fast = np.where(time < t_edge, fast, np.interp(time, [t_edge, t_edge + 10e-9], [1.8 - level, level]))
        after = time >= t_edge
        held = 1.15 + (shift if level > 0 else 0.0)
        out[after] = held + bump * np.exp(-(time[after] - t_edge) / tau)
    write_raw(path, {"time": time, "v(out)": out, "v(fast)": fast})
    return path


def test_mode_synthetic(tmp_path):
    result, figures = measure("mode", mode_record(tmp_path / "mode.raw"), "--tstop", 25e-6)
    assert result.returncode == 0, result.stderr
    assert list(figures) == ["mode_rise_settle_us", "mode_fall_settle_us", "mode_settle_us",
                             "excursion_mv", "shift_mv"]
    assert figures["mode_rise_settle_us"] == pytest.approx(0.2 * math.log(20 / 0.5), rel=0.01)
    assert figures["mode_fall_settle_us"] == pytest.approx(0.2 * math.log(10 / 0.5), rel=0.01)
    assert figures["mode_settle_us"] == figures["mode_rise_settle_us"]
    assert figures["excursion_mv"] == pytest.approx(23, rel=0.01)
    assert figures["shift_mv"] == pytest.approx(3, rel=0.01)


def test_mode_shift_sign(tmp_path):
    result, figures = measure("mode", mode_record(tmp_path / "mode.raw", shift=-3e-3), "--tstop", 25e-6)
    assert result.returncode == 0, result.stderr
    assert figures["shift_mv"] == pytest.approx(-3, rel=0.01)


@pytest.mark.parametrize("edges, tau", [
    (((5e-6, 1.8),), 0.2e-6),
    (((5e-6, 0.0), (15e-6, 1.8)), 0.2e-6),
    (((5e-6, 1.8), (15e-6, 0.0), (20e-6, 1.8)), 0.2e-6),
    (((5e-6, 1.8), (15e-6, 0.0)), 4e-6),
], ids=["one_edge", "falls_first", "three_edges", "still_moving"])
def test_mode_fails(tmp_path, edges, tau):
    path = mode_record(tmp_path / "mode.raw", edges=edges, tau=tau)
    assert failed(*measure("mode", path, "--tstop", 25e-6))


# FAST ramps over 4 us, and OUT answers when the ramp is 70% through, after its middle; the
# levels before each edge must be taken before the ramp starts
def test_mode_slow_edges(tmp_path):
    ramp, tau, t_stop = 4e-6, 0.2e-6, 40e-6
    time = np.linspace(0, t_stop, 40001)
    fast = np.interp(time, [0, 5e-6, 5e-6 + ramp, 20e-6, 20e-6 + ramp], [0, 0, 1.8, 1.8, 0])
    out = np.full_like(time, 1.15)
    for t_start, held, bump in ((5e-6, 1.153, 0.02), (20e-6, 1.15, -0.01)):
        answer = t_start + 0.7 * ramp
        after = time >= answer
        out[time >= t_start] = 1.153 if held == 1.15 else 1.15
        out[after] = held + bump * np.exp(-(time[after] - answer) / tau)
    path = tmp_path / "mode.raw"
    write_raw(path, {"time": time, "v(out)": out, "v(fast)": fast})
    result, figures = measure("mode", path, "--tstop", t_stop)
    assert result.returncode == 0, result.stderr
    assert figures["mode_rise_settle_us"] == pytest.approx(0.2 * 4 + 0.2 * math.log(20 / 0.5), rel=0.01)
    assert figures["mode_fall_settle_us"] == pytest.approx(0.2 * 4 + 0.2 * math.log(10 / 0.5), rel=0.01)
    assert figures["excursion_mv"] == pytest.approx(23, rel=0.01)
    assert figures["shift_mv"] == pytest.approx(3, rel=0.01)
