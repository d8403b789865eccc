# ----------------------------------------------------------------------------
# test_swing.py  compression point and Vce with swing
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from lamband import swing
from lamband.errors import MeasurementError

F0 = 7.7e9
LEVELS = [-40, -30, -25, -20, -16, -13, -10, -7, -4, -2, 0]


def write_record(path, amplitude, vce_high, vce_low, level):
    t = np.arange(0, 12e-9, 1 / (F0 * 40))
    phase = 2 * np.pi * F0 * t
    columns = {"v(rfout)": amplitude * np.sin(phase),
               "vce_q1": 0.6 - (0.6 - vce_low) * np.sin(phase),
               "vce_q2": 0.8 + (vce_high - 0.8) * np.sin(phase),
               "pin_dbm": 0 * t + level}
    with open(path, "w") as handle:
        handle.write("time " + " ".join(columns) + "\n")
        for row in zip(t, *columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# tanh-limited output records
def records(tmp_path, gain_db=20.0, limit=0.5):
    files = []
    for index, level in enumerate(LEVELS):
        vin = np.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10)) / 2
        linear = vin * 10 ** (gain_db / 20)
        amplitude = limit * np.tanh(linear / limit)
        path = tmp_path / f"swing_{index}.dat"
        write_record(path, amplitude, 0.8 + amplitude, 0.6 - amplitude / 4, level)
        files.append(path)
    return files


def test_compression_point_of_a_straight_line_fall():
    gains = [20, 20, 19.5, 19.0, 18.5]
    assert swing.compression_point([-40, -30, -20, -10, 0], gains) == pytest.approx(-10.0)
    assert swing.compression_point([-40, -30, -20, -10, 0], [20, 19.8, 19.4, 18.6, 18]) == pytest.approx(-15.0)


def test_compression_point_order_matters():
    # backward sweep refused
    with pytest.raises(MeasurementError):
        swing.compression_point([0, -10, -20], [18, 19.5, 20])


def test_no_compression_is_none():
    assert swing.compression_point([-40, -30, -20], [20, 20, 19.9]) is None


def test_tanh_limit_known_p1db(tmp_path):
    # tanh(x)/x falls to 10^(-1/20) at x = 0.6.
    files = records(tmp_path)
    p1db, vce_max, vce_q1, gains = swing.measure(files, LEVELS, F0, 4e-9, "v(rfout)", ["vce_q2"], ["vce_q1"])
    x = 0.60143
    vin = 0.5 * x / 10 ** (20 / 20)
    expected = 10 * np.log10((2 * vin) ** 2 / (8 * 50) / 1e-3)
    assert p1db == pytest.approx(expected, abs=0.3)
    assert gains[0] == pytest.approx(20.0, abs=0.05)

    # Vce at P1dB, interpolated
    below = max(level for level in LEVELS if level <= p1db)
    above = min(level for level in LEVELS if level > p1db)
    share = (p1db - below) / (above - below)
    amplitude = [0.5 * np.tanh(np.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10)) / 2 * 10 / 0.5) for level in (below, above)]
    expected_amplitude = amplitude[0] + share * (amplitude[1] - amplitude[0])
    assert vce_max == pytest.approx(0.8 + expected_amplitude, abs=0.01)
    assert vce_q1 == pytest.approx(0.6 - expected_amplitude / 4, abs=0.01)


def test_at_level_between_and_at_levels():
    assert swing.at_level([-20, -10], [1.0, 2.0], -15) == pytest.approx(1.5)
    assert swing.at_level([-20, -10], [1.0, 2.0], -20) == pytest.approx(1.0)


def test_never_compressing_fails(tmp_path):
    files = records(tmp_path, limit=100.0)
    with pytest.raises(MeasurementError):
        swing.measure(files, LEVELS, F0, 4e-9, "v(rfout)", ["vce_q2"], ["vce_q1"])


def test_missing_column_fails(tmp_path):
    files = records(tmp_path)
    with pytest.raises(MeasurementError):
        swing.measure(files, LEVELS, F0, 4e-9, "v(rfout)", ["vce_q3"], ["vce_q1"])


def test_missing_file_fails(tmp_path):
    files = records(tmp_path)
    files[3].unlink()
    with pytest.raises(MeasurementError):
        swing.measure(files, LEVELS, F0, 4e-9, "v(rfout)", ["vce_q2"], ["vce_q1"])


def test_worst_vce_in_either_column_order(tmp_path):
    files = records(tmp_path)
    forward = swing.measure(files, LEVELS, F0, 4e-9, "v(rfout)", ["vce_q1", "vce_q2"], ["vce_q2", "vce_q1"])
    backward = swing.measure(files, LEVELS, F0, 4e-9, "v(rfout)", ["vce_q2", "vce_q1"], ["vce_q1", "vce_q2"])
    assert forward[1] == backward[1] > 1.0
    assert forward[2] == backward[2] < 0.6


def test_level_list_out_of_step_fails(tmp_path):
    files = records(tmp_path)
    shifted = LEVELS[:3] + [level + 1 for level in LEVELS[3:]]
    with pytest.raises(MeasurementError):
        swing.measure(files, shifted, F0, 4e-9, "v(rfout)", ["vce_q2"], ["vce_q1"])
