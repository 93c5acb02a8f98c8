# ----------------------------------------------------------------------------
# test_kits.py
# Kit lookup, Liberty header reading and kit files
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from dovet.errors import KitError
from dovet.kits import get_kit, read_header
from dovet.kits.base import HEADER_PERCENTS, read_cell

CASES = Path(__file__).parent / "cases" / "liberty"

# attributes of a well-formed header; each garbled case changes one thing
ATTRIBUTES = {
    "time_unit":                     '"1ns"',
    "voltage_unit":                  '"1V"',
    "leakage_power_unit":            '"1nW"',
    "current_unit":                  '"1mA"',
    "pulling_resistance_unit":       '"1kohm"',
    "default_max_transition":        "1.5",
    "input_threshold_pct_fall":      "50.0",
    "input_threshold_pct_rise":      "50.0",
    "nom_temperature":               "25.0",
    "nom_voltage":                   "1.8",
    "output_threshold_pct_fall":     "50.0",
    "output_threshold_pct_rise":     "50.0",
    "slew_derate_from_library":      "1.0",
    "slew_lower_threshold_pct_fall": "20.0",
    "slew_lower_threshold_pct_rise": "20.0",
    "slew_upper_threshold_pct_fall": "80.0",
    "slew_upper_threshold_pct_rise": "80.0",
}
LOAD_UNIT = '(1.0, "pf")'
CONDITIONS = '    operating_conditions ("typical") {\n        voltage : 1.8;\n    }\n'
CELL = '    cell ("probe_cell") {\n        area : 1.0;\n    }\n'


def header_text(changes: dict | None = None, load_unit: str = LOAD_UNIT,
                conditions: str = CONDITIONS, before_cell: str = "") -> str:
    attributes = dict(ATTRIBUTES)
    for key, value in (changes or {}).items():
        if value is None:
            del attributes[key]
        else:
            attributes[key] = value
    lines = ['library ("probe_library") {']
    lines += [f"    {key} : {value};" for key, value in attributes.items()]
    lines.append(f"    capacitive_load_unit{load_unit};")
    return "\n".join(lines) + "\n" + conditions + before_cell + CELL + "}\n"


def write(tmp_path, text: str):
    path = tmp_path / "header.lib"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Shipped sky130 header
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def sky130():
    return get_kit("sky130_fd_sc_hd")


def test_sky130_header_values(sky130):
    # Expected numbers read by hand from the library group of
    # sky130_fd_sc_hd__tt_025C_1v80.lib in the kit.
    header = sky130.header
    assert header.nom_voltage == 1.8
    assert header.nom_temperature == 25.0
    assert header.input_threshold_rise == 0.5
    assert header.input_threshold_fall == 0.5
    assert header.output_threshold_rise == 0.5
    assert header.output_threshold_fall == 0.5
    assert header.slew_lower_rise == 0.2
    assert header.slew_lower_fall == 0.2
    assert header.slew_upper_rise == 0.8
    assert header.slew_upper_fall == 0.8
    assert header.slew_derate == 1.0
    assert header.default_max_transition == pytest.approx(1.5e-9, rel=1e-12, abs=0)
    assert header.time_unit == pytest.approx(1e-9, rel=1e-12, abs=0)
    assert header.capacitance_unit == pytest.approx(1e-12, rel=1e-12, abs=0)
    assert header.voltage_unit == 1.0
    assert header.leakage_power_unit == pytest.approx(1e-9, rel=1e-12, abs=0)


def test_sky130_ramp_time_for_100_ps(sky130):
    # 100 ps between 20 and 80 % is a full ramp of 100 / 0.6 ps
    assert sky130.header.ramp_time(100e-12, "rise") == pytest.approx(166.6666667e-12, rel=1e-9, abs=0)
    assert sky130.header.ramp_time(100e-12, "fall") == pytest.approx(166.6666667e-12, rel=1e-9, abs=0)


def test_sky130_files_present(sky130):
    sky130.check_files()


def test_sky130_inverter_view(sky130):
    cell = sky130.cell("sky130_fd_sc_hd__inv_1")
    assert cell.inputs == ["A"]
    assert [pin.name for pin in cell.outputs] == ["Y"]
    assert cell.pin("Y").function == "(!A)"
    assert sorted(cell.supplies) == ["VGND", "VNB", "VPB", "VPWR"]


def test_sky130_supply_levels(sky130):
    assert [sky130.supply_level(pin) for pin in ("VPWR", "VPB", "VGND", "VNB")] == ["vdd", "vdd", "gnd", "gnd"]
    with pytest.raises(KitError):
        sky130.supply_level("A")


def test_sky130_unknown_cell(sky130):
    with pytest.raises(KitError, match="nosuchcell"):
        sky130.cell("nosuchcell")


def test_sky130_unknown_model_section(sky130):
    with pytest.raises(KitError, match="section"):
        sky130.model_lines("nosuchsection")


# ----------------------------------------------------------------------------
# Unknown kit and missing files
# ----------------------------------------------------------------------------

def test_unknown_kit():
    with pytest.raises(KitError) as caught:
        get_kit("nokit")
    message = str(caught.value)
    assert "nokit" in message
    assert "sky130_fd_sc_hd" in message


def test_missing_model_library(tmp_path):
    missing = tmp_path / "missing.lib.spice"
    kit = get_kit("sky130_fd_sc_hd", model_library=str(missing))
    with pytest.raises(KitError, match="missing.lib.spice"):
        kit.check_files()


def test_missing_pdk_root(tmp_path):
    kit = get_kit("sky130_fd_sc_hd", pdk_root=str(tmp_path))
    with pytest.raises(KitError, match="missing file"):
        kit.check_files()


# ----------------------------------------------------------------------------
# Garbled headers
# ----------------------------------------------------------------------------

def test_well_formed_header_reads(tmp_path):
    header = read_header(write(tmp_path, header_text()))
    assert header.nom_voltage == 1.8
    assert header.slew_lower_rise == 0.2
    assert header.capacitance_unit == pytest.approx(1e-12, rel=1e-12, abs=0)


@pytest.mark.parametrize("changes", [
    {"nom_voltage": None},
    {"slew_derate_from_library": None},
    {"nom_voltage": "high"},
    {"input_threshold_pct_rise": "120.0"},
    {"output_threshold_pct_fall": "-5.0"},
    {"slew_lower_threshold_pct_rise": "80.0", "slew_upper_threshold_pct_rise": "20.0"},
    {"slew_lower_threshold_pct_fall": "50.0", "slew_upper_threshold_pct_fall": "50.0"},
    {"slew_derate_from_library": "1.5"},
    {"time_unit": '"1 nanosecond"'},
    {"time_unit": '"1nV"'},
    {"voltage_unit": '"volts"'},
], ids=["no_nom_voltage", "no_derate", "word_nom_voltage", "threshold_120", "threshold_negative",
        "lower_above_upper", "lower_equals_upper", "derate_above_one", "unparsable_time_unit",
        "time_unit_in_volts", "unparsable_voltage_unit"])
def test_garbled_attribute(tmp_path, changes):
    with pytest.raises(KitError):
        read_header(write(tmp_path, header_text(changes)))


@pytest.mark.parametrize("load_unit", ['(1.0, "pq")', '(one, "pf")', '(1.0)'],
                         ids=["not_farad", "not_number", "one_argument"])
def test_garbled_load_unit(tmp_path, load_unit):
    with pytest.raises(KitError):
        read_header(write(tmp_path, header_text(load_unit=load_unit)))


def test_unclosed_group(tmp_path):
    conditions = '    operating_conditions ("typical") {\n        voltage : 1.8;\n'
    with pytest.raises(KitError):
        read_header(write(tmp_path, header_text(conditions=conditions)))


def test_stray_closing_brace(tmp_path):
    # The extra brace closes the library before its cells.
    with pytest.raises(KitError):
        read_header(write(tmp_path, header_text(before_cell="    }\n")))


def test_unreadable_header(tmp_path):
    with pytest.raises(KitError):
        read_header(tmp_path / "absent.lib")


# ----------------------------------------------------------------------------
# Header limits
# ----------------------------------------------------------------------------

DELAY_THRESHOLDS = [key for key in HEADER_PERCENTS.values() if "slew" not in key]

# changes that stay just inside a limit
INSIDE = {
    **{f"{key}_{value}": {key: value} for key in DELAY_THRESHOLDS for value in ("0.1", "99.9")},
    **{f"slew_lower_{edge}_0.1":  {f"slew_lower_threshold_pct_{edge}": "0.1"} for edge in ("rise", "fall")},
    **{f"slew_upper_{edge}_99.9": {f"slew_upper_threshold_pct_{edge}": "99.9"} for edge in ("rise", "fall")},
    **{f"slew_{edge}_ordered":    {f"slew_lower_threshold_pct_{edge}": "50.0",
                                   f"slew_upper_threshold_pct_{edge}": "50.1"} for edge in ("rise", "fall")},
    "derate_1":                   {"slew_derate_from_library": "1.0"},
    "derate_small":               {"slew_derate_from_library": "0.001"},
    "nom_voltage_small":          {"nom_voltage": "0.001"},
    "max_transition_small":       {"default_max_transition": "0.001"},
}

# changes just past a limit, with the words the error must hold
PAST = {
    **{f"{key}_{value}": ({key: value}, key)
       for key in DELAY_THRESHOLDS for value in ("0.0", "-0.1", "100.0", "100.1")},
    **{f"slew_lower_{edge}_{value}": ({f"slew_lower_threshold_pct_{edge}": value},
                                      f"slew_lower_threshold_pct_{edge}")
       for edge in ("rise", "fall") for value in ("0.0", "-0.1")},
    **{f"slew_upper_{edge}_{value}": ({f"slew_upper_threshold_pct_{edge}": value},
                                      f"slew_upper_threshold_pct_{edge}")
       for edge in ("rise", "fall") for value in ("100.0", "100.1")},
    **{f"slew_{edge}_reversed":      ({f"slew_lower_threshold_pct_{edge}": "50.1",
                                       f"slew_upper_threshold_pct_{edge}": "50.0"}, f"{edge} edge")
       for edge in ("rise", "fall")},
    "derate_1.001":                  ({"slew_derate_from_library": "1.001"}, "slew_derate_from_library"),
    "derate_0":                      ({"slew_derate_from_library": "0.0"},   "slew_derate_from_library"),
    "derate_negative":               ({"slew_derate_from_library": "-0.1"},  "slew_derate_from_library"),
    "nom_voltage_0":                 ({"nom_voltage": "0.0"},                "nom_voltage"),
    "nom_voltage_negative":          ({"nom_voltage": "-0.1"},               "nom_voltage"),
    "nom_voltage_infinite":          ({"nom_voltage": "inf"},                "nom_voltage"),
    "nom_voltage_nan":               ({"nom_voltage": "nan"},                "nom_voltage"),
    "max_transition_0":              ({"default_max_transition": "0.0"},     "default_max_transition"),
    "max_transition_negative":       ({"default_max_transition": "-0.1"},    "default_max_transition"),
    "max_transition_infinite":       ({"default_max_transition": "inf"},     "default_max_transition"),
}


@pytest.mark.parametrize("changes", INSIDE.values(), ids=INSIDE.keys())
def test_value_just_inside_a_limit_reads(tmp_path, changes):
    read_header(write(tmp_path, header_text(changes)))


def test_values_at_the_limits_are_kept(tmp_path):
    changes = {"input_threshold_pct_rise": "99.9", "slew_lower_threshold_pct_fall": "0.1",
               "slew_derate_from_library": "0.001", "nom_voltage": "0.001"}
    header = read_header(write(tmp_path, header_text(changes)))
    assert header.input_threshold_rise == pytest.approx(0.999, rel=1e-12, abs=0)
    assert header.slew_lower_fall == pytest.approx(0.001, rel=1e-12, abs=0)
    assert header.slew_derate == 0.001
    assert header.nom_voltage == 0.001


# Neither rail can serve as a threshold: a waveform that starts or settles
# on a rail never crosses it, so 0 and 100 % are the first values refused.
@pytest.mark.parametrize("changes, words", PAST.values(), ids=PAST.keys())
def test_value_just_past_a_limit_fails(tmp_path, changes, words):
    with pytest.raises(KitError, match=words):
        read_header(write(tmp_path, header_text(changes)))


# ----------------------------------------------------------------------------
# Commented cells and a library left open
# ----------------------------------------------------------------------------

def test_commented_cells_are_passed_over():
    path = CASES / "commented_cell.lib"
    assert read_header(path).nom_voltage == 1.8
    cell = read_cell(path, "case_inv")
    assert cell.area == 3.75
    assert cell.inputs == ["A"]
    assert cell.pin("Y").function == "(!A)"


@pytest.mark.parametrize("read", [read_header,
                                  lambda path: read_cell(path, "case_inv"),
                                  lambda path: read_cell(path, "case_buf")],
                         ids=["header", "first_cell", "last_cell"])
def test_unclosed_library_fails(read):
    path = CASES / "unclosed_library.lib"
    lines = path.read_text().count("\n") + 1
    with pytest.raises(KitError, match=f"unclosed_library.lib:{lines}: unclosed library group 'case_unclosed'"):
        read(path)


# ----------------------------------------------------------------------------
# Units of a written library
# ----------------------------------------------------------------------------

def units_of(text: str):
    from dovet.kits.base import library_units
    from dovet.liberty_reader import parse_liberty

    return library_units(parse_liberty(text, "units.lib"), "units.lib")


@pytest.mark.parametrize("time_unit, load_unit, expected", [
    ('"1ns"', '(1.0, "pf")', (1e-9, 1e-12)),
    ('"1ps"', '(1.0, "ff")', (1e-12, 1e-15)),
])
def test_library_units_against_hand_values(time_unit, load_unit, expected):
    seconds, farads = units_of(f'library (x) {{\n time_unit : {time_unit};\n capacitive_load_unit {load_unit};\n}}\n')
    assert seconds == pytest.approx(expected[0], rel=1e-12, abs=0)
    assert farads == pytest.approx(expected[1], rel=1e-12, abs=0)


@pytest.mark.parametrize("body", ['capacitive_load_unit (1.0, "pf");',
                                  'time_unit : "1ns";\n capacitive_load_unit (1.0, "pw");',
                                  'time_unit : "1nv";\n capacitive_load_unit (1.0, "pf");',
                                  'time_unit : "1ns";'])
def test_library_units_missing_or_garbled_fail(body):
    with pytest.raises(KitError):
        units_of(f"library (x) {{\n {body}\n}}\n")
