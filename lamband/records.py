# ----------------------------------------------------------------------------
# records.py  figures of the model records and the linearity check
# ----------------------------------------------------------------------------
from __future__ import annotations

import math
import os
import re

import numpy as np

from . import band as _band
from . import twotone as _twotone
from .errors import MeasurementError
from .io import TwoPort
from .sparam import db20

__all__ = ["s22_max_db", "spacing_record", "iip3_at_spacing", "difference", "low_gain_deck",
           "model_deck", "export_problem"]

GSEL_HIGH = re.compile(r"^(vgsel\s+gsel_drive\s+0\s+)\{vdd\}\s*$")
LNA_LINE  = re.compile(r"^\.include\s+circuits/lna\.spice\s*$")


def s22_max_db(tp: TwoPort, f_lo: float, f_hi: float, min_points: int = 3) -> float:
    """Greatest |S22| in dB over [f_lo, f_hi], edges interpolated in dB."""
    return _band.band_max(tp.f, db20(tp.s22), f_lo, f_hi, min_points, what=tp.path or "S22")[0]


# ============================================================================
# Two tones at a spacing
# ============================================================================
def spacing_record(spacing: float, settle: float, periods: int = 2):
    """Start and stop of a record of ``periods`` periods of the spacing after ``settle``."""
    if not (math.isfinite(spacing) and spacing > 0):
        raise MeasurementError(f"tone spacing must be positive, got {spacing}")
    if not (math.isfinite(settle) and settle >= 0):
        raise MeasurementError(f"settling time must be zero or more, got {settle}")
    if periods < 2:
        raise MeasurementError(f"a record needs at least 2 periods of the spacing, got {periods}")
    return settle, settle + periods / spacing


def iip3_at_spacing(t, v, f1: float, spacing: float, pin_dbm: float, settle: float,
                    periods: int = 2) -> float:
    """IIP3 in dBm of tones at ``f1`` and ``f1 + spacing``, from a coherent record after ``settle``."""
    start, stop = spacing_record(spacing, settle, periods)

    # Let the coherent record take the whole window, which float rounding of
    # periods / spacing could otherwise shorten by one period.
    stop += 1e-6 / spacing
    return _twotone.iip3(t, v, f1, f1 + spacing, pin_dbm, start, stop).iip3_dbm


# ============================================================================
# Model against the transistors
# ============================================================================
def difference(model_dbm, transistor_dbm, aim_db: float = 1.0):
    """Model less transistors in dB, and whether its size is within ``aim_db``."""
    for name, value in (("model", model_dbm), ("transistor", transistor_dbm)):
        if value is None or not math.isfinite(float(value)):
            raise MeasurementError(f"{name} figure is missing or not a number ({value})")
    delta = float(model_dbm) - float(transistor_dbm)
    return delta, abs(delta) <= aim_db


# ============================================================================
# Deck variants
# ============================================================================
def _replace_one(text: str, pattern, make, what: str) -> str:
    lines = text.splitlines()
    hits = [k for k, line in enumerate(lines) if pattern.match(line)]
    if len(hits) != 1:
        raise MeasurementError(f"deck holds {len(hits)} {what} lines, expected exactly one")
    k = hits[0]
    lines[k:k + 1] = make(lines[k])
    return "\n".join(lines) + "\n"


def low_gain_deck(text: str, title: str) -> str:
    """The deck with GSEL driven low and ``title`` as its first line."""
    if not text.startswith("*"):
        raise MeasurementError("deck has no title line")
    out = _replace_one(text, GSEL_HIGH, lambda line: [GSEL_HIGH.sub(r"\g<1>0", line)], "high-gain GSEL")
    return title + "\n" + out.split("\n", 1)[1]


def model_deck(text: str, model_lines: list[str], title: str) -> str:
    """The deck with the amplifier's circuit replaced by the model's lines."""
    if not text.startswith("*"):
        raise MeasurementError("deck has no title line")
    out = _replace_one(text, LNA_LINE, lambda line: list(model_lines), "circuits/lna.spice include")
    return title + "\n" + out.split("\n", 1)[1]


# ============================================================================
# Exported revision
# ============================================================================
def export_problem(root: str, commit: str) -> str | None:
    """Why ``root`` is not the export of ``commit`` in build/revision, or None."""
    if not re.fullmatch(r"[0-9a-f]{40}", commit or ""):
        return f"{commit!r} is not a full commit hash"
    parent, name = os.path.split(os.path.abspath(root))
    if os.path.basename(parent) != "revision" or len(name) < 7 or not commit.startswith(name):
        return f"{name} is not the export of commit {commit[:12]} in build/revision"
    return None
