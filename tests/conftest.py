"""Shared fixtures: raw files written by ngspice from the small decks in tests/cases."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))  # import lawmote from the checkout


def pytest_configure(config):
    config.addinivalue_line("markers", "ngspice: runs ngspice on a tiny deck from tests/cases (under a second)")


def run_deck(deck, workdir):
    """Run tests/cases/<deck> in batch mode in workdir, where it writes its raw files."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH: the end-to-end tests need it"
    done = subprocess.run([ngspice, "-b", str(CASES / deck)], cwd=workdir,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, f"ngspice failed on {deck}:\n{done.stdout}\n{done.stderr}"
    return workdir


@pytest.fixture(scope="session")
def rc_dir(tmp_path_factory):
    """rc.raw (binary: time, v(out), v(in)) and rc_ascii.raw (ascii: time, v(out))."""
    return run_deck("rc.sp", tmp_path_factory.mktemp("rc"))


@pytest.fixture(scope="session")
def tc_dir(tmp_path_factory):
    """tc.raw (binary: temp-sweep, v(out)) from a .dc temp sweep of -20 to 85 C."""
    return run_deck("tc.sp", tmp_path_factory.mktemp("tc"))


def write_ascii_raw(path, rows, plotname="Transient Analysis", names=("time", "v(out)")):
    """Write rows as a small ascii raw file in ngspice's layout (path None: text only); returns its text."""
    kinds = {"time": "time", "temp-sweep": "temp-sweep"}
    lines = ["Title: test", "Date: today", "Command: ngspice-45", f"Plotname: {plotname}",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{i}\t{n}\t{kinds.get(n, 'voltage')}" for i, n in enumerate(names)]
    lines.append("Values:")
    for i, row in enumerate(rows):
        lines.append(f"{i}\t{float(row[0])!r}")
        lines += [f"\t{float(x)!r}" for x in row[1:]]
    text = "\n".join(lines) + "\n\n"
    if path is not None:
        path.write_text(text)
    return text


@pytest.fixture
def ascii_raw():
    """The function write_ascii_raw(path, rows, plotname=..., names=...)."""
    return write_ascii_raw
