# ----------------------------------------------------------------------------
# test_session.py
# One libngspice session across points, decks and faults
# ----------------------------------------------------------------------------

import re

import numpy as np
import pytest

import session_probe
from dovet.characterise.decks import Stimulus
from dovet.errors import SimulationError
from dovet.characterise.session import Session

RELATIVE = 1e-9


@pytest.fixture(scope="module")
def delay(tmp_path_factory):
    return session_probe.run("delay", tmp_path_factory.mktemp("delay"))


@pytest.fixture(scope="module", params=["rise", "fall"])
def fresh(delay, tmp_path_factory, request):
    replay = dict(delay["replay"][request.param], edge=request.param)
    return request.param, session_probe.run("fresh", tmp_path_factory.mktemp("fresh"), replay)


@pytest.fixture(scope="module")
def faults(tmp_path_factory):
    return session_probe.run("faults", tmp_path_factory.mktemp("faults"))


@pytest.fixture(scope="module")
def missing(tmp_path_factory):
    return session_probe.run("missing", tmp_path_factory.mktemp("missing"))


def results(delay, label: str) -> list[dict]:
    return [run["result"] for run in delay["runs"] if run["label"] == label]


# ----------------------------------------------------------------------------
# Points in one session
# ----------------------------------------------------------------------------

@pytest.mark.slow
def test_session_version(delay):
    assert delay["version"].startswith("ngspice-45")


@pytest.mark.slow
def test_sequence_ran_in_order(delay):
    assert [run["label"] for run in delay["runs"]] == session_probe.SEQUENCE


@pytest.mark.slow
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_temperature_changes_delay(delay, edge):
    # a session left at the 27 C default would give equal delays here
    nominal = results(delay, "nominal")[0][edge]["delay"]
    hot = results(delay, "hot")[0][edge]["delay"]
    assert abs(hot - nominal) > 0.01 * nominal


@pytest.mark.slow
@pytest.mark.parametrize("label", ["nominal", "hot"])
def test_repeated_point_identical(delay, label):
    first, again = results(delay, label)
    assert again == first


@pytest.mark.slow
def test_slow_point_differs(delay):
    nominal = results(delay, "nominal")[0]
    slow = results(delay, "slow")[0]
    for edge in ("rise", "fall"):
        assert slow[edge]["delay"] > 2 * nominal[edge]["delay"]


@pytest.mark.slow
def test_edges_keyed_by_input(delay):
    result = results(delay, "nominal")[0]
    assert result["rise"]["edge"] == "fall"
    assert result["fall"]["edge"] == "rise"
    for edge in ("rise", "fall"):
        assert 0.0 < result[edge]["delay"] < 1e-9
        assert 0.0 < result[edge]["transition"] < 1e-9


# ----------------------------------------------------------------------------
# Fresh session at the point's own values
# ----------------------------------------------------------------------------

@pytest.mark.slow
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_replay_is_the_hot_point(delay, edge):
    deck = delay["replay"][edge]["deck"]
    assert ".option temp=100\n" in deck
    assert "Vvpwr vpwr 0 DC 1.8\n" in deck


# ----------------------------------------------------------------------------
# Runs with and without reset
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def states(tmp_path_factory):
    return session_probe.run("states", tmp_path_factory.mktemp("states"))


@pytest.mark.slow
def test_nine_states_of_a1(states):
    assert len(states["states"]) == 9
    assert len(set(states["states"])) == 9


@pytest.mark.slow
@pytest.mark.parametrize("position", range(9))
def test_state_identical_with_and_without_reset(states, position):
    # alter alone must leave nothing of the run before; a reset clears it
    assert states["altered"][position] == states["reset"][position]


@pytest.mark.slow
def test_states_differ(states):
    delays = {run["rise"]["delay"] for run in states["altered"]}
    assert len(delays) > 1


@pytest.mark.slow
@pytest.mark.parametrize("quantity", ["input", "output", "charge"])
def test_fresh_session_trace(delay, fresh, quantity):
    edge, data = fresh
    altered = delay["trace"][edge][quantity]
    rendered = data["trace"][quantity]
    assert rendered == pytest.approx(altered, rel=RELATIVE, abs=0.0)


@pytest.mark.slow
def test_fresh_session_delay(delay, fresh):
    edge, data = fresh
    trace = data["trace"]
    altered = delay["runs"][-1]["result"][edge]["delay"]
    assert trace["output"] - trace["input"] == pytest.approx(altered, rel=RELATIVE, abs=0.0)


# ----------------------------------------------------------------------------
# Faults
# ----------------------------------------------------------------------------

@pytest.mark.slow
def test_unknown_model_fails_load(faults):
    outcome = faults["unknown_model"]
    assert outcome["error"] == "SimulationError"
    assert "probe deck with an unknown model" in outcome["message"]


@pytest.mark.slow
def test_undefined_subcircuit_fails_load(faults):
    outcome = faults["unknown_subcircuit"]
    assert outcome["error"] == "SimulationError"
    assert "nosuchcell" in outcome["message"]


@pytest.mark.slow
def test_good_deck_loads_after_failures(faults):
    # the garbled loads above count only if the same session still takes a good deck
    assert faults["good_deck"] == {"error": None, "message": None}


@pytest.mark.slow
def test_second_session_refused(faults):
    assert faults["second_session"]["error"] == "SimulationError"


@pytest.mark.slow
def test_unsensitised_arc_names_context(faults):
    outcome = faults["unsensitised"]
    assert outcome["error"] == "MeasurementError"
    assert faults["context"] in outcome["message"]


@pytest.mark.slow
def test_missing_model_file_fails_load(missing):
    assert not missing["exists"]
    assert missing["load"]["error"] == "SimulationError"
    assert "missing.lib.spice" in missing["load"]["message"]


# ----------------------------------------------------------------------------
# Read-back of altered values, without ngspice
# ----------------------------------------------------------------------------

STIMULUS = Stimulus(temperature=-40.0, supplies=(("VPWR", 1.2),),
                    inputs=(("A", 0.0, (0.0, 0.0, 2e-11, 0.0, 1e-10, 1.2, 1e-9, 1.2, 1.1e-9, 0.0)),),
                    loads=(("Y", 3e-15),))


class StubSession(Session):
    """Answers commands from a table of held values; `stale` names one left unchanged."""

    def __init__(self, stale: str | None = None):
        self.seconds = {"apply": 0.0, "tran": 0.0, "op": 0.0}
        self.commands = []
        self.held = {}
        self.stale = stale
        self.probe = None

    def command(self, text: str) -> list[str]:
        self.commands.append(text)
        if text.startswith("alter "):
            parameter, _, value = text[len("alter "):].partition(" = ")
            if parameter != self.stale:
                self.held[parameter] = [float(item) for item in value.strip("[] ").split()]
        if text.startswith("let probe = "):
            self.probe = text[len("let probe = "):]
        return []

    def vector(self, name: str) -> np.ndarray:
        return np.array(self.held.get(self.probe, [0.0]))


def test_apply_alters_every_value_then_the_temperature():
    session = StubSession()
    session.apply(STIMULUS)
    alters = [text for text in session.commands if text.startswith("alter ")]
    assert alters == ["alter @vvpwr[dc] = 1.2", "alter @vin_a[dc] = 0",
                      "alter @vin_a[pwl] = [ 0 0 2e-11 0 1e-10 1.2 1e-09 1.2 1.1e-09 0 ]",
                      "alter @cload_y[capacitance] = 3e-15"]
    assert session.commands[-1] == "option temp=-40"
    assert "reset" not in session.commands


def test_apply_with_reset_resets_first():
    session = StubSession()
    session.apply(STIMULUS, reset=True)
    assert session.commands[0] == "reset"


@pytest.mark.parametrize("stale", ["@vvpwr[dc]", "@vin_a[pwl]", "@cload_y[capacitance]"])
def test_value_left_unchanged_fails(stale):
    with pytest.raises(SimulationError, match=re.escape(f"ngspice holds {stale}")):
        StubSession(stale).apply(STIMULUS)
