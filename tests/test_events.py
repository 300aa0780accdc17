import pytest

from thermo import events, probes

EPRINT = """
**** Results Data ****

Time or Step
d_b1
d_b0
d_drdy


0.000000000e+00    0s    0s    0s
1.000000000e-06    1s    0s    0s
2.000000000e-06    1s    1s    0s
3.000000000e-06    0s    1s    1s
4.000000000e-06    0s    1s    0s
5.000000000e-06    0s    1s    1s


**** Messages ****
"""


def test_bus_and_rise_of_a_known_table():
    found = events.parse(EPRINT)
    assert events.bus_at(found, ["d_b1", "d_b0"], 2.5e-6) == 3
    assert events.bus_at(found, ["d_b1", "d_b0"], 3.5e-6) == 1
    assert events.bus_at(found, ["d_b0", "d_b1"], 1.5e-6) == 1
    assert events.first_rise(found["d_drdy"]) == pytest.approx(3e-6)
    assert events.first_rise(found["d_drdy"], after=3.5e-6) == pytest.approx(5e-6)


def test_level_before_any_event_fails():
    found = events.parse(EPRINT)
    with pytest.raises(ValueError):
        events.level_at(found["d_b1"], -1.0)


def test_no_rise_fails():
    found = events.parse(EPRINT)
    with pytest.raises(ValueError):
        events.first_rise(found["d_b0"], after=2.5e-6)


@pytest.mark.parametrize("text", ["", "Time or Step\n\n\n", EPRINT.replace("0s    0s    0s\n", "0s    0s\n", 1)])
def test_missing_or_garbled_table_fails(text):
    with pytest.raises(ValueError):
        events.parse(text)


def test_unknown_level_does_not_read_as_a_number():
    found = events.parse(EPRINT.replace("1.000000000e-06    1s", "1.000000000e-06    Us"))
    with pytest.raises(ValueError):
        events.bus_at(found, ["d_b1", "d_b0"], 1.5e-6)


NETLIST = """
.subckt core VDDA VSSA vl vr
XQ1 vl vl VSSA VSSA npn13G2 Nx=1
XQ2 vr vr e2 VSSA npn13G2 Nx=1
XR1 e2 VSSA VSSA rppd w=1u l=1u
.ends
.subckt top VDDA VSSA out
xcore VDDA VSSA out inner core
.ends
"""


def test_npn_nets_follow_the_hierarchy():
    found = probes.npn_terminals(NETLIST, "top", "xdut", {"VDDA": "vdda", "VSSA": "0", "out": "out"})
    assert found == [("out", "0"), ("xdut.inner", "xdut.xcore.e2")]


def test_npn_search_needs_every_port_and_the_cell():
    with pytest.raises(ValueError):
        probes.npn_terminals(NETLIST, "top", "xdut", {"VDDA": "vdda", "VSSA": "0"})
    with pytest.raises(ValueError):
        probes.npn_terminals(NETLIST, "absent", "xdut", {})
