# Block placement and channel routing

import klayout.db as kdb
import pytest

from oloprim.blocks import block
from oloprim.primitives import draw, fets
from oloprim.cells import layout


def pin_part(name, pins, walls=()):
    """A drawn part of met3 pins and walls of another net: (net, box) each."""
    canvas = draw.Canvas(name)
    for net, box in pins:
        canvas.rect("met3", box)
        canvas.label("met3", net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2, box)
    for box in walls:
        canvas.rect("met3", box)
    return canvas


def texts(canvas):
    found = {}
    for metal, ((layer, datatype), _) in {"met4": ((71, 5), None)}.items():
        index = canvas.layout.find_layer(layer, datatype)
        for shape in canvas.cell.each_shape(index):
            if shape.is_text():
                found[shape.text.string] = metal
    return found


def test_two_parts_are_joined_on_tracks():
    print("routing two pin parts on one net")
    first = pin_part("first", [("p", (0, 0, 0.5, 2))])
    second = pin_part("second", [("p", (0, 0, 0.5, 2)), ("q", (2, 0, 2.5, 2))])
    parts = [block.Part("first", None, (("p", "n"),)), block.Part("second", None, (("p", "n"), ("q", "m")))]
    routed = block.Block("joined", [parts], ("n", "m"))
    canvas = routed.draw({"first": first, "second": second})
    assert set(texts(canvas)) == {"n", "m"}
    assert len(routed.tracks["n"]) == 1
    track = routed.tracks["n"][0]
    assert track[0] < routed.placed["first"][0] + 0.25 and track[2] > routed.placed["second"][0] + 0.25


def test_pins_nearest_their_channel_go_first():
    print("a pin under another of its part leaves downwards, the upper one upwards")
    part = pin_part("stack", [("low", (0, 0, 0.5, 1)), ("high", (0, 10, 0.5, 11))])
    parts = [block.Part("stack", None, (("low", "a"), ("high", "b")))]
    routed = block.Block("stacked", [parts], ("a", "b"), preferred={"a": 1, "b": 1})
    routed.draw({"stack": part})
    assert routed.tracks["a"][0][1] < 0 < routed.tracks["b"][0][1]


def test_net_in_both_channels_gets_a_trunk():
    print("a net on both sides gets a trunk left of the row")
    part = pin_part("stack", [("low", (0, 0, 0.5, 1)), ("mid", (-3, 5, 3.5, 6)), ("high", (0, 10, 0.5, 11))])
    parts = [block.Part("stack", None, (("low", "a"), ("mid", "b"), ("high", "a")))]
    routed = block.Block("trunked", [parts], ("a", "b"))
    canvas = routed.draw({"stack": part})
    assert len(routed.tracks["a"]) == 2
    met3 = kdb.Region(canvas.cell.begin_shapes_rec(canvas.layer("met3")))
    assert any(polygon.bbox().right < 0 for polygon in met3.each())


def test_boxed_in_pin_is_refused():
    print("a pin walled in by another net above and below is refused")
    part = pin_part("boxed", [("p", (0, 5, 0.5, 6))], walls=[(-1, 8, 1.5, 8.5), (-1, 2.5, 1.5, 3)])
    parts = [block.Part("boxed", None, (("p", "n"),))]
    with pytest.raises(ValueError, match="pin p \\(n\\) of part boxed cannot leave"):
        block.Block("walled", [parts], ("n",)).draw({"boxed": part})


def test_unmapped_and_missing_pins_are_refused():
    print("pins without a net, and ports without a pin")
    part = pin_part("one", [("p", (0, 0, 0.5, 2)), ("q", (2, 0, 2.5, 2))])
    with pytest.raises(ValueError, match="pins q are not mapped"):
        block.Block("b", [[block.Part("one", None, (("p", "n"),))]], ("n",)).draw({"one": part})
    with pytest.raises(ValueError, match="ports r have no labelled pin"):
        block.Block("b", [[block.Part("one", None, (("p", "n"), ("q", "n"), ("r", "n")))]], ("n",)).draw({"one": part})


def test_bad_orientation_and_twice_named_parts():
    print("orientation and part names")
    with pytest.raises(ValueError, match="orientation 'R45'"):
        block.Block("b", [[block.Part("one", None, (), "R45")]], ())
    with pytest.raises(ValueError, match="part name is used twice"):
        block.Block("b", [[block.Part("one", None, ()), block.Part("one", None, ())]], ())


def test_mirrored_pair_puts_its_first_gate_outermost_right():
    print("a pair mirrored about the y axis has ga as its rightmost pin")
    pair = fets.pair("pair", "nfet_01v8", 2.0, 1.0)
    part = block.Part("pair", pair, (("da", "da"), ("db", "db"), ("ga", "ga"), ("gb", "gb"), ("s", "s"), ("vss", "vss")), "MY")
    routed = block.Block("mirrored", [[part]], ("da", "db", "ga", "gb", "s", "vss"))
    routed.draw({"pair": layout(pair)})
    centres = {net: (box[0] + box[2]) / 2 for (name, port, net), shapes in routed.pins.items() for row, layer, box in shapes if layer in ("met2", "met3")}
    assert centres["ga"] == max(centres.values())


def test_two_rows_share_the_channel_between_them():
    print("a net of both rows takes one track between them")
    lower = pin_part("lower", [("p", (0, 0, 0.5, 2))])
    upper = pin_part("upper", [("p", (0, 0, 0.5, 2))])
    rows = [[block.Part("lower", None, (("p", "n"),))], [block.Part("upper", None, (("p", "n"),))]]
    routed = block.Block("rows", rows, ("n",), preferred={"n": 1})
    routed.draw({"lower": lower, "upper": upper})
    assert len(routed.tracks["n"]) == 1
    track = routed.tracks["n"][0]
    assert routed.row_boxes[0][3] < track[1] < track[3] < routed.row_boxes[1][1]


def test_stubs_of_two_rows_on_one_line_move_the_second_row():
    print("a met2 stub from below whose via pad meets a met3 stub from above moves the upper row")
    lower = draw.Canvas("lower")
    lower.rect("met2", (0, 0, 0.4, 2))
    lower.label("met2", "p", 0.2, 1, (0, 0, 0.4, 2))
    upper = pin_part("upper", [("q", (-0.05, 0, 0.45, 2))])
    rows = [[block.Part("lower", None, (("p", "n"),))], [block.Part("upper", None, (("q", "m"),))]]
    routed = block.Block("moved", rows, ("n", "m"), order=((), ("m", "n")), preferred={"n": 1, "m": 1})
    routed.draw({"lower": lower, "upper": upper})
    assert routed.offset > 0


def test_preferred_channel_out_of_range_is_refused():
    print("a preferred channel past the last one")
    with pytest.raises(ValueError, match="channel 3 of net n"):
        block.Block("b", [[block.Part("one", None, ())]], (), preferred={"n": 3})
    with pytest.raises(ValueError, match="align"):
        block.Block("b", [[block.Part("one", None, ())]], (), align=("middle",))


def spacing_errors(canvas, layer, space):
    region = kdb.Region(canvas.cell.begin_shapes_rec(canvas.layer(layer)))
    region.merge()
    return region.space_check(draw.dbu(space)).count()


def test_stubs_of_one_net_near_each_other_share_one_via_stack():
    print("a met2 stub from below and a met3 stub from above of one net land on one track 0.235 um apart")
    lower = draw.Canvas("lower")
    lower.rect("met2", (0, 0, 0.4, 2))
    lower.label("met2", "p", 0.2, 1, (0, 0, 0.4, 2))
    upper = pin_part("upper", [("q", (0.185, 0, 0.685, 2))])
    upper.rect("met1", (0, 1.8, 0.2, 2))
    rows = [[block.Part("lower", None, (("p", "n"),))], [block.Part("upper", None, (("q", "n"),))]]
    routed = block.Block("shared", rows, ("n",), preferred={"n": 1})
    canvas = routed.draw({"lower": lower, "upper": upper})
    assert routed.offset == 0
    assert len(routed.tracks["n"]) == 1
    for layer, space in (("via2", 0.2), ("via3", 0.2), ("met2", 0.14), ("met3", 0.3), ("met4", 0.3)):
        errors = spacing_errors(canvas, layer, space)
        print(f"  {layer}: {errors} spacing errors")
        assert errors == 0

    # check the stubs and the stack join on met3
    met3 = kdb.Region(canvas.cell.begin_shapes_rec(canvas.layer("met3"))).merged()
    assert met3.count() == 1


def lane_block(right_pin_centre, share, order=()):
    part = pin_part("two", [("p", (0, 0, 0.5, 2)), ("q", (right_pin_centre - 0.25, 0, right_pin_centre + 0.25, 2))])
    parts = [block.Part("two", None, (("p", "n"), ("q", "m")))]
    routed = block.Block("lanes", [parts], ("n", "m"), order=order, preferred={"n": 1, "m": 1}, share_lanes=share)
    routed.draw({"two": part})
    return routed.tracks["n"][0], routed.tracks["m"][0]


def test_tracks_that_do_not_meet_share_a_lane():
    print("two short tracks 0.6 um apart end to end share a lane, but only where the block asks for it")
    first, second = lane_block(2.85, share=True)
    assert second[0] - first[2] == pytest.approx(block.LANE_SPACE)
    assert first[1] == second[1]
    first, second = lane_block(2.85, share=False)
    assert first[1] != second[1]


def test_tracks_closer_than_the_lane_space_take_two_lanes():
    print("the same tracks 5 nm closer take a lane each, in the channel's net order")
    first, second = lane_block(2.845, share=True)
    assert second[0] - first[2] < block.LANE_SPACE
    assert first[1] < second[1]
    first, second = lane_block(2.845, share=True, order=((), ("m", "n")))
    assert second[1] < first[1]


def test_tight_channel_spacing_is_refused():
    print("a track pitch, trunk pitch or margin just below the least the via pads allow, and one that is no size")
    for key, value, least in (("pitch", 1.095, 1.1), ("trunk_pitch", 0.995, 1.0), ("margin", 0.495, 0.5), ("trunk_margin", 0.495, 0.5)):
        with pytest.raises(ValueError, match=f"^{key}: {value} um is below the least {least} um that keeps the via pads of b apart"):
            block.Block("b", [[block.Part("one", None, ())]], (), **{key: value})
        block.Block("b", [[block.Part("one", None, ())]], (), **{key: least})
    with pytest.raises(ValueError, match="^pitch: '1.1' is not a size in um"):
        block.Block("b", [[block.Part("one", None, ())]], (), pitch="1.1")


def stacked_pair(upper_left):
    lower = draw.Canvas("lower")
    lower.rect("met2", (0, 0, 0.4, 2))
    lower.label("met2", "p", 0.2, 1, (0, 0, 0.4, 2))
    upper = pin_part("upper", [("q", (upper_left, 0, upper_left + 0.5, 2))])
    upper.rect("met1", (0, 1.8, 0.2, 2))
    rows = [[block.Part("lower", None, (("p", "n"),))], [block.Part("upper", None, (("q", "n"),))]]
    canvas = block.Block("pair", rows, ("n",), preferred={"n": 1}).draw({"lower": lower, "upper": upper})
    return canvas, kdb.Region(canvas.cell.begin_shapes_rec(canvas.layer("via3"))).merged().count()


def test_stubs_at_the_stack_space_keep_their_own_stacks():
    print("stubs of one net 0.32 um apart keep a via stack each, 0.315 um apart share one")
    canvas, cuts = stacked_pair(0.72)
    assert cuts == 2
    assert spacing_errors(canvas, "met3", 0.3) == spacing_errors(canvas, "met4", 0.3) == 0
    canvas, cuts = stacked_pair(0.715)
    assert cuts == 1
    assert spacing_errors(canvas, "met3", 0.3) == spacing_errors(canvas, "met4", 0.3) == 0
