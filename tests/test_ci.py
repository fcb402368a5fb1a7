# ----------------------------------------------------------------------------
# test_ci.py    continuous integration script on stub tools
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

ROOT  = Path(__file__).parent.parent
TOOLS = ("dpkg", "ngspice", "magic", "netgen", "klayout", "signoff")


def run_ci(tmp_path, pending, target="\techo make test ran\n"):
    """.ci/run in a copy whose tools are stubs and whose make test is one line."""
    (tmp_path / ".ci").mkdir()
    shutil.copy(ROOT / ".ci" / "run", tmp_path / ".ci" / "run")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text(pending)
    (tmp_path / "Makefile").write_text("test:\n" + target)

    # stub tools, the real make and python3
    stubs = tmp_path / "stubs"
    stubs.mkdir()
    for tool in TOOLS:
        (stubs / tool).write_text("#!/bin/sh\nexit 0\n")
        (stubs / tool).chmod(0o755)
    environment = dict(os.environ, PATH=f"{stubs}:{os.environ['PATH']}")
    return subprocess.run(["bash", str(tmp_path / ".ci" / "run")], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_empty_list_still_runs_the_tests(tmp_path):
    result = run_ci(tmp_path, "# header only\n\n")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "0 rows" in result.stdout
    assert "make test ran" in result.stdout


def test_rows_are_printed_and_counted(tmp_path):
    pending = "# header\nsigmoid_neuron:spec:snr    not met yet\n\n   \nawagm:views:symbol    not built yet\n"
    result = run_ci(tmp_path, pending)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "sigmoid_neuron:spec:snr" in result.stdout and "awagm:views:symbol" in result.stdout
    assert "2 rows" in result.stdout


def test_failing_tests_fail_the_run(tmp_path):
    result = run_ci(tmp_path, "", target="\texit 3\n")
    assert result.returncode != 0
    assert "wall time" in result.stdout
