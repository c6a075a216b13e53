import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import opcheck  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")

GMIN = """Circuit: * run at tt, 1.2 v, 27 c

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed

Initial Transient Solution
droop_mv = 0.36
"""

SOURCE = """Circuit: * run at tt, 1.2 v, 27 c

Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Supplies reduced to   0.0000% Note: One successful source step
Note: Source stepping completed

Initial Transient Solution
droop_mv = 2.04
"""


def run(folder):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "opcheck.py")],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_source_stepping_lines_are_found():
    assert [number for number, _ in opcheck.source_stepping(SOURCE)] == [7, 9]
    assert opcheck.source_stepping(GMIN) == []


def test_source_stepping_fails(tmp_path):
    (tmp_path / "run.log").write_text(SOURCE)
    with pytest.raises(ValueError):
        opcheck.check_log(str(tmp_path / "run.log"))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "source stepping" in result.stderr
    assert "=" not in result.stdout


def test_gmin_stepping_passes_silently(tmp_path):
    (tmp_path / "run.log").write_text(GMIN)
    opcheck.check_log(str(tmp_path / "run.log"))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == ""


def test_missing_log_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_empty_log_fails(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "empty" in result.stderr


def test_without_signoff_dir_fails():
    result = run(None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
