# ----------------------------------------------------------------------------
# test_release_report.py
# Inputs and picks of the release report
# ----------------------------------------------------------------------------

import pytest

from dovet.release_report import ReleaseReportError, held_out_rows, main, step_times


def fit(ratio: float, point: str) -> dict:
    return {"heldout": {"ratio": ratio, "error_pct": ratio, "error_ps": ratio, "point": point, "table": "cell_rise",
                        "slew_ps": 5.0, "load_ff": 0.5}}


@pytest.mark.parametrize("order", [0, 1])
def test_worst_held_out_line_of_an_arc_in_both_orders(order):
    lines = [("t_nominal", fit(0.41, "tt_050C_1v80")), ("t_low", fit(0.87, "tt_065C_1v20"))]
    if order:
        lines.reverse()
    rows = held_out_rows({"arcs": [{"cell": "cell", "arc": "A to Y", "fits": dict(lines)}]}, "sample.json")
    assert [(row["line"], row["ratio"], row["point"]) for row in rows] == [("t_low", 0.87, "tt_065C_1v20")]


def test_fit_without_held_out_error_fails():
    sample = {"arcs": [{"cell": "cell", "arc": "A to Y", "fits": {"t_low": {"order": 3}}}]}
    with pytest.raises(ReleaseReportError, match="on t_low has no held-out error"):
        held_out_rows(sample, "sample.json")
    with pytest.raises(ReleaseReportError, match="lists no arc"):
        held_out_rows({"arcs": []}, "sample.json")


def test_step_times_need_every_step_and_whole_lines(tmp_path):
    path = tmp_path / "ci_times.txt"
    path.write_text("tests 1800\nsignoff 117\nheldout 511\ntotal 2428\n")
    assert step_times(path)["total"] == 2428
    path.write_text("tests 1800\nsignoff 117\ntotal 2428\n")
    with pytest.raises(ReleaseReportError, match="heldout"):
        step_times(path)
    path.write_text("tests 1800 s\n")
    with pytest.raises(ReleaseReportError, match="is not a step and its seconds"):
        step_times(path)


def test_missing_build_fails(tmp_path, capsys):
    assert main(["--build", str(tmp_path / "absent"), "--commit", "0000000", "--output",
                 str(tmp_path / "release.md")]) == 1
    assert "cannot read the start record" in capsys.readouterr().err
    assert not (tmp_path / "release.md").exists()
