# ----------------------------------------------------------------------------
# first_cut_noise.py    noise bench case of the first-cut sizes
# ----------------------------------------------------------------------------

import shutil
import sys
import tempfile
from pathlib import Path

from awagm import design, netlist, spice
from awagm import kit as kits

ROOT   = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "tests" / "cases" / "neuron_first_cut.toml"
CASE   = ROOT / "tests" / "cases" / "neuron_noise"
FILES  = ("noise_lowest.txt", "peak_lowest.txt")


def main():
    kit = kits.load()
    neuron = design.load_neuron(DESIGN, kit)

    # the noise bench's block of the lowest setting alone
    source = "tests/cases/neuron_first_cut.toml"
    bench = netlist.neuron_header(neuron, "noise of the first-cut sizes", "noise.sp", "lowest setting", source)
    bench += netlist.noise_block(neuron.settings[0], first=True) + ".endc\n.end\n"

    # tt header as the tables write it
    cell = netlist.neuron_netlist(neuron, source, kit)
    header = f'.lib "{kit.models}" tt\n.temp 27\n.param vdd=1.8\n'
    folder = Path(tempfile.mkdtemp(prefix="awagm_first_cut_noise_"))
    title, body = bench.split("\n", 1)
    spice.run(folder / "noise.sp", f"{title}\n{header}{cell}\n{body}")

    for name in FILES:
        shutil.copy(folder / name, CASE / name)
        print(f"first_cut_noise: wrote {CASE / name}")
    shutil.rmtree(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
