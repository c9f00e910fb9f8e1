# Post-amplifier: two-stage Miller OTA with C1, C_F, S4 and a switched C_C

from dataclasses import dataclass

from .. import tech
from ..params import check_block
from ..primitives import mim, switch
from . import block
from .integrator import checked, miller_parts

PORTS = ("vin", "vcm", "out", "ibias", "open4", "vdd", "vss")
PROBES = ("sum", "stage1", "diode", "tail", "zero")

# Tracks of each channel from its rows outwards. Every pin enters one of the two
# channels between the rows, so that the outer channels stay narrow. Under C1 and
# C_F, vss lies between sum and the array's top-plate bus, and zero is the track
# furthest from sum. open4 runs two tracks below sum on purpose: its coupling to
# sum gives back part of the charge that S4 leaves on sum as it opens
ORDER = (
    (),
    ("tail", "ibias", "out", "stage1", "zero", "diode", "vss", "vdd"),
    ("zero", "vcm", "zero_reset", "open4", "vin", "sum", "vss"),
    ("out", "vin", "zero", "vss"),
)
PREFERRED = {
    "sum": 2, "vcm": 2, "open4": 2, "vin": 2, "zero": 2, "zero_reset": 2,
    "diode": 1, "stage1": 1, "tail": 1, "ibias": 1, "out": 1, "vss": 1, "vdd": 1,
}

ALIGN = ("bottom", "top", "bottom")

# Space between neighbouring parts of a row, in um. The MiM shields are all on vss
# and may touch; S_C's n-well keeps nwell.2a (1.27 um) from the load's
PART_GAP = 0.5
MIM_GAP = 0.0
NWELL_GAP = 1.3


@dataclass(frozen=True)
class Postamp:
    name: str
    pair_w: float = 4.0
    pair_l: float = 6.0
    load_w: float = 8.0
    load_l: float = 2.0
    load_fingers: int = 1
    load_rows: int = 2
    stage2_units: int = 4
    bias_w: float = 2.0
    bias_l: float = 8.0
    bias_fingers: int = 1
    bias_rows: int = 2
    tail_units: int = 2
    sink_units: int = 4
    cc_side: float = 14.0
    cc_reset_w: float = 18.5
    cc_reset_l: float = 48.0
    sc_w: float = 2.0
    rz_length: float = 15.8
    gain: int = 20
    unit: float = 5.0
    s4_w: float = 4.0
    kit: str = tech.KIT

    def __post_init__(self):
        check_block(self)
        self.rows()

    def rows(self):
        name = self.name
        pair, load, bias, cc, rz = miller_parts(self)
        cc_reset = checked("cc_reset_w, cc_reset_l", mim.single, f"{name}_cc_reset", self.cc_reset_w, self.cc_reset_l, top="top", bottom="bot", shield="vss")
        if isinstance(self.gain, bool) or not isinstance(self.gain, int) or self.gain < 2:
            raise ValueError(f"gain: {self.gain!r} must be a whole number of C_F units of at least 2 (C1 / C_F)")
        caps = checked("gain, unit", mim.ratio_array, f"{name}_caps", (self.gain, 1), self.unit, names=("c1", "cf"), top="top", shield="vss")
        s4 = checked("s4_w", switch.Switch, f"{name}_s4", w=self.s4_w, dummy=False, body="substrate")
        # S_C joins C_C,reset to C_C while open4 is 0: the follower of auto-zero drives C1
        # through S4 and needs far more compensation than the amplifier
        sc = checked("sc_w", switch.Switch, f"{name}_sc", w=self.sc_w, dummy=False, body="substrate")

        # bias and R_Z at the bottom; S4, the pair, the load and S_C in the middle with S4
        # and the pair's gates under the top plates' pin of C1 and C_F, so that sum stays
        # short; C1 with C_F and both C_C on top
        return [
            [
                block.Part("bias", bias, (("da", "ibias"), ("g", "ibias"), ("db", "tail"), ("dc", "out"), ("vss", "vss"))),
                block.Part("rz", rz, (("a", "stage1"), ("b", "zero"), ("vss", "vss")), "R270", PART_GAP),
            ],
            [
                block.Part("s4", s4, (("a", "sum"), ("b", "out"), ("ctl", "open4"), ("vdd", "vdd"), ("vss", "vss")), "MX"),
                block.Part("pair", pair, (("da", "diode"), ("db", "stage1"), ("ga", "sum"), ("gb", "vcm"), ("s", "tail"), ("vss", "vss")), "R0", PART_GAP),
                block.Part("load", load, (("da", "diode"), ("g", "diode"), ("db", "stage1"), ("gc", "stage1"), ("dc", "out"), ("vdd", "vdd")), "R0", PART_GAP),
                block.Part("sc", sc, (("a", "zero"), ("b", "zero_reset"), ("ctl", "open4"), ("vdd", "vdd"), ("vss", "vss")), "MX", NWELL_GAP),
            ],
            [
                block.Part("caps", caps, (("top", "sum"), ("c1", "vin"), ("cf", "out"), ("vss", "vss")), "MX"),
                block.Part("cc", cc, (("top", "zero"), ("bot", "out"), ("vss", "vss")), "MX", MIM_GAP),
                block.Part("cc_reset", cc_reset, (("top", "zero_reset"), ("bot", "out"), ("vss", "vss")), "MX", MIM_GAP),
            ],
        ]

    @property
    def ports(self):
        return PORTS
