import numpy as np
import pytest

from wursa import records


def test_codes_from_bits_most_significant_first():
    bits = np.array([[1.2, 0.0, 1.2], [0.0, 0.0, 1.2], [1.2, 1.2, 0.0]])
    assert list(records.codes(bits, 1.2)) == [5, 1, 6]


def test_code_bit_between_levels_fails():
    with pytest.raises(ValueError, match="between"):
        records.codes(np.array([[0.6], [0.0], [0.0]]), 1.2)


def test_mean_output_of_the_ideal_plus_0p3_pattern():
    # +0.3 V on a 0.8 V full scale is 0.375: codes 5 and 4 in the ratio 13 : 3 give exactly that.
    pattern = [5] * 13 + [4] * 3
    assert records.mean_output(pattern * 25) == pytest.approx(0.375, abs=1e-12)
    assert records.mean_output([7] * 10) == 1.0
    assert records.mean_output([0] * 10) == -1.0
    assert records.mean_output([4, 3]) == pytest.approx(0.0)


def test_settled_after_in_both_orders():
    assert records.settled_after([0.5, 0.1, 0.01, 0.0], 0.02) == 2
    assert records.settled_after([0.0, 0.01, 0.1, 0.5], 0.02) == 4
    assert records.settled_after([0.0, 0.0], 0.02) == 0


def test_wrdata_round_trip_and_sampling(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    table = np.column_stack([time, 2 * time, time, -time])
    path = tmp_path / "run.txt"
    np.savetxt(path, table)
    run = records.read_wrdata(path, ["a", "b"])
    assert records.sample(run["a"], [0.55e-6])[0] == pytest.approx(1.1e-6)
    assert records.sample(run["b"], [0.25e-6])[0] == pytest.approx(-0.25e-6)
    with pytest.raises(ValueError, match="outside"):
        records.sample(run["a"], [2e-6])


def test_wrdata_missing_or_garbled_fails(tmp_path):
    with pytest.raises(ValueError, match="no such"):
        records.read_wrdata(tmp_path / "absent.txt", ["a"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 2\n3 x 5\n")
    with pytest.raises(ValueError):
        records.read_wrdata(garbled, ["a"])
    short = tmp_path / "short.txt"
    short.write_text("0 1 2 3\n1 2 3 4\n")
    with pytest.raises(ValueError, match="columns"):
        records.read_wrdata(short, ["a", "b", "c"])
