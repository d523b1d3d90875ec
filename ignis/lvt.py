# ------------------------------------------------------------------------------
# lvt.py    Low-threshold NMOS rule on the schematics
# ------------------------------------------------------------------------------

from . import cdl, cells

MODEL = "sky130_fd_pr__nfet_01v8_lvt"
LEAST_WIDTH = 0.42      # um; the kit has no model of a narrower device


def faults(name, path=None, carry=None):
    """Faults of one cell's schematic against the rule, as a list of sentences.

    carry is the devices that may use the model, by default the cell's own lvt
    list. A missing or unreadable schematic raises cdl.SchematicError.
    """
    schematic = cdl.read(name, path)
    carry = tuple(cells.load(name).lvt if carry is None else carry)
    found = []

    # the cell's own list
    for device in carry:
        if device not in schematic.devices:
            found.append(f"{device} is listed on the carry path, but the schematic has no {device}")
        elif schematic.devices[device].polarity != "n":
            found.append(f"{device} is listed on the carry path, but it is not an NMOS")

    # every lvt device
    allowed = ", ".join(carry) if carry else "none"
    for device in schematic.devices.values():
        if device.model != MODEL:
            continue
        if device.name not in carry:
            found.append(f"{device.name} uses {MODEL} off the carry path (allowed: {allowed})")
        if device.w < LEAST_WIDTH - 1e-9:
            found.append(f"{device.name} uses {MODEL} at W = {device.w:g} um, under {LEAST_WIDTH:g} um")
    return found
