# FET generator checks

import klayout.db as kdb
import pytest

from oloprim.primitives import fets
from oloprim import tech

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


# Pair body
def test_pair_body_on_source():
    made = fets.pair("x", device="pfet_01v8", body="source")
    assert made.rail == "s"
    assert made.ports == ("da", "db", "ga", "gb", "s")
    assert made.terminal("D") == ("s", "s", "s")


def test_pair_body_on_rail_by_default():
    assert fets.pair("x", device="pfet_01v8").ports == ("da", "db", "ga", "gb", "s", "vdd")


def test_pair_body_on_source_refused_for_nfet():
    with pytest.raises(ValueError, match=r"^body: 'source' needs a pfet, the body of nfet_01v8 is the substrate"):
        fets.pair("x", device="nfet_01v8", body="source")


@pytest.mark.parametrize("body", ["drain", "", "Source", None])
def test_pair_unknown_body(body):
    with pytest.raises(ValueError, match=r"^body: .* is not a body option"):
        fets.pair("x", device="pfet_01v8", body=body)


def test_pair_body_on_source_keeps_end_dummies_apart():
    made = fets.pair("x", device="pfet_01v8", body="source")
    for row in made.rows:
        islands = [[letter for letter, _, _ in island] for island in fets.plan_row(made, row)]
        assert islands[0] == ["D"] and islands[-1] == ["D"]


def test_mirror_dummies_share_the_rail_diffusion():
    made = fets.mirror("x")
    assert len(fets.plan_row(made, made.rows[0])) == 1


# Balanced drains
def test_pair_tracks_alternate_between_rows():
    made = fets.pair("x")
    assert made.track_order(0) == ["vss", "da", "s", "db"]
    assert made.track_order(1) == ["vss", "db", "s", "da"]
    assert made.track_order(2) == made.track_order(0)


def test_pair_spines_take_sources_before_drains():
    assert fets.pair("x").channel_nets() == ["vss", "s", "da", "db"]
    assert fets.pair("x", device="pfet_01v8", body="source").channel_nets() == ["s", "da", "db"]


def test_unbalanced_array_keeps_one_order():
    made = array()
    assert not made.balanced
    assert made.channel_nets() == ["vss", "da", "s", "db"]
    assert made.track_order(1) == made.track_order(0) == made.channel_nets()


def test_balanced_must_be_boolean():
    terminals = (fets.Terminal("A", "da", "ga", "s"), fets.Terminal("B", "db", "gb", "s"))
    with pytest.raises(ValueError, match=r"^balanced: 'yes' must be true or false"):
        fets.FetArray("x", "nfet_01v8", 2.0, 1.0, "DABBAD", terminals, "vss", ("da", "db", "ga", "gb", "s", "vss"), balanced="yes")


def test_drawn_pair_drain_tracks_alternate():
    drawing = fets.FetDrawing(fets.pair("x"))
    first, second = drawing.rows
    assert first.tracks["da"][1] > first.tracks["db"][1]
    assert second.tracks["db"][1] > second.tracks["da"][1]


# Two-row mirrors
@pytest.mark.parametrize("units", [(1, 1, 2), (1, 2), (1, 1), (2, 3, 5), (3, 1), (1, 1, 1, 1)])
def test_two_row_mirror_pattern(units):
    pattern = fets.mirror_pattern(units, rows=2)
    first, second = pattern.split("/")
    assert second == first[::-1]
    fets.check_pattern(pattern)

    # every device on the centre point, in the ratio of the units
    sums = fets.centroids(pattern)
    width = len(first) - 1
    for count, sum_x, sum_y in sums.values():
        assert 2 * sum_x == count * width
        assert 2 * sum_y == count
    counts = [sums[letter][0] for letter in fets.LETTERS[: len(units)]]
    for count, unit in zip(counts, units):
        assert count * units[0] == counts[0] * unit


def test_two_row_mirror_one_one_two():
    made = fets.mirror("x", rows=2)
    assert made.pattern == "DCCAABBCCD/DCCBBAACCD"
    assert made.balanced
    assert made.track_order(1) == ["vss", "dc", "db", "da"]


def test_one_row_mirror_unchanged():
    made = fets.mirror("x")
    assert made.pattern == "DCCAABBCCCCBBAACCD"
    assert not made.balanced


@pytest.mark.parametrize("rows", [0, 3, 1.5, "2", True])
def test_mirror_rows_out_of_range(rows):
    with pytest.raises(ValueError, match=r"^rows: .* must be 1 or 2"):
        fets.mirror("x", rows=rows)


def test_two_row_mirror_reference_nearer_centre():
    # mean distance of A's and B's gate centres from the array centre, drawn
    def spread(made, letter):
        drawing = fets.FetDrawing(made)
        points = [(x + made.l / 2, row.base + made.w / 2) for row in drawing.rows for x, name, *_ in row.fingers]
        centre_x = (min(x for x, _ in points) + max(x for x, _ in points)) / 2
        centre_y = (min(y for _, y in points) + max(y for _, y in points)) / 2
        mine = [(x + made.l / 2, row.base + made.w / 2) for row in drawing.rows for x, name, *_ in row.fingers if name == letter]
        return sum(((x - centre_x) ** 2 + (y - centre_y) ** 2) ** 0.5 for x, y in mine) / len(mine)

    one = fets.mirror("x")
    two = fets.mirror("x", rows=2)
    pitch = fets.FetDrawing(one).pitch
    assert spread(one, "A") == pytest.approx(5 * pitch)
    assert spread(one, "B") == pytest.approx(3 * pitch)
    assert spread(two, "A") == pytest.approx(spread(two, "B"))
    assert spread(two, "A") < 3 * pitch


def test_mirror_rows_with_own_pattern():
    with pytest.raises(ValueError, match=r"^rows: give either rows or a pattern"):
        fets.mirror("x", units=(1, 1), rows=2, pattern="DABD/DBAD")
    assert fets.mirror("x", units=(1, 1), pattern="DABD/DBAD").balanced


# Track order of the array's own, gate shield, tracks from the first strap
def shielded(**values):
    settings = dict(
        name="core", device="nfet_01v8", w=0.5, l=0.15, pattern="DABAD",
        terminals=(fets.Terminal("A", "b", "g", "a"), fets.Terminal("B", "a", "h", "a")),
        rail="vref", ports=("vref", "a", "b", "g", "h"),
    )
    settings.update(values)
    return fets.FetArray(**settings)


def test_net_order_sets_tracks_and_spines():
    array = shielded(net_order=("a", "vref", "b"))
    assert array.channel_nets() == ["a", "vref", "b"]
    drawing = fets.FetDrawing(array)
    tracks = drawing.rows[0].tracks
    assert tracks["a"][1] > tracks["vref"][1] > tracks["b"][1]

    # a lone array stands the first spine at its right end, a stack's columns beside it
    assert drawing.columns.net_x("a")[0] > drawing.columns.net_x("b")[0]
    beside = fets.Columns(drawing.columns.gates, drawing.columns.nets, drawing.columns.width)
    assert beside.net_x("a")[0] < beside.net_x("b")[0]


@pytest.mark.parametrize("order", [("a", "vref"), ("a", "vref", "b", "b"), ("a", "vref", "x"), ["a", "vref", "b"]])
def test_net_order_must_list_every_channel_net_once(order):
    with pytest.raises(ValueError, match="^net_order: .* must list each of the drain, source and rail nets"):
        shielded(net_order=order)


def test_gate_shield_must_be_boolean():
    with pytest.raises(ValueError, match="^gate_shield:"):
        shielded(gate_shield=1)


def test_gate_shield_lifts_the_gate_contacts_clear_of_it():
    plain = fets.FetDrawing(shielded(net_order=("a", "vref", "b"))).rows[0]
    drawing = fets.FetDrawing(shielded(net_order=("a", "vref", "b"), gate_shield=True))
    row = drawing.rows[0]
    bottom, top = row.shield
    assert top - bottom >= tech.rule("m1.1")
    straps = [drawing.strap_span(row.base, row.tracks[net])[1] for _, net in row.regions if net != "vref"]
    assert bottom - max(straps) >= tech.rule("m1.2") - 1e-9
    bus_bottom = min(row.levels.values()) + tech.rule("licon.1") / 2 - fets.BUS / 2
    assert bus_bottom - top >= tech.rule("m1.2") - 1e-9
    assert min(row.levels.values()) >= min(plain.levels.values())


def test_tracks_reach_their_first_strap_and_spine(tmp_path):
    array = shielded(net_order=("a", "vref", "b"))
    path = tmp_path / "core.gds"
    fets.FetDrawing(array).draw().write(path)
    layout = kdb.Layout()
    layout.read(str(path))
    met2 = kdb.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(69, 20)))
    drawing = fets.FetDrawing(array)
    row = drawing.rows[0]
    for net, (bottom, top) in row.tracks.items():
        first = min(x for x, region_net in row.regions if region_net == net)
        band = kdb.Region(kdb.Box(-100000, round(bottom * 1000) + 1, 100000, round(top * 1000) - 1))
        start = (met2 & band).bbox().left
        strap = first + drawing.sd / 2 - tech.rule("via.1a") / 2 - tech.rule("via.5a")
        assert start == round(min(strap, drawing.columns.net_x(net)[0]) * 1000), net


# diffusion between gates
def test_gate_space_from_the_licon_rules():
    rule = 2 * tech.rule("licon.11") + tech.rule("licon.1")
    assert fets.SD == pytest.approx(rule)
    assert fets.gate_space(0.5) == pytest.approx(rule)
    assert fets.gate_space(0.2) == pytest.approx(rule)


@pytest.mark.parametrize("l, space", [(0.195, 0.285), (0.15, 0.33)])
def test_gate_space_keeps_poly_pads_apart(l, space):
    # poly contact pads of licon.1 + 2 licon.8 wider than the gate keep poly.2
    pad = tech.rule("licon.1") + 2 * tech.rule("licon.8")
    assert fets.gate_space(l) == pytest.approx(space)
    assert l + fets.gate_space(l) - pad >= tech.rule("poly.2") - 1e-9


def test_lone_array_with_its_guard_has_no_inner_tap():
    terminals = (fets.Terminal("A", "d", "g", "s"),)
    guarded = fets.FetArray("one", "nfet_01v8", 6.66, 0.5, "DAAAAD", terminals, "vss", ("vss", "d", "g", "s"), True, matched=False)
    bare = fets.FetArray("one", "nfet_01v8", 6.66, 0.5, "DAAAAD", terminals, "vss", ("vss", "d", "g", "s"), False, matched=False)
    guarded_canvas = fets.FetDrawing(guarded).draw()
    bare_canvas = fets.FetDrawing(bare).draw()
    ring = guarded_canvas.region("tap").merged()
    tap = bare_canvas.region("tap").merged()
    print("tap shapes, guarded and bare:", ring.count(), tap.count())
    assert tap.count() == 1
    assert ring.count() == 1 and next(iter(ring.each())).holes() == 1
