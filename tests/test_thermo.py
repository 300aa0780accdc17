import math

import pytest

from thermo import error, reading, trim

# a = 758 K per unit of density, and 27 C reads at mu = 0.396
COEFFICIENTS = reading.Coefficients(758.0, 27.0 - 758.0 * 0.396, 10.5)


def test_density_of_known_results():
    assert reading.mu(512, "fast") == 0.5
    assert reading.mu(32768, "accurate") == 0.5
    assert reading.mu(1024, "fast") == 1.0


def test_reading_of_known_result():
    # 0.396 * 1024 = 405.5, so 406 counts read 0.367 C above 27 C
    assert reading.reading(406, "fast", COEFFICIENTS) == pytest.approx(27.0 + 758.0 * (406 / 1024 - 0.396), abs=1e-9)
    assert reading.reading(406, "fast", COEFFICIENTS) == pytest.approx(27.367, abs=0.001)
    # one fast count is 0.74 C, one accurate count 0.012 C
    step_fast = reading.reading(407, "fast", COEFFICIENTS) - reading.reading(406, "fast", COEFFICIENTS)
    step_accurate = reading.reading(25953, "accurate", COEFFICIENTS) - reading.reading(25952, "accurate", COEFFICIENTS)
    assert step_fast == pytest.approx(0.740, abs=0.001)
    assert step_accurate == pytest.approx(0.01157, abs=0.0001)


def test_ideal_density():
    # 27 C: VBE 0.665 V, dVBE = VT ln 5 = 41.6 mV
    assert reading.ideal_mu(0.665, 0.0416, 10.5) == pytest.approx(0.3964, abs=0.0002)
    assert reading.ideal_mu(0.754, 0.0323, 10.5) == pytest.approx(0.3103, abs=0.0002)


@pytest.mark.parametrize("result, mode", [(-1, "fast"), (1025, "fast"), (65537, "accurate"), (3.5, "fast"), (None, "fast"), ("512", "fast"), (True, "fast")])
def test_result_out_of_range_fails(result, mode):
    with pytest.raises(ValueError):
        reading.mu(result, mode)


def test_unknown_mode_fails():
    with pytest.raises(KeyError):
        reading.mu(10, "slow")


def test_coefficients_file_missing_or_garbled(tmp_path):
    with pytest.raises(FileNotFoundError):
        reading.load(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("a = 758\nb = 'hot'\nalpha = 10.5\n")
    with pytest.raises(ValueError):
        reading.load(garbled)
    missing = tmp_path / "missing.toml"
    missing.write_text("a = 758\nalpha = 10.5\n")
    with pytest.raises(ValueError):
        reading.load(missing)
    negative = tmp_path / "negative.toml"
    negative.write_text("a = -758\nb = 0\nalpha = 10.5\n")
    with pytest.raises(ValueError):
        reading.load(negative)


def test_committed_coefficients_are_plausible():
    values = reading.load()
    assert 600 < values.a < 950
    assert -400 < values.b < -200
    assert values.alpha == pytest.approx(10.5)


def test_error_sign():
    assert error.error(28.5, 27.0) == pytest.approx(1.5)
    assert error.error(25.5, 27.0) == pytest.approx(-1.5)


@pytest.mark.parametrize("values, expected", [([0.5, -1.2, 1.0], -1.2), ([1.0, -1.2, 0.5], -1.2), ([-0.3, 2.0], 2.0), ([2.0, -0.3], 2.0)])
def test_worst_in_both_orders(values, expected):
    assert error.worst(values) == expected


@pytest.mark.parametrize("bad", [[], [float("nan")], [1.0, None], ["1.0"]])
def test_worst_of_missing_or_garbled_fails(bad):
    with pytest.raises(ValueError):
        error.worst(bad)


def test_trim_scale_ends():
    assert trim.scale(0) == pytest.approx(0.55)
    assert trim.scale(63) == pytest.approx(1.53)
    assert trim.scale(29) == pytest.approx(1.001, abs=0.001)


def test_trim_keeps_a_right_reading():
    assert trim.code_for(0.396, 27.0, 29, COEFFICIENTS) == 29


def test_trim_direction_and_size():
    # A step moves VBE by about 0.41 mV, about 0.11 C at 27 C, so a reading
    # 1.1 C hot needs about ten more steps of current and 1.1 C cold about ten fewer.
    hot = trim.code_for(0.396 + 1.1 / 758.0, 27.0, 29, COEFFICIENTS)
    cold = trim.code_for(0.396 - 1.1 / 758.0, 27.0, 29, COEFFICIENTS)
    assert 37 <= hot <= 43
    assert 17 <= cold <= 22
    # 2.2 C hot needs about twice the steps
    assert 49 <= trim.code_for(0.396 + 2.2 / 758.0, 27.0, 29, COEFFICIENTS) <= 56


def test_trim_clamps_at_the_range_ends():
    assert trim.code_for(0.396 + 20 / 758.0, 27.0, 29, COEFFICIENTS) == 63
    assert trim.code_for(0.396 - 20 / 758.0, 27.0, 29, COEFFICIENTS) == 0


@pytest.mark.parametrize("density, code", [(0.0, 29), (1.0, 29), (math.nan, 29), (0.4, 64), (0.4, -1), (0.4, 2.5)])
def test_trim_of_garbled_input_fails(density, code):
    with pytest.raises(ValueError):
        trim.code_for(density, 27.0, code, COEFFICIENTS)
