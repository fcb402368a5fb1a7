# ----------------------------------------------------------------------------
# kit.py    process kit paths and device names
# ----------------------------------------------------------------------------

import os
from dataclasses import dataclass
from pathlib import Path

# ----------------------------------------------------------------------------
# Kits
# ----------------------------------------------------------------------------

SUPPORTED = ("sky130A",)

FLAVOURS = {
    "nfet_01v8":     "sky130_fd_pr__nfet_01v8",
    "nfet_01v8_lvt": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet_01v8":     "sky130_fd_pr__pfet_01v8",
    "pfet_01v8_lvt": "sky130_fd_pr__pfet_01v8_lvt",
}

# poly resistors by their fixed width, lengths in um
RESISTORS = {
    "res_xhigh_po_0p35": "sky130_fd_pr__res_xhigh_po_0p35",
    "res_xhigh_po_0p69": "sky130_fd_pr__res_xhigh_po_0p69",
    "res_xhigh_po_1p41": "sky130_fd_pr__res_xhigh_po_1p41",
}

# smallest drawn sizes with a model, in um
MINIMUM_LENGTH = {
    "nfet_01v8":     0.15,
    "nfet_01v8_lvt": 0.15,
    "pfet_01v8":     0.15,
    "pfet_01v8_lvt": 0.35,
}
MINIMUM_WIDTH = {
    "nfet_01v8":     0.42,
    "nfet_01v8_lvt": 0.42,
    "pfet_01v8":     0.42,
    "pfet_01v8_lvt": 0.42,
}


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def tech(self):
        return self.root / self.name / "libs.tech"

    @property
    def models(self):
        return self.tech / "combined" / "sky130.lib.spice"

    @property
    def magic_rc(self):
        return self.tech / "magic" / f"{self.name}.magicrc"

    @property
    def klayout_drc(self):
        return self.tech / "klayout" / "drc" / f"{self.name}_mr.drc"

    @property
    def klayout_layers(self):
        return self.tech / "klayout" / "tech" / f"{self.name}.lyt"

    def model(self, flavour):
        if flavour not in FLAVOURS:
            raise KitError(f"{self.name} has no device flavour {flavour!r}; known: {', '.join(FLAVOURS)}")
        return FLAVOURS[flavour]

    def resistor(self, kind):
        if kind not in RESISTORS:
            raise KitError(f"{self.name} has no resistor {kind!r}; known: {', '.join(RESISTORS)}")
        return RESISTORS[kind]

    def is_pmos(self, flavour):
        self.model(flavour)
        return flavour.startswith("pfet")

    def is_lvt(self, flavour):
        self.model(flavour)
        return flavour.endswith("_lvt")


def load(name=None, root=None):
    name = name or os.environ.get("PDK", "sky130A")
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; set it to the folder that holds the kit")
    root = Path(root)

    # kit name
    if name not in SUPPORTED:
        raise KitError(f"kit {name!r} is not supported; awagm knows only {', '.join(SUPPORTED)}")

    # kit files
    kit = Kit(name, root)
    if not kit.models.is_file():
        raise KitError(f"kit {name!r} has no models at {kit.models}; set PDK_ROOT to the folder that holds {name}")
    return kit
