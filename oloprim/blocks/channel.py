# Channel: integrator, post-amplifier and comparator with their bias

from dataclasses import dataclass

from .. import tech
from ..params import check_block
from ..primitives import fets
from . import block, comparator, integrator, postamp
from .integrator import checked

PORTS = (
    "vdda", "vssa", "iin", "vref", "vcm", "vcmp", "vth_hi", "vth_lo", "ibias",
    "open1", "open3", "open4", "open5", "close2", "sel_hi", "sel_lo", "out",
)

# Labelled nets for the benches, besides vn inside the comparator
PROBES = ("vint", "vpost")


@dataclass(frozen=True)
class Channel:
    name: str
    sizing: str = str(integrator.SIZING)
    bias_w: float = 2.0
    bias_l: float = 2.0
    kit: str = tech.KIT

    def __post_init__(self):
        check_block(self)
        self.rows()

    def stages(self):
        name = self.name
        return (
            integrator.integrator(f"{name}_integrator", sizing=self.sizing, kit=self.kit),
            checked("name", postamp.Postamp, f"{name}_postamp", kit=self.kit),
            checked("name", comparator.Comparator, f"{name}_comparator", kit=self.kit),
        )

    def rows(self):
        name = self.name
        stage_integrator, stage_postamp, stage_comparator = self.stages()

        # The 1 uA input sets an nfet diode, whose twin loads a pfet diode;
        # the pfet mirror gives each stage its own 1 uA into the stage's
        # nfet bias diode.
        sink = checked("bias_w, bias_l", fets.mirror, f"{name}_nbias", "nfet_01v8", self.bias_w, self.bias_l, units=(1, 1), fingers=2, rows=2)
        source = checked("bias_w, bias_l", fets.mirror, f"{name}_pbias", "pfet_01v8", self.bias_w, self.bias_l, units=(1, 1, 1, 1), fingers=2)
        return [
            [
                block.Part("nbias", sink, (("da", "ibias"), ("db", "pdiode"), ("g", "ibias"), ("vss", "vssa"))),
                block.Part("pbias", source, (("da", "pdiode"), ("db", "ib_integrator"), ("dc", "ib_postamp"), ("de", "ib_comparator"), ("g", "pdiode"), ("vdd", "vdda"))),
            ],
            [
                # The isolated well's n-well ring is tied to vdda here, at the channel's edge
                block.Part("integrator", stage_integrator, (
                    ("iin", "iin"), ("vref", "vref"), ("out", "vint"), ("ibias", "ib_integrator"), ("open1", "open1"),
                    ("open3", "open3"), ("close2", "close2"), ("vdd", "vdda"), ("vss", "vssa"), ("vwell", "vdda"),
                )),
                block.Part("postamp", stage_postamp, (
                    ("vin", "vint"), ("vcm", "vcm"), ("out", "vpost"), ("ibias", "ib_postamp"), ("open4", "open4"),
                    ("vdd", "vdda"), ("vss", "vssa"),
                )),
                block.Part("comparator", stage_comparator, (
                    ("vin", "vpost"), ("vcmp", "vcmp"), ("vth_hi", "vth_hi"), ("vth_lo", "vth_lo"), ("sel_hi", "sel_hi"),
                    ("sel_lo", "sel_lo"), ("open5", "open5"), ("ibias", "ib_comparator"), ("out", "out"), ("vdd", "vdda"), ("vss", "vssa"),
                )),
            ],
        ]

    @property
    def ports(self):
        return PORTS


def channel(name, sizing=str(integrator.SIZING), **sizes):
    if not isinstance(sizing, str) or not sizing:
        raise ValueError(f"sizing: {sizing!r} is not the path of a sizing record")
    return Channel(name, sizing, **sizes)
