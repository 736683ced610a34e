# ----------------------------------------------------------------------------
# test_headroom.py   PMOS stack headroom from operating-point logs
# ----------------------------------------------------------------------------
import pytest

from ennead.headroom import Stack, headroom, least, read_points, vectors
from ennead.measure import MeasureError
from ennead.netlist import Device

MAIN = Device("xdut.xmir.xm1a.xp", "sg13_hv_pmos", ("xdut.xmir.xm1a.out1", "m1a", "vdd", "vdd"))
CASCODE = Device("xdut.xmir.xm1a.xc", "sg13_hv_pmos", ("m1a", "vcp", "xdut.xmir.xm1a.out1", "vdd"))
STACK = Stack("xdut.xmir.xm1a", MAIN, CASCODE)
WANTED = vectors([STACK])

LOG = """
Doing analysis at TEMP = 0.000000
point low
v(m1a) = 1.9000000e+00
v(vdd) = 2.5000000e+00
v(xdut.xmir.xm1a.out1) = 2.3000000e+00
@n.xdut.xmir.xm1a.xp.nsg13_hv_pmos[vdss] = 9.0000000e-02
@n.xdut.xmir.xm1a.xc.nsg13_hv_pmos[vdss] = 1.0000000e-01
point high
v(m1a) = 1.8500000e+00
v(vdd) = 2.5000000e+00
v(xdut.xmir.xm1a.out1) = 1.9000000e+00
@n.xdut.xmir.xm1a.xp.nsg13_hv_pmos[vdss] = 1.2000000e-01
@n.xdut.xmir.xm1a.xc.nsg13_hv_pmos[vdss] = 1.3000000e-01
"""


def test_vectors_name_nodes_and_saturation():
    assert WANTED == ["v(m1a)", "v(vdd)", "v(xdut.xmir.xm1a.out1)",
                      "@n.xdut.xmir.xm1a.xp.nsg13_hv_pmos[vdss]",
                      "@n.xdut.xmir.xm1a.xc.nsg13_hv_pmos[vdss]"]


def test_known_headroom():
    values = read_points(LOG, ["low", "high"], WANTED)
    main, cascode = headroom([STACK], values["low"])
    assert main.vds == pytest.approx(0.2) and main.margin == pytest.approx(0.11)
    assert cascode.vds == pytest.approx(0.4) and cascode.margin == pytest.approx(0.3)

    main, cascode = headroom([STACK], values["high"])
    assert main.vds == pytest.approx(0.6)
    assert cascode.vds == pytest.approx(0.05) and cascode.margin == pytest.approx(-0.08)


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_least_finds_the_worst_in_either_order(order):
    values = read_points(LOG, ["low", "high"], WANTED)
    rows = [(headroom([STACK], values[name])[1], name) for name in order]
    row, name = least(rows, lambda pair: pair[0].margin)
    assert name == "high" and row.margin == pytest.approx(-0.08)
    row, name = least([(headroom([STACK], values[n])[0], n) for n in order],
                      lambda pair: pair[0].vds)
    assert name == "low" and row.vds == pytest.approx(0.2)


def test_missing_point_fails():
    with pytest.raises(MeasureError, match="no operating point for middle"):
        read_points(LOG, ["low", "middle"], WANTED)


def test_missing_vector_fails():
    log = LOG.replace("v(m1a) = 1.9000000e+00\n", "")
    with pytest.raises(MeasureError, match="low has no value for v\\(m1a\\)"):
        read_points(log, ["low", "high"], WANTED)


@pytest.mark.parametrize("garbage", ["1.9.0", "nan", "inf"])
def test_garbled_value_fails(garbage):
    log = LOG.replace("v(m1a) = 1.9000000e+00", f"v(m1a) = {garbage}")
    with pytest.raises(MeasureError, match="low"):
        read_points(log, ["low", "high"], WANTED)


def test_repeated_point_fails():
    with pytest.raises(MeasureError, match="twice"):
        read_points(LOG + LOG, ["low", "high"], WANTED)


def test_no_device_fails():
    with pytest.raises(MeasureError, match="no device"):
        least([], lambda row: row.vds)
