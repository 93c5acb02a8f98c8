# ----------------------------------------------------------------------------
# test_points.py
# Model range and names of operating points
# ----------------------------------------------------------------------------

import pytest

from dovet.characterise.points import Point, temperature_text, voltage_text

# ----------------------------------------------------------------------------
# Model range
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("temperature, extrapolated", [
    (125.0, False),
    (125.1, True),
    (-40.0, False),
    (-40.1, True),
    (25.0,  False),
])
def test_model_range_ends(temperature, extrapolated):
    point = Point("tt", temperature, 1.8)
    assert point.extrapolated is extrapolated
    assert ("extrapolated" in point.label()) is extrapolated


@pytest.mark.parametrize("point, label", [
    (Point("tt", 125.1, 1.8), "tt 125.1 C 1.8 V (extrapolated, 125.1 C)"),
    (Point("ss", -40.1, 1.6), "ss -40.1 C 1.6 V (extrapolated, -40.1 C)"),
    (Point("tt", 125.0, 1.8), "tt 125 C 1.8 V"),
    (Point("ss", -40.0, 1.6), "ss -40 C 1.6 V"),
])
def test_label(point, label):
    assert point.label() == label


# ----------------------------------------------------------------------------
# Names
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("temperature, text", [
    (25.0,      "025C"),
    (0.0,       "000C"),
    (125.0,     "125C"),
    (125.1,     "125p1C"),
    (-5.0,      "n05C"),
    (-40.0,     "n40C"),
    (-40.1,     "n40p1C"),
    (-40.25,    "n40p25C"),
    (0.125,     "000p125C"),
    (27.5,      "027p5C"),
    (24.99999,  "025C"),
    (-0.00001,  "000C"),
])
def test_temperature_names(temperature, text):
    assert temperature_text(temperature) == text


@pytest.mark.parametrize("voltage, text", [
    (1.8,                "1v80"),
    (1.2,                "1v20"),
    (2.0,                "2v00"),
    (0.9,                "0v90"),
    (1.65,               "1v65"),
    (1.625,              "1v625"),
    (0.0001,             "0v0001"),
    (1.7500000000000002, "1v75"),
    (1.99999,            "2v00"),
])
def test_voltage_names(voltage, text):
    assert voltage_text(voltage) == text


def test_point_name():
    assert Point("ss", -40.0, 1.6).name == "ss_n40C_1v60"
    assert Point("tt", 27.5, 1.65).name == "tt_027p5C_1v65"
