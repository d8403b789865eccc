# ----------------------------------------------------------------------------
# conftest.py  fixtures for ngspice runs and the command line
# ----------------------------------------------------------------------------
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES   = os.path.join(ROOT, "tests", "cases")
NGSPICE = shutil.which("ngspice") or "/usr/local/bin/ngspice"

if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (-?[0-9]+(?:\.[0-9]+)?(?:e[-+][0-9]+)?)$")


def figures(stdout: str):
    """Pairs from lamband.post stdout, every line exactly 'name = number'."""
    out = []
    lines = stdout.splitlines()
    assert lines, "no figures printed"
    for ln in lines:
        m = _LINE.match(ln)
        assert m, f"line not of the form 'name = number': {ln!r}"
        out.append((m.group(1), float(m.group(2))))
    return out


def figure_dict(stdout: str):
    """Figures as a dict, failing on a repeated name."""
    pairs = figures(stdout)
    d = dict(pairs)
    assert len(d) == len(pairs), f"repeated names in {pairs}"
    return d


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def ngspice():
    """Run ngspice -b on a deck from tests/cases inside a folder, where it writes its files."""

    def run(deck: str, cwd) -> str:
        path = os.path.join(CASES, deck)
        proc = subprocess.run(
            [NGSPICE, "-b", path], cwd=str(cwd), capture_output=True, text=True, timeout=60
        )
        assert proc.returncode == 0, f"ngspice failed on {deck}:\n{proc.stdout}\n{proc.stderr}"
        return str(cwd)

    return run


@pytest.fixture
def post(monkeypatch, capsys):
    """Run lamband.post in process and return status, stdout and stderr."""
    from lamband import post as _post

    def run(argv, signoff_dir=None):
        if signoff_dir is None:
            monkeypatch.delenv("SIGNOFF_DIR", raising=False)
        else:
            monkeypatch.setenv("SIGNOFF_DIR", str(signoff_dir))
        capsys.readouterr()
        try:
            status = _post.main([str(a) for a in argv])
        except SystemExit as exc:  # argparse errors
            status = exc.code
        cap = capsys.readouterr()
        return status, cap.out, cap.err

    return run


@pytest.fixture
def post_subprocess():
    """Run python3 -m lamband.post from the project root as the benches do."""

    def run(argv, signoff_dir=None):
        env = dict(os.environ)
        env.pop("SIGNOFF_DIR", None)
        if signoff_dir is not None:
            env["SIGNOFF_DIR"] = str(signoff_dir)
        proc = subprocess.run(
            [sys.executable, "-m", "lamband.post", *[str(a) for a in argv]],
            cwd=ROOT, env=env, capture_output=True, text=True, timeout=60,
        )
        return proc.returncode, proc.stdout, proc.stderr

    return run
