# Drain and source junctions of the FET arrays

from pathlib import Path

import pytest

from oloprim import cells, spice, tech
from oloprim.blocks import comparator
from oloprim.blocks import layout as block_layout
from oloprim.primitives import fets, netlist, switch

FIXTURES = Path(__file__).parent / "fixtures"
EXTRACTED = ["nfet_pair_w2_l1", "switch_compensated_w1"]
FET_KINDS = (fets.FetArray, switch.Switch, switch.ResetSwitch, comparator.Inverters)


def written(cell):
    return spice.write(cells.load()[cell])


def extracted(cell):
    return (FIXTURES / f"{cell}_extracted.spice").read_text()


def by_name(text):
    return {device.name: device for device in netlist.read_devices(text)}


# regions of a pair row, DABBAD
def test_end_and_shared_regions_of_a_pair():
    devices = by_name(spice.write(fets.pair("x", w=2.0, l=1.0)))
    sd = fets.gate_space(1.0)
    end, shared = sd * 2.0, sd * 2.0 / 2
    print(f"pair: region {sd} um wide, end {end:.4f} um2, shared {shared:.4f} um2")
    assert devices["XA1"].ad == pytest.approx(end)
    assert devices["XA1"].as_ == pytest.approx(shared)
    assert devices["XB1"].ad == pytest.approx(shared)
    assert devices["XA1"].pd == pytest.approx(2 * (sd + 2.0))
    assert devices["XB1"].pd == pytest.approx(sd + 2.0)


def test_drain_at_either_end_of_a_finger():
    # A1 has its drain at the left end of the row and A2 at the right end
    devices = by_name(spice.write(fets.pair("x", w=2.0, l=1.0, pattern="DABBAD")))
    end = fets.gate_space(1.0) * 2.0
    for name in ("XA1", "XA2"):
        print(f"{name}: ad {devices[name].ad} as {devices[name].as_}")
        assert devices[name].ad == pytest.approx(end)
        assert devices[name].as_ == pytest.approx(end / 2)


@pytest.mark.parametrize("l", [0.15, 1.0])
def test_region_width_follows_the_gate_space(l):
    sd = fets.gate_space(l)
    devices = by_name(spice.write(fets.mirror("x", w=1.0, l=l, units=(1, 1))))
    print(f"l={l}: gate space {sd} um")
    assert devices["XD1"].ad == pytest.approx(sd * 1.0)


def test_rows_of_their_own_width():
    params = switch.ResetSwitch("reset", w=1.0, w2=3.0)
    devices = by_name(spice.write(params))
    sd = fets.gate_space(params.l)
    print(f"S2 of w2=3: ad {devices['XSC1'].ad}, Q_S of w/2: ad {devices['XSA1'].ad}")
    assert devices["XSC1"].ad == pytest.approx(sd * 3.0)
    assert devices["XSA1"].ad == pytest.approx(sd * 0.5)


def test_every_fet_line_has_its_junctions():
    for name, params in cells.load().items():
        if not isinstance(params, FET_KINDS):
            continue
        devices = netlist.read_devices(spice.write(params), name)
        print(f"{name}: {len(devices)} FET lines")
        assert all(min(device.ad, device.as_, device.pd, device.ps) > 0 for device in devices)


def test_written_area_is_the_drawn_diffusion_outside_the_gates():
    for name, params in cells.load().items():
        if not isinstance(params, FET_KINDS):
            continue
        canvas = block_layout.layout(params)
        diffusion = canvas.region("diff")
        drawn = (diffusion.area() - (diffusion & canvas.region("poly")).area()) * tech.DBU * tech.DBU
        devices = netlist.read_devices(spice.write(params), name)
        total = sum(device.ad + device.as_ for device in devices)
        print(f"{name}: written {total:.4f} um2, drawn {drawn:.4f} um2")
        assert total == pytest.approx(drawn, abs=1e-6)


# written values against Magic's extraction
@pytest.mark.parametrize("cell", EXTRACTED)
def test_written_junctions_match_magic(cell):
    comparisons = netlist.compare_junctions(written(cell), extracted(cell))
    misses = netlist.misses(comparisons)
    worst = max(comparisons, key=lambda comparison: comparison.error)
    print(f"{cell}: {len(comparisons)} values, worst {worst.error:.2%} at {worst.what}")
    for miss in misses:
        print(f"  {miss.what}: written {miss.written:g}, Magic {miss.extracted:g}")
    assert not misses


@pytest.mark.parametrize("cell", EXTRACTED)
def test_every_device_and_tied_net_is_compared(cell):
    comparisons = netlist.compare_junctions(written(cell), extracted(cell))
    devices = netlist.read_devices(written(cell))
    apart = [device for device in devices if not device.tied]
    tied = {(device.drain, device.model) for device in devices if device.tied}
    print(f"{cell}: {len(apart)} fingers apart, tied nets {sorted(tied)}")
    assert len(comparisons) == 4 * len(apart) + 2 * len(tied)


def test_fixture_names_its_command_and_commit():
    for cell in EXTRACTED:
        first = extracted(cell).splitlines()[0]
        assert first.startswith(f"* Written by signoff extract signoff/oloprim.toml {cell},")
        assert len(first.split("on commit ")[1]) == 40


def test_device_order_does_not_matter():
    text = extracted("nfet_pair_w2_l1").splitlines()
    devices = [line for line in text if line.startswith("X")]
    turned = [line for line in text if not line.startswith("X")]
    turned[3:3] = devices[::-1]
    comparisons = netlist.compare_junctions(written("nfet_pair_w2_l1"), "\n".join(turned))
    assert not netlist.misses(comparisons)


# limits of the comparison
def scaled(cell, name, key, factor):
    """The extracted netlist with one value of one device scaled."""
    lines = []
    for line in extracted(cell).splitlines():
        if line.split()[:1] == [name]:
            words = []
            for word in line.split():
                if word.startswith(f"{key}="):
                    word = f"{key}={float(word.split('=')[1]) * factor:.6g}"
                words.append(word)
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("name, key", [("X3", "ad"), ("X3", "ps"), ("X4", "as")])
@pytest.mark.parametrize("error, missed", [(0.049, False), (0.051, True), (-0.049, False), (-0.051, True)])
def test_just_inside_and_past_the_tolerance(name, key, error, missed):
    # X3 is a finger of A, X4 the dummy that carries the whole of vss
    comparisons = netlist.compare_junctions(written("nfet_pair_w2_l1"), scaled("nfet_pair_w2_l1", name, key, 1 / (1 + error)))
    misses = netlist.misses(comparisons)
    print(f"{name} {key} written {error:+.1%} off Magic's: {len(misses)} misses")
    assert bool(misses) == missed


@pytest.mark.parametrize("written_value, extracted_value", [(1.06, 1.0), (0.94, 1.0), (1.0, 1.06), (1.0, 0.94)])
def test_error_relative_to_magic_in_both_orders(written_value, extracted_value):
    comparison = netlist.Comparison("x", written_value, extracted_value)
    assert comparison.error == pytest.approx(abs(written_value - extracted_value) / extracted_value)
    assert netlist.misses([comparison]) == [comparison]


def test_zero_against_a_value_is_a_miss():
    assert netlist.misses([netlist.Comparison("x", 0.0, 0.28)])
    assert netlist.misses([netlist.Comparison("x", 0.28, 0.0)])
    assert not netlist.misses([netlist.Comparison("x", 0.0, 0.0)])


def test_line_without_junctions_fails():
    text = extracted("nfet_pair_w2_l1").replace(" ad=0.56 pd=4.56 as=0.28 ps=2.28 w=2 l=1", " w=2 l=1", 1)
    with pytest.raises(ValueError, match=r"^extracted netlist: line \d+ gives no ad as pd ps"):
        netlist.compare_junctions(written("nfet_pair_w2_l1"), text)


def test_value_with_a_unit_fails():
    text = extracted("nfet_pair_w2_l1").replace("ad=0.56 ", "ad=0.56p ", 1)
    with pytest.raises(ValueError, match="not a number in um or um2"):
        netlist.compare_junctions(written("nfet_pair_w2_l1"), text)


def test_garbled_line_fails():
    text = extracted("nfet_pair_w2_l1").replace(".ends", "Q1 a b c npn\n.ends")
    with pytest.raises(ValueError, match=r"^extracted netlist: line \d+ is no FET"):
        netlist.compare_junctions(written("nfet_pair_w2_l1"), text)


def test_empty_netlist_fails():
    with pytest.raises(ValueError, match="^extracted netlist: no FET line"):
        netlist.compare_junctions(written("nfet_pair_w2_l1"), "* nothing\n")


def test_hierarchical_netlist_fails():
    with pytest.raises(ValueError, match="second subcircuit"):
        netlist.compare_junctions(spice.write(cells.load()["integrator"]), extracted("nfet_pair_w2_l1"))


def test_missing_finger_fails():
    text = "\n".join(line for line in extracted("nfet_pair_w2_l1").splitlines() if not line.startswith("X3 "))
    with pytest.raises(ValueError, match="4 written fingers against 3 extracted"):
        netlist.compare_junctions(written("nfet_pair_w2_l1"), text)


def test_other_cell_fails():
    with pytest.raises(ValueError, match="tied devices|fingers"):
        netlist.compare_junctions(written("switch_compensated_w1"), extracted("nfet_pair_w2_l1"))


def test_missing_fixture_fails():
    with pytest.raises(FileNotFoundError):
        extracted("nokit_cell")
