import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from caebuf.rawfile import RawFileError, read_raw, write_raw

CASES = Path(__file__).parent / "cases"


def run_deck(deck, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(CASES / deck, folder)
    subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, check=True, timeout=120)


@pytest.fixture(scope="module")
def ngspice_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc_step")
    run_deck("rc_step.sp", folder)
    return folder / "rc_step.raw", folder / "rc_step_ascii.raw"


def synthetic(path, ascii=False, replace=None):
    time = np.linspace(0, 1e-6, 11)
    write_raw(path, {"time": time, "v(out)": 0.9 + 0.1 * time / 1e-6}, ascii=ascii)
    content = path.read_bytes()
    for old, new in (replace or {}).items():
        content = content.replace(old.encode(), new.encode())
    path.write_bytes(content)
    return path


def test_ngspice_binary_and_ascii(ngspice_raw):
    binary, ascii = (read_raw(path) for path in ngspice_raw)
    assert binary.names == ["time", "v(out)", "v(vsrc)", "v(vref)"]
    assert binary.time[0] == 0 and binary.time[-1] == pytest.approx(15e-6)
    for name in ("out", "v(out)", "V(OUT)", "vsrc", "vref"):
        assert np.allclose(binary[name], ascii[name], rtol=1e-14, atol=0)
    assert binary["vref"] == pytest.approx(0.9)


def test_missing_vector(ngspice_raw):
    with pytest.raises(RawFileError, match="no vector"):
        read_raw(ngspice_raw[0])["v(en)"]


@pytest.mark.parametrize("which, keep", [(0, 0.5), (1, 0.5), (1, -5)])
def test_truncated_ngspice_raw(ngspice_raw, tmp_path, which, keep):
    content = ngspice_raw[which].read_bytes()
    start = content.index(b"Binary:\n" if which == 0 else b"Values:\n") + 8
    end = start + int(keep * (len(content) - start)) if keep > 0 else len(content) + keep
    cut = tmp_path / "cut.raw"
    cut.write_bytes(content[:end])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(cut)


def recount(field, change):
    pattern = re.compile(rb"^(" + field + rb": )(\d+)", re.MULTILINE)
    return lambda content: pattern.sub(lambda match: match[1] + b"%d" % (int(match[2]) + change),
                                       content, count=1)


@pytest.mark.parametrize("which, garble", [
    (0, recount(b"No. Points", 1)),
    (0, recount(b"No. Points", -1)),
    (0, recount(b"No. Variables", 1)),
    (1, lambda content: content.replace(b"\t9.000000000000000e-01\n\n 7\t",
                                        b"\t9.0000x0000000000e-01\n\n 7\t", 1)),
    (1, lambda content: content.replace(b"\n 7\t", b"\n 8\t", 1)),
])
def test_garbled_ngspice_raw(ngspice_raw, tmp_path, which, garble):
    content = ngspice_raw[which].read_bytes()
    changed = garble(content)
    assert changed != content
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(changed)
    with pytest.raises(RawFileError):
        read_raw(garbled)


@pytest.mark.parametrize("ascii", [False, True])
def test_synthetic_round_trip(tmp_path, ascii):
    raw = read_raw(synthetic(tmp_path / "good.raw", ascii=ascii))
    assert raw["out"][-1] == pytest.approx(1.0)


@pytest.mark.parametrize("ascii, replace, message", [
    (False, {"No. Points: 11\n": ""}, "no No. Points"),
    (False, {"No. Variables: 2": "No. Variables: two"}, "No. Variables"),
    (False, {"Variables:\n\t0\ttime\ttime\n\t1\tv(out)\tvoltage\n": ""}, "no Variables list"),
    (False, {"\t1\tv(out)\tvoltage": "\t1\tv(out)"}, "malformed variable line"),
    (False, {"Binary:\n": ""}, "no Binary: or Values:"),
    (False, {"Flags: real": "Flags: complex"}, "complex"),
    (False, {"\ttime\ttime": "\tfrequency\tfrequency"}, "no time vector"),
    (True, {"1.000000000000000e+00": "nan"}, "non-finite"),
    (True, {" 5\t5.000000000000000e-07": " 5\t3.000000000000000e-07"}, "not increasing"),
    (True, {"0.000000000000000e+00": "zero"}, "does not parse"),
])
def test_bad_synthetic_raw(tmp_path, ascii, replace, message):
    path = synthetic(tmp_path / "bad.raw", ascii=ascii, replace=replace)
    with pytest.raises(RawFileError, match=message):
        read_raw(path)


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="no such file"):
        read_raw(tmp_path / "absent.raw")


def test_frequency_scale(tmp_path):
    path = synthetic(tmp_path / "noise.raw", replace={"\ttime\ttime": "\tfrequency\tfrequency"})
    raw = read_raw(path, scale="frequency")
    assert raw.names == ["frequency", "v(out)"]
    assert raw["frequency"][-1] == pytest.approx(1e-6)


@pytest.mark.parametrize("replace, message", [
    ({"\ttime\ttime": "\tfrequency\tfrequency",
      " 5\t5.000000000000000e-07": " 5\t3.000000000000000e-07"}, "frequency is not increasing"),
    ({}, "first vector is time, not frequency"),
])
def test_bad_frequency_scale(tmp_path, replace, message):
    path = synthetic(tmp_path / "bad.raw", ascii=True, replace=replace)
    with pytest.raises(RawFileError, match=message):
        read_raw(path, scale="frequency")


@pytest.fixture(scope="module")
def ngspice_ac(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc_ac")
    run_deck("rc_ac.sp", folder)
    return folder / "rc_ac.raw", folder / "rc_ac_ascii.raw"


@pytest.mark.parametrize("which", [0, 1])
def test_ngspice_complex(ngspice_ac, which):
    raw = read_raw(ngspice_ac[which], scale="frequency")
    assert raw.names == ["frequency", "v(out)"]
    corner = np.argmin(np.abs(raw.frequency - 1e6))
    assert raw.frequency[corner] == pytest.approx(1e6)
    assert abs(raw["out"][corner]) == pytest.approx(2 ** -0.5, rel=1e-6)
    assert np.degrees(np.angle(raw["out"][corner])) == pytest.approx(-45, abs=1e-4)


def test_complex_needs_frequency_scale(ngspice_ac):
    with pytest.raises(RawFileError, match="frequency scale"):
        read_raw(ngspice_ac[0])


@pytest.mark.parametrize("which, keep", [(0, 0.5), (0, -8), (1, 0.5)])
def test_truncated_complex_raw(ngspice_ac, tmp_path, which, keep):
    content = ngspice_ac[which].read_bytes()
    start = content.index(b"Binary:\n" if which == 0 else b"Values:\n") + 8
    end = start + int(keep * (len(content) - start)) if keep > 0 else len(content) + keep
    cut = tmp_path / "cut.raw"
    cut.write_bytes(content[:end])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(cut, scale="frequency")


def test_complex_value_without_imaginary_part(ngspice_ac, tmp_path):
    content = ngspice_ac[1].read_bytes().replace(b",-9.999990000519228e-04", b"", 1)
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(content)
    with pytest.raises(RawFileError, match="does not parse"):
        read_raw(garbled, scale="frequency")
