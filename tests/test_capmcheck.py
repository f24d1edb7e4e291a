# ----------------------------------------------------------------------------
# test_capmcheck.py
# Lower-layer edges under MiM top plates
# ----------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from coomcap.checks import capmcheck
from coomcap.pdk.tech import LAYERS
from conftest import built

CAPM = (0.0, 0.0, 4.0, 4.0)


def write(path, boxes, tops=1):
    """A GDS of named boxes in um, in one top cell or more."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cells = [layout.create_cell(f"{path.stem}_{index}" if index else path.stem) for index in range(tops)]
    for name, box in boxes:
        cells[0].shapes(layout.layer(*LAYERS[name])).insert(kdb.DBox(*box))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("name, box, passes", [
    ("poly", (1.0, 1.0, 2.0, 2.0), False),       # wholly under, its edges inside
    ("poly", (-1.0, 1.0, 5.0, 2.0), False),      # across the plate
    ("poly", (-1.0, -1.0, 5.0, 5.0), True),      # wholly over the plate's area
    ("poly", (4.0, 0.0, 5.0, 4.0), True),        # beside, edge on the plate's edge
    ("poly", (3.995, 0.0, 5.0, 4.0), False),     # 5 nm under the plate
    ("met1", (-1.0, -1.0, 3.995, 5.0), False),   # edge 5 nm inside one side
    ("met1", (-1.0, -1.0, 4.005, 5.0), True),    # edge 5 nm beyond it
    ("met2", (1.0, 1.0, 2.0, 2.0), True),        # met2 is not judged
    ("diff", (1.0, -1.0, 2.0, 5.0), False),
    ("li",   (-1.0, -1.0, 5.0, 5.0), True),
])
def test_edges_under_the_plate(tmp_path, name, box, passes):
    result = capmcheck.check(write(tmp_path / "cell.gds", [("capm", CAPM), (name, box)]))
    assert result.passed is passes
    lines = capmcheck.report(result)
    assert lines[0].startswith("PASS" if passes else f"FAIL cell {name}")


def test_main_fails_on_any_cell(tmp_path):
    good = write(tmp_path / "good.gds", [("capm", CAPM)])
    bad = write(tmp_path / "bad.gds", [("capm", CAPM), ("poly", (1.0, 1.0, 2.0, 2.0))])
    assert capmcheck.main([str(good)]) == 0
    assert capmcheck.main([str(good), str(bad)]) == 1
    assert capmcheck.main([str(bad), str(good)]) == 1


@pytest.mark.parametrize("make, message", [
    (lambda path: path, "no layout"),
    (lambda path: write(path, [("poly", (0, 0, 1, 1))]), "no capm"),
    (lambda path: write(path, [("capm", CAPM)], tops=2), "2 top cells"),
    (lambda path: (path.write_text("not a layout"), path)[1], "cannot be read"),
])
def test_unusable_inputs_fail(tmp_path, make, message):
    path = make(tmp_path / "cell.gds")
    with pytest.raises(ValueError, match=message):
        capmcheck.check(path)
    assert capmcheck.main([str(path)]) == 2


def test_mim_twin_passes(tmp_path):
    built(tmp_path, ["mimcap_array"])
    assert capmcheck.check(tmp_path / "mimcap_array.gds").passed


# Listed in signoff/pending as miss:primitive:stack_capm10. The poly and the
# diffusion of the MOS columns run under every MiM unit of the stacked build.
@pytest.mark.xfail(strict=True, reason="moscap_stack_nvt breaks capm.10 (miss:primitive:stack_capm10)")
def test_stacked_build_passes(tmp_path):
    built(tmp_path, ["moscap_stack_nvt"])
    assert capmcheck.check(tmp_path / "moscap_stack_nvt.gds").passed
