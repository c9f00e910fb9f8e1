# Integrator cell: sizing record, parts and schematic

import re

import pytest

from oloprim.blocks import integrator
from oloprim import spice

from netlists import flatten


def test_sizes_come_from_the_record(record):
    print("pair and C_INT from the sizing record")
    params = integrator.integrator("integrator", sizing=str(record))
    assert (params.pair_w, params.pair_l, params.cint_side) == (3.5, 1.0, 4.5)


def test_missing_garbled_and_short_records_fail(tmp_path, record):
    print("sizing record missing, garbled, lacking a key, or overridden")
    with pytest.raises(ValueError, match="sizing: .* does not exist"):
        integrator.integrator("integrator", sizing=str(tmp_path / "none.toml"))
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[pair\nw_um = ")
    with pytest.raises(ValueError, match="is not a sizing record"):
        integrator.integrator("integrator", sizing=str(garbled))
    short = tmp_path / "short.toml"
    short.write_text("[pair]\nfinger_w_um = 3.5\n")
    with pytest.raises(ValueError, match="lacks pair.finger_w_um, pair.l_um or cint.side_um"):
        integrator.integrator("integrator", sizing=str(short))
    with pytest.raises(ValueError, match="pair_w: comes from the sizing record"):
        integrator.integrator("integrator", sizing=str(record), pair_w=2.0)


def test_bad_sizes_name_their_parameter(record):
    print("sizes checked with the parameter's name")
    with pytest.raises(ValueError, match="cc_side"):
        integrator.integrator("integrator", sizing=str(record), cc_side=0.5)
    with pytest.raises(ValueError, match="tail_units"):
        integrator.integrator("integrator", sizing=str(record), tail_units=0)
    with pytest.raises(ValueError, match="s3_w"):
        integrator.integrator("integrator", sizing=str(record), s3_w=0.2)


def test_schematic_joins_the_stages(record):
    print("every device on its nets")
    params = integrator.integrator("integrator", sizing=str(record))
    text = spice.write(params)
    assert " m=" not in text
    assert re.search(r"^\.subckt integrator iin vref out ibias open1 open3 close2 vdd vss vwell$", text, re.M)
    devices = flatten(text, "integrator")
    mims = [nodes for name, nodes, model in devices if model == "sky130_fd_pr__cap_mim_m3_1"]
    assert sorted(map(tuple, mims)) == [("iin", "out"), ("zero", "out")]
    pair = [nodes for name, nodes, model in devices if name.startswith("Xpair.") and nodes[1] in ("iin", "vref")]
    assert {tuple(nodes) for nodes in pair} == {("diode", "iin", "tail", "vss"), ("stage1", "vref", "tail", "vss")}
    resistors = [nodes for name, nodes, model in devices if "res_xhigh_po" in model and nodes[0] != nodes[1]]
    assert resistors == [["stage1", "zero", "vss"]]


def test_diffusions_on_iin_are_only_in_the_vref_well(record):
    print("every drain or source on iin belongs to S1 or its dummy, inside the vref ring")
    params = integrator.integrator("integrator", sizing=str(record))
    devices = flatten(spice.write(params), "integrator")
    on_iin = [name for name, nodes, model in devices if "fet" in model and "iin" in (nodes[0], nodes[2])]
    assert on_iin and all(name.startswith("Xs12.") for name in on_iin)
    bodies = {nodes[3] for name, nodes, model in devices if name in on_iin}
    assert bodies == {"vref"}
