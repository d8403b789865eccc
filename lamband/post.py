# ----------------------------------------------------------------------------
# post.py  command line that prints testbench figures
# ----------------------------------------------------------------------------
from __future__ import annotations

import argparse
import math
import os
import re
import sys

import numpy as np

from . import noise as _noise
from . import settle as _settle
from . import sparam as _sparam
from . import swing as _swing
from . import twotone as _twotone
from .errors import MeasurementError
from .io import read_s2p, read_wrdata, real_column

__all__ = ["main", "freq_token", "format_figure", "parse_wakes", "parse_columns"]

MODES = ("hg", "mg", "lg")


class UsageError(MeasurementError):
    """A bad option value, reported like a measurement error but with status 2."""


def freq_token(f: float) -> str:
    """Frequency in GHz with ``g`` for the point, so 7.7e9 gives '7g7' and 8e9 gives '8g'."""
    s = f"{f / 1e9:.6g}"
    if "e" in s:
        raise UsageError(f"frequency {f:g} Hz cannot be named in GHz")
    return s.replace(".", "g") if "." in s else s + "g"


def format_figure(v: float) -> str:
    """A plain float to 7 significant digits, refusing NaN and inf."""
    v = float(v)
    if not math.isfinite(v):
        raise MeasurementError(f"figure is not finite ({v})")
    s = f"{v:.7g}"
    if s == "-0":
        s = "0"
    return s


def parse_wakes(text: str, what: str = "wake"):
    """List of (t_edge, t_end, mode) from "t_edge,t_end,mode;..."."""
    wakes = []
    for part in text.split(";"):
        part = part.strip()
        if not part:
            continue
        fields = [x.strip() for x in part.split(",")]
        if len(fields) != 3:
            raise UsageError(f"{what} {part!r}: expected t_edge,t_end,mode")
        try:
            t_edge, t_end = float(fields[0]), float(fields[1])
        except ValueError:
            raise UsageError(f"{what} {part!r}: times must be numbers") from None
        mode = fields[2].lower()
        if mode not in MODES:
            raise UsageError(f"{what} {part!r}: mode must be one of {', '.join(MODES)}, got {fields[2]!r}")
        if not (math.isfinite(t_edge) and math.isfinite(t_end)) or not t_end > t_edge:
            raise UsageError(f"{what} {part!r}: t_end must come after t_edge")
        wakes.append((t_edge, t_end, mode))
    if not wakes:
        raise UsageError(f"no {what}s given")
    return wakes


def parse_columns(items, allowed):
    """Dict from key to column name out of ``KEY=NAME`` items.

    A comma splits only where a known ``KEY=`` follows, so that a vector
    name such as ``v(a,b)`` stays whole.
    """
    out = {}
    keys = "|".join(re.escape(k) for k in allowed)
    for item in items or []:
        for piece in re.split(rf",(?=\s*(?:{keys})\s*=)", item):
            piece = piece.strip()
            if not piece:
                continue
            if "=" not in piece:
                raise UsageError(f"--columns {piece!r}: expected KEY=NAME")
            k, name = (x.strip() for x in piece.split("=", 1))
            if k not in allowed:
                raise UsageError(f"--columns: unknown key {k!r}; known keys are {', '.join(allowed)}")
            if not name:
                raise UsageError(f"--columns {piece!r}: empty column name")
            out[k] = name
    return out


# SIGNOFF_DIR wins over --dir. A --dir that differs from it is ignored with a
# note on stderr.
def _run_dir(args) -> str:
    env = os.environ.get("SIGNOFF_DIR", "").strip()
    d = env or (args.dir or "")
    if not d:
        raise UsageError("no run folder: set SIGNOFF_DIR or pass --dir")
    if not os.path.isdir(d):
        raise UsageError(f"run folder does not exist: {d}")
    if env and args.dir and os.path.realpath(args.dir) != os.path.realpath(env):
        print(f"lamband.post: note: SIGNOFF_DIR={env} is used, --dir {args.dir} ignored", file=sys.stderr)
    return d


def _path(run_dir: str, name: str) -> str:
    return os.path.join(run_dir, name)


def _time_table(path: str):
    tab = read_wrdata(path, min_rows=4)
    scale = next(iter(tab))
    if scale != "time":
        raise MeasurementError(f"{path}: first column is {scale!r}, expected 'time' (a transient table)")
    return tab


# ----------------------------------------------------------------------------
# kinds
# ----------------------------------------------------------------------------


def _kind_swing(args, run_dir):
    try:
        levels = [float(word) for word in args.levels.split(",")]
    except ValueError:
        raise UsageError(f"--levels {args.levels!r}: expected numbers in dBm, comma separated") from None
    r = _swing.measure(_path(run_dir, args.file), levels, args.tone, args.window, args.out,
                       args.vce.split(","), [args.vce_q1])
    return [
        ("p1db_in_dbm",   r.p1db),
        ("vce_max_v",     r.vce_max),
        ("vce_q1_min_v",  r.vce_min),
        ("gain_small_db", r.gains[0]),
        ("vce_drift_mv",  max(r.drift) * 1e3),
        ("gain_drift_db", max(r.gain_drift)),
    ]


def _kind_sparam(args, run_dir):
    path = _path(run_dir, args.file)
    tp = read_s2p(path)
    sweeps = [tp] + [read_s2p(_path(run_dir, name)) for name in args.wide or []]
    f_lo, f_hi = args.band
    tok = freq_token(args.freq)
    figs = [
        ("s21_min_db", _sparam.s21_min_db(tp, f_lo, f_hi)),
        ("s11_max_db", _sparam.s11_max_db(tp, f_lo, f_hi)),
        ("mu_min", min(_sparam.mu_min(sweep) for sweep in sweeps)),
    ]

    # A low-gain mode can lose at every frequency, and then there is no gain
    # whose stability extraction could erode, so the figure is left out and
    # the post says so.
    if any(np.any(_sparam.s21_db(sweep) > 0) for sweep in sweeps):
        figs.append(("mu_gain_min", _sparam.mu_gain_min(sweeps)))
    else:
        print("lamband.post sparam: |S21| is at or below 0 dB at every frequency, so mu_gain_min is not printed",
              file=sys.stderr)
    figs.append((f"s21_{tok}_db", _sparam.s21_db_at(tp, args.freq)))
    return figs


def _kind_step(args, run_dir):
    hg = read_s2p(_path(run_dir, args.high))
    lg = read_s2p(_path(run_dir, args.low))
    tok = freq_token(args.freq)
    a = _sparam.s21_db_at(hg, args.freq)
    b = _sparam.s21_db_at(lg, args.freq)
    figs = [("step_db", a - b), (f"s21_hg_{tok}_db", a), (f"s21_lg_{tok}_db", b)]
    if args.mid:
        m = _sparam.s21_db_at(read_s2p(_path(run_dir, args.mid)), args.freq)
        figs += [("step_mid_db", a - m), (f"s21_mg_{tok}_db", m)]
    return figs


def _kind_noise(args, run_dir):
    path = _path(run_dir, args.file)
    tab = read_wrdata(path)
    scale = next(iter(tab))
    if scale != "frequency":
        raise MeasurementError(f"{path}: first column is {scale!r}, expected 'frequency' (a .noise table)")
    f = tab["frequency"]
    inoise = real_column(tab, "inoise_spectrum", path)
    f_lo, f_hi = args.band
    tok = freq_token(args.freq)
    kw = dict(rs=args.rs, t=_noise.T0, t_source=args.t_source)
    return [
        ("nf_max_db", _noise.nf_max_db(f, inoise, f_lo, f_hi, **kw)),
        (f"nf_{tok}_db", _noise.nf_db_at(f, inoise, args.freq, **kw)),
    ]


_BURST_KEYS = ("out", "i_vdd", "i_q2e", "vce_q1", "pulse")
_BURST_DEFAULTS = {
    "out":    ["v(out)"],
    "i_vdd":  ["i(vdd)", "i_vdd", "vdd#branch"],
    "i_q2e":  ["i_q2e"],
    "vce_q1": ["vce_q1"],
    "pulse":  ["pulse"],
}


def _pick_columns(tab, path, given, keys, defaults, required):
    """Column name for each key.

    A column named with --columns must exist. A default name is used only
    when exactly one of its spellings is present.
    """
    cols = {}
    for key in keys:

        # named on the command line
        if key in given:
            name = given[key]
            if name not in tab:
                raise MeasurementError(
                    f"{path}: no column {name!r} (asked for as {key}); columns are "
                    f"{', '.join(repr(k) for k in tab)}"
                )
            cols[key] = name
            continue

        # default spellings
        found = [n for n in defaults[key] if n in tab]
        if len(found) > 1:
            raise MeasurementError(
                f"{path}: columns {', '.join(repr(n) for n in found)} could all be {key}; "
                f"say which with --columns {key}=NAME"
            )
        if found:
            cols[key] = found[0]
        elif key in required:
            raise MeasurementError(
                f"{path}: no column {defaults[key][0]!r} for {key}; columns are "
                f"{', '.join(repr(k) for k in tab)} (name it with --columns {key}=NAME)"
            )
    return cols


def _window_values(t, y, t0, t1, what):
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 2:
        raise MeasurementError(f"{what}: fewer than 2 samples in the wake window {t0:.6g}..{t1:.6g} s")
    return y[sel]


def _extremes(tab, cols, path, t, t_edge, t_end):
    """Peak supply current, peak Q2 emitter current and least Vce of Q1 in a window."""
    figs = []
    if "i_vdd" in cols:
        y = _window_values(t, real_column(tab, cols["i_vdd"], path), t_edge, t_end, cols["i_vdd"])
        figs.append(("i_vdd_peak_ma", float(np.max(np.abs(y))) * 1e3))
    if "i_q2e" in cols:
        y = _window_values(t, real_column(tab, cols["i_q2e"], path), t_edge, t_end, cols["i_q2e"])
        figs.append(("i_q2_emitter_peak_ma", float(np.max(y)) * 1e3))
    if "vce_q1" in cols:
        y = _window_values(t, real_column(tab, cols["vce_q1"], path), t_edge, t_end, cols["vce_q1"])
        figs.append(("vce_q1_min_v", float(np.min(y))))
    return figs


def _kind_burst(args, run_dir):
    path = _path(run_dir, args.file)
    wakes = parse_wakes(args.wakes)
    changes = parse_wakes(args.changes, "change") if args.changes else []
    given = parse_columns(args.columns, _BURST_KEYS)

    # table and columns
    tab = _time_table(path)
    cols = _pick_columns(tab, path, given, _BURST_KEYS, _BURST_DEFAULTS, required=("out",))
    t = tab["time"]
    vout = real_column(tab, cols["out"], path)
    if not (math.isfinite(args.vin_peak) and args.vin_peak > 0):
        raise UsageError(f"--vin-peak must be > 0, got {args.vin_peak}")

    # figures per wake
    figs = []
    for n, (t_edge, t_end, mode) in enumerate(wakes, start=1):
        try:
            r = _settle.settling_time(t, vout, args.tone, t_edge, t_end, tol_db=args.tol_db,
                                      settle_span=args.settle_span)
        except MeasurementError as exc:
            raise MeasurementError(f"wake {n} ({t_edge:.6g}..{t_end:.6g} s, {mode}): {exc}") from None
        figs.append(("t_wake_ns", r.t_settle * 1e9))
        figs.append((f"gain_{mode}_db", _settle.gain_db(r.level, args.vin_peak)))

        # optional column extremes
        figs += _extremes(tab, cols, path, t, t_edge, t_end)

        # tone through and after the fast-charge pulse
        if "pulse" in cols:
            try:
                t_rise, t_fall = _settle.pulse_edges(t, real_column(tab, cols["pulse"], path), t_edge, t_end)
                if t_fall - t_rise < args.pulse_span:
                    raise MeasurementError(f"pulse of {(t_fall - t_rise) * 1e9:.4g} ns is shorter than --pulse-span")
                in_pulse = _settle.level_db(r, t_fall - args.pulse_span, t_fall)
                after = _settle.least_level_db(r, t_fall, t_fall + args.after_pulse)
            except MeasurementError as exc:
                raise MeasurementError(f"wake {n} ({t_edge:.6g}..{t_end:.6g} s, {mode}): {exc}") from None
            figs.append(("pulse_ns", (t_fall - t_rise) * 1e9))
            figs.append(("tone_in_pulse_db", in_pulse))
            figs.append(("tone_after_pulse_db", after))

    # changes of gain mode while enabled, each settled by the end of its window
    for n, (t_edge, t_end, mode) in enumerate(changes, start=1):
        try:
            r = _settle.settling_time(t, vout, args.tone, t_edge, t_end, tol_db=args.tol_db,
                                      settle_span=args.settle_span)
        except MeasurementError as exc:
            raise MeasurementError(f"change {n} ({t_edge:.6g}..{t_end:.6g} s, to {mode}): {exc}") from None
        figs.append(("t_change_ns", r.t_settle * 1e9))
        figs.append((f"gain_change_{mode}_db", _settle.gain_db(r.level, args.vin_peak)))
        figs += _extremes(tab, cols, path, t, t_edge, t_end)
    return figs


def _kind_twotone(args, run_dir):
    path = _path(run_dir, args.file)
    given = parse_columns(args.columns, ("out",))
    tab = _time_table(path)
    cols = _pick_columns(tab, path, given, ("out",), {"out": ["v(out)"]}, required=("out",))
    t = tab["time"]
    v = real_column(tab, cols["out"], path)
    r = _twotone.iip3(t, v, args.f1, args.f2, args.pin_dbm, args.start, args.stop)
    return [("iip3_dbm", r.iip3_dbm)]


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------


class _Parser(argparse.ArgumentParser):
    def error(self, message):  # status 2, as in argparse
        self.print_usage(sys.stderr)
        self.exit(2, f"lamband.post: error: {message}\n")


def _build_parser():
    p = _Parser(
        prog="python3 -m lamband.post",
        description="Post-processing command line for the lamband testbenches.",
        epilog="Files are read from the folder in SIGNOFF_DIR, else from --dir. Figures go to "
        "stdout as 'name = number' lines. The status is 1 when a figure cannot be computed "
        "and 2 for a bad command line.",
    )
    sub = p.add_subparsers(dest="kind", required=True, parser_class=_Parser)

    def common(sp):
        sp.add_argument("--dir", help="run folder (used when SIGNOFF_DIR is not set)")

    # sparam
    sp = sub.add_parser("sparam", help="S21/S11 over a band, mu_min over the file",
                        description="Prints s21_min_db, s11_max_db, mu_min over every file, "
                        "mu_gain_min over the frequencies of every file where |S21| is above 0 dB, "
                        "and s21_<f>_db, with <f> the spot frequency in GHz and g for the point.")
    common(sp)
    sp.add_argument("--file", required=True)
    sp.add_argument("--band", nargs=2, type=float, required=True, metavar=("F_LO", "F_HI"))
    sp.add_argument("--freq", type=float, default=7.7e9, help="spot frequency for s21_<f>_db (7.7e9)")
    sp.add_argument("--wide", nargs="+", help="more sweeps that mu_min covers")

    # step
    sp = sub.add_parser("step", help="gain step between high- and low-gain S21",
                        description="Prints step_db, s21_hg_<f>_db and s21_lg_<f>_db; with --mid also "
                                    "step_mid_db (high less mid gain) and s21_mg_<f>_db.")
    common(sp)
    sp.add_argument("--high", required=True)
    sp.add_argument("--low", required=True)
    sp.add_argument("--mid", help="mid-gain touchstone file")
    sp.add_argument("--freq", type=float, default=7.7e9)

    # noise
    sp = sub.add_parser("noise", help="NF from a .noise wrdata table",
                        description="Prints nf_max_db and nf_<f>_db.")
    common(sp)
    sp.add_argument("--file", required=True)
    sp.add_argument("--band", nargs=2, type=float, required=True, metavar=("F_LO", "F_HI"))
    sp.add_argument("--rs", type=float, default=50.0)
    sp.add_argument("--freq", type=float, default=7.7e9)
    sp.add_argument("--t-source", type=float, default=None,
                    help="noise temperature (K) the source resistor really had, if not 290 K")

    # burst
    sp = sub.add_parser("burst", help="wake-up time and tone gain per wake",
                        description="Prints t_wake_ns and gain_hg_db, gain_mg_db or gain_lg_db for each wake, "
                        "then i_vdd_peak_ma, i_q2_emitter_peak_ma and vce_q1_min_v where those "
                        "columns exist. With a pulse column it adds pulse_ns, tone_in_pulse_db and "
                        "tone_after_pulse_db, the tone against its settled level over the end of the "
                        "pulse and at its least after the pulse. Each change of gain mode in --changes "
                        "then prints t_change_ns and gain_change_<mode>_db, the settling time and tone "
                        "gain after the change, and the same column extremes over its window.")
    common(sp)
    sp.add_argument("--file", required=True)
    sp.add_argument("--tone", type=float, required=True)
    sp.add_argument("--vin-peak", type=float, required=True)
    sp.add_argument("--wakes", required=True, help='"t_edge,t_end,hg|mg|lg;..."')
    sp.add_argument("--changes", help='changes of gain mode while enabled, "t_edge,t_end,hg|mg|lg;..." '
                                      'with the mode after the change')
    sp.add_argument("--columns", action="append", help="KEY=NAME,... keys: " + ", ".join(_BURST_KEYS))
    sp.add_argument("--settle-span", type=float, default=None,
                    help="span (s) at the end of each window for the settled level (last 10%%)")
    sp.add_argument("--tol-db", type=float, default=1.0)
    sp.add_argument("--pulse-span", type=float, default=20e-9,
                    help="span (s) at the end of the pulse for tone_in_pulse_db (20 ns)")
    sp.add_argument("--after-pulse", type=float, default=40e-9,
                    help="span (s) after the pulse for tone_after_pulse_db (40 ns)")

    # twotone
    sp = sub.add_parser("twotone", help="IIP3 from a two-tone transient",
                        description="Prints iip3_dbm.")
    common(sp)
    sp.add_argument("--file", required=True)
    sp.add_argument("--f1", type=float, required=True)
    sp.add_argument("--f2", type=float, required=True)
    sp.add_argument("--pin-dbm", type=float, required=True)
    sp.add_argument("--start", type=float, required=True)
    sp.add_argument("--stop", type=float, required=True)
    sp.add_argument("--columns", action="append", help="out=NAME")

    # swing
    sp = sub.add_parser("swing", help="input compression and HBT Vce with swing",
                        description="Prints p1db_in_dbm, vce_max_v, vce_q1_min_v, gain_small_db, and "
                        "vce_drift_mv and gain_drift_db, the greatest change between the last two windows "
                        "of any level.")
    common(sp)
    sp.add_argument("--file", required=True, help="transient with a pin_dbm column")
    sp.add_argument("--levels", required=True, help="available input levels in dBm, comma separated")
    sp.add_argument("--tone", type=float, default=7.7e9)
    sp.add_argument("--window", type=float, default=4e-9,
                    help="window (s) at the end of each hold, and the one before it for the drift")
    sp.add_argument("--out", default="v(rfout)")
    sp.add_argument("--vce", required=True, help="columns of HBT Vce, comma separated")
    sp.add_argument("--vce-q1", default="vce_q1")
    return p


_KINDS = {
    "swing":   _kind_swing,
    "sparam":  _kind_sparam,
    "step":    _kind_step,
    "noise":   _kind_noise,
    "burst":   _kind_burst,
    "twotone": _kind_twotone,
}


# Every figure of a call is computed before any is printed, so that a call
# that fails leaves stdout empty rather than half written.
def main(argv=None) -> int:
    args = _build_parser().parse_args(argv)
    try:
        run_dir = _run_dir(args)
        figs = _KINDS[args.kind](args, run_dir)
        lines = [f"{name} = {format_figure(val)}" for name, val in figs]
    except UsageError as exc:
        print(f"lamband.post {args.kind}: error: {exc}", file=sys.stderr)
        return 2
    except MeasurementError as exc:
        print(f"lamband.post {args.kind}: error: {exc}", file=sys.stderr)
        return 1

    if not lines:
        print(f"lamband.post {args.kind}: error: no figures", file=sys.stderr)
        return 1
    sys.stdout.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
