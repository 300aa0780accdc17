import pytest

from thermo import charge

VBE, DVBE = 0.6666, 0.04272
TRUE = dict(gain_dvbe=2.09, gain_vbe=0.199, leak=1.2e-3, after_vbe=-3e-6, after_dvbe=-12e-6, release=30e-6,
            c=0.9996, k1=0.614, k2=0.306, kick=9e-3)


def synthetic_log(values=TRUE, pattern=charge.PATTERN):
    """A log of the charge deck for an integrator that follows the fitted form exactly."""
    cycles = charge.schedule(pattern)
    y1, y2, lines, before = 0.0, 0.0, [], "r"
    for index, (kind, _) in enumerate(cycles):
        if kind != "r":
            y2 += values["c"] * y1
            if kind == "d":
                step = values["gain_dvbe"] * DVBE + (values["after_vbe"] if before == "v" else 0.0)
            else:
                step = -values["gain_vbe"] * VBE + (values["after_dvbe"] if before != "v" else 0.0)
            step += values["leak"] * y1 + (values["release"] if before == "r" else 0.0)
            y1 += step
        total = values["k1"] * y1 + values["k2"] * y2
        lines += [f"y1_{index} = {y1:.9e}", f"y2_{index} = {y2:.9e}", f"sum_{index} = {total:.9e}",
                  f"held_{index} = {total + values['kick']:.9e}"]
        before = kind
    return "\n".join(lines) + "\n"


def test_schedule_moves_the_pointer_after_each_dvbe_cycle():
    assert charge.schedule("dvdd") == [("r", 0), ("d", 0), ("v", 1), ("d", 1), ("d", 2)]
    assert charge.schedule("d" * 7)[-1] == ("d", 0)


@pytest.mark.parametrize("pattern", ["", "dxv", "DV"])
def test_garbled_pattern_fails(pattern):
    with pytest.raises(ValueError):
        charge.schedule(pattern)


def test_controls_swap_the_split_in_dvbe_cycles_only():
    rst, vbe, units = charge.controls(charge.schedule("dv"))

    def level(levels, time):
        return [value for when, value in levels if when <= time][-1]

    # cycle 1 (dVBE, unit 0): unit 0 alone on QL in phase 1, the other five in phase 2
    assert level(rst, 4100) == 0 and level(vbe, 4100) == 0
    assert [level(units[k], 5000) for k in range(6)] == [1, 0, 0, 0, 0, 0]
    assert [level(units[k], 7000) for k in range(6)] == [0, 1, 1, 1, 1, 1]
    # cycle 2 (VBE, unit 1): unit 1 on QL in both phases
    assert level(vbe, 9000) == 1
    assert [level(units[k], 9000) for k in range(6)] == [0, 1, 0, 0, 0, 0]
    assert [level(units[k], 11000) for k in range(6)] == [0, 1, 0, 0, 0, 0]


def test_deck_holds_every_measure():
    text = charge.deck(["cells.spice"], 29, -40, 3.0, ".include header.spice")
    assert ".temp -40" in text and "vdda VDDA 0 3.0" in text
    for index in range(len(charge.schedule())):
        assert f"meas tran y1_{index} " in text and f"meas tran held_{index} " in text


def test_fit_recovers_known_terms():
    found = charge.fit(synthetic_log(), 27.0, VBE, DVBE)
    for name, value in TRUE.items():
        assert getattr(found, name) == pytest.approx(value, rel=1e-3, abs=1e-8), name


def test_fit_of_a_doubled_gain():
    doubled = dict(TRUE, gain_dvbe=2 * TRUE["gain_dvbe"])
    assert charge.fit(synthetic_log(doubled), 27.0, VBE, DVBE).gain_dvbe == pytest.approx(4.18, rel=1e-4)


def test_fit_with_the_signs_swapped_fails():
    swapped = dict(TRUE, gain_dvbe=-TRUE["gain_dvbe"], gain_vbe=-TRUE["gain_vbe"])
    with pytest.raises(ValueError):
        charge.fit(synthetic_log(swapped), 27.0, VBE, DVBE)


def test_fit_against_a_negative_core_fails():
    with pytest.raises(ValueError):
        charge.fit(synthetic_log(), 27.0, VBE, -DVBE)


@pytest.mark.parametrize("change", [("y1_3 = ", "y1_x = "), ("held_8 = ", "held_8 = nan #"), ("y2_5 = ", "y2_5 = failed ")])
def test_missing_or_garbled_measure_fails(change):
    with pytest.raises(ValueError):
        charge.fit(synthetic_log().replace(*change), 27.0, VBE, DVBE)


def test_integrator_out_of_reset_fails():
    log = synthetic_log().replace("y1_0 = 0.000000000e+00", "y1_0 = 1.000000000e-01")
    with pytest.raises(ValueError):
        charge.fit(log, 27.0, VBE, DVBE)


def test_pattern_that_cannot_separate_the_terms_fails():
    with pytest.raises(ValueError):
        charge.fit(synthetic_log(pattern="dddd"), 27.0, VBE, DVBE, pattern="dddd")
