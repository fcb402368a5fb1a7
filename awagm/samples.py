# ----------------------------------------------------------------------------
# samples.py    device samples of every flavour at edge sizes
# ----------------------------------------------------------------------------

from awagm.design import Device

# name  flavour          w     l     fingers
SIZES = (
    ("n1", "nfet_01v8",     0.42, 0.15, 1),
    ("n2", "nfet_01v8",     1.31, 0.50, 3),
    ("n3", "nfet_01v8_lvt", 0.42, 0.15, 2),
    ("p1", "pfet_01v8",     0.42, 0.15, 1),
    ("p2", "pfet_01v8",     2.00, 1.00, 4),
    ("p3", "pfet_01v8_lvt", 0.55, 0.35, 2),
)

NAME = "primitive_samples"


def devices():
    result = []
    for name, flavour, width, length, fingers in SIZES:
        prefix = name.upper()
        body = "VDD" if flavour.startswith("pfet") else "VSS"
        result.append(Device(name, flavour, width, length, fingers,
                             f"{prefix}_D", f"{prefix}_G", f"{prefix}_S", body))
    return result


def ports():
    names = ["VDD", "VSS"]
    for device in devices():
        names += [device.drain, device.gate, device.source]
    return names
