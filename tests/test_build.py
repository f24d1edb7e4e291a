# ----------------------------------------------------------------------------
# test_build.py
# Command line of the specimen build
# ----------------------------------------------------------------------------

import pytest

from coomcap import build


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


def test_named_cell_is_written(tmp_path):
    assert build.main([str(tmp_path), "switch_n"]) == 0
    assert (tmp_path / "switch_n.gds").is_file()
