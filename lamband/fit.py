# ----------------------------------------------------------------------------
# fit.py  behavioural model parameters from transistor runs
# ----------------------------------------------------------------------------
from __future__ import annotations

import math

import numpy as np
import skrf
from scipy.optimize import brentq, least_squares, nnls

from .errors import MeasurementError

__all__ = [
    "INPUT_KEYS",
    "OUTPUT_KEYS",
    "REVERSE_KEYS",
    "NOISE_KEYS",
    "s_to_y",
    "input_admittance",
    "output_admittance",
    "output_transfer",
    "forward_admittance",
    "reverse_transfer",
    "reverse_admittance",
    "feedback_admittance",
    "model_y",
    "feedback_branch",
    "fit_reverse",
    "fit_two_port",
    "fit_input",
    "fit_output",
    "fit_gm",
    "fit_noise",
    "wake_tau",
    "BASEBAND_KEYS",
    "baseband_impedance",
    "fit_baseband",
    "scale_to_iip3",
    "swing_for_compression",
]

INPUT_KEYS  = ("g_in", "c_in", "r_in", "l_in", "c_pi")
REVERSE_KEYS = ("r_f", "c_f")
OUTPUT_KEYS = ("g_t", "c_t", "l_t", "c_1", "c_2", "r_ser", "r_sh")
NOISE_KEYS  = ("sv_in", "si_pi", "si_t")
BASEBAND_KEYS = ("r_lf", "r_s", "c_lf")

# starting points, near the drawn circuit
INPUT_START  = (1.5e-3, 100e-15, 100.0, 0.2e-9, 0.25e-12)
OUTPUT_START = (3e-3, 200e-15, 0.8e-9, 0.65e-12, 0.12e-12, 10.0, 600.0)
BASEBAND_START = (4e3, 40.0, 1.8e-12)
# the drawn feedback from the tank to the base, and a small coupling
REVERSE_STARTS = ((1.2e3, 70e-15), (10.0, 2e-15))

# A fit whose rms error, relative to the admittance, is above this fails.
MAX_RELATIVE_RMS = 0.02
MIN_POINTS       = 8
# Evaluations a fit may take. An element that tends to zero, such as the
# input's shunt conductance beside the feedback, moves its log slowly, and
# the input fit of ss_hot took 5943.
MAX_EVALUATIONS  = 20000

# The base node's impedance shows the reference's own resonance near 12 MHz
# beside the three-element network, so its fit is allowed more.
MAX_BASEBAND_RMS = 0.05


def _check_sweep(f, y, what: str):
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=complex)
    if f.ndim != 1 or y.shape != f.shape:
        raise MeasurementError(f"{what}: frequency and data differ in shape ({f.shape} and {y.shape})")
    if len(f) < MIN_POINTS:
        raise MeasurementError(f"{what}: {len(f)} points, need at least {MIN_POINTS}")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(y))):
        raise MeasurementError(f"{what}: data hold NaN or inf")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasurementError(f"{what}: frequencies must be positive and rising")
    if np.any(y == 0):
        raise MeasurementError(f"{what}: an admittance is exactly zero")
    return f, y


def s_to_y(s, z0: float = 50.0) -> np.ndarray:
    """Admittance matrices, shape (n, 2, 2), of S-parameters on ``z0``."""
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise MeasurementError(f"S-parameters must have shape (n, 2, 2), got {s.shape}")
    if not np.all(np.isfinite(s)):
        raise MeasurementError("S-parameters hold NaN or inf")
    return skrf.network.s2y(s, z0)


# ============================================================================
# Networks of the model
# ============================================================================
def input_admittance(p: dict, f) -> np.ndarray:
    """Shunt g_in and c_in at RFIN beside the series r_in, l_in and c_pi."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    series = p["r_in"] + 1j * w * p["l_in"] + 1 / (1j * w * p["c_pi"])
    return p["g_in"] + 1j * w * p["c_in"] + 1 / series


def input_transfer(p: dict, f) -> np.ndarray:
    """Voltage on c_pi per volt at RFIN."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    zc = 1 / (1j * w * p["c_pi"])
    return zc / (p["r_in"] + 1j * w * p["l_in"] + zc)


def _tank(p: dict, w):
    return p["g_t"] + 1j * w * p["c_t"] + 1 / (1j * w * p["l_t"])


def output_admittance(p: dict, f) -> np.ndarray:
    """RFOUT admittance of the tank, the c_1 and c_2 tap and the port resistors."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    z_tap = 1 / (1j * w * p["c_2"] + 1 / (1 / (1j * w * p["c_1"]) + 1 / _tank(p, w)))
    return 1 / (p["r_ser"] + z_tap) + 1 / p["r_sh"]


def baseband_impedance(p: dict, f) -> np.ndarray:
    """Base node at low frequency, r_lf beside r_s in series with c_lf."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    return 1 / (1 / p["r_lf"] + 1 / (p["r_s"] + 1 / (1j * w * p["c_lf"])))


def output_transfer(p: dict, f) -> np.ndarray:
    """Current into a short at RFOUT per ampere drawn from the tank node."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    y_branch = 1 / (1 / (1j * w * p["c_1"]) + 1 / (1j * w * p["c_2"] + 1 / p["r_ser"]))
    to_tap = y_branch / (_tank(p, w) + y_branch)
    return to_tap * (1 / p["r_ser"]) / (1j * w * p["c_2"] + 1 / p["r_ser"])


# ============================================================================
# Fits
# ============================================================================
def _fit_network(f, y, keys, start, model, what: str, max_rms: float = MAX_RELATIVE_RMS) -> dict:
    f, y = _check_sweep(f, y, what)
    scale = np.abs(y)

    def residual(log_p):
        err = (model(dict(zip(keys, np.exp(log_p))), f) - y) / scale
        return np.concatenate([err.real, err.imag])

    # The log of each value keeps every element positive.
    with np.errstate(over="ignore", invalid="ignore", divide="ignore"):
        result = least_squares(residual, np.log(np.asarray(start, dtype=float)), method="lm",
                               max_nfev=MAX_EVALUATIONS)
    rms = float(np.sqrt(np.mean(result.fun**2))) if np.all(np.isfinite(result.fun)) else math.inf
    if not (result.success and rms <= max_rms):
        raise MeasurementError(
            f"{what}: the fit misses by {rms:.3g} rms relative to the data "
            f"(at most {max_rms:g}): {result.message}"
        )
    p = dict(zip(keys, (float(v) for v in np.exp(result.x))))
    p[f"{what}_rms"] = rms
    return p


def forward_admittance(p_in: dict, p_out: dict, gm: float, f) -> np.ndarray:
    """Y21 of the model, gm on c_pi into the tank."""
    return gm * input_transfer(p_in, f) * output_transfer(p_out, f)


def reverse_transfer(p_out: dict, f) -> np.ndarray:
    """Tank voltage per volt at RFOUT with RFIN shorted."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    z_tank = 1 / _tank(p_out, w)
    z_c1 = 1 / (1j * w * p_out["c_1"])
    z_tap = 1 / (1j * w * p_out["c_2"] + 1 / (z_c1 + z_tank))
    return z_tap / (p_out["r_ser"] + z_tap) * z_tank / (z_c1 + z_tank)


def feedback_branch(p: dict, f) -> np.ndarray:
    """Admittance of the series r_f and c_f from the tank voltage into RFIN."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    jwc = 1j * w * p["c_f"]
    return jwc / (1 + jwc * p["r_f"])


def reverse_admittance(p_out: dict, y_f, f) -> np.ndarray:
    """Y12 of the model, the branch y_f from the tank voltage into RFIN."""
    return -np.asarray(y_f) * reverse_transfer(p_out, f)


def feedback_admittance(p_in: dict, p_out: dict, gm: float, y_f, f) -> np.ndarray:
    """What the branch y_f adds to Y11 with RFOUT shorted.

    The branch runs from RFIN to a copy of the tank voltage, so it loads
    RFIN by itself and takes the tank's answer to RFIN's voltage with it.
    """
    w = 2 * np.pi * np.asarray(f, dtype=float)
    y_branch = 1 / (1 / (1j * w * p_out["c_1"]) + 1 / (1j * w * p_out["c_2"] + 1 / p_out["r_ser"]))
    v_tank = -gm * input_transfer(p_in, f) / (_tank(p_out, w) + y_branch)
    return np.asarray(y_f) * (1 - v_tank)


def model_y(p: dict, f) -> np.ndarray:
    """Admittance matrices of the model, from one mode's parameters without their prefix."""
    y_f = feedback_branch(p, f)
    y = np.zeros((len(f), 2, 2), complex)
    y[:, 0, 0] = input_admittance(p, f) + feedback_admittance(p, p, p["gm"], y_f, f)
    y[:, 0, 1] = reverse_admittance(p, y_f, f)
    y[:, 1, 0] = forward_admittance(p, p, p["gm"], f)
    y[:, 1, 1] = output_admittance(p, f)
    return y


def fit_baseband(f, z) -> dict:
    """Base-node network from the impedance that a current injected at the base sees."""
    return _fit_network(f, z, BASEBAND_KEYS, BASEBAND_START, baseband_impedance, "z_base",
                        max_rms=MAX_BASEBAND_RMS)


def fit_reverse(f, y12, p_out: dict) -> dict:
    """Branch r_f and c_f from the tank into RFIN that best gives Y12.

    The branch is fitted from each of REVERSE_STARTS and the closer fit
    kept; its rms miss relative to Y12 is returned as ``y12_rms``.
    """
    f, y12 = _check_sweep(f, y12, "y12")
    scale = np.abs(y12)
    if np.real(np.vdot(reverse_admittance(p_out, 1j * 2 * np.pi * f, f), y12)) <= 0:
        raise MeasurementError("y12: the reverse coupling is not a capacitance")

    def residual(log_p):
        y_f = feedback_branch(dict(zip(REVERSE_KEYS, np.exp(log_p))), f)
        err = (reverse_admittance(p_out, y_f, f) - y12) / scale
        return np.concatenate([err.real, err.imag])

    best = None
    with np.errstate(over="ignore", invalid="ignore", divide="ignore"):
        for start in REVERSE_STARTS:
            result = least_squares(residual, np.log(np.asarray(start, dtype=float)), method="lm",
                                   max_nfev=MAX_EVALUATIONS)
            rms = float(np.sqrt(np.mean(result.fun**2))) if np.all(np.isfinite(result.fun)) else math.inf
            if result.success and (best is None or rms < best[0]):
                best = (rms, result.x)
    if best is None or not math.isfinite(best[0]):
        raise MeasurementError("y12: no branch from the tank into RFIN fits")
    p = dict(zip(REVERSE_KEYS, (float(v) for v in np.exp(best[1]))))
    p["y12_rms"] = best[0]
    return p


def fit_two_port(f, y, f_ref: float, input_start: dict | None = None) -> dict:
    """Every small-signal parameter of one mode from the amplifier's Y-matrices.

    Y22 gives the output and Y12 the branch from the tank into RFIN. The
    input is then fitted to all of Y11, the branch's part included, with gm
    at each step the one that gives abs(Y21) at ``f_ref``: a feedback that
    sets the match leaves no Y11 to fit without it. The input fit starts
    from INPUT_START, or from the INPUT_KEYS of ``input_start``, such as
    another mode's fit of the same input device.
    """
    y = np.asarray(y, dtype=complex)
    p = fit_output(f, y[:, 1, 1])
    p.update(fit_reverse(f, y[:, 0, 1], p))
    f, y11 = _check_sweep(f, y[:, 0, 0], "y11")
    _, y21 = _check_sweep(f, y[:, 1, 0], "y21")
    y_f = feedback_branch(p, f)

    def model(q, f):
        q = {**p, **q}
        q["gm"], _ = fit_gm(f, y21, q, q, f_ref)
        return input_admittance(q, f) + feedback_admittance(q, q, q["gm"], y_f, f)

    start = INPUT_START if input_start is None else [input_start[key] for key in INPUT_KEYS]
    p.update(_fit_network(f, y11, INPUT_KEYS, start, model, "y11"))
    p["gm"], p["y21_spread_db"] = fit_gm(f, y21, p, p, f_ref)
    return p


def fit_input(f, y11) -> dict:
    """Input network alone from a Y11 with no reverse path."""
    return _fit_network(f, y11, INPUT_KEYS, INPUT_START, input_admittance, "y11")


def fit_output(f, y22) -> dict:
    """Output network from the amplifier's Y22 with RFIN shorted."""
    return _fit_network(f, y22, OUTPUT_KEYS, OUTPUT_START, output_admittance, "y22")


def fit_gm(f, y21, p_in: dict, p_out: dict, f_ref: float) -> tuple[float, float]:
    """Transconductance on c_pi that matches abs(Y21) at ``f_ref``.

    Returns gm and the largest error of abs(Y21) in dB over the sweep.
    """
    f, y21 = _check_sweep(f, y21, "y21")
    if not f[0] <= f_ref <= f[-1]:
        raise MeasurementError(f"y21: {f_ref:g} Hz is outside the sweep {f[0]:g} to {f[-1]:g} Hz")
    shape = np.abs(forward_admittance(p_in, p_out, 1.0, f))
    ratio = np.abs(y21) / shape
    gm = float(np.interp(f_ref, f, ratio))
    if not (math.isfinite(gm) and gm > 0):
        raise MeasurementError(f"y21: transconductance {gm} is not positive")
    spread = float(np.max(np.abs(20 * np.log10(ratio / gm))))
    return gm, spread


def fit_noise(target, units) -> tuple[np.ndarray, float]:
    """Non-negative weights of unit noise sources that give ``target``.

    ``target`` is the transistor noise factor less the model's with its
    sources off, one value a frequency. Each column of ``units`` is that
    excess with one source at unit strength. Returns the weights and the
    largest error relative to the transistor excess.
    """
    b = np.asarray(target, dtype=float)
    a = np.asarray(units, dtype=float)
    if a.ndim != 2 or b.ndim != 1 or a.shape[0] != b.shape[0]:
        raise MeasurementError(f"noise fit: {a.shape} units against {b.shape} targets")
    if a.shape[0] < a.shape[1]:
        raise MeasurementError(f"noise fit: {a.shape[0]} frequencies for {a.shape[1]} sources")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise MeasurementError("noise fit: data hold NaN or inf")
    if np.any(b <= 0):
        raise MeasurementError("noise fit: the transistors are no noisier than the model's own losses")
    if np.any(a < 0):
        raise MeasurementError("noise fit: a unit source lowers the noise")

    # relative error at each frequency
    weights, _ = nnls(a / b[:, None], np.ones_like(b))
    error = float(np.max(np.abs(a @ weights / b - 1)))
    if not np.any(weights > 0):
        raise MeasurementError("noise fit: no source takes a weight")
    return weights, error


def wake_tau(t_wake: float, tol_db: float = 1.0, settle_at: float | None = None) -> float:
    """First-order time constant whose gain comes within ``tol_db`` of its settled value at ``t_wake``.

    The settled value is the final gain, or, with ``settle_at``, the gain at
    that time after the edge, where a measurement with a finite window takes
    its settled level.
    """
    if not (math.isfinite(t_wake) and t_wake > 0):
        raise MeasurementError(f"wake time must be > 0, got {t_wake}")
    if not tol_db > 0:
        raise MeasurementError(f"tol_db must be > 0, got {tol_db}")
    band = 10 ** (-tol_db / 20)
    if settle_at is None:
        return float(t_wake / math.log(1 / (1 - band)))
    if not (math.isfinite(settle_at) and settle_at * band > t_wake):
        raise MeasurementError(
            f"no first-order wake settles within {tol_db:g} dB at {t_wake:.4g} s "
            f"against its level at {settle_at:.4g} s"
        )

    def miss(tau):
        return (1 - math.exp(-t_wake / tau)) - band * (1 - math.exp(-settle_at / tau))

    return float(brentq(miss, t_wake / 100, 10 * settle_at, xtol=1e-15, rtol=1e-12))


def scale_to_iip3(run, v_start: dict, target_dbm: dict, tol_db: float = 0.05,
                  rounds: int = 6) -> tuple[dict, dict]:
    """Scales of the output exponential whose IIP3, as ``run`` gives it, meet ``target_dbm``.

    ``run`` takes a scale for each key (gain mode) and returns the IIP3 of
    each in dBm. The intercept amplitude of the exponential alone grows in
    proportion to its scale, so the first round moves a scale by its miss in
    dB over 20. Returns the scales and the IIP3 of the last run, or fails
    after ``rounds`` runs.
    """
    keys = sorted(target_dbm)
    if sorted(v_start) != keys:
        raise MeasurementError(f"IIP3 fit: scales for {sorted(v_start)}, targets for {keys}")
    for key in keys:
        if not (math.isfinite(v_start[key]) and v_start[key] > 0 and math.isfinite(target_dbm[key])):
            raise MeasurementError(f"IIP3 fit of {key}: need a finite target and a scale > 0, "
                                   f"got {v_start[key]}, {target_dbm[key]}")
    v = dict(v_start)
    last = {}
    for _ in range(rounds):
        iip3 = {key: float(value) for key, value in run(dict(v)).items()}
        miss = {}
        for key in keys:
            if not math.isfinite(iip3.get(key, math.nan)):
                raise MeasurementError(f"IIP3 fit of {key}: no IIP3 at a scale of {v[key]:.4g} V")
            miss[key] = target_dbm[key] - iip3[key]
        if all(abs(m) <= tol_db for m in miss.values()):
            return v, iip3

        # The base node's product bends the 20 dB a decade, so later rounds
        # take the slope of the last two, held between 5 and 40 dB a decade.
        for key in keys:
            slope = 20.0
            if key in last and last[key][0] != v[key]:
                slope = (iip3[key] - last[key][1]) / math.log10(v[key] / last[key][0])
                slope = min(max(slope, 5.0), 40.0)
            last[key] = (v[key], iip3[key])
            v[key] *= 10 ** (miss[key] / slope)
    worst = max(keys, key=lambda k: abs(miss[k]))
    raise MeasurementError(f"IIP3 fit of {worst}: still {miss[worst]:+.3f} dB from "
                           f"{target_dbm[worst]:.3f} dBm after {rounds} runs")


def swing_for_compression(run, target_db: dict, low: float, high: float,
                          tol_db: float = 0.05, rounds: int = 12) -> tuple[dict, dict]:
    """Swing limits at which the gain lost at the step level, as ``run`` gives it, meets ``target_db``.

    ``run`` takes a limit for each key (gain mode) and returns the gain lost
    by each in dB, which falls as the limit rises. A key that loses its
    target even at ``high`` compresses by itself and keeps ``high``. The
    others are bisected in the log of the limit. Fails after ``rounds`` runs.
    """
    keys = sorted(target_db)
    if not (0 < low < high and math.isfinite(high)):
        raise MeasurementError(f"swing fit needs 0 < low < high, got {low}, {high}")
    for key in keys:
        if not math.isfinite(target_db[key]):
            raise MeasurementError(f"swing fit of {key}: target {target_db[key]} is not finite")

    def losses(limits):
        out = {key: float(value) for key, value in run(dict(limits)).items()}
        for key in keys:
            if not math.isfinite(out.get(key, math.nan)):
                raise MeasurementError(f"swing fit of {key}: no gain loss at a limit of {limits[key]:.4g} V")
        return out

    # bracket
    at_high = losses({key: high for key in keys})
    at_low = losses({key: low for key in keys})
    result, loss = {}, {}
    brackets = {}
    for key in keys:
        if at_high[key] >= target_db[key] - tol_db:
            result[key], loss[key] = high, at_high[key]
        elif at_low[key] < target_db[key]:
            raise MeasurementError(f"swing fit of {key}: a limit of {low:.4g} V loses {at_low[key]:.3g} dB, "
                                   f"less than the target {target_db[key]:.3g} dB")
        else:
            brackets[key] = [low, high]

    # bisection
    for _ in range(rounds):
        if not brackets:
            return result, loss
        trial = {key: math.sqrt(lo * hi) for key, (lo, hi) in brackets.items()}
        trial.update({key: result[key] for key in result})
        out = losses(trial)
        for key in list(brackets):
            if abs(out[key] - target_db[key]) <= tol_db:
                result[key], loss[key] = trial[key], out[key]
                del brackets[key]
            elif out[key] > target_db[key]:
                brackets[key][0] = trial[key]
            else:
                brackets[key][1] = trial[key]
    if brackets:
        key = sorted(brackets)[0]
        raise MeasurementError(f"swing fit of {key}: no limit within {tol_db:g} dB of the target "
                               f"after {rounds} runs")
    return result, loss
