# Charge-compensated switch and plain switch

from dataclasses import dataclass

from . import fets, route, tech
from .params import check_length, check_name

BODIES = ("substrate", "isolated")


@dataclass(frozen=True)
class Switch:
    """An nfet_01v8 switch from a to b with its drivers.

    The control pin ctl closes the switch at 0. With the dummy, Q_S is two
    fingers of w/2 and Q_D one finger of w/2 with drain and source on a; its
    gate is the complement of Q_S's gate, three inverters later.
    """

    name: str
    w: float = 1.0
    l: float = 0.15
    dummy: bool = True
    dummy_ratio: float = 0.5
    body: str = "isolated"
    body_net: str = "vref"
    driver_wn: float = 0.42
    driver_wp: float = 0.84
    driver_l: float = 0.15
    kit: str = tech.KIT

    def __post_init__(self):
        check_name("name", self.name)
        tech.check_kit(self.kit)
        info = tech.DEVICES["nfet_01v8"]
        check_length("l", self.l, info["l_min"], "poly.1a and the model's smallest L")
        if not isinstance(self.dummy, bool):
            raise ValueError(f"dummy: {self.dummy!r} must be true or false")
        if self.dummy:
            if self.dummy_ratio != 0.5:
                raise ValueError(f"dummy_ratio: {self.dummy_ratio} must be 0.5, the dummy is half the main switch")
            check_length("w", self.w, 2 * info["w_min"], "two fingers of w/2, each at least the model's smallest W")
            tech.check_grid("w / 2", self.w / 2)
        else:
            check_length("w", self.w, info["w_min"], "difftap.2 and the model's smallest W")
        if self.body not in BODIES:
            raise ValueError(f"body: '{self.body}' is not a body option (known: {', '.join(BODIES)})")
        if self.body == "isolated":
            if not self.body_net:
                raise ValueError("body_net: an isolated p-well needs the port its tap ring is tied to")
            check_name("body_net", self.body_net)
            if self.body_net in ("a", "b", "ctl", "vdd", "vss"):
                raise ValueError(f"body_net: '{self.body_net}' is already a pin of the switch")
        check_length("driver_wn", self.driver_wn, info["w_min"], "difftap.2 and the model's smallest W")
        check_length("driver_wp", self.driver_wp, tech.DEVICES["pfet_01v8"]["w_min"], "difftap.2 and the model's smallest W")
        check_length("driver_l", self.driver_l, info["l_min"], "poly.1a and the model's smallest L")

    @property
    def rail(self):
        return self.body_net if self.body == "isolated" else "vss"

    @property
    def ports(self):
        ports = ["a", "b", "ctl", "vdd", "vss"]
        if self.body == "isolated":
            ports.append(self.body_net)
        return tuple(ports)


# Driver chain: ctl, then the gate of Q_S, then three more inverters to the gate of Q_D
def chain(params):
    if params.dummy:
        return [("ctl", "gs"), ("gs", "n2"), ("n2", "n3"), ("n3", "gd")]
    return [("ctl", "gs")]


def driver(params, polarity):
    stages = chain(params)
    device = "nfet_01v8" if polarity == "n" else "pfet_01v8"
    rail = "vss" if polarity == "n" else "vdd"
    w = params.driver_wn if polarity == "n" else params.driver_wp
    letters = fets.LETTERS[: len(stages)]
    terminals = tuple(fets.Terminal(letter, out, into, rail) for letter, (into, out) in zip(letters, stages))
    pattern = fets.DUMMY + "".join(letter * 2 for letter in letters) + fets.DUMMY
    nets = []
    for terminal in terminals:
        for net in (terminal.drain, terminal.gate):
            if net not in nets:
                nets.append(net)
    return fets.FetArray(
        f"{params.name}_{polarity}drv", device, w, params.driver_l, pattern, terminals, rail, tuple([rail] + nets), True, params.kit, matched=False
    )


def core(params):
    """Q_S (letter A) and, with the dummy, Q_D (letter B) on the switched node a."""
    if params.dummy:
        terminals = (fets.Terminal("A", "b", "gs", "a"), fets.Terminal("B", "a", "gd", "a"))
        w = tech.snap(params.w / 2)
        pattern = "DABAD"
    else:
        terminals = (fets.Terminal("A", "b", "gs", "a"),)
        w = params.w
        pattern = "DAD"
    isolated = params.body == "isolated"
    nets = [params.rail, "a", "b", "gs"] + (["gd"] if params.dummy else []) + (["vdd"] if isolated else [])
    return fets.FetArray(
        f"{params.name}_core", "nfet_01v8", w, params.l, pattern, terminals, params.rail, tuple(nets), True, params.kit,
        isolated=isolated, well_net="vdd" if isolated else "",
    )


def arrays(params):
    return [core(params), driver(params, "n"), driver(params, "p")]


def probes(params):
    return ["gs", "gd"] if params.dummy else ["gs"]


def draw_switch(params):
    stack = route.Stack(params.name, arrays(params), params.ports, probes(params))
    return stack.draw()
