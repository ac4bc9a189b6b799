"""Design values the measurements rest on"""

import re

from hoisense.spice import ROOT

VREF = 0.9
IREF = 10e-6
UNIT_CURRENT = IREF / 40
RIN = 2.5e3
BRIDGE = 8e-12
R12 = 50e3
RN = 12.7e3
# Q the loop is mapped for; the trim leaves 450 to 1000
Q_DESIGN = 400
SIGNS = {"nrz1": -1, "rz1": 1, "nrz2": -1, "rz2": 1}


def dac_weights(path=ROOT / "circuits" / "dac_weights.spice"):
    """Per-side DAC weights in amperes (NRZ1, RZ1, NRZ2, RZ2) from the unit counts the DAC is sized from."""
    text = path.read_text()
    weights = []
    for name, sign in SIGNS.items():
        found = re.search(rf"(?m)^\.param dac_{name}_units=(\d+)\s*$", text)
        if not found:
            raise ValueError(f"{path} has no dac_{name}_units")
        weights.append(sign * int(found[1]) * UNIT_CURRENT)
    return weights
