# ----------------------------------------------------------------------------
# test_fit.py  model fit on two-ports and steps of known answer
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess

import numpy as np
import pytest
import skrf

from lamband import fit, settle, twotone
from lamband.errors import MeasurementError
from lamband.io import read_wrdata

from conftest import NGSPICE, ROOT

F = np.linspace(6e9, 9.5e9, 36)

INPUT  = {"g_in": 1.6e-3, "c_in": 110e-15, "r_in": 150.0, "l_in": 0.3e-9, "c_pi": 0.2e-12}
OUTPUT = {"g_t": 3.5e-3, "c_t": 250e-15, "l_t": 0.75e-9, "c_1": 0.7e-12, "c_2": 0.12e-12,
          "r_ser": 11.0, "r_sh": 800.0}
GM = 0.2
C_F = 1.2e-15
R_F = 300.0


def synthetic_s(f=F, p_in=INPUT, p_out=OUTPUT, gm=GM, c_f=0.0, r_f=R_F):
    """S-parameters on 50 ohm of the model's two-port, unilateral with c_f = 0."""
    return skrf.network.y2s(fit.model_y({**p_in, **p_out, "gm": gm, "c_f": c_f, "r_f": r_f}, f), 50.0)


# ============================================================================
# Networks
# ============================================================================
def test_s_to_y_of_a_series_resistor():
    # 100 ohm in series: S11 = S21 = 0.5, Y11 = 10 mS, Y21 = -10 mS
    s = np.array([[[0.5, 0.5], [0.5, 0.5]]] * 3, complex)
    y = fit.s_to_y(s)
    assert y[0, 0, 0] == pytest.approx(0.01)
    assert y[0, 1, 0] == pytest.approx(-0.01)


def test_output_transfer_is_the_tap_divider_at_low_loss():
    # With no tank loss, no port resistors and c_2 >> c_1, the short takes
    # almost all of the current that the tank does not.
    p = dict(OUTPUT, g_t=0.0, r_ser=1e-7, r_sh=1e12)
    w = 2 * np.pi * F
    y_tank = 1j * w * p["c_t"] + 1 / (1j * w * p["l_t"])
    expected = 1j * w * p["c_1"] / (y_tank + 1j * w * p["c_1"])
    assert np.allclose(fit.output_transfer(p, F), expected, rtol=1e-3)


# ============================================================================
# Known two-port
# ============================================================================
def test_input_fit_recovers_its_elements():
    y = fit.s_to_y(synthetic_s())
    p = fit.fit_input(F, y[:, 0, 0])
    for key, value in INPUT.items():
        assert p[key] == pytest.approx(value, rel=1e-3), key
    assert p["y11_rms"] < 1e-6


def test_output_fit_recovers_the_admittance():
    # The tap network has near-equivalent forms, so the admittance is the answer.
    y = fit.s_to_y(synthetic_s())
    p = fit.fit_output(F, y[:, 1, 1])
    assert np.allclose(fit.output_admittance(p, F), y[:, 1, 1], rtol=1e-4)
    assert p["y22_rms"] < 1e-4


def test_two_port_with_reverse_coupling_recovered():
    # The tap network is found only up to its near-equivalent forms, which
    # scale gm and the branch together, so the input and the matrices are the
    # answer. The input comes through the branch fitted to Y12 in those
    # forms, and so holds to 1e-4.
    y = fit.s_to_y(synthetic_s(c_f=C_F))
    p = fit.fit_two_port(F, y, 7.7e9)
    for key, value in INPUT.items():
        assert p[key] == pytest.approx(value, rel=1e-4), key
    assert np.allclose(fit.model_y(p, F), y, rtol=1e-4, atol=1e-9)
    assert p["y21_spread_db"] < 1e-3


def test_input_fit_from_another_start_agrees():
    y = fit.s_to_y(synthetic_s(c_f=70e-15, r_f=1.2e3))
    first = fit.fit_two_port(F, y, 7.7e9)
    again = fit.fit_two_port(F, y, 7.7e9, input_start={**INPUT, "c_pi": 2 * INPUT["c_pi"]})
    for key in fit.INPUT_KEYS + ("gm",):
        assert again[key] == pytest.approx(first[key], rel=1e-3), key
    with pytest.raises(KeyError):
        fit.fit_two_port(F, y, 7.7e9, input_start={"g_in": 1e-3})


def test_reverse_coupling_twice_as_large():
    one = fit.fit_two_port(F, fit.s_to_y(synthetic_s(c_f=C_F)), 7.7e9)
    two = fit.fit_two_port(F, fit.s_to_y(synthetic_s(c_f=2 * C_F)), 7.7e9)
    assert two["c_f"] / one["c_f"] == pytest.approx(2, rel=1e-3)


def test_resistive_feedback_that_sets_the_match_recovered():
    # 1.2 kohm and 70 fF from the tank, as drawn: the branch's part of Y11
    # is larger than the input's own conductance, and the fit takes it in.
    # The branch scales with the tap's near-equivalent forms, so the matrices
    # are the answer: Y11, Y12 and Y22 closely, and Y21, which those forms
    # carry to the tap less exactly, to 1 %. A fit of Y11 without the branch
    # misses.
    y = fit.s_to_y(synthetic_s(c_f=70e-15, r_f=1.2e3))
    p = fit.fit_two_port(F, y, 7.7e9)
    m = fit.model_y(p, F)
    for i, j in ((0, 0), (0, 1), (1, 1)):
        assert np.allclose(m[:, i, j], y[:, i, j], rtol=1e-4, atol=1e-9), (i, j)
    assert np.allclose(m[:, 1, 0], y[:, 1, 0], rtol=1e-2)
    assert p["y11_rms"] < 1e-4
    with pytest.raises(MeasurementError, match="misses"):
        fit.fit_input(F, y[:, 0, 0])


def test_negative_reverse_coupling_fails():
    y = fit.s_to_y(synthetic_s(c_f=C_F))
    with pytest.raises(MeasurementError, match="not a capacitance"):
        fit.fit_reverse(F, -y[:, 0, 1], OUTPUT)


def test_gm_recovered_with_no_spread():
    y = fit.s_to_y(synthetic_s())
    gm, spread = fit.fit_gm(F, y[:, 1, 0], INPUT, OUTPUT, 7.7e9)
    assert gm == pytest.approx(GM, rel=1e-9)
    assert spread < 1e-9


def test_gm_twice_as_large():
    y = fit.s_to_y(synthetic_s(gm=2 * GM))
    gm, _ = fit.fit_gm(F, y[:, 1, 0], INPUT, OUTPUT, 7.7e9)
    assert gm == pytest.approx(2 * GM, rel=1e-9)


def test_gm_spread_of_a_sloped_y21():
    y21 = fit.s_to_y(synthetic_s())[:, 1, 0] * (F / 7.7e9)
    gm, spread = fit.fit_gm(F, y21, INPUT, OUTPUT, 7.7e9)
    assert gm == pytest.approx(GM, rel=1e-9)
    assert spread == pytest.approx(20 * np.log10(7.7 / 6.0), rel=1e-6)


def test_gm_reference_outside_the_sweep_fails():
    y = fit.s_to_y(synthetic_s())
    with pytest.raises(MeasurementError, match="outside"):
        fit.fit_gm(F, y[:, 1, 0], INPUT, OUTPUT, 10e9)


# ============================================================================
# Garbled input
# ============================================================================
def test_nan_in_y11_fails():
    y11 = fit.s_to_y(synthetic_s())[:, 0, 0].copy()
    y11[4] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        fit.fit_input(F, y11)


def test_too_few_points_fail():
    y11 = fit.s_to_y(synthetic_s())[:, 0, 0]
    with pytest.raises(MeasurementError, match="points"):
        fit.fit_input(F[:5], y11[:5])


def test_frequencies_out_of_order_fail():
    y11 = fit.s_to_y(synthetic_s())[:, 0, 0]
    with pytest.raises(MeasurementError, match="rising"):
        fit.fit_input(F[::-1], y11)


def test_admittance_no_network_fits_fails():
    rng = np.random.default_rng(3)
    y11 = 0.02 * (rng.normal(size=len(F)) + 1j * rng.normal(size=len(F)))
    with pytest.raises(MeasurementError, match="misses"):
        fit.fit_input(F, y11)


def test_s_matrix_of_wrong_shape_fails():
    with pytest.raises(MeasurementError, match="shape"):
        fit.s_to_y(np.zeros((4, 3, 3)))


# ============================================================================
# Noise weights
# ============================================================================
def test_noise_weights_recovered():
    f = F / 1e9
    units = np.column_stack([np.ones_like(f), 0.1 * f**2, 1 / f])
    target = units @ np.array([0.3, 0.0, 2.0])
    weights, error = fit.fit_noise(target, units)
    assert weights == pytest.approx([0.3, 0.0, 2.0], abs=1e-9)
    assert error < 1e-9


def test_noise_target_below_the_model_fails():
    units = np.ones((10, 3))
    with pytest.raises(MeasurementError, match="no noisier"):
        fit.fit_noise(-np.ones(10), units)


def test_noise_nan_fails():
    units = np.ones((10, 3))
    target = np.ones(10)
    target[2] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        fit.fit_noise(target, units)


# ============================================================================
# Wake time constant
# ============================================================================
F0 = 7.7e9


def first_order_wake(tau, t_edge=20e-9, t_end=300e-9):
    t = np.arange(0.0, t_end, 1 / F0 / 20)
    t = np.append(t, t_end)
    envelope = np.where(t > t_edge, 1 - np.exp(-(t - t_edge) / tau), 0.0)
    return t, 0.01 * envelope * np.sin(2 * np.pi * F0 * t)


def test_wake_tau_of_an_endless_window():
    # 1 - exp(-t / tau) is 1 dB low at tau ln(1 / (1 - 10^(-1/20))) = 2.2187 tau
    tau = 50e-9
    assert fit.wake_tau(2.2187 * tau) == pytest.approx(tau, rel=1e-4)


@pytest.mark.parametrize("tau", [40e-9, 88e-9])
def test_wake_tau_from_a_measured_step(tau):
    # The wake bench takes the settled level over the last 10 % of its
    # window, so the time constant is solved against that level.
    t, v = first_order_wake(tau)
    r = settle.settling_time(t, v, F0, 20e-9, 300e-9)
    found = fit.wake_tau(r.t_settle, settle_at=0.95 * 280e-9)
    assert found == pytest.approx(tau, rel=0.01)


def test_wake_tau_bad_input_fails():
    with pytest.raises(MeasurementError):
        fit.wake_tau(0.0)
    with pytest.raises(MeasurementError, match="no first-order"):
        fit.wake_tau(300e-9, settle_at=266e-9)


# ============================================================================
# Base node, output exponential and swing limit
# ============================================================================
BASE = {"r_lf": 3.2e3, "r_s": 45.0, "c_lf": 2.1e-12}


def test_base_node_network_recovered():
    f = np.logspace(6, 9, 61)
    p = fit.fit_baseband(f, fit.baseband_impedance(BASE, f))
    for key, value in BASE.items():
        assert p[key] == pytest.approx(value, rel=1e-3)


def test_base_node_twice_the_resistance():
    f = np.logspace(6, 9, 61)
    p = fit.fit_baseband(f, fit.baseband_impedance({**BASE, "r_lf": 6.4e3}, f))
    assert p["r_lf"] == pytest.approx(6.4e3, rel=1e-3)


def test_base_node_of_an_inductor_fails():
    f = np.logspace(6, 9, 61)
    with pytest.raises(MeasurementError, match="misses"):
        fit.fit_baseband(f, 50 + 2j * np.pi * f * 1e-6)


def test_base_node_nan_fails():
    f = np.logspace(6, 9, 61)
    z = fit.baseband_impedance(BASE, f)
    z[5] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        fit.fit_baseband(f, z)


# Synthetic stage: y = v (exp(x / v) - 1) with x the two tones plus a base
# node of resistance r and a pole at 50 MHz, fed by the nonlinear part of a
# base current i_b (exp(x / v) - 1 - x / v). To second order the node holds
# -k a^2 at the tone spacing, k = z i_b / (2 v^2), and Volterra gives an
# intercept amplitude of 2 sqrt(2) v / sqrt(abs(1 - 4 v k)).
F1, F2 = 1.0e9, 1.0025e9
SETTLE, RECORD_LENGTH = 20e-9, 800e-9
AMPLITUDE = 2e-3


def dbm(amplitude):
    return 10 * np.log10(amplitude**2 / 100 / 1e-3)


def volterra_iip3_dbm(v, k):
    return dbm(2 * np.sqrt(2) * v / np.sqrt(abs(1 - 4 * v * k)))


def base_node_k(v, r, i_b):
    z = r / (1 + 1j * (F2 - F1) / 50e6)
    return z * i_b / (2 * v**2)


def synthetic_iip3(v, r=0.0, i_b=0.0):
    dt = 25e-12
    t = np.arange(0.0, SETTLE + RECORD_LENGTH + 2 * dt, dt)
    drive = AMPLITUDE * (np.cos(2 * np.pi * F1 * t) + np.cos(2 * np.pi * F2 * t))
    node = np.zeros_like(t)
    if r > 0:
        c = 1 / (2 * np.pi * 50e6 * r)

        def slope(x_bb, x_in):
            x = x_in + x_bb
            return (-x_bb / r - i_b * (np.expm1(x / v) - x / v)) / c

        for n in range(len(t) - 1):
            half = node[n] + 0.5 * dt * slope(node[n], drive[n])
            node[n + 1] = node[n] + dt * slope(half, 0.5 * (drive[n] + drive[n + 1]))
    y = v * np.expm1((drive + node) / v)
    return twotone.iip3(t, y, F1, F2, dbm(AMPLITUDE), SETTLE, SETTLE + RECORD_LENGTH).iip3_dbm


def test_exponential_stage_meets_its_closed_form():
    assert synthetic_iip3(0.04) == pytest.approx(volterra_iip3_dbm(0.04, 0.0), abs=0.05)


@pytest.mark.parametrize("r, i_b", [(6000.0, 1e-5), (1000.0, 1e-5)])
def test_base_node_moves_the_intercept_as_volterra_says(r, i_b):
    # 4 v k near 3 lowers the intercept by 3 dB, near 0.5 raises it by 3 dB
    k = base_node_k(0.04, r, i_b)
    found = synthetic_iip3(0.04, r, i_b)
    assert found == pytest.approx(volterra_iip3_dbm(0.04, k), abs=0.2)
    assert abs(found - volterra_iip3_dbm(0.04, 0.0)) > 2.5


def test_scale_found_for_a_target_intercept():
    target = volterra_iip3_dbm(0.05, 0.0)
    scales, iip3 = fit.scale_to_iip3(lambda s: {"hg": synthetic_iip3(s["hg"])}, {"hg": 0.02}, {"hg": target})
    assert scales["hg"] == pytest.approx(0.05, rel=0.01)
    assert iip3["hg"] == pytest.approx(target, abs=0.05)


def test_scale_found_with_a_base_node():
    # 4 v k = 0.5 at 0.05 V, so the exponential needs 0.039 V for the
    # intercept that it alone gives at 0.05 V
    def run(scales):
        return {"lg": volterra_iip3_dbm(scales["lg"], 2.5)}

    target = volterra_iip3_dbm(0.05, 0.0)
    scales, _ = fit.scale_to_iip3(run, {"lg": 0.05}, {"lg": target})
    assert scales["lg"] == pytest.approx((np.sqrt(0.025**2 + 0.01) - 0.025) / 2, rel=0.01)


def test_scale_that_never_moves_the_intercept_fails():
    with pytest.raises(MeasurementError, match="after 6 runs"):
        fit.scale_to_iip3(lambda s: {"hg": -20.0}, {"hg": 0.05}, {"hg": -5.0})


def test_scale_with_a_missing_mode_fails():
    with pytest.raises(MeasurementError, match="targets"):
        fit.scale_to_iip3(lambda s: s, {"hg": 0.05}, {"hg": -5.0, "lg": -5.0})
    with pytest.raises(MeasurementError, match="finite"):
        fit.scale_to_iip3(lambda s: s, {"hg": 0.05}, {"hg": float("nan")})


def limiter_loss_db(swing, amplitude=0.5):
    """Gain lost by a sine of ``amplitude`` through swing * tanh(x / swing)."""
    phase = np.linspace(0, 2 * np.pi, 512, endpoint=False)
    y = swing * np.tanh(amplitude * np.sin(phase) / swing)
    fundamental = 2 * abs(np.mean(y * np.exp(-1j * phase)))
    return float(20 * np.log10(amplitude / fundamental))


def test_limiter_swing_recovered():
    target = {"hg": limiter_loss_db(0.3), "lg": limiter_loss_db(0.8)}
    runs = []

    def run(limits):
        runs.append(limits)
        return {mode: limiter_loss_db(v) for mode, v in limits.items()}

    limits, loss = fit.swing_for_compression(run, target, 0.01, 30.0, tol_db=0.01, rounds=30)
    assert limits["hg"] == pytest.approx(0.3, rel=0.02)
    assert limits["lg"] == pytest.approx(0.8, rel=0.02)
    assert loss["hg"] == pytest.approx(target["hg"], abs=0.01)


def test_stage_that_compresses_alone_keeps_no_limit():
    def run(limits):
        return {"hg": limiter_loss_db(limits["hg"]) + 2.0}

    limits, _ = fit.swing_for_compression(run, {"hg": 1.0}, 0.01, 30.0)
    assert limits["hg"] == 30.0


def test_limit_too_wide_to_reach_the_loss_fails():
    with pytest.raises(MeasurementError, match="less than the target"):
        fit.swing_for_compression(lambda s: {"hg": limiter_loss_db(s["hg"])}, {"hg": 20.0}, 0.5, 30.0)


def test_limiter_garbled_loss_fails():
    with pytest.raises(MeasurementError, match="no gain loss"):
        fit.swing_for_compression(lambda s: {"hg": float("nan")}, {"hg": 1.0}, 0.01, 30.0)


# ============================================================================
# Verilog-A model against the fit's equations
# ============================================================================
MODEL_DECK = """* model two-port on 50 ohm ports
.control
pre_osdi {osdi}
.endc
.model lna_fit lamband_lna {card}
vdd     vdd   0            1.5
ven     en    0            1.5
vgsel   gsel  0            {gsel}
vgmid   gmid  0            {gmid}
riref   iref  0            5k
vport1  rfin  0            dc 0 ac 1 portnum 1 z0 50
vport2  rfout 0            dc 0 ac 1 portnum 2 z0 50
nlna    rfin rfout vdd 0 iref en gsel gmid  lna_fit
.control
set wr_singlescale
set wr_vecnames
sp lin 36 6e9 9.5e9
wrdata sp.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
"""


@pytest.mark.skipif(shutil.which("openvaf") is None, reason="openvaf is not installed")
# mode, GSEL and GMID; GMID counts only in high gain
@pytest.mark.parametrize("mode, gsel, gmid", [("hg", 1.5, 0), ("mg", 1.5, 1.5), ("lg", 0, 0), ("lg", 0, 1.5)])
def test_verilog_a_model_matches_the_fit_equations(tmp_path, mode, gsel, gmid):
    osdi = tmp_path / "lna.osdi"
    subprocess.run(["openvaf", os.path.join(ROOT, "model", "lna.va"), "-o", str(osdi)],
                   check=True, capture_output=True)
    # the other modes carry different values, which must not leak in
    values = {}
    for scale, other in zip((2, 3), [m for m in ("hg", "mg", "lg") if m != mode]):
        values.update({f"{other}_{k}": scale * v for k, v in {**INPUT, **OUTPUT}.items()})
    values.update({f"{mode}_{k}": v for k, v in {**INPUT, **OUTPUT, "gm": GM, "c_f": C_F, "r_f": R_F}.items()})
    card = " ".join(f"{k}={v:.9g}" for k, v in values.items())
    deck = tmp_path / "model.sp"
    deck.write_text(MODEL_DECK.format(osdi=osdi, card=card, gsel=gsel, gmid=gmid))
    proc = subprocess.run([NGSPICE, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                          timeout=60)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    tab = read_wrdata(tmp_path / "sp.dat")
    s = np.zeros((36, 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = tab["s_1_1"], tab["s_2_1"], tab["s_1_2"], tab["s_2_2"]
    expected = synthetic_s(c_f=C_F)
    # The enable state settles to tanh(15)^2 of full, about 1 - 4e-13.
    assert np.allclose(s, expected, rtol=1e-6, atol=1e-9)
