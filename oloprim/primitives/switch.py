# Charge-compensated switch, plain switch and reset switch

import dataclasses
import math
from dataclasses import dataclass

from .. import tech
from ..params import check_cell_name, check_length, check_name
from . import fets, route

BODIES = ("substrate", "isolated")

# Pins of a switch and of a reset switch ahead of their well nets
SWITCH_PINS = ("a", "b", "ctl", "vdd", "vss")
RESET_PINS = ("a", "b", "ctl", "close", "vdd", "vss")

# Control levels that close a switch
CLOSING_LEVELS = (0, 1)

# Core to the first driver array, in um. Magic couples nets up to 8 um apart
# (sidehalo), and at 1.5 um the nfet driver's gd track added 17 aF to a, so the
# drivers keep this distance from the core.
CORE_GAP = 3.0


def check_well_nets(params, pins, internal, what, well):
    """The tap ring's net and the n-well ring's net: each a pin of its own."""
    if isinstance(params.body_net, str) and not params.body_net:
        raise ValueError(f"body_net: {well} needs the port its tap ring is tied to")
    check_name("body_net", params.body_net)
    if params.body_net in pins:
        raise ValueError(f"body_net: '{params.body_net}' is already a pin of the {what}")
    if params.body_net in internal:
        raise ValueError(f"body_net: '{params.body_net}' is a net inside the {what}")
    check_name("well_net", params.well_net)
    if params.well_net in pins + (params.body_net,):
        raise ValueError(f"well_net: '{params.well_net}' is already a pin of the {what}; the n-well ring needs a pin of its own")
    if params.well_net in internal:
        raise ValueError(f"well_net: '{params.well_net}' is a net inside the {what}")


def check_drivers(params):
    nfet = tech.DEVICES["nfet_01v8"]
    pfet = tech.DEVICES["pfet_01v8"]
    check_length("driver_wn", params.driver_wn, nfet["w_min"], "difftap.2 and the model's smallest W", nfet["w_max"], "the model's largest W")
    check_length("driver_wp", params.driver_wp, pfet["w_min"], "difftap.2 and the model's smallest W", pfet["w_max"], "the model's largest W")
    check_length(
        "driver_l", params.driver_l, nfet["l_min"], "poly.1a and the model's smallest L", min(nfet["l_max"], pfet["l_max"]), "the model's largest L"
    )


def check_core_width(params, info):
    """Q_S of w in one finger, or in two fingers of w/2 beside the dummy."""
    if params.dummy:
        check_length(
            "w", params.w, 2 * info["w_min"], "two fingers of w/2, each at least the model's smallest W",
            2 * info["w_max"], "two fingers of w/2, each at most the model's largest W",
        )
        tech.check_grid("w / 2", params.w / 2)
    else:
        check_length("w", params.w, info["w_min"], "difftap.2 and the model's smallest W", info["w_max"], "the model's largest W")


def inner_nets(params, pins):
    """Nets of the driver chain that are no pin of the cell."""
    return tuple(dict.fromkeys(net for stage in inverters(params) for net in stage if net not in pins))


@dataclass(frozen=True)
class Switch:
    """An nfet_01v8 switch from a to b with its drivers.

    The control pin ctl closes the switch at closes_at, 0 by default. At 1 a
    second inverter stands between ctl and Q_S's gate. With the dummy, Q_S is
    two fingers of w/2 and Q_D one finger of w/2 with drain and source on a;
    its gate is the complement of Q_S's gate, three inverters later.
    """

    name: str
    w: float = 1.0
    l: float = 0.15
    dummy: bool = True
    dummy_ratio: float = 0.5
    body: str = "isolated"
    body_net: str = "vref"
    well_net: str = "well"
    driver_wn: float = 0.42
    driver_wp: float = 0.84
    driver_l: float = 0.15
    closes_at: int = 0
    kit: str = tech.KIT

    def __post_init__(self):
        check_cell_name("name", self.name, parts=True)
        tech.check_kit(self.kit)
        info = tech.DEVICES["nfet_01v8"]
        check_length("l", self.l, info["l_min"], "poly.1a and the model's smallest L", info["l_max"], "the model's largest L")
        if not isinstance(self.closes_at, int) or isinstance(self.closes_at, bool) or self.closes_at not in CLOSING_LEVELS:
            raise ValueError(f"closes_at: {self.closes_at!r} must be 0 (ctl low closes the switch) or 1 (ctl high closes it)")
        if not isinstance(self.dummy, bool):
            raise ValueError(f"dummy: {self.dummy!r} must be true or false")
        if not isinstance(self.dummy_ratio, (int, float)) or isinstance(self.dummy_ratio, bool) or not math.isfinite(self.dummy_ratio):
            raise ValueError(f"dummy_ratio: {self.dummy_ratio!r} is not a number")
        if self.dummy and self.dummy_ratio != 0.5:
            raise ValueError(f"dummy_ratio: {self.dummy_ratio} must be 0.5, the dummy is half the main switch")
        check_core_width(self, info)
        if self.body not in BODIES:
            raise ValueError(f"body: {self.body!r} is not a body option (known: {', '.join(BODIES)})")

        # check the well nets as names even where the body is the substrate and leaves them out
        if self.body == "isolated":
            check_well_nets(self, SWITCH_PINS, inner_nets(self, SWITCH_PINS), "switch", "an isolated p-well")
        else:
            check_name("body_net", self.body_net)
            check_name("well_net", self.well_net)
        check_drivers(self)

    @property
    def rail(self):
        return self.body_net if self.body == "isolated" else "vss"

    @property
    def ports(self):
        ports = list(SWITCH_PINS)
        if self.body == "isolated":
            ports.extend([self.body_net, self.well_net])
        return tuple(ports)


@dataclass(frozen=True)
class ResetSwitch:
    """S1 and S2 of an integrator's reset network in one isolated p-well.

    S1 is the compensated switch from a to b (Q_S two fingers of w/2, Q_D
    one finger of w/2 on a), opened by ctl = 1. S2 is an nfet_01v8 of width
    w2 from b to body_net, closed by close = 1 through two inverters. The
    p-well's tap ring is on body_net and its n-well ring on well_net.
    """

    name: str
    w: float = 1.0
    l: float = 0.15
    w2: float = 1.0
    body_net: str = "vref"
    well_net: str = "well"
    driver_wn: float = 0.42
    driver_wp: float = 0.84
    driver_l: float = 0.15
    kit: str = tech.KIT

    dummy = True
    body = "isolated"

    def __post_init__(self):
        check_cell_name("name", self.name, parts=True)
        tech.check_kit(self.kit)
        info = tech.DEVICES["nfet_01v8"]
        check_length("l", self.l, info["l_min"], "poly.1a and the model's smallest L", info["l_max"], "the model's largest L")
        check_core_width(self, info)
        check_length("w2", self.w2, info["w_min"], "difftap.2 and the model's smallest W", info["w_max"], "the model's largest W")
        check_well_nets(self, RESET_PINS, inner_nets(self, RESET_PINS), "reset switch", "the isolated p-well")
        check_drivers(self)

    @property
    def rail(self):
        return self.body_net

    @property
    def ports(self):
        return RESET_PINS + (self.body_net, self.well_net)


# Driver chain: ctl, then the gate of Q_S, then three more inverters to the gate of Q_D
def chain(params):
    if params.dummy:
        return [("ctl", "gs"), ("gs", "n2"), ("n2", "n3"), ("n3", "gd")]
    return [("ctl", "gs")]


def inverters(params):
    """Every driver stage as (input, output). S2's gate follows close through two inverters."""
    if isinstance(params, ResetSwitch):
        return chain(params) + [("close", "close_n"), ("close_n", "g2")]

    # closed by ctl = 1: one more inverter ahead of the chain
    if params.closes_at:
        return [("ctl", "ctl_n")] + [("ctl_n" if into == "ctl" else into, out) for into, out in chain(params)]
    return chain(params)


def inverter_array(name, polarity, stages, w, l, kit=tech.KIT):
    """The nfet or pfet half of a chain of inverters, two fingers each, from
    stages given as (input, output)."""
    device = "nfet_01v8" if polarity == "n" else "pfet_01v8"
    rail = "vss" if polarity == "n" else "vdd"
    letters = fets.LETTERS[: len(stages)]
    terminals = tuple(fets.Terminal(letter, out, into, rail) for letter, (into, out) in zip(letters, stages))
    pattern = fets.DUMMY + "".join(letter * 2 for letter in letters) + fets.DUMMY
    nets = []
    for terminal in terminals:
        for net in (terminal.drain, terminal.gate):
            if net not in nets:
                nets.append(net)
    return fets.FetArray(name, device, w, l, pattern, terminals, rail, tuple([rail] + nets), True, kit, matched=False)


def driver(params, polarity):
    w = params.driver_wn if polarity == "n" else params.driver_wp
    return inverter_array(f"{params.name}_{polarity}drv", polarity, inverters(params), w, params.driver_l, params.kit)


def core(params):
    """Q_S (letter A) and, with the dummy, Q_D (letter B) on the switched node a.

    The strap of a takes the top track, so its met1 stays on its own
    diffusions, and the rail's track lies between it and the track of b. A
    met1 line on the rail runs between the straps and the gate contacts, so
    that a sees gs and gd alike and the charge they couple onto it cancels.
    """
    if params.dummy:
        # Q_D's gate takes the first contact level: its one contact sits closest to a, and
        # the bus of Q_S's two fingers above it, which exposes a to gs and gd alike
        terminals = (fets.Terminal("B", "a", "gd", "a"), fets.Terminal("A", "b", "gs", "a"))
        w = tech.snap(params.w / 2)
        pattern = "DABAD"
    else:
        terminals = (fets.Terminal("A", "b", "gs", "a"),)
        w = params.w
        pattern = "DAD"
    isolated = params.body == "isolated"
    nets = [params.rail, "a", "b", "gs"] + (["gd"] if params.dummy else []) + ([params.well_net] if isolated else [])
    return fets.FetArray(
        f"{params.name}_core", "nfet_01v8", w, params.l, pattern, terminals, params.rail, tuple(nets), True, params.kit,
        isolated=isolated, well_net=params.well_net if isolated else "", net_order=("a", params.rail, "b"), gate_shield=True,
    )


def reset_core(params):
    """S1's core with S2 (letter C) in a second row, in the same isolated p-well.

    S2 sits above S1's gate contacts, so its diffusions and its gate bus lie
    further from a than the bus of gs, and a's row keeps the drawing of the
    compensated switch.
    """
    s1 = core(params)
    terminals = s1.terminals + (fets.Terminal("C", "b", "g2", params.rail),)
    ports = s1.ports[:-1] + ("g2", params.well_net)

    # Put S2's rail track under its b track, between b and the track of a. Magic
    # couples a met2 edge to the nearest edge facing it, and with b's track lowest
    # a coupled 296 aF to b against 124 aF.
    orders = (s1.net_order, ("b", params.rail))
    return dataclasses.replace(
        s1, pattern=s1.pattern + "/DCD", terminals=terminals, ports=ports, widths=(s1.w, params.w2), matched=False, track_orders=orders
    )


def arrays(params):
    first = reset_core(params) if isinstance(params, ResetSwitch) else core(params)
    return [first, driver(params, "n"), driver(params, "p")]


def probes(params):
    if isinstance(params, ResetSwitch):
        return ["gs", "gd", "g2"]
    return ["gs", "gd"] if params.dummy else ["gs"]


def draw_reset_switch(params):
    """Stack of a reset switch, drawn apart from draw_switch so that the
    switch's fault patches change the compensated switch only."""
    return route.Stack(params.name, arrays(params), params.ports, probes(params), first_gap=CORE_GAP).draw()


def draw_switch(params):
    stack = route.Stack(params.name, arrays(params), params.ports, probes(params), first_gap=CORE_GAP)
    return stack.draw()
