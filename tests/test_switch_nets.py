# Well nets of a switch against the nets inside it

import itertools

import pytest

from oloprim import spice
from oloprim.primitives import switch

VARIANTS = list(itertools.product((True, False), (0, 1)))


def inner_nets(**values):
    """Nets of the written subcircuit that are no port, read from its device lines."""
    params = switch.Switch("sw", **values)
    nets = set()
    for line in spice.write(params).splitlines():
        if line.startswith("X"):
            nets.update(line.split()[1:5])
    return sorted(nets - set(params.ports))


def cases():
    for dummy, closes_at in VARIANTS:
        for net in inner_nets(dummy=dummy, closes_at=closes_at):
            for parameter in ("body_net", "well_net"):
                yield dummy, closes_at, net, parameter


def test_every_variant_has_inner_nets():
    assert all(inner_nets(dummy=dummy, closes_at=closes_at) for dummy, closes_at in VARIANTS)


@pytest.mark.parametrize("dummy, closes_at, net, parameter", list(cases()))
def test_well_net_on_an_inner_net_is_refused(dummy, closes_at, net, parameter):
    with pytest.raises(ValueError, match=rf"^{parameter}: '{net}' is a net inside the switch$"):
        switch.Switch("sw", dummy=dummy, closes_at=closes_at, **{parameter: net})

