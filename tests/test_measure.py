import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from wursa import rawfile, spectrum, transitions

CASES = Path(__file__).parent / "cases"


# SNDR AND SFDR

def test_sndr_of_sine_with_known_noise():
    count, rate = 16384, 5.12e6
    index = np.arange(count)
    rng = np.random.default_rng(7)
    noise_rms = 1e-4
    record = 0.5 * np.sin(2 * np.pi * 37 * index / count) + rng.normal(0, noise_rms, count)
    band = rate / 2 / 16
    expected = 10 * np.log10(0.125 / (noise_rms**2 / 16))
    assert spectrum.sndr_db(record, rate, band) == pytest.approx(expected, abs=0.5)


def test_sndr_sees_twice_the_noise():
    count, rate = 8192, 5.12e6
    index = np.arange(count)
    tone = 0.5 * np.sin(2 * np.pi * 21 * index / count)
    rng = np.random.default_rng(3)
    noise = rng.normal(0, 1e-4, count)
    quiet = spectrum.sndr_db(tone + noise, rate, rate / 2)
    loud = spectrum.sndr_db(tone + 2 * noise, rate, rate / 2)
    assert quiet - loud == pytest.approx(6.02, abs=0.3)


def test_sfdr_of_tone_with_third_harmonic():
    index = np.arange(128)
    record = np.sin(2 * np.pi * 13 * index / 128) + 1e-4 * np.sin(2 * np.pi * 39 * index / 128)
    assert spectrum.sfdr_db(record) == pytest.approx(80.0, abs=0.01)


def test_spectrum_refuses_garbage():
    with pytest.raises(ValueError):
        spectrum.sfdr_db([1.0, float("nan")] * 8)
    with pytest.raises(ValueError):
        spectrum.sndr_db(np.ones(4), 1.0, 0.5)


# TRANSITIONS

IDEAL = {j: (j - 4) * 0.2286 for j in range(1, 8)}


def comparators(inputs, shifts=None):
    shifts = shifts or {}
    return np.array([[int(value > IDEAL[j] + shifts.get(j, 0.0)) for j in IDEAL] for value in inputs])


def test_rising_and_falling_ramps_find_all_seven():
    ramp = np.linspace(-0.9, 0.9, 101)
    for inputs in (ramp, ramp[::-1]):
        found = transitions.find(inputs, comparators(inputs))
        worst, count = transitions.errors_lsb(found, IDEAL, 0.2286)
        assert count == 7
        assert worst < 0.05


def test_offset_threshold_is_the_worst_in_both_orders():
    ramp = np.linspace(-0.9, 0.9, 181)
    for shifts in ({2: 0.06, 6: -0.03}, {2: -0.03, 6: 0.06}):
        for inputs in (ramp, ramp[::-1]):
            found = transitions.find(inputs, comparators(inputs, shifts))
            worst, count = transitions.errors_lsb(found, IDEAL, 0.2286)
            assert count == 7
            assert worst == pytest.approx(0.06 / 0.2286, abs=0.03)


def test_missing_threshold_makes_the_error_infinite():
    ramp = np.linspace(-0.9, 0.9, 101)
    outputs = comparators(ramp)
    outputs[:, 6] = 0
    found = transitions.find(ramp, outputs)
    worst, count = transitions.errors_lsb(found, IDEAL, 0.2286)
    assert count == 6
    assert worst == float("inf")


def test_swapped_edge_is_not_counted():
    ramp = np.linspace(-0.9, 0.9, 101)
    outputs = comparators(ramp)
    outputs[:, 2] = 1 - outputs[:, 2]
    found = transitions.find(ramp, outputs)
    assert 3 not in found and len(found) == 6


def test_comparators_out_of_order_are_not_counted():
    ramp = np.linspace(-0.9, 0.9, 101)
    found = transitions.find(ramp, comparators(ramp, {4: -0.3}))
    assert 4 not in found and len(found) == 6


def test_second_crossing_is_not_counted():
    inputs = np.linspace(0, 1, 6)
    outputs = np.array([[0, 0], [1, 0], [0, 0], [1, 0], [1, 1], [1, 1]])
    assert transitions.find(inputs, outputs) == {2: pytest.approx(0.7)}


def test_transition_finder_refuses_bad_records():
    with pytest.raises(ValueError):
        transitions.find([0.0, 1.0, 0.5], [[0], [1], [1]])
    with pytest.raises(ValueError):
        transitions.find([0.0, 1.0], [[0], [2]])
    with pytest.raises(ValueError):
        transitions.find([0.0, 1.0], [[0]])


# RAW FILES

@pytest.fixture(scope="module")
def raw_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    shutil.copy(CASES / "rc.sp", folder)
    done = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


@pytest.mark.parametrize("name", ["rc_binary.raw", "rc_ascii.raw"])
def test_raw_transient_reads_the_rc_step(raw_folder, name):
    plot = rawfile.read(raw_folder / name)[0]
    time, out = plot["time"], plot["v(out)"]
    settled = out[np.searchsorted(time, 10.9e-9)]
    assert settled == pytest.approx(1 - np.exp(-9), abs=0.01)
    assert out[0] == pytest.approx(0, abs=1e-9)


def test_raw_ac_is_complex_with_the_pole_at_160_mhz(raw_folder):
    plot = rawfile.read(raw_folder / "rc_ac.raw")[0]
    frequency = plot["frequency"].real
    gain = np.abs(plot["v(out)"])
    assert np.interp(1 / (2 * np.pi * 1e-9), frequency, gain) == pytest.approx(2**-0.5, abs=0.03)


def test_truncated_raw_file_fails(raw_folder, tmp_path):
    for name in ("rc_binary.raw", "rc_ascii.raw"):
        data = (raw_folder / name).read_bytes()
        cut = tmp_path / name
        cut.write_bytes(data[: len(data) - 100])
        with pytest.raises(rawfile.RawFileError, match="truncated"):
            rawfile.read(cut)


def test_missing_and_garbled_raw_files_fail(tmp_path):
    with pytest.raises(rawfile.RawFileError, match="no such"):
        rawfile.read(tmp_path / "absent.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: x\nthis is no header\n")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(garbled)
