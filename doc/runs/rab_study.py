# ----------------------------------------------------------------------------
# rab_study.py    design file edits of the R_AB options
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

# option         VREF1 and VREF2  well of R_AB's PMOS
OPTIONS = {
    "vref08_vdd":  (0.80,            "VDD"),
    "vref09_vdd":  (0.90,            "VDD"),
    "vref08_well": (0.80,            "VREF1"),
    "vref09_well": (0.90,            "VREF1"),
}
LADDER_STEP  = 0.030     # V on each gate
LADDER_COUNT = 14


def edit(option, path):
    reference, well = OPTIONS[option]
    text = path.read_text()

    # references
    text = re.sub(r"^vref1( +)= \S+", rf"vref1\g<1>= {reference:.2f}", text, count=1, flags=re.M)
    text = re.sub(r"^vref2( +)= \S+", rf"vref2\g<1>= {reference:.2f}", text, count=1, flags=re.M)

    # well of the PMOS
    text = re.sub(r'^well    = "\w+"\n', "", text, flags=re.M)
    if well != "VDD":
        text = re.sub(r'(\[neuron\.rab_p\]\nflavour = "\w+"\n)', rf'\1well    = "{well}"\n', text, count=1)

    # ladder
    steps = ",\n".join(f"    [{1.8 - LADDER_STEP * step:.3f}, {LADDER_STEP * step:.3f}]"
                       for step in range(1, LADDER_COUNT + 1))
    text = re.sub(r"^ladder  = \[\n(?:.*\n)*?\]", f"ladder  = [\n{steps},\n]", text, count=1, flags=re.M)
    path.write_text(text)


if __name__ == "__main__":
    edit(sys.argv[1], Path(sys.argv[2]))
