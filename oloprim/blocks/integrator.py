# Integrator: two-stage Miller OTA with C_INT and the low-leakage reset

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import tech
from ..params import check_block
from ..primitives import fets, mim, resistor, switch
from . import block

# The committed sizing record, found from the package so that any folder can build
SIZING = Path(__file__).resolve().parents[2] / "design" / "sizing.toml"

PORTS = ("iin", "vref", "out", "ibias", "open1", "open3", "close2", "vdd", "vss", "vwell")
PROBES = ("diode", "stage1", "tail", "zero", "x")

# Tracks of each channel from its rows outwards. iin lies next to the input row,
# where only its own stubs reach it, with vref beside it; the switch controls
# are farthest away.
ORDER = (
    ("vss", "vdd"),
    ("out", "stage1", "zero", "diode", "tail", "ibias", "vss", "vdd"),
    ("iin", "vref", "x", "vss", "vdd", "vwell", "open3", "close2", "open1"),
)
PREFERRED = {"vss": 1, "vdd": 1, "iin": 2, "vref": 2, "x": 2, "vwell": 2, "open1": 2, "open3": 2, "close2": 2, "out": 1, "stage1": 1, "zero": 1, "diode": 1, "tail": 1, "ibias": 1}

# Gaps beside the isolated p-well of S1 and S2, nwell.7 and dnwell.3 with margin
WELL_GAP = 7.0


@dataclass(frozen=True)
class Integrator:
    name: str
    pair_w: float
    pair_l: float
    cint_side: float
    load_w: float = 2.0
    load_l: float = 1.0
    load_fingers: int = 1
    load_rows: int = 2
    stage2_units: int = 4
    bias_w: float = 2.0
    bias_l: float = 2.0
    bias_fingers: int = 1
    bias_rows: int = 2
    tail_units: int = 2
    sink_units: int = 4
    cc_side: float = 17.0
    rz_length: float = 20.0
    s1_w: float = 1.0
    s2_w: float = 1.0
    s3_w: float = 4.0
    kit: str = tech.KIT

    def __post_init__(self):
        check_block(self)
        self.rows()

    def rows(self):
        name = self.name
        pair, load, bias, cc, rz = miller_parts(self)
        cint = checked("cint_side", mim.single, f"{name}_cint", self.cint_side, self.cint_side, top="top", bottom="bot", shield="vss")
        reset = checked("s1_w, s2_w", switch.ResetSwitch, f"{name}_s12", w=self.s1_w, w2=self.s2_w, body_net="vref", well_net="well")
        s3 = checked("s3_w", switch.Switch, f"{name}_s3", w=self.s3_w, dummy=False, body="substrate")

        # load, compensation and bias below; the pair, C_INT and the switches around iin above them,
        # the pair over the load to keep the diode and first-stage nodes short
        return [
            [
                block.Part("load", load, (("da", "diode"), ("g", "diode"), ("db", "stage1"), ("gc", "stage1"), ("dc", "out"), ("vdd", "vdd"))),
                block.Part("rz", rz, (("a", "stage1"), ("b", "zero"), ("vss", "vss")), "R270"),
                block.Part("cc", cc, (("top", "zero"), ("bot", "out"), ("vss", "vss")), "R270"),
                block.Part("bias", bias, (("da", "ibias"), ("g", "ibias"), ("db", "tail"), ("dc", "out"), ("vss", "vss"))),
            ],
            [
                block.Part("pair", pair, (("da", "diode"), ("db", "stage1"), ("ga", "iin"), ("gb", "vref"), ("s", "tail"), ("vss", "vss")), "MY"),
                block.Part("cint", cint, (("top", "iin"), ("bot", "out"), ("vss", "vss"))),
                block.Part(
                    "s12", reset,
                    (("a", "iin"), ("b", "x"), ("ctl", "open1"), ("close", "close2"), ("vdd", "vdd"), ("vss", "vss"), ("vref", "vref"), ("well", "vwell")),
                    "R180", WELL_GAP,
                ),
                block.Part("s3", s3, (("a", "x"), ("b", "out"), ("ctl", "open3"), ("vdd", "vdd"), ("vss", "vss")), "MX", WELL_GAP),
            ],
        ]

    @property
    def ports(self):
        return PORTS


def checked(parameters, factory, *args, **options):
    """Builds a part; its own error is given under the integrator's parameters."""
    try:
        return factory(*args, **options)
    except ValueError as error:
        raise ValueError(f"{parameters}: {error}") from None


def miller_parts(params):
    """Pair, load with the second stage, bias, C_C and R_Z of a two-stage Miller
    OTA, each checked under the block's own parameter names."""
    name = params.name
    pair = checked("pair_w, pair_l", fets.pair, f"{name}_pair", "nfet_01v8", params.pair_w, params.pair_l)
    load = checked(
        "load_w, load_l, load_fingers, load_rows, stage2_units", fets.mirror, f"{name}_load", "pfet_01v8", params.load_w, params.load_l,
        units=(1, 1, params.stage2_units), separate=("C",), fingers=params.load_fingers, rows=params.load_rows,
    )
    bias = checked(
        "bias_w, bias_l, bias_fingers, bias_rows, tail_units, sink_units", fets.mirror, f"{name}_bias", "nfet_01v8", params.bias_w, params.bias_l,
        units=(1, params.tail_units, params.sink_units), fingers=params.bias_fingers, rows=params.bias_rows,
    )
    cc = checked("cc_side", mim.single, f"{name}_cc", params.cc_side, params.cc_side, top="top", bottom="bot", shield="vss")
    rz = checked("rz_length", resistor.ResistorString, f"{name}_rz", 0.69, params.rz_length, segments=1, rail="vss")
    return pair, load, bias, cc, rz


def integrator(name, sizing=str(SIZING), **sizes):
    """An integrator whose input pair and C_INT come from the sizing record."""
    if not isinstance(sizing, str) or not sizing:
        raise ValueError(f"sizing: {sizing!r} is not the path of a sizing record")
    path = Path(sizing)
    try:
        record = tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise ValueError(f"sizing: {path} does not exist (write it with python3 -m oloprim size)") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ValueError(f"sizing: {path} is not a sizing record ({error})") from None
    except OSError as error:
        raise ValueError(f"sizing: {path} cannot be read ({error.strerror})") from None
    try:
        pair_w = record["pair"]["finger_w_um"]
        pair_l = record["pair"]["l_um"]
        cint_side = record["cint"]["side_um"]
    except (KeyError, TypeError):
        raise ValueError(f"sizing: {path} lacks pair.finger_w_um, pair.l_um or cint.side_um") from None
    for key, value in (("pair.finger_w_um", pair_w), ("pair.l_um", pair_l), ("cint.side_um", cint_side)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ValueError(f"sizing: {key} = {value!r} in {path} is not a length in um")
    for key in ("pair_w", "pair_l", "cint_side"):
        if key in sizes:
            raise ValueError(f"{key}: comes from the sizing record {path}, not from the cell list")
    return Integrator(name, pair_w, pair_l, cint_side, **sizes)
