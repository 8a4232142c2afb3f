import pathlib
import re

import numpy
import pytest

from dahlia import errors, model
from dahlia.figures import BAND, CENTRE, band_index

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "model"
CENTRE_INDEX = band_index(CENTRE)


def matched(s21):
    """Two-port with no reflection and the same transmission both ways, over BAND."""
    s21 = numpy.broadcast_to(numpy.asarray(s21, dtype=complex), BAND.shape)
    s = numpy.zeros((len(BAND), 2, 2), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = s21
    return model.network(s)


def line(lag_deg):
    return matched(numpy.exp(-1j * numpy.radians(lag_deg)))


def ideal_bits(error_deg=None):
    """Bits as matched lines: the reference state lags 10 deg, the shifted one its nominal step more plus an error."""
    error_deg = error_deg or {}
    return {name: [line(10), line(10 + nominal + error_deg.get(name, 0))] for name, _, _, nominal in model.BITS}


# CLOSED-FORM CASCADE


def test_line_and_attenuator_cascade():
    lag, gain = 37.0, 0.5
    attenuator = matched(gain)
    for s in ((line(lag) ** attenuator).s, (attenuator ** line(lag)).s):
        assert numpy.allclose(s[:, 1, 0], gain * numpy.exp(-1j * numpy.radians(lag)), atol=1e-12)
        assert numpy.allclose(s[:, 0, 0], 0, atol=1e-12)
        assert numpy.allclose(s[:, 1, 1], 0, atol=1e-12)


def test_ideal_bits_step_by_code():
    s21 = model.model_s21(ideal_bits(), matched(0.5))
    assert numpy.allclose(errors.phase_lags(s21[:, CENTRE_INDEX]), 11.25 * numpy.arange(32), atol=1e-9)
    assert errors.rms_phase_error(s21[:, CENTRE_INDEX]) == pytest.approx(0, abs=1e-9)
    assert numpy.allclose(numpy.abs(s21), 0.5, atol=1e-12)


def test_code_pins_reach_their_bits():
    # powers of two tell each bit's error apart in every code
    error_deg = {"b11p25": 0.01, "b22p5": 0.02, "b45": 0.04, "b90": 0.08, "b180": 0.16}
    s21 = model.model_s21(ideal_bits(error_deg), matched(1))
    found = errors.phase_errors(s21[:, CENTRE_INDEX])
    assert numpy.allclose(found, 0.01 * numpy.arange(32), atol=1e-9)


def test_bit_errors_and_cascade_vs_sum():
    error_deg = {"b45": 0.7, "b180": -0.3}
    bits = ideal_bits(error_deg)
    found = model.bit_errors(bits, CENTRE_INDEX)
    assert found["b45"] == pytest.approx(0.7)
    assert found["b180"] == pytest.approx(-0.3)
    assert found["b90"] == pytest.approx(0, abs=1e-9)
    distance, _ = model.cascade_vs_sum(model.model_s21(bits, matched(1)), bits, CENTRE_INDEX)
    assert distance == pytest.approx(0, abs=1e-9)


# BAND FIGURE


def band_states(worst_point, worst_code, points=8):
    """S21 shaped (code, frequency): 4 deg on one code at one frequency, 1 deg on code 5 elsewhere."""
    codes = numpy.arange(32)
    lag = numpy.tile(11.25 * codes[:, None], (1, points))
    lag[5, :] += 1.0
    lag[5, worst_point] -= 1.0
    lag[worst_code, worst_point] += 4.0
    # each frequency has its own code 0 phase, which the figure must reference out
    lag += numpy.linspace(20, 90, points)[None, :]
    return numpy.exp(-1j * numpy.radians(lag))


@pytest.mark.parametrize("worst_point", [0, 7])
@pytest.mark.parametrize("worst_code", [1, 31])
def test_band_worst_in_either_order(worst_point, worst_code):
    worst, point = errors.worst_band_rms_phase_error(band_states(worst_point, worst_code))
    assert worst == pytest.approx(numpy.sqrt(16 / 31), rel=1e-9)
    assert point == worst_point


# FILES


def test_truncated_touchstone_fails(tmp_path):
    text = (CASES / "vga" / "vga.s2p").read_text()
    path = tmp_path / "vga.s2p"
    path.write_text("".join(text.splitlines(keepends=True)[:-2]))
    with pytest.raises(ValueError, match="6 frequency points, expected 8"):
        model.read_network(path)


def test_missing_bit_state_fails(tmp_path):
    for name, *_ in model.BITS:
        (tmp_path / name).mkdir()
        (tmp_path / name / "bit_0.s2p").write_text((CASES / "bits" / name / "bit_0.s2p").read_text())
    with pytest.raises(FileNotFoundError):
        model.read_bits(tmp_path)


def test_report_prints_every_figure(capsys):
    model.report(model.read_bits(CASES / "bits"), model.read_network(CASES / "vga" / "vga.s2p"), model.read_chain(CASES / "chain"))
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.MULTILINE))
    names = ["rms_phase_deg", "chain_rms_phase_deg", "agreement_deg", "rms_phase_band_deg", "rms_gain_db",
             "error_sum_deg", "cascade_vs_sum_deg"] + [f"{name}_error_deg" for name, *_ in model.BITS]
    assert sorted(printed) == sorted(names)
    assert all(numpy.isfinite(float(value)) for value in printed.values())


# FEED LINES


def centre_rms(bits):
    s21 = model.model_s21(bits, model.read_network(CASES / "vga" / "vga.s2p"))
    return errors.rms_phase_error(s21[:, CENTRE_INDEX])


def test_model_reaches_chain_only_with_feed_lines():
    chain = errors.rms_phase_error(model.read_chain(CASES / "chain")[:, CENTRE_INDEX])
    wired = centre_rms(model.read_bits(CASES / "bits"))
    bare = centre_rms(model.read_bits(CASES / "bare"))
    assert abs(wired - chain) <= 1, f"bits with their feeds {wired:.3f} deg against the chain's {chain:.3f} deg"
    assert abs(bare - chain) > 1, f"bits without their feeds {bare:.3f} deg against the chain's {chain:.3f} deg"
