#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py  behavioural model fitted at one corner, against the transistors
# ----------------------------------------------------------------------------
from __future__ import annotations

import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from lamband import fit, noise, settle, sparam, twotone  # noqa: E402
from lamband.errors import MeasurementError      # noqa: E402
from lamband.io import TwoPort, read_wrdata, real_column  # noqa: E402

F_REF     = 7.7e9
BAND      = (7.125e9, 8.4e9)
MODES     = ("hg", "lg")
BENCHES   = os.path.join(ROOT, "benches", "model")
MODEL_VA  = os.path.join(ROOT, "model", "lna.va")

# two-tone and wake settings, as in twotone.sp and wake.sp
TONES     = (7.7e9, 8.05e9)
TONE_DBM  = -25.0
RECORD    = (3e-9, 11e-9)
WAKE      = (20e-9, 340e-9)
WAKE_PEAK = 3.1623e-3   # -40 dBm at a matched 50 ohm port
V_LIM_TRIAL = 0.1

# The unit of each noise source is a 50 ohm resistor's, at the input or at the tank.
KT4 = 4 * noise.K_BOLTZMANN * noise.T0
NOISE_UNITS = {"sv_in": KT4 * 50, "si_pi": KT4 / 50, "si_t": KT4 / 50}


class BenchError(Exception):
    """A simulation or a file of the bench that failed."""


def log(text: str) -> None:
    print(f"model: {text}", file=sys.stderr, flush=True)


# ============================================================================
# Decks
# ============================================================================
def compose(name: str, run_dir: str, dut: list[str], out: str) -> str:
    """Deck ``out`` from benches/model/``name``.sp with the amplifier lines ``dut``."""
    with open(os.path.join(BENCHES, name + ".sp")) as fh:
        lines = fh.read().splitlines()
    deck = [lines[0]] + dut + lines[1:]
    path = os.path.join(run_dir, out)
    with open(path, "w") as fh:
        fh.write("\n".join(deck) + "\n")
    return path


def transistor_lines() -> list[str]:
    return [
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        ".include circuits/lna.spice",
    ]


def model_lines(run_dir: str, wrapper: str, header: str | None = None) -> list[str]:
    return [
        ".control",
        f"pre_osdi {os.path.join(run_dir, 'lna.osdi')}",
        ".endc",
        f".include {header or os.environ['SIGNOFF_HEADER']}",
        f".include {os.path.join(run_dir, wrapper)}",
    ]


def ngspice(deck: str, run_dir: str, outputs: list[str]) -> None:
    stem = os.path.splitext(os.path.basename(deck))[0]
    for name in outputs:
        path = os.path.join(run_dir, name)
        if os.path.exists(path):
            os.remove(path)
    with open(os.path.join(run_dir, stem + ".log"), "w") as fh:
        rc = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, stdout=fh, stderr=subprocess.STDOUT).returncode
    with open(os.path.join(run_dir, stem + ".log")) as fh:
        errors = [ln.strip() for ln in fh if "error" in ln.lower()]
    if rc != 0 or errors:
        raise BenchError(f"{stem}: ngspice exit {rc}" + (f", {errors[0]}" if errors else ""))
    missing = [name for name in outputs if not os.path.isfile(os.path.join(run_dir, name))]
    if missing:
        raise BenchError(f"{stem}: ngspice wrote no {', '.join(missing)}")


def write_wrapper(run_dir: str, name: str, corner: str, params: dict, subckt: str = "lna") -> None:
    """Model card and an ``lna`` subcircuit that holds the model."""
    card = [f"+ {key:<10} = {value:.9g}" for key, value in sorted(params.items())]
    text = [
        f"* {name}  model parameters at {corner}, written by benches/model/model.py",
        ".model lna_fit lamband_lna",
        *card,
        f".subckt {subckt} rfin rfout vdd vss iref en gsel",
        "nlna    rfin rfout vdd vss iref en gsel  lna_fit",
        f".ends {subckt}",
    ]
    with open(os.path.join(run_dir, name), "w") as fh:
        fh.write("\n".join(text) + "\n")


# ============================================================================
# Readers
# ============================================================================
def small_signal(run_dir: str, mode: str):
    """Frequencies, application S-matrix, bare S-matrix and input noise."""
    tab = read_wrdata(os.path.join(run_dir, f"sp_{mode}.dat"))
    f = tab["frequency"]
    app = np.zeros((len(f), 2, 2), complex)
    bare = np.zeros((len(f), 2, 2), complex)
    for (i, j), (a, b) in {(0, 0): ("s_1_1", "s_3_3"), (1, 0): ("s_2_1", "s_4_3"),
                           (0, 1): ("s_1_2", "s_3_4"), (1, 1): ("s_2_2", "s_4_4")}.items():
        app[:, i, j] = tab[a]
        bare[:, i, j] = tab[b]
    ntab = read_wrdata(os.path.join(run_dir, f"noise_{mode}.dat"))
    if not np.allclose(ntab["frequency"], f, rtol=1e-9):
        raise BenchError(f"noise_{mode}.dat: frequencies differ from sp_{mode}.dat")
    return f, app, bare, real_column(ntab, "inoise_spectrum")


def iip3_of(run_dir: str, mode: str) -> float:
    path = os.path.join(run_dir, f"twotone_{mode}.dat")
    tab = read_wrdata(path, min_rows=4)
    return twotone.iip3_drifting(tab["time"], real_column(tab, "v(rfout)", path), TONES[0], TONES[1],
                                 TONE_DBM, RECORD[0], RECORD[1]).iip3_dbm


def wake_of(run_dir: str):
    path = os.path.join(run_dir, "wake.dat")
    tab = read_wrdata(path, min_rows=4)
    return settle.settling_time(tab["time"], real_column(tab, "v(rfout)", path), F_REF, WAKE[0], WAKE[1])


# ============================================================================
# Bench
# ============================================================================
def run(run_dir: str, corner: str) -> list[tuple[str, float]]:
    xtor = transistor_lines()

    # transistor runs
    log("transistor small-signal and noise")
    deck = compose("small_signal", run_dir, xtor, "xtor_small_signal.sp")
    ngspice(deck, run_dir, ["op.dat", "sp_hg.dat", "sp_lg.dat", "noise_hg.dat", "noise_lg.dat"])
    xt = {mode: small_signal(run_dir, mode) for mode in MODES}
    op = read_wrdata(os.path.join(run_dir, "op.dat"), min_rows=1)
    for name in os.listdir(run_dir):
        if name.startswith(("sp_", "noise_")) and name.endswith(".dat"):
            os.replace(os.path.join(run_dir, name), os.path.join(run_dir, "xtor_" + name))

    log("transistor two-tone")
    deck = compose("twotone", run_dir, xtor, "xtor_twotone.sp")
    ngspice(deck, run_dir, ["twotone_hg.dat", "twotone_lg.dat"])
    iip3_xtor = {mode: iip3_of(run_dir, mode) for mode in MODES}

    log("transistor wake")
    deck = compose("wake", run_dir, xtor, "xtor_wake.sp")
    ngspice(deck, run_dir, ["wake.dat"])
    wake_xtor = wake_of(run_dir)

    # small-signal fit
    params = {}
    spread = {}
    for mode in MODES:
        f, _, bare, _ = xt[mode]
        p = fit.fit_two_port(f, fit.s_to_y(bare), F_REF)
        spread[mode] = p["y21_spread_db"]
        for key in fit.INPUT_KEYS + fit.OUTPUT_KEYS + ("c_f", "gm"):
            params[f"{mode}_{key}"] = p[key]
        params[f"{mode}_v_lim"] = V_LIM_TRIAL

    # enable, supply and reference pin; the deck holds three copies
    params["tau_wake"] = fit.wake_tau(wake_xtor.t_settle, settle_at=0.95 * (WAKE[1] - WAKE[0]))
    params["i_dd"] = -float(real_column(op, "i(vdd)")[0]) / 3
    params["g_ref"] = 200e-6 / float(real_column(op, "v(iref2)")[0])

    # model compile
    log("compile")
    osdi = os.path.join(run_dir, "lna.osdi")
    if os.path.exists(osdi):
        os.remove(osdi)
    result = subprocess.run(["openvaf", MODEL_VA, "-o", osdi], cwd=run_dir, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(osdi):
        raise BenchError(f"openvaf exit {result.returncode}: {result.stderr.strip()[-400:]}")

    # noise: model quiet, then each source alone at its unit
    log("model noise units")
    factor = {}
    for source in ("quiet",) + fit.NOISE_KEYS:
        trial = dict(params)
        for mode in MODES:
            for key in fit.NOISE_KEYS:
                trial[f"{mode}_{key}"] = NOISE_UNITS[key] if key == source else 0.0
        write_wrapper(run_dir, f"lna_{source}.spice", corner, trial)
        deck = compose("small_signal", run_dir, model_lines(run_dir, f"lna_{source}.spice"),
                       f"model_{source}.sp")
        ngspice(deck, run_dir, ["sp_hg.dat", "sp_lg.dat", "noise_hg.dat", "noise_lg.dat"])
        for mode in MODES:
            inoise = small_signal(run_dir, mode)[3]
            factor[source, mode] = noise.noise_factor(inoise)
    noise_error = {}
    for mode in MODES:
        f_xtor = noise.noise_factor(xt[mode][3])
        target = f_xtor - factor["quiet", mode]
        units = np.column_stack([factor[key, mode] - factor["quiet", mode] for key in fit.NOISE_KEYS])
        weights, noise_error[mode] = fit.fit_noise(target, units)
        for key, w in zip(fit.NOISE_KEYS, weights):
            params[f"{mode}_{key}"] = float(w) * NOISE_UNITS[key]

    # tanh limit from a trial two-tone
    log("model trial two-tone")
    write_wrapper(run_dir, "lna_trial.spice", corner, params)
    deck = compose("twotone", run_dir, model_lines(run_dir, "lna_trial.spice"), "model_trial_twotone.sp")
    ngspice(deck, run_dir, ["twotone_hg.dat", "twotone_lg.dat"])
    for mode in MODES:
        params[f"{mode}_v_lim"] = fit.scale_v_lim(V_LIM_TRIAL, iip3_xtor[mode], iip3_of(run_dir, mode))

    # final model
    log("model runs")
    write_wrapper(run_dir, "lna_model.spice", corner, params)
    final = model_lines(run_dir, "lna_model.spice")
    ngspice(compose("small_signal", run_dir, final, "model_small_signal.sp"), run_dir,
            ["sp_hg.dat", "sp_lg.dat", "noise_hg.dat", "noise_lg.dat"])
    md = {mode: small_signal(run_dir, mode) for mode in MODES}
    ngspice(compose("twotone", run_dir, final, "model_twotone.sp"), run_dir,
            ["twotone_hg.dat", "twotone_lg.dat"])
    iip3_model = {mode: iip3_of(run_dir, mode) for mode in MODES}
    ngspice(compose("wake", run_dir, final, "model_wake.sp"), run_dir, ["wake.dat"])
    wake_model = wake_of(run_dir)

    # figures
    s21 = {}
    out = []
    errors = []
    for mode in MODES:
        f, app, _, inoise = md[mode]
        fx, app_x, _, inoise_x = xt[mode]
        model_tp = TwoPort(f, app, 50.0, f"sp_{mode}.dat")
        xtor_tp = TwoPort(fx, app_x, 50.0, f"xtor_sp_{mode}.dat")
        s21[mode] = sparam.s21_db_at(model_tp, F_REF)
        s21_x = sparam.s21_db_at(xtor_tp, F_REF)
        errors.append(abs(s21[mode] - s21_x))
        out += [
            (f"s21_{mode}_db", s21[mode]),
            (f"s21_{mode}_transistor_db", s21_x),
            (f"s11_{mode}_max_db", sparam.s11_max_db(model_tp, *BAND)),
            (f"s11_{mode}_max_transistor_db", sparam.s11_max_db(xtor_tp, *BAND)),
            (f"nf_{mode}_max_db", noise.nf_max_db(f, inoise, *BAND)),
            (f"nf_{mode}_max_transistor_db", noise.nf_max_db(fx, inoise_x, *BAND)),
            (f"iip3_{mode}_dbm", iip3_model[mode]),
            (f"iip3_{mode}_transistor_dbm", iip3_xtor[mode]),
            (f"y21_spread_{mode}_db", spread[mode]),
            (f"noise_fit_error_{mode}_pct", 100 * noise_error[mode]),
        ]
    out += [
        ("s21_error_db", max(errors)),
        ("step_db", s21["hg"] - s21["lg"]),
        ("tau_wake_ns", params["tau_wake"] * 1e9),
        ("t_wake_ns", wake_model.t_settle * 1e9),
        ("t_wake_transistor_ns", wake_xtor.t_settle * 1e9),
    ]
    return out


def main() -> int:
    try:
        run_dir = os.environ["SIGNOFF_DIR"]
        corner = os.environ["SIGNOFF_CORNER"]
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.path.isfile(os.environ.get(name, "")):
                raise BenchError(f"{name} does not name a file")
        figures = run(run_dir, corner)
        lines = []
        for name, value in figures:
            if not np.isfinite(value):
                raise BenchError(f"{name} is not finite")
            lines.append(f"{name} = {value:.7g}")
    except (KeyError, BenchError, MeasurementError, OSError) as exc:
        log(f"error: {exc}")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
