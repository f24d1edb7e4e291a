# ----------------------------------------------------------------------------
# test_ngspice.py
# Batch runs and how they fail
# ----------------------------------------------------------------------------

import pytest

from coomcap.sim import ngspice


def fake(tmp_path, body):
    """A stand-in for ngspice that runs the given shell lines."""
    program = tmp_path / "fake_ngspice"
    program.write_text("#!/bin/sh\n" + body + "\n")
    program.chmod(0o755)
    return str(program)


def test_good_run_returns_its_log(tmp_path):
    log = ngspice.batch("deck.sp", tmp_path, ngspice=fake(tmp_path, "echo value = 1"))
    assert log.read_text().strip() == "value = 1"


@pytest.mark.parametrize("body, timeout, message", [
    ("exit 1", 10, "exited with 1"),
    ("echo 'Error: no such vector'", 10, "reported 'Error: no such vector'"),
    ("echo fatal error in parsing", 10, "reported"),
    ("sleep 5", 1, "ran past 1 s"),
])
def test_failed_runs_raise(tmp_path, body, timeout, message):
    with pytest.raises(ValueError, match=message):
        ngspice.batch("deck.sp", tmp_path, timeout=timeout, ngspice=fake(tmp_path, body))


def test_missing_program_raises(tmp_path):
    with pytest.raises(ValueError, match="cannot be started"):
        ngspice.batch("deck.sp", tmp_path, ngspice=str(tmp_path / "absent"))
