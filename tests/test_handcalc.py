# Hand calculations against sign-off figures

import csv
import math
from pathlib import Path

import pytest

from oloprim import cells
from oloprim.measure import handcalc

CELLS = cells.load()

# Delta Vbe by hand at 27 C for 1:8 and 1:24, the dvbe rows' expected figures
DVBE_8 = 1000 * 1.380649e-23 * 300.15 / 1.602176634e-19 * math.log(8)
DVBE_24 = 1000 * 1.380649e-23 * 300.15 / 1.602176634e-19 * math.log(24)

# values.csv as a signoff run of the project wrote it
GOOD = Path(__file__).parent / "fixtures" / "values_good.csv"


def rows(cases):
    with GOOD.open(newline="") as handle:
        return list(csv.DictReader(handle))


def write(path, records, fields=("row", "where", "value", "unit", "netlist")):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(records)
    return path


def with_value(records, row, value, where=None):
    changed = []
    for record in records:
        record = dict(record)
        if record["row"] == row and (where is None or record["where"] == where):
            record["value"] = str(value)
        changed.append(record)
    return changed


def exactly(expected, ratio):
    """A value whose ratio to expected is ratio to the last bit where one exists,
    so that a window's own edge can be tried through the values file. Where none
    exists, the nearest value on the side of 1 is taken."""
    candidates = [expected * ratio]
    for _ in range(64):
        candidates.insert(0, math.nextafter(candidates[0], -math.inf))
        candidates.append(math.nextafter(candidates[-1], math.inf))
    exact = [value for value in candidates if value / expected == ratio]
    if exact:
        return exact[0]
    inside = [value for value in candidates if (value / expected < ratio) == (ratio > 1)]
    return min(inside, key=lambda value: abs(value / expected - ratio))


# Pelgrom estimate
def test_pelgrom_nfet_pair_by_hand():
    # 3.356 mV um over sqrt(2 um x 1 um) per finger, times the nfet model's
    # W and L scaling of 1.056 x 1.0875 x 1.027, four fingers a device, two devices
    per_finger = 3.356 / math.sqrt(2.0) * 1.056 * 1.0875 * 1.027
    expected = math.sqrt(2) * per_finger / math.sqrt(4)
    assert handcalc.pelgrom_offset_mv(CELLS["nfet_pair_w2_l1"]) == pytest.approx(expected, rel=2e-3)


def test_pelgrom_pfet_pair_by_hand():
    expected = math.sqrt(2) * 5.856 / math.sqrt(2.0) / math.sqrt(4)
    assert handcalc.pelgrom_offset_mv(CELLS["pfet_pair_w2_l1"]) == pytest.approx(expected, rel=1e-6)


def test_pelgrom_refuses_a_mirror():
    with pytest.raises(ValueError, match="exactly two devices"):
        handcalc.pelgrom_offset_mv(CELLS["nfet_mirror_1_1_2"])


def test_good_values_agree(cases):
    lines, misses = handcalc.compare(handcalc.read_values(GOOD), CELLS)
    assert misses == 0
    assert len(lines) == 143


# Window edges
@pytest.mark.parametrize("ratio, misses", [(0.69, 1), (0.7, 0), (0.71, 0), (1.39, 0), (1.4, 0), (1.41, 1), (0.5, 1), (2.0, 1)])
def test_pelgrom_window(cases, tmp_path, ratio, misses):
    expected = handcalc.pelgrom_offset_mv(CELLS["nfet_pair_w2_l1"])
    records = with_value(rows(cases), "pair_offset_n", exactly(expected, ratio))
    values = handcalc.read_values(write(tmp_path / "values.csv", records))
    assert handcalc.compare(values, CELLS)[1] == misses


@pytest.mark.parametrize("error, misses", [(9.9, 0), (10.1, 1), (-9.9, 0), (-10.1, 1), (9.99, 0), (10.0, 0), (10.01, 1), (-9.99, 0), (-10.0, 0), (-10.01, 1), (-50.0, 1)])
def test_mirror_limit(cases, tmp_path, error, misses):
    records = with_value(rows(cases), "mirror_error_c_p", error, where="ss_1v62")
    values = handcalc.read_values(write(tmp_path / "values.csv", records))
    assert handcalc.compare(values, CELLS)[1] == misses


@pytest.mark.parametrize(
    "da, db, misses",
    [(10.49, 10.0, 0), (10.51, 10.0, 1), (10.0, 10.51, 0), (9.51, 10.0, 0), (9.49, 10.0, 1), (10.0, 10.52, 0), (10.0, 10.53, 1), (10.499, 10.0, 0), (10.501, 10.0, 1), (9.501, 10.0, 0), (9.499, 10.0, 1)],
)
def test_drain_balance_limit(cases, tmp_path, da, db, misses):
    records = with_value(rows(cases), "pair_da_wiring_p", da, where="ss_1v98")
    records = with_value(records, "pair_db_wiring_p", db, where="ss_1v98")
    values = handcalc.read_values(write(tmp_path / "values.csv", records))
    assert handcalc.compare(values, CELLS)[1] == misses


def test_drain_balance_edge(cases, tmp_path, monkeypatch):
    difference = 100 * (10.5 / 10.0 - 1)
    print(f"drains 10.5 and 10 fF against a limit of exactly {difference!r} %: agree; a bit lower: miss")
    records = with_value(rows(cases), "pair_da_wiring_p", 10.5, where="ss_1v98")
    values = handcalc.read_values(write(tmp_path / "values.csv", with_value(records, "pair_db_wiring_p", 10.0, where="ss_1v98")))
    monkeypatch.setattr(handcalc, "DRAIN_BALANCE_LIMIT_PCT", difference)
    assert handcalc.compare(values, CELLS)[1] == 0
    monkeypatch.setattr(handcalc, "DRAIN_BALANCE_LIMIT_PCT", math.nextafter(difference, 0))
    assert handcalc.compare(values, CELLS)[1] == 1


def test_drain_balance_needs_other_drain(cases, tmp_path):
    records = [record for record in rows(cases) if record["row"] != "pair_db_wiring_n"]
    values = handcalc.read_values(write(tmp_path / "values.csv", records))
    with pytest.raises(ValueError, match="^values: row pair_db_wiring_n is missing"):
        handcalc.compare(values, CELLS)


def test_drain_balance_needs_same_corner(cases, tmp_path):
    records = [record for record in rows(cases) if not (record["row"] == "pair_db_wiring_n" and record["where"] == "ff_1v62")]
    values = handcalc.read_values(write(tmp_path / "values.csv", records))
    with pytest.raises(ValueError, match="^values: row pair_db_wiring_n has no value at ff_1v62"):
        handcalc.compare(values, CELLS)


def test_every_corner_is_judged(cases, tmp_path):
    records = with_value(rows(cases), "mirror_error_b_n", 12.0, where="ff_1v98")
    records = with_value(records, "mirror_error_b_n", 11.0, where="tt")
    values = handcalc.read_values(write(tmp_path / "values.csv", records))
    assert handcalc.compare(values, CELLS)[1] == 2


# Missing and garbled input
def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="^values: .* does not exist"):
        handcalc.read_values(tmp_path / "none.csv")


def test_missing_row(cases, tmp_path):
    records = [record for record in rows(cases) if record["row"] != "pair_offset_p"]
    values = handcalc.read_values(write(tmp_path / "values.csv", records))
    with pytest.raises(ValueError, match="^values: row pair_offset_p is missing"):
        handcalc.compare(values, CELLS)


@pytest.mark.parametrize("value", ["", "abc", "nan", "inf"])
def test_garbled_value(cases, tmp_path, value):
    records = with_value(rows(cases), "pair_offset_n", value)
    with pytest.raises(ValueError, match="^values: .* line 2"):
        handcalc.read_values(write(tmp_path / "values.csv", records))


def test_missing_column(cases, tmp_path):
    path = write(tmp_path / "values.csv", rows(cases), fields=("row", "where"))
    with pytest.raises(ValueError, match="^values: .* no row, where and value columns"):
        handcalc.read_values(path)


def test_exactly_the_required_columns(cases, tmp_path):
    print("a values file with only row, where and value reads and agrees")
    path = write(tmp_path / "values.csv", rows(cases), fields=("row", "where", "value"))
    assert handcalc.compare(handcalc.read_values(path), CELLS)[1] == 0


def test_missing_cell(cases, tmp_path, monkeypatch, capsys):
    print("a row whose cell is not in the cell list fails with a clear error and status 2")
    partial = {name: params for name, params in CELLS.items() if name != "pnp_1_24"}
    with pytest.raises(ValueError, match="^cells: pnp_1_24 is not in the cell list"):
        handcalc.compare(handcalc.read_values(GOOD), partial)
    monkeypatch.setattr(handcalc.cell_list, "load", lambda: partial)
    assert handcalc.main([str(GOOD)]) == 2
    assert "handcalc: cells: pnp_1_24 is not in the cell list" in capsys.readouterr().err


# Each window and limit at its own edge, with values that meet it to the last bit
@pytest.mark.parametrize("window", [handcalc.WINDOW, handcalc.MIM_WINDOW, handcalc.SUPPLY_WINDOW, handcalc.WIRING_WINDOW])
def test_window_edges(window):
    low, high = window
    print(f"window {low} to {high}: both edges agree, a bit past each misses")
    for value, good in [(low, True), (high, True), (math.nextafter(low, 0), False), (math.nextafter(high, 2), False)]:
        [(_, judged)] = handcalc.window_lines("row", {"row": [("tt", value)]}, 1.0, "", window=window)
        assert judged == good, value


@pytest.mark.parametrize("value", [105.0, 95.0, 102.0, 110.0])
def test_error_limit_edge(value):
    error = abs(100 * (value / 100.0 - 1))
    print(f"{value} against 100: an error limit of exactly {error!r} % agrees, one a bit lower misses")
    [(_, judged)] = handcalc.error_lines("row", {"row": [("tt", value)]}, 100.0, error, "")
    assert judged
    [(_, judged)] = handcalc.error_lines("row", {"row": [("tt", value)]}, 100.0, math.nextafter(error, 0), "")
    assert not judged


def test_empty_file(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("")
    with pytest.raises(ValueError, match="^values:"):
        handcalc.read_values(path)


# Command line
def test_main_codes(cases, tmp_path, capsys):
    assert handcalc.main([str(GOOD)]) == 0
    assert "143 of 143" in capsys.readouterr().out
    records = with_value(rows(cases), "pair_offset_p", 0.1)
    assert handcalc.main([str(write(tmp_path / "values.csv", records))]) == 1
    assert handcalc.main([str(tmp_path / "none.csv")]) == 2
    assert handcalc.main([]) == 2


# Switch charge
def test_switch_charge_by_hand():
    # Cox = 3.9 x 8.854e-12 / 4.148 nm = 8.325 fF/um2, Leff = 0.15 - 2 x 0.00988 um,
    # overlap 0.2449 fF/um: half of 1 x 0.1302 x 8.325 x (1.8 - 0.8 - 0.887) plus 0.2449 x (0.8 + 0.887)
    expected = -(0.5 * 1.0 * 0.13024 * 8.3248 * 0.113 + 0.24491 * 1.687)
    params = CELLS["switch_plain_w1"]
    assert handcalc.switch_charge_fc(params, 1.8, 0.887) == pytest.approx(expected, rel=1e-3)


def test_switch_charge_grows_with_supply():
    params = CELLS["switch_plain_w1"]
    assert handcalc.switch_charge_fc(params, 1.98, 0.887) < handcalc.switch_charge_fc(params, 1.62, 0.887) < 0


def charge_case(tmp_path, ratio):
    params = CELLS["switch_plain_w1"]
    threshold = dict(handcalc.read_values(GOOD)["switch_plain_vth"])["tt"]
    expected = handcalc.switch_charge_fc(params, 1.8, threshold)
    records = with_value(rows(None), "switch_plain_charge", exactly(expected, ratio), where="tt")
    return handcalc.read_values(write(tmp_path / "values.csv", records))


@pytest.mark.parametrize("ratio, misses", [(0.69, 1), (0.7, 0), (0.71, 0), (1.39, 0), (1.4, 0), (1.41, 1), (2.0, 1), (0.5, 1), (-1.0, 1)])
def test_switch_charge_window(tmp_path, ratio, misses):
    assert handcalc.compare(charge_case(tmp_path, ratio), CELLS)[1] == misses


def test_switch_charge_needs_threshold(tmp_path):
    records = [record for record in rows(None) if record["row"] != "switch_plain_vth"]
    values = handcalc.read_values(write(tmp_path / "values.csv", records))
    with pytest.raises(ValueError, match="switch_plain_vth need a value at tt"):
        handcalc.compare(values, CELLS)


def test_corner_vdd_missing(tmp_path):
    with pytest.raises(ValueError, match="^limits: corner nocorner"):
        handcalc.corner_vdd("nocorner")
    broken = tmp_path / "limits.toml"
    broken.write_text("[[corner]\n")
    with pytest.raises(ValueError, match="^limits: .* cannot be read"):
        handcalc.corner_vdd("tt", broken)


# MiM figures
def test_mim_capacitance_by_hand():
    # 2 fF/um2 over (5 - 0.025) x (5 - 0.025) um and 0.19 fF/um along its edge, and 20 of those for C1
    params = CELLS["mim_ratio_20_1"]
    assert handcalc.mim_capacitance_ff(params, "B") == pytest.approx(2 * 4.975 * 4.975 + 0.19 * 4 * 4.975)
    assert handcalc.mim_capacitance_ff(params, "A") == pytest.approx(20 * (2 * 4.975 * 4.975 + 0.19 * 4 * 4.975))
    assert handcalc.mim_capacitance_ff(CELLS["mim_single_45f"], "A") == pytest.approx(2 * 4.475 * 4.475 + 0.19 * 4 * 4.475)


def test_mim_ratio_sigma_by_hand():
    unit = 0.0047 / 4.975
    expected = 20 * math.sqrt(unit**2 + unit**2 / 20)
    assert handcalc.mim_ratio_sigma(CELLS["mim_ratio_20_1"], "A", "B") == pytest.approx(expected)


def scaled(tmp_path, row, factor, where=None):
    records = []
    for record in rows(None):
        record = dict(record)
        if record["row"] == row and (where is None or record["where"] == where):
            record["value"] = str(factor)
        records.append(record)
    return handcalc.read_values(write(tmp_path / "values.csv", records))


@pytest.mark.parametrize("ratio, misses", [(0.89, 1), (0.9, 0), (0.91, 0), (1.14, 0), (1.15, 0), (1.16, 1), (0.5, 1), (2.0, 1)])
def test_mim_capacitance_window(tmp_path, ratio, misses):
    expected = handcalc.mim_capacitance_ff(CELLS["mim_ratio_20_1"], "B")
    values = scaled(tmp_path, "mim_cf", exactly(expected, ratio), where="ss_1v98")
    assert handcalc.compare(values, CELLS)[1] == misses


@pytest.mark.parametrize("ratio, misses", [(20 * 1.049, 0), (20 * 1.051, 1), (20 * 0.951, 0), (20 * 0.949, 1), (20 * 1.0499, 0), (20 * 1.0501, 1), (20 * 0.9501, 0), (20 * 0.9499, 1), (10.0, 1)])
def test_mim_unit_ratio_limit(tmp_path, ratio, misses):
    values = scaled(tmp_path, "mim_ratio", ratio, where="tt")
    assert handcalc.compare(values, CELLS)[1] == misses


@pytest.mark.parametrize("ratio, misses", [(0.69, 1), (0.7, 0), (0.71, 0), (1.39, 0), (1.4, 0), (1.41, 1)])
def test_mim_ratio_sigma_window(tmp_path, ratio, misses):
    expected = handcalc.mim_ratio_sigma(CELLS["mim_ratio_20_1"], "A", "B")
    values = scaled(tmp_path, "mim_ratio_sigma", exactly(expected, ratio))
    assert handcalc.compare(values, CELLS)[1] == misses


# Post-amplifier's C1 and C1 / C_F
def test_postamp_c1_by_hand():
    print("C1 of the post-amplifier: 20 units of 2 fF/um2 over 4.975 x 4.975 um and 0.19 fF/um along 4 x 4.975 um")
    assert handcalc.mim.unit_capacitance_ff(5.0, 5.0) * CELLS["postamp"].gain == pytest.approx(20 * (2 * 4.975 * 4.975 + 0.19 * 4 * 4.975))


@pytest.mark.parametrize("ratio, misses", [(0.89, 1), (0.9, 0), (0.91, 0), (1.14, 0), (1.15, 0), (1.16, 1), (0.5, 1), (2.0, 1)])
def test_postamp_c1_window(tmp_path, ratio, misses):
    print(f"C1 at {ratio} of the hand figure: {misses} miss")
    expected = handcalc.mim.unit_capacitance_ff(5.0, 5.0) * CELLS["postamp"].gain
    values = scaled(tmp_path, "postamp_c1", exactly(expected, ratio), where="ff_1v62")
    assert handcalc.compare(values, CELLS)[1] == misses


@pytest.mark.parametrize("ratio, misses", [(20 * 1.049, 0), (20 * 1.051, 1), (20 * 0.951, 0), (20 * 0.949, 1), (20 * 1.0499, 0), (20 * 1.0501, 1), (20 * 0.9501, 0), (20 * 0.9499, 1), (10.0, 1), (40.0, 1)])
def test_postamp_ratio_limit(tmp_path, ratio, misses):
    print(f"C1 / C_F of {ratio:.3f}: {misses} miss")
    values = scaled(tmp_path, "postamp_c_ratio", ratio, where="tt")
    assert handcalc.compare(values, CELLS)[1] == misses


@pytest.mark.parametrize("ratio, misses", [(20 * 1.049, 0), (20 * 1.051, 1), (20 * 0.949, 1), (20 * 1.0499, 0), (20 * 1.0501, 1), (20 * 0.9501, 0), (20 * 0.9499, 1), (10.0, 1)])
def test_postamp_gain_limit(tmp_path, ratio, misses):
    print(f"gain of {ratio:.3f}: {misses} miss")
    values = scaled(tmp_path, "postamp_gain", ratio, where="ss_1v62")
    assert handcalc.compare(values, CELLS)[1] == misses


def test_postamp_supply_by_hand():
    print("tail and sink: 2 + 4 units of 1 uA")
    params = CELLS["postamp"]
    assert (params.tail_units + params.sink_units) * handcalc.POSTAMP_IBIAS_UA == pytest.approx(6.0)


@pytest.mark.parametrize("ratio, misses", [(0.89, 1), (0.9, 0), (0.91, 0), (1.09, 0), (1.1, 0), (1.11, 1), (0.5, 1), (2.0, 1)])
def test_postamp_supply_window(tmp_path, ratio, misses):
    print(f"supply at {ratio} of 6 uA: {misses} miss")
    values = scaled(tmp_path, "postamp_supply", exactly(6.0, ratio), where="ff_1v98")
    assert handcalc.compare(values, CELLS)[1] == misses


def test_postamp_step_by_hand():
    print("S4 of 4/0.15 um at tt, Vth 0.887 V: its charge over one 5 um unit, then 0.62 fF from open4 rising by 1.8 V")
    s4 = handcalc.postamp_part(CELLS["postamp"], "s4")
    unit = 2 * 4.975 * 4.975 + 0.19 * 4 * 4.975
    expected = -1000 * handcalc.switch_charge_fc(s4, 1.8, 0.887) / unit
    assert handcalc.postamp_step_mv(CELLS["postamp"], 1.8, 0.887) == pytest.approx(expected)
    assert 20 < expected < 60
    coupled = expected - 1000 * 0.62 * 1.8 / unit
    assert handcalc.postamp_step_mv(CELLS["postamp"], 1.8, 0.887, 0.62) == pytest.approx(coupled)
    assert coupled < expected / 2


@pytest.mark.parametrize("ratio, misses", [(0.69, 1), (0.7, 0), (0.71, 0), (1.39, 0), (1.4, 0), (1.41, 1)])
def test_postamp_step_window(tmp_path, ratio, misses):
    print(f"S4 step at {ratio} of the hand figure: {misses} miss")
    good = handcalc.read_values(GOOD)
    threshold = dict(good["switch_plain_vth"])["tt"]
    coupling = dict(good["postamp_sum_open4"])["tt"]
    expected = handcalc.postamp_step_mv(CELLS["postamp"], 1.8, threshold, coupling)
    values = scaled(tmp_path, "postamp_s4_step", exactly(expected, ratio), where="tt")
    assert handcalc.compare(values, CELLS)[1] == misses


@pytest.mark.parametrize("missing", ["switch_plain_vth", "postamp_sum_open4"])
def test_postamp_step_needs_threshold_and_coupling(tmp_path, missing):
    print(f"the S4 step without {missing} fails")
    records = [record for record in rows(None) if record["row"] != missing]
    values = handcalc.read_values(write(tmp_path / "values.csv", records))
    with pytest.raises(ValueError, match="postamp_s4_step, switch_plain_vth and postamp_sum_open4 need a value at tt"):
        list(handcalc.postamp_step_lines("postamp_s4_step", values, CELLS["postamp"]))


def test_postamp_slew_by_hand():
    print("0.5 V over 401 + 1798 fF at 2 uA")
    cc = 2 * 13.975 * 13.975 + 0.19 * 4 * 13.975 + 2 * 18.475 * 47.975 + 0.19 * 2 * (18.475 + 47.975)
    assert handcalc.postamp_slew_us(CELLS["postamp"], 0.5) == pytest.approx(0.5 * cc / 2 / 1000)


@pytest.mark.parametrize("ratio, misses", [(0.69, 1), (0.7, 0), (0.71, 0), (1.39, 0), (1.4, 0), (1.41, 1)])
def test_postamp_slew_window(tmp_path, ratio, misses):
    print(f"reset settling at {ratio} of the slew: {misses} miss")
    start = dict(handcalc.read_values(GOOD)["postamp_reset_start"])["ss_1v98"]
    expected = handcalc.postamp_slew_us(CELLS["postamp"], 0.8 - start)
    values = scaled(tmp_path, "postamp_reset_settling", exactly(expected, ratio), where="ss_1v98")
    assert handcalc.compare(values, CELLS)[1] == misses


def test_postamp_slew_needs_the_start_level(tmp_path):
    print("the reset settling without its start level at that corner fails")
    records = [record for record in rows(None) if not (record["row"] == "postamp_reset_start" and record["where"] == "tt")]
    values = handcalc.read_values(write(tmp_path / "values.csv", records))
    with pytest.raises(ValueError, match="postamp_reset_settling at tt needs postamp_reset_start"):
        handcalc.compare(values, CELLS)


# Resistor string and PNP figures
def test_string_by_hand():
    assert handcalc.string_kohm(CELLS["res_string_1meg"]) == pytest.approx(5 * 2000 * 63.4 / 0.69 / 1000)


def test_dvbe_by_hand():
    assert handcalc.dvbe_mv(8) == pytest.approx(53.78, abs=0.01)
    assert handcalc.dvbe_mv(24) == pytest.approx(82.20, abs=0.01)


@pytest.mark.parametrize("ratio, misses", [(0.69, 1), (0.7, 0), (0.71, 0), (1.39, 0), (1.4, 0), (1.41, 1), (2.0, 1)])
def test_string_window(tmp_path, ratio, misses):
    values = scaled(tmp_path, "res_total", exactly(handcalc.string_kohm(CELLS["res_string_1meg"]), ratio), where="ff_1v62")
    assert handcalc.compare(values, CELLS)[1] == misses


@pytest.mark.parametrize("value, misses", [(0.6 * 1.019, 0), (0.6 * 1.021, 1), (0.6 * 0.981, 0), (0.6 * 0.979, 1), (0.6 * 1.0199, 0), (0.6 * 1.0201, 1), (0.6 * 0.9801, 0), (0.6 * 0.9799, 1), (0.4, 1)])
def test_tap_limit(tmp_path, value, misses):
    values = scaled(tmp_path, "res_tap2", value, where="tt")
    assert handcalc.compare(values, CELLS)[1] == misses


@pytest.mark.parametrize("value, misses", [(53.78 * 1.09, 0), (53.78 * 1.11, 1), (53.78 * 0.91, 0), (53.78 * 0.89, 1), (DVBE_8 * 1.0999, 0), (DVBE_8 * 1.1001, 1), (DVBE_8 * 0.9001, 0), (DVBE_8 * 0.8999, 1), (-53.78, 1), (26.9, 1)])
def test_dvbe_limit(tmp_path, value, misses):
    values = scaled(tmp_path, "pnp_dvbe", value, where="ss_1v98")
    assert handcalc.compare(values, CELLS)[1] == misses


@pytest.mark.parametrize("value, misses", [(82.20 * 1.09, 0), (82.20 * 1.11, 1), (82.20 * 0.91, 0), (82.20 * 0.89, 1), (DVBE_24 * 1.0999, 0), (DVBE_24 * 1.1001, 1), (DVBE_24 * 0.9001, 0), (DVBE_24 * 0.8999, 1), (53.78, 1), (-82.20, 1)])
def test_dvbe_24_limit(tmp_path, value, misses):
    values = scaled(tmp_path, "pnp_dvbe_24", value, where="ff_1v62")
    assert handcalc.compare(values, CELLS)[1] == misses


def test_dvbe_24_row_missing(tmp_path):
    records = [record for record in rows(None) if record["row"] != "pnp_dvbe_24"]
    with pytest.raises(ValueError, match="row pnp_dvbe_24 is missing"):
        handcalc.compare(handcalc.read_values(write(tmp_path / "values.csv", records)), CELLS)


# Junction leakage at the switched node
def test_junction_scale_by_hand():
    # BSIM4: exp((Eg(303.15 K) / Vt(303.15 K) - Eg(300.15 K) / Vt(300.15 K) + 2 ln(300.15 / 303.15)) / 1.2928),
    # with Eg = 1.1143 and 1.1151 eV, Vt = 26.124 and 25.865 mV
    expected = math.exp((1.11428 / 0.0261237 - 1.11509 / 0.0258651 + 2 * math.log(300.15 / 303.15)) / 1.2928)
    assert handcalc.junction_scale(27.0) == pytest.approx(expected, rel=1e-3)
    assert handcalc.junction_scale(30.0) == pytest.approx(1.0)


def test_gate_edges_of_the_switches():
    # Q_S's two fingers of w/2 each touch a once, Q_D's finger twice
    assert handcalc.gate_edges_um(CELLS["switch_compensated_w1"]) == pytest.approx(2.0)
    assert handcalc.gate_edges_um(CELLS["switch_plain_w1"]) == pytest.approx(1.0)


def test_leakage_by_hand():
    # Is(30 C) = 2.75e-3 A/m2 x 0.875 um2 + 6e-10 A/m x (7 - 2) um = 5.406 aA x 1000,
    # times 0.6913 at 27 C; 5 mV over 1.2928 x 25.865 mV reverse-biases a
    saturation = (2.75e-3 * 0.875e-12 + 6e-10 * 5e-6) * 0.69127
    expected = saturation * (1 - math.exp(-0.005 / (1.2928 * 0.0258651))) * 1e15
    params = CELLS["switch_compensated_w1"]
    assert handcalc.leakage_fa(params, 0.875, 7.0, 0.005) == pytest.approx(expected, rel=1e-3)
    assert handcalc.leakage_fa(params, 0.875, 7.0, -0.005) < 0 < handcalc.leakage_fa(params, 0.875, 7.0, 0.005)


def test_leakage_perimeter_shorter_than_gate_edges():
    with pytest.raises(ValueError, match="shorter than its gate edges"):
        handcalc.leakage_fa(CELLS["switch_compensated_w1"], 0.875, 1.9, 0.005)


def leakage_case(tmp_path, row, ratio):
    values = handcalc.read_values(GOOD)
    area = dict(values["switch_a_junction_area"])["tt"]
    perimeter = dict(values["switch_a_junction_perimeter"])["tt"]
    offset = handcalc.LEAKAGE_OFFSET if row == "switch_leakage_plus" else -handcalc.LEAKAGE_OFFSET
    expected = handcalc.leakage_fa(CELLS["switch_compensated_w1"], area, perimeter, offset)
    records = with_value(rows(None), row, exactly(expected, ratio), where="tt")
    return handcalc.read_values(write(tmp_path / "values.csv", records))


@pytest.mark.parametrize("row", ["switch_leakage_plus", "switch_leakage_minus"])
@pytest.mark.parametrize("ratio, misses", [(0.69, 1), (0.7, 0), (0.71, 0), (1.39, 0), (1.4, 0), (1.41, 1), (-1.0, 1), (2.0, 1)])
def test_leakage_window(tmp_path, row, ratio, misses):
    assert handcalc.compare(leakage_case(tmp_path, row, ratio), CELLS)[1] == misses


def test_leakage_needs_the_junction(tmp_path):
    records = [record for record in rows(None) if not (record["row"] == "switch_a_junction_area" and record["where"] == "tt")]
    values = handcalc.read_values(write(tmp_path / "values.csv", records))
    with pytest.raises(ValueError, match="switch_a_junction_area and switch_a_junction_perimeter need a value at tt"):
        handcalc.compare(values, CELLS)


# Wiring reader against the AC bench
def plate_case(tmp_path, ratio, where="ss_1v98"):
    values = handcalc.read_values(GOOD)
    capacitance = dict(values["mim_single_c"])[where]
    added = dict(values["mim_single_wiring"])[where]
    records = with_value(rows(None), "mim_single_plate_wiring", exactly(capacitance * added / (100 + added), ratio), where=where)
    return handcalc.read_values(write(tmp_path / "values.csv", records))


@pytest.mark.parametrize("ratio, misses", [(0.94, 1), (0.95, 0), (0.96, 0), (1.04, 0), (1.05, 0), (1.06, 1), (0.5, 1), (1000.0, 1)])
def test_plate_wiring_window(tmp_path, ratio, misses):
    assert handcalc.compare(plate_case(tmp_path, ratio), CELLS)[1] == misses


def test_plate_wiring_needs_the_ac_figures_at_its_corner(tmp_path):
    records = [record for record in rows(None) if not (record["row"] == "mim_single_wiring" and record["where"] == "ff_1v62")]
    values = handcalc.read_values(write(tmp_path / "values.csv", records))
    with pytest.raises(ValueError, match="mim_single_plate_wiring at ff_1v62 needs mim_single_c and mim_single_wiring"):
        handcalc.compare(values, CELLS)
