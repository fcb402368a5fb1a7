# ----------------------------------------------------------------------------
# plots.py    gm/ID charts drawn from the tables
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import matplotlib
import numpy as np

from awagm import kit as kits
from awagm import tables

# Choose the file backend before pyplot loads, because CI has no display.
matplotlib.use("Agg")
import matplotlib.pyplot as plt

# ----------------------------------------------------------------------------
# Charts
# ----------------------------------------------------------------------------

CORNERS = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
COLOURS = ("tab:blue", "tab:orange", "tab:green")
DRAIN   = 0.9      # V, VDD/2
BODY    = 0.0      # V


def curves(table, length_index):
    """gm/ID, gm/gds and fT over the gate voltage at the chart's bias."""
    drain = int(np.argmin(np.abs(table.data["vds"] - DRAIN)))
    body = int(np.argmin(np.abs(table.data["vsb"] - BODY)))
    select = (length_index, body, slice(None), drain)
    current = table.data["id"][select]
    gm = table.data["gm"][select]
    gds = table.data["gds"][select]
    cgg = table.data["cgg"][select]

    # Start at the peak of gm/ID, because below it leakage sets the current.
    ratio = gm / np.where(current > 0, current, np.inf)
    valid = np.arange(len(ratio)) >= int(np.argmax(ratio))
    return (table.data["vgs"][valid], ratio[valid], gm[valid] / gds[valid],
            gm[valid] / (2 * math.pi * cgg[valid]))


def chart(flavour, root, out):
    loaded = {corner: tables.Table(tables.table_path(flavour, corner, root)) for corner in CORNERS}
    stored = loaded["tt"].data["length"]
    picks = sorted({0, int(np.argmin(np.abs(stored - 1.0))), len(stored) - 1})

    figure, axes = plt.subplots(1, 3, figsize=(13, 4.2))
    for corner, style in CORNERS.items():
        for colour, index in zip(COLOURS, picks):
            gate, gm_id, gm_gds, ft = curves(loaded[corner], index)
            label = f"{corner}, L = {stored[index]:g} um"
            axes[0].plot(gate, gm_id, style, color=colour, label=label)
            axes[1].plot(gm_id, gm_gds, style, color=colour)
            axes[2].semilogy(gm_id, ft, style, color=colour)

    # axes
    axes[0].set(xlabel="VGS (V)", ylabel="gm/ID (1/V)", title="gm/ID")
    axes[1].set(xlabel="gm/ID (1/V)", ylabel="gm/gds", title="intrinsic gain")
    axes[2].set(xlabel="gm/ID (1/V)", ylabel="fT (Hz)", title="transit frequency")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    axes[0].legend(fontsize=7)
    width = loaded["tt"].width
    figure.suptitle(f"{flavour}, VDS = {DRAIN:g} V, VSB = {BODY:g} V, one finger of W = {width:g} um, "
                    f"from awagm tables in {root}")
    figure.tight_layout()

    path = Path(out) / f"{flavour}.png"
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90, metadata={"Software": "awagm plots"})
    plt.close(figure)
    return path


def write(root, out):
    return [chart(flavour, root, out) for flavour in kits.FLAVOURS]
