# FET generator checks

import pytest

from oloprim import fets, tech

DEVICES = ["nfet_01v8", "pfet_01v8"]


def array(name="x", device="nfet_01v8", w=2.0, l=1.0, pattern="DABBAD/DBAABD", guard=True, kit=tech.KIT):
    terminals = (fets.Terminal("A", "da", "ga", "s"), fets.Terminal("B", "db", "gb", "s"))
    ports = ("da", "db", "ga", "gb", "s", "vss")
    return fets.FetArray(name, device, w, l, pattern, terminals, "vss", ports, guard, kit)


GENERATORS = [
    pytest.param(fets.pair, id="pair"),
    pytest.param(fets.mirror, id="mirror"),
    pytest.param(array, id="array"),
]


# W and L limits
@pytest.mark.parametrize("generator", GENERATORS)
@pytest.mark.parametrize("device", DEVICES)
def test_w_under_minimum(generator, device):
    with pytest.raises(ValueError, match=r"^w: 0\.415 um is under the minimum"):
        generator("x", device=device, w=0.415)


@pytest.mark.parametrize("generator", GENERATORS)
@pytest.mark.parametrize("device", DEVICES)
def test_w_at_minimum(generator, device):
    assert generator("x", device=device, w=0.42).w == 0.42


@pytest.mark.parametrize("generator", GENERATORS)
@pytest.mark.parametrize("device", DEVICES)
def test_l_under_minimum(generator, device):
    with pytest.raises(ValueError, match=r"^l: 0\.145 um is under the minimum"):
        generator("x", device=device, l=0.145)


@pytest.mark.parametrize("generator", GENERATORS)
@pytest.mark.parametrize("device", DEVICES)
def test_l_at_minimum(generator, device):
    assert generator("x", device=device, l=0.15).l == 0.15


# Grid, device and kit
@pytest.mark.parametrize("generator", GENERATORS)
@pytest.mark.parametrize("parameter, value", [("w", 2.001), ("l", 1.0025)])
def test_off_grid(generator, parameter, value):
    with pytest.raises(ValueError, match=rf"^{parameter}: .* not on the 5 nm grid"):
        generator("x", **{parameter: value})


@pytest.mark.parametrize("generator", GENERATORS)
def test_on_grid_next_to_minimum(generator):
    made = generator("x", w=0.425, l=0.155)
    assert (made.w, made.l) == (0.425, 0.155)


@pytest.mark.parametrize("generator", GENERATORS)
def test_unknown_device(generator):
    with pytest.raises(ValueError, match=r"^device: 'nfet_9v9'"):
        generator("x", device="nfet_9v9")


@pytest.mark.parametrize("generator", GENERATORS)
def test_unknown_kit(generator):
    with pytest.raises(ValueError, match=r"^kit: 'nokit'"):
        generator("x", kit="nokit")


# Pattern shape
@pytest.mark.parametrize("generator", GENERATORS)
@pytest.mark.parametrize("pattern", ["ABBA", "DABBA", "ABBAD", "DABBAD/ABAABD"])
def test_row_without_end_dummies(generator, pattern):
    with pytest.raises(ValueError, match=r"^pattern: row '\w+' must start and end with a dummy"):
        generator("x", pattern=pattern)


@pytest.mark.parametrize("generator", GENERATORS)
def test_rows_of_different_length(generator):
    with pytest.raises(ValueError, match=r"^pattern: every row must hold the same number"):
        generator("x", pattern="DABBAD/DBAD")


@pytest.mark.parametrize("generator", GENERATORS)
def test_empty_pattern(generator):
    with pytest.raises(ValueError, match=r"^pattern: empty"):
        generator("x", pattern="")


@pytest.mark.parametrize(
    "generator, arguments",
    [
        pytest.param(fets.pair, {"pattern": "DABEEBAD"}, id="pair"),
        pytest.param(fets.mirror, {"units": (1, 1), "pattern": "DABEEBAD"}, id="mirror"),
        pytest.param(array, {"pattern": "DABEEBAD"}, id="array"),
    ],
)
def test_letter_without_terminals(generator, arguments):
    with pytest.raises(ValueError, match=r"^pattern: devices E have no terminals"):
        generator("x", **arguments)


@pytest.mark.parametrize("generator", GENERATORS)
def test_pattern_off_centroid(generator):
    with pytest.raises(ValueError, match=r"^pattern: devices A and B do not share a centroid"):
        generator("x", pattern="DAABBD", **({"units": (1, 1)} if generator is fets.mirror else {}))


def test_array_ports_must_match_nets():
    terminals = (fets.Terminal("A", "da", "ga", "s"), fets.Terminal("B", "db", "gb", "s"))
    with pytest.raises(ValueError, match=r"^ports:"):
        fets.FetArray("x", "nfet_01v8", 2.0, 1.0, "DABBAD", terminals, "vss", ("da", "db", "ga", "gb", "vss"))


# Mirror units and separate gates
@pytest.mark.parametrize("units", [(0, 1), (1, 0), (1, -2)])
def test_mirror_units_under_one(units):
    with pytest.raises(ValueError, match=r"^units\[\d\]: .* at least 1"):
        fets.mirror("x", units=units)


@pytest.mark.parametrize("units", [(1,), (3,), ()])
def test_mirror_with_one_device(units):
    with pytest.raises(ValueError, match=r"^units: a mirror needs at least two devices"):
        fets.mirror("x", units=units)


def test_mirror_two_single_units():
    made = fets.mirror("x", units=(1, 1))
    assert made.ports == ("da", "db", "g", "vss")


def test_mirror_separate_unknown_device():
    with pytest.raises(ValueError, match=r"^separate: 'C' is not one of the devices AB"):
        fets.mirror("x", units=(1, 1), separate=("C",))


def test_mirror_separate_gate():
    made = fets.mirror("x", units=(1, 1), separate=("B",))
    assert made.ports == ("da", "db", "g", "gb", "vss")
    assert made.terminal("B") == ("db", "gb", "vss")


@pytest.mark.parametrize("units, pattern", [((1, 2), "DABBAD"), ((1, 1), "DAABD/DBBBD"), ((1, 1, 2), "DABCCBAD")])
def test_mirror_pattern_off_ratio(units, pattern):
    with pytest.raises(ValueError, match=r"^pattern: finger counts .* do not give the ratio"):
        fets.mirror("x", units=units, pattern=pattern)


@pytest.mark.parametrize("units, pattern", [((1, 1), "DABBAD"), ((1, 2), "DBBAABBD"), ((1, 1, 2), "DCABCCBACD")])
def test_mirror_pattern_in_ratio(units, pattern):
    assert fets.mirror("x", units=units, pattern=pattern).pattern == pattern


# Centroid
@pytest.mark.parametrize("pattern", ["DABBAD/DBAABD", "DABBAD", "DCCBBCCAAAACCBBCCD", "DABAD", "DBABD", "DAABAAD", "DABD/DBAD"])
def test_shared_centroid(pattern):
    fets.check_centroid(pattern)


@pytest.mark.parametrize("pattern", ["DAABD", "DBBAD", "DABBD", "DBAAD", "DAAABD", "DABBBD"])
def test_unequal_fingers_off_centroid(pattern):
    with pytest.raises(ValueError, match=r"devices A and B do not share a centroid"):
        fets.check_centroid(pattern)


@pytest.mark.parametrize("pattern", ["DAAD/DBBD", "DBBD/DAAD", "DAAD/DDDD/DBBD"])
def test_y_centroid_differs(pattern):
    with pytest.raises(ValueError, match=r"devices A and B do not share a centroid"):
        fets.check_centroid(pattern)


def test_third_device_off_centroid():
    with pytest.raises(ValueError, match=r"devices A and C do not share a centroid"):
        fets.check_centroid("DABBACCD")


def test_centroid_sums():
    assert fets.centroids("DAAD/DBBD") == {"A": (2, 3, 0), "B": (2, 3, 2)}
    assert fets.centroids("DABBAD") == {"A": (2, 5, 0), "B": (2, 5, 0)}
    assert fets.centroids("DAABD") == {"A": (2, 3, 0), "B": (1, 3, 0)}


# Generated mirror rows
@pytest.mark.parametrize("units", [(1, 1, 2), (1, 2), (1, 1), (2, 3, 5), (3, 1)])
def test_mirror_pattern_ratio_and_centroid(units):
    pattern = fets.mirror_pattern(units)
    fets.check_pattern(pattern)
    fets.check_centroid(pattern)

    # compare each count against the first device
    sums = fets.centroids(pattern)
    counts = [sums[letter][0] for letter in fets.LETTERS[: len(units)]]
    assert set(sums) == set(fets.LETTERS[: len(units)])
    for count, unit in zip(counts, units):
        assert count * units[0] == counts[0] * unit

    assert fets.mirror("x", units=units).pattern == pattern


def test_mirror_pattern_one_one_two():
    assert fets.mirror_pattern((1, 1, 2)) == "DCCAABBCCCCBBAACCD"


def test_mirror_pattern_spreads_units():
    assert fets.mirror_pattern((3, 1), fingers=1) == "DAABAABAAD"
