# ----------------------------------------------------------------------------
# written.py
# Files that tests read from a dovet run
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest


def written(path: Path) -> Path:
    """Path of a file that `dovet run` writes; the calling test fails when it is absent."""
    if not path.is_file():
        pytest.fail(f"{path} is missing; it is written by `dovet run`, "
                    "which the README's test command runs before pytest", pytrace=False)
    return path
