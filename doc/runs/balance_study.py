# ----------------------------------------------------------------------------
# balance_study.py    R_AB balance options on a copy of the design
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

# option          NMOS width  PMOS width  PMOS fingers  pair split
OPTIONS = {
    "n100_p4":       (1.00,      1.00,       4,            False),
    "n100_p3":       (1.00,      1.00,       3,            False),
    "n090_p3":       (0.90,      1.00,       3,            False),
    "n080_p3":       (0.80,      1.00,       3,            False),
    "n086_p3":       (0.86,      1.00,       3,            False),
    "n115_p4":       (1.15,      1.00,       4,            False),
    "n130_p4":       (1.30,      1.00,       4,            False),
    "n097_p4n":      (0.97,      0.84,       4,            False),
    "n106_p4n":      (1.06,      0.92,       4,            False),
    "n100_p3_split": (1.00,      1.00,       3,            True),
}


def edit_design(option, path):
    """Set the widths of R_AB's devices and the fingers of its PMOS."""
    width_n, width_p, fingers, _ = OPTIONS[option]
    text = Path(path).read_text()
    text, count_n = re.subn(r"(\[neuron\.rab_n\][^\[]*?\nw\s*=\s*)[0-9.]+", rf"\g<1>{width_n:.2f}", text)
    text, count_w = re.subn(r"(\[neuron\.rab_p\][^\[]*?\nw\s*=\s*)[0-9.]+", rf"\g<1>{width_p:.2f}", text)
    text, count_p = re.subn(r"(\[neuron\.rab_p\][^\[]*?\nfingers\s*=\s*)[0-9]+", rf"\g<1>{fingers}", text)
    if (count_n, count_w, count_p) != (1, 1, 1):
        sys.exit(f"balance_study.py: {path} lacks a width or finger count of R_AB to edit")
    Path(path).write_text(text)


def split_pair(path):
    """Stage 1's input and stage 2's reference at 18 fingers, stage 2's input at 16."""
    lines = Path(path).read_text().splitlines()
    added = {"Xs1_input_16 ": (17, 18), "Xs2_input_13 ": (14, 15, 16), "Xs2_reference_16 ": (17, 18)}
    out = []
    for line in lines:
        out.append(line)
        for start, numbers in added.items():
            if line.startswith(start):
                name = start.strip()
                out += [line.replace(name, name.rsplit("_", 1)[0] + f"_{number}", 1) for number in numbers]
    if len(out) != len(lines) + 7:
        sys.exit(f"balance_study.py: {path} lacks the fingers that the split extends")
    Path(path).write_text("\n".join(out) + "\n")


if __name__ == "__main__":
    step, option, path = sys.argv[1:4]
    if option not in OPTIONS:
        sys.exit(f"balance_study.py: no option {option}; known: {', '.join(OPTIONS)}")
    if step == "design":
        edit_design(option, path)
    elif OPTIONS[option][3]:
        split_pair(path)
