# sky130A layers and rules

import math

# Values are in microns and named after the rule in the SkyWater SKY130 periphery
# design rules. Where the generators keep a margin over a rule, the margin is
# written next to the rule it serves.

KIT = "sky130A"
KITS = (KIT,)

# Names of the kit's devices and cells start with this
PREFIX = "sky130_"

# Database unit and manufacturing grid, in microns
DBU = 0.001
GRID = 0.005

# GDS layer and datatype
LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "poly_res": (66, 13),
    "urpm": (79, 20),
    "pnp_mark": (82, 44),
}

# Text and pin purposes of the routing layers
LABELS = {
    "li": ((67, 5), (67, 16)),
    "met1": ((68, 5), (68, 16)),
    "met2": ((69, 5), (69, 16)),
    "met3": ((70, 5), (70, 16)),
    "met4": ((71, 5), (71, 16)),
}

RULES = {
    # wells
    "nwell.1": 0.84,        # width
    "nwell.2a": 1.27,       # spacing
    "dnwell.1": 3.0,        # width
    "dnwell.2": 6.3,        # spacing
    # diffusion and tap
    "difftap.1": 0.15,      # width
    "difftap.2": 0.42,      # transistor width
    "difftap.3": 0.27,      # spacing
    "difftap.8": 0.18,      # nwell enclosure of p+ diffusion
    "difftap.9": 0.34,      # nwell spacing to n+ diffusion
    "difftap.10": 0.18,     # nwell enclosure of n+ tap
    "difftap.11": 0.13,     # nwell spacing to p+ tap
    # implants
    "nsd.1": 0.38,          # width
    "nsd.2": 0.38,          # spacing
    "nsd.5a": 0.125,        # enclosure of diffusion and tap
    # poly
    "poly.1a": 0.15,        # width
    "poly.2": 0.21,         # spacing
    "poly.4": 0.075,        # spacing to diffusion
    "poly.7": 0.25,         # diffusion extension past gate
    "poly.8": 0.13,         # poly extension past diffusion
    # local contact
    "licon.1": 0.17,        # size
    "licon.2": 0.17,        # spacing
    "licon.5a": 0.04,       # diffusion enclosure
    "licon.5c": 0.06,       # diffusion enclosure in one direction
    "licon.7": 0.12,        # tap enclosure in one direction
    "licon.8": 0.05,        # poly enclosure
    "licon.8a": 0.08,       # poly enclosure in one direction
    "licon.11": 0.055,      # diffusion contact to gate
    "licon.14": 0.19,       # poly contact to diffusion
    "licon.15": 0.1,        # npc enclosure of poly contact
    "npc.1": 0.27,          # width
    "npc.2": 0.27,          # spacing
    # local interconnect
    "li.1": 0.17,           # width
    "li.3": 0.17,           # spacing
    "li.5": 0.08,           # enclosure of licon in one direction
    "li.6": 0.0561,         # area
    "ct.1": 0.17,           # mcon size
    "ct.2": 0.19,           # mcon spacing
    # metal 1 to metal 4
    "m1.1": 0.14,
    "m1.2": 0.14,
    "m1.4": 0.03,           # enclosure of mcon
    "m1.5": 0.06,           # enclosure of mcon in one direction
    "m1.6": 0.083,          # area
    "via.1a": 0.15,
    "via.2": 0.17,
    "via.4a": 0.055,        # met1 enclosure
    "via.5a": 0.085,        # met1 enclosure in one direction
    "m2.1": 0.14,
    "m2.2": 0.14,
    "m2.4": 0.055,          # enclosure of via
    "m2.5": 0.085,          # enclosure of via in one direction
    "m2.6": 0.0676,         # area
    "via2.1a": 0.2,
    "via2.2": 0.2,
    "via2.4": 0.04,         # met2 enclosure
    "via2.5": 0.085,        # met2 enclosure in one direction
    "m3.1": 0.3,
    "m3.2": 0.3,
    "m3.4": 0.065,          # enclosure of via2
    "m3.6": 0.24,           # area
    "via3.1": 0.2,
    "via3.2": 0.2,
    "via3.4": 0.06,         # met3 enclosure
    "via3.5": 0.09,         # met3 enclosure in one direction
    "m4.1": 0.3,
    "m4.2": 0.3,
    "m4.3": 0.065,          # enclosure of via3
    "m4.4a": 0.24,          # area
    # MiM capacitor
    "capm.1": 1.0,          # width
    "capm.2a": 0.84,        # spacing
    "capm.2b": 1.2,         # spacing of bottom plates
    "capm.3": 0.14,         # met3 enclosure of capm
    "capm.4": 0.14,         # capm enclosure of via3
    "capm.5": 0.14,         # capm spacing to via3
    "capm.11": 0.5,         # capm spacing to met3 it does not sit on
}

# Devices with their smallest and largest drawn W and L from the model bins
DEVICES = {
    "nfet_01v8": {"model": "sky130_fd_pr__nfet_01v8", "w_min": 0.42, "l_min": 0.15, "w_max": 100.0, "l_max": 100.0, "polarity": "n"},
    "pfet_01v8": {"model": "sky130_fd_pr__pfet_01v8", "w_min": 0.42, "l_min": 0.15, "w_max": 100.0, "l_max": 100.0, "polarity": "p"},
}


def rule(name):
    return RULES[name]


def check_kit(kit):
    if not isinstance(kit, str) or kit not in KITS:
        raise ValueError(f"kit: {kit!r} is not a kit oloprim draws for (known: {', '.join(KITS)})")


def check_device(device):
    if not isinstance(device, str) or device not in DEVICES:
        raise ValueError(f"device: {device!r} is not a device oloprim draws (known: {', '.join(DEVICES)})")
    return DEVICES[device]


def on_grid(value):
    steps = value / GRID
    return abs(steps - round(steps)) < 1e-6


def check_grid(name, value):
    if not on_grid(value):
        raise ValueError(f"{name}: {value} um is not on the {GRID * 1000:.0f} nm grid")


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 6)


def snap_down(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 6)
