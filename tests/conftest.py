"""Shared fixtures: the repository on the import path, and rawfiles made by ngspice."""
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.dont_write_bytecode = True
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)


def ngspice(deck_path, workdir):
    """Run a deck with ngspice -b in workdir (a temporary folder); fail unless it ends."""
    shutil.copy(deck_path, workdir)
    p = subprocess.run(["ngspice", "-b", os.path.basename(deck_path)], cwd=workdir,
                       capture_output=True, text=True, timeout=120)
    assert p.returncode == 0 and "MIRQUAD_DECK_DONE" in p.stdout, p.stdout + p.stderr
    return p


@pytest.fixture(scope="session")
def rc_raw(tmp_path_factory):
    """Folder holding rc_bin.raw, rc_asc.raw, ac_bin.raw and ac_asc.raw of rc_sine.sp."""
    d = tmp_path_factory.mktemp("rc_sine")
    ngspice(os.path.join(CASES, "rc_sine.sp"), d)
    return d
