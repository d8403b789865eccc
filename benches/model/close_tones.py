#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# close_tones.py  model against the transistors, tones 40 MHz apart
# ----------------------------------------------------------------------------
from __future__ import annotations

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model  # noqa: E402
from lamband.errors import MeasurementError  # noqa: E402


def run(run_dir: str, corner: str) -> list[tuple[str, float]]:
    deck, _, _ = model.CLOSE["40"]
    outputs = model.outputs(deck, model.CLOSE_MODES)

    # The transistor run is the longest and needs no fit, so it runs beside it.
    model.log("transistor two tones 40 MHz apart, beside the fit")
    job = model.ngspice_start(model.compose(deck, run_dir, model.transistor_lines(), f"xtor_{deck}.sp"),
                              run_dir, outputs)
    try:
        params, _ = model.fit_model(run_dir, corner, wake=False)
    finally:
        model.ngspice_finish(run_dir, job)
    xtor = {mode: model.close_iip3_of(run_dir, "40", mode) for mode in model.CLOSE_MODES}

    model.log("model two tones 40 MHz apart")
    model.write_wrapper(run_dir, "lna_model.spice", corner, params)
    model.ngspice(model.compose(deck, run_dir, model.model_lines(run_dir, "lna_model.spice"), f"model_{deck}.sp"),
                  run_dir, outputs)
    found = {mode: model.close_iip3_of(run_dir, "40", mode) for mode in model.CLOSE_MODES}

    out = []
    for mode in model.CLOSE_MODES:
        out += [(f"iip3_40_{mode}_dbm", found[mode]), (f"iip3_40_{mode}_transistor_dbm", xtor[mode])]
    out.append(("iip3_40_error_db", max(abs(found[mode] - xtor[mode]) for mode in model.CLOSE_MODES)))
    return out


def main() -> int:
    try:
        run_dir = os.environ["SIGNOFF_DIR"]
        corner = os.environ["SIGNOFF_CORNER"]
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.path.isfile(os.environ.get(name, "")):
                raise model.BenchError(f"{name} does not name a file")
        lines = []
        for name, value in run(run_dir, corner):
            if not np.isfinite(value):
                raise model.BenchError(f"{name} is not finite")
            lines.append(f"{name} = {value:.7g}")
    except (KeyError, model.BenchError, MeasurementError, OSError) as exc:
        model.log(f"error: {exc}")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
