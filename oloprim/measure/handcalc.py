# Hand calculations against the sign-off figures

import csv
import math
import sys
import tomllib
from pathlib import Path

from .. import cells as cell_list
from ..primitives import fets, mim, resistor, switch

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "oloprim.limits.toml"

# Threshold mismatch of one device in V um, the kit's sw_mm_vth0 parameters
MISMATCH = {
    "nfet_01v8": 3.356e-3,
    "pfet_01v8": 5.856e-3,
}

# A sigma from 30 samples lies within about 25 % of the true one at two
# standard errors, so the window takes that and still refuses a factor of 2.
# The same window serves every figure compared as a ratio to its hand value.
WINDOW = (0.7, 1.4)
MIRROR_LIMIT_PCT = 10.0

# The drains of a pair carry wiring within 5 % of each other
DRAIN_BALANCE_LIMIT_PCT = 5.0

# nfet_01v8 gate oxide and overlap, from the kit's model cards: toxe, dlc, cgso
TOXE_NFET = 4.148e-9
DLC_NFET = 9.87908e-9
CGSO_NFET = 2.449068e-10
EPSILON_OX = 3.9 * 8.854e-12

# MiM figures: capacitance within 15 % of the model's area value (the extracted
# wiring adds 1 to 2 %), the ratio within 5 % of the unit count
MIM_WINDOW = (0.9, 1.15)
MIM_RATIO_LIMIT_PCT = 5.0
MIM_MISMATCH = 4.7e-3

# Taps within 2 % of the segment count, Delta Vbe within 10 % of kT/q ln N
TAP_LIMIT_PCT = 2.0
DVBE_LIMIT_PCT = 10.0
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
BENCH_CELSIUS = 27.0

# The switch benches hold the switched node at 0.8 V and compare at tt only,
# where the extracted wiring adds the least to a hand figure.
SWITCH_VREF = 0.8

# nfet_01v8 junction leakage from the kit's model cards (every bin alike):
# jss in A/m2, jsws in A/m, njs, xtis, tnom. perMod = 1, so the model takes the
# gate edge out of each drain and source perimeter, and jswgs is 0.
JSS_NFET = 2.75e-3
JSWS_NFET = 6.0e-10
NJS_NFET = 1.2928
XTIS_NFET = 2.0
TNOM_NFET = 30.0
LEAKAGE_OFFSET = 5e-3

# The wiring reader against the AC bench of the same extracted netlist
WIRING_WINDOW = (0.95, 1.05)

# Post-amplifier bench: 1 uA into ibias, vcm of 0.8 V. The supply is the
# mirror's unit count within 10 %.
POSTAMP_IBIAS_UA = 1.0
POSTAMP_VCM = 0.8
SUPPLY_WINDOW = (0.9, 1.1)

ROWS = {
    "pair_offset_n": ("pelgrom", "nfet_pair_w2_l1"),
    "pair_offset_p": ("pelgrom", "pfet_pair_w2_l1"),
    "pair_offset_p_body_s": ("pelgrom", "pfet_pair_w2_l1_body_s"),
    "pair_da_wiring_n": ("balance", "nfet_pair_w2_l1", "pair_db_wiring_n"),
    "pair_da_wiring_p": ("balance", "pfet_pair_w2_l1", "pair_db_wiring_p"),
    "mirror_error_b_n": ("ratio", "nfet_mirror_1_1_2"),
    "mirror_error_c_n": ("ratio", "nfet_mirror_1_1_2"),
    "mirror_error_b_p": ("ratio", "pfet_mirror_1_1_2"),
    "mirror_error_c_p": ("ratio", "pfet_mirror_1_1_2"),
    "mirror_error_b_n_rows2": ("ratio", "nfet_mirror_1_1_2_rows2"),
    "mirror_error_c_n_rows2": ("ratio", "nfet_mirror_1_1_2_rows2"),
    "switch_plain_charge": ("charge", "switch_plain_w1"),
    "mim_c1": ("capacitance", "mim_ratio_20_1", "A"),
    "mim_cf": ("capacitance", "mim_ratio_20_1", "B"),
    "mim_single_c": ("capacitance", "mim_single_45f", "A"),
    "mim_ratio": ("unit_ratio", "mim_ratio_20_1", "A/B"),
    "mim_ratio_sigma": ("ratio_sigma", "mim_ratio_20_1", "A/B"),
    "mim_ratio_1_1": ("unit_ratio", "mim_ratio_1_1", "A/B"),
    "mim_ratio_7_2": ("unit_ratio", "mim_ratio_7_2", "A/B"),
    "res_total": ("resistance", "res_string_1meg"),
    "res_tap1": ("tap", "res_string_1meg", 1),
    "res_tap2": ("tap", "res_string_1meg", 2),
    "res_tap3": ("tap", "res_string_1meg", 3),
    "res_tap4": ("tap", "res_string_1meg", 4),
    "pnp_dvbe": ("dvbe", "pnp_1_8"),
    "switch_leakage_plus": ("leakage", "switch_compensated_w1", 1),
    "switch_leakage_minus": ("leakage", "switch_compensated_w1", -1),
    "mim_single_plate_wiring": ("plate_wiring", "mim_single_45f"),
    "pnp_dvbe_24": ("dvbe", "pnp_1_24"),
    "postamp_c1": ("postamp_capacitance", "postamp"),
    "postamp_c_ratio": ("postamp_ratio", "postamp"),
    "postamp_gain": ("postamp_ratio", "postamp"),
    "postamp_supply": ("postamp_supply", "postamp"),
    "postamp_s4_step": ("postamp_step", "postamp"),
    "postamp_reset_settling": ("postamp_slew", "postamp"),
}


def device_scale(array):
    """The kit scales the nfet_01v8 mismatch term with W and L; the pfet_01v8's is not scaled."""
    if array.device != "nfet_01v8":
        return 1.0
    w, l = array.w, array.l
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


def pelgrom_offset_mv(array):
    """Sigma of the input offset of a two-device pair, from Pelgrom's law.

    Every finger has its own threshold sample of sigma A / sqrt(W L), so a
    device of n fingers averages n of them, and the pair's offset is the
    difference of two devices.
    """
    counts = fets.centroids(array.pattern)
    if len(counts) != 2:
        raise ValueError(f"cell {array.name}: a pair needs exactly two devices")
    per_finger = MISMATCH[array.device] * device_scale(array) / math.sqrt(array.w * array.l)
    variance = sum(per_finger**2 / count for count, _, _ in counts.values())
    return 1000 * math.sqrt(variance)


def switch_charge_fc(params, vdd, vth):
    """Charge that an nfet switch leaves on its switched node when it opens.

    Half the channel charge goes to each side, and the gate's overlap with
    the node then couples the rest of the gate swing, from the node's voltage
    plus the threshold down to 0. An nfet takes electrons, so the sign is
    negative.
    """
    cox = EPSILON_OX / TOXE_NFET * 1e3
    leff = params.l - 2 * DLC_NFET * 1e6
    channel = params.w * leff * cox * max(vdd - SWITCH_VREF - vth, 0.0)
    overlap = params.w * CGSO_NFET * 1e9 * (SWITCH_VREF + vth)
    return -(channel / 2 + overlap)


def band_gap(kelvin):
    """Silicon band gap in eV, as BSIM4 takes it."""
    return 1.16 - 7.02e-4 * kelvin**2 / (kelvin + 1108.0)


def junction_scale(celsius):
    """jss and jsws at a temperature against their values at tnom (BSIM4, tempMod 0)."""
    kelvin = celsius + 273.15
    nominal = TNOM_NFET + 273.15
    thermal = BOLTZMANN * kelvin / CHARGE
    thermal_nominal = BOLTZMANN * nominal / CHARGE
    exponent = band_gap(nominal) / thermal_nominal - band_gap(kelvin) / thermal + XTIS_NFET * math.log(kelvin / nominal)
    return math.exp(exponent / NJS_NFET)


def gate_edges_um(params):
    """Gate edge in um that the drains and sources on a share, one finger width per terminal."""
    array = switch.core(params)
    edges = 0
    for row in array.rows:
        for letter in row:
            if letter == fets.DUMMY:
                continue
            drain, _, source = array.terminal(letter)
            edges += (drain == "a") + (source == "a")
    return edges * array.w


def leakage_fa(params, area_um2, perimeter_um, offset):
    """Current into a when it sits offset volts above the well at vref, in fA.

    The n+ of a against the p-well at vref is a diode with Is = jss A + jsws
    (P - gate edges); the open Q_S adds nothing that counts at this bias.
    """
    if perimeter_um < gate_edges_um(params):
        raise ValueError(f"values: the junction perimeter of a, {perimeter_um} um, is shorter than its gate edges")
    saturation = (JSS_NFET * area_um2 * 1e-12 + JSWS_NFET * (perimeter_um - gate_edges_um(params)) * 1e-6) * junction_scale(BENCH_CELSIUS)
    thermal = BOLTZMANN * (BENCH_CELSIUS + 273.15) / CHARGE
    return -saturation * math.expm1(-offset / (NJS_NFET * thermal)) * 1e15


def corner_vdd(name, path=LIMITS):
    try:
        limits = tomllib.loads(Path(path).read_text(encoding="utf-8"))
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"limits: {path} cannot be read ({error})") from None
    for corner in limits.get("corner", []):
        if corner.get("name") == name:
            return float(corner["vdd"])
    raise ValueError(f"limits: corner {name} is not in {path}")


def read_values(path):
    """Rows of signoff's values.csv as {row: [(where, value), ...]}."""
    path = Path(path)
    try:
        handle = path.open(newline="")
    except FileNotFoundError:
        raise ValueError(f"values: {path} does not exist; run signoff first") from None
    with handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"values: {path} has no row, where and value columns")
        values = {}
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ValueError(f"values: {path} line {number}: '{record['value']}' is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"values: {path} line {number}: {value} is not finite")
            values.setdefault(record["row"], []).append((record["where"], value))
    return values


def window_lines(row, values, expected, unit, window=WINDOW, text="by hand"):
    """Each value of a row as a ratio to its hand figure, good inside the window."""
    low, high = window
    unit = f" {unit}" if unit else ""
    for where, value in values[row]:
        ratio = value / expected
        yield f"{row} {where}: {value:.4g}{unit} against {expected:.4g}{unit} {text}, ratio {ratio:.3f}", low <= ratio <= high


def error_lines(row, values, expected, limit_pct, text):
    """Each value of a row as an error in % from its expected figure, good within the limit."""
    for where, value in values[row]:
        error = 100 * (value / expected - 1)
        yield f"{row} {where}: {value:.4g} against {expected:g} {text}, {error:+.2f} %", abs(error) <= limit_pct


def pelgrom_lines(row, values, array):
    return window_lines(row, values, pelgrom_offset_mv(array), "mV", text="by Pelgrom")


def ratio_lines(row, values, array):
    for where, value in values[row]:
        yield f"{row} {where}: {value:+.3f} % against the unit-count ratio", abs(value) <= MIRROR_LIMIT_PCT


def balance_lines(row, values, array, other):
    """Compares the wiring of one drain with the other's at each corner."""
    if other not in values:
        raise ValueError(f"values: row {other} is missing")
    theirs = dict(values[other])
    for where, value in values[row]:
        if where not in theirs:
            raise ValueError(f"values: row {other} has no value at {where}")
        difference = 100 * (value / theirs[where] - 1)
        yield f"{row} {where}: {value:.4g} fF against {theirs[where]:.4g} fF of {other}, {difference:+.2f} %", abs(difference) <= DRAIN_BALANCE_LIMIT_PCT


def charge_lines(row, values, params):
    """Compares a switch's charge at tt with the hand figure from its threshold there."""
    measured = dict(values[row]).get("tt")
    threshold = dict(values.get("switch_plain_vth", [])).get("tt")
    if measured is None or threshold is None:
        raise ValueError(f"values: {row} and switch_plain_vth need a value at tt")
    expected = switch_charge_fc(params, corner_vdd("tt"), threshold)
    return window_lines(row, {row: [("tt", measured)]}, expected, "fC", text=f"by hand (Vth {threshold:.3f} V)")


def mim_capacitance_ff(params, letter):
    """The kit's 2 fF/um2 over the unit area and 0.19 fF/um along its edge, each side 0.025 um short of its drawn size."""
    return params.units(letter) * mim.unit_capacitance_ff(params.unit_w, params.unit_l)


def mim_ratio_sigma(params, numerator, denominator):
    """Each unit has its own sample of sigma 0.47 % / sqrt(area), so a capacitor of
    n units has 1/sqrt(n) of that, and the ratio's relative sigmas add in quadrature."""
    area = (params.unit_w + mim.DW_UM) * (params.unit_l + mim.DW_UM)
    unit = MIM_MISMATCH / math.sqrt(area)
    relative = math.sqrt(unit**2 / params.units(numerator) + unit**2 / params.units(denominator))
    return relative * params.units(numerator) / params.units(denominator)


def capacitance_lines(row, values, params, letter):
    return window_lines(row, values, mim_capacitance_ff(params, letter), "fF", window=MIM_WINDOW)


def unit_ratio_lines(row, values, params, letters):
    numerator, denominator = letters.split("/")
    expected = params.units(numerator) / params.units(denominator)
    return error_lines(row, values, expected, MIM_RATIO_LIMIT_PCT, "by the unit count")


def ratio_sigma_lines(row, values, params, letters):
    return window_lines(row, values, mim_ratio_sigma(params, *letters.split("/")), "")


def string_kohm(params):
    return params.segments * resistor.segment_ohm(params.width, params.length) / 1000


def resistance_lines(row, values, params):
    return window_lines(row, values, string_kohm(params), "kohm")


def tap_lines(row, values, params, tap):
    expected = (params.segments - tap) / params.segments
    return error_lines(row, values, expected, TAP_LIMIT_PCT, "by the segment count")


def leakage_lines(row, values, params, sign):
    """Compares the leakage at tt with the diode of a's extracted junction."""
    measured = dict(values[row]).get("tt")
    area = dict(values.get("switch_a_junction_area", [])).get("tt")
    perimeter = dict(values.get("switch_a_junction_perimeter", [])).get("tt")
    if measured is None or area is None or perimeter is None:
        raise ValueError(f"values: {row}, switch_a_junction_area and switch_a_junction_perimeter need a value at tt")
    expected = leakage_fa(params, area, perimeter, sign * LEAKAGE_OFFSET)
    return window_lines(row, {row: [("tt", measured)]}, expected, "fA", text=f"by hand ({area:g} um2, {perimeter:g} um)")


def plate_wiring_lines(row, values, params):
    """The plate-to-plate wiring that the reader finds, against the AC bench's
    capacitance less the lone unit, corner by corner."""
    capacitance = dict(values.get("mim_single_c", []))
    added = dict(values.get("mim_single_wiring", []))
    for where, value in values[row]:
        if where not in capacitance or where not in added:
            raise ValueError(f"values: {row} at {where} needs mim_single_c and mim_single_wiring there too")
        expected = capacitance[where] * added[where] / (100 + added[where])
        yield from window_lines(row, {row: [(where, value)]}, expected, "fF", window=WIRING_WINDOW, text="by the AC bench")


def postamp_capacitance_lines(row, values, params):
    """C1 of the post-amplifier's array: its units at the model's area value."""
    return window_lines(row, values, params.gain * mim.unit_capacitance_ff(params.unit, params.unit), "fF", window=MIM_WINDOW)


def postamp_ratio_lines(row, values, params):
    return error_lines(row, values, params.gain, MIM_RATIO_LIMIT_PCT, "by the unit count")


def postamp_part(params, name):
    return next(part.params for row in params.rows() for part in row if part.name == name)


def postamp_supply_lines(row, values, params):
    expected = (params.tail_units + params.sink_units) * POSTAMP_IBIAS_UA
    return window_lines(row, values, expected, "uA", window=SUPPLY_WINDOW, text="by the mirror's unit count")


def postamp_step_mv(params, vdd, vth, open4_ff=0.0):
    """S4's charge on sum, taken by C_F: an nfet leaves electrons, so out steps up.
    The wiring from open4 to sum adds the charge of open4's rise from 0 to vdd."""
    charge = switch_charge_fc(postamp_part(params, "s4"), vdd, vth) + open4_ff * vdd
    return -1000 * charge / mim.unit_capacitance_ff(params.unit, params.unit)


def postamp_step_lines(row, values, params):
    """Compares the S4 step at tt with S4's charge and open4's coupling by hand,
    from the plain switch's threshold and the extracted wiring."""
    measured = dict(values[row]).get("tt")
    threshold = dict(values.get("switch_plain_vth", [])).get("tt")
    coupling = dict(values.get("postamp_sum_open4", [])).get("tt")
    if measured is None or threshold is None or coupling is None:
        raise ValueError(f"values: {row}, switch_plain_vth and postamp_sum_open4 need a value at tt")
    expected = postamp_step_mv(params, corner_vdd("tt"), threshold, coupling)
    return window_lines(row, {row: [("tt", measured)]}, expected, "mV", text=f"by hand (Vth {threshold:.3f} V, {coupling:.3f} fF from open4)")


def postamp_slew_us(params, swing):
    """Time for the tail current to slew C_C and C_C,reset over the output swing."""
    cc_ff = mim.unit_capacitance_ff(params.cc_side, params.cc_side) + mim.unit_capacitance_ff(params.cc_reset_w, params.cc_reset_l)
    return swing * cc_ff / (params.tail_units * POSTAMP_IBIAS_UA) / 1000


def postamp_slew_lines(row, values, params):
    """Compares the reset settling with the slew from the corner's start level back to vcm."""
    starts = dict(values.get("postamp_reset_start", []))
    for where, value in values[row]:
        if where not in starts:
            raise ValueError(f"values: {row} at {where} needs postamp_reset_start there too")
        expected = postamp_slew_us(params, POSTAMP_VCM - starts[where])
        yield from window_lines(row, {row: [(where, value)]}, expected, "us", text=f"by the slew from {starts[where]:.3f} V")


def dvbe_mv(ratio):
    """kT/q ln N at the benches' temperature."""
    return 1000 * BOLTZMANN * (BENCH_CELSIUS + 273.15) / CHARGE * math.log(ratio)


def dvbe_lines(row, values, params):
    return error_lines(row, values, dvbe_mv(params.ratio[1]), DVBE_LIMIT_PCT, f"mV (kT/q ln {params.ratio[1]})")


KINDS = {
    "pelgrom": pelgrom_lines,
    "ratio": ratio_lines,
    "balance": balance_lines,
    "charge": charge_lines,
    "capacitance": capacitance_lines,
    "unit_ratio": unit_ratio_lines,
    "ratio_sigma": ratio_sigma_lines,
    "resistance": resistance_lines,
    "tap": tap_lines,
    "dvbe": dvbe_lines,
    "leakage": leakage_lines,
    "plate_wiring": plate_wiring_lines,
    "postamp_capacitance": postamp_capacitance_lines,
    "postamp_ratio": postamp_ratio_lines,
    "postamp_supply": postamp_supply_lines,
    "postamp_step": postamp_step_lines,
    "postamp_slew": postamp_slew_lines,
}


def compare(values, cells):
    """Checks every listed row; returns report lines and the number of misses."""
    lines = []
    misses = 0
    for row, (kind, cell, *extra) in ROWS.items():
        if row not in values:
            raise ValueError(f"values: row {row} is missing")
        if cell not in cells:
            raise ValueError(f"cells: {cell} is not in the cell list")
        for text, good in KINDS[kind](row, values, cells[cell], *extra):
            lines.append(f"{text} ({'ok' if good else 'miss'})")
            misses += not good
    return lines, misses


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m oloprim.measure.handcalc VALUES_CSV", file=sys.stderr)
        return 2
    try:
        lines, misses = compare(read_values(argv[0]), cell_list.load())
    except ValueError as error:
        print(f"handcalc: {error}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    print(f"handcalc: {len(lines) - misses} of {len(lines)} figures agree with the hand calculation")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
