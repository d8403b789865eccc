# ----------------------------------------------------------------------------
# io.py  readers for ngspice Touchstone and wrdata files
# ----------------------------------------------------------------------------
from __future__ import annotations

import math
import os
from dataclasses import dataclass

import numpy as np

from .errors import DataFileError

__all__ = [
    "TwoPort",
    "read_s2p",
    "to_skrf_network",
    "read_wrdata",
    "real_column",
]


def _read_text(path: str | os.PathLike, what: str) -> str:
    path = os.fspath(path)
    if not os.path.exists(path):
        raise DataFileError(f"{what} file not found: {path}")
    if not os.path.isfile(path):
        raise DataFileError(f"{what} path is not a regular file: {path}")
    try:
        with open(path, "r", encoding="utf-8", errors="strict") as fh:
            text = fh.read()
    except UnicodeDecodeError as exc:
        raise DataFileError(f"{what} file is not text (garbled): {path}: {exc}") from None
    except OSError as exc:
        raise DataFileError(f"{what} file cannot be read: {path}: {exc}") from None
    if not text.strip():
        raise DataFileError(f"{what} file is empty: {path}")
    return text


def _parse_float(tok: str, path: str, lineno: int) -> float:
    try:
        val = float(tok)
    except ValueError:
        raise DataFileError(
            f"{path}:{lineno}: garbled number {tok!r}"
        ) from None
    if not math.isfinite(val):
        raise DataFileError(f"{path}:{lineno}: non-finite value {tok!r} (NaN or inf)")
    return val


# ----------------------------------------------------------------------------
# Touchstone
# ----------------------------------------------------------------------------

_FREQ_UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}


@dataclass(frozen=True)
class TwoPort:
    """S-parameters of a two-port, with ``s[:, 1, 0]`` holding S21."""

    f: np.ndarray
    s: np.ndarray
    z0: float = 50.0
    path: str = ""

    @property
    def s11(self) -> np.ndarray:
        return self.s[:, 0, 0]

    @property
    def s21(self) -> np.ndarray:
        return self.s[:, 1, 0]

    @property
    def s12(self) -> np.ndarray:
        return self.s[:, 0, 1]

    @property
    def s22(self) -> np.ndarray:
        return self.s[:, 1, 1]


def _parse_option_line(line: str, path: str, lineno: int):
    toks = line[1:].split()
    unit, param, fmt, z0 = "ghz", "s", "ma", 50.0  # Touchstone v1 defaults

    i = 0
    seen_r = False
    while i < len(toks):
        t = toks[i].lower()
        if t in _FREQ_UNITS:
            unit = t
        elif t in ("s", "y", "z", "h", "g"):
            param = t
        elif t in ("ri", "ma", "db"):
            fmt = t
        elif t == "r":
            if i + 1 >= len(toks):
                raise DataFileError(f"{path}:{lineno}: option line has 'R' without a value")
            z0 = _parse_float(toks[i + 1], path, lineno)
            seen_r = True
            i += 1
        else:
            raise DataFileError(f"{path}:{lineno}: unknown token {toks[i]!r} in option line")
        i += 1
    if param != "s":
        raise DataFileError(f"{path}:{lineno}: only S-parameter files are read, got {param.upper()}")
    if seen_r and not z0 > 0:
        raise DataFileError(f"{path}:{lineno}: reference resistance must be > 0, got {z0}")
    return _FREQ_UNITS[unit], fmt, z0


# The reader is our own rather than scikit-rf's, so that a garbled line
# raises with its line number instead of being skipped.
def read_s2p(path: str | os.PathLike, min_points: int = 2) -> TwoPort:
    """Read a Touchstone v1 2-port file as written by ngspice ``wrs2p``.

    Exactly one option line must come before the data, and every data line
    must hold 9 numbers.
    """
    spath = os.fspath(path)
    text = _read_text(spath, "Touchstone")

    # option line and rows
    option = None
    rows = []
    for lineno, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            if option is not None:
                raise DataFileError(f"{spath}:{lineno}: second option line")
            if rows:
                raise DataFileError(f"{spath}:{lineno}: option line after data")
            option = _parse_option_line(line, spath, lineno)
            continue
        if option is None:
            raise DataFileError(f"{spath}:{lineno}: data before the '#' option line (not a Touchstone file?)")
        toks = line.split()
        if len(toks) != 9:
            raise DataFileError(
                f"{spath}:{lineno}: expected 9 columns (freq and 4 complex S-parameters), got {len(toks)}"
            )
        rows.append([_parse_float(t, spath, lineno) for t in toks])
    if option is None:
        raise DataFileError(f"{spath}: no '#' option line (not a Touchstone file)")
    if len(rows) < min_points:
        raise DataFileError(f"{spath}: {len(rows)} frequency point(s), need at least {min_points}")

    # frequencies
    scale, fmt, z0 = option
    a = np.asarray(rows, dtype=float)
    f = a[:, 0] * scale
    if np.any(np.diff(f) <= 0):
        k = int(np.argmax(np.diff(f) <= 0))
        raise DataFileError(f"{spath}: frequencies not strictly increasing near {f[k]:.6g} Hz")
    if np.any(f < 0):
        raise DataFileError(f"{spath}: negative frequency")

    # complex values
    p, q = a[:, 1::2], a[:, 2::2]
    if fmt == "ri":
        v = p + 1j * q
    elif fmt == "ma":
        v = p * np.exp(1j * np.deg2rad(q))
    else:  # db
        v = 10.0 ** (p / 20.0) * np.exp(1j * np.deg2rad(q))

    # Touchstone v1 writes S21 before S12.
    s = np.empty((len(f), 2, 2), dtype=complex)
    s[:, 0, 0] = v[:, 0]
    s[:, 1, 0] = v[:, 1]
    s[:, 0, 1] = v[:, 2]
    s[:, 1, 1] = v[:, 3]
    return TwoPort(f=f, s=s, z0=float(z0), path=spath)


def to_skrf_network(tp: TwoPort):
    """Return a :class:`skrf.Network` holding the same data as ``tp``."""
    import skrf  # optional dependency

    freq = skrf.Frequency.from_f(tp.f, unit="Hz")
    return skrf.Network(frequency=freq, s=tp.s, z0=tp.z0, name=os.path.basename(tp.path) or None)


# ----------------------------------------------------------------------------
# wrdata
# ----------------------------------------------------------------------------


def read_wrdata(path: str | os.PathLike, min_rows: int = 2) -> dict[str, np.ndarray]:
    """Read an ngspice ``wrdata`` table into a dict from vector name to array.

    The table must be written with ``set wr_singlescale`` and ``set
    wr_vecnames``. The scale is the first key. ngspice writes a complex
    vector as two neighbouring columns of the same name, which come back as
    one complex array.
    """
    spath = os.fspath(path)
    text = _read_text(spath, "wrdata")

    # header
    lines = [(i, ln) for i, ln in enumerate(text.splitlines(), start=1) if ln.strip()]
    hdr_no, hdr = lines[0]
    names = hdr.split()
    if all(_is_number(n) for n in names):
        raise DataFileError(
            f"{spath}:{hdr_no}: first line is numbers, not vector names (was 'set wr_vecnames' used?)"
        )
    bad = [n for n in names if _is_number(n)]
    if bad:
        raise DataFileError(f"{spath}:{hdr_no}: header holds a number {bad[0]!r} (garbled header)")

    # real and imaginary pairs
    groups: list[tuple[str, int, int]] = []  # (name, first column, width)
    for col, n in enumerate(names):
        if groups and groups[-1][0] == n:
            name, first, width = groups[-1]
            groups[-1] = (name, first, width + 1)
        else:
            groups.append((n, col, 1))

    # A name seen again apart from its pair means wr_singlescale was not
    # set, and every vector then carries its own scale column.
    seen = set()
    for name, _, width in groups:
        if width > 2:
            raise DataFileError(f"{spath}:{hdr_no}: column {name!r} repeated {width} times")
        if name in seen:
            raise DataFileError(
                f"{spath}:{hdr_no}: column {name!r} appears twice apart "
                "(was 'set wr_singlescale' used?)"
            )
        seen.add(name)
    if len(groups) < 2:
        raise DataFileError(f"{spath}:{hdr_no}: only a scale column, no vectors")

    # rows
    ncol = len(names)
    body = lines[1:]
    toks_per_row = [ln.split() for _, ln in body]
    for (lineno, _), toks in zip(body, toks_per_row):
        if len(toks) != ncol:
            raise DataFileError(
                f"{spath}:{lineno}: {len(toks)} columns, header has {ncol} (garbled or truncated row)"
            )
    if len(body) < min_rows:
        raise DataFileError(f"{spath}: {len(body)} data row(s), need at least {min_rows}")

    # All numbers are parsed at once. On any failure they are parsed again
    # line by line, so that the error names the bad line.
    try:
        a = np.array([tok for toks in toks_per_row for tok in toks], dtype=float).reshape(len(body), ncol)
        ok = bool(np.all(np.isfinite(a)))
    except ValueError:
        ok = False
    if not ok:
        a = np.asarray(
            [[_parse_float(t, spath, lineno) for t in toks] for (lineno, _), toks in zip(body, toks_per_row)],
            dtype=float,
        )

    # vectors
    out: dict[str, np.ndarray] = {}
    for name, first, width in groups:
        if width == 1:
            out[name] = a[:, first].copy()
        else:
            out[name] = a[:, first] + 1j * a[:, first + 1]

    # scale
    scale_name = groups[0][0]
    scale = out[scale_name]
    if np.iscomplexobj(scale):
        if np.any(scale.imag != 0):
            raise DataFileError(f"{spath}: scale {scale_name!r} has a non-zero imaginary part")
        scale = scale.real.copy()
        out[scale_name] = scale

    # one plot per file
    if np.any(np.diff(scale) < 0):
        k = int(np.argmax(np.diff(scale) < 0))
        raise DataFileError(
            f"{spath}: scale {scale_name!r} decreases at row {k + 2} "
            "(several plots in one file?)"
        )
    return out


def _is_number(tok: str) -> bool:
    try:
        float(tok)
    except ValueError:
        return False
    return True


def real_column(table: dict[str, np.ndarray], name: str, path: str = "") -> np.ndarray:
    """Column ``name`` as a real array, refusing a non-zero imaginary part."""
    where = f"{path}: " if path else ""
    if name not in table:
        raise DataFileError(
            f"{where}no column {name!r}; columns are {', '.join(repr(k) for k in table)}"
        )
    col = table[name]
    if np.iscomplexobj(col):
        if np.any(col.imag != 0):
            raise DataFileError(f"{where}column {name!r} is complex with a non-zero imaginary part")
        col = col.real.copy()
    return np.asarray(col, dtype=float)
