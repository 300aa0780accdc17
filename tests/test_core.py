import pytest

from thermo import core

# QL at 1 Iu (split a) and at 5 Iu (split b), QR the reverse, in both chop phases
LOG = """
vl_a0 = 0.666
vr_a0 = 0.711
vl_a1 = 0.668
vr_a1 = 0.709
vl_b1 = 0.710
vr_b1 = 0.667
vl_b0 = 0.708
vr_b0 = 0.669
"""


def test_known_point():
    point = core.point(LOG, 27.0)
    assert point.temp == 27.0
    assert point.vbe == pytest.approx(0.667, abs=1e-9)
    assert point.dvbe == pytest.approx(0.042, abs=1e-9)
    assert point.mu(10.5) == pytest.approx(0.441 / 1.108, abs=1e-6)


def test_swapped_splits_give_a_negative_dvbe_and_fail():
    swapped = LOG.replace("vl_a", "vl_x").replace("vl_b", "vl_a").replace("vl_x", "vl_b")
    swapped = swapped.replace("vr_a", "vr_x").replace("vr_b", "vr_a").replace("vr_x", "vr_b")
    point = core.point(swapped, 27.0)
    assert point.dvbe == pytest.approx(-0.042, abs=1e-9)
    with pytest.raises(ValueError):
        point.mu(10.5)


@pytest.mark.parametrize("log", [LOG.replace("vr_b0 = 0.669\n", ""), LOG.replace("0.669", "failed")])
def test_missing_or_garbled_window_fails(log):
    with pytest.raises(ValueError):
        core.point(log, 27.0)
