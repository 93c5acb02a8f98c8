# ----------------------------------------------------------------------------
# test_capacitance_labels.py
# Rise and fall input capacitance through pins() and the writer
# ----------------------------------------------------------------------------

import pytest

from dovet.characterise.arcs import EDGES, cell_arcs
from dovet.characterise.flow import CellModel, IndexSettings
from dovet.kits import get_kit
from dovet.kits.base import CellInfo, PinInfo
from dovet.characterise.liberty import write_library
from dovet.liberty_reader import parse_liberty
from dovet.characterise.points import Point
from dovet.characterise.runs import StateRuns
from dovet.characterise.tables import TableFill
from dovet.characterise.worker import LeakageRequest, SwitchRequest

POINT = Point("tt", 25.0, 1.8)
NAND = CellInfo("sky130_fd_sc_hd__nand2_1", 3.7536,
                (PinInfo("A", "input"), PinInfo("B", "input"), PinInfo("Y", "output", "!(A&B)")),
                ("VGND", "VNB", "VPB", "VPWR"))

# input charge per pin and edge at 1.8 V, larger on the fall for A and on the rise for B
CHARGES = {
    "A": {"rise": 3.6e-15,  "fall": 4.5e-15},
    "B": {"rise": 4.86e-15, "fall": 2.7e-15},
}

# charge over 1.8 V in the library's picofarads, with the mean of both edges
PICOFARADS = {
    "A": {"rise": 0.0020, "fall": 0.0025, "mean": 0.00225},
    "B": {"rise": 0.0027, "fall": 0.0015, "mean": 0.0021},
}

LEAKAGE = 1e-12


class ChargeRunner:
    """Answers capacitance runs from CHARGES and leakage runs with one power."""

    def __init__(self):
        self.requests = []

    def run(self, harness, requests):
        results = []
        for request in requests:
            self.requests.append(request)
            if isinstance(request, LeakageRequest):
                results.append({"power": LEAKAGE})
                continue
            assert isinstance(request, SwitchRequest) and request.kind == "capacitance"
            results.append({edge: {"capacitance": CHARGES[request.pin][edge] / request.vdd,
                                   "window": request.window} for edge in request.input_edges})
        return results


@pytest.fixture(scope="module")
def pins():
    kit = get_kit("sky130_fd_sc_hd")
    runner = ChargeRunner()
    runs = StateRuns(kit, NAND, IndexSettings(), runner)
    capacitance, leakage = TableFill(runs, cell_arcs(NAND), [POINT]).pins()
    return kit, runner, capacitance, leakage


@pytest.fixture(scope="module")
def written_pins(pins, tmp_path_factory):
    kit, _, capacitance, leakage = pins

    # model assembled as CellFlow.run does
    model = CellModel(cell=NAND, point=POINT, arcs=[],
                      capacitance={pin: capacitance[(POINT, pin)] for pin in NAND.inputs},
                      leakage={when: value for (where, when), value in leakage.items() if where == POINT},
                      max_capacitance={"Y": 50e-15}, missed=[])
    path = write_library(kit, POINT, [model], tmp_path_factory.mktemp("library"), generator="test")
    cell = parse_liberty(path.read_text(), str(path)).get("cell", NAND.name)
    return {pin: cell.get("pin", pin).attributes for pin in NAND.inputs}


def test_every_input_is_run_for_capacitance_once_an_edge(pins):
    _, runner, _, _ = pins
    switched = [request for request in runner.requests if isinstance(request, SwitchRequest)]
    assert sorted((request.pin, request.input_edges) for request in switched) == [
        ("A", ("fall",)), ("A", ("rise",)), ("B", ("fall",)), ("B", ("rise",))]


@pytest.mark.parametrize("pin", ["A", "B"])
def test_pins_keep_rise_and_fall_apart(pins, pin):
    _, _, capacitance, _ = pins
    rise, fall = capacitance[(POINT, pin)]
    assert rise == pytest.approx(PICOFARADS[pin]["rise"] * 1e-12, rel=1e-12, abs=0.0)
    assert fall == pytest.approx(PICOFARADS[pin]["fall"] * 1e-12, rel=1e-12, abs=0.0)


@pytest.mark.parametrize("pin", ["A", "B"])
def test_written_attributes_carry_their_edge(written_pins, pin):
    attributes = written_pins[pin]
    assert float(attributes["rise_capacitance"]) == pytest.approx(PICOFARADS[pin]["rise"], rel=1e-6, abs=0)
    assert float(attributes["fall_capacitance"]) == pytest.approx(PICOFARADS[pin]["fall"], rel=1e-6, abs=0)
    assert float(attributes["capacitance"]) == pytest.approx(PICOFARADS[pin]["mean"], rel=1e-6, abs=0)


def test_edges_differ_enough_to_catch_a_swap():
    # rise and fall of each pin differ by 20 % or more
    for pin, values in PICOFARADS.items():
        assert abs(values["rise"] - values["fall"]) > 0.2 * min(values["rise"], values["fall"]), pin
        for edge in EDGES:
            assert values[edge] * 1e-12 == pytest.approx(CHARGES[pin][edge] / POINT.vdd, rel=1e-12, abs=0.0)
