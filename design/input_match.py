# ----------------------------------------------------------------------------
# input_match.py  choice of Lb and Le from noise and gain circles
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lamband import circles                   # noqa: E402
from lamband.io import read_wrdata            # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "input_match"
MODELS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
BAND = (7.125e9, 8.4e9)
CENTRE = 7.7e9
LE_SWEEP = [155e-12, 170e-12, 195e-12, 225e-12, 260e-12]
LB_SWEEP = np.arange(0.6e-9, 2.21e-9, 0.02e-9)
WORKERS = 4

# lengths of the 1 um wide rppd input shunt, with 0 for no shunt
SHUNT_SWEEP = [1.75e-6, 2.1e-6, 2.45e-6, 2.8e-6, 3.5e-6, 4.5e-6, 0.0]
S11_TARGET = -9.0
NF_TIE = 0.05
SCHEMATIC = ["circuits/cascode.spice", "circuits/bias.spice", "circuits/control.spice", "circuits/decoupling.spice",
             "circuits/lna_core.spice"]
CORE = SCHEMATIC

# corners and simulator options as the sign-off runs them
CORNERS = {corner["name"]: corner for corner in
           tomllib.loads((ROOT / "signoff/lna.limits.toml").read_text())["corner"]}
OPTIONS = tomllib.loads((ROOT / "signoff/lna.toml").read_text())["spice"]["options"]


def header(name):
    corner = CORNERS[name]
    models = MODELS / "models"
    lines = [f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
             f".lib {models}/cornerMOShv.lib mos_{corner['process']}"]
    lines += [f".lib {models}/corner{part.upper()}.lib {part}_{corner.get(part, 'typ')}" for part in ("res", "cap", "hbt")]
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}", f".option {OPTIONS}"]
    return "\n".join(lines) + "\n"


# ============================================================================
# ngspice
# ============================================================================
def ngspice(name, body, corner):
    WORK.mkdir(parents=True, exist_ok=True)
    init = ["set num_threads=1", "set ng_nomodcheck"]
    init += [f"osdi {path}" for path in sorted((MODELS / "osdi").glob("*.osdi"))]
    # written aside and renamed, since every worker reads it at start-up
    partial = WORK / f".spiceinit.{threading.get_ident()}"
    partial.write_text("\n".join(init) + "\n")
    os.replace(partial, WORK / ".spiceinit")
    deck = WORK / f"{name}.sp"
    deck.write_text(f"* {name}\n{header(corner)}{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=WORK, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(WORK)))
    log = done.stdout + done.stderr
    (WORK / f"{name}.log").write_text(log)
    if done.returncode or re.search(r"(?im)^\s*error", log):
        raise SystemExit(f"ngspice failed on {deck}, see {name}.log")


def tag(le, shunt):
    return f"le{le * 1e12:.0f}p_rin{shunt * 1e7:.0f}"


def includes(le, shunt):
    # Le and the input shunt are swept by rewriting their lines in a copy of
    # the top level
    text = (ROOT / "circuits/lna.spice").read_text()
    text, count = re.subn(r"(?m)^(xle\s.*\bl=)\S+", rf"\g<1>{le * 1e12:.1f}p", text)
    if count != 1:
        raise SystemExit("circuits/lna.spice: no single Le line to sweep")
    replacement = rf"\g<1>{shunt * 1e6:.2f}u" if shunt else "* no input shunt"
    pattern = r"(?m)^(xrin\s.*\bl=)\S+" if shunt else r"(?m)^xrin\s.*$"
    text, count = re.subn(pattern, replacement, text)
    if count != 1:
        raise SystemExit("circuits/lna.spice: no single input shunt line to sweep")
    WORK.mkdir(parents=True, exist_ok=True)
    swept = WORK / f"lna_{tag(le, shunt)}.spice"

    # written aside and renamed, since parallel runs read the same file
    partial = swept.with_suffix(f".{threading.get_ident()}")
    partial.write_text(text)
    os.replace(partial, swept)
    files = [ROOT / file for file in CORE] + [ROOT / "circuits/coils.spice",
             ROOT / "circuits/input_network.spice", ROOT / "benches/fixture.spice"]
    return "\n".join(f".include {file}" for file in files) + f"\n.include {swept}\n"


def core_two_port(le, shunt, gsel, corner):
    """S-parameters and noise parameters of RFIN to RFOUT in one gain mode."""
    name = f"core_{tag(le, shunt)}_{'hg' if gsel else 'lg'}_{corner}"
    ngspice(name, includes(le, shunt) + f"""
vdd     vdd   0            {{vdd}}
xiref   iref               bench_iref
ven     en_drive   0       {{vdd}}
ren     en_drive   en      1k
vgsel   gsel_drive 0       {'{vdd}' if gsel else 0}
rgsel   gsel_drive gsel    1k
vport1  rfin  0            dc 0 ac 1 portnum 1 z0 50
vport2  rfout 0            dc 0 ac 1 portnum 2 z0 50
xdut    rfin rfout vdd 0 0 iref en gsel  lna
.control
set wr_singlescale
set wr_vecnames
sp lin 27 {BAND[0]} {BAND[1]} 1
wrdata {name}.dat S_1_1 S_1_2 S_2_1 S_2_2 NFmin SOpt Rn
.endc""", corner)
    table = read_wrdata(WORK / f"{name}.dat")
    s = np.stack([np.stack([table["S_1_1"], table["S_1_2"]], -1),
                  np.stack([table["S_2_1"], table["S_2_2"]], -1)], -2)
    return table["frequency"], s, table["NFmin"].real, table["SOpt"], table["Rn"].real


def source_reflection(corner):
    """Gamma_s at RFIN looking back through pad, bond wire and Lb, one column per Lb."""
    lines = []
    for index, lb in enumerate(LB_SWEEP):
        lines += [f"xin{index} port{index} rfin{index} 0 input_network lb={lb:.4g}",
                  f"rport{index} port{index} 0 50",
                  f"itest{index} 0 rfin{index} dc 0 ac 1"]
    names = " ".join(f"v(rfin{index})" for index in range(len(LB_SWEEP)))
    ngspice(f"source_{corner}", includes(LE_SWEEP[0], SHUNT_SWEEP[0]) + "\n".join(lines) + f"""
.control
set wr_singlescale
set wr_vecnames
ac lin 27 {BAND[0]} {BAND[1]}
wrdata source_{corner}.dat {names}
.endc""", corner)
    table = read_wrdata(WORK / f"source_{corner}.dat")
    z = np.stack([table[f"v(rfin{index})"] for index in range(len(LB_SWEEP))], -1)
    return (z - 50) / (z + 50)


# ============================================================================
# Choice
# ============================================================================
def reflection_db(gamma_s, s):
    """Mismatch at RFIN between the source and the two-port, each Lb a column."""
    gamma_in = s[:, 0, 0][:, None]
    return 20 * np.log10(np.abs(gamma_in - np.conj(gamma_s)) / np.abs(1 - gamma_in * gamma_s))


def shunt_ohms():
    """Resistance of each shunt length at tt, from a DC run."""
    lines = [f"xr{index} n{index} 0 0 rppd w=1u l={shunt * 1e6:.2f}u\nv{index} n{index} 0 1"
             for index, shunt in enumerate(SHUNT_SWEEP) if shunt]
    names = " ".join(f"i(v{index})" for index, shunt in enumerate(SHUNT_SWEEP) if shunt)
    ngspice("shunt_tt", "\n".join(lines) + f"""
.control
op
print {names} > shunt_tt.txt
.endc""", "tt")
    values = [float(value) for value in re.findall(r"=\s*(\S+)", (WORK / "shunt_tt.txt").read_text())]
    if len(values) != len(names.split()):
        raise SystemExit("shunt_tt.txt: wrong number of currents")
    ohms = iter(-1 / value for value in values)
    return [next(ohms) if shunt else float("inf") for shunt in SHUNT_SWEEP]


def transducer_gain_db(gamma_s, s):
    """Gain from the source through Lb into the two-port, loaded by 50 ohm."""
    s11, s21 = s[:, 0, 0], s[:, 1, 0]
    return 10 * np.log10(np.abs(s21) ** 2 * (1 - np.abs(gamma_s) ** 2) / np.abs(1 - s11 * gamma_s) ** 2)


def main():
    global CORE
    source = "extracted core" if len(sys.argv) > 1 else "schematic"
    CORE = sys.argv[1:] or SCHEMATIC

    with ThreadPoolExecutor(WORKERS) as pool:
        gamma_s = dict(zip(CORNERS, pool.map(source_reflection, CORNERS)))
        jobs = [(le, shunt, gsel, corner) for shunt in SHUNT_SWEEP for le in LE_SWEEP
                for gsel in (1, 0) for corner in CORNERS]
        data = dict(zip(jobs, pool.map(lambda job: core_two_port(*job), jobs)))
    ohms = shunt_ohms()

    rows = []
    for shunt, resistance in zip(SHUNT_SWEEP, ohms):
        for le in LE_SWEEP:
            worst = np.max([reflection_db(gamma_s[corner], data[le, shunt, gsel, corner][1]).max(0)
                            for gsel in (1, 0) for corner in CORNERS], axis=0)
            pick = int(worst.argmin())
            frequency, s, nfmin, gamma_opt, rn = data[le, shunt, 1, "tt"]
            offset = np.abs(gamma_opt - np.conj(s[:, 0, 0])).mean()
            nf = {corner: circles.noise_figure_gamma_db(gamma_s[corner][:, pick],
                                                        *data[le, shunt, 1, corner][2:]).max()
                  for corner in CORNERS}
            gain = min(transducer_gain_db(gamma_s[corner][:, pick], data[le, shunt, 1, corner][1]).min()
                       for corner in CORNERS)
            rows.append(dict(shunt=shunt, ohms=resistance, le=le, lb=LB_SWEEP[pick], offset=offset,
                             nf=max(nf.values()), nf_ss_hot=nf["ss_hot"], s11=worst[pick], gain=gain,
                             pick=pick))

    lines = [f"Written by design/input_match.py from ngspice runs of the {source}.",
             "shunt (ohm)  Le (pH)  Lb (nH)  |Gopt - S11*| tt  NF max hg (dB)  NF ss_hot hg (dB)  S11 max (dB)"
             "  GT min hg (dB)"]
    for row in rows:
        shown = f"{row['ohms']:11.0f}" if np.isfinite(row["ohms"]) else f"{'none':>11}"
        lines.append(f"{shown}  {row['le'] * 1e12:7.0f}  {row['lb'] * 1e9:7.2f}  {row['offset']:16.3f}"
                     f"  {row['nf']:14.2f}  {row['nf_ss_hot']:17.2f}  {row['s11']:12.2f}  {row['gain']:14.2f}")
    lines += ["NF is the worst over all five corners (and at ss_hot), S11 the worst over both modes "
              "and all five corners, at the RFIN plane. Lb is the best for the worst S11 at each Le.",
              "GT is the least transducer gain in high gain over the band and all five corners, from RFIN.",
              "NF comes from the two-port noise parameters and the source through Lb, bond wire and pad, "
                 "so it leaves out the loss of Lb and the bond wire (about 0.2 dB)."]

    # The least worst-case NF among the choices that hold the match target,
    # and of those within NF_TIE the most gain.
    # A larger shunt needs a larger Le to hold S11, and Le costs gain, so the
    # largest shunt that holds S11 is printed beside the choice, not taken.
    usable = [row for row in rows if row["s11"] <= S11_TARGET]
    if not usable:
        raise SystemExit(f"no shunt, Le and Lb hold S11 at {S11_TARGET} dB")
    least = min(row["nf"] for row in usable)
    best = max((row for row in usable if row["nf"] <= least + NF_TIE), key=lambda row: row["gain"])
    largest = max(usable, key=lambda row: (row["ohms"], -row["nf"]))
    lines.append(f"largest shunt holding {S11_TARGET:g} dB: {largest['ohms']:.0f} ohm with Le = "
                 f"{largest['le'] * 1e12:.0f} pH, NF {largest['nf']:.2f} dB, GT {largest['gain']:.2f} dB")
    shown = f"{best['ohms']:.0f} ohm (l = {best['shunt'] * 1e6:.2f} um)" if best["shunt"] else "none"
    lines.append(f"chosen: shunt {shown}, Le = {best['le'] * 1e12:.0f} pH, Lb = {best['lb'] * 1e9:.2f} nH")
    print("\n".join(lines))
    (ROOT / "doc" / "input_match.txt").write_text("\n".join(lines) + "\n")
    draw(data[best["le"], best["shunt"], 1, "tt"], gamma_s["tt"][:, best["pick"]], best["le"], best["lb"],
         "hg", source)


# ============================================================================
# Smith chart at the band centre
# ============================================================================
def draw(mode_data, gamma_s, le, lb, mode, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import skrf

    frequency, s, nfmin, gamma_opt, rn = mode_data
    centre = int(np.abs(frequency - CENTRE).argmin())
    figure, axes = plt.subplots(figsize=(6, 6))
    skrf.plotting.smith(ax=axes, draw_labels=True, chart_type="z")
    angle = np.linspace(0, 2 * np.pi, 361)

    for step in (0.1, 0.25, 0.5, 1.0):
        middle, radius = circles.noise_circle(nfmin[centre] + step, nfmin[centre], gamma_opt[centre], rn[centre])
        curve = middle + radius * np.exp(1j * angle)
        axes.plot(curve.real, curve.imag, color="tab:blue", lw=0.9)
        axes.annotate(f"NF {nfmin[centre] + step:.2f}", (curve.real[90], curve.imag[90]), color="tab:blue", fontsize=7)

    peak = circles.available_gain_db(s[centre], np.conj(s[centre, 0, 0]))
    for step in (0.5, 1.0, 2.0):
        middle, radius = circles.available_gain_circle(s[centre], peak - step)
        curve = middle + radius * np.exp(1j * angle)
        axes.plot(curve.real, curve.imag, color="tab:red", lw=0.9, ls="--")
        axes.annotate(f"GA {peak - step:.1f}", (curve.real[270], curve.imag[270]), color="tab:red", fontsize=7)

    axes.plot(gamma_opt.real, gamma_opt.imag, color="tab:blue", lw=2, label="noise optimum, 7.125 to 8.4 GHz")
    axes.plot(np.conj(s[:, 0, 0]).real, np.conj(s[:, 0, 0]).imag, color="tab:red", lw=2, label="conj(S11), 7.125 to 8.4 GHz")
    axes.plot(gamma_s.real, gamma_s.imag, color="black", lw=2, label="source through Lb, bond wire and pad")
    axes.plot(gamma_s.real[centre], gamma_s.imag[centre], "ko")
    axes.set_title(f"RFIN plane, {mode} mode, {source}, 7.7 GHz circles, Le {le * 1e12:.0f} pH, Lb {lb * 1e9:.2f} nH",
                   fontsize=9)
    axes.legend(loc="lower left", fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "input_match.png", dpi=90)


if __name__ == "__main__":
    main()
