# ----------------------------------------------------------------------------
# test_swing.py  compression point, Vce with swing and bias drift
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from lamband import swing
from lamband.errors import MeasurementError

F0     = 7.7e9
T      = 1 / F0
LEVELS = [-40, -30, -25, -20, -16, -13, -10, -7, -4, 0]
HOLD   = 40e-9
RAMP   = 0.4e-9
WINDOW = 4e-9
TAU    = 10e-9


def write_table(path, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def time_grid(t_stop, seed=3):
    """Random steps between T/40 and T/20, as ngspice takes them."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(T / 40, T / 20, int(t_stop / (T / 40)) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < t_stop], t_stop)


def sweep(path, levels=LEVELS, gain_db=20.0, limit=0.5, decay=None, hold=HOLD):
    """One transient whose tone steps up level by level, output limited by tanh.

    ``decay`` maps a Vce column to a settling step ``D``: within each hold the
    column carries ``D (k + 1) / n exp(-t / TAU)`` from the start of hold k.
    The Vce swings are small, so that the greatest sample of a window sits
    well under 1 mV from its true peak.
    """
    decay = decay or {}
    step = hold + RAMP
    t = time_grid(len(levels) * step - RAMP)

    # applied level, plateaus joined by ramps
    knots_t, knots_p = [], []
    for index, level in enumerate(levels):
        knots_t += [index * step, index * step + hold]
        knots_p += [level, level]
    pin = np.interp(t, knots_t, knots_p)
    index = np.minimum((t // step).astype(int), len(levels) - 1)
    since = t - index * step

    # output and columns
    vin = swing.source_peak(pin)
    amplitude = limit * np.tanh(vin * 10 ** (gain_db / 20) / limit)
    wave = np.sin(2 * np.pi * F0 * t)
    settle = {name: size * (index + 1) / len(levels) * np.exp(-since / TAU) for name, size in decay.items()}
    zero = np.zeros_like(t)
    columns = {
        "time":     t,
        "v(rfout)": amplitude * wave,
        "vce_q1":   0.6 - 0.05 * amplitude * wave - settle.get("vce_q1", zero),
        "vce_q2":   0.8 + 0.05 * amplitude * wave + settle.get("vce_q2", zero),
        "vce_q3":   0.7 + 0.02 * amplitude * wave + settle.get("vce_q3", zero),
        "pin_dbm":  pin,
    }
    write_table(path, columns)
    return path


def drift_of(size):
    """Change of a settling step between the last two windows, at its largest level."""
    return size * (np.exp(-(HOLD - 2 * WINDOW) / TAU) - np.exp(-(HOLD - WINDOW) / TAU))


def measure(path, levels=LEVELS, highs=("vce_q2", "vce_q3"), lows=("vce_q1",), window=WINDOW):
    return swing.measure(path, levels, F0, window, "v(rfout)", list(highs), list(lows))


# ----------------------------------------------------------------------------
# compression point
# ----------------------------------------------------------------------------


def test_compression_point_of_a_straight_line_fall():
    gains = [20, 20, 19.5, 19.0, 18.5]
    assert swing.compression_point([-40, -30, -20, -10, 0], gains) == pytest.approx(-10.0)
    assert swing.compression_point([-40, -30, -20, -10, 0], [20, 19.8, 19.4, 18.6, 18]) == pytest.approx(-15.0)


def test_compression_point_order_matters():
    with pytest.raises(MeasurementError):
        swing.compression_point([0, -10, -20], [18, 19.5, 20])


def test_no_compression_is_none():
    assert swing.compression_point([-40, -30, -20], [20, 20, 19.9]) is None


def test_at_level_between_and_at_levels():
    assert swing.at_level([-20, -10], [1.0, 2.0], -15) == pytest.approx(1.5)
    assert swing.at_level([-20, -10], [1.0, 2.0], -20) == pytest.approx(1.0)


def test_source_peak():
    # 0 dBm into 50 ohm is 0.316 V peak
    assert swing.source_peak(0.0) == pytest.approx(0.31623, rel=1e-4)
    assert swing.source_peak(-40.0) == pytest.approx(3.1623e-3, rel=1e-4)


# ----------------------------------------------------------------------------
# holds
# ----------------------------------------------------------------------------


def test_level_holds_found_and_ramps_skipped():
    t = np.linspace(0, 100e-9, 10001)
    pin = np.interp(t, [0, 40e-9, 41e-9, 100e-9], [-40, -40, -30, -30])
    holds = swing.level_holds(t, pin, 8e-9)
    assert [level for _, _, level in holds] == pytest.approx([-40, -30])
    assert holds[0][1] == pytest.approx(40e-9, abs=1e-11)
    assert holds[1][0] == pytest.approx(41e-9, abs=1e-11)

    # a hold shorter than the least span is a ramp point
    assert [level for _, _, level in swing.level_holds(t, pin, 50e-9)] == pytest.approx([-30])


# ----------------------------------------------------------------------------
# one sweep
# ----------------------------------------------------------------------------


def test_tanh_limit_known_p1db_and_vce(tmp_path):
    # tanh(x)/x falls to 10^(-1/20) at x = 0.60143
    r = measure(sweep(tmp_path / "swing.dat"))
    vin = 0.5 * 0.60143 / 10
    expected = 10 * np.log10((2 * vin) ** 2 / (8 * 50) / 1e-3)
    assert r.p1db == pytest.approx(expected, abs=0.3)
    assert r.gains[0] == pytest.approx(20.0, abs=0.02)

    # Vce at P1dB, linear between the levels around it
    below = max(level for level in LEVELS if level <= r.p1db)
    above = min(level for level in LEVELS if level > r.p1db)
    share = (r.p1db - below) / (above - below)
    amplitude = [0.5 * np.tanh(swing.source_peak(level) * 10 / 0.5) for level in (below, above)]
    at_p1db = amplitude[0] + share * (amplitude[1] - amplitude[0])
    assert r.vce_max == pytest.approx(0.8 + 0.05 * at_p1db, abs=2e-4)
    assert r.vce_min == pytest.approx(0.6 - 0.05 * at_p1db, abs=2e-4)

    # settled record
    assert max(r.drift) < 2e-4
    assert max(r.gain_drift) < 0.01


@pytest.mark.parametrize("order", [1, -1])
def test_drift_known_answer_worst_column_in_either_order(tmp_path, order):
    path = sweep(tmp_path / "swing.dat", decay={"vce_q2": 0.1, "vce_q3": 0.3})
    r = measure(path, highs=("vce_q2", "vce_q3")[::order])
    assert max(r.drift) == pytest.approx(drift_of(0.3), abs=2e-4)  # 4.03 mV
    # the step grows with the level, so the last level drifts most
    assert int(np.argmax(r.drift)) == len(LEVELS) - 1
    assert r.drift[0] == pytest.approx(drift_of(0.3) / len(LEVELS), abs=2e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_drift_of_the_low_column_counts(tmp_path, order):
    path = sweep(tmp_path / "swing.dat", decay={"vce_q2": 0.1, "vce_q1": 0.5})
    r = measure(path, lows=("vce_q1", "vce_q3")[::order])
    assert max(r.drift) == pytest.approx(drift_of(0.5), abs=2e-4)  # 6.72 mV


def test_worst_vce_in_either_column_order(tmp_path):
    path = sweep(tmp_path / "swing.dat")
    forward = measure(path, highs=("vce_q1", "vce_q2"), lows=("vce_q2", "vce_q1"))
    backward = measure(path, highs=("vce_q2", "vce_q1"), lows=("vce_q1", "vce_q2"))
    assert forward.vce_max == backward.vce_max > 0.8
    assert forward.vce_min == backward.vce_min < 0.6


# ----------------------------------------------------------------------------
# failures
# ----------------------------------------------------------------------------


def test_never_compressing_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no 1 dB compression"):
        measure(sweep(tmp_path / "swing.dat", limit=100.0))


def test_level_list_out_of_step_fails(tmp_path):
    path = sweep(tmp_path / "swing.dat")
    with pytest.raises(MeasurementError, match="held"):
        measure(path, levels=LEVELS[:3] + [level + 1 for level in LEVELS[3:]])
    with pytest.raises(MeasurementError, match="held"):
        measure(path, levels=LEVELS[:-1])


def test_hold_shorter_than_two_windows_fails(tmp_path):
    path = sweep(tmp_path / "swing.dat")
    with pytest.raises(MeasurementError, match="held"):
        measure(path, window=25e-9)


def test_bad_window_fails(tmp_path):
    path = sweep(tmp_path / "swing.dat")
    for window in (0.0, -4e-9, float("nan")):
        with pytest.raises(MeasurementError):
            measure(path, window=window)


def test_missing_column_fails(tmp_path):
    path = sweep(tmp_path / "swing.dat")
    with pytest.raises(MeasurementError, match="vce_ref"):
        measure(path, highs=("vce_q2", "vce_ref"))


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasurementError):
        measure(tmp_path / "absent.dat")
    path = sweep(tmp_path / "swing.dat")
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        measure(path)
