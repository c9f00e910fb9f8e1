# Channel schematic: the three stages joined, their bias, and its build

import re

import pytest

from oloprim import cells, spice
from oloprim.blocks import channel
from oloprim.__main__ import build, main

from netlists import flatten


def test_pins_and_stages(record):
    print("channel pins and the three stages on their nets")
    params = channel.channel("channel", sizing=str(record))
    text = spice.write(params)
    assert " m=" not in text
    assert re.search(
        r"^\.subckt channel vdda vssa iin vref vcm vcmp vth_hi vth_lo ibias open1 open3 open4 open5 close2 sel_hi sel_lo out$",
        text, re.M,
    )
    lines = {line.split()[0]: line.split()[1:] for line in text.split(".subckt channel ")[1].splitlines()[1:] if line.startswith("X")}
    assert lines["Xintegrator"] == ["iin", "vref", "vint", "ib_integrator", "open1", "open3", "close2", "vdda", "vssa", "vdda", "channel_integrator"]
    assert lines["Xpostamp"] == ["vint", "vcm", "vpost", "ib_postamp", "open4", "vdda", "vssa", "channel_postamp"]
    assert lines["Xcomparator"] == ["vpost", "vcmp", "vth_hi", "vth_lo", "sel_hi", "sel_lo", "open5", "ib_comparator", "out", "vdda", "vssa", "channel_comparator"]


def test_integrator_from_the_record(record):
    print("C_INT of the channel from the sizing record")
    devices = flatten(spice.write(channel.channel("channel", sizing=str(record))), "channel")
    cint = [model_line for model_line in devices if model_line[0].startswith("Xintegrator.Xcint.")]
    assert cint and all(nodes == ["iin", "vint"] for name, nodes, model in cint)


def test_bias_gives_each_stage_its_own_current(record):
    print("one bias input, one pfet output into each stage's bias diode")
    devices = flatten(spice.write(channel.channel("channel", sizing=str(record))), "channel")
    sources = [nodes for name, nodes, model in devices if name.startswith("Xpbias.") and model.endswith("pfet_01v8") and nodes[0] != "vdda"]
    drains = {nodes[0] for nodes in sources}
    assert drains == {"pdiode", "ib_integrator", "ib_postamp", "ib_comparator"}
    assert all(nodes[1] == "pdiode" and nodes[2] == "vdda" for nodes in sources)
    counts = {drain: sum(1 for nodes in sources if nodes[0] == drain) for drain in drains}
    assert len(set(counts.values())) == 1
    sinks = [nodes for name, nodes, model in devices if name.startswith("Xnbias.") and nodes[0] != "vssa"]
    assert {nodes[0] for nodes in sinks} == {"ibias", "pdiode"}
    assert all(nodes[1] == "ibias" for nodes in sinks)


def test_well_ring_on_the_supply(record):
    print("the isolated well's n-well ring tied to vdda inside the channel")
    devices = flatten(spice.write(channel.channel("channel", sizing=str(record))), "channel")
    assert "vwell" not in {node for name, nodes, model in devices for node in nodes}


def test_bad_parameters_name_themselves(record, tmp_path):
    print("bad channel parameters")
    with pytest.raises(ValueError, match="^bias_w, bias_l: l: 0.1 um is under the minimum"):
        channel.channel("channel", sizing=str(record), bias_l=0.1)
    with pytest.raises(ValueError, match="^sizing: .* does not exist"):
        channel.channel("channel", sizing=str(tmp_path / "none.toml"))
    with pytest.raises(ValueError, match="^sizing: 3 is not the path"):
        channel.channel("channel", sizing=3)
    with pytest.raises(ValueError, match="^bias_w: 'wide' is not a length"):
        channel.channel("channel", sizing=str(record), bias_w="wide")


def test_build_writes_only_the_schematic(tmp_path):
    print("the channel has a schematic and no layout yet")
    build(["channel"], tmp_path)
    assert sorted(str(path.relative_to(tmp_path)) for path in tmp_path.rglob("*") if path.is_file()) == ["spice/channel.spice"]
    text = (tmp_path / "spice" / "channel.spice").read_text()
    assert text.splitlines()[-1] == ".ends channel"
    assert f".subckt channel {' '.join(cells.load()['channel'].ports)}" in text.splitlines()


def test_listed_by_kind(capsys):
    print("oloprim list --kind channel")
    assert main(["list", "--kind", "channel"]) == 0
    assert capsys.readouterr().out.splitlines() == ["oloprim list --kind channel", "channel"]
