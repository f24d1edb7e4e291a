# ----------------------------------------------------------------------------
# test_build.py
# Command line and written GDS of the specimen build
# ----------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from coomcap import build
from coomcap.pdk import draw
from coomcap.specimens import SPECIMENS


def test_no_arguments_prints_usage(capsys):
    assert build.main([]) == 2
    assert "OUTDIR" in capsys.readouterr().err


@pytest.mark.parametrize("argv", [["--help"], ["build/gds", "-v"]])
def test_option_is_refused_and_writes_nothing(tmp_path, monkeypatch, argv):
    monkeypatch.chdir(tmp_path)
    assert build.main(argv) == 2
    assert list(tmp_path.iterdir()) == []


def test_unknown_cell_fails_and_writes_nothing(tmp_path, capsys):
    assert build.main([str(tmp_path / "out"), "nokit_cell"]) == 1
    assert "no specimen called nokit_cell" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def drawn(name):
    """Labels and bounding box of the specimen's cell as the generator draws it in memory."""
    layout = draw.new_layout()
    SPECIMENS[name](layout, name)
    cell = layout.cell(name)
    return draw.labels(cell), cell.dbbox()


def test_named_cells_are_written_as_drawn(tmp_path):
    names = ["switch_n", "switch_p"]
    assert build.main([str(tmp_path), *names]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == ["switch_n.gds", "switch_p.gds"]

    # both come from one generator, so each file must hold its own cell
    for name in names:
        layout = kdb.Layout()
        layout.read(str(tmp_path / f"{name}.gds"))
        (top,) = layout.top_cells()
        assert top.name == name
        assert (draw.labels(top), top.dbbox()) == drawn(name)
    assert drawn("switch_n") != drawn("switch_p")
