# ----------------------------------------------------------------------------
# test_benchmark.py
# CI time file reading, good and garbled
# ----------------------------------------------------------------------------

import pytest

from dovet.benchmark import read_times


def test_times_read(tmp_path):
    path = tmp_path / "ci_times.txt"
    path.write_text("tests 1816\nsignoff 44\ntotal 1860\n")
    assert read_times(path) == {"tests": 1816, "signoff": 44, "total": 1860}


@pytest.mark.parametrize("text", ["tests 1816\nsignoff 44\n", "tests 1816\nsignoff forty\ntotal 1860\n",
                                  "tests\nsignoff 44\ntotal 1860\n"])
def test_garbled_or_short_times_fail(tmp_path, text):
    path = tmp_path / "ci_times.txt"
    path.write_text(text)
    with pytest.raises(SystemExit):
        read_times(path)
