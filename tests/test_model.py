import dataclasses
import math
import shutil

import pytest

from thermo import charge, core, model, trim

VT27 = trim.thermal_voltage(27.0)
IDEAL = charge.Charge(27.0, 2.09, 0.199, 0.0, 0.0, 0.0, 0.0, 1.0, 0.614, 0.307, 0.0)


def ideal_table(vbe=0.6666, dvbe=0.04272, temps=(27.0,), supplies=(3.3,)):
    points = {(vdd, temp): (core.Point(temp, vbe, dvbe),) * 2 for vdd in supplies for temp in temps}
    return model.Table(29, points, {temp: dataclasses.replace(IDEAL, temp=temp) for temp in temps})


def test_emission_of_a_known_dvbe():
    assert model.emission(core.Point(27.0, 0.66, VT27 * math.log(5))) == pytest.approx(1.0, abs=1e-9)
    assert model.emission(core.Point(27.0, 0.66, 2 * VT27 * math.log(5))) == pytest.approx(2.0, abs=1e-9)


def test_vbe_moves_with_the_trim_code_as_the_model_moves_it():
    phases = (core.Point(27.0, 0.6666, VT27 * math.log(5)), core.Point(27.0, 0.6676, VT27 * math.log(5)))
    assert model.moved_vbe(phases, 29, 29) == 0.6666
    assert model.moved_vbe(phases, 18, 29) == pytest.approx(0.6666 + VT27 * math.log(53 / 64), abs=1e-12)
    assert model.moved_vbe(phases, 29, 18) == pytest.approx(0.6666 + VT27 * math.log(64 / 53), abs=1e-12)
    with pytest.raises(ValueError):
        model.moved_vbe(phases, 64, 29)


def test_lagrange_through_a_parabola():
    xs, ys = [-40.0, 27.0, 125.0], [x * x - 3 * x + 1 for x in (-40.0, 27.0, 125.0)]
    assert model.lagrange(xs, ys, 60.0) == pytest.approx(60.0 ** 2 - 180.0 + 1.0)
    assert model.lagrange(list(reversed(xs)), list(reversed(ys)), 60.0) == pytest.approx(3421.0)


@pytest.mark.parametrize("xs, x", [([1.0, 2.0], 3.0), ([1.0, 1.0], 1.0), ([1.0], 1.0)])
def test_lagrange_outside_or_degenerate_fails(xs, x):
    with pytest.raises(ValueError):
        model.lagrange(xs, [0.0] * len(xs), x)


def test_piecewise_between_known_points():
    assert model.piecewise([-40.0, 27.0, 125.0], [1.0, 2.0, 4.0], 76.0) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        model.piecewise([125.0, 27.0], [1.0, 2.0], 76.0)
    with pytest.raises(ValueError):
        model.piecewise([27.0, 125.0], [1.0, 2.0], 130.0)


def test_params_interpolate_the_core_in_temperature_and_supply():
    points = {}
    for vdd in (3.0, 3.3, 3.6):
        for temp in (-40.0, 27.0, 125.0):
            vbe = 0.6666 - 1.8e-3 * (temp - 27.0) + 1e-6 * (temp - 27.0) ** 2 + 2e-3 * (vdd - 3.3)
            dvbe = 0.04272 * (temp + 273.15) / 300.15
            points[vdd, temp] = (core.Point(temp, vbe, dvbe), core.Point(temp, vbe + 1e-3, dvbe))
    terms = {temp: dataclasses.replace(IDEAL, temp=temp, leak=1e-3 * (temp + 40.0) / 165.0) for temp in (-40.0, 27.0, 125.0)}
    params = model.Table(29, points, terms).params(76.0, 3.45, comparator_offset=-1e-3)
    assert params.vbe_chop0_v == pytest.approx(0.6666 - 1.8e-3 * 49.0 + 1e-6 * 49.0 ** 2 + 2e-3 * 0.15, abs=1e-9)
    assert params.vbe_chop1_v - params.vbe_chop0_v == pytest.approx(1e-3, abs=1e-9)
    assert params.dvbe_chop0_v == pytest.approx(0.04272 * 349.15 / 300.15, abs=1e-9)
    assert params.leak == pytest.approx(1e-3 * 116.0 / 165.0)
    assert params.comparator_offset_v == -1e-3


def test_single_run_serves_its_own_point_only():
    table = ideal_table()
    assert table.params(27.0, 3.3).vbe_chop0_v == 0.6666
    with pytest.raises(ValueError):
        table.params(30.0, 3.3)
    with pytest.raises(ValueError):
        table.params(27.0, 3.0)


def test_incomplete_grid_fails():
    table = ideal_table(temps=(-40.0, 27.0), supplies=(3.0, 3.3))
    del table.core[3.0, 27.0]
    with pytest.raises(ValueError):
        table.params(0.0, 3.1)


def test_params_text_and_garbled_value():
    text = ideal_table().params(27.0, 3.3).text()
    assert len(text.splitlines()) == 25 and "gain_dvbe 2.09\n" in text
    with pytest.raises(ValueError):
        dataclasses.replace(ideal_table().params(27.0, 3.3), leak=math.nan).text()


@pytest.mark.parametrize("output", ["", "result = 12.5\n", "FATAL: no data-ready\nresult = 3\n", "result = x\n"])
def test_missing_or_garbled_result_fails(output):
    with pytest.raises(ValueError):
        model.result_of(output)


def test_result_read():
    assert model.result_of("result = 26412\ny1_peak_v = 0.18\n") == 26412


needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                  reason="Icarus Verilog is not installed")


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model"))


def ideal_result(vbe=0.6666, dvbe=0.04272):
    return IDEAL.gain_dvbe * dvbe / (IDEAL.gain_dvbe * dvbe + IDEAL.gain_vbe * vbe)


@needs_icarus
@pytest.mark.parametrize("mode, osr", [("accurate", 256), ("fast", 32)])
def test_ideal_loop_gives_the_charge_balance(program, tmp_path, mode, osr):
    result = model.convert(program, ideal_table().params(27.0, 3.3), mode, 29, tmp_path / "run.params")
    assert result == pytest.approx(ideal_result() * osr * osr, abs=1.5)


@needs_icarus
def test_doubled_vbe_lowers_the_density(program, tmp_path):
    result = model.convert(program, ideal_table(vbe=2 * 0.6666).params(27.0, 3.3), "accurate", 29, tmp_path / "run.params")
    assert result == pytest.approx(ideal_result(vbe=2 * 0.6666) * 65536, abs=1.5)


@needs_icarus
def test_more_trim_current_reads_colder(program, tmp_path):
    # code 35 raises the unit current by 70/64, so VBE by VT ln(70/64) = 2.32 mV
    table = ideal_table()
    base = model.convert(program, table.params(27.0, 3.3), "accurate", 29, tmp_path / "base.params")
    raised = model.convert(program, table.params(27.0, 3.3), "accurate", 35, tmp_path / "raised.params")
    emission = model.emission(core.Point(27.0, 0.6666, 0.04272))
    expected = ideal_result(vbe=0.6666 + emission * VT27 * math.log(70 / 64)) * 65536
    assert raised < base
    assert raised == pytest.approx(expected, abs=1.5)


@needs_icarus
def test_dem_averages_a_unit_error(program, tmp_path):
    # 1 % on one unit moves a single pointer position's dVBE by about 0.3 mV, but the
    # rotation leaves a second-order error only
    table = ideal_table()
    errors = (0.01, 0.0, 0.0, 0.0, 0.0, 0.0)
    result = model.convert(program, table.params(27.0, 3.3, unit_errors=errors), "accurate", 29, tmp_path / "run.params")
    assert result == pytest.approx(ideal_result() * 65536, abs=3)


@needs_icarus
@pytest.mark.parametrize("change", [("leak ", "# leak "), ("gain_vbe 0.199", "gain_vbe high"), ("leak ", "leakage ")])
def test_missing_or_garbled_parameter_fails(program, tmp_path, change):
    path = tmp_path / "run.params"
    path.write_text(ideal_table().params(27.0, 3.3).text().replace(*change))
    with pytest.raises((RuntimeError, ValueError)):
        model.run_file(program, path, "accurate", 29)


@needs_icarus
@pytest.mark.parametrize("mode, code", [("slow", 29), ("fast", 64)])
def test_bad_mode_or_code_fails(program, tmp_path, mode, code):
    with pytest.raises((ValueError, KeyError)):
        model.convert(program, ideal_table().params(27.0, 3.3), mode, code, tmp_path / "run.params")
