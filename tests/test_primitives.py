# ----------------------------------------------------------------------------
# test_primitives.py
# Transistor and guard-ring generators
# ----------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from coomcap.pdk import draw
from coomcap.primitives import guardring, mos
from conftest import on_metal, region


@pytest.mark.parametrize("model, w, l, fingers", [
    ("nfet_03v3_nvt", 4.5, 0.9, 2),
    ("nfet_01v8_lvt", 1.0, 0.15, 3),
    ("pfet_01v8_lvt", 2.0, 0.35, 4),
])
def test_transistor_ports_on_metal(model, w, l, fingers):
    layout = draw.new_layout()
    cell = mos.transistor(layout, "trial", model, w, l, fingers)
    found = draw.labels(cell)
    assert sorted(found) == ["D", "G", "S"]
    for text, places in found.items():
        (name, x, y), = places
        assert on_metal(cell, name, x, y), text


def test_transistor_gates_and_strips():
    layout = draw.new_layout()
    cell = layout.create_cell("trial")
    device = mos.draw_device(cell, "nfet_01v8_lvt", 1.0, 0.5, 4)
    assert len(device.gates) == 4
    assert len(device.strips) == 5
    gate_area = (region(cell, "poly") & region(cell, "diff")).area() * layout.dbu ** 2
    assert gate_area == pytest.approx(4 * 1.0 * 0.5)


@pytest.mark.parametrize("model, w, l, message", [
    ("nokit", 1.0, 0.5, "unknown device flavour"),
    ("nfet_01v8_lvt", 0.415, 0.5, "least width"),
    ("pfet_01v8_lvt", 1.0, 0.345, "outside the model's range"),
    ("nfet_03v3_nvt", 1.0, 0.91, "outside the model's range"),
    ("nfet_01v8_lvt", 1.0, 0.151, "grid"),
])
def test_transistor_bad_sizes_fail(model, w, l, message):
    with pytest.raises(ValueError, match=message):
        mos.transistor(draw.new_layout(), "trial", model, w, l)


@pytest.mark.parametrize("kind, implant", [("p", "psdm"), ("n", "nsdm")])
def test_guard_ring_is_closed(kind, implant):
    layout = draw.new_layout()
    cell = guardring.guard_ring(layout, "ring", kdb.DBox(0, 0, 6, 4), kind)
    tap = region(cell, "tap")
    assert tap.count() == 1
    polygon = next(tap.each())
    assert polygon.holes() == 1
    for name in ("li", "met1", implant):
        assert next(region(cell, name).each()).holes() == 1, name
    assert region(cell, "licon").count() > 20


def test_guard_ring_refuses_other_kinds():
    with pytest.raises(ValueError, match="'p' or 'n'"):
        guardring.guard_ring(draw.new_layout(), "ring", kdb.DBox(0, 0, 6, 4), "x")
