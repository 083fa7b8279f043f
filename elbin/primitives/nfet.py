from elbin.primitives.draw import LayoutError
from elbin.primitives.pfet import DEVICES, pfet, polarity

NFETS = tuple(device for device in DEVICES if polarity(device) == "n")


def nfet(layout, w, l, fingers=1, device="nfet_01v8", dummies=True):
    """The pfet primitive's row drawn in n-diffusion and nsdm, with no n-well.

    The rails and the strip order are those of the pfet, so a block wires both alike."""
    if device not in NFETS:
        raise LayoutError(f"unknown nfet {device!r}, expected one of {sorted(NFETS)}")
    return pfet(layout, w, l, fingers, device, dummies)
