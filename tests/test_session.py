# ----------------------------------------------------------------------------
# test_session.py
# One libngspice session across points, decks and faults
# ----------------------------------------------------------------------------

import pytest

import session_probe

RELATIVE = 1e-9


@pytest.fixture(scope="module")
def delay(tmp_path_factory):
    return session_probe.run("delay", tmp_path_factory.mktemp("delay"))


@pytest.fixture(scope="module")
def fresh(delay, tmp_path_factory):
    return session_probe.run("fresh", tmp_path_factory.mktemp("fresh"), delay["replay"])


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
def test_replay_is_the_hot_point(delay):
    assert delay["replay"]["temperature"] == 100.0
    assert delay["replay"]["values"]["vdd"] == 1.8


@pytest.mark.slow
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("quantity", ["input", "output", "charge"])
def test_fresh_session_trace(delay, fresh, edge, quantity):
    altered = delay["trace"][edge][quantity]
    rendered = fresh["trace"][edge][quantity]
    assert rendered == pytest.approx(altered, rel=RELATIVE, abs=0.0)


@pytest.mark.slow
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_fresh_session_delay(delay, fresh, edge):
    trace = fresh["trace"][edge]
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
