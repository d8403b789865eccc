# ----------------------------------------------------------------------------
# test_post.py  command line figures, format and failures
# ----------------------------------------------------------------------------
import math
import os
import shutil

import numpy as np
import pytest

from lamband.post import format_figure, freq_token, parse_columns, parse_wakes
from lamband.errors import MeasurementError

from conftest import CASES, figure_dict, figures

BAND = ["--band", "7.125e9", "8.4e9"]
F0   = 7.7e9
T    = 1 / F0


def copy_cases(dst, *names):
    for n in names:
        shutil.copy(os.path.join(CASES, n), os.path.join(dst, n))
    return str(dst)


# ----------------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------------


def test_freq_token():
    assert freq_token(7.7e9) == "7g7"
    assert freq_token(8e9) == "8g"
    assert freq_token(7.125e9) == "7g125"


def test_format_figure_plain_and_never_nan():
    assert format_figure(15.234) == "15.234"
    assert format_figure(-2.0) == "-2"
    assert float(format_figure(1.2345678e-3)) == pytest.approx(1.234568e-3)

    # never NaN
    for bad in (float("nan"), float("inf")):
        with pytest.raises(MeasurementError):
            format_figure(bad)


def test_parse_wakes():
    w = parse_wakes("1e-9, 3e-7, hg; 4e-7,7e-7,LG; 8e-7,9e-7,mg")
    assert w == [(1e-9, 3e-7, "hg"), (4e-7, 7e-7, "lg"), (8e-7, 9e-7, "mg")]

    # the list's own name in its messages
    with pytest.raises(MeasurementError, match="change"):
        parse_wakes("3e-7,1e-9,hg", "change")

    # refused
    for bad in ("1e-9,3e-7", "1e-9,3e-7,mid", "3e-7,1e-9,hg", "a,b,hg", ""):
        with pytest.raises(MeasurementError):
            parse_wakes(bad)


def test_parse_columns_keeps_commas_inside_names():
    cols = parse_columns(["out=v(a,b),i_vdd=i(vdd)", "vce_q1=v(c1,e1)"], ("out", "i_vdd", "vce_q1"))
    assert cols == {"out": "v(a,b)", "i_vdd": "i(vdd)", "vce_q1": "v(c1,e1)"}
    with pytest.raises(MeasurementError):
        parse_columns(["bogus=v(x)"], ("out",))


# ----------------------------------------------------------------------------
# sparam / step
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("name", ["band_a.s2p", "band_b.s2p"])
def test_sparam_kind(post, name):
    status, out, err = post(["sparam", "--dir", CASES, "--file", name, *BAND])
    assert status == 0, err
    figs = figures(out)
    assert [n for n, _ in figs] == ["s21_min_db", "s11_max_db", "mu_min", "mu_gain_min", "s21_7g7_db"]
    d = dict(figs)
    assert d["s21_min_db"] == pytest.approx(15.0, abs=1e-4)
    assert d["s11_max_db"] == pytest.approx(-9.0, abs=1e-4)
    assert d["mu_min"] > 0

    # gain at every point
    assert d["mu_gain_min"] == pytest.approx(d["mu_min"], rel=1e-6)
    expect = 17.4 if name == "band_a.s2p" else 15.5 + 0.8 * (18 - 15.5)
    assert d["s21_7g7_db"] == pytest.approx(expect, abs=1e-4)


def test_sparam_kind_unstable(post):
    status, out, err = post(["sparam", "--dir", CASES, "--file", "stab_unstable.s2p",
                             "--band", "1e9", "3e9", "--freq", "2e9"])
    assert status == 0, err
    d = figure_dict(out)
    assert d["mu_min"] == pytest.approx(-2.0, rel=1e-5)
    assert d["mu_gain_min"] == pytest.approx(-2.0, rel=1e-5)
    assert "s21_2g_db" in d


def write_s2p(path, f, gain_db, mu_values):
    # S11 = S22 = 0, so mu = mu' = 1 / |S12 S21|
    rows = ["# Hz S RI R 50"]
    for freq, gain, m in zip(f, gain_db, mu_values):
        a = 10 ** (gain / 20)
        rows.append(f"{freq:.6e} 0 0 {a:.9e} 0 {1 / (m * a):.9e} 0 0 0")
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("wide", [["wide.s2p", "top.s2p"], ["top.s2p", "wide.s2p"]])
def test_sparam_kind_mu_gain_min_over_every_file(tmp_path, post, wide):
    copy_cases(tmp_path, "band_a.s2p")
    write_s2p(tmp_path / "top.s2p", [29.9e9, 30e9], [1.0, 1.0], [1.2, 1.15])

    # S21 falls through 0 dB at 22.5 GHz, where mu is 1.1. The 0.6 beyond
    # it has no gain.
    write_s2p(tmp_path / "wide.s2p", [1e9, 20e9, 25e9, 30e9], [20.0, 2.0, -2.0, -8.0], [1.5, 1.2, 1.0, 0.6])

    status, out, err = post(["sparam", "--file", "band_a.s2p", *BAND, "--wide", *wide], signoff_dir=tmp_path)
    assert status == 0, err
    d = figure_dict(out)
    assert d["mu_min"] == pytest.approx(0.6, rel=1e-6)
    assert d["mu_gain_min"] == pytest.approx(1.1, rel=1e-6)


def test_step_kind(post):
    status, out, err = post(["step", "--dir", CASES, "--high", "band_b.s2p", "--low", "band_a.s2p",
                             "--freq", "7.5e9"])
    assert status == 0, err
    figs = figures(out)
    assert [n for n, _ in figs] == ["step_db", "s21_hg_7g5_db", "s21_lg_7g5_db"]
    d = dict(figs)
    assert d["step_db"] == pytest.approx(0.5, abs=1e-4)
    assert d["s21_hg_7g5_db"] == pytest.approx(15.5, abs=1e-4)
    assert d["s21_lg_7g5_db"] == pytest.approx(15.0, abs=1e-4)


def test_step_kind_default_frequency(post):
    status, out, err = post(["step", "--dir", CASES, "--high", "band_a.s2p", "--low", "band_b.s2p"])
    assert status == 0, err
    d = figure_dict(out)
    # 17.4 dB against 15.5 + 0.8 * 2.5 dB at 7.7 GHz
    assert d["step_db"] == pytest.approx(-0.1, abs=1e-4)
    assert set(d) == {"step_db", "s21_hg_7g7_db", "s21_lg_7g7_db"}


# ----------------------------------------------------------------------------
# noise
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("name", ["noise_a.dat", "noise_b.dat"])
def test_noise_kind(post, name):
    status, out, err = post(["noise", "--dir", CASES, "--file", name, *BAND, "--rs", "50"])
    assert status == 0, err
    figs = figures(out)
    assert [n for n, _ in figs] == ["nf_max_db", "nf_7g7_db"]
    assert dict(figs)["nf_max_db"] == pytest.approx(3.6, abs=1e-5)


def test_noise_kind_rs(post):
    status, out, _ = post(["noise", "--dir", CASES, "--file", "noise_rs75.dat", *BAND, "--rs", "75"])
    assert status == 0
    assert figure_dict(out)["nf_max_db"] == pytest.approx(2.0, abs=1e-5)


@pytest.mark.parametrize("deck, loss", [("pad3db_noise.cir", 3.0), ("pad6db_noise.cir", 6.0)])
def test_noise_kind_on_ngspice_pads(tmp_path, ngspice, post, deck, loss):
    ngspice(deck, tmp_path)
    status, out, err = post(["noise", "--file", deck.replace(".cir", ".dat"), *BAND, "--rs", "50"],
                            signoff_dir=tmp_path)
    assert status == 0, err
    d = figure_dict(out)
    assert d["nf_max_db"] == pytest.approx(loss, abs=0.05)
    assert d["nf_7g7_db"] == pytest.approx(loss, abs=0.05)


def test_sparam_kind_on_ngspice_pad(tmp_path, ngspice, post):
    # A pad has no frequency of gain, so mu_gain_min is left out with a note
    # and the other figures are printed. Their values are checked in
    # test_sparam.py.
    ngspice("pad6db_sp.cir", tmp_path)
    status, out, err = post(["sparam", "--file", "pad6db.s2p", *BAND], signoff_dir=tmp_path)
    assert status == 0
    assert [n for n, _ in figures(out)] == ["s21_min_db", "s11_max_db", "mu_min", "s21_7g7_db"]
    assert figure_dict(out)["s21_min_db"] == pytest.approx(-6.0, abs=0.05)
    assert "mu_gain_min is not printed" in err


# ----------------------------------------------------------------------------
# burst
# ----------------------------------------------------------------------------


def write_wrdata(path, names, cols):
    with open(path, "w") as fh:
        fh.write(" " + " ".join(f"{n:<15s}" for n in names) + "\n")
        for row in zip(*cols):
            fh.write(" " + " ".join(f"{v: .8e}" for v in row) + " \n")


def bump(t, centre, width=2e-9):
    return np.exp(-(((t - centre) / width) ** 2))


def burst_columns(t, t_stop, edges, heights):
    """Supply current, Q2 emitter current and Q1 Vce with one bump per wake.

    The bump comes 5 ns after each edge, so that the extremes sit inside the
    windows and not at their ends.
    """
    ivdd = -(4e-3 + 1e-3 * t / t_stop)
    iq2 = 1e-3 + 2e-3 * t / t_stop
    vce = 1.2 - 0.4 * t / t_stop
    for e, h in zip(edges, heights):
        b = bump(t, e + 5e-9)
        ivdd = ivdd - 3e-3 * h * b
        iq2 = iq2 + 2e-3 * h * b
        vce = vce - 0.3 * h * b
    return ivdd, iq2, vce


def burst_file(path, taus, amps, edges, ends, extra=True, out_name="v(out)", heights=(1.0, 0.3)):
    rng = np.random.default_rng(7)
    t_stop = ends[-1]
    steps = rng.uniform(T / 40, T / 20, int(t_stop / (T / 40)) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = np.append(t[t < t_stop], t_stop)
    env = np.zeros_like(t)
    for tau, a, e, n in zip(taus, amps, edges, ends):
        on = (t >= e) & (t < n)
        env[on] = a * (1 - np.exp(-(t[on] - e) / tau))
    v = env * np.sin(2 * np.pi * F0 * t) + 0.75
    names, cols = ["time", out_name], [t, v]
    if extra:
        names += ["i(vdd)", "i_q2e", "vce_q1"]
        cols += list(burst_columns(t, t_stop, edges, heights))
    write_wrdata(path, names, cols)


def k1(tau, window=None):
    """Time to within 1 dB of the settled level for A (1 - exp(-t/tau)).

    With a window the settled level is the mean over its last 10 %, a little
    below A when tau is not small against the window.
    """
    m = 1.0
    if window is not None:
        a, b = 0.9 * window, window
        m = 1 - tau / (b - a) * (math.exp(-a / tau) - math.exp(-b / tau))
    return tau * math.log(1 / (1 - m * 10 ** (-1 / 20)))


@pytest.mark.parametrize("order", [0, 1])
def test_burst_kind_each_wake_its_own_figures(tmp_path, post, order):
    # unequal wakes, both orders
    taus = (10e-9, 30e-9)[:: 1 if order == 0 else -1]
    heights = (1.0, 0.3)[:: 1 if order == 0 else -1]
    edges, ends = (10e-9, 260e-9), (250e-9, 500e-9)
    amps = (0.05, 0.004)
    burst_file(tmp_path / "tran.dat", taus, amps, edges, ends, heights=heights)
    wakes = f"{edges[0]},{ends[0]},hg;{edges[1]},{ends[1]},lg"
    status, out, err = post(["burst", "--file", "tran.dat", "--tone", F0, "--vin-peak", 0.01,
                             "--wakes", wakes], signoff_dir=tmp_path)
    assert status == 0, err
    figs = figures(out)
    names = [n for n, _ in figs]
    assert names == ["t_wake_ns", "gain_hg_db", "i_vdd_peak_ma", "i_q2_emitter_peak_ma", "vce_q1_min_v",
                     "t_wake_ns", "gain_lg_db", "i_vdd_peak_ma", "i_q2_emitter_peak_ma", "vce_q1_min_v"]

    # wake times
    tw = [v for n, v in figs if n == "t_wake_ns"]
    assert tw[0] == pytest.approx(k1(taus[0], 240e-9) * 1e9, abs=0.03)
    assert tw[1] == pytest.approx(k1(taus[1], 240e-9) * 1e9, abs=0.03)
    assert abs(tw[0] - tw[1]) > 40  # the two wakes really differ

    # gains
    d = [dict(figs[:5]), dict(figs[5:])]
    assert d[0]["gain_hg_db"] == pytest.approx(20 * math.log10(5), abs=0.01)
    assert d[1]["gain_lg_db"] == pytest.approx(20 * math.log10(0.4), abs=0.01)

    # column extremes on a fine grid
    for w in range(2):
        tf = np.linspace(edges[w], ends[w], 400001)
        ivdd, iq2, vce = burst_columns(tf, ends[-1], edges, heights)
        assert d[w]["i_vdd_peak_ma"] == pytest.approx(np.max(np.abs(ivdd)) * 1e3, abs=1e-4)
        assert d[w]["i_q2_emitter_peak_ma"] == pytest.approx(np.max(iq2) * 1e3, abs=1e-4)
        assert d[w]["vce_q1_min_v"] == pytest.approx(np.min(vce), abs=1e-5)
    # bumps, not window ends
    assert abs(d[0]["i_vdd_peak_ma"] - d[1]["i_vdd_peak_ma"]) > 1.0


def test_burst_kind_settle_span_and_tolerance_options(tmp_path, post):
    burst_file(tmp_path / "tran.dat", (10e-9,), (0.05,), (10e-9,), (250e-9,), extra=False)
    base = ["burst", "--file", "tran.dat", "--tone", F0, "--vin-peak", 0.01, "--wakes", "10e-9,250e-9,hg"]

    # settling span
    status, out, err = post(base + ["--settle-span", "1e-10"], signoff_dir=tmp_path)
    assert status == 1 and out == "" and "too short" in err
    status, out, err = post(base + ["--settle-span", "20e-9"], signoff_dir=tmp_path)
    assert status == 0, err
    assert figure_dict(out)["t_wake_ns"] == pytest.approx(k1(10e-9) * 1e9, abs=0.03)

    # tolerance
    status, out, err = post(base + ["--tol-db", "0.5"], signoff_dir=tmp_path)
    assert status == 0, err
    expect = 10e-9 * math.log(1 / (1 - 10 ** (-0.5 / 20))) * 1e9
    assert figure_dict(out)["t_wake_ns"] == pytest.approx(expect, abs=0.03)


def test_burst_kind_without_optional_columns(tmp_path, post):
    burst_file(tmp_path / "tran.dat", (10e-9,), (0.05,), (10e-9,), (250e-9,), extra=False)
    status, out, err = post(["burst", "--file", "tran.dat", "--tone", F0, "--vin-peak", 0.01,
                             "--wakes", "10e-9,250e-9,hg"], signoff_dir=tmp_path)
    assert status == 0, err
    assert [n for n, _ in figures(out)] == ["t_wake_ns", "gain_hg_db"]


def test_burst_kind_requested_column_missing_fails(tmp_path, post):
    burst_file(tmp_path / "tran.dat", (10e-9,), (0.05,), (10e-9,), (250e-9,), extra=False)
    status, out, err = post(["burst", "--file", "tran.dat", "--tone", F0, "--vin-peak", 0.01,
                             "--wakes", "10e-9,250e-9,hg", "--columns", "i_vdd=i(vdd)"],
                            signoff_dir=tmp_path)
    assert status != 0 and out == ""
    assert "i(vdd)" in err


def test_burst_kind_column_mapping(tmp_path, post):
    burst_file(tmp_path / "tran.dat", (10e-9,), (0.05,), (10e-9,), (250e-9,), extra=False,
               out_name="v(x1.rfout)")
    argv = ["burst", "--file", "tran.dat", "--tone", F0, "--vin-peak", 0.01, "--wakes", "10e-9,250e-9,hg"]

    # default name missing
    status, out, err = post(argv, signoff_dir=tmp_path)
    assert status != 0 and "v(out)" in err and out == ""

    # named with --columns
    status, out, err = post(argv + ["--columns", "out=v(x1.rfout)"], signoff_dir=tmp_path)
    assert status == 0, err
    assert figure_dict(out)["t_wake_ns"] == pytest.approx(k1(10e-9) * 1e9, abs=0.05)


def test_burst_kind_absent_tone_fails_and_prints_nothing(tmp_path, post):
    # A good first wake must not reach stdout when the second has no tone.
    burst_file(tmp_path / "tran.dat", (10e-9, 10e-9), (0.05, 0.0), (10e-9, 260e-9), (250e-9, 500e-9))
    status, out, err = post(["burst", "--file", "tran.dat", "--tone", F0, "--vin-peak", 0.01,
                             "--wakes", "10e-9,250e-9,hg;260e-9,500e-9,lg"], signoff_dir=tmp_path)
    assert status != 0
    assert out == ""
    assert "wake 2" in err and "tone absent" in err


def change_burst_file(path, tau, edge, change, end):
    """A high-gain wake at ``edge``, then mid gain from ``change``: the tone
    falls from 50 mV to 25 mV with ``tau``, and Vce of Q1 dips by 0.3 V 5 ns
    after each edge."""
    rng = np.random.default_rng(3)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(T / 40, T / 20, int(end / (T / 40)) + 10))))
    t = np.append(t[t < end], end)
    env = np.where(t < edge, 0.0, 0.05 * (1 - np.exp(-(t - edge) / 2e-9)))
    after = t >= change
    env[after] = 0.025 * (1 + np.exp(-(t[after] - change) / tau))
    vce = 1.0 - 0.3 * bump(t, edge + 5e-9) - 0.5 * bump(t, change + 5e-9)
    write_wrdata(path, ["time", "v(out)", "vce_q1"], [t, env * np.sin(2 * np.pi * F0 * t) + 0.75, vce])


def test_burst_kind_changes_of_mode(tmp_path, post):
    change_burst_file(tmp_path / "tran.dat", 10e-9, 10e-9, 250e-9, 400e-9)
    argv = ["burst", "--file", "tran.dat", "--tone", F0, "--vin-peak", 0.01, "--wakes", "10e-9,250e-9,hg",
            "--changes", "250e-9,400e-9,mg"]
    status, out, err = post(argv, signoff_dir=tmp_path)
    assert status == 0, err
    figs = figures(out)
    assert [n for n, _ in figs] == ["t_wake_ns", "gain_hg_db", "vce_q1_min_v",
                                    "t_change_ns", "gain_change_mg_db", "vce_q1_min_v"]

    # settling after the change, its gain and its own Vce dip
    change = dict(figs[3:])
    assert change["t_change_ns"] == pytest.approx(10 * math.log(1 / (10 ** (1 / 20) - 1)), abs=0.05)
    assert change["gain_change_mg_db"] == pytest.approx(20 * math.log10(2.5), abs=0.01)
    assert change["vce_q1_min_v"] == pytest.approx(0.5, abs=1e-3)
    assert dict(figs[:3])["vce_q1_min_v"] == pytest.approx(0.7, abs=1e-3)

    # a window too short to give a settled level
    status, out, err = post(argv[:-1] + ["250e-9,252e-9,mg"], signoff_dir=tmp_path)
    assert status == 1 and out == "" and "change 1" in err

    # a mode that does not exist
    status, out, err = post(argv[:-1] + ["250e-9,400e-9,mid"], signoff_dir=tmp_path)
    assert status == 2 and out == "" and "change" in err


def test_burst_kind_on_ngspice(tmp_path, ngspice, post):
    ngspice("burst_env.cir", tmp_path)
    status, out, err = post(["burst", "--file", "burst_env.dat", "--tone", F0, "--vin-peak", 0.01,
                             "--wakes", "20e-9,200e-9,hg;220e-9,400e-9,lg"], signoff_dir=tmp_path)
    assert status == 0, err
    figs = figures(out)
    tw = [v for n, v in figs if n == "t_wake_ns"]
    assert len(tw) == 2
    assert tw[0] == pytest.approx(22.19, abs=0.05)
    # The settled level of wake 2 is 0.1 % below 20 mV, which moves its time.
    assert tw[1] == pytest.approx(55.24, abs=0.05)

    # gains and columns
    d1, d2 = dict(figs[:5]), dict(figs[5:])
    assert d1["gain_hg_db"] == pytest.approx(20 * math.log10(5), abs=0.01)
    assert d2["gain_lg_db"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert d1["i_vdd_peak_ma"] == pytest.approx(6.5, abs=1e-3)
    assert d2["i_vdd_peak_ma"] == pytest.approx(7.0, abs=1e-3)
    assert d2["i_q2_emitter_peak_ma"] == pytest.approx(4.0, abs=1e-3)
    assert d1["vce_q1_min_v"] == pytest.approx(0.95, abs=1e-3)


def pulse_burst_file(path, wakes):
    """Wakes of (edge, end, pulse rise, pulse fall, level in pulse, least level after it)."""
    rng = np.random.default_rng(5)
    t_stop = wakes[-1][1]
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(T / 40, T / 20, int(t_stop / (T / 40)) + 10))))
    t = np.append(t[t < t_stop], t_stop)
    env, fast = np.zeros_like(t), np.zeros_like(t)
    for edge, end, rise, fall, in_pulse, least in wakes:
        on = (t >= edge) & (t < end)
        gain = np.where(t < fall, in_pulse, 1.0) - (1 - least) * (t >= fall) * bump(t, fall + 10e-9, 4e-9)
        env[on] = 0.05 * (1 - np.exp(-(t[on] - edge) / 2e-9)) * gain[on]
        fast += 1.5 * np.clip(np.minimum(t - rise, fall - t) / 0.1e-9 + 0.5, 0.0, 1.0)
    write_wrdata(path, ["time", "v(out)", "v(x1.fast)"], [t, env * np.sin(2 * np.pi * F0 * t) + 0.75, fast])


def test_burst_kind_pulse_figures(tmp_path, post):
    # The second pulse is high from 250 ns, through power-down, as the one-shot idles
    wakes = ((10e-9, 250e-9, 12e-9, 112e-9, 0.8, 0.7), (260e-9, 500e-9, 250e-9, 342e-9, 0.9, 0.5))
    pulse_burst_file(tmp_path / "tran.dat", wakes)
    argv = ["burst", "--file", "tran.dat", "--tone", F0, "--vin-peak", 0.01,
            "--wakes", "10e-9,250e-9,hg;260e-9,500e-9,lg", "--columns", "pulse=v(x1.fast)"]
    status, out, err = post(argv, signoff_dir=tmp_path)
    assert status == 0, err
    figs = figures(out)
    assert [n for n, _ in figs] == ["t_wake_ns", "gain_hg_db", "pulse_ns", "tone_in_pulse_db", "tone_after_pulse_db",
                                    "t_wake_ns", "gain_lg_db", "pulse_ns", "tone_in_pulse_db", "tone_after_pulse_db"]
    for wake, values in zip(wakes, (dict(figs[:5]), dict(figs[5:]))):
        edge, _, rise, fall, in_pulse, least = wake
        assert values["pulse_ns"] == pytest.approx((fall - max(rise, edge)) * 1e9, abs=0.01)
        assert values["tone_in_pulse_db"] == pytest.approx(20 * math.log10(in_pulse), abs=0.01)
        assert values["tone_after_pulse_db"] == pytest.approx(20 * math.log10(least), abs=0.02)

    # a span longer than the 82 ns pulse of wake 2
    status, out, err = post(argv + ["--pulse-span", "90e-9"], signoff_dir=tmp_path)
    assert status == 1 and out == "" and "wake 2" in err and "shorter" in err


def test_burst_kind_pulse_missing_fails(tmp_path, post):
    burst_file(tmp_path / "tran.dat", (10e-9,), (0.05,), (10e-9,), (250e-9,), extra=False)
    status, out, err = post(["burst", "--file", "tran.dat", "--tone", F0, "--vin-peak", 0.01,
                             "--wakes", "10e-9,250e-9,hg", "--columns", "pulse=v(x1.fast)"],
                            signoff_dir=tmp_path)
    assert status == 1 and out == "" and "v(x1.fast)" in err


# ----------------------------------------------------------------------------
# swing
# ----------------------------------------------------------------------------


def test_swing_kind(tmp_path, post):
    from test_swing import LEVELS, drift_of, sweep

    sweep(tmp_path / "swing_hg.dat", decay={"vce_q3": 0.3, "vce_q1": 0.1})
    argv = ["swing", "--file", "swing_hg.dat", "--levels=" + ",".join(str(level) for level in LEVELS),
            "--vce", "vce_q1,vce_q2,vce_q3"]
    status, out, err = post(argv, signoff_dir=tmp_path)
    assert status == 0, err
    figs = figure_dict(out)
    assert list(figs) == ["p1db_in_dbm", "vce_max_v", "vce_q1_min_v", "gain_small_db", "vce_drift_mv", "gain_drift_db"]
    assert figs["gain_small_db"] == pytest.approx(20.0, abs=0.02)
    assert figs["vce_drift_mv"] == pytest.approx(drift_of(0.3) * 1e3, abs=0.2)
    assert figs["gain_drift_db"] < 0.01

    # levels out of step with the deck, and not numbers
    status, out, err = post(argv[:3] + ["--levels=-40,-30"] + argv[4:], signoff_dir=tmp_path)
    assert status == 1 and out == "" and "held" in err
    status, out, err = post(argv[:3] + ["--levels=-40,high"] + argv[4:], signoff_dir=tmp_path)
    assert status == 2 and out == ""


# ----------------------------------------------------------------------------
# twotone
# ----------------------------------------------------------------------------


def test_twotone_kind(tmp_path, post):
    # cubic, intercept 0.1 V peak
    t = np.arange(0, 260e-9, 1 / (7.71e9 * 25))
    a, a1, aip3 = 1e-3, 10.0, 0.1
    a3 = -4 / 3 * a1 / aip3**2
    x = a * np.cos(2 * np.pi * 7.7e9 * t) + a * np.cos(2 * np.pi * 7.71e9 * t)
    write_wrdata(tmp_path / "tt.dat", ["time", "v(out)"], [t, a1 * x + a3 * x**3])
    status, out, err = post(["twotone", "--file", "tt.dat", "--f1", "7.7e9", "--f2", "7.71e9",
                             "--pin-dbm", "-50", "--start", "50e-9", "--stop", "250e-9"],
                            signoff_dir=tmp_path)
    assert status == 0, err
    figs = figures(out)
    assert [n for n, _ in figs] == ["iip3_dbm"]
    assert figs[0][1] == pytest.approx(-10.0, abs=0.2)


def test_twotone_kind_on_ngspice(tmp_path, ngspice, post):
    ngspice("twotone_cubic.cir", tmp_path)
    status, out, err = post(["twotone", "--file", "twotone_cubic.dat", "--f1", "7.7e9", "--f2", "7.71e9",
                             "--pin-dbm", "-50", "--start", "50e-9", "--stop", "250e-9"],
                            signoff_dir=tmp_path)
    assert status == 0, err
    assert figure_dict(out)["iip3_dbm"] == pytest.approx(-10.0, abs=0.2)


# ----------------------------------------------------------------------------
# failures
# ----------------------------------------------------------------------------


BROKEN_S2P = ["does_not_exist.s2p", "empty.s2p", "garbled_number.s2p", "garbled_columns.s2p",
              "no_option.s2p", "nan.s2p", "one_point.s2p", "truncated.s2p"]
BROKEN_DAT = ["does_not_exist.dat", "empty.dat", "header_only.dat", "one_row.dat", "garbled_row.dat",
              "garbled_token.dat", "nan.dat", "no_header.dat", "two_plots.dat"]


@pytest.mark.parametrize("name", BROKEN_S2P + ["short_lo.s2p", "short_hi.s2p", "sparse.s2p"])
def test_sparam_kind_fails_cleanly(post, name):
    status, out, err = post(["sparam", "--dir", CASES, "--file", name, *BAND])
    assert status == 1
    assert out == ""
    assert err.startswith("lamband.post sparam: error:") and name in err


@pytest.mark.parametrize("name", BROKEN_S2P)
def test_step_kind_fails_cleanly(post, name):
    for argv in (["--high", name, "--low", "band_a.s2p"], ["--high", "band_a.s2p", "--low", name]):
        status, out, err = post(["step", "--dir", CASES, *argv])
        assert status == 1 and out == "" and name in err


@pytest.mark.parametrize("name", BROKEN_DAT + ["noise_short.dat"])
def test_noise_kind_fails_cleanly(post, name):
    status, out, err = post(["noise", "--dir", CASES, "--file", name, *BAND])
    assert status == 1
    assert out == ""
    assert err.startswith("lamband.post noise: error:")


def test_noise_kind_wrong_table_fails(post):
    status, out, err = post(["noise", "--dir", CASES, "--file", "names.dat", *BAND])
    assert status == 1 and out == "" and "frequency" in err


@pytest.mark.parametrize("name", BROKEN_DAT)
def test_burst_and_twotone_fail_cleanly(post, name):
    status, out, err = post(["burst", "--dir", CASES, "--file", name, "--tone", "7.7e9",
                             "--vin-peak", "0.01", "--wakes", "0,1e-7,hg"])
    assert status == 1 and out == "" and err.startswith("lamband.post burst: error:")
    status, out, err = post(["twotone", "--dir", CASES, "--file", name, "--f1", "7.7e9", "--f2",
                             "7.71e9", "--pin-dbm", "-30", "--start", "0", "--stop", "2e-7"])
    assert status == 1 and out == "" and err.startswith("lamband.post twotone: error:")


def test_run_folder_from_env_then_dir(tmp_path, post):
    copy_cases(tmp_path, "band_a.s2p")
    # SIGNOFF_DIR alone
    status, out, _ = post(["sparam", "--file", "band_a.s2p", *BAND], signoff_dir=tmp_path)
    assert status == 0 and figure_dict(out)["s21_min_db"] == pytest.approx(15.0, abs=1e-4)
    # --dir alone
    status, out, _ = post(["sparam", "--dir", tmp_path, "--file", "band_a.s2p", *BAND])
    assert status == 0
    # SIGNOFF_DIR wins over --dir
    other = tmp_path / "other"
    other.mkdir()
    status, out, err = post(["sparam", "--dir", other, "--file", "band_a.s2p", *BAND], signoff_dir=tmp_path)
    assert status == 0 and "ignored" in err
    # neither
    status, out, err = post(["sparam", "--file", "band_a.s2p", *BAND])
    assert status == 2 and out == "" and "SIGNOFF_DIR" in err
    # missing folder
    status, out, err = post(["sparam", "--file", "band_a.s2p", *BAND], signoff_dir=tmp_path / "nope")
    assert status == 2 and "does not exist" in err


def test_bad_command_line_exits_2(post):
    status, out, err = post(["sparam", "--dir", CASES, "--file", "band_a.s2p"])  # no --band
    assert status == 2 and out == ""

    # unknown kind
    status, out, err = post(["nonsense"])
    assert status == 2


def test_real_module_entry_point(post_subprocess, tmp_path):
    """python3 -m lamband.post, as the benches run it, from the project root."""
    copy_cases(tmp_path, "band_a.s2p", "empty.s2p")

    # good file
    rc, out, err = post_subprocess(["sparam", "--file", "band_a.s2p", *BAND], signoff_dir=tmp_path)
    assert rc == 0, err
    assert figure_dict(out)["s21_min_db"] == pytest.approx(15.0, abs=1e-4)

    # empty and missing files
    rc, out, err = post_subprocess(["sparam", "--file", "empty.s2p", *BAND], signoff_dir=tmp_path)
    assert rc == 1 and out == "" and "empty" in err
    rc, out, err = post_subprocess(["sparam", "--file", "missing.s2p", *BAND], signoff_dir=tmp_path)
    assert rc == 1 and out == "" and "not found" in err
