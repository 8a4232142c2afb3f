import pathlib

import numpy
import pytest
from scipy.constants import Boltzmann

from dahlia import errors, noise, power, stability

CASES = pathlib.Path(__file__).parent / "cases"

CODES = numpy.arange(32)


def states(error_deg=None, gain_db=None, reference_deg=37.0):
    """S21 of 32 codes with the given phase errors and gains, lag = 11.25 k + error."""
    error_deg = numpy.zeros(32) if error_deg is None else error_deg
    gain_db = numpy.zeros(32) if gain_db is None else gain_db
    lag = 11.25 * CODES + error_deg
    return 10 ** (gain_db / 20) * numpy.exp(-1j * numpy.radians(reference_deg + lag))


# PHASE AND GAIN ERRORS


def test_wrap_deg_half_open():
    assert errors.wrap_deg(180) == 180
    assert errors.wrap_deg(-180) == 180
    assert errors.wrap_deg(540) == 180
    assert errors.wrap_deg(181) == -179
    assert errors.wrap_deg(-359) == 1


def test_ideal_states_have_no_error():
    s21 = states()
    assert numpy.allclose(errors.phase_lags(s21), 11.25 * CODES)
    assert errors.rms_phase_error(s21) == pytest.approx(0, abs=1e-9)
    assert errors.rms_gain_error(s21) == pytest.approx(0, abs=1e-9)


def test_rms_phase_error_over_31_codes():
    error = numpy.zeros(32)
    error[4], error[29] = 2.0, -3.0
    assert errors.rms_phase_error(states(error)) == pytest.approx(numpy.sqrt(13 / 31), rel=1e-9)


def test_phase_error_sign_is_lag():
    error = numpy.zeros(32)
    error[6] = 4.0
    s21 = states(error)
    assert errors.phase_lags(s21)[6] == pytest.approx(71.5)
    assert errors.phase_errors(s21)[6] == pytest.approx(4.0)


def test_worst_phase_error_in_either_order():
    first = numpy.zeros(32)
    first[3], first[20] = 2.0, -3.0
    second = numpy.zeros(32)
    second[3], second[20] = -3.0, 2.0
    worst, code = errors.worst_phase_error(states(first))
    assert (worst, code) == (pytest.approx(-3.0), 20)
    worst, code = errors.worst_phase_error(states(second))
    assert (worst, code) == (pytest.approx(-3.0), 3)


def test_rms_gain_error_about_mean_in_db():
    gain = numpy.full(32, -3.0)
    gain[1], gain[2] = -2.0, -4.0
    assert errors.rms_gain_error(states(gain_db=gain)) == pytest.approx(0.25, rel=1e-9)
    gain[5] = -7.0
    spread = gain - gain.mean()
    assert errors.rms_gain_error(states(gain_db=gain)) == pytest.approx(numpy.sqrt(numpy.mean(spread**2)), rel=1e-9)


def test_lowest_gain_in_either_order():
    gain = numpy.zeros(32)
    gain[8], gain[25] = -1.5, -2.5
    assert errors.lowest_gain(states(gain_db=gain)) == (pytest.approx(-2.5), 25)
    gain[8], gain[25] = -2.5, -1.5
    assert errors.lowest_gain(states(gain_db=gain)) == (pytest.approx(-2.5), 8)


# ROLLETT


def test_matched_attenuator():
    # S11 = S22 = 0, S12 = S21 = a gives delta = -a^2 and K = (1 + a^4) / (2 a^2)
    a = numpy.array([0.1, 0.5, 0.9, 1.0])
    s = numpy.zeros((4, 2, 2), dtype=complex)
    s[:, 0, 1] = s[:, 1, 0] = a * numpy.exp(-1j * 0.7)
    k, delta = stability.rollett(s)
    assert numpy.allclose(k, (1 + a**4) / (2 * a**2))
    assert numpy.allclose(delta, a**2)


def test_unstable_two_port():
    s = numpy.array([[[0.9, 0.2], [5.0, 0.9]]], dtype=complex)
    k, delta = stability.rollett(s)
    assert k[0] == pytest.approx((1 - 0.81 - 0.81 + 0.19**2) / 2)
    assert delta[0] == pytest.approx(0.19)
    assert k[0] < 0


# NOISE FIGURE


def test_noise_figure_known_values():
    source = 4 * Boltzmann * 290.0 * 50
    density = numpy.sqrt(source * numpy.array([1.0, 10.0, 2.0]))
    assert numpy.allclose(noise.noise_figure_db(density, 16.85), [0.0, 10.0, 10 * numpy.log10(2)])


def test_noise_figure_referred_to_290_kelvin():
    # At 85 C the source resistor is noisier than the standard source, so its own share is
    # taken at 358.15 K and the added noise is referred to 290 K.
    density = numpy.sqrt(4 * Boltzmann * 358.15 * 50 * 10.0)
    expected = 10 * numpy.log10(1 + 9 * 358.15 / 290)
    assert noise.noise_figure_db(density, 85.0) == pytest.approx(expected, abs=1e-9)
    assert noise.noise_figure_db(density, 85.0) > 10.5


def test_noise_figure_of_a_matched_attenuator():
    # 10 dB pi attenuator between 50 ohm ports with a noiseless load, simulated by
    # ngspice at 16.85 C (290 K) and at 85 C (tests/cases/attenuator.sp)
    rows = numpy.loadtxt(CASES / "attenuator.txt", ndmin=2)
    assert rows[:, 0].tolist() == [16.85, 85.0]
    standard, hot = noise.noise_figure_db(rows[:, 1], rows[:, 0])
    assert standard == pytest.approx(10.0, abs=0.01)
    assert hot == pytest.approx(10 * numpy.log10(1 + 9 * 358.15 / 290), abs=0.01)


def test_noise_figure_below_source_noise():
    source = 4 * Boltzmann * 300.15 * 50
    with pytest.raises(ValueError):
        noise.noise_figure_db(numpy.sqrt(0.5 * source), 27.0)
    with pytest.raises(ValueError):
        noise.noise_figure_db(1e-9, -300.0)


def test_noise_figure_needs_positive_density():
    with pytest.raises(ValueError):
        noise.noise_figure_db([1e-9, 0.0], 27.0)


# SUPPLY POWER


def test_window_mean_of_ramp_on_uneven_points():
    time = numpy.array([0, 0.3, 1.1, 1.7, 2.2, 2.9, 3.0]) * 1e-9
    current = 5e-3 * time / 1e-9
    # mean of 5 mA/ns from 2 ns to 3 ns
    assert power.window_mean(time, current, 2e-9) == pytest.approx(12.5e-3, rel=1e-12)


def test_power_of_resistor_loads():
    time = numpy.linspace(0, 3e-9, 31)
    watts = power.supply_power(time, numpy.full(31, -1.5 / 100), numpy.full(31, -1.2 / 1e3), 1.5, 1.2, 100e-6)
    assert watts == pytest.approx(1.5**2 / 100 + 1.2**2 / 1e3 + 1.5 * 100e-6, rel=1e-12)


@pytest.mark.parametrize("flip", ["vdd", "logic", "iref"])
def test_power_reversed_sign_fails(flip):
    time = numpy.linspace(0, 3e-9, 31)
    i_vdd = numpy.full(31, -15e-3) * (-1 if flip == "vdd" else 1)
    i_logic = numpy.full(31, -1.2e-3) * (-1 if flip == "logic" else 1)
    iref = 100e-6 * (-1 if flip == "iref" else 1)
    with pytest.raises(ValueError, match="must be positive"):
        power.supply_power(time, i_vdd, i_logic, 1.5, 1.2, iref)


def test_power_needs_a_full_window():
    time = numpy.linspace(0, 0.5e-9, 11)
    with pytest.raises(ValueError):
        power.supply_power(time, numpy.full(11, -1e-3), numpy.full(11, -1e-3), 1.5, 1.2, 1e-4)
