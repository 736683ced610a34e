# ----------------------------------------------------------------------------
# test_netlist.py   Flattening against hand-resolved node names
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from ennead.netlist import flatten
from ennead.spice import _link_cosim

CASES = Path(__file__).parent / "cases"
TEXT = (CASES / "hierarchy.sp").read_text()


def test_flatten_resolves_ports_and_inner_nodes():
    devices = {device.path: device.nodes for device in flatten(TEXT, "xdut in out 0 top", {"leaf"})}
    assert devices == {
        "xdut.x1.xa": ("in", "xdut.mid", "xdut.node", "0"),
        "xdut.x1.xb": ("xdut.node", "xdut.mid", "0", "0"),
        "xdut.x2.xa": ("xdut.mid", "out", "xdut.node", "0"),
        "xdut.x2.xb": ("xdut.node", "out", "0", "0"),
    }


def test_flatten_fails_on_unknown_subcircuit():
    with pytest.raises(KeyError, match="pair"):
        flatten(TEXT.replace(".subckt pair", ".subckt other"), "xdut in out 0 top", {"leaf"})


def test_flatten_fails_on_wrong_port_count():
    with pytest.raises(ValueError, match="2 nodes for the 3 ports"):
        flatten(TEXT, "xdut in out top", {"leaf"})


def test_cosim_image_is_linked_in_lower_case(tmp_path):
    line = '.model m d_cosim simulation="ivlng" sim_args=["$ROOT/build/counter/freq_counter.vvp"]'
    assert _link_cosim(line, tmp_path).endswith('sim_args=["./cosim0.vvp"]')
    assert (tmp_path / "cosim0.vvp").is_symlink()
