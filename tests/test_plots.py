# ----------------------------------------------------------------------------
# test_plots.py
# Reading the ramp study's DNL for its figures
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from coomcap.study import plots

CASES = Path(__file__).resolve().parent / "cases" / "plots"


def test_rows_read_by_case_and_centre():
    found = plots.read(CASES / "good.csv")
    assert found["mos"][0.45] == [(100, 0.01), (101, -0.02)]


@pytest.mark.parametrize("name, message", [
    ("garbled.csv", "cannot read"),
    ("header.csv", "header"),
    ("empty.csv", "no rows"),
    ("absent.csv", "no ramp DNL"),
])
def test_bad_files_fail(name, message):
    with pytest.raises(ValueError, match=message):
        plots.read(CASES / name)
