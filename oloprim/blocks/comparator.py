# Comparator: two-stage OTA with auto-zero, hysteresis and the V_P multiplexer

from dataclasses import dataclass, replace

from .. import tech
from ..params import check_block
from ..primitives import fets, mim, resistor, switch
from . import block
from .integrator import checked

PORTS = ("vin", "vcmp", "vth_hi", "vth_lo", "sel_hi", "sel_lo", "open5", "ibias", "out", "vdd", "vss")
PROBES = ("vn", "vp", "stage1", "stage2", "diode", "tail", "outb")

# Tracks of each channel from its rows outwards
ORDER = (
    (),
    ("diode", "stage1", "hsink", "stage2", "tail", "pdiode", "ibias", "vss", "vdd"),
    ("vn", "zero", "comp", "stage2", "stage1", "vss", "vdd", "open5"),
    ("vin",),
)

# Nets of the two lower rows meet in channel 1, those of the switches in channel 2
PREFERRED = {
    "out": 1, "outb": 1, "diode": 1, "stage1": 1, "pdiode": 1, "stage2": 1, "tail": 1, "hsink": 1,
    "comp": 1, "zero": 1, "ibias": 1, "vss": 1, "vdd": 1,
    "open5": 2, "vn": 2, "vp": 2, "vin": 2, "vmid": 2, "vcmp": 2, "sel_hi": 2, "sel_lo": 2, "vth_hi": 2, "vth_lo": 2,
}

# Drawn sizes in um; parts stand 3.5 um apart, where the router gives the dense FET arrays a clean route
PART_GAP = 3.5
CHANNEL_MARGIN = 0.5
TRACK_PITCH = 1.1
TRUNK_MARGIN = 1.0
TRUNK_PITCH = 1.0


@dataclass(frozen=True)
class Comparator:
    name: str
    pair_w: float = 4.0
    pair_l: float = 1.0
    load_w: float = 0.5
    load_l: float = 1.0
    stage2_units: int = 2
    bias_w: float = 2.0
    bias_l: float = 2.0
    tail_units: int = 2
    source_units: int = 2
    steer_w: float = 0.42
    steer_l: float = 0.15
    sink_w: float = 0.42
    sink_l: float = 4.0
    inverter_wn: float = 0.42
    inverter_ln: float = 2.0
    inverter_wp: float = 0.84
    inverter_lp: float = 0.15
    c2_side: float = 16.0
    cc_side: float = 18.0
    rz_length: float = 10.0
    s5_w: float = 0.42
    s6_w: float = 2.0
    select_w: float = 0.84
    kit: str = tech.KIT

    def __post_init__(self):
        check_block(self)
        self.rows()

    def parts(self):
        name = self.name
        pair = checked("pair_w, pair_l", fets.pair, f"{name}_pair", "pfet_01v8", self.pair_w, self.pair_l, body="source")
        load = checked(
            "load_w, load_l, stage2_units", fets.mirror, f"{name}_load", "nfet_01v8", self.load_w, self.load_l,
            units=(1, 1, self.stage2_units), separate=("C",), fingers=1,
        )
        bias = checked("bias_w, bias_l", fets.mirror, f"{name}_nbias", "nfet_01v8", self.bias_w, self.bias_l, units=(1, 1), fingers=2, rows=2)
        source = checked(
            "bias_w, bias_l, tail_units, source_units", fets.mirror, f"{name}_pbias", "pfet_01v8", self.bias_w, self.bias_l,
            units=(1, self.tail_units, self.source_units), fingers=1,
        )
        hysteresis = checked("steer_w, steer_l", steering, f"{name}_steer", self.steer_w, self.steer_l, self.kit)
        sink = checked("sink_w, sink_l", hysteresis_sink, f"{name}_hsink", self.sink_w, self.sink_l, self.kit)
        inverters = checked(
            "inverter_wn, inverter_ln, inverter_wp, inverter_lp", Inverters, f"{name}_inv",
            self.inverter_wn, self.inverter_ln, self.inverter_wp, self.inverter_lp, self.kit,
        )
        c2 = checked("c2_side", mim.single, f"{name}_c2", self.c2_side, self.c2_side, top="top", bottom="bot", shield="vss")
        cc = checked("cc_side", mim.single, f"{name}_cc", self.cc_side, self.cc_side, top="top", bottom="bot", shield="vss")
        rz = checked("rz_length", resistor.ResistorString, f"{name}_rz", 0.35, self.rz_length, segments=1, rail="vss")
        s5 = checked("s5_w", switch.Switch, f"{name}_s5", w=self.s5_w, dummy=False, body="substrate")
        s6 = checked("s6_w", switch.Switch, f"{name}_s6", w=self.s6_w, dummy=False, body="substrate")
        low = checked("select_w", switch.Switch, f"{name}_sel0", w=self.select_w, dummy=False, body="substrate")
        high = checked("select_w", switch.Switch, f"{name}_sel1", w=self.select_w, dummy=False, body="substrate", closes_at=1)
        return {
            "pair": block.Part("pair", pair, (("da", "diode"), ("db", "stage1"), ("ga", "vn"), ("gb", "vp"), ("s", "tail")), "MX"),
            "load": block.Part("load", load, (("da", "diode"), ("g", "diode"), ("db", "stage1"), ("gc", "stage1"), ("dc", "stage2"), ("vss", "vss"))),
            "steer": block.Part("steer", hysteresis, (("da", "diode"), ("db", "stage1"), ("ga", "outb"), ("gb", "out"), ("s", "hsink"), ("vss", "vss"))),
            "hsink": block.Part("hsink", sink, (("d", "hsink"), ("g", "ibias"), ("vss", "vss"))),
            "nbias": block.Part("nbias", bias, (("da", "ibias"), ("g", "ibias"), ("db", "pdiode"), ("vss", "vss"))),
            "pbias": block.Part("pbias", source, (("da", "pdiode"), ("g", "pdiode"), ("db", "tail"), ("dc", "stage2"), ("vdd", "vdd")), "MX"),
            "inv": block.Part("inv", inverters, (("stage2", "stage2"), ("outb", "outb"), ("out", "out"), ("vdd", "vdd"), ("vss", "vss")), "MY"),
            "s6": block.Part("s6", s6, (("a", "stage1"), ("b", "comp"), ("ctl", "open5"), ("vdd", "vdd"), ("vss", "vss")), "MY"),
            "rz": block.Part("rz", rz, (("a", "comp"), ("b", "zero"), ("vss", "vss")), "MX"),
            "cc": block.Part("cc", cc, (("top", "zero"), ("bot", "stage2"), ("vss", "vss")), "R180"),
            "s5": block.Part("s5", s5, (("a", "vn"), ("b", "stage2"), ("ctl", "open5"), ("vdd", "vdd"), ("vss", "vss")), "MX"),
            "c2": block.Part("c2", c2, (("top", "vn"), ("bot", "vin"), ("vss", "vss")), "MX"),
            "scmp_hi": block.Part("scmp_hi", low, (("a", "vcmp"), ("b", "vmid"), ("ctl", "sel_hi"), ("vdd", "vdd"), ("vss", "vss"))),
            "scmp_lo": block.Part("scmp_lo", low, (("a", "vp"), ("b", "vmid"), ("ctl", "sel_lo"), ("vdd", "vdd"), ("vss", "vss"))),
            "shi": block.Part("shi", high, (("a", "vp"), ("b", "vth_hi"), ("ctl", "sel_hi"), ("vdd", "vdd"), ("vss", "vss"))),
            "slo": block.Part("slo", high, (("a", "vp"), ("b", "vth_lo"), ("ctl", "sel_lo"), ("vdd", "vdd"), ("vss", "vss"))),
        }

    def rows(self):
        parts = self.parts()

        # Keep the short mirrors in one low row with the hysteresis pair under
        # the inverters, so that out and outb stay short. S5 is turned so that
        # its V_N stub does not cross the switch's own gate node, whose edge
        # would step V_N when S5 opens.
        names = (
            ("steer", "load", "hsink", "pbias"),
            ("inv", "s6", "rz", "s5", "pair", "nbias"),
            ("cc", "scmp_hi", "scmp_lo", "shi", "slo", "c2"),
        )
        return [[replace(parts[name], gap=PART_GAP) for name in row] for row in names]

    @property
    def ports(self):
        return PORTS


def steering(name, w, l, kit=tech.KIT):
    """The hysteresis pair A and B from the first-stage nodes to a common
    source, with the dummies E and F (drain and source on one node) on the
    other gate.

    The gates swing rail to rail when out switches. Each dummy couples the
    opposite edge onto its node, so that the edges do not kick stage1 back
    across its trip level. A pair of two fingers each without dummies made
    out chatter at ff 1.98 V.
    """
    terminals = (
        fets.Terminal("E", "da", "gb", "da"), fets.Terminal("A", "da", "ga", "s"),
        fets.Terminal("B", "db", "gb", "s"), fets.Terminal("F", "db", "ga", "db"),
    )
    return fets.FetArray(name, "nfet_01v8", w, l, "DEABFD", terminals, "vss", ("da", "db", "ga", "gb", "s", "vss"), True, kit, matched=False)


def hysteresis_sink(name, w, l, kit=tech.KIT):
    """The sink under the hysteresis pair, one long device on the bias gate."""
    return fets.FetArray(name, "nfet_01v8", w, l, "DAD", (fets.Terminal("A", "d", "g", "vss"),), "vss", ("d", "g", "vss"), True, kit)


@dataclass(frozen=True)
class Inverters:
    """The two output inverters, stage2 to outb and outb to out, as an nfet
    array under a pfet array (two fingers each)."""

    name: str
    wn: float = 0.42
    ln: float = 2.0
    wp: float = 0.84
    lp: float = 0.15
    kit: str = tech.KIT

    def __post_init__(self):
        self.arrays()

    def arrays(self):
        stages = (("stage2", "outb"), ("outb", "out"))
        return [
            switch.inverter_array(f"{self.name}_n", "n", stages, self.wn, self.ln, self.kit),
            switch.inverter_array(f"{self.name}_p", "p", stages, self.wp, self.lp, self.kit),
        ]

    @property
    def ports(self):
        return ("stage2", "outb", "out", "vdd", "vss")
