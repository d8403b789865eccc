# ----------------------------------------------------------------------------
# swing.py  input compression point and HBT voltages with swing
# ----------------------------------------------------------------------------
import numpy as np

from .errors import MeasurementError
from .io import read_wrdata, real_column
from .settle import tone_envelope


def tone_level(t, v, f_tone, span):
    """Mean tone amplitude over the last ``span`` seconds of a record."""
    t_env, env = tone_envelope(t, v, f_tone, t[-1] - span, t[-1])
    return float(env.mean())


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


def measure(files, levels_dbm, f_tone, span, out, highs, lows):
    """P1dB, and the greatest Vce of ``highs`` and least of ``lows`` at P1dB."""
    # gain and Vce per level
    gains, vce_max, vce_low = [], [], []
    for path, level in zip(files, levels_dbm):
        table = read_wrdata(path)
        t = real_column(table, "time", path)
        v = real_column(table, out, path)

        # the deck states the level it applied, so a level list out of step fails
        if not np.allclose(real_column(table, "pin_dbm", path), level, atol=1e-6):
            raise MeasurementError(f"{path}: the deck applied {real_column(table, 'pin_dbm', path)[0]:g} dBm, not {level:g} dBm")
        vin_peak = np.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10)) / 2  # half the source EMF
        gains.append(20 * np.log10(tone_level(t, v, f_tone, span) / vin_peak))
        last = t >= t[-1] - span
        vce_max.append(max(real_column(table, name, path)[last].max() for name in highs))
        vce_low.append(min(real_column(table, name, path)[last].min() for name in lows))

    # figures at P1dB
    p1db = compression_point(levels_dbm, gains)
    if p1db is None:
        raise MeasurementError(f"no 1 dB compression up to {levels_dbm[-1]} dBm; raise the top level")
    return p1db, at_level(levels_dbm, vce_max, p1db), at_level(levels_dbm, vce_low, p1db), gains


def at_level(levels_dbm, values, level):
    """A per-level figure at ``level``, linear between the two levels around it."""
    return float(np.interp(level, levels_dbm, values))
