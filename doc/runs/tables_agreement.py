# ----------------------------------------------------------------------------
# tables_agreement.py    table lookups against direct ngspice runs
# ----------------------------------------------------------------------------

import sys
import tempfile
from pathlib import Path

# Reuse the unit tests' direct runs, so that the figures are those the tests judge.
sys.path.insert(0, str(Path(__file__).parents[2] / "tests"))

import test_tables
from awagm import kit as kits
from awagm import tables

kit = kits.load()
corners = tables.read_corners()
work = Path(tempfile.mkdtemp())

# ----------------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------------

print(f"{'flavour':<15} {'vgs':>7} {'vds':>7} {'vsb':>5} {'l':>4}  " + "  ".join(f"{q:>7}" for q in ("id", "gm", "gds", "gmb")))
points = [(flavour, point) for flavour, point in test_tables.POINTS.items()] + test_tables.TRIODE_POINTS
for number, (flavour, point) in enumerate(points):
    measured = test_tables.direct(work / str(number), kit, flavour, corners["tt"], **point)
    ratios = [tables.lookup(flavour, "tt", quantity, **point) / measured[quantity]
              for quantity in ("id", "gm", "gds", "gmb")]
    print(f"{flavour:<15} {point['vgs']:>7g} {point['vds']:>7g} {point['vsb']:>5g} {point['length']:>4g}  "
          + "  ".join(f"{ratio:7.4f}" for ratio in ratios))

# ----------------------------------------------------------------------------
# Small signal
# ----------------------------------------------------------------------------

quantities = ("cgg", "cgs", "cgd", "cdd", "thermal", "flicker")
print()
print(f"{'flavour':<15} " + "  ".join(f"{q:>7}" for q in quantities))
point = dict(vgs=0.7, vds=0.9, vsb=0.3, length=1.0)
for flavour in ("nfet_01v8_lvt", "pfet_01v8"):
    measured = test_tables.direct_small_signal(work / flavour, kit, flavour, corners["tt"], **point)
    ratios = [tables.lookup(flavour, "tt", quantity, **point) / measured[quantity] for quantity in quantities]
    print(f"{flavour:<15} " + "  ".join(f"{ratio:7.4f}" for ratio in ratios))
