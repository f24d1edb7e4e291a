# ----------------------------------------------------------------------------
# test_spice.py
# Schematic reader
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from coomcap.pdk import spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "spice"


def test_continued_instance_is_read():
    pair = spice.read(CASES / "continued.spice")["pair"]
    assert pair.ports == ["D", "G", "S", "B"]
    device = pair.instance("XM1")
    assert device.nets == ["D", "G", "S", "B"]
    assert device.model == "sky130_fd_pr__nfet_01v8_lvt"
    assert device.params["w"] == 1.5
    assert device.params["l"] == pytest.approx(0.5e-6)
    assert device.params["m"] == 4


@pytest.mark.parametrize("text, number", [("4.5", 4.5), ("2u", 2e-6), ("10meg", 1e7), ("1e-3", 1e-3), ("3f", 3e-15)])
def test_values(text, number):
    assert spice.value(text) == pytest.approx(number)


# SPICE ignores case, so M is milli, only meg is mega and mil is 25.4 um,
# and letters after a scale factor are a unit
@pytest.mark.parametrize("text, number", [
    ("2m",        2e-3),
    ("2M",        2e-3),
    ("2meg",      2e6),
    ("2MEG",      2e6),
    ("2Meg",      2e6),
    ("1.5m",      1.5e-3),
    ("1.5e1meg",  1.5e7),
    ("2mil",      50.8e-6),
    ("2MIL",      50.8e-6),
    ("2mF",       2e-3),
    ("2megohm",   2e6),
])
def test_milli_and_meg(text, number):
    assert spice.value(text) == pytest.approx(number, rel=1e-12)


@pytest.mark.parametrize("case, message", [
    ("garbled.spice", "cannot read"),
    ("bad_number.spice", "not a number"),
    ("unclosed.spice", "no .ends"),
])
def test_broken_schematic_fails(case, message):
    with pytest.raises(ValueError, match=message):
        spice.read(CASES / case)


def test_missing_schematic_fails():
    with pytest.raises(FileNotFoundError):
        spice.read(CASES / "absent.spice")


@pytest.mark.parametrize("name", ["moscap_nvt", "moscap_lvt"])
def test_specimen_schematics_read(name):
    circuit = spice.read(ROOT / "schematics" / f"{name}.spice")[name]
    assert len(circuit.instances) == 17
