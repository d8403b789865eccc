# ----------------------------------------------------------------------------
# swing.py  input compression point and HBT voltages with swing
# ----------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError
from .io import read_wrdata, real_column
from .settle import tone_envelope
from .timeseries import clean_series
from .twotone import dbm_to_vpeak

# least hold, in windows
MIN_WINDOWS = 2


@dataclass(frozen=True)
class SwingResult:
    """Figures of one continuous level sweep, per level lists in level order."""

    p1db: float            # available input power at 1 dB compression, dBm
    vce_max: float         # greatest Vce of the high columns at P1dB, V
    vce_min: float         # least Vce of the low columns at P1dB, V
    gains: list            # tone gain per level, dB
    drift: list            # greatest change of a Vce figure between the last two windows, V
    gain_drift: list       # change of the gain between the last two windows, dB


def compression_point(levels_dbm, gains_db, step_db=1.0):
    """Input level where the gain has fallen ``step_db`` below that at the first level.

    Returns None when the gain never falls that far over the levels given.
    """
    levels = np.asarray(levels_dbm, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if len(levels) < 3 or len(gains) != len(levels) or np.any(np.diff(levels) <= 0):
        raise MeasurementError("need at least three rising input levels, each with a gain")
    if not np.all(np.isfinite(gains)):
        raise MeasurementError("a gain is not a number")

    # interpolated crossing
    drop = gains[0] - gains
    beyond = np.nonzero(drop >= step_db)[0]
    if not len(beyond):
        return None
    index = beyond[0]
    share = (step_db - drop[index - 1]) / (drop[index] - drop[index - 1])
    return float(levels[index - 1] + share * (levels[index] - levels[index - 1]))


def at_level(levels_dbm, values, level):
    """A per-level figure at ``level``, linear between the two levels around it."""
    return float(np.interp(level, levels_dbm, values))


def source_peak(level_dbm):
    """Peak of the tone at the port for an available power into 50 ohm, half the source EMF."""
    return dbm_to_vpeak(level_dbm)


def level_holds(t, pin_dbm, min_span):
    """Start, end and level of every stretch where the applied level stands still.

    A stretch shorter than ``min_span`` is taken for a point of a ramp.
    """
    t, pin = clean_series(t, pin_dbm, "pin_dbm")
    moves = np.flatnonzero(np.abs(np.diff(pin)) > 1e-9) + 1
    starts = np.concatenate(([0], moves))
    ends = np.concatenate((moves, [len(t)])) - 1
    return [(float(t[a]), float(t[b]), float(pin[a])) for a, b in zip(starts, ends) if t[b] - t[a] >= min_span]


def window_figures(t, table, path, out, highs, lows, f_tone, t_start, t_stop):
    """Tone amplitude, greatest Vce of each high column and least of each low column."""
    span = (t >= t_start) & (t <= t_stop)
    if np.count_nonzero(span) < 2:
        raise MeasurementError(f"{path}: fewer than 2 samples in {t_start:.6g}..{t_stop:.6g} s")
    _, envelope = tone_envelope(t, real_column(table, out, path), f_tone, t_start, t_stop)
    high = [real_column(table, name, path)[span].max() for name in highs]
    low = [real_column(table, name, path)[span].min() for name in lows]
    return float(envelope.mean()), np.array(high), np.array(low)


def measure(path, levels_dbm, f_tone, window, out, highs, lows):
    """P1dB and Vce at P1dB from one transient whose input steps up level by level.

    The deck writes the available input power it applies as ``pin_dbm``.
    Each level is read over the last ``window`` of its hold, and the window
    before it shows how far the bias was from settled.
    """
    table = read_wrdata(path, min_rows=4)
    t = real_column(table, "time", path)
    levels = [float(level) for level in levels_dbm]
    if not (np.isfinite(window) and window > 0):
        raise MeasurementError(f"window must be > 0, got {window}")

    # holds against the level list
    holds = level_holds(t, real_column(table, "pin_dbm", path), MIN_WINDOWS * window)
    applied = [level for _, _, level in holds]
    if len(applied) != len(levels) or not np.allclose(applied, levels, atol=1e-6):
        raise MeasurementError(
            f"{path}: the deck held {', '.join(f'{level:g}' for level in applied) or 'no level'} dBm "
            f"for at least {MIN_WINDOWS} windows of {window:g} s, not {', '.join(f'{level:g}' for level in levels)}"
        )

    # last two windows of each level
    gains, vce_high, vce_low, drift, gain_drift = [], [], [], [], []
    for (start, end, level) in holds:
        last = window_figures(t, table, path, out, highs, lows, f_tone, end - window, end)
        before = window_figures(t, table, path, out, highs, lows, f_tone, end - 2 * window, end - window)
        gains.append(20 * np.log10(last[0] / source_peak(level)))
        gain_drift.append(abs(20 * np.log10(last[0] / before[0])))
        vce_high.append(last[1].max())
        vce_low.append(last[2].min())
        drift.append(float(max(np.abs(last[1] - before[1]).max(), np.abs(last[2] - before[2]).max())))

    # figures at P1dB
    p1db = compression_point(levels, gains)
    if p1db is None:
        raise MeasurementError(f"{path}: no 1 dB compression up to {levels[-1]:g} dBm; raise the top level")
    return SwingResult(p1db=p1db, vce_max=at_level(levels, vce_high, p1db), vce_min=at_level(levels, vce_low, p1db),
                       gains=gains, drift=drift, gain_drift=gain_drift)
