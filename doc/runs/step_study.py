# ----------------------------------------------------------------------------
# step_study.py    whole cell at one step d over corners and mismatch
# ----------------------------------------------------------------------------

import argparse
import json
import os
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[2]
CORNERS = ("tt", "ss_cold", "ff_hot", "sf", "fs")
SAMPLES = 40


def run(command, folder, check=True):
    """One command in the copy, its own awagm ahead of the installed one."""
    result = subprocess.run(command, cwd=folder, shell=True, capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=str(folder)))
    if check and result.returncode:
        sys.exit(f"step_study.py: '{command}' in {folder} exited with {result.returncode}\n{result.stderr}")
    return result


def copy_tree(folder):
    """The tracked files as they stand, with the built tables and venv linked in."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    for name in files.split():
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    (folder / "build").mkdir()
    for name in ("tables", "venv"):
        (folder / "build" / name).symlink_to(ROOT / "build" / name)


def set_key(folder, key, value):
    path = folder / "design" / "sigmoid_neuron.toml"
    text, count = re.subn(rf"^{key}(\s*)= \S+", rf"{key}\g<1>= {value}", path.read_text(), flags=re.M)
    if count != 1:
        sys.exit(f"step_study.py: {count} lines set {key} in {path}")
    path.write_text(text)


def size(folder):
    run("build/venv/bin/python -m awagm.cli size", folder)
    run("build/venv/bin/python -m awagm.cli netlist", folder)


def figures(path):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", path.read_text(), flags=re.M)}


def summary(folder, step):
    out = folder / "build" / "study" / "spec"
    corner = {name: {**figures(out / "dc" / name / "post.log"), **figures(out / "noise" / name / "post.log")}
              for name in CORNERS}
    samples = [{**figures(out / "dc" / f"tt_sample_{index}" / "post.log"),
                **figures(out / "noise" / f"tt_sample_{index}" / "post.log")} for index in range(1, SAMPLES + 1)]
    sizing = json.loads((folder / "build" / "design" / "sigmoid_neuron.json").read_text())

    def spread(values):
        return statistics.mean(values), statistics.stdev(values)

    rows = {"d": sizing["step"], "held": sizing["design"]["gain"]["held"]}
    for name, key in (("derivative_error_pct", "derivative"), ("derivative_error_pct_lowest", "derivative_lowest"),
                      ("sigmoid_error_pct", "sigmoid"), ("snr_db", "snr"), ("gain_ratio", "gain_ratio")):
        rows[key] = {corner_name: corner[corner_name][name] for corner_name in CORNERS}
    derivative = spread([sample["derivative_error_pct"] for sample in samples])
    snr = spread([sample["snr_db"] for sample in samples])
    rows["derivative_mismatch"] = derivative[0] + 3 * derivative[1]
    rows["snr_mismatch"] = snr[0] - 3 * snr[1]
    rows["step_top_pct"] = spread([sample["step_top_pct"] for sample in samples])
    return rows


def main():
    parser = argparse.ArgumentParser(description="whole cell at one step d over corners and mismatch")
    parser.add_argument("step", type=float, help="target d of the design file")
    parser.add_argument("folder", type=Path, help="folder of the copy, emptied first")
    parser.add_argument("--cores", type=int, default=2, help="cores of the sign-off runs")
    arguments = parser.parse_args()
    folder = arguments.folder.resolve()

    # design at the step, whose sizing fixes the held step
    copy_tree(folder)
    set_key(folder, "step", f"{arguments.step:g}")
    size(folder)

    # The sim exits non-zero on a missed row, which these runs expect.
    run(f"signoff sim signoff/sigmoid_neuron.toml dc noise -j {arguments.cores} --samples {SAMPLES} "
        "--out build/study", folder, check=False)
    split = run("build/venv/bin/python doc/runs/matching_split.py", folder).stdout
    print(json.dumps(summary(folder, arguments.step), indent=1))
    print(split)
    return 0


if __name__ == "__main__":
    sys.exit(main())
