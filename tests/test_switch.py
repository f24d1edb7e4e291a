# ----------------------------------------------------------------------------
# test_switch.py
# Switch cells and their inverter drivers
# ----------------------------------------------------------------------------

import pytest

from coomcap.checks.connect import Connectivity
from coomcap.pdk import draw
from coomcap.primitives.switch import PORTS, switch_specimen
from conftest import built, edited, on_metal, region

SPECIMENS = ["switch_tg", "switch_p", "switch_n"]


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    return built(tmp_path_factory.mktemp("gds"), SPECIMENS)


def specimen(name, schematic=None):
    """A specimen drawn in memory, with the layout that holds it."""
    layout = draw.new_layout()
    return layout, switch_specimen(layout, name, schematic)


@pytest.fixture(scope="module")
def drawn():
    return {name: specimen(name) for name in SPECIMENS}


# ----------------------------------------------------------------------------
# Ports and rings
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("name", SPECIMENS)
def test_every_port_is_on_metal(written, name):
    (top,) = written[name].top_cells()
    found = draw.labels(top)
    assert sorted(found) == sorted(PORTS)
    for port, places in found.items():
        for layer_name, x, y in places:
            assert layer_name.startswith("met"), port
            assert on_metal(top, layer_name, x, y), port


@pytest.mark.parametrize("name", SPECIMENS)
def test_every_diffusion_sits_in_a_ring_of_its_own_type(drawn, name):
    _, switch = drawn[name]
    cell = switch.cell
    nwell = region(cell, "nwell")
    tap, diff = region(cell, "tap"), region(cell, "diff")
    p_rings = (tap & region(cell, "psdm")) - nwell
    n_rings = (tap & region(cell, "nsdm")) & nwell
    ndiff = (diff & region(cell, "nsdm")) - nwell
    pdiff = (diff & region(cell, "psdm")) & nwell

    nmos = [name for name, device in switch.devices.items() if "nfet" in device.model]
    assert ndiff.count() == len(nmos)
    assert pdiff.count() == len(switch.devices) - len(nmos)
    assert (diff - ndiff - pdiff).is_empty()
    assert (ndiff - p_rings.holes()).is_empty()
    assert (pdiff - n_rings.holes()).is_empty()


# ----------------------------------------------------------------------------
# Gate nets
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("name", SPECIMENS)
def test_switch_gates_are_on_their_inverter_outputs(drawn, name):
    layout, switch = drawn[name]
    nets = Connectivity(layout, switch.cell)

    def gate(device):
        drawn_device = switch.devices[device]
        return nets.net_at("poly", drawn_device.gates[0].center().x, drawn_device.diff.center().y)

    def drain(device):
        drawn_device = switch.devices[device]
        return nets.net_at("sd", drawn_device.strips[1].center().x, drawn_device.diff.center().y)

    assert gate("XN1") == gate("XP1") == "CTL"
    if "XSWN" in switch.devices:
        assert gate("XSWN") == drain("XN2") == drain("XP2") != "CTL"
    if "XSWP" in switch.devices:
        assert gate("XSWP") == drain("XN1") == drain("XP1") != "CTL"
    if name == "switch_tg":
        assert gate("XSWN") != gate("XSWP")


# ----------------------------------------------------------------------------
# Schematics
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("old, new, message", [
    ("W=2   L=0.35", "W=2   L=0.3", "outside the model's range"),
    ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__nokit", "unknown device flavour 'nokit'"),
])
def test_bad_size_fails(tmp_path, old, new, message):
    schematic = edited(tmp_path, "switch_tg", old, new)
    with pytest.raises(ValueError, match=message):
        switch_specimen(draw.new_layout(), "switch_tg", schematic)


def test_schematic_sizes_reach_the_layout(tmp_path):
    schematic = edited(tmp_path, "switch_tg", "W=2   L=0.15", "W=3   L=0.15")
    layout, switch = specimen("switch_tg", schematic)
    cell = switch.cell
    gates = (region(cell, "poly") & region(cell, "diff") & region(cell, "lvtn")) - region(cell, "nwell")
    assert gates.area() * layout.dbu ** 2 == pytest.approx(2 * 3 * 0.15)


def test_schematic_wired_apart_from_the_layout_fails(tmp_path):
    schematic = edited(tmp_path, "switch_tg", "XSWN A  CD ", "XSWN A  CB ")
    with pytest.raises(ValueError, match="XSWN is wired"):
        switch_specimen(draw.new_layout(), "switch_tg", schematic)
