import pathlib
import subprocess
import sys

import numpy
import pytest
from scipy.constants import Boltzmann

from dahlia import figures, touchstone

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BAND = touchstone.linear_grid(57e9, 64e9, 8)
WIDE = touchstone.decade_grid(1e9, 100e9, 200)
CODES = numpy.arange(32)


def write_s2p(path, frequencies, s):
    """Touchstone in the layout wrs2p writes (S11 S21 S12 S22 as real and imaginary)."""
    lines = ["!2-port S-parameter file", "# Hz S RI R 50", "!freq ReS11 ImS11 ReS21 ImS21 ReS12 ImS12 ReS22 ImS22"]
    for frequency, matrix in zip(frequencies, s):
        values = (matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1])
        lines.append(f" {frequency:.6e} " + " ".join(f"{value.real:.6e} {value.imag:.6e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def polar(db, deg):
    return 10 ** (numpy.asarray(db) / 20) * numpy.exp(1j * numpy.radians(deg))


def run(arguments, capsys):
    status = figures.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    printed = {}
    for line in captured.out.splitlines():
        if "=" in line:
            name, value = line.split(" = ")
            assert name not in printed
            printed[name] = float(value)
    return status, printed, captured.err


# CHAIN


def chain_set(directory):
    """96 files: at vctrl 600 mV, 60 GHz, code 4 lags 2 deg late, code 29 leads 3 deg,
    codes 1 and 2 sit 1 dB above and below -3 dB. At 1200 mV code 9 is the lowest at -4 dB."""
    error = numpy.zeros(32)
    error[4], error[29] = 2.0, -3.0
    level = numpy.full(32, -3.0)
    level[1], level[2] = -2.0, -4.0
    for v in (0, 600, 1200):
        for k in CODES:
            s = numpy.zeros((8, 2, 2), dtype=complex)
            s[:, 0, 0] = s[:, 1, 1] = 0.1
            s[:, 0, 1] = 0.01
            # away from 60 GHz every code has the same phase and a low gain
            s[:, 1, 0] = polar(-30.0, 10.0)
            if v == 600:
                s[3, 1, 0] = polar(level[k], 170.0 - 11.25 * k - error[k])
            elif v == 1200:
                s[3, 1, 0] = polar(-4.0 if k == 9 else -1.0, 0.0)
            else:
                s[3, 1, 0] = polar(-12.0, 0.0)
            if (v, k) == (0, 17):
                s[7, 0, 0] = 0.3
            if (v, k) == (1200, 3):
                s[0, 1, 1] = -0.25j
            write_s2p(directory / f"chain_{v}_{k}.s2p", BAND, s)


def test_chain(tmp_path, capsys):
    chain_set(tmp_path)
    status, printed, error = run(["chain", tmp_path], capsys)
    assert status == 0, error
    assert set(printed) == {"rms_phase_deg", "rms_gain_db", "gain_worst_db", "s11_worst_db", "s22_worst_db"}
    assert printed["rms_phase_deg"] == pytest.approx(numpy.sqrt(13 / 31), rel=1e-4)
    assert printed["rms_gain_db"] == pytest.approx(0.25, rel=1e-4)
    assert printed["gain_worst_db"] == pytest.approx(-4.0, abs=1e-4)
    assert printed["s11_worst_db"] == pytest.approx(20 * numpy.log10(0.3), abs=1e-4)
    assert printed["s22_worst_db"] == pytest.approx(20 * numpy.log10(0.25), abs=1e-4)


def test_chain_report_lines(tmp_path, capsys):
    chain_set(tmp_path)
    figures.main(["chain", str(tmp_path)])
    out = capsys.readouterr().out
    assert "code 4: lag 47.00 deg, error +2.00 deg, gain -3.00 dB" in out
    assert "worst phase error -3.00 deg at code 29" in out
    assert "lowest gain at code 9, vctrl 1200 mV" in out
    assert "s11 worst at 64 GHz, code 17, vctrl 0 mV" in out
    assert "s22 worst at 57 GHz, code 3, vctrl 1200 mV" in out


def test_chain_missing_file_fails(tmp_path, capsys):
    chain_set(tmp_path)
    (tmp_path / "chain_1200_31.s2p").unlink()
    status, printed, error = run(["chain", tmp_path], capsys)
    assert status == 1
    assert "chain_1200_31.s2p" in error
    assert not printed


def test_chain_truncated_file_fails(tmp_path, capsys):
    chain_set(tmp_path)
    path = tmp_path / "chain_600_5.s2p"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-1]))
    status, printed, error = run(["chain", tmp_path], capsys)
    assert status == 1
    assert "7 frequency points, expected 8" in error


def test_chain_garbled_file_fails(tmp_path, capsys):
    chain_set(tmp_path)
    path = tmp_path / "chain_0_0.s2p"
    path.write_text(path.read_text().replace("e-01", "e-0l", 1))
    status, printed, error = run(["chain", tmp_path], capsys)
    assert status == 1
    assert "chain_0_0.s2p" in error


def test_chain_mid(tmp_path, capsys):
    chain_set(tmp_path)
    for v in (0, 1200):
        for k in CODES:
            (tmp_path / f"chain_{v}_{k}.s2p").unlink()
    status, printed, error = run(["chain_mid", tmp_path], capsys)
    assert status == 0, error
    assert set(printed) == {"rms_phase_deg", "rms_gain_db"}
    assert printed["rms_phase_deg"] == pytest.approx(numpy.sqrt(13 / 31), rel=1e-4)
    assert printed["rms_gain_db"] == pytest.approx(0.25, rel=1e-4)


def test_chain_mid_missing_file_fails(tmp_path, capsys):
    chain_set(tmp_path)
    (tmp_path / "chain_600_31.s2p").unlink()
    status, printed, error = run(["chain_mid", tmp_path], capsys)
    assert status == 1
    assert "chain_600_31.s2p" in error
    assert not printed


# PHASE SHIFTER


def shifter_set(directory):
    """32 files: at 60 GHz the 90 deg bit lags 1.5 deg late and loses 0.4 dB, code 24 leads
    2 deg, and code 31 has the worst input match, -12 dB at 57 GHz."""
    error = numpy.zeros(32)
    error[8], error[24] = 1.5, -2.0
    level = numpy.full(32, -6.0)
    level[8] = -6.4
    for k in CODES:
        s = numpy.zeros((8, 2, 2), dtype=complex)
        s[:, 0, 0] = s[:, 1, 1] = 0.1
        s[:, 1, 0] = s[:, 0, 1] = polar(-20.0, 0.0)
        s[3, 1, 0] = polar(level[k], -40.0 - 11.25 * k - error[k])
        if k == 31:
            s[0, 0, 0] = 10 ** (-12 / 20)
        write_s2p(directory / f"shifter_{k}.s2p", BAND, s)


def test_shifter(tmp_path, capsys):
    shifter_set(tmp_path)
    status, printed, error = run(["shifter", tmp_path], capsys)
    assert status == 0, error
    assert printed["rms_phase_deg"] == pytest.approx(numpy.sqrt(6.25 / 31), rel=1e-4)
    assert printed["b90_error_deg"] == pytest.approx(1.5, abs=1e-4)
    assert printed["b90_loss_db"] == pytest.approx(0.4, abs=1e-4)
    for name in ("b180", "b45", "b22p5", "b11p25"):
        assert printed[f"{name}_error_deg"] == pytest.approx(0.0, abs=1e-4)
        assert printed[f"{name}_loss_db"] == pytest.approx(0.0, abs=1e-4)
    assert printed["loss_worst_db"] == pytest.approx(6.4, abs=1e-4)
    assert printed["s11_worst_db"] == pytest.approx(-12.0, abs=1e-4)
    assert printed["s22_worst_db"] == pytest.approx(-20.0, abs=1e-4)


def test_shifter_missing_file_fails(tmp_path, capsys):
    shifter_set(tmp_path)
    (tmp_path / "shifter_16.s2p").unlink()
    status, printed, error = run(["shifter", tmp_path], capsys)
    assert status == 1
    assert "shifter_16.s2p" in error
    assert not printed


# VGA SWEEP


def vga_set(directory, phases):
    for index, mv in enumerate(range(0, 1201, 100)):
        s = numpy.zeros((8, 2, 2), dtype=complex)
        s[:, 1, 0] = polar(20.0, -90.0)
        s[3, 1, 0] = polar(-10.0 + 8.0 * index / 12, phases[index])
        write_s2p(directory / f"vga_{mv}.s2p", BAND, s)


def test_vga_sweep_across_180(tmp_path, capsys):
    phases = [175, 176, 178, 179, 180, -179, -178, -177, 179.5, 178, 177, 176.5, 177]
    vga_set(tmp_path, phases)
    status, printed, error = run(["vga_sweep", tmp_path], capsys)
    assert status == 0, error
    assert printed["range_db"] == pytest.approx(8.0, abs=1e-4)
    assert printed["phase_var_deg"] == pytest.approx(8.0, abs=1e-3)


def test_vga_sweep_missing_step_fails(tmp_path, capsys):
    vga_set(tmp_path, numpy.zeros(13))
    (tmp_path / "vga_700.s2p").unlink()
    status, printed, error = run(["vga_sweep", tmp_path], capsys)
    assert status == 1
    assert "vga_700.s2p" in error


# STABILITY


def stability_set(directory, unstable=False):
    """Matched attenuators, |S21| = 0.5, except at vctrl 600 mV, code 7, point 250 (0.9)."""
    for v in (0, 600, 1200):
        for k in CODES:
            s = numpy.zeros((401, 2, 2), dtype=complex)
            s[:, 0, 1] = s[:, 1, 0] = 0.5j
            if (v, k) == (600, 7):
                s[250, 0, 1] = s[250, 1, 0] = 0.9
            if unstable and (v, k) == (1200, 30):
                s[40] = [[0.9, 0.2], [5.0, 0.9]]
            write_s2p(directory / f"stab_{v}_{k}.s2p", WIDE, s)


def test_stability_attenuator(tmp_path, capsys):
    stability_set(tmp_path)
    status, printed, error = run(["stability", tmp_path], capsys)
    assert status == 0, error
    assert printed["k_min"] == pytest.approx((1 + 0.9**4) / (2 * 0.9**2), rel=1e-5)
    assert printed["delta_max"] == pytest.approx(0.81, rel=1e-5)
    figures.main(["stability", str(tmp_path)])
    out = capsys.readouterr().out
    assert f"k_min at {WIDE[250] / 1e9:.3f} GHz, code 7, vctrl 600 mV" in out


def test_stability_unstable(tmp_path, capsys):
    stability_set(tmp_path, unstable=True)
    status, printed, error = run(["stability", tmp_path], capsys)
    assert status == 0, error
    assert printed["k_min"] == pytest.approx((1 - 2 * 0.81 + 0.19**2) / 2, rel=1e-5)


def test_stability_wrong_grid_fails(tmp_path, capsys):
    stability_set(tmp_path)
    s = numpy.zeros((401, 2, 2), dtype=complex)
    write_s2p(tmp_path / "stab_0_12.s2p", numpy.linspace(1e9, 100e9, 401), s)
    status, printed, error = run(["stability", tmp_path], capsys)
    assert status == 1
    assert "stab_0_12.s2p" in error


def test_stability_missing_file_fails(tmp_path, capsys):
    status, printed, error = run(["stability", tmp_path], capsys)
    assert status == 1
    assert "stab_0_0.s2p" in error


# POWER


def power_arguments(path):
    return ["power", path, "--vdd", "1.5", "--vdd-logic", "1.2", "--iref", "100e-6"]


def test_power_of_resistors(capsys):
    # resistor.sp: 1.5 V on 100 ohm over the last nanosecond, 1.2 V on 1 kohm
    status, printed, error = run(power_arguments(CASES / "resistor.txt"), capsys)
    assert status == 0, error
    assert printed == {"supply_mw": pytest.approx(1e3 * (1.5**2 / 100 + 1.2**2 / 1e3 + 1.5 * 100e-6), rel=1e-6)}


def test_power_reversed_current_fails(tmp_path, capsys):
    lines = (CASES / "resistor.txt").read_text().splitlines()
    flipped = [lines[0]] + [line.replace(" -", "  ") for line in lines[1:]]
    path = tmp_path / "flipped.txt"
    path.write_text("\n".join(flipped) + "\n")
    status, printed, error = run(power_arguments(path), capsys)
    assert status == 1
    assert "must be positive" in error
    assert not printed


def test_power_wrong_columns_fail(tmp_path, capsys):
    lines = (CASES / "resistor.txt").read_text().splitlines()
    path = tmp_path / "two.txt"
    path.write_text("\n".join(" ".join(line.split()[:2]) for line in lines) + "\n")
    status, printed, error = run(power_arguments(path), capsys)
    assert status == 1
    assert "2 columns, expected 3" in error


def test_power_garbled_and_missing_fail(tmp_path, capsys):
    text = (CASES / "resistor.txt").read_text()
    path = tmp_path / "garbled.txt"
    path.write_text(text.replace("e-02", "e-0?", 1))
    assert run(power_arguments(path), capsys)[0] == 1
    path.write_text(text[:-30])
    assert run(power_arguments(path), capsys)[0] == 1
    status, printed, error = run(power_arguments(tmp_path / "absent.txt"), capsys)
    assert status == 1
    assert "absent.txt" in error


# NOISE


def write_noise(path, factors, temperature_c=27.0):
    density = numpy.sqrt(4 * Boltzmann * (temperature_c + 273.15) * 50 * numpy.asarray(factors))
    path.write_text("".join(f"{code} {value:.9e}\n" for code, value in enumerate(density)))


def test_noise_figure_worst_code(tmp_path, capsys):
    factors = numpy.full(32, 5.0)
    factors[13] = 10.0
    path = tmp_path / "noise.txt"
    write_noise(path, factors)
    status, printed, error = run(["noise", path, "--temperature", "27"], capsys)
    assert status == 0, error
    assert printed == {"nf_db": pytest.approx(10 * numpy.log10(1 + 9 * 300.15 / 290), abs=1e-4)}
    figures.main(["noise", str(path), "--temperature", "27"])
    assert "worst noise figure at code 13" in capsys.readouterr().out


def test_noise_figure_uses_kelvin(tmp_path, capsys):
    path = tmp_path / "noise.txt"
    write_noise(path, numpy.full(32, 10.0), temperature_c=85.0)
    status, printed, error = run(["noise", path, "--temperature", "85"], capsys)
    assert printed["nf_db"] == pytest.approx(10 * numpy.log10(1 + 9 * 358.15 / 290), abs=1e-4)
    status, printed, error = run(["noise", path, "--temperature", "-40"], capsys)
    assert printed["nf_db"] == pytest.approx(10 * numpy.log10(1 + (10 * 358.15 - 233.15) / 290), abs=1e-4)


def test_noise_file_faults(tmp_path, capsys):
    path = tmp_path / "noise.txt"
    write_noise(path, numpy.full(32, 10.0))
    rows = path.read_text().splitlines(keepends=True)
    for text in ("".join(rows[:-1]), "".join(rows).replace("5 ", "5x ", 1), "".join(rows).replace("7 ", "6 ", 1)):
        path.write_text(text)
        assert run(["noise", path, "--temperature", "27"], capsys)[0] == 1
    status, printed, error = run(["noise", tmp_path / "absent.txt", "--temperature", "27"], capsys)
    assert status == 1
    assert "absent.txt" in error


# ENTRY POINT


def test_module_exits_non_zero_on_missing_directory(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "dahlia.figures", "chain", str(tmp_path / "absent")],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert "chain_0_0.s2p" in result.stderr
    assert "=" not in result.stdout


def test_module_prints_figures(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "dahlia.figures", *power_arguments(str(CASES / "resistor.txt"))],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    assert result.stdout == "supply_mw = 24.09\n"
