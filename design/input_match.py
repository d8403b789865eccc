# ----------------------------------------------------------------------------
# input_match.py  trade study of the input, with the RFIN diodes
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lamband import circles, sparam           # noqa: E402
from lamband.io import read_s2p, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "input_match"
MODELS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
BAND = (7.125e9, 8.4e9)
CENTRE = 7.7e9
LB_SWEEP = np.arange(0.30e-9, 1.61e-9, 0.02e-9)
WORKERS = 8
T0 = 290.0

# aims of the input, at the five corners
S11_AIM = -10.0
S21_AIM = 14.0
NF_AIM = 2.3
NF_TIE = 0.05
STEP = (12.0, 18.0)

# band of the source-side stability check
MU_BAND = (10e9, 25e9)

SCHEMATIC = ["circuits/cascode.spice", "circuits/bias.spice", "circuits/control.spice", "circuits/decoupling.spice",
             "circuits/lna_core.spice"]
CORE = SCHEMATIC
BENCHES = ["sparam_hg", "sparam_lg", "noise_hg", "gain_step", "environment"]

# corners and simulator options as the sign-off runs them
CORNERS = {corner["name"]: corner for corner in
           tomllib.loads((ROOT / "signoff/lna.limits.toml").read_text())["corner"]}
OPTIONS = tomllib.loads((ROOT / "signoff/lna.toml").read_text())["spice"]["options"]


# ============================================================================
# Candidates
# ============================================================================
@dataclass
class Candidate:
    """One input network: the lines that stand in place of the input shunt."""
    family: str
    label: str
    lines: list
    le: list = field(default_factory=list)

    @property
    def tag(self):
        return re.sub(r"[^a-z0-9]+", "_", f"{self.family}_{self.label}".lower()).strip("_")


def shunt(length, width=1.0):
    return f"xrin    rfin  vssio vssio  rppd        w={width:g}u     l={length:g}u"


def dc_path():
    return "xrdc    rfin  vssio vssio  rppd        w=1u     l=19.2u"


def feedback(length, mim):
    return [f"xrfb    coll  fbmid vss    rppd        w=1u     l={length:g}u",
            f"xcfb    fbmid base         cap_cmim    w={mim:g}u   l={mim:g}u"]


def low_gain_shunt(length):
    return [f"xrlg    rfin  lgmid vssio  rppd        w=1u     l={length:g}u",
            "xmlg    lgmid gselb vssio vssio  sg13_lv_nmos  w=10u  l=0.13u  as=3p    ad=3p    ps=20.6u  pd=20.6u",
            "xmgp    gselb gsel  vdd   vdd    sg13_lv_pmos  w=2u   l=0.13u  as=0.6p  ad=0.6p  ps=4.6u   pd=4.6u",
            "xmgn    gselb gsel  vss   vss    sg13_lv_nmos  w=1u   l=0.13u  as=0.3p  ad=0.3p  ps=2.6u   pd=2.6u"]


def resonator(nh):
    # 600 fF blocks DC through the spiral
    return [f"xlres   rfin  lres  vssio  spiral      l={nh:g}n",
            "xcres   lres  vssio        cap_cmim    w=20u    l=20u"]


def shielded(nh):
    return [f"xlres   rfin  lres  vssio  spiral_shielded  l={nh:g}n",
            "xcres   lres  vssio        cap_cmim    w=20u    l=20u"]


def base_mim(side):
    return f"xcbe    base  emit         cap_cmim    w={side:g}u    l={side:g}u"


# rppd lengths at w = 1 um: 2.1 um is 610 ohm, 3.6 um 1.0 kohm, 4.4 um
# 1.2 kohm, 5.6 um 1.5 kohm, 0.8 um 280 ohm; MIM sides of 5.2, 6.8 and 7.3 um
# are 40, 70 and 80 fF
CANDIDATES = [
    *[Candidate("shunt", f"rppd {ohms} ohm", [shunt(length)], [155e-12, 185e-12, 215e-12])
      for ohms, length in ((500, 1.7), (610, 2.1), (790, 2.8), (1000, 3.6))],
    *[Candidate("resonator", f"spiral {nh:g} nH, 600 fF, 5 kohm", resonator(nh) + [dc_path()], [155e-12, 185e-12])
      for nh in (3.5, 4.0, 5.0)],
    *[Candidate("resonator, shielded", f"spiral {nh:g} nH, 600 fF, 5 kohm", shielded(nh) + [dc_path()],
                [155e-12, 185e-12])
      for nh in (3.5, 4.0)],
    *[Candidate("base MIM", f"{fF} fF base-emitter, rppd {ohms} ohm", [base_mim(side), shunt(length)],
                [155e-12, 195e-12])
      for fF, side in ((40, 5.2), (80, 7.3)) for ohms, length in ((1000, 3.6), (1500, 5.6))],
    *[Candidate("feedback", f"{ohms} ohm, 70 fF from the tank, 5 kohm", feedback(length, 6.8) + [dc_path()],
                [155e-12, 200e-12])
      for ohms, length in ((1000, 3.6), (1200, 4.4), (1500, 5.6))],
    *[Candidate("feedback, low-gain shunt", f"{ohms} ohm, 70 fF; {low} ohm in low gain",
                feedback(length, 6.8) + low_gain_shunt(low_length) + [dc_path()], [200e-12, 215e-12])
      for ohms, length in ((1000, 3.6), (1200, 4.4)) for low, low_length in ((220, 0.6), (280, 0.8), (380, 1.2))],
]
BUILT = Candidate("built", "circuits/lna.spice as it is", None)


# ============================================================================
# ngspice
# ============================================================================
def header(name):
    corner = CORNERS[name]
    models = MODELS / "models"
    process = corner["process"]
    lines = [f".lib {models}/cornerMOSlv.lib mos_{process}",
             f".lib {models}/cornerMOShv.lib mos_{process}"]
    lines += [f".lib {models}/corner{part.upper()}.lib {part}_{corner.get(part, 'typ')}" for part in ("res", "cap", "hbt")]
    lines += [f".lib {models}/cornerDIO.lib dio_{process}"]
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}", f".option {OPTIONS}"]
    return "\n".join(lines) + "\n"


def shown(path):
    """A path as the trade table and messages give it, from the checkout."""
    return Path(path).resolve().relative_to(ROOT)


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
        raise SystemExit(f"ngspice failed on {shown(deck)}, see {name}.log")


def top_level(candidate, le):
    """circuits/lna.spice with Le and its match section replaced by the candidate's."""
    text = (ROOT / "circuits/lna.spice").read_text()
    if candidate.lines is None:
        return text
    text, count = re.subn(r"(?m)^(xle\s.*\bl=)\S+", rf"\g<1>{le * 1e12:.1f}p", text)
    if count != 1:
        raise SystemExit("circuits/lna.spice: no single Le line to sweep")
    section = re.search(r"(?ms)^\* Match\n\* -+\n(.*?)^\* -+\n\* Protection\n", text)
    if not section and (ROOT / "circuits/rfpath.spice").is_file():
        raise SystemExit("circuits/lna.spice: the match is drawn into the core (circuits/rfpath.spice), so a "
                         "candidate needs a layout of its own; the study runs on commits before the RF path was drawn")
    if not section:
        raise SystemExit("circuits/lna.spice: no Match section ahead of the Protection section")
    return text[:section.start(1)] + "\n".join(candidate.lines) + "\n\n" + text[section.end(1):]


def includes(candidate, le):
    WORK.mkdir(parents=True, exist_ok=True)
    swept = WORK / f"lna_{candidate.tag}_le{le * 1e12:.0f}p.spice"

    # written aside and renamed, since parallel runs read the same file
    partial = swept.with_suffix(f".{threading.get_ident()}")
    partial.write_text(top_level(candidate, le))
    os.replace(partial, swept)
    files = [ROOT / file for file in CORE] + [ROOT / "circuits/coils.spice", ROOT / "circuits/input_network.spice",
                                              ROOT / "circuits/protection.spice", ROOT / "benches/fixture.spice"]
    return "\n".join(f".include {file}" for file in files) + f"\n.include {swept}\n"


# ============================================================================
# Two-port at RFIN
# ============================================================================
def core_two_port(candidate, le, gsel, corner):
    """S-parameters and noise parameters from RFIN to RFOUT in one gain mode.

    ngspice refers NFmin and Rn to the circuit temperature, so both are
    scaled to a 290 K source here; the added noise stays the same.
    """
    name = f"core_{candidate.tag}_le{le * 1e12:.0f}p_{'hg' if gsel else 'lg'}_{corner}"
    ngspice(name, includes(candidate, le) + f"""
vdd     vdd   0            {{vdd}}
xiref   iref               bench_iref
ven     en_drive   0       {{vdd}}
ren     en_drive   en      1k
vgsel   gsel_drive 0       {'{vdd}' if gsel else 0}
rgsel   gsel_drive gsel    1k
vgmid   gmid_drive 0       0
rgmid   gmid_drive gmid    1k
vport1  rfin  0            dc 0 ac 1 portnum 1 z0 50
vport2  rfout 0            dc 0 ac 1 portnum 2 z0 50
xdut    rfin rfout vdd 0 0 iref en gsel gmid  lna
.control
set wr_singlescale
set wr_vecnames
sp lin 27 {BAND[0]} {BAND[1]} 1
wrdata {name}.dat S_1_1 S_1_2 S_2_1 S_2_2 NFmin SOpt Rn
.endc""", corner)
    table = read_wrdata(WORK / f"{name}.dat")
    s = np.stack([np.stack([table["S_1_1"], table["S_1_2"]], -1),
                  np.stack([table["S_2_1"], table["S_2_2"]], -1)], -2)
    kelvin = CORNERS[corner]["temp"] + 273.15
    fmin = 1 + (10 ** (table["NFmin"].real / 10) - 1) * kelvin / T0
    return table["frequency"], s, 10 * np.log10(fmin), table["SOpt"], table["Rn"].real * kelvin / T0


def source_reflection(corner):
    """Gamma_s at RFIN looking back through pad, bond wire and Lb, one column per Lb."""
    lines = []
    for index, lb in enumerate(LB_SWEEP):
        lines += [f"xin{index} port{index} rfin{index} 0 input_network lb={lb:.4g}",
                  f"rport{index} port{index} 0 50",
                  f"itest{index} 0 rfin{index} dc 0 ac 1"]
    names = " ".join(f"v(rfin{index})" for index in range(len(LB_SWEEP)))
    ngspice(f"source_{corner}", includes(BUILT, 0.0) + "\n".join(lines) + f"""
.control
set wr_singlescale
set wr_vecnames
ac lin 27 {BAND[0]} {BAND[1]}
wrdata source_{corner}.dat {names}
.endc""", corner)
    table = read_wrdata(WORK / f"source_{corner}.dat")
    z = np.stack([table[f"v(rfin{index})"] for index in range(len(LB_SWEEP))], -1)
    return (z - 50) / (z + 50)


def reflection_db(gamma_s, s):
    """Mismatch at RFIN between the source and the two-port, each Lb a column."""
    gamma_in = s[:, 0, 0][:, None]
    return 20 * np.log10(np.abs(gamma_in - np.conj(gamma_s)) / np.abs(1 - gamma_in * gamma_s))


def transducer_gain_db(gamma_s, s):
    """Gain from the source through Lb into the two-port, loaded by 50 ohm."""
    s11, s21 = s[:, 0, 0], s[:, 1, 0]
    return 10 * np.log10(np.abs(s21) ** 2 * (1 - np.abs(gamma_s) ** 2) / np.abs(1 - s11 * gamma_s) ** 2)


def circle_rows(pool):
    """For each candidate and Le, the Lb of the best worst S11 and its NF and gain at RFIN."""
    gamma_s = dict(zip(CORNERS, pool.map(source_reflection, CORNERS)))
    jobs = [(candidate, le, gsel, corner) for candidate in CANDIDATES for le in candidate.le
            for gsel in (1, 0) for corner in CORNERS]
    data = dict(zip([(c.tag, le, g, k) for c, le, g, k in jobs], pool.map(lambda job: core_two_port(*job), jobs)))

    rows = []
    for candidate in CANDIDATES:
        for le in candidate.le:
            worst = np.max([reflection_db(gamma_s[corner], data[candidate.tag, le, gsel, corner][1]).max(0)
                            for gsel in (1, 0) for corner in CORNERS], axis=0)
            pick = int(worst.argmin())
            nf = max(circles.noise_figure_gamma_db(gamma_s[corner][:, pick],
                                                   *data[candidate.tag, le, 1, corner][2:]).max()
                     for corner in CORNERS)
            gain = min(transducer_gain_db(gamma_s[corner][:, pick], data[candidate.tag, le, 1, corner][1]).min()
                       for corner in CORNERS)
            rows.append(dict(candidate=candidate, le=le, lb=float(LB_SWEEP[pick]), pick=pick, nf_rfin=nf,
                             s11_rfin=float(worst[pick]), gain_rfin=gain))
    return rows, data, gamma_s


# ============================================================================
# Benches of the sign-off on a copy with the candidate
# ============================================================================
def bench_copy(tag, lna_text, lb):
    """Folder holding what signoff sim needs, with the candidate's top level and Lb."""
    folder = WORK / "trade" / tag
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in ("circuits", "benches", "signoff", "lamband"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "build" / "gds", folder / "build" / "gds")
    (folder / "circuits/lna.spice").write_text(lna_text)
    network = folder / "circuits/input_network.spice"
    text, count = re.subn(r"(?m)^(\.subckt input_network .*\blb=)\S+", rf"\g<1>{lb * 1e9:.2f}n", network.read_text())
    if count != 1:
        raise SystemExit("circuits/input_network.spice: no single lb parameter")
    network.write_text(text)
    return folder


def signoff_sim(folder, benches, out, extra):
    """Figures of each bench at each run (corner or mismatch sample) of one signoff sim call."""
    command = ["signoff", "sim", "signoff/lna.toml", *benches, "-j", str(WORKERS), "--out", out, *extra]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{Path(out).name}.log").write_text(done.stdout + done.stderr)
    figures = {}
    for bench in benches:
        runs = sorted(path for path in (folder / out / "spec" / bench).iterdir() if path.is_dir())
        if not runs:
            raise SystemExit(f"{shown(folder / out)}: no run of {bench}")
        for run in runs:
            log = run / ("command.log" if bench == "environment" else "post.log")
            found = re.findall(r"(?m)^([a-z_0-9]+) = (\S+)$", log.read_text() if log.is_file() else "")
            if not found:
                raise SystemExit(f"{shown(log)}: no figures")
            for name, value in found:
                figures.setdefault((bench, name), {}).setdefault(run.name, []).append(float(value))
    return figures


def worst(figures, key, pick):
    """Worst value of a figure over every run, and the run where it lies."""
    if key not in figures:
        raise SystemExit(f"no figure {key[1]} of bench {key[0]}")
    where, value = pick(((run, pick(values)) for run, values in figures[key].items()), key=lambda item: item[1])
    return value, where


def two_ports(folder, bench, name):
    run = folder / "build/signoff/trade/spec" / bench
    return {corner: read_s2p(run / corner / name) for corner in CORNERS}


def judge(tag, lna_text, lb):
    """Figures of one candidate from the sign-off's benches at every corner."""
    folder = bench_copy(tag, lna_text, lb)
    figures = signoff_sim(folder, BENCHES, "build/signoff/trade", ["--samples", "0"])
    spread = signoff_sim(folder, ["gain_step"], "build/signoff/mismatch", ["--corner", "tt"])
    samples = {run: values for run, values in spread["gain_step", "step_db"].items() if "sample" in run}
    if len(samples) != 20:
        raise SystemExit(f"{shown(folder)}: {len(samples)} mismatch samples of gain_step, expected 20")

    figure = {}
    figure["nf"], figure["nf_where"] = worst(figures, ("noise_hg", "nf_max_db"), max)
    for mode in ("hg", "lg"):
        figure[f"s11_{mode}"], figure[f"s11_{mode}_where"] = worst(figures, (f"sparam_{mode}", "s11_max_db"), max)
    figure["s21"], figure["s21_where"] = worst(figures, ("sparam_hg", "s21_min_db"), min)
    steps = [value for values in figures["gain_step", "step_db"].values() for value in values]
    figure["step"] = (min(steps), max(steps))
    spread_steps = [value for values in samples.values() for value in values]
    figure["step_mismatch"] = (min(spread_steps), max(spread_steps))
    figure["mu"] = min(worst(figures, (f"sparam_{mode}", "mu_min"), min)[0] for mode in ("hg", "lg"))
    figure["env_mu"], _ = worst(figures, ("environment", "mu_min"), min)
    figure["env_s11"], _ = worst(figures, ("environment", "s11_max_db"), max)
    figure["env_s21"], _ = worst(figures, ("environment", "s21_min_db"), min)
    for key in [("environment", "mu_min")]:
        if len(figures[key]) != len(CORNERS):
            raise SystemExit(f"{shown(folder)}: environment ran at {len(figures[key])} of {len(CORNERS)} corners")

    # S22 in the band and mu, mu' from 10 to 25 GHz, read from the benches' files
    s22 = []
    source_mu = []
    for bench in ("sparam_hg", "sparam_lg"):
        for tp in two_ports(folder, bench, "band.s2p").values():
            inside = (tp.f >= BAND[0]) & (tp.f <= BAND[1])
            s22.append(sparam.db20(np.abs(tp.s[inside, 1, 1])).max())
        for tp in two_ports(folder, bench, "wide.s2p").values():
            inside = (tp.f >= MU_BAND[0]) & (tp.f <= MU_BAND[1])
            source_mu.append(min(sparam.mu(tp.s[inside]).min(), sparam.mu_prime(tp.s[inside]).min()))
    figure["s22"] = max(s22)
    figure["mu_10_25"] = min(source_mu)

    environment = []
    for path in sorted((folder / "build/signoff/trade/spec/environment").glob("*/ground_*/vssio_*/wide_*.s2p")):
        tp = read_s2p(path)
        inside = (tp.f >= MU_BAND[0]) & (tp.f <= MU_BAND[1])
        environment.append(min(sparam.mu(tp.s[inside]).min(), sparam.mu_prime(tp.s[inside]).min()))
    if len(environment) < 2 * len(CORNERS):
        raise SystemExit(f"{shown(folder)}: {len(environment)} wide sweeps of the environment bench")
    figure["env_mu_10_25"] = min(environment)
    return figure


# ============================================================================
# Trade table
# ============================================================================
# limits of the specification's rows that the table carries
ROW_NF = 4.0
ROW_S11 = -8.0
ROW_S21 = 12.0


def meets(figure):
    """Whether the rows that the table carries hold: NF, S11, S21, the step, mu and the environment's."""
    low, high = STEP
    return (figure["nf"] <= ROW_NF and figure["s11_hg"] <= ROW_S11 and figure["s11_lg"] <= ROW_S11
            and figure["s21"] >= ROW_S21
            and low <= figure["step"][0] and figure["step"][1] <= high
            and low <= figure["step_mismatch"][0] and figure["step_mismatch"][1] <= high
            and figure["mu"] >= 1 and figure["env_mu"] >= 1 and figure["env_s11"] <= ROW_S11
            and figure["env_s21"] >= ROW_S21)


def family_pick(rows):
    """For each family, the circle row of least NF at RFIN that holds the S11 aim, else the best S11."""
    picks = {}
    for row in rows:
        family = row["candidate"].family
        picks.setdefault(family, []).append(row)
    chosen = []
    for family, members in picks.items():
        usable = [row for row in members if row["s11_rfin"] <= S11_AIM]
        if usable:
            least = min(row["nf_rfin"] for row in usable)
            chosen.append(max((row for row in usable if row["nf_rfin"] <= least + NF_TIE),
                              key=lambda row: row["gain_rfin"]))
        else:
            chosen.append(min(members, key=lambda row: row["s11_rfin"]))
    return chosen


def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "circuits", "design", "benches", "layout"],
                           cwd=ROOT, capture_output=True, text=True)
    name = head.stdout.strip() or "an unknown revision"
    return name + (" with local changes" if dirty.stdout.strip() else "")


def format_row(label, lb, le, figure):
    return (f"{label:<52} {lb * 1e9:5.2f} {le * 1e12:5.0f}"
            f"  {figure['nf']:5.2f} {figure['nf_where']:<8}"
            f" {figure['s11_hg']:6.2f} {figure['s11_hg_where']:<8} {figure['s11_lg']:6.2f} {figure['s11_lg_where']:<8}"
            f" {figure['s21']:6.2f} {figure['s22']:6.2f}"
            f"  {figure['step'][0]:5.2f}-{figure['step'][1]:5.2f} {figure['step_mismatch'][0]:5.2f}-"
            f"{figure['step_mismatch'][1]:5.2f}"
            f"  {figure['mu']:7.4f} {figure['mu_10_25']:7.4f} {figure['env_mu_10_25']:8.4f} {figure['env_mu']:7.4f}")


def main():
    global CORE
    source = "extracted core" if len(sys.argv) > 1 else "schematic"
    CORE = sys.argv[1:] or SCHEMATIC

    with ThreadPoolExecutor(WORKERS) as pool:
        rows, data, gamma_s = circle_rows(pool)

    lines = [f"Written by design/input_match.py (make circles) from ngspice runs of the {source} of commit "
             f"{revision()}, with the RFIN diodes on VSSIO.", "",
             "Circles: for each candidate and Le, the Lb of the best worst S11 over both modes and five corners,",
             "from the two-port at RFIN. NF there is referred to a 290 K source and leaves out the loss of Lb",
             "and the bond wire.", "",
             f"{'candidate':<52} {'Lb nH':>5} {'Le pH':>5}  {'NF dB':>6} {'S11 dB':>7} {'GT dB':>6}"]
    for row in rows:
        lines.append(f"{row['candidate'].family + ': ' + row['candidate'].label:<52} {row['lb'] * 1e9:5.2f} "
                     f"{row['le'] * 1e12:5.0f}  {row['nf_rfin']:6.2f} {row['s11_rfin']:7.2f} {row['gain_rfin']:6.2f}")

    # the signed-off shunt and the floor at the signed-off Lb and Le, each
    # family's pick, then the input as built
    built_le = float(re.search(r"(?m)^xle\s.*\bl=(\S+)p", (ROOT / "circuits/lna.spice").read_text()).group(1)) * 1e-12
    built_lb = float(re.search(r"(?m)^\.subckt input_network .*\blb=(\S+)n",
                               (ROOT / "circuits/input_network.spice").read_text()).group(1)) * 1e-9
    judged = [("signed-off shunt, 610 ohm", Candidate("shunt", "signed-off", [shunt(2.1)]), 155e-12, 0.70e-9),
              ("floor, no shunt", Candidate("none", "floor", ["* no shunt"]), 155e-12, 0.70e-9)]
    judged += [(f"{row['candidate'].family}: {row['candidate'].label}", row["candidate"], row["le"], row["lb"])
               for row in family_pick(rows)]
    judged.append(("built", BUILT, built_le, built_lb))
    # A candidate whose benches fail keeps its row, with the failure; the
    # built input's must not fail.
    results = []
    for label, candidate, le, lb in judged:
        print(f"input_match: benches of {label}, Lb {lb * 1e9:.2f} nH, Le {le * 1e12:.0f} pH", flush=True)
        try:
            results.append((label, le, lb, judge(candidate.tag + f"_le{le * 1e12:.0f}p", top_level(candidate, le),
                                                 lb)))
        except SystemExit as exc:
            print(f"input_match: benches of {label} failed: {exc}", flush=True)
            results.append((label, le, lb, f"benches failed: {exc}"))

    lines += ["", "Benches: signoff sim of sparam_hg, sparam_lg, noise_hg, gain_step and environment at the five "
              "corners, and gain_step over 20", "mismatch samples at tt, each on a copy with the candidate and its Lb "
              "and Le. Every candidate runs with the built core, whose Qref", "emitter resistor is set for the built "
              "Le. NF from .noise (290 K source); S11, S21 and S22 in the band; step at 7.7 GHz", "over the corners "
              "and over mismatch; mu from 0.1 to 30 GHz; mu10-25: the least of mu and mu' from 10 to 25 GHz; "
              "env10-25", "the same in the environment bench; env mu: environment bench, 0.1 to 100 GHz.", "",
              f"{'candidate':<52} {'Lb':>5} {'Le':>5}  {'NF':>5} {'':<8} {'S11 hg':>6} {'':<8} {'S11 lg':>6} {'':<8}"
              f" {'S21':>6} {'S22':>6}  {'step':>11} {'mismatch':>11}  {'mu':>7} {'mu10-25':>7} {'env10-25':>8} "
              f"{'env mu':>7}"]
    for label, le, lb, figure in results:
        if isinstance(figure, str):
            lines.append(f"{label:<52} {lb * 1e9:5.2f} {le * 1e12:5.0f}  {figure}")
        else:
            lines.append(format_row(label, lb, le, figure))

    label, le, lb, figure = results[-1]
    if isinstance(figure, str):
        (ROOT / "doc" / "input_match.txt").write_text("\n".join(lines) + "\n")
        raise SystemExit(f"input_match: the built input has no figures: {figure}")
    missed = [name for name, held in (("NF", figure["nf"] <= NF_AIM), ("S11", figure["s11_hg"] <= S11_AIM and
                                      figure["s11_lg"] <= S11_AIM), ("S21", figure["s21"] >= S21_AIM)) if not held]
    lines.append(f"built: NF {figure['nf']:.2f} dB at {figure['nf_where']} against the aim of {NF_AIM:g} dB; "
                 f"aims missed: {', '.join(missed) or 'none'}; the specification's rows in the table: "
                 f"{'held' if meets(figure) else 'missed'}")
    print("\n".join(lines))
    (ROOT / "doc" / "input_match.txt").write_text("\n".join(lines) + "\n")

    frequency, s, nfmin, gamma_opt, rn = core_two_port(BUILT, le, 1, "tt")
    pick = int(np.abs(LB_SWEEP - lb).argmin())
    draw((frequency, s, nfmin, gamma_opt, rn), gamma_s["tt"][:, pick], le, lb, "as built", source)


# ============================================================================
# Smith chart at the band centre
# ============================================================================
def draw(mode_data, gamma_s, le, lb, label, source):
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
    axes.set_title(f"RFIN plane, high gain, tt, {source}, 7.7 GHz circles\n{label}, Le {le * 1e12:.0f} pH, "
                   f"Lb {lb * 1e9:.2f} nH", fontsize=9)
    axes.legend(loc="lower left", fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "input_match.png", dpi=90)


if __name__ == "__main__":
    main()
