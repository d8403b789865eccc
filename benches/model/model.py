#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py  behavioural model fitted at one corner, against the transistors
# ----------------------------------------------------------------------------
from __future__ import annotations

import os
import re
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
MODES     = ("hg", "mg", "lg")
BENCHES   = os.path.join(ROOT, "benches", "model")
MODEL_VA  = os.path.join(ROOT, "model", "lna.va")

# two-tone, level step and wake settings, as in the decks of benches/model
TONES     = (7.7e9, 8.05e9)
TONE_DBM  = -25.0
RECORD    = (3e-9, 11e-9)
CLOSE     = {"40": ("twotone_40", 7.74e9, (20e-9, 70e-9)), "10": ("twotone_10", 7.71e9, (20e-9, 220e-9))}
CLOSE_DBM = -30.0
# The close-tone decks keep the two modes of the specification, because their
# transistor run takes about 1.5 minutes a mode.
CLOSE_MODES = ("hg", "lg")
STEP_DBM  = {"hg": -16.0, "mg": -13.0, "lg": -10.0}
STEP_WINDOW = (8e-9, 12e-9)
WAKE      = (20e-9, 340e-9)
WAKES     = {"hg": "wake.dat", "mg": "wake_mg.dat"}
WAKE_PEAK = 3.1623e-3

# swing limits tried by the compression fit, V on the model's tank
SWING_RANGE = (0.01, 30.0)

# base node run: fitted band, and where the emitter current per base volt
# is read, above the thermal pole and below the band
BASE_BAND   = (1e6, 1e9)
DIVISION_AT = 200e6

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


def mid_gain_wake(path: str) -> str:
    """The wake deck at ``path`` rewritten for mid gain, GMID tied high; returns its path."""
    with open(path) as fh:
        text = fh.read()
    edits = ((re.compile(r"^(vgmid\s+gmid_drive\s+0\s+)0\s*$", re.M), r"\g<1>pwl(0 0 5n {vdd})"),
             (re.compile(r"^wrdata wake\.dat ", re.M), f"wrdata {WAKES['mg']} "))
    for pattern, replacement in edits:
        text, count = pattern.subn(replacement, text)
        if count != 1:
            raise BenchError(f"{path}: {count} lines match {pattern.pattern}, need one")
    mid = os.path.splitext(path)[0] + "_mg.sp"
    with open(mid, "w") as fh:
        fh.write(text)
    return mid


def transistor_lines() -> list[str]:
    return [
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        ".include circuits/lna.spice",
        ".include circuits/protection.spice",
    ]


def model_lines(run_dir: str, wrapper: str, header: str | None = None) -> list[str]:
    return [
        ".control",
        f"pre_osdi {os.path.join(run_dir, 'lna.osdi')}",
        ".endc",
        f".include {header or os.environ['SIGNOFF_HEADER']}",
        f".include {os.path.join(run_dir, wrapper)}",
    ]


def ngspice_start(deck: str, run_dir: str, outputs: list[str]):
    """Start ngspice on ``deck``; ``ngspice_finish`` waits for it and checks its outputs."""
    stem = os.path.splitext(os.path.basename(deck))[0]
    for name in outputs:
        path = os.path.join(run_dir, name)
        if os.path.exists(path):
            os.remove(path)
    with open(os.path.join(run_dir, stem + ".log"), "w") as fh:
        proc = subprocess.Popen(["ngspice", "-b", deck], cwd=run_dir, stdout=fh, stderr=subprocess.STDOUT)
    return proc, stem, outputs


def ngspice_finish(run_dir: str, job) -> None:
    proc, stem, outputs = job
    rc = proc.wait()
    with open(os.path.join(run_dir, stem + ".log")) as fh:
        errors = [ln.strip() for ln in fh if "error" in ln.lower()]
    if rc != 0 or errors:
        raise BenchError(f"{stem}: ngspice exit {rc}" + (f", {errors[0]}" if errors else ""))
    missing = [name for name in outputs if not os.path.isfile(os.path.join(run_dir, name))]
    if missing:
        raise BenchError(f"{stem}: ngspice wrote no {', '.join(missing)}")


def ngspice(deck: str, run_dir: str, outputs: list[str]) -> None:
    ngspice_finish(run_dir, ngspice_start(deck, run_dir, outputs))


def ngspice_all(run_dir: str, runs: list[tuple[str, list[str]]]) -> None:
    """Decks that share no output, run at once, each ngspice on one thread."""
    jobs = [ngspice_start(deck, run_dir, outputs) for deck, outputs in runs]
    failure = None
    for job in jobs:
        try:
            ngspice_finish(run_dir, job)
        except BenchError as exc:
            failure = failure or exc
    if failure:
        raise failure


def write_wrapper(run_dir: str, name: str, corner: str, params: dict, subckt: str = "lna") -> None:
    """Model card and an ``lna`` subcircuit that holds the model."""
    card = [f"+ {key:<10} = {value:.9g}" for key, value in sorted(params.items())]
    text = [
        f"* {name}  model parameters at {corner}, written by benches/model/model.py",
        ".model lna_fit lamband_lna",
        *card,
        f".subckt {subckt} rfin rfout vdd vss vssio iref en gsel gmid",
        "nlna    rfin rfout vdd vss iref en gsel gmid  lna_fit",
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


def close_iip3_of(run_dir: str, spacing: str, mode: str) -> float:
    deck, f2, (start, stop) = CLOSE[spacing]
    path = os.path.join(run_dir, f"{deck}_{mode}.dat")
    tab = read_wrdata(path, min_rows=4)
    return twotone.iip3(tab["time"], real_column(tab, "v(rfout)", path), TONES[0], f2, CLOSE_DBM,
                        start, stop).iip3_dbm


def s21_of(sweep) -> float:
    """Application S21 at 7.7 GHz of a ``small_signal`` result, dB."""
    f, app = sweep[0], sweep[1]
    return sparam.s21_db_at(TwoPort(f, app, 50.0, "small-signal sweep"), F_REF)


def step_loss_of(run_dir: str, mode: str, s21_db: float) -> float:
    """Gain at the step level against the small-signal S21 at 7.7 GHz, dB."""
    path = os.path.join(run_dir, f"step_{mode}.dat")
    tab = read_wrdata(path, min_rows=4)
    v = real_column(tab, "v(rfout)", path)
    _, envelope = settle.tone_envelope(tab["time"], v, F_REF, *STEP_WINDOW)
    gain = 20 * np.log10(float(np.mean(envelope)) / float(twotone.dbm_to_vpeak(STEP_DBM[mode])))
    return float(s21_db - gain)


def subcircuits(netlist: str) -> dict[str, tuple[list[str], list[list[str]]]]:
    """Ports and instance lines of each subcircuit, lower case, continuation lines joined."""
    with open(netlist) as fh:
        lines = []
        for line in fh:
            line = line.strip().lower()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
    found, current = {}, None
    for line in lines:
        fields = line.split()
        if fields[0] == ".subckt":
            current = fields[1]
            found[current] = ([name for name in fields[2:] if "=" not in name], [])
        elif fields[0] == ".ends":
            current = None
        elif current and fields[0].startswith("x"):
            found[current][1].append(fields)
    return found


def input_devices(netlist: str, cell: str = "lna_core") -> dict[str, list[str]]:
    """Instance paths in ``cell`` of Q1 (base on ``base``, emitter on ``emit``) and Q2 (collector on
    ``coll``, base on ``cb``), through the schematic's hierarchy or in the flat extracted core."""
    cells = subcircuits(netlist)
    found = {"q1": [], "q2": []}
    if cell not in cells:
        raise BenchError(f"{netlist}: no subcircuit {cell}")

    def walk(name: str, path: str, nets: dict[str, str], depth: int) -> None:
        if depth > 8:
            raise BenchError(f"{netlist}: subcircuit {name} nests too deep")
        for fields in cells[name][1]:
            params = [k for k, field in enumerate(fields) if "=" in field]
            end = params[0] if params else len(fields)
            model, pins = fields[end - 1], [nets.get(pin, path + pin) for pin in fields[1:end - 1]]
            if model == "npn13g2" and len(pins) >= 3:
                c, b, e = pins[:3]
                if b == "base" and e == "emit":
                    found["q1"].append(path + fields[0])
                elif c == "coll" and b == "cb":
                    found["q2"].append(path + fields[0])
            elif model in cells:
                inner = dict(zip(cells[model][0], pins))
                walk(model, path + fields[0] + ".", inner, depth + 1)

    # nets of the cell keep their names at every level, inner nets get their path
    walk(cell, "", {port: port for port in cells[cell][0]}, 0)
    if not (found["q1"] and found["q2"]):
        raise BenchError(f"{netlist}: found {len(found['q1'])} Q1 and {len(found['q2'])} Q2 units")
    return found


def probe_lines(devices: dict[str, list[str]], mode: str) -> list[str]:
    """Control lines that write Q1's and Q2's operating point of one mode."""
    def total(group, quantity):
        return " + ".join(f"@q.xdut.xcore.{name}.qnpn13g2[{quantity}]" for name in devices[group])
    return [
        f"let q1_ic = {total('q1', 'ic')}",
        f"let q1_ib = {total('q1', 'ib')}",
        f"let q1_gm = {total('q1', 'gm')}",
        f"let q2_ic = {total('q2', 'ic')}",
        f"wrdata op_{mode}.dat q1_ic q1_ib q1_gm q2_ic",
    ]


def bias_of(run_dir: str) -> dict[str, float]:
    """Q1's base current and thermal voltage, and the output device's current in each mode."""
    values = {}
    for mode in MODES:
        path = os.path.join(run_dir, f"op_{mode}.dat")
        tab = read_wrdata(path, min_rows=1)
        row = {name: float(real_column(tab, name, path)[0]) for name in ("q1_ic", "q1_ib", "q1_gm", "q2_ic")}
        if not all(np.isfinite(v) and v > 0 for v in row.values()):
            raise BenchError(f"{path}: operating point {row} is not positive")
        values[f"{mode}_i_out"] = row["q2_ic"]
        if mode == "hg":
            values["i_b"] = row["q1_ib"]
            values["v_t"] = row["q1_ic"] / row["q1_gm"]
            values["q1_gm"] = row["q1_gm"]
    return values


def base_node_of(run_dir: str, q1_gm: float) -> dict[str, float]:
    """Base node as the junction sees it, from the current injected at the base pin.

    Q1's emitter resistance takes part of a low-frequency base voltage off
    the junction. The share left is the emitter current per base volt over
    Q1's own gm, read above the thermal pole.
    """
    path = os.path.join(run_dir, "base_hg.dat")
    tab = read_wrdata(path, min_rows=8)
    f = tab["frequency"]
    z = real_column(tab, "z_real", path) + 1j * real_column(tab, "z_imag", path)
    g = real_column(tab, "g_real", path) + 1j * real_column(tab, "g_imag", path)
    if not f[0] <= DIVISION_AT <= f[-1]:
        raise BenchError(f"{path}: sweep {f[0]:g} to {f[-1]:g} Hz misses {DIVISION_AT:g} Hz")
    share = float(np.interp(DIVISION_AT, f, np.abs(g))) / q1_gm
    if not 0.2 < share <= 1.0:
        raise BenchError(f"{path}: emitter current per base volt is {share:.3g} of Q1's gm")
    band = (f >= BASE_BAND[0]) & (f <= BASE_BAND[1])
    p = fit.fit_baseband(f[band], z[band] * share)
    p["junction_share"] = share
    return p


def outputs(stem: str, modes=MODES) -> list[str]:
    """Files ``stem``_mode.dat that a deck of benches/model writes, one a mode."""
    return [f"{stem}_{mode}.dat" for mode in modes]


def wake_of(run_dir: str, mode: str = "hg"):
    path = os.path.join(run_dir, WAKES[mode])
    tab = read_wrdata(path, min_rows=4)
    return settle.settling_time(tab["time"], real_column(tab, "v(rfout)", path), F_REF, WAKE[0], WAKE[1])


# ============================================================================
# Bench
# ============================================================================
def model_runs(run_dir: str, corner: str, params: dict, name: str, deck: str, outputs: list[str]) -> None:
    """One deck of benches/model on the model with ``params``."""
    write_wrapper(run_dir, f"lna_{name}.spice", corner, params)
    ngspice(compose(deck, run_dir, model_lines(run_dir, f"lna_{name}.spice"), f"model_{name}.sp"),
            run_dir, outputs)


def compile_model(run_dir: str) -> None:
    osdi = os.path.join(run_dir, "lna.osdi")
    if os.path.exists(osdi):
        os.remove(osdi)
    result = subprocess.run(["openvaf", MODEL_VA, "-o", osdi], cwd=run_dir, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(osdi):
        raise BenchError(f"openvaf exit {result.returncode}: {result.stderr.strip()[-400:]}")


def fit_model(run_dir: str, corner: str, large: bool = True, wake: bool = True) -> tuple[dict, dict]:
    """Model card of one corner from short runs of the extracted core.

    Returns the parameters and the transistor figures that the fit used.
    Without ``large`` only the small-signal part is fitted and the rest keeps
    its defaults; without ``wake`` the wake run is left out and tau_wake
    keeps its default.
    """
    xtor = transistor_lines()
    devices = input_devices(os.environ["SIGNOFF_NETLIST"])

    # Transistor runs. The decks share no output, so they run at once: the
    # fault that moves the gain step reruns this bench at every corner.
    log("transistor runs")
    baseband = compose("baseband", run_dir, xtor, "xtor_baseband.sp")
    with open(baseband) as fh:
        text = fh.read()
    for mode in MODES:
        text = text.replace(f"* probes {mode}\n", "\n".join(probe_lines(devices, mode)) + "\n")
    with open(baseband, "w") as fh:
        fh.write(text)
    runs = [(compose("small_signal", run_dir, xtor, "xtor_small_signal.sp"),
             ["op.dat"] + outputs("sp") + outputs("noise"))]
    if large:
        runs += [
            (baseband, outputs("op") + ["base_hg.dat"]),
            (compose("twotone", run_dir, xtor, "xtor_twotone.sp"), outputs("twotone")),
            (compose("step", run_dir, xtor, "xtor_step.sp"), outputs("step")),
        ]
    if large and wake:
        # The mid-gain wake is a deck of its own beside the high-gain one, so
        # the wakes take no longer than the two-tone.
        deck = compose("wake", run_dir, xtor, "xtor_wake.sp")
        runs += [(deck, [WAKES["hg"]]), (mid_gain_wake(deck), [WAKES["mg"]])]
    ngspice_all(run_dir, runs)

    xt = {mode: small_signal(run_dir, mode) for mode in MODES}
    op = read_wrdata(os.path.join(run_dir, "op.dat"), min_rows=1)
    for name in os.listdir(run_dir):
        if name.startswith(("sp_", "noise_")) and name.endswith(".dat"):
            os.replace(os.path.join(run_dir, name), os.path.join(run_dir, "xtor_" + name))
    wake_xtor = {mode: wake_of(run_dir, mode) for mode in WAKES} if large and wake else None
    if large:
        bias = bias_of(run_dir)
        base = base_node_of(run_dir, bias["q1_gm"])
        iip3_xtor = {mode: iip3_of(run_dir, mode) for mode in MODES}
        s21_xtor = {mode: s21_of(xt[mode]) for mode in MODES}
        loss_xtor = {mode: step_loss_of(run_dir, mode, s21_xtor[mode]) for mode in MODES}

    # small-signal fit
    params = {}
    spread = {}
    fitted = {}
    for mode in MODES:
        f, _, bare, _ = xt[mode]
        # Mid gain has high gain's input device, so its input fit starts from
        # high gain's, which cuts it from seconds to milliseconds. g_in starts
        # from the default, because mid gain has a shunt of its own at RFIN:
        # from high gain's near-zero value the fit stopped 0.10 rms off at tt.
        start = None
        if mode == "mg":
            start = dict(fitted["hg"], g_in=fit.INPUT_START[fit.INPUT_KEYS.index("g_in")])
        p = fit.fit_two_port(f, fit.s_to_y(bare), F_REF, input_start=start)
        fitted[mode] = p
        spread[mode] = p["y21_spread_db"]
        for key in fit.INPUT_KEYS + fit.OUTPUT_KEYS + fit.REVERSE_KEYS + ("gm",):
            params[f"{mode}_{key}"] = p[key]

    # input device at low frequency
    if large:
        params["i_b"] = bias["i_b"]
        params["v_t"] = bias["v_t"]
        for mode in MODES:
            params[f"{mode}_i_out"] = bias[f"{mode}_i_out"]
            params[f"{mode}_v_rf"] = bias[f"{mode}_i_out"] / params[f"{mode}_gm"]
            params[f"{mode}_v_sw"] = SWING_RANGE[1]
        for key in fit.BASEBAND_KEYS:
            params[key] = base[key]

    # enable, supply and reference pin; the small-signal deck holds three copies
    if wake_xtor is not None:
        for mode, key in (("hg", "tau_wake"), ("mg", "mg_tau_wake")):
            params[key] = fit.wake_tau(wake_xtor[mode].t_settle, settle_at=0.95 * (WAKE[1] - WAKE[0]))
    params["i_dd"] = -float(real_column(op, "i(vdd)")[0]) / 3
    params["g_ref"] = 200e-6 / float(real_column(op, "v(iref2)")[0])

    log("compile")
    compile_model(run_dir)

    # noise: model quiet, then each source alone at its unit
    log("model noise units")
    factor = {}
    s21_model = {}
    for source in ("quiet",) + fit.NOISE_KEYS:
        trial = dict(params)
        for mode in MODES:
            for key in fit.NOISE_KEYS:
                trial[f"{mode}_{key}"] = NOISE_UNITS[key] if key == source else 0.0
        model_runs(run_dir, corner, trial, source, "small_signal", outputs("sp") + outputs("noise"))
        for mode in MODES:
            sweep = small_signal(run_dir, mode)
            factor[source, mode] = noise.noise_factor(sweep[3])
            if source == "quiet":
                s21_model[mode] = s21_of(sweep)
    noise_error = {}
    for mode in MODES:
        f_xtor = noise.noise_factor(xt[mode][3])
        target = f_xtor - factor["quiet", mode]
        units = np.column_stack([factor[key, mode] - factor["quiet", mode] for key in fit.NOISE_KEYS])
        weights, noise_error[mode] = fit.fit_noise(target, units)
        for key, w in zip(fit.NOISE_KEYS, weights):
            params[f"{mode}_{key}"] = float(w) * NOISE_UNITS[key]

    found = {"xt": xt, "wake": wake_xtor, "spread": spread, "noise_error": noise_error}
    if not large:
        return params, found

    # output exponential from the two-tone
    log("model two-tone fit")
    rounds = []

    def two_tone(scales):
        trial = dict(params)
        trial.update({f"{mode}_v_rf": scales[mode] for mode in MODES})
        rounds.append(scales)
        model_runs(run_dir, corner, trial, f"twotone_{len(rounds)}", "twotone", outputs("twotone"))
        return {mode: iip3_of(run_dir, mode) for mode in MODES}

    scales, _ = fit.scale_to_iip3(two_tone, {mode: params[f"{mode}_v_rf"] for mode in MODES}, iip3_xtor)
    params.update({f"{mode}_v_rf": scales[mode] for mode in MODES})

    # swing limit from the level step
    log("model level step fit")
    steps = []

    def level_step(limits):
        trial = dict(params)
        trial.update({f"{mode}_v_sw": limits[mode] for mode in MODES})
        steps.append(limits)
        model_runs(run_dir, corner, trial, f"step_{len(steps)}", "step", outputs("step"))
        return {mode: step_loss_of(run_dir, mode, s21_model[mode]) for mode in MODES}

    limits, _ = fit.swing_for_compression(level_step, loss_xtor, *SWING_RANGE)
    params.update({f"{mode}_v_sw": limits[mode] for mode in MODES})

    # The limit reaches into the two-tone at -25 dBm, so the scale is fitted
    # once more with it in place.
    log("model two-tone fit with the swing limit")
    scales, _ = fit.scale_to_iip3(two_tone, scales, iip3_xtor)
    params.update({f"{mode}_v_rf": scales[mode] for mode in MODES})

    found.update({"iip3": iip3_xtor, "loss": loss_xtor, "base": base, "two_tone_runs": len(rounds),
                  "step_runs": len(steps)})
    return params, found


def run(run_dir: str, corner: str, large: bool) -> list[tuple[str, float]]:
    params, found = fit_model(run_dir, corner, large=large)
    xt = found["xt"]

    # final model
    log("model runs")
    write_wrapper(run_dir, "lna_model.spice", corner, params)
    final = model_lines(run_dir, "lna_model.spice")
    runs = [(compose("small_signal", run_dir, final, "model_small_signal.sp"), outputs("sp") + outputs("noise"))]
    if large:
        runs += [(compose("twotone", run_dir, final, "model_twotone.sp"), outputs("twotone")),
                 (compose("step", run_dir, final, "model_step.sp"), outputs("step")),
                 (compose("wake", run_dir, final, "model_wake.sp"), [WAKES["hg"]])]
        runs.append((mid_gain_wake(runs[-1][0]), [WAKES["mg"]]))
        for deck, _, _ in CLOSE.values():
            runs.append((compose(deck, run_dir, final, f"model_{deck}.sp"), outputs(deck, CLOSE_MODES)))
    ngspice_all(run_dir, runs)
    md = {mode: small_signal(run_dir, mode) for mode in MODES}

    # small-signal figures
    s21 = {}
    out = []
    errors = {}
    for mode in MODES:
        f, app, _, inoise = md[mode]
        fx, app_x, _, inoise_x = xt[mode]
        model_tp = TwoPort(f, app, 50.0, f"sp_{mode}.dat")
        xtor_tp = TwoPort(fx, app_x, 50.0, f"xtor_sp_{mode}.dat")
        s21[mode] = sparam.s21_db_at(model_tp, F_REF)
        s21_x = sparam.s21_db_at(xtor_tp, F_REF)
        errors[mode] = abs(s21[mode] - s21_x)
        out += [
            (f"s21_{mode}_db", s21[mode]),
            (f"s21_{mode}_transistor_db", s21_x),
            (f"s11_{mode}_max_db", sparam.s11_max_db(model_tp, *BAND)),
            (f"s11_{mode}_max_transistor_db", sparam.s11_max_db(xtor_tp, *BAND)),
            (f"nf_{mode}_max_db", noise.nf_max_db(f, inoise, *BAND)),
            (f"nf_{mode}_max_transistor_db", noise.nf_max_db(fx, inoise_x, *BAND)),
            (f"y21_spread_{mode}_db", found["spread"][mode]),
            (f"noise_fit_error_{mode}_pct", 100 * found["noise_error"][mode]),
        ]
    # The specification's row holds high and low gain, mid gain has its own.
    out += [("s21_error_db", max(errors[mode] for mode in ("hg", "lg"))), ("s21_mg_error_db", errors["mg"]),
            ("step_db", s21["hg"] - s21["lg"]), ("step_mid_db", s21["hg"] - s21["mg"])]
    if not large:
        return out

    # large-signal figures
    iip3_model = {mode: iip3_of(run_dir, mode) for mode in MODES}
    close = {(spacing, mode): close_iip3_of(run_dir, spacing, mode) for spacing in CLOSE for mode in CLOSE_MODES}
    loss_model = {mode: step_loss_of(run_dir, mode, s21_of(md[mode])) for mode in MODES}
    wake_model = {mode: wake_of(run_dir, mode) for mode in WAKES}
    for mode in MODES:
        out += [
            (f"iip3_{mode}_dbm", iip3_model[mode]),
            (f"iip3_{mode}_transistor_dbm", found["iip3"][mode]),
        ]
        if mode in CLOSE_MODES:
            out += [(f"iip3_40_{mode}_dbm", close["40", mode]), (f"iip3_10_{mode}_dbm", close["10", mode])]
        out += [
            (f"step_loss_{mode}_db", loss_model[mode]),
            (f"step_loss_{mode}_transistor_db", found["loss"][mode]),
            (f"v_rf_{mode}_mv", 1e3 * params[f"{mode}_v_rf"]),
            (f"v_sw_{mode}_v", params[f"{mode}_v_sw"]),
        ]
    out += [
        ("iip3_error_db", max(abs(iip3_model[mode] - found["iip3"][mode]) for mode in MODES)),
        ("base_fit_rms_pct", 100 * found["base"]["z_base_rms"]),
        ("junction_share", found["base"]["junction_share"]),
        ("fit_runs", found["two_tone_runs"] + found["step_runs"]),
        ("tau_wake_ns", params["tau_wake"] * 1e9),
        ("t_wake_ns", wake_model["hg"].t_settle * 1e9),
        ("t_wake_transistor_ns", found["wake"]["hg"].t_settle * 1e9),
        ("tau_wake_mg_ns", params["mg_tau_wake"] * 1e9),
        ("t_wake_mg_ns", wake_model["mg"].t_settle * 1e9),
        ("t_wake_mg_transistor_ns", found["wake"]["mg"].t_settle * 1e9),
    ]
    return out


def main(argv: list[str]) -> int:
    if len(argv) != 2 or argv[1] not in ("small", "full"):
        print("usage: model.py small|full", file=sys.stderr)
        return 2
    try:
        run_dir = os.environ["SIGNOFF_DIR"]
        corner = os.environ["SIGNOFF_CORNER"]
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.path.isfile(os.environ.get(name, "")):
                raise BenchError(f"{name} does not name a file")
        figures = run(run_dir, corner, large=argv[1] == "full")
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
    sys.exit(main(sys.argv))
